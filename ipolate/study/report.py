import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import files
from . import sweep
from .case import CASE_FAR, CASE_NEAR, CASE_RESISTANCE
from .errors import (BANDS, METHODS, PINS, QUANTITIES, Error, StudyError, arc_knees, departure, errors, knees, ps_text,
                     summarise, worst)

FIGURES = Path("reports") / "study"
# Methods in the lumped-load and routed tables, a subset of METHODS in its order
COMPARED_METHODS = ("lookup kit", "lookup own", "dmp_ceff_elmore kit", "dmp_ceff_elmore own", "driver kit",
                    "driver own")


# HISTOGRAMS

HISTOGRAM_RANGE = 50.0            # %, errors beyond are counted in the title


def figure_name(method, pin):
    return f"{method.replace(' ', '_')}_{pin}.png"


def histograms(found, folder):
    """One PNG a method and pin: delay and slew errors against ngspice in the three bands."""
    import io

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from PIL import Image

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = {}
    for item in found:
        table.setdefault((item.method, item.pin, item.quantity, item.band), []).append(item)
    written = []
    for method in METHODS:
        for pin in PINS:
            figure, axes = pyplot.subplots(2, 3, figsize=(7.5, 4.0), sharey="row")
            for row, quantity in enumerate(QUANTITIES):
                for column, name in enumerate(BANDS):
                    items = table.get((method, pin, quantity, name), [])
                    errors_pct = [100.0 * item.relative for item in items if item.value is not None]
                    missing = len(items) - len(errors_pct)
                    outside = sum(abs(error) > HISTOGRAM_RANGE for error in errors_pct)
                    axis = axes[row][column]
                    axis.set_xlim(-HISTOGRAM_RANGE, HISTOGRAM_RANGE)
                    if errors_pct:
                        axis.hist(errors_pct, bins=50, range=(-HISTOGRAM_RANGE, HISTOGRAM_RANGE), color="0.35")
                    title = f"{quantity}, {name}\n{len(errors_pct)} points"
                    if outside:
                        title += f", {outside} beyond"
                    if missing:
                        title += f", {missing} no delay"
                    axis.set_title(title, fontsize=7)
                    axis.tick_params(labelsize=6)
                    if row == 1:
                        axis.set_xlabel("error against ngspice (%)", fontsize=7)
            figure.suptitle(f"{method}, {pin} {'pin' if pin == 'driver' else 'end'}", fontsize=8)
            figure.tight_layout()
            path = folder / figure_name(method, pin)
            buffer = io.BytesIO()
            figure.savefig(buffer, format="png", dpi=80)
            pyplot.close(figure)
            # Grey plots need few colours, and a palette keeps each file to a few kilobytes
            Image.open(buffer).convert("RGB").quantize(colors=8).save(path, optimize=True)
            written.append(path)
    return written


# CHARTS

CHARTED_METHODS = ("lookup own", "dmp_ceff_elmore own", "arnoldi own", "driver own")
CHART_STYLES = {"pi": "--", "ladder": "-"}
CHART_LINEAR = 10.0               # %, the error axis is linear inside and logarithmic beyond


def chart_name(cell):
    return f"{cell}_against_r.png"


def chart_points(results, cell):
    """The place of a cell's chart, (arc, slew, share), and the indices of its swept points by shape."""
    slowest = slowest_points(results)
    if cell not in slowest:
        raise StudyError(f"run {results.run_id} has no swept point of {cell}")
    place = slowest[cell].place
    found = {}
    for index, point in enumerate(results.points):
        if point.place == place and point.shape in CHART_STYLES and not point.net_name:
            found.setdefault(point.shape, []).append(index)
    if not found:
        raise StudyError(f"run {results.run_id} has no RC net of {place[0]} at slew {place[1]:g} and share "
                         f"{place[2]:g}")
    return place, {shape: sorted(found[shape], key=lambda index: results.points[index].multiple)
                   for shape in CHART_STYLES if shape in found}


