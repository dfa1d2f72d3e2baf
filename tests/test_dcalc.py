import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ipolate import runs
from ipolate.liberty.read import LibertyError
from ipolate.lookup import Lookup
from ipolate.model import Table
from ipolate.timing import dcalc
from ipolate.timing.dcalc import (CASES, Comparison, DcalcError, input_edges, limit, plan_batch, position, quantity,
                                  reported_arc, run_batch, table_points, within, worst)

HERE = Path(__file__).parent / "cases"
LOAD_FIRST = HERE / "lookup_load_first.lib"
NS = 1e-9


def kit_liberty():
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


# LIMIT

@pytest.mark.parametrize("lookup, passes", [
    (0.100999, True), (0.101001, False),           # 1% of 100 ps either side, both signs
    (0.099001, True), (0.098999, False),
])
def test_one_percent_limit_either_side(lookup, passes):
    assert within(lookup, 0.1, NS) is passes


@pytest.mark.parametrize("lookup, passes", [
    (0.0002049, True), (0.0002051, False),         # 0.2 ps: the 0.005 ps floor is the larger
    (-0.0000049, True), (-0.0000051, False),       # through zero
])
def test_floor_of_0_005_ps_where_the_delay_is_near_zero(lookup, passes):
    assert within(lookup, 0.0002 if lookup > 0 else 0.0, NS) is passes


def test_floor_follows_the_library_time_unit():
    assert limit(0.0, 1e-12) == pytest.approx(0.005)
    assert limit(0.0, NS) == pytest.approx(0.000005)


def test_two_printed_digits_would_fail_the_xnor2_1_case():
    assert not within(0.064526, 0.06, NS)
    assert within(0.064526, 0.064526, NS)


def comparison(lookup, reference):
    return Comparison("kit", "cell", "A", "Y", "positive_unate", None, "rise", "rise", "cell_rise", "p", 0.1, 0.01,
                      lookup, reference)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_largest_share_of_the_limit_in_either_order(order):
    items = [comparison(0.1005, 0.1), comparison(0.0002, 0.0)]     # shares 0.5 and 40
    picked = worst([items[index] for index in order])
    assert picked.dcalc == 0.0


# POINTS

def test_points_lie_off_the_grid_in_the_last_interval_and_beyond():
    table = Table([0.01, 0.1, 1.0], [0.001, 0.004, 0.016, 0.064], [[0.0] * 4] * 3)
    points = {name: (slew, load) for name, slew, load in table_points(table)}

    assert points["first intervals"] == pytest.approx((0.01 + 0.37 * 0.09, 0.001 + 0.61 * 0.003))
    assert 0.1 < points["last slew interval"][0] < 1.0
    assert 0.016 < points["last load interval"][1] < 0.064
    assert points["above both"] == pytest.approx((1.18, 0.0784))
    assert points["below both"] == pytest.approx((0.005, 0.0005))
    for slew, load in points.values():
        assert slew not in table.index_1 and load not in table.index_2


def test_unknown_place_on_an_axis_fails():
    with pytest.raises(DcalcError, match="unknown place"):
        position([1.0, 2.0], ("outside", 0.5))


@pytest.mark.parametrize("sense, edge, expected", [
    ("positive_unate", "fall", ["fall"]), ("negative_unate", "fall", ["rise"]),
    ("non_unate", "rise", ["rise", "fall"]),
])
def test_input_edge_follows_the_sense(sense, edge, expected):
    assert input_edges(sense, edge) == expected


def test_unknown_sense_fails():
    with pytest.raises(DcalcError, match="unknown timing_sense"):
        input_edges("nokit_unate", "rise")


# MATCHING REPORTED ARCS

def reported(sense, from_edge, to_edge):
    return SimpleNamespace(sense=sense, from_edge=from_edge, to_edge=to_edge, delay=0.1, slew=0.05)


def test_reported_arc_is_found_by_sense_and_edges():
    request = SimpleNamespace(key="r1", arcs=[reported("positive_unate", "rise", "rise"),
                                              reported("negative_unate", "fall", "rise")])
    item = comparison(0.1, None)
    item.sense, item.input_edge = "negative_unate", "fall"
    assert reported_arc(request, item) is request.arcs[1]


@pytest.mark.parametrize("count", [0, 2])
def test_no_or_two_matching_arcs_fail(count):
    request = SimpleNamespace(key="r1", arcs=[reported("positive_unate", "rise", "rise")] * count)
    with pytest.raises(DcalcError, match=f"gives {count} such arcs"):
        reported_arc(request, comparison(0.1, None))


