import json
import re
import time
from pathlib import Path

import numpy as np

from .. import files, runs
from ..kit import Kit
from ..project import CONFIG
from .characterisation import Characterisation, table_values
from .corner_models import write_if_changed
from .extract import ExtractError, subckt_body

REPORT = Path("reports") / "kit_consistency.md"
KIT_NETLISTS = Path("build") / "kit_netlists"
RESULTS = "consistency.json"
SIDES = ("extracted", "kit")
AGREEMENT = 0.10            # move of the kit netlist between corners taken as disagreement
FLOOR_SECONDS = 1e-15       # smallest kit value a relative error is taken against
CPU_PER_POINT = 0.06        # seconds, one transient at tt_025C_1v80
SUMMARY_ROW = re.compile(r"^\| (\S+) \| `([^`]+)` \|", re.MULTILINE)


class ConsistencyError(RuntimeError):
    pass


# KIT NETLIST

def kit_spice(kit):
    path = kit.root / "libs.ref" / kit.library / "spice" / f"{kit.library}.spice"
    if not path.is_file():
        raise ConsistencyError(f"kit SPICE netlist not found: {path}")
    return path


def split_netlist(source, cell, ports, folder):
    """The kit's subcircuit of one cell in a file of its own, its ports in the extracted netlist's order.

    The decks connect ports by name, so reordering the header keeps the circuit and makes both decks of a
    point alike."""
    try:
        found, body = subckt_body(source, cell)
    except ExtractError as error:
        raise ConsistencyError(str(error)) from None
    if sorted(found) != sorted(ports):
        raise ConsistencyError(f"{source}: .subckt {cell} ports {' '.join(found)} differ from the extracted "
                               f"netlist's {' '.join(ports)}")
    text = "\n".join([f"* {cell}: split by ipolate consistency from {Path(source).resolve()}",
                      f".subckt {cell} {' '.join(ports)}", *body, ".ends", ""])
    return write_if_changed(Path(folder) / f"{cell}.spice", text)


# POINTS

def kit_points(run):
    """{(cell, arc index, state): [(slew, load, attempt)]} at the breakpoints of the kit's own tables."""
    wanted = {}
    for cell, plan in run.plans.items():
        for arc_index, arc in enumerate(plan.arcs):
            tables = plan.kit_tables[(arc.group, arc.output_edge)]
            points = dict.fromkeys((slew, load) for table in tables for slew in table.index_1
                                   for load in table.index_2)
            for state in range(arc.states):
                wanted[(cell, arc_index, state)] = [(slew, load, 0) for slew, load in points]
    return wanted


def point_count(wanted):
    return sum(len(points) for points in wanted.values())


# FIGURES

def relative(values, reference, floor):
    reference = np.asarray(reference, dtype=float)
    return (np.asarray(values, dtype=float) - reference) / np.maximum(np.abs(reference), floor)


def signed_median(values, reference, floor=0.0):
    """Median of (value - kit) / |kit|, positive where the values are slower than the kit's."""
    return float(np.median(relative(values, reference, floor)))


def figures(entries, floor):
    """entries: (extracted, kit netlist, kit) of every table entry, in library time units."""
    if not entries:
        raise ConsistencyError("no table entry to compare")
    extracted, netlist, kit = np.array(entries, dtype=float).T
    return {"extracted": signed_median(extracted, kit, floor),
            "kit": signed_median(netlist, kit, floor),
            "extraction": float(np.median((extracted - netlist) / np.maximum(np.abs(kit), floor))),
            "entries": len(entries)}


def cell_entries(extracted, netlist, cell):
    """(extracted, kit netlist, kit) at every entry of the kit's delay and transition tables of the cell."""
    plan, other = extracted.plans[cell], netlist.plans[cell]
    entries = []
    for arc, twin in zip(plan.arcs, other.arcs, strict=True):
        if (arc.group, arc.input_edge) != (twin.group, twin.input_edge):
            raise ConsistencyError(f"{cell}: the two netlists' arcs are planned in different orders")
        for quantity, table in zip(("delay", "transition"), plan.kit_tables[(arc.group, arc.output_edge)]):
            ours = table_values(arc, extracted.results, extracted.time_unit, quantity, table.index_1, table.index_2)
            theirs = table_values(twin, netlist.results, netlist.time_unit, quantity, table.index_1, table.index_2)
            entries += [(ours[i][j], theirs[i][j], table.values[i][j])
                        for i in range(len(table.index_1)) for j in range(len(table.index_2))]
    return entries


def corner_figures(entries_by_cell, floor):
    cells = {cell: figures(entries, floor) for cell, entries in entries_by_cell.items()}
    pooled = figures([entry for entries in entries_by_cell.values() for entry in entries], floor)
    return {"cells": cells, "all": pooled}


