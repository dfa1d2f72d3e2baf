import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import interp1d
from scipy.optimize import brentq

from ..timing import sta
from . import sweep

LOOKUPS = tuple(f"lookup {library}" for library in sweep.LIBRARIES)
CALCULATED = tuple(f"{calculator} {library}" for library in sweep.LIBRARIES for calculator in sta.CALCULATORS)
DRIVEN = tuple(f"driver {library}" for library in sweep.LIBRARIES)
# Each method gives all four figures at every point, and the report, histograms and sample follow this order
METHODS = LOOKUPS + CALCULATED + DRIVEN
PINS = ("driver", "far")
QUANTITIES = ("delay", "slew")
BANDS = ("R = 0", "R up to R_drv", "R above R_drv")
ARC_NAME = re.compile(r"(\S+) (\S+) (rise|fall) to \S+ (rise|fall)")       # as a StudyArc names itself
KNEE_RELATIVE = 0.05
KNEE_ABSOLUTE = 2e-12             # s


class StudyError(RuntimeError):
    pass


def band(multiple):
    if multiple == 0.0:
        return BANDS[0]
    return BANDS[1] if multiple <= 1.0 else BANDS[2]


# A random RC tree's band is that of its farthest sink's path resistance over the driver resistance
TREE_SPAN = (0.05, 20.0)
TREE_EDGES = (1.0, 5.0)
TREE_BANDS = ("up to 1", "1 to 5", "5 to 20")


def tree_band(multiple):
    if multiple <= TREE_EDGES[0]:
        return TREE_BANDS[0]
    return TREE_BANDS[1] if multiple <= TREE_EDGES[1] else TREE_BANDS[2]


def tree_band_span(name):
    edges = (TREE_SPAN[0],) + TREE_EDGES + (TREE_SPAN[1],)
    number = TREE_BANDS.index(name)
    return edges[number], edges[number + 1]


# ERRORS

@dataclass
class Error:
    point: int
    arc: str
    method: str
    pin: str
    quantity: str
    band: str
    value: float | None           # s, None where OpenSTA found no path
    reference: float              # ngspice, s

    @property
    def relative(self):
        return (self.value - self.reference) / abs(self.reference)


def errors(study):
    """Errors of every method at every point of the sweep; routed nets are reported on their own."""
    found = []
    for index, point in enumerate(study.points):
        if point.net_name:
            continue
        values = study.values(index)
        for method in METHODS:
            for pin in PINS:
                for quantity in QUANTITIES:
                    found.append(Error(index, point.arc, method, pin, quantity, band(point.multiple),
                                       values[method][(pin, quantity)], values["ngspice"][(pin, quantity)]))
    return found


def worst(items):
    """The error of largest size; the first one wins a tie."""
    return max(items, key=lambda item: abs(item.relative)) if items else None


def median_size(items):
    return float(np.median([abs(item.relative) for item in items])) if items else float("nan")


@dataclass
class BandSummary:
    method: str
    pin: str
    quantity: str
    band: str
    count: int
    no_delay: int
    median: float                 # of the size of the relative error
    worst: Error | None
    largest: float                # s, the largest size of a difference


def summarise(found):
    table = {}
    for item in found:
        table.setdefault((item.method, item.pin, item.quantity, item.band), []).append(item)
    rows = []
    for method in METHODS:
        for pin in PINS:
            for quantity in QUANTITIES:
                for name in BANDS:
                    items = table.get((method, pin, quantity, name), [])
                    measured = [item for item in items if item.value is not None]
                    rows.append(BandSummary(method, pin, quantity, name, len(items), len(items) - len(measured),
                                            median_size(measured), worst(measured),
                                            max((abs(item.value - item.reference) for item in measured),
                                                default=math.nan)))
    return rows


# KNEE

def departure(value, lumped):
    """Size of a driver-pin change against the lumped value, over 5% or 2 ps, the larger."""
    return abs(value - lumped) / max(KNEE_RELATIVE * abs(lumped), KNEE_ABSOLUTE)


@dataclass
class Knee:
    resistance: float | None      # ohm; None where no sweep point departs
    multiple: float | None        # of the driver resistance
    quantity: str                 # delay or slew, whichever departs first
    where: str                    # inside, below or beyond the sweep


def knee_of(resistances, departures):
    """Smallest resistance at which departure passes 1, by linear interpolation in log R between points.

    resistances: non-zero sweep resistances in ohm, rising. Returns (resistance, where)."""
    resistances = np.asarray(resistances, dtype=float)
    departures = np.asarray(departures, dtype=float)
    if len(resistances) != len(departures) or len(resistances) < 2:
        raise StudyError("a knee needs at least two non-zero resistances, each with its departure")
    if not np.all(np.isfinite(resistances)) or np.any(resistances <= 0.0) or np.any(np.diff(resistances) <= 0.0):
        raise StudyError("knee resistances must be positive and rising")
    if not np.all(np.isfinite(departures)):
        raise StudyError("a departure is not finite")
    past = np.nonzero(departures > 1.0)[0]
    if past.size == 0:
        return None, "beyond"
    k = int(past[0])
    if k == 0:
        return float(resistances[0]), "below"
    logs = np.log(resistances[k - 1:k + 1])
    line = interp1d(logs, departures[k - 1:k + 1])
    return float(math.exp(brentq(lambda x: float(line(x)) - 1.0, logs[0], logs[1]))), "inside"


def knees(study):
    """Knee of every arc, slew, capacitance and shape, on ngspice alone."""
    lumped = {point.place: point for point in study.points if point.shape == "lumped" and not point.net_name}
    groups = {}
    for point in study.points:
        if point.shape != "lumped" and not point.net_name:
            groups.setdefault((point.place, point.shape), []).append(point)
    found = []
    for (place, shape), points in sorted(groups.items()):
        points = sorted(points, key=lambda point: point.resistance)
        reference = lumped[place]
        best = None
        for quantity in ("delay", "slew"):
            values = [getattr(point, f"driver_{quantity}") for point in points]
            resistance, where = knee_of([point.resistance for point in points],
                                        [departure(value, getattr(reference, f"driver_{quantity}"))
                                         for value in values])
            candidate = (resistance if resistance is not None else math.inf, quantity, where)
            if best is None or candidate[0] < best[0]:
                best = candidate
        resistance, quantity, where = best
        driver = reference.driver_resistance
        knee = Knee(None if math.isinf(resistance) else resistance,
                    None if math.isinf(resistance) else resistance / driver, quantity, where)
        found.append((place, shape, driver, knee))
    return found


def arc_knees(found):
    """Per arc, the smallest knee over its slews, capacitances and shapes; an arc with none says beyond."""
    per_arc = {}
    for (arc, slew, share), shape, driver, knee in found:
        entry = (knee.multiple if knee.multiple is not None else math.inf, arc, slew, share, shape, driver, knee)
        if arc not in per_arc or entry[0] < per_arc[arc][0]:
            per_arc[arc] = entry
    return per_arc


def ps_text(seconds):
    return "none" if seconds is None else f"{seconds * 1e12:.2f}"
