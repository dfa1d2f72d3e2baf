import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import runs
from ..characterise.arcs import arc_groups, output_edge, sensitising_state
from ..characterise.corner_models import ensure
from ..characterise.decks import fill, node, pwl_text, subckt_ports
from ..characterise.measure import RAMP_START, Thresholds, crossing, ramp, settled, waveform_seconds
from ..kit import Corner, Kit
from ..liberty.read import LibertyError, cell_function, cell_pins, header_from_group, kit_table, read_cell, read_header
from ..project import checkout
from ..spice import read_raw, run_ngspice
from .sta import run_script

SCRIPT = Path(__file__).resolve().parent.parent / "tcl" / "path.tcl"
EXTRACTED = Path("build") / "extracted"
LIMIT = 0.10
TOP = "timed_path"
EDGES = ("rise", "fall")
STAGES = (("sky130_fd_sc_hd__buf_8", "A"),      # (cell, driven pin), from IN towards OUT
          ("sky130_fd_sc_hd__nand3b_1", "B"),
          ("sky130_fd_sc_hd__buf_8", "A"))
LOAD_CELL = "sky130_fd_sc_hd__buf_8"
SETTLE_WINDOW = 5e-9        # s, simulated after the ramp ends
STEP = 1e-12                # s, largest transient step

# OpenSTA report lines
STA_EDGE = re.compile(r"^ipolate_edge (rise|fall)$")
STA_ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+(\S+)\s+\((.+)\)$")
STA_ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time$")
STA_KNOWN = re.compile(r"^(Startpoint: IN \(input port\)|Endpoint: OUT \(output port\)|Path Group: \S+|"
                       r"Path Type: max|\s*Delay\s+Time\s+Description|-+|\(Path is unconstrained\)|"
                       r"\s*-?\d+\.\d+\s+-?\d+\.\d+\s+[v^] input external delay)$")


class PathError(RuntimeError):
    pass


# LIMIT

def path_error(sta, spice):
    if not (math.isfinite(sta) and math.isfinite(spice)) or spice <= 0.0:
        raise PathError(f"arrivals must be finite with a positive ngspice arrival, got OpenSTA {sta}, "
                        f"ngspice {spice}")
    return (sta - spice) / spice


def within_path_limit(sta, spice, limit=LIMIT):
    return abs(path_error(sta, spice)) <= limit


# OPENSTA REPORT

def parse_report(text):
    """Arrival at OUT per input edge, in the library time unit, with the edge seen at OUT."""
    arrivals = {}
    edge = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if "warning" in line.lower() or "error" in line.lower():
            raise PathError(f"OpenSTA line {number}: {line.strip()}")
        if not line.strip() or STA_KNOWN.match(line):
            continue
        if match := STA_EDGE.match(line):
            if match.group(1) in arrivals:
                raise PathError(f"OpenSTA line {number}: second report for input {match.group(1)}")
            edge = match.group(1)
            rows = []
            continue
        if edge is None:
            raise PathError(f"OpenSTA line {number}: report line ahead of any edge marker: {line.strip()}")
        if match := STA_ROW.match(line):
            rows.append((float(match.group(2)), "rise" if match.group(3) == "^" else "fall",
                         match.group(4), match.group(5)))
            continue
        if match := STA_ARRIVAL.match(line):
            arrivals[edge] = _arrival(edge, rows, float(match.group(1)), number)
            edge = None
            continue
        raise PathError(f"OpenSTA line {number} is not understood: {line.strip()}")
    missing = [edge for edge in EDGES if edge not in arrivals]
    if missing:
        raise PathError(f"OpenSTA report has no arrival for input {' and '.join(missing)}")
    return arrivals


