Characterisation
================

The characteriser ``smchar`` reads each corner's conventions from the kit's Liberty header, characterises one cell at one corner at a time and writes a Liberty fragment for it. Make then merges the fragments of a library and corner under a header made from that corner's conventions. Every value comes from ngspice decks filled from the templates in ``decks/``, run in parallel by a job pool and kept in a cache. A cell's arcs follow from its function in ``cells/library.toml``, its tables start on the twin's own grid and are refined where interpolation misses, and its pin capacitance is measured as settled charge over swing.

Flow
----

The complete libraries are built by ``make release`` and committed in ``lib/`` with their provenance, and ``make check`` characterises a fixed sample of cells afresh on every landing. The cell lists come from ``cells/library.toml``: ``smchar cells`` writes the library names, the own and twin cells and the sample of each corner to ``build/cells.mk``, which the Makefile includes, so a cell is entered in one place. A twin is named by its own cell's ``twin`` key.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Target
     - What it does
   * - ``build``
     - Configures and builds the programs with cmake under ``build/cmake``.
   * - ``conventions``
     - Runs ``smchar conventions`` for each corner, which reads the kit header and the twins' grids.
   * - ``frag``
     - Runs ``smchar run`` for every cell at every corner.
   * - ``sample``
     - Runs ``smchar run`` for the cells of the sample and their twins.
   * - ``characterise``
     - The default target. Writes the release into ``build/release/``: each library at each corner merged from every cell's fragment, ``report/convergence.csv``, ``report/kit_median.csv`` and ``report/refinement.csv`` with ``smchar report``, and ``lib/provenance.csv`` with ``smchar provenance --write``.
   * - ``release``
     - Runs ``release-gates`` with an empty HOME, which makes ``characterise`` and then runs ``smchar convergence`` on every cell's reference runs and ``smchar pull-check`` on every twin, and then replaces ``lib/`` and ``report/`` with the files of ``build/release/``.
   * - ``provenance``
     - Runs ``smchar provenance --check`` on ``lib/provenance.csv`` (see Release and sample).
   * - ``lib``
     - Runs ``smchar merge --committed`` for each library and corner, which merges the sample's fresh cells with the committed group of every other cell into ``build/lib/``.
   * - ``test``
     - Runs the unit tests with ``ctest``.
   * - ``signoff``
     - Runs ``signoff run signoff/sampledmacro.toml`` on the merged libraries.
   * - ``convergence``
     - Runs ``smchar convergence`` on the sample's reference runs and the committed rows of every other cell and corner (see Convergence check).
   * - ``verilog``
     - Runs ``smviews verilog``, which writes the committed Verilog model of every cell from its function (see the Views chapter).
   * - ``yosys``
     - Maps a small design onto every merged library with ``src/tools/yosys_map.sh`` and simulates it against the design, then checks that one library holds a table of a shape other than 7 by 7 (see the Views chapter).
   * - ``tristate``
     - Runs ``smchar tristate-check`` for each corner on that corner's merged libraries (see Three-state check).
   * - ``pull``
     - Runs ``smchar pull-check`` on the sample's twins and the committed medians of the others (see Pull gate).
   * - ``models``
     - Runs ``smchar playback`` for every cell and corner and then ``smchar models`` on the merged libraries (see Compact models).
   * - ``models-sample``
     - Writes ``doc/samples/sm_inv_2__tt_025C_1v80.models.csv`` from the release.
   * - ``check``
     - Brings the merged libraries up to date, then runs ``provenance``, ``models``, ``ceff`` (see the Effective capacitance chapter), ``test``, ``convergence``, ``tristate``, ``pull``, ``yosys`` and ``signoff``. The sample's characterisation and the models come first because some tests read their results.
   * - ``bench``
     - Characterises every cell at every corner from a cold cache and again from a warm one, under ``build/bench``, and prints for each run the decks, cached decks, points and side states, the wall time, the CPU time of the run and of its ngspice processes, and ngspice CPU per side state, point, deck and time point. It then prints the cold run by cell and corner, times one side state of each twin at ss on its kit grid and the grid's centres with ``smchar sample`` (ebufn_4 with Z as a plain output, from ``tests/cases/bench/plain_ebufn_4.toml``, because ``sample`` takes no three-state output), and projects the macro from these figures beside the twelve cells as measured. It is a benchmark and is not part of ``check``.

Release and sample
------------------

The sample is the ``[sample]`` table of ``cells/library.toml``, a fixed list that never depends on the commit. It holds every arc type (a single state, several side states, three-state enable and disable), a kit twin at every corner, and the inverter of the planted NMOS-length fault.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Corner
     - Cells characterised by ``make check``, each with its twin
   * - tt_025C_1v80
     - sm_inv_2, sm_nand2_1, sm_tbuf_4
   * - ss_100C_1v60
     - sm_nand2_1
   * - ff_n40C_1v95
     - sm_nand2_1

``smchar merge --committed lib/LIBRARY__CORNER.lib`` writes each cell of the library description in its order, from the sample's fresh fragment when the sample holds it and otherwise as its group stands in the committed library, read by the project's Liberty reader. A fresh cell that the committed library lacks fails the merge, because the release is then older than the sample. A cell in neither fails too, unless a row ``NAME:liberty:CELL/CORNER/present`` of ``signoff/pending`` leaves it out. signoff, OpenSTA, Yosys, the three-state check and every built test read these merged libraries, and signoff's ``[[rebuilt]]`` compares them with ``lib/`` within 1% or 0.5 ps, which holds the sample's fresh values to the committed ones.

``lib/provenance.csv`` holds the SHA-256 of each input of every cell's characterisation at every corner. Inputs are named relative to the project or to ``$PDK_ROOT``, never by a machine path and never by a cache key, because a key also holds absolute paths and the deck packing, which follows the number of job slots. An input that is the same for every cell of a corner is written once with the cell ``*``, and one that is the same for every cell and corner with both.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Input
     - Cell and corner
     - Digest of
   * - the cell netlist
     - ``CELL,*``
     - ``cells/CELL.spice``, or the kit's SPICE file for a twin
   * - the cell's entry of ``cells/library.toml``
     - ``CELL,*``
     - the cell's table (a twin's own cell's), ``[deck]``, the top-level keys and ``[own]`` or ``[twins]``, as toml++ writes them, so that comments and the sample do not count
   * - the model files
     - ``*,CORNER``
     - ``sky130.lib.spice`` with the corner's section and every file that it includes
   * - the corner's conventions
     - ``*,CORNER``
     - ``build/conventions/CORNER.json``, the kit path in it named from ``$PDK_ROOT``
   * - each deck template, the kit's ngspice init, the whole ``ngspice -v`` output, each source of the characteriser
     - ``*,*``
     - the file or the output
   * - the cell's group, its convergence, kit_median and refinement rows
     - ``CELL,CORNER``
     - the group as it stands in ``lib/``, and its rows in ``report/``
   * - each library's header, the text outside its cell groups
     - ``*,CORNER``
     - the header as it stands in ``lib/``

``make check`` recomputes every digest without a simulation and fails, naming the cell, corner and input, when one differs, when an input is new, or when a committed row is no longer an input. A committed library can therefore never be older than the sources that made it. A change that moves an input needs ``make release`` before it lands. The release reuses the result cache, whose key covers the filled deck and every file that it reads, so a change that leaves every deck as it was costs only the merge.

The convergence check and the pull gate judge the sample's fresh rows and read the release's rows for every other cell and corner from ``report/convergence.csv`` and ``report/kit_median.csv``. Each prints how many cells and corners it ran and how many it read. A listed miss of a cell outside the sample is judged from its committed row, and a listed miss that no row covers fails.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - File
     - Contents
   * - ``build/conventions/CORNER.json``
     - The corner's conventions and the twins' index grids, as read from the kit.
   * - ``build/frag/CORNER/CELL.lib``
     - The cell group, without a header. It is written only when every table of the cell meets the refinement bound.
   * - ``build/frag/CORNER/CELL.csv``
     - The cell's records (see below), ending in a ``result`` record that says whether the cell was written or left out, with the reason.
   * - ``build/frag/CORNER/CELL.stats.json``
     - Counts of side states, decks, points, cached decks and time points, the ngspice CPU time, the same for the convergence reference, and whether the cell was written.
   * - ``build/frag/CORNER/CELL.convergence.csv``
     - The convergence reference of every arc and side state: point, figure, the table's value and the reference's, in ns.
   * - ``build/release/lib/LIBRARY__CORNER.lib``
     - The release's library, merged from every cell's fragment, ``sm_cells`` for the own cells and ``sm_twins`` for the twins.
   * - ``build/release/lib/provenance.csv``, ``build/release/report/``
     - The release's provenance and the rows that the checks read, which ``make release`` copies to ``lib/`` and ``report/``.
   * - ``build/lib/LIBRARY__CORNER.lib``
     - The library that ``make check`` judges, merged from the sample's fragments and the committed groups.
   * - ``build/models/``
     - The compact models' coefficients, the playback of each cell and corner, and the summary of their errors.
   * - ``build/tristate/CORNER.csv``
     - The three-state check's values at every point of every table of a three-state output.
   * - ``build/run/CORNER/CELL/wN``
     - The run folder of worker N.
   * - ``build/cache``
     - The result cache.

.. list-table:: Records of the fragment CSV
   :header-rows: 1
   :widths: 20 25 55

   * - Record
     - Name
     - Value
   * - ``refinement``
     - ``residual_TABLE``
     - The worst centre error of the arc's final grid, in ns, with its relative value, its bound and its point.
   * - ``refinement``
     - ``grid``
     - The final grid size, with the number of passes, points simulated and side states.
   * - ``max_capacitance``
     - ``max_capacitance``
     - The output's max_capacitance in pF.
   * - ``capacitance``
     - ``rise_capacitance``, ``fall_capacitance``
     - An input's capacitance in pF, with the side state, slew and load at which it was measured, or a three-state output's with its driver off.
   * - ``capacitance_spread``
     - ``rise_capacitance``, ``fall_capacitance``
     - A three-state output's capacitance with the function's inputs high, which is not written to the library.
   * - ``load_index``
     - ``external_loads``
     - A three-state output's external loads in pF, the kit's index less the capacitance that the kit states for the pin.
   * - ``kit_median``
     - ``three_state_disable``
     - A twin's median relative error of its disable tables against the kit's (see Pull gate).
   * - ``omitted``
     - the timing type
     - An arc that ``signoff/pending`` leaves out of the written cell at this corner.
   * - ``result``
     - ``written`` or ``omitted``
     - Whether the cell goes into the library, with the reason when it is left out. The merge takes the same flag from the cell's ``.stats.json``.

