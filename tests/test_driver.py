import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm
from scipy.optimize import brentq

from ipolate import cli
from ipolate.characterise.measure import Thresholds, crossing
from ipolate.model import Table
from ipolate.spice import read_raw, run_ngspice
from ipolate.study import driver, sweep
from ipolate.study.case import wire_bounds
from ipolate.study.driver import ArcTables, DriverError, Levels, Response, arc_tables, drive, spef_net
from ipolate.timing import nets
from ipolate.timing.routed import RoutedError
from ipolate.timing.spef import SpefUnits, spef_nets_text
from project_copy import assert_refused, make_copy, run

TESTS = Path(__file__).parent
FIXTURE = TESTS / "fixtures" / "gcd_nets.spef"
NO_SINK = TESTS / "cases" / "drive_no_sink.spef"
REVIEW_DECK = TESTS / "cases" / "review_pi_net.sp"
BUF_8 = "sky130_fd_sc_hd__buf_8"
SLEW = 47.3e-12               # s, the study's first buf_8 slew
PS = 1e-12
FF = 1e-15
PLAYBACK_RELATIVE = 1e-3
PLAYBACK_ABSOLUTE = 0.05e-12  # s
GATE_RELATIVE = 0.05          # the specification's bound on a claimed pin
GATE_ABSOLUTE = 2e-12


def close(expected, rel=1e-9):
    return pytest.approx(expected, rel=rel, abs=0.0)


def within(value, reference, relative, absolute):
    return abs(value - reference) <= max(relative * abs(reference), absolute)


@pytest.fixture(scope="module")
def own():
    """buf_8 A rising to X in our own tables."""
    _, _, arcs = arc_tables(BUF_8, "A", "X", "rise", "own")
    (_, tables), = arcs
    return tables


@pytest.fixture(scope="module")
def thresholds(header):
    return Thresholds.from_header(header)


# A LINEAR DRIVER BY HAND

def pole_crossing(level, ramp, tau):
    """Time at which a ramp from 0 to 1 over `ramp` seconds through one pole tau reaches level."""
    def rise(time):
        if time <= ramp:
            return (time - tau * (1.0 - math.exp(-time / tau))) / ramp
        return 1.0 - tau / ramp * (math.exp(-(time - ramp) / tau) - math.exp(-time / tau))
    return brentq(lambda time: rise(time) - level, 0.0, ramp + 60.0 * tau, xtol=1e-22, rtol=1e-14)


def linear_tables(resistance, ramp, header, loads=np.geomspace(5 * FF, 1e-12, 41)):
    """Rise tables of an ideal ramp behind a resistance, the driver of the second-review decks, with the
    input taken as the same ramp."""
    levels = Levels.of(Thresholds.from_header(header), "rise")
    reach = ramp * header.input_threshold_pct_rise / 100.0
    delays, slews = [], []
    for load in loads:
        tau = resistance * load
        delays.append((pole_crossing(levels.delay, ramp, tau) - reach) / header.time_unit)
        slews.append((pole_crossing(levels.upper, ramp, tau) - pole_crossing(levels.lower, ramp, tau))
                     / levels.derate / header.time_unit)
    axis = [load / header.capacitance_unit for load in loads]
    slews_in = [ramp / header.time_unit, 2 * ramp / header.time_unit]
    return ArcTables.of(Table(slews_in, axis, [delays, delays]), Table(slews_in, axis, [slews, slews]), "rise",
                        header)


def review_deck(tmp_path, rwire, stop, thresholds):
    """ngspice on the second-review pi net: a 1 ps ramp of 1 V through 1 kohm into 0.1 pF, rwire, 0.1 pF."""
    levels = Levels.of(thresholds, "rise")
    deck = tmp_path / "pi.sp"
    deck.write_text(REVIEW_DECK.read_text().replace("{rwire}", rwire).replace("{stop}", stop)
                    .replace("{raw}", "pi.raw"))
    run_ngspice(deck)
    waves = read_raw(tmp_path / "pi.raw")
    time = waves["time"]
    reach = crossing(time, waves["v(drive)"], thresholds.input_rise, True)
    figures = {}
    for pin, node in (("driver", "v(near)"), ("far", "v(far)")):
        delay, lower, upper = (crossing(time, waves[node], level, True)
                               for level in (levels.delay, levels.lower, levels.upper))
        figures[pin] = driver.PinFigure(delay - reach, (upper - lower) / levels.derate)
    return figures


