import sys
from dataclasses import replace
from pathlib import Path

from .. import publish, runs
from ..config import listed_cells, load_config, study_cells, written_corners
from ..kit import Kit
from . import claims as claim_rules
from . import sweep, tree_report, treerun, trees

CI_CORNER = "tt_025C_1v80"
CI_ARCS = ("buf_8 A rise to X rise", "xnor2_1 B rise to Y fall")    # beside every arc claimed at CI_CORNER
CI_TREES = trees.TREES_PER_ARC
LOOKUP = "lookup own"
LEFT_OUT = "views:spice-playback"


class TreeStudyError(RuntimeError):
    pass


# DRAWING

def limits_by_corner(corners, config=None):
    config = config or load_config()
    kit = Kit()
    sinks = listed_cells(config, kit)
    return {corner: trees.corner_limits(study_cells(config), corner, kit, sink_cells=sinks) for corner in corners}


def draw_main(development, gate, folder=trees.FOLDER):
    if development == gate:
        raise TreeStudyError(f"the development and the gate set need seeds of their own, not both {gate}")
    limits = limits_by_corner(written_corners())
    drawn = {}
    for seed in (development, gate):
        drawn[seed] = trees.draw_set(seed, limits, command=f"{trees.COMMAND} --development {development} "
                                                          f"--gate {gate}")
    for seed, tree_set in drawn.items():
        trees.write_set(tree_set, trees.set_path(seed, folder))
        print(f"seed {seed}: {len(tree_set.trees)} trees, {len(tree_set.rejected)} draws rejected")
    trees.write_sets({"development": [development], "gate": [gate]}, Path(folder) / trees.SETS_FILE.name)
    return 0


def rotate_main(folder=trees.FOLDER):
    """The gate set joins the development set, and a new gate set is drawn with the next seed."""
    path = Path(folder) / trees.SETS_FILE.name
    sets = trees.read_sets(path)
    seed = max(sets["development"] + sets["gate"]) + 1
    tree_set = trees.draw_set(seed, limits_by_corner(written_corners()), command=f"{trees.COMMAND} --rotate")
    trees.write_set(tree_set, trees.set_path(seed, folder))
    sets = {"development": sets["development"] + sets["gate"], "gate": [seed]}
    trees.write_sets(sets, path)
    print(f"development seeds {', '.join(map(str, sets['development']))}; gate seed {seed}: {len(tree_set.trees)} "
          f"trees, {len(tree_set.rejected)} draws rejected")
    return 0


# RUNS

def ci_arcs(claims):
    """CI_ARCS and every arc that a model claims a class of at CI_CORNER, so that CI judges every claim there."""
    claimed = sorted({claim.arc for claim in claims if claim.corner == CI_CORNER})
    return list(CI_ARCS) + [arc for arc in claimed if arc not in CI_ARCS]


def ci_part(sets, claims):
    """CI's part of the gate set: every gate tree of each of ci_arcs at CI_CORNER."""
    chosen = []
    for arc in ci_arcs(claims):
        mine = [tree for tree in sets["gate"] if (tree.corner, tree.arc) == (CI_CORNER, arc)]
        if len(mine) < CI_TREES:
            raise TreeStudyError(f"the gate set holds {len(mine)} trees of {arc} at {CI_CORNER}, fewer than CI's "
                                 f"{CI_TREES}")
        chosen += mine[:CI_TREES]
    return {"gate": chosen}


def check_coverage(sets, corners, config):
    kit = Kit()
    for corner in corners:
        names = [arc.name for arc in sweep.study_arcs(study_cells(config), corner, kit)]
        for name, items in sets.items():
            trees.check_coverage(items, names, [corner], f"the {name} set")


