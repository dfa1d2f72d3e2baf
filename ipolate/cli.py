import argparse
import os
import sys
import tomllib
from pathlib import Path

from . import publish, runs
from .characterise import characterisation, report
from .characterise.corner_models import FOLDER, ensure
from .config import (SAMPLE_CORNER, ConfigError, Parser, corner_tables, corners_with_lib, listed_cells, listed_corners,
                     load_config, read_listing, sample_plan, study_cells, workers, written_corners)
from .kit import Corner, Kit
from .liberty.merge import MERGED, corner_files, write_merged
from .project import CONFIG, checkout, refusal

GENERATOR = "ipolate, tables and capacitances from ngspice on Magic-extracted netlists"


# COMMANDS

def stage(run, folder):
    """Each cell's Liberty text written in the run folder, or None where the cell missed, and its model."""
    from .liberty.write import write_library as write_cell
    staged = {}
    for name, plan in run.plans.items():
        model = run.cell_model(name)
        text = None
        if model is not None:
            path = Path(folder) / "liberty" / f"{name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            write_cell(path, run.header_group, model, plan.kit_cell, GENERATOR)
            text = path.read_text()
        staged[name] = (text, model)
    return staged


def characterised(runs_planned, label):
    """Each planned run simulated in a run folder of its own; a failure raises and publishes nothing."""
    done = []
    for run in runs_planned:
        run_id, folder = runs.new_run(label)
        run.run_dir = folder
        print(f"run {run_id}: {len(run.plans)} cells at {run.corner.name}")
        with runs.guarded(folder):
            run.run()
            runs.write_manifest(folder, run.manifest(run_id))
            done.append((run, run_id, stage(run, folder)))
    return done


def cell_files(publication, run, run_id, staged, out_dir):
    """Passing cells replace their files and missed cells lose theirs; the misses as (cell, reason)."""
    reasons = {}
    for cell, reason in run.misses():
        reasons.setdefault(cell, []).append(reason)
    missed = []
    for cell, (text, _) in staged.items():
        target = Path(out_dir) / f"{cell}.lib"
        if text is None:
            publication.delete(target)
            missed.append((cell, f"missed in run {run_id}: " + "; ".join(reasons[cell])))
        else:
            publication.write(target, text)
    return missed


def sample_entries(publication, pending_after, corners=None, config=None):
    """[[rebuilt]] tables for the sample cells at the written corners (by default those with a lib) whose
    committed file stays and whose sample has not missed, and the built files whose tables this decides."""
    config = config or load_config()
    written = corners_with_lib(config) if corners is None else list(corners)
    keys = publish.pending_keys(pending_after)
    managed, wanted = set(), []
    for corner, cells in sample_plan(listed_corners(config) + written).items():
        managed |= {str(Path("build/liberty") / corner / f"{cell}.lib") for cell in cells}
    for corner, cells in sample_plan(written).items():
        for cell in cells:
            committed = Path("liberty") / corner / f"{cell}.lib"
            built = Path("build/liberty") / corner / f"{cell}.lib"
            stays = committed in publication.replace or (committed.is_file() and committed not in publication.remove)
            if stays and publish.sample_key(cell, corner) not in keys:
                wanted.append((str(committed), str(built)))
    return managed, wanted


def report_misses(missed, out_dir, written, total):
    for cell, reason in missed:
        print(f"MISS {cell}: {reason}")
    print(f"wrote {written} of {total} cells to {out_dir}")


def command_extract(args):
    from .characterise.extract import extract_all
    cells = args.cells or listed_cells(load_config())
    for path in extract_all(cells, args.out, args.jobs):
        print(path)
    return 0


def command_models(args):
    for corner in args.corners:
        Corner.from_name(corner)
    kit = Kit()
    for corner in args.corners or listed_corners(load_config()):
        print(ensure(kit, corner, folder=args.out))
    return 0


def command_characterise(args):
    checkout()
    Corner.from_name(args.corner)
    run = characterisation.Characterisation(args.cells, args.corner, None, workers=args.jobs)
    (run, run_id, staged), = characterised([run], "characterise")
    publication = publish.Publication()
    out_dir = Path(args.out) / run.corner.name
    missed = cell_files(publication, run, run_id, staged, out_dir)
    publication.apply()
    report_misses(missed, out_dir, len(staged) - len(missed), len(staged))
    return 0


