# sampledmacro

sampledmacro characterises the sky130 cells of its own library `sm_cells`, and later the small hard block `sampledmacro` built from them, with ngspice on the kit's device models. Every delay, slew and capacitance in the written Liberty comes from a deck of the project's own, run by the characteriser `smchar`, and every written library is simulated again by `signoff` before it is accepted. The kit cells that the own cells are modelled on (the twins) are characterised by the same code from the kit's SPICE netlists and compared with the kit's own tables, which calibrates the method.

## Set-up and use

Two commands do all the set-up:

| command | what it does |
|---|---|
| `make` | builds the programs, reads each corner's conventions from the kit, characterises every cell at every corner and writes the release into `build/release/` (`lib/LIBRARY__CORNER.lib`, `lib/provenance.csv`, `report/convergence.csv`, `report/kit_median.csv`, `report/refinement.csv`) |
| `make check` | checks that the release committed in `lib/` and `report/` was made from the present sources, decks, netlists, models and ngspice (`make provenance`), characterises the fixed sample of `cells/library.toml` afresh and merges whole libraries into `build/lib/` from it and the committed groups of every other cell, builds and runs the tests (`ctest`, some of which read its results), checks that a reference run with a quarter of the step cap moves no value past 0.5% or 0.2 ps (`make convergence`, the sample run and the release's rows read), fits the two-point and four-point compact models to every table and plays each arc back in ngspice at four unseen points (`make models`, reported and not gated), writes the SPEF of the block's routed nets, has OpenSTA read it and computes each routed stage by effective capacitance and a driver model fitted to the tables, with each sink loaded by its receiver capacitance (`make ceff`), simulates every table of a three-state output again with a deck of its own (`make tristate`), compares the three-state twin's disable tables with the kit's (`make pull`), maps a small design onto every merged library with Yosys and simulates it against the design (`make yosys`), then runs `signoff run signoff/sampledmacro.toml` |

A change to any input of the characterisation (a cell netlist, a deck template, the library description's entry of a cell, the characteriser's sources in `src/char`, `src/deck`, `src/measure`, `src/table`, `src/arcs`, `src/liberty` and `src/tools/smchar.cpp`, the kit's models or ngspice) needs `make release` before it is committed, and the release's files are committed with it. `make release` runs `make` with an empty HOME, judges every cell's reference runs and every twin's disable arcs, and then replaces `lib/` and `report/`. It reuses the result cache, so a change that leaves every deck as it was runs no ngspice job. `make check` fails, naming the cell, corner and input, while the committed release is older than its inputs.

`make sizing` runs the sizing sweep of the shielded route and of the other routed nets against direct ngspice runs, and prints the route that its rule chooses. It is not part of `make check`, and takes about 250 s of ngspice CPU a corner from an empty cache.

`.ci/run` installs the Debian packages and calls `make check`, then prints `signoff/pending`.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| `$PDK_ROOT` with sky130A | device models (`libs.tech/combined`), the kit's SPICE netlists and Liberty files |
| OpenSTA (`sta`), Yosys | read the written Liberty; Yosys maps a small design onto it |
| `signoff` | the project's sign-off |
| cmake, g++, Catch2, toml++, nlohmann-json, CLI11, OpenSSL, Eigen | build and tests (Debian packages) |

The last line of `signoff run` decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of figures not yet met and parts not yet built, which CI prints.

## Layout

| folder | contents |
|---|---|
| `cells/` | one subckt a file, and `library.toml` with pins, functions, three_state expressions, when conditions, areas, twins and the pull of three-state decks; the Makefile takes its cell lists from it |
| `decks/` | SPICE deck templates (`arc.sp`, `pincap.sp`, `tristate.sp` with the pull of three-state arcs, `outcap.sp` for a three-state output's capacitance, `tristate_check.sp` for the three-state check, `receiver.sp` for the CCS receiver capacitance of every input pin, `playback.sp` and `playback_tristate.sp` for the compact models' playback); every run folder also gets the kit's ngspice init as `.spiceinit` |
| `src/` | the characteriser: deck generator, job pool and cache, measurement reader, Liberty reader and writer, arc finder, tables and refinement |
| `macro/` | the block's structural Verilog (`sampledmacro.v`) and its routed nets (`routes.toml`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `lib/` | the release: both libraries at every corner, written by `make release`, and `provenance.csv`, the SHA-256 of every input of each cell's characterisation; the Verilog models take their delays from the tt libraries |
| `report/` | the release's convergence rows of every cell and corner, the twins' disable medians and the refinement residuals, which `make check` reads for the cells outside the sample |
| `verilog/` | the cells' Verilog models, written by `smviews verilog` from their functions |
| `tests/` | unit tests (`unit/`), inputs the project writes (`cases/`), files from elsewhere (`fixtures/`) |
| `doc/` | the reference manual |

## Options

`make JOBS=N` bounds the ngspice runs of the whole build at N (default: the number of cores), through make's jobserver. `make CACHE=DIR` moves the result cache, which is keyed by the deck, every file it reads and the ngspice version. `make bench` characterises every cell from a cold cache and again from a warm one, prints the CPU time of the run beside that of its ngspice processes, by side state, cell and corner, point, deck and time point, times one side state of each twin, and projects the macro from these figures.