def judge(results, claims, found, whole):
    """Every verdict of a run: the playback, the gate on the claims, and the lumped lookup failing a gate
    that claims every class of it. whole says that the run holds the whole gate set."""
    problems, _ = treerun.playback_misses(results)
    gate_figures = [item for item in found if item.set == "gate"]
    if not gate_figures:
        raise TreeStudyError("the run holds no tree of the gate set, so the gate cannot be judged")
    misses, judged = claim_rules.gate(claims, gate_figures, whole=whole)
    misses = [text for _, text in misses]
    problems += misses
    lookup = claim_rules.claim_everything("lookup", gate_figures, LOOKUP)
    lookup_misses, _ = claim_rules.gate(lookup, gate_figures, {"lookup": LOOKUP})
    if not lookup_misses:
        problems.append("the lumped lookup, claimed in every band, passed the gate, so the gate tests no wire")
    return problems, misses, judged, len(lookup_misses)


def run_main(ci=False, workers=1, report_path=None):
    config = load_config()
    corners = [CI_CORNER] if ci else written_corners(config)
    sets = trees.load_sets()
    claims = claim_rules.read_claims()
    if ci:
        sets = ci_part(sets, claims)
    else:
        check_coverage(sets, corners, config)
    if report_path and not Path(report_path).parent.is_dir():
        raise TreeStudyError(f"{report_path}: folder {Path(report_path).parent} is missing")
    planned = [treerun.TreeRun(corner, sets, workers) for corner in corners]

    run_id, run_dir = runs.new_run("trees-ci" if ci else "trees")
    print(f"run {run_id}")
    results, cost = [], {}
    with runs.guarded(run_dir):
        for run in planned:
            run.run_dir = run_dir / run.corner
            results += run.run()
            for name, value in run.cost.items():
                cost[name] = cost.get(name, 0.0) + value
    cost["workers"] = workers
    treerun.save(results, run_dir / "trees.json", run_id, cost)
    return verdict(run_id, run_dir, results, cost, claims, workers, not ci, report_path)


def verdict(run_id, run_dir, results, cost, claims, workers, whole, report_path):
    """The run's checks, its summary, and, where it passed, its report and pending rows."""
    found = treerun.figures(results, tree_report.REPORT_METHODS)
    problems, misses, judged, lookup_misses = judge(results, claims, found, whole)
    seeds = trees.read_sets()
    names = sorted({result.set for result in results}, key=trees.SET_NAMES.index)
    rejected = [entry for seed in seeds["development"] + seeds["gate"]
                for entry in trees.read_set(trees.set_path(seed)).rejected]
    text = tree_report.report(run_id, results, found, claims, cost, {name: seeds[name] for name in names}, workers,
                              misses, judged, rejected)
    (Path(run_dir) / "summary.md").write_text(text)
    relative, absolute = treerun.largest_playback_difference(results)
    print(f"trees: {len(results)} trees, {cost['ngspice_runs']:.0f} ngspice runs, {cost['cpu_seconds']:.0f} CPU s, "
          f"{cost['wall_seconds']:.0f} s; playback within {100 * relative:.4f}% and {absolute * 1e12:.4f} ps; gate "
          f"judged {judged} claimed figures; the lumped lookup missed {lookup_misses} figures of the gate set")
    if problems:
        for problem in problems[:20]:
            print(f"miss: {problem}", file=sys.stderr)
        print(f"trees: {len(problems)} misses (summary {Path(run_dir) / 'summary.md'})"
              + (f", so {report_path} is left as it was" if report_path else ""), file=sys.stderr)
        return 1

    # Only a run that passed writes under reports/ and signoff/
    if report_path:
        publication = publish.Publication()
        publication.write(report_path, text)
        pending(publication, claims, found, run_id, seeds["gate"])
        publication.write(runs.RUNS / "TREES", f"{run_id}\n")
        publication.apply()
        print(f"wrote {report_path} and {publish.PENDING}; the study's charts gain these trees when its report is "
              "written again ('ipolate study --again RUN --report reports/study.md')")
    return 0


