Effective capacitance
=====================

The block ``sampledmacro`` (``macro/sampledmacro.v``) connects six cells of ``sm_cells``. Three of its nets carry parasitics, and the stage delay through each is taken from the driver's tables at an effective capacitance, following section 3.6 of "Cell delay models", chapter 3 of a static timing analysis text. Every other net is ideal.

Routes
------

``macro/routes.toml`` describes each routed net as straight segments of one routing layer, from the driver pin to each sink pin, with inner nodes named ``NET:K``, and as grounded loads at nodes. A segment of length L and width W has R = RPERSQ·L/W and C = CPERSQDIST·L·W + 2·EDGECAPACITANCE·L, read at run time from the LAYER sections of the kit's technology LEF of sky130_fd_sc_hd. A segment may be split into equal sections, each with half its capacitance at either end. The nominal file serves tt. ss takes the file with the largest sheet resistance (``__max``) and ff the one with the smallest (``__min``), so that the wires run with the transistors. The three files state the same capacitances.

.. list-table:: Totals of the routed nets (``make ceff`` at the commit that adds the routes, and for y_drv at the commit that fixes its far-end load)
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
     - shielded, 10 µm of li1 in 24 sections and 240 fF at the port Y
     - 241.0 fF
     - 754.7 Ω
     - 1002.1 Ω
     - 542.7 Ω

The shielded route is the candidate that the sizing sweep below chose, about 0.75 kΩ with 240 fF at the far end.

SPEF
----

``smviews spef`` writes ``build/views/sampledmacro__CORNER.spef`` (IEEE 1481, fF, Ω and ns) with a ``*D_NET`` of ``*CONN``, ``*CAP`` and ``*RES`` for each routed net, a comment that names them and states every other net ideal, and no date, so that the file is reproducible. It then reads the file back with the project's own reader, checks every ``*CONN`` pin against the structural Verilog, and compares each net's total capacitance and resistance with the routes within 1%. ``src/tools/sta_spef.sh`` has OpenSTA read the Verilog, the corner's ``sm_cells`` library and the SPEF, and fails on any warning or error. It compares the wire capacitance that ``report_net`` gives for each routed net with the routes within 1%. OpenSTA's ``report_net`` states no resistance, so the resistance is held through the Elmore delay that OpenSTA's reduction gives each sink on each edge (``sta::find_elmore`` under the ``dmp_ceff_elmore`` calculator), against the engine's Elmore delay from the same SPEF and pin capacitances, within 1%. The two agree to six digits at every corner (``make ceff`` at the commit that adds the comparison). The ctest ``spef_sta`` shows that a file whose capacitance unit reads PF where FF was meant, or whose resistance unit reads KOHM where OHM was meant, fails.

Engine
------

``src/ceff`` takes an RC tree, with each sink's load added at its node for the edge (see the sink loads below).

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
     - The driver's output is a ramp whose full swing takes the table slew at the current Ceff over the share of the swing between the slew thresholds, with t50 half of it. With τ = R·C2, Ceff = C1 + C2·(1 − (τ/t50)·(1 − e^(−t50/τ))). Ceff is the load that gives back itself. It is solved by secant steps that keep it bracketed between C1 and the total (or the last load index, if that is smaller), halving the value at an end that stays twice in a row. The solve stops when two successive estimates differ by less than 0.1% and fails the net after 30 Ceff values. A root above the last load index fails the net.
   * - Table lookup
     - Bilinear inside the table. Below the first load the two-point model of the first two loads, linear in slew between the slew indices around the input slew. Above the last load, or at an input slew outside the index, the net fails.
   * - Driver model
     - A current source into the driver's pin. With v the output's share of its swing, the current is Imax·s(v)·g(t). s is 1 up to a knee and 2y − y², with y = (1 − v)/(1 − knee), above it, so that the output stage saturates and then enters the triode region. g rises linearly from 0 to 1 between a start time and the end of a rise time. The knee follows from the ratio of the slew's slope to the delay's slope over the table's last two loads at its fastest input slew, and Imax from the delay's slope. The rise time and the start then make the source give the table's slew and delay into a lumped Ceff. A slope ratio outside the shape's range, from 1.2 to ln 6/ln 3 for 20% to 80% thresholds, fails the net.
   * - Wire term
     - The source drives the whole tree, solved in its modes (the eigenvectors of C^(−1/2)·G·C^(−1/2)), with the driver's current taken implicitly at each step. The step is the smaller of the rise time and the table slew at Ceff over 200. The wire term to a sink is its 50% crossing less the source's 50% crossing into the lumped Ceff.
   * - Stage delay
     - The table delay at (input slew, Ceff) plus the wire term.
   * - Sink slew
     - The sink's 20% to 80% time in the same run.

