# Characterisation at CORNER

A hand-made report of two cells.

| run | cells | workers | points | batches | CPU seconds | elapsed seconds |
|---|---|---|---|---|---|---|
| `RUN` | 2 | 1 | 20 | 2 | 2 | 2 |

Cells left out of the written library: none.

## sky130_fd_sc_hd__buf_8

Run `RUN`, 10 ngspice points, 1 CPU seconds. Written to the library.

| arc | grid | evaluations | worst between points | status |
|---|---|---|---|---|
| A rise to X rise | 8 x 8 | 1 | delay +1.00% | pass |

## sky130_fd_sc_hd__nand3b_1

Run `RUN`, 10 ngspice points, 1 CPU seconds. Written to the library.

| arc | grid | evaluations | worst between points | status |
|---|---|---|---|---|
| B rise to Y fall | 8 x 8 | 1 | delay +1.00% | pass |
