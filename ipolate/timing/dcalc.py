import contextlib
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import runs
from ..kit import Corner, Kit
from ..liberty.read import LibertyError, cell_pins, header_from_group, read_cell, read_header, timing_arcs
from ..lookup import interpolate
from ..project import checkout
from . import nets
from .spef import SpefUnits
from .sta import Request, StaError, run_dcalc

LIMIT = 0.01
FLOOR_PS = 0.005              # five steps of report_dcalc -digits 6 in a 1 ns library
LIBRARIES = ("kit", "own")
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"),
               "fall": ("cell_fall", "fall_transition")}
OPPOSITE = {"rise": "fall", "fall": "rise"}

# Points of each table, by place on each axis: (interval, share of it) inside the grid, a share of the
# last interval past the top, or a share of the first breakpoint below the grid.
POINTS = (
    ("first intervals", ("first", 0.37), ("first", 0.61)),
    ("middle", ("middle", 0.5), ("middle", 0.29)),
    ("last slew interval", ("last", 0.73), ("first", 0.42)),
    ("last load interval", ("middle", 0.58), ("last", 0.81)),
    ("last intervals", ("last", 0.47), ("last", 0.33)),
    ("above both", ("above", 0.2), ("above", 0.3)),
    ("below both", ("below", 0.5), ("below", 0.5)),
    ("above slew, below load", ("above", 0.5), ("below", 0.4)),
    ("below slew, above load", ("below", 0.6), ("above", 0.5)),
)

# Fixed cases: cell, related pin, output pin, output edge, slew in s, load in F
CASES = (
    ("sky130_fd_sc_hd__xnor2_1", "B", "Y", "fall", 10e-12, 6.96e-15),     # 64.5 ps, two digits print 60 ps
    ("sky130_fd_sc_hd__o21ai_4", "A2", "Y", "fall", 1.5e-9, 2.1e-15),     # kit delay crosses zero near here
    ("sky130_fd_sc_hd__o21ai_4", "A2", "Y", "fall", 1.5e-9, 2.2e-15),
)


class DcalcError(RuntimeError):
    pass


# LIMIT

def limit(reference, time_unit):
    return max(LIMIT * abs(reference), FLOOR_PS * 1e-12 / time_unit)


def within(lookup, reference, time_unit):
    return abs(lookup - reference) <= limit(reference, time_unit)


# POINTS