# LEVELS AND UNITS

def test_fall_levels_are_shares_of_the_swing_from_the_high_rail(header):
    changed = dataclasses.replace(header, output_threshold_pct_fall=40.0, slew_lower_threshold_pct_fall=30.0,
                                  slew_upper_threshold_pct_fall=70.0, slew_derate_from_library=0.6)
    levels = Levels.of(Thresholds.from_header(changed), "fall")
    assert (levels.delay, levels.lower, levels.upper, levels.derate) == close((0.6, 0.3, 0.7, 0.6))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("changes", [{}, {"output_threshold_pct_rise": 40.0, "output_threshold_pct_fall": 60.0,
                                          "slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
                                          "slew_lower_threshold_pct_fall": 30.0, "slew_upper_threshold_pct_fall": 70.0,
                                          "slew_derate_from_library": 0.6}])
def test_lumped_net_gives_the_table_at_its_capacitance(header, edge, changes):
    # Whatever thresholds the header gives, the fitted source must meet the table at the load itself
    _, _, arcs = arc_tables(BUF_8, "A", "X", edge, "kit")
    (_, tables), = arcs
    tables = dataclasses.replace(tables, thresholds=Thresholds.from_header(dataclasses.replace(header, **changes)))
    load = 123.4 * FF
    model = drive(tables, SLEW, nets.lumped(load))
    delay, slew = tables.at(SLEW, load)
    assert model.pi is None and model.ceff == load and model.iterations == 0
    for pin in ("driver", "far"):
        assert (model.pins[pin].delay, model.pins[pin].slew) == (close(delay), close(slew))


def test_library_units_do_not_change_the_figures(own):
    # The same tables written in ps and fF
    scaled = dataclasses.replace(
        own, delay=Table([value * 1e3 for value in own.delay.index_1], [value * 1e3 for value in own.delay.index_2],
                         [[value * 1e3 for value in row] for row in own.delay.values]),
        slew=Table([value * 1e3 for value in own.slew.index_1], [value * 1e3 for value in own.slew.index_2],
                   [[value * 1e3 for value in row] for row in own.slew.values]),
        time_unit=1e-12, capacitance_unit=1e-15)
    net = nets.ladder(2e3, 300 * FF)
    first, second = drive(own, SLEW, net), drive(scaled, SLEW, net)
    assert first.ceff == close(second.ceff)
    for pin in ("driver", "far"):
        assert (first.pins[pin].delay, first.pins[pin].slew) == (close(second.pins[pin].delay),
                                                                 close(second.pins[pin].slew))


# EXACT RESPONSE

def sampled_response(net, resistance, ramp, times):
    """Node voltages by the matrix exponential of x' = A x + B u, exact for a straight u between samples."""
    nodes = net.nodes()
    index = {node: number for number, node in enumerate(nodes)}
    count = len(nodes)
    conductance = np.zeros((count, count))
    for near, node, value in net.resistors:
        first, second = index[near], index[node]
        conductance[[first, second], [first, second]] += 1.0 / value
        conductance[first, second] -= 1.0 / value
        conductance[second, first] -= 1.0 / value
    conductance[0, 0] += 1.0 / resistance
    capacitance = np.zeros(count)
    for node, value in net.capacitors:
        capacitance[index[node]] += value
    matrix = -conductance / capacitance[:, None]
    gain = np.zeros(count)
    gain[0] = 1.0 / (resistance * capacitance[0])
    state, values = np.zeros(count), [np.zeros(count)]
    for start, end in zip(times[:-1], times[1:]):
        step = end - start
        source = np.clip(np.array([start, end]) / ramp, 0.0, 1.0)
        block = np.zeros((count + 2, count + 2))
        block[:count, :count] = matrix * step
        block[:count, count] = gain * step
        block[count, count + 1] = 1.0
        moved = expm(block)
        state = moved[:count, :count] @ state + moved[:count, count] * source[0] + \
            moved[:count, count + 1] * (source[1] - source[0])
        values.append(state.copy())
    return np.array(values), index


