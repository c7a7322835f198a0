sampledmacro
============

sampledmacro writes Liberty timing models for the sky130 cells of its own library ``sm_cells`` from ngspice runs on the kit's device models. Every delay, slew and capacitance in a written library comes from a deck of the project's own, run by the characteriser ``smchar``. Each own cell has a kit cell that it is modelled on (its twin). The twins are characterised by the same code from the kit's SPICE netlists, written to the library ``sm_twins`` and compared with the kit's own tables, which calibrates the method. ``signoff`` simulates every written library again before it is accepted.

The cells ``sm_inv_2``, ``sm_nand2_1``, ``sm_a21oi_1``, ``sm_mux2_1``, ``sm_buf_8`` and ``sm_tbuf_4`` and their twins are characterised and written at all three corners, and every cell has a Verilog model. The disable arcs of the three-state twin are left out at every corner, because no pull brings them within 25% of the kit's (see the manual's Pull gate).

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Pins
     - Twin
   * - sm_inv_2
     - Y = !A
     - A, Y
     - sky130_fd_sc_hd__inv_2
   * - sm_nand2_1
     - Y = !(A&B)
     - A, B, Y
     - sky130_fd_sc_hd__nand2_1
   * - sm_a21oi_1
     - Y = !((A1&A2)|B1)
     - A1, A2, B1, Y
     - sky130_fd_sc_hd__a21oi_1
   * - sm_mux2_1
     - X = (A0&!S)|(A1&S)
     - A0, A1, S, X
     - sky130_fd_sc_hd__mux2_1
   * - sm_buf_8
     - X = A
     - A, X
     - sky130_fd_sc_hd__buf_8
   * - sm_tbuf_4
     - Z = A, three_state "!EN"
     - A, EN, Z
     - sky130_fd_sc_hd__ebufn_4 (Z = A, three_state "TE_B")

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Kit Liberty
   * - tt_025C_1v80
     - tt
     - 1.80 V
     - 25 C
     - sky130_fd_sc_hd__tt_025C_1v80
   * - ss_100C_1v60
     - ss
     - 1.60 V
     - 100 C
     - sky130_fd_sc_hd__ss_100C_1v60
   * - ff_n40C_1v95
     - ff
     - 1.95 V
     - −40 C
     - sky130_fd_sc_hd__ff_n40C_1v95

The compact delay models of section 3.5 of "Cell delay models", chapter 3 of a static timing analysis text, are fitted to every table and played back in ngspice (see Compact models in the Characterisation chapter). The block's structural netlist, its routed nets and their SPEF, and the effective-capacitance engine of section 3.6 of the same text are built (see Effective capacitance). The macro's transistor netlist, its characterisation and the stage checks against it are not.

.. toctree::
   :maxdepth: 2

   characterisation
   ceff
   views
   design_review
