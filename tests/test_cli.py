import json
import shutil
import pytest

from ipolate import characterise, cli, runs
from ipolate.liberty.read import LibertyError, read_cell, read_header, table_from_group


def test_missing_kit_liberty_writes_nothing(tmp_path, capsys):
    out = tmp_path / "lib"
    status = cli.main(["characterise", "buf_8", "--corner", "tt_099C_1v80", "--out", str(out), "-j", "1"])
    assert status == 2
    assert "kit Liberty" in capsys.readouterr().err
    assert not out.exists()


def test_kit_name_nokit_fails(monkeypatch):
    from ipolate.kit import Kit, KitError
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_garbled_corner_name_fails(tmp_path, capsys):
    status = cli.main(["characterise", "buf_8", "--corner", "typical", "--out", str(tmp_path / "lib")])
    assert status == 2
    assert "tt_025C_1v80" in capsys.readouterr().err


def test_unknown_cell_leaves_no_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "runs")
    runs.RUNS.mkdir()
    runs.remember("SAMPLE", "earlier-sample")
    with pytest.raises(LibertyError, match="nokit_1"):
        cli.characterise.Characterisation(["nokit_1"], "tt_025C_1v80", None, workers=1)
    assert runs.recall("SAMPLE") == "earlier-sample"

    assert cli.main(["characterise", "nokit_1", "--out", str(tmp_path / "lib"), "-j", "1"]) == 2
    assert "no cell sky130_fd_sc_hd__nokit_1" in capsys.readouterr().err
    assert [path.name for path in runs.RUNS.iterdir()] == ["SAMPLE"]


def test_missing_run_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(runs, "RUNS", tmp_path)
    assert cli.main(["remeasure", str(tmp_path / "nothing"), "--out", str(tmp_path / "lib")]) == 2
    assert "manifest.json" in capsys.readouterr().err


@pytest.fixture(scope="module")
def small_run(tmp_path_factory):
    """buf_8 on the last two slews and the first two loads of the kit's index: a 2 x 2 grid.

    The largest slew is kept, because an input's max_transition may not fall under the default."""
    folder = tmp_path_factory.mktemp("run") / "small"
    patch = pytest.MonkeyPatch()
    share_index = characterise.share_index

    def small_grid(arcs):
        for arc in arcs:
            arc.slews, arc.loads = [arc.slews[-3], arc.slews[-1]], arc.loads[:2]
        share_index(arcs)

    patch.setattr(characterise, "share_index", small_grid)
    try:
        run = characterise.Characterisation(["buf_8"], "tt_025C_1v80", folder, workers=2).run()
    finally:
        patch.undo()
    runs.write_manifest(folder, run.manifest("small"))
    assert run.cell_model("sky130_fd_sc_hd__buf_8") is not None, run.misses()
    return folder


@pytest.mark.spice
def test_remeasure_rebuilds_the_cell(small_run, tmp_path):
    out = tmp_path / "lib"
    assert cli.main(["remeasure", str(small_run), "--out", str(out)]) == 0
    assert (out / "tt_025C_1v80" / "sky130_fd_sc_hd__buf_8.lib").is_file()


@pytest.mark.spice
def test_pin_limits_are_the_ends_of_the_written_tables(small_run, tmp_path):
    out = tmp_path / "lib"
    assert cli.main(["remeasure", str(small_run), "--out", str(out)]) == 0
    library = out / "tt_025C_1v80" / "sky130_fd_sc_hd__buf_8.lib"
    cell = read_cell(library, "sky130_fd_sc_hd__buf_8")
    output = cell.group("pin", "X")
    tables = {table.kind: table_from_group(table) for timing in output.groups_of("timing")
              for table in timing.groups}
    assert sorted(tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    slews = [slew for table in tables.values() for slew in table.index_1]
    transitions = [value for kind in ("rise_transition", "fall_transition") for row in tables[kind].values
                   for value in row]
    assert cell.group("pin", "A").number("max_transition") == pytest.approx(max(slews), rel=1e-9)
    assert read_header(library).number("default_max_transition") == 1.5

    # Into these small loads no slew reaches the default, so the limits are the ends of the tables
    assert max(transitions) < 1.5
    assert output.number("max_transition") == pytest.approx(
        max(tables[kind].values[-1][-1] for kind in ("rise_transition", "fall_transition")), rel=1e-9)
    assert output.number("max_capacitance") == pytest.approx(
        max(load for table in tables.values() for load in table.index_2), rel=1e-9)


@pytest.mark.spice
def test_garbled_raw_file_fails_and_writes_nothing(small_run, tmp_path, capsys):
    copy = tmp_path / "run"
    shutil.copytree(small_run, copy)
    manifest = json.loads((copy / "manifest.json").read_text())
    raw = copy / manifest["points"][0]["raw"]
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])

    out = tmp_path / "lib"
    assert cli.main(["remeasure", str(copy), "--out", str(out)]) == 2
    assert raw.name in capsys.readouterr().err
    assert list(out.rglob("*.lib")) == []


@pytest.mark.spice
def test_manifest_of_a_failed_run_cannot_be_remeasured(small_run, tmp_path, capsys):
    copy = tmp_path / "run"
    shutil.copytree(small_run, copy)
    manifest = json.loads((copy / "manifest.json").read_text())
    manifest["cells"]["sky130_fd_sc_hd__buf_8"]["failure"] = "batch 1: ngspice failed"
    (copy / "manifest.json").write_text(json.dumps(manifest))
    assert cli.main(["remeasure", str(copy), "--out", str(tmp_path / "lib")]) == 2
    assert "sky130_fd_sc_hd__buf_8 failed in that run" in capsys.readouterr().err


def test_manifest_that_is_not_a_characterisation_fails(tmp_path, capsys):
    (tmp_path / "manifest.json").write_text(json.dumps(["a", "list"]))
    assert cli.main(["remeasure", str(tmp_path), "--out", str(tmp_path / "lib")]) == 2
    assert "not a characterisation manifest" in capsys.readouterr().err
