import math
import multiprocessing
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import spice
from ..characterise import characterisation, corner_models, decks, measure
from ..kit import Corner, Kit, KitError
from ..liberty import read as liberty_read
from ..lookup import bilinear, interpolate
from ..project import checkout
from ..timing import nets, sta
from ..timing.nets import CAPACITANCE_SHARES, study_net
from ..timing.spef import SpefUnits
from ..timing.strength import driver_resistance, written_max_capacitance
from . import driver

SHAPES = ("pi", "ladder")
RESISTANCE_SPAN = 20.0            # a twentieth to twenty times the driver resistance
RESISTANCE_STEPS = 10             # logarithmic steps, so eleven resistances
SLEW_INTERVALS = (1, -2)          # kit slew intervals whose geometric middle is an input slew
LIBRARIES = ("kit", "own")


class SweepError(RuntimeError):
    pass


def multiples(span=RESISTANCE_SPAN, steps=RESISTANCE_STEPS):
    """Resistances as multiples of the driver resistance, from 1/span to span in equal log steps."""
    return [span ** (2.0 * k / steps - 1.0) for k in range(steps + 1)]


FULL_MULTIPLES = tuple(multiples())


@dataclass(frozen=True)
class Selection:
    """Which arcs, capacitances, resistances and shapes a sweep covers."""
    arcs: tuple = ()              # (cell, related pin, input edge); empty for every arc
    shares: tuple = CAPACITANCE_SHARES
    multiples: tuple = FULL_MULTIPLES
    shapes: tuple = SHAPES


FULL = Selection()
SAMPLE = Selection(arcs=(("sky130_fd_sc_hd__buf_8", "A", "rise"), ("sky130_fd_sc_hd__xnor2_1", "B", "fall")),
                   shares=(0.4,), multiples=(0.2, 1.0, 5.0))


# NETS

def driver_capacitance(net):
    return sum(value for node, value in net.capacitors if node == nets.DRIVER)


# ARCS

@dataclass
class StudyArc:
    cell: str
    group: int
    related_pin: str
    output_pin: str
    sense: str
    input_edge: str
    output_edge: str
    side_states: list             # pin to 0 or 1, one dict a state
    tables: dict                  # (library, quantity) to Table
    netlist: str
    ports: list
    max_capacitance: float        # library unit, written on the output pin of our own Liberty

    @property
    def name(self):
        short = self.cell.split("__")[-1]
        return f"{short} {self.related_pin} {self.input_edge} to {self.output_pin} {self.output_edge}"

    def slews(self):
        """Input slews in the library unit: geometric middles of two intervals of the kit's slew index."""
        index = self.tables[("kit", "delay")].index_1
        return [math.sqrt(index[k] * index[k + 1]) for k in (k % (len(index) - 1) for k in SLEW_INTERVALS)]


def own_table(group_tables, arc, kind):
    matches = [timing for timing in group_tables
               if (timing.related_pin, timing.output_pin, timing.timing_sense) ==
               (arc.related_pin, arc.output_pin, arc.timing_sense)]
    if len(matches) != 1:
        raise SweepError(f"our library holds {len(matches)} {arc.timing_sense} groups {arc.related_pin} to "
                         f"{arc.output_pin} of {arc.cell}, expected one")
    return matches[0].tables[kind]


