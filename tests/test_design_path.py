import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from ipolate import cli, runs
from ipolate.characterise.measure import RAMP_START, crossing
from ipolate.kit import Corner
from ipolate.spice import read_raw, run_ngspice
from ipolate.timing import design_path, nets
from ipolate.timing.design_path import (EDGES, DesignPathError, Row, SdfRow, Stage, deck_text, design_setup, net_lines,
                                        parse_session, path_request, report_text, run_session, side_levels, spef_text,
                                        timed_paths, within_sdf_limit, worst_path)
from ipolate.timing.verilog import VerilogError, read_netlist
from project_copy import configure_corners

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
CHAIN = CASES / "timed_chain.v"
LIBRARIES = sorted((ROOT / "liberty" / CORNER).glob("*.lib"))


def session():
    text = (CASES / "timed_session.txt").read_text()
    requests = (CASES / "timed_session.requests").read_text().splitlines()
    return text, requests


def chain_setup():
    return design_setup(CORNER, CHAIN, "timed_chain", LIBRARIES, ROOT / "build" / "extracted")


def netlist(tmp_path, body, ports="input a, b, c;\n  output y;", header="a, b, c, y"):
    path = tmp_path / "small.v"
    path.write_text(f"module small ({header});\n  {ports}\n{body}\nendmodule\n")
    return path