def test_modal_solution_equals_the_matrix_exponential_on_a_ladder():
    ladder = nets.ladder(5e3, 400 * FF, sections=6)
    net = nets.Net("test", ((nets.DRIVER, 20 * FF),) + ladder.capacitors, ladder.resistors)
    resistance, ramp = 1.5e3, 80 * PS
    times = np.concatenate((np.linspace(0.0, ramp, 9), np.linspace(ramp, 12e-9, 200)[1:]))
    sampled, index = sampled_response(net, resistance, ramp, times)
    response = Response(net, resistance)
    for node in (nets.DRIVER, "3", nets.FAR):
        exact = [response.voltage(node, time, ramp) for time in times]
        assert np.max(np.abs(np.array(exact) - sampled[:, index[node]])) < 1e-9


def test_node_without_capacitance_follows_its_neighbours_at_once():
    # A step through 1 kohm into a node that 2 kohm joins to 1 pF jumps to two thirds at once
    net = nets.Net("test", ((nets.FAR, 1e-12),), ((nets.DRIVER, nets.FAR, 2e3),))
    response = Response(net, 1e3)
    assert response.voltage(nets.DRIVER, 1e-18, 0.0) == close(2.0 / 3.0, rel=1e-6)
    assert response.crossing(nets.DRIVER, 0.5, 0.0) == 0.0
    # Then the far end charges through both resistors, one pole of 3 ns
    assert response.crossing(nets.FAR, 0.5, 0.0) == close(math.log(2) * 3e-9)


def test_time_constants_too_far_apart_fail():
    with pytest.raises(DriverError, match="too far apart to solve"):
        Response(nets.pi(50 * FF, 1e-6, 50 * FF), 1e3)


# SOURCE

@pytest.mark.parametrize("resistance, ramp", [(1e3, 200 * PS), (1e3, 5 * PS), (20e3, 1 * PS)])
def test_source_meets_the_table_at_ceff_and_at_the_anchor(header, resistance, ramp):
    tables = linear_tables(resistance, ramp, header)
    levels = Levels.of(tables.thresholds, "rise")
    load = 180 * FF
    source = driver.source_at(tables, ramp, load, levels)
    anchor = tables.anchor(load)
    for capacitance in (load, anchor):
        response = Response(nets.lumped(capacitance), source.resistance)
        delay, slew = tables.at(ramp, capacitance)
        times = [response.crossing(nets.DRIVER, level, source.ramp) for level in (levels.lower, levels.upper)]
        assert (times[1] - times[0]) / levels.derate == close(slew, rel=1e-6)
        if capacitance == load:
            assert source.start + response.crossing(nets.DRIVER, levels.delay, source.ramp) == close(delay,
                                                                                                   rel=1e-9)


def test_source_of_a_linear_driver_is_that_driver(header):
    source = driver.source_at(linear_tables(1e3, 200 * PS, header), 200 * PS, 180 * FF,
                              Levels.of(Thresholds.from_header(header), "rise"))
    assert source.resistance == close(1e3, rel=1e-4)
    assert source.ramp == close(200 * PS, rel=1e-4)
    assert source.start == pytest.approx(-100 * PS, abs=0.01 * PS)


def test_slew_that_does_not_grow_gives_a_bare_ramp(thresholds):
    levels = Levels.of(thresholds, "rise")
    source = driver.fit_source(100 * PS, 60 * PS, 50 * FF, 60 * PS, 1 * FF, levels)
    ramp = 60 * PS * levels.derate / (levels.upper - levels.lower)
    assert source.resistance == 0.0 and source.ramp == close(ramp)
    assert source.start == close(100 * PS - levels.delay * ramp)


