import json
import math
import zlib
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .. import files
from ..liberty import read as liberty_read
from ..timing import nets
from ..timing.strength import driver_resistance
from .errors import TREE_BANDS, TREE_SPAN, tree_band, tree_band_span

SINK_COUNTS = (2, 6)
SEGMENT_COUNTS = (3, 20)
SHARE_SPAN = (0.1, 0.8)           # total capacitance over the output's written max_capacitance
LEAST_WIRE_SHARE = 0.05           # of max_capacitance, wire beyond the sink pins
LENGTH_SPREAD = 10.0              # segment lengths, log-uniform
RESISTIVITY_SPREAD = 4.0          # ohms a length between segments, as between routing layers
TREES_PER_ARC = 8
STRATIFIED = 2                    # trees of each band at the head of every arc's list
MAX_REJECTIONS = 200              # draws of one tree before the generator gives up
FOLDER = Path("tests") / "cases" / "trees"
SETS_FILE = FOLDER / "sets.json"
COMMAND = "ipolate trees draw"
SET_NAMES = ("development", "gate")
ROUNDING = 1e-9                   # relative slack of a limit check, for values read back from text


class TreeError(ValueError):
    pass


# TREES

@dataclass(frozen=True)
class Sink:
    label: str                    # s1 to s6
    node: str
    cell: str
    pin: str
    capacitance: float            # F, from our own Liberty