def command_library(args):
    for corner in args.corners or ():
        Corner.from_name(corner)
    config = load_config()
    listed = listed_cells(config)
    kit = Kit()
    cells = [kit.full_name(cell) for cell in args.cells] or listed
    tables = corner_tables(config)
    corners = list(dict.fromkeys(args.corners or tables))
    unlisted = [corner for corner in corners if corner not in tables]
    if unlisted:
        raise ConfigError(f"{CONFIG}: corner {unlisted[0]} has no [[corner]] table")
    committed = Path(args.out) == Path("liberty")
    pending, config_text = read_listing() if committed else (None, None)
    for corner in corners:
        characterisation.corner_header(kit, corner, tables[corner])
    planned, reports = [], {}
    for corner in corners:
        planned.append(characterisation.Characterisation(cells, corner, None, workers=args.jobs, kit=kit,
                                                     locked=tables[corner]))
        path = Path("reports") / f"characterisation_{corner}.md"
        old = path.read_text() if committed and path.is_file() else None
        if old is not None:
            try:
                report.parse(old, path)
            except report.ReportError:
                if not set(listed) <= set(cells):
                    raise
                old = None
        reports[corner] = (path, old)

    done = characterised(planned, "library")

    # FINAL STEP
    publication = publish.Publication()
    dropped, added = set(), []
    for run, run_id, staged in done:
        corner = run.corner.name
        out_dir = Path(args.out) / corner
        missed = cell_files(publication, run, run_id, staged, out_dir)
        report_misses(missed, out_dir, len(staged) - len(missed), len(staged))
        if not committed:
            continue
        dropped |= {publish.present_key(cell, corner) for cell in staged}
        added += [(publish.present_key(cell, corner), reason) for cell, reason in missed]
        path, old = reports[corner]
        sections = {cell: report.cell_section(run, run_id, run.plans[cell], model)
                    for cell, (_, model) in staged.items()}
        publication.write(path, report.merged(old, path, corner, run.default_max_transition,
                                              {run_id: report.run_row(run, run_id)}, sections, listed))
        config_text = publish.corner_lib_text(config_text, publish.CONFIG, corner,
                                              bool(written_files(publication, out_dir)), list(tables))
    if committed:
        pending_after = publish.pending_text(pending, publish.PENDING, dropped, added)
        publication.write(publish.PENDING, pending_after)
        written = [table["name"] for table in tomllib.loads(config_text).get("corner", []) if table.get("lib")]
        managed, wanted = sample_entries(publication, pending_after, corners=written)
        publication.write(publish.CONFIG, publish.rebuilt_text(config_text, publish.CONFIG, managed, wanted))
    publication.apply()
    for key, reason in added:
        print(f"pending: {key}  {reason}")
    return 0


def sample_runs():
    """Run folders of the last sample, one for each corner."""
    run_ids = runs.recall("SAMPLE").split()
    if not run_ids:
        raise ValueError(f"{runs.RUNS / 'SAMPLE'} names no run; run 'make sample' first")
    return [runs.RUNS / run_id for run_id in run_ids]


def written_files(publication, folder):
    """Liberty files in folder once the publication is applied."""
    folder = Path(folder)
    present = {path for path in folder.glob("*.lib") if path not in publication.remove}
    present |= {path for path in publication.replace if path.parent == folder and path.suffix == ".lib"}
    return sorted(present)


def command_corners(args):
    from .characterise import corners
    checkout()
    return corners.main(args.report)