Both runs stop on a count of steps, and a sink that has not crossed the upper threshold by then fails the net. The driver model replaces two rules of the first engine, which the sizing sweep showed to miss. One was Elmore's delay as the wire term. The other was the sink slew as the root of the sum of squares of the table slew and ln 4 times the Elmore delay. Over the sweep's candidates that rule lies 9.6% to 58.2% below ngspice at the far end, and 18.6% to 54.2% on the chosen route, because the wire's step response leaves out the driver's share (``make sizing`` at the commit that adds its column ``slew_rss_ns``). The driver model's sink slews lie within −0.6% to +13.8% over the candidates. The driver pin of a shielded net is not a sink, and its own crossing in the model can be 35% early. Only sinks are claimed.

``smceff stages`` loads each sink pin with its Liberty receiver capacitance (``--sink-load receiver``, the default): receiver_capacitance1_rise on a rising net and receiver_capacitance1_fall on a falling one, the capacitance that the pin shows up to its 50% crossing, interpolated linearly in the one-dimensional table at the sink's own slew. That slew is the sink's time between the slew thresholds in the stage solve over slew_derate_from_library, which is how the table's index is defined. The library must state receiver_capacitance_rise_threshold_pct and receiver_capacitance_fall_threshold_pct with its input threshold, 50%, as the middle point. The first pass loads each sink with its settled pin capacitance (rise_capacitance or fall_capacitance), and each later pass with its receiver capacitance at its slew in the pass before. The passes stop when no sink's capacitance changes by 0.1% or more from one pass to the next, and the net fails after 10 passes. A sink slew outside the table's index fails the net, naming the cell, pin, slew and index range. A missing table, a count of values unlike the index, a garbled number or a value of zero or less fails, naming the cell and pin. A port sink takes no load.

The table follows the state of the sink's cell, which the levels of its other inputs set; each level is given as ``--side INSTANCE:PIN=0`` or ``--side INSTANCE:PIN=1``. With every other input given, the function of each output pin is evaluated with the sink pin at 0 and at 1. An output that changes, and whose three_state expression leaves it enabled at both levels, switches, and the sink takes the combinational timing group of that output related to the sink pin whose ``when`` holds under the side levels, or else the group without ``when``. With no output switching, the sink takes the pin's own receiver_capacitance group. A sink whose instance has none of its other inputs given takes the switching value of the group without ``when``. A sink whose instance has some of its other inputs given and not others fails. ``make ceff`` gives no side levels.

OpenSTA's ``dmp_ceff_elmore`` calculator loads each sink with its pin capacitance. Every comparison with OpenSTA (the Elmore delays of ``src/tools/sta_spef.sh`` and the ctest ``spef_sta``, and the pi model, Ceff, driver delay and stage delay of the ctest ``ceff_sta``) therefore runs the engine with ``--sink-load settled``, which loads each sink with its settled pin capacitance in a single pass, so that both solve the same net. ``sta_spef.sh`` refuses stages loaded otherwise.

``smceff`` writes ``build/ceff/CORNER.csv`` with one row for each routed net, combinational timing group of its driver, edge, grid input slew and sink. Each row gives the total capacitance, Ceff, the pi model, the number of Ceff values, the driver delay at Ceff, the wire term, the Elmore delay, the stage delay and slew, the total-C delay (the table at the total plus the same wire term) and the four parameters of the driver model. It then gives the sink's load (``sink_load``, receiver or settled), its state (``receiver_state``: switching, holding, switching_no_side_state, or port for a port sink), the receiver capacitance used (``receiver_pf``) beside the settled pin capacitance (``pin_pf``), and the number of passes (``receiver_passes``); a settled run leaves the receiver columns empty. ``make ceff`` writes the SPEF, the CSV with receiver loads, the same stages with settled loads in ``build/ceff/settled_CORNER.csv`` and OpenSTA's report at each corner, and ``make check`` runs it. No external load is placed on Y yet (``miss:ceff:y_load``).

