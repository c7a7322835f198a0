Design review
=============

The design was read against the requirements alone, in ordinary operation, at its limits, under errors and mode changes, and against the time budget. Each finding below comes with a case that fails, and the design was changed for each. The last column names the test or run that covers the finding, or the row of ``signoff/pending`` that stands for it while its part is not built.

The characterisation of the six cells of ``sm_cells`` and of their twins at the three corners is built, with the three-state arcs, the cells' Verilog models and the Yosys mapping of the cell libraries. The compact models, the block's routes and SPEF, the Ceff engine with its driver model and the sizing sweep are built as well. The macro's transistor netlist and characterisation, and the stage and path checks are not.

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
     - The sizing sweep, kept as a test case under ``tests/cases/ceff/sizing/`` with its report (``make sizing``, which chose 0.75 kΩ with 240 fF), and the Ceff stage check at all three corners, which is not built yet (``unbuilt:ceff:shielded``).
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
     - Built, with the external loads taken as the kit's index less the Z capacitance that the kit states (T1 below). The ebufn_4 twin against the kit's tables at the first load index and the reference median are in the manual's Results.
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
     - Built: ``pull_kohm`` in ``cells/library.toml``, the header comment of every library that holds a three-state cell, ``tests/cases/tristate/pull`` and ``make pull``. No candidate meets the gate (T2 and T3 below), so the twin's disable arcs are left out under ``omitted:three_state_disable`` rows.

Start state, time step and budget
---------------------------------

The revised start state, time step rule, convergence check and budget were read the same way, with short simulations of the kit twins.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Test or run
   * - S1
     - high
     - The budget scaled four measured cells by cell count. Counted by side states and by measured cost per step, the twelve cells cost about 26,000 s at the first build's method.
     - Budgets are counted by side states. The cuts are the kit's init, the steady start, the edge-following step, larger decks, full grids only for the slowest side state where it is slowest everywhere sampled, and a macro grid fitted to its shape.
     - Built: ``make bench`` prints ngspice CPU per side state, per cell and corner, per point and per deck, and a projection of the twelve cells and the macro from one side state of each remaining twin. Its figures are in the manual. Since the step rule of the edge-run review below, ``.ci/run`` of the twelve cells takes 43 min 18 s on two cores (commit a399f57), and the macro's projected cost stands under its unbuilt rows.
   * - S2
     - high
     - The decks ran without the kit's ngspice initialisation. The inv_2 twin at ff (558.6 ps, 213.9 fF) gave a rise_transition of 1040 ps, against 1012 ps with ``set ngbehavior=hsa`` and 1015 ps in signoff's run.
     - Every run folder gets the kit's spinit as ``.spiceinit``, which is part of the cache key.
     - Built: the pool copies the file before every job and fails without it (pool tests). The offset study at signoff's ten worst arcs items is in the manual, and the convergence check runs in ``make check``.
   * - S3
     - medium
     - The NAND's B to Y fall at ss was 40.0 ps from a DC start and 39.1 ps after an edge 1 ns earlier, so the first build's start disagreed with signoff's.
     - Every edge starts from the steady state of its initial vector.
     - Built: the case under ``tests/cases/start_state/`` and the built test ``test_start_state.cpp``, which shows 46.37 ps against 44.70 ps for sm_nand2_1 at 79.4 ps and 0.5 fF and the written table at the first figure.
   * - S4
     - medium
     - Z's capacitance with the driver off at ss depends on the integration window and the start state, because the PMOS stack node creeps for microseconds.
     - One stated integration window and start rule for every deck that measures Z, with A at a stated level and the spread over A reported.
     - Built, with the window changed to 1 ns after the ramp (T7 below): the ``capacitance`` and ``capacitance_spread`` rows of each three-state cell's fragment. The macro's pin-capacitance check is not built yet (``unbuilt:macro:pin_capacitance``).

Settling and edge runs
---------------------

