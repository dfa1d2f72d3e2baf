import json
import math
import multiprocessing
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import spice
from ..characterise import characterisation, decks, measure
from ..kit import Kit
from ..liberty import read as liberty_read
from ..lookup import bilinear, interpolate
from ..timing import nets, sta
from . import driver, sweep, trees
from .errors import ARC_NAME, Error

PLAYBACK = "playback own"         # the effective-capacitance model on our tables, as ngspice plays it back
PLAYBACK_RELATIVE = 1e-3
PLAYBACK_ABSOLUTE = 0.05e-12      # s
STA_AGREEMENT = 2.0 * 10.0 ** -sta.DIGITS     # library time unit, one driver pin seen from two sinks
PIN_KINDS = ("driver", "sink")
QUANTITIES = ("delay", "slew")


class TreeRunError(RuntimeError):
    pass


def arc_key(name, kit=None):
    """(cell, related pin, input edge) of a study arc name such as 'buf_8 A rise to X rise'."""
    match = ARC_NAME.fullmatch(name)
    if not match:
        raise TreeRunError(f"{name!r} is not a study arc such as 'buf_8 A rise to X rise'")
    cell, pin, edge, _ = match.groups()
    return (kit or Kit()).full_name(cell), pin, edge


def sink_net(net, node):
    """The tree with one sink's node as the far end, for an OpenSTA request that ends at that sink."""
    if nets.FAR in net.nodes():
        raise TreeRunError(f"the tree already has a node {nets.FAR}, so no sink can take its name")

    def renamed(name):
        return nets.FAR if name == node else name
    return nets.Net(net.shape, tuple((renamed(name), value) for name, value in net.capacitors),
                    tuple((renamed(near), renamed(name), value) for near, name, value in net.resistors))


# RESULTS

@dataclass
class TreeResult:
    tree: str
    set: str
    corner: str
    arc: str
    band: str
    multiple: float
    slew: float                   # library time unit
    state: int
    labels: list                  # driver pin, then each sink
    farthest: str                 # the sink of largest path resistance
    table: dict                   # method to {(label, quantity): seconds or None}

    def to_json(self):
        return dict(asdict(self), table={method: {f"{label} {quantity}": value
                                                  for (label, quantity), value in figures.items()}
                                         for method, figures in self.table.items()})

    @classmethod
    def from_json(cls, data):
        table = {method: {tuple(key.split(" ")): value for key, value in figures.items()}
                 for method, figures in data["table"].items()}
        return cls(**dict(data, table=table))


@dataclass
class TreeFigure(Error):
    tree: str = ""
    label: str = ""
    set: str = ""
    corner: str = ""
    multiple: float = 0.0         # the tree's farthest-sink R over R_drv


def pin_kind(label):
    return "driver" if label == driver.DRIVER_PIN else "sink"


def figures(results, methods=None, reference="ngspice"):
    """Every method's figure at every pin of every tree, as errors against the reference."""
    found = []
    for number, result in enumerate(results):
        for method in methods or [name for name in result.table if name != reference]:
            if method not in result.table:
                raise TreeRunError(f"tree {result.tree} has no figures of {method}")
            for label in result.labels:
                for quantity in QUANTITIES:
                    value = result.table[method].get((label, quantity))
                    wanted = result.table[reference].get((label, quantity))
                    if wanted is None or not math.isfinite(wanted):
                        raise TreeRunError(f"tree {result.tree}: no {reference} {quantity} at {label}")
                    found.append(TreeFigure(number, result.arc, method, pin_kind(label), quantity, result.band,
                                            value, wanted, result.tree, label, result.set, result.corner,
                                            result.multiple))
    return found


def save(results, path, run_id, cost):
    Path(path).write_text(json.dumps({"run": run_id, "cost": cost,
                                      "trees": [result.to_json() for result in results]}))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TreeRunError(f"{path} is missing; not a tree run folder")
    try:
        data = json.loads(path.read_text())
        return data["run"], [TreeResult.from_json(entry) for entry in data["trees"]], data["cost"]
    except (ValueError, KeyError, TypeError) as error:
        raise TreeRunError(f"{path}: {error}") from None


# WORKERS

