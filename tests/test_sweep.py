import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from ipolate import decks, nets
from ipolate.measure import Thresholds
from ipolate.model import Table
from ipolate.spice import read_raw, run_ngspice
from ipolate.sweep import (SAMPLE, Selection, SweepError, driver_resistance, multiples, study_arcs,
                           study_net)

REPO = Path(__file__).resolve().parent.parent
NETLISTS = REPO / "build" / "extracted"
CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__xnor2_1"
CAPACITANCE = 20e-15
RESISTANCE = 5e3

# Slew band 20 to 80 % on the rise and 30 to 70 % on the fall
THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.3, 0.7, 1.0)

# Slew table in ns over ns and pF. Over the last load interval the slope is 4 ns/pF at slew 0.1 and
# 3 ns/pF at slew 1.0, so 3.5 ns/pF halfway between them.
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
    with pytest.raises(SweepError, match="unknown net shape star"):
        study_net("star", CAPACITANCE, RESISTANCE)


# DRIVER RESISTANCE

def test_driver_resistance_from_the_last_load_interval():
    resistance = driver_resistance(SLEW_TABLE, 0.55, THRESHOLDS, "rise", 1e-9, 1e-12)
    assert resistance == pytest.approx(3.5 / math.log(4) * 1000, rel=1e-9)


def test_fall_uses_the_fall_slew_band():
    resistance = driver_resistance(SLEW_TABLE, 0.1, THRESHOLDS, "fall", 1e-9, 1e-12)
    assert resistance == pytest.approx(4 / math.log(0.7 / 0.3) * 1000, rel=1e-9)


def test_driver_resistance_undoes_the_slew_derate():
    # Under a derate of 0.5 a table slew is twice the threshold time, so the same table means half the resistance.
    thresholds = dataclasses.replace(THRESHOLDS, derate=0.5)
    resistance = driver_resistance(SLEW_TABLE, 0.55, thresholds, "rise", 1e-9, 1e-12)
    assert resistance == pytest.approx(0.5 * 3.5 / math.log(4) * 1000, rel=1e-9)


def test_slew_falling_over_the_last_interval_fails():
    table = Table(SLEW_TABLE.index_1, SLEW_TABLE.index_2,
                  [[0.01, 0.04, 0.03], [0.02, 0.05, 0.04], [0.2, 0.25, 0.24]])
    with pytest.raises(SweepError, match="falls over its last load interval"):
        driver_resistance(table, 0.55, THRESHOLDS, "rise", 1e-9, 1e-12)


# ARCS OF THE KIT

needs_netlists = pytest.mark.skipif(not (NETLISTS / f"{CELL}.spice").is_file(),
                                    reason=f"no {CELL}.spice in build/extracted; run 'ipolate extract xnor2_1'")


@needs_netlists
def test_selection_of_an_arc_the_cell_lacks_fails():
    selection = Selection(arcs=((CELL, "C", "rise"),))
    with pytest.raises(SweepError, match=f"no such arc to sweep: {CELL} C rise"):
        study_arcs(["xnor2_1"], CORNER, selection=selection)


@needs_netlists
def test_sample_selection_gives_only_its_arcs():
    found = study_arcs(["buf_8", "xnor2_1"], CORNER, selection=SAMPLE)
    assert {(arc.cell, arc.related_pin, arc.input_edge) for arc in found} == set(SAMPLE.arcs)
    assert sorted(arc.name for arc in found) == ["buf_8 A rise to X rise", "xnor2_1 B fall to Y fall",
                                                 "xnor2_1 B fall to Y rise"]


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
