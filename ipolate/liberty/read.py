import math
import os
import re
from dataclasses import dataclass, field

from ipolate.model import TABLE_KINDS, Table

_REQUIRED = object()


class LibertyError(ValueError):
    pass


class Quoted(str):
    """A value that was written between double quotes."""


@dataclass
class Group:
    kind: str
    args: list[str]
    attributes: list[tuple[str, object]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)
    line: int = 0
    source: str = "<text>"
    parent: "Group | None" = field(default=None, repr=False, compare=False)

    def title(self) -> str:
        return f"{self.kind} ({', '.join(self.args)})"

    def where(self) -> str:
        return f"{self.source}:{self.line}"

    def attribute(self, name: str, default=_REQUIRED):
        for key, value in self.attributes:
            if key == name and isinstance(value, str):
                return value
        if default is _REQUIRED:
            raise LibertyError(f"{self.where()}: {self.title()} has no attribute {name}")
        return default

    def complex(self, name: str, default=_REQUIRED):
        for key, value in self.attributes:
            if key == name and isinstance(value, list):
                return value
        if default is _REQUIRED:
            raise LibertyError(f"{self.where()}: {self.title()} has no complex attribute {name}")
        return default

    def group(self, kind: str, arg: str | None = None, default=_REQUIRED):
        for child in self.groups:
            if child.kind == kind and (arg is None or arg in child.args):
                return child
        if default is _REQUIRED:
            wanted = kind if arg is None else f'{kind} ("{arg}")'
            raise LibertyError(f"{self.where()}: {self.title()} has no group {wanted}")
        return default

    def groups_of(self, kind: str) -> list["Group"]:
        return [child for child in self.groups if child.kind == kind]

    def number(self, name: str) -> float:
        text = self.attribute(name)
        try:
            value = float(text)
        except ValueError:
            raise LibertyError(f"{self.where()}: {name} of {self.title()} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise LibertyError(f"{self.where()}: {name} of {self.title()} is not finite: {text!r}")
        return value


# TOKENS

_TOKEN = re.compile(r"""
      (?P<blank>[ \t\r\f\v]+|\\[ \t]*\r?\n)
    | (?P<newline>\n)
    | (?P<comment>/\*.*?\*/)
    | (?P<string>"(?:[^"\\\n]|\\.)*")
    | (?P<punct>[(){}:;,])
    | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
    | (?P<bad>.)
""", re.VERBOSE | re.DOTALL)

_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


@dataclass
class _Token:
    kind: str      # word, string or the punctuation character itself
    text: str
    line: int


def _tokens(text: str, source: str, first_line: int) -> list[_Token]:
    tokens = []
    line = first_line
    for match in _TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind == "word":
            tokens.append(_Token("word", value, line))
        elif kind == "punct":
            tokens.append(_Token(value, value, line))
        elif kind == "string":
            body = _CONTINUATION.sub("", value[1:-1])
            tokens.append(_Token("string", Quoted(body), line))
        elif kind == "bad":
            if value == '"':
                problem = "string is not closed on its line"
            elif text.startswith("/*", match.start()):
                problem = "comment is never closed"
            elif value == "\\":
                problem = "backslash is not followed by a line end"
            else:
                problem = f"unexpected character {value!r}"
            raise LibertyError(f"{source}:{line}: {problem}")
        line += value.count("\n")
    return tokens


# PARSER

class _Parser:
    def __init__(self, text: str, source: str, first_line: int):
        self.source = source
        self.tokens = _tokens(text, source, first_line)
        self.position = 0
        self.last_line = first_line + text.count("\n")

    def fail(self, token: _Token | None, problem: str):
        line = token.line if token is not None else self.last_line
        raise LibertyError(f"{self.source}:{line}: {problem}")

    def peek(self) -> _Token | None:
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self, what: str) -> _Token:
        token = self.peek()
        if token is None:
            self.fail(None, f"file ends where {what} was expected")
        self.position += 1
        return token

    def statements(self, group: Group, braced: bool):
        while True:
            token = self.peek()
            if token is None:
                if braced:
                    self.fail(None, f"{group.title()} from line {group.line} is never closed")
                return
            if token.kind == "}":
                if not braced:
                    self.fail(token, "unexpected '}'")
                self.position += 1
                if (following := self.peek()) is not None and following.kind == ";":
                    self.position += 1
                return
            if token.kind != "word":
                self.fail(token, f"expected an attribute or group name, found {token.text!r}")
            self.position += 1
            self.statement(group, token)

    def statement(self, group: Group, name: _Token):
        token = self.take(f"':' or '(' after {name.text}")
        if token.kind == ":":
            words = self.words()
            if not words:
                self.fail(self.peek(), f"attribute {name.text} has no value")
            end = self.peek()
            if end is None or end.kind != ";":
                found = "the end of the text" if end is None else f"{end.text!r} on line {end.line}"
                self.fail(name, f"expected ';' after attribute {name.text}, found {found}")
            self.position += 1
            group.attributes.append((name.text, words[0] if len(words) == 1 else " ".join(words)))
        elif token.kind == "(":
            args = self.arguments(name)
            following = self.peek()
            if following is not None and following.kind == "{":
                self.position += 1
                child = Group(name.text, args, line=name.line, source=self.source, parent=group)
                self.statements(child, braced=True)
                group.groups.append(child)
            else:
                if following is not None and following.kind == ";":
                    self.position += 1
                group.attributes.append((name.text, args))
        else:
            self.fail(token, f"expected ':' or '(' after {name.text}, found {token.text!r}")

    def words(self) -> list[str]:
        words = []
        while (token := self.peek()) is not None and token.kind in ("word", "string"):
            words.append(token.text)
            self.position += 1
        return words

    def arguments(self, name: _Token) -> list[str]:
        args = []
        token = self.peek()
        if token is not None and token.kind == ")":
            self.position += 1
            return args
        while True:
            words = self.words()
            if not words:
                self.fail(self.peek(), f"empty argument in {name.text} (...)")
            args.append(words[0] if len(words) == 1 else " ".join(words))
            token = self.take(f"',' or ')' in {name.text} (...)")
            if token.kind == ")":
                return args
            if token.kind != ",":
                self.fail(token, f"expected ',' or ')' in {name.text} (...), found {token.text!r}")