def command_sample(args):
    checkout()
    config = load_config()
    plan = sample_plan(written_corners(config))
    default = Path(args.out) == Path("build/liberty")
    pending, config_text = read_listing() if default else (None, None)
    kit = Kit()
    planned = [characterisation.Characterisation(cells, corner, None, workers=args.jobs, kit=kit)
               for corner, cells in plan.items()]
    done = characterised(planned, "sample")

    # FINAL STEP
    publication = publish.Publication()
    added, verdicts = [], []
    for run, run_id, staged in done:
        corner = run.corner.name
        out_dir = Path(args.out) / corner
        missed = cell_files(publication, run, run_id, staged, out_dir)
        added += [(publish.sample_key(cell, corner), f"{reason}; its [[rebuilt]] table is left out until a sample "
                                                     "run passes") for cell, reason in missed]
        verdicts.append((missed, out_dir, len(staged) - len(missed), len(staged)))
    if default:
        # Rows of corners that left the sample go too, because nothing fails under them any more
        dropped = {publish.sample_key(cell, corner)
                   for corner, cells in sample_plan(listed_corners(config) + list(plan)).items() for cell in cells}
        pending_after = publish.pending_text(pending, publish.PENDING, dropped, added)
        publication.write(publish.PENDING, pending_after)
        managed, wanted = sample_entries(publication, pending_after, list(plan), config)
        publication.write(publish.CONFIG, publish.rebuilt_text(config_text, publish.CONFIG, managed, wanted))
    publication.write(runs.RUNS / "SAMPLE", "".join(f"{run_id}\n" for _, run_id, _ in done))
    publication.apply()
    for verdict in verdicts:
        report_misses(*verdict)
    for key, reason in added if default else []:
        print(f"pending: {key}  {reason}")
    return 0


def command_remeasure(args):
    if args.run == "sample":
        folders = sample_runs()
    else:
        folders = [Path(args.run) if Path(args.run).is_dir() else runs.RUNS / args.run]
    remeasured = []
    for folder in folders:
        run = characterisation.remeasure(folder)
        remeasured.append((run, folder, stage(run, folder / "remeasured")))

    # FINAL STEP
    publication = publish.Publication()
    verdicts = []
    for run, folder, staged in remeasured:
        out_dir = Path(args.out) / run.corner.name
        missed = cell_files(publication, run, folder.name, staged, out_dir)
        verdicts.append((missed, out_dir, len(staged) - len(missed), len(staged)))
    publication.apply()
    for verdict in verdicts:
        report_misses(*verdict)
    return 0


def command_path(args):
    from .timing.path import main as path_main
    return path_main(args.rest)


def command_bench(args):
    from .characterise.bench import bench
    if args.run == "sample":
        folders = sample_runs()
    else:
        folders = [Path(args.run) if Path(args.run).is_dir() else runs.RUNS / args.run]
    print("\n\n".join(bench(folder) for folder in folders))
    return 0


def command_compare(args):
    from .characterise.bench import comparison_text
    folders = [Path(run) if Path(run).is_dir() else runs.RUNS / run for run in (args.before, args.after)]
    text, within = comparison_text(*folders)
    print(text)
    return 0 if within else 1


def command_dcalc(args):
    from .timing import dcalc
    Corner.from_name(args.corner)
    cells = [Kit().full_name(cell) for cell in args.cells] or listed_cells(load_config())
    libraries = dcalc.LIBRARIES if args.lib == "both" else (args.lib,)
    return dcalc.main(cells, args.corner, libraries, args.jobs, args.report)


def command_study(args):
    checkout()
    from .study import study, sweep
    if args.sample and args.cells:
        raise ValueError(f"--sample sweeps its own cells, so {' '.join(args.cells)} cannot go with it")
    if args.sample:
        cells = sorted({cell for cell, _, _ in sweep.SAMPLE.arcs})
    else:
        cells = [Kit().full_name(cell) for cell in args.cells] or study_cells(load_config())
    if args.write_sample and not args.sample:
        raise ValueError("--write-sample goes with --sample")
    if args.again:
        folder = Path(args.again) if Path(args.again).is_dir() else runs.RUNS / args.again
        return study.report_again(folder, args.report)
    return study.main(cells, args.sample, args.jobs, args.report, args.write_sample)


def command_trees(args):
    checkout()
    from .study import treestudy
    if args.action == "draw":
        return treestudy.draw_main(args.development, args.gate)
    if args.action == "rotate":
        return treestudy.rotate_main()
    if args.action == "claims":
        return treestudy.claims_main(args.run)
    if args.action == "report":
        return treestudy.report_main(args.run, args.report)
    if args.report and args.ci:
        raise ValueError("--report goes with the whole run, not with --ci")
    return treestudy.run_main(args.ci, args.jobs, args.report)


