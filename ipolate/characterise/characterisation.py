import json
import math
import multiprocessing
import os
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .. import spice
from ..kit import Corner, Kit, KitError
from ..liberty import read as liberty_read
from ..liberty.read import LibertyError
from ..lookup import bilinear
from ..model import CellModel, InputPin, OutputPin, Table, TimingGroup
from . import arcs, corner_models, decks, measure

LIMIT_RELATIVE = 0.05
LIMIT_ABSOLUTE_PS = 2.0
REFINE_SHARE = 0.5          # of the arc bound
MAX_ROUNDS = 6
MAX_BREAKPOINTS = 20
MAX_DOUBLINGS = 2
STEPS_PER_EDGE = 20
STEP_RANGE = (0.5e-12, 20e-12)
MIN_BATCH_STEPS = 3000      # transient steps that cost about as much CPU as starting a batch


class CharacteriseError(RuntimeError):
    pass


# ARC BOUND

def arc_bound(simulated, time_unit):
    return max(LIMIT_RELATIVE * abs(simulated), LIMIT_ABSOLUTE_PS * 1e-12 / time_unit)


def needs_breakpoint(table_value, simulated, time_unit):
    return abs(table_value - simulated) > REFINE_SHARE * arc_bound(simulated, time_unit)


# GRID

def midpoint(a, b):
    return (a + b) / 2


def initial_axis(kit_axis):
    axis = [float(x) for x in kit_axis]
    return sorted(axis[:-1] + [midpoint(axis[-2], axis[-1]), axis[-1]])


def verification_points(slews, loads):
    points = []
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            points.append((midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1])))
    for i in range(len(slews) - 1):
        points += [(midpoint(slews[i], slews[i + 1]), loads[0]), (midpoint(slews[i], slews[i + 1]), loads[-1])]
    for j in range(len(loads) - 1):
        points += [(slews[0], midpoint(loads[j], loads[j + 1])), (slews[-1], midpoint(loads[j], loads[j + 1]))]
    return points


def _interval(axis, value):
    for k in range(len(axis) - 1):
        if axis[k] < value < axis[k + 1]:
            return k
    return None


def _curvature_error(axis, values, k):
    """Bilinear error estimate in interval k from the second divided difference nearby."""
    estimates = []
    for start in (k - 1, k):
        if start < 0 or start + 2 >= len(axis):
            continue
        x0, x1, x2 = axis[start:start + 3]
        y0, y1, y2 = values[start:start + 3]
        second = 2 * ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
        estimates.append(abs(second) * (axis[k + 1] - axis[k]) ** 2 / 8)
    return max(estimates, default=0.0)


def choose_axis(table, slew, load):
    i = _interval(table.index_1, slew)
    j = _interval(table.index_2, load)
    if i is None:
        return "load", j
    if j is None:
        return "slew", i
    values = np.array(table.values)
    along_slew = max(_curvature_error(table.index_1, values[:, col], i) for col in (j, j + 1))
    along_load = max(_curvature_error(table.index_2, values[row, :], j) for row in (i, i + 1))
    return ("slew", i) if along_slew >= along_load else ("load", j)


# STIMULUS AND STOP TIME

def stop_time(kit_delay, kit_slew, slew, load, ramp_end, time_unit, thresholds, output_edge):
    """Elmore estimate: driver resistance from the slope of the kit's slew table, times the load."""
    loads = kit_slew.index_2
    lower, upper = thresholds.slew_band(output_edge)
    slope = (bilinear(kit_slew, slew, loads[-1]) - bilinear(kit_slew, slew, loads[-2])) / (loads[-1] - loads[-2])
    resistance = max(slope, 0.0) / math.log((1 - lower) / (1 - upper))
    tau = resistance * load * time_unit
    intrinsic = bilinear(kit_slew, slew, loads[0]) * time_unit
    delay = max(bilinear(kit_delay, slew, load), 0.0) * time_unit
    return ramp_end + delay + 5 * tau + 3 * intrinsic + 20e-12


def time_step(kit_slew_seconds):
    """A twentieth of the output slew expected from the kit's table, within STEP_RANGE.

    The input ramp needs no step of its own, because its corners are breakpoints of the source."""
    return min(max(kit_slew_seconds / STEPS_PER_EDGE, STEP_RANGE[0]), STEP_RANGE[1])


# BATCHES