def test_slew_growing_as_the_load_gives_a_step(thresholds):
    levels = Levels.of(thresholds, "rise")
    source = driver.fit_source(100 * PS, 50 * PS, 50 * FF, 1 * PS, 1 * FF, levels)
    assert source.ramp == 0.0
    assert source.resistance == close(50 * PS * levels.derate / (50 * FF * levels.log_band))


def pole_slew(source, capacitance, levels):
    response = Response(nets.lumped(capacitance), source.resistance)
    return (response.crossing(nets.DRIVER, levels.upper, source.ramp)
            - response.crossing(nets.DRIVER, levels.lower, source.ramp)) / levels.derate


@pytest.mark.parametrize("growth", [1.001, 49.9])
def test_slew_growth_just_inside_either_limit_gives_a_ramp_behind_a_resistance(thresholds, growth):
    levels = Levels.of(thresholds, "rise")
    source = driver.fit_source(300 * PS, growth * 20 * PS, 50 * FF, 20 * PS, 1 * FF, levels)
    assert source.ramp > 0.0 and source.resistance > 0.0
    assert pole_slew(source, 50 * FF, levels) == close(growth * 20 * PS, rel=1e-6)
    assert pole_slew(source, 1 * FF, levels) == close(20 * PS, rel=1e-6)


# EFFECTIVE CAPACITANCE

def test_ceff_rises_to_the_total_as_the_resistance_falls(own):
    ceffs = [drive(own, SLEW, nets.pi(100 * FF, resistance, 300 * FF)).ceff
             for resistance in (1e4, 1e3, 1e2, 10.0, 1.0, 1e-3)]
    assert all(later > earlier for earlier, later in zip(ceffs, ceffs[1:]))
    assert ceffs[-1] == close(400 * FF, rel=1e-5)


@pytest.mark.parametrize("shape", ["pi", "ladder"])
@pytest.mark.parametrize("multiple", sweep.FULL_MULTIPLES)
def test_ceff_never_falls_below_the_near_capacitance(own, shape, multiple):
    model = drive(own, SLEW, sweep.study_net(shape, 450 * FF, multiple * 945.7))
    near, _, far = model.pi
    assert near <= model.ceff <= near + far


def test_ceff_at_the_near_capacitance_of_a_shielded_pi(own):
    model = drive(own, SLEW, nets.pi(50 * FF, 1e20, 50 * FF))
    assert model.ceff == close(model.pi[0], rel=1e-12)
    assert model.ceff >= model.pi[0]


def test_ceff_just_above_the_near_capacitance(own):
    model = drive(own, SLEW, nets.pi(50 * FF, 1e9, 50 * FF))
    assert 0.0 < model.ceff / model.pi[0] - 1.0 < 1e-6
    assert model.iterations > 0
    assert model.charge[1] == close(model.charge[0], rel=1e-9)


def test_pi_without_near_capacitance_keeps_ceff_above_zero(own):
    model = drive(own, SLEW, nets.Net("test", ((nets.FAR, 50 * FF),), ((nets.DRIVER, nets.FAR, 1e4),)))
    assert model.pi[0] == 0.0
    assert driver.LOWEST_SHARE * 50 * FF <= model.ceff < 50 * FF


# SINKS

def branches(first, second, order):
    """A hub 100 ohm from the driver with sinks a and b behind first and second ohm, 5 fF each."""
    resistors = [("hub", "a", first), ("hub", "b", second)]
    return nets.Net("tree", (("hub", 2 * FF), ("a", 5 * FF), ("b", 5 * FF)),
                    tuple([(nets.DRIVER, "hub", 100.0)] + resistors[::order]))


