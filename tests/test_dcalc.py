import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from ipolate import dcalc, runs
from ipolate.dcalc import (
    CASES, Comparison, DcalcError, input_edges, limit, plan_batch, position, quantity, reported_arc, run_batch,
    table_points, within, worst,
)
from ipolate.liberty.read import LibertyError
from ipolate.model import Table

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


def test_own_cell_outside_the_written_library_is_left_out(tmp_path):
    batches, left_out = dcalc.plan(["sky130_fd_sc_hd__buf_8"], "tt_025C_1v80", ("own",), own_dir=tmp_path)
    assert batches == [] and left_out == ["sky130_fd_sc_hd__buf_8"]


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


def test_explain_of_an_arc_the_cell_lacks_fails(tmp_path):
    with pytest.raises(DcalcError, match="no timing arc from C to Y"):
        dcalc.explain("sky130_fd_sc_hd__xnor2_1", "C", "Y", "fall", "10ps", "6.96fF", run_dir=tmp_path)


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