# REPORT

def percent(value):
    return f"{round(100 * value, 1) + 0.0:+.1f}%"


def short(cell):
    return cell.split("__", 1)[-1]


def against(value):
    size = round(100 * abs(value), 1)
    if size == 0:
        return "level with"
    return f"{size:.1f}% {'slower' if value > 0 else 'faster'} than"


def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def spread(cells, figure):
    low = min(cells, key=lambda cell: (cells[cell][figure], cell))
    high = max(cells, key=lambda cell: (cells[cell][figure], cell))
    return f"from {percent(cells[low][figure])} for {short(low)} to {percent(cells[high][figure])} for {short(high)}"


def findings(results, order):
    """Lines on where the kit's tables and the device models part.

    This is read from the kit netlist's move against the first corner of order that was run, because the
    capacitance that the kit netlist lacks, it lacks at every corner."""
    corners = [corner for corner in order if corner in results]
    base = corners[0]
    reference = results[base]["all"]
    lines = [f"At {base} the kit's own netlist is {against(reference['kit'])} the kit's tables at the median "
             f"({spread(results[base]['cells'], 'kit')}), and the extracted netlists are at "
             f"{percent(reference['extracted'])}."]
    others = corners[1:]
    if others:
        lines[0] += (" The kit netlist lacks the same capacitance at every corner, so the kit's tables and the "
                     f"PDK's device models part where its figure moves away from that at {base}:")
        lines.append("")
        for corner in others:
            value = results[corner]["all"]["kit"]
            shift = value - reference["kit"]
            lines.append(f"- {corner}: {percent(value)} ({spread(results[corner]['cells'], 'kit')}), "
                         f"{100 * abs(shift):.1f} points {'slower' if shift > 0 else 'faster'} than at {base}.")
        shifts = {corner: results[corner]["all"]["kit"] - reference["kit"] for corner in others}
        apart = [corner for corner in others if abs(shifts[corner]) > AGREEMENT]
        close = [corner for corner in others if corner not in apart]
        limit = f"{100 * AGREEMENT:.0f} points"
        if apart:
            parts = [f"{100 * abs(shifts[corner]):.1f} points {'faster' if shifts[corner] > 0 else 'slower'}"
                     + (" than the device models predict" if number == 0 else "") + f" at {corner}"
                     for number, corner in enumerate(apart)]
            sentence = f"Against {base}, the kit's tables are {listing(parts)}, so the two disagree by more than " \
                       f"{limit} there."
            sentence += f" At {listing(close)} they agree within {limit}." if close else ""
        else:
            sentence = f"The kit's tables and the device models agree within {limit} at every corner."
        lines += ["", sentence]

    shares = sorted(corners, key=lambda corner: (results[corner]["all"]["extraction"], corner))
    low, high = shares[0], shares[-1]
    if percent(results[low]["all"]["extraction"]) == percent(results[high]["all"]["extraction"]):
        every = " at every corner run" if others else ""
        closing = f"The extraction's share is {percent(results[low]['all']['extraction'])}{every}."
    else:
        closing = (f"The extraction's share lies between {percent(results[low]['all']['extraction'])} ({low}) and "
                   f"{percent(results[high]['all']['extraction'])} ({high}).")
    return lines + ["", closing]