def study_arcs(cells, corner, kit=None, own_dir=None, netlist_dir=None, selection=FULL):
    kit = kit or Kit()
    lib = kit.liberty(corner)
    header_group = liberty_read.read_header(lib)
    own_dir = Path(own_dir or checkout() / "liberty" / corner)
    netlist_dir = Path(netlist_dir or checkout() / "build" / "extracted")
    found = []
    for cell in cells:
        plan = characterisation.plan_cell(kit.full_name(cell), lib, header_group, netlist_dir)
        own_lib = own_dir / f"{plan.name}.lib"
        if not own_lib.is_file():
            raise SweepError(f"{own_lib} is missing; the driver resistance comes from our own slew table")
        own_cell = liberty_read.read_cell(own_lib, plan.name)
        own_groups = liberty_read.timing_arcs(own_cell)
        for arc in plan.arcs:
            if selection.arcs and (plan.name, arc.related_pin, arc.input_edge) not in selection.arcs:
                continue
            kit_delay, kit_transition = plan.kit_tables[(arc.group, arc.output_edge)]
            tables = {("kit", "delay"): kit_delay, ("kit", "slew"): kit_transition,
                      ("own", "delay"): own_table(own_groups, arc, f"cell_{arc.output_edge}"),
                      ("own", "slew"): own_table(own_groups, arc, f"{arc.output_edge}_transition")}
            limit = written_max_capacitance(own_lib, own_cell, arc.output_pin,
                                            (tables[("own", "delay")], tables[("own", "slew")]))
            found.append(StudyArc(plan.name, arc.group, arc.related_pin, arc.output_pin, arc.timing_sense,
                                  arc.input_edge, arc.output_edge, plan.groups[arc.group].side_states, tables,
                                  str(plan.netlist.resolve()), plan.ports, limit))
    if selection.arcs:
        named = {(arc.cell, arc.related_pin, arc.input_edge) for arc in found}
        missing = [" ".join(entry) for entry in selection.arcs if entry not in named]
        if missing:
            raise SweepError(f"no such arc to sweep: {', '.join(missing)}")
    return found


def study_loads(max_capacitance, capacitance_unit, shares=CAPACITANCE_SHARES, capacitances=None):
    """(share, capacitance in F) pairs: the shares of max_capacitance, or given capacitances with their share."""
    limit = max_capacitance * capacitance_unit
    if capacitances:
        return [(capacitance / limit, capacitance) for capacitance in capacitances]
    return [(share, share * limit) for share in shares]


# POINTS

@dataclass
class SweepPoint:
    arc: str
    slew: float                   # library time unit
    share: float                  # of the output pin's written max_capacitance
    capacitance: float            # F
    shape: str                    # lumped, pi or ladder
    multiple: float               # of the driver resistance, 0 for lumped
    resistance: float             # ohm
    driver_resistance: float      # ohm
    state: int = 0
    attempt: int = 0
    stop: float = 0.0
    step: float = 0.0
    ramp_start: float = 0.0
    raw: str = ""
    driver_delay: float = float("nan")        # s
    driver_slew: float = float("nan")
    far_delay: float = float("nan")
    far_slew: float = float("nan")
    settled: bool = False
    error: str = ""
    net_name: str = ""            # a routed net, and the lumped points at its capacitance
    elements: tuple = ()          # (capacitors, resistors) of a routed net

    @property
    def net(self):
        if self.shape == "routed":
            capacitors, resistors = self.elements
            return nets.Net("routed", tuple(tuple(entry) for entry in capacitors),
                            tuple(tuple(entry) for entry in resistors))
        return study_net(self.shape, self.capacitance, self.resistance)

    @property
    def place(self):
        return (self.arc, self.slew, self.share)


