import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import interp1d
from scipy.optimize import brentq

from . import files, runs, sta, sweep

METHODS = ("lookup kit", "lookup own") + tuple(f"{calculator} {library}" for library in sweep.LIBRARIES
                                               for calculator in sta.CALCULATORS)
PINS = ("driver", "far")
QUANTITIES = ("delay", "slew")
BANDS = ("R = 0", "R up to R_drv", "R above R_drv")
KNEE_RELATIVE = 0.05
KNEE_ABSOLUTE = 2e-12             # s
SAMPLE_RELATIVE = 0.01
SAMPLE_ABSOLUTE = 0.5e-12         # s
SAMPLE_FIGURES = Path("reports") / "study_sample.csv"
FIGURES = Path("reports") / "study"


class StudyError(RuntimeError):
    pass


def band(multiple):
    if multiple == 0.0:
        return BANDS[0]
    return BANDS[1] if multiple <= 1.0 else BANDS[2]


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


# SECOND-REVIEW CASE 2

CASE_CELL = "sky130_fd_sc_hd__buf_8"
CASE_ARC = (CASE_CELL, "A", "rise")
CASE_NEAR = 50e-15                # F
CASE_RESISTANCE = 2e3             # ohm
CASE_FAR = 50e-15                 # F
CASE_FILTER_LIMIT = 0.01          # ngspice far end against its own driver pin filtered by the pole
CASE_METHODS = ("ngspice", "dmp_ceff_elmore kit", "dmp_ceff_elmore own")


def wire_bounds(driver_slew, tau, thresholds, edge):
    """Hand bounds of the far end of a pi net, one pole R C far seen from the driver pin.

    The 50% wire delay lies between ln 2 tau (a step) and tau (a slow ramp). The far-end slew is no
    faster than the driver pin or the pole's own step response, and no slower than the two added."""
    lower, upper = thresholds.slew_band(edge)
    step_slew = math.log((1 - lower) / (1 - upper)) * tau / thresholds.derate
    return (math.log(2) * tau, tau), (max(driver_slew, step_slew), driver_slew + step_slew)


@dataclass
class CaseFigure:
    method: str
    quantity: str                 # wire delay or far slew
    value: float | None           # s
    low: float
    high: float

    @property
    def checked(self):
        return self.method in CASE_METHODS

    @property
    def passes(self):
        return self.value is not None and self.low <= self.value <= self.high


def case_figures(run, index=0, tau=CASE_RESISTANCE * CASE_FAR):
    """Wire delay and far-end slew of every method against the hand bounds from its own driver pin."""
    arc = run.arcs[run.points[index].arc]
    values = run.values(index)
    figures = []
    for method in ("ngspice",) + METHODS[2:]:
        driver_delay, driver_slew = values[method][("driver", "delay")], values[method][("driver", "slew")]
        if driver_delay is None:
            figures += [CaseFigure(method, quantity, None, math.nan, math.nan)
                        for quantity in ("wire delay", "far slew")]
            continue
        delay, slew = wire_bounds(driver_slew, tau, run.thresholds, arc.output_edge)
        figures.append(CaseFigure(method, "wire delay", values[method][("far", "delay")] - driver_delay, *delay))
        figures.append(CaseFigure(method, "far slew", values[method][("far", "slew")], *slew))
    return figures


def filtered_far_end(time, driver, tau):
    """The far end of one pole driven by a sampled driver-pin waveform, exact for straight segments."""
    time = np.asarray(time, dtype=float)
    driver = np.asarray(driver, dtype=float)
    far = np.empty_like(driver)
    far[0] = driver[0]
    for k in range(1, len(time)):
        step = time[k] - time[k - 1]
        if step <= 0.0:
            far[k] = far[k - 1]                 # no time passes at a repeated sample
            continue
        decay = math.exp(-step / tau)
        slope = (driver[k] - driver[k - 1]) / step
        # v' = (u - v) / tau with u = u0 + slope t over the step
        far[k] = driver[k] - slope * tau + (far[k - 1] - driver[k - 1] + slope * tau) * decay
    return far


def case_filter_check(run, index=0, tau=CASE_RESISTANCE * CASE_FAR):
    """ngspice's far-end delay and slew against its driver-pin waveform passed through the pole by hand."""
    from . import decks, measure, spice
    point = run.points[index]
    arc = run.arcs[point.arc]
    waves = spice.read_raw(run.run_dir / point.raw)
    node_in, node_out = f"v({decks.node(arc.related_pin)})", f"v({decks.node(arc.output_pin)})"
    far = filtered_far_end(waves["time"], waves[node_out], tau)
    result = measure.measure_edge(waves["time"], waves[node_in], far, run.header.voltage, run.thresholds,
                                  arc.input_edge, arc.output_edge, point.ramp_start)
    if not result.settled:
        raise StudyError("the filtered far end has not settled by the stop time")
    return {"delay": (point.far_delay, result.delay), "slew": (point.far_slew, result.slew)}


