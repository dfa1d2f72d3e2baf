import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from ipolate.characterise import decks
from ipolate.characterise.measure import Thresholds
from ipolate.kit import Kit
from ipolate.liberty.read import header_from_group, read_cell, read_header, timing_arcs
from ipolate.liberty.write import write_library
from ipolate.lookup import bilinear
from ipolate.model import TABLE_KINDS, CellModel, InputPin, OutputPin, Table, TimingGroup
from ipolate.spice import read_raw, run_ngspice
from ipolate.study import driver
from ipolate.study.driver import ArcTables, DriverError, drive
from ipolate.study.sweep import SAMPLE, Selection, Sweep, SweepError, multiples, study_arcs, study_loads
from ipolate.timing import nets
from ipolate.timing.nets import NetError, study_net
from ipolate.timing.strength import StrengthError, driver_resistance, written_max_capacitance

REPO = Path(__file__).resolve().parent.parent
NETLISTS = REPO / "build" / "extracted"
TINY = REPO / "tests" / "cases" / "tiny.lib"
CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__xnor2_1"
CAPACITANCE = 20e-15
RESISTANCE = 5e3

# Slew band 20 to 80 % on the rise and 30 to 70 % on the fall
THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.3, 0.7, 1.0)

# Slew table in ns over ns and pF. Over the last load interval the slope is 4 ns/pF at slew 0.1 and
# 3 ns/pF at slew 1.0, so 3.5 ns/pF halfway between them. Over the first it is 0.03 / 0.009 and
# 0.05 / 0.009 ns/pF, so 40/9 ns/pF halfway.
SLEW_TABLE = Table([0.01, 0.1, 1.0], [0.001, 0.01, 0.1],
                   [[0.01, 0.04, 0.4], [0.02, 0.05, 0.41], [0.2, 0.25, 0.52]])

TITLE = {"cell": "ideal", "corner": CORNER, "related_pin": "A", "input_edge": "rise", "output_pin": "Y",
         "shape": "ladder", "state": 0}


# RESISTANCE MULTIPLES

def test_eleven_multiples_from_a_twentieth_to_twenty():
    values = multiples()
    assert len(values) == 11
    assert (values[0], values[5], values[-1]) == pytest.approx((1 / 20, 1.0, 20.0), rel=1e-12)


def test_multiples_keep_a_constant_ratio():
    values = multiples()
    ratios = [high / low for low, high in zip(values, values[1:])]
    assert ratios == pytest.approx([20 ** 0.2] * 10, rel=1e-12)


# STUDY NETS

def test_pi_net_splits_capacitance_half_and_half():
    net = study_net("pi", CAPACITANCE, RESISTANCE)
    assert net.capacitors == ((nets.DRIVER, CAPACITANCE / 2), (nets.FAR, CAPACITANCE / 2))
    assert net.resistors == ((nets.DRIVER, nets.FAR, RESISTANCE),)


def test_ladder_net_is_ten_sections():
    assert study_net("ladder", CAPACITANCE, RESISTANCE) == nets.ladder(RESISTANCE, CAPACITANCE)


@pytest.mark.parametrize("shape", ["pi", "ladder", "lumped"])
def test_zero_resistance_gives_the_lumped_net(shape):
    assert study_net(shape, CAPACITANCE, 0.0) == nets.lumped(CAPACITANCE)


def test_unknown_shape_fails():
    with pytest.raises(NetError, match="unknown net shape star"):
        study_net("star", CAPACITANCE, RESISTANCE)


# DRIVER RESISTANCE

def test_driver_resistance_at_the_last_breakpoint_is_the_last_load_interval():
    resistance = driver_resistance(SLEW_TABLE, 0.55, 0.1, THRESHOLDS, "rise", 1e-9, 1e-12)
    assert resistance == pytest.approx(3.5 / math.log(4) * 1000, rel=1e-9)


def test_driver_resistance_inside_the_last_interval_keeps_its_slope():
    resistance = driver_resistance(SLEW_TABLE, 0.55, 0.04, THRESHOLDS, "rise", 1e-9, 1e-12)
    assert resistance == pytest.approx(3.5 / math.log(4) * 1000, rel=1e-9)


