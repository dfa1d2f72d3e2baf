# CI on two cores

We ran `.ci/run` on a clean clone of commit `52985a7` under the workplace, pinned to two cores with `taskset -c 0,1`, so that `nproc` and every worker pool saw two cores. It passed in 338 s, against the limit of 60 minutes.

| step | seconds |
|---|---|
| install | 8 |
| test (`make test`: 530 passed, 1 expected failure) | 141 |
| extract (six cells) | 3 |
| sample (buf_8 and nand3b_1, run `20261220-52985a7-sample-1`) | 134 |
| path (run `20261220-52985a7-path-1`) | 19 |
| dcalc (six cells, kit's tables and ours, run `20261220-52985a7-dcalc-1`) | 3 |
| `signoff run signoff/ipolate.toml` | 30 |

## Sample run

`make bench` on the sample run `20261220-52985a7-sample-1` of that clone:

| figure | value |
|---|---|
| points | 1,692 in 15 batches |
| ngspice CPU seconds | 241.8 |
| CPU seconds a point, less model loading | 0.067 |
| CPU seconds to load the models | 8.57 |
| share of CPU spent loading models | 53.2% |
| parallel efficiency on 2 workers | 92.7% |

The same sample at `4f0700a` used 167.7 CPU seconds (0.045 a point, 6.15 s a model load). The sample code has not changed since, and other work shared the machine's remaining cores during this run, which is the likely cause.

## Gates

| gate | figure | limit |
|---|---|---|
| kit median, six cells at tt_025C_1v80 (`signoff run`, reference) | 7.35% | 10% |
| worst delay of the arcs check, against the slowest side state | 1.65% (-5.41 ps), nand3b_1 A_N to Y falling, between grid points; 0.33 of the bound | 5% or 2 ps |
| timed path, input rising | -2.74% (OpenSTA 0.380781 ns, ngspice 0.391526 ns) | 10% |
| timed path, input falling | -0.51% (OpenSTA 0.424593 ns, ngspice 0.426780 ns) | 10% |
| our lookup against `report_dcalc`, 1,456 comparisons | worst 0.0192%, o21ai_4 A2 rising to Y falling at 1.5 ns and 2.2 fF on the kit's table (0.850163 against 0.850000 ps printed) | 1%, or 0.005 ps |
| 10/90 slew threshold fault | caught by the arcs check | must fail |
| interpolator axes swapped, SPEF capacitance 1000 times, rise table for fall | each caught by `make dcalc CELLS=sky130_fd_sc_hd__xnor2_1` | must fail |

The `signoff run` verdict was SIGNOFF OPEN. The three corners tt_100C_1v80, ss_100C_1v60 and ff_n40C_1v95 are the only open items, and each stands on `signoff/pending`. The lock check passed.