def command_routed(args):
    from .timing import routed
    cells = set(study_cells(load_config()))
    found, selected = routed.select(args.spef, cells)
    routed.write_fixture(args.out, routed.fixture_text(args.spef, selected, args.command))
    for name, net in selected.items():
        print(f"{name}: {net.driver[2]} {net.driver[0]}, {len(net.sinks)} sinks")
    print(f"wrote {len(selected)} of {len(found)} nets to {args.out}")
    return 0


def command_explain(args):
    from .timing import dcalc
    checkout()
    Corner.from_name(args.corner)
    cell = Kit().full_name(args.cell)
    print(dcalc.explain(cell, args.from_pin, args.to_pin, args.edge, args.slew, args.load, args.lib, args.corner),
          end="")
    return 0


def command_drive(args):
    from .study import driver
    checkout()
    Corner.from_name(args.corner)
    cell = Kit().full_name(args.cell)
    print(driver.explain(cell, args.from_pin, args.to_pin, args.edge, args.slew, args.spef, args.net, args.lib,
                         args.corner), end="")
    return 0


def command_merge(args):
    Corner.from_name(args.corner)
    files = args.files or corner_files(args.corner)
    out = Path(args.out) if args.out else MERGED / f"{args.corner}.lib"
    write_merged(files, out, args.corner)
    print(f"merged {len(files)} files into {out}")
    return 0


def command_consistency(args):
    from .characterise import consistency
    for corner in args.corners or ():
        Corner.from_name(corner)
    config = load_config()
    locked = listed_corners(config)
    return consistency.main(listed_cells(config), args.corners or locked, locked, args.jobs)


def command_timed(args):
    from .timing import design_path
    if args.corner:
        Corner.from_name(args.corner)
    if args.liberty and not args.corner:
        raise ValueError("--liberty names one corner's files, so it needs --corner")
    corners = [args.corner] if args.corner else written_corners()
    return design_path.main(corners, args.netlist, args.top, args.liberty)


def command_abc(args):
    from .timing import interop
    Corner.from_name(args.corner)
    return interop.main(args.corner, args.lib)


def command_map(args):
    from .timing import mapping
    Corner.from_name(args.corner)
    return mapping.main(args.corner, args.lib)


