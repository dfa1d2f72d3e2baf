# CI on two cores

We ran `.ci/run` on a clean clone of commit `4f0700a`, pinned to two cores with `taskset -c 0,1`, so that `nproc` and every worker pool saw two cores. It passed in 236 s, against the limit of 60 minutes.

| step | seconds |
|---|---|
| install | 8 |
| test (`make test`: 393 passed, 1 expected failure) | 100 |
| extract (six cells) | 3 |
| sample (buf_8 and nand3b_1, run `20261220-4f0700a-sample-1`) | 94 |
| path (run `20261220-4f0700a-path-1`) | 13 |
| `signoff run signoff/ipolate.toml` | 18 |

## Sample run

`make bench` on the sample run `20261220-4f0700a-sample-1` of that clone:

| figure | value |
|---|---|
| points | 1,692 in 15 batches |
| ngspice CPU seconds | 167.7 |
| CPU seconds a point, less model loading | 0.045 |
| CPU seconds to load the models | 6.15 |
| share of CPU spent loading models | 55.0% |
| parallel efficiency on 2 workers | 91.4% |

## Gates

| gate | figure | limit |
|---|---|---|
| kit median, six cells at tt_025C_1v80 (`signoff run`, reference) | 7.35% | 10% |
| worst delay of the arcs check, against the slowest side state | 1.65% (-5.41 ps), nand3b_1 A_N to Y falling, between grid points; 0.33 of the bound | 5% or 2 ps |
| timed path, input rising | -2.74% (OpenSTA 0.380781 ns, ngspice 0.391526 ns) | 10% |
| timed path, input falling | -0.51% (OpenSTA 0.424593 ns, ngspice 0.426780 ns) | 10% |
| 10/90 slew threshold fault | caught by the arcs check | must fail |

The `signoff run` verdict was SIGNOFF OPEN. The three corners tt_100C_1v80, ss_100C_1v60 and ff_n40C_1v95 are the only open items, and each stands on `signoff/pending`. The clone lay outside the workplace, so the lock check had no shared lock to compare and gave N/A there.
