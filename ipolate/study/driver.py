import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.linalg import eigh
from scipy.optimize import brentq

from ..characterise.measure import Thresholds
from ..lookup import bilinear, interpolate
from ..timing import nets

ANCHOR_SPREAD = 2.0           # the anchor load is at most Ceff over this
RATIO_SPAN = (1e-4, 1e4)      # pole over ramp time, beyond which the source is a bare ramp or a step
LOWEST_SHARE = 1e-6           # of the total, the least effective capacitance of a pi with no near capacitance
DC_TOLERANCE = 1e-9           # settled voltage of every node against the swing
DRIVER_PIN = "driver"


class DriverError(ValueError):
    pass


# LEVELS

@dataclass(frozen=True)
class Levels:
    """Thresholds of one output edge as shares of the swing from the starting rail."""
    delay: float
    lower: float                  # the slew threshold crossed first
    upper: float
    derate: float

    @classmethod
    def of(cls, thresholds, edge):
        low, high = thresholds.slew_band(edge)
        level = thresholds.delay_level(edge, "output")
        if edge == "rise":
            return cls(level, low, high, thresholds.derate)
        if edge == "fall":
            return cls(1.0 - level, 1.0 - high, 1.0 - low, thresholds.derate)
        raise DriverError(f"edge {edge!r} must be rise or fall")

    @property
    def log_band(self):
        """ln((1 - lower) / (1 - upper)), the slew of a step through one pole in units of the pole."""
        return math.log((1.0 - self.lower) / (1.0 - self.upper))


# EXACT RESPONSE OF AN RC NET

def _phi2(y):
    """(e^y - 1 - y) / y^2, 1/2 at 0, by its series where the formula would cancel."""
    y = np.asarray(y, dtype=float)
    small = np.abs(y) < 1e-2
    safe = np.where(small, 1.0, y)
    series = 0.5 + y / 6.0 + y * y / 24.0 + y ** 3 / 120.0 + y ** 4 / 720.0
    return np.where(small, series, (np.expm1(safe) - safe) / (safe * safe))


def ramp_modes(time, ramp, rates):
    """Response of each mode dz/dt = -rate z + u to a ramp u from 0 to 1 over `ramp` seconds from time 0.

    time is a scalar, the result one value a mode. A ramp of 0 is a step."""
    rates = np.asarray(rates, dtype=float)
    if time <= 0.0:
        return np.zeros_like(rates)
    if time < ramp:
        return time * time * _phi2(-rates * time) / ramp
    return -np.expm1(-rates * (time - ramp)) / rates + np.exp(-rates * (time - ramp)) * ramp * _phi2(-rates * ramp)


def _source(time, ramp):
    return min(max(time / ramp, 0.0), 1.0) if ramp > 0.0 else float(time >= 0.0)