@pytest.mark.parametrize("limit", [0.005, 0.01])
def test_driver_resistance_takes_the_interval_below_the_limit(limit):
    # At a breakpoint the interval is the one below it, never the one above
    resistance = driver_resistance(SLEW_TABLE, 0.55, limit, THRESHOLDS, "rise", 1e-9, 1e-12)
    assert resistance == pytest.approx(40 / 9 / math.log(4) * 1000, rel=1e-9)


def test_fall_uses_the_fall_slew_band():
    resistance = driver_resistance(SLEW_TABLE, 0.1, 0.1, THRESHOLDS, "fall", 1e-9, 1e-12)
    assert resistance == pytest.approx(4 / math.log(0.7 / 0.3) * 1000, rel=1e-9)


def test_driver_resistance_undoes_the_slew_derate():
    # Under a derate of 0.5 a table slew is twice the threshold time, so the same table means half the resistance.
    thresholds = dataclasses.replace(THRESHOLDS, derate=0.5)
    resistance = driver_resistance(SLEW_TABLE, 0.55, 0.1, thresholds, "rise", 1e-9, 1e-12)
    assert resistance == pytest.approx(0.5 * 3.5 / math.log(4) * 1000, rel=1e-9)


def test_slew_falling_inside_the_limit_fails():
    table = Table(SLEW_TABLE.index_1, SLEW_TABLE.index_2,
                  [[0.01, 0.04, 0.03], [0.02, 0.05, 0.04], [0.2, 0.25, 0.24]])
    with pytest.raises(StrengthError, match="falls from load 0.01 to max_capacitance 0.1"):
        driver_resistance(table, 0.55, 0.1, THRESHOLDS, "rise", 1e-9, 1e-12)


def test_limit_just_past_the_last_breakpoint_fails():
    with pytest.raises(StrengthError, match="max_capacitance 0.100001 lies beyond the slew table's last load 0.1"):
        driver_resistance(SLEW_TABLE, 0.55, 0.100001, THRESHOLDS, "rise", 1e-9, 1e-12)


@pytest.mark.parametrize("limit", [0.001, 0.0005])
def test_limit_at_or_below_the_first_breakpoint_fails(limit):
    with pytest.raises(StrengthError, match="at or below the slew table's first load 0.001"):
        driver_resistance(SLEW_TABLE, 0.55, limit, THRESHOLDS, "rise", 1e-9, 1e-12)


# WRITTEN MAX_CAPACITANCE

# Our own tiny_buf in ns and pF, written by our writer over tiny.lib. Halfway between slews 0.1 and 1.0
# its rise slew is 0.275, 0.35, 0.47 and 0.57 ns at 0.01, 0.04, 0.08 and 0.16 pF, a slope of 2.5, 3.0
# and 1.25 ns/pF over the three intervals.
SLEWS = [0.1, 1.0]
LOADS = [0.01, 0.04, 0.08, 0.16]
RISE_SLEW = [[0.05, 0.11, 0.21, 0.29], [0.5, 0.59, 0.73, 0.85]]
HALFWAY = 0.55


def own_tables(delay_loads=LOADS, slew_loads=LOADS):
    delay = Table(SLEWS, delay_loads, [[0.02 + load for load in delay_loads], [0.3 + load for load in delay_loads]])
    slew = Table(SLEWS, slew_loads, [row + [row[-1] + 0.1] * (len(slew_loads) - len(LOADS)) for row in RISE_SLEW])
    return delay, slew


def write_own(path, max_capacitance, delay_loads=LOADS, slew_loads=LOADS):
    delay, slew = own_tables(delay_loads, slew_loads)
    tables = dict(zip(TABLE_KINDS, (delay, delay, slew, slew)))
    model = CellModel("tiny_buf", 3.75, "tiny_buf", [InputPin("A", 0.002, 0.0021, 0.0019, 1.5)],
                      [OutputPin("X", "(A)", max_capacitance, 1.0,
                                 [TimingGroup("A", "positive_unate", None, tables)])])
    return write_library(path, read_header(TINY), model, read_cell(TINY, "tiny_buf"), "tests")


