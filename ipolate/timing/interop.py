import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import runs
from ..kit import Corner, Kit
from ..liberty.merge import MERGED, corner_files, write_merged
from . import sta

CASES = Path("tests") / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "tcl" / "interop.tcl"
LIMIT = 0.01
TIMEOUT = 300               # s, a tool that hangs fails the check
OUTPUT = "y"                # port on the output of the cell under test
DRIVER = "drive"            # instance that drives the binate input
UNDER_TEST = "dut"
LIBRARIES = ("kit", "own")


class InteropError(RuntimeError):
    pass


@dataclass(frozen=True)
class Netlist:
    cell: str
    pin: str
    path: Path

    @property
    def top(self):
        return self.path.stem

    @property
    def name(self):
        return f"{self.cell.split('__')[-1]} {self.pin}"


# ABC keeps one timing sense for a binate pin, that of its first group, and applies the later of the
# groups' tables to the input edge of that sense, where OpenSTA times both senses. The two agree only
# where that edge (a fall, in the kit's order) is the later and slower one at the pin, so every binate
# input is driven by nand3b_1, whose falling output is the slower. Driven by o21ai_4 instead, mux2i_2 S
# misses 1% even with the kit's library.
NETLISTS = (
    Netlist("sky130_fd_sc_hd__xnor2_1", "A", CASES / "binate_xnor2_1_a.v"),
    Netlist("sky130_fd_sc_hd__xnor2_1", "B", CASES / "binate_xnor2_1_b.v"),
    Netlist("sky130_fd_sc_hd__mux2i_2", "S", CASES / "binate_mux2i_2_s.v"),
)


@dataclass
class Arrival:
    netlist: str
    library: str
    abc: float                  # ps, latest edge at the output of the cell under test
    sta: float                  # ps
    slew: float                 # ps, at the binate input on OpenSTA's path
    load: float                 # fF, on the output on OpenSTA's path
    notices: tuple = ()         # of ABC's library reader

    @property
    def difference(self):
        return relative_difference(self.abc, self.sta)

    @property
    def within(self):
        return within_limit(self.abc, self.sta)


# LIMIT

def relative_difference(abc, sta):
    if not (math.isfinite(abc) and math.isfinite(sta)) or sta <= 0.0 or abc <= 0.0:
        raise InteropError(f"arrivals must be finite and positive, got ABC {abc}, OpenSTA {sta}")
    return (abc - sta) / sta


def within_limit(abc, sta, limit=LIMIT):
    return abs(relative_difference(abc, sta)) <= limit


# NETLISTS

_INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(((?:\s*\.\w+\(\w+\)\s*,)*\s*\.\w+\(\w+\)\s*)\);\s*$")
_CONNECTION = re.compile(r"\.(\w+)\((\w+)\)")
_DECLARATION = re.compile(r"^\s*(//.*|module \w+ \([\w\s,]+\);|(input|output|wire) [\w\s,]+;|endmodule|)\s*$")


def instances(netlist: Netlist):
    """Cell and connections of each instance, by name, from one of our own gate-level netlists."""
    if not netlist.path.is_file():
        raise InteropError(f"{netlist.path}: netlist is missing")
    found = {}
    for number, line in enumerate(netlist.path.read_text().splitlines(), 1):
        if _DECLARATION.match(line):
            continue
        match = _INSTANCE.match(line)
        if match is None:
            raise InteropError(f"{netlist.path}:{number}: line not understood: {line.strip()}")
        cell, name, connections = match.groups()
        if name in found:
            raise InteropError(f"{netlist.path}:{number}: instance {name} is defined again")
        found[name] = (cell, dict(_CONNECTION.findall(connections)))
    return found


