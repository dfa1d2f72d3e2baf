import datetime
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
    for net_name, driver_pin, net in entries:
        lines += [""] + _net_lines(net_name, driver_pin, net, units)
    lines.append("")
    return "\n".join(lines)


def _net_lines(net_name, driver_pin, net, units):
    names = {DRIVER: driver_pin, FAR: net_name}

    def node(name):
        return names.get(name, f"{net_name}:{name}")

    lines = [
        f"*D_NET {net_name} {net.total_capacitance / units.capacitance:.9g}",
        "*CONN",
        f"*P {net_name} O",
        f"*I {driver_pin} O",
        "*CAP",
    ]
    lines += [f"{index} {node(name)} {value / units.capacitance:.9g}"
              for index, (name, value) in enumerate(net.capacitors, 1)]
    lines.append("*RES")
    lines += [f"{index} {node(near)} {node(far)} {value / units.resistance:.9g}"
              for index, (near, far, value) in enumerate(net.resistors, 1)]
    lines.append("*END")
    return lines


def write_spef(path, design, ports, net_name, driver_pin, net, units):
    path.write_text(spef_text(design, ports, net_name, driver_pin, net, units))
    return path
