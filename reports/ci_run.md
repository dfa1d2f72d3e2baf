# CI on two cores

We ran `.ci/run` on a clean clone of commit `664e7a9` under the workplace, pinned to two cores with `taskset -c 0,1`, so that `nproc` and every worker pool saw two cores. It passed in 747 s, against the limit of 60 minutes. `signoff run` ended SIGNOFF OPEN, with only the three corner rows of `signoff/pending` open.

| step | seconds |
|---|---|
| install | 10 |
| test (`make test`: 742 passed, 1 expected failure) | 143 |
| extract (six cells) | 2 |
| sample (buf_8 and nand3b_1, run `20261220-664e7a9-sample-1`) | 124 |
| path (run `20261220-664e7a9-path-1`) | 19 |
| dcalc (six cells, kit's tables and ours, run `20261220-664e7a9-dcalc-1`) | 5 |
| study sample (42 points, second-review case 2, run `20261220-664e7a9-study-sample-1`) | 112 |
| `signoff run signoff/ipolate.toml` (five faults 319 s of it) | 332 |

## Sample run

`make bench` on the sample run `20261220-664e7a9-sample-1` of that clone:

| figure | value |
|---|---|
| points | 1,692 in 15 batches |
| ngspice CPU seconds | 215.6 |
| CPU seconds a point, less model loading | 0.069 |
| CPU seconds to load the models | 6.63 |
| share of CPU spent loading models | 46.1% |
| parallel efficiency on 2 workers | 90.0% |

The study sample ran 42 points in 10 decks, 116 CPU seconds (2.76 a point, most of it in buf_8's ladders at 2 pF), and its 12 OpenSTA sessions took 3 s.

## Gates

| gate | figure | limit |
|---|---|---|
| kit median, six cells at tt_025C_1v80 (`signoff run`, reference) | 7.35% | 10% |
| worst delay of the arcs check, against the slowest side state where it gives a range | -1.67% (323.6 against 329.1 ps), nand3b_1 A_N to Y falling, between grid points; 0.33 of the bound | 5% or 2 ps |
| timed path, input rising | -2.74% (OpenSTA 0.380781 ns, ngspice 0.391526 ns) | 10% |
| timed path, input falling | -0.51% (OpenSTA 0.424593 ns, ngspice 0.426780 ns) | 10% |
| our lookup against `report_dcalc`, 1,456 comparisons | worst 0.0192%, o21ai_4 A2 rising to Y falling at 1.5 ns and 2.2 fF on the kit's table (0.850163 against 0.850000 ps printed) | 1%, or 0.005 ps |
| 10/90 slew threshold fault | caught by the arcs check | must fail |
| interpolator axes swapped, SPEF capacitance 1000 times, rise table for fall | each caught by `make dcalc CELLS=sky130_fd_sc_hd__xnor2_1` | must fail |
| study sample against `reports/study_sample.csv` | every figure of 42 points and nine methods within the limit | 1%, or 0.5 ps |
| second-review case 2 | ngspice wire delay 96.13 ps and far-end slew 213.93 ps within their hand bounds (69.31 to 100.00 ps, 138.63 to 268.70 ps), and within 0.01% of its driver pin through the pole | hand bounds, 1% |
| net resistor written in kilohm in the deck | caught by `make study-sample` ('through the pole by hand') | must fail |

The `signoff run` verdict was SIGNOFF OPEN. The three corners tt_100C_1v80, ss_100C_1v60 and ff_n40C_1v95 are the only open items, and each stands on `signoff/pending`. The lock check passed.
