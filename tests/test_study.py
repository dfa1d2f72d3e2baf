import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from ipolate.characterise.measure import Thresholds
from ipolate.model import Table
from ipolate.study import sweep
from ipolate.study.case import CASE_FILTER_LIMIT, CaseFigure, case_point, case_verdicts, filtered_far_end, wire_bounds
from ipolate.study.errors import (BANDS, METHODS, PINS, QUANTITIES, Error, Knee, StudyError, band, departure, errors,
                                  knee_of, knees, median_size, summarise, worst)
from ipolate.study.report import CHARTED_METHODS, COMPARED_METHODS, _where, cell_chart, chart_figure, charts, report
from ipolate.study.study import (SAMPLE_FIELDS, SAMPLE_FIGURES, Results, check_sample_rows, planned_rows, read_sample,
                                 read_sample_lines, report_again, sample_misses, sample_rows, write_sample)
from ipolate.study.sweep import StudyArc, SweepPoint
from ipolate.timing.strength import StrengthError

PS = 1e-12
ARC = "buf_8 A rise to X rise"
HEADING = ",".join(SAMPLE_FIELDS)
ROW = "buf_8 A rise to X rise,0.1,0.4,pi,1,ngspice,driver,delay"


# BANDS

@pytest.mark.parametrize("multiple, expected", [
    (0.0, "R = 0"), (0.05, "R up to R_drv"), (1.0, "R up to R_drv"),
    (1.0000001, "R above R_drv"), (20.0, "R above R_drv"),
])
def test_band_splits_at_zero_and_at_the_driver_resistance(multiple, expected):
    assert band(multiple) == expected


# DEPARTURE

@pytest.mark.parametrize("value_ps, past", [
    (105.01, True), (104.99, False),               # 5% of 100 ps is the larger, above
    (94.99, True), (95.01, False),                 # and below
    (12.01, True), (11.99, False),                 # 2 ps is the larger against 10 ps, above
    (7.99, True), (8.01, False),                   # and below
])
def test_departure_passes_one_past_5_percent_or_2_ps_the_larger(value_ps, past):
    lumped = 100.0 if value_ps > 50.0 else 10.0
    assert (departure(value_ps * PS, lumped * PS) > 1.0) is past


# KNEE OF ONE SWEEP

def test_knee_is_interpolated_in_log_r():
    # (1 - 0.4) / (1.3 - 0.4) = 2/3 of the way from ln 400 to ln 3200: 400 * 8^(2/3) = 1600 ohm
    assert knee_of([100.0, 400.0, 3200.0], [0.1, 0.4, 1.3]) == (pytest.approx(1600.0, rel=1e-9), "inside")


def test_a_departure_of_exactly_one_is_not_past():
    resistance, where = knee_of([100.0, 400.0, 1600.0], [0.5, 1.0, 3.0])

    assert resistance == pytest.approx(400.0, rel=1e-9) and where == "inside"


def test_a_departure_just_over_one_is_past():
    # (1 - 0.5) / (1.0001 - 0.5) of the way from ln 100 to ln 400
    resistance, where = knee_of([100.0, 400.0, 1600.0], [0.5, 1.0001, 3.0])

    assert resistance == pytest.approx(100.0 * 4.0 ** (0.5 / 0.5001), rel=1e-9) and where == "inside"
    assert resistance < 400.0


def test_no_departure_past_one_is_beyond_the_sweep():
    assert knee_of([100.0, 400.0, 1600.0], [0.1, 0.5, 1.0]) == (None, "beyond")


def test_first_point_already_past_is_below_the_sweep():
    assert knee_of([100.0, 400.0], [1.5, 3.0]) == (100.0, "below")


@pytest.mark.parametrize("resistances, departures", [
    ([100.0, 400.0, 1600.0], [0.1, 0.5]),         # unequal lengths
    ([100.0], [0.5]),                              # one point
    ([0.0, 400.0], [0.1, 2.0]),                    # zero resistance
    ([-100.0, 400.0], [0.1, 2.0]),                 # negative resistance
    ([400.0, 100.0], [0.1, 2.0]),                  # falling
    ([400.0, 400.0], [0.1, 2.0]),                  # repeated
    ([100.0, 400.0], [math.nan, 2.0]),             # departure not a number
])
def test_garbled_sweep_fails(resistances, departures):
    with pytest.raises(StudyError):
        knee_of(resistances, departures)


def test_resistance_that_is_not_a_number_fails():
    with pytest.raises(StudyError):
        knee_of([math.nan, 400.0], [0.1, 2.0])


# KNEE OF A PLACE

def sweep_point(shape, resistance, delay_departure, slew_departure):
    # lumped delay 100 ps and slew 200 ps, so one departure is 5 ps of delay or 10 ps of slew
    return SweepPoint(ARC, 0.1, 0.4, 50e-15, shape, resistance / 800.0, resistance, 800.0,
                      driver_delay=(100.0 + 5.0 * delay_departure) * PS,
                      driver_slew=(200.0 + 10.0 * slew_departure) * PS)


