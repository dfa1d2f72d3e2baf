import math
import re
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import runs
from ..characterise.arcs import arc_groups, parse_function
from ..characterise.corner_models import ensure
from ..characterise.decks import fill, pwl_text
from ..characterise.measure import RAMP_START, Thresholds, crossing, ramp, waveform_seconds
from ..kit import Corner, Kit
from ..liberty.read import (LibertyError, cell_function, cell_pins, header_from_group, kit_table, read_cell,
                            read_header, timing_arcs)
from ..project import checkout
from ..spice import read_raw, run_ngspice
from . import nets, sta, strength
from .path import (EXTRACTED, LIMIT, LOAD_CELL, SETTLE_WINDOW, STEP, edge_arrival, held_cells, instance_line, middle,
                   path_error, within_path_limit)
from .spef import DesignEntry, SpefUnits, design_spef_text
from .sta import run_script
from .verilog import read_netlist

SCRIPT = Path(__file__).resolve().parent.parent / "tcl" / "design_path.tcl"
NETLIST = Path("build") / "mapped" / "comparator8.v"
TOP = "comparator8"
EDGES = ("rise", "fall")
CASES = {"rc": "pi", "lumped": "lumped"}          # case to the study's net shape
MODERATE_SHARE = nets.CAPACITANCE_SHARES[1]      # wire capacitance, of the driver's max_capacitance
SDF_LIMIT = 0.001
SDF_NAME = "design.sdf"
INPUT_NODE = "p0"

# OpenSTA session lines
_NUMBER = sta._NUMBER
_REQUEST = re.compile(r"^ipolate_request (\d+)$")
_START = re.compile(r"^Startpoint: (\S+) \((.+)\)$")
_END = re.compile(r"^Endpoint: (\S+) \((.+)\)$")
_DASHES = sta._DASHES
_POINT = sta._POINT
_ARRIVAL = re.compile(rf"^\s+{_NUMBER}\s+data arrival time$")
_UNCONSTRAINED = re.compile(r"^\(Path is unconstrained\)$")
_EDGES = {"^": "rise", "v": "fall"}


class DesignPathError(RuntimeError):
    pass


# LIMITS

def sdf_difference(annotated, calculated):
    if not (math.isfinite(annotated) and math.isfinite(calculated)) or calculated <= 0.0:
        raise DesignPathError(f"arrivals must be finite with a positive calculated arrival, got annotated "
                              f"{annotated}, calculated {calculated}")
    return (annotated - calculated) / calculated


def within_sdf_limit(annotated, calculated, limit=SDF_LIMIT):
    return abs(sdf_difference(annotated, calculated)) <= limit


# DESIGN

@dataclass
class DesignNet:
    name: str
    driver: tuple | None = None                       # (instance, pin); None where an input port drives it
    sinks: list = field(default_factory=list)         # (instance, pin)
    ports: list = field(default_factory=list)         # output ports on the net


@dataclass
class Wire:
    net: nets.Net
    resistance: float             # ohm
    capacitance: float            # F, the wire without its pins
    limit: float                  # F, the driver's max_capacitance; infinite for an input port