class Response:
    """Node voltages of a linear RC net driven through a resistance by a ramp of one swing, exactly.

    Nodes joined by 0 ohm are one node, a node without capacitance follows its neighbours at once, and
    the rest is x' = A x + B u, solved by the eigenvectors of the symmetric form of A. For a ramp every
    voltage is then a closed sum of exponentials, so no time step is involved."""

    def __init__(self, net, resistance):
        if not (math.isfinite(resistance) and resistance >= 0.0):
            raise DriverError(f"source resistance {resistance} ohm is not zero or more")
        for near, node, value in net.resistors:
            if not (math.isfinite(value) and value >= 0.0):
                raise DriverError(f"resistor {near} {node} of {value} ohm is not zero or more")
        for node, value in net.capacitors:
            if not (math.isfinite(value) and value >= 0.0):
                raise DriverError(f"capacitance {value} F on {node} is not zero or more")

        # Nodes joined by 0 ohm
        leader = {}

        def find(node):
            leader.setdefault(node, node)
            while leader[node] != node:
                leader[node] = leader[leader[node]]
                node = leader[node]
            return node

        for node in net.nodes():
            find(node)
        for node, _ in net.capacitors:
            if node not in leader:
                raise DriverError(f"capacitance on {node}, which no resistor joins to the driver pin")
        for near, node, value in net.resistors:
            if value == 0.0:
                leader[find(node)] = find(near)
        groups = sorted({find(node) for node in leader}, key=lambda node: node != find(nets.DRIVER))
        index = {group: number for number, group in enumerate(groups)}
        self.node_index = {node: index[find(node)] for node in leader}
        count = len(groups)

        capacitance = np.zeros(count)
        for node, value in net.capacitors:
            capacitance[self.node_index[node]] += value
        conductance = np.zeros((count, count))
        for near, node, value in net.resistors:
            if value == 0.0:
                continue
            first, second = self.node_index[near], self.node_index[node]
            if first == second:
                continue
            conductance[first, first] += 1.0 / value
            conductance[second, second] += 1.0 / value
            conductance[first, second] -= 1.0 / value
            conductance[second, first] -= 1.0 / value
        drive = np.zeros(count)
        driver = self.node_index[nets.DRIVER]
        if resistance > 0.0:
            conductance[driver, driver] += 1.0 / resistance
            drive[driver] = 1.0 / resistance
            free = list(range(count))
        else:
            drive = -conductance[:, driver].copy()
            free = [node for node in range(count) if node != driver]

        self.capacitance = capacitance
        self.direct = np.zeros(count)                 # share of the source taken at once
        if resistance == 0.0:
            self.direct[driver] = 1.0
        dynamic = [node for node in free if capacitance[node] > 0.0]
        algebraic = [node for node in free if capacitance[node] == 0.0]
        g = conductance
        if algebraic:
            inverse = np.linalg.inv(g[np.ix_(algebraic, algebraic)])
            follow = inverse @ g[np.ix_(algebraic, dynamic)]
            held = inverse @ drive[algebraic]
            stiffness = g[np.ix_(dynamic, dynamic)] - g[np.ix_(dynamic, algebraic)] @ follow
            input_gain = drive[dynamic] - g[np.ix_(dynamic, algebraic)] @ held
        else:
            stiffness = g[np.ix_(dynamic, dynamic)]
            input_gain = drive[dynamic]

        scale = 1.0 / np.sqrt(capacitance[dynamic])
        rates, vectors = eigh(scale[:, None] * stiffness * scale[None, :])
        if rates.size and not np.all(rates > 0.0):
            raise DriverError("the net has a node that no resistance ties to the driver")
        shape = scale[:, None] * vectors
        gains = vectors.T @ (scale * input_gain)
        self.rates = rates
        self.weights = np.zeros((count, rates.size))
        self.weights[dynamic] = shape * gains[None, :]
        if algebraic:
            self.direct[algebraic] = held
            self.weights[algebraic] = -follow @ self.weights[dynamic]

        settled = self.direct + (self.weights / rates[None, :]).sum(axis=1) if rates.size else self.direct
        worst = float(np.max(np.abs(settled - 1.0)))
        # Rounding in the fastest modes spoils the slowest once the time constants span about 1e7 to 1
        if worst > DC_TOLERANCE:
            raise DriverError(f"the net's settled voltages are {worst:.2g} of the swing off the source, since its "
                              f"time constants span {rates.max() / rates.min():.2g} to 1, too far apart to solve")

    @property
    def slowest(self):
        """The longest time constant, s; 0 for a net with no capacitance."""
        return float(1.0 / self.rates.min()) if self.rates.size else 0.0

    def _node(self, node):
        if node not in self.node_index:
            raise DriverError(f"node {node} is not in the net")
        return self.node_index[node]

    def voltages(self, time, ramp):
        """Share of the swing at every node group, time seconds after the ramp starts."""
        return self.direct * _source(time, ramp) + self.weights @ ramp_modes(time, ramp, self.rates)

    def voltage(self, node, time, ramp):
        row = self._node(node)
        return float(self.direct[row] * _source(time, ramp) + self.weights[row] @ ramp_modes(time, ramp, self.rates))

    def charge(self, time, ramp):
        """Charge held by the net's capacitors, in farads times the share of the swing."""
        return float(self.capacitance @ self.voltages(time, ramp))

    def crossing(self, node, level, ramp):
        """Seconds after the ramp starts at which a node reaches a share of the swing.

        The response of an RC tree to a rising ramp never falls, so the crossing is unique."""
        if not 0.0 < level < 1.0:
            raise DriverError(f"level {level} is not between the rails")
        self._node(node)
        # A step jumps a node without capacitance at once, part way or past the level
        if self.voltage(node, 0.0, ramp) >= level:
            return 0.0
        high = ramp + max(self.slowest, ramp, 1e-18)
        for _ in range(200):
            if self.voltage(node, high, ramp) >= level:
                break
            high *= 2.0
        else:
            raise DriverError(f"node {node} never reaches {level:.3g} of the swing")
        return brentq(lambda time: self.voltage(node, time, ramp) - level, 0.0, high, xtol=1e-21, rtol=1e-14)