The plan for the simulation set-up (the kit's ngspice init in every run folder, a steady-state start for each edge, a settling run and a capped edge run for each edge, the convergence check and the deck size) was read against the requirements of its issue alone and probed with short ngspice runs of the inv_2 and nand2_1 twins at all three corners. Ten findings came out of it. The plan as it was read had the settling runs and the edge runs in separate decks, with the edge runs planned in C++ from the settling results.

.. list-table::
   :header-rows: 1
   :widths: 5 7 32 30 26

   * - Id
     - Severity
     - Failing case
     - Change to the design
     - Test or run
   * - T1
     - high
     - The edge run stopped a tenth of a transition past the output's last slew crossing. Where the delay is negative the output has finished before the input reaches its delay threshold. For the inv_2 twin at ff with the input rising at 1.5 ns and 0.5 fF the run stopped at 1.2035 ns while the input crossed 50% at 1.251 ns, so the delay could not be measured. The convergence reference failed the same way.
     - The edge run lasts at least until the ramp has ended, plus four steps.
     - The plan tests in ``tests/unit/char/test_char.cpp`` (a slow ramp into a light load stops after the ramp). Every point of every grid at ff is simulated by ``make lib``, and a failed measure fails the deck.
   * - T2
     - high
     - From the probe's 6.1 s for 85 points the four cells come to between 560 s and 930 s of ngspice CPU, above the 500 s target.
     - A complete cold run is timed before more cells are added, and the deck load is cut (T6).
     - ``make bench``, reported in the manual. The figure stands in ``signoff/pending`` while it is above 500 s.
   * - T3
     - medium
     - ngspice runs two threads unless told otherwise, and ``OMP_NUM_THREADS`` does not change that. A deck without the option took 1.6 to 1.9 times the CPU for the same result.
     - No change. The project's decks already set ``num_threads=1`` in their options, which ngspice obeys, as a run of an arc deck with and without it showed.
     - ``every deck runs ngspice on one thread`` in ``tests/unit/char/test_char.cpp``.
   * - T4
     - medium
     - An interior-point rule that compares the slew with the transition on the kit grids picks table corners or border points in 11 of 18 cases, because the kit grids make slew and transition equal at their largest points. At ss inv_2 the sample fell to four points.
     - Only strictly interior grid points are taken, the ramp (slew over the span of the slew thresholds) is compared with the transition, and the second pick passes over the first.
     - ``tests/unit/char/test_convergence.cpp``.
   * - T5
     - medium
     - ngspice runs without complaint when the run folder holds no .spiceinit, and then reads the one in HOME if there is one. With a HOME file setting another compatibility mode the ss inv_2 rise delay at 10 ps and 0.705 pF moved by 0.35%, which the convergence check cannot see because both of its runs share the setting.
     - The pool copies the kit's spinit into the run folder before every job, fails the job naming the file when it is missing or the copy is not in place, and the file's contents are part of the cache key. The run folder's file is the one that ngspice reads first. A deck that prints the compatibility mode in force is not built.
     - The pool tests ``every run folder holds the ngspice init file when its deck runs``, ``a job whose ngspice init file is missing fails naming the file`` and ``a job with no ngspice init file given fails``.
   * - T6
     - medium
     - With settling and edge runs in separate decks every batch loads the models twice, and a settling deck spends about as much CPU on its load (0.35 s) as on its runs (0.57 s for 85 points).
     - The settling run, the edge run's plan and the edge run of each edge are in one deck. The deck plans the edge run in its ``.control`` block and prints the plan, and the characteriser checks every printed plan against ``plan_edge``. A deck carries at least about 40,000 estimated time points.
     - ``the deck's own plan of an edge run must be the plan's rule`` in ``tests/unit/char/test_char.cpp``; the deck counts in ``make bench``.
   * - T7
     - medium
     - The pin-capacitance point was not stated in the plan, and the cost of one pin run varies 72 times between grid corners, while the settled charge over swing stays at 4.01 fF within 0.01 fF for inv_2 at ss.
     - No change. The manual states the point (the middle slew of the grid and its first load), where a run is cheap.
     - The pin-capacitance checks under ``tests/unit/built/``.
   * - T8
     - low
     - At ss inv_2, 10 ps and 0.705 pF, the falling edge alone takes 8,394 time points, 45% of the sample's edge-run points, because the ramp's cap holds over the whole slow output edge. Capping the edge run at a twentieth of the output edge and placing 20 collinear breakpoints along the ramp stayed within 0.26 of the convergence bound for inv_2 and 0.24 for nand2 with ten times fewer points. Dropping the ramp's cap altogether missed the bound (1.39 for nand2).
     - Adopted with the edge-run step rule below (K1), with breakpoints two fine steps apart along the ramp.
     - ``a fast ramp into a heavy load is capped by the output edge after the ramp, and the ramp is split`` in ``tests/unit/char/test_char.cpp``, the convergence check and ``make bench``.
   * - T9
     - low
     - settle_kohm was not stated for the own cells in the plan. For the kit cells the bound is loose, with the output within 1.25e-5 of the swing at the settling stop against the 1e-2 allowed.
     - No change. Each cell states its bound in ``cells/library.toml``, and the settled check fails a deck whose bound is too small.
     - The settled check of every deck.
   * - T10
     - low
     - The plan did not say that the convergence bound takes the size of a negative reference, that the check reports its worst point, that the edge run integrates with gear, or how the pin-capacitance cap is formed.
     - The manual states each of these.
     - ``tests/unit/char/test_convergence.cpp`` (a negative delay takes its bound from its size), and the manual.

Also run in the review and found to hold: the settling and edge runs stayed within 0.47 of the convergence bound for inv_2 at ss and 0.49 for nand2_1 at ss against a reference with a sixteenth of the cap and reltol 1e-6, the reference of the plan (a quarter of the cap, reltol 1e-5) was within 0.03 of the bound of that tighter one, the settling run placed the output's last crossing within 2% of the edge run's margin, and the edge run's step count came within 7% of stop over cap. The settling run alone was up to 48 times the bound away, so the edge run is needed.

Slews of an arc of several side states
--------------------------------------

The first rule for an arc without a when condition took, at each point, the delay of the slowest side state and that state's own slew. In the first characterisation of sm_mux2_1 and its twin at tt, A0 to X of both failed refinement after four passes, because the slowest state's slew jumps where two states' delays cross. The plan that replaced it was read against the requirements of its issue alone. The reviewer ran a copy of the refinement on ``smchar sample`` results of every side state at the points that refinement asks for, under the old rule and under the plan, and read signoff's arcs check. The copy reproduced both reported misses exactly. The plan takes the largest value of each figure over the states, each on its own, and refines together every state that holds a greatest value of any figure on the kit grid or its centres.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Test or run
   * - V1
     - high
     - The requirement's rule (the slowest state's delay and that state's slew) cannot meet the refinement bound on any grid. Under it A0 to X of the mux2_1 twin misses by 4.77 ps (6.1%) at tt, 16.6 ps (9.4%) at ss and 4.27 ps (6.0%) at ff, A1 to X of the twin by 4.77 ps at tt, and A0 to X of sm_mux2_1 by 4.39 ps (3.8%) at tt. Under the plan the twin's A0 arc meets the bound in three passes at every corner and the own cell's in two.
     - The largest slew over the states replaces the slowest state's slew. The change is stated in the manual and here, and the closing note of the issue names it as a departure from the requirement's words.
     - The characterisation of sm_mux2_1 and its twin at three corners under ``make lib``.
   * - V2
     - medium
     - signoff cannot catch a return to the old rule, because its arcs check accepts a slew anywhere in the range of the states' slews (50.98 ps against "51.14 to 56.9 ps" passes, and so does the largest slew).
     - The rule is held by the project's own tests.
     - ``each table is the largest of its figure over the refined states, with crossing delays and slews`` in ``tests/unit/char/test_side_states.cpp`` and ``the largest value of each figure over the side states`` in ``tests/unit/table/test_table.cpp``.
   * - V3
     - low
     - The largest value has kinks where the states cross. On the kit grid the worst centre errors at the kinks were 1.00 (rise_transition) and 1.32 (fall_transition) of the bound, and on the final grids at most 0.59 (fall_transition at ss, 0.72 ps or 1.47%), with the interpolated value above the true largest.
     - No change. The manual says that the kinks' centre error halves with each split.
     - ``the largest of two crossing planes meets the bound within four passes`` in ``tests/unit/char/test_side_states.cpp``.
   * - V4
     - medium
     - The largest slew is pessimistic. For A0 to X of the mux2_1 twin at tt, rise_transition lies 25.4% above the slowest state's (28.0 ps against 35.1 ps at 0.651 ns and 0.5 fF) and fall_transition 21.4% above it (93.3 ps against 113.3 ps at 1.5 ns and 9.3 fF). Taking the next stage's delay to grow by 0.35 of its input slew, the largest slew puts a path up to 9.1 ps late, while the old rule puts it up to 1.8 ps early. max_capacitance moves by less than 0.001%, because the slews agree at large loads.
     - Every arc of more than one refined state writes its largest slew excess over the slowest state's slew to the fragment's CSV (``slew_excess``). The manual gives the excess.
     - ``the slew excess is the largest slew over the slowest state's, per edge`` in ``tests/unit/char/test_side_states.cpp``, and the ``slew_excess`` rows of each build.
   * - V5
     - medium
     - The requirement chooses the refined states by delay. The plan chooses them by all four figures, which follows from V1. On the a21oi B1 arc one state holds every greatest value at all 85 sampled points at every corner, ahead in slew by 2.09 ps or more, and both states of the mux data inputs are refined by delay already, so the cost does not change for these cells.
     - The manual states the rule by figures.
     - ``the state greatest in a figure is picked, in both orders and on a tie`` and ``a state that exceeds every chosen one in a figure is found, in both orders``, each with a state greatest in a slew alone.
   * - V6
     - low
     - A state counts as greater by any margin, and leads below the convergence check's 0.2 ps decide which states are refined (a21oi B1 cell_fall leads by 0.139 ps at ff, the mux states tie within 0.001 ps in cell_rise at ff).
     - No change to the comparison, because a margin would let a table lie below the slowest state. The manual says that noise can add a round.
     - The existing case in which a lead of 1e-12 ns counts.
   * - V7
     - low
     - A state that is only confirmed is compared at the final grid's centres and corners, not at its other grid points, so the table is the largest over the refined states and not over every state there.
     - The manual words it so.
     - As V2.
   * - V8
     - low
     - signoff's range of a slew includes the largest slew only when it simulates the state that has it. It simulates the first four states and more after a miss, which covers every cell built here.
     - No change for the cells. The macro's arcs of more states are to be read against this.
     - The ``signoff run`` of each build, with ``-v`` on the mux arcs.
   * - V9
     - info
     - The conditional arcs of the mux select, the default arc over both of its states and the pin capacitance rule are not affected.
     - No change.
     - signoff's capacitance and arcs items of sm_mux2_1.

Not run in the review: sm_mux2_1 A0 at ss and ff, its A1 arc and its default select arc, the twin's A1 arc at ss and ff, the full refinement of sm_a21oi_1 B1 at tt and ss, and signoff itself on the new rule.

Three-state cells
-----------------

The plan for the three-state cells (arcs, pull, disable measurement, output capacitance, load index and the own check) was read against the requirements of its issue alone, with short ngspice runs of the ebufn_4 twin at all three corners. The decks that back the findings are kept in ``tests/cases/review/three_state/`` with their script ``run.sh``. The plan as it was read took the kit's index as external load at ss and ff, connected the pull at the disable edge without a guard, integrated the output's charge to 100 ns after the ramp and chose the pull by the least worst median.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Test or run
   * - T1
     - high
     - The plan read the kit's ss and ff index of ebufn_4 as external load, because the first index of the cell (its internal power table) starts at 0.5 fF. Its timing index starts at 0.0054708 pF at ss and 0.0058132 pF at ff, 0.5 fF plus the Z capacitance that the kit states at that corner, as at tt. Read as external load, the twin's A to Z fall at ss, first load, 10 ps slew is 160.9 ps against 134.2 ps (+20%), and its rise 129.3 ps against 90.2 ps (+43%). Less a measured Z capacitance, the first ss external load comes out at 0.011 fF, or below zero with A high.
     - The external loads of ebufn_4 are its index less the Z capacitance that the kit states at that corner, at every corner (0.5 fF first point at all three). Each three-state cell's index is those loads plus its own measured Z capacitance.
     - ``the kit's three-state index less the pin capacitance that it states gives the external loads`` in ``tests/unit/char/test_char.cpp``, and the twin's cell_rise against the kit's at the first load index in ``make check``.
   * - T2
     - high
     - With the pull connected at the DC point and the driver on, the driven level sags by 21.3% of the supply at tt, 30.0% at ss and 17.9% at ff for 10 kΩ from 1, and by 2.1%, 2.9% and 1.8% for 100 kΩ. Every candidate up to 3 kΩ gives minus half the ramp (−1248 ps to −1250 ps at 1.5 ns slew, tt), because the output crosses the 10% level when the pull connects.
     - Every disable point also solves the DC point with the pull connected, and fails when the driven level lies more than 5% of the supply from its rail, half of the 10% criterion. The review suggested a quarter, which 100 kΩ misses at ss (2.9%).
     - ``a disable edge is refused where the pull moves the driven level past 5% of the supply`` in ``tests/unit/char/test_char.cpp``, and the guard's refusals in ``tests/cases/tristate/pull/result.txt``.
   * - T3
     - high
     - The 25% gate cannot pass. Medians against the kit, tt/ss/ff: 1 kΩ 257/236/339%, 3 kΩ 220/204/286%, 10 kΩ 77/251/128%, 30 kΩ 100/84/262%, 100 kΩ 489/242/900%. The kit's tables are flat in load, while a resistive pull adds about 0.1 × R × C (247 ps at 10 kΩ and 0.22 pF).
     - The definition is not tuned toward the kit. The candidates are run before the build, the value written when every candidate fails is the least worst of those that pass the guard (100 kΩ), and the gate's misses stand in ``signoff/pending`` as ``omitted:three_state_disable`` rows with their figures, which leave the twin's disable arcs out of the written library.
     - ``tests/cases/tristate/pull/run.sh`` and ``make pull``.
   * - T4
     - high
     - signoff's arcs check loads the output with the whole index value, one Z capacitance more than the table means. At tt, first index, 10 ps slew, the twin's A to Z fall is 94.3 ps with the index less its own Z and 111.4 ps with the whole index (+18%), and its rise 61.5 ps against 86.9 ps (+41%). The review also found that the own check H subtracts the same capacitance as the writer, so an error in that value cancels.
     - The index stays the total net capacitance, because OpenSTA adds a three-state driver's own pin capacitance to its load (``report_net``), and the issue asks for it. An item of signoff's that fails by this offset stands in ``signoff/pending`` under a row that starts with ``tool:``, and H stands in. H loads the output with the index less the capacitance that the library states, which is how OpenSTA reads the table for a given external load, so the cancellation is that of the convention and not an error. The review's view that such rows should not start with ``tool:`` is recorded here.
     - ``make tristate``, and the ``signoff run`` of each build.
   * - T5
     - medium
     - A disable run does not settle in the sense of every node: at ss a foot node is at −0.30 V, −0.19 V and −0.09 V at 1 ns, 100 ns and 2 µs. The output alone reaches 1% of its pull rail after 4.5 τ (21.6 ns at 10 kΩ and 0.47 pF).
     - A disable run's settling is judged on the output alone, within 1% of the pull's rail, and lasts six time constants of the larger of settle_kohm and pull_kohm times the load index.
     - Every disable deck of ``make lib``, whose settled range the pool checks.
   * - T6
     - medium
     - Loading the models costs 7.3 s to 8.6 s of CPU a process, against 0.10 s to 0.14 s a batched disable edge. ngspice without a maximum step steps at tstep (629 s against 9.3 s for a 2 µs run).
     - Points stay batched in decks as for the other arcs, and every run gives its maximum step.
     - ``make bench``.
   * - T7
     - medium
     - The 100 ns window has not converged at ss (A low: 5.33 fF to 5.46 fF from 1 ns to 100 ns), and the level of A moves the value by 1.02 fF at ss, 0.94 fF at tt and 0.88 fF at ff, about eight times as much.
     - The window is 1 ns after the ramp, the time of an edge of another driver on the net. A is held low and the value with A high is written to the fragment's CSV as the spread.
     - The ``capacitance`` and ``capacitance_spread`` rows of each three-state cell's fragment.
   * - T8
     - low
     - Two same-direction edges with ``alter`` between them are sound, since every ``tran`` solves a new DC point. A measure is lost when the next transient runs, ``alterparam`` with ``reset`` drops earlier alters, and the pull's rail changes between the edges too.
     - Each edge's values are kept in variables and echoed together, the side input, the pull's rail and its control are altered before every edge, and no ``reset`` is used. A wrong side level ends the output at the wrong rail, which the settled range check fails.
     - Every enable and disable deck of ``make lib``.

Not run in the review: a control written as a time expression instead of a PWL source, the pull that signoff's own enable decks use, the dependence of an enable delay on the history of the stack node, the own cells, which did not exist yet, and the whole grid cost of buf_8.

Edge-run step rule
------------------

The plan for the edge run's time step, the refinement limit and the rule that leaves out a value past the specification's bound was read against the requirements of its issue alone, with short ngspice runs of own cells and kit twins at all three corners. The script that backs the findings is ``tests/cases/review/step/step.py`` with ``run.sh``. Each figure names the set of ``step.py`` that made it, and ``run.sh`` runs every set but was not run end to end. The plan as it was read capped the edge run at a twentieth of the output transition throughout, with collinear breakpoints every twentieth of the ramp where the ramp is the faster, tightened the edge run's truncation-error control to reltol 1e-5, trtol 1 and chgtol 1e-16, and ran the edge run to the end of the ramp. In the table, r is the error over the convergence check's bound (delay and slew) against a run with a sixteenth of the cap at reltol 1e-6.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Test or run
   * - K1
     - high
     - The plan saved 12% of the edge runs' CPU over the 85 points of the kit grid at ss (sm_buf_8, sm_a21oi_1 and sm_inv_2 together, 29.1 s to 25.7 s, set ``cost``), not the tenfold of T8. The largest run fell from 15,032 to 1,586 points, but a slow ramp into a light load kept a twentieth of its fast output edge across the whole ramp of 8.3 ns, 1,400 to 2,230 points an edge at 5 ns and 0.5 fF (set ``settle``), and the 108 edges at the crossover points grew from 9,884 to 26,975 points (set ``kit_middle``). ``make lib`` of the plan as it was read, built but not committed, took 5,388.5 s of ngspice CPU for the tables against 4,313.7 s for the first build in ``make bench`` at commit 59deef0.
     - The edge run resolves the faster of the ramp and the output edge to a twentieth of it and the slower to a twentieth of its own. Breakpoints two fine steps apart cover the ramp where it is the faster, and the output edge as the settling run placed it, widened by the settling run's step, where the ramp is more than ten times longer. In between, the fine step caps the whole run. The run stops after the input's delay threshold and the output's last slew crossing instead of at the end of the ramp. The first build of this rule stopped a tenth of a transition after the settling run's last crossing and failed a deck of sm_mux2_1 at ss (S to X rising at 5 ns and 0.5 fF, a 41 ps edge placed by a settling run of 190 ps steps), so the stop carries the settling step as well.
     - ``make bench`` and the convergence check; the plan's unit tests in ``tests/unit/char/test_char.cpp``.
   * - K2
     - medium
     - Six passes let a table with a jump grow far larger than four, because the centre error at a jump does not halve with a split. A diagonal jump split every pass reaches a 193 by 193 grid and 86,389 points for one side state against 5,461 with four passes (set ``passes``, counted, not simulated).
     - Not adopted. The tables of this library are continuous by rule (an arc takes the largest value of each figure over its states), a table that still misses after six passes leaves its cell out, and the count is a limit by count. In the first ``make lib`` of the plan one table of 87 used a fifth pass (sm_tbuf_4 at ss, the enable arc whose cell_fall crosses zero) and none a sixth.
     - The ``passes`` row of every table in the fragments' CSV, and ``make bench``.
   * - K3
     - low
     - A finer run at reltol 1e-7 and chgtol 1e-18 stopped with a time step too small at 2 edges (kit a21oi_1 tt A1 at 10 ps and 74 fF, kit buf_8 ff at 79.4 ps and 167 fF, sets ``kit_fast`` and ``kit_middle``).
     - The finer runs of the tests stay at reltol 1e-6 and chgtol 1e-16. At the a21oi point a sixteenth of the cap at reltol 1e-6 agrees with the run at reltol 1e-7 within 0.010 ps (set ``a21oi``).
     - ``tests/cases/step/a21oi_ss_knee.sp``.
   * - K4
     - low
     - The settling run's print step (176 ps at ss and 5 ns) is longer than fast output edges under slow ramps, and it reads them 1.12 to 1.74 times too long (sm_buf_8, sm_mux2_1 and sm_tbuf_4 at 5 ns and 0.5 fF, set ``settle``). The plan stayed within r 0.18 there.
     - The window of breakpoints around a fast output edge is widened by the settling step on either side, and the stop by one settling step.
     - The convergence check at the grid corners of slow ramps and light loads.
   * - K5
     - low
     - No written value past the bound is judged only at the check's six points of each state. The first build's rule missed the check's bound at 7 of 9 points of sm_a21oi_1 at ss (A1=1 A2=0, slews 1.77 to 5 ns, loads 0.5 to 1.3 fF, set ``a21oi_scan``), up to 12.36 times, and the check saw only the grid corner. The plan's worst there was r 0.40.
     - The manual states that the rule is judged at the check's points. The built test holds the a21oi point of the stimulus, a grid corner.
     - ``test_knee.cpp`` and ``test_old_step_rule.sh`` under ``tests/unit/built/``.

Also run in the review and found to hold: at the a21oi point the first build's rule was 2.48 ps off the finest run (r 12.41) and the plan 0.09 ps (r 0.45); the reference was within 0.022 ps of a run sixteen times finer, so it can decide that a value lies past 2 ps, also for a delay near zero; an option set in ``.control`` holds for the next run, and setting ngspice's own values before the settling run restores it exactly (73 points, as without the edge run before it); the plan stayed within r 0.45 at slow ramps into light loads, fast ramps into loads up to 5 pF, the crossover points and the a21oi scan; and no edge run stopped before its last crossing.

The issue's candidate for the knee, breakpoints around each crossing that the settling run found, was measured on the a21oi point with the old truncation-error settings (``tests/cases/step/run.sh``, figures in ``result.txt`` beside it). Spaced by an eighth and a sixteenth of the time that the output took to move 10% of the swing there, they gave -12.32 ps and -12.41 ps against -12.64 ps, still past the check's 0.2 ps. Breakpoints every 5 ps from before the 80% crossing to the 50% crossing gave -12.65 ps, so the error is made over the whole approach to the crossing rather than at it. The truncation-error control with chgtol below the charge of the cell's nodes follows that approach wherever it lies (-12.56 ps with the cap of the first build).

Not run in the review: the ff half of the a21oi scan, the own cells' fast ramps and most of their crossover points, three-state enable and disable arcs with the pull, the three-state check's deck and the pin-capacitance decks, refinement itself, and the rule that was built for K1, which ``make bench`` and the convergence check measure instead.

CI sample and release build
---------------------------

The five findings of the architecture's third round, on a fixed sample in CI and a complete library per release, were fixed in the design before it was built. Each is now covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Test or run
   * - W1
     - high
     - Provenance recorded as cache keys fails on every landing, because a key holds the absolute paths of the netlist and the model files, and the deck packing follows the job slots (sm_inv_2 at tt has 8 decks on eight slots and 7 on two).
     - ``lib/provenance.csv`` holds digests of the inputs themselves, named relative to the project or ``$PDK_ROOT``, with the whole ``ngspice -v`` output and the kit's init. ``make release`` runs with an empty HOME.
     - ``tests/unit/release/test_provenance.cpp``, in which each input changed alone names itself and a copy of the tree at other paths gives the same rows. The release made on eight slots passed ``make provenance`` in ``.ci/run`` on a clean clone at another path under two cores.
   * - W2
     - high
     - The convergence check and the pull gate fail at the first landing, because the committed misses and the twins' medians exist only in fragments that CI no longer makes.
     - ``make release`` writes ``report/convergence.csv`` and ``report/kit_median.csv``, whose rows are under provenance. In CI both checks judge the sample's fresh rows, read the committed rows for the rest, and print how many they ran and read.
     - The committed-row cases in ``tests/unit/char/test_convergence.cpp`` and ``test_pull.cpp`` (a listed miss judged from a committed row, a listed miss with no row, a garbled committed row), and ``make check``, whose pull gate judges the ebufn_4 rows at ss and ff from ``report/kit_median.csv``.
   * - W3
     - high
     - The sample's libraries reach only ``[[rebuilt]]``, while signoff, OpenSTA and Yosys read the committed files, and a library of one function cannot be mapped.
     - ``make check`` merges whole libraries into ``build/lib/`` from the sample's fresh fragments and the committed groups of every other cell. ``[[corner]]`` lists ``build/lib/``, and ``[[rebuilt]]`` compares ``build/lib/`` with ``lib/``.
     - ``tests/unit/liberty/test_merge.cpp``, and ``signoff run`` and the Yosys mapping of all six merged libraries in ``make check``.
   * - W4
     - high
     - A fault that remerges a sample which signoff does not read cannot turn signoff's checks from pass to fail.
     - Follows from W3, because a fault's build remerges ``build/lib/``.
     - The fault ``inv_nmos_length`` (``tests/faults/inv_nmos_length.patch``), whose build ``make lib`` re-characterises sm_inv_2 at tt alone and which signoff's ``rebuilt`` check catches. The rise/fall, unit and sense faults are not written yet (``unbuilt:fault:*``).
   * - W5
     - high
     - A release from an empty cache costs about 13,500 s of ngspice CPU on two cores, so two landings that each touch the characteriser would not fit in one session.
     - ``make release`` reuses the result cache, whose key covers the filled deck and every file it reads. CI alone starts from an empty cache.
     - ``tests/unit/built/test_release_cache.sh`` (ctest ``release_cache``): a change to the manual remakes no fragment, and the sample made again into a fresh folder through the cache runs no ngspice job, counted from the runs' records. The release's run times are given in the manual.

Ceff driver model
-----------------

The sizing sweep showed that the ramp model of the driver misses the rising edge of the shielded route by 18% to 33% (see the Effective capacitance chapter). A plan to replace it was reviewed before any of it was built, against the issue's requirements and the sweep's results, with a replay of the plan in Python over every row of the three sweeps and three short ngspice runs. The scripts are in ``tests/cases/review/ceff/``. The review replayed the sweep as it stood before its loads were extended from 1024 to 4096 times the first index, so its figures stop at 512 fF. The plan takes the driver as a Thevenin source, a saturated ramp behind Rd = a1/ln 2 from the two-point model of the table's delay. It takes Ceff as the capacitance whose table delay equals the near end's 50% time, and it replaces Elmore by the difference of the 50% crossings of the sink and the near end in the tree's response to that source. The review found that the plan fails the 9% bound at every corner on both edges, even with an exact wire term. The plan was not adopted, and the route stayed unfixed until the second plan below.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Test or run
   * - C1
     - high
     - Rd = a1/ln 2 gives the source a slew far above the table's, +27% to +40% on the rise and +16% to +52% on the fall into a plain capacitor, so the tail is too slow. At tt, 0.75 kΩ and 120 fF, rising, 0.119 ns and 0.5 fF, the plan gives 264.6 ps against 235.5 ps in ngspice (+12.3%). The worst of each corner is +25.3% at tt, +25.9% at ss and +26.8% at ff.
     - Fit Rd to the table's slew as well as its delay. With Rd from the slew's slope over ln 4, the replay at the smallest input slew narrows to −10.6% to +9.4%, which still misses. Any source model is prototyped against the sweep's rows before it is built.
     - A replay test over every row of the three sweeps, both edges and every slew, within 9%; a unit test that the source into a plain capacitor at each load index gives back the table's delay and slew.
   * - C2
     - high
     - A net without resistance no longer gets Ceff equal to its total. A plain 141 fF load on the fall gives Ceff = 89.2 fF and a driver slew of 60.9 ps instead of 85.6 ps, and a 0 kΩ resistor breaks a conductance form of the tree.
     - A plain capacitor takes Ceff = total and no wire term; the source's start is set so that it gives back the table's delay into the total; 0 kΩ resistors are merged first.
     - The existing pure-capacitance test at both edges, a tree with a 0 kΩ resistor, and a pi with C1 = 0.
   * - C3
     - high
     - The plan's delays move towards the total-C prediction, so the least separation on the architecture's candidate falls to 14.3%, 13.1% and 12.9% at tt, ss and ff, and to 9.7% over all candidates, against the 20% required.
     - The plan states where the total-C fault is judged. With up to 9% error allowed, more than 20% separation there needs a total-C error above about 29%.
     - The separation at the named points at three corners with the new predictor.
   * - C4
     - medium
     - The plan removes the Ceff iteration and the root-sum-square slew rule, which the requirements fix, and not only the wire term, which they let change.
     - Either the requirement is changed openly, or the source model serves the wire term alone and the iteration and slew rule stay.
     - A trace of each requirement to the code that serves it.
   * - C5
     - medium
     - Rd jumps where the total crosses a load index: at tt on the fall, 0.75 kΩ and 60 fF, a total of 95.5 fF against 95.6 fF moves Rd from 0.700 to 0.627 kΩ, and the delay falls by 2.2% for 0.1% more load.
     - Rd from a continuous slope, and one named load that sets the ramp's length and start.
     - Delay and slew never decrease with load across each index, on both edges.
   * - C6
     - medium
     - The plan states no limit: a total above the last index, a 50% time outside the table's range and an input slew outside the index have no defined result. No failing point was found in the sweep.
     - Each fails naming the net, the load or slew, and the table.
     - A case just past each limit on both edges.
   * - C7
     - low
     - Two moments cannot fix two poles. A one-pole fit puts the near end at 201.5 ps against 152.3 ps exactly, and the wire term at 63.0 ps against 112.2 ps.
     - A pole and a zero from the first two moments, which match the exact tree within 0.3 ps at both ends, with the bisection bracketing the last crossing, because the far end starts with a small undershoot.
     - The fit against a linear ngspice deck of the tree within 1% at the near end and a far sink.
   * - C8
     - medium
     - The sink slew follows the source's tail, +42% at tt for 0.75 kΩ and 120 fF at 512 fF, and up to +52.6%. It is the next stage's input slew.
     - The same cause as C1.
     - The far slew against the sweep's ``far_slew_ns``.

Also run in the review and found to hold: the pi model's near-end 50% time equals the whole tree's (152.3 ps both); the ratio R/(R + Rd) near one half shows no cliff (130.6 to 133.7 ps for Rd from 0.60 to 0.85 kΩ); into a plain capacitor the source's 50% time lies within −11% to +1.4% of the table's delay; and a replay of a whole corner takes about 20 s with no ngspice run.

Ceff driver model, second plan
------------------------------

After the first plan was left aside, a second one was reviewed before it was built, against the same requirements, with a prototype and its replay of the sweep. The plan keeps the pi model, the charge-matched Ceff and the table lookup at Ceff. It solves Ceff by secant steps inside the bracket from C1 to the total, in place of the plain iteration, and it models the driver as a current source whose shape (saturation, then the triode region) comes from the table's slopes at its heaviest loads and whose start and rise time reproduce the table's delay and slew into Ceff. The wire term becomes the 50% crossing of that source through the whole RC tree less its crossing into the lumped Ceff, and the sink slew becomes the sink's own 20% to 80% time in the same run. The review replayed all 708 swept points at three corners with the prototype and with a general-tree version of its own, ran 46 short ngspice decks of nets an and m and of points between and beyond the swept ones, and scanned the tables of sm_inv_2, sm_mux2_1 and sm_buf_8 at every slew and load. The scripts are in ``tests/cases/review/ceff_driver/``. It found the far-end delays within −2.9% to +7.9% of ngspice and the short and branched nets within −1.5% to +2.7%, except where D2 applies. The plan was adopted with the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Test or run
   * - D1
     - high
     - With a source model that follows the driver, the far end hardly depends on Ceff. Fitted at the total instead of Ceff, the prototype's far-end delays stay within −5.1% to +0.8% of ngspice at all 708 points, so a fault that moves the fit load to the total is not caught there. The total-C prediction of the plan, the table at the total plus the same wire term, is +15% to +77% off, and no run of a faulted engine other than one that changes the table lookup gives it.
     - The total-C fault is planted at the table lookup of the stage delay, the classic lumped-load error, and the separation is judged on that prediction. The engine keeps the stage delay as the table delay at Ceff plus the wire term, so that the lookup is one place. A fault that moves the fit load instead is not caught at a far sink. It moves the far end by at most 12.2% of ngspice, and by 6.9% on the 0.75 kΩ line, which the doc on Effective capacitance states.
     - ``sizing_choice`` on the separation; the fault itself comes with the stage checks (``unbuilt:ceff:separation``).
   * - D2
     - high
     - The shape fitted at the stage's own input slew fails inside the index. For sm_inv_2 falling, the slope ratio at the last two loads is 0.728 at tt (input slew 1.5 ns), 0.739 at ss and 0.687 at ff, outside the shape's range of 1.200 to 1.631, from an input slew of 0.65 ns at tt.
     - The knee and the peak current come from the fastest slew row, where the ratios are 1.302, 1.317 and 1.293. Start and rise carry the input slew.
     - ``make ceff`` runs every grid slew of every driver at three corners, and a ratio just outside each end of the range fails (``test_ceff``).
   * - D3
     - high
     - The bisection of the rise time had no stated bracket and clipped silently. Net an at ss, rising, input slew 5 ns, gave a slew of 348 ps against 552 ps in the table and in ngspice.
     - The upper end doubles under a count until the slew reaches the table's, and the fitted slew must equal the table's within 0.1% or the stage fails, named.
     - ``test_ceff`` (the fitted model into a lumped load at three loads and two slews gives back the tables).
   * - D4
     - medium
     - No rule was given for the step. A fixed count of 100 over the horizon put the driver pin of the 1 kΩ line 43% late, and a step of 20 ps put the far slew 8% off.
     - The step is the smaller of the rise time and the table slew at Ceff over 200, the lumped fit uses the table slew over 400, and every run stops on a count of steps and fails, naming the sink, if a sink has not crossed the upper threshold.
     - ``test_ceff`` halves the step (within 0.5%), and compares a constant current into one RC section with its closed form.
   * - D5
     - medium
     - The driver pin of a shielded net is early, −35.4% for 1 kΩ with 120 fF and 2,048 fF on Y at tt.
     - Only sinks are claimed. The shielded net has no sink near its driver, and the sweep judges its far end.
     - The sweep's ``near_ngspice_ns`` and ``near_ceff_ns`` columns are reported, not gated.
   * - D6
     - medium
     - The root-sum-square sink slew, which the requirements fix, lies −47.6% to −57.2% below ngspice at the far end of the shielded line, because the wire's step response leaves out the driver's share.
     - The sink slew is the sink's own 20% to 80% time in the driver model's run. The requirement is changed openly in the doc on Effective capacitance, and the sweep reports each candidate's worst sink slew error.
     - The sweep's ``error_slew`` column and summary.
   * - D7
     - medium
     - With the bracket up to the total, a total above the last load index made the net fail as unsettled, although its Ceff lay inside the table.
     - The bracket stops at the last index, and a Ceff above it fails, named.
     - ``test_ceff`` with a limit just above and just below the root.
   * - D8
     - low
     - In the prototype a net without resistance gave C2 = 0/0.
     - The engine's pi model already marks such a net, whose Ceff is its total at once.
     - ``test_ceff`` on a net with a resistor of zero.
   * - D9
     - low
     - A node without capacitance makes the modal scaling infinite.
     - Nodes joined by a resistor of zero are merged, and a node left without capacitance fails, named.
     - ``test_ceff`` on both.
   * - D10
     - low
     - The falling edge's error grows with the resistance and levels off near +7.9% at ff (1.5 kΩ and a 2 kΩ check).
     - The sweep reports each candidate's worst error at each corner.
     - ``tests/cases/ceff/sizing/result.txt``.

Also run in the review and found to hold: the secant steps settle every swept point in 4 to 9 steps, within 0.04% of a tight bisection; no table of the three drivers at any slew and load reaches the rise-time failure; the far-end delay has kinks and no jumps in input slew and in the load on Y; and the prototype's 243 stages of one corner take 2.8 s of one core.

The macro, its stage check and its budget
-----------------------------------------

The architecture's fourth round read the Effective capacitance section as built, the macro's characterisation, the fault table and the budget against the requirements, with a copy of the macro built from the cell netlists and the tt routes and short ngspice cases. Its four findings were fixed in the design before the macro was built. Each is covered as follows, or stands in ``signoff/pending`` while its part is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - M1
     - high
     - The stage check and the composed paths were to run at Y's input slews, buf_8's index, which reaches 5 ns at tt and ff, past the 1.5 ns that the small cells' tables end at, so two of seven slews fail the engine at tt and ff.
     - Y and Z share the input slew index of the small cells' twins at the corner.
     - The stage check and the timed paths (``unbuilt:ceff:short``, ``branched``, ``shielded``, ``unbuilt:macro:timed_paths``).
   * - M2
     - high
     - Net an's sinks loaded with their settled pin capacitance, which holds the Miller charge that arrives after their own crossing, put the stage up to 19.7% late at tt with a 0.224 ns ramp on A, and up to 36.8% at ff.
     - Every input pin of the own cells carries CCS receiver capacitance, at pin level for a receiver whose output holds and per timing group for one whose output switches, and the engine loads each sink with receiver_capacitance1 for its edge and state. The stage bound is 10% or 2 ps where that is larger.
     - The second simulation and the hand integration of ``test_receiver.cpp`` (built tests), the ctest ``net_an`` at tt with a 0.224 ns ramp in both states and on both edges, and the stage check on every net, corner, state and edge (``unbuilt:ceff:short``).
   * - M3
     - high
     - Y's and Z's slew indices share only 0.01 ns at tt and ff, so each data side state needs separate Y and Z grids, and two cores come to about 55 minutes.
     - The shared slew index of M1, Y's and Z's load indices paired by position with refinement inserting into both, the sample without sm_tbuf_4 and sm_nand2_1 at tt once the macro joins it, and four slews at ss and ff in the stage conditions.
     - ``.ci/run`` under ``taskset -c 0,1`` in the issue that adds the macro to the sample.
   * - M4
     - medium
     - The macro netlist inlines sm_inv_2, so an inverter fault whose build follows that netlist either re-characterises the macro inside signoff's fault stage or leaves its claim false.
     - The fault's build names its targets (sm_cells at tt) and rewrites neither the macro netlist nor the macro's fragment, and the fault is caught by ``[[rebuilt]]``.
     - The inverter fault's entry in ``signoff/sampledmacro.toml``, whose build re-characterises sm_inv_2 at tt alone.