@dataclass
class Tree:
    name: str                     # arc, corner and number, one word
    arc: str                      # as the study names it
    corner: str
    seed: list                    # set seed, corner key, arc key, number
    slew: float                   # library time unit
    driver_resistance: float      # ohm, at this slew
    multiple: float               # farthest sink's path resistance over the driver resistance
    share: float                  # total capacitance over max_capacitance
    max_capacitance: float        # F, written on the output pin
    max_transition: float         # library time unit, written on the input pin
    slew_span: list               # library time unit, the slews a draw may take
    sinks: list                   # Sink
    capacitors: list              # (node, F)
    resistors: list               # (nearer node, node, ohm)

    @property
    def net(self):
        return nets.Net("tree", tuple(tuple(entry) for entry in self.capacitors),
                        tuple(tuple(entry) for entry in self.resistors))

    @property
    def band(self):
        return tree_band(self.multiple)

    @property
    def sink_nodes(self):
        return {sink.label: sink.node for sink in self.sinks}

    def path_resistance(self, node):
        parent = {child: (near, value) for near, child, value in self.resistors}
        total, seen = 0.0, set()
        while node != nets.DRIVER:
            if node not in parent or node in seen:
                raise TreeError(f"tree {self.name}: node {node} is not reached from the driver pin")
            seen.add(node)
            node, value = parent[node]
            total += value
        return total

    def farthest(self):
        """The sink with the largest path resistance from the driver pin."""
        return max(self.sinks, key=lambda sink: (self.path_resistance(sink.node), sink.label))

    def to_json(self):
        return dict(asdict(self), sinks=[asdict(sink) for sink in self.sinks])

    @classmethod
    def from_json(cls, data):
        return cls(**dict(data, sinks=[Sink(**sink) for sink in data["sinks"]],
                          capacitors=[tuple(entry) for entry in data["capacitors"]],
                          resistors=[tuple(entry) for entry in data["resistors"]]))


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_tree(tree, limits=None):
    """Every rule a drawn tree keeps. limits, where given, is the arc's ArcLimits of the library in force.

    A tree that breaks one is a fault of the generator or of the file, never a case to simulate."""
    where = f"tree {tree.name}"
    net = tree.net
    values = [value for _, value in tree.capacitors] + [value for _, _, value in tree.resistors]
    limits_of_tree = [tree.slew, tree.driver_resistance, tree.multiple, tree.share, tree.max_capacitance,
                      tree.max_transition] + [sink.capacitance for sink in tree.sinks] + list(tree.slew_span)
    if not all(_number(value) for value in values + limits_of_tree):
        raise TreeError(f"{where}: a value is not a finite number")
    if any(value < 0.0 for value in values) or any(value <= 0.0 for _, _, value in tree.resistors):
        raise TreeError(f"{where}: a value is negative, or a segment has no resistance")
    if any(value <= 0.0 for value in limits_of_tree):
        raise TreeError(f"{where}: a slew, resistance, share, limit or pin capacitance is not above zero")
    if len(tree.slew_span) != 2 or not (isinstance(tree.seed, list) and len(tree.seed) == 4 and
                                        all(isinstance(part, int) for part in tree.seed)):
        raise TreeError(f"{where}: the slew span needs two values and the seed four whole numbers")
    if not SINK_COUNTS[0] <= len(tree.sinks) <= SINK_COUNTS[1]:
        raise TreeError(f"{where}: {len(tree.sinks)} sinks, where a tree has {SINK_COUNTS[0]} to {SINK_COUNTS[1]}")
    if not SEGMENT_COUNTS[0] <= len(tree.resistors) <= SEGMENT_COUNTS[1]:
        raise TreeError(f"{where}: {len(tree.resistors)} segments, where a tree has {SEGMENT_COUNTS[0]} to "
                        f"{SEGMENT_COUNTS[1]}")

    # One parent a node, every node reached from the driver pin
    parents = {}
    for near, node, _ in tree.resistors:
        if node in parents or node == nets.DRIVER:
            raise TreeError(f"{where}: node {node} has two parents, so the net is not a tree")
        parents[node] = near
    for node in parents:
        tree.path_resistance(node)
    nodes = set(parents) | {nets.DRIVER}
    for node, _ in tree.capacitors:
        if node not in nodes:
            raise TreeError(f"{where}: capacitance on node {node}, which no segment reaches")
    labels = [sink.label for sink in tree.sinks]
    if len(set(labels)) != len(labels) or len({sink.node for sink in tree.sinks}) != len(labels):
        raise TreeError(f"{where}: two sinks share a label or a node")
    for sink in tree.sinks:
        if sink.node not in parents:
            raise TreeError(f"{where}: sink {sink.label} is on node {sink.node}, which is not beyond a segment")
        held = sum(value for node, value in tree.capacitors if node == sink.node)
        if held < sink.capacitance * (1.0 - ROUNDING):
            raise TreeError(f"{where}: sink {sink.label} holds {held:.6g} F, less than its pin's {sink.capacitance:.6g}")
    leaves = set(parents) - {near for near in parents.values()}
    bare = sorted(leaves - {sink.node for sink in tree.sinks})
    if bare:
        raise TreeError(f"{where}: segment end {bare[0]} holds no sink")

    # Limits
    multiple = tree.path_resistance(tree.farthest().node) / tree.driver_resistance
    if abs(multiple - tree.multiple) > 1e-6 * tree.multiple:
        raise TreeError(f"{where}: farthest sink lies {multiple:.6g} driver resistances out, not {tree.multiple:.6g}")
    if not TREE_SPAN[0] * (1 - ROUNDING) <= multiple <= TREE_SPAN[1] * (1 + ROUNDING):
        raise TreeError(f"{where}: farthest sink lies {multiple:.6g} driver resistances out, outside "
                        f"{TREE_SPAN[0]:g} to {TREE_SPAN[1]:g}")
    share = net.total_capacitance / tree.max_capacitance
    if abs(share - tree.share) > 1e-6 * tree.share:
        raise TreeError(f"{where}: total capacitance is {share:.6g} of max_capacitance, not {tree.share:.6g}")
    pins = sum(sink.capacitance for sink in tree.sinks)
    lowest = max(SHARE_SPAN[0], (pins / tree.max_capacitance) + LEAST_WIRE_SHARE)
    if not lowest * (1 - ROUNDING) <= share <= SHARE_SPAN[1] * (1 + ROUNDING):
        raise TreeError(f"{where}: total capacitance is {share:.4g} of max_capacitance, outside {lowest:.4g} to "
                        f"{SHARE_SPAN[1]:g}")
    low, high = tree.slew_span
    if not low * (1 - ROUNDING) <= tree.slew <= high * (1 + ROUNDING) or high > tree.max_transition * (1 + ROUNDING):
        raise TreeError(f"{where}: input slew {tree.slew:.6g} lies outside {low:g} to {high:g}, or beyond "
                        f"max_transition {tree.max_transition:g}")
    if limits is not None:
        limits.check(tree)
    return tree