# SOURCE

@dataclass(frozen=True)
class Source:
    start: float                  # s from the input's delay threshold, where the ramp leaves its rail
    ramp: float                   # s, rail to rail, 0 for a step
    resistance: float             # ohm


def _pole_crossing(level, ratio):
    """Crossing of a unit ramp through one pole of `ratio` ramp times, in ramp times."""
    if ratio == 0.0:
        return level
    held = -ratio * math.expm1(-1.0 / ratio)          # share short of the ramp at its end
    if held <= 1.0 - level:
        return brentq(lambda time: time + ratio * math.expm1(-time / ratio) - level, 0.0, 1.0, xtol=1e-15,
                      rtol=1e-14)
    # After the ramp's end the gap to the rail decays as one exponential
    return 1.0 + ratio * math.log(held / (1.0 - level))


def _pole_width(levels, ratio):
    """Slew of a unit ramp through one pole of `ratio` ramp times, in ramp times, with the derate."""
    return (_pole_crossing(levels.upper, ratio) - _pole_crossing(levels.lower, ratio)) / levels.derate


def fit_source(delay, slew, capacitance, anchor_slew, anchor, levels):
    """Ramp and resistance that give the table's delay and slew at a capacitance and its slew at a smaller
    anchor load as well.

    The slew of a ramp through one pole no longer depends on the ramp once the lower slew threshold comes
    after the ramp's end, so a ramp cannot be told from the slew at Ceff alone. The anchor is a load
    small enough for the cell's own edge to show. Where the slew grows no faster than the load between the
    two, every short ramp fits and the source is a step behind the resistance. Where it does not grow, the
    source is a bare ramp."""
    if not (math.isfinite(slew) and slew > 0.0 and math.isfinite(anchor_slew) and anchor_slew > 0.0):
        raise DriverError(f"table slews {anchor_slew:.6g} and {slew:.6g} s at {anchor:.6g} and {capacitance:.6g} F "
                          "are not both above zero")
    if not 0.0 < anchor < capacitance:
        raise DriverError(f"anchor load {anchor:.6g} F is not between zero and {capacitance:.6g} F")
    spread, growth = capacitance / anchor, slew / anchor_slew

    def excess(log_ratio):
        ratio = math.exp(log_ratio)
        return _pole_width(levels, ratio * spread) / _pole_width(levels, ratio) - growth

    low, high = (math.log(value) for value in RATIO_SPAN)
    ratio = 0.0
    if excess(low) >= 0.0:
        ramp, resistance = slew / _pole_width(levels, 0.0), 0.0
    elif excess(high) <= 0.0:
        ramp = 0.0
        resistance = slew * levels.derate / (capacitance * levels.log_band)
    else:
        ratio = math.exp(brentq(excess, low, high, xtol=1e-12, rtol=1e-12))
        ramp = anchor_slew / _pole_width(levels, ratio)
        resistance = ratio * ramp / anchor
        ratio *= spread
    if ramp > 0.0:
        reach = ramp * _pole_crossing(levels.delay, ratio)
    else:
        reach = resistance * capacitance * math.log(1.0 / (1.0 - levels.delay))
    return Source(float(delay - reach), float(ramp), float(resistance))


# MODEL

@dataclass(frozen=True)
class PinFigure:
    delay: float                  # s, from the input's delay threshold
    slew: float                   # s, with the library's derate


