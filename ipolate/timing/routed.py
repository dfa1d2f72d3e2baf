from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from .. import files
from . import nets

_UNITS = {"T_UNIT": {"NS": 1e-9, "PS": 1e-12}, "C_UNIT": {"PF": 1e-12, "FF": 1e-15},
          "R_UNIT": {"OHM": 1.0, "KOHM": 1e3}}
_HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
           "*DELIMITER", "*BUS_DELIMITER", "*L_UNIT")


_PORT_DIRECTION = {"I": "O", "O": "I", "B": "B"}     # a port's direction, and its pin's on the net


class RoutedError(ValueError):
    pass


@dataclass
class RoutedNet:
    name: str
    total: float                              # F, as the D_NET line gives it
    pins: list = field(default_factory=list)  # (pin, direction I or O, cell or None)
    capacitance: dict = field(default_factory=dict)     # node to F, coupling grounded at this net's node
    resistors: list = field(default_factory=list)       # (node, node, ohm)

    @property
    def driver(self):
        drivers = [pin for pin in self.pins if pin[1] == "O"]
        if not drivers:
            raise RoutedError(f"net {self.name} has no driving pin, expected one")
        if len(drivers) > 1:
            raise RoutedError(f"net {self.name} has {len(drivers)} driving pins "
                              f"({', '.join(pin for pin, _, _ in drivers)}), expected one")
        return drivers[0]

    @property
    def sinks(self):
        return [pin for pin in self.pins if pin[1] == "I"]


# READER

class _Reader:
    def __init__(self, path):
        self.path = path
        self.units = {}
        self.names = {}
        self.found = {}
        self.net = None
        self.section = None

    def name(self, word):
        head, _, tail = word.partition(":")
        head = self.names.get(head, head) if head.startswith("*") else head
        return f"{head}:{tail}" if tail else head

    def line(self, words, fail):
        keyword = words[0]
        if keyword[1:] in _UNITS:
            unit = keyword[1:]
            if len(words) != 3 or words[2] not in _UNITS[unit]:
                fail(f"{keyword} is not understood")
            self.units[unit] = float(words[1]) * _UNITS[unit][words[2]]
        elif keyword in _HEADER:
            pass
        elif keyword in ("*NAME_MAP", "*PORTS"):
            self.section = keyword
        elif keyword == "*D_NET":
            if self.net is not None:
                fail("a net begins before the last one ended")
            if len(words) != 3:
                fail("a D_NET line needs a name and a total capacitance")
            missing = [unit for unit in _UNITS if unit not in self.units]
            if missing:
                fail(f"no {', '.join(missing)} before the first net")
            self.net = RoutedNet(self.name(words[1]), float(words[2]) * self.units["C_UNIT"])
            self.section = None
        elif keyword in ("*CONN", "*CAP", "*RES"):
            if self.net is None:
                fail(f"{keyword} outside a net")
            self.section = keyword
        elif keyword == "*END":
            if self.net is None:
                fail("*END outside a net")
            self.found[self.net.name] = self.net
            self.net = None
            self.section = None
        elif self.section == "*NAME_MAP":
            if len(words) != 2 or not keyword.startswith("*"):
                fail("a NAME_MAP line needs an index and a name")
            self.names[keyword] = words[1]
        elif self.section == "*PORTS":
            pass
        elif self.section == "*CONN":
            self.connection(words, fail)
        elif self.section == "*CAP":
            if len(words) not in (3, 4):
                fail("a CAP line needs one or two nodes and a value")
            value = float(words[-1]) * self.units["C_UNIT"]
            own = [node for node in map(self.name, words[1:-1]) if _on_net(node, self.net)]
            if not own:
                fail(f"no node of net {self.net.name} on the line")
            self.net.capacitance[own[0]] = self.net.capacitance.get(own[0], 0.0) + value
        elif self.section == "*RES":
            if len(words) != 4:
                fail("a RES line needs two nodes and a value")
            self.net.resistors.append((self.name(words[1]), self.name(words[2]),
                                       float(words[3]) * self.units["R_UNIT"]))
        else:
            fail("line outside any section")

    def connection(self, words, fail):
        keyword = words[0]
        if keyword not in ("*I", "*P") or len(words) < 3 or words[2] not in _PORT_DIRECTION:
            fail("a CONN line needs *I or *P, a pin and a direction")
        cell = None
        if "*D" in words:
            if words.index("*D") + 1 >= len(words):
                fail("*D names no cell")
            cell = words[words.index("*D") + 1]
        if keyword == "*P" and cell is not None:
            fail("a port has no cell")
        # A port that is an input drives the net
        direction = words[2] if keyword == "*I" else _PORT_DIRECTION[words[2]]
        self.net.pins.append((self.name(words[1]), direction, cell))


