from pathlib import Path

from .characterise import describe_worst


def characterisation_report(run, run_id, written):
    lines = [f"# Characterisation at {run.corner.name}", "",
             f"Run `{run_id}` on {run.workers} workers: {len(run.records)} ngspice points in {run.batches} batches, "
             f"{run.cpu_seconds:.0f} CPU seconds, {run.wall_seconds:.0f} s elapsed. Each table's grid starts from "
             "the kit's index with the midpoint of the last interval of each axis added, and is refined where "
             "bilinear interpolation misses ngspice by more than half the arc bound (5% or 2 ps, the larger).", "",
             "| cell | arc | grid | evaluations | worst between points | status |",
             "|---|---|---|---|---|---|"]
    for plan in run.plans.values():
        if plan.failure:
            lines.append(f"| {plan.name} | all | | | {plan.failure} | failed |")
            continue
        for arc in plan.arcs:
            when = f" when {arc.when}" if arc.when else ""
            lines.append(f"| {plan.name} | {arc.related_pin} {arc.input_edge} to {arc.output_pin} "
                         f"{arc.output_edge}{when} | {len(arc.slews)} x {len(arc.loads)} | {arc.evaluations} | "
                         f"{describe_worst(arc)} | {arc.status} |")
    lines += ["", "| cell | pin | rise (pF) | fall (pF) | capacitance (pF) |", "|---|---|---|---|---|"]
    for model in written:
        for pin in model.inputs:
            lines.append(f"| {model.name} | {pin.name} | {pin.rise_capacitance:.6f} | {pin.fall_capacitance:.6f} "
                         f"| {pin.capacitance:.6f} |")
    missed = [plan.name for plan in run.plans.values() if plan.name not in {model.name for model in written}]
    lines += ["", "Cells left out of the written library: " + (", ".join(missed) if missed else "none") + ".", ""]
    return "\n".join(lines)


def write_report(path, text):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