@dataclass
class DriverModel:
    edge: str
    total: float                  # F
    pi: tuple | None              # (C near F, R ohm, C far F), None for a lumped net
    ceff: float                   # F
    iterations: int               # of the root finding, 0 where none was needed
    charge: tuple                 # (into Ceff, into the pi) up to the delay threshold, F times the share
    lookup: tuple                 # (delay, slew) of the table at Ceff, s
    anchor: tuple                 # (load F, table slew s) that the source meets below Ceff
    source: Source
    pins: dict = field(default_factory=dict)      # driver pin and each sink to PinFigure
    far: str = ""                 # the sink whose delay is latest

    def figures(self):
        """Delay and slew at the driver pin and at the far end, in seconds, keyed as the study keys them."""
        figures = {}
        for pin, label in (("driver", DRIVER_PIN), ("far", self.far)):
            figures[(pin, "delay")] = self.pins[label].delay
            figures[(pin, "slew")] = self.pins[label].slew
        return figures


@dataclass(frozen=True)
class ArcTables:
    """One arc's tables at one edge of its output, with the library's units and thresholds."""
    delay: object                 # Table, library units
    slew: object
    edge: str                     # rise or fall at the output
    time_unit: float              # s
    capacitance_unit: float       # F
    thresholds: Thresholds

    @classmethod
    def of(cls, delay, slew, edge, header):
        return cls(delay, slew, edge, header.time_unit, header.capacitance_unit, Thresholds.from_header(header))

    def at(self, slew, capacitance):
        """Table delay and slew in seconds at an input slew in seconds and a load in farads."""
        time, load = slew / self.time_unit, capacitance / self.capacitance_unit
        return (bilinear(self.delay, time, load) * self.time_unit, bilinear(self.slew, time, load) * self.time_unit)

    @property
    def delay_kind(self):
        return f"cell_{self.edge}"

    @property
    def slew_kind(self):
        return f"{self.edge}_transition"

    def anchor(self, capacitance):
        """The slew table's first load, or a fraction of a capacitance below it."""
        return min(float(self.slew.index_2[0]) * self.capacitance_unit, capacitance / ANCHOR_SPREAD)


def default_sinks(net, sinks=None):
    """The sinks to report, label to node; a net from nets.py has its far end as the one sink."""
    if sinks is None:
        sinks = {nets.FAR: nets.FAR} if nets.FAR in net.nodes() else {}
    if not sinks:
        raise DriverError("the net has no sink, so no pin beyond the driver can be timed")
    nodes = set(net.nodes())
    for label, node in sinks.items():
        if node not in nodes:
            raise DriverError(f"sink {label} is on node {node}, which is not in the net")
        if label == DRIVER_PIN:
            raise DriverError(f"a sink cannot be called {DRIVER_PIN}")
    return dict(sinks)


def pi_of(net):
    """(C near, R, C far) from the first three admittance moments, or None for a purely capacitive net."""
    if net.total_capacitance <= 0.0:
        raise DriverError("the net holds no capacitance")
    _, y2, y3 = net.admittance_moments()
    if y2 == 0.0 or y3 == 0.0:
        return None
    near, resistance, far = net.pi_model()
    return max(near, 0.0), resistance, far


def source_at(arc, slew, capacitance, levels):
    delay, table_slew = arc.at(slew, capacitance)
    anchor = arc.anchor(capacitance)
    _, anchor_slew = arc.at(slew, anchor)
    return fit_source(delay, table_slew, capacitance, anchor_slew, anchor, levels)


def effective_capacitance(arc, slew, pi, levels):
    """Ceff between the pi's near capacitance and its total, where the fitted source puts as much charge
    into Ceff as into the pi up to the delay threshold. Returns (Ceff, source, iterations, charges)."""
    near, resistance, far = pi
    total = near + far
    load = nets.pi(near, resistance, far)

    def charges(capacitance):
        source = source_at(arc, slew, capacitance, levels)
        reach = Response(nets.lumped(capacitance), source.resistance).crossing(nets.DRIVER, levels.delay,
                                                                               source.ramp)
        return source, capacitance * levels.delay, Response(load, source.resistance).charge(reach, source.ramp)

    def excess(capacitance):
        _, effective, into_pi = charges(capacitance)
        return into_pi - effective

    # The pi takes at least the charge of its near capacitance and at most that of its total
    lowest = max(near, LOWEST_SHARE * total)
    iterations = 0
    if excess(lowest) <= 0.0:
        ceff = lowest
    elif excess(total) >= 0.0:
        ceff = total
    else:
        ceff, result = brentq(excess, lowest, total, xtol=1e-12 * total, rtol=1e-12, full_output=True)
        iterations = result.iterations
    source, effective, into_pi = charges(ceff)
    return ceff, source, iterations, (effective, into_pi)


