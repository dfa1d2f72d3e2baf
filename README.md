# ipolate

ipolate characterises sky130_fd_sc_hd standard cells from its own ngspice runs on Magic-extracted netlists and writes Liberty that OpenSTA and Yosys read. The same netlists, decks and measurement code serve a delay study that asks how far a delay read from Liberty holds once an RC wire hangs on the output: our bilinear lookup, OpenSTA on SPEF and ngspice, side by side.

## Set-up

On a fresh machine with the tools below, two commands do all the set-up, run in a virtual environment because a Debian system Python refuses `pip install` outside one:

```
python3 -m venv .venv && . .venv/bin/activate
make sample JOBS=2   # installs the Python packages, extracts the cells, writes the corner model files, characterises the CI sample
make test JOBS=2     # runs the tests
```

`JOBS` sets the number of ngspice workers (by default every core). The tests took 12.3 minutes on 8 cores (`make test JOBS=8`, 738 s at commit `7d5edff`) and 11.8 minutes on 2 cores (the test step of `.ci/run` pinned with `taskset -c 0,1`, 709 s at commit `73a5a7b`).

The CI sample is buf_8 and nand3b_1 at tt_025C_1v80 and buf_8 at every other corner that has a `lib` in `signoff/ipolate.toml`. `make sample` writes it to `build/liberty/CORNER/`. The committed library under `liberty/` comes from `make library`. Every command runs in the project's checkout, from its top folder.

## Library contents

The library holds the six cells of `[library]` in `signoff/ipolate.limits.toml` (a2111o_1, mux2i_2, o21ai_4, xnor2_1, nand3b_1 and buf_8) and three companions, inv_1, nand2_1 and nor2_1, which are `[[cell]]` entries in `signoff/ipolate.toml`. ABC cannot map a design with the six cells alone because they hold no inverter, so the companions are characterised by the same code and judged by the same checks. A `[[cell]]` entry needs only its name, and takes the netlist of `[library]`. The delay study and `ipolate routed` cover the six cells only.

The library is written at tt_025C_1v80 and tt_100C_1v80, where signoff's kit median is 7.60% and 7.16%. At ss_100C_1v60 (15.13%) and ff_n40C_1v95 (17.08%) it misses the 10% bar, so those corners are left out and stand on `signoff/pending` with each cell's median (library runs `20261221-c2b9b3a-library-1` to `-4`, with mux2i_2 and nor2_1 at the two tt corners from runs `20261221-85ce253-library-1` and `-2`). `reports/kit_consistency.md` shows that the kit's own SPICE netlist moves from its tables by 11 to 14 points at those two corners.

Each cell has its own file under `liberty/CORNER/`, with the kit header's units, thresholds, derate, operating conditions, driver waveform and `default_max_transition`. Every timing group and table of one output and related pin shares one index. The pin limits come from our own tables (see `doc/method.rst`).

The files hold no power data, neither `internal_power` nor `leakage_power`. OpenSTA's `report_power` then reports zero internal and leakage power with no warning, so its total is the switching power of the nets alone (4.050 µW against 6.791 µW with the kit's library for buf_8 into 50 fF, `tests/test_power.py`). Power from these files must not be used.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, in batch mode |
| Magic | C-only extraction of the kit's layouts |
| OpenSTA (`sta`) | the timed paths, `report_dcalc` on our SPEF, writing and reading SDF, and reading every Liberty file written |
| Yosys | reading the Liberty files written, mapping a small design with them and proving the netlist equal to its RTL |
| ABC (`yosys-abc`) | timing the binate inputs with our library, against OpenSTA |
| sky130A at `$PDK_ROOT` | layouts, combined device models, the shipped Liberty (header, functions, index breakpoints) |
| `signoff` | the project's sign-off |
| Python 3.11 with NumPy, SciPy and matplotlib | measurement, table building, the study's knee search and histograms |

The raw files are read by a short reader of our own rather than spicelib.

## Sign-off

`signoff run signoff/ipolate.toml` judges what has been built. It reads the Liberty files with OpenSTA and Yosys, simulates delays, slews and capacitances again in ngspice on the netlists in `build/extracted/`, holds the tables to the kit's within the median limit, and plants the faults of `tests/faults/` in a copy of the project. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, the list of what is not built or not met yet.

## Commands

Every command runs from the checkout's top folder, whether as a `make` target, as `python3 -m ipolate` or as the `ipolate` command that `pip install .` puts on the PATH. The installed command reads and writes `liberty/`, `reports/`, `tests/` and `build/` in the working directory as `python3 -m ipolate` does, and takes its deck templates and Tcl scripts from the installed package. It runs the code it was installed from, so it must be installed again after a change under `ipolate/`. Started in any other folder, it stops with one line saying that the folder is not a checkout.