def parse_text(text: str, source: str = "<text>", first_line: int = 1) -> list[Group]:
    root = Group("", [], source=source)
    _Parser(text, source, first_line).statements(root, braced=False)
    if root.attributes:
        name = root.attributes[0][0]
        raise LibertyError(f"{source}: attribute {name} stands outside any group")
    for group in root.groups:
        group.parent = None
    return root.groups


def _single_library(groups: list[Group], source: str) -> Group:
    if len(groups) != 1 or groups[0].kind != "library":
        found = ", ".join(group.title() for group in groups) or "nothing"
        raise LibertyError(f"{source}: expected one library group, found {found}")
    return groups[0]


# FILES

_texts: dict[str, tuple[tuple[int, int], str]] = {}
_headers: dict[str, tuple[tuple[int, int], Group]] = {}


def _stamp(path: str) -> tuple[int, int]:
    try:
        status = os.stat(path)
    except OSError as error:
        raise LibertyError(f"{path}: cannot read Liberty file ({error.strerror})") from None
    return status.st_mtime_ns, status.st_size


def _text(path) -> tuple[str, str]:
    path = os.path.abspath(os.fspath(path))
    stamp = _stamp(path)
    cached = _texts.get(path)
    if cached is None or cached[0] != stamp:
        try:
            with open(path, encoding="latin-1") as handle:
                text = handle.read()
        except OSError as error:
            raise LibertyError(f"{path}: cannot read Liberty file ({error.strerror})") from None
        _texts[path] = (stamp, text)
        _headers.pop(path, None)
        return path, text
    return path, cached[1]


def read_library(path) -> Group:
    path, text = _text(path)
    return _single_library(parse_text(text, path), path)


_BLOCK = re.compile(r'"(?:[^"\\\n]|\\.)*"|/\*.*?\*/|[{}]|"|/\*', re.DOTALL)
_FIRST_CELL = re.compile(r"^[ \t]*cell[ \t]*\(", re.MULTILINE)


def _first_cell(text: str) -> int | None:
    # A head inside a string or comment cuts that token short, which leaves a
    # lone quote or comment opening as the last token before the head.
    position = 0
    for head in _FIRST_CELL.finditer(text):
        for token in _BLOCK.finditer(text, position, head.start()):
            if token.group() in ('"', "/*"):
                break
            position = token.end()
        else:
            return head.start()
    return None


