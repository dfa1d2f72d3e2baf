import json
import re
import shutil
from pathlib import Path

import pytest

from ipolate import cli, config, runs
from ipolate.characterise import characterisation
from ipolate.kit import Kit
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
        characterisation.Characterisation(["nokit_1"], "tt_025C_1v80", None, workers=1)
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
    share_index = characterisation.share_index

    def small_grid(arcs):
        for arc in arcs:
            arc.slews, arc.loads = [arc.slews[-3], arc.slews[-1]], arc.loads[:2]
        share_index(arcs)

    patch.setattr(characterisation, "share_index", small_grid)
    try:
        run = characterisation.Characterisation(["buf_8"], "tt_025C_1v80", folder, workers=2).run()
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


# LISTED CELLS

COMPANIONS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1"]
ROOT = Path(__file__).resolve().parent.parent


class Stop(ValueError):
    pass


def test_companions_are_listed_after_the_library_cells():
    loaded = config.load_config()
    six = config.study_cells(loaded)
    assert len(six) == 6 and not set(COMPANIONS) & set(six)
    assert config.listed_cells(loaded) == six + COMPANIONS


def test_a_library_cell_named_again_in_a_cell_entry_is_listed_once():
    loaded = {"library": {"cells": ["sky130_fd_sc_hd__buf_8"]},
              "cell": [{"name": "sky130_fd_sc_hd__inv_1"}, {"name": "sky130_fd_sc_hd__buf_8"}]}
    assert config.listed_cells(loaded) == ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_1"]


def recorded(monkeypatch, module, name, position=0):
    """The cells that a command hands to module.name, which then stops the command."""
    seen = []

    def record(*args, **kwargs):
        seen.append(list(args[position]))
        raise Stop("stopped")

    monkeypatch.setattr(module, name, record)
    return seen


def test_extract_library_and_dcalc_cover_the_companions(monkeypatch, tmp_path, capsys):
    from ipolate.characterise import extract
    from ipolate.timing import dcalc
    listed = config.listed_cells(config.load_config())
    for module, name, argv in [(extract, "extract_all", ["extract"]),
                               (characterisation, "Characterisation", ["library", "--out", str(tmp_path)]),
                               (dcalc, "main", ["dcalc"])]:
        seen = recorded(monkeypatch, module, name)
        assert cli.main(argv) == 2
        assert seen == [listed], argv
    assert capsys.readouterr().err == "ipolate: stopped\n" * 3


def test_study_and_routed_keep_the_library_cells(monkeypatch, tmp_path):
    from ipolate.study import study
    from ipolate.timing import routed
    six = config.study_cells(config.load_config())
    studied = recorded(monkeypatch, study, "main")
    assert cli.main(["study"]) == 2
    selected = recorded(monkeypatch, routed, "select", position=1)
    assert cli.main(["routed", str(tmp_path / "nets.spef"), "--out", str(tmp_path / "out.spef")]) == 2
    assert studied == [six]
    assert [sorted(cells) for cells in selected] == [sorted(six)]


@pytest.fixture
def checkout_with(tmp_path, monkeypatch):
    """A checkout holding only the configuration, with text added at its end, or at its top for a key."""
    def make(entries, top=""):
        (tmp_path / "signoff").mkdir(exist_ok=True)
        shutil.copy(ROOT / "signoff" / "ipolate.limits.toml", tmp_path / "signoff")
        text = (ROOT / "signoff" / "ipolate.toml").read_text()
        (tmp_path / "signoff" / "ipolate.toml").write_text(top + text + entries)
        monkeypatch.chdir(tmp_path)
        return tmp_path
    return make


GARBLED = {
    "no name": ('\n[[cell]]\nnetlist = "build/extracted/{cell}.spice"\n', "[[cell]] entry 4 has no name"),
    "empty name": ('\n[[cell]]\nname = ""\n', "[[cell]] entry 4 has no name"),
    "name not text": ("\n[[cell]]\nname = 1\n", "[[cell]] entry 4 has no name"),
    "not in the kit": ('\n[[cell]]\nname = "sky130_fd_sc_hd__nokit_1"\n',
                       "[[cell]] sky130_fd_sc_hd__nokit_1 is not a cell of sky130_fd_sc_hd "
                       "(no layout sky130_fd_sc_hd__nokit_1.mag)"),
    "short name": ('\n[[cell]]\nname = "inv_1"\n', "[[cell]] inv_1 is not a cell of sky130_fd_sc_hd "
                                                     "(no layout inv_1.mag)"),
}


@pytest.mark.parametrize("fault", GARBLED)
def test_garbled_cell_entry_fails_in_one_line(fault, checkout_with, capsys):
    entry, message = GARBLED[fault]
    folder = checkout_with(entry)
    with pytest.raises(config.ConfigError, match=re.escape(message)):
        config.listed_cells(config.load_config())
    assert cli.main(["extract", "--out", str(folder / "extracted")]) == 2
    assert capsys.readouterr().err == f"ipolate: signoff/ipolate.toml: {message}\n"
    assert not (folder / "extracted").exists()