Times are kept in ns and capacitances in pF inside the characteriser, and the writer converts them to the units of the kit header.

Options
~~~~~~~

.. list-table:: Make variables
   :header-rows: 1
   :widths: 20 25 55

   * - Variable
     - Default
     - Meaning
   * - ``JOBS``
     - the number of cores
     - The ngspice runs of the whole build at once, through make's jobserver.
   * - ``CACHE``
     - ``build/cache``
     - The cache folder.
   * - ``FRAG_ROOT``
     - ``build/frag``
     - The folder of the fragments.
   * - ``RUN_ROOT``
     - ``build/run``
     - The folder of the run folders.

.. list-table:: Options of ``smchar run``
   :header-rows: 1
   :widths: 20 25 55

   * - Option
     - Default
     - Meaning
   * - ``--corner``, ``--cell``
     - required
     - The corner and the cell to characterise.
   * - ``--conventions``
     - required
     - The corner's conventions file.
   * - ``--frag-dir``
     - required
     - The folder that receives the fragment, CSV and statistics.
   * - ``--library``
     - ``cells/library.toml``
     - The library description.
   * - ``--decks``
     - ``decks``
     - The folder of the deck templates.
   * - ``--jobs``
     - 0 (the number of cores)
     - The number of workers when no jobserver is passed.
   * - ``--cache``
     - ``build/cache``
     - The cache folder.
   * - ``--run-root``
     - ``build/run``
     - The parent of the run folders.
   * - ``--ngspice``
     - ``ngspice``
     - The ngspice program.
   * - ``--launcher``
     - none
     - A prefix for every ngspice run (for example ``srun -n1 -c1``).

``smchar run`` also takes ``--spiceinit``, the file copied into every run folder as ``.spiceinit`` (default: the kit's spinit).

``smchar conventions`` takes ``--kit`` (only ``sky130hd``), ``--corner``, ``--library`` and ``--out``. ``smchar merge`` takes ``--conventions``, ``--library-name``, ``--out`` and the fragments' CSV files. ``smchar convergence`` takes the cells' convergence files and fails on a value past its bound. ``smchar tristate-check`` takes ``--library``, ``--conventions``, ``--liberty`` once for each library of the corner, ``--out``, ``--decks`` and the pool options.

``smchar sample`` runs one side state of one arc at given points with the decks of the tables, or with ``--reference`` with the convergence reference's settings, and prints the four values of each point in ns and the counts of the run. It takes ``--corner``, ``--cell``, ``--conventions``, ``--library``, ``--decks``, ``--pin``, ``--output``, ``--state`` (the side state as its label reads, such as ``A=1``, and empty for an arc without side inputs), ``--point SLEW:LOAD`` in ns and pF as often as needed (none: the twin's grid and the centres of its cells), and the pool options. The benchmark and the offset study use it.

Conventions
-----------

The conventions are read from the header of the kit's Liberty file for the corner and are never assumed. A convention missing from the header fails the run and is named. The written library repeats every one of them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Convention
     - Read from
   * - Delay thresholds
     - input_threshold_pct_rise, input_threshold_pct_fall, output_threshold_pct_rise, output_threshold_pct_fall
   * - Slew thresholds
     - slew_lower_threshold_pct_rise, slew_lower_threshold_pct_fall, slew_upper_threshold_pct_rise, slew_upper_threshold_pct_fall
   * - Slew derate
     - slew_derate_from_library
   * - Units
     - time_unit, voltage_unit, current_unit, capacitive_load_unit, pulling_resistance_unit, leakage_power_unit
   * - Operating conditions
     - the operating_conditions group (process, voltage, temperature, tree type), nom_process, nom_voltage, nom_temperature and voltage_map
   * - Defaults
     - default_max_transition and the other default attributes of the header
   * - Index grids
     - the index_1 (input slew) and index_2 (load) of each twin's first cell_rise table

The kit's templates hold only placeholder indices, so each grid is taken from the twin's own table at that corner, and every corner keeps its own grid. An own cell starts on its twin's grid. The supply and temperature of the decks are those of the operating conditions.

Each deck loads the corner's models from the section of ``sky130.lib.spice`` in the kit's ``libs.tech/combined`` folder that names the process. The deck generator writes that section's ``.param`` and ``.include`` lines into the deck instead of a ``.lib`` line, because ngspice's own ``.lib`` handling is slow for this model library. The deck then names every model file, which the cache key needs as well.

Stimulus
--------

The input is a straight ramp whose time between the lower and upper slew thresholds, divided by the derate, equals the index slew. The full swing therefore takes slew × derate / ((upper − lower) / 100), with the rise and fall thresholds applied to their own edges. The ramp and the thresholds follow the Liberty conventions read from the kit, and the written library states the ramp in its normalized_driver_waveform.

Each measured edge is a transient of its own that starts from the DC operating point of its initial input vector, with the switching input at its first level and the side inputs at theirs. This is the state of a cell whose inputs have been still for long, and it is the start that signoff's decks use. A preceding input change would leave a series node (the NAND's inner net) at a charge that depends on how long ago the change was, and at ss leakage restores it slowly. The case under ``tests/cases/start_state/`` shows this for sm_nand2_1 at ss, B to Y falling, at slew 79.4 ps and 0.5 fF. From the steady state the delay is 46.37 ps, and 1 ns after a preceding fall of B it is 44.70 ps, 3.6% shorter, because the inner net has only come back to 0.97 V of its 1.29 V. The written table gives 46.38 ps there, and the built test ``test_start_state.cpp`` holds both facts. The input stays at its first level for 1 ps, ramps and then stays at the other rail.

Each edge is run twice in the same ngspice session.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Run
     - Time step
     - What it gives
   * - settling run
     - ngspice's truncation-error control alone, at the deck's reltol and ngspice's own trtol (7) and chgtol (1e-14 C), with breakpoints at the ramp corners and a print step of a fiftieth of the run
     - the output within 1% of its rail at the stop, the time at which the output crosses its last slew threshold, and the output's transition time between the slew thresholds
   * - edge run
     - a twentieth of the faster of the input ramp and that output transition (the fine step) wherever that faster one lies, a twentieth of the slower one elsewhere, and truncation-error control at a tenth of the deck's reltol, trtol 1 and chgtol 1e-16 C, until past the input's delay threshold and the output's last slew crossing by a tenth of the transition and four fine steps
     - the delay and the slew written to the tables

The fine step is kept where it is needed by breakpoints of the step source ``vstep``, which drives nothing. After a breakpoint ngspice starts at a tenth of the time to the next one and at most doubles its step, so breakpoints two fine steps apart keep every step within one fine step.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Ramp against output transition
     - Cap
     - Breakpoints two fine steps apart
   * - ramp shorter
     - a twentieth of the output transition
     - along the ramp (9, and 39 in the convergence reference)
   * - ramp up to ten times longer
     - the fine step
     - none
   * - ramp more than ten times longer
     - a twentieth of the ramp
     - from one transition and one settling step before the output's last slew crossing to a tenth of a transition and one settling step after it

The three bands keep the steps where the waveforms move and pay for breakpoints only where they save steps. A fast ramp into a heavy load no longer holds the ramp's step across an output edge that lasts nanoseconds, and a slow ramp into a light load no longer holds the output edge's step across a ramp of several nanoseconds. Between the two bands a breakpoint costs about four time points, more than the fine step saves. The window of the slow band is widened by the settling run's print step on either side, because the settling run places the output's crossings only to that step, and it places a fast edge under a slow ramp up to 1.74 times too long (design review, K4).

The truncation-error control of the edge run follows a knee of the output that the cap alone misses. With ngspice's default chgtol of 1e-14 C, larger than the charge on a cell's own nodes, the control never limits the step, and the step is the cap alone. At sm_a21oi_1 at ss, B1 rising with A1 high and A2 low, 5 ns and 0.5 fF, Y falls through its 50% crossing just as the A1 stack node starts to share its charge with it, and the first build's cap of a twentieth of the 533 ps transition wrote -10.17 ps against -12.64 ps from a run with a sixteenth of that cap. The case is ``tests/cases/step/a21oi_ss_knee.sp``, which runs the point at a sixteenth and a sixty-fourth of that cap, and the built tests hold the written value to it within 0.2 ps (``test_knee.cpp``) and show that the first build's rule, applied as the patch ``tests/faults/old_step_rule.patch`` to a copy of the sources, misses it (``test_old_step_rule.sh``). Breakpoints placed around each crossing that the settling run found, spaced by an eighth or a sixteenth of the time that the output took there to move 10% of the swing, gave -12.32 ps and -12.41 ps with the old truncation-error settings, still past the convergence check's 0.2 ps, because the error is made over the whole approach to the crossing (``tests/cases/step/run.sh`` and its ``result.txt``). Every option is set in the ``.control`` block before its run, because an option holds for the rest of the session.

The deck works out the edge run's plan in its ``.control`` block from the settling run's results, prints the cap, the stop, the number of breakpoints and the first of them, and the characteriser checks every printed plan against its own rule (``plan_edge`` in ``src/char/stimulus.cpp``) to the six digits printed. The count of the slow band may differ by one where the printed digits round it. A point whose deck planned otherwise fails the run.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Value
   * - Settling stop
     - the ramp plus settle_ns plus six time constants of settle_kohm times the external load
   * - settle_kohm
     - an upper bound on the cell's output resistance at every corner (6 kΩ for sm_inv_2, 12 kΩ for sm_nand2_1), set for each cell in ``cells/library.toml`` and taken by its twin
   * - Settled output
     - within 1% of the supply from its rail at the settling stop, or the deck fails before its result is cached
   * - Fine step
     - a twentieth of the faster of the full input ramp and the output's transition time (not derated)
   * - Integration method
     - gear, with reltol 1e-4 in the settling run and 1e-5 in the edge run
   * - Threads
     - ``num_threads=1`` in the deck's options. ngspice obeys it, while ``OMP_NUM_THREADS`` in the environment does not change its thread count, and without the option it runs two threads