def read_header(path) -> Group:
    path, text = _text(path)
    cached = _headers.get(path)
    if cached is not None and cached[0] == _texts[path][0]:
        return cached[1]

    # Cut before the first cell and close the library group by hand.
    first_cell = _first_cell(text)
    if first_cell is None:
        header = text
    else:
        header = text[:first_cell] + "\n}\n"
    library = _single_library(parse_text(header, path), path)
    library.groups = [group for group in library.groups if group.kind != "cell"]

    _headers[path] = (_texts[path][0], library)
    return library


_HEAD_BEFORE = re.compile(r'\bcell\s*\(\s*"?\Z')
_HEAD_AFTER = re.compile(r'"?\s*\)\s*\{')


def _cell_heads(text: str, cell_name: str) -> list[tuple[int, int]]:
    # A regular expression that starts with the keyword scans the file at
    # Python speed (0.2 s for the kit), so look for the name with str.find and
    # check the text around each hit.
    heads = []
    position = text.find(cell_name)
    while position >= 0:
        before = _HEAD_BEFORE.search(text, max(0, position - 64), position)
        after = _HEAD_AFTER.match(text, position + len(cell_name))
        commented = text.rfind("/*", 0, position) > text.rfind("*/", 0, position)
        if before is not None and after is not None and not commented:
            quotes = text[position - 1] == '"', text[position + len(cell_name)] == '"'
            if quotes[0] == quotes[1]:
                heads.append((before.start(), after.end()))
        position = text.find(cell_name, position + 1)
    return heads


def read_cell(path, cell_name: str) -> Group:
    path, text = _text(path)
    matches = _cell_heads(text, cell_name)
    if not matches:
        raise LibertyError(f"{path}: no cell {cell_name}")
    start = matches[0][0]
    line = text.count("\n", 0, start) + 1
    if len(matches) > 1:
        again = text.count("\n", 0, matches[1][0]) + 1
        raise LibertyError(f"{path}:{again}: cell {cell_name} is defined again (first at line {line})")

    # Brace matching skips strings and comments, where a brace is only text.
    depth = 0
    end = None
    for token in _BLOCK.finditer(text, matches[0][1] - 1):
        value = token.group()
        if value == "{":
            depth += 1
        elif value == "}":
            depth -= 1
            if depth == 0:
                end = token.end()
                break
        elif value in ('"', "/*"):
            bad_line = text.count("\n", 0, token.start()) + 1
            raise LibertyError(f"{path}:{bad_line}: unclosed string or comment in cell {cell_name}")
    if end is None:
        raise LibertyError(f"{path}:{line}: block of cell {cell_name} is never closed")

    groups = parse_text(text[start:end], path, line)
    if len(groups) != 1 or groups[0].kind != "cell":
        raise LibertyError(f"{path}:{line}: block of cell {cell_name} did not parse as one cell group")
    cell = groups[0]
    cell.parent = read_header(path)
    return cell


# HEADER

_TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
_CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
_RESISTANCE_UNITS = {"ohm": 1.0, "kohm": 1e3}


@dataclass
class DriverWaveform:
    name: str | None
    index_1: list[float]           # input_net_transition, library time unit
    index_2: list[float]           # normalized_voltage
    values: list[list[float]]      # time at values[i][j], library time unit


@dataclass
class Header:
    library: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: float               # seconds
    capacitance_unit: float        # farads
    voltage: float
    temperature: float
    default_operating_conditions: str
    driver_waveform: DriverWaveform | None
    resistance_unit: float | None = None     # ohms, from pulling_resistance_unit


_THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)


def _time_unit(group: Group) -> float:
    text = group.attribute("time_unit")
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", text)
    if match is None or match.group(2).lower() not in _TIME_UNITS:
        raise LibertyError(f"{group.where()}: time_unit {text!r} is not a known time unit")
    return float(match.group(1)) * _TIME_UNITS[match.group(2).lower()]


def _resistance_unit(group: Group) -> float | None:
    text = group.attribute("pulling_resistance_unit", None)
    if text is None:
        return None
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", text)
    if match is None or match.group(2).lower() not in _RESISTANCE_UNITS:
        raise LibertyError(f"{group.where()}: pulling_resistance_unit {text!r} is not a known resistance unit")
    return float(match.group(1)) * _RESISTANCE_UNITS[match.group(2).lower()]


