import datetime
import re
from dataclasses import dataclass

from .nets import DRIVER, FAR

# SPEF unit names and their size, IEEE 1481
_TIME = (("NS", 1e-9), ("PS", 1e-12))
_CAPACITANCE = (("PF", 1e-12), ("FF", 1e-15))
_RESISTANCE = (("KOHM", 1e3), ("OHM", 1.0))
_MULTIPLIERS = (1, 10, 100)


class SpefError(ValueError):
    pass


@dataclass(frozen=True)
class SpefUnits:
    time: float                   # seconds
    capacitance: float            # farads
    resistance: float             # ohms

    @classmethod
    def from_header(cls, header):
        if header.resistance_unit is None:
            raise SpefError(f"library {header.library} has no pulling_resistance_unit, so SPEF has no R_UNIT")
        return cls(header.time_unit, header.capacitance_unit, header.resistance_unit)


def unit_line(keyword, value, names):
    for name, size in names:
        for multiplier in _MULTIPLIERS:
            if abs(value - multiplier * size) <= 1e-9 * value:
                return f"*{keyword} {multiplier} {name}"
    raise SpefError(f"{keyword} of {value:g} is not 1, 10 or 100 of {', '.join(name for name, _ in names)}")


def spef_text(design, ports, net_name, driver_pin, net, units):
    """SPEF for one net, from the driver pin (INSTANCE:PIN) to the output port that names the net.

    ports maps each top port to its direction, I or O. The other nets are left unannotated.
    """
    return spef_nets_text(design, ports, [(net_name, driver_pin, net)], units)


def spef_nets_text(design, ports, entries, units):
    """SPEF for several nets, each (output port name, driver pin INSTANCE:PIN, net)."""
    names = [name for name, _, _ in entries]
    if len(set(names)) != len(names):
        raise SpefError(f"a net is named twice in {design}")
    for net_name, _, _ in entries:
        if ports.get(net_name) != "O":
            raise SpefError(f"net {net_name} must be an output port of {design}, the far end of the net")
    return _text(design, ports, [_net_lines(net_name, driver_pin, net, units) for net_name, driver_pin, net in entries],
                 units)


@dataclass(frozen=True)
class DesignEntry:
    name: str
    driver: str                   # INSTANCE:PIN, or the input port that drives the net
    sinks: tuple                  # INSTANCE:PIN or output port of each sink
    net: object                   # nets.Net from the driver to the node where every sink hangs


def design_spef_text(design, ports, entries, units):
    """SPEF for the nets of a design. ports maps each port bit to its direction, I or O."""
    names = [entry.name for entry in entries]
    if len(set(names)) != len(names):
        raise SpefError(f"a net is named twice in {design}")
    blocks = []
    for entry in entries:
        connections = [_connection(entry.driver, "I", "O", ports)]
        connections += [_connection(sink, "O", "I", ports) for sink in entry.sinks]
        blocks.append(_net_lines(escaped(entry.name), _pin_name(entry.driver), entry.net, units, connections,
                                 [_pin_name(sink) for sink in entry.sinks]))
    return _text(design, {escaped(port): direction for port, direction in ports.items()}, blocks, units)


def escaped(name):
    """A name as SPEF spells it: a bit of a bus keeps its brackets, and any other character but a letter,
    a digit or an underscore takes a backslash."""
    match = re.fullmatch(r"(.*?)(\[\d+\])?", name)
    return re.sub(r"([^A-Za-z0-9_])", r"\\\1", match.group(1)) + (match.group(2) or "")


def _pin_name(node):
    instance, colon, pin = node.rpartition(":")
    return f"{escaped(instance)}:{escaped(pin)}" if colon else escaped(node)


def _connection(node, port_direction, pin_direction, ports):
    """The *P or *I line of a driver (an input port or an output pin) or a sink (the other two)."""
    if node in ports:
        if ports[node] != port_direction:
            raise SpefError(f"port {node} has direction {ports[node]} where the net needs {port_direction}")
        return f"*P {escaped(node)} {port_direction}"
    if ":" not in node:
        raise SpefError(f"{node} is neither a port nor an INSTANCE:PIN")
    return f"*I {_pin_name(node)} {pin_direction}"


def _text(design, ports, blocks, units):
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        f'*DATE "{datetime.datetime.now():%a %b %d %H:%M:%S %Y}"',
        '*VENDOR "ipolate"',
        '*PROGRAM "ipolate"',
        '*VERSION "0.1"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        unit_line("T_UNIT", units.time, _TIME),
        unit_line("C_UNIT", units.capacitance, _CAPACITANCE),
        unit_line("R_UNIT", units.resistance, _RESISTANCE),
        "*L_UNIT 1 HENRY",
        "",
        "*PORTS",
    ]
    lines += [f"{port} {direction}" for port, direction in ports.items()]
    for block in blocks:
        lines += [""] + block
    lines.append("")
    return "\n".join(lines)


def _net_lines(net_name, driver_pin, net, units, connections=None, sinks=()):
    """One D_NET. Without connections the far end is the output port that names the net. With them the
    far end is a node of the net's own, and each sink hangs on it through 0 ohm."""
    hub = f"{net_name}:{len(net.nodes())}" if connections else net_name
    names = {DRIVER: driver_pin, FAR: hub}

    def node(name):
        return names.get(name, f"{net_name}:{name}")

    lines = [
        f"*D_NET {net_name} {net.total_capacitance / units.capacitance:.9g}",
        "*CONN",
        *(connections or [f"*P {net_name} O", f"*I {driver_pin} O"]),
        "*CAP",
    ]
    lines += [f"{index} {node(name)} {value / units.capacitance:.9g}"
              for index, (name, value) in enumerate(net.capacitors, 1)]
    lines.append("*RES")
    lines += [f"{index} {node(near)} {node(far)} {value / units.resistance:.9g}"
              for index, (near, far, value) in enumerate(net.resistors, 1)]
    lines += [f"{index} {hub} {sink} 0" for index, sink in enumerate(sinks, len(net.resistors) + 1)]
    lines.append("*END")
    return lines


def write_spef(path, design, ports, net_name, driver_pin, net, units):
    path.write_text(spef_text(design, ports, net_name, driver_pin, net, units))
    return path