class Sweep:
    def __init__(self, cells, corner="tt_025C_1v80", run_dir=None, workers=None, kit=None, own_dir=None,
                 netlist_dir=None, selection=FULL, routed=()):
        self.kit = kit or Kit()
        self.corner = Corner.from_name(corner)
        self.lib = self.kit.liberty(corner)
        self.header = liberty_read.header_from_group(liberty_read.read_header(self.lib))
        if abs(self.header.voltage - self.corner.voltage) > 1e-6:
            raise KitError(f"{self.lib} operates at {self.header.voltage} V, not at corner {corner}")
        self.units = SpefUnits.from_header(self.header)
        self.thresholds = measure.Thresholds.from_header(self.header)
        self.waveform = measure.waveform_seconds(self.header)
        self.time_unit = self.header.time_unit
        self.capacitance_unit = self.header.capacitance_unit
        self.own_dir = Path(own_dir or checkout() / "liberty" / corner)
        self.selection = selection
        self.arcs = {arc.name: arc for arc in study_arcs(cells, corner, self.kit, self.own_dir, netlist_dir,
                                                         selection)}
        self.models = corner_models.ensure(self.kit, corner, sorted({arc.netlist for arc in self.arcs.values()}))
        self.routed = list(routed)           # routed.RoutedCase
        self.run_dir = Path(run_dir) if run_dir else None
        self.workers = workers or os.cpu_count() or 1
        self.points = []
        self.failures = []
        self.sta = {}             # (library, calculator, point index) to StudyResult
        self.driven = {}          # (library, point index) to the driver model's figures
        self.dcalc_differences = []
        self.cost = {"ngspice_points": 0, "ngspice_runs": 0, "cpu_seconds": 0.0, "ngspice_wall_seconds": 0.0,
                     "sta_sessions": 0, "sta_wall_seconds": 0.0, "driver_nets": 0, "driver_wall_seconds": 0.0,
                     "wall_seconds": 0.0}

    # PLAN

    def resistance_points(self, arc, slew, share, state):
        capacitance = share * arc.max_capacitance * self.capacitance_unit
        resistance = driver_resistance(arc.tables[("own", "slew")], slew, arc.max_capacitance, self.thresholds,
                                       arc.output_edge, self.time_unit, self.capacitance_unit)
        return [SweepPoint(arc.name, slew, share, capacitance, shape, multiple, multiple * resistance, resistance,
                           state) for shape in self.selection.shapes for multiple in self.selection.multiples]

    def lumped_points(self, arc, capacitances=None, net_name=""):
        points = []
        loads = study_loads(arc.max_capacitance, self.capacitance_unit, self.selection.shares, capacitances)
        for slew in arc.slews():
            resistance = driver_resistance(arc.tables[("own", "slew")], slew, arc.max_capacitance, self.thresholds,
                                           arc.output_edge, self.time_unit, self.capacitance_unit)
            for share, capacitance in loads:
                points += [SweepPoint(arc.name, slew, share, capacitance, "lumped", 0.0, 0.0, resistance, state,
                                      net_name=net_name)
                           for state in range(len(arc.side_states))]
        return points

    def routed_arcs(self, case):
        return [arc for arc in self.arcs.values() if (arc.cell, arc.output_pin) == (case.cell, case.output_pin)]

    def routed_point(self, case, lumped):
        from ..timing.routed import path_resistance
        net = case.net
        resistance = path_resistance(net)
        return SweepPoint(lumped.arc, lumped.slew, lumped.share, lumped.capacitance, "routed",
                          resistance / lumped.driver_resistance, resistance, lumped.driver_resistance, lumped.state,
                          net_name=case.name, elements=(net.capacitors, net.resistors))

    # NGSPICE

    def _prepare(self, point):
        arc = self.arcs[point.arc]
        kit_delay, kit_transition = arc.tables[("kit", "delay")], arc.tables[("kit", "slew")]
        pwl = measure.ramp(point.slew * self.time_unit, self.header.voltage, arc.input_edge, self.thresholds,
                           self.waveform, measure.RAMP_START)
        net = point.net
        load = point.capacitance / self.capacitance_unit
        stop = characterisation.stop_time(kit_delay, kit_transition, point.slew, load, pwl[-1][0], self.time_unit,
                                      self.thresholds, arc.output_edge) + 5.0 * net.elmore()
        # The driver pin of a resistive net is as fast as the capacitance on its own node lets it be.
        seen = max(driver_capacitance(net) / self.capacitance_unit, float(kit_transition.index_2[0]))
        point.step = characterisation.time_step(bilinear(kit_transition, point.slew, seen) * self.time_unit)
        point.stop = stop * 2 ** point.attempt
        point.ramp_start = pwl[0][0]
        return {"net": net, "pwl": pwl, "step": point.step, "stop": point.stop}

    def _jobs(self, indices):
        groups = {}
        for index in indices:
            point = self.points[index]
            # A routed net has elements of its own, so it is a batch of its own
            shape = point.shape if point.shape != "routed" else f"routed {point.net_name}"
            groups.setdefault((point.arc, point.state, shape), []).append(index)
        entries = {key: [dict(self._prepare(self.points[index]), index=index) for index in members]
                   for key, members in groups.items()}
        round_cost = sum(characterisation.point_cost(entry) for members in entries.values() for entry in members)
        jobs = []
        for (name, state, batch_shape), members in sorted(entries.items()):
            shape = batch_shape.split()[0]
            arc = self.arcs[name]
            side = {pin: self.header.voltage * level for pin, level in arc.side_states[state].items()}
            for part in characterisation.split_batch(members, characterisation.batch_parts(members, round_cost,
                                                                                    self.workers)):
                jobs.append(NetJob(len(jobs) + 1, arc.cell, self.corner.name, self.corner.temperature,
                                   str(self.models), arc.netlist, arc.ports, arc.related_pin, arc.output_pin,
                                   arc.input_edge, arc.output_edge, state, shape, side, self.header.voltage,
                                   asdict(self.thresholds), part))
        return sorted(jobs, key=lambda job: -sum(characterisation.point_cost(entry) for entry in job.points))

    def simulate(self, indices, label):
        """ngspice on the given points, doubling the stop time of an unsettled point at most twice.

        Any failure stops the sweep, so that no point is left without a figure."""
        attempt = 0
        while indices:
            jobs = self._jobs(indices)
            arguments = [(job, str(self.run_dir), f"{label}{attempt}") for job in jobs]
            progress = characterisation.Progress(len(jobs), f"{label} try {attempt}")
            retry = []
            if self.workers == 1 or len(jobs) == 1:
                outcomes = map(_run_net_job_safe, arguments)
                retry = self._collect(outcomes, progress)
            else:
                with multiprocessing.Pool(min(self.workers, len(jobs))) as pool:
                    retry = self._collect(pool.imap_unordered(_run_net_job_safe, arguments), progress)
            for index in retry:
                point = self.points[index]
                if point.attempt >= characterisation.MAX_DOUBLINGS:
                    point.error = f"not settled after {characterisation.MAX_DOUBLINGS} doublings of the stop time"
                    self.failures.append(describe_point(point))
            indices = [index for index in retry if not self.points[index].error]
            for index in indices:
                self.points[index].attempt += 1
            attempt += 1
        if self.failures:
            raise SweepError(self.failure_text())

    def _collect(self, outcomes, progress):
        retry = []
        for job, results, error, cpu, wall in outcomes:
            progress.step()
            self.cost["ngspice_runs"] += 1
            self.cost["cpu_seconds"] += cpu
            self.cost["ngspice_wall_seconds"] += wall
            if error:
                for entry in job.points:
                    self.points[entry["index"]].error = error
                self.failures.append(f"batch {job.batch} ({job.cell} {job.related_pin} {job.input_edge}, "
                                     f"{job.shape}): {error}")
                continue
            for index, raw, driver, far in results:
                point = self.points[index]
                point.raw = raw
                self.cost["ngspice_points"] += 1
                if driver.settled and far.settled:
                    point.driver_delay, point.driver_slew = driver.delay, driver.slew
                    point.far_delay, point.far_slew = far.delay, far.slew
                    point.settled = True
                else:
                    retry.append(index)
        return retry

    def choose_states(self):
        """The side state whose lumped delay is slowest at each slew and capacitance, as our table takes it."""
        chosen = {}
        for point in self.points:
            if point.shape != "lumped" or not point.settled:
                continue
            key = (point.place, point.net_name)
            best = chosen.get(key)
            if best is None or (point.driver_delay, -point.state) > (best.driver_delay, -best.state):
                chosen[key] = point
        return chosen

    def plan(self):
        """The lumped points, those of the routed nets too, so that a fault of the inputs shows before any
        folder is made or simulation run."""
        points = []
        for arc in self.arcs.values():
            points += self.lumped_points(arc)
        for case in self.routed:
            arcs = self.routed_arcs(case)
            if not arcs:
                raise SweepError(f"routed net {case.name}: no swept arc drives {case.cell} {case.output_pin}")
            for arc in arcs:
                points += self.lumped_points(arc, [case.net.total_capacitance], case.name)
        self.points = points
        return self

    def run(self):
        start = time.monotonic()
        if not self.points:
            self.plan()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.simulate(list(range(len(self.points))), "lumped")

        chosen = self.choose_states()
        # Only the chosen state's lumped point stays a point of the study
        self.points = [point for point in self.points if chosen[(point.place, point.net_name)] is point]
        first = len(self.points)
        cases = {case.name: case for case in self.routed}
        for point in list(self.points):
            if point.net_name:
                self.points.append(self.routed_point(cases[point.net_name], point))
            else:
                self.points += self.resistance_points(self.arcs[point.arc], point.slew, point.share, point.state)
        self.simulate(list(range(first, len(self.points))), "rc")
        self._finish(start)
        return self

    def run_points(self, points):
        """ngspice and OpenSTA on points given whole, with their side state already set."""
        start = time.monotonic()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.points = list(points)
        self.simulate(list(range(len(self.points))), "points")
        self._finish(start)
        return self

    def _finish(self, start):
        sta_start = time.monotonic()
        self.run_sta()
        self.cost["sta_wall_seconds"] = time.monotonic() - sta_start
        driver_start = time.monotonic()
        self.run_driver()
        self.cost["driver_wall_seconds"] = time.monotonic() - driver_start
        self.cost["wall_seconds"] = time.monotonic() - start

    def failure_text(self):
        shown = "; ".join(self.failures[:5])
        return f"{len(self.failures)} ngspice failures, so the sweep has no result: {shown}"

    # OPENSTA

    def requests(self, cell):
        requests = []
        for index, point in enumerate(self.points):
            arc = self.arcs[point.arc]
            if arc.cell != cell:
                continue
            requests.append((index, sta.StudyRequest(f"p{index}", arc.related_pin, arc.output_pin,
                                                     arc.side_states[point.state], arc.sense, arc.input_edge,
                                                     arc.output_edge, point.slew, point.net)))
        return requests

    def libraries(self, library, cell):
        if library == "kit":
            return [self.lib]
        return [self.own_dir / f"{cell}.lib"]

    def run_sta(self):
        sessions = []
        for cell in sorted({arc.cell for arc in self.arcs.values()}):
            indexed = self.requests(cell)
            inputs, _ = liberty_read.cell_pins(liberty_read.read_cell(self.lib, cell))
            folder = sta.write_study_inputs(cell, inputs, [request for _, request in indexed],
                                            self.run_dir / "sta" / cell, self.units)
            for library in LIBRARIES:
                for calculator in sta.CALCULATORS:
                    sessions.append((library, calculator, cell, folder, indexed))

        def session(entry):
            library, calculator, cell, folder, indexed = entry
            results = sta.run_study(self.libraries(library, cell), calculator, folder,
                                    [request for _, request in indexed], self.header, f"{library}_{calculator}.log")
            return entry, results

        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            for (library, calculator, cell, folder, indexed), results in pool.map(session, sessions):
                self.cost["sta_sessions"] += 1
                for index, request in indexed:
                    result = results[request.key]
                    self.check_session(library, calculator, index, request, result)
                    self.sta[(library, calculator, index)] = result

    def check_session(self, library, calculator, index, request, result):
        difference = check_session(library, calculator, request, result, self.header)
        if difference is not None:
            self.dcalc_differences.append((library, index) + difference)

    # DRIVER MODEL

    def driver_job(self, library, index):
        """(arc tables, input slew in s, net, sinks, far-end label) of the driver model at one point.

        A routed net times every sink, and its far end is the sink that ngspice and OpenSTA take."""
        point = self.points[index]
        arc = self.arcs[point.arc]
        tables = driver.ArcTables.of(arc.tables[(library, "delay")], arc.tables[(library, "slew")],
                                     arc.output_edge, self.header)
        if point.shape != "routed":
            return tables, point.slew * self.time_unit, point.net, None, nets.FAR
        cases = [case for case in self.routed if case.name == point.net_name]
        if len(cases) != 1:
            raise SweepError(f"point {index} is on routed net {point.net_name}, which the sweep holds "
                             f"{len(cases)} times")
        case = cases[0]
        return tables, point.slew * self.time_unit, point.net, case.sink_nodes, case.far_sink

    def drive(self, library, index):
        """The driver model's four figures at one point, in seconds."""
        try:
            return _driver_figures(self.driver_job(library, index))
        except driver.DriverError as error:
            raise SweepError(f"driver model on {library} tables at {point_text(self.points[index])}: "
                             f"{error}") from None

    def run_driver(self):
        """The driver model on both libraries at every point, spread over the workers."""
        keys = [(library, index) for index in range(len(self.points)) for library in LIBRARIES]
        jobs = [self.driver_job(library, index) for library, index in keys]
        if self.workers == 1 or len(jobs) < 2:
            outcomes = map(_driver_figures_safe, jobs)
            self._collect_driver(keys, outcomes)
        else:
            with multiprocessing.Pool(min(self.workers, len(jobs))) as pool:
                self._collect_driver(keys, pool.imap(_driver_figures_safe, jobs, chunksize=8))
        self.cost["driver_nets"] += len(jobs)

    def _collect_driver(self, keys, outcomes):
        failures = []
        for (library, index), (figures, error) in zip(keys, outcomes):
            if error:
                failures.append(f"{library} tables at {point_text(self.points[index])}: {error}")
                continue
            self.driven[(library, index)] = figures
        if failures:
            raise SweepError(f"the driver model failed at {len(failures)} points, so the sweep has no result: "
                             + "; ".join(failures[:5]))

    # VALUES

    def lookup(self, library, point, quantity):
        arc = self.arcs[point.arc]
        table = arc.tables[(library, quantity)]
        return interpolate(table, point.slew, point.capacitance / self.capacitance_unit).value * self.time_unit

    def values(self, index):
        """Every method's four figures at one point, in seconds; None where OpenSTA found no path."""
        point = self.points[index]
        rows = {"ngspice": {("driver", "delay"): point.driver_delay, ("driver", "slew"): point.driver_slew,
                            ("far", "delay"): point.far_delay, ("far", "slew"): point.far_slew}}
        for library in LIBRARIES:
            delay, slew = self.lookup(library, point, "delay"), self.lookup(library, point, "slew")
            rows[f"lookup {library}"] = {("driver", "delay"): delay, ("driver", "slew"): slew,
                                         ("far", "delay"): delay, ("far", "slew"): slew}
            for calculator in sta.CALCULATORS:
                result = self.sta.get((library, calculator, index))
                if result is None and self.sta:
                    raise SweepError(f"no OpenSTA result for point {index} ({library}, {calculator})")
                figures = {}
                for pin, timing in (("driver", result.driver if result else None),
                                    ("far", result.far if result else None)):
                    figures[(pin, "delay")] = None if timing is None else timing.arrival * self.time_unit
                    figures[(pin, "slew")] = None if timing is None else timing.slew * self.time_unit
                rows[f"{calculator} {library}"] = figures
        for library in LIBRARIES:
            figures = self.driven.get((library, index))
            rows[f"driver {library}"] = figures if figures is not None else self.drive(library, index)
        return rows