def read_own(path):
    cell = read_cell(path, "tiny_buf")
    (arc,) = timing_arcs(cell)
    tables = (arc.tables["cell_rise"], arc.tables["rise_transition"])
    return written_max_capacitance(path, cell, "X", tables), tables[1]


def own_thresholds(path):
    return Thresholds.from_header(header_from_group(read_header(path)))


def test_loads_are_shares_of_max_capacitance_between_breakpoints(tmp_path):
    limit, _ = read_own(write_own(tmp_path / "own.lib", 0.06))
    loads = study_loads(limit, 1e-12)
    assert [share for share, _ in loads] == [0.1, 0.4, 0.8]
    assert [capacitance for _, capacitance in loads] == pytest.approx([6e-15, 24e-15, 48e-15], rel=1e-12)


def test_driver_resistance_from_the_interval_below_max_capacitance(tmp_path):
    # 3.0 ns/pF from 0.04 to 0.06 pF, times the derate of 0.5, over ln 4 for 20 to 80 %
    path = write_own(tmp_path / "own.lib", 0.06)
    limit, slew_table = read_own(path)
    resistance = driver_resistance(slew_table, HALFWAY, limit, own_thresholds(path), "rise", 1e-9, 1e-12)
    assert resistance == pytest.approx(1500.0 / math.log(4), rel=1e-9)


def test_max_capacitance_at_the_last_breakpoint_gives_the_last_interval(tmp_path):
    # 1.25 ns/pF from 0.08 to 0.16 pF, the figure of the table's last load interval
    path = write_own(tmp_path / "own.lib", 0.16)
    limit, slew_table = read_own(path)
    resistance = driver_resistance(slew_table, HALFWAY, limit, own_thresholds(path), "rise", 1e-9, 1e-12)
    assert limit == 0.16
    assert resistance == pytest.approx(625.0 / math.log(4), rel=1e-9)
    assert [capacitance for _, capacitance in study_loads(limit, 1e-12)] == pytest.approx(
        [0.016e-12, 0.064e-12, 0.128e-12], rel=1e-12)


def test_routed_capacitance_takes_its_share_of_max_capacitance(tmp_path):
    limit, _ = read_own(write_own(tmp_path / "own.lib", 0.06))
    assert study_loads(limit, 1e-12, capacitances=[0.03e-12, 0.09e-12]) == [
        (pytest.approx(0.5, rel=1e-12), 0.03e-12), (pytest.approx(1.5, rel=1e-12), 0.09e-12)]


@pytest.mark.parametrize("old, new, problem", [
    ("            max_capacitance : 0.06;\n", "", "no max_capacitance"),
    ("max_capacitance : 0.06;", "max_capacitance : 0.0x6;", "max_capacitance '0.0x6' is not a number"),
    ("max_capacitance : 0.06;", 'max_capacitance : "";', "max_capacitance '' is not a number"),
    ("max_capacitance : 0.06;", "max_capacitance : 0;", "max_capacitance '0' is not a positive number"),
    ("max_capacitance : 0.06;", "max_capacitance : -0.06;", "max_capacitance '-0.06' is not a positive number"),
    ("max_capacitance : 0.06;", "max_capacitance : nan;", "max_capacitance 'nan' is not a positive number"),
])
def test_bad_max_capacitance_fails_with_file_and_pin(tmp_path, old, new, problem):
    path = write_own(tmp_path / "own.lib", 0.06)
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(StrengthError) as error:
        read_own(path)
    assert str(error.value) == f"{path} pin X: {problem}"


def test_max_capacitance_just_past_the_last_load_fails(tmp_path):
    path = write_own(tmp_path / "own.lib", 0.1600001)
    with pytest.raises(StrengthError) as error:
        read_own(path)
    assert str(error.value) == \
        f"{path} pin X: max_capacitance 0.1600001 lies beyond the last load 0.16 of our own tables"


@pytest.mark.parametrize("delay_loads, slew_loads", [(LOADS, LOADS + [0.2]), (LOADS + [0.2], LOADS)])
def test_max_capacitance_is_held_to_the_shorter_of_our_tables(tmp_path, monkeypatch, delay_loads, slew_loads):
    # Our writer refuses two indexes in one pin pair, so a file from elsewhere is written past that check
    monkeypatch.setattr("ipolate.liberty.write._check_shared_index", lambda cell: None)
    read_own(write_own(tmp_path / "inside.lib", 0.16, delay_loads, slew_loads))
    path = write_own(tmp_path / "past.lib", 0.17, delay_loads, slew_loads)
    with pytest.raises(StrengthError, match="max_capacitance 0.17 lies beyond the last load 0.16 of our own tables"):
        read_own(path)


