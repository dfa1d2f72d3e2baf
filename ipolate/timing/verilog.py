import bisect
import re
from dataclasses import dataclass
from pathlib import Path

from ..files import utf8_text

CONSTANTS = {"1'b0": 0, "1'b1": 1, "1'h0": 0, "1'h1": 1}
DIRECTIONS = ("input", "output")

_NAME = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
_MODULE = re.compile(rf"module\s+({_NAME})\s*(?:\((.*)\))?", re.S)
_DECLARATION = re.compile(rf"(input|output|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(.+)", re.S)
_INSTANCE = re.compile(rf"({_NAME})\s+({_NAME})\s*\((.*)\)", re.S)
_CONNECTION = re.compile(rf"\.({_NAME})\s*\((.*)\)", re.S)
_REFERENCE = re.compile(rf"({_NAME})(?:\s*\[\s*(\d+)\s*\])?")
_COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", re.S)


class VerilogError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    line: int
    pins: dict                    # pin to net name, to 0 or 1 for a constant, or to None where left open


@dataclass
class Netlist:
    path: Path
    top: str
    ports: dict                   # port bit to input or output, in declaration order
    instances: dict               # name to Instance, in file order


def _plain(name):
    """An escaped identifier without its backslash, so that it reads as OpenSTA names it."""
    return name[1:] if name.startswith("\\") else name


def _blank(match):
    return re.sub(r"[^\n]", " ", match.group(0))


def _statements(text):
    """(line, statement) of each statement, with the keyword endmodule as a statement of its own."""
    breaks = [index for index, character in enumerate(text) if character == "\n"]

    def line(index):
        return bisect.bisect_left(breaks, index) + 1

    position = 0
    for match in re.finditer(r";|\bendmodule\b", text + ";"):
        chunk = text[position:match.start()]
        if chunk.strip():
            yield line(position + len(chunk) - len(chunk.lstrip())), chunk.strip()
        if match.group(0) == "endmodule":
            yield line(match.start()), "endmodule"
        position = match.end()


class _Module:
    def __init__(self, path, name, line, header):
        self.path, self.name, self.line = path, name, line
        self.order = [_plain(port.strip()) for port in header.split(",") if port.strip()] if header else []
        self.directions = {}      # port name to direction
        self.widths = {}          # declared name to (msb, lsb), or None for a single bit
        self.instances = {}

    def fail(self, line, problem):
        raise VerilogError(f"{self.path} line {line}: {problem}")

    def declare(self, line, kind, msb, lsb, names):
        span = None if msb is None else (int(msb), int(lsb))
        for raw in (name.strip() for name in names.split(",")):
            if not re.fullmatch(_NAME, raw):
                self.fail(line, f"{kind} declaration: {raw!r} is not a name")
            name = _plain(raw)
            if name in self.widths and self.widths[name] != span:
                self.fail(line, f"{name} is declared twice with different widths")
            self.widths[name] = span
            if kind in DIRECTIONS:
                if name not in self.order:
                    self.fail(line, f"{kind} {name} is not in the port list of module {self.name}")
                if self.directions.get(name, kind) != kind:
                    self.fail(line, f"port {name} is declared both input and output")
                self.directions[name] = kind

    def reference(self, line, text):
        """Net name, constant or None of one connection."""
        text = text.strip()
        if not text:
            return None
        if text in CONSTANTS:
            return CONSTANTS[text]
        match = _REFERENCE.fullmatch(text)
        if match is None:
            self.fail(line, f"connection {text!r} is neither a net, a bit of a bus nor 1'b0 or 1'b1")
        name, bit = _plain(match.group(1)), match.group(2)
        if name not in self.widths:
            self.fail(line, f"net {name} is not declared")
        span = self.widths[name]
        if bit is None:
            if span is not None:
                self.fail(line, f"{name} is a bus of {abs(span[0] - span[1]) + 1} bits where one bit is expected")
            return name
        if span is None or not min(span) <= int(bit) <= max(span):
            self.fail(line, f"{name}[{bit}] lies outside the declaration of {name}")
        return f"{name}[{bit}]"

    def instance(self, line, cell, name, body):
        pins = {}
        for part in _split_connections(body):
            match = _CONNECTION.fullmatch(part.strip())
            if match is None:
                self.fail(line, f"instance {_plain(name)}: {part.strip()!r} is not a named connection .PIN(NET)")
            pin = _plain(match.group(1))
            if pin in pins:
                self.fail(line, f"instance {_plain(name)} connects pin {pin} twice")
            pins[pin] = self.reference(line, match.group(2))
        name = _plain(name)
        if name in self.instances:
            self.fail(line, f"instance {name} is named twice")
        self.instances[name] = Instance(name, _plain(cell), line, pins)

    def netlist(self):
        missing = [port for port in self.order if port not in self.directions]
        if missing:
            self.fail(self.line, f"port {', '.join(missing)} of module {self.name} has no direction")
        ports = {}
        for port in self.order:
            span = self.widths[port]
            bits = [port] if span is None else [f"{port}[{bit}]" for bit in _bits(span)]
            for bit in bits:
                ports[bit] = self.directions[port]
        return Netlist(self.path, self.name, ports, self.instances)


def _bits(span):
    msb, lsb = span
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def _split_connections(body):
    parts, depth, start = [], 0, 0
    for index, character in enumerate(body):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif character == "," and depth == 0:
            parts.append(body[start:index])
            start = index + 1
    parts.append(body[start:])
    return [part for part in parts if part.strip()]


def read_netlist(path, top):
    """The top module of a flat structural netlist, as Yosys writes it: declarations and cell instances
    with named connections. Any other statement fails with its line."""
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"netlist not found: {path}")
    text = _COMMENT.sub(_blank, utf8_text(path, VerilogError))
    modules, current = {}, None
    for line, statement in _statements(text):
        if current is None:
            match = _MODULE.fullmatch(statement)
            if match is None:
                raise VerilogError(f"{path} line {line}: {statement.split()[0]!r} outside a module")
            current = _Module(path, _plain(match.group(1)), line, match.group(2))
            if current.name in modules:
                current.fail(line, f"module {current.name} is defined twice")
            continue
        if statement == "endmodule":
            modules[current.name] = current
            current = None
            continue
        keyword = statement.split()[0]
        if keyword == "assign":
            current.fail(line, "assign statements are not handled; every net must be a cell pin or a port")
        if match := _DECLARATION.fullmatch(statement):
            current.declare(line, *match.groups())
            continue
        if match := _INSTANCE.fullmatch(statement):
            current.instance(line, *match.groups())
            continue
        current.fail(line, f"statement {statement.split()[0]!r} is not a declaration or a cell instance")
    if current is not None:
        current.fail(current.line, f"module {current.name} has no endmodule")
    if top not in modules:
        raise VerilogError(f"{path} holds no module {top} (modules: {', '.join(modules) or 'none'})")
    netlist = modules[top].netlist()
    for instance in netlist.instances.values():
        if instance.cell in modules:
            raise VerilogError(f"{path} line {instance.line}: instance {instance.name} is module {instance.cell} of "
                               "the same file; hierarchical netlists are not handled")
    return netlist