.. list-table:: One input slew of each net per corner, the middle of the driver's slew index (``make ceff`` at the commit that adopts the driver model); A to Y of u_inv, A0 to X of u_mux, A to X of u_drv
   :header-rows: 1
   :widths: 8 8 8 12 12 16 14 14 14

   * - Corner
     - Net
     - Edge
     - Total
     - Ceff
     - Driver delay
     - Wire term
     - Stage delay
     - At the total
   * - tt
     - an
     - rise
     - 5.54 fF
     - 5.54 fF
     - 158.4 ps
     - 0.03 ps
     - 158.4 ps
     - 158.4 ps
   * - tt
     - m
     - fall
     - 13.41 fF
     - 13.36 fF
     - 300.7 ps
     - 0.5 ps
     - 301.2 ps
     - 301.5 ps
   * - tt
     - y_drv
     - rise
     - 241.05 fF
     - 35.26 fF
     - 218.9 ps
     - 248.7 ps
     - 467.6 ps
     - 662.9 ps
   * - tt
     - y_drv
     - fall
     - 241.05 fF
     - 28.62 fF
     - 426.6 ps
     - 197.6 ps
     - 624.2 ps
     - 735.6 ps
   * - ss
     - y_drv
     - rise
     - 241.05 fF
     - 28.98 fF
     - 303.1 ps
     - 339.3 ps
     - 642.3 ps
     - 919.9 ps
   * - ff
     - y_drv
     - fall
     - 241.05 fF
     - 46.96 fF
     - 468.4 ps
     - 153.4 ps
     - 621.7 ps
     - 709.8 ps