# ARCS OF THE KIT

needs_netlists = pytest.mark.skipif(not (NETLISTS / f"{CELL}.spice").is_file(),
                                    reason=f"no {CELL}.spice in build/extracted; run 'ipolate extract xnor2_1'")


@needs_netlists
def test_selection_of_an_arc_the_cell_lacks_fails():
    selection = Selection(arcs=((CELL, "C", "rise"),))
    with pytest.raises(SweepError, match=f"no such arc to sweep: {CELL} C rise"):
        study_arcs(["xnor2_1"], CORNER, selection=selection)


def written_xnor2_1(folder, committed, limit):
    """Our committed xnor2_1 written again with max_capacitance at limit(every load breakpoint of its tables)."""
    cell = read_cell(committed, CELL)
    groups = timing_arcs(cell)
    loads = sorted({load for group in groups for table in group.tables.values() for load in table.index_2})
    inputs, outputs = [], []
    for pin in cell.groups_of("pin"):
        if pin.attribute("direction") == "input":
            inputs.append(InputPin(pin.args[0], pin.number("capacitance"), pin.number("rise_capacitance"),
                                   pin.number("fall_capacitance"), pin.number("max_transition")))
        elif pin.attribute("direction") == "output":
            timing = [TimingGroup(group.related_pin, group.timing_sense, group.when, group.tables)
                      for group in groups if group.output_pin == pin.args[0]]
            outputs.append(OutputPin(pin.args[0], pin.attribute("function"), limit(loads),
                                     pin.number("max_transition"), timing))
    kit = Kit().liberty(CORNER)
    model = CellModel(CELL, cell.number("area"), cell.attribute("cell_footprint", None), inputs, outputs)
    return write_library(folder / f"{CELL}.lib", read_header(kit), model, read_cell(kit, CELL), "tests")


COMMITTED = REPO / "liberty" / CORNER / f"{CELL}.lib"
needs_library = pytest.mark.skipif(not COMMITTED.is_file(), reason=f"no {COMMITTED.name} under liberty/{CORNER}")


@needs_netlists
@needs_library
def test_sweep_loads_and_driver_resistance_follow_the_written_max_capacitance(tmp_path):
    # Halfway between two neighbours among the load breakpoints of all our tables, so inside an interval of each
    written_xnor2_1(tmp_path, COMMITTED, lambda loads: (loads[-3] + loads[-2]) / 2)
    sweep = Sweep(["xnor2_1"], own_dir=tmp_path, selection=Selection(arcs=((CELL, "B", "fall"),)))
    assert len(sweep.arcs) == 2
    for arc in sweep.arcs.values():
        table = arc.tables[("own", "slew")]
        start = max(load for load in table.index_2 if load < arc.max_capacitance)
        assert arc.max_capacitance < table.index_2[-1] and arc.max_capacitance not in table.index_2

        points = [point for point in sweep.lumped_points(arc) if point.state == 0]
        for slew in arc.slews():
            at_slew = [point for point in points if point.slew == slew]
            assert [point.share for point in at_slew] == [0.1, 0.4, 0.8]
            assert [point.capacitance for point in at_slew] == pytest.approx(
                [share * arc.max_capacitance * 1e-12 for share in (0.1, 0.4, 0.8)], rel=1e-12)

            slope = (bilinear(table, slew, arc.max_capacitance) - bilinear(table, slew, start)) / \
                (arc.max_capacitance - start)
            lower, upper = sweep.thresholds.slew_band(arc.output_edge)
            expected = slope * sweep.thresholds.derate / math.log((1 - lower) / (1 - upper)) * 1e3
            assert [point.driver_resistance for point in at_slew] == pytest.approx([expected] * 3, rel=1e-9)


