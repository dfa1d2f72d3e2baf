import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from ipolate import spice
from ipolate.characterise import decks
from ipolate.characterise.characterisation import (MAX_BREAKPOINTS, MAX_DOUBLINGS, MAX_ROUNDS, MIN_BATCH_STEPS,
                                                   ArcTable, Characterisation, CharacteriseError, PointRecord,
                                                   arc_bound, batch_parts, choose_axis, kit_order, measure_record,
                                                   needs_breakpoint, output_limits, pin_pairs, plan_cell, point_cost,
                                                   point_key, refine, share_index, shared_index, slowest_state,
                                                   split_batch, state_changes, state_grid, stop_time, table_values,
                                                   time_step, verification_points)
from ipolate.characterise.measure import Thresholds
from ipolate.lookup import bilinear
from ipolate.model import Table

CASES = Path(__file__).parent / "cases"
EXTRACTED = Path(__file__).resolve().parent.parent / "build" / "extracted"
TIME_UNIT = 1e-9
CORNER = "tt_025C_1v80"


def thresholds():
    return Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def grid_table(slews, loads, value):
    return Table(list(slews), list(loads), [[value(s, c) for c in loads] for s in slews])


def extracted_netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        from ipolate.characterise.extract import extract
        extract(cell, out_dir=EXTRACTED)
    return path


# ARC BOUND

def test_arc_bound_is_five_percent_or_two_picoseconds():
    assert arc_bound(1.0, TIME_UNIT) == pytest.approx(0.05)
    assert arc_bound(-1.0, TIME_UNIT) == pytest.approx(0.05)
    assert arc_bound(0.01, TIME_UNIT) == pytest.approx(0.002)
    assert arc_bound(0.04, TIME_UNIT) == pytest.approx(0.002)
    assert arc_bound(2.0, 1e-12) == pytest.approx(2.0)


@pytest.mark.parametrize("table, simulated, refine_it", [
    (1.0251, 1.0, True),            # large values: half the bound is 2.5 %
    (1.0249, 1.0, False),
    (0.9749, 1.0, True),
    (0.9751, 1.0, False),
    (-1.0251, -1.0, True),
    (-1.0249, -1.0, False),
    (0.0111, 0.01, True),           # small values: half the bound is 1 ps
    (0.0109, 0.01, False),
    (0.0089, 0.01, True),
    (0.0091, 0.01, False),
])
def test_needs_breakpoint_at_half_the_arc_bound(table, simulated, refine_it):
    assert needs_breakpoint(table, simulated, TIME_UNIT) is refine_it


# VERIFICATION POINTS

def test_verification_points_are_centres_and_edge_midpoints():
    slews, loads = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0, 80.0]
    points = verification_points(slews, loads)
    centres = {(s, c) for s in (1.5, 3.0) for c in (15.0, 30.0, 60.0)}
    along_slew_edges = {(s, c) for s in (1.5, 3.0) for c in (10.0, 80.0)}
    along_load_edges = {(s, c) for s in (1.0, 4.0) for c in (15.0, 30.0, 60.0)}
    assert len(points) == 6 + 4 + 6
    assert len(set(points)) == len(points)
    assert set(points) == centres | along_slew_edges | along_load_edges


# AXIS CHOICE AND REFINEMENT

AXIS = [1.0, 2.0, 3.0]
CURVED_IN_SLEW = grid_table(AXIS, AXIS, lambda s, c: s * s + c)
CURVED_IN_LOAD = grid_table(AXIS, AXIS, lambda s, c: s + c * c)


def test_choose_axis_follows_the_larger_curvature():
    assert choose_axis(CURVED_IN_SLEW, 1.5, 2.5) == ("slew", 0)
    assert choose_axis(CURVED_IN_LOAD, 1.5, 2.5) == ("load", 1)


def test_choose_axis_takes_the_off_grid_axis_at_an_edge_point():
    assert choose_axis(CURVED_IN_LOAD, 2.5, AXIS[0]) == ("slew", 1)
    assert choose_axis(CURVED_IN_SLEW, AXIS[-1], 1.5) == ("load", 0)


def wide_arc(count):
    slews = [float(k) for k in range(1, count + 1)]
    return ArcTable("cell", 0, "Y", "A", "negative_unate", None, 1, "rise", "fall", slews, [1.0, 2.0, 3.0])