def design_nets(netlist, cells):
    """Every net with its driver, its cell sinks and its output ports; each net must have one driver."""
    found, drivers = {}, {}

    def net(name):
        return found.setdefault(name, DesignNet(name))

    for port, direction in netlist.ports.items():
        if direction == "input":
            net(port)
            drivers.setdefault(port, []).append(f"input port {port}")
        else:
            net(port).ports.append(port)
    for instance in netlist.instances.values():
        where = f"{netlist.path} line {instance.line}: instance {instance.name} ({instance.cell})"
        inputs, outputs = cell_pins(cells[instance.cell])
        unknown = [pin for pin in instance.pins if pin not in inputs + outputs]
        if unknown:
            raise DesignPathError(f"{where} connects {', '.join(unknown)}, which the cell does not have")
        open_inputs = [pin for pin in inputs if instance.pins.get(pin) is None]
        if open_inputs:
            raise DesignPathError(f"{where} leaves input {', '.join(open_inputs)} open")
        for pin in outputs:
            name = instance.pins.get(pin)
            if isinstance(name, int):
                raise DesignPathError(f"{where} ties output {pin} to a constant")
            if name is not None:
                net(name).driver = (instance.name, pin)
                drivers.setdefault(name, []).append(f"{instance.name}/{pin}")
        for pin in inputs:
            if isinstance(instance.pins[pin], str):
                net(instance.pins[pin]).sinks.append((instance.name, pin))
    for name, design_net in found.items():
        sources = drivers.get(name, [])
        if len(sources) > 1:
            raise DesignPathError(f"{netlist.path}: net {name} has {len(sources)} drivers ({', '.join(sources)})")
        if not sources and (design_net.sinks or design_net.ports):
            raise DesignPathError(f"{netlist.path}: net {name} has no driver")
    return found


def pin_capacitance(cell_group, pin, edge=None):
    """Library unit: the pin's rise_capacitance or fall_capacitance for an edge, otherwise capacitance."""
    group = cell_group.group("pin", pin)
    names = ([f"{edge}_capacitance"] if edge else []) + ["capacitance"]
    for name in names:
        text = group.attribute(name, None)
        if text is not None:
            try:
                value = float(text)
            except ValueError:
                raise DesignPathError(f"{group.where()}: {name} {text!r} is not a number") from None
            if not math.isfinite(value) or value < 0.0:
                raise DesignPathError(f"{group.where()}: {name} {text!r} is not a capacitance")
            return value
    raise DesignPathError(f"{group.where()}: pin {pin} of {cell_group.args[0]} has no capacitance")


def driver_figures(path, cell_group, pin, slew, thresholds, units):
    """(max_capacitance, library unit; driver resistance, ohm) of an output pin.

    The resistance is the study's, from our own slew table at the given slew, and the largest over the
    pin's timing groups and both output edges, so that one figure serves every arc that drives the net."""
    arcs = [arc for arc in timing_arcs(cell_group) if arc.output_pin == pin]
    tables = [arc.tables[kind] for arc in arcs for kind in ("cell_rise", "cell_fall", "rise_transition",
                                                            "fall_transition")]
    try:
        limit = strength.written_max_capacitance(path, cell_group, pin, tables)
        resistance = max(strength.driver_resistance(arc.tables[f"{edge}_transition"], slew, limit, thresholds, edge,
                                                    units.time_unit, units.capacitance_unit)
                         for arc in arcs for edge in EDGES)
    except strength.StrengthError as error:
        raise DesignPathError(f"{cell_group.args[0]} {pin}: {error}") from None
    return limit, resistance


def design_wires(netlist, design, cells, held, slew, load, thresholds, units, shape):
    """Wire of every net in the study's description at the moderate point: the given share of the driver's
    max_capacitance, half at each end of a pi, through the driver resistance. A net that an input port
    drives has no wire, because no cell drives it."""
    figures, wires = {}, {}
    for name, net in design.items():
        if net.driver is None:
            wires[name] = Wire(nets.lumped(0.0), 0.0, 0.0, math.inf)
            continue
        cell = netlist.instances[net.driver[0]].cell
        key = (cell, net.driver[1])
        if key not in figures:
            figures[key] = driver_figures(held[cell], cells[cell], net.driver[1], slew, thresholds, units)
        limit, resistance = figures[key]
        capacitance = MODERATE_SHARE * limit * units.capacitance_unit
        pins = sum(max(pin_capacitance(cells[netlist.instances[instance].cell], pin, edge) for edge in EDGES)
                   for instance, pin in net.sinks) + load * len(net.ports)
        if MODERATE_SHARE * limit + pins > limit:
            raise DesignPathError(f"net {name}: wire {MODERATE_SHARE * limit:g} and pins {pins:g} exceed the "
                                  f"max_capacitance {limit:g} of {cell} {net.driver[1]} ({net.driver[0]})")
        wires[name] = Wire(nets.study_net(shape, capacitance, resistance), resistance, capacitance,
                           limit * units.capacitance_unit)
    return wires