@dataclass
class TreeJob:
    number: int
    index: int                    # of the tree in the run
    tree: str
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
    side_levels: dict
    vdd: float
    thresholds: dict
    net: object                   # nets.Net
    sinks: dict                   # label to node
    pwl: list
    step: float
    stop: float
    attempt: int = 0


def run_tree_job(job, run_dir):
    """Delay and slew at the driver pin and every sink, each a measure.EdgeResult by label."""
    folder = characterisation._worker_folder(run_dir)
    stem = f"t{job.number:05d}_a{job.attempt}"
    libraries, cell = decks.cell_driver(job.models, job.netlist, job.cell, job.ports)
    title = {"cell": job.cell, "corner": job.corner, "related_pin": job.related_pin, "input_edge": job.input_edge,
             "output_pin": job.output_pin, "tree": job.tree, "state": job.state}
    deck = folder / f"{stem}.sp"
    deck.write_text(decks.tree_deck(title, libraries, cell, job.temperature, job.vdd, job.related_pin,
                                    job.output_pin, job.side_levels, job.net, job.sinks, job.pwl, job.step, job.stop,
                                    f"{stem}.raw"))
    result = spice.run_ngspice(deck, folder)
    waves = spice.read_raw(folder / f"{stem}.raw")
    thresholds = measure.Thresholds(**job.thresholds)
    node_in = f"v({decks.node(job.related_pin)})"
    nodes = {driver.DRIVER_PIN: f"v({decks.node(job.output_pin)})"}
    nodes.update({label: f"v({decks.tree_node(node)})" for label, node in job.sinks.items()})
    missing = [name for name in ["time", node_in] + list(nodes.values()) if name not in waves]
    if missing:
        raise measure.MeasureError(f"{deck}: no {', '.join(missing)} in the raw file")
    pins = {}
    for label, name in nodes.items():
        try:
            pins[label] = measure.measure_edge(waves["time"], waves[node_in], waves[name], job.vdd, thresholds,
                                               job.input_edge, job.output_edge, job.pwl[0][0])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{deck}, {label}: {error}") from None
    return pins, result.cpu_seconds, result.wall_seconds


def _run_tree_job_safe(arguments):
    job, run_dir = arguments
    try:
        pins, cpu, wall = run_tree_job(job, run_dir)
        return job, pins, None, cpu, wall
    except (spice.SpiceError, measure.MeasureError, decks.DeckError, OSError) as error:
        return job, None, str(error), 0.0, 0.0


@dataclass
class ModelJob:
    index: int
    library: str
    tables: object                # driver.ArcTables
    slew: float                   # s
    net: object
    sinks: dict
    vdd: float
    thresholds: object
    playback: bool
    run_dir: str


def model_figures(job):
    """The driver model's pins, and ngspice's playback of it where asked, each {label: PinFigure}."""
    model = driver.drive(job.tables, job.slew, job.net, job.sinks)
    played = None
    if job.playback:
        folder = characterisation._worker_folder(job.run_dir)
        played = driver.playback(model, job.net, job.sinks, job.vdd, job.thresholds, folder,
                                 f"playback_t{job.index:05d}", f"tree {job.index}")
    return model.pins, played


def _model_figures_safe(job):
    try:
        return job, model_figures(job), None
    except (driver.DriverError, spice.SpiceError, measure.MeasureError, decks.DeckError, OSError) as error:
        return job, None, str(error)


def _pool_map(function, items, workers):
    if workers == 1 or len(items) < 2:
        return list(map(function, items))
    with multiprocessing.Pool(min(workers, len(items))) as pool:
        return list(pool.imap_unordered(function, items))


# RUN