def driver_cell(netlist: Netlist) -> str:
    """Cell of the instance that drives the binate input, after checking the netlist's conventions."""
    found = instances(netlist)
    for name in (DRIVER, UNDER_TEST):
        if name not in found:
            raise InteropError(f"{netlist.path}: no instance {name}")
    cell, pins = found[UNDER_TEST]
    if cell != netlist.cell or netlist.pin not in pins:
        raise InteropError(f"{netlist.path}: {UNDER_TEST} is {cell} without pin {netlist.pin}, "
                           f"expected {netlist.cell}")
    if OUTPUT not in pins.values():
        raise InteropError(f"{netlist.path}: {UNDER_TEST} does not drive port {OUTPUT}")
    drive_cell, drive_pins = found[DRIVER]
    if pins[netlist.pin] not in drive_pins.values():
        raise InteropError(f"{netlist.path}: {DRIVER} is not on net {pins[netlist.pin]} of {netlist.pin}")
    return drive_cell


# ABC

_ANSI = re.compile(r"\x1b\[[0-9;]*m")
_NUMBER = r"-?\d+\.\d+"
_BANNER = re.compile(r'^======== ABC command line "(.+)"$')
_LIBRARY = re.compile(rf'^Library "(\S+)" from "(.+)" has (\d+) cells \((\d+) skipped: [^()]*\)\.'
                      rf'\s+Time =\s*{_NUMBER} sec$')
_SUMMARY = re.compile(rf'^WireLoad = "(\S+)"\s+Gates =\s*(\d+)\s+\(\s*{_NUMBER} %\)\s+'
                      rf'Cap =\s*{_NUMBER} ff\s+\(\s*{_NUMBER} %\)\s+Area =\s*{_NUMBER}\s+\(\s*{_NUMBER} %\)\s+'
                      rf'Delay =\s*({_NUMBER}) ps\s+\(\s*{_NUMBER} %\)\s*$')
_PATH = re.compile(rf'^Path\s*(\d+) --\s*\d+ :\s*\d+\s+\d+ (\S+)\s+A =\s*{_NUMBER}\s+D[rf] =\s*({_NUMBER})\s*'
                   rf'({_NUMBER}) ps\s+S =\s*({_NUMBER}) ps\s+Cin =\s*{_NUMBER} ff\s+Cout =\s*({_NUMBER}) ff\s+'
                   rf'Cmax =\s*{_NUMBER} ff\s+G =\s*\d+\s*$')
_ENDS = re.compile(r"^Start-point = pi\d+\.\s+End-point = po\d+\.$")
_MAPPER = "Some parts of the supergate-based technology mapper may not work correctly."

# The six cells hold no inverter and no two-input gate. ABC says so when it derives the mapper's
# gate library, which stime does not use, so these two notices are let through and shown. Every
# other line that ABC prints must be understood.
NOTICES = (
    "Warnings: genlib library reader cannot detect the invertor gate.",
    "Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.",
)


@dataclass
class AbcNode:
    cell: str                   # "pi" for a primary input
    arrival: float              # ps, later of rise and fall
    slew: float                 # ps
    load: float                 # fF


@dataclass
class AbcTiming:
    library: str
    source: Path                # Liberty file that read_lib read
    cells: int
    notices: list[str]
    delay: float                # ps, latest primary output
    path: list[AbcNode]


class _Lines(sta._Lines):
    def __init__(self, text, tool):
        super().__init__(text)
        self.tool = tool

    def fail(self, problem):
        if self.index < len(self.lines):
            raise InteropError(f"{self.tool} line {self.index + 1}: {problem}: {self.lines[self.index].strip()!r}")
        raise InteropError(f"{self.tool} output ends early: {problem}")

    def rest_blank(self):
        while self.peek() is not None:
            if self.peek().strip():
                self.fail("line not understood")
            self.index += 1


