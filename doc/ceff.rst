Effective capacitance
=====================

The block ``sampledmacro`` (``macro/sampledmacro.v``) connects six cells of ``sm_cells``. Three of its nets carry parasitics, and the stage delay through each is taken from the driver's tables at an effective capacitance, following section 3.6 of "Cell delay models", chapter 3 of a static timing analysis text. Every other net is ideal.

Routes
------

``macro/routes.toml`` describes each routed net as straight segments of one routing layer, from the driver pin to each sink pin, with inner nodes named ``NET:K``, and as grounded loads at nodes. A segment of length L and width W has R = RPERSQ·L/W and C = CPERSQDIST·L·W + 2·EDGECAPACITANCE·L, read at run time from the LAYER sections of the kit's technology LEF of sky130_fd_sc_hd. A segment may be split into equal sections, each with half its capacitance at either end. The nominal file serves tt. ss takes the file with the largest sheet resistance (``__max``) and ff the one with the smallest (``__min``), so that the wires run with the transistors. The three files state the same capacitances.

.. list-table:: Totals of the routed nets (``make ceff`` at the commit that adds the routes)
   :header-rows: 1
   :widths: 16 24 16 16 14 14

   * - Net
     - Kind
     - Capacitance
     - R at tt
     - R at ss
     - R at ff
   * - an
     - short, u_inv:Y to u_nand:A and u_aoi:B1 on met1
     - 1.229 fF
     - 12.9 Ω
     - 15.0 Ω
     - 10.9 Ω
   * - m
     - branched, 60 µm of met2 to u_drv:A and 9 µm of met1 to u_tbuf:A
     - 6.453 fF
     - 72.3 Ω
     - 83.9 Ω
     - 60.8 Ω
   * - y_drv
     - shielded, 10 µm of li1 in 24 sections and 120 fF at the port Y
     - 121.0 fF
     - 754.7 Ω
     - 1002.1 Ω
     - 542.7 Ω

The shielded route is the architecture's first candidate, about 0.75 kΩ with 120 fF at the far end. The sizing sweep that is to confirm or replace it is not run yet (``unbuilt:ceff:sizing_sweep``).

SPEF
----

``smviews spef`` writes ``build/views/sampledmacro__CORNER.spef`` (IEEE 1481, fF, Ω and ns) with a ``*D_NET`` of ``*CONN``, ``*CAP`` and ``*RES`` for each routed net, a comment that names them and states every other net ideal, and no date, so that the file is reproducible. It then reads the file back with the project's own reader, checks every ``*CONN`` pin against the structural Verilog, and compares each net's total capacitance and resistance with the routes within 1%. ``src/tools/sta_spef.sh`` has OpenSTA read the Verilog, the corner's ``sm_cells`` library and the SPEF, fails on any warning or error, and compares the wire capacitance that ``report_net`` gives for each routed net with the routes within 1%. OpenSTA's ``report_net`` states no resistance, so resistance is compared through the project's reader alone. The ctest ``spef_sta`` shows that a file whose unit reads PF where FF was meant fails that comparison.

Engine
------

``src/ceff`` takes an RC tree, with each sink's Liberty rise or fall capacitance added at its node for the edge.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Step
     - Rule
   * - Moments
     - A pass from the leaves. A resistor R in front of a subtree with moments (y1, y2, y3) gives (y1, y2 − R·y1², y3 − 2R·y1·y2 + R²·y1³), and subtrees in parallel add.
   * - Pi model
     - C2 = y2²/y3, C1 = y1 − C2, R = −y3²/y2³. A net without resistance is its capacitance alone.
   * - Ceff
     - The driver's output is a ramp whose full swing takes the table slew at the current Ceff over the share of the swing between the slew thresholds, with t50 half of it. With τ = R·C2, Ceff = C1 + C2·(1 − (τ/t50)·(1 − e^(−t50/τ))). The iteration starts from the total, stops at a change below 0.1% and fails the net after 30 steps.
   * - Table lookup
     - Bilinear inside the table. Below the first load the two-point model of the first two loads, linear in slew between the slew indices around the input slew. Above the last load, or at an input slew outside the index, the net fails.
   * - Stage delay
     - The table delay at (input slew, Ceff) plus the Elmore delay from the driver to the sink.
   * - Sink slew
     - The table slew at Ceff and the wire's step-response slew, ln((1 − lower)/(1 − upper)) times the Elmore delay, combined as the root of the sum of squares.

``smceff`` writes ``build/ceff/CORNER.csv`` with one row for each routed net, combinational timing group of its driver, edge, grid input slew and sink: total capacitance, Ceff, the pi model, the number of steps, the Elmore delay, the stage delay and slew, and the stage delay at the total capacitance for comparison. ``make ceff`` writes the SPEF, the CSV and OpenSTA's report at each corner, and ``make check`` runs it. No external load is placed on Y yet (``miss:ceff:y_load``).

.. list-table:: One input slew of each net per corner, the middle of the driver's slew index (``make ceff`` at the commit that adds the engine); A to Y of u_inv, A0 to X of u_mux, A to X of u_drv
   :header-rows: 1
   :widths: 10 10 8 14 14 22 22

   * - Corner
     - Net
     - Edge
     - Total
     - Ceff
     - Stage delay at Ceff
     - At the total
   * - tt
     - an
     - rise
     - 5.54 fF
     - 5.54 fF
     - 158.4 ps
     - 158.4 ps
   * - tt
     - m
     - fall
     - 13.41 fF
     - 13.36 fF
     - 301.3 ps
     - 301.5 ps
   * - tt
     - y_drv
     - rise
     - 121.05 fF
     - 30.01 fF
     - 304.2 ps
     - 392.6 ps
   * - tt
     - y_drv
     - fall
     - 121.05 fF
     - 25.96 fF
     - 514.7 ps
     - 575.8 ps
   * - ss
     - y_drv
     - rise
     - 121.05 fF
     - 24.99 fF
     - 417.3 ps
     - 546.0 ps
   * - ff
     - y_drv
     - fall
     - 121.05 fF
     - 39.89 fF
     - 528.2 ps
     - 576.1 ps

The stage checks against direct runs of the macro, the sizing sweep and the separation of total-C from Ceff are not built yet (``unbuilt:ceff:*``), so these figures are the method's alone and are not yet compared with ngspice.