A failed measurement prints nothing, so its point fails the deck. Each run clears the values of the previous point first, so that no value is carried over.

Delay is measured from the input's delay threshold to the output's delay threshold. Output slew is the time between the output's slew thresholds, divided by the derate. The other inputs are held at their rails by DC sources, and the output is loaded by a capacitor whose value is the index load.

The fine step follows the output edge as well as the input, because a light load with a slow input gives an output edge far faster than the ramp. It follows the measured transition and not a bound on it, because at large loads the bound that the first build used (5 ps plus 0.5 kΩ times the load) is several times faster than the real edge.

Deck size
~~~~~~~~~

An arc deck holds points of one side state. The points of a refinement batch are packed into as many decks as their estimated time points allow at about 40,000 each, which is some ten times the model load of about 0.3 s of CPU, and into no more decks than job slots (``--jobs``, which make sets to ``JOBS``). Each point goes to the lightest deck in order of falling cost. The estimate takes the settling runs at 90 time points each and the edge runs at their stop over their cap plus four time points a breakpoint, with the output transition guessed as the larger of a tenth of the ramp and 0.7 × settle_kohm × load. The estimate only balances the decks.

Convergence check
~~~~~~~~~~~~~~~~~

After the arcs of a pin are refined, every side state of the pin is run again at six points of the largest grid that it was refined on, or of the twin's grid for a state that was only confirmed. The reference follows the same rule with a quarter of the fine step, the cap and the breakpoint spacing, and with reltol ten times tighter (1e-5 in its settling runs, 1e-6 in its edge runs). It runs its own settling runs, so it shares no value with the run that it checks. At the a21oi point of the stimulus it gives -12.63 ps against -12.65 ps from a run with a sixty-fourth of the table's cap (``test_knee.cpp``). The points are the four corners of the grid and two interior grid points, the one whose input ramp is nearest its rise_transition and the one nearest its fall_transition, by |ln(ramp / transition)|. There the edge run passes from breakpoints along the ramp to the fine step throughout. A tie keeps the first point in slew and load order, and the second pick passes over the first.

Each of cell_rise, cell_fall, rise_transition and fall_transition must lie within 0.5% of the reference or 0.2 ps, whichever is larger. The values go to ``build/frag/CORNER/CELL.convergence.csv``, and ``make convergence``, which ``make check`` runs, reads every cell's file at every corner with ``smchar convergence``. It prints the worst value of each cell and corner and fails on any value past its bound, on a missing or garbled file and on a file without a point. A table value that lies past the specification's bound against its reference, 5% of it or 2 ps, whichever is larger, leaves its cell out at that corner. ``smchar run`` writes no fragment Liberty for it and names the worst such value, its reference and the bound as the cell's reason, like a table that misses refinement, and the cell must stand in ``signoff/pending`` by name with that figure. The check fails on a written cell with such a value. A cell and corner with a value past the check's bound and within the specification's is a listed miss, and does not fail the check, when ``signoff/pending`` holds a row ``miss:convergence:CELL/CORNER`` for it. Such a row fails the check when its cell and corner stay within the bound, when a value of it lies past the specification's bound, or when it was not judged, because it must then be removed. The rule is judged at the check's six points of each state and not at the other points of the tables.

Three-state check
~~~~~~~~~~~~~~~~~

``smchar tristate-check`` simulates the tables of every three-state output of the written libraries a second time, with its own deck (``decks/tristate_check.sp``) and its own code (``src/check/tristate_check.cpp``), which shares no stimulus code with the characteriser. A three-state output is a pin with a ``three_state`` attribute. Its combinational and three_state_enable groups are judged by cell_rise, cell_fall, rise_transition and fall_transition, and its three_state_disable groups by cell_rise (from 0) and cell_fall (from 1).

Each table is run at twelve points that no grid holds: the centres of the grid cells in the first, middle and last interval of each axis, and three points at one third of one interval and two thirds of the other, the last of them in the last interval of both axes. Each edge is run from the DC state of its first input level, with the input ramped straight over the slew's full swing and the output loaded with the index less the output's own capacitance as the library states it. A coarse run under ngspice's truncation-error control places the output edge (10% to 90% of the supply, or 10% to 20% for a disable edge) and gives the output's level at the stop. The measured run then caps the step at a twentieth of the faster of input ramp and output edge and ends soon after the edge. This check keeps that rule and ngspice's own truncation-error settings, and does not share the step rule of the characteriser. The edges of one related pin share decks of up to 16 edges, set by ``alter`` before each, because loading the models costs several seconds of CPU a process. The pull of ``pull_kohm`` in ``[deck]`` of ``cells/library.toml`` holds the output at the far rail until half of the 1 ps lead for an enable edge, and is connected over the 0.1 ps before the input ramp for a disable edge. A disable delay runs from the enable pin's threshold crossing to the output leaving its driven level by 10% of the supply. An arc of several side states takes the largest value of each table over them.

A value passes within 5% of the simulated value or 2 ps, whichever is larger. The check fails on a value past the bound, on a three-state output without a three_state_disable group, on a missing, garbled or misshapen table, on a library of another corner, on an external load at or below zero, on an output that does not start within 1% of the supply of its first rail or end within 1% of its last (the pull rail after a disable edge), and on any failed ngspice run. Each row of ``build/tristate/CORNER.csv`` holds cell, corner, arc, table, slew, index, external load, the table's and the simulated value, the error and the bound, in ns and pF, and the summary prints the worst error over its bound of each cell, corner and arc.

Pull gate
~~~~~~~~~

A twin's disable arcs calibrate the pull. When a twin with a three-state output is characterised, its written cell_rise and cell_fall of each three_state_disable arc are compared with the kit's tables of the same arc at every entry that lies within the kit's index (allowing 1% at each end), as the relative error against the kit's bilinear value there. The median over both tables is written to the fragment's CSV as a ``kit_median`` row. ``make pull``, which ``make check`` runs, reads every twin's fragment with ``smchar pull-check`` and fails on a median above 25% at a corner unless ``signoff/pending`` holds a row ``omitted:three_state_disable:CELL/CORNER`` for it. Such a row leaves the cell's disable arcs out of the written library at that corner (``smchar run --pending``), while the fragment's CSV keeps the median. A listed cell and corner whose medians all lie within 25%, or which was not compared, fails the gate, because the row must then go. ``make tristate`` passes over a disable arc that such a row leaves out and fails on one that is written.

Arcs
----

Arcs follow from the function strings of ``cells/library.toml``. For an output and an input, a side state is an assignment of the other inputs under which a change of the input changes the output. The sense follows from the direction of that change. Each side state is simulated in decks of its own, and every state of a pin is run once for all the written arcs that hold it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Side states
     - Sense
   * - sm_a21oi_1
     - A1 to Y, A2 to Y
     - one each (A2=1 B1=0, A1=1 B1=0)
     - negative_unate
   * - sm_a21oi_1
     - B1 to Y
     - A1=0 A2=0, A1=0 A2=1, A1=1 A2=0
     - negative_unate
   * - sm_mux2_1
     - A0 to X, A1 to X
     - two each (the other data input low or high)
     - positive_unate
   * - sm_mux2_1
     - S to X
     - A0=0 A1=1 (X follows S), A0=1 A1=0 (X inverts S)
     - non_unate

An arc of several side states takes, at each point, the largest value of each of its four figures over its side states, each on its own. Its delay is therefore that of its slowest state, and its slew is the largest slew of its states, which need not be the slowest state's. A rule that takes the slowest state's own slew gives a slew table that jumps where two states' delays cross. In ``smchar sample`` runs of both states of A0 to X of the mux2_1 twin at tt on the kit grid, their cell_rise cross at slew 1.5 ns between 3.5 fF and 9.3 fF, where their rise_transition differ by 7%, and no refinement meets the bound at a jump. Under that rule A0 to X of the twin missed after four passes by 4.77 ps (6.1%) at tt, 16.6 ps (9.4%) at ss and 4.27 ps (6.0%) at ff, and that of sm_mux2_1 by 4.39 ps (3.8%) at tt. The largest value is continuous, with kinks whose centre error halves with each split, and the same arcs meet the bound in two or three passes (see the design review, V1 to V9). signoff's arcs check holds a delay to the slowest state's and accepts a slew anywhere in the range of the states' slews, so the largest slew lies at the top of the range that it accepts. The rule is pessimistic by the amount that the largest slew lies above the slowest state's. That excess is written for every arc of more than one refined state to the fragment's CSV as a ``slew_excess`` row. In ``make check`` at commit 7b55995 it reaches 41.6 ps (40.8%) in rise_transition of A0 to X of sm_mux2_1 at ss (slew 5 ns, 1.5 fF) and 55.5 ps (79.8%) in rise_transition of the default S to X arc at ss (slew 5 ns, 4.5 fF), whose conditional arcs carry each state's own slew.

Slowest side state
~~~~~~~~~~~~~~~~~~

Every side state of an arc is run on the twin's grid and the centres of its cells (85 points on a 7 by 7 grid). The states that hold the greatest value of one of the four figures at one of those points or more are refined together, and the table takes the largest value of each figure over them at each point. Where one state holds every greatest value at every one of those points, it is the only state refined. The other states are then run at the centres and the four corners of the final grid. Where one of them exceeds every refined state in a figure there, at a single point or more, it joins the refined states, the refinement is run again, and the table takes the largest values point by point. The comparison is strict, so a tie keeps the refined state, and a lead smaller than the simulation's own noise can still add a round. A state that is only confirmed is compared at the centres and corners of the final grid and not at its other points. No point of a state is run twice. ``refine_states`` in ``src/char/side_states.cpp`` holds the rule, and each arc's outcome is written to the fragment's CSV as a ``side_states`` row naming the refined and the confirmed states and the number of rounds.