# LIMITS OF AN ARC

@dataclass
class ArcLimits:
    """What a tree of one arc must keep to in the library in force, and the sink pins it may draw."""
    arc: str
    corner: str
    max_capacitance: float        # F
    max_transition: float         # library time unit
    slew_span: tuple              # library time unit
    pins: list                    # (cell, pin, F), the listed cells' input pins
    transition: object            # our own slew table of the arc
    thresholds: object
    output_edge: str
    time_unit: float
    capacitance_unit: float

    def driver_resistance(self, slew):
        return driver_resistance(self.transition, slew, self.max_capacitance / self.capacitance_unit,
                                 self.thresholds, self.output_edge, self.time_unit, self.capacitance_unit)

    def check(self, tree):
        where = f"tree {tree.name}"
        if (tree.arc, tree.corner) != (self.arc, self.corner):
            raise TreeError(f"{where} belongs to {tree.arc} at {tree.corner}, not to {self.arc} at {self.corner}")
        if abs(tree.max_capacitance - self.max_capacitance) > 1e-9 * self.max_capacitance:
            raise TreeError(f"{where}: drawn for max_capacitance {tree.max_capacitance:.6g} F, where the library "
                            f"writes {self.max_capacitance:.6g} F")
        if tree.slew > self.max_transition * (1 + ROUNDING) or tree.slew > self.slew_span[1] * (1 + ROUNDING):
            raise TreeError(f"{where}: input slew {tree.slew:g} lies beyond the library's max_transition "
                            f"{self.max_transition:g} or its last slew {self.slew_span[1]:g}")
        known = {(cell, pin): value for cell, pin, value in self.pins}
        for sink in tree.sinks:
            value = known.get((sink.cell, sink.pin))
            if value is None or abs(value - sink.capacitance) > 1e-9 * value:
                raise TreeError(f"{where}: sink {sink.label} {sink.cell} {sink.pin} of {sink.capacitance:.6g} F is "
                                "not an input pin of a listed cell in the library")
        resistance = self.driver_resistance(tree.slew)
        if abs(resistance - tree.driver_resistance) > 1e-6 * resistance:
            raise TreeError(f"{where}: drawn for a driver resistance of {tree.driver_resistance:.6g} ohm, where the "
                            f"library gives {resistance:.6g} ohm")


def sink_pins(cells, own_dir):
    """(cell, pin, F) of every input pin of the listed cells, from our own Liberty."""
    pins = []
    for cell in cells:
        path = Path(own_dir) / f"{cell}.lib"
        if not path.is_file():
            raise TreeError(f"{path} is missing; sink pin capacitance comes from our own Liberty")
        unit = liberty_read.header_from_group(liberty_read.read_header(path)).capacitance_unit
        group = liberty_read.read_cell(path, cell)
        for pin in group.groups_of("pin"):
            if pin.attribute("direction", None) == "input":
                pins.append((cell, pin.args[0], float(pin.attribute("capacitance")) * unit))
    if not pins:
        raise TreeError(f"no input pin in our own Liberty under {own_dir}")
    return pins


def input_max_transition(own_lib, cell, pin):
    group = liberty_read.read_cell(own_lib, cell).group("pin", pin)
    try:
        return float(group.attribute("max_transition"))
    except (liberty_read.LibertyError, ValueError):
        raise TreeError(f"{own_lib} pin {pin}: no max_transition that is a number") from None


