import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .spef import write_spef

SCRIPT = Path(__file__).resolve().parent.parent / "tcl" / "dcalc.tcl"
STUDY_SCRIPT = Path(__file__).resolve().parent.parent / "tcl" / "study.tcl"
STUDY_TOP = "study"
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi")
TOP = "ipolate_top"
INSTANCE = "u0"
DIGITS = 6
EDGES = {"^": "rise", "v": "fall"}

# REPORT_DCALC LINES
_NUMBER = r"(-?\d+\.\d+)"
_REQUEST = re.compile(r"^ipolate_request (\S+)$")
_DONE = re.compile(r"^ipolate_done$")
_LIBRARY = re.compile(r"^Library: (\S+)$")
_CELL = re.compile(r"^Cell: (\S+)$")
_SENSE = re.compile(r"^Arc sense: (\S+)$")
_TYPE = re.compile(r"^Arc type: (\S+)$")
_ARC = re.compile(r"^(\S+) ([v^]) -> (\S+) ([v^])$")
_PI = re.compile(rf"^Pi model C2={_NUMBER} Rpi={_NUMBER} C1={_NUMBER}, Ceff={_NUMBER}$")
_PVT = re.compile(rf"^P = {_NUMBER} V = {_NUMBER} T = {_NUMBER}$")
_ROW_AXIS = re.compile(rf"^-+ (\S+) = {_NUMBER}$")
_COLUMN_AXIS = re.compile(rf"^\|\s+(\S+) = {_NUMBER}$")
_COLUMNS = re.compile(rf"^\|\s+{_NUMBER}\s+{_NUMBER}$")
_RULE = re.compile(r"^v\s+-+$")
_ROW = re.compile(rf"^{_NUMBER} \|\s+{_NUMBER}\s+{_NUMBER}$")
_TABLE_VALUE = re.compile(rf"^Table value = {_NUMBER}$")
_SCALE = re.compile(rf"^PVT scale factor = {_NUMBER}$")
_DELAY = re.compile(rf"^Delay = {_NUMBER}$")
_SLEW = re.compile(rf"^Slew = {_NUMBER}$")
_DRIVER_SLEW = re.compile(rf"^Driver waveform slew = {_NUMBER}$")
_DOTS = re.compile(r"^\.+$")


# REPORT_CHECKS LINES
_PATH = re.compile(r"^ipolate_path (\S+)$")
_NO_PATHS = re.compile(r"^No paths found\.$")
_START = re.compile(r"^Startpoint: (\S+) \(input port\)$")
_END = re.compile(r"^Endpoint: (\S+) \(output port\)$")
_GROUP = re.compile(r"^Path Group: unconstrained$")
_PATH_TYPE = re.compile(r"^Path Type: max$")
_HEADING = re.compile(r"^\s+Slew\s+Delay\s+Time\s+Description$")
_DASHES = re.compile(r"^-+$")
_BLANK = re.compile(r"^$")
_EXTERNAL = re.compile(rf"^\s*{_NUMBER}\s+{_NUMBER} ([v^]) input external delay$")
_POINT = re.compile(rf"^\s*{_NUMBER}\s+{_NUMBER}\s+{_NUMBER} ([v^]) (\S+) \((.+)\)$")
_ARRIVAL = re.compile(rf"^\s*{_NUMBER}\s+data arrival time$")
_UNCONSTRAINED = re.compile(r"^\(Path is unconstrained\)$")


class StaError(RuntimeError):
    pass


@dataclass
class PrintedTable:
    row_variable: str             # as OpenSTA prints the bracket, rows first
    row_value: float
    column_variable: str
    column_value: float
    rows: tuple[float, float]
    columns: tuple[float, float]
    values: tuple[tuple[float, float], tuple[float, float]]
    table_value: float
    scale: float


@dataclass
class DcalcArc:
    library: str
    cell: str
    sense: str
    arc_type: str
    from_pin: str
    from_edge: str                # rise or fall
    to_pin: str
    to_edge: str
    pi: tuple[float, float, float, float] | None    # C2 (near), Rpi, C1 (far), Ceff
    delay: float
    slew: float
    driver_waveform_slew: float | None
    delay_table: PrintedTable
    slew_table: PrintedTable