def point_cost(point):
    """Largest number of transient steps of a point, the measure by which batches are balanced."""
    return point["stop"] / point["step"]


def split_batch(points, parts):
    """Points dealt into parts of about equal cost, costliest first, each part in its original order."""
    bins = [[] for _ in range(parts)]
    totals = [0.0] * parts
    for number in sorted(range(len(points)), key=lambda k: (-point_cost(points[k]), k)):
        target = min(range(parts), key=lambda k: (totals[k], k))
        bins[target].append(number)
        totals[target] += point_cost(points[number])
    return [[points[number] for number in sorted(part)] for part in bins if part]


def batch_parts(points, round_cost, workers):
    """How many batches one side state's points go into, so that a round spreads over every worker.

    A batch is split only where it holds more than a worker's share of the round, and never into parts
    cheaper than loading the models again."""
    if workers <= 1:
        return 1
    cost = sum(point_cost(point) for point in points)
    wanted = math.ceil(cost / (round_cost / workers))
    return max(1, min(wanted, int(cost // MIN_BATCH_STEPS)))


# POINTS AND BATCHES

def point_key(cell, group, state, input_edge, slew, load):
    return (cell, group, state, input_edge, float(slew), float(load))


@dataclass
class Job:
    batch: int
    cell: str
    corner: dict
    models: str
    netlist: str
    ports: list
    related_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    state: int
    side_levels: dict
    group: int
    vdd: float
    thresholds: dict
    points: list            # dicts: slew, load (library units), pwl, step, stop, attempt, raw


@dataclass
class PointRecord:
    cell: str
    group: int
    state: int
    input_edge: str
    output_edge: str
    related_pin: str
    output_pin: str
    slew: float
    load: float
    attempt: int
    stop: float
    ramp_start: float
    ramp_end: float
    raw: str
    vdd: float
    delay: float = float("nan")     # seconds
    transition: float = float("nan")
    charge: float = float("nan")    # coulombs delivered by the input source during its ramp
    settled: bool = False


def measure_record(record, thresholds, run_dir):
    waves = spice.read_raw(Path(run_dir) / record.raw)
    node_in = f"v({decks.node(record.related_pin)})"
    node_out = f"v({decks.node(record.output_pin)})"
    missing = [name for name in ("time", node_in, node_out, "i(vin)") if name not in waves]
    if missing:
        raise measure.MeasureError(f"{record.raw}: no {', '.join(missing)} in the raw file")
    result = measure.measure_edge(waves["time"], waves[node_in], waves[node_out], record.vdd, thresholds,
                                  record.input_edge, record.output_edge, record.ramp_start)
    record.delay, record.transition, record.settled = result.delay, result.slew, result.settled
    record.charge = -measure.window_integral(waves["time"], waves["i(vin)"], record.ramp_start, record.ramp_end)
    return record


def pin_capacitance(record, capacitance_unit):
    """Charge over the input ramp divided by the swing, in the library capacitance unit."""
    if not math.isfinite(record.charge):
        raise CharacteriseError(f"{record.raw}: no input charge was measured")
    return abs(record.charge) / record.vdd / capacitance_unit


def _worker_folder(run_dir):
    identity = multiprocessing.current_process()._identity
    folder = Path(run_dir) / f"w{identity[0] if identity else 0:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_job(job, run_dir):
    folder = _worker_folder(run_dir)
    corner = Corner(**job.corner)
    for number, point in enumerate(job.points):
        point["raw"] = f"{folder.name}/b{job.batch:05d}_p{number:03d}.raw"
    deck_points = [dict(point, load=point["load_farads"], raw=Path(point["raw"]).name) for point in job.points]
    deck = folder / f"b{job.batch:05d}.sp"
    deck.write_text(decks.arc_deck(job.cell, corner, job.models, job.netlist, job.ports, job.related_pin,
                                   job.output_pin, job.input_edge, job.state, job.side_levels, deck_points,
                                   job.vdd))
    result = spice.run_ngspice(deck, folder)
    thresholds = measure.Thresholds(**job.thresholds)
    records = []
    for point in job.points:
        record = PointRecord(job.cell, job.group, job.state, job.input_edge, job.output_edge, job.related_pin,
                             job.output_pin, point["slew"], point["load"], point["attempt"], point["stop"],
                             point["ramp_start"], point["ramp_end"], point["raw"], job.vdd)
        records.append(measure_record(record, thresholds, run_dir))
    return records, result.cpu_seconds, result.wall_seconds


def _run_job_safe(arguments):
    job, run_dir = arguments
    try:
        return job, run_job(job, run_dir), None
    except (spice.SpiceError, measure.MeasureError, decks.DeckError, OSError) as error:
        return job, None, str(error)


class Progress:
    def __init__(self, total, label):
        self.total, self.done, self.label = total, 0, label
        self.tty = sys.stderr.isatty()

    def step(self):
        self.done += 1
        filled = int(30 * self.done / max(self.total, 1))
        line = f"{self.label} [{'#' * filled}{'.' * (30 - filled)}] {self.done}/{self.total}"
        if self.tty:
            print("\r" + line, end="\n" if self.done == self.total else "", file=sys.stderr, flush=True)
        elif self.done == self.total or self.done % max(1, self.total // 10) == 0:
            print(line, file=sys.stderr, flush=True)


# ARC TABLES

@dataclass
class ArcTable:
    cell: str
    group: int
    output_pin: str
    related_pin: str
    timing_sense: str
    when: str | None
    states: int
    input_edge: str
    output_edge: str
    slews: list
    loads: list
    evaluations: int = 0
    status: str = "open"        # open, pass, miss
    worst_ratio: float = 0.0    # error over the arc bound
    worst_point: list = field(default_factory=list)
    worst_error: dict = field(default_factory=dict)
    slowest_states: list = field(default_factory=list)     # state index at each grid point

    @property
    def kinds(self):
        return (f"cell_{self.output_edge}", f"{self.output_edge}_transition")


def slowest_state(arc, results, slew, load):
    """Side state whose delay is largest at this point; the first one wins a tie."""
    delays = [results[point_key(arc.cell, arc.group, state, arc.input_edge, slew, load)].delay
              for state in range(arc.states)]
    return max(range(arc.states), key=lambda state: (delays[state], -state))


def state_grid(arc, results):
    return [[slowest_state(arc, results, slew, load) for load in arc.loads] for slew in arc.slews]


def table_values(arc, results, time_unit, quantity, slews=None, loads=None):
    """Delay or transition of the slowest side state, point by point, in library time units.

    Both quantities come from the state whose delay is largest, so that a written slew belongs to the
    arrival that it is written with."""
    slews = arc.slews if slews is None else slews
    loads = arc.loads if loads is None else loads
    values = []
    for slew in slews:
        row = []
        for load in loads:
            state = slowest_state(arc, results, slew, load)
            record = results[point_key(arc.cell, arc.group, state, arc.input_edge, slew, load)]
            row.append(getattr(record, quantity) / time_unit)
        values.append(row)
    return values


def evaluate(arc, results, time_unit):
    tables = {quantity: Table(list(arc.slews), list(arc.loads), table_values(arc, results, time_unit, quantity))
              for quantity in ("delay", "transition")}
    failing = []
    worst = (0.0, None, {})
    for slew, load in verification_points(arc.slews, arc.loads):
        errors = {}
        ratio_here = 0.0
        refine = False
        for quantity, table in tables.items():
            simulated = table_values(arc, results, time_unit, quantity, [slew], [load])[0][0]
            predicted = bilinear(table, slew, load)
            ratio = abs(predicted - simulated) / arc_bound(simulated, time_unit)
            errors[quantity] = {"table": predicted, "ngspice": simulated, "ratio": ratio}
            ratio_here = max(ratio_here, ratio)
            refine = refine or needs_breakpoint(predicted, simulated, time_unit)
        if refine:
            failing.append((ratio_here, slew, load, tables["delay"] if errors["delay"]["ratio"] >= errors["transition"]["ratio"] else tables["transition"]))
        if ratio_here > worst[0] or worst[1] is None:
            worst = (ratio_here, (slew, load), errors)
    arc.worst_ratio, arc.worst_point, arc.worst_error = worst[0], list(worst[1] or []), worst[2]
    arc.slowest_states = state_grid(arc, results)
    arc.evaluations += 1
    return failing


def refine(pair, failing):
    """Insert the midpoints of the failing intervals, worst first, into the index that every table of the
    pin pair shares, up to the breakpoint limit."""
    slews, loads = shared_index(pair)
    added = {"slew": set(), "load": set()}
    for ratio, slew, load, table in sorted(failing, key=lambda item: -item[0]):
        axis, k = choose_axis(table, slew, load)
        values = slews if axis == "slew" else loads
        if len(values) + len(added[axis]) >= MAX_BREAKPOINTS:
            continue
        added[axis].add(midpoint(values[k], values[k + 1]))
    for arc in pair:
        arc.slews = sorted(set(slews) | added["slew"])
        arc.loads = sorted(set(loads) | added["load"])
    return bool(added["slew"] or added["load"])


# SHARED INDEX

def pin_pair(arc):
    return (arc.output_pin, arc.related_pin)


def pin_pairs(arcs):
    """Arcs by output and related pin, in the order in which each pair first appears."""
    pairs = {}
    for arc in arcs:
        pairs.setdefault(pin_pair(arc), []).append(arc)
    return pairs


def shared_index(pair):
    """The index of a pin pair. Every group and edge of the pair must already carry it."""
    first = pair[0]
    for arc in pair[1:]:
        if arc.slews != first.slews or arc.loads != first.loads:
            raise CharacteriseError(f"{arc.cell} {arc.related_pin} to {arc.output_pin}: the {arc.input_edge} "
                                    f"arc of group {arc.group} has its own index")
    return list(first.slews), list(first.loads)


def share_index(arcs):
    """Give every arc of a pin pair the union of their breakpoints.

    ABC merges the groups of one related pin only where their indexes are equal and drops a group whose
    index differs, so a binate input would be timed from one sense alone."""
    for pair in pin_pairs(arcs).values():
        slews = sorted({value for arc in pair for value in arc.slews})
        loads = sorted({value for arc in pair for value in arc.loads})
        for arc in pair:
            arc.slews, arc.loads = list(slews), list(loads)


# OUTPUT LIMITS

def row_crossing(loads, row, level):
    """Smallest load at which a row of a transition table reaches level, or None if it never does."""
    for k in range(len(loads) - 1):
        if row[k + 1] >= level:
            return loads[k] + (level - row[k]) * (loads[k + 1] - loads[k]) / (row[k + 1] - row[k])
    return None


def output_limits(transitions, level, where):
    """max_capacitance and max_transition of an output pin from its transition tables.

    The capacitance is the load at which the slowest table, at its largest input slew, reaches level
    (default_max_transition), capped at the last load index, so that no load the pin allows gives a slew that
    a receiving input refuses. The transition is the slowest table's slew there."""
    if not transitions:
        raise CharacteriseError(f"{where}: no transition table to take limits from")
    capacitance = min(table.index_2[-1] for table in transitions)
    for table in transitions:
        row = table.values[-1]
        if row[0] >= level:
            raise CharacteriseError(f"{where}: at input slew {table.index_1[-1]:g} the slew is {row[0]:g} at the "
                                    f"smallest load already, not under {level:g}")
        crossing = row_crossing(table.index_2, row, level)
        if crossing is not None:
            capacitance = min(capacitance, crossing)
    transition = max(bilinear(table, table.index_1[-1], capacitance) for table in transitions)
    return capacitance, transition


# CELL SET-UP

@dataclass
class CellPlan:
    name: str
    kit_cell: object
    inputs: list
    outputs: list
    netlist: Path
    ports: list
    groups: list
    arcs: list
    kit_tables: dict


def plan_cell(cell, lib, header_group, netlist_dir):
    kit_cell = liberty_read.read_cell(lib, cell)
    inputs, outputs = liberty_read.cell_pins(kit_cell)
    netlist, ports = None, []
    if netlist_dir is not None:
        netlist = Path(netlist_dir) / f"{cell}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"{netlist} is missing; run 'ipolate extract {cell}' first")
        ports = decks.subckt_ports(netlist, cell)
    groups, arc_list, kit_tables = [], [], {}
    for output in outputs:
        function = liberty_read.cell_function(kit_cell, output)
        for group in kit_order(kit_cell, header_group, arcs.arc_groups(output, function, inputs)):
            index = len(groups)
            groups.append(group)
            for input_edge in ("rise", "fall"):
                output_edge = arcs.output_edge(group.timing_sense, input_edge)
                delay = liberty_read.kit_table(kit_cell, header_group, output, group.related_pin,
                                               f"cell_{output_edge}", timing_sense=group.timing_sense)
                transition = liberty_read.kit_table(kit_cell, header_group, output, group.related_pin,
                                                    f"{output_edge}_transition", timing_sense=group.timing_sense)
                kit_tables[(index, output_edge)] = (delay, transition)
                arc_list.append(ArcTable(cell, index, output, group.related_pin, group.timing_sense, group.when,
                                         len(group.side_states), input_edge, output_edge,
                                         initial_axis(delay.index_1), initial_axis(delay.index_2)))
    share_index(arc_list)
    return CellPlan(cell, kit_cell, inputs, outputs, netlist, ports, groups, arc_list, kit_tables)


def kit_order(kit_cell, header_group, groups):
    """Groups in the order of the kit's timing groups, which writes a binate pin's negative_unate group first."""
    order = {}
    for found in liberty_read.timing_arcs(kit_cell, header_group):
        order.setdefault((found.output_pin, found.related_pin, found.timing_sense), len(order))
    missing = [group for group in groups if (group.output_pin, group.related_pin, group.timing_sense) not in order]
    if missing:
        group = missing[0]
        raise CharacteriseError(f"{kit_cell.where()}: the kit has no {group.timing_sense} timing group "
                                f"{group.related_pin} to {group.output_pin}")
    return sorted(groups, key=lambda group: order[(group.output_pin, group.related_pin, group.timing_sense)])


def capacitance_point(plan, arc):
    """Pin capacitance is taken at the middle breakpoints of the kit's index."""
    kit_delay, _ = plan.kit_tables[(arc.group, arc.output_edge)]
    return float(kit_delay.index_1[len(kit_delay.index_1) // 2]), float(kit_delay.index_2[len(kit_delay.index_2) // 2])


# RUN

def default_max_transition(header_group, lib):
    try:
        value = header_group.number("default_max_transition")
    except (LibertyError, ValueError) as error:
        raise KitError(f"{lib}: default_max_transition: {error}") from error
    if not value > 0.0:
        raise KitError(f"{lib}: default_max_transition is {value:g}, not positive")
    return value


def corner_header(kit, corner_name, locked=None):
    """The corner, its kit Liberty and header, which must operate at the corner's own supply and temperature
    and, where a locked [[corner]] table is given, at its process, vdd and temp."""
    corner = Corner.from_name(corner_name)
    lib = kit.liberty(corner_name)
    header_group = liberty_read.read_header(lib)
    header = liberty_read.header_from_group(header_group)
    check_corner(corner, header, lib, locked)
    return corner, lib, header_group, header


def check_corner(corner, header, lib, locked=None):
    if abs(header.voltage - corner.voltage) > 1e-6 or abs(header.temperature - corner.temperature) > 1e-6:
        raise KitError(f"{lib} operates at {header.voltage} V and {header.temperature} C, not at corner {corner.name}")
    if locked is None:
        return
    missing = [key for key in ("process", "vdd", "temp") if key not in locked]
    if missing:
        raise KitError(f"corner {corner.name}: the locked [[corner]] table has no {', '.join(missing)}")
    try:
        process = Corner.from_name(header.default_operating_conditions).process
    except KitError:
        raise KitError(f"{lib}: default_operating_conditions {header.default_operating_conditions!r} names no "
                       "process") from None
    if process != locked["process"]:
        raise KitError(f"{lib} is process {process}, where the locked corner {corner.name} is {locked['process']}")
    if abs(header.voltage - float(locked["vdd"])) > 1e-6:
        raise KitError(f"{lib} operates at {header.voltage} V, where the locked corner {corner.name} is at "
                       f"{locked['vdd']} V")
    if abs(header.temperature - float(locked["temp"])) > 1e-6:
        raise KitError(f"{lib} operates at {header.temperature} C, where the locked corner {corner.name} is at "
                       f"{locked['temp']} C")


class Characterisation:
    def __init__(self, cells, corner_name, run_dir, workers=None, kit=None, netlist_dir="build/extracted",
                 locked=None):
        self.kit = kit or Kit()
        self.corner, self.lib, self.header_group, self.header = corner_header(self.kit, corner_name, locked)
        self.thresholds = measure.Thresholds.from_header(self.header)
        self.default_max_transition = default_max_transition(self.header_group, self.lib)
        self.time_unit = self.header.time_unit
        self.capacitance_unit = self.header.capacitance_unit
        self.waveform = measure.waveform_seconds(self.header)
        self.run_dir = Path(run_dir) if run_dir is not None else None    # set when the run starts
        self.workers = workers or os.cpu_count() or 1
        self.plans = {}
        for cell in cells:
            plan = plan_cell(self.kit.full_name(cell), self.lib, self.header_group, netlist_dir)
            self.plans[plan.name] = plan
        self.models = corner_models.ensure(self.kit, corner_name,
                                           [plan.netlist for plan in self.plans.values() if plan.netlist])
        self.results = {}
        self.records = []
        self.batches = 0
        self.batch_times = []
        self.cpu_seconds = 0.0
        self.ngspice_wall_seconds = 0.0
        self.wall_seconds = 0.0

    def _point(self, plan, arc, slew, load, attempt):
        kit_delay, kit_transition = plan.kit_tables[(arc.group, arc.output_edge)]
        slew_seconds = slew * self.time_unit
        pwl = measure.ramp(slew_seconds, self.header.voltage, arc.input_edge, self.thresholds, self.waveform,
                           measure.RAMP_START)
        stop = stop_time(kit_delay, kit_transition, slew, load, pwl[-1][0], self.time_unit, self.thresholds,
                         arc.output_edge) * 2 ** attempt
        step = time_step(bilinear(kit_transition, slew, load) * self.time_unit)
        return {"slew": slew, "load": load, "load_farads": load * self.capacitance_unit, "pwl": pwl,
                "step": step, "stop": stop, "attempt": attempt, "ramp_start": pwl[0][0], "ramp_end": pwl[-1][0]}

    def _jobs(self, wanted):
        """wanted: {(cell, arc index, state): [(slew, load, attempt)]}, costliest batch first"""
        points = {key: [self._point(self.plans[key[0]], self.plans[key[0]].arcs[key[1]], slew, load, attempt)
                        for slew, load, attempt in wanted[key]] for key in sorted(wanted)}
        round_cost = sum(point_cost(point) for entries in points.values() for point in entries)
        jobs = []
        for (cell, arc_index, state), entries in points.items():
            plan = self.plans[cell]
            arc = plan.arcs[arc_index]
            group = plan.groups[arc.group]
            side = {pin: self.header.voltage * level for pin, level in group.side_states[state].items()}
            for part in split_batch(entries, batch_parts(entries, round_cost, self.workers)):
                self.batches += 1
                jobs.append(Job(self.batches, plan.name, asdict(self.corner), str(self.models),
                                str(plan.netlist.resolve()), plan.ports, arc.related_pin, arc.output_pin,
                                arc.input_edge, arc.output_edge, state, side, arc.group, self.header.voltage,
                                asdict(self.thresholds), part))
        return sorted(jobs, key=lambda job: (-sum(point_cost(point) for point in job.points), job.batch))

    def _execute(self, jobs, label):
        arguments = [(job, str(self.run_dir)) for job in jobs]
        progress = Progress(len(jobs), label)
        if self.workers == 1 or len(jobs) == 1:
            outcomes = map(_run_job_safe, arguments)
            yield from self._collect(outcomes, progress)
            return
        with multiprocessing.Pool(min(self.workers, len(jobs))) as pool:
            yield from self._collect(pool.imap_unordered(_run_job_safe, arguments), progress)

    def _collect(self, outcomes, progress):
        for job, outcome, error in outcomes:
            progress.step()
            if outcome:
                records, cpu, wall = outcome
                self.cpu_seconds += cpu
                self.ngspice_wall_seconds += wall
                self.batch_times.append({"batch": job.batch, "cell": job.cell, "label": progress.label,
                                         "points": len(job.points),
                                         "cost": sum(point_cost(point) for point in job.points),
                                         "cpu_seconds": cpu, "wall_seconds": wall})
            yield job, (outcome[0] if outcome else None), error

    def simulate(self, wanted, label):
        """Simulate every wanted point, doubling the stop time of unsettled ones at most twice."""
        attempt = 0
        while wanted:
            retry = {}
            for job, records, error in self._execute(self._jobs(wanted), f"{label} try {attempt}"):
                plan = self.plans[job.cell]
                if error:
                    raise CharacteriseError(f"{job.cell} {job.related_pin} {job.input_edge}, batch {job.batch}: "
                                            f"{error}")
                for record in records:
                    self.records.append(record)
                    key = point_key(record.cell, record.group, record.state, record.input_edge, record.slew,
                                    record.load)
                    if record.settled:
                        self.results[key] = record
                    elif attempt < MAX_DOUBLINGS:
                        arc_index = next(k for k, arc in enumerate(plan.arcs)
                                         if arc.group == record.group and arc.input_edge == record.input_edge)
                        retry.setdefault((job.cell, arc_index, record.state), []).append(
                            (record.slew, record.load, attempt + 1))
                    else:
                        raise CharacteriseError(
                            f"{record.cell} {record.related_pin} {record.input_edge} at {record.slew:g}, "
                            f"{record.load:g}: output not settled after {MAX_DOUBLINGS} doublings of the stop time "
                            f"({Path(self.run_dir) / record.raw})")
            wanted = retry
            attempt += 1

    def _wanted(self, arc_filter):
        wanted = {}
        for cell, plan in self.plans.items():
            for arc_index, arc in enumerate(plan.arcs):
                if not arc_filter(arc):
                    continue
                points = [(s, c) for s in arc.slews for c in arc.loads] + verification_points(arc.slews, arc.loads)
                points.append(capacitance_point(plan, arc))
                for state in range(arc.states):
                    missing = [(s, c, 0) for s, c in dict.fromkeys(points)
                               if point_key(plan.name, arc.group, state, arc.input_edge, s, c) not in self.results]
                    if missing:
                        wanted[(cell, arc_index, state)] = missing
        return wanted

    def run(self):
        start = time.monotonic()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        for evaluation in range(MAX_ROUNDS + 1):
            wanted = self._wanted(lambda arc: arc.status == "open")
            if wanted:
                self.simulate(wanted, f"round {evaluation}")
            open_pairs = 0
            for plan in self.plans.values():
                for pair in pin_pairs(plan.arcs).values():
                    if all(arc.status != "open" for arc in pair):
                        continue
                    failing = [entry for arc in pair for entry in evaluate(arc, self.results, self.time_unit)]
                    if failing and evaluation < MAX_ROUNDS and refine(pair, failing):
                        open_pairs += 1
                        continue
                    for arc in pair:
                        arc.status = "pass" if arc.worst_ratio <= 1.0 else "miss"
            if not open_pairs:
                break
        self.wall_seconds = time.monotonic() - start
        return self

    # OUTPUT

    def cell_model(self, cell):
        plan = self.plans[cell]
        if any(arc.status != "pass" for arc in plan.arcs):
            return None
        model = CellModel(plan.name, liberty_read.cell_area(plan.kit_cell),
                          plan.kit_cell.attribute("cell_footprint", None))
        for pin in plan.inputs:
            capacitance = self.input_capacitance(plan, pin)
            rise, fall = capacitance["rise"], capacitance["fall"]
            largest_slew = max(max(arc.slews) for arc in plan.arcs if arc.related_pin == pin)
            model.inputs.append(InputPin(pin, (rise + fall) / 2, rise, fall, largest_slew))
        for output in plan.outputs:
            groups = []
            for index, group in enumerate(plan.groups):
                if group.output_pin != output:
                    continue
                timing = TimingGroup(group.related_pin, group.timing_sense, group.when)
                for arc in plan.arcs:
                    if arc.group != index:
                        continue
                    for kind, quantity in zip(arc.kinds, ("delay", "transition")):
                        timing.tables[kind] = Table(list(arc.slews), list(arc.loads),
                                                    table_values(arc, self.results, self.time_unit, quantity))
                groups.append(timing)
            transitions = [table for timing in groups for kind, table in timing.tables.items()
                           if kind.endswith("_transition")]
            capacitance, transition = output_limits(transitions, self.default_max_transition,
                                                    f"{plan.name} pin {output}")
            model.outputs.append(OutputPin(output, liberty_read.cell_function(plan.kit_cell, output), capacitance,
                                           transition, groups))
        return model

    def input_capacitance(self, plan, pin):
        """Charge over the input ramp divided by the swing, in the library unit, for each input edge."""
        capacitance = {}
        for arc in plan.arcs:
            if arc.related_pin != pin or arc.input_edge in capacitance:
                continue
            slew, load = capacitance_point(plan, arc)
            record = self.results[point_key(plan.name, arc.group, 0, arc.input_edge, slew, load)]
            capacitance[arc.input_edge] = pin_capacitance(record, self.capacitance_unit)
        missing = {"rise", "fall"} - set(capacitance)
        if missing:
            raise CharacteriseError(f"{plan.name} {pin}: no {' or '.join(sorted(missing))} edge to measure "
                                    "its capacitance on")
        return capacitance

    def misses(self):
        rows = []
        for plan in self.plans.values():
            for arc in plan.arcs:
                if arc.status == "miss":
                    rows.append((plan.name, f"{arc.related_pin} {arc.input_edge} to {arc.output_pin} "
                                            f"{arc.output_edge}: {describe_worst(arc)}"))
        return rows

    def manifest(self, run_id):
        return {"run": run_id, "corner": self.corner.name, "kit": self.kit.name,
                "cells": {cell: {"name": plan.name,
                                 "side_states": [group.side_states for group in plan.groups],
                                 "arcs": [asdict(arc) for arc in plan.arcs]} for cell, plan in self.plans.items()},
                "points": [asdict(record) for record in self.records],
                "timing": {"batches": self.batches, "cpu_seconds": self.cpu_seconds,
                           "ngspice_wall_seconds": self.ngspice_wall_seconds, "wall_seconds": self.wall_seconds,
                           "workers": self.workers, "batch_times": self.batch_times}}


def describe_worst(arc):
    parts = []
    for quantity, error in arc.worst_error.items():
        difference = error["table"] - error["ngspice"]
        percent = 100 * difference / error["ngspice"] if error["ngspice"] else float("inf")
        parts.append(f"{quantity} {percent:+.2f}% ({difference * 1000:+.2f} ps), {error['ratio']:.2f} of bound")
    where = f"at slew {arc.worst_point[0]:.5g}, load {arc.worst_point[1]:.5g}" if arc.worst_point else ""
    return f"{'; '.join(parts)} {where}".strip()


def describe_state(side_state):
    return ", ".join(f"{pin}={level}" for pin, level in side_state.items()) or "no side input"


def state_changes(plan, arc):
    """Points of the final grid held by each side state, where more than one state is slowest somewhere."""
    counts = {}
    for row in arc.slowest_states:
        for state in row:
            counts[state] = counts.get(state, 0) + 1
    if len(counts) < 2:
        return None
    side_states = plan.groups[arc.group].side_states
    return {describe_state(side_states[state]): count for state, count in sorted(counts.items())}


def latest_attempts(manifest):
    """The fields of each point's last attempt in a run's manifest, by point key."""
    latest = {}
    for fields in manifest["points"]:
        key = point_key(fields["cell"], fields["group"], fields["state"], fields["input_edge"], fields["slew"],
                        fields["load"])
        if key not in latest or fields["attempt"] > latest[key]["attempt"]:
            latest[key] = fields
    return latest


def load_manifest(run_dir):
    path = Path(run_dir) / "manifest.json"
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing; not a characterisation run folder")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from error


def remeasure(run_dir, kit=None):
    """Tables again from the raw files of an earlier run, with today's measurement code."""
    manifest = load_manifest(run_dir)
    manifest_path = Path(run_dir) / "manifest.json"
    try:
        cells, corner, kit_name = manifest["cells"], manifest["corner"], manifest["kit"]
        failed = [cell for cell, entry in cells.items() if entry.get("failure")]
    except (KeyError, TypeError, AttributeError) as error:
        raise CharacteriseError(f"{manifest_path}: not a characterisation manifest ({error!r})") from None
    if failed:
        raise CharacteriseError(f"{manifest_path}: {', '.join(failed)} failed in that run, so it has no tables")
    run = Characterisation(list(cells), corner, run_dir, kit=kit or Kit(kit_name), netlist_dir=None)
    for cell, entry in cells.items():
        run.plans[cell].arcs = [ArcTable(**dict(arc, status="open", evaluations=0)) for arc in entry["arcs"]]
    for key, fields in latest_attempts(manifest).items():
        record = PointRecord(**fields)
        if record.cell not in run.plans:
            continue
        measure_record(record, run.thresholds, run_dir)
        run.records.append(record)
        if record.settled:
            run.results[key] = record
    for plan in run.plans.values():
        for arc in plan.arcs:
            try:
                evaluate(arc, run.results, run.time_unit)
            except KeyError as error:
                raise CharacteriseError(f"{manifest_path}: {plan.name} has no settled result for point "
                                        f"{error.args[0]}") from None
            arc.status = "pass" if arc.worst_ratio <= 1.0 else "miss"
    return run