def failing_everywhere(arc):
    table = grid_table(arc.slews, arc.loads, lambda s, c: s * s * s + c)
    return [(float(k), (arc.slews[k] + arc.slews[k + 1]) / 2, 1.5, table) for k in range(len(arc.slews) - 1)]


@pytest.mark.parametrize("count, added", [(18, [17.5, 16.5]), (19, [18.5]), (20, [])])
def test_refine_stops_at_the_breakpoint_limit(count, added):
    arc = wide_arc(count)
    before = list(arc.slews)
    changed = refine([arc], failing_everywhere(arc))
    assert len(arc.slews) == MAX_BREAKPOINTS
    assert sorted(set(arc.slews) - set(before)) == sorted(added)
    assert arc.loads == [1.0, 2.0, 3.0]
    assert changed is bool(added)


# SHARED INDEX

def pair_arc(group, sense, edge, slews, loads, output="Y", related="B"):
    output_edge = edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
    return ArcTable("cell", group, output, related, sense, "A" if group == 0 else "!A", 1, edge, output_edge,
                    list(slews), list(loads))


def test_share_index_takes_the_union_of_a_pin_pair():
    arcs = [pair_arc(0, "negative_unate", "rise", [1.0, 2.0, 4.0], [1.0, 3.0]),
            pair_arc(0, "negative_unate", "fall", [1.0, 4.0], [1.0, 2.0, 3.0]),
            pair_arc(1, "positive_unate", "rise", [1.0, 3.0, 4.0], [1.0, 3.0]),
            pair_arc(2, "positive_unate", "rise", [1.0, 5.0], [1.0, 9.0], related="A")]
    share_index(arcs)
    for arc in arcs[:3]:
        assert (arc.slews, arc.loads) == ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0])
    assert (arcs[3].slews, arcs[3].loads) == ([1.0, 5.0], [1.0, 9.0])
    assert shared_index(arcs[:3]) == ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0])


@pytest.mark.parametrize("moved", [0, 1])
def test_a_pin_pair_with_two_indexes_fails(moved):
    arcs = [pair_arc(0, "negative_unate", "rise", [1.0, 2.0], [1.0, 2.0]),
            pair_arc(1, "positive_unate", "rise", [1.0, 2.0], [1.0, 2.0])]
    arcs[moved].loads = [1.0, 1.5, 2.0]
    with pytest.raises(CharacteriseError, match="has its own index"):
        shared_index(arcs)


def test_refining_one_group_moves_every_table_of_the_pin_pair():
    arcs = [pair_arc(0, "negative_unate", edge, [1.0, 2.0, 3.0], [1.0, 2.0, 3.0]) for edge in ("rise", "fall")]
    arcs += [pair_arc(1, "positive_unate", edge, [1.0, 2.0, 3.0], [1.0, 2.0, 3.0]) for edge in ("rise", "fall")]
    table = grid_table(AXIS, AXIS, lambda s, c: s + c * c)
    assert refine(arcs, [(3.0, 1.5, 2.5, table)])
    for arc in arcs:
        assert (arc.slews, arc.loads) == ([1.0, 2.0, 3.0], [1.0, 2.0, 2.5, 3.0])


def shared_grid_run(tmp_path, monkeypatch):
    """Two groups of one pin pair, one with tables that bilinear interpolation holds exactly and one curved
    along the load, with every point answered from those formulas."""
    axis = [0.1, 0.2, 0.4]
    arcs = [pair_arc(0, "negative_unate", edge, axis, axis) for edge in ("rise", "fall")]
    arcs += [pair_arc(1, "positive_unate", edge, axis, axis) for edge in ("rise", "fall")]
    kit = grid_table(axis, axis, lambda s, c: s + c)
    plan = SimpleNamespace(name="cell", arcs=arcs, failure=None,
                           kit_tables={(group, edge): (kit, kit) for group in (0, 1) for edge in ("rise", "fall")})
    run = Characterisation.__new__(Characterisation)
    run.plans, run.results, run.records = {"cell": plan}, {}, []
    run.run_dir, run.time_unit = tmp_path, TIME_UNIT
    asked = []

    def delay(group, slew, load):
        return slew + load if group == 0 else slew + 40 * load * load

    def simulate(wanted, label):
        for (cell, number, state), points in wanted.items():
            arc = arcs[number]
            for slew, load, _ in points:
                asked.append((arc.group, arc.input_edge, slew, load))
                value = delay(arc.group, slew, load) * TIME_UNIT
                run.results[point_key(cell, arc.group, state, arc.input_edge, slew, load)] = SimpleNamespace(
                    delay=value, transition=value)

    monkeypatch.setattr(run, "simulate", simulate)
    return run.run(), arcs, asked