@dataclass
class Request:
    key: str                      # no spaces
    related_pin: str
    output_pin: str
    slew: float                   # library time unit
    net: object                   # nets.Net
    arcs: list[DcalcArc] = field(default_factory=list)


# PARSER

class _Lines:
    def __init__(self, text):
        self.lines = text.splitlines()
        self.index = 0

    def fail(self, problem):
        where = f"line {self.index + 1}" if self.index < len(self.lines) else "the end"
        shown = f": {self.lines[self.index]!r}" if self.index < len(self.lines) else ""
        raise StaError(f"report_dcalc output, {where}: {problem}{shown}")

    def peek(self):
        return self.lines[self.index] if self.index < len(self.lines) else None

    def take(self, pattern, what):
        line = self.peek()
        match = pattern.match(line) if line is not None else None
        if match is None:
            self.fail(f"expected {what}")
        self.index += 1
        return match

    def numbers(self, pattern, what):
        return tuple(float(value) for value in self.take(pattern, what).groups())

    def skip_blank(self):
        while self.peek() is not None and not self.peek().strip():
            self.index += 1


def path_head(lines):
    """The lines of a report_checks path from its group to the input's external delay, which is returned."""
    lines.take(_GROUP, "Path Group: unconstrained")
    lines.take(_PATH_TYPE, "Path Type: max")
    lines.take(_BLANK, "a blank line after Path Type")
    lines.take(_HEADING, "the column heading")
    lines.take(_DASHES, "a dashed rule")
    return lines.take(_EXTERNAL, "input external delay")


def _printed_table(lines):
    row_variable, row_value = lines.take(_ROW_AXIS, "the row axis of a table").groups()
    column_variable, column_value = lines.take(_COLUMN_AXIS, "the column axis of a table").groups()
    columns = lines.numbers(_COLUMNS, "two column breakpoints")
    lines.take(_RULE, "the rule under the column breakpoints")
    first = lines.numbers(_ROW, "a table row")
    second = lines.numbers(_ROW, "a table row")
    table_value = lines.numbers(_TABLE_VALUE, "Table value")[0]
    scale = lines.numbers(_SCALE, "PVT scale factor")[0]
    return PrintedTable(row_variable, float(row_value), column_variable, float(column_value), (first[0], second[0]),
                        columns, (first[1:], second[1:]), table_value, scale)


def _arc(lines, library, cell, sense, arc_type, driver_slew_printed=True):
    from_pin, from_edge, to_pin, to_edge = lines.take(_ARC, "an arc such as 'A ^ -> Y v'").groups()
    pi = None
    if lines.peek() is not None and lines.peek().startswith("Pi model"):
        pi = lines.numbers(_PI, "the pi model line")
    lines.numbers(_PVT, "the P V T line")
    delay_table = _printed_table(lines)
    delay = lines.numbers(_DELAY, "Delay")[0]
    lines.take(re.compile(r"^$"), "a blank line after Delay")
    slew_table = _printed_table(lines)
    slew = lines.numbers(_SLEW, "Slew")[0]
    driver_slew = None
    if driver_slew_printed:
        driver_slew = lines.numbers(_DRIVER_SLEW, "Driver waveform slew")[0]
    lines.take(re.compile(r"^$"), "a blank line after the slew")
    lines.take(_DOTS, "the dotted line that ends an arc")
    lines.take(re.compile(r"^$"), "a blank line after the dotted line")
    return DcalcArc(library, cell, sense, arc_type, from_pin, EDGES[from_edge], to_pin, EDGES[to_edge], pi,
                    delay, slew, driver_slew, delay_table, slew_table)


def _request_arcs(lines, key, driver_slew_printed=True):
    """Every arc that report_dcalc prints for one request, grouped under their library and cell lines."""
    arcs = []
    while lines.peek() is not None and _LIBRARY.match(lines.peek()):
        library = lines.take(_LIBRARY, "Library").group(1)
        cell = lines.take(_CELL, "Cell").group(1)
        sense = lines.take(_SENSE, "Arc sense").group(1)
        arc_type = lines.take(_TYPE, "Arc type").group(1)
        arcs.append(_arc(lines, library, cell, sense, arc_type, driver_slew_printed))
        while lines.peek() is not None and _ARC.match(lines.peek()):
            arcs.append(_arc(lines, library, cell, sense, arc_type, driver_slew_printed))
    if not arcs:
        lines.fail(f"request {key} has no arc")
    return arcs


