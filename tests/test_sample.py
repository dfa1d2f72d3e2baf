import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from ipolate import cli, config, publish, runs
from ipolate.characterise import characterisation
from project_copy import configure_corners

TT, HOT, SLOW, FAST = "tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "ff_n40C_1v95"
BUF, NAND = "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3b_1"


def table(cell, corner):
    return f"liberty/{corner}/{cell}.lib", f"build/liberty/{corner}/{cell}.lib"


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A checkout whose configuration gives a lib to the corners named, with a committed file for every
    sample cell at each of them."""
    def make(corners, pending=None):
        configure_corners(tmp_path, corners, pending)
        for corner, cells in config.sample_plan(corners).items():
            for cell in cells:
                path = tmp_path / "liberty" / corner / f"{cell}.lib"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(f"/* committed {cell} at {corner} */\n")
        monkeypatch.chdir(tmp_path)
        monkeypatch.setattr(runs, "RUNS", Path("build/runs"))
        return tmp_path
    return make


def rebuilt(folder):
    loaded = tomllib.loads((folder / "signoff" / "ipolate.toml").read_text())
    return [(entry["committed"], entry["built"]) for entry in loaded.get("rebuilt", [])]


# SAMPLE PLAN

def test_plan_at_tt_alone_is_buf_8_and_nand3b_1():
    assert config.sample_plan([TT]) == {TT: [BUF, NAND]}


def test_plan_adds_buf_8_at_each_other_corner():
    assert config.sample_plan([TT, SLOW, FAST]) == {TT: [BUF, NAND], SLOW: [BUF], FAST: [BUF]}
    assert list(config.sample_plan([FAST, TT, SLOW])) == [FAST, TT, SLOW]


def test_plan_without_tt_holds_no_nand3b_1():
    assert config.sample_plan([HOT]) == {HOT: [BUF]}


def test_plan_takes_the_corners_with_a_lib(stand_in):
    stand_in([TT, SLOW])
    loaded = config.load_config()
    assert config.listed_corners(loaded) == [TT, HOT, SLOW, FAST]
    assert config.sample_plan(config.written_corners(loaded)) == {TT: [BUF, NAND], SLOW: [BUF]}


def test_no_corner_with_a_lib_fails(stand_in):
    stand_in([])
    with pytest.raises(config.ConfigError, match="no corner has a lib"):
        config.written_corners(config.load_config())


# [[rebuilt]] TABLES

@pytest.mark.parametrize("order", [[TT, SLOW, FAST], [FAST, SLOW, TT]])
def test_tables_of_every_sample_cell_at_each_written_corner(stand_in, order):
    stand_in(order)
    managed, wanted = cli.sample_entries(publish.Publication(), "")
    expected = {TT: [table(BUF, TT), table(NAND, TT)], SLOW: [table(BUF, SLOW)], FAST: [table(BUF, FAST)]}
    assert wanted == [entry for corner in order for entry in expected[corner]]
    assert managed == {table(BUF, TT)[1], table(NAND, TT)[1]} | {table(BUF, corner)[1] for corner in (HOT, SLOW, FAST)}


@pytest.mark.parametrize("order", [[TT, SLOW], [SLOW, TT]])
def test_a_missed_buf_8_at_one_corner_loses_only_its_own_table(stand_in, order):
    stand_in(order + [FAST])
    pending = f"{publish.sample_key(BUF, SLOW)}  missed in run r-1: A rise, 1.2 of bound\n"
    _, wanted = cli.sample_entries(publish.Publication(), pending)
    assert table(BUF, SLOW) not in wanted
    assert sorted(wanted) == sorted([table(BUF, TT), table(NAND, TT), table(BUF, FAST)])


def test_a_removed_committed_file_loses_only_its_own_table(stand_in):
    stand_in([TT, SLOW, FAST])
    publication = publish.Publication()
    publication.delete(table(BUF, FAST)[0])
    _, wanted = cli.sample_entries(publication, "")
    assert wanted == [table(BUF, TT), table(NAND, TT), table(BUF, SLOW)]


def test_a_corner_given_by_the_final_step_replaces_the_configured_ones(stand_in):
    stand_in([TT, SLOW])
    publication = publish.Publication()
    publication.write(table(BUF, FAST)[0], "written in this final step\n")
    _, wanted = cli.sample_entries(publication, "", [TT, FAST])
    assert wanted == [table(BUF, TT), table(NAND, TT), table(BUF, FAST)]


# FINAL STEP OF THE SAMPLE

class Staged:
    """Stands in for a Characterisation: the sample's final step reads its corner, plans and misses."""

    def __init__(self, cells, corner, run_dir, workers=None, kit=None):
        self.corner = SimpleNamespace(name=corner)
        self.plans = dict.fromkeys(cells)
        self.missed = []

    def misses(self):
        return [(cell, "A rise, 1.46 of bound") for cell in self.missed]