def test_cell_entries_that_are_not_tables_fail():
    loaded = {"library": {"cells": ["sky130_fd_sc_hd__buf_8"]}, "cell": "sky130_fd_sc_hd__inv_1"}
    with pytest.raises(config.ConfigError, match=re.escape("cell must be [[cell]] tables")):
        config.listed_cells(loaded)


def test_unreadable_configuration_fails_in_one_line_naming_it(checkout_with, capsys):
    checkout_with("", top='cell = "sky130_fd_sc_hd__inv_1"\n')
    assert cli.main(["extract"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert re.fullmatch(r"ipolate: \S*signoff/ipolate\.toml: Cannot overwrite a value .*\n", error)


def test_missing_library_cells_fail_in_one_line(checkout_with, capsys):
    folder = checkout_with("")
    path = folder / "signoff" / "ipolate.limits.toml"
    path.write_text(path.read_text().replace("cells = [", "listed = ["))
    for argv in (["extract"], ["study"]):
        assert cli.main(argv) == 2
        assert capsys.readouterr().err == "ipolate: signoff/ipolate.toml: [library] has no list of cells\n"


# CORNERS OF THE LIBRARY

NOKIT_CORNER = '\n[[corner]]\nname = "nokit_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'


def library_refused(folder, capsys, argv, names):
    (folder / "signoff" / "pending").write_text("views:x  a row\n")
    before = {path: path.read_bytes() for path in (folder / "signoff").iterdir()}
    assert cli.main(["library", *argv]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("ipolate: ") and names in error, error
    assert {path: path.read_bytes() for path in (folder / "signoff").iterdir()} == before
    assert sorted(path.name for path in folder.iterdir()) == ["signoff"]
    return error


def test_every_locked_corner_is_listed_once_in_the_locked_order():
    loaded = config.load_config()
    assert config.listed_corners(loaded) == ["tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
    tables = config.corner_tables(loaded)
    assert tables["tt_025C_1v80"] == {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25,
                                      "lib": ["liberty/tt_025C_1v80/*.lib"]}


@pytest.mark.parametrize("name, message", [
    ("nokit_025C_1v80", "corner name 'nokit_025C_1v80' is not of the form tt_025C_1v80"),
    ("tt_099C_1v80", "kit Liberty for corner tt_099C_1v80 not found"),
])
def test_a_corner_the_kit_does_not_ship_fails_and_writes_nothing(checkout_with, capsys, name, message):
    folder = checkout_with(NOKIT_CORNER.replace("nokit_025C_1v80", name))
    error = library_refused(folder, capsys, [], name)
    assert message in error


def test_a_corner_named_on_the_command_line_must_be_locked(checkout_with, capsys):
    folder = checkout_with("")
    library_refused(folder, capsys, ["--corner", "ss_n40C_1v60"],
                    "signoff/ipolate.toml: corner ss_n40C_1v60 has no [[corner]] table")


LOCKED_FF = 'name = "ff_n40C_1v95"\nprocess = "ff"\nvdd = 1.95\ntemp = -40\n'


@pytest.mark.parametrize("locked, message", [
    (LOCKED_FF.replace('"ff"', '"ss"'), "is process ff, where the locked corner ff_n40C_1v95 is ss"),
    (LOCKED_FF.replace("1.95", "1.8"), "operates at 1.95 V, where the locked corner ff_n40C_1v95 is at 1.8 V"),
    (LOCKED_FF.replace("-40", "-45"), "operates at -40.0 C, where the locked corner ff_n40C_1v95 is at -45 C"),
])
def test_a_kit_header_that_disagrees_with_the_locked_corner_fails(checkout_with, capsys, locked, message):
    folder = checkout_with("")
    limits = folder / "signoff" / "ipolate.limits.toml"
    assert LOCKED_FF in limits.read_text()
    limits.write_text(limits.read_text().replace(LOCKED_FF, locked))
    library_refused(folder, capsys, [], message)


@pytest.mark.parametrize("change, message", [
    ({"default_operating_conditions": "ss_100C_1v60"}, "is process ss, where the locked corner ff_n40C_1v95 is ff"),
    ({"voltage": 1.8}, "operates at 1.8 V and -40.0 C, not at corner ff_n40C_1v95"),
    ({"temperature": 25.0}, "operates at 1.95 V and 25.0 C, not at corner ff_n40C_1v95"),
    ({"default_operating_conditions": "fast"}, "default_operating_conditions 'fast' names no process"),
])
def test_a_kit_header_of_another_corner_fails(change, message):
    import dataclasses
    from ipolate.kit import KitError
    locked = config.corner_tables(config.load_config())["ff_n40C_1v95"]
    kit = Kit()
    corner, lib, _, header = characterisation.corner_header(kit, "ff_n40C_1v95", locked)
    with pytest.raises(KitError, match=re.escape(message)):
        characterisation.check_corner(corner, dataclasses.replace(header, **change), lib, locked)


def test_a_locked_corner_without_its_supply_fails():
    from ipolate.kit import KitError
    locked = {"name": "ff_n40C_1v95", "process": "ff", "temp": -40}
    with pytest.raises(KitError, match="the locked \\[\\[corner\\]\\] table has no vdd"):
        characterisation.corner_header(Kit(), "ff_n40C_1v95", locked)