@pytest.mark.parametrize("first, second, far", [(3e3, 300.0, "a"), (300.0, 3e3, "b")])
@pytest.mark.parametrize("order", [1, -1])
def test_far_end_is_the_latest_sink(own, first, second, far, order):
    model = drive(own, SLEW, branches(first, second, order), {"a": "a", "b": "b"})
    other = "b" if far == "a" else "a"
    assert model.far == far
    assert model.pins[far].delay > model.pins[other].delay > model.pins["driver"].delay
    assert model.figures()[("far", "delay")] == model.pins[far].delay


def test_net_with_no_sink_fails(own):
    net = nets.Net("test", (("1", 50 * FF),), ((nets.DRIVER, "1", 1e3),))
    with pytest.raises(DriverError, match="the net has no sink"):
        drive(own, SLEW, net)


def test_sink_on_a_node_outside_the_net_fails(own):
    with pytest.raises(DriverError, match="sink u1:A is on node 12, which is not in the net"):
        drive(own, SLEW, nets.ladder(1e3, 50 * FF), {"u1:A": "12"})


# SPEF NETS

def test_routed_net_reports_every_sink(own):
    case, count = spef_net(FIXTURE, "net299", BUF_8, "X")
    model = drive(own, SLEW, case.net, case.sink_nodes)
    assert count == 11 and case.sinks == 5
    assert sorted(model.pins) == sorted(["driver"] + list(case.sink_nodes))
    assert model.far in case.sink_nodes


def test_spef_net_name_that_is_missing_fails():
    with pytest.raises(DriverError, match=f"{FIXTURE} has no net net999 \\(nets _119_/_034_, _119_/_055_, "
                                          "_119_/_058_, _119_/_065_, _119_/_080_ and 6 more\\)"):
        spef_net(FIXTURE, "net999", BUF_8, "X")


def test_garbled_spef_fails_naming_the_line(tmp_path):
    text = FIXTURE.read_text()
    path = tmp_path / "garbled.spef"
    path.write_text(text.replace("1 _119_/_163_:Y _119_/_034_:8 16.8269", "1 _119_/_163_:Y _119_/_034_:8 16.8.269"))
    with pytest.raises(RoutedError, match=f"{path} line 24: a number is not understood"):
        spef_net(path, "net299", BUF_8, "X")


def test_spef_net_with_no_sink_fails():
    with pytest.raises(DriverError, match=f"{NO_SINK}: net stub has no sink"):
        spef_net(NO_SINK, "stub", BUF_8, "X")


@pytest.mark.parametrize("cell, pin, problem", [
    ("sky130_fd_sc_hd__xnor2_1", "X",
     "is driven by sky130_fd_sc_hd__buf_8 rebuffer281:X, not by sky130_fd_sc_hd__xnor2_1"),
    (BUF_8, "Y", "not by output Y of"),
])
def test_spef_net_of_another_driver_fails(cell, pin, problem):
    with pytest.raises(DriverError, match=problem):
        spef_net(FIXTURE, "net299", cell, pin)


def test_study_spef_gives_the_figures_of_its_own_net(own, header, tmp_path):
    net = nets.ladder(4e3, 300 * FF)
    path = tmp_path / "study.spef"
    path.write_text(spef_nets_text("study_top", {"i1": "I", "o1": "O"}, [("o1", "u1:X", net)],
                                   SpefUnits.from_header(header)))
    case, _ = spef_net(path, "o1", BUF_8, "X")
    read_back = drive(own, SLEW, case.net, case.sink_nodes)
    direct = drive(own, SLEW, net)
    assert list(case.sink_nodes) == ["o1"]
    for pin, label in (("driver", "driver"), ("far", "o1")):
        assert read_back.pins[label].delay == close(direct.pins[pin].delay, rel=1e-7)
        assert read_back.pins[label].slew == close(direct.pins[pin].slew, rel=1e-7)


# COMMAND