def parse_abc(text) -> AbcTiming:
    """Library line, notices, summary and critical path of read_lib and stime -p. Any other line fails."""
    lines = _Lines(_ANSI.sub("", text), "ABC")
    lines.take(_BANNER, "the ABC command line banner")
    library = lines.take(_LIBRARY, "the line of read_lib")
    notices = []
    while lines.peek() in NOTICES:
        notices.append(lines.peek())
        lines.index += 1
        if lines.peek() != _MAPPER:
            lines.fail("expected the second line of the notice")
        lines.index += 1
    summary = lines.take(_SUMMARY, "the stime summary")
    if summary.group(1) != "none":
        lines.index -= 1
        lines.fail("a wire load is used, expected none")
    delay = float(summary.group(3))

    path = []
    while lines.peek() is not None and _PATH.match(lines.peek()):
        index, cell, arrival, _, slew, load = lines.take(_PATH, "a path line").groups()
        if int(index) != len(path):
            lines.index -= 1
            lines.fail(f"path line {index} out of order")
        path.append(AbcNode(cell, float(arrival), float(slew), float(load)))
    if len(path) < 2:
        lines.fail("expected the critical path")
    lines.take(_ENDS, "the start and end points")
    lines.rest_blank()

    # Path lines carry one decimal, the summary two
    if abs(path[-1].arrival - delay) > 0.051:
        raise InteropError(f"ABC: the critical path ends at {path[-1].arrival} ps, the summary says {delay} ps")
    return AbcTiming(library.group(1), Path(library.group(2)), int(library.group(3)), notices, delay, path)


def abc_script(library, netlist_path):
    for path in (library, netlist_path):
        if re.search(r"[\s;\"]", str(path)):
            raise InteropError(f"{path}: ABC cannot take a path with blanks, quotes or semicolons")
    # Two-output cells are skipped (-s) because the kit's fa and ha cells make read_lib warn.
    # The netlists use none of them.
    return "\n".join([f"read_lib -s {library}", f"read_verilog -m {netlist_path}", "topo", "stime -p", ""])


def abc_node(timing: AbcTiming, netlist: Netlist, drive_cell: str) -> AbcNode:
    """The cell under test on ABC's critical path, which must run from a primary input through the driver."""
    cells = [node.cell for node in timing.path]
    if cells[:3] != ["pi", drive_cell, netlist.cell]:
        raise InteropError(f"ABC's critical path runs through {', '.join(cells)}, expected pi, {drive_cell}, "
                           f"{netlist.cell} and a load")
    return timing.path[2]


# OPENSTA

_UNIT = re.compile(r"^ (time|capacitance|resistance|voltage|current|power|distance) (\d+(?:\.\d+)?)?([a-zA-Z]+)$")
_TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
_CAPACITANCE_UNITS = {"fF": 1e-15, "pF": 1e-12, "nF": 1e-9}
_START = re.compile(r"^Startpoint: (\S+) \(input port\)$")
_END = re.compile(r"^Endpoint: (\S+) \(output port\)$")
_GROUP = re.compile(r"^Path Group: unconstrained$")
_TYPE = re.compile(r"^Path Type: max$")
_BLANK = re.compile(r"^$")
_HEADING = re.compile(r"^\s+Cap\s+Slew\s+Delay\s+Time\s+Description$")
_DASHES = re.compile(r"^-+$")
_SIX = r"-?\d+\.\d{6}"      # -digits 6, so that a report in two digits is refused
_EXTERNAL = re.compile(rf"^\s+{_SIX}\s+{_SIX} [v^] input external delay$")
_POINT = re.compile(rf"^\s*(?:({_SIX})\s+)?({_SIX})\s+({_SIX})\s+({_SIX}) ([v^]) (\S+) \((.+)\)$")
_ARRIVAL = re.compile(rf"^\s+({_SIX})\s+data arrival time$")
_UNCONSTRAINED = re.compile(r"^\(Path is unconstrained\)$")
_DONE = re.compile(r"^ipolate_done$")


@dataclass
class StaPoint:
    name: str
    kind: str                   # "in", "out" or the cell
    edge: str                   # ^ or v
    time: float                 # library time unit
    slew: float
    load: float | None


@dataclass
class StaTiming:
    time_unit: float            # s
    capacitance_unit: float     # F
    start: str
    end: str
    points: list[StaPoint]
    arrival: float              # time unit


def _units(lines):
    units = {}
    while lines.peek() is not None and _UNIT.match(lines.peek()):
        quantity, scale, unit = lines.take(_UNIT, "a unit").groups()
        units[quantity] = (float(scale or 1.0), unit)
    for quantity, known in (("time", _TIME_UNITS), ("capacitance", _CAPACITANCE_UNITS)):
        if quantity not in units:
            lines.fail(f"expected the {quantity} unit of report_units")
        scale, unit = units[quantity]
        if unit not in known:
            raise InteropError(f"OpenSTA: {quantity} unit {scale:g}{unit} is not known")
    return (units["time"][0] * _TIME_UNITS[units["time"][1]],
            units["capacitance"][0] * _CAPACITANCE_UNITS[units["capacitance"][1]])