| command | what it does |
|---|---|
| `make extract` | Magic extraction of all nine cells into `build/extracted/` |
| `make models` | a model file per locked corner in `build/models/CORNER.spice`: the corner section's `.param` lines, its `continuous/` parameter files, `models_global.spice` and `models_fet.spice`, which every deck includes in place of the whole section |
| `make library` | all nine cells (or `CELLS="..."`) at every locked corner, into `liberty/CORNER/` and `reports/` with each corner's `lib` line in `signoff/ipolate.toml`, then signoff's reference check and `ipolate corners`, which leaves out a corner or cell over the kit median bar |
| `make sample` | the CI sample into `build/liberty/CORNER/`, one run for each corner that has a lib, each remembered in `build/runs/SAMPLE` |
| `make remeasure-sample` | tables and Liberty again from the raw files of every run of the last sample, without simulating |
| `make path` | the timed path with OpenSTA and ngspice, both edges, at every corner that has a lib (or `ipolate path CORNER` at one), failing beyond 10% |
| `make timed` | at every corner that has a lib (or `ipolate timed --corner C`), the worst path of the mapped netlist (`build/mapped/comparator8.v`, or `ipolate timed --netlist F --top T`) with the study's pi nets in SPEF and with lumped nets, OpenSTA against ngspice on both edges, failing beyond 10%, and its SDF read back into OpenSTA with no warning, failing beyond 0.1% of the calculated arrival |
| `make dcalc` | our bilinear lookup against `report_dcalc -digits 6` on lumped SPEF loads, for all nine cells on the kit's tables and ours, failing beyond 1% or 0.005 ps |
| `make study` | the RC sweep of every arc of the six cells: lookup, OpenSTA with three delay calculators and ngspice, written to `reports/study.md` with its histograms in `reports/study/` |
| `make routed-nets` | routes the flow's gcd example in `build/gcd` (about five minutes) and keeps the nets that the six cells drive in `tests/fixtures/gcd_nets.spef` |
| `make study-sample` | CI's fixed part of the sweep, compared with `reports/study_sample.csv` within 1% or 0.5 ps, with second-review case 2 |
| `make trees` | both sets of random RC trees (`tests/cases/trees/`) for every arc of the six cells at every written corner: ngspice in every side state, the lookup, OpenSTA's three calculators and the driver model on the kit's tables and ours, and the driver model's playback in ngspice. It fails on a claimed figure of `signoff/claims.csv` beyond 5% or 2 ps on the gate set, on a playback beyond 0.1% or 0.05 ps, and if the lumped lookup passes the gate. A run that passes writes `reports/trees.md` and the pending rows of unclaimed classes, and the study's charts gain its trees the next time the study's report is written (`make study`, or `ipolate study --again RUN --report reports/study.md`) |
| `make tree-gate` | CI's part of the gate set: the eight gate trees of buf_8 A rising, of xnor2_1 B rising to Y falling and of every arc claimed at tt_025C_1v80, with every check of `make trees`, writing nothing outside its run folder |
| `ipolate trees draw --development N --gate M` | draws both sets into `tests/cases/trees/` with their seeds |
| `ipolate trees claims RUN` | claims of each model from the development set of a tree run, judged on its gate set; a claim that misses is left out, `signoff/claims.csv` and the pending rows are written, and it exits 1 so that the sets are rotated |
| `ipolate trees report RUN [--report reports/trees.md]` | the checks and report of an earlier whole tree run again, on the committed claims, without simulating |
| `ipolate trees rotate` | the gate set joins the development set and a new gate set is drawn with the next seed |
| `make abc` | ABC (`read_lib`, `stime`) against OpenSTA on a small netlist through each binate input (xnor2_1 A and B, mux2i_2 S), with the merged library of ours and the kit's, failing beyond 1% |
| `make map` | Yosys and ABC map `tests/cases/comparator8.v` on the merged library of tt_025C_1v80 (or `ipolate map --lib FILE`) into `build/mapped/comparator8.v` (top module `comparator8`) and print the cells used, then a SAT proof in Yosys shows the netlist equal to the RTL, each cell built from its Liberty function |
| `ipolate merge` | the written cells of a corner in one library, `build/merged/CORNER.lib`, for ABC and Yosys, which cannot use a library of one cell |
| `ipolate explain CELL FROM TO EDGE --slew S --load C [--lib kit\|own]` | the four table entries, the weights and the lookup beside `report_dcalc` for the arc, with EDGE at TO and S, C as `10ps`, `6.96fF` or in library units. A note names the last breakpoint or the pin's `max_transition` or `max_capacitance` that the point lies beyond, and the last line names the run folder that holds the OpenSTA session |
| `ipolate drive CELL FROM TO EDGE --slew S --spef FILE --net NET [--lib kit\|own]` | the effective-capacitance driver model on one net of a SPEF that the study writes or of the routed fixture: the pi model, Ceff, the fitted source and every pin's delay and slew, from the whole net, with a note where Ceff or the input slew lies beyond the tables or a pin limit |
| `make bench` | CPU seconds a point, model loading share and parallel efficiency of each run of the last sample |
| `ipolate compare RUN RUN` | the largest move of any delay or slew between two runs of the same points, against a tenth of the arc bound |
| `make consistency` | every listed cell at every locked corner on its extracted netlist and on the kit's own SPICE netlist, at the breakpoints of the kit's tables, with the signed median of each against the kit's tables in `reports/kit_consistency.md` (or `ipolate consistency --corner C`) |
| `make signoff` | `signoff run signoff/ipolate.toml` |
| `make ci` | what CI runs |