def chart_figure(results, cell, knee_list, tree_points=()):
    """Delay error of each charted method against R / R_drv, driver pin and far end side by side.

    The cell's slowest arc is taken, as in the report, at its slower slew and 40% of max_capacitance (or
    the largest share swept), with the pi and the ladder, and each shape's knee is marked. tree_points,
    (method, pin, multiple, error in %) of the cell's random RC trees, are marked beside the lines, the
    far end of a tree being its farthest sink."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.lines import Line2D
    from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter

    place, shapes = chart_points(results, cell)
    arc, slew, share = place
    shape_knees = {shape: knee for knee_place, shape, _, knee in knee_list if knee_place == place}
    missing = [shape for shape in shapes if shape not in shape_knees]
    if missing:
        raise StudyError(f"no knee of the {missing[0]} at {arc}, slew {slew:g} and share {share:g}")
    figure, axes = pyplot.subplots(1, len(PINS), figsize=(7.5, 3.2), sharey=True)
    for axis, pin in zip(axes, PINS):
        for shape, indices in shapes.items():
            multiples = [results.points[index].multiple for index in indices]
            for number, method in enumerate(CHARTED_METHODS):
                errors_pct = []
                for index in indices:
                    values = results.values(index)
                    value, reference = values[method][(pin, "delay")], values["ngspice"][(pin, "delay")]
                    errors_pct.append(math.nan if value is None else 100.0 * (value - reference) / abs(reference))
                axis.plot(multiples, errors_pct, CHART_STYLES[shape], color=f"C{number}", linewidth=1.0)
            knee = shape_knees[shape]
            if knee.multiple is not None:
                axis.axvline(knee.multiple, color="0.2", linestyle=CHART_STYLES[shape], linewidth=0.7)
        for number, method in enumerate(CHARTED_METHODS):
            marked = [(multiple, error) for name, where, multiple, error in tree_points
                      if (name, where) == (method, pin)]
            if marked:
                axis.plot([multiple for multiple, _ in marked], [error for _, error in marked], "o",
                          color=f"C{number}", markersize=2.0, alpha=0.6, linestyle="none")
        axis.axhline(0.0, color="0.6", linewidth=0.5)
        axis.set_xscale("log")
        axis.set_yscale("symlog", linthresh=CHART_LINEAR)
        axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axis.xaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
        axis.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axis.xaxis.set_minor_formatter(NullFormatter())
        axis.grid(True, color="0.9", linewidth=0.5)
        axis.set_title(f"{'driver pin' if pin == 'driver' else 'far end'} delay", fontsize=8)
        axis.set_xlabel("R / R_drv", fontsize=7)
        axis.tick_params(labelsize=6)
    axes[0].set_ylabel("error against ngspice (%)", fontsize=7)

    # Legend
    handles = [Line2D([], [], color=f"C{number}", linewidth=1.0, label=method)
               for number, method in enumerate(CHARTED_METHODS)]
    for shape in shapes:
        knee = shape_knees[shape]
        where = knee_text(knee)[1] + ("" if knee.where == "beyond" else " R_drv")
        handles.append(Line2D([], [], color="0.2", linestyle=CHART_STYLES[shape], linewidth=0.7,
                              label=f"{shape}, knee {where}"))
    if tree_points:
        handles.append(Line2D([], [], color="0.2", marker="o", markersize=2.0, linestyle="none",
                              label="random RC trees"))
    figure.legend(handles=handles, loc="center right", fontsize=6, frameon=False)
    figure.suptitle(f"{arc}, {share:g} of max_capacitance, slew {slew * results.time_unit * 1e12:.0f} ps, "
                    "our tables", fontsize=8)
    figure.tight_layout(rect=(0.0, 0.0, 0.8, 1.0))
    return figure


def cell_chart(results, cell, knee_list, folder, tree_points=()):
    """The chart of one cell as a PNG in folder."""
    import io

    from matplotlib import pyplot
    from PIL import Image

    figure = chart_figure(results, cell, knee_list, tree_points)
    path = Path(folder) / chart_name(cell)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    pyplot.close(figure)
    # A palette keeps each chart to a few tens of kilobytes
    Image.open(buffer).convert("RGB").quantize(colors=32).save(path, optimize=True)
    return path


def charts(results, knee_list, folder, tree_points=None):
    """One chart a cell with swept points; tree_points maps a cell to the points of its trees."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return [cell_chart(results, cell, knee_list, folder, (tree_points or {}).get(cell, ()))
            for cell in sorted(slowest_points(results))]