# PLAN

def test_plan_of_a_cell_compares_every_table_at_every_point():
    batch = plan_batch("case", "case_buf", LOAD_FIRST, cases=())

    assert len(batch.comparisons) == 4 * len(dcalc.POINTS)
    assert {item.kind for item in batch.comparisons} == {"cell_rise", "cell_fall", "rise_transition",
                                                        "fall_transition"}
    # once read slew first, the fall tables have the rise tables' axes, so each point is one request
    assert len(batch.requests) == len(dcalc.POINTS)


def test_fixed_cases_join_the_plan_of_their_arc():
    batch = plan_batch("kit", "sky130_fd_sc_hd__xnor2_1", kit_liberty())
    cases = [item for item in batch.comparisons if item.point == "case"]

    assert {(item.related_pin, item.output_edge, item.input_edge) for item in cases} == {
        ("B", "fall", "rise"), ("B", "fall", "fall")}
    for item in cases:
        assert (item.slew, item.load) == pytest.approx((0.010, 0.00696))
    assert len(CASES) == 3


def test_missing_table_fails(tmp_path):
    text = LOAD_FIRST.read_text()
    start = text.index("                fall_transition")
    end = text.index("}", text.index("values", start)) + 2
    broken = tmp_path / "missing.lib"
    broken.write_text(text[:start] + text[end:])

    with pytest.raises(LibertyError, match="has no fall_transition"):
        plan_batch("case", "case_buf", broken)


def test_own_cell_outside_the_written_library_is_checked_on_the_kit_only(tmp_path):
    batches, left_out = dcalc.plan(["sky130_fd_sc_hd__buf_8"], "tt_025C_1v80", dcalc.LIBRARIES, own_dir=tmp_path)
    assert [batch.library for batch in batches] == ["kit"] and left_out == ["sky130_fd_sc_hd__buf_8"]


def test_own_cell_outside_the_written_library_alone_compares_nothing_and_fails(tmp_path):
    with pytest.raises(DcalcError, match=r"sky130_fd_sc_hd__buf_8: nothing compared.*buf_8\.lib is missing"):
        dcalc.plan(["sky130_fd_sc_hd__buf_8"], "tt_025C_1v80", ("own",), own_dir=tmp_path)


def test_one_cell_without_tables_fails_the_others_too(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__buf_8.lib").write_text(kit_liberty().read_text(encoding="latin-1"))
    with pytest.raises(DcalcError, match="sky130_fd_sc_hd__and2_1: nothing compared"):
        dcalc.plan(["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__and2_1"], "tt_025C_1v80", ("own",), own_dir=tmp_path)


def test_no_cell_compares_nothing_and_fails():
    with pytest.raises(DcalcError, match="no cell given"):
        dcalc.plan([], "tt_025C_1v80", ("kit",))


@pytest.mark.parametrize("corner", ["nokit_025C_1v80", "tt_099C_1v80"])
def test_unknown_corner_fails(corner):
    with pytest.raises(Exception, match=corner) as caught:
        dcalc.plan(["sky130_fd_sc_hd__buf_8"], corner, dcalc.LIBRARIES)
    assert type(caught.value).__module__.startswith("ipolate.")


def test_unknown_cell_fails_before_a_run_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "RUNS", tmp_path)
    with pytest.raises(LibertyError, match="no cell sky130_fd_sc_hd__nokit_1"):
        dcalc.main(["sky130_fd_sc_hd__nokit_1"], libraries=("kit",))
    assert list(tmp_path.iterdir()) == []


def test_tool_failure_sets_the_run_folder_aside(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "runs")

    def failing(batches, run_dir, workers):
        (run_dir / "dcalc.sta.log").write_text("Error: nokit\n")
        raise dcalc.StaError(f"OpenSTA failed: Error: nokit (log {run_dir / 'dcalc.sta.log'})")

    monkeypatch.setattr(dcalc, "run", failing)
    with pytest.raises(runs.RunFailed) as caught:
        dcalc.main(["sky130_fd_sc_hd__buf_8"], libraries=("kit",))
    (failed,) = (tmp_path / "failed").iterdir()
    assert str(caught.value) == f"OpenSTA failed: Error: nokit (log {failed / 'dcalc.sta.log'})"
    assert (failed / "dcalc.sta.log").is_file()
    assert list((tmp_path / "runs").iterdir()) == []


# OPENSTA