def place_of(delay_departures, slew_departures):
    points = [sweep_point("lumped", 0.0, 0.0, 0.0)]
    points += [sweep_point("pi", resistance, delay, slew)
               for resistance, delay, slew in zip((100.0, 400.0, 1600.0), delay_departures, slew_departures)]
    return SimpleNamespace(points=points)


def test_knee_is_the_slews_where_the_delay_never_departs():
    # slew: halfway in log R from 400 to 1600 is 800 ohm, one driver resistance
    [(place, shape, driver, knee)] = knees(place_of([0.1, 0.2, -0.3], [0.2, 0.5, 1.5]))

    assert (place, shape, driver) == ((ARC, 0.1, 0.4), "pi", 800.0)
    assert (knee.quantity, knee.where) == ("slew", "inside")
    assert knee.resistance == pytest.approx(800.0, rel=1e-9)
    assert knee.multiple == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("first", ["delay", "slew"])
def test_knee_is_the_smaller_resistance_of_delay_and_slew(first):
    # early: halfway in log R from 100 to 400, 200 ohm; late: 800 ohm as above
    early, late = [0.4, 1.6, 3.0], [0.2, 0.5, 1.5]
    departures = (early, late) if first == "delay" else (late, early)
    [(_, _, _, knee)] = knees(place_of(*departures))

    assert knee.quantity == first
    assert knee.resistance == pytest.approx(200.0, rel=1e-9)


def test_no_departure_at_a_place_is_beyond():
    [(_, _, _, knee)] = knees(place_of([0.1, 0.2, 0.3], [0.1, -0.2, 0.3]))

    assert (knee.resistance, knee.multiple, knee.where) == (None, None, "beyond")


# WORST AND MEDIAN