# REPORT

def _pct(fraction):
    return "n/a" if fraction is None or not math.isfinite(fraction) else f"{100.0 * fraction:+.2f}%"


def _size(fraction):
    return "n/a" if not math.isfinite(fraction) else f"{100.0 * fraction:.2f}%"


def _where(results, item):
    point = results.points[item.point]
    net = "lumped" if point.shape == "lumped" else f"{point.shape} {point.multiple:.3g} R_drv"
    return (f"{point.arc}, {net}, {point.share:g} of max_capacitance, "
            f"slew {point.slew * results.time_unit * 1e12:.0f} ps")


def cost_lines(results):
    cost = results.cost
    points = max(cost["ngspice_points"], 1)
    return [f"ngspice ran {cost['ngspice_points']} points in {cost['ngspice_runs']} decks: "
            f"{cost['cpu_seconds']:.0f} CPU seconds, {cost['cpu_seconds'] / points:.3f} CPU seconds a point. "
            f"OpenSTA ran {cost['sta_sessions']} sessions in {cost['sta_wall_seconds']:.0f} s. "
            + (f"The driver model timed {cost['driver_nets']} nets in {cost['driver_wall_seconds']:.0f} s. "
               if "driver_nets" in cost else "")
            + f"The run took {cost['wall_seconds']:.0f} s on {results.workers} workers."]


def knee_text(knee):
    if knee.where == "beyond":
        return "beyond the sweep", "beyond the sweep"
    prefix = "at or below " if knee.where == "below" else ""
    return f"{prefix}{knee.resistance:.4g}", f"{prefix}{knee.multiple:.3g}"