`JOBS=N` sets the number of ngspice workers (default: `nproc`, and at least 1). Each run gets a folder under `build/runs/` named by date, commit and counter, holding its decks, raw files, logs and `manifest.json`.

A command that fails, on bad input or because a tool failed, exits 2 with one line on stderr that names the file or argument, and leaves every committed file as it was. Inputs are read before a run folder is made, and the folder of a run that fails is moved to `build/failed/` with its decks and logs. A gate that is missed exits 1. `make library` and `make sample` move their files in only once every cell has a verdict: a passing cell replaces its file, and a missed cell loses its file and stands on `signoff/pending` with its measured error. The method note (Failures and misses) gives the whole rule.

## Cost

`make bench` reads the manifest of each run of the last sample and times one load of that corner's models in ngspice. The runs in the table are samples of buf_8 and nand3b_1 at tt_025C_1v80 alone. The table puts the sample before the corner model file and the shared index (code at 9499949, whole model section, 1,692 points) beside the sample after them (code at 90d6697, 1,968 points). All four runs were made on this machine with `make sample` and `make bench`, the two-worker runs pinned to two cores with `taskset -c 0,1`. CPU seconds for the same work have varied by up to 30% between runs on this machine (1,120 and 1,448 s for two runs of the library).

| figure | before, 8 workers | after, 8 workers | before, 2 workers | after, 2 workers |
|---|---|---|---|---|
| run | `20261220-9499949-sample-1` | `20261220-90d6697-sample-1` | `20261220-9499949-sample-2` | `20261220-90d6697-sample-2` |
| points | 1,692 | 1,968 | 1,692 | 1,968 |
| batches | 22 | 31 | 15 | 17 |
| elapsed seconds | 61.6 | 22.6 | 131.4 | 66.5 |
| ngspice CPU seconds | 317.0 | 146.5 | 244.3 | 126.7 |
| CPU seconds a point, less model loading | 0.080 | 0.073 | 0.074 | 0.063 |
| CPU seconds to load the models | 8.26 | 0.11 | 7.90 | 0.21 |
| share of CPU spent loading models | 57.3% | 2.3% | 48.5% | 2.8% |
| parallel efficiency | 64.3% | 81.1% | 93.0% | 95.3% |

The shared index adds 16% to the sample's points, and the corner model file takes the loading share from about half the CPU to under 3%. The full library at tt_025C_1v80 (12,468 points) took 100 s on 8 workers in run `20261220-7199925-library-1`, against 168 s for 11,016 points in run `20261220-923a6a6-library-1`. The full study, `make study`, ran 5,944 ngspice points and 36 OpenSTA sessions in 205 s on 7 workers, 0.207 CPU seconds a point (run `20261220-00322a0-study-1`), against 478 s on 8 workers and 0.595 CPU seconds a point before (run `20261220-b955a4a-study-1`). With the driver model as its fourth method, the study took 519 s on 4 workers, 125 s of it in the model on 11,600 nets (run `20261221-18c20a5-study-1`). The library at all four corners took 23.7 minutes on 4 workers (runs `20261221-c2b9b3a-library-1` to `-4`, 78,530 points), ss_100C_1v60 and ff_n40C_1v95 being the costliest.

## Package

The package is laid out by stage. Each wing imports only from itself and the wings below it, and no two modules import each other, directly or through others (`tests/test_layout.py`).

| wing | contents |
|---|---|
| `ipolate/` (base) | the kit, lookup, model classes, Liberty reading, writing and merging (`liberty/`), ngspice runs and raw files, run folders, publishing, the pending list, the checkout, and the project's settings in `config.py` (`signoff/ipolate.toml`, cells, corners, the CI sample, worker counts) |
| `ipolate/characterise/` | extraction, corner model files, decks, measurement, arcs and side states, the characterisation run and its refinement, corners, kit consistency, bench and the characterisation report |
| `ipolate/timing/` | nets and SPEF, OpenSTA sessions, `report_dcalc`, the driver's strength from its own tables, routed nets, timed paths and the timed design, mapping, the ABC check and the Verilog reader |
| `ipolate/study/` | the sweep, the driver model, the study's errors, bands and knees, second-review case 2, and the study report with its charts |
| `ipolate/cli.py` | the command line, on top |

The deck templates and OpenSTA scripts are in `ipolate/templates/` and `ipolate/tcl/`, and are installed with the package.

## Method

The characterisation method and its limits are described in `doc/method.rst`, the delay study and the random RC trees in `doc/study.rst`. The design review is kept in `doc/design_review.rst`.
