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

LOOKUPS = tuple(f"lookup {library}" for library in sweep.LIBRARIES)
CALCULATED = tuple(f"{calculator} {library}" for library in sweep.LIBRARIES for calculator in sta.CALCULATORS)
DRIVEN = tuple(f"driver {library}" for library in sweep.LIBRARIES)
# Each method gives all four figures at every point, and the report, histograms and sample follow this order
METHODS = LOOKUPS + CALCULATED + DRIVEN
PINS = ("driver", "far")
QUANTITIES = ("delay", "slew")
BANDS = ("R = 0", "R up to R_drv", "R above R_drv")
KNEE_RELATIVE = 0.05
KNEE_ABSOLUTE = 2e-12             # s
SAMPLE_RELATIVE = 0.01
SAMPLE_ABSOLUTE = 0.5e-12         # s
SAMPLE_FIGURES = Path("reports") / "study_sample.csv"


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
    for method in ("ngspice",) + tuple(method for method in METHODS if method not in LOOKUPS):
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
    from . import study_report
    results = Results.load(Path(run_dir) / "study.json")
    missing = [method for method in ("ngspice",) + METHODS if any(method not in row for row in results.table)]
    if missing:
        raise StudyError(f"{Path(run_dir) / 'study.json'}: the run holds no figures of {', '.join(missing)}, so its "
                         "report cannot be written again")
    check_target(report_path)
    study_report.write_summary(results, run_dir)
    problems = case_verdicts(results.case, results.case_filter)
    if problems:
        report_problems(problems, run_dir, [report_path])
        return 1
    if report_path:
        study_report.publish(results, run_dir, report_path)
    print(f"report of run {results.run_id}" + (f" written to {report_path}" if report_path else ""))
    return 0


def _ps(seconds):
    return "none" if seconds is None else f"{seconds * 1e12:.2f}"


def case_verdicts(case, case_filter):
    problems = [f"{figure.method} {figure.quantity} {_ps(figure.value)} ps outside {figure.low * 1e12:.2f} to "
                f"{figure.high * 1e12:.2f} ps" for figure in case if figure.checked and not figure.passes]
    for quantity, (simulated, filtered) in case_filter.items():
        if abs(simulated - filtered) > CASE_FILTER_LIMIT * abs(filtered):
            problems.append(f"ngspice far-end {quantity} {simulated * 1e12:.3f} ps against {filtered * 1e12:.3f} ps "
                            "through the pole by hand")
    return problems


def main(cells, sample=False, workers=1, report_path=None, write_sample_path=None, corner="tt_025C_1v80"):
    # The report module imports this one, so it is imported here at the call
    from . import study_report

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
    study_report.write_summary(results, run_dir)
    for line in study_report.cost_lines(results):
        print(line)

    problems = case_verdicts(case, case_filter)
    if compared:
        problems += sample_misses(sample_rows(results), {key: value for key, (_, value) in committed.items()})
    if problems:
        report_problems(problems, run_dir, [report_path, write_sample_path])
        return 1

    # Only a run that passed every check writes under reports/
    if report_path:
        study_report.publish(results, run_dir, report_path)
    if write_sample_path:
        write_sample(results, write_sample_path)
        print(f"wrote {write_sample_path}")
    print(f"study: {len(results.points)} points, second-review case 2 within its hand bounds"
          + (", sample within 1% or 0.5 ps of the committed figures" if compared else ""))
    return 0