def drive(arc, slew, net, sinks=None):
    """The driver model of one arc on an RC net: every pin's delay and slew in seconds.

    arc is an ArcTables, slew the input slew in seconds, net a nets.Net with the driver pin at
    nets.DRIVER, sinks a dict of label to node (by default the far end of a net from nets.py). Ceff comes
    from the pi model; the figures come from the whole net driven by the source fitted at Ceff."""
    levels = Levels.of(arc.thresholds, arc.edge)
    sinks = default_sinks(net, sinks)
    total = net.total_capacitance
    pi = pi_of(net)
    if pi is None:
        ceff, iterations = total, 0
        source = source_at(arc, slew, ceff, levels)
        charge = (ceff * levels.delay, ceff * levels.delay)
    else:
        ceff, source, iterations, charge = effective_capacitance(arc, slew, pi, levels)
    anchor = arc.anchor(ceff)

    response = Response(net, source.resistance)
    pins = {}
    for label, node in [(DRIVER_PIN, nets.DRIVER)] + sorted(sinks.items()):
        times = [response.crossing(node, level, source.ramp) for level in (levels.delay, levels.lower, levels.upper)]
        pins[label] = PinFigure(source.start + times[0], (times[2] - times[1]) / levels.derate)
    far = max(sorted(sinks), key=lambda label: (pins[label].delay, pins[label].slew))
    return DriverModel(arc.edge, total, pi, ceff, iterations, charge, arc.at(slew, ceff),
                       (anchor, arc.at(slew, anchor)[1]), source, pins, far)


# PLAYBACK IN NGSPICE

PLAYBACK_LEAD = 10e-12        # s of quiet before the source leaves its rail
PLAYBACK_SETTLE = 15.0        # slowest time constants after the ramp's end
PLAYBACK_STEPS = 50           # time steps in the shortest of the ramp, any pin's slew and its reach
PLAYBACK_SHORTEST_RAMP = 1e-15


def playback_deck(model, net, sinks, vdd, raw, title):
    """Deck of the fitted source, as a PWL voltage behind its resistance, driving the net in ngspice.

    Returns (deck text, node of each pin label, shift of the deck's time from the model's)."""
    from ..characterise import decks
    sinks = default_sinks(net, sinks)
    names = {nets.DRIVER: "drv"}
    for node in net.nodes():
        names.setdefault(node, f"n{len(names)}")
    lines = []
    for number, (near, node, value) in enumerate(net.resistors, 1):
        if value == 0.0:
            lines.append(f"vshort{number} {names[near]} {names[node]} 0")
        else:
            lines.append(f"rwire{number} {names[near]} {names[node]} {value:.12g}")
    for number, (node, value) in enumerate(net.capacitors, 1):
        lines.append(f"cwire{number} {names[node]} 0 {value:.12g}")

    source = model.source
    ramp = max(source.ramp, PLAYBACK_SHORTEST_RAMP)
    first, last = (0.0, vdd) if model.edge == "rise" else (vdd, 0.0)
    points = [(0.0, first), (PLAYBACK_LEAD, first), (PLAYBACK_LEAD + ramp, last)]
    if source.resistance > 0.0:
        resistor = f"rsource source {names[nets.DRIVER]} {source.resistance:.12g}"
    else:
        resistor = f"vsource_short source {names[nets.DRIVER]} 0"
    response = Response(net, source.resistance)
    stop = PLAYBACK_LEAD + ramp + PLAYBACK_SETTLE * max(response.slowest, ramp)
    edges = [figure.slew for figure in model.pins.values()] + [source.ramp]
    edges += [figure.delay - source.start for figure in model.pins.values()]
    fastest = min(edge for edge in edges if edge > 0.0)
    step = fastest / PLAYBACK_STEPS
    nodes = {DRIVER_PIN: names[nets.DRIVER]}
    nodes.update({label: names[node] for label, node in sinks.items()})
    saved = " ".join(f"v({node})" for node in dict.fromkeys(nodes.values()))
    text = decks.fill("playback.sp", title=title, pwl=decks.pwl_text(points), resistor=resistor,
                      driver_node=names[nets.DRIVER], net="\n".join(lines), saved=saved, step=f"{step:.6e}",
                      stop=f"{stop:.6e}", raw=raw)
    return text, nodes, PLAYBACK_LEAD - source.start