def error(value_ps, reference_ps=100.0, method="lookup kit", band_name="R up to R_drv"):
    return Error(0, ARC, method, "driver", "delay", band_name, None if value_ps is None else value_ps * PS,
                 reference_ps * PS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_largest_size_of_either_sign_in_either_order(order):
    items = [error(103.0), error(95.0)]            # +3% and -5%
    picked = worst([items[index] for index in order])

    assert picked.relative == pytest.approx(-0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_a_larger_positive_error_in_either_order(order):
    items = [error(106.0), error(95.0)]            # +6% and -5%
    picked = worst([items[index] for index in order])

    assert picked.relative == pytest.approx(0.06)


def test_worst_of_a_tie_is_the_first():
    items = [error(104.0), error(96.0)]

    assert worst(items) is items[0]
    assert worst(items[::-1]) is items[1]


def test_worst_of_nothing_is_none():
    assert worst([]) is None


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_median_is_of_the_size_of_the_errors(order):
    items = [error(101.0), error(96.0), error(110.0)]          # sizes 1%, 4% and 10%

    assert median_size([items[index] for index in order]) == pytest.approx(0.04)


def test_median_of_nothing_is_nan():
    assert math.isnan(median_size([]))


# SUMMARY

def test_summary_counts_no_delay_points_but_leaves_them_out_of_median_and_worst():
    found = [error(102.0), error(None), error(93.0), error(101.0, band_name="R = 0")]
    rows = {(row.method, row.pin, row.quantity, row.band): row for row in summarise(found)}
    row = rows[("lookup kit", "driver", "delay", "R up to R_drv")]

    assert (row.count, row.no_delay) == (3, 1)
    assert row.median == pytest.approx(0.045)
    assert row.worst is found[2]
    assert rows[("lookup kit", "driver", "delay", "R = 0")].count == 1


def test_summary_of_a_band_with_no_delay_at_all_has_no_worst():
    row = next(row for row in summarise([error(None)])
               if (row.method, row.pin, row.quantity, row.band) == ("lookup kit", "driver", "delay", "R up to R_drv"))

    assert (row.count, row.no_delay, row.worst) == (1, 1, None)
    assert math.isnan(row.median)


def test_summary_has_a_row_for_every_band_even_when_empty():
    rows = summarise([])

    assert {row.band for row in rows} == set(BANDS)
    assert all(row.count == 0 for row in rows)


# SAMPLE COMPARISON

KEY = ("buf_8 A rise to X rise", "0.1", "0.4", "pi", "1", "ngspice", "driver", "delay")


@pytest.mark.parametrize("measured, committed, misses", [
    (202.01, 200.0, True), (201.99, 200.0, False),             # 1% of 200 ps is the larger, above
    (197.99, 200.0, True), (198.01, 200.0, False),             # and below
    (10.51, 10.0, True), (10.49, 10.0, False),                 # 0.5 ps is the larger against 10 ps, above
    (9.49, 10.0, True), (9.51, 10.0, False),                   # and below
])
def test_sample_limit_is_1_percent_or_half_a_ps_the_larger(measured, committed, misses):
    assert bool(sample_misses({KEY: measured}, {KEY: committed})) is misses


def test_sample_row_only_measured_misses():
    [miss] = sample_misses({KEY: 10.0}, {})

    assert "not in the committed figures" in miss


def test_sample_row_only_committed_misses():
    [miss] = sample_misses({}, {KEY: 10.0})

    assert "not measured" in miss


@pytest.mark.parametrize("measured, committed", [(None, 10.0), (10.0, None)])
def test_sample_no_path_against_a_figure_misses(measured, committed):
    assert len(sample_misses({KEY: measured}, {KEY: committed})) == 1


def test_sample_no_path_on_both_sides_matches():
    assert sample_misses({KEY: None}, {KEY: None}) == []


# SAMPLE FILE

def results():
    # every figure set, since a NaN left at its default never equals itself after a reload
    points = [SweepPoint(ARC, 0.1, 0.4, 50e-15, "lumped", 0.0, 0.0, 800.0, 0, 1, 2e-9, 1e-12, 0.1e-9, "lumped/0.raw",
                         100.5 * PS, 60.0 * PS, 100.5 * PS, 61.125 * PS, True),
              SweepPoint(ARC, 0.1, 0.4, 50e-15, "pi", 1.0, 800.0, 800.0, 0, 0, 2e-9, 1e-12, 0.1e-9, "pi/0.raw",
                         103.25 * PS, 70.0 * PS, 180.0 * PS, 150.75 * PS, True)]
    table = [{"ngspice": {("driver", "delay"): 100.5 * PS, ("far", "slew"): 61.125 * PS},
              "lookup kit": {("driver", "delay"): 98.0625 * PS, ("far", "slew"): 60.5 * PS}},
             {"ngspice": {("driver", "delay"): 103.25 * PS, ("far", "slew"): 150.75 * PS},
              "dmp_ceff_elmore kit": {("driver", "delay"): None, ("far", "slew"): None}}]
    cost = {"ngspice_points": 2, "cpu_seconds": 3.5}
    return Results("study-sample-1", "tt_025C_1v80", points, table, cost, [["kit", 1, 0.25e-12, -0.5e-12]], 2)


def test_sample_round_trips(tmp_path):
    path = tmp_path / "sample.csv"
    expected = sample_rows(results())
    write_sample(results(), path)
    rows = read_sample(path)

    assert rows.keys() == expected.keys()
    assert len(rows) == 8
    for key, value in expected.items():
        assert rows[key] == (None if value is None else pytest.approx(value, abs=1e-9))
    assert rows[("buf_8 A rise to X rise", "0.1", "0.4", "pi", "1", "dmp_ceff_elmore kit", "far", "slew")] is None


def test_sample_comment_lines_are_skipped(tmp_path):
    path = tmp_path / "sample.csv"
    path.write_text(f"# one\n{HEADING}\n# two\n{ROW},12.5\n\n# three\n")

    assert read_sample(path) == {KEY: 12.5}


def test_missing_sample_fails(tmp_path):
    with pytest.raises(StudyError, match="is missing"):
        read_sample(tmp_path / "sample.csv")


@pytest.mark.parametrize("text, message", [
    (f"arc,slew,value_ps\n{ROW},12.5\n", "line 1: no column share"),
    (f"{HEADING.replace('pin,quantity', 'quantity,pin')}\n{ROW},12.5\n", "line 1: the columns differ"),
    (f"{HEADING}\nbuf_8 A rise to X rise,0.1,0.4,pi,1,ngspice,driver,12.5\n",
     "line 2: 8 fields where the heading has 9, departing from it at column quantity"),
    (f"{HEADING}\n{ROW},12.5,1\n", "line 2: 10 fields where the heading has 9"),
    (f"{HEADING}\n{ROW},twelve\n", "line 2, column value_ps: 'twelve' is not a number or none"),
    (f"{HEADING}\n{ROW},2071.4x20\n", "line 2, column value_ps: '2071.4x20' is not a number"),
    (f"{HEADING}\n{ROW.replace(',0.1,', ',0.1x,')},12.5\n", "line 2, column slew: '0.1x' is not a number"),
    (f"{HEADING}\n{ROW.replace(',1,', ',inf,')},12.5\n", "line 2, column multiple: 'inf' is not a number"),
    (f"{HEADING}\n{ROW.replace(',pi,', ',pie,')},12.5\n", "line 2, column shape: 'pie' is not one of"),
    (f"{HEADING}\n{ROW.replace(',ngspice,', ',spice,')},12.5\n", "line 2, column method: 'spice' is not one of"),
    (f"{HEADING}\n{ROW.replace(',driver,', ',near,')},12.5\n", "line 2, column pin: 'near' is not one of"),
    (f"{HEADING}\n{ROW.replace(',delay', ',skew')},12.5\n", "line 2, column quantity: 'skew' is not one of"),
    (f"{HEADING}\n{ROW.replace('A rise to', 'A to')},12.5\n", "line 2, column arc: 'buf_8 A to X rise' is not"),
    (f"{HEADING}\n{ROW},12.5\n{ROW},12.6\n", "line 3: repeats line 2"),
    ("# only a comment\n", "no heading"),
], ids=["heading", "order", "short row", "long row", "word", "garbled", "slew", "multiple", "shape", "method", "pin",
        "quantity", "arc", "repeat", "empty"])
def test_garbled_sample_fails(tmp_path, text, message):
    path = tmp_path / "sample.csv"
    path.write_text(text)

    with pytest.raises(StudyError, match=f"^{path}.*{message}"):
        read_sample(path)


def test_sample_lines_count_the_comments(tmp_path):
    path = tmp_path / "sample.csv"
    path.write_text(f"# one\n{HEADING}\n\n# two\n{ROW},12.5\n{ROW.replace('delay', 'slew')},oops\n")

    with pytest.raises(StudyError, match="line 6, column value_ps"):
        read_sample(path)
    path.write_text(f"# one\n{HEADING}\n\n# two\n{ROW},12.5\n")
    assert read_sample_lines(path) == {KEY: (5, 12.5)}


def test_sample_that_is_not_utf8_fails(tmp_path):
    path = tmp_path / "sample.csv"
    path.write_bytes(f"{HEADING}\n{ROW},12.5\n".encode() + b"\x80\n")

    with pytest.raises(StudyError, match=f"line 3, byte offset {len(HEADING) + len(ROW) + 7}: 0x80 is not UTF-8"):
        read_sample(path)


# ROWS THAT THE SAMPLE WILL MEASURE

def planned(arcs=(ARC,), slews=(0.1,), shares=(0.4,), shapes=("pi",), multiples=(1.0,)):
    points = [SimpleNamespace(arc=arc, slew=slew, share=share) for arc in arcs for slew in slews for share in shares]
    return SimpleNamespace(points=points, routed=[], selection=SimpleNamespace(shapes=shapes, multiples=multiples))


def test_planned_rows_are_the_lumped_and_rc_points_of_every_method():
    rows = planned_rows(planned(slews=(0.1, 0.5), multiples=(0.2, 1.0)))

    assert KEY in rows
    assert (ARC, "0.1", "0.4", "lumped", "0", "lookup own", "far", "slew") in rows
    assert (ARC, "0.5", "0.4", "pi", "0.2", "driver kit", "driver", "delay") in rows
    assert (ARC, "0.1", "0.4", "lumped", "0", "driver own", "far", "slew") in rows
    assert len(rows) == 2 * (1 + 2) * (1 + len(METHODS)) * len(PINS) * len(QUANTITIES)


def test_planned_rows_match_the_rows_of_a_run():
    assert set(sample_rows(results())) <= planned_rows(planned())


def test_planned_rows_refuse_a_sweep_with_routed_nets():
    run = planned()
    run.routed = ["result"]
    with pytest.raises(StudyError, match="without routed nets"):
        planned_rows(run)


def committed(rows):
    return {key: (number, 1.0) for number, key in enumerate(rows, 3)}


def test_committed_rows_that_are_the_planned_rows_pass():
    rows = planned_rows(planned())
    check_sample_rows("sample.csv", committed(sorted(rows)), rows)


def test_a_committed_row_of_an_arc_not_swept_names_its_line_and_column():
    rows = planned_rows(planned())
    extra = (ARC.replace("A rise", "B rise"),) + KEY[1:]
    with pytest.raises(StudyError, match=f"sample.csv line {len(rows) + 3}, column arc: "):
        check_sample_rows("sample.csv", committed(sorted(rows) + [extra]), rows)


def test_a_committed_row_of_known_values_in_a_new_combination_names_its_line():
    rows = planned_rows(planned(slews=(0.1, 0.5), shapes=("pi", "ladder"), multiples=(1.0, 2.0)))
    rows.discard(KEY)
    with pytest.raises(StudyError, match=f"sample.csv line {len(rows) + 3}: {' '.join(KEY)} is not a row"):
        check_sample_rows("sample.csv", committed(sorted(rows) + [KEY]), rows)


def test_a_planned_row_missing_from_the_committed_figures_fails():
    rows = planned_rows(planned())
    kept = sorted(rows - {KEY})
    with pytest.raises(StudyError, match=f"no row for {' '.join(KEY)}, which the sample measures \\(1 of "
                                         f"{len(rows)} rows are missing\\)"):
        check_sample_rows("sample.csv", committed(kept), rows)


def test_committed_figures_hold_exactly_the_rows_the_sample_plans():
    run = sweep.Sweep(sorted({cell for cell, _, _ in sweep.SAMPLE.arcs}), selection=sweep.SAMPLE).plan()
    check_sample_rows(SAMPLE_FIGURES, read_sample_lines(SAMPLE_FIGURES), planned_rows(run))


@pytest.mark.parametrize("method", ["driver kit", "driver own"])
def test_committed_figures_hold_the_driver_model_at_every_point(method):
    committed = read_sample(SAMPLE_FIGURES)
    places = {key[:5] for key in committed}
    figures = {key[:5] + key[6:]: value for key, value in committed.items() if key[5] == method}

    assert len(figures) == len(places) * len(PINS) * len(QUANTITIES)
    assert all(value is not None and value > 0.0 for value in figures.values())


def test_nan_in_the_sample_fails(tmp_path):
    path = tmp_path / "sample.csv"
    path.write_text(f"{HEADING}\n{ROW},nan\n")

    with pytest.raises(StudyError):
        read_sample(path)


# RESULTS FILE

def test_results_round_trip(tmp_path):
    path = tmp_path / "study.json"
    saved = results()
    saved.save(path)
    loaded = Results.load(path)

    assert (loaded.run_id, loaded.corner, loaded.workers) == ("study-sample-1", "tt_025C_1v80", 2)
    assert loaded.points == saved.points
    assert loaded.table == saved.table
    assert loaded.values(1)["dmp_ceff_elmore kit"][("far", "slew")] is None
    assert loaded.cost == saved.cost
    assert loaded.dcalc_differences == saved.dcalc_differences


def test_a_run_without_a_method_is_not_reported_again(tmp_path):
    results().save(tmp_path / "study.json")

    with pytest.raises(StudyError, match="the run holds no figures of lookup kit, lookup own, dmp_ceff_elmore kit, "):
        report_again(tmp_path)
    assert not (tmp_path / "summary.md").exists()


def test_missing_results_fail(tmp_path):
    with pytest.raises(StudyError, match="is missing"):
        Results.load(tmp_path / "study.json")


@pytest.mark.parametrize("text", [
    '{"run": "study-1", "corner"',                                                     # cut short
    json.dumps({"run": "study-1", "corner": "tt_025C_1v80", "workers": 1, "points": []}),  # no table
    json.dumps({"run": "study-1", "corner": "tt_025C_1v80", "workers": 1, "table": [], "cost": {},
                "dcalc_differences": [], "points": [{"arc": ARC, "colour": "red"}]}),      # unknown field
    "[]",
])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "study.json"
    path.write_text(text)

    with pytest.raises(StudyError):
        Results.load(path)


def test_results_with_a_table_row_that_is_not_a_mapping_fail(tmp_path):
    path = tmp_path / "study.json"
    path.write_text(json.dumps({"run": "study-1", "corner": "tt_025C_1v80", "workers": 1, "points": [],
                                "table": [{"ngspice": [1.0, 2.0]}], "cost": {}, "dcalc_differences": []}))

    with pytest.raises(StudyError):
        Results.load(path)


# HAND BOUNDS OF CASE 2

TAU = 100 * PS
SLEW_20_80 = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_wire_bounds_match_hand_values(edge):
    driver_slew = 50 * PS
    delay, slew = wire_bounds(driver_slew, TAU, SLEW_20_80, edge)

    assert delay == pytest.approx((math.log(2) * TAU, TAU), rel=1e-12)
    assert slew == pytest.approx((math.log(4) * TAU, driver_slew + math.log(4) * TAU), rel=1e-12)


def test_wire_slew_bound_takes_a_driver_slew_slower_than_the_pole():
    _, slew = wire_bounds(300 * PS, TAU, SLEW_20_80, "rise")

    assert slew == pytest.approx((300 * PS, 300 * PS + math.log(4) * TAU), rel=1e-12)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_a_factor_of_two_in_the_pole_moves_the_bounds_off_a_passing_figure(scale):
    driver_slew, wire_delay, far_slew = 50 * PS, 85 * PS, 160 * PS

    def within(tau):
        delay, slew = wire_bounds(driver_slew, tau, SLEW_20_80, "rise")
        return delay[0] <= wire_delay <= delay[1], slew[0] <= far_slew <= slew[1]

    assert within(TAU) == (True, True)
    assert within(scale * TAU) == (False, False)


# POLE FILTER

def test_filtered_ramp_matches_the_closed_form():
    ramp = 3 * TAU
    time = np.linspace(0.0, ramp, 3001)
    far = filtered_far_end(time, time / ramp, TAU)

    expected = (time + TAU * np.expm1(-time / TAU)) / ramp
    assert far == pytest.approx(expected, rel=1e-6, abs=0.0)


def step_samples():
    # A ramp of 1e-8 tau stands in for the step: its shift of the response and the rounding of its
    # steep slope both stay near 1e-8 of full swing.
    edge = 1e-8 * TAU
    time = np.concatenate(([0.0], edge + np.linspace(0.0, 10 * TAU, 10001)))
    driver = np.concatenate(([0.0], np.ones(10001)))
    return time, filtered_far_end(time, driver, TAU)


def test_filtered_step_matches_the_closed_form():
    time, far = step_samples()
    late = time >= 0.1 * TAU

    assert far[late] == pytest.approx(-np.expm1(-time[late] / TAU), rel=1e-6, abs=0.0)


def test_filtered_step_crosses_half_at_ln_2_tau():
    time, far = step_samples()

    assert np.interp(0.5, far, time) == pytest.approx(math.log(2) * TAU, rel=1e-5)


def test_filtered_step_at_a_repeated_time_sample_leaves_the_far_end_in_place():
    time = np.array([0.0, 0.0, 0.5, 1.0]) * TAU
    far = filtered_far_end(time, [0.0, 1.0, 1.0, 1.0], TAU)

    assert far == pytest.approx(-np.expm1(-time / TAU), rel=1e-9, abs=1e-12)


# CASE VERDICTS

@pytest.mark.parametrize("value_ps, passes", [
    (70.0, True), (69.99, False), (100.0, True), (100.01, False), (None, False),
])
def test_case_figure_passes_only_inside_its_bounds(value_ps, passes):
    figure = CaseFigure("ngspice", "wire delay", None if value_ps is None else value_ps * PS, 70 * PS, 100 * PS)

    assert figure.passes is passes


def test_case_verdict_fails_a_checked_figure_outside_its_bounds():
    case = [CaseFigure("ngspice", "wire delay", 101 * PS, 70 * PS, 100 * PS),
            CaseFigure("dmp_ceff_elmore kit", "far slew", 150 * PS, 140 * PS, 190 * PS)]
    [problem] = case_verdicts(case, {})

    assert problem.startswith("ngspice wire delay")


def test_case_verdict_fails_a_checked_figure_without_a_value():
    case = [CaseFigure("dmp_ceff_elmore own", "far slew", None, math.nan, math.nan)]

    assert len(case_verdicts(case, {})) == 1


@pytest.mark.parametrize("method", ["dmp_ceff_two_pole kit", "arnoldi own", "lookup kit", "driver own"])
def test_unchecked_methods_never_fail_the_case(method):
    case = [CaseFigure(method, "wire delay", 500 * PS, 70 * PS, 100 * PS),
            CaseFigure(method, "far slew", None, math.nan, math.nan)]

    assert case_verdicts(case, {}) == []


@pytest.mark.parametrize("simulated_ps, fails", [
    (101.01, True), (100.99, False), (98.99, True), (99.01, False),
])
def test_case_filter_check_fails_past_its_limit(simulated_ps, fails):
    assert CASE_FILTER_LIMIT == 0.01
    problems = case_verdicts([], {"delay": (simulated_ps * PS, 100 * PS)})

    assert bool(problems) is fails


# SHARES OF MAX_CAPACITANCE

# The kit's slew index puts the first study slew at the geometric middle of 0.1 and 0.4 ns, 0.2 ns, which
# is the first row of our slew table. Along that row the slope is 2 ns/pF from 0.2 to 0.5 pF and 1 ns/pF
# from 0.5 to 1 pF.
KIT_DELAY = Table([0.01, 0.1, 0.4, 1.0, 2.0], [0.05, 1.0], [[0.1, 0.2]] * 5)
OWN_SLEW = Table([0.2, 2.0], [0.05, 0.2, 0.5, 1.0], [[0.1, 0.4, 1.0, 1.5], [0.5, 0.9, 1.6, 2.2]])
RISE_20_80 = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def case_run(max_capacitance):
    arc = StudyArc("sky130_fd_sc_hd__buf_8", 0, "A", "X", "positive_unate", "rise", "rise", [{}],
                   {("kit", "delay"): KIT_DELAY, ("own", "slew"): OWN_SLEW}, "", [], max_capacitance)
    return SimpleNamespace(arcs={arc.name: arc}, thresholds=RISE_20_80, time_unit=1e-9, capacitance_unit=1e-12)


@pytest.mark.parametrize("max_capacitance, slope", [(0.4, 2.0), (1.0, 1.0)])
def test_case_point_takes_its_share_and_driver_from_max_capacitance(max_capacitance, slope):
    point = case_point(case_run(max_capacitance))
    driver = slope * 1e3 / math.log(4)
    assert point.share == pytest.approx(0.1 / max_capacitance, rel=1e-12)
    assert point.capacitance == pytest.approx(100e-15, rel=1e-12)
    assert point.driver_resistance == pytest.approx(driver, rel=1e-9)
    assert point.multiple == pytest.approx(2e3 / driver, rel=1e-9)


def test_case_point_past_our_slew_table_fails():
    with pytest.raises(StrengthError, match="max_capacitance 1.01 lies beyond the slew table's last load 1"):
        case_point(case_run(1.01))


def test_worst_place_names_the_share_of_max_capacitance():
    point = SweepPoint(ARC, 0.1, 0.4, 1e-12, "pi", 1.0, 3e3, 3e3)
    results = SimpleNamespace(points=[point], time_unit=1e-9)
    assert _where(results, SimpleNamespace(point=0)) == \
        "buf_8 A rise to X rise, pi 1 R_drv, 0.4 of max_capacitance, slew 100 ps"


def test_compared_methods_are_methods_in_their_order():
    assert list(COMPARED_METHODS) == [method for method in METHODS if method in COMPARED_METHODS]


# CHART

FALL = "buf_8 A fall to X fall"


def chart_results():
    # Driver pin: ngspice 100 ps, the methods 5%, 1%, 2% and 4% late. Far end: ngspice 200 ps, the lookup 10%
    # early, dmp_ceff_elmore 3% late and the driver model 1% early, none with a delay at 10 R_drv, and
    # arnoldi with none at all. The points are out of order in R.
    points = [SweepPoint(ARC, 0.5, 0.4, 50e-15, "lumped", 0.0, 0.0, 800.0, driver_delay=100 * PS),
              SweepPoint(FALL, 0.5, 0.4, 50e-15, "lumped", 0.0, 0.0, 900.0, driver_delay=90 * PS)]
    table = [{}, {}]
    for shape in ("ladder", "pi"):
        for multiple in (10.0, 0.1, 1.0):
            points.append(SweepPoint(ARC, 0.5, 0.4, 50e-15, shape, multiple, 800.0 * multiple, 800.0))
            figures = {"ngspice": {("driver", "delay"): 100 * PS, ("far", "delay"): 200 * PS}}
            for method, driver, far in zip(CHARTED_METHODS, (105, 101, 102, 104), (180, 206, None, 198), strict=True):
                far = None if far is None or multiple == 10.0 else far * PS
                figures[method] = {("driver", "delay"): driver * PS, ("far", "delay"): far}
            table.append(figures)
    return Results("study-1", "tt_025C_1v80", points, table, {}, [], 1)


CHART_KNEES = [((ARC, 0.5, 0.4), "pi", 800.0, Knee(400.0, 0.5, "delay", "inside")),
               ((ARC, 0.5, 0.4), "ladder", 800.0, Knee(None, None, "delay", "beyond"))]


def data_lines(axis):
    return [line for line in axis.get_lines() if len(line.get_xdata()) == 3]


def test_chart_is_one_png_within_100_kb(tmp_path):
    path = cell_chart(chart_results(), "buf_8", CHART_KNEES, tmp_path)

    assert path == tmp_path / "buf_8_against_r.png"
    assert path.read_bytes().startswith(b"\x89PNG\r\n\x1a\n")
    assert 0 < path.stat().st_size <= 100_000


def test_chart_has_a_driver_pin_and_a_far_end_panel_with_every_method_on_both_shapes():
    from matplotlib import pyplot
    figure = chart_figure(chart_results(), "buf_8", CHART_KNEES)
    try:
        driver, far = figure.axes
        assert [driver.get_title(), far.get_title()] == ["driver pin delay", "far end delay"]
        assert figure._suptitle.get_text().startswith(f"{ARC}, 0.4 of max_capacitance")
        for axis in (driver, far):
            assert len(data_lines(axis)) == 2 * len(CHARTED_METHODS)
            assert all(list(line.get_xdata()) == [0.1, 1.0, 10.0] for line in data_lines(axis))
        lookup, elmore, arnoldi, model = data_lines(far)[len(CHARTED_METHODS):]
        assert lookup.get_linestyle() == "-"
        assert list(lookup.get_ydata()) == pytest.approx([-10.0, -10.0, math.nan], nan_ok=True)
        assert list(elmore.get_ydata()) == pytest.approx([3.0, 3.0, math.nan], nan_ok=True)
        assert all(math.isnan(value) for value in arnoldi.get_ydata())
        assert list(model.get_ydata()) == pytest.approx([-1.0, -1.0, math.nan], nan_ok=True)
        assert list(data_lines(driver)[0].get_ydata()) == pytest.approx([5.0, 5.0, 5.0])
        assert list(data_lines(driver)[3].get_ydata()) == pytest.approx([4.0, 4.0, 4.0])
    finally:
        pyplot.close(figure)


def test_chart_marks_a_knee_inside_the_sweep_and_names_one_beyond():
    from matplotlib import pyplot
    figure = chart_figure(chart_results(), "buf_8", CHART_KNEES)
    try:
        for axis in figure.axes:
            marks = [line for line in axis.get_lines() if list(line.get_xdata()) == [0.5, 0.5]]
            assert len(marks) == 1 and marks[0].get_linestyle() == "--"
        labels = [text.get_text() for text in figure.legends[0].get_texts()]
        assert labels == list(CHARTED_METHODS) + ["pi, knee 0.5 R_drv", "ladder, knee beyond the sweep"]
    finally:
        pyplot.close(figure)


def test_chart_of_a_cell_without_an_rc_net_fails():
    results = chart_results()
    results.points, results.table = results.points[:2], results.table[:2]

    with pytest.raises(StudyError, match="run study-1 has no RC net of buf_8 A rise to X rise at slew 0.5 and share "
                                         "0.4"):
        chart_figure(results, "buf_8", CHART_KNEES)


def test_charts_give_one_file_a_cell(tmp_path):
    written = charts(chart_results(), CHART_KNEES, tmp_path / "charts")

    assert written == [tmp_path / "charts" / "buf_8_against_r.png"]


def test_chart_of_a_cell_outside_the_run_fails():
    with pytest.raises(StudyError, match="run study-1 has no swept point of xnor2_1"):
        chart_figure(chart_results(), "xnor2_1", CHART_KNEES)


def test_chart_without_the_knee_of_a_shape_fails():
    with pytest.raises(StudyError, match="no knee of the ladder at buf_8 A rise to X rise, slew 0.5 and share 0.4"):
        chart_figure(chart_results(), "buf_8", CHART_KNEES[:1])


def test_charted_methods_hold_the_driver_model_on_our_tables_beside_the_calculators():
    assert CHARTED_METHODS == ("lookup own", "dmp_ceff_elmore own", "arnoldi own", "driver own")
    assert set(CHARTED_METHODS) <= set(METHODS)


# REPORT

def report_results():
    """One arc at one slew: lumped, a pi at 0.5 and 2 R_drv, and a routed net with its lumped point.

    Every method is 2% late on the pi at the driver pin and 4% early at the far end, except the driver
    model on our tables, which is 1% late everywhere, and at the routed net 3% late at the far end."""
    points = [SweepPoint(ARC, 0.5, 0.4, 50e-15, "lumped", 0.0, 0.0, 800.0, driver_delay=100 * PS,
                         driver_slew=50 * PS, far_delay=100 * PS, far_slew=50 * PS),
              SweepPoint(ARC, 0.5, 0.4, 50e-15, "pi", 0.5, 400.0, 800.0, driver_delay=101 * PS,
                         driver_slew=52 * PS, far_delay=120 * PS, far_slew=60 * PS),
              SweepPoint(ARC, 0.5, 0.4, 50e-15, "pi", 2.0, 1600.0, 800.0, driver_delay=90 * PS,
                         driver_slew=45 * PS, far_delay=180 * PS, far_slew=90 * PS),
              SweepPoint(ARC, 0.5, 0.1, 12e-15, "lumped", 0.0, 0.0, 800.0, driver_delay=60 * PS,
                         driver_slew=30 * PS, far_delay=60 * PS, far_slew=30 * PS, net_name="net299"),
              SweepPoint(ARC, 0.5, 0.1, 12e-15, "routed", 0.1, 80.0, 800.0, driver_delay=61 * PS,
                         driver_slew=31 * PS, far_delay=62 * PS, far_slew=32 * PS, net_name="net299")]
    table = []
    for point in points:
        reference = {(pin, quantity): getattr(point, f"{pin}_{quantity}") for pin in PINS for quantity in QUANTITIES}
        row = {"ngspice": dict(reference)}
        for method in METHODS:
            row[method] = {key: value * (1.02 if key[0] == "driver" else 0.96) for key, value in reference.items()}
        row["driver own"] = {key: value * 1.01 for key, value in reference.items()}
        if point.shape == "routed":
            row["driver own"][("far", "delay")] = reference[("far", "delay")] * 1.03
        table.append(row)
    return Results("study-1", "tt_025C_1v80", points, table, {"ngspice_points": 5, "ngspice_runs": 2,
                                                                "cpu_seconds": 1.0, "sta_sessions": 12,
                                                                "sta_wall_seconds": 2.0, "driver_nets": 10,
                                                                "driver_wall_seconds": 0.5, "wall_seconds": 9.0},
                   [], 1)


def report_text():
    results = report_results()
    return report(results, errors(results), knees(results), [], {}, "study")


def test_report_has_the_driver_model_in_every_band_table_and_its_histograms():
    text = report_text()

    for method in ("driver kit", "driver own"):
        for pin in PINS:
            assert f"![{method}, {pin}](study/{method.replace(' ', '_')}_{pin}.png)" in text
        for quantity in QUANTITIES:
            for name in BANDS:
                assert text.count(f"| {method} | {quantity} | {name} | ") == 2
    assert "| driver own | delay | R above R_drv | 1 | 0 | 1.00% | +1.00% |" in text
    assert "| band | lookup kit | lookup own | dmp_ceff_elmore kit | dmp_ceff_elmore own | driver kit | driver own |" \
        in text
    assert "The driver model timed 10 nets in 0 s." in text


def test_report_findings_give_the_driver_model_beside_the_lookup_and_dmp_ceff_elmore():
    text = report_text()

    assert ("- The driver model misses the driver-pin delay in the same band by a median of 2.00% on the kit's "
            "tables and 1.00% on ours, and the far-end delay by 4.00% and 1.00%.") in text
    assert "worst far-end delay above the driver resistance is +1.00% for the driver model and -4.00% for" in text
    assert "On the routed nets the worst far-end delay on our tables is +3.00% for the driver model and -4.00%" in text


def test_report_gives_the_worst_of_every_method_over_the_routed_nets():
    text = report_text()

    assert "| driver own | +1.00% (net299) | +1.00% (net299) | +3.00% (net299) | +1.00% (net299) |" in text
    assert "| arnoldi own | +2.00% (net299) | +2.00% (net299) | -4.00% (net299) | -4.00% (net299) |" in text
    assert "| net299 | buf_8 |" in text


def test_report_links_one_chart_a_cell():
    text = report_text()

    assert "![buf_8](study/buf_8_against_r.png)" in text
    assert "`arnoldi own` and `driver own` against R / R_drv" in text
