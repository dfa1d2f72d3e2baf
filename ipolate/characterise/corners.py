import csv
import hashlib
import json
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from .. import publish
from ..kit import Kit
from ..liberty import read as liberty_read
from . import characterisation, report

SIGNOFF = Path("build/signoff/ipolate")
REPORT = SIGNOFF / "report.json"
RUN_AGAIN = "run 'signoff run signoff/ipolate.toml --only liberty,reference' first"
COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ITEM_TEXT = re.compile(r"^(\S+) % \(at most (\S+)\), the median of (\d+) entries")
SMALLEST_KIT_PS = 1e-3      # signoff divides by the kit's entry, or by 1 fs where that is smaller


class CornersError(ValueError):
    pass


@dataclass
class Judged:
    corner: str
    passed: bool
    median: float           # percent, the corner's own figure
    limit: float            # percent
    entries: int
    cells: dict = field(default_factory=dict)       # cell: median in percent, from the reference table


# SIGNOFF'S REPORT

def read_report(path, corners):
    """The reference item of each corner, which must have been judged on the Liberty files now in place."""
    path = Path(path)
    if not path.is_file():
        raise CornersError(f"{path} is missing; {RUN_AGAIN}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CornersError(f"{path}: not JSON ({error})") from None
    checks = data.get("checks") if isinstance(data, dict) else None
    reference = checks.get("reference") if isinstance(checks, dict) else None
    if not isinstance(reference, dict):
        raise CornersError(f"{path} holds no reference check; {RUN_AGAIN}")
    items = reference.get("items")
    if not isinstance(items, list) or not all(isinstance(item, dict) and {"name", "status", "text"} <= set(item)
                                             for item in items):
        raise CornersError(f"{path}: the reference items are not each a name, a status and a text")
    items = {item["name"]: item for item in items}
    figures = data.get("figures")
    if not isinstance(figures, dict):
        raise CornersError(f"{path} holds no figures")
    judged_files(path, data.get("inputs"), corners)

    judged = {}
    for corner in corners:
        name = f"{corner}/extracted"
        item = items.get(name)
        if item is None:
            raise CornersError(f"{path}: the reference check holds no item {name}, so corner {corner} was not "
                               f"judged; {RUN_AGAIN}")
        if item["status"] not in ("pass", "fail"):
            raise CornersError(f"{path}: {name} is {item['status']}: {item['text']}")
        found = ITEM_TEXT.match(str(item["text"]))
        median = figures.get(f"kit_median_error_{corner}_extracted_pct")
        if not found or not isinstance(median, (int, float)):
            raise CornersError(f"{path}: {name} gives no median against its bar ({item['text']!r})")
        limit = float(found.group(2))
        if (item["status"] == "pass") != (median <= limit):
            raise CornersError(f"{path}: {name} is {item['status']} with a median of {median:.5g}% against "
                               f"{limit:g}%")
        judged[corner] = Judged(corner, item["status"] == "pass", float(median), limit, int(found.group(3)))
    return judged


def judged_files(path, inputs, corners):
    """Every Liberty file of the corners, as it is now, must be one that signoff read."""
    if not isinstance(inputs, dict):
        raise CornersError(f"{path} lists no inputs, so the Liberty it judged is not known")
    for corner in corners:
        folder = Path("liberty") / corner
        now = {str(file): hashlib.sha256(file.read_bytes()).hexdigest() for file in sorted(folder.glob("*.lib"))}
        then = {name: digest for name, digest in inputs.items() if Path(name).parent == folder
                and name.endswith(".lib")}
        if now != then:
            changed = sorted(set(now.items()) ^ set(then.items()))[0][0]
            raise CornersError(f"{path} was written for another {changed} than the one in place; {RUN_AGAIN}")


def cell_medians(path, entries):
    """Each cell's median error in percent over its delay and slew entries of signoff's reference table."""
    path = Path(path)
    if not path.is_file():
        raise CornersError(f"{path} is missing; {RUN_AGAIN}")
    with path.open(newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != COLUMNS:
        raise CornersError(f"{path}: the first row is not {','.join(COLUMNS)}")
    errors = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise CornersError(f"{path}:{number}: {len(row)} fields, not {len(COLUMNS)}")
        cell, table = row[0], row[3]
        if table.endswith("_constraint"):
            continue
        if table not in TABLES:
            raise CornersError(f"{path}:{number}: table {table!r} is neither a delay nor a slew")
        try:
            own, kit = float(row[5]), float(row[6])
        except ValueError:
            raise CornersError(f"{path}:{number}: {row[5]!r} or {row[6]!r} is not a number") from None
        errors.setdefault(cell, []).append(abs(own - kit) / max(abs(kit), SMALLEST_KIT_PS))
    counted = sum(len(values) for values in errors.values())
    if counted != entries:
        raise CornersError(f"{path} holds {counted} delay and slew entries, where report.json counts {entries}; "
                           f"{RUN_AGAIN}")
    return {cell: 100 * statistics.median(values) for cell, values in errors.items()}


# DECISION

def short(cell):
    return cell.split("__", 1)[-1]


def runs_of(sections, cells):
    """The run of each cell's section of the characterisation report."""
    found = {}
    for cell in cells:
        if cell not in sections:
            raise CornersError(f"the characterisation report has no section for {cell}")
        found[cell] = report.SECTION_RUN.match(sections[cell].split("\n\n", 2)[1]).group(1)
    return found


def named_runs(runs):
    names = list(dict.fromkeys(runs))
    return ("run " if len(names) == 1 else "runs ") + ", ".join(names)


@dataclass
class Outcome:
    removed: list           # cells whose files go
    rows: list              # (key, reason) put on the list
    dropped: set            # keys taken off the list
    lib: bool               # the corner keeps its lib line
    kit_lines: list


def cell_of(key, corner):
    """The cell of a row ipolate:liberty:CELL/CORNER/present, or None for another key."""
    found = re.fullmatch(rf"ipolate:liberty:([^/]+)/{re.escape(corner)}/present", key)
    return found.group(1) if found else None


def decide(judged, written, runs, pending_keys):
    """What happens to a judged corner: its cells and lib line kept or left out, and its rows on the list."""
    corner, limit = judged.corner, judged.limit
    missing = [cell for cell in written if cell not in judged.cells]
    if missing:
        raise CornersError(f"signoff's reference table of {corner} has no entry of {missing[0]}; {RUN_AGAIN}")
    stray = sorted(set(judged.cells) - set(written))
    if stray:
        raise CornersError(f"signoff's reference table of {corner} holds {stray[0]}, which has no Liberty file "
                           f"there; {RUN_AGAIN}")
    # The bar is the corner's median; a cell's own median is shown beside it and gates nothing
    over = [] if judged.passed else list(written)
    kept = [cell for cell in written if cell not in over]

    if not kept:
        # With the lib line gone signoff judges no cell there, so rows of single cells would cover nothing
        unwritten = sorted({cell_of(key, corner) for key in pending_keys} - set(written) - {None})
        figures = ", ".join(f"{short(cell)} {judged.cells[cell]:.2f}%" for cell in written)
        reason = f"kit median {judged.median:.2f}% ({figures}), {named_runs(runs[cell] for cell in written)}"
        reason += f"; not written before: {', '.join(map(short, unwritten))}" if unwritten else ""
        dropped = {publish.present_key(cell, corner) for cell in written + unwritten}
        state = "within" if judged.passed else "over"
        lines = kit_lines(judged, written, over, f"{state} the {limit:g}% bar, so the corner is left out of the "
                                                 "written library and stands on signoff/pending")
        return Outcome(list(written), [(publish.corner_key(corner), reason)], dropped, False, lines)

    rows = [(publish.present_key(cell, corner),
             f"kit median {judged.cells[cell]:.2f}% over {limit:g}% at a corner of {judged.median:.2f}%, "
             f"run {runs[cell]}") for cell in over]
    dropped = {publish.corner_key(corner)} | {publish.present_key(cell, corner) for cell in kept}
    lines = kit_lines(judged, written, over, f"within the {limit:g}% bar, so the corner is written")
    return Outcome(over, rows, dropped, True, lines)


def kit_lines(judged, written, over, verdict):
    lines = [f"Kit median against the kit's own tables of {judged.corner} (signoff's reference check): "
             f"{judged.median:.2f}% over {judged.entries} delay and slew entries, {verdict}. Each cell's own "
             "median is shown beside it.", "",
             "| cell | kit median | verdict |", "|---|---|---|"]
    lines += [f"| {cell} | {judged.cells[cell]:.2f}% | {'left out' if cell in over else 'written'} |"
              for cell in written]
    return lines


# FINAL STEP

def main(report_path=REPORT, kit=None):
    from ..config import corners_with_lib, listed_cells, listed_corners, load_config, read_listing
    config = load_config()
    listed = listed_cells(config)
    pending, config_text = read_listing()
    corners = corners_with_lib(config)
    judged = read_report(report_path, corners)
    kit = kit or Kit()

    publication = publish.Publication()
    dropped, added = set(), []
    removed_files = set()
    for corner in corners:
        verdict = judged[corner]
        folder = Path("liberty") / corner
        written = [cell for cell in listed if (folder / f"{cell}.lib").is_file()]
        written += sorted(path.stem for path in folder.glob("*.lib") if path.stem not in written)
        verdict.cells = cell_medians(Path(report_path).parent / "models" / f"reference.{corner}.csv",
                                     verdict.entries)
        path = Path("reports") / f"characterisation_{corner}.md"
        if not path.is_file():
            raise CornersError(f"{path} is missing, so the runs of {corner} are not known")
        old = path.read_text()
        _, sections = report.parse(old, path)
        runs = runs_of(sections, written)
        outcome = decide(verdict, written, runs, publish.pending_keys(pending))

        for cell in outcome.removed:
            publication.delete(folder / f"{cell}.lib")
            removed_files.add(str(folder / f"{cell}.lib"))
        dropped |= outcome.dropped
        added += outcome.rows
        config_text = publish.corner_lib_text(config_text, publish.CONFIG, corner, outcome.lib,
                                              listed_corners(config))
        changed = {cell: report.left_out(sections[cell], reason_in_report(verdict, outcome, cell))
                   for cell in outcome.removed}
        lib = kit.liberty(corner)
        maximum = characterisation.default_max_transition(liberty_read.read_header(lib), lib)
        publication.write(path, report.merged(old, path, corner, maximum, {}, changed, listed, outcome.kit_lines))

    gone = {built for committed, built, _ in publish.rebuilt_entries(config_text, publish.CONFIG)
            if committed in removed_files}
    config_text = publish.rebuilt_text(config_text, publish.CONFIG, gone, [])
    publication.write(publish.PENDING, publish.pending_text(pending, publish.PENDING, dropped, added))
    publication.write(publish.CONFIG, config_text)
    publication.apply()
    for corner in corners:
        folder = Path("liberty") / corner
        if folder.is_dir() and not any(folder.iterdir()):
            folder.rmdir()

    for corner in corners:
        verdict = judged[corner]
        print(f"{corner}: kit median {verdict.median:.2f}% ({'pass' if verdict.passed else 'fail'}), "
              + ", ".join(f"{short(cell)} {median:.2f}%" for cell, median in verdict.cells.items()))
    for key, reason in added:
        print(f"pending: {key}  {reason}")
    return 0


def reason_in_report(verdict, outcome, cell):
    if outcome.lib:
        return f"its kit median of {verdict.cells[cell]:.2f}% is over {verdict.limit:g}%"
    return f"the corner's kit median is {verdict.median:.2f}%, over {verdict.limit:g}%" if not verdict.passed \
        else f"no cell of the corner is within {verdict.limit:g}% of the kit"