def read_spef(path):
    """Nets of a routed SPEF by name, with NAME_MAP names restored and the units applied."""
    path = Path(path)
    if not path.is_file():
        raise RoutedError(f"{path} is missing")
    reader = _Reader(path)
    for number, raw in enumerate(files.utf8_text(path, RoutedError).splitlines(), 1):
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue

        def fail(problem):
            raise RoutedError(f"{path} line {number}: {problem}: {raw.strip()!r}")

        try:
            reader.line(line.split(), fail)
        except RoutedError:
            raise
        except ValueError as error:
            fail(f"a number is not understood ({error})")
    if reader.net is not None:
        raise RoutedError(f"{path}: net {reader.net.name} has no *END")
    return reader.found


def _on_net(node, net):
    return node.startswith(net.name + ":") or node in {pin for pin, _, _ in net.pins}


# STUDY NETS

@dataclass
class RoutedCase:
    name: str
    cell: str
    output_pin: str
    far_sink: str                 # INSTANCE:PIN of the far end
    sinks: int
    pin_capacitance: float        # F, summed over the sinks
    net: object                   # nets.Net
    sink_nodes: dict = field(default_factory=dict)      # INSTANCE:PIN or port of each sink to its node in net


@dataclass
class Tree:
    driver: str                   # INSTANCE:PIN
    cell: str
    order: list                   # nodes breadth first from the driver pin
    resistors: list               # (nearer node, further node, ohm)


def tree(routed):
    """The net's resistors as one tree from its driver pin that reaches every sink and capacitance."""
    driver_pin, _, cell = routed.driver
    if cell is None:
        raise RoutedError(f"net {routed.name}: the driver's cell is not named (*D)")
    adjacent = {}
    for first, second, resistance in routed.resistors:
        adjacent.setdefault(first, []).append((second, resistance))
        adjacent.setdefault(second, []).append((first, resistance))
    if driver_pin not in adjacent:
        raise RoutedError(f"net {routed.name}: no resistor reaches the driver pin {driver_pin}")

    # Breadth first from the driver, so each resistor is written nearer node first
    order, parent, queue = [driver_pin], {driver_pin: None}, deque([driver_pin])
    resistors = []
    while queue:
        node = queue.popleft()
        for other, resistance in adjacent[node]:
            if other in parent:
                continue
            parent[other] = node
            order.append(other)
            resistors.append((node, other, resistance))
            queue.append(other)
    if len(resistors) != len(routed.resistors):
        stray = [(first, second) for first, second, _ in routed.resistors if first not in parent]
        if stray:
            raise RoutedError(f"net {routed.name}: resistor {stray[0][0]} {stray[0][1]} is not reached from the "
                              "driver")
        raise RoutedError(f"net {routed.name}: the resistors hold a loop, so the net is not a tree")

    sinks = routed.sinks
    if not sinks:
        raise RoutedError(f"net {routed.name} has no sink")
    for pin, _, _ in sinks:
        if pin not in parent:
            raise RoutedError(f"net {routed.name}: sink {pin} is not reached from the driver")
    unknown = [node for node in routed.capacitance if node not in parent]
    if unknown:
        raise RoutedError(f"net {routed.name}: capacitance on {unknown[0]}, which no resistor reaches")
    return Tree(driver_pin, cell, order, resistors)


