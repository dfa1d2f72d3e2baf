import shutil
from pathlib import Path

import pytest

from ipolate import cli, runs
from ipolate.kit import Kit
from ipolate.liberty.merge import corner_files, write_merged
from ipolate.timing import interop
from ipolate.timing.interop import (NETLISTS, Arrival, InteropError, Netlist, abc_node, check, driver_cell, parse_abc,
                                    parse_sta, relative_difference, run_tool, sta_figures, within_limit)

CASES = Path(__file__).resolve().parent / "cases"
COMMITTED = Path(__file__).resolve().parent.parent / "liberty"
CORNER = "tt_025C_1v80"
SIX = {"sky130_fd_sc_hd__a2111o_1", "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__o21ai_4",
       "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__nand3b_1", "sky130_fd_sc_hd__buf_8"}
XNOR_A, XNOR_B, MUX_S = NETLISTS


def case(name):
    return (CASES / name).read_text()


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# LIMIT

@pytest.mark.parametrize("abc", [1009.99, 990.01])
def test_just_inside_one_percent_passes(abc):
    assert within_limit(abc, 1000.0)


@pytest.mark.parametrize("abc", [1010.01, 989.99])
def test_just_past_one_percent_fails(abc):
    assert not within_limit(abc, 1000.0)


def test_difference_is_taken_against_opensta():
    assert relative_difference(1100.0, 1000.0) == pytest.approx(0.1)
    assert relative_difference(1000.0, 1100.0) == pytest.approx(-1 / 11)


@pytest.mark.parametrize("abc, sta", [(float("nan"), 1.0), (1.0, float("inf")), (1.0, 0.0), (0.0, 1.0)])
def test_unusable_arrival_fails(abc, sta):
    with pytest.raises(InteropError, match="finite and positive"):
        within_limit(abc, sta)


# NETLISTS

@pytest.mark.parametrize("netlist", NETLISTS, ids=lambda netlist: netlist.top)
def test_netlists_use_the_six_cells_and_name_their_driver(netlist):
    assert {cell for cell, _ in interop.instances(netlist).values()} <= SIX
    assert driver_cell(netlist) == "sky130_fd_sc_hd__nand3b_1"


def test_netlist_with_a_line_not_understood_fails(tmp_path):
    path = tmp_path / "binate_xnor2_1_b.v"
    path.write_text(replaced(XNOR_B.path.read_text(), "  wire b;", "  wire b\n  assign q = b;"))
    with pytest.raises(InteropError, match="line not understood"):
        driver_cell(Netlist(XNOR_B.cell, XNOR_B.pin, path))


def test_netlist_whose_cell_under_test_is_another_fails():
    with pytest.raises(InteropError, match="expected sky130_fd_sc_hd__mux2i_2"):
        driver_cell(Netlist("sky130_fd_sc_hd__mux2i_2", "B", XNOR_B.path))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(InteropError, match="missing"):
        driver_cell(Netlist(XNOR_B.cell, "B", tmp_path / "nokit.v"))


# ABC OUTPUT

def test_abc_kit_output_gives_the_arrival_of_the_cell_under_test():
    timing = parse_abc(case("abc_stime_kit_xnor2_1_b.txt"))
    assert timing.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert timing.notices == []
    assert timing.delay == 1305.33
    assert [node.cell for node in timing.path] == ["pi", "sky130_fd_sc_hd__nand3b_1", "sky130_fd_sc_hd__xnor2_1",
                                                   "sky130_fd_sc_hd__o21ai_4"]
    node = abc_node(timing, XNOR_B, "sky130_fd_sc_hd__nand3b_1")
    assert (node.arrival, node.slew, node.load) == (1232.0, 1038.0, 48.1)


def test_abc_own_output_shows_its_notices():
    timing = parse_abc(case("abc_stime_own_xnor2_1_b.txt"))
    assert timing.cells == 6
    assert len(timing.notices) == 2
    assert abc_node(timing, XNOR_B, "sky130_fd_sc_hd__nand3b_1").arrival == 827.5
    mux = parse_abc(case("abc_stime_own_mux2i_2_s.txt"))
    assert abc_node(mux, MUX_S, "sky130_fd_sc_hd__nand3b_1").arrival == 1083.3


def test_garbled_abc_output_fails():
    with pytest.raises(InteropError, match="line 6"):
        parse_abc(case("abc_stime_garbled.txt"))


GOOD_ABC = "abc_stime_own_xnor2_1_b.txt"
ABC_FAULTS = {
    "warning": ("WireLoad", "Warning: Constant-0 drivers added to 1 non-driven nets.\nWireLoad"),
    "buffer notice": ("Warnings: genlib library reader cannot detect the invertor gate.",
                      "Warnings: genlib library reader cannot detect the buffer gate."),
    "notice cut short": ("invertor gate.\nSome parts of the supergate-based technology mapper may not work "
                         "correctly.\n", "invertor gate.\n"),
    "wire load": ('WireLoad = "none"', 'WireLoad = "Small"'),
    "no summary": ("WireLoad", "Wireload"),
    "no library line": ("Library ", "Libraries "),
    "path out of order": ("Path  2 --", "Path  5 --"),
    "summary against path": ("Delay =  1024.13 ps", "Delay =  1124.13 ps"),
    "text after": ("End-point = po4.", "End-point = po4.\nsegmentation fault"),
    "no end points": ("Start-point = pi1.  End-point = po4.", ""),
}