def test_the_exact_group_gains_the_breakpoints_of_the_curved_one(tmp_path, monkeypatch):
    run, arcs, asked = shared_grid_run(tmp_path, monkeypatch)
    slews, loads = shared_index(arcs)
    assert len(loads) > 3 and slews == [0.1, 0.2, 0.4]
    assert [arc.evaluations for arc in arcs] == [arcs[0].evaluations] * 4 and arcs[0].evaluations > 1
    for arc in arcs:
        grid = {(arc.group, arc.input_edge, s, c) for s in slews for c in loads}
        assert grid <= set(asked), f"group {arc.group} {arc.input_edge}: grid points not simulated"
        assert arc.status == "pass"


# ROUND LIMIT

@pytest.mark.parametrize("needed, status", [(MAX_ROUNDS, "pass"), (MAX_ROUNDS + 1, "miss")])
def test_refinement_stops_after_the_round_limit(tmp_path, monkeypatch, needed, status):
    """A pin pair that is over half the bound until it has gained needed rounds of breakpoints."""
    from ipolate.characterise import characterisation as characterise

    def evaluate(arc, results, time_unit):
        arc.evaluations += 1
        failing = arc.evaluations <= needed
        arc.worst_ratio = 2.0 if failing else 0.4
        return [(arc.worst_ratio, 0.15, 0.15, None)] if failing else []

    rounds = []
    monkeypatch.setattr(characterise, "evaluate", evaluate)
    monkeypatch.setattr(characterise, "refine", lambda pair, failing: rounds.append(len(rounds)) or True)
    run, arcs, _ = shared_grid_run(tmp_path, monkeypatch)
    assert len(rounds) == MAX_ROUNDS
    assert [arc.evaluations for arc in arcs] == [MAX_ROUNDS + 1] * 4
    assert [arc.status for arc in arcs] == [status] * 4


# BUF_8 AT FF_N40C_1V95

BUF_8_FF = CASES / "buf_8_ff_n40C_1v95_points.json"
BUF_8_FF_MISS = (4.1936925, 0.118279625)      # ns, pF: A rise, where the delay is near zero


def recorded_buf_8_run(tmp_path, monkeypatch):
    """buf_8 refined at ff_n40C_1v95 with every point answered from the figures of the runs in the case."""
    data = json.loads(BUF_8_FF.read_text())
    figures = {(edge, slew, load): (delay, transition) for edge, slew, load, delay, transition in data["points"]}
    run = Characterisation([data["cell"]], data["corner"], tmp_path, netlist_dir=None)
    plan = run.plans[data["cell"]]

    def simulate(wanted, label):
        for (cell, number, state), points in wanted.items():
            arc = plan.arcs[number]
            for slew, load, _ in points:
                delay, transition = figures[(arc.input_edge, slew, load)]
                run.results[point_key(cell, arc.group, state, arc.input_edge, slew, load)] = SimpleNamespace(
                    delay=delay, transition=transition)

    monkeypatch.setattr(run, "simulate", simulate)
    run.run()
    return {arc.input_edge: arc for arc in plan.arcs}


def test_buf_8_at_ff_passes_within_the_refinement_limits(tmp_path, monkeypatch):
    arcs = recorded_buf_8_run(tmp_path, monkeypatch)
    rise = arcs["rise"]
    assert [arc.status for arc in arcs.values()] == ["pass", "pass"]
    assert (len(rise.slews), len(rise.loads), rise.evaluations) == (17, 17, 5)
    assert BUF_8_FF_MISS[0] == pytest.approx(min(rise.slews, key=lambda slew: abs(slew - BUF_8_FF_MISS[0])))
    assert BUF_8_FF_MISS[1] == pytest.approx(min(rise.loads, key=lambda load: abs(load - BUF_8_FF_MISS[1])))
    assert max(arc.worst_ratio for arc in arcs.values()) <= 0.5