def study_case(routed, pin_capacitance):
    """The routed net as a study net: a tree from the driver pin, sink pin capacitance added from the Liberty,
    and the sink with the largest Elmore delay as the far end.

    pin_capacitance maps (cell, pin) to farads."""
    shape = tree(routed)
    driver_pin, cell, resistors = shape.driver, shape.cell, shape.resistors
    capacitance = dict(routed.capacitance)
    added = 0.0
    for pin, _, sink_cell in routed.sinks:
        if sink_cell is None:
            continue                            # an output port, with no load of its own
        key = (sink_cell, pin.split(":")[-1])
        if key not in pin_capacitance:
            raise RoutedError(f"net {routed.name}: no pin capacitance for {key[0]} pin {key[1]}")
        capacitance[pin] = capacitance.get(pin, 0.0) + pin_capacitance[key]
        added += pin_capacitance[key]

    # SPEF names an inner node of a net by a number
    numbers = {node: str(index) for index, node in enumerate(shape.order[1:], 1)}

    def renamed(node, far):
        return nets.DRIVER if node == driver_pin else nets.FAR if node == far else numbers[node]

    trial = nets.Net("routed", tuple((renamed(node, None), value) for node, value in capacitance.items()),
                     tuple((renamed(a, None), renamed(b, None), value) for a, b, value in resistors))
    sinks = [pin for pin, _, _ in routed.sinks]
    far = max(sinks, key=lambda pin: (trial.elmore(renamed(pin, None)), pin))
    net = nets.Net("routed", tuple((renamed(node, far), value) for node, value in capacitance.items()),
                   tuple((renamed(a, far), renamed(b, far), value) for a, b, value in resistors))
    return RoutedCase(routed.name, cell, driver_pin.split(":")[-1], far, len(sinks), added, net,
                      {pin: renamed(pin, far) for pin in sinks})


def path_resistance(net, node=nets.FAR):
    """Summed resistance from the driver pin to a node."""
    parent = {child: (near, resistance) for near, child, resistance in net.resistors}
    total = 0.0
    while node != nets.DRIVER:
        node, resistance = parent[node]
        total += resistance
    return total


def pin_capacitances(liberty, cells):
    """(cell, pin) to farads, from each input pin's capacitance attribute."""
    from ..liberty.read import header_from_group, read_cell, read_header
    unit = header_from_group(read_header(liberty)).capacitance_unit
    found = {}
    for cell in sorted(cells):
        group = read_cell(liberty, cell)
        for pin in group.groups_of("pin"):
            if pin.attribute("direction", None) != "input":
                continue
            found[(cell, pin.args[0])] = float(pin.attribute("capacitance")) * unit
    return found


# FIXTURE

def driven_by(found, cells):
    return {name: net for name, net in sorted(found.items())
            if any(direction == "O" and cell in cells for _, direction, cell in net.pins)}


def select(path, cells):
    """Every net of a routed SPEF and those that listed cells drive.

    Each net must have exactly one driving pin, and each selected net must be a tree that the study can
    take, so that a fault shows here rather than when the study reads the fixture."""
    found = read_spef(path)
    try:
        for net in found.values():
            net.driver                          # raised unless exactly one pin drives the net
        selected = driven_by(found, cells)
        for net in selected.values():
            tree(net)
    except RoutedError as error:
        raise RoutedError(f"{path}: {error}") from None
    if not selected:
        raise RoutedError(f"{path}: no net is driven by a listed cell")
    return found, selected


def write_fixture(path, text):
    path = Path(path)
    if not path.parent.is_dir():
        raise RoutedError(f"{path}: folder {path.parent} is missing")
    return files.replace(path, text)


def fixture_text(source, selected, command):
    """The selected nets as SPEF in ohm, picofarad and nanosecond, with full names and coupling grounded."""
    lines = [f"// Written by '{command}' from {Path(source).name}. Coupling capacitance is grounded",
             "// at this net's own node, and names are taken from the NAME_MAP.",
             '*SPEF "IEEE 1481-1998"', '*DESIGN "selected"', '*DIVIDER /', '*DELIMITER :',
             "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    for name, net in selected.items():
        lines += [f"*D_NET {name} {net.total / 1e-12:.9g}", "*CONN"]
        lines += [f"*I {pin} {direction} *D {cell}" if cell else f"*P {pin} {_PORT_DIRECTION[direction]}"
                  for pin, direction, cell in net.pins]
        lines.append("*CAP")
        lines += [f"{index} {node} {value / 1e-12:.9g}" for index, (node, value) in
                  enumerate(net.capacitance.items(), 1)]
        lines.append("*RES")
        lines += [f"{index} {first} {second} {value:.9g}" for index, (first, second, value) in
                  enumerate(net.resistors, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)