@needs_netlists
@needs_library
def test_sweep_refuses_our_library_past_its_last_load(tmp_path):
    path = written_xnor2_1(tmp_path, COMMITTED, lambda loads: loads[-1] * 1.001)
    with pytest.raises(StrengthError, match=f"{re.escape(str(path))} pin Y: max_capacitance .* lies beyond the last load"):
        Sweep(["xnor2_1"], own_dir=tmp_path, selection=Selection(arcs=((CELL, "B", "fall"),)))


@needs_netlists
def test_sample_selection_gives_only_its_arcs():
    found = study_arcs(["buf_8", "xnor2_1"], CORNER, selection=SAMPLE)
    assert {(arc.cell, arc.related_pin, arc.input_edge) for arc in found} == set(SAMPLE.arcs)
    assert sorted(arc.name for arc in found) == ["buf_8 A rise to X rise", "xnor2_1 B fall to Y fall",
                                                 "xnor2_1 B fall to Y rise"]


# DRIVER MODEL

def xnor2_1_sweep(routed=()):
    return Sweep(["xnor2_1"], selection=Selection(arcs=((CELL, "B", "fall"),)), routed=routed)


def arc_tables(run, arc, library):
    return ArcTables.of(arc.tables[(library, "delay")], arc.tables[(library, "slew")], arc.output_edge, run.header)


@needs_netlists
@needs_library
@pytest.mark.parametrize("library", ["kit", "own"])
def test_driver_model_on_a_swept_ladder_is_drive_called_directly(library):
    run = xnor2_1_sweep()
    arc = next(iter(run.arcs.values()))
    lumped = run.lumped_points(arc)[0]
    (point,) = [point for point in run.resistance_points(arc, lumped.slew, lumped.share, lumped.state)
                if point.shape == "ladder" and point.multiple == pytest.approx(6.03, rel=1e-3)]
    run.points = [lumped, point]
    expected = drive(arc_tables(run, arc, library), point.slew * run.time_unit, point.net).figures()

    assert expected[("far", "delay")] > expected[("driver", "delay")]
    assert run.values(1)[f"driver {library}"] == expected
    run.workers = 2
    run.run_driver()
    assert run.driven[(library, 1)] == expected
    assert run.values(1)[f"driver {library}"] == expected
    assert run.cost["driver_nets"] == 4


@needs_netlists
@needs_library
def test_driver_model_on_a_routed_net_is_taken_at_the_far_sink_of_ngspice():
    from ipolate.study.study import ROUTED_FIXTURE, routed_cases
    cases = [case for case in routed_cases(REPO / ROUTED_FIXTURE, CORNER) if case.cell == CELL]
    case = max(cases, key=lambda case: (case.sinks, case.name))
    assert case.sinks > 1
    run = xnor2_1_sweep([case])
    arc = run.routed_arcs(case)[0]
    lumped = run.lumped_points(arc, [case.net.total_capacitance], case.name)[0]
    run.points = [lumped, run.routed_point(case, lumped)]
    model = drive(arc_tables(run, arc, "own"), lumped.slew * run.time_unit, case.net, case.sink_nodes)

    assert run.values(1)["driver own"] == {
        ("driver", "delay"): model.pins[driver.DRIVER_PIN].delay, ("driver", "slew"): model.pins[driver.DRIVER_PIN].slew,
        ("far", "delay"): model.pins[case.far_sink].delay, ("far", "slew"): model.pins[case.far_sink].slew}
    assert run.values(0)["driver own"] == drive(arc_tables(run, arc, "own"), lumped.slew * run.time_unit,
                                                 lumped.net).figures()


@needs_netlists
@needs_library
def test_a_driver_model_failure_leaves_the_sweep_without_a_result(monkeypatch):
    run = xnor2_1_sweep()
    arc = next(iter(run.arcs.values()))
    lumped = run.lumped_points(arc)[0]
    run.points = [lumped] + run.resistance_points(arc, lumped.slew, lumped.share, lumped.state)[:2]
    run.workers = 1

    def refused(tables, slew, net, sinks=None):
        if net.resistors and any(value > 0.0 for _, _, value in net.resistors):
            raise DriverError("the net's settled voltages are off")
        return drive(tables, slew, net, sinks)

    monkeypatch.setattr(driver, "drive", refused)
    with pytest.raises(SweepError, match="the driver model failed at 4 points, so the sweep has no result: kit "
                                         "tables at xnor2_1 B fall to Y"):
        run.run_driver()
    with pytest.raises(SweepError, match="driver model on kit tables at xnor2_1 B fall to Y rise at slew 0.034996, "
                                         "6.815 fF, pi 749.39 ohm: the net's settled voltages are off"):
        run.values(1)
    assert run.values(0)["driver own"][("far", "delay")] > 0.0