def _capacitance_unit(group: Group) -> float:
    args = group.complex("capacitive_load_unit")
    if len(args) != 2 or args[1].lower() not in _CAPACITANCE_UNITS:
        raise LibertyError(f"{group.where()}: capacitive_load_unit {args} is not a known capacitance unit")
    try:
        scale = float(args[0])
    except ValueError:
        raise LibertyError(f"{group.where()}: capacitive_load_unit {args} has no numeric scale") from None
    return scale * _CAPACITANCE_UNITS[args[1].lower()]


def header_from_group(group: Group) -> Header:
    thresholds = {name: group.number(name) for name in _THRESHOLDS}
    for name, value in thresholds.items():
        if not 0.0 <= value <= 100.0:
            raise LibertyError(f"{group.where()}: {name} is {value}, outside 0 to 100")
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise LibertyError(f"{group.where()}: slew thresholds for {edge} run from {lower} to {upper}")
    derate = group.number("slew_derate_from_library")
    if derate <= 0.0:
        raise LibertyError(f"{group.where()}: slew_derate_from_library is {derate}, must be positive")

    corner = group.attribute("default_operating_conditions")
    conditions = group.group("operating_conditions", corner)

    waveforms = group.groups_of("normalized_driver_waveform")
    if len(waveforms) > 1:
        raise LibertyError(f"{group.where()}: {len(waveforms)} normalized_driver_waveform groups, expected at most one")
    waveform = None
    if waveforms:
        index_1, index_2, values = _indexed(
            waveforms[0], group, ("input_net_transition", "normalized_voltage"))
        waveform = DriverWaveform(waveforms[0].attribute("driver_waveform_name", None), index_1, index_2, values)

    return Header(
        library=group.args[0] if group.args else "",
        **thresholds,
        slew_derate_from_library=derate,
        time_unit=_time_unit(group),
        capacitance_unit=_capacitance_unit(group),
        voltage=conditions.number("voltage"),
        temperature=conditions.number("temperature"),
        default_operating_conditions=corner,
        driver_waveform=waveform,
        resistance_unit=_resistance_unit(group),
    )


# TABLES

def _numbers(group: Group, name: str, args: list[str]) -> list[float]:
    fields = [item for arg in args for item in re.split(r"[\s,]+", arg.strip()) if item]
    try:
        numbers = [float(item) for item in fields]
    except ValueError:
        raise LibertyError(f"{group.where()}: {name} of {group.title()} holds a non-number") from None
    if not numbers or not all(math.isfinite(number) for number in numbers):
        raise LibertyError(f"{group.where()}: {name} of {group.title()} is empty or not finite")
    return numbers


def _library_of(group: Group) -> Group | None:
    while group is not None and group.kind != "library":
        group = group.parent
    return group


def _indexed(group: Group, header: Group | None, variables: tuple[str, str]):
    if not group.args:
        raise LibertyError(f"{group.where()}: {group.kind} names no template, so its variable order is unknown")
    if header is None:
        raise LibertyError(f"{group.where()}: {group.title()} needs the library header for its template")
    template = header.group("lu_table_template", group.args[0])
    order = (template.attribute("variable_1", None), template.attribute("variable_2", None))
    if order not in (variables, variables[::-1]):
        raise LibertyError(
            f"{template.where()}: template {group.args[0]} has variables {order}, expected {variables}")

    axes = []
    for name in ("index_1", "index_2"):
        args = group.complex(name, None)
        if args is None:
            args = template.complex(name, None)
        if args is None:
            raise LibertyError(f"{group.where()}: {group.title()} has no {name}, nor has its template")
        axis = _numbers(group, name, args)
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise LibertyError(f"{group.where()}: {name} of {group.title()} is not increasing")
        axes.append(axis)

    rows = [_numbers(group, "values", [row]) for row in group.complex("values")]
    if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
        shape = f"{len(rows)} rows of {sorted({len(row) for row in rows})}"
        raise LibertyError(
            f"{group.where()}: values of {group.title()} are {shape}, index is {len(axes[0])} by {len(axes[1])}")

    if order == variables:
        return axes[0], axes[1], rows
    return axes[1], axes[0], [list(column) for column in zip(*rows)]


def table_from_group(group: Group, header_group: Group | None = None) -> Table:
    header = header_group if header_group is not None else _library_of(group)
    index_1, index_2, values = _indexed(
        group, header, ("input_net_transition", "total_output_net_capacitance"))
    return Table(index_1=index_1, index_2=index_2, values=values)