def arc_limits(arc, corner, header, pins, own_dir):
    """ArcLimits of one study arc (sweep.StudyArc) at a corner."""
    from ..characterise.measure import Thresholds
    own_lib = Path(own_dir) / f"{arc.cell}.lib"
    max_transition = input_max_transition(own_lib, arc.cell, arc.related_pin)
    index = [float(value) for value in arc.tables[("own", "slew")].index_1]
    high = min(index[-1], max_transition)
    return ArcLimits(arc.name, corner, arc.max_capacitance * header.capacitance_unit, max_transition,
                     (index[0], high), list(pins), arc.tables[("own", "slew")], Thresholds.from_header(header),
                     arc.output_edge, header.time_unit, header.capacitance_unit)


# GENERATOR

def key(text):
    return zlib.crc32(text.encode())


def seed_of(name):
    """The set seed of a tree, from its name as draw_arc gives it."""
    try:
        return int(name.rsplit("-", 2)[1])
    except (IndexError, ValueError):
        raise TreeError(f"{name!r} is not the name of a drawn tree") from None


def word(arc):
    return arc.replace("sky130_fd_sc_hd__", "").replace(" to ", "-").replace(" ", "-")


def log_uniform(rng, low, high):
    return float(math.exp(rng.uniform(math.log(low), math.log(high))))


def shape(rng, sinks, segments):
    """(resistors as (nearer, node), sink node of each sink) of a random tree.

    Each sink ends a branch of one or more segments. The first branch leaves the driver pin and each
    later one leaves a node already drawn, the driver pin among them. The segments are dealt over the
    branches at random, one at least each."""
    cuts = sorted(rng.choice(np.arange(1, segments), size=sinks - 1, replace=False).tolist())
    lengths = [second - first for first, second in zip([0] + cuts, cuts + [segments])]
    resistors, drawn, ends = [], [nets.DRIVER], []
    for number, length in enumerate(lengths):
        node = nets.DRIVER if number == 0 else drawn[int(rng.integers(len(drawn)))]
        for _ in range(length):
            child = str(len(drawn))
            resistors.append((node, child))
            drawn.append(child)
            node = child
        ends.append(node)
    return resistors, ends


def draw_tree(rng, limits, name, seed, wanted_band=None, rejected=None):
    """One tree of an arc. A draw whose sink pins leave no room inside the capacitance span is recorded in
    rejected and drawn again."""
    limit = limits.max_capacitance
    for _ in range(MAX_REJECTIONS):
        count = int(rng.integers(SINK_COUNTS[0], SINK_COUNTS[1] + 1))
        chosen = [limits.pins[int(rng.integers(len(limits.pins)))] for _ in range(count)]
        pins = sum(value for _, _, value in chosen)
        lowest = max(SHARE_SPAN[0], pins / limit + LEAST_WIRE_SHARE)
        if lowest <= SHARE_SPAN[1]:
            break
        if rejected is not None:
            rejected.append({"tree": name, "sinks": [f"{cell} {pin}" for cell, pin, _ in chosen],
                             "pin_share": pins / limit,
                             "reason": f"sink pins and the least wire need {lowest:.4g} of max_capacitance, "
                                       f"over {SHARE_SPAN[1]:g}"})
    else:
        raise TreeError(f"{limits.arc} at {limits.corner}: {MAX_REJECTIONS} draws in a row left no room for the "
                        "sink pins inside the capacitance span")

    segments = int(rng.integers(max(SEGMENT_COUNTS[0], count), SEGMENT_COUNTS[1] + 1))
    edges, ends = shape(rng, count, segments)
    lengths = [log_uniform(rng, 1.0, LENGTH_SPREAD) for _ in edges]
    resistivity = [log_uniform(rng, 1.0, RESISTIVITY_SPREAD) for _ in edges]
    slew = log_uniform(rng, *limits.slew_span)
    low, high = tree_band_span(wanted_band) if wanted_band else TREE_SPAN
    multiple = log_uniform(rng, low, high)
    share = float(rng.uniform(lowest, SHARE_SPAN[1]))

    # Resistance scaled to put the farthest sink at the drawn multiple
    driver = limits.driver_resistance(slew)
    raw = [length * factor for length, factor in zip(lengths, resistivity)]
    parent = {node: (near, value) for (near, node), value in zip(edges, raw)}

    def path(node):
        total = 0.0
        while node != nets.DRIVER:
            node, value = parent[node]
            total += value
        return total

    scale = multiple * driver / max(path(node) for node in ends)
    resistors = [(near, node, value * scale) for (near, node), value in zip(edges, raw)]

    # Wire capacitance in proportion to length, half at each end of a segment, then the sink pins
    wire = share * limit - pins
    per_length = wire / sum(lengths)
    held = {}
    for (near, node), length in zip(edges, lengths):
        for end in (near, node):
            held[end] = held.get(end, 0.0) + 0.5 * per_length * length
    sinks = []
    for number, ((cell, pin, value), node) in enumerate(zip(chosen, ends), 1):
        held[node] = held.get(node, 0.0) + value
        sinks.append(Sink(f"s{number}", node, cell, pin, value))
    capacitors = [(node, held[node]) for node in sorted(held, key=lambda node: (node != nets.DRIVER, len(node), node))]

    tree = Tree(name, limits.arc, limits.corner, list(seed), slew, driver, multiple,
                sum(value for _, value in capacitors) / limit, limit, limits.max_transition,
                list(limits.slew_span), sinks, capacitors, resistors)
    tree.multiple = tree.path_resistance(tree.farthest().node) / driver
    return check_tree(tree, limits)