When conditions
~~~~~~~~~~~~~~~

A cell may ask for conditional arcs of a pin by listing when expressions over the pin's side inputs in ``cells/library.toml`` (``when = { S = ["!A0&A1", "A0&!A1"] }`` for sm_mux2_1). Each expression makes an arc of the states that it allows, with the sense of those states and an sdf_cond in SDF's condition syntax (``A0 == 1'b0 && A1 == 1'b1``). The default arc of all the pin's states is written after the conditional ones. An expression that does not parse, names a pin that is not a side input or allows no state fails the library description and names the cell and the expression.

The twins follow the timing groups of the kit's Liberty for the same cell, in the kit's order. A group takes the states of its pin whose direction fits its timing_sense and which its when allows. The kit's mux2_1 times S to X in two groups without a when, one positive_unate and one negative_unate, so its twin holds each of the two states of S in an arc of its own. A group that no state fits, or an arc of the function that the kit does not time, fails the run.

Three-state outputs
~~~~~~~~~~~~~~~~~~~

A pin with a ``three_state`` expression in ``cells/library.toml``, or in the kit's Liberty for a twin, is a three-state output. It floats while the expression is true. Its arcs follow from its function and that expression.

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 30

   * - Arc
     - timing_type
     - Side inputs
     - Tables
   * - data pin to output
     - combinational
     - the states of the function in which the output is driven (EN=1 for sm_tbuf_4, TE_B=0 for ebufn_4)
     - cell_rise, cell_fall, rise_transition, fall_transition
   * - enable pin to output, enabling edge
     - three_state_enable
     - the data input that leaves the output low for cell_fall, and high for cell_rise
     - the same four
   * - enable pin to output, disabling edge
     - three_state_disable
     - the data input that left the output high for cell_fall (from 1), and low for cell_rise (from 0)
     - cell_rise and cell_fall

The sense is that of the enable pin's edge. EN of sm_tbuf_4 enables on its rising edge, so its three_state_enable arc is positive_unate and its three_state_disable arc negative_unate. TE_B of ebufn_4 is the other way round, as the kit writes it. A point of an enable or disable arc runs two edges of the enable pin in the same direction, the first with its output falling and the second rising, and sets the data input, the pull's rail and the pull's control with ``alter`` before each edge. Each edge starts from its own DC point.

The pull is a resistance of ``pull_kohm`` in ``[deck]`` of ``cells/library.toml`` from the output to a rail, a behavioural current source in ``decks/tristate.sp`` switched by a PWL control. The same value serves every deck that measures a three-state arc, and each library that holds a three-state cell names it in a comment of its header.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Edge
     - Pull
   * - enable
     - Connected at the DC point toward the rail that the output leaves, which holds the floating output there, and released between 0.4 ps and 0.5 ps, before the input ramp starts at 1 ps.
   * - disable
     - Open at the DC point, so the driven level before the edge is the full rail. It is connected toward the other rail between 1 ps and 1.1 ps, at the start of the input ramp.