# SETUP

@dataclass
class DesignSetup:
    corner: Corner
    libraries: list
    header: object                # kit header: thresholds and driver waveform
    units: object                 # header of the first given library, whose units OpenSTA reports in
    slew: float                   # library time unit, on every input port
    load: float                   # library capacitance unit, on every output port
    netlist: object               # verilog.Netlist
    cells: dict                   # cell name to Liberty group
    nets: dict                    # net name to DesignNet
    wires: dict                   # case to {net name: Wire}
    extracted: dict               # cell name to its extracted netlist
    models: Path

    @property
    def thresholds(self):
        return Thresholds.from_header(self.header)


def design_setup(corner="tt_025C_1v80", netlist=None, top=TOP, libraries=None, extracted=EXTRACTED, kit=None):
    """Every input of the timed design, read and checked before any tool runs."""
    kit = kit or Kit()
    corner = Corner.from_name(corner)
    if libraries is None:
        libraries = sorted((checkout() / "liberty" / corner.name).glob("*.lib"))
        if not libraries:
            raise DesignPathError(f"no Liberty files in {checkout() / 'liberty' / corner.name}")
    libraries = [Path(library) for library in libraries]
    design = read_netlist(Path(netlist) if netlist else NETLIST, top)
    if not design.instances:
        raise DesignPathError(f"{design.path}: module {top} has no cell, so there is no path to time")
    if "input" not in design.ports.values() or "output" not in design.ports.values():
        raise DesignPathError(f"{design.path}: module {top} needs an input and an output port")

    # Every cell from the given files, the load cell too
    names = sorted({instance.cell for instance in design.instances.values()})
    held = held_cells(libraries, names + [LOAD_CELL])
    for name in names + [LOAD_CELL]:
        if name not in held:
            users = [instance for instance in design.instances.values() if instance.cell == name]
            what = (f"{design.path} line {users[0].line}: instance {users[0].name} is a {name}" if users else
                    f"the output load is the input of {name}, and")
            raise DesignPathError(f"{what}, which no given Liberty file holds "
                                  f"({', '.join(str(library) for library in libraries)})")
    try:
        kit_liberty = kit.liberty(corner.name)
        header = header_from_group(read_header(kit_liberty))
        index = kit_table(read_cell(kit_liberty, LOAD_CELL), None, "X", "A", "cell_rise")
        units = header_from_group(read_header(libraries[0]))
        cells = {name: read_cell(held[name], name) for name in names + [LOAD_CELL]}
    except LibertyError as error:
        raise DesignPathError(str(error)) from error
    slew = middle(index.index_1) * header.time_unit / units.time_unit
    load = pin_capacitance(cells[LOAD_CELL], "A")
    thresholds = Thresholds.from_header(header)
    SpefUnits.from_header(units)        # SPEF needs the library's resistance unit

    design_net = design_nets(design, cells)
    wires = {case: design_wires(design, design_net, cells, held, slew, load, thresholds, units, shape)
             for case, shape in CASES.items()}

    netlists = {}
    for name in names:
        path = Path(extracted) / f"{name}.spice"
        if not path.is_file():
            raise DesignPathError(f"{path} is missing; run 'make extract' (or 'ipolate extract {name}') first")
        netlists[name] = path
    models = ensure(kit, corner.name, netlists.values())
    return DesignSetup(corner, libraries, header, units, slew, load, design, cells, design_net, wires, netlists,
                       models)


# SPEF

def spef_text(setup, case):
    entries = []
    for name, net in setup.nets.items():
        driver = f"{net.driver[0]}:{net.driver[1]}" if net.driver else name
        sinks = tuple(f"{instance}:{pin}" for instance, pin in net.sinks) + tuple(net.ports)
        entries.append(DesignEntry(name, driver, sinks, setup.wires[case][name].net))
    ports = {port: "I" if direction == "input" else "O" for port, direction in setup.netlist.ports.items()}
    return design_spef_text(setup.netlist.top, ports, entries, SpefUnits.from_header(setup.units))