def band_plan(count):
    """The band each tree of an arc is drawn in: two of each first, the rest over the whole span."""
    head = [name for _ in range(STRATIFIED) for name in TREE_BANDS]
    return (head + [None] * count)[:count]


def draw_arc(limits, set_seed, count=TREES_PER_ARC):
    """count trees of one arc at one corner, and the draws rejected on the way."""
    rng = np.random.default_rng([set_seed, key(limits.corner), key(limits.arc)])
    trees, rejected = [], []
    for number, wanted in enumerate(band_plan(count), 1):
        name = f"{word(limits.arc)}-{limits.corner}-{set_seed}-{number}"
        seed = [set_seed, key(limits.corner), key(limits.arc), number]
        trees.append(draw_tree(rng, limits, name, seed, wanted, rejected))
    return trees, rejected


# FILES

@dataclass
class TreeSet:
    seed: int
    trees: list = field(default_factory=list)
    rejected: list = field(default_factory=list)
    command: str = COMMAND

    def arcs(self):
        return sorted({(tree.corner, tree.arc) for tree in self.trees})


def set_path(seed, folder=FOLDER):
    return Path(folder) / f"seed-{seed}.json"


def write_set(tree_set, path):
    """One tree a line, so that a change shows as a line in a diff."""
    head = {"generated": f"Generated by '{tree_set.command}' with seed {tree_set.seed}. Every tree is drawn "
                         "from numpy's default generator seeded with [seed, crc32(corner), crc32(arc)], "
                         "in the order listed.",
            "seed": tree_set.seed, "command": tree_set.command, "rejected": tree_set.rejected}
    lines = [json.dumps(head)] + [json.dumps(tree.to_json()) for tree in tree_set.trees]
    files.replace(path, "\n".join(lines) + "\n")
    return path


def read_set(path):
    path = Path(path)
    if not path.is_file():
        raise TreeError(f"{path} is missing; draw the trees with '{COMMAND}'")
    lines = [(number, line) for number, line in enumerate(files.utf8_text(path, TreeError).splitlines(), 1)
             if line.strip()]
    if not lines:
        raise TreeError(f"{path} is empty")
    first, text = lines[0]
    try:
        head = json.loads(text)
        if not isinstance(head["seed"], int) or not isinstance(head["rejected"], list):
            raise TypeError("the seed must be a whole number and the rejected draws a list")
        tree_set = TreeSet(head["seed"], [], list(head["rejected"]), str(head["command"]))
    except (ValueError, KeyError, TypeError) as error:
        raise TreeError(f"{path} line {first}: not the head of a tree set ({error})") from None
    names = set()
    for number, line in lines[1:]:
        try:
            tree = Tree.from_json(json.loads(line))
        except (ValueError, KeyError, TypeError) as error:
            raise TreeError(f"{path} line {number}: not a tree ({error})") from None
        try:
            check_tree(tree)
        except TreeError as error:
            raise TreeError(f"{path} line {number}: {error}") from None
        if tree.name in names:
            raise TreeError(f"{path} line {number}: tree {tree.name} is listed twice")
        if tree.seed[0] != tree_set.seed:
            raise TreeError(f"{path} line {number}: tree {tree.name} has seed {tree.seed[0]}, the set {tree_set.seed}")
        names.add(tree.name)
        tree_set.trees.append(tree)
    if not tree_set.trees:
        raise TreeError(f"{path} holds no tree")
    return tree_set