@pytest.mark.parametrize("fault", ABC_FAULTS)
def test_abc_output_with_a_fault_fails(fault):
    old, new = ABC_FAULTS[fault]
    with pytest.raises(InteropError):
        parse_abc(replaced(case(GOOD_ABC), old, new))


def test_empty_abc_output_fails():
    with pytest.raises(InteropError, match="ends early"):
        parse_abc("")


def test_abc_path_that_misses_the_cell_under_test_fails():
    timing = parse_abc(case(GOOD_ABC))
    with pytest.raises(InteropError, match="critical path runs through"):
        abc_node(timing, MUX_S, "sky130_fd_sc_hd__nand3b_1")
    with pytest.raises(InteropError, match="critical path runs through"):
        abc_node(timing, XNOR_B, "sky130_fd_sc_hd__a2111o_1")


# OPENSTA OUTPUT

def test_opensta_output_gives_arrival_slew_and_load():
    timing = parse_sta(case("sta_arrival_kit_xnor2_1_b.txt"))
    assert timing.time_unit == 1e-9 and timing.capacitance_unit == 1e-12
    assert (timing.start, timing.end) == ("drive_side", "y")
    arrival, slew, load = sta_figures(timing, XNOR_B)
    assert arrival == pytest.approx(1231.971)
    assert slew == pytest.approx(307.775)
    assert load == pytest.approx(48.055)
    mux = sta_figures(parse_sta(case("sta_arrival_own_mux2i_2_s.txt")), MUX_S)
    assert mux[0] == pytest.approx(1122.568)


def test_garbled_opensta_output_fails():
    with pytest.raises(InteropError, match="line 20"):
        parse_sta(case("sta_arrival_garbled.txt"))


GOOD_STA = "sta_arrival_kit_xnor2_1_b.txt"
STA_FAULTS = {
    "warning": ("Startpoint", "Warning: binate_xnor2_1_b.v line 9, module sky130_fd_sc_hd__nand3b_1 not found.\n"
                              "Startpoint"),
    "no paths": ("Startpoint: drive_side (input port)", "No paths found."),
    "unknown time unit": (" time 1ns", " time 1xs"),
    "no time unit": (" time 1ns\n", ""),
    "unfinished": ("ipolate_done", ""),
    "arrival against path": ("1.231971   data arrival time", "1.241971   data arrival time"),
    "two digits": ("0.000000    0.000000 v input external delay", "0.00    0.00 v input external delay"),
    "text after": ("ipolate_done", "ipolate_done\nError: something"),
    "no cap column": ("        Cap        Slew", "               Slew"),
}


@pytest.mark.parametrize("fault", STA_FAULTS)
def test_opensta_output_with_a_fault_fails(fault):
    old, new = STA_FAULTS[fault]
    with pytest.raises(InteropError):
        parse_sta(replaced(case(GOOD_STA), old, new))


def test_opensta_path_that_misses_the_binate_input_fails():
    with pytest.raises(InteropError, match="path runs through"):
        sta_figures(parse_sta(case(GOOD_STA)), XNOR_A)


# TOOL RUNS

def test_missing_tool_fails(tmp_path):
    with pytest.raises(InteropError, match="not on PATH"):
        run_tool(["nokit-abc"], tmp_path, "log")


def test_tool_that_fails_fails(tmp_path):
    with pytest.raises(InteropError, match="exit code 1"):
        run_tool(["false"], tmp_path, "log")


def test_tool_that_writes_to_stderr_fails(tmp_path):
    with pytest.raises(InteropError, match="stderr: Cannot open input file"):
        run_tool(["sh", "-c", "echo 'Cannot open input file' >&2"], tmp_path, "log")


def test_tool_that_hangs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(interop, "TIMEOUT", 0.2)
    with pytest.raises(InteropError, match="did not finish"):
        run_tool(["sleep", "5"], tmp_path, "log")


def captured_tools(monkeypatch, abc_text, sta_text):
    def run(command, folder, log_name, environment=None):
        return (abc_text if command[0] == "yosys-abc" else sta_text), Path(folder) / log_name
    monkeypatch.setattr(interop, "run_tool", run)


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "merged.lib"
    path.write_text("library (x) { }\n")
    return path


OWN_ABC, OWN_STA = "abc_stime_own_mux2i_2_s.txt", "sta_arrival_own_mux2i_2_s.txt"


def own_abc_output(library):
    return replaced(case(OWN_ABC), "/tmp/merged/tt_025C_1v80.lib", str(library))


def test_captured_run_gives_one_row(tmp_path, library, monkeypatch):
    captured_tools(monkeypatch, own_abc_output(library), case(OWN_STA))
    row = interop.time_netlist("own", library, MUX_S, tmp_path)
    assert (row.abc, row.sta, row.load) == (1083.3, pytest.approx(1122.568), pytest.approx(67.017))
    assert len(row.notices) == 2 and not row.within


