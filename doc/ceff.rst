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

The shielded route is the architecture's first candidate, about 0.75 kΩ with 120 fF at the far end. The sizing sweep below has run, and no candidate meets its bound yet, so the route is not fixed (``unbuilt:ceff:sizing_sweep``).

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

The ctest ``ceff_sta`` has OpenSTA reduce the same SPEF for the three driver arcs at tt (``report_dcalc``, whose C2 is the near capacitance) and holds the engine's pi model to OpenSTA's within 0.5%. It also prints the engine's Ceff and driver delay beside OpenSTA's at the input slew of OpenSTA's path, which differ because OpenSTA matches charge with a driver model of its own.

.. list-table:: The engine beside OpenSTA at tt (ctest ``ceff_sta`` at the commit that adds it)
   :header-rows: 1
   :widths: 10 8 14 14 14 20 20

   * - Net
     - Edge
     - Total
     - Ceff
     - OpenSTA's Ceff
     - Driver delay
     - OpenSTA's driver delay
   * - an
     - fall
     - 5.544 fF
     - 5.539 fF
     - 5.539 fF
     - 50.31 ps
     - 50.31 ps
   * - m
     - rise
     - 13.41 fF
     - 13.36 fF
     - 13.37 fF
     - 173.5 ps
     - 173.5 ps
   * - y_drv
     - rise
     - 121.0 fF
     - 16.93 fF
     - 42.74 fF
     - 106.6 ps
     - 132.3 ps
   * - y_drv
     - fall
     - 121.0 fF
     - 12.50 fF
     - 25.23 fF
     - 135.9 ps
     - 145.7 ps

On the short and branched nets the two agree, because Ceff is nearly the total. On the shielded net the engine's Ceff is less than half of OpenSTA's, and only the direct runs can tell which stage delay is right. The stage checks against direct runs of the macro, the sizing sweep and the separation of total-C from Ceff are not built yet (``unbuilt:ceff:*``), so the engine's figures are not yet compared with ngspice.

Sizing sweep
------------

``smceff sweep`` (``make sizing``, not part of ``make check``) has sm_buf_8 drive each candidate of ``tests/cases/ceff/sizing/candidates.toml``: a met1 stub of 2 µm, a li1 resistor of the given resistance at the nominal sheet resistance as a ladder of 24 sections, and a capacitance at the far end, with the corner's own sheet resistance. Each runs at every corner and on both edges. The input slews are the smallest, middle and largest of sm_mux2_1's A0 to X transitions at net m's load over its slew index. The external loads on Y are sm_buf_8's first load index times 1, 4, 16, 64, 256, 1024 and 4096, kept up to the first at which the far end's slew reaches default_max_transition. The deck ``decks/sizing.sp`` ramps the input over its whole swing and measures the 50% crossings at the input, at the driver's output and at the far end, and the far end's 20% to 80% slew. Each point compares the direct delay from the driver's input to the far end with the Ceff prediction and with the total-C prediction, both with the Elmore term. A point whose Ceff iteration does not settle within 30 steps counts as a miss. The figures below come from ``make sizing`` with eight job slots at the commit that extends its loads to 4096 times the first index. Its summary is committed in ``tests/cases/ceff/sizing/result.txt``. The sweep took 301.2 s, 299.2 s and 288.6 s of ngspice CPU at tt, ss and ff, counted as the runs without the heaviest load from an empty cache (147.6 s, 159.0 s and 156.9 s) and then the runs at the heaviest load alone (153.6 s, 140.2 s and 131.7 s). The ctest ``sizing_sweep`` runs one candidate at one load and checks the arithmetic of its rows.

.. list-table:: Worst Ceff error and least separation (D_totalC − D_Ceff)/D_ngspice of each candidate
   :header-rows: 1
   :widths: 8 18 18 14 18 14

   * - Corner
     - Candidate
     - Rise, worst error
     - Rise, separation
     - Fall, worst error
     - Fall, separation
   * - tt
     - 0.75 kΩ, 120 fF
     - −32.8%
     - 41.6%
     - +10.9%
     - 24.1%
   * - tt
     - 0.5 kΩ, 120 fF
     - −30.8%, and 3 points unsettled
     - 33.7%
     - −3.9%
     - 22.5%
   * - tt
     - 1 kΩ, 120 fF
     - −19.7%
     - 42.4%
     - +18.5%
     - 23.9%
   * - tt
     - 0.75 kΩ, 60 fF
     - −32.7%
     - 27.0%
     - +10.8%
     - 15.7%
   * - tt
     - 0.75 kΩ, 240 fF
     - −29.7%
     - 55.6%
     - +11.0%
     - 33.2%
   * - tt
     - 1.5 kΩ, 60 fF
     - −1.9%
     - 29.2%
     - +26.5%
     - 16.8%
   * - ss
     - 0.75 kΩ, 120 fF
     - −28.7%
     - 37.1%
     - +4.8%
     - 21.5%
   * - ss
     - 1.5 kΩ, 60 fF
     - −2.5%
     - 26.0%
     - +19.4%
     - 14.7%
   * - ff
     - 0.75 kΩ, 120 fF
     - −27.5%, and 6 points unsettled
     - 42.8%
     - +12.6%
     - 22.9%
   * - ff
     - 1.5 kΩ, 60 fF
     - −10.8%
     - 32.8%
     - +27.6%
     - 16.7%

The other candidates at ss and ff are in ``result.txt``, and none of them stays within 9% on both edges either. At ff, 0.75 kΩ with 60 fF or 240 fF also leaves six heavy points unsettled, and 0.5 kΩ with 120 fF leaves three at tt and three at ss. The near-end crossing shows where the error lies. For 0.75 kΩ and 120 fF at tt on the rise, the driver's delay at Ceff is 107 to 118 ps against 132 to 720 ps at the driver's output in ngspice, as the load on Y grows from 0.5 fF to 2,048 fF. Ceff stays at 17 to 19 fF, while OpenSTA's reduction of the same net gives 42.7 fF at a similar slew (see the engine's comparison above). The wire delay is 103 to 1,877 ps in ngspice against an Elmore delay of 91 to 1,630 ps. On the fall the driver's delay is within 10% and Elmore overstates the wire by 13% to 16%, so the two partly cancel. The rising-edge miss therefore lies in the Ceff of the driver model, a ramp whose 50% crossing sets the charge, and not in the wire term. A change to the Ceff method is a change to the architecture and waits for its review.