@pytest.mark.spice
def test_load_first_template_agrees_with_report_dcalc(tmp_path):
    batch = plan_batch("case", "case_buf", LOAD_FIRST, cases=())
    items = run_batch(batch, tmp_path)

    assert all(item.passes for item in items), [dcalc.describe(item) for item in items if not item.passes]


@pytest.mark.spice
def test_kit_cases_agree_with_report_dcalc(tmp_path):
    results = {}
    for cell in ("sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__o21ai_4"):
        batch = plan_batch("kit", cell, kit_liberty())
        batch.comparisons = [item for item in batch.comparisons if item.point == "case"]
        for item in run_batch(batch, tmp_path / cell):
            results[(cell, item.input_edge, item.kind, round(item.load, 8))] = item

    xnor = results[("sky130_fd_sc_hd__xnor2_1", "rise", "cell_fall", 0.00696)]
    assert xnor.dcalc == pytest.approx(0.064526, abs=1e-6) and xnor.passes
    below = results[("sky130_fd_sc_hd__o21ai_4", "rise", "cell_fall", 0.0021)]
    above = results[("sky130_fd_sc_hd__o21ai_4", "rise", "cell_fall", 0.0022)]
    assert below.dcalc < 0.0 < above.dcalc
    assert abs(below.dcalc) * dcalc.LIMIT < dcalc.FLOOR_PS * 1e-3 and below.passes and above.passes


@pytest.mark.spice
def test_main_fails_and_names_a_miss(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runs, "RUNS", tmp_path)
    monkeypatch.setattr(dcalc, "interpolate", lambda table, slew, load: SimpleNamespace(value=1.0))

    assert dcalc.main(["sky130_fd_sc_hd__buf_8"], libraries=("kit",)) == 1
    assert "outside 1% or 0.005 ps of report_dcalc" in capsys.readouterr().err


# EXPLAIN

@pytest.mark.parametrize("text, unit, dimension, expected", [
    ("10ps", NS, "time", 0.01), ("0.01", NS, "time", 0.01), ("6.96fF", 1e-12, "capacitance", 0.00696),
    ("1.5ns", NS, "time", 1.5),
])
def test_quantity_in_the_library_unit(text, unit, dimension, expected):
    assert quantity(text, unit, dimension) == pytest.approx(expected)


@pytest.mark.parametrize("text, dimension", [("10fF", "time"), ("10ps", "capacitance"), ("ten", "time"),
                                             ("1.2.3ns", "time")])
def test_quantity_of_the_wrong_dimension_or_garbled_fails(text, dimension):
    with pytest.raises(DcalcError):
        quantity(text, NS, dimension)


@pytest.mark.spice
def test_explain_prints_the_bracket_weights_and_report_dcalc(tmp_path):
    text = dcalc.explain("sky130_fd_sc_hd__xnor2_1", "B", "Y", "fall", "10ps", "6.96fF", run_dir=tmp_path)

    assert "negative_unate: B rise to Y fall" in text and "positive_unate: B fall to Y fall" in text
    assert "0.058956" in text and "0.098476" in text and "0.104209" in text
    assert "v = 0.140947 (load)" in text
    assert "lookup 0.064526" in text and "Delay 0.064526" in text


@pytest.mark.parametrize("from_pin, to_pin, message", [("C", "Y", "no input pin C (inputs A, B)"),
                                                        ("A", "X", "no output pin X (outputs Y)")])
def test_explain_of_a_pin_the_cell_lacks_fails_before_a_run_folder(tmp_path, monkeypatch, from_pin, to_pin,
                                                                    message):
    monkeypatch.setattr(runs, "RUNS", tmp_path)
    with pytest.raises(DcalcError, match=re.escape(message)):
        dcalc.explain("sky130_fd_sc_hd__xnor2_1", from_pin, to_pin, "fall", "10ps", "6.96fF")
    assert list(tmp_path.iterdir()) == []