def fake_runs(monkeypatch, missing=()):
    """Sample runs that stage every cell but those of missing, as (cell, corner), and the corners they ran."""
    ran = []

    def characterised(planned, label):
        done = []
        for number, run in enumerate(planned, 1):
            corner = run.corner.name
            run.missed = [cell for cell in run.plans if (cell, corner) in missing]
            staged = {cell: (None if cell in run.missed else f"/* {cell} at {corner} */\n", None)
                      for cell in run.plans}
            ran.append((corner, list(run.plans)))
            done.append((run, f"20261221-0000000-{label}-{number}", staged))
        return done

    monkeypatch.setattr(characterisation, "Characterisation", Staged)
    monkeypatch.setattr(cli, "characterised", characterised)
    return ran


def test_sample_runs_each_written_corner_and_remembers_each_run(stand_in, monkeypatch, capsys):
    folder = stand_in([TT, SLOW])
    ran = fake_runs(monkeypatch)
    assert cli.main(["sample", "-j", "1"]) == 0
    assert ran == [(TT, [BUF, NAND]), (SLOW, [BUF])]
    assert (folder / "build/runs/SAMPLE").read_text() == \
        "20261221-0000000-sample-1\n20261221-0000000-sample-2\n"
    assert [path.name for path in cli.sample_runs()] == ["20261221-0000000-sample-1", "20261221-0000000-sample-2"]
    assert sorted(str(path.relative_to(folder)) for path in (folder / "build/liberty").rglob("*.lib")) == \
        sorted(built for _, built in (table(BUF, TT), table(NAND, TT), table(BUF, SLOW)))
    assert rebuilt(folder) == [table(BUF, TT), table(NAND, TT), table(BUF, SLOW)]
    assert "rebuilt:" not in (folder / "signoff/pending").read_text()
    assert "wrote 1 of 1 cells to build/liberty/ss_100C_1v60" in capsys.readouterr().out


def test_a_sample_miss_at_one_corner_loses_its_table_and_gains_its_row(stand_in, monkeypatch):
    folder = stand_in([TT, SLOW, FAST])
    fake_runs(monkeypatch, missing={(BUF, FAST)})
    assert cli.main(["sample", "-j", "1"]) == 0
    assert rebuilt(folder) == [table(BUF, TT), table(NAND, TT), table(BUF, SLOW)]
    assert not (folder / table(BUF, FAST)[1]).exists()
    pending = publish.pending_keys((folder / "signoff/pending").read_text())
    assert {key for key in pending if key.startswith("rebuilt:")} == {publish.sample_key(BUF, FAST)}

    # the next sample that passes there brings the table back and takes the row off
    fake_runs(monkeypatch)
    assert cli.main(["sample", "-j", "1"]) == 0
    assert rebuilt(folder) == [table(BUF, TT), table(NAND, TT), table(BUF, SLOW), table(BUF, FAST)]
    assert "rebuilt:" not in (folder / "signoff/pending").read_text()