The ctest ``ceff_sta`` has OpenSTA reduce the same SPEF for the three driver arcs at each corner (``report_dcalc``, whose C2 is the near capacitance) and holds the engine's pi model to OpenSTA's within 0.5%. At the input slew of OpenSTA's path it also prints the engine's Ceff, driver delay and stage delay to each sink beside OpenSTA's, whose stage delay is the cell delay plus the wire delay of its path (``report_checks``). On nets an and m the two agree within 0.1 ps at every corner. On the shielded net they differ, and the sizing sweep's direct runs at the nearest slew (the smallest of the sweep, within 2% of OpenSTA's) show which is closer.

.. list-table:: The shielded net y_drv beside OpenSTA and ngspice (ctest ``ceff_sta`` and ``make sizing`` at the commit that adopts the driver model)
   :header-rows: 1
   :widths: 8 8 12 12 14 14 14

   * - Corner
     - Edge
     - Ceff
     - OpenSTA's Ceff
     - Stage delay
     - OpenSTA's
     - ngspice
   * - tt
     - rise
     - 18.95 fF
     - 70.88 fF
     - 369.3 ps
     - 349.3 ps
     - 373.8 ps
   * - tt
     - fall
     - 13.07 fF
     - 241.0 fF
     - 315.9 ps
     - 424.8 ps
     - 306.2 ps
   * - ss
     - rise
     - 21.81 fF
     - 76.28 fF
     - 515.8 ps
     - 493.7 ps
     - 523.4 ps
   * - ss
     - fall
     - 13.93 fF
     - 31.08 fF
     - 454.5 ps
     - 449.5 ps
     - 446.1 ps
   * - ff
     - rise
     - 31.62 fF
     - 100.3 fF
     - 297.9 ps
     - 283.8 ps
     - 305.4 ps
   * - ff
     - fall
     - 16.44 fF
     - 241.0 fF
     - 237.9 ps
     - 315.0 ps
     - 228.0 ps

On the falling edge at tt and ff OpenSTA's Ceff is the whole total, and its stage delay equals the total-C prediction within 1 ps. There it lies 38% above ngspice, while the engine lies within 4.4%.

Sizing sweep
------------

``smceff sweep`` (``make sizing``, not part of ``make check``) has sm_buf_8 drive each candidate of ``tests/cases/ceff/sizing/candidates.toml``: a met1 stub of 2 µm, a li1 resistor of the given resistance at the nominal sheet resistance as a ladder of 24 sections, and a capacitance at the far end, with the corner's own sheet resistance. Each runs at every corner and on both edges. The input slews are the smallest, middle and largest of sm_mux2_1's A0 to X transitions at net m's load over its slew index. The external loads on Y are sm_buf_8's first load index times 1, 4, 16, 64, 256, 1024 and 4096, kept up to the first at which the far end's slew reaches default_max_transition. The short and branched nets of ``macro/routes.toml`` run at the same corners, edges and slews, driven by their own cells (u_inv from A, u_mux from A0 with S and A1 tied low) into their sinks' pin capacitance for the edge. The deck ``decks/sizing.sp`` ramps the input over its whole swing and measures the 50% crossings at the input, at the driver's output and at each sink, and each sink's 20% to 80% slew. Each point compares the direct delay from the driver's input to the sink with the Ceff prediction and with the total-C prediction, and the engine's sink slew with the direct one. A point whose Ceff does not settle counts as a miss.

``src/tools/sizing_choice.sh`` then chooses the route. Among the candidates within 9% at every point of every corner, it takes the one with the largest least separation (D_totalC − D_Ceff)/D_ngspice and requires it to exceed 20%. The figures below come from ``make sizing`` with eight job slots at the commit that adopts the driver model, and its summary is committed in ``tests/cases/ceff/sizing/result.txt``. The sweep's 264 decks of a corner took 256.2 s, 240.8 s and 256.6 s of ngspice CPU at tt, ss and ff, counted over runs that found none of them in the cache (at tt two runs, of 261 decks and then of the 3 points that the first engine had left unsettled). The ctest ``sizing_sweep`` runs one candidate at one load and net an, and checks the arithmetic of its rows, and ``sizing_choice`` checks the rule.

.. list-table:: Signed error range of the far-end delay and least separation of each candidate with the driver model (``make sizing`` at the commit that adopts it), and the first engine's worst error with the ramp and Elmore rule (``make sizing`` at the commit that extends the loads to 4096 times the first index)
   :header-rows: 1
   :widths: 7 15 16 11 16 11 18

   * - Corner
     - Candidate
     - Rise
     - Rise, separation
     - Fall
     - Fall, separation
     - First engine, worst
   * - tt
     - 0.75 kΩ, 120 fF
     - −1.2% to −0.6%
     - 41.6%
     - +3.2% to +4.0%
     - 24.1%
     - 32.8%
   * - tt
     - 0.5 kΩ, 120 fF
     - −2.3% to −2.0%
     - 33.7%
     - +1.0% to +2.9%
     - 22.5%
     - 30.8%, 3 unsettled
   * - tt
     - 1 kΩ, 120 fF
     - +0.2% to +1.1%
     - 42.4%
     - +3.7% to +5.0%
     - 23.9%
     - 19.7%
   * - tt
     - 0.75 kΩ, 60 fF
     - −1.3% to −0.6%
     - 27.0%
     - +3.2% to +4.0%
     - 15.7%
     - 32.7%
   * - tt
     - 0.75 kΩ, 240 fF
     - −1.0% to −0.7%
     - 55.6%
     - +3.2% to +4.1%
     - 33.2%
     - 29.7%
   * - tt
     - 1.5 kΩ, 60 fF
     - +1.7% to +2.7%
     - 29.2%
     - +2.8% to +6.6%
     - 16.8%
     - 26.5%
   * - ss
     - 0.75 kΩ, 120 fF
     - −1.5% to −0.8%
     - 37.1%
     - +1.7% to +3.1%
     - 21.5%
     - 28.8%
   * - ss
     - 0.75 kΩ, 240 fF
     - −1.2% to −0.8%
     - 51.9%
     - +1.8% to +3.1%
     - 31.3%
     - 29.7%
   * - ss
     - 1.5 kΩ, 60 fF
     - +1.3% to +2.5%
     - 26.0%
     - +3.1% to +5.4%
     - 14.7%
     - 19.4%
   * - ff
     - 0.75 kΩ, 120 fF
     - −2.4% to −2.0%
     - 42.8%
     - +4.4% to +5.6%
     - 22.9%
     - 27.5%, 6 unsettled
   * - ff
     - 0.75 kΩ, 240 fF
     - −2.3% to −2.0%
     - 57.1%
     - +4.4% to +5.7%
     - 32.1%
     - 31.4%, 6 unsettled
   * - ff
     - 1.5 kΩ, 60 fF
     - +1.2% to +2.6%
     - 32.8%
     - +3.8% to +7.9%
     - 16.7%
     - 27.6%

The other candidates at ss and ff are in ``result.txt``. Every candidate stays within 9% at every point of every corner, and no point is left without a settled Ceff. The rule chooses 0.75 kΩ with 240 fF, whose least separation is 31.34% (at ss, falling), and ``macro/routes.toml`` holds it. The next best are 1 kΩ with 120 fF (21.57% at ss) and 0.75 kΩ with 120 fF (21.52% at ss). The candidates with 60 fF and 0.5 kΩ with 120 fF stay below 20%. On the chosen route the far end's slew reaches default_max_transition from 0.512 pF on Y at tt and ss and from 2.048 pF at ff, so Y's max_capacitance for that route lies between 0.128 pF and 0.512 pF. The chosen route's sink slews lie within +3.3% to +6.0% of ngspice. Nets an and m lie within −1.5% to +2.0% of ngspice in delay and −0.8% to +1.0% in slew at every corner.

The separation is that of the lumped-load error at the table lookup, which is where the total-C fault is to be planted. A fault that put the total in place of Ceff as the load that the driver model is fitted to would move the far end by at most 12.2% of ngspice, and by 6.9% on a 0.75 kΩ route (the review's replay), because the model carries the driver's current through the resistance whatever load it was fitted at.