def check_session(library, calculator, request, result, header):
    """report_dcalc against the timing graph: equal under both dmp calculators, and under arnoldi the
    (delay, slew) difference returned to be recorded."""
    arc = result.arc_of(request)
    if calculator == "arnoldi":
        if result.driver is not None:
            return arc.delay - result.driver.arrival, arc.slew - result.driver.slew
        return None
    sta.check_pi(request, arc, header)
    if result.driver is None:
        return None
    limit = 2.0 * 10.0 ** -sta.DIGITS
    if abs(arc.delay - result.driver.arrival) > limit or abs(arc.driver_waveform_slew - result.driver.slew) > limit:
        raise SweepError(f"{library} {calculator} request {request.key}: report_dcalc gives delay {arc.delay} "
                         f"and driver slew {arc.driver_waveform_slew}, the path {result.driver.arrival} and "
                         f"{result.driver.slew}")
    return None


def _driver_figures(job):
    tables, slew, net, sinks, far = job
    model = driver.drive(tables, slew, net, sinks)
    figures = {}
    for pin, label in (("driver", driver.DRIVER_PIN), ("far", far)):
        figures[(pin, "delay")] = model.pins[label].delay
        figures[(pin, "slew")] = model.pins[label].slew
    return figures


def _driver_figures_safe(job):
    try:
        return _driver_figures(job), None
    except driver.DriverError as error:
        return None, str(error)