def report_text(results, order, cells):
    """results: {corner: {run, points, cpu_seconds, wall_seconds, cells, all}} with figures as fractions."""
    corners = [corner for corner in order if corner in results]
    lines = ["# Kit consistency", "",
             "Generated by `ipolate consistency` (`make consistency`) from the runs named below. A run of some of "
             "the corners replaces their figures and keeps those of the other corners from the results of their "
             "own runs.", "",
             "Every listed cell is simulated at each corner on two netlists, with the same decks, thresholds, "
             "side states and measurement as the library: the Magic-extracted netlist that we characterise, and "
             "the kit's own SPICE netlist, which holds no layout parasitics. The points are the breakpoints of the "
             "kit's delay and transition tables, and at each point the value is that of the slowest side state. "
             "A figure is the median over the entries of (simulated - kit) / |kit|, so a positive figure is "
             "slower than the kit's tables. The kit netlist's figure is the device models' share of the offset, "
             "and the extraction's share is the median of (extracted - kit netlist) / |kit|. The kit's netlist "
             "gives its drains and sources no area or perimeter, which the device models take as zero, so it "
             "lacks the junction capacitance as well as the wiring, and both count in the extraction's share. "
             "The points column counts every transient, a repeat with a longer stop time included. Whether a "
             "corner is written is decided by the kit median of signoff's reference check on our tables, not by "
             "these figures.", "",
             "| corner | run | points | CPU seconds | extracted | kit netlist | extraction |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        entry, pooled = results[corner], results[corner]["all"]
        lines.append(f"| {corner} | `{entry['run']}` | {entry['points']:,} | {entry['cpu_seconds']:.0f} | "
                     f"{percent(pooled['extracted'])} | {percent(pooled['kit'])} | {percent(pooled['extraction'])} |")
    lines += ["", *findings(results, order), "",
              "Each cell's entry below is the extracted netlist's signed median and then the kit netlist's.", "",
              "| cell | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for cell in cells:
        row = []
        for corner in corners:
            found = results[corner]["cells"].get(cell)
            row.append(f"{percent(found['extracted'])} / {percent(found['kit'])}" if found else "not run")
        lines.append(f"| {short(cell)} | " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


# EARLIER RUNS

def earlier_results(path, corners, root=None):
    """The figures of the corners not run now, from the runs that the committed report names for them."""
    if not corners:
        return {}
    if not Path(path).is_file():
        raise ConsistencyError(f"{path} is missing, so {', '.join(corners)} must be run as well")
    named = dict(SUMMARY_ROW.findall(Path(path).read_text()))
    results = {}
    for corner in corners:
        if corner not in named:
            raise ConsistencyError(f"{path} names no run for {corner}, so it must be run as well")
        source = runs.runs_folder(root) / named[corner] / RESULTS
        if not source.is_file():
            raise ConsistencyError(f"{source} is missing, so {corner} must be run again")
        try:
            results[corner] = json.loads(source.read_text())["corners"][corner]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ConsistencyError(f"{source}: no figures for {corner} ({error!r})") from None
    return results


# RUN

def plan(cells, corners, workers, kit=None):
    """Both netlists of every cell, planned at each corner; every input is read here, before any run."""
    kit = kit or Kit()
    source = kit_spice(kit)
    planned = {}
    for corner in corners:
        extracted = Characterisation(cells, corner, None, workers=workers, kit=kit)
        for cell_plan in extracted.plans.values():
            split_netlist(source, cell_plan.name, cell_plan.ports, KIT_NETLISTS)
        netlist = Characterisation(cells, corner, None, workers=workers, kit=kit, netlist_dir=KIT_NETLISTS)
        planned[corner] = (extracted, netlist)
    return planned


def simulate(planned, folder):
    results = {}
    for corner, pair in planned.items():
        start = time.monotonic()
        for side, run in zip(SIDES, pair):
            run.run_dir = Path(folder) / corner / side
            run.run_dir.mkdir(parents=True, exist_ok=True)
            begun = time.monotonic()
            run.simulate(kit_points(run), f"{corner} {side}")
            run.wall_seconds = time.monotonic() - begun
            runs.write_manifest(run.run_dir, run.manifest(f"{Path(folder).name}/{corner}/{side}"))
        extracted, netlist = pair
        floor = FLOOR_SECONDS / extracted.time_unit
        entries = {cell: cell_entries(extracted, netlist, cell) for cell in extracted.plans}
        results[corner] = {"run": Path(folder).name, "points": sum(len(run.records) for run in pair),
                           "cpu_seconds": sum(run.cpu_seconds for run in pair),
                           "wall_seconds": time.monotonic() - start, **corner_figures(entries, floor)}
    return results


def main(cells, corners, locked, workers):
    unknown = [corner for corner in corners if corner not in locked]
    if unknown:
        raise ConsistencyError(f"corner {unknown[0]} is not locked in {CONFIG} (locked: {', '.join(locked)})")
    corners = list(dict.fromkeys(corners))
    kept = earlier_results(REPORT, [corner for corner in locked if corner not in corners])
    planned = plan(cells, corners, workers)

    # COST
    count = 0
    for corner, pair in planned.items():
        points = [point_count(kit_points(run)) for run in pair]
        count += sum(points)
        print(f"{corner}: {points[0]:,} points on the extracted netlists, {points[1]:,} on the kit's")
    print(f"{count:,} points in all, about {count * CPU_PER_POINT:.0f} CPU seconds at "
          f"{CPU_PER_POINT} s a point")

    run_id, folder = runs.new_run("consistency")
    print(f"run {run_id}: {len(cells)} cells at {', '.join(corners)}")
    start = time.monotonic()
    with runs.guarded(folder):
        results = simulate(planned, folder)
        (folder / RESULTS).write_text(json.dumps({"run": run_id, "cells": cells, "corners": results}, indent=1))
    elapsed = time.monotonic() - start
    points = sum(entry["points"] for entry in results.values())
    cpu = sum(entry["cpu_seconds"] for entry in results.values())
    print(f"run {run_id}: {points:,} points (with repeats), {cpu:.0f} CPU seconds, {elapsed:.0f} s elapsed")

    # FINAL STEP
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    files.replace(REPORT, report_text({**kept, **results}, locked, cells))
    print(f"wrote {REPORT}")
    return 0