def test_buf_8_at_ff_missed_with_three_rounds_and_twelve_breakpoints(tmp_path, monkeypatch):
    from ipolate.characterise import characterisation as characterise
    monkeypatch.setattr(characterise, "MAX_ROUNDS", 3)
    monkeypatch.setattr(characterise, "MAX_BREAKPOINTS", 12)
    rise = recorded_buf_8_run(tmp_path, monkeypatch)["rise"]
    assert rise.status == "miss" and (len(rise.slews), len(rise.loads)) == (12, 12)
    assert rise.worst_point == pytest.approx(list(BUF_8_FF_MISS))
    delay = rise.worst_error["delay"]
    assert rise.worst_ratio == pytest.approx(1.46, abs=0.005)
    assert (delay["table"] - delay["ngspice"]) * 1e3 == pytest.approx(-2.92, abs=0.005)


@pytest.mark.spice
def test_buf_8_ff_point_recorded_is_what_ngspice_gives(tmp_path):
    cell, corner = "sky130_fd_sc_hd__buf_8", "ff_n40C_1v95"
    extracted_netlist(cell)
    data = json.loads(BUF_8_FF.read_text())
    recorded = next(point for point in data["points"] if point[0] == "rise"
                    and point[1:3] == pytest.approx(list(BUF_8_FF_MISS), rel=1e-12))
    slew, load = recorded[1:3]
    run = Characterisation([cell], corner, tmp_path, netlist_dir=EXTRACTED)
    plan = run.plans[cell]
    arc = next(arc for arc in plan.arcs if arc.input_edge == "rise")
    point = run._point(plan, arc, slew, load, 0)
    vdd = run.header.voltage
    deck = tmp_path / "buf_8.sp"
    deck.write_text(decks.arc_deck(cell, run.corner, str(run.models), str(plan.netlist), plan.ports, "A", "X",
                                   "rise", 0, {}, [dict(point, load=point["load_farads"], raw="a.raw")], vdd))
    spice.run_ngspice(deck)
    record = PointRecord(cell, arc.group, 0, "rise", "rise", "A", "X", slew, load, 0, point["stop"],
                         point["ramp_start"], point["ramp_end"], "a.raw", vdd)
    measure_record(record, run.thresholds, tmp_path)
    print(f"buf_8 A rise at {slew} ns, {load} pF: ngspice {record.delay * 1e12:.3f} ps, "
          f"recorded {recorded[3] * 1e12:.3f} ps")
    assert record.settled
    assert record.delay == pytest.approx(recorded[3], abs=0.01e-12)
    assert record.transition == pytest.approx(recorded[4], abs=0.01e-12)


# STOP TIME

KIT_SLEWS, KIT_LOADS = [0.1, 0.5], [0.001, 0.01, 0.1]
KIT_DELAY = grid_table(KIT_SLEWS, KIT_LOADS, lambda s, c: 0.05 + 0.2 * s + 1.0 * c)
KIT_TRANSITION = grid_table(KIT_SLEWS, KIT_LOADS, lambda s, c: 0.02 + 0.1 * s + 2.0 * c)


def test_stop_time_against_the_elmore_estimate():
    # delay 0.16 ns, tau 0.1 ns / ln 4, intrinsic slew 0.052 ns
    stop = stop_time(KIT_DELAY, KIT_TRANSITION, 0.3, 0.05, 0.5e-9, TIME_UNIT, thresholds(), "fall")
    expected = (0.5 + 0.16 + 5 * 0.1 / math.log(4) + 3 * 0.052 + 0.02) * 1e-9
    assert stop == pytest.approx(expected, rel=1e-12, abs=0)


def stand_in_run():
    return SimpleNamespace(header=SimpleNamespace(voltage=1.8), thresholds=thresholds(), waveform=None,
                           time_unit=TIME_UNIT, capacitance_unit=1e-12)


def test_stop_time_doubles_with_each_attempt():
    plan = SimpleNamespace(kit_tables={(0, "fall"): (KIT_DELAY, KIT_TRANSITION)})
    arc = SimpleNamespace(group=0, input_edge="rise", output_edge="fall")
    points = [Characterisation._point(stand_in_run(), plan, arc, 0.3, 0.05, attempt) for attempt in range(3)]
    first = stop_time(KIT_DELAY, KIT_TRANSITION, 0.3, 0.05, points[0]["pwl"][-1][0], TIME_UNIT,
                      thresholds(), "fall")
    assert [point["stop"] for point in points] == [first, 2 * first, 4 * first]
    assert [point["attempt"] for point in points] == [0, 1, 2]
    assert points[0]["pwl"] == points[2]["pwl"]


# UNSETTLED POINTS