def test_a_corner_that_lost_its_lib_loses_its_table_and_row(stand_in, monkeypatch):
    row = f"{publish.sample_key(BUF, SLOW)}  missed in run r-1: A rise, 1.2 of bound\n"
    folder = stand_in([TT, SLOW], pending=row)
    configuration = folder / "signoff" / "ipolate.toml"
    text = publish.rebuilt_text(configuration.read_text(), configuration, set(), [table(BUF, SLOW)])
    configuration.write_text(text.replace(f'[[corner]]\nname = "{SLOW}"\nlib = ["liberty/{SLOW}/*.lib"]\n\n', ""))
    assert table(BUF, SLOW) in rebuilt(folder)

    ran = fake_runs(monkeypatch)
    assert cli.main(["sample", "-j", "1"]) == 0
    assert ran == [(TT, [BUF, NAND])]
    assert rebuilt(folder) == [table(BUF, TT), table(NAND, TT)]
    assert (folder / "signoff/pending").read_text().strip() == ""


def test_sample_with_no_corner_with_a_lib_fails_before_a_run(stand_in, monkeypatch, capsys):
    folder = stand_in([])
    ran = fake_runs(monkeypatch)
    assert cli.main(["sample", "-j", "1"]) == 2
    assert capsys.readouterr().err == "ipolate: signoff/ipolate.toml: no corner has a lib\n"
    assert ran == [] and not (folder / "build").exists()


# REMEMBERED SAMPLE

def test_remeasure_sample_rebuilds_every_corner_in_one_final_step(stand_in, monkeypatch, capsys):
    folder = stand_in([TT, SLOW])
    (folder / "build/runs").mkdir(parents=True)
    (folder / "build/runs/SAMPLE").write_text("20261221-0000000-sample-1\n20261221-0000000-sample-2\n")
    corners = {"20261221-0000000-sample-1": (TT, [BUF, NAND]), "20261221-0000000-sample-2": (SLOW, [BUF])}

    def remeasure(run_folder):
        corner, cells = corners[Path(run_folder).name]
        return Staged(cells, corner, run_folder)

    monkeypatch.setattr(characterisation, "remeasure", remeasure)
    monkeypatch.setattr(cli, "stage", lambda run, _: {cell: (f"/* {cell} */\n", None) for cell in run.plans})
    assert cli.main(["remeasure", "sample", "--out", "liberty"]) == 0
    assert (folder / table(BUF, SLOW)[0]).read_text() == f"/* {BUF} */\n"
    assert (folder / table(NAND, TT)[0]).read_text() == f"/* {NAND} */\n"
    assert "wrote 1 of 1 cells to liberty/ss_100C_1v60" in capsys.readouterr().out


def test_remeasure_with_a_corner_that_fails_writes_nothing(stand_in, monkeypatch, capsys):
    folder = stand_in([TT, SLOW])
    (folder / "build/runs").mkdir(parents=True)
    (folder / "build/runs/SAMPLE").write_text("20261221-0000000-sample-1\n20261221-0000000-sample-2\n")

    def remeasure(run_folder):
        if run_folder.name.endswith("-2"):
            raise characterisation.CharacteriseError(f"{run_folder}/manifest.json is missing")
        return Staged([BUF, NAND], TT, run_folder)

    monkeypatch.setattr(characterisation, "remeasure", remeasure)
    monkeypatch.setattr(cli, "stage", lambda run, _: {cell: (f"/* {cell} */\n", None) for cell in run.plans})
    assert cli.main(["remeasure", "sample", "--out", "liberty"]) == 2
    assert "sample-2/manifest.json is missing" in capsys.readouterr().err
    assert (folder / table(BUF, TT)[0]).read_text() == f"/* committed {BUF} at {TT} */\n"


def test_empty_remembered_sample_fails(stand_in, capsys):
    folder = stand_in([TT])
    (folder / "build/runs").mkdir(parents=True)
    (folder / "build/runs/SAMPLE").write_text("\n")
    assert cli.main(["bench"]) == 2
    assert capsys.readouterr().err == "ipolate: build/runs/SAMPLE names no run; run 'make sample' first\n"
