import shutil
import subprocess
import time
from pathlib import Path

import pytest

from ipolate.study.errors import METHODS, PINS, QUANTITIES
from project_copy import assert_refused, failing_tool, make_copy, run, run_folders, status

FIXTURE = "tests/fixtures/gcd_nets.spef"
SAMPLE = "reports/study_sample.csv"
OWN = "liberty/tt_025C_1v80"
KIT_LIBERTY = Path("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
QUICK = 10.0                      # s, far below the sample's sweep


def git(copy, *args):
    return subprocess.run(["git", "-c", "user.name=ipolate", "-c", "user.email=ipolate@localhost", *args], cwd=copy,
                          capture_output=True, text=True, check=True).stdout


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    copy = make_copy(tmp_path_factory.mktemp("safety") / "copy")
    return copy, git(copy, "rev-parse", "HEAD").strip()


@pytest.fixture
def copy(project):
    """The module's copy, put back to its first commit after each case."""
    folder, base = project
    yield folder
    git(folder, "reset", "-q", "--hard", base)
    git(folder, "clean", "-fdq")
    (folder / "out.spef").unlink(missing_ok=True)
    for entry in (folder / "build" / "runs").iterdir():
        shutil.rmtree(entry)


@pytest.fixture(scope="module")
def no_ngspice(tmp_path_factory):
    """A failing ngspice first on PATH, so that any sweep ends at once with an error of its own."""
    return failing_tool(tmp_path_factory.mktemp("tools"), "ngspice", "ngspice: not to be run here")


def committed(copy, name, text):
    """A changed input, committed in the copy so that a clean git status afterwards means nothing else moved."""
    path = copy / name
    if text is None:
        path.unlink()
    elif isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    git(copy, "add", "-A", "-f", name)
    git(copy, "commit", "-q", "-m", f"changed {name}")


def lines_of(copy, name):
    return (copy / name).read_text().splitlines(keepends=True)


def study(copy, *args, path_first=None):
    start = time.monotonic()
    result = run(copy, "study", *args, "-j", "2", path_first=path_first)
    return result, time.monotonic() - start


# ROUTED

@pytest.mark.parametrize("case, names", [
    ("routed_two_drivers", "routed_two_drivers.spef: net result has 2 driving pins (core/_12_:X, core/_50_:X)"),
    ("routed_no_driver", "routed_no_driver.spef: net core/_07_ has no driving pin"),
    ("routed_loop", "routed_loop.spef: net result: the resistors hold a loop"),
])
@pytest.mark.parametrize("out", [FIXTURE, "out.spef"])
def test_routed_refuses_the_net_before_writing(copy, case, names, out):
    before = (copy / FIXTURE).read_bytes()
    result = run(copy, "routed", f"tests/cases/{case}.spef", "--out", out)

    assert_refused(result, copy, names)
    assert (copy / FIXTURE).read_bytes() == before
    assert not (copy / "out.spef").exists()


@pytest.mark.parametrize("out", [FIXTURE, "out.spef"])
def test_routed_refuses_a_spef_that_is_not_utf8(copy, out):
    text = (copy / "tests/cases/routed_small.spef").read_bytes()
    committed(copy, "tests/cases/not_utf8.spef", text.replace(b"core/_12_", b"core/_12\xe9_"))
    offset = text.index(b"core/_12_") + len("core/_12")
    result = run(copy, "routed", "tests/cases/not_utf8.spef", "--out", out)

    assert_refused(result, copy, f"tests/cases/not_utf8.spef line 12, byte offset {offset}: 0xe9 is not UTF-8")
    assert not (copy / "out.spef").exists()


def test_routed_refuses_an_out_folder_that_is_missing(copy):
    result = run(copy, "routed", "tests/cases/routed_small.spef", "--out", "nowhere/out.spef")

    assert_refused(result, copy, "nowhere/out.spef: folder nowhere is missing")


def test_routed_writes_a_spef_that_passes_every_check(copy):
    result = run(copy, "routed", "tests/cases/routed_small.spef", "--out", "out.spef")

    assert result.returncode == 0, result.stderr
    assert "wrote 2 of 2 nets to out.spef" in result.stdout
    assert (copy / "out.spef").read_text().count("*D_NET") == 2
    assert [path.name for path in copy.iterdir() if path.name.startswith(".out.spef")] == []


# STUDY: COMMITTED FIGURES

ROW = 10                          # buf_8 A rise to X rise,0.0472871,0.4,ladder,0.2,arnoldi own,far,slew,639.7290
# 3 arcs at 2 slews, each lumped and as 2 shapes at 3 resistances
SAMPLE_ROWS = 3 * 2 * (1 + 2 * 3) * (1 + len(METHODS)) * len(PINS) * len(QUANTITIES)


def changed_row(copy, old, new):
    lines = lines_of(copy, SAMPLE)
    assert lines[ROW - 1].count(old) == 1, lines[ROW - 1]
    lines[ROW - 1] = lines[ROW - 1].replace(old, new)
    return "".join(lines)


def without_column(copy, column):
    lines = lines_of(copy, SAMPLE)
    index = lines[1].rstrip("\n").split(",").index(column)
    kept = [lines[0]] + [",".join(field for number, field in enumerate(line.rstrip("\n").split(","))
                                  if number != index) + "\n" for line in lines[1:]]
    return "".join(kept)


def test_a_garbled_figure_fails_before_the_sweep(copy, no_ngspice):
    committed(copy, SAMPLE, changed_row(copy, ",639.7290", ",2071.4x20"))
    result, seconds = study(copy, "--sample", path_first=no_ngspice)

    assert_refused(result, copy, f"reports/study_sample.csv line {ROW}, column value_ps: '2071.4x20' is not a "
                                 "number")
    assert seconds < QUICK


def test_a_missing_column_fails_before_the_sweep(copy, no_ngspice):
    committed(copy, SAMPLE, without_column(copy, "pin"))
    result, seconds = study(copy, "--sample", path_first=no_ngspice)

    assert_refused(result, copy, "reports/study_sample.csv line 2: no column pin")
    assert seconds < QUICK


@pytest.mark.parametrize("old, new, names", [
    (",0.4,", ",0.4x,", "column share: '0.4x' is not a number"),
    (",arnoldi own,", ",arnoldi,", "column method: 'arnoldi' is not one of"),
    (",ladder,", ",", "8 fields where the heading has 9, departing from it at column shape"),
    ("buf_8 A rise", "buf_8 B rise", "column arc: 'buf_8 B rise to X rise' is not one that the sample measures"),
    (",0.0472871,", ",0.0472872,", "column slew: '0.0472872' is not one that the sample measures"),
    (",far,slew,", ",far,slew,1,", "10 fields where the heading has 9"),
], ids=["number", "method", "short row", "arc", "slew", "long row"])
def test_a_garbled_row_fails_before_the_sweep(copy, no_ngspice, old, new, names):
    committed(copy, SAMPLE, changed_row(copy, old, new))
    result, seconds = study(copy, "--sample", path_first=no_ngspice)

    assert_refused(result, copy, f"reports/study_sample.csv line {ROW}")
    assert names in result.stderr
    assert seconds < QUICK


def test_a_missing_row_fails_before_the_sweep(copy, no_ngspice):
    lines = lines_of(copy, SAMPLE)
    key = " ".join(lines[ROW - 1].split(",")[:-1])
    committed(copy, SAMPLE, "".join(lines[:ROW - 1] + lines[ROW:]))
    result, seconds = study(copy, "--sample", path_first=no_ngspice)

    assert_refused(result, copy, f"reports/study_sample.csv: no row for {key}, which the sample measures (1 of "
                                 f"{SAMPLE_ROWS} rows are missing)")
    assert seconds < QUICK


def test_a_sample_that_is_not_utf8_fails_before_the_sweep(copy, no_ngspice):
    text = (copy / SAMPLE).read_bytes()
    offset = text.index(b",639.7290") + 2
    committed(copy, SAMPLE, text[:offset] + b"\xb5" + text[offset + 1:])
    result, _ = study(copy, "--sample", path_first=no_ngspice)

    assert_refused(result, copy, f"reports/study_sample.csv line {ROW}, byte offset {offset}: 0xb5 is not UTF-8")


def test_a_missing_sample_file_fails_before_the_sweep(copy, no_ngspice):
    committed(copy, SAMPLE, None)
    result, _ = study(copy, "--sample", path_first=no_ngspice)

    assert_refused(result, copy, "reports/study_sample.csv is missing")


# STUDY: NETLISTS, LIBERTY AND CELLS

def test_a_missing_netlist_leaves_no_run_folder(copy, no_ngspice, tmp_path):
    netlist = copy / "build/extracted/sky130_fd_sc_hd__xnor2_1.spice"
    shutil.move(netlist, tmp_path / netlist.name)
    try:
        result, _ = study(copy, "--sample", path_first=no_ngspice)
    finally:
        shutil.move(tmp_path / netlist.name, netlist)

    assert_refused(result, copy, "build/extracted/sky130_fd_sc_hd__xnor2_1.spice is missing")


def test_our_missing_liberty_leaves_no_run_folder(copy, no_ngspice):
    committed(copy, f"{OWN}/sky130_fd_sc_hd__buf_8.lib", None)
    result, _ = study(copy, "--sample", path_first=no_ngspice)

    assert_refused(result, copy, f"{OWN}/sky130_fd_sc_hd__buf_8.lib is missing")


def test_our_garbled_max_capacitance_leaves_no_run_folder(copy, no_ngspice):
    name = f"{OWN}/sky130_fd_sc_hd__xnor2_1.lib"
    text = (copy / name).read_text()
    assert text.count("max_capacitance : 0.06815134285;") == 1
    committed(copy, name, text.replace("max_capacitance : 0.06815134285;", "max_capacitance : 0.068x;"))
    result, _ = study(copy, "--sample", path_first=no_ngspice)

    assert_refused(result, copy, f"{name} pin Y: max_capacitance '0.068x' is not a number")


def test_a_kit_liberty_cut_inside_a_cell_leaves_no_run_folder(copy, no_ngspice, tmp_path, monkeypatch):
    from ipolate.kit import Kit
    kit = Kit()
    root = tmp_path / "pdk" / kit.pdk
    (root / KIT_LIBERTY.parent).mkdir(parents=True)
    (root / "libs.tech").symlink_to(kit.root / "libs.tech")
    for entry in (kit.root / KIT_LIBERTY.parent.parent).iterdir():
        if entry.name != "lib":
            (root / KIT_LIBERTY.parent.parent / entry.name).symlink_to(entry)
    text = (kit.root / KIT_LIBERTY).read_bytes()
    (root / KIT_LIBERTY).write_bytes(text[:text.index(b'cell ("sky130_fd_sc_hd__buf_8")') + 5000])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    result, _ = study(copy, "--sample", path_first=no_ngspice)

    assert_refused(result, copy, f"{root / KIT_LIBERTY}:")


def test_an_unknown_cell_leaves_no_run_folder(copy, no_ngspice):
    result, _ = study(copy, "nokit_1", path_first=no_ngspice)

    assert_refused(result, copy, "sky130_fd_sc_hd__nokit_1")


def test_the_routed_fixture_is_checked_before_the_sweep(copy, no_ngspice):
    committed(copy, FIXTURE, (copy / "tests/cases/routed_loop.spef").read_text())
    result, seconds = study(copy, path_first=no_ngspice)

    assert_refused(result, copy, f"{FIXTURE}: net result: the resistors hold a loop")
    assert seconds < QUICK


@pytest.mark.parametrize("args, names", [
    (("--sample", "buf_8"), "--sample sweeps its own cells, so buf_8 cannot go with it"),
    (("--sample", "--write-sample", "nowhere/sample.csv"), "nowhere/sample.csv: folder nowhere is missing"),
    (("--sample", "--report", "nowhere/study.md"), "nowhere/study.md: folder nowhere is missing"),
], ids=["cells", "sample folder", "report folder"])
def test_a_wrong_argument_leaves_no_run_folder(copy, no_ngspice, args, names):
    result, _ = study(copy, *args, path_first=no_ngspice)

    assert_refused(result, copy, names)


# STUDY: FAILED RUNS

def test_a_failed_sweep_moves_nothing_committed(copy, no_ngspice):
    result, _ = study(copy, "--sample", "--report", "reports/study.md", "--write-sample", SAMPLE,
                      path_first=no_ngspice)

    lines = [line for line in result.stderr.splitlines() if line.startswith("ipolate: ")]
    assert result.returncode == 2, result.stderr
    assert len(lines) == 1 and "ngspice failures, so the sweep has no result" in lines[0]
    assert "build/failed/" in lines[0]
    assert "Traceback" not in result.stderr
    assert run_folders(copy) == []
    assert status(copy) == ""


@pytest.mark.spice
def test_sample_misses_leave_the_committed_report_and_figures(copy):
    lines = lines_of(copy, SAMPLE)
    fields = lines[2].rstrip("\n").split(",")
    fields[-1] = f"{float(fields[-1]) * 1.02:.4f}"
    lines[2] = ",".join(fields) + "\n"
    committed(copy, SAMPLE, "".join(lines))
    result, _ = study(copy, "--sample", "--report", "reports/study.md")

    assert result.returncode == 1, result.stderr
    assert f"miss: {' '.join(fields[:-1])}:" in result.stderr
    assert "reports/study.md is left as it was" in result.stderr
    assert status(copy) == ""
    (folder,) = run_folders(copy)
    assert (copy / "build/runs" / folder / "summary.md").is_file()
    assert len(list((copy / "build/runs" / folder / "figures").glob("*.png"))) == len(METHODS) * len(PINS)

    # The same run passes case 2, so its report can be written on its own
    again = run(copy, "study", "--again", folder, "--report", "reports/study.md")
    assert again.returncode == 0, again.stderr
    report = (copy / "reports/study.md").read_text()
    assert f"from run `{folder}`" in report
    assert "](study/lookup_kit_driver.png)" in report
    assert " M reports/study.md" in status(copy)
