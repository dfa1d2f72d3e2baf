import math
import shutil
from contextlib import nullcontext
from pathlib import Path
from types import SimpleNamespace

import pytest

from ipolate import cli, runs
from ipolate.characterise.corner_models import CornerModelError
from ipolate.kit import Corner
from ipolate.kit import Kit
from ipolate.liberty.read import read_cell
from ipolate.timing import path as path_module
from ipolate.timing.path import (PathError, library_cells, main, middle, output_edge_of, parse_report, run_path,
                                 spice_netlists, stage_plan, verilog, within_path_limit)

from project_copy import configure_corners

CASES = Path(__file__).resolve().parent / "cases"
COMMITTED = Path(__file__).resolve().parent.parent / "liberty"
EXTRACTED = Path(__file__).resolve().parent.parent / "build" / "extracted"
CORNER = "tt_025C_1v80"


def report(name):
    return (CASES / name).read_text()


# LIMIT

@pytest.mark.parametrize("sta", [1.0999, 0.9001])
def test_just_inside_limit_passes(sta):
    assert within_path_limit(sta, 1.0)


@pytest.mark.parametrize("sta", [1.1001, 0.8999])
def test_just_past_limit_fails(sta):
    assert not within_path_limit(sta, 1.0)


def test_limit_in_both_orders():
    assert within_path_limit(1.0, 1.095) and within_path_limit(1.095, 1.0)
    assert not within_path_limit(1.0, 1.12) and not within_path_limit(1.12, 1.0)


def test_limit_is_taken_against_ngspice():
    assert within_path_limit(0.91, 1.0)
    assert not within_path_limit(1.0, 0.905)


@pytest.mark.parametrize("sta, spice", [(0.4, 0.0), (0.4, -0.1), (math.nan, 0.4), (0.4, math.inf)])
def test_unusable_arrival_fails(sta, spice):
    with pytest.raises(PathError, match="arrival"):
        within_path_limit(sta, spice)


# OPENSTA REPORT

def test_report_gives_both_edges():
    arrivals = parse_report(report("path_report.txt"))
    assert arrivals["rise"] == (0.377809, "fall")
    assert arrivals["fall"] == (0.438922, "rise")


def test_garbled_report_fails():
    with pytest.raises(PathError, match="not understood"):
        parse_report(report("path_report_garbled.txt"))


def test_report_without_paths_fails():
    with pytest.raises(PathError, match="No paths found"):
        parse_report(report("path_report_no_paths.txt"))


def test_report_with_one_edge_fails():
    text = report("path_report.txt").split("ipolate_edge fall")[0]
    with pytest.raises(PathError, match="no arrival for input fall"):
        parse_report(text)


@pytest.mark.parametrize("line", ["Warning: path.v line 5, module sky130_fd_sc_hd__buf_8 not found.",
                                  "Error: cannot read file liberty/tt_025C_1v80/buf_8.lib."])
def test_report_with_warning_or_error_fails(line):
    with pytest.raises(PathError, match=line.split(":")[0]):
        parse_report(line + "\n" + report("path_report.txt"))


def test_report_with_wrong_input_edge_fails():
    text = report("path_report.txt").replace("0.000000 ^ IN (in)", "0.000000 v IN (in)")
    with pytest.raises(PathError, match="starts with IN fall"):
        parse_report(text)


def test_report_with_arrival_apart_from_out_fails():
    text = report("path_report.txt").replace("0.377809   data arrival time", "0.377900   data arrival time")
    with pytest.raises(PathError, match="differs from OUT"):
        parse_report(text)


def test_empty_report_fails():
    with pytest.raises(PathError, match="no arrival for input rise and fall"):
        parse_report("")


# PATH DESCRIPTION

def test_middle_is_geometric():
    assert middle([0.01, 0.1, 5.0]) == pytest.approx(math.sqrt(0.05))