def stubbed_run(monkeypatch, settles_at, error=None, attempts=None):
    run = Characterisation.__new__(Characterisation)
    arc = ArcTable("cell", 0, "Y", "A", "negative_unate", None, 1, "rise", "fall", [0.1, 0.5], [0.01, 0.1])
    run.plans = {"cell": SimpleNamespace(name="cell", arcs=[arc])}
    run.results, run.records, run.run_dir = {}, [], Path("build/runs/test-run")
    attempts = [] if attempts is None else attempts

    def jobs(wanted):
        return [SimpleNamespace(cell=cell, batch=len(attempts), related_pin="A", input_edge="rise", state=state,
                                points=points) for (cell, _, state), points in wanted.items()]

    def execute(job_list, label):
        for job in job_list:
            if error:
                yield job, None, error
                continue
            records = []
            for slew, load, attempt in job.points:
                attempts.append(attempt)
                records.append(PointRecord("cell", 0, job.state, "rise", "fall", "A", "Y", slew, load, attempt,
                                           1e-9 * 2 ** attempt, 20e-12, 0.2e-9, "point.raw", 1.8, delay=1e-10,
                                           transition=2e-10, settled=attempt >= settles_at))
            yield job, records, None

    monkeypatch.setattr(run, "_jobs", jobs)
    monkeypatch.setattr(run, "_execute", execute)
    run.simulate({("cell", 0, 0): [(0.1, 0.01, 0)]}, "test")
    return run, attempts


def test_limits_are_two_doublings_six_rounds_and_twenty_breakpoints():
    assert MAX_DOUBLINGS == 2
    assert MAX_ROUNDS == 6
    assert MAX_BREAKPOINTS == 20


def test_point_settled_on_the_last_doubling_is_kept(monkeypatch):
    run, attempts = stubbed_run(monkeypatch, settles_at=2)
    assert attempts == [0, 1, 2]
    assert run.results[point_key("cell", 0, 0, "rise", 0.1, 0.01)].attempt == 2


def test_point_unsettled_after_two_doublings_fails_the_run(monkeypatch):
    attempts = []
    with pytest.raises(CharacteriseError, match="cell A rise at 0.1, 0.01: output not settled after 2 doublings"):
        stubbed_run(monkeypatch, settles_at=3, attempts=attempts)
    assert attempts == [0, 1, 2]


def test_settled_point_is_not_run_again(monkeypatch):
    run, attempts = stubbed_run(monkeypatch, settles_at=0)
    assert attempts == [0]
    assert len(run.results) == 1


def test_failed_batch_fails_the_run(monkeypatch):
    with pytest.raises(CharacteriseError, match="cell A rise, batch 0: ngspice failed on b00001.sp: singular matrix"):
        stubbed_run(monkeypatch, settles_at=0, error="ngspice failed on b00001.sp: singular matrix")


# SLOWEST SIDE STATE

SIDE_SLEWS, SIDE_LOADS = [0.1, 0.2], [0.01, 0.02]
SIDE_DELAY = ([[0.30, 0.33], [0.40, 0.44]],
              [[0.25, 0.36], [0.41, 0.47]])
SIDE_TRANSITION = ([[0.10, 0.21], [0.15, 0.27]],     # state 0 has the larger slew where its delay is smaller
                   [[0.12, 0.20], [0.17, 0.26]])


def two_state_results(order):
    results = {}
    for state, source in enumerate(order):
        for i, slew in enumerate(SIDE_SLEWS):
            for j, load in enumerate(SIDE_LOADS):
                results[point_key("cell", 0, state, "rise", slew, load)] = SimpleNamespace(
                    delay=SIDE_DELAY[source][i][j] * TIME_UNIT, transition=SIDE_TRANSITION[source][i][j] * TIME_UNIT)
    return results


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_delay_and_transition_come_from_the_slowest_state(order):
    arc = ArcTable("cell", 0, "Y", "A", "negative_unate", None, 2, "rise", "fall", SIDE_SLEWS, SIDE_LOADS)
    results = two_state_results(order)
    assert table_values(arc, results, TIME_UNIT, "delay") == \
        [[pytest.approx(0.30), pytest.approx(0.36)], [pytest.approx(0.41), pytest.approx(0.47)]]
    assert table_values(arc, results, TIME_UNIT, "transition") == \
        [[pytest.approx(0.10), pytest.approx(0.20)], [pytest.approx(0.17), pytest.approx(0.26)]]
    first, second = order.index(0), order.index(1)
    assert state_grid(arc, results) == [[first, second], [second, second]]


