import bisect
import math
from dataclasses import dataclass


@dataclass
class Lookup:
    value: float
    i: int                        # lower breakpoint of the slew interval
    j: int                        # lower breakpoint of the load interval
    u: float                      # slew weight, outside 0 to 1 beyond the grid
    v: float                      # load weight, outside 0 to 1 beyond the grid
    slews: tuple[float, float]
    loads: tuple[float, float]
    corners: tuple[tuple[float, float], tuple[float, float]]   # corners[a][b] at slews[a], loads[b]


def _bracket(axis, value):
    if len(axis) < 2:
        raise ValueError("a table axis needs at least two breakpoints")
    if not math.isfinite(value):
        raise ValueError(f"lookup at {value} is not a finite point")
    k = bisect.bisect_right(axis, value) - 1
    k = min(max(k, 0), len(axis) - 2)
    return k, (value - axis[k]) / (axis[k + 1] - axis[k])


def interpolate(table, slew, load):
    """Bilinear in (input slew, load), extrapolated linearly from the edge interval beyond the grid."""
    i, u = _bracket(table.index_1, slew)
    j, v = _bracket(table.index_2, load)
    values = table.values
    corners = ((values[i][j], values[i][j + 1]), (values[i + 1][j], values[i + 1][j + 1]))
    value = ((1 - u) * (1 - v) * corners[0][0] + u * (1 - v) * corners[1][0]
             + (1 - u) * v * corners[0][1] + u * v * corners[1][1])
    return Lookup(value, i, j, u, v, (table.index_1[i], table.index_1[i + 1]),
                  (table.index_2[j], table.index_2[j + 1]), corners)


def bilinear(table, slew, load):
    return interpolate(table, slew, load).value