def test_drive_command_prints_each_step_and_pin(capsys):
    assert cli.main(["drive", "buf_8", "A", "X", "rise", "--slew", "47.3ps", "--spef", str(FIXTURE), "--net",
                     "net299", "--lib", "own"]) == 0
    text = capsys.readouterr().out
    for part in ("positive_unate: A rise to X rise", "pi model C near", "Ceff", "cell_rise at Ceff",
                 "rise_transition at Ceff", "anchor: rise_transition", "source: ramp from", "driver pin X",
                 "_189_:A", "_126_:A_N", "place224:A", "_123_:B1_N", "rebuffer284:A", "far end"):
        assert part in text, part
    assert text.count("far end") == 1


def test_drive_command_prints_each_timing_group_of_the_arc(capsys):
    assert cli.main(["drive", "xnor2_1", "B", "Y", "fall", "--slew", "0.035", "--spef", str(FIXTURE), "--net",
                     "net40"]) == 0
    text = capsys.readouterr().out
    assert "negative_unate: B rise to Y fall" in text and "positive_unate: B fall to Y fall" in text
    assert text.count("pi model C near") == 2


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    return make_copy(tmp_path_factory.mktemp("project") / "copy")


DRIVE = ("drive", "buf_8", "A", "X", "rise", "--slew", "47.3ps")


@pytest.mark.parametrize("args, names", [
    ((*DRIVE, "--spef", "tests/fixtures/gcd_nets.spef", "--net", "net999"), "has no net net999"),
    ((*DRIVE, "--spef", "tests/cases/drive_no_sink.spef", "--net", "stub"), "net stub has no sink"),
    ((*DRIVE, "--spef", "tests/cases/nokit.spef", "--net", "net299"), "tests/cases/nokit.spef is missing"),
    ((*DRIVE, "--spef", "tests/cases/routed_loop.spef", "--net", "result"), "the resistors hold a loop"),
    (("drive", "buf_8", "A", "Y", "rise", "--slew", "47.3ps", "--spef", "tests/fixtures/gcd_nets.spef", "--net",
      "net299"), "no output pin Y"),
    (("drive", "xnor2_1", "A", "Y", "rise", "--slew", "47.3ps", "--spef", "tests/fixtures/gcd_nets.spef", "--net",
      "net299"), "not by output Y"),
    (("drive", "buf_8", "A", "X", "rise", "--slew", "10fF", "--spef", "tests/fixtures/gcd_nets.spef", "--net",
      "net299"), "--slew '10fF'"),
    ((*DRIVE, "--spef", "tests/fixtures/gcd_nets.spef", "--net", "net299", "--corner", "nokit_025C_1v80"),
     "nokit_025C_1v80"),
])
def test_drive_refuses_bad_input(copy, args, names):
    assert_refused(run(copy, *args), copy, names)


def test_drive_refuses_a_garbled_spef(copy, tmp_path):
    path = tmp_path / "garbled.spef"
    path.write_text(FIXTURE.read_text().replace("*D_NET net299 0.0108953", "*D_NET net299"))
    line = assert_refused(run(copy, *DRIVE, "--spef", str(path), "--net", "net299"), copy, str(path))
    assert "a D_NET line needs a name and a total capacitance" in line


# PLAYBACK IN NGSPICE

@pytest.mark.spice
@pytest.mark.parametrize("name, edge", [("pi", "rise"), ("ladder", "rise"), ("ladder", "fall"), ("net299", "rise")])
def test_playback_in_ngspice_gives_the_models_figures(header, thresholds, tmp_path, name, edge):
    _, _, arcs = arc_tables(BUF_8, "A", "X", edge, "own")
    (_, tables), = arcs
    if name == "net299":
        case, _ = spef_net(FIXTURE, name, BUF_8, "X")
        net, sinks = case.net, case.sink_nodes
    else:
        net, sinks = sweep.study_net(name, 450 * FF, 2.0 * 945.7), None
    model = drive(tables, SLEW, net, sinks)
    played = driver.playback(model, net, sinks, header.voltage, thresholds, tmp_path, name)
    assert sorted(played) == sorted(model.pins)
    for label, figure in played.items():
        for quantity in ("delay", "slew"):
            value, reference = getattr(model.pins[label], quantity), getattr(figure, quantity)
            assert within(value, reference, PLAYBACK_RELATIVE, PLAYBACK_ABSOLUTE), (label, quantity, value,
                                                                                    reference)