def playback(model, net, sinks, vdd, thresholds, folder, name="playback", title="driver model"):
    """Every pin's delay and slew from ngspice on the model's linear circuit, as PinFigure by label."""
    from .. import spice
    from ..characterise import measure
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, nodes, shift = playback_deck(model, net, sinks, vdd, f"{name}.raw", title)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    spice.run_ngspice(deck, folder)
    waves = spice.read_raw(folder / f"{name}.raw")
    levels = Levels.of(thresholds, model.edge)
    figures = {}
    for label, node in nodes.items():
        volts = waves[f"v({node})"] / vdd
        share = volts if model.edge == "rise" else 1.0 - volts
        if not measure.settled(share, 1.0, "rise"):
            raise DriverError(f"playback {name}: {label} has not settled by the stop time")
        times = [measure.last_crossing(waves["time"], share, level, True)
                 for level in (levels.delay, levels.lower, levels.upper)]
        if None in times:
            raise DriverError(f"playback {name}: {label} does not cross every threshold")
        figures[label] = PinFigure(times[0] - shift, (times[2] - times[1]) / levels.derate)
    return figures


# ARCS OF A LIBRARY

def arc_tables(cell, from_pin, to_pin, edge, library="kit", corner="tt_025C_1v80", kit=None, own_dir=None):
    """(Liberty path, header, [(LibertyArc, ArcTables)]) of every timing group from one pin to another, at
    one output edge, in the kit's tables or ours."""
    from ..timing.dcalc import EDGE_TABLES, DcalcError, library_arcs
    try:
        liberty, header, _, arcs = library_arcs(cell, from_pin, to_pin, edge, library, corner, kit, own_dir)
    except DcalcError as error:
        raise DriverError(str(error)) from None
    delay, slew = EDGE_TABLES[edge]
    return liberty, header, [(arc, ArcTables.of(arc.tables[delay], arc.tables[slew], edge, header)) for arc in arcs]


# NETS OF A SPEF

def spef_net(path, name, cell, output_pin, corner="tt_025C_1v80", kit=None):
    """(routed.RoutedCase, number of nets in the file) of one SPEF net that an output pin of the cell
    drives, with each sink's pin capacitance from the kit's Liberty as the study takes it."""
    from ..timing import routed
    from ..kit import Kit
    found = routed.read_spef(path)
    if name not in found:
        names = sorted(found)
        more = f" and {len(names) - 5} more" if len(names) > 5 else ""
        raise DriverError(f"{path} has no net {name} (nets {', '.join(names[:5])}{more})")
    net = found[name]
    try:
        pin, _, driver_cell = net.driver
        _, colon, pin_name = pin.rpartition(":")
        if not colon:
            raise DriverError(f"net {name} is driven by port {pin}, not by an output pin of {cell}")
        if pin_name != output_pin:
            raise DriverError(f"net {name} is driven by pin {pin}, not by output {output_pin} of {cell}")
        if driver_cell not in (None, cell):
            raise DriverError(f"net {name} is driven by {driver_cell} {pin}, not by {cell}")
        # A SPEF that our study writes names no cell (*D) at the driver, so the command's cell is taken
        pins = [(node, direction, cell if node == pin else sink_cell) for node, direction, sink_cell in net.pins]
        named = routed.RoutedNet(net.name, net.total, pins, net.capacitance, net.resistors)
        routed.tree(named)
        cells = {sink_cell for _, _, sink_cell in named.sinks if sink_cell}
        capacitance = routed.pin_capacitances((kit or Kit()).liberty(corner), cells)
        return routed.study_case(named, capacitance), len(found)
    except routed.RoutedError as error:
        raise DriverError(f"{path}: {error}") from None


# EXPLAIN