def _arrival(edge, rows, arrival, number):
    ports = {(name, kind): (time, seen) for time, seen, name, kind in rows if kind in ("in", "out")}
    if ("IN", "in") not in ports or ("OUT", "out") not in ports:
        raise PathError(f"OpenSTA line {number}: the {edge} report does not run from IN to OUT")
    if ports[("IN", "in")][1] != edge:
        raise PathError(f"OpenSTA line {number}: the {edge} report starts with IN {ports[('IN', 'in')][1]}")
    time, seen = ports[("OUT", "out")]
    if abs(time - arrival) > 1e-9:
        raise PathError(f"OpenSTA line {number}: arrival {arrival} differs from OUT at {time}")
    return arrival, seen


# PATH DESCRIPTION

def held_cells(libraries, names):
    """The first library file that holds each name, for the names that any file holds."""
    found = {}
    for library in libraries:
        path = Path(library)
        if not path.is_file():
            raise PathError(f"Liberty file not found: {path}")
        text = path.read_text(encoding="latin-1")
        for name in names:
            if name not in found and re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)', text):
                found[name] = path
    return found


def library_cells(libraries, names):
    """Cell group of each name from the first library file that holds it."""
    found = {name: read_cell(path, name) for name, path in held_cells(libraries, names).items()}
    missing = [name for name in names if name not in found]
    if missing:
        raise PathError(f"the timed path needs {', '.join(missing)}, which no given Liberty file holds "
                        f"({', '.join(str(library) for library in libraries)})")
    return found


def stage_plan(cells):
    """Per stage: cell, driven pin, output pin, side levels and timing sense."""
    plan = []
    for cell, pin in STAGES:
        inputs, outputs = cell_pins(cells[cell])
        if len(outputs) != 1:
            raise PathError(f"{cell} has outputs {outputs}, the path needs exactly one")
        function = cell_function(cells[cell], outputs[0])
        side = sensitising_state(function, inputs, pin)
        senses = {group.timing_sense for group in arc_groups(outputs[0], function, inputs)
                  if group.related_pin == pin}
        if len(senses) != 1:
            raise PathError(f"{cell} {pin} is {' and '.join(sorted(senses))}, the path needs one sense")
        plan.append({"cell": cell, "pin": pin, "output": outputs[0], "side": side, "sense": senses.pop()})
    return plan


def output_edge_of(plan, input_edge):
    edge = input_edge
    for stage in plan:
        edge = output_edge(stage["sense"], edge)
    return edge


def nets(plan):
    return ["in"] + [f"n{index}" for index in range(1, len(plan))] + ["out"]