class TreeRun:
    """Every method on the trees of one corner, against ngspice with the extracted cell driving each tree
    whole in its slowest side state."""

    def __init__(self, corner, sets, workers=1, kit=None, own_dir=None, netlist_dir=None, run_dir=None,
                 calculators=sta.CALCULATORS):
        self.kit = kit or Kit()
        self.trees = [(name, tree) for name, items in sets.items() for tree in items if tree.corner == corner]
        if not self.trees:
            raise TreeRunError(f"no tree is drawn at {corner}")
        names = sorted({tree.arc for _, tree in self.trees})
        selection = sweep.Selection(arcs=tuple(sorted({arc_key(name, self.kit) for name in names})))
        cells = sorted({cell for cell, _, _ in selection.arcs})
        self.sweep = sweep.Sweep(cells, corner, workers=workers, kit=self.kit, own_dir=own_dir,
                                 netlist_dir=netlist_dir, selection=selection)
        missing = [name for name in names if name not in self.sweep.arcs]
        if missing:
            raise TreeRunError(f"trees of {missing[0]} at {corner}, which is not an arc of the study")
        self.corner = corner
        self.workers = workers
        self.calculators = tuple(calculators)
        self.run_dir = Path(run_dir) if run_dir else None

        # Every tree against the library in force, before anything runs
        pins = trees.sink_pins(sorted({sink.cell for _, tree in self.trees for sink in tree.sinks}),
                               self.sweep.own_dir)
        header = self.sweep.header
        self.limits = {name: trees.arc_limits(self.sweep.arcs[name], corner, header, pins, self.sweep.own_dir)
                       for name in names}
        for _, tree in self.trees:
            trees.check_tree(tree, self.limits[tree.arc])
        self.measured = {}        # (tree index, state) to {label: EdgeResult}
        self.states = {}          # tree index to the slowest state
        self.sta = {}             # (library, calculator, tree index) to {(label, quantity): seconds}
        self.models = {}          # (library, tree index) to {label: PinFigure}
        self.played = {}          # tree index to {label: PinFigure}
        self.cost = {"ngspice_runs": 0, "cpu_seconds": 0.0, "sta_sessions": 0, "playback_runs": 0,
                     "ngspice_wall_seconds": 0.0, "sta_wall_seconds": 0.0, "model_wall_seconds": 0.0,
                     "wall_seconds": 0.0}

    # NGSPICE

    def job(self, number, index, state, attempt):
        _, tree = self.trees[index]
        run = self.sweep
        arc = run.arcs[tree.arc]
        kit_delay, kit_transition = arc.tables[("kit", "delay")], arc.tables[("kit", "slew")]
        pwl = measure.ramp(tree.slew * run.time_unit, run.header.voltage, arc.input_edge, run.thresholds,
                           run.waveform, measure.RAMP_START)
        net = tree.net
        load = net.total_capacitance / run.capacitance_unit
        stop = characterisation.stop_time(kit_delay, kit_transition, tree.slew, load, pwl[-1][0], run.time_unit,
                                          run.thresholds, arc.output_edge)
        stop += 5.0 * max(net.elmore(sink.node) for sink in tree.sinks)
        seen = max(sweep.driver_capacitance(net) / run.capacitance_unit, float(kit_transition.index_2[0]))
        step = characterisation.time_step(bilinear(kit_transition, tree.slew, seen) * run.time_unit)
        side = {pin: run.header.voltage * level for pin, level in arc.side_states[state].items()}
        return TreeJob(number, index, tree.name, arc.cell, self.corner, run.corner.temperature, str(run.models),
                       arc.netlist, arc.ports, arc.related_pin, arc.output_pin, arc.input_edge, arc.output_edge,
                       state, side, run.header.voltage, asdict(run.thresholds), net, tree.sink_nodes, pwl, step,
                       stop * 2 ** attempt, attempt)

    def simulate(self):
        """Every tree in every side state, the stop time doubled at most twice where a pin has not settled.

        Any failure stops the run, so that no pin is left without a figure."""
        wanted = [(index, state) for index, (_, tree) in enumerate(self.trees)
                  for state in range(len(self.sweep.arcs[tree.arc].side_states))]
        failures = []
        for attempt in range(characterisation.MAX_DOUBLINGS + 1):
            if not wanted:
                break
            jobs = [self.job(number, index, state, attempt) for number, (index, state) in enumerate(wanted, 1)]
            jobs.sort(key=lambda job: -job.stop / job.step)
            progress = characterisation.Progress(len(jobs), f"trees at {self.corner} try {attempt}")
            outcomes = []
            for outcome in _pool_map(_run_tree_job_safe, [(job, str(self.run_dir / "ngspice")) for job in jobs],
                                     self.workers):
                progress.step()
                outcomes.append(outcome)
            retry = []
            for job, pins, error, cpu, wall in outcomes:
                self.cost["ngspice_runs"] += 1
                self.cost["cpu_seconds"] += cpu
                self.cost["ngspice_wall_seconds"] += wall
                if error:
                    failures.append(f"tree {job.tree} state {job.state}: {error}")
                elif all(pin.settled for pin in pins.values()):
                    self.measured[(job.index, job.state)] = pins
                else:
                    retry.append((job.index, job.state))
            wanted = retry
        failures += [f"tree {self.trees[index][1].name} state {state}: not settled after "
                     f"{characterisation.MAX_DOUBLINGS} doublings of the stop time" for index, state in wanted]
        if failures:
            raise TreeRunError(f"{len(failures)} ngspice failures, so the trees have no result: "
                               + "; ".join(failures[:5]))
        for index, (_, tree) in enumerate(self.trees):
            count = len(self.sweep.arcs[tree.arc].side_states)
            self.states[index] = max(range(count), key=lambda state: (
                self.measured[(index, state)][driver.DRIVER_PIN].delay, -state))

    # OPENSTA

    def requests(self, cell):
        """One request a sink, each ending at its sink, in the side state that ngspice found slowest."""
        found = []
        for index, (_, tree) in enumerate(self.trees):
            arc = self.sweep.arcs[tree.arc]
            if arc.cell != cell:
                continue
            for sink in tree.sinks:
                found.append((index, sink.label, sta.StudyRequest(
                    f"t{index}_{sink.label}", arc.related_pin, arc.output_pin, arc.side_states[self.states[index]],
                    arc.sense, arc.input_edge, arc.output_edge, tree.slew, sink_net(tree.net, sink.node))))
        return found

    def run_sta(self):
        run = self.sweep
        sessions = []
        for cell in sorted({run.arcs[tree.arc].cell for _, tree in self.trees}):
            indexed = self.requests(cell)
            inputs, _ = liberty_read.cell_pins(liberty_read.read_cell(run.lib, cell))
            folder = sta.write_study_inputs(cell, inputs, [request for _, _, request in indexed],
                                            self.run_dir / "sta" / cell, run.units)
            for library in sweep.LIBRARIES:
                for calculator in self.calculators:
                    sessions.append((library, calculator, cell, folder, indexed))

        def session(entry):
            library, calculator, cell, folder, indexed = entry
            return entry, sta.run_study(run.libraries(library, cell), calculator, folder,
                                        [request for _, _, request in indexed], run.header,
                                        f"{library}_{calculator}.log")

        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            for (library, calculator, cell, _, indexed), results in pool.map(session, sessions):
                self.cost["sta_sessions"] += 1
                for index, label, request in indexed:
                    result = results[request.key]
                    sweep.check_session(library, calculator, request, result, run.header)
                    self._take(library, calculator, index, label, request, result)

    def _take(self, library, calculator, index, label, request, result):
        unit = self.sweep.time_unit
        found = self.sta.setdefault((library, calculator, index), {})
        for where, timing in ((driver.DRIVER_PIN, result.driver), (label, result.far)):
            delay = None if timing is None else timing.arrival * unit
            slew = None if timing is None else timing.slew * unit
            if where == driver.DRIVER_PIN and (where, "delay") in found:
                before = found[(where, "delay")], found[(where, "slew")]
                if (None in before) != (delay is None) or (delay is not None and max(
                        abs(before[0] - delay), abs(before[1] - slew)) > STA_AGREEMENT * unit):
                    raise TreeRunError(f"{library} {calculator} request {request.key}: the driver pin of tree "
                                       f"{self.trees[index][1].name} differs between sinks ({before} against "
                                       f"{(delay, slew)})")
                continue
            found[(where, "delay")], found[(where, "slew")] = delay, slew

    # DRIVER MODEL AND PLAYBACK

    def run_models(self):
        run = self.sweep
        jobs = []
        for index, (_, tree) in enumerate(self.trees):
            arc = run.arcs[tree.arc]
            for library in sweep.LIBRARIES:
                tables = driver.ArcTables.of(arc.tables[(library, "delay")], arc.tables[(library, "slew")],
                                             arc.output_edge, run.header)
                jobs.append(ModelJob(index, library, tables, tree.slew * run.time_unit, tree.net, tree.sink_nodes,
                                     run.header.voltage, run.thresholds, library == "own",
                                     str(self.run_dir / "playback")))
        failures = []
        for job, outcome, error in _pool_map(_model_figures_safe, jobs, self.workers):
            if error:
                failures.append(f"{job.library} tables on tree {self.trees[job.index][1].name}: {error}")
                continue
            pins, played = outcome
            self.models[(job.library, job.index)] = pins
            if played is not None:
                self.played[job.index] = played
                self.cost["playback_runs"] += 1
        if failures:
            raise TreeRunError(f"the driver model failed on {len(failures)} trees, so the trees have no result: "
                               + "; ".join(failures[:5]))

    # VALUES

    def lookup(self, tree, library, quantity):
        arc = self.sweep.arcs[tree.arc]
        load = tree.net.total_capacitance / self.sweep.capacitance_unit
        return interpolate(arc.tables[(library, quantity)], tree.slew, load).value * self.sweep.time_unit

    def result(self, index):
        name, tree = self.trees[index]
        labels = [driver.DRIVER_PIN] + [sink.label for sink in tree.sinks]
        measured = self.measured[(index, self.states[index])]
        table = {"ngspice": {(label, quantity): getattr(measured[label], quantity)
                             for label in labels for quantity in QUANTITIES}}
        for library in sweep.LIBRARIES:
            delay, slew = self.lookup(tree, library, "delay"), self.lookup(tree, library, "slew")
            table[f"lookup {library}"] = {(label, quantity): delay if quantity == "delay" else slew
                                          for label in labels for quantity in QUANTITIES}
        for library in sweep.LIBRARIES:
            for calculator in self.calculators:
                found = self.sta[(library, calculator, index)]
                table[f"{calculator} {library}"] = {(label, quantity): found[(label, quantity)]
                                                    for label in labels for quantity in QUANTITIES}
        for library in sweep.LIBRARIES:
            pins = self.models[(library, index)]
            table[f"driver {library}"] = {(label, quantity): getattr(pins[label], quantity)
                                          for label in labels for quantity in QUANTITIES}
        table[PLAYBACK] = {(label, quantity): getattr(self.played[index][label], quantity)
                           for label in labels for quantity in QUANTITIES}
        return TreeResult(tree.name, name, self.corner, tree.arc, tree.band, tree.multiple, tree.slew,
                          self.states[index], labels, tree.farthest().label, table)

    def run(self):
        start = time.monotonic()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.simulate()
        sta_start = time.monotonic()
        self.run_sta()
        self.cost["sta_wall_seconds"] = time.monotonic() - sta_start
        model_start = time.monotonic()
        self.run_models()
        self.cost["model_wall_seconds"] = time.monotonic() - model_start
        self.cost["wall_seconds"] = time.monotonic() - start
        return [self.result(index) for index in range(len(self.trees))]


# PLAYBACK AGREEMENT

def playback_misses(results, model="driver own", played=PLAYBACK):
    """Pins where the model's own solve and its ngspice playback differ by more than 0.1% or 0.05 ps."""
    misses, compared = [], 0
    for result in results:
        for label in result.labels:
            for quantity in QUANTITIES:
                value, other = result.table[model][(label, quantity)], result.table[played][(label, quantity)]
                compared += 1
                if value is None or other is None or not \
                        abs(value - other) <= max(PLAYBACK_RELATIVE * abs(other), PLAYBACK_ABSOLUTE):
                    misses.append(f"tree {result.tree} {label} {quantity}: model {value}, playback {other} s")
    return misses, compared


def largest_playback_difference(results, model="driver own", played=PLAYBACK):
    """(relative, absolute in s) of the largest model against playback difference over every pin."""
    relative = absolute = 0.0
    for result in results:
        for label in result.labels:
            for quantity in QUANTITIES:
                value, other = result.table[model][(label, quantity)], result.table[played][(label, quantity)]
                absolute = max(absolute, abs(value - other))
                relative = max(relative, abs(value - other) / abs(other))
    return relative, absolute
