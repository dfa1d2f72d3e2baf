import json
import tempfile
from pathlib import Path

from . import decks, spice
from .kit import Corner, Kit


def model_load_seconds(manifest, kit=None):
    """CPU seconds of an ngspice run that loads the models and one netlist and does nothing else."""
    kit = kit or Kit(manifest["kit"])
    corner = Corner.from_name(manifest["corner"])
    cell = next(iter(manifest["cells"].values()))["name"]
    netlist = Path("build/extracted") / f"{cell}.spice"
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "load.sp"
        deck.write_text(decks.fill("load.sp", cell=cell, corner=corner.name, models=kit.models(),
                                   process=corner.process, netlist=netlist.resolve(),
                                   temperature=f"{corner.temperature:g}", vdd=f"{corner.voltage:g}"))
        return spice.run_ngspice(deck, folder).cpu_seconds


def bench(run_dir):
    path = Path(run_dir) / "manifest.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run 'make sample' first")
    manifest = json.loads(path.read_text())
    timing = manifest["timing"]
    points = len(manifest["points"])
    if not points or not timing["wall_seconds"]:
        raise ValueError(f"{path}: the run holds no points")
    load = model_load_seconds(manifest)
    per_point = (timing["cpu_seconds"] - load * timing["batches"]) / points
    share = load * timing["batches"] / timing["cpu_seconds"]
    efficiency = timing["cpu_seconds"] / (timing["wall_seconds"] * timing["workers"])
    rows = [("run", manifest["run"]), ("points", points), ("batches", timing["batches"]),
            ("workers", timing["workers"]), ("ngspice CPU seconds", f"{timing['cpu_seconds']:.1f}"),
            ("elapsed seconds", f"{timing['wall_seconds']:.1f}"),
            ("CPU seconds a point, less model loading", f"{per_point:.3f}"),
            ("CPU seconds to load the models", f"{load:.2f}"),
            ("share of CPU spent loading models", f"{100 * share:.1f}%"),
            ("parallel efficiency", f"{100 * efficiency:.1f}%")]
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {value}" for name, value in rows)