def test_equal_delays_take_the_first_state():
    arc = ArcTable("cell", 0, "Y", "A", "negative_unate", None, 2, "rise", "fall", [0.1], [0.01])
    results = {point_key("cell", 0, state, "rise", 0.1, 0.01): SimpleNamespace(delay=1e-10, transition=value)
               for state, value in ((0, 1e-10), (1, 3e-10))}
    assert slowest_state(arc, results, 0.1, 0.01) == 0
    assert table_values(arc, results, TIME_UNIT, "transition") == [[pytest.approx(0.1)]]


def test_missing_side_state_fails():
    arc = ArcTable("cell", 0, "Y", "A", "negative_unate", None, 3, "rise", "fall", SIDE_SLEWS, SIDE_LOADS)
    with pytest.raises(KeyError):
        table_values(arc, two_state_results((0, 1)), TIME_UNIT, "delay")


# BILINEAR LOOKUP

@pytest.fixture(scope="module")
def lookup_table():
    fields = json.loads((CASES / "measure_lookup_3x3.json").read_text())
    return Table(fields["index_1"], fields["index_2"], fields["values"])


@pytest.mark.parametrize("slew, load, expected", [
    (0.1, 1.0, 1.0),                # on the grid
    (0.3, 2.0, 2.7),
    (0.7, 4.0, 6.3),
    (0.7, 1.0, 3.5),
    (0.2, 1.5, 1.8),                # first interval of both axes
    (0.5, 3.0, 4.35),               # last interval of both axes
    (0.6, 1.25, 3.3375),
    (0.0, 0.5, 0.3),                # below both axes
    (0.9, 6.0, 9.65),               # above both axes
    (0.9, 0.5, 3.75),
    (0.0, 6.0, 2.9),
])
def test_bilinear_against_hand_values(lookup_table, slew, load, expected):
    assert bilinear(lookup_table, slew, load) == pytest.approx(expected, rel=1e-12)


def test_bilinear_on_a_single_breakpoint_axis_fails():
    with pytest.raises(ValueError, match="at least two breakpoints"):
        bilinear(Table([0.1], [1.0, 2.0], [[1.0, 2.0]]), 0.1, 1.5)


# NEGATIVE DELAY IN NGSPICE

@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="listed miss on signoff/pending: +16.2 ps on our C-only netlist, "
                                      "the kit's table gives -18.3 ps")
def test_o21ai_4_slow_a2_edge_gives_a_negative_delay(tmp_path):
    # The kit's negative entry (cell_fall, about -18 ps) is for A2 rising, so Y falls
    cell = "sky130_fd_sc_hd__o21ai_4"
    extracted_netlist(cell)
    run = Characterisation([cell], CORNER, tmp_path, netlist_dir=EXTRACTED)
    plan = run.plans[cell]
    arc = next(arc for arc in plan.arcs if arc.related_pin == "A2" and arc.input_edge == "rise")
    group = plan.groups[arc.group]
    assert arc.output_edge == "fall"
    assert group.side_states == [{"A1": 0, "B1": 1}]

    slew, load = 1.5, 0.0005                # ns, pF
    point = run._point(plan, arc, slew, load, 0)
    vdd = run.header.voltage
    side = {pin: vdd * level for pin, level in group.side_states[0].items()}
    deck = tmp_path / "o21ai_4.sp"
    deck.write_text(decks.arc_deck(cell, run.corner, str(run.models), str(plan.netlist), plan.ports, "A2",
                                   "Y", "rise", 0, side, [dict(point, load=point["load_farads"], raw="a2.raw")],
                                   vdd))
    spice.run_ngspice(deck)
    record = PointRecord(cell, arc.group, 0, "rise", "fall", "A2", "Y", slew, load, 0, point["stop"],
                         point["ramp_start"], point["ramp_end"], "a2.raw", vdd)
    measure_record(record, run.thresholds, tmp_path)

    kit_delay, _ = plan.kit_tables[(arc.group, "fall")]
    print(f"o21ai_4 A2 rise: ngspice {record.delay * 1e12:.2f} ps, "
          f"kit {bilinear(kit_delay, slew, load) * 1e3:.2f} ps")
    assert record.settled
    assert record.delay < 0


# BATCHES

def costed(*costs):
    return [{"stop": cost * 1e-12, "step": 1e-12, "name": number} for number, cost in enumerate(costs)]