def point_text(point):
    return (f"{point.arc} at slew {point.slew:.5g}, {point.capacitance * 1e15:.4g} fF, {point.shape} "
            f"{point.resistance:.5g} ohm")


def describe_point(point):
    return f"{point_text(point)}: {point.error}"


# WORKERS

@dataclass
class NetJob:
    batch: int
    cell: str
    corner: str
    temperature: float
    models: str
    netlist: str
    ports: list
    related_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    state: int
    shape: str
    side_levels: dict
    vdd: float
    thresholds: dict
    points: list = field(default_factory=list)      # dicts: index, net, pwl, step, stop


def measure_net(waves, related_pin, output_pin, vdd, thresholds, input_edge, output_edge, ramp_start):
    """Delay and slew at the driver pin and at the far end, each as a measure.EdgeResult."""
    node_in = f"v({decks.node(related_pin)})"
    node_out = f"v({decks.node(output_pin)})"
    node_far = f"v({decks.FAR_NODE})"
    missing = [name for name in ("time", node_in, node_out, node_far) if name not in waves]
    if missing:
        raise measure.MeasureError(f"no {', '.join(missing)} in the raw file")
    results = []
    for node in (node_out, node_far):
        results.append(measure.measure_edge(waves["time"], waves[node_in], waves[node], vdd, thresholds,
                                            input_edge, output_edge, ramp_start))
    return results


