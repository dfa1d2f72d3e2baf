# CI on two cores

We ran `.ci/run` on a clean clone of commit `a43f23e`, pinned to two cores with `taskset -c 0,1`, so that `nproc` and every worker pool saw two cores. It passed in 193 s, against the limit of 60 minutes.

| step | seconds |
|---|---|
| install | 5 |
| test (`make test`: 322 passed, 2 expected failures) | 46 |
| extract (six cells) | 2 |
| sample (buf_8 and nand3b_1, run `20261220-a43f23e-sample-1`) | 110 |
| path (run `20261220-a43f23e-path-2`) | 17 |
| `signoff run signoff/ipolate.toml` | 13 |

## Sample run

`make bench` on the sample run `20261220-a43f23e-sample-1`:

| figure | value |
|---|---|
| points | 1,692 in 15 batches |
| ngspice CPU seconds | 196.7 |
| CPU seconds a point, less model loading | 0.076 |
| CPU seconds to load the models | 4.58 |
| share of CPU spent loading models | 34.9% |
| parallel efficiency on 2 workers | 91.8% |

## Gates

| gate | figure | limit |
|---|---|---|
| kit median, six cells at tt_025C_1v80 (`signoff run`, reference) | 7.14% | 10% |
| worst delay or slew of the arcs check, against the slowest side state | 1.65% (-5.41 ps), nand3b_1 A_N to Y falling, between grid points; 0.33 of the bound | 5% or 2 ps |
| timed path, input rising | -0.51% (OpenSTA 0.389519 ns, ngspice 0.391526 ns) | 10% |
| timed path, input falling | -0.33% (OpenSTA 0.425370 ns, ngspice 0.426780 ns) | 10% |
| 10/90 slew threshold fault | caught by the arcs check | must fail |

The `signoff run` verdict was SIGNOFF OPEN, with the ss_100C_1v60 corner as the only open item, which stands on `signoff/pending`.