def position(axis, place):
    where, share = place
    if where == "below":
        return axis[0] * share
    if where == "above":
        return axis[-1] + share * (axis[-1] - axis[-2])
    intervals = {"first": 0, "middle": (len(axis) - 2) // 2, "last": len(axis) - 2}
    if where not in intervals:
        raise DcalcError(f"unknown place {where} on an axis")
    k = intervals[where]
    return axis[k] + share * (axis[k + 1] - axis[k])


def table_points(table):
    return [(name, position(table.index_1, slew), position(table.index_2, load))
            for name, slew, load in POINTS]


def input_edges(sense, output_edge):
    if sense == "positive_unate":
        return [output_edge]
    if sense == "negative_unate":
        return [OPPOSITE[output_edge]]
    if sense == "non_unate":
        return ["rise", "fall"]
    raise DcalcError(f"unknown timing_sense {sense}")


@dataclass
class Comparison:
    library: str                  # kit or own
    cell: str
    related_pin: str
    output_pin: str
    sense: str
    when: str | None
    input_edge: str
    output_edge: str
    kind: str                     # table kind
    point: str
    slew: float                   # library time unit
    load: float                   # library capacitance unit
    lookup: float
    dcalc: float | None = None
    time_unit: float = 1e-9

    @property
    def difference(self):
        return self.lookup - self.dcalc

    @property
    def error(self):
        return self.difference / self.dcalc if self.dcalc else float("inf")

    @property
    def passes(self):
        return within(self.lookup, self.dcalc, self.time_unit)

    @property
    def share(self):
        return abs(self.difference) / limit(self.dcalc, self.time_unit)


@dataclass
class Batch:
    library: str
    cell: str
    liberty: Path
    header: object
    inputs: list
    outputs: list
    comparisons: list
    requests: dict                # (related pin, output pin, slew, load) to Request


def plan_batch(library, cell, liberty, cases=CASES):
    header = header_from_group(read_header(liberty))
    group = read_cell(liberty, cell)
    inputs, outputs = cell_pins(group)
    arcs = timing_arcs(group)
    comparisons, requests = [], {}

    def request_for(arc, slew, load):
        handle = (arc.related_pin, arc.output_pin, slew, load)
        if handle not in requests:
            net = nets.lumped(load * header.capacitance_unit)
            requests[handle] = Request(f"r{len(requests) + 1}", arc.related_pin, arc.output_pin, slew, net)
        return requests[handle]

    for arc in arcs:
        for output_edge, kinds in EDGE_TABLES.items():
            for kind in kinds:
                table = arc.tables[kind]
                points = table_points(table)
                points += [("case", slew / header.time_unit, load / header.capacitance_unit)
                           for name, related, output, edge, slew, load in cases
                           if (name, related, output, edge) == (cell, arc.related_pin, arc.output_pin, output_edge)]
                for point, slew, load in points:
                    request_for(arc, slew, load)
                    for input_edge in input_edges(arc.timing_sense, output_edge):
                        comparisons.append(Comparison(
                            library, cell, arc.related_pin, arc.output_pin, arc.timing_sense, arc.when,
                            input_edge, output_edge, kind, point, slew, load,
                            interpolate(table, slew, load).value, time_unit=header.time_unit))
    return Batch(library, cell, Path(liberty), header, inputs, outputs, comparisons, requests)


def reported_arc(request, comparison):
    matches = [arc for arc in request.arcs
               if (arc.sense, arc.from_edge, arc.to_edge) == (comparison.sense, comparison.input_edge,
                                                                comparison.output_edge)]
    if len(matches) != 1:
        raise DcalcError(f"{comparison.cell} {comparison.related_pin} {comparison.input_edge} to "
                         f"{comparison.output_pin} {comparison.output_edge} {comparison.sense}: report_dcalc "
                         f"gives {len(matches)} such arcs in request {request.key}, expected one")
    return matches[0]


def run_batch(batch, run_dir):
    requests = list(batch.requests.values())
    run_dcalc([batch.liberty], batch.cell, batch.inputs, batch.outputs, requests, run_dir, batch.header,
              SpefUnits.from_header(batch.header))
    for comparison in batch.comparisons:
        handle = (comparison.related_pin, comparison.output_pin, comparison.slew, comparison.load)
        arc = reported_arc(batch.requests[handle], comparison)
        comparison.dcalc = arc.delay if comparison.kind.startswith("cell_") else arc.slew
    return batch.comparisons


# LIBRARIES

def liberty_of(library, cell, corner, kit=None, own_dir=None):
    if library == "kit":
        return (kit or Kit()).liberty(corner)
    if library == "own":
        return Path(own_dir or checkout() / "liberty" / corner) / f"{cell}.lib"
    raise DcalcError(f"unknown library {library}, expected kit or own")


def plan(cells, corner, libraries=LIBRARIES, kit=None, own_dir=None):
    """Batches of every cell in every library asked for; a cell that would be compared in none fails."""
    if not cells:
        raise DcalcError("no cell given, so nothing would be compared")
    Corner.from_name(corner)
    batches, left_out = [], []
    for library in libraries:
        for cell in cells:
            liberty = liberty_of(library, cell, corner, kit, own_dir)
            if library == "own" and not liberty.is_file():
                left_out.append(cell)
                continue
            batches.append(plan_batch(library, cell, liberty))

    compared = {batch.cell for batch in batches if batch.comparisons}
    for cell in cells:
        if cell in compared:
            continue
        if cell in left_out:
            own = liberty_of("own", cell, corner, kit, own_dir)
            raise DcalcError(f"{cell}: nothing compared, since our library has no tables of it ({own} is missing)")
        raise DcalcError(f"{cell}: nothing compared, since its Liberty holds no table to look up")
    return batches, left_out


def run(batches, run_dir, workers=1):
    run_dir = Path(run_dir)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(run_batch, batch, run_dir / batch.library / batch.cell) for batch in batches]
        return [comparison for future in futures for comparison in future.result()]


# RESULTS

FIELDS = ("library", "cell", "related_pin", "output_pin", "sense", "when", "input_edge", "output_edge", "kind",
          "point", "slew", "load", "lookup", "dcalc")


def write_results(comparisons, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS + ("error_pct", "passes"))
        for item in comparisons:
            row = [getattr(item, name) for name in FIELDS]
            writer.writerow(row + [f"{100.0 * item.error:.6f}", "yes" if item.passes else "no"])


def worst(comparisons):
    return max(comparisons, key=lambda item: item.share)