def read_sets(path=SETS_FILE):
    """The seeds of each set by name, development and gate, which must not share a seed."""
    path = Path(path)
    if not path.is_file():
        raise TreeError(f"{path} is missing; draw the trees with '{COMMAND}'")
    try:
        data = json.loads(files.utf8_text(path, TreeError))
        sets = {name: list(data[name]) for name in SET_NAMES}
    except (ValueError, KeyError, TypeError) as error:
        raise TreeError(f"{path}: not a list of development and gate seeds ({error})") from None
    for name, seeds in sets.items():
        if not seeds or not all(isinstance(seed, int) and not isinstance(seed, bool) for seed in seeds):
            raise TreeError(f"{path}: the {name} set needs one seed or more, each a whole number")
        if len(set(seeds)) != len(seeds):
            raise TreeError(f"{path}: the {name} set lists a seed twice")
    shared = set(sets["development"]) & set(sets["gate"])
    if shared:
        raise TreeError(f"{path}: seed {min(shared)} is in both the development and the gate set")
    return sets


def write_sets(sets, path=SETS_FILE, note=""):
    data = {"generated": f"Written by '{COMMAND}'. The gate set is never used to choose a claim. {note}".strip(),
            **{name: list(sets[name]) for name in SET_NAMES}}
    files.replace(path, json.dumps(data, indent=1) + "\n")
    return path


def load_sets(path=SETS_FILE):
    """Every committed tree by set name, each tree tagged with its set."""
    sets = read_sets(path)
    found = {}
    for name, seeds in sets.items():
        found[name] = [tree for seed in seeds for tree in read_set(set_path(seed, Path(path).parent)).trees]
    return found


def check_coverage(trees, arcs, corners, what):
    """Every arc at every corner holds at least TREES_PER_ARC trees, STRATIFIED of them in each band."""
    for corner in corners:
        for arc in arcs:
            mine = [tree for tree in trees if (tree.corner, tree.arc) == (corner, arc)]
            if len(mine) < TREES_PER_ARC:
                raise TreeError(f"{what}: {arc} at {corner} has {len(mine)} trees, fewer than {TREES_PER_ARC}")
            for name in TREE_BANDS:
                held = sum(tree.band == name for tree in mine)
                if held < STRATIFIED:
                    raise TreeError(f"{what}: {arc} at {corner} has {held} trees in band {name}, fewer than "
                                    f"{STRATIFIED}")


# SETS OF EVERY ARC

def corner_limits(cells, corner, kit=None, own_dir=None, netlist_dir=None, sink_cells=None):
    """ArcLimits of every study arc of the cells at one corner, by arc name."""
    from ..kit import Kit
    from .sweep import Sweep
    kit = kit or Kit()
    run = Sweep(cells, corner, kit=kit, own_dir=own_dir, netlist_dir=netlist_dir)
    pins = sink_pins(sink_cells or cells, run.own_dir)
    return {name: arc_limits(arc, corner, run.header, pins, run.own_dir) for name, arc in run.arcs.items()}


def draw_set(seed, limits_by_corner, count=TREES_PER_ARC, command=COMMAND):
    """A TreeSet of count trees for every arc at every corner, from one seed."""
    tree_set = TreeSet(seed, command=command)
    for corner in limits_by_corner:
        for name in sorted(limits_by_corner[corner]):
            found, rejected = draw_arc(limits_by_corner[corner][name], seed, count)
            tree_set.trees += found
            tree_set.rejected += rejected
    return tree_set
