Design review
=============

The design was read against the requirements alone, in ordinary operation, at its limits, under errors and mode changes, and against the time budget. Each finding below comes with a case that fails, and the design was changed for each. The last column names the test or run that covers the finding, or the row of ``signoff/pending`` that stands for it while its part is not built.

The characterisation of ``sm_inv_2`` and ``sm_nand2_1`` and of their twins at the three corners is built. The Ceff engine, the macro, the views and the three-state cells are not.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Test or run
   * - R1
     - high
     - A shielded route sized from a single tt probe (a 1.5 kΩ line with 30 fF of wire and 60 fF at the far end, driven by the kit's buf_8) exceeds the 10% Ceff bound at ff on the falling edge. The error is +11.9% to +14.2% for driver slews from 30 to 150 ps, and all of it lies in the Elmore term. At ss the same route puts total-C and Ceff only 18% apart.
     - The route is chosen by a sweep over wire resistance and far-end capacitance at all three corners and on both edges, at the slews that u_mux drives onto net m, before ``macro/routes.toml`` is fixed. The chosen route must stay within 9% in the sweep. The first candidate is 0.75 kΩ with 120 fF.
     - The sizing sweep, kept as a test case under ``tests/cases/`` with its report, and the Ceff stage check at all three corners. Not built yet (``unbuilt:ceff:sizing_sweep`` and ``unbuilt:ceff:shielded``).
   * - R2
     - high
     - The total-C and the Ceff predictions carry the same Elmore term, so an error of total-C taken against ngspice counts the method's own bias as separation. At ff on the falling edge with a 75 ps slew, total-C is 29.7% above ngspice while the two predictions differ by 17.0%.
     - The separation is the smallest value of (D_totalC − D_Ceff) / D_ngspice over the conditions at which the fault is judged, and it must exceed 20%.
     - The separation figure in the Ceff report, computed before the total-C fault is added. Not built yet (``unbuilt:ceff:separation``).
   * - R3
     - high
     - The macro's pin-capacitance check compared charge over swing with a capacitance matched to the 50% crossing through a resistor. On an inv_2 input at tt the two are 3.89 fF and 3.31 fF on the falling edge, 15% apart, so the check fails on every build. An integral that stops at the end of the ramp also loses about 5% of the charge.
     - The written value and the check both measure settled charge over swing for each edge. The check is a separate deck on the whole macro that covers every grid slew, loads between the grid points and every side state that sensitises an arc of the pin. The delay-matched value is reported and not gated.
     - Built: the pin-capacitance deck integrates the input current from the start of the ramp until the output has settled (``decks/pincap.sp``, ``src/char/stimulus.cpp``), and a hand calculation of pin A of sm_inv_2 under ``tests/unit/built/`` checks the result. Not built yet: the check on the macro (``unbuilt:macro:pin_capacitance``).
   * - R4
     - high
     - Counted in full, with 28 macro side states, four decks for every refined side state and the inverter fault rebuilding the macro at three corners, CI needs about 72 minutes on two cores.
     - Each fault rebuilds only what its patch touches, at one corner. The inverter fault re-characterises sm_inv_2 at tt and is caught by signoff's rebuilt comparison, not by arcs. ``make check`` is held to 45 minutes on two cores.
     - A timed run of ``make check`` under ``taskset -c 0,1`` with the slowest macro point timed, in the first issue that builds the macro. Not built yet (``unbuilt:macro:netlist``).
   * - R5
     - medium
     - Yosys's ABC skips every cell with a three_state pin, so the macro library maps nothing. A refined 8 by 7 table under the kit's single 7 by 7 template makes ABC abort.
     - The merged header holds one lu_table_template for each table shape. The macro library is read with ``read_liberty -lib`` and instantiated in a small design whose glue logic maps to sm_cells.
     - Built: ``merge_library`` in ``src/liberty/writer.cpp`` writes a template for each shape, tested in ``tests/unit/liberty/``. Not built yet: the Yosys mapping of every written library with one refined table among them (``unbuilt:yosys:mapping``).
   * - R6
     - medium
     - Taking Y's load index whole from buf_8 puts up to 5 pF behind the shielded route, about 16 ns of time constant at ss. One table then takes minutes, and most of its columns lie above Y's max_capacitance.
     - Y's index ends at the first buf_8 point above Y's own max_capacitance. Every point's time step and stop time follow its own slew and load.
     - The timed run of R4, and the macro's max_capacitance against its largest index. Not built yet (``unbuilt:macro:netlist``).
   * - R7
     - medium
     - The kit indexes a three-state output by the total net capacitance. ebufn_4's Z index at tt starts at 0.0057039 pF, which is 0.0005 pF of external load plus Z's own 0.005204 pF. A deck loaded with the index value while the Liberty also states Z's capacitance counts that capacitance twice and moves the twin's cell_rise by 31% at the first point.
     - A deck on a three-state output loads it with the index value less the output's own capacitance, which is measured with the driver off.
     - The ebufn_4 twin against the kit's tables at the first load index, and the reference median. Not built yet, because the three-state cells are not characterised (``sampledmacro:liberty:sm_tbuf_4/*/present`` and ``sampledmacro:liberty:sky130_fd_sc_hd__ebufn_4/*/present``).
   * - R8
     - medium
     - The first line printed by ``ngspice -v`` holds only asterisks. A cache key built from that line does not change with the version, and a shared cache would return results of another version.
     - The key holds the whole ``ngspice -v`` output and the spinit and .spiceinit files that ngspice reads. A job fails when that output names no ngspice version.
     - Built: unit tests in ``tests/unit/pool/`` check that a changed version line misses the cache and that an edited model parameter misses it.

Second review
-------------

A second reading of the plan found three more cases. Their rules are now part of the design, and none of them is built.

.. list-table::
   :header-rows: 1
   :widths: 5 33 37 25

   * - Case
     - Failing case
     - Rule in the design
     - Status
   * - 1
     - The Ceff and path checks named no external load on Y. At ff with Y falling, a route of 0.75 kΩ and 120 fF and a user load of 500 fF, the Elmore term overstates the wire's delay, because the 50% delay of the network is nearer 0.69RC than RC. The predicted stage delay comes out about 20% to 30% too large.
     - Stages and paths are checked at Y loads from the first index point up to max_capacitance. The wire term is the 50% delay of the driver's ramp through the RC network, not the Elmore delay.
     - A deck at ff (``tests/cases/review/y_load_elmore.sp``, run by its script) gives 112 ps from A to the pin, 390 ps from the pin to the far end and an Elmore term of 477 ps for Y falling, so the predicted stage delay is 17% too large. For Y rising it gives 212 ps, 548 ps and 477 ps, and the prediction is 9% too small. The far-end slew (20% to 80%) is 767 ps falling and 1.20 ns rising. The case holds in sign for Y falling, but the error is below the 20% to 30% stated. The rule waits for the Ceff engine (``miss:ceff:y_load``).
   * - 2
     - SDF and SPEF passed whenever OpenSTA could read them, whatever values they held. An IOPATH with rise and fall swapped, ns values under a ps timescale or a SPEF capacitance in the wrong unit would all have passed.
     - After OpenSTA has read each file, one IOPATH pair with unequal rise and fall and one INTERCONNECT delay are compared with the Ceff results, and the total capacitance and resistance of each SPEF net with the macro netlist. These comparisons are gated.
     - Not built yet (``miss:views:values``).
   * - 3
     - The three-state disable delay depends on the pull resistor, whose value was never set. With 200 fF on the output, the 10% point lies at 0.105RC, which is 21 ps with 1 kΩ and 210 ps with 10 kΩ.
     - One pull resistance serves every cell, twin, macro and check deck and is stated in this manual and in the Liberty. It is chosen by comparing the disable tables of the ebufn_4 twin with the kit's, and that comparison is gated.
     - Not built yet (``miss:tristate:pull``).