def summary(comparisons, run_id, left_out=()):
    lines = ["# Lookup against report_dcalc", "",
             "Generated by `ipolate dcalc` (`make dcalc`) from the run's comparisons.", "",
             f"Run `{run_id}` compares our bilinear lookup with OpenSTA `report_dcalc -digits 6` on a lumped "
             f"SPEF load. A point passes within {LIMIT:.0%} of report_dcalc, or {FLOOR_PS} ps where that is "
             "larger.", "",
             "| library | cell | comparisons | misses | worst error | worst difference ps | share of limit |",
             "|---|---|---|---|---|---|---|"]
    for library in LIBRARIES:
        for cell in sorted({item.cell for item in comparisons if item.library == library}):
            items = [item for item in comparisons if (item.library, item.cell) == (library, cell)]
            bad = sum(not item.passes for item in items)
            largest = worst(items)
            relative = max((abs(item.error) for item in items
                            if abs(item.dcalc) * LIMIT >= FLOOR_PS * 1e-12 / item.time_unit), default=0.0)
            difference = max(abs(item.difference) * item.time_unit * 1e12 for item in items)
            lines.append(f"| {library} | {cell} | {len(items)} | {bad} | {100.0 * relative:.4f}% | "
                         f"{difference:.4f} | {largest.share:.3f} |")
    lines += ["", "The worst error is taken over points where the 1% limit is the larger one, the share of the "
              "limit over every point."]
    if left_out:
        lines += ["", f"Not in the written library, so checked on the kit's tables only: {', '.join(left_out)}."]
    return "\n".join(lines) + "\n"


def describe(item):
    when = f" when {item.when}" if item.when else ""
    return (f"{item.library} {item.cell} {item.related_pin} {item.input_edge} to {item.output_pin} "
            f"{item.output_edge}{when} {item.kind} at {item.point} (slew {item.slew:.6g}, load {item.load:.6g}): "
            f"lookup {item.lookup:.6f}, report_dcalc {item.dcalc:.6f}")


def main(cells, corner="tt_025C_1v80", libraries=LIBRARIES, workers=1, report=None):
    batches, left_out = plan(cells, corner, libraries)

    run_id, run_dir = runs.new_run("dcalc")
    print(f"run {run_id}")
    with runs.guarded(run_dir):
        comparisons = run(batches, run_dir, workers)
    write_results(comparisons, run_dir / "results.csv")
    text = summary(comparisons, run_id, left_out)
    (run_dir / "summary.md").write_text(text)
    if report:
        Path(report).write_text(text)
    print(text, end="")

    misses = [item for item in comparisons if not item.passes]
    for item in misses[:10]:
        print(f"miss: {describe(item)}", file=sys.stderr)
    if misses:
        print(f"dcalc: {len(misses)} of {len(comparisons)} comparisons outside {LIMIT:.0%} or {FLOOR_PS} ps of "
              f"report_dcalc", file=sys.stderr)
        return 1
    return 0


# LIMITS OF A POINT

# A value scaled from another unit can land a rounding error past a limit that it equals, so a point
# counts as beyond only past this relative margin
BEYOND = 1e-9
_PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class Limit:
    name: str                     # as printed, such as the output pin's max_capacitance
    value: float                  # library unit


def unit_text(unit, base):
    """A library unit as printed after a number, such as pF for 1e-12 F."""
    for prefix, scale in _PREFIXES.items():
        if math.isclose(unit, scale, rel_tol=1e-9):
            return prefix + base
    return f"x {unit:g} {base}"


def pin_limit(cell_group, pin, role, attribute):
    """A pin's max_transition or max_capacitance as a Limit, from the library's default where the pin sets
    none, or None where neither sets one."""
    group = cell_group.group("pin", pin)
    library = cell_group.parent
    if group.attribute(attribute, None) is not None:
        owner, key, name = group, attribute, f"the {role} pin's {attribute}"
    elif library is not None and library.attribute(f"default_{attribute}", None) is not None:
        owner, key = library, f"default_{attribute}"
        name = f"the library's {key}"
    else:
        return None
    value = owner.number(key)
    if not value > 0.0:
        raise LibertyError(f"{owner.where()}: {key} of {owner.title()} is {value:g}, not above zero")
    return Limit(name, value)


def pin_limits(cell_group, from_pin, to_pin):
    """(max_transition of the input pin, max_capacitance of the output pin), each a Limit or None."""
    return (pin_limit(cell_group, from_pin, "input", "max_transition"),
            pin_limit(cell_group, to_pin, "output", "max_capacitance"))


def apart(value, limits):
    """value with six significant digits, or more where six would read the same as one of the limits."""
    for digits in range(6, 17):
        text = format(value, f".{digits}g")
        if all(text != format(limit, f".{digits}g") for limit in limits):
            return text
    return repr(value)