def _request_keys(lines):
    """Key of each request up to ipolate_done, which must end the session."""
    while True:
        line = lines.peek()
        if line is None:
            lines.fail("ipolate_done is missing, so the session did not finish")
        if _DONE.match(line):
            lines.index += 1
            return
        yield lines.take(_REQUEST, "ipolate_request KEY").group(1)


def parse_dcalc(text):
    """Arcs of each request, by key, from the output of tcl/dcalc.tcl. Any line not understood fails."""
    lines = _Lines(text)
    reports = {}
    for key in _request_keys(lines):
        if key in reports:
            lines.fail(f"request {key} is reported twice")
        reports[key] = _request_arcs(lines, key)
    if lines.peek() is not None:
        lines.fail("text after ipolate_done")
    return reports


# CHECKS OF THE NET THAT OPENSTA SAW

def _near(printed, expected):
    return abs(printed - expected) <= 10.0 ** -DIGITS + 1e-4 * abs(expected)


def check_pi(request, arc, header):
    """OpenSTA's pi model against the net's own moments, in the library's units."""
    if arc.pi is None:
        raise StaError(f"request {request.key}: OpenSTA printed no pi model, so no SPEF was applied")
    near, resistance, far = request.net.pi_model()
    expected = (near / header.capacitance_unit, resistance / header.resistance_unit, far / header.capacitance_unit)
    printed = arc.pi[:3]
    if not all(_near(value, want) for value, want in zip(printed, expected)):
        shown = ", ".join(f"{name} {value:g} (net {want:.6g})"
                          for name, value, want in zip(("C2", "Rpi", "C1"), printed, expected))
        raise StaError(f"request {request.key}: OpenSTA's pi model differs from the net written: {shown}")


# SESSION

def run_script(script, libraries, variables, run_dir, log_name, error=StaError):
    """Output of OpenSTA on a Tcl script, given the Liberty files and further IPOLATE_ variables."""
    environment = dict(os.environ, IPOLATE_LIBERTY="\n".join(str(Path(path).resolve()) for path in libraries),
                       **variables)
    try:
        completed = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=run_dir,
                                   env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as exception:
        raise error("sta (OpenSTA) is not on PATH") from exception
    log = Path(run_dir) / log_name
    log.write_text(completed.stdout)
    if completed.returncode != 0:
        errors = [line.strip() for line in completed.stdout.splitlines() if "error" in line.lower()]
        detail = "; ".join(errors[:3]) or f"exit code {completed.returncode}"
        raise error(f"OpenSTA failed: {detail} (log {log})")
    return completed.stdout, log