def test_explain_of_an_arc_the_cell_lacks_fails(tmp_path):
    text = LOAD_FIRST.read_text()
    start = text.index('        pin ("X")')
    (tmp_path / "case_buf.lib").write_text(text[:start] + '        pin ("B") {\n            direction : "input";\n'
                                           '        }\n' + text[start:])
    with pytest.raises(DcalcError, match="no timing arc from B to X"):
        dcalc.explain("case_buf", "B", "X", "fall", "0.01", "0.001", library="own", own_dir=tmp_path,
                      run_dir=tmp_path / "run")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("option, slew, load", [
    ("--slew '0'", "0", "6.96fF"), ("--slew '-1e-6ps'", "-1e-6ps", "6.96fF"), ("--slew '10qs'", "10qs", "6.96fF"),
    ("--load '0fF'", "10ps", "0fF"), ("--load '-6.96fF'", "10ps", "-6.96fF"), ("--load '1e999'", "10ps", "1e999"),
])
def test_explain_of_a_slew_or_load_out_of_range_or_unknown_fails(tmp_path, monkeypatch, option, slew, load):
    monkeypatch.setattr(runs, "RUNS", tmp_path)
    with pytest.raises(DcalcError, match=re.escape(option)):
        dcalc.explain("sky130_fd_sc_hd__xnor2_1", "B", "Y", "fall", slew, load)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("text, dimension, expected", [("1e-6ps", "time", 1e-9), ("1e-6fF", "capacitance", 1e-9)])
def test_smallest_slew_and_load_above_zero_pass(text, dimension, expected):
    assert dcalc.argument("--x", text, 1e-9 if dimension == "time" else 1e-12, dimension) == pytest.approx(expected)


def test_explain_of_a_cell_outside_our_library_fails(tmp_path):
    with pytest.raises(DcalcError, match="our library has no tables of sky130_fd_sc_hd__and2_1"):
        dcalc.explain("sky130_fd_sc_hd__and2_1", "A", "X", "rise", "10ps", "6.96fF", library="own", own_dir=tmp_path)


def test_explain_tool_failure_sets_its_run_folder_aside(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "runs")

    def failing(libraries, cell, inputs, outputs, requests, run_dir, header, units):
        raise dcalc.StaError(f"OpenSTA failed: Error: nokit (log {run_dir}/dcalc.sta.log)")

    monkeypatch.setattr(dcalc, "run_dcalc", failing)
    with pytest.raises(runs.RunFailed) as caught:
        dcalc.explain("sky130_fd_sc_hd__xnor2_1", "B", "Y", "fall", "10ps", "6.96fF")
    (failed,) = (tmp_path / "failed").iterdir()
    assert str(caught.value) == (f"explain on {kit_liberty()}: OpenSTA failed: Error: nokit "
                                 f"(log {failed}/dcalc.sta.log)")
    assert list((tmp_path / "runs").iterdir()) == []


def test_explain_keeps_a_run_folder_it_was_given(tmp_path, monkeypatch):
    monkeypatch.setattr(dcalc, "run_dcalc", lambda *args: (_ for _ in ()).throw(dcalc.StaError("Error: nokit")))
    with pytest.raises(dcalc.StaError):
        dcalc.explain("sky130_fd_sc_hd__xnor2_1", "B", "Y", "fall", "10ps", "6.96fF", run_dir=tmp_path)
    assert tmp_path.is_dir()


@pytest.mark.parametrize("value, spec, text", [(-1e-9, ".6f", "0.000000"), (-0.0, ".6f", "0.000000"),
                                               (-0.0000004, "+.6f", "+0.000000"), (-0.0000006, ".6f", "-0.000001"),
                                               (0.0000004, "+.6f", "+0.000000")])
def test_no_weight_or_difference_prints_as_negative_zero(value, spec, text):
    assert dcalc.fixed(value, spec) == text


def test_bracket_weights_just_below_zero_print_as_zero():
    result = Lookup(0.064526, 0, 0, -1e-12, -0.0, (0.01, 0.023051), (0.005899, 0.013428),
                    ((0.058956, 0.098476), (0.064529, 0.104209)))
    line = dcalc._bracket_lines("cell_fall", result)[-1]
    assert "u = 0.000000 (slew), v = 0.000000 (load)" in line and "-0.000000" not in line


# COMMAND LINE

@pytest.mark.spice
def test_dcalc_command_passes_on_the_kit_xnor2_1(tmp_path, monkeypatch, capsys):
    from ipolate import cli
    monkeypatch.setattr(runs, "RUNS", tmp_path)

    assert cli.main(["dcalc", "xnor2_1", "--lib", "kit", "-j", "1", "--report", str(tmp_path / "summary.md")]) == 0
    assert "| kit | sky130_fd_sc_hd__xnor2_1 | 148 | 0 |" in (tmp_path / "summary.md").read_text()
    run = next(tmp_path.glob("*-dcalc-1"))
    assert (run / "results.csv").read_text().count("\n") == 149


def test_explain_command_with_an_unknown_edge_fails(capsys):
    from ipolate import cli
    with pytest.raises(SystemExit):
        cli.main(["explain", "xnor2_1", "B", "Y", "falling", "--slew", "10ps", "--load", "6.96fF"])