def limit_notes(slew, load, tables, limits, header, load_name="load"):
    """A note for each axis on which the point lies beyond the last breakpoint of the tables it reads or
    beyond the pin's limit. tables is a list of (kind, Table), slew and load are in the library units."""
    lines = []
    axes = (("input slew", "slew", slew, 0, limits[0], unit_text(header.time_unit, "s")),
            (load_name, "load", load, 1, limits[1], unit_text(header.capacitance_unit, "F")))
    for quantity, word, value, axis, limit, unit in axes:
        ends = {}
        for kind, table in tables:
            end = (table.index_1, table.index_2)[axis][-1]
            ends[kind] = min(end, ends.get(kind, end))
        last = min(ends.values())
        passed = []
        if value > last * (1.0 + BEYOND):
            shortest = [kind for kind, end in ends.items() if end == last]
            if len(shortest) == len(ends):
                passed.append(f"the tables' last {word} {last:g} {unit}")
            else:
                passed.append(f"the last {word} {last:g} {unit} of {', '.join(shortest)}")
        if limit is not None and value > limit.value * (1.0 + BEYOND):
            passed.append(f"{limit.name} {limit.value:g} {unit}")
        if passed:
            near = [last] + ([limit.value] if limit is not None else [])
            lines.append(f"note: {quantity} {apart(value, near)} {unit} lies beyond {' and '.join(passed)}")
    return lines


# EXPLAIN

CORNER_LABEL = "slew \\ load"
_SUFFIXES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
             "f": 1.0, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}


def quantity(text, unit, dimension):
    """A value in the library unit, from a bare number in that unit or a number with a suffix such as 10ps."""
    match = re.fullmatch(r"\s*([-+0-9.eE]+?)\s*([a-zA-Z]*)\s*", text)
    if match is None:
        raise DcalcError(f"{text!r} is not a {dimension}")
    try:
        number = float(match.group(1))
    except ValueError:
        raise DcalcError(f"{text!r} is not a {dimension}") from None
    suffix = match.group(2).lower()
    if not suffix:
        return number
    times = ("s", "ms", "us", "ns", "ps", "fs")
    if suffix not in _SUFFIXES or (suffix in times) != (dimension == "time"):
        raise DcalcError(f"{text!r}: {match.group(2)} is not a unit of {dimension}")
    return number * _SUFFIXES[suffix] / unit


def argument(option, text, unit, dimension):
    """A slew or load of the command line, greater than zero, in the library unit."""
    try:
        value = quantity(text, unit, dimension)
    except DcalcError as error:
        raise DcalcError(f"{option} {error}") from None
    if not (math.isfinite(value) and value > 0.0):
        raise DcalcError(f"{option} {text!r} must be a finite {dimension} greater than zero")
    return value


def fixed(value, spec=".6f"):
    """value formatted, with a negative that rounds to zero printed as zero."""
    text = format(value, spec)
    return text if float(text) != 0.0 else format(0.0, spec)


def _bracket_lines(name, result):
    slews, loads, corners = result.slews, result.loads, result.corners
    return [f"  {name}",
            f"    {CORNER_LABEL:>14} {loads[0]:>12.6f} {loads[1]:>12.6f}",
            f"    {slews[0]:>14.6f} {corners[0][0]:>12.6f} {corners[0][1]:>12.6f}",
            f"    {slews[1]:>14.6f} {corners[1][0]:>12.6f} {corners[1][1]:>12.6f}",
            f"    weights u = {fixed(result.u)} (slew), v = {fixed(result.v)} (load), lookup {result.value:.6f}"]


def _printed_lines(printed, value, label):
    rows, columns, values = printed.rows, printed.columns, printed.values
    return [f"  report_dcalc, {printed.row_variable} = {printed.row_value:.6f}, "
            f"{printed.column_variable} = {printed.column_value:.6f}",
            f"    {'':>14} {columns[0]:>12.6f} {columns[1]:>12.6f}",
            f"    {rows[0]:>14.6f} {values[0][0]:>12.6f} {values[0][1]:>12.6f}",
            f"    {rows[1]:>14.6f} {values[1][0]:>12.6f} {values[1][1]:>12.6f}",
            f"    table value {printed.table_value:.6f}, PVT scale {printed.scale:.6f}, {label} {value:.6f}"]