# NET DECKS

def net_point(net, raw="point.raw", step=1e-12, stop=1e-9):
    return {"net": net, "pwl": [(0.0, 0.0), (100e-12, 0.0), (101e-12, 1.8)], "step": step, "stop": stop,
            "raw": raw}


def test_batch_of_a_pi_and_a_ladder_is_refused():
    libraries, driver = decks.ideal_driver("A", "Y")
    points = [net_point(nets.pi(1e-15, 1e3, 1e-15)), net_point(nets.ladder(1e3, 2e-15))]
    with pytest.raises(decks.DeckError, match="a ladder net cannot share a batch with a pi net"):
        decks.net_deck(TITLE, libraries, driver, 25.0, 1.8, "A", "Y", {}, points)


# IDEAL STEP INTO A LADDER

def ladder_step_delay(sections=nets.LADDER_SECTIONS):
    """50 % delay of the far end of an L ladder after a unit step, in units of the line's RC."""
    coupling = np.diag([2.0] * (sections - 1) + [1.0]) - np.diag([1.0] * (sections - 1), 1) \
        - np.diag([1.0] * (sections - 1), -1)
    rates, modes = np.linalg.eigh(coupling * sections ** 2)
    weights = modes[-1] * modes.sum(axis=0)
    return brentq(lambda t: 0.5 - weights @ np.exp(-rates * t), 1e-3, 2.0, xtol=1e-12)


def crossing(time, volts, level):
    k = int(np.argmax(volts >= level))
    return time[k - 1] + (level - volts[k - 1]) * (time[k] - time[k - 1]) / (volts[k] - volts[k - 1])


@pytest.mark.spice
def test_ideal_step_into_a_ladder_matches_the_ten_section_line(tmp_path):
    resistance, capacitance = 10e3, 1e-12
    rc = resistance * capacitance
    libraries, driver = decks.ideal_driver("A", "Y")
    point = net_point(nets.ladder(resistance, capacitance), step=5e-12, stop=6 * rc)
    deck = tmp_path / "ladder.sp"
    deck.write_text(decks.net_deck(TITLE, libraries, driver, 25.0, 1.8, "A", "Y", {}, [point]))
    run_ngspice(deck, tmp_path)

    waves = read_raw(tmp_path / "point.raw")
    delay = crossing(waves["time"], waves[f"v({decks.FAR_NODE})"], 0.9) - crossing(waves["time"], waves["v(a)"], 0.9)
    assert delay == pytest.approx(ladder_step_delay() * rc, rel=0.01)
    assert delay == pytest.approx(0.377 * rc, rel=0.15)
    assert abs(delay - 0.38 * rc) < abs(delay - 0.69 * rc)


@pytest.mark.spice
def test_second_point_of_a_batch_takes_its_own_values(tmp_path):
    # Each point alters the elements of the first, so half the resistance must halve the delay.
    rc = 10e3 * 1e-12
    libraries, driver = decks.ideal_driver("A", "Y")
    points = [net_point(nets.ladder(10e3, 1e-12), "full.raw", 5e-12, 6 * rc),
              net_point(nets.ladder(5e3, 1e-12), "half.raw", 5e-12, 6 * rc)]
    deck = tmp_path / "batch.sp"
    deck.write_text(decks.net_deck(TITLE, libraries, driver, 25.0, 1.8, "A", "Y", {}, points))
    run_ngspice(deck, tmp_path)

    delays = []
    for raw in ("full.raw", "half.raw"):
        waves = read_raw(tmp_path / raw)
        delays.append(crossing(waves["time"], waves[f"v({decks.FAR_NODE})"], 0.9)
                      - crossing(waves["time"], waves["v(a)"], 0.9))
    assert delays[1] == pytest.approx(delays[0] / 2, rel=0.01)
