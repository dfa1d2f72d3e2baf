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