def parse_sta(text) -> StaTiming:
    """Units and the latest path of tcl/interop.tcl. Any other line, a warning among them, fails."""
    lines = _Lines(text, "OpenSTA")
    time_unit, capacitance_unit = _units(lines)
    start = lines.take(_START, "Startpoint").group(1)
    end = lines.take(_END, "Endpoint").group(1)
    lines.take(_GROUP, "Path Group: unconstrained")
    lines.take(_TYPE, "Path Type: max")
    lines.take(_BLANK, "a blank line")
    lines.take(_HEADING, "the column heading with Cap and Slew")
    lines.take(_DASHES, "a dashed rule")
    lines.take(_EXTERNAL, "input external delay")
    points = []
    while lines.peek() is not None and _POINT.match(lines.peek()):
        load, slew, _, time, edge, name, kind = lines.take(_POINT, "a path point").groups()
        points.append(StaPoint(name, kind, edge, float(time), float(slew), None if load is None else float(load)))
    arrival = float(lines.take(_ARRIVAL, "data arrival time").group(1))
    lines.take(_DASHES, "a dashed rule")
    lines.take(_UNCONSTRAINED, "(Path is unconstrained)")
    while lines.peek() == "":
        lines.index += 1
    lines.take(_DONE, "ipolate_done")
    lines.rest_blank()

    if not points or (points[0].name, points[0].kind) != (start, "in"):
        raise InteropError(f"OpenSTA: the path does not start at input {start}")
    if (points[-1].name, points[-1].kind) != (end, "out"):
        raise InteropError(f"OpenSTA: the path does not end at output {end}")
    if abs(points[-1].time - arrival) > 2e-6:
        raise InteropError(f"OpenSTA: data arrival {arrival} differs from {end} at {points[-1].time}")
    return StaTiming(time_unit, capacitance_unit, start, end, points, arrival)


def sta_figures(timing: StaTiming, netlist: Netlist):
    """Arrival in ps, slew at the binate input in ps and load on the output in fF."""
    names = [point.name for point in timing.points]
    pin = f"{UNDER_TEST}/{netlist.pin}"
    if timing.end != OUTPUT or pin not in names or names.index(pin) != len(names) - 3 \
            or not names[names.index(pin) - 1].startswith(f"{DRIVER}/"):
        raise InteropError(f"OpenSTA's path runs through {', '.join(names)}, expected {DRIVER}, {pin}, "
                           f"{UNDER_TEST} and {OUTPUT}")
    entry, exit_ = timing.points[-3], timing.points[-2]
    if exit_.load is None:
        raise InteropError(f"OpenSTA gives no load on {exit_.name}")
    picoseconds = timing.time_unit / 1e-12
    return (timing.arrival * picoseconds, entry.slew * picoseconds,
            exit_.load * timing.capacitance_unit / 1e-15)


# RUNS

def run_tool(command, folder, log_name, environment=None):
    folder = Path(folder)
    try:
        completed = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise InteropError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise InteropError(f"{command[0]} did not finish within {TIMEOUT} s") from None
    log = folder / log_name
    log.write_text(completed.stdout + (f"\n--- stderr\n{completed.stderr}" if completed.stderr else ""))
    if completed.returncode != 0:
        output = completed.stdout + completed.stderr
        errors = [line.strip() for line in output.splitlines() if "error" in line.lower()]
        detail = f": {errors[0]}" if errors else ""
        raise InteropError(f"{command[0]} ended with exit code {completed.returncode}{detail} (log {log})")
    if completed.stderr.strip():
        first = completed.stderr.strip().splitlines()[0]
        raise InteropError(f"{command[0]} wrote to stderr: {first} (log {log})")
    return completed.stdout, log