def report(results, found, knee_list, case, case_filter, figures_dir, charts_dir=None, tree_run=None):
    rows = summarise(found)
    arcs = sorted({point.arc for point in results.points})
    cells = sorted({arc.split()[0] for arc in arcs})
    lines = [f"# RC sweep at {results.corner}", "",
             f"Generated by `ipolate study` from run `{results.run_id}`. Every figure, histogram and knee in this "
             "file comes from that run.", "",
             f"The run covers {len(arcs)} arcs of {len(cells)} cells ({', '.join(cells)}) at {len(results.points)} "
             "points. Each arc is driven at two input slews, the geometric middles of the second and the "
             "second-to-last interval of the kit's slew index. The total capacitance is 10%, 40% and 80% of the "
             "output pin's max_capacitance written in our own Liberty, as a lumped load, a pi net with half of it "
             "on each side, and a ladder of ten sections. The resistance runs from a twentieth to twenty times the "
             "arc's driver resistance (R_drv, from the slope of our own slew table over the last load interval "
             "inside max_capacitance, times the slew derate, divided by ln 4 for the kit's 20% and 80% slew "
             "thresholds) in ten logarithmic steps. The side state is the one whose lumped delay is slowest at "
             "that slew and capacitance, as our tables take it.", ""]
    lines += cost_lines(results) + [""]
    lines += findings(rows, knees(results), routed_errors(results))

    lines += ["## Errors against ngspice", "",
              "Errors are relative to ngspice at the same pin. The lookup has no wire, so its far-end figure is its "
              "driver-pin figure. The R = 0 rows are the table's own offset. OpenSTA's figures are those of its "
              "timing graph (`report_checks` in the `report_dcalc` session). The driver model (`driver`) fits a "
              "source at the effective capacitance of the net's pi model and takes every figure from the whole "
              "net driven by it.", ""]
    for pin in PINS:
        lines += [f"### {'Driver pin' if pin == 'driver' else 'Far end'}", "",
                  "| method | quantity | band | points | no delay | median size | worst | worst at | "
                  "largest difference (ps) |", "|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            if row.pin != pin:
                continue
            worst_text = _pct(row.worst.relative) if row.worst else "n/a"
            where = _where(results, row.worst) if row.worst else ""
            lines.append(f"| {row.method} | {row.quantity} | {row.band} | {row.count} | {row.no_delay} | "
                         f"{_size(row.median)} | {worst_text} | {where} | {ps_text(row.largest) if math.isfinite(row.largest) else 'n/a'} |")
        lines.append("")

    lines += ["## Table and lumped load", "",
              "Median signed error of the driver-pin delay. On our own tables the R = 0 error is our table's "
              "offset from ngspice, so the growth across the bands is the lumped load's share. On the kit's "
              "tables the R = 0 error is the kit's offset.", "",
              "| band | " + " | ".join(COMPARED_METHODS) + " |", "|---|" + "---|" * len(COMPARED_METHODS)]
    for name in BANDS:
        cells_text = []
        for method in COMPARED_METHODS:
            items = [item.relative for item in found if (item.method, item.pin, item.quantity, item.band) ==
                     (method, "driver", "delay", name) and item.value is not None]
            cells_text.append(_pct(float(np.median(items))) if items else "n/a")
        lines.append(f"| {name} | " + " | ".join(cells_text) + " |")
    lines.append("")

    no_delay = [row for row in rows if row.no_delay]
    lines += ["## Points without an OpenSTA delay", ""]
    if no_delay:
        lines += ["OpenSTA's `report_checks` found no path at these points, so the method has no figure there. "
                  "They are counted here and in the histograms' titles, never left out silently.", "",
                  "| method | band | points without a delay | of points |", "|---|---|---|---|"]
        seen = set()
        for row in no_delay:
            if (row.method, row.band) in seen:
                continue
            seen.add((row.method, row.band))
            lines.append(f"| {row.method} | {row.band} | {row.no_delay} | {row.count} |")
    else:
        lines.append("Every method gave a delay at every point.")
    lines.append("")

    differences = [entry for entry in results.dcalc_differences
                   if abs(entry[2]) > 2e-6 or abs(entry[3]) > 2e-6]
    if results.dcalc_differences:
        largest = max(results.dcalc_differences, key=lambda entry: abs(entry[2]))
        lines += ["Under `arnoldi`, `report_dcalc` printed a delay or slew other than the timing graph's at "
                  f"{len(differences)} of {len(results.dcalc_differences)} points (largest delay difference "
                  f"{largest[2] * 1e3:+.2f} ps), so the graph's figures are used for every calculator. Under both "
                  "dmp calculators the two agree at every point, which the run checks.", ""]

    lines += ["## Knee resistance", "",
              "The knee is taken on ngspice alone: the smallest resistance at which the driver-pin delay or slew "
              "on the RC net departs by more than 5% or 2 ps, the larger, from ngspice with the same total "
              "capacitance lumped at the pin, by interpolation in log R between sweep points. Each arc's row "
              "gives its smallest knee over both slews, the three capacitances and both shapes.", "",
              "| arc | knee (ohm) | knee (R_drv) | R_drv (ohm) | first to depart | shape | share of max_capacitance | "
              "input slew (ns) |", "|---|---|---|---|---|---|---|---|"]
    for arc, (multiple, _, slew, share, shape, driver, knee) in sorted(arc_knees(knee_list).items()):
        ohms, times = knee_text(knee)
        if knee.where == "beyond":
            lines.append(f"| {arc} | {ohms} | {times} | {driver:.4g} | | | | |")
        else:
            lines.append(f"| {arc} | {ohms} | {times} | {driver:.4g} | {knee.quantity} | {shape} | {share:g} | "
                         f"{slew:.4g} |")
    lines.append("")
    lines += ["Knees by shape and capacitance, over every arc and slew:", "",
              "| shape | share of max_capacitance | nets | beyond the sweep | median knee (R_drv) | "
              "least knee (R_drv) |",
              "|---|---|---|---|---|---|"]
    shapes = sorted({shape for _, shape, _, _ in knee_list})
    shares = sorted({place[2] for place, _, _, _ in knee_list})
    for shape in shapes:
        for share in shares:
            entries = [knee for place, name, _, knee in knee_list if name == shape and place[2] == share]
            inside = [knee.multiple for knee in entries if knee.multiple is not None]
            lines.append(f"| {shape} | {share:g} | {len(entries)} | {len(entries) - len(inside)} | "
                         f"{np.median(inside) if inside else math.nan:.3g} | "
                         f"{min(inside) if inside else math.nan:.3g} |")
    lines.append("")
    slowest = slowest_arcs(results)
    if slowest:
        per_arc = arc_knees(knee_list)
        lines += ["The slowest arc of each cell (largest lumped ngspice delay at 40% of max_capacitance and the "
                  "slower input slew, or the largest share swept):", "", "| cell | arc | delay (ps) | knee (ohm) | "
                  "knee (R_drv) |", "|---|---|---|---|---|"]
        for cell, (arc, delay) in sorted(slowest.items()):
            ohms, times = knee_text(per_arc[arc][6]) if arc in per_arc else ("n/a", "n/a")
            lines.append(f"| {cell} | {arc} | {delay * 1e12:.1f} | {ohms} | {times} |")
        lines.append("")

    lines += routed_lines(results, knee_list)
    lines += case_lines(case, case_filter)
    charted = sorted(slowest_points(results))
    if charted:
        lines += ["## Error against R", "",
                  "One chart a cell, at the cell's slowest arc in the knee section, its slower input slew and 40% "
                  "of max_capacitance: the driver-pin and far-end delay error of "
                  + ", ".join(f"`{method}`" for method in CHARTED_METHODS[:-1])
                  + f" and `{CHARTED_METHODS[-1]}` against R / R_drv, on the pi (dashed) and the ladder (solid), "
                  "with each shape's knee marked. The error axis is linear within "
                  f"{CHART_LINEAR:g}% and logarithmic beyond. "
                  + (f"Points mark the cell's random RC trees at this corner from tree run `{tree_run}` "
                     "(`reports/trees.md`), at the farthest sink's R / R_drv, the far end being that sink."
                     if tree_run else "No tree run had published its report here, so the charts hold no random "
                                      "RC tree."), ""]
        for cell in charted:
            lines.append(f"![{cell}]({Path(charts_dir or figures_dir).name}/{chart_name(cell)})")
        lines.append("")
    lines += ["## Histograms", "",
              f"One figure a method and pin. Rows are delay and slew, columns the three bands. The axis runs "
              f"from -{HISTOGRAM_RANGE:g}% to +{HISTOGRAM_RANGE:g}%, and each title counts the points beyond it "
              "and those without an OpenSTA delay.", ""]
    for method in METHODS:
        for pin in PINS:
            # Linked from the folder above the figures, where the report is written
            lines.append(f"![{method}, {pin}]({Path(figures_dir).name}/{figure_name(method, pin)})")
    lines.append("")
    return "\n".join(lines)


def _median_of(rows, method, pin, quantity, name):
    for row in rows:
        if (row.method, row.pin, row.quantity, row.band) == (method, pin, quantity, name):
            return row.median
    return math.nan


def _medians(rows, method, pin, quantity, name=BANDS[2]):
    return [_median_of(rows, f"{method} {library}", pin, quantity, name) for library in sweep.LIBRARIES]


def _worst_of(rows, method, pin, quantity, name=BANDS[2]):
    for row in rows:
        if (row.method, row.pin, row.quantity, row.band) == (method, pin, quantity, name):
            return row.worst
    return None


def findings(rows, knee_list, routed=()):
    lookup, elmore, model = (_medians(rows, method, "driver", "delay") for method in ("lookup", "dmp_ceff_elmore",
                                                                                      "driver"))
    lookup_far, elmore_far, model_far = (_medians(rows, method, "far", "delay")
                                         for method in ("lookup", "dmp_ceff_elmore", "driver"))
    model_slew = _medians(rows, "driver", "driver", "slew")
    elmore_slew = _medians(rows, "dmp_ceff_elmore", "driver", "slew")
    inside = [knee.multiple for _, _, _, knee in knee_list if knee.multiple is not None]
    beyond = sum(knee.multiple is None for _, _, _, knee in knee_list)
    lines = ["## Findings", "",
             f"- Above the driver resistance the lumped lookup misses ngspice's driver-pin delay by a median of "
             f"{_size(lookup[0])} on the kit's tables and {_size(lookup[1])} on ours, where OpenSTA's default "
             f"calculator misses by {_size(elmore[0])} and {_size(elmore[1])}.",
             f"- At the far end in the same band the lookup misses by {_size(lookup_far[0])} and "
             f"{_size(lookup_far[1])}, and `dmp_ceff_elmore` by {_size(elmore_far[0])} and {_size(elmore_far[1])}.",
             f"- The driver model misses the driver-pin delay in the same band by a median of {_size(model[0])} on "
             f"the kit's tables and {_size(model[1])} on ours, and the far-end delay by {_size(model_far[0])} and "
             f"{_size(model_far[1])}. Its driver-pin slew misses by {_size(model_slew[0])} and "
             f"{_size(model_slew[1])}, where `dmp_ceff_elmore` misses by {_size(elmore_slew[0])} and "
             f"{_size(elmore_slew[1])}."]
    model_worst = _worst_of(rows, "driver own", "far", "delay")
    elmore_worst = _worst_of(rows, "dmp_ceff_elmore own", "far", "delay")
    if model_worst and elmore_worst:
        lines.append(f"- On our tables the worst far-end delay above the driver resistance is "
                     f"{_pct(model_worst.relative)} for the driver model and {_pct(elmore_worst.relative)} for "
                     "`dmp_ceff_elmore`.")
    routed_worst = {method: worst([item for item in routed if item.method == method and item.pin == "far"
                                   and item.quantity == "delay" and item.value is not None])
                    for method in ("driver own", "dmp_ceff_elmore own")}
    if all(routed_worst.values()):
        lines.append(f"- On the routed nets the worst far-end delay on our tables is "
                     f"{_pct(routed_worst['driver own'].relative)} for the driver model and "
                     f"{_pct(routed_worst['dmp_ceff_elmore own'].relative)} for `dmp_ceff_elmore`.")
    if inside:
        lines.append(f"- The knee lies between {min(inside):.3g} and {max(inside):.3g} driver resistances over "
                     f"{len(inside)} nets (median {np.median(inside):.3g}), and {beyond} of {len(knee_list)} "
                     "nets do not depart within the sweep.")
    lines += ["- A shielded driver pin can switch within a few ps at the top of the sweep, so relative errors "
              "there run to thousands of percent. The largest difference in ps is given beside each worst.", ""]
    return lines


@dataclass
class RoutedRow:
    net: str
    cell: str
    points: int
    capacitance: float            # F, with the sinks' pins
    resistance: float             # ohm, driver pin to far end
    multiple: float               # largest over the arcs and slews, of the driver resistance
    departure: float              # largest, of the knee limit, ngspice driver pin against lumped
    wire_delay: float             # s, largest ngspice far end less driver pin
    worst: dict                   # method to the far-end delay error of largest size


def routed_rows(results):
    lumped = {(point.place, point.net_name): point for point in results.points
              if point.shape == "lumped" and point.net_name}
    rows = {}
    for index, point in enumerate(results.points):
        if point.shape != "routed":
            continue
        reference = lumped[(point.place, point.net_name)]
        values = results.values(index)
        ratio = max(departure(getattr(point, f"driver_{quantity}"), getattr(reference, f"driver_{quantity}"))
                    for quantity in QUANTITIES)
        entry = rows.setdefault(point.net_name, RoutedRow(point.net_name, point.arc.split()[0], 0,
                                                          point.capacitance, point.resistance, 0.0, 0.0, 0.0, {}))
        entry.points += 1
        entry.multiple = max(entry.multiple, point.multiple)
        entry.departure = max(entry.departure, ratio)
        entry.wire_delay = max(entry.wire_delay, point.far_delay - point.driver_delay)
        for method in COMPARED_METHODS:
            value = values[method][("far", "delay")]
            kept = entry.worst.get(method)
            if value is None:
                entry.worst.setdefault(method, None)
                continue
            error = (value - point.far_delay) / abs(point.far_delay)
            if kept is None or abs(error) > abs(kept):
                entry.worst[method] = error
    return list(rows.values())


def routed_errors(results):
    """Errors of every method at every point on a routed net, in one band of their own."""
    found = []
    for index, point in enumerate(results.points):
        if point.shape != "routed":
            continue
        values = results.values(index)
        for method in METHODS:
            for pin in PINS:
                for quantity in QUANTITIES:
                    found.append(Error(index, point.arc, method, pin, quantity, "routed",
                                       values[method][(pin, quantity)], getattr(point, f"{pin}_{quantity}")))
    return found


def routed_worst_lines(results):
    """Each method's worst error over the routed nets, at the driver pin and the far end."""
    found = routed_errors(results)
    if not found:
        return []
    table = {}
    for item in found:
        table.setdefault((item.method, item.pin, item.quantity), []).append(item)
    heading = [f"{'driver-pin' if pin == 'driver' else 'far-end'} {quantity}" for pin in PINS
               for quantity in QUANTITIES]
    lines = ["Worst error of each method over every arc, slew and routed net, with the net where it falls:", "",
             "| method | " + " | ".join(heading) + " |", "|---|" + "---|" * len(heading)]
    for method in METHODS:
        cells = []
        for pin in PINS:
            for quantity in QUANTITIES:
                items = table[(method, pin, quantity)]
                measured = [item for item in items if item.value is not None]
                largest = worst(measured)
                text = "n/a" if largest is None else \
                    f"{_pct(largest.relative)} ({results.points[largest.point].net_name})"
                if len(measured) < len(items):
                    text += f", {len(items) - len(measured)} no delay"
                cells.append(text)
        lines.append(f"| {method} | " + " | ".join(cells) + " |")
    lines.append("")
    return lines


def routed_lines(results, knee_list):
    rows = routed_rows(results)
    if not rows:
        return []
    least = {}
    for (arc, _, _), _, _, knee in knee_list:
        cell = arc.split()[0]
        if knee.multiple is not None:
            least[cell] = min(least.get(cell, math.inf), knee.multiple)
    lines = ["## Routed nets", "",
             f"The {len(rows)} nets of the routed gcd block (`tests/fixtures/gcd_nets.spef`) that our cells drive "
             "are simulated as extracted, with coupling capacitance grounded and each sink's pin capacitance from "
             "the kit's Liberty, for every arc of the driver at both slews. The far end is the sink with the "
             "largest Elmore delay. The departure is ngspice's driver-pin change against the same capacitance "
             "lumped, over the knee limit (5% or 2 ps), and the errors are of the far-end delay, each the "
             "largest over the net's arcs and slews. A departure under 1 means that the lumped load still "
             "tracks ngspice on that net. The cell's least knee is taken on the swept nets, whose loads are far "
             "larger, so R / R_drv above it does not by itself put a routed net past its own knee.", "",
             "| net | driver | C with pins (fF) | R to far end (ohm) | R / R_drv | least knee of the cell (R_drv) | "
             "departure | ngspice wire delay (ps) | " + " | ".join(COMPARED_METHODS) + " |",
             "|---|---|---|---|---|---|---|---|" + "---|" * len(COMPARED_METHODS)]
    for row in sorted(rows, key=lambda row: row.net):
        knee = least.get(row.cell, math.nan)
        lines.append(f"| {row.net} | {row.cell} | {row.capacitance * 1e15:.2f} | {row.resistance:.1f} | "
                     f"{row.multiple:.3g} | {knee:.3g} | {row.departure:.3f} | {row.wire_delay * 1e12:.2f} | "
                     + " | ".join(_pct(row.worst.get(method)) for method in COMPARED_METHODS) + " |")
    lines.append("")
    return lines + routed_worst_lines(results)


def slowest_points(results):
    """Per cell, the lumped point of largest ngspice delay at 40% of max_capacitance (or the largest share
    swept) and the slower slew of its arc."""
    shares = sorted({point.share for point in results.points if not point.net_name})
    share = 0.4 if 0.4 in shares else shares[-1]
    found = {}
    for point in results.points:
        if point.shape != "lumped" or point.share != share or point.net_name:
            continue
        cell = point.arc.split()[0]
        slews = [other.slew for other in results.points if other.arc == point.arc and not other.net_name]
        if point.slew != max(slews):
            continue
        if cell not in found or point.driver_delay > found[cell].driver_delay:
            found[cell] = point
    return found


def slowest_arcs(results):
    return {cell: (point.arc, point.driver_delay) for cell, point in slowest_points(results).items()}


def case_lines(case, case_filter):
    lines = ["## Second-review case 2", "",
             f"buf_8 A rising drives a pi net of {CASE_NEAR * 1e15:g} fF, {CASE_RESISTANCE / 1e3:g} kohm and "
             f"{CASE_FAR * 1e15:g} fF, whose far end is one pole of {CASE_RESISTANCE * CASE_FAR * 1e12:g} ps seen "
             "from the driver pin. By hand, the wire delay lies between ln 2 and 1 times the pole, and the far-end "
             "slew between the larger and the sum of the driver-pin slew and the pole's step slew (ln 4 times "
             "the pole). A factor of 2 in R or C moves both out of range. ngspice and OpenSTA's default "
             "calculator are held to the bounds. The other calculators and the driver model are shown.", "",
             "| method | figure | value (ps) | hand bounds (ps) | within |", "|---|---|---|---|---|"]
    for figure in case:
        verdict = ("yes" if figure.passes else "NO") if figure.checked else ("yes" if figure.passes else "no, shown only")
        lines.append(f"| {figure.method} | {figure.quantity} | {ps_text(figure.value)} | "
                     f"{figure.low * 1e12:.2f} to {figure.high * 1e12:.2f} | {verdict} |")
    lines += ["", "A second calculation passes ngspice's own driver-pin waveform through the pole, exactly for "
              "each straight segment between samples:", "", "| figure | ngspice far end (ps) | filtered (ps) | "
              "difference |", "|---|---|---|---|"]
    for quantity, (simulated, filtered) in case_filter.items():
        lines.append(f"| {quantity} | {simulated * 1e12:.3f} | {filtered * 1e12:.3f} | "
                     f"{_pct((simulated - filtered) / filtered)} |")
    lines.append("")
    return lines


# SUMMARY

def tree_run_points(results):
    """(run, points by cell) of the last tree run that published its report here, for the charts, or
    (None, {}) where none has."""
    from .. import runs
    from .tree_report import tree_points
    from .treerun import load
    try:
        run_id = runs.recall("TREES")
    except FileNotFoundError:
        return None, {}
    _, tree_results, _ = load(runs.RUNS / run_id / "trees.json")
    return run_id, tree_points(tree_results, CHARTED_METHODS, results.corner)


def write_summary(results, run_dir):
    """The report, its histograms and each cell's chart in the run folder."""
    found = errors(results)
    knee_list = knees(results)
    figures_dir = Path(run_dir) / "figures"
    histograms(found, figures_dir)
    tree_run, points = tree_run_points(results)
    charts(results, knee_list, Path(run_dir) / "charts", points)
    text = report(results, found, knee_list, results.case, results.case_filter, figures_dir,
                  Path(run_dir) / "charts", tree_run)
    (Path(run_dir) / "summary.md").write_text(text)
    return text


def publish(results, run_dir, report_path):
    """The run's histograms and charts into reports/study and its report to report_path, each file renamed
    into place."""
    text = report(results, errors(results), knees(results), results.case, results.case_filter, FIGURES,
                  tree_run=tree_run_points(results)[0])
    FIGURES.mkdir(parents=True, exist_ok=True)
    for method in METHODS:
        for pin in PINS:
            name = figure_name(method, pin)
            files.replace(FIGURES / name, (Path(run_dir) / "figures" / name).read_bytes())
    for cell in sorted(slowest_points(results)):
        name = chart_name(cell)
        files.replace(FIGURES / name, (Path(run_dir) / "charts" / name).read_bytes())
    files.replace(report_path, text)