def verilog_top(cell, inputs, outputs):
    ports = inputs + outputs
    lines = [f"module {TOP} ({', '.join(ports)});"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {name};" for name in outputs]
    connections = ", ".join(f".{name}({name})" for name in ports)
    lines += [f"  {cell} {INSTANCE} ({connections});", "endmodule", ""]
    return "\n".join(lines)


def run_dcalc(libraries, cell, inputs, outputs, requests, run_dir, header, units):
    """One OpenSTA session for a batch of requests on one cell; fills each request's arcs."""
    run_dir = Path(run_dir).resolve()
    spef_dir = run_dir / "spef"
    spef_dir.mkdir(parents=True, exist_ok=True)
    verilog = run_dir / "top.v"
    verilog.write_text(verilog_top(cell, inputs, outputs))
    ports = {name: "I" for name in inputs} | {name: "O" for name in outputs}

    lines = []
    for request in requests:
        if not re.fullmatch(r"[\w.-]+", request.key):
            raise StaError(f"request key {request.key!r} must be a single word")
        spef = write_spef(spef_dir / f"{request.key}.spef", TOP, ports, request.output_pin,
                          f"{INSTANCE}:{request.output_pin}", request.net, units)
        lines.append(f"{request.key} {TOP} {verilog.name} {spef.relative_to(run_dir)} {request.slew:.9g} "
                     f"{request.related_pin} {request.output_pin}")
    requests_file = run_dir / "requests.txt"
    requests_file.write_text("\n".join(lines) + "\n")

    output, log = run_script(SCRIPT, libraries, {"IPOLATE_REQUESTS": str(requests_file)}, run_dir,
                             "dcalc.sta.log")
    try:
        reports = parse_dcalc(output)
    except StaError as error:
        raise StaError(f"{error} (log {log})") from None

    missing = [request.key for request in requests if request.key not in reports]
    if missing or len(reports) != len(requests):
        raise StaError(f"OpenSTA reported {len(reports)} of {len(requests)} requests (log {log})")
    for request in requests:
        request.arcs = reports[request.key]
        for arc in request.arcs:
            if (arc.cell, arc.from_pin, arc.to_pin) != (cell, request.related_pin, request.output_pin):
                raise StaError(f"request {request.key}: OpenSTA reported {arc.cell} {arc.from_pin} to "
                               f"{arc.to_pin} (log {log})")
            check_pi(request, arc, header)
    return requests


# STUDY SESSIONS

@dataclass
class PinTiming:
    edge: str                     # rise or fall
    arrival: float                # library time unit, from the input's threshold crossing
    slew: float


@dataclass
class StudyRequest:
    key: str                      # no spaces
    related_pin: str
    output_pin: str
    side_levels: dict             # pin to 0 or 1, tied in the netlist
    sense: str
    input_edge: str
    output_edge: str
    slew: float                   # library time unit
    net: object                   # nets.Net


@dataclass
class StudyResult:
    arcs: list[DcalcArc]
    driver: PinTiming | None      # None where OpenSTA found no path
    far: PinTiming | None

    def arc_of(self, request):
        matches = [arc for arc in self.arcs if (arc.sense, arc.from_edge, arc.to_edge) ==
                   (request.sense, request.input_edge, request.output_edge)]
        if len(matches) != 1:
            raise StaError(f"request {request.key}: report_dcalc gives {len(matches)} {request.sense} arcs "
                           f"{request.input_edge} to {request.output_edge}, expected one")
        return matches[0]


def study_verilog(cell, requests, inputs):
    """One instance a request, each with its own input and output port and its side inputs tied."""
    ports = [name for index in range(1, len(requests) + 1) for name in (f"i{index}", f"o{index}")]
    lines = [f"module {STUDY_TOP} ({', '.join(ports)});"]
    for index, request in enumerate(requests, 1):
        lines += [f"  input i{index};", f"  output o{index};"]
        connections = [f".{request.related_pin}(i{index})"]
        for pin in inputs:
            if pin == request.related_pin:
                continue
            if pin not in request.side_levels:
                raise StaError(f"request {request.key}: no level for side input {pin}")
            connections.append(f".{pin}(1'b{int(request.side_levels[pin])})")
        connections.append(f".{request.output_pin}(o{index})")
        lines.append(f"  {cell} u{index} ({', '.join(connections)});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def _path(lines, key, input_port, output_port, instance, output_pin):
    """Driver pin and far end of one report_checks path, or None for 'No paths found.'"""
    if lines.peek() is not None and _NO_PATHS.match(lines.peek()):
        lines.index += 1
        return None, None
    if lines.take(_START, "Startpoint").group(1) != input_port:
        lines.fail(f"request {key}: path does not start at {input_port}")
    if lines.take(_END, "Endpoint").group(1) != output_port:
        lines.fail(f"request {key}: path does not end at {output_port}")
    path_head(lines)
    points = {}
    while lines.peek() is not None and _POINT.match(lines.peek()):
        slew, _, arrival, edge, name, kind = lines.take(_POINT, "a path point").groups()
        points[name] = (kind, PinTiming(EDGES[edge], float(arrival), float(slew)))
    arrival = lines.numbers(_ARRIVAL, "data arrival time")[0]
    lines.take(_DASHES, "a dashed rule")
    lines.take(_UNCONSTRAINED, "(Path is unconstrained)")
    while lines.peek() == "":
        lines.index += 1
    expected = [input_port, f"{instance}/{output_pin}", output_port]
    if list(points) != expected:
        lines.fail(f"request {key}: path runs through {', '.join(points)}, expected {', '.join(expected)}")
    if points[input_port][0] != "in" or points[output_port][0] != "out":
        lines.fail(f"request {key}: the path's ports are not marked (in) and (out)")
    far = points[output_port][1]
    if abs(far.arrival - arrival) > 10.0 ** -DIGITS:
        lines.fail(f"request {key}: data arrival {arrival} differs from {output_port} at {far.arrival}")
    if points[input_port][1].arrival != 0.0:
        lines.fail(f"request {key}: the input arrives at {points[input_port][1].arrival}, not 0")
    return points[expected[1]][1], far


def parse_study(text, requests, calculator="dmp_ceff_elmore"):
    """StudyResult of each request, by key, from the output of tcl/study.tcl.

    Any line not understood fails, and so does any warning."""
    lines = _Lines(text)
    by_key = {request.key: (index, request) for index, request in enumerate(requests, 1)}
    results = {}
    for key in _request_keys(lines):
        if key not in by_key or key in results:
            lines.fail(f"request {key} is unknown or reported twice")
        index, request = by_key[key]
        # arnoldi prints no driver waveform slew
        arcs = _request_arcs(lines, key, calculator != "arnoldi")
        for arc in arcs:
            if (arc.from_pin, arc.to_pin) != (request.related_pin, request.output_pin):
                lines.fail(f"request {key}: report_dcalc gives an arc {arc.from_pin} to {arc.to_pin}, expected "
                           f"{request.related_pin} to {request.output_pin}")
        if lines.take(_PATH, "ipolate_path KEY").group(1) != key:
            lines.fail(f"the path does not belong to request {key}")
        driver, far = _path(lines, key, f"i{index}", f"o{index}", f"u{index}", request.output_pin)
        results[key] = StudyResult(arcs, driver, far)
        for where, timing in (("driver pin", driver), ("far end", far)):
            if timing is not None and timing.edge != request.output_edge:
                lines.fail(f"request {key}: the {where} has a {timing.edge} edge, expected {request.output_edge}")
    if lines.peek() is not None:
        lines.fail("text after ipolate_done")
    missing = [request.key for request in requests if request.key not in results]
    if missing:
        raise StaError(f"OpenSTA reported {len(results)} of {len(requests)} requests; first missing {missing[0]}")
    return results


def write_study_inputs(cell, inputs, requests, folder, units):
    """Netlist, SPEF and request file of one cell's study session, shared by every library and calculator."""
    from .spef import spef_nets_text
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ports = {}
    entries = []
    lines = []
    for index, request in enumerate(requests, 1):
        if not re.fullmatch(r"[\w.-]+", request.key):
            raise StaError(f"request key {request.key!r} must be a single word")
        ports[f"i{index}"] = "I"
        ports[f"o{index}"] = "O"
        entries.append((f"o{index}", f"u{index}:{request.output_pin}", request.net))
        lines.append(f"{request.key} u{index} {request.related_pin} {request.output_pin} i{index} o{index} "
                     f"{request.slew:.9g} {request.sense} {request.input_edge} {request.output_edge}")
    (folder / "study.v").write_text(study_verilog(cell, requests, inputs))
    (folder / "study.spef").write_text(spef_nets_text(STUDY_TOP, ports, entries, units))
    (folder / "requests.txt").write_text("\n".join(lines) + "\n")
    return folder


def run_study(libraries, calculator, folder, requests, header, log_name):
    """One OpenSTA session on the inputs that write_study_inputs left in folder."""
    if calculator not in CALCULATORS:
        raise StaError(f"unknown delay calculator {calculator}; known: {', '.join(CALCULATORS)}")
    folder = Path(folder)
    for name in ("study.v", "study.spef", "requests.txt"):
        if not (folder / name).is_file():
            raise StaError(f"{folder / name} is missing")
    variables = {"IPOLATE_VERILOG": "study.v", "IPOLATE_TOP": STUDY_TOP, "IPOLATE_SPEF": "study.spef",
                 "IPOLATE_CALCULATOR": calculator, "IPOLATE_REQUESTS": "requests.txt"}
    output, log = run_script(STUDY_SCRIPT, libraries, variables, folder, log_name)
    warnings = [line for line in output.splitlines() if re.match(r"^(Warning|Error)\b", line)]
    if warnings:
        raise StaError(f"OpenSTA {calculator}: {warnings[0]} ({len(warnings)} warnings or errors, log {log})")
    try:
        return parse_study(output, requests, calculator)
    except StaError as error:
        raise StaError(f"{error} (log {log})") from None