# OPENSTA REPORTS

@dataclass
class Point:
    name: str                     # port or INSTANCE/PIN
    kind: str                     # in, out or the cell
    edge: str
    time: float                   # library time unit
    slew: float


@dataclass
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    output_edge: str


@dataclass
class TimedPath:
    start: str
    end: str
    arrival: float                # library time unit
    points: list

    @property
    def edge(self):
        return self.points[0].edge

    @property
    def end_edge(self):
        return self.points[-1].edge

    def stages(self):
        stages = []
        for first, second in zip(self.points[1:-1:2], self.points[2:-1:2]):
            instance, _, input_pin = first.name.rpartition("/")
            _, _, output_pin = second.name.rpartition("/")
            stages.append(Stage(instance, first.kind, input_pin, output_pin, first.edge, second.edge))
        return stages

    def through(self):
        return [f"{point.name}:{point.edge}" for point in self.points[1:-1]]

    def route(self):
        return [(point.name, point.edge) for point in self.points]

    def text(self):
        symbols = {"rise": "^", "fall": "v"}
        parts = [f"{self.start} {symbols[self.edge]}"]
        parts += [f"{stage.instance} {stage.cell.split('__')[-1]} {stage.input_pin}-{stage.output_pin} "
                  f"{symbols[stage.output_edge]}" for stage in self.stages()]
        return ", ".join(parts + [self.end])


def worst_path(paths):
    """The path with the latest arrival, the first of equal ones; None entries are inputs with no path."""
    found = [path for path in paths if path is not None]
    if not found:
        raise DesignPathError("OpenSTA found no path from any input port")
    worst = found[0]
    for path in found[1:]:
        if path.arrival > worst.arrival:
            worst = path
    return worst


class _Lines(sta._Lines):
    def fail(self, problem):
        where = f"line {self.index + 1}" if self.index < len(self.lines) else "the end"
        shown = f": {self.lines[self.index].strip()}" if self.index < len(self.lines) else ""
        raise DesignPathError(f"OpenSTA {where}: {problem}{shown}")

    def blanks(self):
        while self.peek() == "":
            self.index += 1


def _path_block(lines):
    if lines.peek() == "No paths found.":
        lines.index += 1
        return None
    start, start_kind = lines.take(_START, "Startpoint").groups()
    end, end_kind = lines.take(_END, "Endpoint").groups()
    if start_kind != "input port" or end_kind != "output port":
        lines.index -= 1
        lines.fail(f"the path runs from a {start_kind} to a {end_kind}, not from an input to an output port")
    sta.path_head(lines)
    points = []
    while lines.peek() is not None and _POINT.match(lines.peek()):
        slew, _, time, edge, name, kind = lines.take(_POINT, "a path point").groups()
        points.append(Point(name, kind, _EDGES[edge], float(time), float(slew)))
    arrival = float(lines.take(_ARRIVAL, "data arrival time").group(1))
    lines.take(_DASHES, "a dashed rule")
    lines.take(_UNCONSTRAINED, "(Path is unconstrained)")
    path = TimedPath(start, end, arrival, points)
    _check_path(lines, path)
    return path


def _check_path(lines, path):
    points = path.points
    if len(points) < 4 or (points[0].name, points[0].kind) != (path.start, "in") or \
            (points[-1].name, points[-1].kind) != (path.end, "out"):
        lines.fail(f"the path from {path.start} to {path.end} does not run from its input port through a cell "
                   "to its output port")
    if points[0].time != 0.0:
        lines.fail(f"{path.start} arrives at {points[0].time}, not at 0")
    if abs(points[-1].time - path.arrival) > 1e-6:
        lines.fail(f"data arrival {path.arrival} differs from {path.end} at {points[-1].time}")
    for first, second in zip(points[1:-1:2], points[2:-1:2]):
        if "/" not in first.name or first.name.rpartition("/")[0] != second.name.rpartition("/")[0] or \
                first.kind != second.kind:
            lines.fail(f"{first.name} and {second.name} are not the input and output of one cell")
    if len(points) % 2:
        lines.fail(f"the path from {path.start} to {path.end} has a pin without its cell's other pin")