def library_arcs(cell, from_pin, to_pin, edge, library="kit", corner="tt_025C_1v80", kit=None, own_dir=None):
    """(Liberty path, header, cell group, timing groups) of one pin pair at one output edge, in the kit's
    tables or ours, every name checked against the library."""
    Corner.from_name(corner)
    if edge not in EDGE_TABLES:
        raise DcalcError(f"edge {edge!r} must be rise or fall, the edge at {to_pin}")
    liberty = liberty_of(library, cell, corner, kit, own_dir)
    if not liberty.is_file():
        raise DcalcError(f"our library has no tables of {cell} at {corner} ({liberty} is missing)")
    header = header_from_group(read_header(liberty))
    group = read_cell(liberty, cell)
    inputs, outputs = cell_pins(group)
    if from_pin not in inputs:
        raise DcalcError(f"{cell} has no input pin {from_pin} (inputs {', '.join(inputs)}) in {liberty}")
    if to_pin not in outputs:
        raise DcalcError(f"{cell} has no output pin {to_pin} (outputs {', '.join(outputs)}) in {liberty}")
    arcs = [arc for arc in timing_arcs(group) if (arc.related_pin, arc.output_pin) == (from_pin, to_pin)]
    if not arcs:
        raise DcalcError(f"{cell} has no timing arc from {from_pin} to {to_pin} in {liberty}")
    return liberty, header, group, arcs


def explain(cell, from_pin, to_pin, edge, slew_text, load_text, library="kit", corner="tt_025C_1v80",
            run_dir=None, kit=None, own_dir=None):
    """The lookup beside report_dcalc, ending with the run folder's name where explain made the folder."""
    liberty, header, group, arcs = library_arcs(cell, from_pin, to_pin, edge, library, corner, kit, own_dir)
    slew = argument("--slew", slew_text, header.time_unit, "time")
    load = argument("--load", load_text, header.capacitance_unit, "capacitance")
    inputs, outputs = cell_pins(group)
    limits = pin_limits(group, from_pin, to_pin)

    # The run folder is made once the inputs are checked
    made = run_dir is None
    if made:
        run_id, run_dir = runs.new_run("explain")
    request = Request("explain", from_pin, to_pin, slew, nets.lumped(load * header.capacitance_unit))
    with runs.guarded(run_dir) if made else contextlib.nullcontext():
        try:
            run_dcalc([liberty], cell, inputs, outputs, [request], run_dir, header, SpefUnits.from_header(header))
        except StaError as error:
            raise StaError(f"explain on {liberty}: {error}") from None
        lines = _explanation(request, arcs, library, liberty, header, edge, slew, load, limits)
    if made:
        lines += ["", f"run {run_id}"]
    return "\n".join(lines) + "\n"


def _explanation(request, arcs, library, liberty, header, edge, slew, load, limits):
    cell, from_pin, to_pin = arcs[0].cell, request.related_pin, request.output_pin
    lines = [f"{cell} {from_pin} to {to_pin} {edge}, {library} tables in {liberty}",
             f"input slew {slew:.6f}, load {load:.6f} (time unit {header.time_unit:g} s, capacitance unit "
             f"{header.capacitance_unit:g} F), lumped SPEF"]
    tables = [(kind, arc.tables[kind]) for arc in arcs for kind in EDGE_TABLES[edge]]
    lines += limit_notes(slew, load, tables, limits, header)
    for arc in arcs:
        for input_edge in input_edges(arc.timing_sense, edge):
            when = f" when {arc.when}" if arc.when else ""
            comparison = Comparison(library, cell, from_pin, to_pin, arc.timing_sense, arc.when, input_edge, edge,
                                    "", "explain", slew, load, 0.0)
            reported = reported_arc(request, comparison)
            lines += ["", f"{arc.timing_sense}{when}: {from_pin} {input_edge} to {to_pin} {edge} "
                          f"(timing group at line {arc.line})"]
            if reported.pi is not None:
                near, resistance, far, ceff = reported.pi
                lines.append(f"  pi model C2 {near:.6f} Rpi {resistance:.6f} C1 {far:.6f}, Ceff {ceff:.6f}")
            for kind, printed, value, label in ((EDGE_TABLES[edge][0], reported.delay_table, reported.delay, "Delay"),
                                                (EDGE_TABLES[edge][1], reported.slew_table, reported.slew, "Slew")):
                result = interpolate(arc.tables[kind], slew, load)
                lines += _bracket_lines(kind, result)
                lines += _printed_lines(printed, value, label)
                verdict = "within" if within(result.value, value, header.time_unit) else "OUTSIDE"
                lines.append(f"    difference {fixed(result.value - value, '+.6f')}, "
                             f"limit {limit(value, header.time_unit):.6f}, {verdict} the limit")
    return lines