def explain(cell, from_pin, to_pin, edge, slew_text, spef, net_name, library="kit", corner="tt_025C_1v80",
            kit=None, own_dir=None):
    """The model on one SPEF net, printed as explain prints the lookup: pi, Ceff, source and every pin."""
    from ..liberty.read import read_cell
    from ..timing.dcalc import argument, input_edges, limit_notes, pin_limits
    liberty, header, arcs = arc_tables(cell, from_pin, to_pin, edge, library, corner, kit, own_dir)
    slew = argument("--slew", slew_text, header.time_unit, "time")
    limits = pin_limits(read_cell(liberty, cell), from_pin, to_pin)
    case, count = spef_net(spef, net_name, cell, to_pin, corner, kit)

    time_unit, capacitance_unit = header.time_unit, header.capacitance_unit
    lines = [f"{cell} {from_pin} to {to_pin} {edge}, {library} tables in {liberty}",
             f"input slew {slew:.6f}, net {net_name}, one of {count} in {spef} (time unit {time_unit:g} s, "
             f"capacitance unit {capacitance_unit:g} F, resistance in ohm)",
             f"net: {len(case.net.nodes())} nodes, {len(case.net.resistors)} resistors, {case.sinks} sinks, total "
             f"capacitance {case.net.total_capacitance / capacitance_unit:.6f} with "
             f"{case.pin_capacitance / capacitance_unit:.6f} of sink pins from the kit's Liberty"]
    for liberty_arc, tables in arcs:
        model = drive(tables, slew * time_unit, case.net, case.sink_nodes)
        when = f" when {liberty_arc.when}" if liberty_arc.when else ""
        edges = " or ".join(input_edges(liberty_arc.timing_sense, edge))
        lines += ["", f"{liberty_arc.timing_sense}{when}: {from_pin} {edges} to {to_pin} {edge} "
                      f"(timing group at line {liberty_arc.line})"]
        lines += model_lines(model, tables, slew, f"driver pin {to_pin}")
        read = [(tables.delay_kind, tables.delay), (tables.slew_kind, tables.slew)]
        lines += limit_notes(slew, model.ceff / capacitance_unit, read, limits, header, "Ceff")
    return "\n".join(lines) + "\n"


def model_lines(model, tables, slew, driver_name="driver pin"):
    """The model's steps and figures in the library's units; slew is in the library time unit."""
    from ..timing.dcalc import _bracket_lines
    time_unit, capacitance_unit = tables.time_unit, tables.capacitance_unit
    if model.pi is None:
        lines = [f"  lumped net of {model.total / capacitance_unit:.6f}, which is its effective capacitance"]
    else:
        near, resistance, far = model.pi
        lines = [f"  pi model C near {near / capacitance_unit:.6f}, R {resistance:.6g} ohm, C far "
                 f"{far / capacitance_unit:.6f}",
                 f"  Ceff {model.ceff / capacitance_unit:.6f} ({model.ceff / model.total:.4f} of the total) after "
                 f"{model.iterations} iterations: charge up to the delay threshold "
                 f"{model.charge[0] / capacitance_unit:.6f} into Ceff, {model.charge[1] / capacitance_unit:.6f} into "
                 "the pi"]
    load = model.ceff / capacitance_unit
    lines += _bracket_lines(f"{tables.delay_kind} at Ceff", interpolate(tables.delay, slew, load))
    lines += _bracket_lines(f"{tables.slew_kind} at Ceff", interpolate(tables.slew, slew, load))
    anchor, anchor_slew = model.anchor
    source = model.source
    lines += [f"  anchor: {tables.slew_kind} {anchor_slew / time_unit:.6f} at {anchor / capacitance_unit:.6f}",
              f"  source: ramp from {source.start / time_unit:.6f} over {source.ramp / time_unit:.6f}, "
              f"behind {source.resistance:.6g} ohm",
              f"  {'pin':<32} {'delay':>12} {'slew':>12}"]
    for label, figure in model.pins.items():
        name = driver_name if label == DRIVER_PIN else label
        mark = "  far end" if label == model.far else ""
        lines.append(f"  {name:<32} {figure.delay / time_unit:>12.6f} {figure.slew / time_unit:>12.6f}{mark}")
    return lines