def test_abc_reading_another_library_fails(tmp_path, library, monkeypatch):
    captured_tools(monkeypatch, case(OWN_ABC), case(OWN_STA))
    with pytest.raises(InteropError, match="ABC read /tmp/merged/tt_025C_1v80.lib"):
        interop.time_netlist("own", library, MUX_S, tmp_path)


def test_more_load_in_opensta_than_in_abc_fails(tmp_path, library, monkeypatch):
    heavier = replaced(case(OWN_STA), "0.067017", "0.068017")
    captured_tools(monkeypatch, own_abc_output(library), heavier)
    with pytest.raises(InteropError, match="OpenSTA puts 68.017 fF on the output, ABC at most 67.0 fF"):
        interop.time_netlist("own", library, MUX_S, tmp_path)


# COMMAND

def rows(*pairs):
    return [Arrival(netlist.name, "kit", abc, sta, 300.0, 48.0) for netlist, (abc, sta) in zip(NETLISTS, pairs)]


@pytest.mark.parametrize("pairs, status", [(((1000.0, 1000.0), (1005.0, 1000.0), (995.0, 1000.0)), 0),
                                           (((1000.0, 1000.0), (1011.0, 1000.0), (995.0, 1000.0)), 1),
                                           (((1000.0, 1000.0), (1000.0, 1000.0), (989.0, 1000.0)), 1)])
def test_command_status(pairs, status, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runs, "RUNS", tmp_path)
    monkeypatch.setattr(interop, "library_paths", lambda label, corner: [(label, "kit.lib")])
    monkeypatch.setattr(interop, "check", lambda libraries, folder: rows(*pairs))
    assert cli.main(["abc", "--lib", "kit"]) == status
    out = capsys.readouterr()
    assert out.out.count("within 1%") == 3 - status
    assert ("OUTSIDE 1%" in out.out) == bool(status)


def test_command_that_cannot_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runs, "RUNS", tmp_path)
    monkeypatch.setattr(interop, "corner_files", lambda corner: [tmp_path / "nokit.lib"])
    assert cli.main(["abc", "--lib", "own"]) == 2
    assert capsys.readouterr().err == f"ipolate: {tmp_path / 'nokit.lib'}: Liberty file is missing\n"
    assert not any(tmp_path.iterdir())


def test_tool_failure_sets_the_run_folder_aside(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(interop, "library_paths", lambda label, corner: [(label, "kit.lib")])

    def failing(libraries, folder):
        (folder / "kit.sta.log").write_text("Error: nokit\n")
        raise InteropError(f"sta ended with exit code 1: Error: nokit (log {folder / 'kit.sta.log'})")

    monkeypatch.setattr(interop, "check", failing)
    assert cli.main(["abc", "--lib", "kit"]) == 2
    (failed,) = (tmp_path / "failed").iterdir()
    assert capsys.readouterr().err == f"ipolate: sta ended with exit code 1: Error: nokit (log {failed}/kit.sta.log)\n"
    assert not any((tmp_path / "runs").iterdir())


def test_unknown_corner_fails_before_a_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runs, "RUNS", tmp_path)
    assert cli.main(["abc", "--corner", "nokit_025C_1v80"]) == 2
    assert "nokit_025C_1v80" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# BOTH TOOLS

@pytest.mark.spice
def test_kit_library_agrees(tmp_path):
    arrivals = check([("kit", Kit().liberty(CORNER))], tmp_path)
    print(interop.table(arrivals))
    assert [row.netlist for row in arrivals] == ["xnor2_1 A", "xnor2_1 B", "mux2i_2 S"]
    assert all(row.within for row in arrivals)


@pytest.mark.spice
def test_missing_tools_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(InteropError, match="yosys-abc is not on PATH"):
        check([("kit", Kit().liberty(CORNER))], tmp_path)


def planted_library(folder):
    """The unshared-index xnor2_1 merged with the other committed cells of the corner."""
    others = [path for path in corner_files(CORNER, COMMITTED) if path.name != "sky130_fd_sc_hd__xnor2_1.lib"]
    planted = Path(folder) / "sky130_fd_sc_hd__xnor2_1.lib"
    shutil.copy(CASES / "unshared_index_xnor2_1.lib", planted)
    return write_merged(sorted(others + [planted]), Path(folder) / "planted.lib", CORNER)


@pytest.mark.spice
def test_unshared_index_fails_on_xnor2_1_b(tmp_path):
    arrivals = {row.netlist: row for row in check([("planted", planted_library(tmp_path))], tmp_path)}
    assert not arrivals["xnor2_1 B"].within
    assert arrivals["xnor2_1 B"].abc < arrivals["xnor2_1 B"].sta


@pytest.mark.spice
def test_own_library_agrees(tmp_path):
    merged = write_merged(corner_files(CORNER, COMMITTED), tmp_path / "merged.lib", CORNER)
    arrivals = check([("own", merged)], tmp_path)
    print(interop.table(arrivals))
    assert all(row.within for row in arrivals)