def time_netlist(label, library, netlist: Netlist, folder) -> Arrival:
    library = Path(library).resolve()
    if not library.is_file():
        raise InteropError(f"{library}: Liberty file is missing")
    drive_cell = driver_cell(netlist)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"{label}_{netlist.top}"

    script = folder / f"{stem}.abc"
    script.write_text(abc_script(library, netlist.path.resolve()))
    output, log = run_tool(["yosys-abc", "-f", script.name], folder, f"{stem}.abc.log")
    try:
        timing = parse_abc(output)
        if timing.source != library:
            raise InteropError(f"ABC read {timing.source}, not {library}")
        node = abc_node(timing, netlist, drive_cell)
    except InteropError as error:
        raise InteropError(f"{netlist.name} with {label}: {error} (log {log})") from None

    environment = dict(os.environ, IPOLATE_LIBERTY=str(library), IPOLATE_NETLIST=str(netlist.path.resolve()),
                       IPOLATE_TOP=netlist.top, IPOLATE_OUTPUT=OUTPUT)
    output, log = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], folder, f"{stem}.sta.log",
                           environment)
    try:
        sta, slew, load = sta_figures(parse_sta(output), netlist)
    except InteropError as error:
        raise InteropError(f"{netlist.name} with {label}: {error} (log {log})") from None

    # ABC prints the larger of the rise and fall loads to 0.1 fF. More in OpenSTA means a wire load.
    if load > node.load + 0.051:
        raise InteropError(f"{netlist.name} with {label}: OpenSTA puts {load:.3f} fF on the output, ABC at most "
                           f"{node.load} fF (log {log})")
    return Arrival(netlist.name, label, node.arrival, sta, slew, load, tuple(timing.notices))


def check(libraries, folder, netlists=NETLISTS) -> list[Arrival]:
    """ABC's and OpenSTA's arrival on every netlist with every (label, Liberty file)."""
    if not libraries or not netlists:
        raise InteropError("nothing to compare")
    return [time_netlist(label, library, netlist, folder) for label, library in libraries for netlist in netlists]


def table(arrivals) -> str:
    lines = [f"{'binate input':<13} {'library':<8} {'slew ps':>8} {'load fF':>8} {'ABC ps':>9} {'OpenSTA ps':>11} "
             f"{'diff %':>7}  verdict"]
    for row in arrivals:
        verdict = "within 1%" if row.within else "OUTSIDE 1%"
        lines.append(f"{row.netlist:<13} {row.library:<8} {row.slew:>8.1f} {row.load:>8.2f} {row.abc:>9.1f} "
                     f"{row.sta:>11.3f} {100 * row.difference:>+7.2f}  {verdict}")
    return "\n".join(lines)


# COMMAND

def library_paths(choice, corner, kit=None, merged=None):
    """(label, Liberty file) for each library asked for; our own is merged from liberty/CORNER first."""
    chosen = LIBRARIES if choice == "both" else (choice,)
    paths = []
    for label in chosen:
        if label == "kit":
            paths.append((label, (kit or Kit()).liberty(corner)))
        elif label == "own":
            out = Path(merged) if merged else MERGED / f"{corner}.lib"
            paths.append((label, write_merged(corner_files(corner), out, corner)))
        else:
            raise InteropError(f"unknown library {label}; known: {', '.join(LIBRARIES)}, both")
    return paths


def main(corner, choice="both"):
    Corner.from_name(corner)
    libraries = library_paths(choice, corner)
    for netlist in NETLISTS:
        driver_cell(netlist)

    run_id, folder = runs.new_run("abc")
    print(f"run {run_id}")
    with runs.guarded(folder):
        arrivals = check(libraries, folder)

    print(table(arrivals))
    notices = {(row.library, notice): None for row in arrivals for notice in row.notices}
    for library, notice in notices:
        print(f"ABC with {library}: {notice}")
    outside = [f"{row.netlist} ({row.library})" for row in arrivals if not row.within]
    if outside:
        print(f"ABC and OpenSTA differ by more than {LIMIT:.0%} on {', '.join(outside)}", file=sys.stderr)
        return 1
    return 0
