import math
import tempfile
from pathlib import Path

from .. import spice
from ..kit import Corner, Kit
from . import corner_models, decks
from .characterisation import arc_bound, latest_attempts, load_manifest

MOVE_LIMIT = 0.1            # of the arc bound, for a change of method against an earlier run

# Manifest fields that bench and compare read, with their JSON kinds
POINT_FIELDS = {"cell": str, "group": int, "state": int, "input_edge": str, "slew": float, "load": float,
                "attempt": int, "settled": bool, "delay": float, "transition": float}
TIMING_FIELDS = {"batches": int, "cpu_seconds": float, "wall_seconds": float, "workers": int}
RUN_FIELDS = {"run": str, "kit": str, "corner": str, "cells": dict, "timing": dict}
KINDS = {str: "a string", int: "a whole number", float: "a number", bool: "true or false", dict: "an object",
         list: "a list"}


class BenchError(RuntimeError):
    pass


# MANIFEST

def json_kind(value):
    if isinstance(value, bool):
        return "true or false"
    if isinstance(value, (int, float)):
        return "a number"
    if value is None:
        return "null"
    return KINDS.get(type(value), type(value).__name__)


def _is_kind(value, kind):
    if kind is float:
        return isinstance(value, (int, float)) and not isinstance(value, bool)
    if kind is int:
        return isinstance(value, int) and not isinstance(value, bool)
    return isinstance(value, kind)


def check_fields(path, where, entry, fields):
    if not isinstance(entry, dict):
        raise BenchError(f"{path}: {where} is {json_kind(entry)}, expected an object")
    for name, kind in fields.items():
        if name not in entry:
            raise BenchError(f"{path}: {where} has no {name}")
        value = entry[name]
        if not _is_kind(value, kind):
            shown = json_kind(value) if isinstance(value, (dict, list)) else repr(value)
            raise BenchError(f"{path}: {name} of {where} is {shown}, expected {KINDS[kind]}")


def read_manifest(run_dir, timing=False):
    """A run's manifest with every field that compare reads, and with timing=True every field bench reads."""
    path = Path(run_dir) / "manifest.json"
    manifest = load_manifest(run_dir)
    if not isinstance(manifest, dict):
        raise BenchError(f"{path}: the manifest is {json_kind(manifest)}, expected an object")
    if "points" not in manifest:
        raise BenchError(f"{path}: the manifest has no points")
    if not isinstance(manifest["points"], list):
        raise BenchError(f"{path}: points is {json_kind(manifest['points'])}, expected a list")
    for number, fields in enumerate(manifest["points"], 1):
        check_fields(path, f"point {number}", fields, POINT_FIELDS)
    if timing:
        check_fields(path, "the manifest", manifest, RUN_FIELDS)
        check_fields(path, "timing", manifest["timing"], TIMING_FIELDS)
        if not manifest["cells"]:
            raise BenchError(f"{path}: cells is empty")
        for key, entry in manifest["cells"].items():
            check_fields(path, f"cell {key}", entry, {"name": str})
    return manifest



def model_load_seconds(manifest, kit=None):
    """CPU seconds of an ngspice run that loads the corner model file and one netlist and does nothing else."""
    kit = kit or Kit(manifest["kit"])
    corner = Corner.from_name(manifest["corner"])
    cell = next(iter(manifest["cells"].values()))["name"]
    netlist = (Path("build/extracted") / f"{cell}.spice").resolve()
    models = corner_models.ensure(kit, corner.name, [netlist])
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "load.sp"
        deck.write_text(decks.fill("load.sp", cell=cell, corner=corner.name, models=models, netlist=netlist,
                                   temperature=f"{corner.temperature:g}", vdd=f"{corner.voltage:g}"))
        return spice.run_ngspice(deck, folder).cpu_seconds


def bench(run_dir):
    path = Path(run_dir) / "manifest.json"
    if not path.is_file():
        raise BenchError(f"{path} is missing; run 'make sample' first")
    manifest = read_manifest(run_dir, timing=True)
    timing = manifest["timing"]
    points = len(manifest["points"])
    if not points:
        raise BenchError(f"{path}: the run holds no points")
    spent = {name: timing[name] for name in ("cpu_seconds", "wall_seconds", "workers", "batches")}
    if not all(value > 0 and math.isfinite(value) for value in spent.values()):
        raise BenchError(f"{path}: timing {', '.join(f'{name} {value}' for name, value in spent.items())} must all "
                         f"be greater than zero")
    load = model_load_seconds(manifest)
    per_point = (timing["cpu_seconds"] - load * timing["batches"]) / points
    share = load * timing["batches"] / timing["cpu_seconds"]
    efficiency = timing["cpu_seconds"] / (timing["wall_seconds"] * timing["workers"])
    rows = [("run", manifest["run"]), ("points", points), ("batches", timing["batches"]),
            ("workers", timing["workers"]), ("ngspice CPU seconds", f"{timing['cpu_seconds']:.1f}"),
            ("elapsed seconds", f"{timing['wall_seconds']:.1f}"),
            ("CPU seconds a point, less loading the corner model file", f"{per_point:.3f}"),
            ("CPU seconds to load the corner model file", f"{load:.2f}"),
            ("share of CPU spent loading the corner model file", f"{100 * share:.1f}%"),
            ("parallel efficiency", f"{100 * efficiency:.1f}%")]
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {value}" for name, value in rows)


# TWO RUNS OF THE SAME POINTS

def settled_points(manifest):
    return {key: point for key, point in latest_attempts(manifest).items() if point["settled"]}


def compare_runs(before_dir, after_dir):
    """Largest move of a delay or slew between two runs, as a share of the arc bound of the earlier value."""
    before, after = (settled_points(read_manifest(folder)) for folder in (before_dir, after_dir))
    common = sorted(set(before) & set(after))
    if not common:
        raise ValueError(f"{before_dir} and {after_dir} share no settled point")
    worst = {}
    for key in common:
        for quantity in ("delay", "transition"):
            old, new = before[key][quantity], after[key][quantity]
            if not (math.isfinite(old) and math.isfinite(new)):
                raise ValueError(f"point {key}: {quantity} is not finite in both runs")
            share = abs(new - old) / arc_bound(old, 1.0)
            if quantity not in worst or share > worst[quantity]["share"]:
                worst[quantity] = {"share": share, "point": key, "before": old, "after": new}
    return len(common), len(before), len(after), worst


def comparison_text(before_dir, after_dir, limit=MOVE_LIMIT):
    common, before, after, worst = compare_runs(before_dir, after_dir)
    rows = [f"points: {common} in both runs ({before} in {Path(before_dir).name}, {after} in {Path(after_dir).name})"]
    for quantity, entry in worst.items():
        cell, group, state, edge, slew, load = entry["point"]
        rows.append(f"largest {quantity} move: {1e12 * (entry['after'] - entry['before']):+.3f} ps "
                    f"({1e12 * entry['before']:.3f} to {1e12 * entry['after']:.3f} ps), "
                    f"{entry['share']:.3f} of the arc bound, "
                    f"{cell} group {group} state {state} input {edge} at {slew:g}, {load:g}")
    moved = max(entry["share"] for entry in worst.values()) > limit
    rows.append(f"{'over' if moved else 'within'} {limit:g} of the arc bound")
    return "\n".join(rows), not moved
