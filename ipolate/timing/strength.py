import math

from ..liberty.read import LibertyError
from ..lookup import bilinear


class StrengthError(RuntimeError):
    pass


def written_max_capacitance(path, cell_group, pin, tables):
    """The output pin's max_capacitance in our own Liberty, in the library unit, inside the given tables."""
    where = f"{path} pin {pin}"
    try:
        text = cell_group.group("pin", pin).attribute("max_capacitance")
    except LibertyError:
        raise StrengthError(f"{where}: no max_capacitance") from None
    try:
        value = float(text)
    except ValueError:
        raise StrengthError(f"{where}: max_capacitance {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0.0:
        raise StrengthError(f"{where}: max_capacitance {text!r} is not a positive number")
    last = min(float(table.index_2[-1]) for table in tables)
    if value > last:
        raise StrengthError(f"{where}: max_capacitance {text} lies beyond the last load {last:g} of our own tables")
    return value


def driver_resistance(transition, slew, limit, thresholds, edge, time_unit, capacitance_unit):
    """Ohms, from the slope of a slew table over its last load interval inside the limit, over
    ln((1 - lower) / (1 - upper)).

    The interval runs from the last load breakpoint below the limit (max_capacitance, library unit) to
    the limit itself. A table's slew is the threshold crossing time divided by the derate, so the
    derate is taken back."""
    loads = [float(load) for load in transition.index_2]
    if limit > loads[-1]:
        raise StrengthError(f"max_capacitance {limit:g} lies beyond the slew table's last load {loads[-1]:g}")
    below = [load for load in loads if load < limit]
    if not below:
        raise StrengthError(f"max_capacitance {limit:g} lies at or below the slew table's first load {loads[0]:g}, "
                         "so no load interval lies inside it")
    start = below[-1]
    slope = (bilinear(transition, slew, limit) - bilinear(transition, slew, start)) / (limit - start)
    if not slope > 0.0:
        raise StrengthError(f"slew table falls from load {start:g} to max_capacitance {limit:g} at slew {slew:g}, "
                         "so it gives no driver resistance")
    lower, upper = thresholds.slew_band(edge)
    return slope * thresholds.derate / math.log((1 - lower) / (1 - upper)) * time_unit / capacitance_unit