def test_time_step_is_a_twentieth_of_the_expected_slew_within_its_range():
    assert time_step(100e-12) == pytest.approx(5e-12)
    assert time_step(9e-12) == pytest.approx(0.5e-12)
    assert time_step(1e-9) == pytest.approx(20e-12)
    assert time_step(-1e-12) == pytest.approx(0.5e-12)


def test_split_batch_balances_cost_and_keeps_order():
    points = costed(10, 1, 1, 8, 1, 1)
    parts = split_batch(points, 2)
    assert [[point["name"] for point in part] for part in parts] == [[0, 4], [1, 2, 3, 5]]
    assert sorted(point["name"] for part in parts for point in part) == list(range(6))


@pytest.mark.parametrize("costs", [(5, 1), (1, 5)])
def test_split_batch_puts_the_costliest_point_alone(costs):
    parts = split_batch(costed(*costs), 2)
    assert sorted(sum(point_cost(point) for point in part) for part in parts) == [1, 5]


def test_batch_parts_spread_a_round_over_the_workers():
    points = costed(*[5000] * 64)                                       # 320,000 steps
    assert batch_parts(points, round_cost=320000, workers=8) == 8
    assert batch_parts(points, round_cost=640000, workers=8) == 4
    assert batch_parts(points, round_cost=2560000, workers=8) == 1
    assert batch_parts(points, round_cost=320000, workers=1) == 1


@pytest.mark.parametrize("steps, parts", [(5999, 1), (6000, 2), (2999, 1)])
def test_batch_parts_are_never_cheaper_than_a_model_load(steps, parts):
    assert MIN_BATCH_STEPS == 3000
    assert batch_parts(costed(steps / 2, steps / 2), round_cost=steps, workers=8) == parts


# SIDE STATES IN NGSPICE

MUX_CASES = [("rise", 0.1225, 0.00735), ("fall", 0.1225, 0.00735),     # A0 edge, ns, pF
             ("rise", 1.5, 0.0005), ("fall", 1.5, 0.0005)]


@pytest.mark.spice
def test_mux2i_2_a0_slew_belongs_to_the_written_delay(tmp_path):
    cell = "sky130_fd_sc_hd__mux2i_2"
    extracted_netlist(cell)
    run = Characterisation([cell], CORNER, tmp_path, netlist_dir=EXTRACTED)
    run.run_dir.mkdir(parents=True, exist_ok=True)
    plan = run.plans[cell]
    number = {arc.input_edge: k for k, arc in enumerate(plan.arcs) if arc.related_pin == "A0"}
    wanted = {}
    for edge, slew, load in MUX_CASES:
        for state in range(plan.arcs[number[edge]].states):
            wanted.setdefault((cell, number[edge], state), []).append((slew, load, 0))
    run.simulate(wanted, "mux2i_2 A0")
    for edge, slew, load in MUX_CASES:
        arc = plan.arcs[number[edge]]
        assert arc.states == 2
        states = [run.results[point_key(cell, arc.group, state, edge, slew, load)] for state in range(2)]
        slowest = max(states, key=lambda record: record.delay)
        delay = table_values(arc, run.results, run.time_unit, "delay", [slew], [load])[0][0]
        transition = table_values(arc, run.results, run.time_unit, "transition", [slew], [load])[0][0]
        print(f"mux2i_2 A0 {edge} at {slew} ns, {load} pF: states "
              + ", ".join(f"{record.delay * 1e12:.2f} / {record.transition * 1e12:.2f} ps" for record in states)
              + f"; written {delay * 1e3:.2f} / {transition * 1e3:.2f} ps")
        assert delay == pytest.approx(slowest.delay / run.time_unit, rel=1e-12)
        assert transition == pytest.approx(slowest.transition / run.time_unit, rel=1e-12)
        assert max(record.transition for record in states) > slowest.transition


def test_state_changes_count_the_points_of_each_state():
    plan = SimpleNamespace(groups=[SimpleNamespace(side_states=[{"A1": 0, "S": 0}, {"A1": 1, "S": 0}])])
    arc = ArcTable("cell", 0, "Y", "A0", "negative_unate", None, 2, "rise", "fall", [0.1, 0.2], [0.01, 0.02])
    arc.slowest_states = [[1, 0], [0, 0]]
    assert state_changes(plan, arc) == {"A1=0, S=0": 3, "A1=1, S=0": 1}
    arc.slowest_states = [[1, 1], [1, 1]]
    assert state_changes(plan, arc) is None


