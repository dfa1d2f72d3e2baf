# CI on two cores

We ran `.ci/run` on a clean clone of commit `333362a` in the workplace, beside the shared lock, with an empty HOME and pinned to two cores with `taskset -c 0,1`, so that `nproc` and every worker pool saw two cores. It passed in 1,139 s, against the limit of 60 minutes. `signoff run` ended SIGNOFF OPEN, with only the rows of ss_100C_1v60 and ff_n40C_1v95 on `signoff/pending` open, and its lock check passed. Two corners are written, tt_025C_1v80 and tt_100C_1v80, so the sample, the paths and the timed design run at both.

| step | seconds |
|---|---|
| install | 9 |
| test (`make test`: 1,467 passed, 2 expected failures) | 656 |
| extract (nine cells) | 5 |
| sample (buf_8 and nand3b_1 at tt_025C_1v80, run `20261221-333362a-sample-1`; buf_8 at tt_100C_1v80, run `-sample-2`) | 109 |
| path (runs `20261221-333362a-path-1` and `-2`) | 11 |
| dcalc (nine cells, kit's tables and ours, run `20261221-333362a-dcalc-1`) | 4 |
| abc (three binate inputs, kit's library and ours, run `20261221-333362a-abc-1`) | 4 |
| map (run `20261221-333362a-map-1`) | 1 |
| timed (the mapping again, then runs `20261221-333362a-timed-1` and `-2`) | 81 |
| study sample (42 points, second-review case 2, run `20261221-333362a-study-sample-1`) | 57 |
| `signoff run signoff/ipolate.toml` | 202 |

The two expected failures are the listed o21ai_4 negative-delay case and design review finding 24 for the driver model.

## Sample runs

`make bench` on the sample runs of that clone:

| figure | `20261221-333362a-sample-1` | `20261221-333362a-sample-2` |
|---|---|---|
| cells and corner | buf_8, nand3b_1 at tt_025C_1v80 | buf_8 at tt_100C_1v80 |
| points | 2,022 in 17 batches | 690 in 9 batches |
| ngspice CPU seconds | 121.8 | 70.5 |
| CPU seconds a point, less loading the corner model file | 0.059 | 0.100 |
| CPU seconds to load the corner model file | 0.17 | 0.19 |
| share of CPU spent loading the corner model file | 2.3% | 2.4% |
| parallel efficiency on 2 workers | 96.5% | 91.5% |

The study sample ran 42 points in 10 decks (13 CPU seconds), 12 OpenSTA sessions in 3 s, and the driver model on 84 nets in 2 s.

## Gates

| gate | figure | limit |
|---|---|---|
| kit median (`signoff run`, reference) | 7.60% at tt_025C_1v80, 7.16% at tt_100C_1v80 | 10% |
| arcs check | 444 of 444 items passed | 5% or 2 ps |
| three-stage timed path, rising / falling | -2.73% / -0.18% at tt_025C_1v80, -1.55% / -0.50% at tt_100C_1v80 | 10% |
| comparator with RC nets, rising / falling | -4.67% / -6.15% at tt_025C_1v80, -7.34% / -5.82% at tt_100C_1v80 | 10% |
| comparator with lumped nets on the routes of the RC rows, rising / falling | -3.60% / -3.97% at tt_025C_1v80, -6.10% / -4.67% at tt_100C_1v80 | 10% |
| SDF arrival against the calculated one | 0.0000% at both corners | 0.1% |
| mapping of `tests/cases/comparator8.v` | 81 cells, proved equal to the RTL by SAT | proof must pass |
| our lookup against `report_dcalc`, 1,816 comparisons | worst 0.0192%, o21ai_4 on the kit's table | 1%, or 0.005 ps |
| ABC against OpenSTA through xnor2_1 A and B and mux2i_2 S | 0.00% on our library, at most 0.07% on the kit's | 1% |
| study sample against `reports/study_sample.csv` | every figure of 42 points, ngspice and the ten methods within the limit | 1%, or 0.5 ps |
| faults (five patches) | each caught (`signoff run`, faults) | must fail |

## Budget

Against the last written-up run (one corner, 372 s at `2e471f0`), the tests grew from 101 to 656 s, mostly the tests that run the commands in a copy of the project. The second corner adds a sample run, a path and a timed design, and `signoff run` took 202 s against 124 s. With all four locked corners written, the two more corners would add about 190 s of sample, path and timed runs (the figures of the tt_100C_1v80 runs above) and, taking `signoff run` as growing with the corners, about 160 s more, which stays under 25 minutes.