def report_main(run, report_path):
    """The verdict and report of an earlier whole run again, on the committed claims, without simulating."""
    folder = Path(run) if Path(run).is_dir() else runs.RUNS / run
    run_id, results, cost = treerun.load(folder / "trees.json")
    claims = claim_rules.read_claims()
    if report_path and not Path(report_path).parent.is_dir():
        raise TreeStudyError(f"{report_path}: folder {Path(report_path).parent} is missing")
    if {result.set for result in results} != set(trees.SET_NAMES):
        raise TreeStudyError(f"run {run_id} does not hold both sets, so its report cannot be written again")
    return verdict(run_id, folder, results, cost, claims, cost.get("workers"), True, report_path)


def pending(publication, claims, found, run_id, seeds, left_out=()):
    text = publish.PENDING.read_text()
    rows = []
    for model in claim_rules.MODELS:
        rows += claim_rules.pending_rows(claims, [item for item in found if item.set == "gate"], run_id, seeds, model,
                                         left_out=left_out)
    keys = publish.pending_keys(text)
    dropped = {key for key in keys if key == claim_rules.PENDING_PREFIX or
               key.startswith(claim_rules.PENDING_PREFIX + ":")} | {LEFT_OUT}
    publication.write(publish.PENDING, publish.pending_text(text, publish.PENDING, dropped, rows))


# CLAIMS

def claims_main(run):
    """Claims chosen on the trees of a run that the committed sets hold as development trees, then judged
    on those of the gate set where the run holds them. A claimed class that misses there is left out by
    name, and the sets must then be rotated before the next run. Where the run holds no gate tree, the
    next run judges the claims."""
    folder = Path(run) if Path(run).is_dir() else runs.RUNS / run
    run_id, results, _ = treerun.load(folder / "trees.json")
    seeds = trees.read_sets()
    found = []
    for item in treerun.figures(results, tree_report.REPORT_METHODS):
        seed = trees.seed_of(item.tree)
        name = "development" if seed in seeds["development"] else "gate" if seed in seeds["gate"] else None
        if name:
            found.append(replace(item, set=name))
    development = [item for item in found if item.set == "development"]
    gate_figures = [item for item in found if item.set == "gate"]
    if not development:
        raise TreeStudyError(f"run {run_id} holds no tree of the development set (seeds "
                             f"{', '.join(map(str, seeds['development']))})")
    chosen = []
    for model in claim_rules.MODELS:
        chosen += claim_rules.choose(development, model)
    misses, judged = claim_rules.gate(chosen, gate_figures, whole=True) if gate_figures else ([], 0)
    missed = {claim for claim, _ in misses}
    kept = [claim for claim in chosen if claim not in missed]
    note = (f"Generated by 'ipolate trees claims {run_id}': chosen on the development set (seeds "
            f"{', '.join(map(str, seeds['development']))}) and frozen.")
    if gate_figures:
        note += (f" {len(chosen) - len(kept)} classes that missed the gate set (seeds "
                 f"{', '.join(map(str, seeds['gate']))}) are left out.")
    publication = publish.Publication()
    publication.write(claim_rules.CLAIMS, claim_rules.claims_text(kept, note))
    if gate_figures:
        pending(publication, kept, found, run_id, seeds["gate"], missed)
    publication.apply()
    for _, miss in misses:
        print(f"left out: {miss}")
    if not gate_figures:
        print(f"claims: {len(kept)} classes chosen and written to {claim_rules.CLAIMS}; run {run_id} holds no tree of "
              f"the gate set (seeds {', '.join(map(str, seeds['gate']))}), so the next run judges them")
        return 0
    print(f"claims: {len(kept)} classes of {len(chosen)} chosen, {judged} gate figures judged, written to "
          f"{claim_rules.CLAIMS} and {publish.PENDING}")
    if missed:
        print("claims changed after the gate, so rotate the sets ('ipolate trees rotate') and run again",
              file=sys.stderr)
        return 1
    return 0