def run_net_job(job, run_dir, label):
    folder = characterisation._worker_folder(run_dir)
    stem = f"{label}_b{job.batch:05d}"
    points = []
    for number, entry in enumerate(job.points):
        points.append(dict(entry, raw=f"{stem}_p{number:03d}.raw"))
    title = {"cell": job.cell, "corner": job.corner, "related_pin": job.related_pin, "input_edge": job.input_edge,
             "output_pin": job.output_pin, "shape": job.shape, "state": job.state}
    libraries, driver = decks.cell_driver(job.models, job.netlist, job.cell, job.ports)
    deck = folder / f"{stem}.sp"
    deck.write_text(decks.net_deck(title, libraries, driver, job.temperature, job.vdd, job.related_pin,
                                   job.output_pin, job.side_levels, points))
    result = spice.run_ngspice(deck, folder)
    thresholds = measure.Thresholds(**job.thresholds)
    measured = []
    for point in points:
        waves = spice.read_raw(folder / point["raw"])
        try:
            driver, far = measure_net(waves, job.related_pin, job.output_pin, job.vdd, thresholds, job.input_edge,
                                      job.output_edge, point["pwl"][0][0])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{point['raw']}: {error}") from None
        measured.append((point["index"], f"{folder.name}/{point['raw']}", driver, far))
    return measured, result.cpu_seconds, result.wall_seconds


def _run_net_job_safe(arguments):
    job, run_dir, label = arguments
    try:
        measured, cpu, wall = run_net_job(job, run_dir, label)
        return job, measured, None, cpu, wall
    except (spice.SpiceError, measure.MeasureError, decks.DeckError, OSError) as error:
        return job, None, str(error), 0.0, 0.0