def main(argv=None):
    parser = Parser(prog="ipolate")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    jobs = os.cpu_count() or 1

    extract = commands.add_parser("extract", help="Magic extraction of cells into build/extracted")
    extract.add_argument("cells", nargs="*")
    extract.add_argument("--out", help="default build/extracted")
    extract.add_argument("-j", "--jobs", type=workers, default=jobs)
    extract.set_defaults(handler=command_extract)

    models = commands.add_parser("models", help="the kit's model section of each corner, less the devices "
                                                "no standard cell uses, into build/models")
    models.add_argument("corners", nargs="*", metavar="CORNER")
    models.add_argument("--out", help=f"default {FOLDER}")
    models.set_defaults(handler=command_models)

    single = commands.add_parser("characterise", help="characterise the given cells at one corner")
    single.add_argument("cells", nargs="+")
    single.add_argument("--corner", default=SAMPLE_CORNER)
    single.add_argument("--out", default="build/liberty/scratch")
    single.add_argument("-j", "--jobs", type=workers, default=jobs)
    single.set_defaults(handler=command_characterise)

    library = commands.add_parser("library", help="every listed cell at every locked corner")
    library.add_argument("cells", nargs="*")
    library.add_argument("--corner", action="append", dest="corners", metavar="CORNER",
                         help="only this locked corner (again for more); default every one")
    library.add_argument("--out", default="liberty")
    library.add_argument("-j", "--jobs", type=workers, default=jobs)
    library.set_defaults(handler=command_library)

    judged = commands.add_parser("corners", help="corners and cells that signoff's reference check finds over "
                                                 "the kit median bar left out, with their rows on signoff/pending")
    judged.add_argument("--report", default="build/signoff/ipolate/report.json",
                        help="signoff's report.json of a run with the reference check")
    judged.set_defaults(handler=command_corners)

    sample = commands.add_parser("sample", help="CI's sample cells into build/liberty")
    sample.add_argument("--out", default="build/liberty")
    sample.add_argument("-j", "--jobs", type=workers, default=jobs)
    sample.set_defaults(handler=command_sample)

    again = commands.add_parser("remeasure", help="tables and Liberty from an earlier run's raw files")
    again.add_argument("run", help="run folder, run identifier, or 'sample' for the last sample run")
    again.add_argument("--out", default="build/liberty")
    again.set_defaults(handler=command_remeasure)

    path = commands.add_parser("path", help="timed path: OpenSTA with our Liberty against ngspice")
    path.add_argument("rest", nargs=argparse.REMAINDER)
    path.set_defaults(handler=command_path)

    bench = commands.add_parser("bench", help="CPU seconds a point, model loading share, parallel efficiency")
    bench.add_argument("run", nargs="?", default="sample")
    bench.set_defaults(handler=command_bench)

    compare = commands.add_parser("compare", help="largest move of any point between two runs, against "
                                                  "a tenth of the arc bound")
    compare.add_argument("before")
    compare.add_argument("after")
    compare.set_defaults(handler=command_compare)

    gate = commands.add_parser("dcalc", help="bilinear lookup against OpenSTA report_dcalc on lumped loads")
    gate.add_argument("cells", nargs="*")
    gate.add_argument("--corner", default=SAMPLE_CORNER)
    gate.add_argument("--lib", choices=("kit", "own", "both"), default="both")
    gate.add_argument("--report", help="also write the summary to this file")
    gate.add_argument("-j", "--jobs", type=workers, default=jobs)
    gate.set_defaults(handler=command_dcalc)

    sweep_command = commands.add_parser("study", help="RC sweep: lookup, OpenSTA and ngspice from lumped to "
                                                      "strongly resistive nets")
    sweep_command.add_argument("cells", nargs="*")
    sweep_command.add_argument("--sample", action="store_true", help="CI's fixed sample, compared with "
                                                                     "reports/study_sample.csv")
    sweep_command.add_argument("--report", help="write the report here and its figures to reports/study")
    sweep_command.add_argument("--write-sample", help="write the sample's figures to this file")
    sweep_command.add_argument("--again", metavar="RUN", help="the report again from an earlier run, without "
                                                              "simulating")
    sweep_command.add_argument("-j", "--jobs", type=workers, default=jobs)
    sweep_command.set_defaults(handler=command_study)

    tree_command = commands.add_parser("trees", help="random RC trees: draw them, run every method on them against "
                                                     "ngspice, choose the claims and judge the gate")
    actions = tree_command.add_subparsers(dest="action", required=True, parser_class=Parser)
    draw = actions.add_parser("draw", help="draw the development and the gate set into tests/cases/trees")
    draw.add_argument("--development", type=int, required=True, metavar="SEED")
    draw.add_argument("--gate", type=int, required=True, metavar="SEED")
    actions.add_parser("rotate", help="the gate set joins the development set and a new gate set is drawn")
    tree_run = actions.add_parser("run", help="both sets of every arc at every written corner, or CI's part of "
                                              "the gate set, with the gate on signoff/claims.csv")
    tree_run.add_argument("--ci", action="store_true", help="CI's fixed part of the gate set")
    tree_run.add_argument("--report", help="write the report here and the pending rows of unclaimed classes")
    tree_run.add_argument("-j", "--jobs", type=workers, default=jobs)
    again = actions.add_parser("report", help="the checks and report of an earlier whole run again, on the "
                                              "committed claims, without simulating")
    again.add_argument("run")
    again.add_argument("--report", help="write the report here and the pending rows of unclaimed classes")
    chosen = actions.add_parser("claims", help="claims from a run's development set, judged on its gate set, into "
                                               "signoff/claims.csv and signoff/pending")
    chosen.add_argument("run")
    tree_command.set_defaults(handler=command_trees)

    routed_command = commands.add_parser("routed", help="the nets of a routed SPEF that listed cells drive, as a "
                                                         "fixture for the study")
    routed_command.add_argument("spef")
    routed_command.add_argument("--out", required=True)
    routed_command.add_argument("--command", default="make routed-nets", help="named in the fixture's first line")
    routed_command.set_defaults(handler=command_routed)

    explain = commands.add_parser("explain", help="table entries, weights and lookup beside report_dcalc")
    explain.add_argument("cell")
    explain.add_argument("from_pin", metavar="FROM")
    explain.add_argument("to_pin", metavar="TO")
    explain.add_argument("edge", choices=("rise", "fall"), help="edge at TO")
    explain.add_argument("--slew", required=True, help="input slew, 10ps or in the library time unit")
    explain.add_argument("--load", required=True, help="load, 6.96fF or in the library capacitance unit")
    explain.add_argument("--lib", choices=("kit", "own"), default="kit")
    explain.add_argument("--corner", default=SAMPLE_CORNER)
    explain.set_defaults(handler=command_explain)

    drive = commands.add_parser("drive", help="the effective-capacitance driver model on one SPEF net: pi model, "
                                              "Ceff, fitted source and every pin's delay and slew")
    drive.add_argument("cell")
    drive.add_argument("from_pin", metavar="FROM")
    drive.add_argument("to_pin", metavar="TO")
    drive.add_argument("edge", choices=("rise", "fall"), help="edge at TO")
    drive.add_argument("--slew", required=True, help="input slew, 10ps or in the library time unit")
    drive.add_argument("--spef", required=True, help="a SPEF that the study writes, or a routed fixture")
    drive.add_argument("--net", required=True, help="the net that TO drives")
    drive.add_argument("--lib", choices=("kit", "own"), default="kit")
    drive.add_argument("--corner", default=SAMPLE_CORNER)
    drive.set_defaults(handler=command_drive)

    merge = commands.add_parser("merge", help="one Liberty file of a corner's cells, for ABC and Yosys")
    merge.add_argument("files", nargs="*", help="per-cell files, by default liberty/CORNER/*.lib")
    merge.add_argument("--corner", default=SAMPLE_CORNER)
    merge.add_argument("--out", help="default build/merged/CORNER.lib")
    merge.set_defaults(handler=command_merge)

    abc = commands.add_parser("abc", help="ABC stime against OpenSTA through every binate input")
    abc.add_argument("--corner", default=SAMPLE_CORNER)
    abc.add_argument("--lib", choices=("kit", "own", "both"), default="both")
    abc.set_defaults(handler=command_abc)

    mapped = commands.add_parser("map", help="Yosys and ABC map tests/cases/comparator8.v on the merged library, "
                                             "and a SAT proof that the netlist equals the RTL")
    mapped.add_argument("--corner", default=SAMPLE_CORNER)
    mapped.add_argument("--lib", help="merged Liberty file, default build/merged/CORNER.lib merged from "
                                      "liberty/CORNER")
    mapped.set_defaults(handler=command_map)

    timed = commands.add_parser("timed", help="the worst path of a mapped netlist with RC nets and with lumped "
                                              "loads, OpenSTA against ngspice, and its SDF read back")
    timed.add_argument("--corner", help="default every corner that has a lib")
    timed.add_argument("--netlist", help="default build/mapped/comparator8.v")
    timed.add_argument("--top", default="comparator8")
    timed.add_argument("--liberty", nargs="+", metavar="FILE", help="default liberty/CORNER/*.lib")
    timed.set_defaults(handler=command_timed)

    consistent = commands.add_parser("consistency", help="extracted and kit netlists against the kit's tables at "
                                                         "every locked corner, into reports/kit_consistency.md")
    consistent.add_argument("--corner", action="append", dest="corners", metavar="CORNER",
                            help="a locked corner, repeatable; default every locked corner")
    consistent.add_argument("-j", "--jobs", type=workers, default=jobs)
    consistent.set_defaults(handler=command_consistency)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except Exception as error:
        line = refusal(error)
        if line is None:
            raise
        print(f"ipolate: {line}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
