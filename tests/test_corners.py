import hashlib
import json
import shutil
import tomllib
from pathlib import Path

import pytest

from ipolate import cli, config, publish
from ipolate.characterise import corners, report

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "corners"
TT, FF = "tt_025C_1v80", "ff_n40C_1v95"
ORDER = ["tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
CELLS = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3b_1"]
RUNS = {TT: "20261221-0000000-library-1", FF: "20261221-0000000-library-2"}
SIGNOFF = Path("build/signoff/ipolate")


# A JUDGED CHECKOUT

def lib_inputs(folder, written):
    return {f"liberty/{corner}/{cell}.lib": hashlib.sha256((folder / "liberty" / corner / f"{cell}.lib").read_bytes())
            .hexdigest() for corner in written for cell in CELLS}


@pytest.fixture
def judged(tmp_path, monkeypatch):
    """A checkout with two cells written at the given corners and signoff's hand-made report of them."""
    def make(written=(TT, FF), tables=None, edit=None):
        (tmp_path / "signoff").mkdir()
        shutil.copy(ROOT / "signoff" / "ipolate.limits.toml", tmp_path / "signoff")
        text = (ROOT / "signoff" / "ipolate.toml").read_text()
        for corner in ORDER:
            text = publish.corner_lib_text(text, "config", corner, corner in written, ORDER)
        (tmp_path / "signoff" / "ipolate.toml").write_text(text)
        shutil.copy(CASES / "pending", tmp_path / "signoff" / "pending")
        for corner in written:
            for cell in CELLS:
                path = tmp_path / "liberty" / corner / f"{cell}.lib"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(f"/* {cell} at {corner} */\n")
            path = tmp_path / "reports" / f"characterisation_{corner}.md"
            path.parent.mkdir(exist_ok=True)
            path.write_text((CASES / "characterisation.md").read_text().replace("CORNER", corner)
                            .replace("RUN", RUNS[corner]))
        data = json.loads((CASES / "report.json").read_text())
        data["inputs"] = lib_inputs(tmp_path, written)
        data = edit(data) if edit else data
        models = tmp_path / SIGNOFF / "models"
        models.mkdir(parents=True)
        (tmp_path / SIGNOFF / "report.json").write_text(json.dumps(data) if isinstance(data, dict) else data)
        for corner in written:
            source = (tables or {}).get(corner, CASES / f"reference.{corner}.csv")
            shutil.copy(source, models / f"reference.{corner}.csv")
        monkeypatch.chdir(tmp_path)
        return tmp_path
    return make


def snapshot(folder):
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def refused(folder, capsys, names):
    before = snapshot(folder)
    assert cli.main(["corners"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("ipolate: ") and names in error, error
    assert snapshot(folder) == before
    return error


def config_libs():
    return {entry["name"]: entry.get("lib") for entry in config.load_config()["corner"] if entry.get("lib")}


def pending_rows():
    return dict(line.split(None, 1) for line in Path("signoff/pending").read_text().splitlines() if line.strip())


# CORNERS

def test_a_corner_just_past_the_bar_is_left_out_and_one_just_inside_is_written(judged, capsys):
    folder = judged()
    assert cli.main(["corners"]) == 0

    assert not (folder / "liberty" / FF).exists()
    assert sorted(path.name for path in (folder / "liberty" / TT).iterdir()) == [f"{cell}.lib" for cell in CELLS]
    assert config_libs() == {TT: [f"liberty/{TT}/*.lib"]}

    rows = pending_rows()
    assert rows[publish.corner_key(FF)] == ("kit median 10.01% (nand3b_1 10.01%, buf_8 10.01%), "
                                            f"run {RUNS[FF]}; not written before: o21ai_4")
    assert publish.corner_key(TT) not in rows
    assert publish.present_key("sky130_fd_sc_hd__o21ai_4", FF) not in rows
    assert publish.corner_key("tt_100C_1v80") in rows and "views:spice-playback" in rows
    assert not any(key.endswith(f"{TT}/present") for key in rows)

    written = report.parse((folder / "reports" / f"characterisation_{TT}.md").read_text(), "tt")[1]
    left = (folder / "reports" / f"characterisation_{FF}.md").read_text()
    assert "Left out of the written library: the corner's kit median is 10.01%, over 10%." in left
    assert "Cells left out of the written library: sky130_fd_sc_hd__nand3b_1, sky130_fd_sc_hd__buf_8." in left
    assert "| sky130_fd_sc_hd__buf_8 | 10.01% | left out |" in left
    assert all("Written to the library." in section for section in written.values())
    assert "9.99% over 6 delay and slew entries, within the 10% bar" in \
        (folder / "reports" / f"characterisation_{TT}.md").read_text()
    assert f"pending: {publish.corner_key(FF)}" in capsys.readouterr().out


def test_a_second_run_on_the_same_report_changes_nothing(judged):
    folder = judged()
    assert cli.main(["corners"]) == 0
    before = snapshot(folder)
    assert cli.main(["corners"]) == 0
    assert snapshot(folder) == before


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_a_cell_just_past_the_bar_at_a_written_corner_is_kept(judged, tmp_path_factory, order):
    lines = (CASES / f"reference.{TT}.cells.csv").read_text().splitlines()
    table = tmp_path_factory.mktemp("table") / "reference.csv"
    table.write_text("\n".join(lines[:1] + (lines[1:] if order == "as written" else lines[:0:-1])) + "\n")

    def only_tt(data):
        data["checks"]["reference"]["items"] = data["checks"]["reference"]["items"][:1]
        return data

    folder = judged(written=(TT,), tables={TT: table}, edit=only_tt)
    assert cli.main(["corners"]) == 0
    buf_8, nand3b_1 = CELLS
    assert (folder / "liberty" / TT / f"{buf_8}.lib").is_file()
    assert (folder / "liberty" / TT / f"{nand3b_1}.lib").is_file()
    assert config_libs() == {TT: [f"liberty/{TT}/*.lib"]}

    # the bar is the corner's median, so a cell's own median over it is shown and leaves nothing out
    rows = pending_rows()
    assert publish.present_key(buf_8, TT) not in rows and publish.present_key(nand3b_1, TT) not in rows
    assert publish.corner_key(TT) not in rows
    rebuilt = tomllib.loads((folder / "signoff" / "ipolate.toml").read_text())["rebuilt"]
    assert sorted(entry["committed"] for entry in rebuilt if f"/{TT}/" in entry["committed"]) == \
        sorted(f"liberty/{TT}/{cell}.lib" for cell in CELLS)
    text = (folder / "reports" / f"characterisation_{TT}.md").read_text()
    assert "Left out of the written library" not in text
    assert f"| {buf_8} | 10.00% | written |" in text and f"| {nand3b_1} | 10.00% | written |" in text


def test_cell_medians_follow_signoffs_error_in_both_orders(tmp_path):
    rows = ["cell,arc,timing_type,table,index,own_ps,kit_ps",
            "a,A-X,combinational,cell_rise,0 0,-22,-20",          # 10%
            "a,A-X,combinational,cell_fall,0 0,0.0005,0",         # 50% of the 1 fs floor
            "a,A-X,combinational,rise_transition,0 0,30,40",      # 25%
            "b,A-X,combinational,fall_transition,0 0,101,100"]    # 1%
    for order, name in ((rows[1:], "forward.csv"), (rows[:0:-1], "backward.csv")):
        (tmp_path / name).write_text("\n".join(rows[:1] + order) + "\n")
        medians = corners.cell_medians(tmp_path / name, 4)
        assert medians == pytest.approx({"a": 25.0, "b": 1.0})


# REFUSALS

def test_missing_report_fails_in_one_line(judged, capsys):
    folder = judged()
    (folder / SIGNOFF / "report.json").unlink()
    refused(folder, capsys, "build/signoff/ipolate/report.json is missing; run 'signoff run")


@pytest.mark.parametrize("edit, message", [
    (lambda data: "{\"checks\": ", "report.json: not JSON"),
    (lambda data: {**data, "checks": {"liberty": data["checks"]["liberty"]}}, "holds no reference check"),
    (lambda data: dict(data, checks=dict(data["checks"], reference=dict(
        data["checks"]["reference"], items=data["checks"]["reference"]["items"][:1]))),
     "holds no item ff_n40C_1v95/extracted, so corner ff_n40C_1v95 was not judged"),
    (lambda data: dict(data, inputs={}), f"was written for another liberty/{TT}/"),
    (lambda data: dict(data, figures={}), "tt_025C_1v80/extracted gives no median against its bar"),
    (lambda data: {key: value for key, value in data.items() if key != "inputs"}, "lists no inputs"),
])
def test_garbled_or_partial_report_fails_in_one_line(judged, capsys, edit, message):
    folder = judged(edit=edit)
    refused(folder, capsys, message)


def test_an_item_that_could_not_run_fails(judged, capsys):
    def error(data):
        data["checks"]["reference"]["items"][1].update(status="error", text="no value was measured (got nan)")
        return data
    refused(judged(edit=error), capsys, "ff_n40C_1v95/extracted is error: no value was measured")


def test_a_reference_table_that_disagrees_with_the_report_fails(judged, tmp_path_factory, capsys):
    short = tmp_path_factory.mktemp("table") / "reference.csv"
    short.write_text("".join((CASES / f"reference.{FF}.csv").read_text().splitlines(keepends=True)[:-1]))
    refused(judged(tables={FF: short}), capsys, "holds 5 delay and slew entries, where report.json counts 6")


def test_a_missing_reference_table_fails(judged, capsys):
    folder = judged()
    (folder / SIGNOFF / "models" / f"reference.{FF}.csv").unlink()
    refused(folder, capsys, f"reference.{FF}.csv is missing")


def test_a_changed_liberty_file_fails(judged, capsys):
    folder = judged()
    (folder / "liberty" / TT / f"{CELLS[0]}.lib").write_text("/* changed since signoff ran */\n")
    refused(folder, capsys, f"was written for another liberty/{TT}/{CELLS[0]}.lib than the one in place")