def case_point(run):
    arc = run.arcs[next(iter(run.arcs))]
    slew = arc.slews()[0]
    capacitance = CASE_NEAR + CASE_FAR
    driver = sweep.driver_resistance(arc.tables[("own", "slew")], slew, arc.max_capacitance, run.thresholds,
                                     arc.output_edge, run.time_unit, run.capacitance_unit)
    if abs(sweep.PI_NEAR_SHARE * capacitance - CASE_NEAR) > 1e-21:
        raise StudyError("the case's near capacitance is not the sweep's pi share")
    share = capacitance / (arc.max_capacitance * run.capacitance_unit)
    return sweep.SweepPoint(arc.name, slew, share, capacitance, "pi", CASE_RESISTANCE / driver, CASE_RESISTANCE,
                            driver)


def case_sweep(workers, kit=None):
    """The case's sweep and its one point, set up but not run."""
    run = sweep.Sweep([CASE_CELL], workers=workers, kit=kit, selection=sweep.Selection(arcs=(CASE_ARC,)))
    return run, [case_point(run)]


# RESULTS OF A RUN

@dataclass
class Results:
    run_id: str
    corner: str
    points: list                  # sweep.SweepPoint
    table: list                   # per point: method to {(pin, quantity): seconds or None}
    cost: dict
    dcalc_differences: list       # (library, point, delay difference, slew difference) under arnoldi
    workers: int
    time_unit: float = 1e-9       # s, of the library's slews
    case: list = field(default_factory=list)            # CaseFigure
    case_filter: dict = field(default_factory=dict)     # quantity to (ngspice, filtered) in s

    def values(self, index):
        return self.table[index]

    @classmethod
    def from_sweep(cls, run_id, run):
        return cls(run_id, run.corner.name, run.points, [run.values(index) for index in range(len(run.points))],
                   dict(run.cost), list(run.dcalc_differences), run.workers, run.time_unit)

    def save(self, path):
        import json
        from dataclasses import asdict
        table = [{method: {f"{pin} {quantity}": value for (pin, quantity), value in figures.items()}
                  for method, figures in row.items()} for row in self.table]
        Path(path).write_text(json.dumps({"run": self.run_id, "corner": self.corner, "workers": self.workers,
                                          "points": [asdict(point) for point in self.points], "table": table,
                                          "cost": self.cost, "dcalc_differences": self.dcalc_differences,
                                          "time_unit": self.time_unit,
                                          "case": [asdict(figure) for figure in self.case],
                                          "case_filter": self.case_filter}))

    @classmethod
    def load(cls, path):
        import json
        path = Path(path)
        if not path.is_file():
            raise StudyError(f"{path} is missing; not a study run folder")
        try:
            data = json.loads(path.read_text())
            table = [{method: {tuple(key.split(" ")): value for key, value in figures.items()}
                      for method, figures in row.items()} for row in data["table"]]
            points = [sweep.SweepPoint(**dict(fields, elements=_tuples(fields["elements"])))
                      for fields in data["points"]]
            case = [CaseFigure(**fields) for fields in data["case"]]
            case_filter = {quantity: tuple(pair) for quantity, pair in data["case_filter"].items()}
            return cls(data["run"], data["corner"], points, table, data["cost"], data["dcalc_differences"],
                       data["workers"], data["time_unit"], case, case_filter)
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise StudyError(f"{path}: {error}") from None


def _tuples(value):
    return tuple(_tuples(item) for item in value) if isinstance(value, list) else value


# SAMPLE FIGURES

SAMPLE_FIELDS = ("arc", "slew", "share", "shape", "multiple", "method", "pin", "quantity", "value_ps")
SAMPLE_SHAPES = ("lumped",) + sweep.SHAPES + ("routed",)
ARC_NAME = re.compile(r"\S+ \S+ (rise|fall) to \S+ (rise|fall)")


def sample_key(arc, slew, share, shape, multiple, method, pin, quantity):
    return (arc, f"{slew:.6g}", f"{share:g}", shape, f"{multiple:g}", method, pin, quantity)


def sample_rows(results):
    rows = {}
    for index, point in enumerate(results.points):
        for method, figures in results.values(index).items():
            for (pin, quantity), value in figures.items():
                key = sample_key(point.arc, point.slew, point.share, point.shape, point.multiple, method, pin,
                                 quantity)
                rows[key] = None if value is None else value * 1e12
    return rows


def planned_rows(run):
    """Keys of the rows that a planned sweep without routed nets will give, known before any simulation."""
    if run.routed:
        raise StudyError("the sample's rows are planned without routed nets")
    nets = [("lumped", 0.0)] + [(shape, multiple) for shape in run.selection.shapes
                                for multiple in run.selection.multiples]
    return {sample_key(point.arc, point.slew, point.share, shape, multiple, method, pin, quantity)
            for point in run.points for shape, multiple in nets for method in ("ngspice",) + METHODS
            for pin in PINS for quantity in QUANTITIES}