def parse_session(text, requests):
    """Each request's result, in request order: a TimedPath, None for 'No paths found.', or the SDF
    written. Any warning, error or line not understood fails."""
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"^\s*(Warning|Error)\b", line):
            raise DesignPathError(f"OpenSTA line {number}: {line.strip()}")
    lines = _Lines(text)
    results = []
    for number, request in enumerate(requests, 1):
        lines.blanks()
        if int(lines.take(_REQUEST, f"ipolate_request {number}").group(1)) != number:
            lines.index -= 1
            lines.fail(f"expected ipolate_request {number}")
        if request.split()[0] == "sdf":
            lines.take(re.compile(r"^ipolate_written$"), "ipolate_written after write_sdf")
            results.append(request.split(maxsplit=1)[1])
        else:
            results.append(_path_block(lines))
        lines.blanks()
    lines.take(re.compile(r"^ipolate_done$"), "ipolate_done")
    lines.blanks()
    if lines.peek() is not None:
        lines.fail("text after ipolate_done")
    return results


# OPENSTA SESSIONS

def run_session(setup, run_dir, label, requests, spef=None, sdf=None):
    run_dir = Path(run_dir)
    requests_file = run_dir / f"{label}.requests"
    requests_file.write_text("\n".join(requests) + "\n")
    variables = {"IPOLATE_NETLIST": str(Path(setup.netlist.path).resolve()), "IPOLATE_TOP": setup.netlist.top,
                 "IPOLATE_SLEW": f"{setup.slew:.9g}", "IPOLATE_LOAD": f"{setup.load:.9g}",
                 "IPOLATE_REQUESTS": str(requests_file.resolve()),
                 "IPOLATE_SPEF": str(Path(spef).resolve()) if spef else "",
                 "IPOLATE_SDF": str(Path(sdf).resolve()) if sdf else ""}
    output, log = run_script(SCRIPT, setup.libraries, variables, run_dir, f"{label}.sta.log", DesignPathError)
    try:
        return parse_session(output, requests)
    except DesignPathError as error:
        raise DesignPathError(f"{error} (log {log})") from None


def path_request(path, edge=None):
    return " ".join(["path", edge or path.edge, path.start, path.end] + path.through())


def same_route(label, path, reference):
    if path is None or path.route() != reference.route():
        shown = "no path" if path is None else path.text()
        raise DesignPathError(f"{label}: OpenSTA reports {shown} where the RC case has {reference.text()}")
    return path


def timed_paths(setup, run_dir):
    """The worst path's start on both edges with RC nets, the same paths with lumped nets and read back from
    SDF, each edge's path by its input edge."""
    run_dir = Path(run_dir)
    spefs = {}
    for case in CASES:
        spefs[case] = run_dir / f"{case}.spef"
        spefs[case].write_text(spef_text(setup, case))

    inputs = [port for port, direction in setup.netlist.ports.items() if direction == "input"]
    requests = ["worst"] + [f"from {edge} {port}" for port in inputs for edge in EDGES] + [f"sdf {SDF_NAME}"]
    results = run_session(setup, run_dir, "rc", requests, spef=spefs["rc"])
    worst = worst_path(results[1:-1])
    reported = results[0]
    if reported is None or reported.arrival != worst.arrival:
        shown = "no path" if reported is None else f"{reported.text()} at {reported.arrival}"
        raise DesignPathError(f"OpenSTA's worst path is {shown}, where the latest of its reports from each input "
                              f"is {worst.text()} at {worst.arrival}")
    rc = {}
    for edge in EDGES:
        rc[edge] = results[requests.index(f"from {edge} {worst.start}")]
        if rc[edge] is None:
            raise DesignPathError(f"OpenSTA finds no path from {worst.start} {edge}, the start of the worst path")

    same = [path_request(rc[edge]) for edge in EDGES]
    lumped = run_session(setup, run_dir, "lumped", same, spef=spefs["lumped"])
    annotated = run_session(setup, run_dir, "sdf", same, sdf=run_dir / SDF_NAME)
    paths = {"rc": rc, "lumped": {}, "sdf": {}}
    for index, edge in enumerate(EDGES):
        paths["lumped"][edge] = same_route(f"lumped nets, input {edge}", lumped[index], rc[edge])
        paths["sdf"][edge] = same_route(f"SDF, input {edge}", annotated[index], rc[edge])
    return paths