def test_path_netlist_ties_side_inputs():
    liberty = Kit().liberty(CORNER)
    plan = stage_plan(library_cells([liberty], ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3b_1"]))
    text = verilog(plan)
    assert ".A_N(1'b0)" in text and ".C(1'b1)" in text and ".B(n1)" in text
    assert output_edge_of(plan, "rise") == "fall"
    assert output_edge_of(plan, "fall") == "rise"


def test_missing_library_file_fails(tmp_path):
    with pytest.raises(PathError, match="Liberty file not found"):
        run_path(CORNER, [tmp_path / "missing.lib"], run_dir=tmp_path)


def test_library_without_path_cells_fails(tmp_path):
    liberty = tmp_path / "inv_1.lib"
    liberty.write_text('library ("small") {\n  cell ("sky130_fd_sc_hd__inv_1") {\n  }\n}\n')
    with pytest.raises(PathError, match="sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__nand3b_1"):
        run_path(CORNER, [liberty], run_dir=tmp_path)


def test_cell_is_taken_from_the_file_that_holds_it(tmp_path):
    liberty = Kit().liberty(CORNER)
    other = tmp_path / "inv_1.lib"
    other.write_text('library ("small") {\n}\n')
    cells = library_cells([other, liberty], ["sky130_fd_sc_hd__nand3b_1"])
    assert cells["sky130_fd_sc_hd__nand3b_1"].args == read_cell(liberty, "sky130_fd_sc_hd__nand3b_1").args


def test_missing_netlist_fails_without_extraction(tmp_path):
    libraries = sorted((COMMITTED / CORNER).glob("*.lib"))
    plan = stage_plan(library_cells(libraries, ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3b_1"]))
    with pytest.raises(PathError, match=r"sky130_fd_sc_hd__buf_8\.spice is missing; run 'make extract'"):
        spice_netlists(plan, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_main_fails_on_missing_library(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "runs")
    with pytest.raises(PathError, match="Liberty file not found"):
        main([CORNER, str(tmp_path / "missing.lib")])
    assert not runs.RUNS.exists()


def test_command_refuses_a_missing_library_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "runs")
    assert cli.main(["path", CORNER, str(tmp_path / "missing.lib")]) == 2
    assert capsys.readouterr().err == f"ipolate: Liberty file not found: {tmp_path / 'missing.lib'}\n"
    assert not runs.RUNS.exists()


@pytest.mark.parametrize("argv, message", [(["--slew", "1"], "unrecognized arguments: --slew"),
                                           (["nokit_025C_1v80"], "nokit_025C_1v80")])
def test_command_refuses_bad_arguments_in_one_line(tmp_path, monkeypatch, capsys, argv, message):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "runs")
    with pytest.raises(SystemExit) if argv[0].startswith("-") else nullcontext():
        assert cli.main(["path", *argv]) == 2
    err = capsys.readouterr().err
    assert err.startswith("ipolate: ") and message in err and err.count("\n") == 1
    assert not runs.RUNS.exists()


def test_undefined_device_fails_before_any_tool(tmp_path, monkeypatch):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for cell in ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3b_1"):
        text = (EXTRACTED / f"{cell}.spice").read_text()
        if cell.endswith("nand3b_1"):
            text = text.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_nokit ", 1)
        (extracted / f"{cell}.spice").write_text(text)
    monkeypatch.setattr(path_module, "run_sta", lambda *args: pytest.fail("OpenSTA ran"))
    with pytest.raises(CornerModelError, match="sky130_fd_pr__nfet_nokit"):
        run_path(CORNER, [Kit().liberty(CORNER)], run_dir=tmp_path / "run", extracted=extracted)
    assert not (tmp_path / "run").exists()


def test_tool_failure_sets_the_run_folder_aside(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "runs")

    def failing(setup, run_dir):
        (run_dir / "path.sta.log").write_text("Error: nokit\n")
        raise PathError(f"OpenSTA failed: Error: nokit (log {run_dir / 'path.sta.log'})")

    monkeypatch.setattr(path_module, "time_path", failing)
    with pytest.raises(runs.RunFailed) as caught:
        main([CORNER, str(Kit().liberty(CORNER))])
    (failed,) = (tmp_path / "failed").iterdir()
    assert str(caught.value) == f"OpenSTA failed: Error: nokit (log {failed}/path.sta.log)"
    assert list(runs.RUNS.iterdir()) == []


# CORNERS

@pytest.fixture
def written(tmp_path, monkeypatch):
    """A checkout whose configuration gives a lib to the corners named, with the committed library at
    tt_025C_1v80 and the extracted cells beside it."""
    def make(corners):
        configure_corners(tmp_path, corners)
        (tmp_path / "liberty").mkdir()
        (tmp_path / "liberty" / CORNER).symlink_to(COMMITTED / CORNER)
        (tmp_path / "build").mkdir()
        (tmp_path / "build" / "extracted").symlink_to(EXTRACTED)
        monkeypatch.chdir(tmp_path)
        monkeypatch.setattr(runs, "RUNS", tmp_path / "build" / "runs")
        return tmp_path
    return make


def timed_corners(monkeypatch, errors=None):
    """Stand-in setups and timings that record each corner timed; errors gives a corner's error in percent."""
    timed = []
    monkeypatch.setattr(path_module, "path_setup", lambda corner, libraries: SimpleNamespace(
        corner=Corner.from_name(corner)))

    def time_path(setup, run_dir):
        timed.append(setup.corner.name)
        error = (errors or {}).get(setup.corner.name, 2.0)
        return [(edge, 1.0 + error / 100, 1.0, error) for edge in ("rise", "fall")]

    monkeypatch.setattr(path_module, "time_path", time_path)
    return timed


def test_path_runs_at_every_corner_with_a_lib(written, monkeypatch, capsys):
    folder = written(["tt_025C_1v80", "ss_100C_1v60"])
    timed = timed_corners(monkeypatch)
    assert cli.main(["path"]) == 0
    assert timed == ["tt_025C_1v80", "ss_100C_1v60"]
    assert len(list((folder / "build" / "runs").iterdir())) == 2
    out = capsys.readouterr().out
    assert "tt_100C_1v80" not in out and "ff_n40C_1v95" not in out


def test_path_at_a_named_corner_runs_there_alone(written, monkeypatch):
    written(["tt_025C_1v80", "ss_100C_1v60"])
    timed = timed_corners(monkeypatch)
    assert cli.main(["path", "ff_n40C_1v95"]) == 0
    assert timed == ["ff_n40C_1v95"]


@pytest.mark.parametrize("errors, code", [({"ss_100C_1v60": 10.01}, 1), ({"ss_100C_1v60": -9.99}, 0)])
def test_path_miss_at_one_corner_names_it(written, monkeypatch, capsys, errors, code):
    written(["ss_100C_1v60", "tt_025C_1v80"])
    timed = timed_corners(monkeypatch, errors)
    assert cli.main(["path"]) == code
    assert timed == ["ss_100C_1v60", "tt_025C_1v80"]
    err = capsys.readouterr().err
    assert err == ("timed path misses 10% at ss_100C_1v60 input rise and fall\n" if code else "")


@pytest.mark.parametrize("order", [["tt_025C_1v80", "nokit_025C_1v80"], ["nokit_025C_1v80", "tt_025C_1v80"]])
def test_path_at_a_corner_the_kit_lacks_fails_before_any_run(written, monkeypatch, capsys, order):
    folder = written(order)
    monkeypatch.setattr(path_module, "time_path", lambda *args: pytest.fail("the path was timed"))
    assert cli.main(["path"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("ipolate: ") and "nokit_025C_1v80" in err and err.count("\n") == 1
    assert not (folder / "build" / "runs").exists()


def test_path_with_no_corner_with_a_lib_fails(written, monkeypatch, capsys):
    written([])
    timed = timed_corners(monkeypatch)
    assert cli.main(["path"]) == 2
    assert capsys.readouterr().err == "ipolate: signoff/ipolate.toml: no corner has a lib\n"
    assert timed == []


# WHOLE PATH

@pytest.mark.spice
def test_path_on_kit_liberty(tmp_path):
    for tool in ("sta", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    rows = run_path(CORNER, [Kit().liberty(CORNER)], run_dir=tmp_path)
    table = "; ".join(f"{edge} OpenSTA {sta:.4f} ns ngspice {spice:.4f} ns error {error:+.2f}%"
                      for edge, sta, spice, error in rows)
    print(table)
    assert [row[0] for row in rows] == ["rise", "fall"]
    assert all(within_path_limit(sta, spice) for _, sta, spice, _ in rows), table