@pytest.mark.spice
def test_case_1_model_slew_against_ngspice_of_the_linear_circuit(header, thresholds, tmp_path):
    reference = review_deck(tmp_path, "1k", "3n", thresholds)
    model = drive(linear_tables(1e3, 1 * PS, header), 1 * PS, nets.pi(0.1e-12, 1e3, 0.1e-12))

    # One effective capacitance alone: its own slew is a third short
    assert model.lookup[1] / reference["driver"].slew < 0.68
    assert within(model.pins["driver"].slew, reference["driver"].slew, PLAYBACK_RELATIVE, PLAYBACK_ABSOLUTE)
    assert within(model.pins["driver"].delay, reference["driver"].delay, PLAYBACK_RELATIVE, PLAYBACK_ABSOLUTE)
    assert within(model.pins["far"].slew, reference["far"].slew, PLAYBACK_RELATIVE, PLAYBACK_ABSOLUTE)


@pytest.mark.spice
def test_case_3_far_end_within_the_one_pole_bounds(header, thresholds, tmp_path):
    reference = review_deck(tmp_path, "20k", "20n", thresholds)
    model = drive(linear_tables(1e3, 1 * PS, header), 1 * PS, nets.pi(0.1e-12, 20e3, 0.1e-12))
    driver_pin, far = model.pins["driver"], model.pins["far"]

    # Adding the Elmore delay to the driver pin is a third late
    assert (reference["driver"].delay + 20e3 * 0.1e-12) / reference["far"].delay > 1.3
    delay, slew = wire_bounds(driver_pin.slew, 20e3 * 0.1e-12, thresholds, "rise")
    assert delay[0] <= far.delay - driver_pin.delay <= delay[1]
    assert slew[0] <= far.slew <= slew[1]
    assert within(far.delay, reference["far"].delay, PLAYBACK_RELATIVE, PLAYBACK_ABSOLUTE)
    assert within(far.slew, reference["far"].slew, PLAYBACK_RELATIVE, PLAYBACK_ABSOLUTE)


# DESIGN REVIEW FINDING 24

@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="listed miss on signoff/pending (tests:finding-24-shielded-ladder): buf_8 A rising at "
                                       "47.3 ps into a ten-section ladder of 4 pF at 20 driver resistances, "
                                       "the model gives 216.3 ps at the driver pin where ngspice gives 75.4 ps "
                                       "(+187%)")
def test_finding_24_driver_pin_of_a_shielded_ladder(tmp_path):
    run_sweep = sweep.Sweep([BUF_8], workers=1, selection=sweep.Selection(arcs=((BUF_8, "A", "rise"),)))
    arc = next(iter(run_sweep.arcs.values()))
    slew = arc.slews()[0]
    resistance = sweep.driver_resistance(arc.tables[("own", "slew")], slew, arc.max_capacitance,
                                         run_sweep.thresholds, arc.output_edge, run_sweep.time_unit,
                                         run_sweep.capacitance_unit)
    capacitance = 4e-12
    point = sweep.SweepPoint(arc.name, slew, capacitance / (arc.max_capacitance * run_sweep.capacitance_unit),
                             capacitance, "ladder", 20.0, 20.0 * resistance, resistance)
    run_sweep.run_dir, run_sweep.points = tmp_path, [point]
    run_sweep.simulate([0], "finding24")
    assert 20.0 * resistance == pytest.approx(18.9e3, rel=0.01)
    assert point.driver_delay == pytest.approx(75.3 * PS, rel=0.01)

    tables = ArcTables.of(arc.tables[("own", "delay")], arc.tables[("own", "slew")], arc.output_edge,
                          run_sweep.header)
    model = drive(tables, slew * run_sweep.time_unit, point.net)
    assert within(model.pins["driver"].delay, point.driver_delay, GATE_RELATIVE, GATE_ABSOLUTE), \
        (model.pins["driver"].delay, point.driver_delay)