# NGSPICE

def side_levels(setup, stage):
    """Side input levels of a stage: the first side state, lowest binary number first, of the Liberty
    group that OpenSTA used (its sense from the two edges, its when), that agrees with the netlist's ties."""
    cell_group = setup.cells[stage.cell]
    inputs, _ = cell_pins(cell_group)
    sense = "positive_unate" if stage.input_edge == stage.output_edge else "negative_unate"
    where = f"{stage.instance} ({stage.cell}) {stage.input_pin} {stage.input_edge} to {stage.output_pin} " \
            f"{stage.output_edge}"
    groups = [arc for arc in timing_arcs(cell_group)
              if (arc.related_pin, arc.output_pin, arc.timing_sense) == (stage.input_pin, stage.output_pin, sense)]
    if len(groups) != 1:
        raise DesignPathError(f"{where}: the library holds {len(groups)} {sense} groups for it, expected one")
    function = cell_function(cell_group, stage.output_pin)
    states = [state for group in arc_groups(stage.output_pin, function, inputs)
              if (group.related_pin, group.timing_sense) == (stage.input_pin, sense) for state in group.side_states]
    if groups[0].when:
        condition = parse_function(groups[0].when)
        states = [state for state in states if condition.evaluate(state)]
    tied = {pin: value for pin, value in setup.netlist.instances[stage.instance].pins.items()
            if isinstance(value, int)}
    states = [state for state in states if all(state.get(pin, value) == value for pin, value in tied.items())]
    if not states:
        raise DesignPathError(f"{where}: no side state sensitises it within the group's when and the netlist's ties")
    return states[0]


def net_lines(index, net, sinks):
    """One stage's net from node d<index> to node f<index>, with a capacitor (F) for each sink that is no
    simulated cell."""
    lines = net.spice_lines(f"d{index}", f"f{index}", prefix=f"n{index}_")
    lines += [f"Cn{index}_s{number} f{index} 0 {value:.9g}" for number, value in enumerate(sinks, 1)]
    return lines


def deck_text(corner, description, includes, temperature, vdd, body, input_node, pwl, step, stop, raw, saved):
    return fill("design_path.sp", corner=corner, description=description, includes="\n".join(includes),
                temperature=f"{temperature:g}", vdd=f"{vdd:g}", body="\n".join(body), input_node=input_node,
                pwl=pwl_text(pwl), step=f"{step:.4e}", stop=f"{stop:.6e}", raw=raw, saved=" ".join(saved))