def needs(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


# LIMITS

@pytest.mark.parametrize("sta", [1.0999, 0.9001])
def test_path_just_inside_limit_passes(sta):
    assert Row("rc", "rise", "", sta, 1.0, 0.0).within


@pytest.mark.parametrize("sta", [1.1001, 0.8999])
def test_path_just_past_limit_fails(sta):
    assert not Row("rc", "rise", "", sta, 1.0, 0.0).within


@pytest.mark.parametrize("annotated, within", [(1.0009, True), (0.9991, True), (1.0011, False), (0.9989, False)])
def test_sdf_limit_either_side(annotated, within):
    assert within_sdf_limit(annotated, 1.0) is within
    assert SdfRow("rise", 1.0, annotated, 0.0).within is within


@pytest.mark.parametrize("annotated, calculated", [(0.4, 0.0), (math.nan, 0.4), (0.4, math.inf)])
def test_unusable_sdf_arrival_fails(annotated, calculated):
    with pytest.raises(DesignPathError, match="arrival"):
        within_sdf_limit(annotated, calculated)


@pytest.mark.parametrize("sta, code", [(1.1001, 1), (1.0999, 0)])
def test_missed_gate_exits_1(tmp_path, monkeypatch, capsys, sta, code):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(design_path, "design_setup", lambda *args: chain_setup())
    rows = [Row(case, edge, "a ^, y", sta if (case, edge) == ("rc", "fall") else 1.0, 1.0, 0.0)
            for case in ("rc", "lumped") for edge in EDGES]
    sdf = [SdfRow(edge, 1.0, 1.0, 0.0) for edge in EDGES]
    monkeypatch.setattr(design_path, "time_design", lambda setup, run_dir: (rows, sdf))
    assert design_path.main(CORNER, CHAIN, "timed_chain", LIBRARIES) == code
    err = capsys.readouterr().err
    assert ("rc input fall" in err) is (code == 1)


def test_missed_sdf_check_exits_1(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(design_path, "design_setup", lambda *args: chain_setup())
    rows = [Row(case, edge, "a ^, y", 1.0, 1.0, 0.0) for case in ("rc", "lumped") for edge in EDGES]
    sdf = [SdfRow("rise", 1.0, 1.0, 0.0), SdfRow("fall", 1.0, 1.0011, 0.11)]
    monkeypatch.setattr(design_path, "time_design", lambda setup, run_dir: (rows, sdf))
    assert design_path.main(CORNER, CHAIN, "timed_chain", LIBRARIES) == 1
    assert "SDF input fall" in capsys.readouterr().err


def test_table_says_the_lumped_rows_keep_the_rc_routes():
    rows = [Row(case, edge, f"b[3] {edge}", 1.0, 1.0, 0.0) for case in ("rc", "lumped") for edge in EDGES]
    lines = report_text(rows, [SdfRow(edge, 1.0, 1.0, 0.0) for edge in EDGES]).splitlines()
    below = lines.index(next(line for line in lines if line.startswith("lumped  fall"))) + 1
    assert lines[below] == "lumped rows time the routes of the rc rows, which need not be their own worst paths"


# OPENSTA REPORTS

def test_session_gives_every_report():
    text, requests = session()
    results = parse_session(text, requests)
    assert len(results) == len(requests) and results[-1] == "design.sdf"
    worst = results[0]
    assert (worst.start, worst.end, worst.edge, worst.end_edge, worst.arrival) == ("a", "y", "fall", "fall", 5.486668)
    assert worst.route() == results[requests.index("from fall a")].route()
    stages = results[requests.index("from rise a")].stages()
    assert [stage.cell.split("__")[-1] for stage in stages] == ["buf_8", "xnor2_1", "mux2i_2", "o21ai_4", "a2111o_1",
                                                                "nand3b_1", "buf_8"]
    assert stages[1] == Stage("_11_", "sky130_fd_sc_hd__xnor2_1", "A", "Y", "rise", "fall")


def test_worst_path_wins_in_both_orders():
    text, requests = session()
    results = parse_session(text, requests)
    late = results[requests.index("from fall a")]
    early = results[requests.index("from rise b")]
    assert early.arrival < late.arrival
    assert worst_path([early, late]) is late
    assert worst_path([late, early]) is late
    assert worst_path([None, early, None]) is early


def test_worst_path_of_nothing_fails():
    with pytest.raises(DesignPathError, match="no path from any input port"):
        worst_path([None, None])


def test_path_request_pins_every_point():
    text, requests = session()
    path = parse_session(text, requests)[requests.index("from rise a")]
    request = path_request(path)
    assert request.startswith("path rise a y _10_/A:rise _10_/X:rise _11_/A:rise _11_/Y:fall")
    assert path_request(path, "fall").split()[:2] == ["path", "fall"]


@pytest.mark.parametrize("line", ["Warning: rc.spef line 40, net ghost not found.",
                                  "Error: cannot read file design.sdf."])
def test_session_with_warning_or_error_fails(line):
    text, requests = session()
    with pytest.raises(DesignPathError, match=line.split(":")[0]):
        parse_session(line + "\n" + text, requests)


def test_garbled_session_fails():
    text, requests = session()
    garbled = text.replace("data arrival time", "data arrival", 1)
    with pytest.raises(DesignPathError, match="expected data arrival time"):
        parse_session(garbled, requests)


def test_session_with_a_report_missing_fails():
    text, requests = session()
    with pytest.raises(DesignPathError, match="ipolate_request"):
        parse_session(text, requests + ["worst"])


def test_session_with_text_after_the_end_fails():
    text, requests = session()
    with pytest.raises(DesignPathError, match="text after ipolate_done"):
        parse_session(text + "Startpoint: a (input port)\n", requests)


# NETLIST AND LIBRARY

def test_netlist_reads_bus_bits_and_instances():
    design = read_netlist(CHAIN, "timed_chain")
    assert design.ports["s[1]"] == design.ports["s[0]"] == "input"
    assert design.instances["_15_"].pins == {"A_N": "s[1]", "B": "_4_", "C": "_0_", "Y": "_5_"}


@pytest.mark.parametrize("body, message", [
    ("  assign y = a;", "assign statements are not handled"),
    ("  sky130_fd_sc_hd__buf_8 u1 (a, y);", "not a named connection"),
    ("  sky130_fd_sc_hd__buf_8 u1 (.A(q), .X(y));", "net q is not declared"),
    ("  sky130_fd_sc_hd__buf_8 u1 (.A(a[2]), .X(y));", r"a\[2\] lies outside"),
    ("  always @(a) y = a;", "not a declaration or a cell instance"),
])
def test_netlist_outside_the_structural_subset_fails(tmp_path, body, message):
    with pytest.raises(VerilogError, match=message):
        read_netlist(netlist(tmp_path, body), "small")


def test_netlist_without_the_top_fails(tmp_path):
    with pytest.raises(VerilogError, match="holds no module timed_top"):
        read_netlist(netlist(tmp_path, ""), "timed_top")


def test_cell_not_in_the_library_fails_before_any_tool(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "runs")
    path = netlist(tmp_path, "  sky130_fd_sc_hd__buf_8 u1 (.A(a), .X(w));\n  sky130_fd_sc_hd__inv_2 u2 (.A(w), .Y(y));",
                   ports="input a, b, c;\n  output y;\n  wire w;")
    with pytest.raises(DesignPathError, match=r"small.v line 6: instance u2 is a sky130_fd_sc_hd__inv_2, which no "
                                              r"given Liberty file holds"):
        design_path.main(CORNER, path, "small", LIBRARIES)
    assert not runs.RUNS.exists()


def test_command_refuses_a_missing_netlist_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "runs")
    missing = tmp_path / "mapped.v"
    assert cli.main(["timed", "--netlist", str(missing), "--top", "small"]) == 2
    assert capsys.readouterr().err == f"ipolate: netlist not found: {missing}\n"
    assert not runs.RUNS.exists()


def test_net_with_two_drivers_fails(tmp_path):
    path = netlist(tmp_path, "  sky130_fd_sc_hd__buf_8 u1 (.A(a), .X(y));\n  sky130_fd_sc_hd__buf_8 u2 (.A(b), .X(y));")
    with pytest.raises(DesignPathError, match="net y has 2 drivers"):
        design_setup(CORNER, path, "small", LIBRARIES, ROOT / "build" / "extracted")


def test_open_input_fails(tmp_path):
    path = netlist(tmp_path, "  sky130_fd_sc_hd__xnor2_1 u1 (.A(a), .B(), .Y(y));")
    with pytest.raises(DesignPathError, match="leaves input B open"):
        design_setup(CORNER, path, "small", LIBRARIES, ROOT / "build" / "extracted")


def fanout(tmp_path, count):
    loads = "\n".join(f"  sky130_fd_sc_hd__o21ai_4 l{index} (.A1(w), .A2(b), .B1(c), .Y(o{index}));"
                      for index in range(count))
    outputs = ", ".join(f"o{index}" for index in range(count))
    return netlist(tmp_path, f"  sky130_fd_sc_hd__xnor2_1 u1 (.A(a), .B(b), .Y(w));\n{loads}",
                   ports=f"input a, b, c;\n  output {outputs};\n  wire w;", header=f"a, b, c, {outputs}")


def test_wire_is_the_study_pi_at_the_driver_resistance():
    setup = chain_setup()
    wire = setup.wires["rc"]["_1_"]
    limit = wire.limit
    assert wire.capacitance == pytest.approx(0.4 * limit)
    near, resistance, far = wire.net.pi_model()
    assert (near, far) == pytest.approx((0.2 * limit, 0.2 * limit))
    assert resistance == pytest.approx(wire.resistance)
    lumped = setup.wires["lumped"]["_1_"]
    assert lumped.net.capacitors == (("driver", pytest.approx(0.4 * limit)),)
    assert setup.wires["rc"]["a"].net.total_capacitance == 0.0


def test_net_beyond_max_capacitance_fails(tmp_path):
    design_setup(CORNER, fanout(tmp_path, 2), "small", LIBRARIES, ROOT / "build" / "extracted")
    with pytest.raises(DesignPathError, match="net w: .* exceed the max_capacitance"):
        design_setup(CORNER, fanout(tmp_path, 6), "small", LIBRARIES, ROOT / "build" / "extracted")


def test_side_levels_follow_the_group_when():
    setup = chain_setup()
    xnor = Stage("_11_", "sky130_fd_sc_hd__xnor2_1", "A", "Y", "rise", "fall")
    assert side_levels(setup, xnor) == {"B": 0}
    assert side_levels(setup, Stage("_11_", "sky130_fd_sc_hd__xnor2_1", "A", "Y", "rise", "rise")) == {"B": 1}
    a2111o = Stage("_14_", "sky130_fd_sc_hd__a2111o_1", "A1", "X", "fall", "fall")
    assert side_levels(setup, a2111o) == {"A2": 1, "B1": 0, "C1": 0, "D1": 0}


def test_side_input_tied_against_the_path_fails(tmp_path):
    path = netlist(tmp_path, "  sky130_fd_sc_hd__nand3b_1 u1 (.A_N(1'b0), .B(a), .C(1'b0), .Y(y));")
    setup = design_setup(CORNER, path, "small", LIBRARIES, ROOT / "build" / "extracted")
    with pytest.raises(DesignPathError, match="no side state sensitises it"):
        side_levels(setup, Stage("u1", "sky130_fd_sc_hd__nand3b_1", "B", "Y", "rise", "fall"))


def test_spef_hangs_every_sink_on_the_far_node():
    text = spef_text(chain_setup(), "rc")
    block = text.split("*D_NET _1_ ")[1].split("*END")[0]
    assert "*I _11_:Y O" in block and "*I _12_:A0 I" in block and "*I _17_:A1 I" in block
    assert "_11_:Y _1_:2 " in block and "_1_:2 _14_:B1 0" in block
    assert "*P s[1] I" in text.split("*D_NET s[1] ")[1]


# NGSPICE DECK

@pytest.mark.spice
def test_deck_far_end_against_hand(tmp_path):
    """A step into the deck's pi net: the far end is one pole, R times the far and sink capacitance."""
    needs("ngspice")
    resistance, near, far, sink = 10e3, 15e-15, 20e-15, 5e-15
    body = net_lines(1, nets.pi(near, resistance, far), [sink])
    pwl = [(RAMP_START, 0.0), (RAMP_START + 1e-12, 1.8)]
    deck = tmp_path / "hand.sp"
    deck.write_text(deck_text(CORNER, "pi net from a step", [], 25.0, 1.8, body, "d1", pwl, 1e-12, 3e-9, "hand.raw",
                              ["v(d1)", "v(f1)"]))
    run_ngspice(deck, tmp_path)
    waves = read_raw(tmp_path / "hand.raw")
    delay = crossing(waves["time"], waves["v(f1)"], 0.9, True) - crossing(waves["time"], waves["v(d1)"], 0.9, True)
    hand = math.log(2.0) * resistance * (far + sink)
    assert delay == pytest.approx(hand, rel=0.02)


# SDF

@pytest.mark.spice
def test_sdf_arrival_equals_calculated_and_bad_sdf_fails(tmp_path):
    needs("sta")
    setup = chain_setup()
    paths = timed_paths(setup, tmp_path)
    for edge in EDGES:
        assert within_sdf_limit(paths["sdf"][edge].arrival, paths["rc"][edge].arrival)
        assert paths["lumped"][edge].route() == paths["rc"][edge].route()
        assert paths["lumped"][edge].arrival < paths["rc"][edge].arrival
    written = (tmp_path / "design.sdf").read_text()
    request = [path_request(paths["rc"]["rise"])]

    garbled = tmp_path / "garbled.sdf"
    garbled.write_text(written.replace("(IOPATH A X", "(IOPATH A X (", 1))
    with pytest.raises(DesignPathError, match="syntax error"):
        run_session(setup, tmp_path, "garbled", request, sdf=garbled)

    ghost = tmp_path / "ghost.sdf"
    ghost.write_text(written.replace("(INSTANCE _10_)", "(INSTANCE ghost)", 1))
    with pytest.raises(DesignPathError, match="Warning.*instance ghost not found"):
        run_session(setup, tmp_path, "ghost", request, sdf=ghost)


@pytest.mark.spice
def test_spef_naming_a_missing_net_fails(tmp_path):
    needs("sta")
    setup = chain_setup()
    text = spef_text(setup, "rc")
    ghost = text + "\n*D_NET ghost 0.001\n*CONN\n*I _10_:X O\n*CAP\n1 _10_:X 0.001\n*RES\n*END\n"
    spef = tmp_path / "ghost.spef"
    spef.write_text(ghost)
    with pytest.raises(DesignPathError, match="OpenSTA line .*Warning.*ghost"):
        run_session(setup, tmp_path, "ghost", ["worst"], spef=spef)


def test_tool_failure_sets_the_run_folder_aside(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "runs")

    def failing(setup, run_dir):
        (run_dir / "rc.sta.log").write_text("Error: nokit\n")
        raise DesignPathError(f"OpenSTA failed: Error: nokit (log {run_dir / 'rc.sta.log'})")

    monkeypatch.setattr(design_path, "time_design", failing)
    with pytest.raises(runs.RunFailed) as caught:
        design_path.main(CORNER, CHAIN, "timed_chain", LIBRARIES)
    (failed,) = (tmp_path / "failed").iterdir()
    assert str(caught.value) == f"OpenSTA failed: Error: nokit (log {failed}/rc.sta.log)"
    assert list(runs.RUNS.iterdir()) == []


# CORNERS

@pytest.fixture
def written(tmp_path, monkeypatch):
    """A checkout whose configuration gives a lib to the corners named, with the committed library at
    tt_025C_1v80 and the extracted cells beside it."""
    def make(corners):
        configure_corners(tmp_path, corners)
        (tmp_path / "liberty").mkdir()
        (tmp_path / "liberty" / CORNER).symlink_to(ROOT / "liberty" / CORNER)
        (tmp_path / "build").mkdir()
        (tmp_path / "build" / "extracted").symlink_to(ROOT / "build" / "extracted")
        monkeypatch.chdir(tmp_path)
        monkeypatch.setattr(runs, "RUNS", tmp_path / "build" / "runs")
        return tmp_path
    return make


def timed_corners(monkeypatch, errors=None):
    """Stand-in setups and timings that record each corner timed; errors gives a corner's error in percent."""
    timed = []

    def setup(corner, netlist, top, libraries):
        return SimpleNamespace(corner=Corner.from_name(corner), netlist=SimpleNamespace(path=netlist, top=top,
                                                                                         instances={}), nets={})

    def time_design(setup, run_dir):
        timed.append(setup.corner.name)
        error = (errors or {}).get(setup.corner.name, 2.0)
        rows = [Row(case, edge, "a ^, y", 1.0 + error / 100, 1.0, error) for case in design_path.CASES for edge in EDGES]
        return rows, [SdfRow(edge, 1.0, 1.0, 0.0) for edge in EDGES]

    monkeypatch.setattr(design_path, "design_setup", setup)
    monkeypatch.setattr(design_path, "time_design", time_design)
    return timed


def test_timed_runs_at_every_corner_with_a_lib(written, monkeypatch, capsys):
    folder = written(["tt_025C_1v80", "ff_n40C_1v95"])
    timed = timed_corners(monkeypatch)
    assert cli.main(["timed"]) == 0
    assert timed == ["tt_025C_1v80", "ff_n40C_1v95"]
    assert len(list((folder / "build" / "runs").iterdir())) == 2
    out = capsys.readouterr().out
    assert "tt_100C_1v80" not in out and "ss_100C_1v60" not in out


@pytest.mark.parametrize("errors, code", [({"ff_n40C_1v95": -10.01}, 1), ({"ff_n40C_1v95": 9.99}, 0)])
def test_timed_miss_at_one_corner_names_it(written, monkeypatch, capsys, errors, code):
    written(["ff_n40C_1v95", "tt_025C_1v80"])
    timed = timed_corners(monkeypatch, errors)
    assert cli.main(["timed"]) == code
    assert timed == ["ff_n40C_1v95", "tt_025C_1v80"]
    err = capsys.readouterr().err
    assert ("ff_n40C_1v95 rc input rise (-10.01%)" in err) is bool(code)
    assert "tt_025C_1v80" not in err


@pytest.mark.parametrize("order", [["tt_025C_1v80", "nokit_025C_1v80"], ["nokit_025C_1v80", "tt_025C_1v80"]])
def test_timed_at_a_corner_the_kit_lacks_fails_before_any_run(written, monkeypatch, capsys, order):
    folder = written(order)
    monkeypatch.setattr(design_path, "time_design", lambda *args: pytest.fail("the design was timed"))
    assert cli.main(["timed", "--netlist", str(CHAIN), "--top", "timed_chain"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("ipolate: ") and "nokit_025C_1v80" in err and err.count("\n") == 1
    assert not (folder / "build" / "runs").exists()


def test_timed_liberty_without_a_corner_fails(written, monkeypatch, capsys):
    written(["tt_025C_1v80"])
    timed = timed_corners(monkeypatch)
    assert cli.main(["timed", "--liberty", *map(str, LIBRARIES)]) == 2
    assert capsys.readouterr().err == "ipolate: --liberty names one corner's files, so it needs --corner\n"
    assert timed == []


def test_timed_with_no_corner_with_a_lib_fails(written, monkeypatch, capsys):
    written([])
    timed = timed_corners(monkeypatch)
    assert cli.main(["timed"]) == 2
    assert capsys.readouterr().err == "ipolate: signoff/ipolate.toml: no corner has a lib\n"
    assert timed == []
