# CI on two cores

We ran `.ci/run` on a clean clone of commit `2e471f0` in the workplace, beside the shared lock, pinned to two cores with `taskset -c 0,1`, so that `nproc` and every worker pool saw two cores. It passed in 372 s, against the limit of 60 minutes. `signoff run` ended SIGNOFF OPEN, with only the three corner rows of `signoff/pending` open, and its lock check passed.

| step | seconds |
|---|---|
| install | 9 |
| test (`make test`: 903 passed, 1 expected failure) | 101 |
| extract (six cells) | 3 |
| sample (buf_8 and nand3b_1, run `20261221-2e471f0-sample-1`) | 76 |
| path (run `20261221-2e471f0-path-1`) | 9 |
| dcalc (six cells, kit's tables and ours, run `20261221-2e471f0-dcalc-1`) | 4 |
| abc (three binate inputs, kit's library and ours, run `20261221-2e471f0-abc-1`) | 5 |
| study sample (42 points, second-review case 2, run `20261221-2e471f0-study-sample-1`) | 40 |
| `signoff run signoff/ipolate.toml` | 124 |

## Sample run

`make bench` on the sample run `20261221-2e471f0-sample-1` of that clone:

| figure | value |
|---|---|
| points | 1,968 in 17 batches |
| ngspice CPU seconds | 134.6 |
| CPU seconds a point, less loading the corner model file | 0.067 |
| CPU seconds to load the corner model file | 0.12 |
| share of CPU spent loading the corner model file | 1.5% |
| parallel efficiency on 2 workers | 93.6% |

The study sample ran 42 points in 10 decks, 10 CPU seconds, and its 12 OpenSTA sessions took 3 s.

## Gates

| gate | figure | limit |
|---|---|---|
| kit median, six cells at tt_025C_1v80 (`signoff run`, reference) | 7.22% | 10% |
| worst delay or slew of the arcs check (177 items), against the nearest slowest side state where it gives a range | -2.05% (905.6 against 924.5 ps), nand3b_1 C to Y rising, between grid points; 0.41 of the bound | 5% or 2 ps |
| timed path, input rising | -2.74% (OpenSTA 0.380781 ns, ngspice 0.391526 ns) | 10% |
| timed path, input falling | -0.50% (OpenSTA 0.424639 ns, ngspice 0.426780 ns) | 10% |
| our lookup against `report_dcalc`, 1,456 comparisons | worst 0.0192%, o21ai_4 on the kit's table | 1%, or 0.005 ps |
| ABC against OpenSTA through xnor2_1 A and B and mux2i_2 S | 0.00% on our library, at most 0.07% on the kit's | 1% |
| 10/90 slew threshold fault | caught by the arcs check | must fail |
| interpolator axes swapped, SPEF capacitance 1000 times, rise table for fall | each caught by `make dcalc CELLS=sky130_fd_sc_hd__xnor2_1` | must fail |
| study sample against `reports/study_sample.csv` | every figure of 42 points and nine methods within the limit | 1%, or 0.5 ps |
| net resistor written in kilohm in the deck | caught by `make study-sample` | must fail |

The three corners tt_100C_1v80, ss_100C_1v60 and ff_n40C_1v95 are the only open items of `signoff run`, and each stands on `signoff/pending`.

## More corners

The sample gains buf_8, and `make path` and `make timed` gain a run, at every corner that has a `lib`. We measured each of these once at a corner other than tt_025C_1v80, on two workers pinned to two cores with `taskset -c 6,7`, with the code at `3813d8c`. Other jobs shared the machine (a load average of 3 to 11 on 8 cores), so the elapsed seconds below are high rather than low. buf_8 was characterised alone with `ipolate characterise buf_8 --corner C -j 2`, which runs what the sample runs at that corner.

| work | run | points | ngspice CPU seconds | elapsed seconds | parallel efficiency |
|---|---|---|---|---|---|
| buf_8 at tt_100C_1v80 | `20261221-3813d8c-characterise-1` | 690 | 102.6 | 57.3 | 89.6% |
| buf_8 at ss_100C_1v60 | `20261221-3813d8c-characterise-2` | 570 | 97.6 | 59.0 | 82.7% |
| buf_8 at ff_n40C_1v95 | `20261221-3813d8c-characterise-3` | 690 | 114.3 | 76.8 | 74.4% |
| sample at tt_025C_1v80, for comparison | `20261221-3813d8c-sample-1` | 1,968 | 130.4 | 137.3 | 47.5% |
| `ipolate path` at tt_025C_1v80 | `20261221-3813d8c-path-1` | | | 7.4 | |
| `ipolate path` at tt_100C_1v80 | `20261221-3813d8c-path-2` | | | 7.2 | |
| `ipolate timed` at tt_025C_1v80 | `20261221-3813d8c-timed-1` | | | 58.6 | |
| `ipolate timed` at tt_100C_1v80 | `20261221-3813d8c-timed-2` | | | 61.1 | |

The sample at tt_025C_1v80 spent the same CPU as in the clean run above (130.4 against 134.6 s) but took 137 s instead of 76 s, because the two cores were shared. At ff_n40C_1v95 buf_8 missed A rising by 1.46 of the bound after three rounds, as in the issue, so that run holds no file. Raising the refinement limits will add points there.

No library was written at tt_100C_1v80 when we measured. The path there took our buf_8 from run `20261221-3813d8c-characterise-1` and the kit's nand3b_1, and the mapped design was timed with the tt_025C_1v80 Liberty against ngspice at tt_100C_1v80. Both times are set by ngspice, which simulates the same netlists at either corner.

## Estimate for four corners

| step | one corner (measured) | three more corners |
|---|---|---|
| sample | 76 s | 57 + 59 + 77 = 193 s |
| path | 9 s | 3 × 7 = 22 s |
| timed | 59 s | 3 × 61 = 183 s |
| `signoff run` | 124 s | at most 3 × 124 = 372 s |

The run above predates `make map` and `make timed`, which add about 60 s at tt_025C_1v80, so one corner takes about 435 s. The three steps that we measured add about 400 s. `signoff run` was not run with more corners. We take it as growing at most in proportion to the corners, which adds 372 s. Four corners then need about 1,210 s, or 20 minutes, within the 60 minutes. With every added step taking twice as long, as the shared sample did, the total is about 1,980 s, or 33 minutes.