_CONSTRAINT_TYPES = ("setup_", "hold_", "recovery_", "removal_", "skew_", "non_seq_", "nochange_",
                     "min_pulse_width", "minimum_period")


def _pin(cell_group: Group, name: str) -> Group:
    for pin in cell_group.groups_of("pin"):
        if name in pin.args:
            return pin
    raise LibertyError(f"{cell_group.where()}: {cell_group.title()} has no pin {name}")


def _same_expression(first: str, second: str) -> bool:
    return re.sub(r"\s+", "", first) == re.sub(r"\s+", "", second)


def kit_table(cell_group: Group, header_group: Group | None, output_pin: str, related_pin: str, kind: str,
              timing_sense: str | None = None, when: str | None = None) -> Table:
    if kind not in TABLE_KINDS:
        raise LibertyError(f"unknown table kind {kind}, expected one of {', '.join(TABLE_KINDS)}")
    pin = _pin(cell_group, output_pin)

    matches = []
    for timing in pin.groups_of("timing"):
        if timing.attribute("timing_type", "combinational").startswith(_CONSTRAINT_TYPES):
            continue
        if related_pin not in timing.attribute("related_pin", "").split():
            continue
        if timing_sense is not None and timing.attribute("timing_sense", None) != timing_sense:
            continue
        if when is not None and not _same_expression(timing.attribute("when", ""), when):
            continue
        matches.append(timing)

    arc = f"{cell_group.args[0] if cell_group.args else '?'} {related_pin} to {output_pin}"
    if timing_sense is not None:
        arc += f" {timing_sense}"
    if when is not None:
        arc += f" when {when}"
    if not matches:
        raise LibertyError(f"{pin.where()}: no timing group for {arc}")
    if len(matches) > 1:
        lines = ", ".join(str(timing.line) for timing in matches)
        raise LibertyError(f"{pin.where()}: timing groups at lines {lines} all match {arc}")

    table = matches[0].group(kind, default=None)
    if table is None:
        raise LibertyError(f"{matches[0].where()}: timing group for {arc} has no {kind} table")
    return table_from_group(table, header_group)


# CELLS

def cell_function(cell_group: Group, output_pin: str) -> str:
    return _pin(cell_group, output_pin).attribute("function").strip()


def cell_pins(cell_group: Group) -> tuple[list[str], list[str]]:
    inputs, outputs = [], []
    for pin in cell_group.groups_of("pin"):
        direction = pin.attribute("direction")
        if direction == "input":
            inputs.extend(pin.args)
        elif direction == "output":
            outputs.extend(pin.args)
        else:
            raise LibertyError(f"{pin.where()}: {pin.title()} has direction {direction}, not input or output")
    return inputs, outputs


def cell_area(cell_group: Group) -> float:
    return cell_group.number("area")


# TIMING ARCS

@dataclass
class LibertyArc:
    cell: str
    output_pin: str
    related_pin: str
    timing_sense: str
    when: str | None
    line: int                      # of the timing group
    tables: dict[str, Table]       # by kind, each of TABLE_KINDS


def timing_arcs(cell_group: Group, header_group: Group | None = None) -> list[LibertyArc]:
    """Every combinational timing group of the cell, split by related pin, with its four tables."""
    cell = cell_group.args[0] if cell_group.args else "?"
    arcs = []
    for pin in cell_group.groups_of("pin"):
        if pin.attribute("direction", None) != "output":
            continue
        for timing in pin.groups_of("timing"):
            if timing.attribute("timing_type", "combinational").startswith(_CONSTRAINT_TYPES):
                continue
            sense = timing.attribute("timing_sense", None)
            if sense is None:
                raise LibertyError(f"{timing.where()}: timing group of {cell} pin {pin.args[0]} has no timing_sense")
            tables = {}
            for kind in TABLE_KINDS:
                group = timing.group(kind, default=None)
                if group is None:
                    raise LibertyError(f"{timing.where()}: timing group of {cell} pin {pin.args[0]} has no {kind}")
                tables[kind] = table_from_group(group, header_group)
            when = timing.attribute("when", None)
            for related in timing.attribute("related_pin").split():
                for name in pin.args:
                    arcs.append(LibertyArc(cell, name, related, sense, when, timing.line, tables))
    if not arcs:
        raise LibertyError(f"{cell_group.where()}: {cell} has no combinational timing group")
    return arcs