# KIT ORDER OF GROUPS

@pytest.mark.parametrize("cell, expected", [
    ("sky130_fd_sc_hd__xnor2_1", [("A", "negative_unate"), ("A", "positive_unate"),
                                  ("B", "negative_unate"), ("B", "positive_unate")]),
    ("sky130_fd_sc_hd__mux2i_2", [("A0", "negative_unate"), ("A1", "negative_unate"),
                                  ("S", "negative_unate"), ("S", "positive_unate")]),
])
def test_groups_follow_the_kit_and_share_one_index_a_pin_pair(liberty, cell, expected):
    from ipolate.liberty.read import read_header
    plan = plan_cell(cell, liberty, read_header(liberty), None)
    assert [(group.related_pin, group.timing_sense) for group in plan.groups] == expected
    for pair in pin_pairs(plan.arcs).values():
        shared_index(pair)


def test_group_the_kit_lacks_fails(liberty):
    from ipolate.characterise.arcs import ArcGroup
    from ipolate.liberty.read import read_cell, read_header
    kit_cell = read_cell(liberty, "sky130_fd_sc_hd__xnor2_1")
    extra = ArcGroup("Y", "A", "positive_unate", None, [{"B": 1}])
    with pytest.raises(CharacteriseError, match="kit has no positive_unate timing group A to Z"):
        kit_order(kit_cell, read_header(liberty), [extra, ArcGroup("Z", "A", "positive_unate", None, [])])


# OUTPUT LIMITS

LIMIT_SLEWS, LIMIT_LOADS = [0.1, 1.5], [0.01, 0.1, 0.2, 0.4]


def transition_table(last_row, first_row=(0.05, 0.2, 0.35, 0.6)):
    return Table(list(LIMIT_SLEWS), list(LIMIT_LOADS), [list(first_row), list(last_row)])


def test_limit_between_two_loads():
    # 1.5 ns lies 0.4 of the way from 1.1 ns at 0.1 pF to 2.1 ns at 0.2 pF
    capacitance, transition = output_limits([transition_table((0.3, 1.1, 2.1, 3.0))], 1.5, "cell pin Y")
    assert capacitance == pytest.approx(0.14, rel=1e-12)
    assert transition == pytest.approx(1.5, rel=1e-12)


def test_limit_in_the_last_interval():
    capacitance, transition = output_limits([transition_table((0.3, 0.6, 1.0, 2.0))], 1.5, "cell pin Y")
    assert capacitance == pytest.approx(0.3, rel=1e-12)
    assert transition == pytest.approx(1.5, rel=1e-12)


def test_limit_never_reached_is_the_last_load():
    capacitance, transition = output_limits([transition_table((0.3, 0.6, 1.0, 1.4))], 1.5, "cell pin Y")
    assert capacitance == LIMIT_LOADS[-1]
    assert transition == pytest.approx(1.4, rel=1e-12)


def test_limit_reached_exactly_at_a_breakpoint():
    capacitance, _ = output_limits([transition_table((0.3, 0.6, 1.5, 2.0))], 1.5, "cell pin Y")
    assert capacitance == pytest.approx(0.2, rel=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_limit_follows_the_slowest_table(order):
    tables = [transition_table((0.3, 1.1, 2.1, 3.0)), transition_table((0.3, 0.6, 1.0, 2.0))]
    capacitance, transition = output_limits([tables[k] for k in order], 1.5, "cell pin Y")
    assert capacitance == pytest.approx(0.14, rel=1e-12)
    assert transition == pytest.approx(1.5, rel=1e-12)


def test_limit_reads_the_largest_input_slew_only():
    # The first row would reach 1.5 ns at a smaller load, but the limit belongs to the slowest input
    table = transition_table((0.3, 0.6, 1.0, 2.0), first_row=(0.3, 1.6, 1.7, 1.8))
    assert output_limits([table], 1.5, "cell pin Y")[0] == pytest.approx(0.3, rel=1e-12)


def test_limit_past_the_level_at_the_smallest_load_fails():
    with pytest.raises(CharacteriseError, match="cell pin Y: at input slew 1.5 the slew is 1.6 at the smallest"):
        output_limits([transition_table((1.6, 1.7, 2.1, 3.0))], 1.5, "cell pin Y")


def test_limit_without_tables_fails():
    with pytest.raises(CharacteriseError, match="no transition table"):
        output_limits([], 1.5, "cell pin Y")