def path_body(setup, path, case):
    """Instance and net lines of a path: each stage's extracted cell with its side inputs tied, its output
    net as in the case's SPEF, and the net's other sinks as their Liberty capacitance for the net's edge."""
    stages = path.stages()
    capacitance_unit = setup.units.capacitance_unit
    body, current = [], INPUT_NODE
    for index, stage in enumerate(stages, 1):
        instance = setup.netlist.instances[stage.instance]
        _, outputs = cell_pins(setup.cells[stage.cell])
        connection = {pin: f"x{index}_{pin.lower()}" for pin in outputs}
        connection.update({stage.input_pin: current, stage.output_pin: f"d{index}"})
        connection.update({pin: "vdd" if level else "0" for pin, level in side_levels(setup, stage).items()})
        body.append(instance_line(f"x{index}", stage.cell, setup.extracted[stage.cell], connection))

        net = setup.nets[instance.pins[stage.output_pin]]
        following = (stages[index].instance, stages[index].input_pin) if index < len(stages) else None
        if following is None and path.end not in net.ports:
            raise DesignPathError(f"{path.end} is not on net {net.name}, which the path's last cell drives")
        if following is not None and following not in net.sinks:
            raise DesignPathError(f"{'/'.join(following)} is not on net {net.name}, which {stage.instance} drives")
        sinks = [pin_capacitance(setup.cells[setup.netlist.instances[name].cell], pin, stage.output_edge)
                 for name, pin in net.sinks if (name, pin) != following]
        sinks += [setup.load] * len(net.ports)
        body += net_lines(index, setup.wires[case][net.name].net, [value * capacitance_unit for value in sinks])
        current = f"f{index}"
    return body, current


def simulate(setup, path, case, run_dir):
    """ngspice arrival (s) at the path's end, and each stage's arrival at its driver pin and far end."""
    header, thresholds = setup.header, setup.thresholds
    vdd = header.voltage
    body, end_node = path_body(setup, path, case)
    pwl = ramp(setup.slew * setup.units.time_unit, vdd, path.edge, thresholds, waveform_seconds(header),
               RAMP_START)
    stop = pwl[-1][0] + 2.0 * path.arrival * setup.units.time_unit + SETTLE_WINDOW
    stages = path.stages()
    saved = [f"v({INPUT_NODE})"] + [f"v({side}{index})" for index in range(1, len(stages) + 1) for side in "df"]
    includes = [f'.include "{setup.models}"']
    includes += [f'.include "{Path(setup.extracted[cell]).resolve()}"' for cell in
                 dict.fromkeys(stage.cell for stage in stages)]
    stem = f"{case}_{path.edge}"
    deck = Path(run_dir) / f"{stem}.sp"
    deck.write_text(deck_text(setup.corner.name, f"{case} nets, {path.text()}", includes, header.temperature, vdd,
                              body, INPUT_NODE, pwl, STEP, stop, f"{stem}.raw", saved))
    (Path(run_dir) / f"{stem}.raw").unlink(missing_ok=True)
    run_ngspice(deck, run_dir)

    waves = read_raw(Path(run_dir) / f"{stem}.raw")
    arrival = edge_arrival(waves, INPUT_NODE, end_node, path.edge, path.end_edge, thresholds, vdd, stop)
    t_in = crossing(waves["time"], waves[f"v({INPUT_NODE})"], thresholds.delay_level(path.edge, "input") * vdd,
                    path.edge == "rise", RAMP_START)
    along = []
    for index, stage in enumerate(stages, 1):
        for side in "df":
            t_out = crossing(waves["time"], waves[f"v({side}{index})"],
                             thresholds.delay_level(stage.output_edge, "output") * vdd, stage.output_edge == "rise",
                             RAMP_START)
            along.append((f"{side}{index}", math.nan if t_out is None else t_out - t_in))
    return arrival, along


# RUN

@dataclass
class Row:
    case: str                     # rc or lumped
    edge: str                     # at the path's start
    path: str
    sta_ns: float
    spice_ns: float
    error_pct: float

    @property
    def within(self):
        return within_path_limit(self.sta_ns, self.spice_ns)


@dataclass
class SdfRow:
    edge: str
    calculated_ns: float
    annotated_ns: float
    difference_pct: float

    @property
    def within(self):
        return within_sdf_limit(self.annotated_ns, self.calculated_ns)


def stage_table(setup, path, case, along):
    """OpenSTA and ngspice arrivals at each driver pin and far end, as CSV rows."""
    rows = []
    for (node, spice), point in zip(along, path.points[2:]):
        rows.append(f"{case},{path.edge},{point.name},{node},{point.time * setup.units.time_unit * 1e9:.6f},"
                    f"{spice * 1e9:.6f}")
    return rows