def write_sample(results, path):
    lines = [f"# Generated by 'ipolate study --sample --write-sample' from run {results.run_id}. "
             "The CI sample is compared with these figures.", ",".join(SAMPLE_FIELDS)]
    for key, value in sorted(sample_rows(results).items()):
        lines.append(",".join(key) + "," + ("none" if value is None else f"{value:.4f}"))
    files.replace(path, "\n".join(lines) + "\n")


def _finite(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def sample_field_problem(column, text):
    """What is wrong with one field of a sample row, or None."""
    if column == "arc":
        return None if ARC_NAME.fullmatch(text) else "is not an arc such as 'buf_8 A rise to X rise'"
    if column in ("slew", "share", "multiple"):
        return None if _finite(text) else "is not a number"
    if column == "value_ps":
        return None if text == "none" or _finite(text) else "is not a number or none"
    known = {"shape": SAMPLE_SHAPES, "method": ("ngspice",) + METHODS, "pin": PINS, "quantity": QUANTITIES}[column]
    return None if text in known else f"is not one of {', '.join(known)}"


def read_sample_lines(path):
    """Committed sample figures by key, each as (line in the file, picoseconds or None for no path)."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; write it with 'ipolate study --sample --write-sample'")
    heading, rows = None, {}
    for number, line in enumerate(files.utf8_text(path, StudyError).splitlines(), 1):
        if not line or line.startswith("#"):
            continue
        fields = next(csv.reader([line]))
        if heading is None:
            if tuple(fields) != SAMPLE_FIELDS:
                missing = [column for column in SAMPLE_FIELDS if column not in fields]
                detail = f"no column {missing[0]}" if missing else "the columns differ"
                raise StudyError(f"{path} line {number}: {detail}; the heading must be {','.join(SAMPLE_FIELDS)}")
            heading = fields
            continue
        problems = [(column, text, sample_field_problem(column, text)) for column, text in zip(SAMPLE_FIELDS, fields)]
        problems = [entry for entry in problems if entry[2]]
        if len(fields) != len(SAMPLE_FIELDS):
            column = problems[0][0] if problems else SAMPLE_FIELDS[min(len(fields), len(SAMPLE_FIELDS) - 1)]
            raise StudyError(f"{path} line {number}: {len(fields)} fields where the heading has "
                             f"{len(SAMPLE_FIELDS)}, departing from it at column {column}")
        if problems:
            column, text, problem = problems[0]
            raise StudyError(f"{path} line {number}, column {column}: {text!r} {problem}")
        key = tuple(fields[:-1])
        if key in rows:
            raise StudyError(f"{path} line {number}: repeats line {rows[key][0]}, {' '.join(key)}")
        rows[key] = (number, None if fields[-1] == "none" else float(fields[-1]))
    if heading is None:
        raise StudyError(f"{path}: no heading {','.join(SAMPLE_FIELDS)}")
    return rows


def read_sample(path):
    return {key: value for key, (_, value) in read_sample_lines(path).items()}


def check_sample_rows(path, committed, planned):
    """The committed rows against those the sample will measure, before any simulation."""
    for key, (number, _) in sorted(committed.items(), key=lambda item: item[1][0]):
        if key in planned:
            continue
        for index, column in enumerate(SAMPLE_FIELDS[:-1]):
            if key[index] not in {other[index] for other in planned}:
                raise StudyError(f"{path} line {number}, column {column}: {key[index]!r} is not one that the "
                                 "sample measures")
        raise StudyError(f"{path} line {number}: {' '.join(key)} is not a row that the sample measures")
    missing = sorted(planned - committed.keys())
    if missing:
        raise StudyError(f"{path}: no row for {' '.join(missing[0])}, which the sample measures "
                         f"({len(missing)} of {len(planned)} rows are missing)")


def sample_misses(measured, expected):
    """Rows outside 1% or 0.5 ps of the committed figures, rows missing on either side, and no-path changes."""
    misses = []
    for key in sorted(set(measured) | set(expected)):
        name = " ".join(key)
        if key not in expected:
            misses.append(f"{name}: not in the committed figures")
        elif key not in measured:
            misses.append(f"{name}: not measured")
        elif (measured[key] is None) != (expected[key] is None):
            misses.append(f"{name}: {measured[key]} against committed {expected[key]}")
        elif measured[key] is not None:
            limit = max(SAMPLE_RELATIVE * abs(expected[key]), SAMPLE_ABSOLUTE * 1e12)
            if abs(measured[key] - expected[key]) > limit:
                misses.append(f"{name}: {measured[key]:.4f} ps against committed {expected[key]:.4f} ps")
    return misses


# HISTOGRAMS

HISTOGRAM_RANGE = 50.0            # %, errors beyond are counted in the title


def figure_name(method, pin):
    return f"{method.replace(' ', '_')}_{pin}.png"


def histograms(found, folder):
    """One PNG a method and pin: delay and slew errors against ngspice in the three bands."""
    import io

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from PIL import Image

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = {}
    for item in found:
        table.setdefault((item.method, item.pin, item.quantity, item.band), []).append(item)
    written = []
    for method in METHODS:
        for pin in PINS:
            figure, axes = pyplot.subplots(2, 3, figsize=(7.5, 4.0), sharey="row")
            for row, quantity in enumerate(QUANTITIES):
                for column, name in enumerate(BANDS):
                    items = table.get((method, pin, quantity, name), [])
                    errors_pct = [100.0 * item.relative for item in items if item.value is not None]
                    missing = len(items) - len(errors_pct)
                    outside = sum(abs(error) > HISTOGRAM_RANGE for error in errors_pct)
                    axis = axes[row][column]
                    axis.set_xlim(-HISTOGRAM_RANGE, HISTOGRAM_RANGE)
                    if errors_pct:
                        axis.hist(errors_pct, bins=50, range=(-HISTOGRAM_RANGE, HISTOGRAM_RANGE), color="0.35")
                    title = f"{quantity}, {name}\n{len(errors_pct)} points"
                    if outside:
                        title += f", {outside} beyond"
                    if missing:
                        title += f", {missing} no delay"
                    axis.set_title(title, fontsize=7)
                    axis.tick_params(labelsize=6)
                    if row == 1:
                        axis.set_xlabel("error against ngspice (%)", fontsize=7)
            figure.suptitle(f"{method}, {pin} {'pin' if pin == 'driver' else 'end'}", fontsize=8)
            figure.tight_layout()
            path = folder / figure_name(method, pin)
            buffer = io.BytesIO()
            figure.savefig(buffer, format="png", dpi=80)
            pyplot.close(figure)
            # Grey plots need few colours, and a palette keeps each file to a few kilobytes
            Image.open(buffer).convert("RGB").quantize(colors=8).save(path, optimize=True)
            written.append(path)
    return written


# REPORT

def _ps(seconds):
    return "none" if seconds is None else f"{seconds * 1e12:.2f}"


def _pct(fraction):
    return "n/a" if fraction is None or not math.isfinite(fraction) else f"{100.0 * fraction:+.2f}%"


def _size(fraction):
    return "n/a" if not math.isfinite(fraction) else f"{100.0 * fraction:.2f}%"


def _where(results, item):
    point = results.points[item.point]
    net = "lumped" if point.shape == "lumped" else f"{point.shape} {point.multiple:.3g} R_drv"
    return (f"{point.arc}, {net}, {point.share:g} of max_capacitance, "
            f"slew {point.slew * results.time_unit * 1e12:.0f} ps")


def cost_lines(results):
    cost = results.cost
    points = max(cost["ngspice_points"], 1)
    return [f"ngspice ran {cost['ngspice_points']} points in {cost['ngspice_runs']} decks: "
            f"{cost['cpu_seconds']:.0f} CPU seconds, {cost['cpu_seconds'] / points:.3f} CPU seconds a point. "
            f"OpenSTA ran {cost['sta_sessions']} sessions in {cost['sta_wall_seconds']:.0f} s. "
            f"The run took {cost['wall_seconds']:.0f} s on {results.workers} workers."]


def knee_text(knee):
    if knee.where == "beyond":
        return "beyond the sweep", "beyond the sweep"
    prefix = "at or below " if knee.where == "below" else ""
    return f"{prefix}{knee.resistance:.4g}", f"{prefix}{knee.multiple:.3g}"


def report(results, found, knee_list, case, case_filter, figures_dir):
    rows = summarise(found)
    arcs = sorted({point.arc for point in results.points})
    cells = sorted({arc.split()[0] for arc in arcs})
    lines = [f"# RC sweep at {results.corner}", "",
             f"Generated by `ipolate study` from run `{results.run_id}`. Every figure, histogram and knee in this "
             "file comes from that run.", "",
             f"The run covers {len(arcs)} arcs of {len(cells)} cells ({', '.join(cells)}) at {len(results.points)} "
             "points. Each arc is driven at two input slews, the geometric middles of the second and the "
             "second-to-last interval of the kit's slew index. The total capacitance is 10%, 40% and 80% of the "
             "output pin's max_capacitance written in our own Liberty, as a lumped load, a pi net with half of it "
             "on each side, and a ladder of ten sections. The resistance runs from a twentieth to twenty times the "
             "arc's driver resistance (R_drv, from the slope of our own slew table over the last load interval "
             "inside max_capacitance, times the slew derate, divided by ln 4 for the kit's 20% and 80% slew "
             "thresholds) in ten logarithmic steps. The side state is the one whose lumped delay is slowest at "
             "that slew and capacitance, as our tables take it.", ""]
    lines += cost_lines(results) + [""]
    lines += findings(rows, knees(results))

    lines += ["## Errors against ngspice", "",
              "Errors are relative to ngspice at the same pin. The lookup has no wire, so its far-end figure is its "
              "driver-pin figure. The R = 0 rows are the table's own offset. OpenSTA's figures are those of its "
              "timing graph (`report_checks` in the `report_dcalc` session).", ""]
    for pin in PINS:
        lines += [f"### {'Driver pin' if pin == 'driver' else 'Far end'}", "",
                  "| method | quantity | band | points | no delay | median size | worst | worst at | "
                  "largest difference (ps) |", "|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            if row.pin != pin:
                continue
            worst_text = _pct(row.worst.relative) if row.worst else "n/a"
            where = _where(results, row.worst) if row.worst else ""
            lines.append(f"| {row.method} | {row.quantity} | {row.band} | {row.count} | {row.no_delay} | "
                         f"{_size(row.median)} | {worst_text} | {where} | {_ps(row.largest) if math.isfinite(row.largest) else 'n/a'} |")
        lines.append("")

    lines += ["## Table and lumped load", "",
              "Median signed error of the driver-pin delay. On our own tables the R = 0 error is our table's "
              "offset from ngspice, so the growth across the bands is the lumped load's share. On the kit's "
              "tables the R = 0 error is the kit's offset.", "",
              "| band | lookup kit | lookup own | dmp_ceff_elmore kit | dmp_ceff_elmore own |", "|---|---|---|---|---|"]
    for name in BANDS:
        cells_text = []
        for method in ("lookup kit", "lookup own", "dmp_ceff_elmore kit", "dmp_ceff_elmore own"):
            items = [item.relative for item in found if (item.method, item.pin, item.quantity, item.band) ==
                     (method, "driver", "delay", name) and item.value is not None]
            cells_text.append(_pct(float(np.median(items))) if items else "n/a")
        lines.append(f"| {name} | " + " | ".join(cells_text) + " |")
    lines.append("")

    no_delay = [row for row in rows if row.no_delay]
    lines += ["## Points without an OpenSTA delay", ""]
    if no_delay:
        lines += ["OpenSTA's `report_checks` found no path at these points, so the method has no figure there. "
                  "They are counted here and in the histograms' titles, never left out silently.", "",
                  "| method | band | points without a delay | of points |", "|---|---|---|---|"]
        seen = set()
        for row in no_delay:
            if (row.method, row.band) in seen:
                continue
            seen.add((row.method, row.band))
            lines.append(f"| {row.method} | {row.band} | {row.no_delay} | {row.count} |")
    else:
        lines.append("Every method gave a delay at every point.")
    lines.append("")

    differences = [entry for entry in results.dcalc_differences
                   if abs(entry[2]) > 2e-6 or abs(entry[3]) > 2e-6]
    if results.dcalc_differences:
        largest = max(results.dcalc_differences, key=lambda entry: abs(entry[2]))
        lines += ["Under `arnoldi`, `report_dcalc` printed a delay or slew other than the timing graph's at "
                  f"{len(differences)} of {len(results.dcalc_differences)} points (largest delay difference "
                  f"{largest[2] * 1e3:+.2f} ps), so the graph's figures are used for every calculator. Under both "
                  "dmp calculators the two agree at every point, which the run checks.", ""]

    lines += ["## Knee resistance", "",
              "The knee is taken on ngspice alone: the smallest resistance at which the driver-pin delay or slew "
              "on the RC net departs by more than 5% or 2 ps, the larger, from ngspice with the same total "
              "capacitance lumped at the pin, by interpolation in log R between sweep points. Each arc's row "
              "gives its smallest knee over both slews, the three capacitances and both shapes.", "",
              "| arc | knee (ohm) | knee (R_drv) | R_drv (ohm) | first to depart | shape | share of max_capacitance | "
              "input slew (ns) |", "|---|---|---|---|---|---|---|---|"]
    for arc, (multiple, _, slew, share, shape, driver, knee) in sorted(arc_knees(knee_list).items()):
        ohms, times = knee_text(knee)
        if knee.where == "beyond":
            lines.append(f"| {arc} | {ohms} | {times} | {driver:.4g} | | | | |")
        else:
            lines.append(f"| {arc} | {ohms} | {times} | {driver:.4g} | {knee.quantity} | {shape} | {share:g} | "
                         f"{slew:.4g} |")
    lines.append("")
    lines += ["Knees by shape and capacitance, over every arc and slew:", "",
              "| shape | share of max_capacitance | nets | beyond the sweep | median knee (R_drv) | "
              "least knee (R_drv) |",
              "|---|---|---|---|---|---|"]
    shapes = sorted({shape for _, shape, _, _ in knee_list})
    shares = sorted({place[2] for place, _, _, _ in knee_list})
    for shape in shapes:
        for share in shares:
            entries = [knee for place, name, _, knee in knee_list if name == shape and place[2] == share]
            inside = [knee.multiple for knee in entries if knee.multiple is not None]
            lines.append(f"| {shape} | {share:g} | {len(entries)} | {len(entries) - len(inside)} | "
                         f"{np.median(inside) if inside else math.nan:.3g} | "
                         f"{min(inside) if inside else math.nan:.3g} |")
    lines.append("")
    slowest = slowest_arcs(results)
    if slowest:
        per_arc = arc_knees(knee_list)
        lines += ["The slowest arc of each cell (largest lumped ngspice delay at 40% of max_capacitance and the "
                  "slower input slew, or the largest share swept):", "", "| cell | arc | delay (ps) | knee (ohm) | "
                  "knee (R_drv) |", "|---|---|---|---|---|"]
        for cell, (arc, delay) in sorted(slowest.items()):
            ohms, times = knee_text(per_arc[arc][6]) if arc in per_arc else ("n/a", "n/a")
            lines.append(f"| {cell} | {arc} | {delay * 1e12:.1f} | {ohms} | {times} |")
        lines.append("")

    lines += routed_lines(results, knee_list)
    lines += case_lines(case, case_filter)
    lines += ["## Histograms", "",
              f"One figure a method and pin. Rows are delay and slew, columns the three bands. The axis runs "
              f"from -{HISTOGRAM_RANGE:g}% to +{HISTOGRAM_RANGE:g}%, and each title counts the points beyond it "
              "and those without an OpenSTA delay.", ""]
    for method in METHODS:
        for pin in PINS:
            # Linked from the folder above the figures, where the report is written
            lines.append(f"![{method}, {pin}]({Path(figures_dir).name}/{figure_name(method, pin)})")
    lines.append("")
    return "\n".join(lines)


def _median_of(rows, method, pin, quantity, name):
    for row in rows:
        if (row.method, row.pin, row.quantity, row.band) == (method, pin, quantity, name):
            return row.median
    return math.nan


def findings(rows, knee_list):
    above = BANDS[2]
    lookup = [_median_of(rows, f"lookup {library}", "driver", "delay", above) for library in sweep.LIBRARIES]
    elmore = [_median_of(rows, f"dmp_ceff_elmore {library}", "driver", "delay", above)
              for library in sweep.LIBRARIES]
    lookup_far = [_median_of(rows, f"lookup {library}", "far", "delay", above) for library in sweep.LIBRARIES]
    elmore_far = [_median_of(rows, f"dmp_ceff_elmore {library}", "far", "delay", above)
                  for library in sweep.LIBRARIES]
    inside = [knee.multiple for _, _, _, knee in knee_list if knee.multiple is not None]
    beyond = sum(knee.multiple is None for _, _, _, knee in knee_list)
    lines = ["## Findings", "",
             f"- Above the driver resistance the lumped lookup misses ngspice's driver-pin delay by a median of "
             f"{_size(lookup[0])} on the kit's tables and {_size(lookup[1])} on ours, where OpenSTA's default "
             f"calculator misses by {_size(elmore[0])} and {_size(elmore[1])}.",
             f"- At the far end in the same band the lookup misses by {_size(lookup_far[0])} and "
             f"{_size(lookup_far[1])}, and `dmp_ceff_elmore` by {_size(elmore_far[0])} and {_size(elmore_far[1])}."]
    if inside:
        lines.append(f"- The knee lies between {min(inside):.3g} and {max(inside):.3g} driver resistances over "
                     f"{len(inside)} nets (median {np.median(inside):.3g}), and {beyond} of {len(knee_list)} "
                     "nets do not depart within the sweep.")
    lines += ["- A shielded driver pin can switch within a few ps at the top of the sweep, so relative errors "
              "there run to thousands of percent. The largest difference in ps is given beside each worst.", ""]
    return lines


ROUTED_METHODS = ("lookup kit", "lookup own", "dmp_ceff_elmore kit", "dmp_ceff_elmore own")


@dataclass
class RoutedRow:
    net: str
    cell: str
    points: int
    capacitance: float            # F, with the sinks' pins
    resistance: float             # ohm, driver pin to far end
    multiple: float               # largest over the arcs and slews, of the driver resistance
    departure: float              # largest, of the knee limit, ngspice driver pin against lumped
    wire_delay: float             # s, largest ngspice far end less driver pin
    worst: dict                   # method to the far-end delay error of largest size


def routed_rows(results):
    lumped = {(point.place, point.net_name): point for point in results.points
              if point.shape == "lumped" and point.net_name}
    rows = {}
    for index, point in enumerate(results.points):
        if point.shape != "routed":
            continue
        reference = lumped[(point.place, point.net_name)]
        values = results.values(index)
        ratio = max(departure(getattr(point, f"driver_{quantity}"), getattr(reference, f"driver_{quantity}"))
                    for quantity in QUANTITIES)
        entry = rows.setdefault(point.net_name, RoutedRow(point.net_name, point.arc.split()[0], 0,
                                                          point.capacitance, point.resistance, 0.0, 0.0, 0.0, {}))
        entry.points += 1
        entry.multiple = max(entry.multiple, point.multiple)
        entry.departure = max(entry.departure, ratio)
        entry.wire_delay = max(entry.wire_delay, point.far_delay - point.driver_delay)
        for method in ROUTED_METHODS:
            value = values[method][("far", "delay")]
            kept = entry.worst.get(method)
            if value is None:
                entry.worst.setdefault(method, None)
                continue
            error = (value - point.far_delay) / abs(point.far_delay)
            if kept is None or abs(error) > abs(kept):
                entry.worst[method] = error
    return list(rows.values())


def routed_lines(results, knee_list):
    rows = routed_rows(results)
    if not rows:
        return []
    least = {}
    for (arc, _, _), _, _, knee in knee_list:
        cell = arc.split()[0]
        if knee.multiple is not None:
            least[cell] = min(least.get(cell, math.inf), knee.multiple)
    lines = ["## Routed nets", "",
             f"The {len(rows)} nets of the routed gcd block (`tests/fixtures/gcd_nets.spef`) that our cells drive "
             "are simulated as extracted, with coupling capacitance grounded and each sink's pin capacitance from "
             "the kit's Liberty, for every arc of the driver at both slews. The far end is the sink with the "
             "largest Elmore delay. The departure is ngspice's driver-pin change against the same capacitance "
             "lumped, over the knee limit (5% or 2 ps), and the errors are of the far-end delay, each the "
             "largest over the net's arcs and slews. A departure under 1 means that the lumped load still "
             "tracks ngspice on that net. The cell's least knee is taken on the swept nets, whose loads are far "
             "larger, so R / R_drv above it does not by itself put a routed net past its own knee.", "",
             "| net | driver | C with pins (fF) | R to far end (ohm) | R / R_drv | least knee of the cell (R_drv) | "
             "departure | ngspice wire delay (ps) | " + " | ".join(ROUTED_METHODS) + " |",
             "|---|---|---|---|---|---|---|---|" + "---|" * len(ROUTED_METHODS)]
    for row in sorted(rows, key=lambda row: row.net):
        knee = least.get(row.cell, math.nan)
        lines.append(f"| {row.net} | {row.cell} | {row.capacitance * 1e15:.2f} | {row.resistance:.1f} | "
                     f"{row.multiple:.3g} | {knee:.3g} | {row.departure:.3f} | {row.wire_delay * 1e12:.2f} | "
                     + " | ".join(_pct(row.worst.get(method)) for method in ROUTED_METHODS) + " |")
    lines.append("")
    return lines


def slowest_arcs(results):
    shares = sorted({point.share for point in results.points if not point.net_name})
    share = 0.4 if 0.4 in shares else shares[-1]
    found = {}
    for point in results.points:
        if point.shape != "lumped" or point.share != share or point.net_name:
            continue
        cell = point.arc.split()[0]
        slews = [other.slew for other in results.points if other.arc == point.arc and not other.net_name]
        if point.slew != max(slews):
            continue
        if cell not in found or point.driver_delay > found[cell][1]:
            found[cell] = (point.arc, point.driver_delay)
    return found


def case_lines(case, case_filter):
    lines = ["## Second-review case 2", "",
             f"buf_8 A rising drives a pi net of {CASE_NEAR * 1e15:g} fF, {CASE_RESISTANCE / 1e3:g} kohm and "
             f"{CASE_FAR * 1e15:g} fF, whose far end is one pole of {CASE_RESISTANCE * CASE_FAR * 1e12:g} ps seen "
             "from the driver pin. By hand, the wire delay lies between ln 2 and 1 times the pole, and the far-end "
             "slew between the larger and the sum of the driver-pin slew and the pole's step slew (ln 4 times "
             "the pole). A factor of 2 in R or C moves both out of range. ngspice and OpenSTA's default "
             "calculator are held to the bounds; the other calculators are shown.", "",
             "| method | figure | value (ps) | hand bounds (ps) | within |", "|---|---|---|---|---|"]
    for figure in case:
        verdict = ("yes" if figure.passes else "NO") if figure.checked else ("yes" if figure.passes else "no, shown only")
        lines.append(f"| {figure.method} | {figure.quantity} | {_ps(figure.value)} | "
                     f"{figure.low * 1e12:.2f} to {figure.high * 1e12:.2f} | {verdict} |")
    lines += ["", "A second calculation passes ngspice's own driver-pin waveform through the pole, exactly for "
              "each straight segment between samples:", "", "| figure | ngspice far end (ps) | filtered (ps) | "
              "difference |", "|---|---|---|---|"]
    for quantity, (simulated, filtered) in case_filter.items():
        lines.append(f"| {quantity} | {simulated * 1e12:.3f} | {filtered * 1e12:.3f} | "
                     f"{_pct((simulated - filtered) / filtered)} |")
    lines.append("")
    return lines


# COMMAND

ROUTED_FIXTURE = Path("tests") / "fixtures" / "gcd_nets.spef"


def routed_cases(path, corner, kit=None):
    from . import routed
    from .kit import Kit
    found = routed.read_spef(path)
    sinks = {cell for net in found.values() for _, _, cell in net.sinks if cell}
    capacitance = routed.pin_capacitances((kit or Kit()).liberty(corner), sinks)
    try:
        return [routed.study_case(net, capacitance) for net in found.values()]
    except routed.RoutedError as error:
        raise routed.RoutedError(f"{path}: {error}") from None


def write_summary(results, run_dir):
    """The report and its histograms in the run folder."""
    found = errors(results)
    figures_dir = Path(run_dir) / "figures"
    histograms(found, figures_dir)
    text = report(results, found, knees(results), results.case, results.case_filter, figures_dir)
    (Path(run_dir) / "summary.md").write_text(text)
    return text


def publish(results, run_dir, report_path):
    """The run's histograms into reports/study and its report to report_path, each file renamed into place."""
    text = report(results, errors(results), knees(results), results.case, results.case_filter, FIGURES)
    FIGURES.mkdir(parents=True, exist_ok=True)
    for method in METHODS:
        for pin in PINS:
            name = figure_name(method, pin)
            files.replace(FIGURES / name, (Path(run_dir) / "figures" / name).read_bytes())
    files.replace(report_path, text)


def check_target(path):
    if path and not Path(path).parent.is_dir():
        raise StudyError(f"{path}: folder {Path(path).parent} is missing")


def report_problems(problems, run_dir, withheld=()):
    for problem in problems[:20]:
        print(f"miss: {problem}", file=sys.stderr)
    withheld = [str(path) for path in withheld if path]
    print(f"study: {len(problems)} figures outside their limits (summary {Path(run_dir) / 'summary.md'})"
          + (f", so {' and '.join(withheld)} "
             f"{'is left as it was' if len(withheld) == 1 else 'are left as they were'}" if withheld else ""),
          file=sys.stderr)


def report_again(run_dir, report_path=None):
    """The report and histograms again from a run's study.json, without simulating."""
    results = Results.load(Path(run_dir) / "study.json")
    check_target(report_path)
    write_summary(results, run_dir)
    problems = case_verdicts(results.case, results.case_filter)
    if problems:
        report_problems(problems, run_dir, [report_path])
        return 1
    if report_path:
        publish(results, run_dir, report_path)
    print(f"report of run {results.run_id}" + (f" written to {report_path}" if report_path else ""))
    return 0


def case_verdicts(case, case_filter):
    problems = [f"{figure.method} {figure.quantity} {_ps(figure.value)} ps outside {figure.low * 1e12:.2f} to "
                f"{figure.high * 1e12:.2f} ps" for figure in case if figure.checked and not figure.passes]
    for quantity, (simulated, filtered) in case_filter.items():
        if abs(simulated - filtered) > CASE_FILTER_LIMIT * abs(filtered):
            problems.append(f"ngspice far-end {quantity} {simulated * 1e12:.3f} ps against {filtered * 1e12:.3f} ps "
                            "through the pole by hand")
    return problems


def main(cells, sample=False, workers=1, report_path=None, write_sample_path=None, corner="tt_025C_1v80"):
    # Every input is read and checked before the run folder is made, so that a fault leaves none
    check_target(report_path)
    check_target(write_sample_path)
    compared = sample and not write_sample_path
    committed = read_sample_lines(SAMPLE_FIGURES) if compared else {}
    cases = [] if sample else routed_cases(ROUTED_FIXTURE, corner)
    run = sweep.Sweep(cells, corner, workers=workers, selection=sweep.SAMPLE if sample else sweep.FULL,
                      routed=cases).plan()
    if compared:
        check_sample_rows(SAMPLE_FIGURES, committed, planned_rows(run))
    case_run, case_points = case_sweep(workers)

    # Sweep and case 2
    run_id, run_dir = runs.new_run("study-sample" if sample else "study")
    print(f"run {run_id}")
    run.run_dir, case_run.run_dir = run_dir / "sweep", run_dir / "case"
    with runs.guarded(run_dir):
        run.run()
        case_run.run_points(case_points)
        case = case_figures(case_run)
        case_filter = case_filter_check(case_run)
    results = Results.from_sweep(run_id, run)
    results.cost["case_cpu_seconds"] = case_run.cost["cpu_seconds"]
    results.case, results.case_filter = case, case_filter
    results.save(run_dir / "study.json")
    write_summary(results, run_dir)
    for line in cost_lines(results):
        print(line)

    problems = case_verdicts(case, case_filter)
    if compared:
        problems += sample_misses(sample_rows(results), {key: value for key, (_, value) in committed.items()})
    if problems:
        report_problems(problems, run_dir, [report_path, write_sample_path])
        return 1

    # Only a run that passed every check writes under reports/
    if report_path:
        publish(results, run_dir, report_path)
    if write_sample_path:
        write_sample(results, write_sample_path)
        print(f"wrote {write_sample_path}")
    print(f"study: {len(results.points)} points, second-review case 2 within its hand bounds"
          + (", sample within 1% or 0.5 ps of the committed figures" if compared else ""))
    return 0