def verilog(plan):
    wires = nets(plan)[1:-1]
    lines = [f"module {TOP} (IN, OUT);", "  input IN;", "  output OUT;"]
    if wires:
        lines.append(f"  wire {', '.join(wires)};")
    names = ["IN"] + wires + ["OUT"]
    for index, stage in enumerate(plan):
        connections = [f".{stage['pin']}({names[index]})"]
        connections += [f".{pin}(1'b{level})" for pin, level in stage["side"].items()]
        connections.append(f".{stage['output']}({names[index + 1]})")
        lines.append(f"  {stage['cell']} stage{index + 1} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def middle(index):
    return math.sqrt(index[0] * index[-1])


# OPENSTA

def run_sta(libraries, netlist, slew, load, run_dir):
    variables = {"IPOLATE_NETLIST": str(netlist), "IPOLATE_TOP": TOP, "IPOLATE_SLEW": f"{slew:.9g}",
                 "IPOLATE_LOAD": f"{load:.9g}"}
    output, _ = run_script(SCRIPT, libraries, variables, run_dir, "path.sta.log", PathError)
    return parse_report(output)


# NGSPICE

def spice_netlists(plan, extracted):
    netlists = {}
    for stage in plan:
        cell = stage["cell"]
        netlist = Path(extracted) / f"{cell}.spice"
        if not netlist.is_file():
            raise PathError(f"{netlist} is missing; run 'make extract' (or 'ipolate extract {cell}') first")
        netlists[cell] = netlist
    return netlists


def instance_line(name, cell, netlist, connection):
    """SPICE instance of an extracted cell, its supply ports on the rails and every other port in connection."""
    ports = subckt_ports(netlist, cell)
    unknown = [port for port in ports if port not in connection and node(port) == port.lower()]
    if unknown:
        raise PathError(f"{cell} port {', '.join(unknown)} has no connection in the path")
    return f"{name} {' '.join(connection.get(port, node(port)) for port in ports)} {cell}"


def stage_lines(plan, netlists):
    names = nets(plan)
    lines = []
    for index, stage in enumerate(plan):
        connection = {stage["pin"]: names[index], stage["output"]: names[index + 1]}
        connection.update({pin: "vdd" if level else "0" for pin, level in stage["side"].items()})
        lines.append(instance_line(f"xstage{index + 1}", stage["cell"], netlists[stage["cell"]], connection))
    return lines


def edge_arrival(waves, input_node, output_node, input_edge, output_edge, thresholds, vdd, stop):
    """Seconds from the input's threshold crossing to the output's, once the output has settled."""
    time, vin, vout = waves["time"], waves[f"v({input_node})"], waves[f"v({output_node})"]
    if not settled(vout, vdd, output_edge):
        raise PathError(f"ngspice: {output_node} has not settled {output_edge} by {stop:.3e} s for input "
                        f"{input_edge}")
    t_in = crossing(time, vin, thresholds.delay_level(input_edge, "input") * vdd, input_edge == "rise",
                    RAMP_START)
    t_out = crossing(time, vout, thresholds.delay_level(output_edge, "output") * vdd, output_edge == "rise",
                     RAMP_START)
    if t_in is None or t_out is None:
        raise PathError(f"ngspice: no threshold crossing at {input_node if t_in is None else output_node} "
                        f"for input {input_edge}")
    return t_out - t_in


def run_spice(plan, models, corner, header, slew, load, netlists, run_dir):
    thresholds = Thresholds.from_header(header)
    vdd = header.voltage
    waveform = waveform_seconds(header)
    slew_seconds = slew * header.time_unit
    pwl = {edge: ramp(slew_seconds, vdd, edge, thresholds, waveform, RAMP_START) for edge in EDGES}
    stop = max(points[-1][0] for points in pwl.values()) + SETTLE_WINDOW

    names = nets(plan)
    description = ", ".join(f"{stage['cell']} {stage['pin']}" for stage in plan)
    deck = fill("path.sp", corner=corner.name, description=description, models=models,
                includes="\n".join(f'.include "{path.resolve()}"' for path in netlists.values()),
                temperature=f"{header.temperature:g}", vdd=f"{vdd:g}",
                stages="\n".join(stage_lines(plan, netlists)),
                input_node=names[0], output_node=names[-1], rise_pwl=pwl_text(pwl["rise"]),
                fall_pwl=pwl_text(pwl["fall"]), load=f"{load * header.capacitance_unit:.6e}",
                step=f"{STEP:.4e}", stop=f"{stop:.6e}", rise_raw="path_rise.raw", fall_raw="path_fall.raw")
    path = Path(run_dir) / "path.sp"
    path.write_text(deck)
    for edge in EDGES:
        (Path(run_dir) / f"path_{edge}.raw").unlink(missing_ok=True)
    run_ngspice(path, run_dir)

    arrivals = {}
    for edge in EDGES:
        data = read_raw(Path(run_dir) / f"path_{edge}.raw")
        arrivals[edge] = edge_arrival(data, names[0], names[-1], edge, output_edge_of(plan, edge), thresholds, vdd,
                                      stop)
    return arrivals


# PATH

@dataclass
class PathSetup:
    corner: Corner
    libraries: list               # Liberty files OpenSTA reads
    header: object                # kit header: thresholds, waveform, units of slew and load
    sta_header: object            # header of the first given file, for OpenSTA's units
    slew: float                   # kit time unit
    load: float                   # kit capacitance unit
    plan: list
    netlists: dict
    models: Path


def path_setup(corner="tt_025C_1v80", libraries=None, extracted=EXTRACTED, kit=None):
    """Every input of the timed path, read and checked before any tool runs."""
    kit = kit or Kit()
    corner = Corner.from_name(corner)
    if libraries is None:
        libraries = sorted((checkout() / "liberty" / corner.name).glob("*.lib"))
        if not libraries:
            raise PathError(f"no Liberty files in {checkout() / 'liberty' / corner.name}")
    libraries = [Path(library) for library in libraries]

    # Thresholds, waveform and the index come from the kit, the timing from the given library
    try:
        kit_liberty = kit.liberty(corner.name)
        header = header_from_group(read_header(kit_liberty))
        index = kit_table(read_cell(kit_liberty, LOAD_CELL), None, "X", "A", "cell_rise")
        cells = library_cells(libraries, sorted({cell for cell, _ in STAGES}))
        sta_header = header_from_group(read_header(libraries[0]))
    except LibertyError as error:
        raise PathError(str(error)) from error
    plan = stage_plan(cells)
    netlists = spice_netlists(plan, extracted)
    models = ensure(kit, corner.name, netlists.values())
    return PathSetup(corner, libraries, header, sta_header, middle(index.index_1), middle(index.index_2), plan,
                     netlists, models)


def time_path(setup, run_dir):
    """OpenSTA and ngspice arrivals of both input edges, as (edge, OpenSTA ns, ngspice ns, error %)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header, sta_header, plan = setup.header, setup.sta_header, setup.plan

    netlist = run_dir / "path.v"
    netlist.write_text(verilog(plan))
    sta = run_sta(setup.libraries, netlist, setup.slew * header.time_unit / sta_header.time_unit,
                  setup.load * header.capacitance_unit / sta_header.capacitance_unit, run_dir)
    spice = run_spice(plan, setup.models, setup.corner, header, setup.slew, setup.load, setup.netlists, run_dir)

    rows = []
    for edge in EDGES:
        arrival, seen = sta[edge]
        expected = output_edge_of(plan, edge)
        if seen != expected:
            raise PathError(f"OpenSTA shows OUT {seen} for input {edge}, the cell functions give {expected}")
        sta_ns = arrival * sta_header.time_unit * 1e9
        spice_ns = spice[edge] * 1e9
        rows.append((edge, sta_ns, spice_ns, 100.0 * path_error(sta_ns, spice_ns)))
    return rows


def run_path(corner="tt_025C_1v80", libraries=None, run_dir=None, extracted=EXTRACTED, kit=None):
    setup = path_setup(corner, libraries, extracted, kit)
    if run_dir is None:
        _, run_dir = runs.new_run("path")
    return time_path(setup, run_dir)


def main(argv=None):
    from ..config import Parser, written_corners
    parser = Parser(prog="ipolate path", description="timed path: OpenSTA with a Liberty against ngspice")
    parser.add_argument("corner", nargs="?", help="by default every corner that has a lib")
    parser.add_argument("libraries", nargs="*", metavar="LIBERTY", help="by default liberty/CORNER/*.lib")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    corners = [args.corner] if args.corner else written_corners()
    setups = [path_setup(corner, args.libraries or None) for corner in corners]

    missed = []
    for setup in setups:
        run_id, run_dir = runs.new_run("path")
        print(f"run {run_id}: {setup.corner.name}")
        with runs.guarded(run_dir):
            rows = time_path(setup, run_dir)
        print(f"{'input':<6} {'OpenSTA ns':>11} {'ngspice ns':>11} {'error %':>8}")
        for edge, sta_ns, spice_ns, error_pct in rows:
            print(f"{edge:<6} {sta_ns:>11.6f} {spice_ns:>11.6f} {error_pct:>8.2f}")
        edges = [edge for edge, sta_ns, spice_ns, _ in rows if not within_path_limit(sta_ns, spice_ns)]
        if edges:
            missed.append(f"{setup.corner.name} input {' and '.join(edges)}")
    if missed:
        print(f"timed path misses {LIMIT:.0%} at {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0

