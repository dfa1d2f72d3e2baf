import bisect


def _bracket(axis, value):
    if len(axis) < 2:
        raise ValueError("a table axis needs at least two breakpoints")
    k = bisect.bisect_right(axis, value) - 1
    k = min(max(k, 0), len(axis) - 2)
    return k, (value - axis[k]) / (axis[k + 1] - axis[k])


def bilinear(table, slew, load):
    """Value at (input slew, load), extrapolated linearly from the edge interval beyond the grid."""
    i, u = _bracket(table.index_1, slew)
    j, v = _bracket(table.index_2, load)
    values = table.values
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