The disable delay runs from the enable pin's input threshold to the output leaving its driven level by 10% of the supply, at 0.1 × vdd rising for cell_rise (from 0) and 0.9 × vdd falling for cell_fall (from 1). This is the Liberty Reference Manual's three_state_disable arc (the timing group's timing_type, three-state arcs), whose cell_rise is the 0-to-Z change and cell_fall the 1-to-Z change. The pull's whole transient lasts hundreds of times longer than the crossing at large loads, so the output's edge from 10% to 20% of the swing stands in for the slew thresholds in the plan of the edge run, whose step it caps and which ends soon after the 20% crossing. Its time is not written, and refinement and the convergence check judge cell_rise and cell_fall alone. The settling run of a disable edge lasts the ramp, settle_ns and six time constants of the larger of settle_kohm and pull_kohm times the load index, and the output alone must end within 1% of the pull's rail. Inner nodes of the cell are not judged, because at ss a stack node is still moving after microseconds.

A pull that fights the driver before it turns off moves the output at its connection, and the 10% crossing then measures the pull's connection rather than the cell. Before the edges of a disable arc run, a deck therefore solves the DC points of both its edges with the pull connected, and the run fails when the driven level lies more than 5% of the supply from its rail there, half of the 10% at which the delay is taken. The check comes first because an edge whose output jumps past both planning levels at the pull's connection gets a step fitted to that jump, and its run would not end. ebufn_4 holds its high level against a pull of 10 kΩ only to 21% of the supply at tt, so a pull of that order cannot measure cell_fall.

The pull was chosen by ``tests/cases/tristate/pull/run.sh`` (``smchar pull-sweep`` and ``smchar pull-choose``), which simulates the ebufn_4 twin's disable tables on the kit grid for each candidate at each corner and compares them with the kit's. Its figures are in ``result.txt`` beside it. Candidates of 1 to 30 kΩ move the driven level past the guard at every corner (from 1 at ss by 90.9%, 73.6%, 30.0% and 9.8% of the supply). Of the others, 100 kΩ comes nearest the kit, with medians of 486%, 242% and 1097% at tt, ss and ff on the kit grid, and 300 kΩ lies further (1819%, 999% and 3936%). The kit's disable tables are flat in load (at tt its cell_fall stays within 41.4 ps to 42.1 ps from 5.7 fF to 225 fF), while the 10% point of a resistive pull lies about 0.1 × R × C after the driver turns off. No pull that passes the guard reproduces them, so no candidate meets the 25% median that the gate asks for. ``pull_kohm`` is 100 kΩ, and the twin's disable arcs are left out of the written library at every corner (see Pull gate).

Output capacitance
~~~~~~~~~~~~~~~~~~

A three-state output's capacitance is measured with its driver off, as for an input, with ``decks/outcap.sp``. The output is driven by a straight ramp of the middle slew of the twin's grid, the enable at a level that disables the output and the function's inputs low. Each edge starts from the steady state of its first level, and the charge of the ramp's source is integrated from the start of the ramp to 1 ns after its end and divided by the supply. The rising edge gives rise_capacitance, the falling edge fall_capacitance, and capacitance is their mean. At ss a stack node inside the cell draws charge for microseconds, so a longer window gives a larger value. The window is that of an edge of another driver on the same net, which is what a timing arc sees. The same run with the function's inputs high is written to the fragment's CSV as ``capacitance_spread`` rows and not into the library. The level of A moves the value about eight times as much as the window does (design review, T7).

Load index of a three-state output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The load index of a three-state output is the total net capacitance, the output's own capacitance included, as OpenSTA takes it (``report_net`` on ebufn_4 driving a port with ``set_load 0.01`` gives 0.015204 pF, the 0.005204 pF that the kit states for Z added). The kit's ebufn_4 index starts at the capacitance that its Liberty states for Z plus 0.5 fF at every corner (0.0057039, 0.0054708 and 0.0058132 pF). Its external loads are therefore its index less that stated capacitance, 0.5 fF to 219.7 fF at tt, and a zero or negative external load fails the run. Every three-state cell, twin and own cell alike, writes its index as those external loads plus its own capacitance as measured above, and each deck loads the output with the index value less that capacitance, so every deck sees the kit's external loads. The fragment's CSV holds the external loads in a ``load_index`` row. An enable pin's capacitance is measured in its enable arc's low state, with the pull holding the output at 0 V while it floats.

Grid refinement
---------------

The twin's grid is kept, and points are added where bilinear interpolation between them misses. After the grid is simulated, the centre of every grid cell is simulated as well and compared with the bilinear value of its four corners (their mean) in all four tables. The bound at a centre is half the arc bound, 2.5% of the simulated value or 1 ps, whichever is larger.

For each grid cell that misses, the midpoints of its four edges are simulated and compared with linear interpolation along their edges, under the same bound. Where the edge midpoints of exactly one axis miss, that axis is split at the cell's midpoint. Where the edges of both axes miss, or of neither, the edges do not account for the miss alone, and both axes are split. Splitting one axis in those cases, as the first plan did, left a twisted cell near the zero crossing of cell_fall at large slews and small loads missing after four passes, because its load axis was split three times while the error lay along slew. In the first full ``make lib`` with that rule, sm_inv_2 at ff_n40C_1v95 missed by 1.15 ps against a bound of 1 ps, and five of the twelve cell and corner pairs were left out. With the rule above the same run leaves none out. The new index value applies to the whole table, so the new row or column is simulated across every load or slew. This is repeated until a pass inserts nothing, for at most six passes, so the last pass only checks the centres of the final grid. No point is simulated twice.

The centre error of the final grid that is largest against its bound is written to the fragment's CSV as the refinement residual. A table that still misses after the sixth pass leaves its cell out of the library. Its reason and error stand in the fragment's CSV and on the output of ``smchar``, and the cell must be listed in ``signoff/pending`` by name with that error.

Pin capacitance
---------------

Pin capacitance is charge over swing. Each edge of the input is a transient of its own from the steady state, and the current of the input's source is integrated from the start of its ramp until the settling stop of the arc decks, when the output has settled, and divided by the supply. The integral must not stop at the end of the ramp, because part of the charge arrives after it. The step is capped over the whole run at a twentieth of the faster of the ramp and the fastest output edge that the bounds allow, which is the larger of 5 ps plus edge_kohm (0.5 kΩ) times the load and the ramp over edge_gain (20), both from the ``[deck]`` table. At the point below such a run is short.

The rising edge gives rise_capacitance, the falling edge gives fall_capacitance, and capacitance is their mean. Each input is measured in one deck, under the following conditions.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Side state
     - the slowest side state of the pin's slowest arc, where the slowest arc has the largest mean delay over its grid and the slowest state the largest summed delay
   * - Output load
     - the first load index of the grid, on that arc's output
   * - Input slew
     - the middle slew of the twin's grid

Receiver capacitance
--------------------

A settled-charge pin capacitance holds the Miller charge that arrives after the input's own delay threshold, so a driver loaded with it crosses late. Every input pin of an own cell therefore also carries Liberty's CCS receiver capacitance, measured per input slew by ``decks/receiver.sp``. The input is driven by the ramp of each slew of the twin's index, and the current of its source is integrated over two windows, each divided by its share of the swing.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Table
     - Window
   * - receiver_capacitance1_rise, _fall
     - from the start of the ramp to the input's delay threshold (input_threshold_pct_rise or _fall)
   * - receiver_capacitance2_rise, _fall
     - from the delay threshold to the end of the ramp

The header states the windows as ``receiver_capacitance_rise_threshold_pct ("0, 50, 100")`` and ``receiver_capacitance_fall_threshold_pct ("100, 50, 0")`` with the corner's delay thresholds in the middle. The ramp has a corner at the threshold, so that a time point falls on the edge of the windows. Each edge starts from the steady state of its first level, as every arc deck does, because a receiver in a design sees an input that has been still. The step is capped as in the pin-capacitance deck, and the run goes on to the settling stop, so that the same deck also gives the settled charge over swing at each slew, with the part that arrives after the ramp. The output is loaded with the first load of the twin's index (the external load of a three-state output), the lightest load that the tables hold, at which the output moves fastest. The tables are one-dimensional, with a template ``recv_1_N`` whose variable_1 is input_net_transition. Their index is the twin's slew index with a point at a quarter of its first slew ahead of it, because a driver on a short net gives its sinks a slew below the kit's least input slew (8.7 ps at the sinks of the block's net an at ff, against 10 ps), and the effective-capacitance engine reads no value outside an index.

A receiver's charge depends on whether its output switches. The pin-level ``receiver_capacitance`` group holds a state in which no output moves: the first assignment of the other inputs, counted up with their names in order, under which the output does not depend on the pin (B=0 for A of sm_nand2_1, A1=1 and A2=1 for B1 of sm_a21oi_1). An inverter or a buffer has no such state, so its pin-level group holds its switching value, and the fragment's rows say so. Each timing group holds the receiver capacitance of its related pin in its own side state, with the output switching: the state of its when condition, or the slowest state of a default arc. A three-state output is held by a resistor of ``pull_kohm`` to ground in every receiver deck, so the output stays low while its driver is off. The enable pin's holding state is then the data input low, and its enable and disable groups take the data input high, where the output rises on enable and falls through the pull on disable. The output's level at the settling stop must lie within 1% of the supply of its rail, or within 5% for a three-state output driven against the pull, as in its disable arcs.

rise_capacitance and fall_capacitance stay the settled charge of the pin-capacitance deck. The twins carry no receiver capacitance, because the kit ships none to compare with. Every value of a receiver deck is written to the fragment's CSV as a ``receiver`` row naming the group, the state and the slew, with the settled charge of the same run beside it.

Two built tests hold the measurement (``tests/unit/built/test_receiver.cpp``, on the merged tt library). The first integrates the current of ``tests/cases/receiver/inv_2_window.sp`` by hand at the middle slew of sm_inv_2 and finds both written windows within 1%, and the two windows with the charge after the ramp within 1% of the settled rise_capacitance and fall_capacitance, which were measured at that slew, state and load. The second is a second simulation (``tests/cases/receiver/inv_2_drives.sp``): sm_inv_2 driven by a 53.1 ps ramp drives a real sm_inv_2 input, whose output carries the deck's load, and a copy drives a capacitor of receiver_capacitance1 at the slew that the real input sees. The driver's 50% crossings agree within 2% on both edges. The settled capacitance in its place, or the other edge's value, misses by more than 2%, so the test catches either.

The receiver decks are not part of the convergence check. A study under ``tests/cases/receiver/convergence/`` ran every receiver deck of the own cells again at three corners with a quarter of the step cap and reltol ten times tighter, and every table value moved by at most 0.42% (sm_a21oi_1 at ff, the first slew of the index), under the check's 0.5% (``result.txt`` there, on the sources of commit cdc536a).

max_capacitance
---------------

An output's max_capacitance is the load at which the larger of its rise and fall output slews, at the largest input slew, reaches the header's default_max_transition. It is interpolated linearly between the two loads around that crossing. When the slew never reaches the limit, the last load is written, and when the first load already exceeds it, the first. Every arc of the output must allow the limit, so the output takes the smallest value over its arcs.

Compact models
--------------

``smchar models`` fits the compact models of section 3.5 of "Cell delay models", chapter 3 of a static timing analysis text, to every delay and slew table of every merged library (``make models``). No tool reads them. The Ceff engine uses the two-point fits, and each model is played back in ngspice at points that no fit used. Slews are in ns, loads in pF and values in ns.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Model
     - Form and points
     - Fitted
   * - ``two_point``
     - t(C) = a1·C + a2 from the first and the last load at one slew, equations (3.9) to (3.12)
     - once for each slew index, the textbook use over the whole load range
   * - ``two_point_pair``
     - the same form from two adjacent loads
     - for each slew index and each pair of adjacent loads
   * - ``four_point``
     - D = k1 + k2·C + k3·s + k4·s·C from the four corners, equations (3.13) to (3.16) with W = (C2 − C1)(s2 − s1)
     - once on the corners of the table, the textbook use over the whole range
   * - ``four_point_cell``
     - the same form from the corners of one grid cell, which equals bilinear interpolation there
     - for each grid cell

Every closed-form solution is solved again by Eigen's column-pivoting QR on the same points. The relative difference of the two solutions is the largest difference of their values at the fitted points over the largest value there. Above 1e-9 the run fails, naming the arc and both solutions. Two equal loads or slews fail the same way. A scalar table, such as the transitions of a disable arc, holds no model. Between slew indices a two-point model is interpolated linearly in slew between the fits of the two indices around the point, so ``two_point_pair`` and ``four_point_cell`` predict alike everywhere.

``build/models/LIBRARY__CORNER.csv`` holds one row a fit with the columns ``cell, output, related_pin, timing_type, timing_sense, when, figure, model, slew_low, slew_high, load_low, load_high, a1_ns_per_pf, a2_ns, k1_ns, k2_ns_per_pf, k3, k4_per_pf``, where a two-point row leaves the k columns empty and a four-point row the a columns. ``doc/samples/sm_inv_2__tt_025C_1v80.models.csv`` is a committed sample, the whole-range rows of sm_inv_2 at tt written by ``make models-sample`` from the release, and the ctest ``models_sample`` holds it to a fresh one.

The playback runs ``smchar playback`` for each cell and corner (``build/models/playback/CORNER/CELL.csv``) from the template ``decks/playback.sp``, whose circuit and stimulus are those of ``decks/arc.sp``. Because its text differs, no point is read from a table's cache entry. Each timing group of a written cell is run at four points, with every side state that the group holds, and each figure is the largest over them, as its tables take it.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Point
     - Rule
   * - ``residual``
     - the centre of the grid cell with the largest refinement residual of the group's pin, from ``report/refinement.csv`` and, for the sample, its fresh fragment
   * - ``third``
     - in the cell a third of the way along each index, at 0.3 of its slew span and 0.6 of its load span
   * - ``two_thirds``
     - in the cell two thirds of the way along, at 0.6 and 0.3
   * - ``last``
     - in the last cell of both indices, at 0.4 and 0.7

A three-state output's load index holds its own capacitance, so the playback takes the pin's capacitance from the library as the part of the index that is not an external capacitor. Its enable and disable arcs are run from ``decks/playback_tristate.sp``, which holds the pull of ``decks/tristate.sp``, and a disable arc's transitions, which the library writes as scalar zeros, are not compared. ``build/models/playback.csv`` holds every point with the simulated value and the four predictions, and ``build/models/summary.csv`` the median and the worst relative error, and the worst error in ps, for each corner, arc class and model, at the grid points that the whole-range fits did not use and at the playback points. These errors are reported and not gated.

The table below comes from ``make models`` on the merged libraries of the commit that adds the compact models, with eight job slots. Each entry gives the median and worst relative error, and the worst error in ps. The worst relative errors of delays fall where a delay crosses zero (slow ramps into light loads), so the worst in ps is the telling figure there. Each corner has 200 playback values of each combinational class, 16 of each enable class and 8 of disable delays, and 70 to 10,000 grid values a class.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 14 14 14 14

   * - Corner
     - Class
     - ``two_point``, grid
     - ``four_point``, grid
     - ``two_point``, playback
     - ``four_point``, playback
     - ``four_point_cell``, playback
   * - tt
     - delay
     - 7.83%, 22327% (335.6 ps)
     - 19.78%, 22327% (335.6 ps)
     - 6.19%, 351.9% (142.1 ps)
     - 17.77%, 364.6% (216.9 ps)
     - 0.46%, 3.6% (15.6 ps)
   * - tt
     - slew
     - 5.20%, 42.3% (157.7 ps)
     - 5.66%, 42.5% (157.7 ps)
     - 3.50%, 35.4% (61.5 ps)
     - 5.04%, 38.3% (65.1 ps)
     - 0.36%, 3.5% (24.6 ps)
   * - tt
     - enable delay
     - 6.03%, 2207% (226.4 ps)
     - 22.62%, 6337% (226.4 ps)
     - 4.65%, 97.9% (92.7 ps)
     - 25.49%, 192.8% (125.4 ps)
     - 0.47%, 2.1% (6.2 ps)
   * - tt
     - enable slew
     - 3.62%, 23.7% (61.7 ps)
     - 3.41%, 23.0% (61.7 ps)
     - 2.11%, 23.7% (33.1 ps)
     - 3.11%, 22.4% (31.3 ps)
     - 0.11%, 1.4% (11.6 ps)
   * - tt
     - disable delay
     - 0.70%, 6.1% (40.8 ps)
     - 4.60%, 37.7% (126.3 ps)
     - 1.06%, 2.6% (23.8 ps)
     - 3.97%, 11.9% (79.9 ps)
     - 0.67%, 1.5% (19.2 ps)
   * - ss
     - delay
     - 9.38%, 32864% (1343.7 ps)
     - 27.79%, 33067% (1343.7 ps)
     - 5.66%, 271.2% (857.2 ps)
     - 22.88%, 403.5% (860.4 ps)
     - 0.39%, 2.9% (52.4 ps)
   * - ss
     - slew
     - 5.80%, 48.0% (540.5 ps)
     - 6.74%, 48.2% (540.5 ps)
     - 3.22%, 41.9% (340.7 ps)
     - 4.60%, 47.7% (331.9 ps)
     - 0.31%, 2.5% (47.9 ps)
   * - ss
     - enable delay
     - 6.50%, 5118% (1009.5 ps)
     - 31.33%, 5118% (1009.5 ps)
     - 6.17%, 954.8% (391.8 ps)
     - 35.75%, 1126% (538.4 ps)
     - 0.39%, 4.3% (9.3 ps)
   * - ss
     - enable slew
     - 3.64%, 25.5% (204.9 ps)
     - 3.31%, 24.3% (204.9 ps)
     - 2.21%, 25.4% (108.4 ps)
     - 5.14%, 23.5% (100.3 ps)
     - 0.06%, 0.8% (9.6 ps)
   * - ss
     - disable delay
     - 1.59%, 10.1% (156.9 ps)
     - 7.98%, 67.4% (387.8 ps)
     - 1.96%, 10.4% (109.7 ps)
     - 7.10%, 23.4% (283.1 ps)
     - 1.31%, 2.3% (59.5 ps)
   * - ff
     - delay
     - 10.43%, 78490% (308.4 ps)
     - 21.62%, 99929% (308.4 ps)
     - 6.86%, 197.5% (237.7 ps)
     - 21.51%, 231.9% (240.2 ps)
     - 0.47%, 3.4% (8.8 ps)
   * - ff
     - slew
     - 6.15%, 41.9% (157.6 ps)
     - 6.28%, 41.9% (157.6 ps)
     - 4.02%, 39.2% (88.5 ps)
     - 4.27%, 39.3% (89.9 ps)
     - 0.31%, 5.4% (6.0 ps)
   * - ff
     - enable delay
     - 10.24%, 10841% (254.6 ps)
     - 28.87%, 13128% (254.6 ps)
     - 9.82%, 184.6% (173.2 ps)
     - 26.25%, 187.7% (176.1 ps)
     - 0.56%, 1.9% (6.7 ps)
   * - ff
     - enable slew
     - 5.22%, 26.5% (65.6 ps)
     - 5.09%, 26.5% (65.6 ps)
     - 4.89%, 26.1% (56.8 ps)
     - 5.58%, 25.8% (56.7 ps)
     - 0.23%, 1.2% (13.3 ps)
   * - ff
     - disable delay
     - 0.77%, 7.2% (48.8 ps)
     - 3.39%, 28.3% (121.8 ps)
     - 1.03%, 3.4% (35.4 ps)
     - 5.51%, 16.9% (90.9 ps)
     - 0.53%, 2.0% (28.7 ps)

The whole-range models miss the tables by 6% to 30% at the median, because a delay is far from linear in load at the light end of an index that spans three decades, and from bilinear in slew and load over the whole table. Within one grid cell the model is the table's own interpolation, and at the playback points it lies within 1.4% of ngspice at the median and within 5.4% at the worst.

Job pool
--------

The pool runs the decks of one cell and corner in parallel, with as many workers as it has job slots. Under make it takes its slots from make's jobserver, holding one implicit slot and one token for every further worker, so ``make JOBS=N`` bounds the ngspice processes of all targets together at N. Outside make, ``--jobs`` sets the count.

Each worker owns a run folder ``wN`` under the run root. Before every job the pool copies the kit's ngspice initialisation (``$PDK_ROOT/sky130A/libs.tech/ngspice/spinit``, or the file given by ``--spiceinit``) into it as ``.spiceinit``, because the kit's device models assume its ``set ngbehavior=hsa``, and then runs ``ngspice -b`` there on the deck, behind the launcher prefix when one is given. A batch system can therefore run the same jobs with a prefix such as ``srun -n1 -c1`` and a cache folder on a shared file system. Only a local stand-in launcher is tested. Jobs start longest first, by the estimated time points of their decks, and the results are returned in their original order.

There are no time-outs and no retries, and every limit is a count, such as the six refinement passes. A job fails in any of these cases:

* the ngspice initialisation file is missing or is not in the run folder after the copy,
* ngspice exits with a status other than zero,
* the log reports a convergence failure (timestep too small, singular matrix, no convergence), even when ngspice exits with zero,
* a point or a value that the deck must print is missing, printed twice or not finite,
* a slew or a capacitance is zero or less,
* the output has not settled within 1% of its rail at the end of a settling run,
* a file that the deck reads is missing,
* a cache entry cannot be read.

A failed job keeps its deck and log in its run folder and writes nothing to the cache. The pool starts no further job and lets the running ones finish, and ``smchar`` exits with the name of the deck and the reason. A job that succeeds removes its deck and log. The settled-output check is part of each deck's expectation, so a deck whose output has not settled fails like any other and leaves nothing in the cache. No value is defaulted or carried over.

Cache
~~~~~

The cache key is the SHA-256 of the following:

* the filled deck text,
* the contents of every file that the deck reads, found by following ``.include`` and ``.lib`` lines recursively, the cell netlists among them,
* the whole output of ``ngspice -v``,
* the contents of the spinit file and of the .spiceinit files in the home folder and the run folder, the kit's copy among them.

Each deck reads the same model files, so a file's digest and the list of files it includes are kept in memory while its size and modification time stay the same, and every deck hashes the digest in place of the contents. An edited model parameter or a new ngspice version therefore misses the cache. The whole version output is used because its first line is only asterisks, and when it names no ngspice version, ``smchar`` stops before any deck is run. An entry holds the measurement lines of the deck and is written to a temporary file and renamed, so a crash never leaves half an entry.

Run time
--------

``make bench`` characterised the twelve cells (the six of ``sm_cells`` and their twins) at the three corners from a cold cache and again from a warm one, with six job slots under ``taskset -c 2-7``, on the sources of commit a399f57 and, for comparison, at commit 59deef0 under the first build's step rule. The ngspice CPU below is that of the tables, pin capacitances and output capacitances, and the convergence reference is counted apart.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 12 14 14 12 12

   * - Run
     - Decks
     - Points
     - Wall
     - CPU of the run
     - ngspice CPU
     - A point
     - Reference
   * - cold, a399f57
     - 649
     - 40136
     - 736.7 s
     - 4156.3 s
     - 3948.0 s
     - 0.098 s
     - 175.8 s
   * - warm, a399f57
     - 649 cached
     - 40136
     - 11.3 s
     - 28.8 s
     - 0
     -
     - 0
   * - cold, 59deef0
     - 716
     - 39734
     - 874.0 s
     - 4963.7 s
     - 4313.7 s
     - 0.109 s
     - 613.5 s

.. list-table:: ngspice CPU of the cold runs by cell, a399f57 against 59deef0
   :header-rows: 1
   :widths: 22 18 18 18 24

   * - Cell
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
     - CPU a point
   * - sm_inv_2
     - 22.1 s (18.0 s)
     - 33.0 s (43.7 s)
     - 26.1 s (22.4 s)
     - 0.028 to 0.036 s
   * - inv_2
     - 27.3 s (25.6 s)
     - 42.7 s (55.6 s)
     - 33.8 s (32.4 s)
     - 0.036 to 0.048 s
   * - sm_nand2_1
     - 56.1 s (43.4 s)
     - 72.8 s (84.2 s)
     - 51.6 s (48.4 s)
     - 0.040 to 0.056 s
   * - nand2_1
     - 48.7 s (38.1 s)
     - 44.6 s (55.9 s)
     - 51.6 s (41.9 s)
     - 0.037 to 0.059 s
   * - sm_a21oi_1
     - 113.5 s (84.9 s)
     - 116.8 s (127.5 s)
     - 141.0 s (108.5 s)
     - 0.054 to 0.075 s
   * - a21oi_1
     - 102.4 s (88.0 s)
     - 155.4 s (150.5 s)
     - 130.2 s (103.3 s)
     - 0.055 to 0.067 s
   * - sm_mux2_1
     - 143.9 s (125.9 s)
     - 143.1 s (190.0 s)
     - 153.3 s (146.7 s)
     - 0.124 to 0.162 s
   * - mux2_1
     - 134.7 s (147.2 s)
     - 145.7 s (194.3 s)
     - 190.3 s (198.7 s)
     - 0.123 to 0.136 s
   * - sm_buf_8
     - 90.3 s (117.7 s)
     - 46.5 s (78.6 s)
     - 192.7 s (282.7 s)
     - 0.147 to 0.223 s
   * - buf_8
     - 106.3 s (192.9 s)
     - 55.7 s (90.9 s)
     - 191.9 s (285.9 s)
     - 0.195 to 0.233 s
   * - sm_tbuf_4
     - 164.8 s (145.1 s)
     - 253.1 s (215.2 s, left out)
     - 212.5 s (181.4 s)
     - 0.166 to 0.203 s
   * - ebufn_4
     - 106.8 s (129.2 s)
     - 227.0 s (285.1 s)
     - 119.9 s (134.1 s)
     - 0.193 to 0.225 s

The step rule cut the tables' ngspice CPU by 8.5% and the reference's by 71%. The x8 cells lost 23% to 45% of theirs, because a fast ramp into a pF load no longer holds the ramp's step across an output edge of nanoseconds, and a slow ramp into a light load no longer holds a fast output edge's step across the ramp. The inverters, NANDs and AOIs gained up to 34% at tt and ff, because the edge run's truncation-error control now limits the step on their small nodes, where the first build took the cap alone. The x8 cells still cost five to six times as much a point as the inverters, and three times as much a time point.

The projection of ``make bench`` takes one side state of each twin at ss on its kit grid and the grid's centres, ebufn_4 with Z as a plain output.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Twin
     - CPU a point
     - Time points a point
     - CPU a time point
   * - inv_2
     - 0.044 s
     - 553
     - 0.079 ms
   * - nand2_1
     - 0.050 s
     - 595
     - 0.083 ms
   * - a21oi_1
     - 0.058 s
     - 600
     - 0.097 ms
   * - mux2_1
     - 0.110 s
     - 741
     - 0.149 ms
   * - buf_8
     - 0.184 s
     - 778
     - 0.237 ms
   * - ebufn_4
     - 0.175 s
     - 769
     - 0.227 ms

The twelve cells are taken as measured. The macro is taken as 10 side states of the cells' points a side state at each corner (283 at tt, 444 at ss, 388 at ff), a point costing one point of each of its six cells' probes scaled by the ratio of a refined point of the inverters and NANDs to their probe point at that corner (0.77 to 1.10). The projection comes to 6,255 s for the macro, and with the twelve cells' 3,948 s to 10,203 s at three corners, against 5,400 s of CPU that two cores give in 45 minutes. The macro's figure is an estimate, because its netlist is not built. At commit 59deef0 the same projection gave 6,970 s and 11,284 s.

The whole of ``.ci/run`` on a clean clone of commit a399f57 with an empty HOME under ``taskset -c 0,1`` (packages, build, characterisation of the twelve cells, tests, convergence check, three-state check, pull gate, Yosys mapping and sign-off) took 2,597.6 s of wall (43 min 18 s), with 4,020.3 s of ngspice CPU for the tables and 189.1 s for the convergence reference. That is within the 45 minutes that ``make check`` may take on two cores. During its first 21 minutes a clean clone of commit 78a4abe ran ``make check`` on four other cores. Its libraries are byte for byte those of ``make check`` with eight slots. At commit 9625840 the same run took 2,845.6 s (47 min 26 s), with 4,331.6 s and 604.9 s of ngspice CPU.

Release and CI
~~~~~~~~~~~~~~

The release and the sample were timed at commit bac512a. The release was made from an empty cache in a clean clone with eight job slots under ``taskset -c 2-7``, while the two-core CI run below used the other two cores. Its six libraries, ``lib/provenance.csv`` and both reports came out byte for byte equal to the release committed at bac512a, which had been made on eight slots at another path from the cache of earlier runs.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 14 16

   * - Run
     - Decks run
     - Points
     - Wall
     - ngspice CPU, tables
     - ngspice CPU, reference
   * - ``make release``, empty cache, 36 cells and corners
     - 757
     - 40136
     - 970.1 s
     - 4740.4 s
     - 223.6 s
   * - ``make release`` again after a change to the manual alone
     - 0
     - none remade
     - 0.1 s
     - 0
     - 0
   * - ``make release`` again after a comment added to ``src/char/pull.cpp``
     - 0 of 757, all cached
     - 40136
     - 14.2 s
     - 0
     - 0
   * - ``.ci/run`` on a clean clone under ``taskset -c 0,1``, the sample of 10 cells and corners
     - 159
     - 9693
     - 996.8 s
     - 765.8 s
     - 34.7 s

The two-core CI run holds the whole of ``make check``: the provenance check, the sample's characterisation, ctest (the built tests 96.5 s and ``old_step_rule`` 187.7 s of it), the convergence check, the three-state check, the pull gate, the Yosys mapping and signoff, whose checks took 130 s by its report (the fault's build and run 26.0 s of it). The libraries that it merged from the sample's fresh cells, whose decks were packed for two slots, are byte for byte equal to the committed ones. The release's diff at bac512a adds the ss and ff libraries, ``lib/provenance.csv`` (497 rows, 78 kB) and ``report/`` (2,520 convergence rows, 237 kB), and leaves the tt libraries as they were. ``lib/`` holds 1.04 MB. A change of a source that leaves the decks as they were changes one row of ``lib/provenance.csv``.

``make release`` at commit 3a4dc97, from the cache of the tables, ran only the receiver-capacitance decks, 69 of them, in 66.7 s of wall on eight slots. Their ngspice CPU per corner is given in the table below, and sm_tbuf_4 takes more than half of it at every corner, because the pull to ground lengthens its settling stop.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - receiver decks, ngspice CPU
     - 119.1 s
     - 116.0 s
     - 121.8 s

At commit cdc536a ``make bench`` characterised the twelve cells at three corners from a cold cache with six slots under ``taskset -c 2-7``: 718 decks, 40,688 points, 930.5 s of wall and 4,985.2 s of ngspice CPU (0.1225 s a point), with 220.9 s for the convergence reference. At the same time ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1`` took 1,384.0 s of wall (23 min 4 s), within the 45 minutes. The built tests took 251.2 s of it and ``old_step_rule`` 225.5 s.

Results
-------

The step rule of the edge run (see Stimulus) was characterised in ``make check`` at commit a399f57 with eight job slots, from the cache of its ``make bench``. Every cell is written at every corner. sm_inv_2 at ss_100C_1v60 meets refinement after four passes with a residual of 0.99 of its bound (cell_fall at slew 2.984 ns and 2.41 fF, 34.71 ps against 33.72 ps bilinear), and sm_tbuf_4 at ss after five, with 0.97 of the bound in cell_fall of its enable arc (slew 4.395 ns, index 10.7 fF, -22.53 ps). One table of 87 took a fifth pass and none a sixth. The convergence check judged 2,520 values and found none past its bound. The worst is cell_fall of B to Y of nand2_1 at ss (slew 5 ns, 0.5 fF, 20.91 ps against 20.97 ps), at 0.31 of the bound, and every other cell and corner stays within 0.25 of it. At the a21oi point of the stimulus the table holds -12.59 ps against -12.64 ps from a run with a sixteenth of the cap, where the first build wrote -10.17 ps.

.. list-table:: signoff in that build, and in ``make check`` of a clean clone of commit 78a4abe with four slots
   :header-rows: 1
   :widths: 28 36 36

   * - Figure
     - a399f57
     - 78a4abe
   * - Verdict
     - OPEN, 4 passed, open: liberty, arcs
     - OPEN, 4 passed, open: liberty, arcs
   * - liberty items
     - 132 of 135, the three misses the macro
     - 126 of 131
   * - arcs items
     - 648 of 720, the 72 misses tables of Z under ``tool:`` rows
     - 631 of 693
   * - Kit median, tt, ss, ff
     - 10.27%, 18.31%, 12.33%
     - 10.23%, 18.19%, 12.16%
   * - Worst arcs item outside the three-state outputs
     - 0.45 of the bound (sm_mux2_1 at ss, fall_transition of S to X when !A0&A1 between grid points, 61.60 ps against 63.01 ps)
     - 0.42, the same item (61.69 ps)

The worst arcs item is taken as the largest difference between table and ngspice over the bound of 5% or 2 ps, for a delay against the slowest state and for a slew against the nearest end of the range of the states' slews, as signoff judges them. The three-state check judged 216 values at each corner and found none past its bound, the worst at 0.50 of it (sm_tbuf_4 A to Z cell_rise at ff). Yosys maps the comparator with every written library at every corner, sm_cells at ss_100C_1v60 among them.

The figures below come from ``signoff run signoff/sampledmacro.toml`` in ``make check`` at commit 7b55995 with eight job slots. OpenSTA reads each library with no complaint and Yosys reads it, the logic of every cell agrees with its transistors at every corner, and all 549 items of signoff's arcs check pass (496 delay and slew items at grid points and between them, and the pin capacitances). The senses of every arc fit the function. sm_inv_2 at ss_100C_1v60 was left out in that build, because its A to Y cell_fall missed the refinement bound by 1.0107 ps against 1 ps at one centre of its final grid (slew 2.984 ns, load 2.41 fF, 34.7 ps simulated), and is written since the step rule of commit a399f57.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Kit median error of the four twins
     - Worst arcs item, own cells
     - Worst arcs item, twins
   * - tt_025C_1v80
     - 7.73% (6.44% for two twins)
     - 0.33 of the bound (sm_a21oi_1)
     - 0.30 (nand2_1)
   * - ss_100C_1v60
     - 15.51% (13.70%)
     - 0.42 (sm_mux2_1)
     - 0.27 (mux2_1)
   * - ff_n40C_1v95
     - 13.0% (13.86%)
     - 0.31 (sm_mux2_1)
     - 0.23 (inv_2)

The median bound for plain netlists is 25%, and the arcs bound is 5% or 2 ps. The twin furthest from the kit is mux2_1 at tt (17%) and at ss (24.7%), and nand2_1 at ff (14.1%). The worst item uses 0.42 of its bound (sm_mux2_1 at ss, fall_transition of S to X when !A0&A1 between grid points, 61.69 ps against ngspice's 63.01 ps). A delay is judged against the slowest state and a slew against the range of the states' slews.

.. list-table:: Refinement of the new cells in that build
   :header-rows: 1
   :widths: 26 16 30 28

   * - Cell
     - Corner
     - Worst residual (of the 2.5% or 1 ps bound)
     - Final grids
   * - sm_a21oi_1
     - tt_025C_1v80
     - 0.76 (cell_fall of A1)
     - A1 12x12, A2 12x11, B1 13x15
   * - sm_a21oi_1
     - ss_100C_1v60
     - 0.82 (rise_transition of B1)
     - A1 15x15, A2 14x12, B1 15x19
   * - sm_a21oi_1
     - ff_n40C_1v95
     - 0.86 (cell_fall of A2)
     - A1 14x16, A2 13x15, B1 15x18
   * - a21oi_1
     - tt_025C_1v80
     - 0.82 (cell_fall of A1)
     - A1 11x13, A2 12x11, B1 13x16
   * - a21oi_1
     - ss_100C_1v60
     - 0.87 (cell_fall of A2)
     - A1 15x15, A2 14x12, B1 19x22
   * - a21oi_1
     - ff_n40C_1v95
     - 0.89 (cell_fall of A2)
     - A1 13x16, A2 13x14, B1 15x18
   * - sm_mux2_1
     - tt_025C_1v80
     - 0.85 (cell_fall of S when A0&!A1)
     - A0 9x9, A1 9x9, S 9x8, 7x7 and 7x7
   * - sm_mux2_1
     - ss_100C_1v60
     - 0.94 (cell_rise of S when !A0&A1)
     - A0 10x10, A1 10x10, S 9x7, 9x8 and 9x8
   * - sm_mux2_1
     - ff_n40C_1v95
     - 0.97 (cell_rise of A1)
     - A0 10x9, A1 10x9, S 10x8, 8x7 and 8x8
   * - mux2_1
     - tt_025C_1v80
     - 0.84 (cell_rise of A0)
     - A0 10x9, A1 10x9, S 9x8 and 7x7
   * - mux2_1
     - ss_100C_1v60
     - 0.97 (cell_rise of S)
     - A0 11x10, A1 11x10, S 9x7 and 8x7
   * - mux2_1
     - ff_n40C_1v95
     - 0.76 (cell_rise of A0)
     - A0 12x10, A1 12x10, S 12x9 and 8x9

The grids of S are those of the arcs when !A0&A1, when A0&!A1 and the default arc for sm_mux2_1, and of the positive_unate and negative_unate arcs for the twin. Every arc came out in one round of the side-state rule. The B1 arcs of both a21oi cells refine A1=1 A2=0 alone and confirm the other two states at the centres and corners of the final grid, and the mux data inputs refine both of their states, each of which is greatest in some figure on the kit grid.

The convergence check misses at one point of the B1 arc of both a21oi cells at tt and ss, the table corner of the largest slew and the smallest load, where cell_fall is negative. At ss the own cell's value is −10.17 ps against −12.48 ps in the reference (2.3 ps, 11.6 times the bound of 0.2 ps). The output there falls through a knee near its 50% crossing, where the stack node between the A1 and A2 devices discharges into Y, and the edge run's step of a twentieth of the 555 ps transition (27.7 ps) cannot follow it. The crossing moves by 2.3 ps between that step and a quarter of it, while the 20% and 80% crossings move by less than 0.5 ps. In a probe deck with collinear input breakpoints every 7 ps over the 400 ps around the crossing, the value is −12.76 ps against −12.64 ps with a sixteenth of the step. The four cell and corner pairs stood in ``signoff/pending`` as listed misses of the check until the step rule of commit a399f57 (see Stimulus), under which none of them misses.
The x8 driver and the three-state buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures in this section come from ``make check`` at commit 9625840 with eight job slots. sm_tbuf_4 was left out at ss_100C_1v60 in that build, and is written at ss since the step rule of commit a399f57, with its ss refinement given in Results. The kit median over all six twins is 10.23% at tt_025C_1v80, 18.19% at ss_100C_1v60 and 12.16% at ff_n40C_1v95, against 25%. ebufn_4 is the furthest twin at tt (20.4%) and at ss (28.8%), and nand2_1 at ff (14.1%).

.. list-table:: signoff on the new cells
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Cell
     - liberty
     - logic
     - arcs
     - refinement, worst residual over bound and final grids
   * - sm_buf_8
     - 3 of 3 at each corner
     - 2 of 2 at each corner
     - 9 of 9 at each corner
     - 0.86 (14x13), 0.89 (12x12), 0.83 (20x21)
   * - buf_8
     - 3 of 3
     - 2 of 2
     - 9 of 9
     - 0.92 (15x14), 0.96 (12x11), 0.86 (21x17)
   * - sm_tbuf_4
     - 3 of 3 at tt and ff, left out at ss
     - 2 of 2 at tt and ff
     - 6 of 18 at tt, 7 of 18 at ff, the misses under a ``tool:`` row
     - tt 0.87, 0.76, 0.60; ss left out (enable cell_fall 1.48); ff 0.99, 0.74, 0.79
   * - ebufn_4
     - 3 of 3
     - 2 of 2
     - 6, 5 and 4 of 18, the misses under a ``tool:`` row
     - tt 0.64, 0.74, 0.78; ss 0.93, 0.75, 0.85; ff 0.88, 0.75, 0.73

The residuals of the three-state cells are given for the data arc, the enable arc and the disable arc in that order, at tt, ss and ff. Every item of signoff's arcs check that misses on the two three-state cells is a table of Z, and signoff loads Z with the whole index value, one own capacitance more than the table means (see Load index of a three-state output and the design review, T4). The three-state check stands in for those items. Its worst value at every corner is within half of its bound.

.. list-table:: Three-state check, worst value over its bound
   :header-rows: 1
   :widths: 22 26 26 26

   * - Cell and arc
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - sm_tbuf_4 disable
     - 0.30 (cell_rise, 131.7 ps against 133.7 ps)
     - left out
     - 0.28 (cell_fall, 2217 ps against 2186 ps)
   * - sm_tbuf_4 enable
     - 0.17
     - left out
     - 0.14
   * - sm_tbuf_4 data
     - 0.44
     - left out
     - 0.49
   * - ebufn_4 enable
     - 0.37
     - 0.16
     - 0.37
   * - ebufn_4 data
     - 0.30
     - 0.22
     - 0.43

The twin ebufn_4 is faster than the kit at its first load index. Its A to Z cell_rise there is 62.2 ps against the kit's 93.1 ps at tt, 94.3 ps against 173.6 ps at ss and 45.2 ps against 62.7 ps at ff, and its enable cell_rise 34.0 ps against 61.8 ps at tt. The kit's values at that index lie near the twin's with the whole index as external load (86.9 ps for the A to Z rise at tt in the design review's T4), so the kit's tables look as though its decks loaded Z with the index and its own capacitance besides. The first entries are read from ``build/lib/sm_twins__CORNER.lib`` and the kit's Liberty. The disable arcs of ebufn_4 lie 668.6%, 221.0% and 2298% from the kit's at the median at tt, ss and ff with the pull of 100 kΩ, and are left out (see Pull gate). The own cell's disable arcs are written, and the three-state check holds them to a second simulation.

Z of sm_tbuf_4 takes 4.93 fF on its rising and 5.20 fF on its falling edge at tt with A low, and that of ebufn_4 5.11 fF and 5.38 fF, against the 5.204 fF that the kit states. With A high the twin's values are 6.31 fF and 6.01 fF (``capacitance_spread`` rows). With four refinement passes sm_tbuf_4 at ss was left out, because cell_fall of its enable arc missed the refinement bound by 1.48 ps at slew 2.38 ns and index 6.17 fF, where the delay crosses zero.

Its first netlist had the enable devices next to Z. The stack node between them then held the rail while Z floated at the other, shared its charge with Z as the enable turned on, and gave rise_transition of the enable arc a jump that no refinement met (14.5% off at tt, 15.0% at ss after four passes). With the data devices next to Z the stack node follows Z while it floats, and the arc meets the bound at tt and ff.


Offset study
~~~~~~~~~~~~

signoff's ten worst arcs items of the first build's CI run (commit 178c324, its report.json, the same figures as a full ``make check`` of that commit) were simulated again at their own points. ``tests/cases/offset/run.sh`` runs each with the first build's three-segment deck (v0), the same with the kit's init (v1), with the steady-state start added (v2), with the settling and edge runs of this build (v3, ``smchar sample``) and with the convergence reference (``smchar sample --reference``). Its output is ``tests/cases/offset/result.txt``. Values in ps.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 8 8 8 8 8 8 8

   * - Item
     - Table
     - signoff
     - v0
     - v1
     - v2
     - v3
     - Reference
     - v3 off
     - Reference off
   * - sm_nand2_1 ss B to Y delay fall, 325.2 ps, 3.597 fF
     - 122.56
     - 126.950
     - 124.652
     - 124.652
     - 127.023
     - 126.988
     - 127.026
     - +0.03%
     - +0.06%
   * - nand2_1 ff A to Y slew rise, 45.61 ps, 4.651 fF
     - 52.93
     - 51.373
     - 52.646
     - 51.281
     - 51.281
     - 51.323
     - 51.283
     - −0.10%
     - −0.18%
   * - inv_2 ff A to Y slew rise, 558.6 ps, 213.9 fF
     - 1040.27
     - 1014.541
     - 1040.270
     - 1012.190
     - 1012.190
     - 1012.660
     - 1012.230
     - −0.19%
     - −0.23%
   * - nand2_1 ss B to Y delay fall, 53.77 ps, 2.888 fF
     - 66.62
     - 68.167
     - 66.618
     - 66.624
     - 68.110
     - 68.125
     - 68.111
     - −0.06%
     - −0.08%
   * - nand2_1 ff A to Y slew rise, 282.3 ps, 19.79 fF
     - 212.12
     - 207.588
     - 212.120
     - 206.929
     - 206.928
     - 207.278
     - 206.941
     - −0.15%
     - −0.31%
   * - nand2_1 ss B to Y delay fall, 325.2 ps, 7.433 fF
     - 189.05
     - 192.800
     - 190.963
     - 190.971
     - 192.566
     - 192.549
     - 192.566
     - −0.13%
     - −0.12%
   * - nand2_1 tt B to Y delay fall, 1182 ps, 12.85 fF
     - 264.93
     - 269.730
     - 269.115
     - 269.115
     - 270.036
     - 269.915
     - 270.049
     - +0.07%
     - +0.12%
   * - sm_nand2_1 tt B to Y delay fall, 87.8 ps, 2.929 fF
     - 45.99
     - 46.799
     - 45.989
     - 45.989
     - 46.790
     - 46.783
     - 46.790
     - −0.03%
     - −0.02%
   * - sm_nand2_1 ff B to Y delay fall, 202.4 ps, 2.596 fF
     - 33.22
     - 33.880
     - 33.216
     - 33.216
     - 33.907
     - 33.897
     - 33.908
     - +0.05%
     - +0.08%
   * - sm_nand2_1 ss B to Y slew fall, 325.2 ps, 3.597 fF
     - 73.65
     - 72.503
     - 73.963
     - 73.963
     - 72.189
     - 72.351
     - 72.177
     - −0.21%
     - −0.45%

The kit's init moves only the kit cells' rising slews, by 1.3% to 2.7% towards signoff, and leaves the own cells as they were. The steady-state start moves every NAND B to Y fall, by 0.3% to 2.4% in delay and by 2.4% in sm_nand2_1's slew, which is the offset that the first build could not explain. With both and the settling and edge runs the project's simulation lies within 0.21% of signoff's at every item, and the reference within 0.45%.