def time_design(setup, run_dir):
    """(path rows, SDF rows): OpenSTA against ngspice on each case and edge, and SDF against calculated."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    paths = timed_paths(setup, run_dir)
    unit_ns = setup.units.time_unit * 1e9

    rows, stages = [], ["case,input,pin,node,opensta_ns,ngspice_ns"]
    for case in CASES:
        for edge in EDGES:
            path = paths[case][edge]
            arrival, along = simulate(setup, path, case, run_dir)
            sta_ns, spice_ns = path.arrival * unit_ns, arrival * 1e9
            rows.append(Row(case, edge, path.text(), sta_ns, spice_ns, 100.0 * path_error(sta_ns, spice_ns)))
            stages += stage_table(setup, path, case, along)
    (run_dir / "stages.csv").write_text("\n".join(stages) + "\n")

    sdf_rows = []
    for edge in EDGES:
        calculated, annotated = paths["rc"][edge].arrival * unit_ns, paths["sdf"][edge].arrival * unit_ns
        sdf_rows.append(SdfRow(edge, calculated, annotated, 100.0 * sdf_difference(annotated, calculated)))
    runs.write_manifest(run_dir, {"netlist": str(setup.netlist.path), "top": setup.netlist.top,
                                  "corner": setup.corner.name, "libraries": [str(path) for path in setup.libraries],
                                  "paths": [asdict(row) for row in rows], "sdf": [asdict(row) for row in sdf_rows]})
    return rows, sdf_rows


def report_text(rows, sdf_rows):
    lines = []
    for edge in EDGES:
        lines.append(f"path from {edge}: " + next(row.path for row in rows if row.edge == edge))
    lines.append(f"{'case':<7} {'input':<6} {'OpenSTA ns':>11} {'ngspice ns':>11} {'error %':>8}")
    lines += [f"{row.case:<7} {row.edge:<6} {row.sta_ns:>11.6f} {row.spice_ns:>11.6f} {row.error_pct:>8.2f}"
              for row in rows]
    lines.append("lumped rows time the routes of the rc rows, which need not be their own worst paths")
    lines.append(f"{'SDF':<7} {'input':<6} {'calculated ns':>14} {'annotated ns':>13} {'difference %':>13}")
    lines += [f"{'':<7} {row.edge:<6} {row.calculated_ns:>14.6f} {row.annotated_ns:>13.6f} "
              f"{row.difference_pct:>13.4f}" for row in sdf_rows]
    return "\n".join(lines)


def main(corners="tt_025C_1v80", netlist=None, top=TOP, libraries=None):
    """The design timed at each corner, every corner's inputs read before the first run."""
    corners = [corners] if isinstance(corners, str) else list(corners)
    setups = [design_setup(corner, netlist, top, libraries) for corner in corners]

    missed = []
    for setup in setups:
        run_id, run_dir = runs.new_run("timed")
        print(f"run {run_id}: {setup.netlist.path} ({setup.netlist.top}) at {setup.corner.name}, "
              f"{len(setup.netlist.instances)} cells, {len(setup.nets)} nets")
        with runs.guarded(run_dir):
            rows, sdf_rows = time_design(setup, run_dir)
        print(report_text(rows, sdf_rows))
        where = f"{setup.corner.name} " if len(setups) > 1 else ""
        missed += [f"{where}{row.case} input {row.edge} ({row.error_pct:+.2f}%)" for row in rows if not row.within]
        missed += [f"{where}SDF input {row.edge} ({row.difference_pct:+.4f}%)" for row in sdf_rows if not row.within]
    if missed:
        print(f"timed design misses {LIMIT:.0%} on the path or {SDF_LIMIT:.1%} on SDF: {', '.join(missed)}",
              file=sys.stderr)
        return 1
    return 0
