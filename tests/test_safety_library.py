import subprocess
import tomllib
from pathlib import Path

import pytest

from ipolate import publish
from ipolate.characterise import report
from project_copy import failing_tool, make_copy, run, run_folders, status

pytestmark = pytest.mark.spice

CORNER = "tt_025C_1v80"
CELLS = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3b_1"]
REPORT = Path("reports") / f"characterisation_{CORNER}.md"
WATCHED = ("liberty", "reports", "signoff", "tests/fixtures", "build/liberty")
NGSPICE_MESSAGE = "Error: no such device in this test's own ngspice"
ORDER = ["tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    return make_copy(tmp_path_factory.mktemp("library") / "copy")


def snapshot(copy):
    files = {}
    for folder in WATCHED:
        for path in sorted((copy / folder).rglob("*")):
            if path.is_file():
                files[str(path.relative_to(copy))] = path.read_bytes()
    return files


def assert_one_line(result, names):
    lines = [line for line in result.stderr.splitlines() if line.startswith("ipolate: ")]
    assert result.returncode == 2, result.stderr[-2000:]
    assert "Traceback" not in result.stderr
    assert len(lines) == 1 and lines[0] == result.stderr.splitlines()[-1], result.stderr[-2000:]
    assert names in lines[0], lines[0]
    return lines[0]


def fake_sample(copy):
    """A remembered sample run and its built files, for the failing run to leave alone."""
    built = copy / "build" / "liberty" / CORNER
    built.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        (built / f"{cell}.lib").write_text(f"/* sample file of {cell} */\n")
    (copy / "build" / "runs" / "SAMPLE").write_text("20261220-0000000-sample-1\n")


# FAILURES MOVE NOTHING

@pytest.mark.parametrize("command", [["library", *CELLS], ["sample"]])
def test_ngspice_failing_moves_nothing(copy, tmp_path, command):
    fake_sample(copy)
    before, folders = snapshot(copy), run_folders(copy)
    tools = failing_tool(tmp_path / "bin", "ngspice", NGSPICE_MESSAGE)
    result = run(copy, *command, "-j", "2", path_first=tools)
    line = assert_one_line(result, "ngspice failed on")
    assert NGSPICE_MESSAGE in line
    assert snapshot(copy) == before
    assert status(copy) == ""
    assert (copy / "build" / "runs" / "SAMPLE").read_text() == "20261220-0000000-sample-1\n"

    # The failed run is set aside with its deck and log, which the line names
    assert run_folders(copy) == folders
    failed = [path for path in (copy / "build" / "failed").iterdir() if path.name in line]
    assert len(failed) == 1 and "build/failed/" in line
    assert list(failed[0].rglob("*.sp")) and not (failed[0] / "manifest.json").exists()


# WORKER COUNT

@pytest.mark.parametrize("count", ["0", "-1"])
def test_no_workers_is_refused_before_a_run(copy, count):
    folders = run_folders(copy)
    result = run(copy, "sample", "-j", count)
    line = assert_one_line(result, f"worker count {count} must be 1 or more")
    assert line == result.stderr.strip()
    assert run_folders(copy) == folders


def test_jobs_0_through_make_is_refused_before_a_run(copy):
    folders = run_folders(copy)
    (copy / "build" / ".installed").touch()
    result = subprocess.run(["make", "sample", "JOBS=0"], cwd=copy, capture_output=True, text=True)
    assert result.returncode != 0
    assert "ipolate: argument -j/--jobs: worker count 0 must be 1 or more" in result.stderr.splitlines()
    assert "Traceback" not in result.stderr
    assert run_folders(copy) == folders and status(copy) == ""


# A MISS IS A RESULT

def sections(path):
    return report.parse(path.read_text(), path)[1]


def test_a_missed_cell_loses_its_file_and_gains_its_row(copy):
    subprocess.run(["git", "checkout", "--", "."], cwd=copy, check=True)
    committed = snapshot(copy)
    committed_sections = sections(copy / REPORT)
    patch = (copy / "tests" / "cases" / "force_miss_nand3b_1.patch").read_text()
    subprocess.run(["patch", "-p1", "-s"], cwd=copy, input=patch, text=True, check=True)

    result = run(copy, "library", *CELLS, "--corner", CORNER, "-j", "2")
    assert result.returncode == 0, result.stderr[-2000:]
    assert "MISS sky130_fd_sc_hd__nand3b_1" in result.stdout

    # only the passing file stays, the others are untouched
    library = copy / "liberty" / CORNER
    assert (library / "sky130_fd_sc_hd__buf_8.lib").is_file()
    assert not (library / "sky130_fd_sc_hd__nand3b_1.lib").exists()
    for path in library.glob("*.lib"):
        if path.stem not in CELLS:
            assert path.read_bytes() == committed[str(path.relative_to(copy))]

    # the miss stands on the list, and its [[rebuilt]] table goes with its file
    pending = (copy / "signoff" / "pending").read_text()
    rows = [line for line in pending.splitlines() if line.startswith(publish.present_key(CELLS[1], CORNER))]
    assert len(rows) == 1 and "missed in run" in rows[0] and "of bound" in rows[0]
    assert publish.present_key(CELLS[0], CORNER) not in pending
    config = tomllib.loads((copy / "signoff" / "ipolate.toml").read_text())
    assert [entry["committed"] for entry in config["rebuilt"] if f"/{CORNER}/" in entry["committed"]] == \
        [f"liberty/{CORNER}/{CELLS[0]}.lib"]

    # the report keeps the sections of the cells the run did not cover
    after = sections(copy / REPORT)
    assert "Left out of the written library" in after[CELLS[1]]
    assert "Written to the library" in after[CELLS[0]]
    for cell, text in committed_sections.items():
        if cell not in CELLS:
            assert after[cell] == text
    changed = sorted(line[3:] for line in status(copy).splitlines())
    assert changed == ["ipolate/characterise/characterisation.py", f"liberty/{CORNER}/{CELLS[1]}.lib", str(REPORT),
                       "signoff/ipolate.toml", "signoff/pending"] or \
        changed == ["ipolate/characterise/characterisation.py", f"liberty/{CORNER}/{CELLS[0]}.lib", f"liberty/{CORNER}/{CELLS[1]}.lib",
                    str(REPORT), "signoff/ipolate.toml", "signoff/pending"]


def test_a_missed_sample_cell_loses_its_rebuilt_table(copy):
    subprocess.run(["git", "checkout", "--", "liberty", "reports", "signoff"], cwd=copy, check=True)
    fake_sample(copy)

    result = run(copy, "sample", "-j", "2")
    assert result.returncode == 0, result.stderr[-2000:]
    built = copy / "build" / "liberty" / CORNER
    assert "ipolate" in (built / f"{CELLS[0]}.lib").read_text()
    assert not (built / f"{CELLS[1]}.lib").exists()
    for run_id in (copy / "build" / "runs" / "SAMPLE").read_text().split():
        assert f"run {run_id}: " in result.stdout

    pending = (copy / "signoff" / "pending").read_text()
    assert publish.sample_key(CELLS[1], CORNER) in pending
    assert publish.present_key(CELLS[1], CORNER) not in pending
    config = tomllib.loads((copy / "signoff" / "ipolate.toml").read_text())
    assert [entry["built"] for entry in config["rebuilt"] if f"/{CORNER}/" in entry["built"]] == \
        [f"build/liberty/{CORNER}/{CELLS[0]}.lib"]
    assert (copy / "liberty" / CORNER / f"{CELLS[1]}.lib").is_file()


# A NEW CORNER

def test_a_corner_without_a_lib_gains_its_files_and_its_lib_line(copy):
    subprocess.run(["git", "checkout", "--", "."], cwd=copy, check=True)
    corner, cell = "ss_100C_1v60", "sky130_fd_sc_hd__inv_1"
    path = copy / "signoff" / "ipolate.toml"
    before = [entry["name"] for entry in tomllib.loads(path.read_text())["corner"] if entry.get("lib")]
    assert corner not in before
    pending = (copy / "signoff" / "pending").read_text()
    result = run(copy, "library", cell, "--corner", corner, "-j", "2")
    assert result.returncode == 0, result.stderr[-2000:]

    assert [path.name for path in (copy / "liberty" / corner).iterdir()] == [f"{cell}.lib"]
    libs = {entry["name"]: entry["lib"] for entry in tomllib.loads(path.read_text())["corner"]}
    assert list(libs) == [name for name in ORDER if name in before or name == corner]
    assert libs[corner] == [f"liberty/{corner}/*.lib"]
    run_id = result.stdout.split()[1].rstrip(":")
    assert f"Run `{run_id}`" in sections(copy / "reports" / f"characterisation_{corner}.md")[cell]

    # the corner's own row waits for signoff's kit median, which ipolate corners reads
    assert (copy / "signoff" / "pending").read_text() == pending
    changed = sorted(line[3:] for line in status(copy).splitlines())
    assert changed[0] == f"liberty/{corner}/" and "signoff/ipolate.toml" in changed
    assert set(changed) <= {f"liberty/{corner}/", f"reports/characterisation_{corner}.md", "signoff/ipolate.toml"}
