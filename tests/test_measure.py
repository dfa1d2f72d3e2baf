import math

import numpy as np
import pytest

from ipolate.characterise.measure import (MeasureError, Thresholds, crossing, measure_edge, output_slew, ramp,
                                          waveform_seconds, window_integral)
from ipolate.kit import Kit
from ipolate.liberty.read import header_from_group, read_header

VDD = 1.8
RC = 1e-9
STEP_AT = 0.1e-9           # s, ideal input step
RAMP_START = 0.05e-9
CORNER = "tt_025C_1v80"


def thresholds(derate=1.0):
    return Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, derate)


def rc_step(edge, samples=200_001, end=10 * RC):
    time = np.linspace(0.0, STEP_AT + end, samples)
    after = time >= STEP_AT
    charge = np.where(after, 1 - np.exp(-(time - STEP_AT) / RC), 0.0)
    if edge == "rise":
        return time, np.where(after, VDD, 0.0), VDD * charge
    return time, np.where(after, 0.0, VDD), VDD * (1 - charge)


def within(value, expected, share=0.01):
    return abs(value - expected) <= share * abs(expected)


@pytest.fixture(scope="module")
def kit_header():
    return header_from_group(read_header(Kit().liberty(CORNER)))


# RC STEP AGAINST THE HAND CALCULATION

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_step_gives_rc_ln2_delay_and_rc_ln4_slew(edge):
    time, vin, vout = rc_step(edge)
    result = measure_edge(time, vin, vout, VDD, thresholds(), edge, edge, RAMP_START)
    assert result.settled
    assert within(result.delay, RC * math.log(2)), result.delay
    assert within(result.slew, RC * math.log(4)), result.slew


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_step_is_not_off_by_a_factor_of_two(edge):
    time, vin, vout = rc_step(edge)
    result = measure_edge(time, vin, vout, VDD, thresholds(), edge, edge, RAMP_START)
    for wrong in (2, 0.5):
        assert not within(result.delay, wrong * RC * math.log(2))
        assert not within(result.slew, wrong * RC * math.log(4))


def test_crossing_and_slew_on_the_rising_response():
    time, _, vout = rc_step("rise")
    assert within(crossing(time, vout, 0.5 * VDD, True) - STEP_AT, RC * math.log(2))
    assert within(crossing(time, vout, 0.2 * VDD, True) - STEP_AT, RC * math.log(1 / 0.8))
    assert within(output_slew(time, vout, VDD, "rise", thresholds(), RAMP_START), RC * math.log(4))


def test_crossing_ignores_the_other_direction():
    time, _, vout = rc_step("rise")
    assert crossing(time, vout, 0.5 * VDD, False) is None


def test_crossing_before_the_search_start_is_ignored():
    time, _, vout = rc_step("rise")
    assert crossing(time, vout, 0.5 * VDD, True, start=STEP_AT + RC) is None


@pytest.mark.parametrize("actual, measured_as", [("fall", "rise"), ("rise", "fall")])
def test_swapped_output_edge_is_not_measured(actual, measured_as):
    time, vin, vout = rc_step(actual)
    result = measure_edge(time, vin, vout, VDD, thresholds(), actual, measured_as, RAMP_START)
    assert not result.settled
    assert math.isnan(result.delay) and math.isnan(result.slew)


@pytest.mark.parametrize("actual, measured_as", [("fall", "rise"), ("rise", "fall")])
def test_swapped_input_edge_fails(actual, measured_as):
    time, vin, vout = rc_step(actual)
    with pytest.raises(MeasureError, match=f"input never crosses its {measured_as} threshold"):
        measure_edge(time, vin, vout, VDD, thresholds(), measured_as, actual, RAMP_START)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_derate_of_half_doubles_the_slew(edge):
    time, vin, vout = rc_step(edge)
    full = measure_edge(time, vin, vout, VDD, thresholds(1.0), edge, edge, RAMP_START)
    half = measure_edge(time, vin, vout, VDD, thresholds(0.5), edge, edge, RAMP_START)
    assert half.slew == pytest.approx(2 * full.slew, rel=1e-12, abs=0)
    assert half.delay == full.delay


def test_kit_header_gives_the_thresholds_of_these_tests(kit_header):
    assert Thresholds.from_header(kit_header) == thresholds()


# NEGATIVE DELAY

def test_output_crossing_before_the_input_gives_a_negative_delay():
    time = np.linspace(0.0, 3e-9, 300_001)
    vin = VDD * np.clip((time - 0.1e-9) / 2e-9, 0.0, 1.0)             # 50 % at 1.1 ns
    tau = 0.2e-9
    vout = np.where(time < 0.5e-9, VDD, VDD * np.exp(-(time - 0.5e-9) / tau))
    result = measure_edge(time, vin, vout, VDD, thresholds(), "rise", "fall", 0.1e-9)

    assert result.settled
    expected = 0.5e-9 + tau * math.log(2) - 1.1e-9                     # -0.4614 ns
    assert result.delay < 0
    assert within(result.delay, expected), result.delay
    assert within(result.slew, tau * math.log(4))


# MISSING CROSSINGS AND SETTLING

def test_output_already_at_its_final_rail_fails():
    time, vin, _ = rc_step("rise")
    with pytest.raises(MeasureError, match="no rise crossing after the ramp start"):
        measure_edge(time, vin, np.full_like(time, VDD), VDD, thresholds(), "rise", "rise", RAMP_START)


def test_output_crossing_only_before_the_ramp_start_fails():
    time, vin, vout = rc_step("rise")
    late_start = STEP_AT + 5 * RC
    vin = np.where(time >= late_start + RC, VDD, 0.0)
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure_edge(time, vin, vout, VDD, thresholds(), "rise", "rise", late_start)


def test_output_that_never_moves_fails_at_once():
    time, vin, _ = rc_step("rise")
    with pytest.raises(MeasureError, match="never leaves its starting rail"):
        measure_edge(time, vin, np.zeros_like(time), VDD, thresholds(), "rise", "rise", RAMP_START)


def test_output_still_moving_is_unsettled():
    time, vin, _ = rc_step("rise")
    vout = np.clip((time - STEP_AT) / 4e-9, 0.0, 1.0) * VDD * 0.5
    result = measure_edge(time, vin, vout, VDD, thresholds(), "rise", "rise", RAMP_START)
    assert not result.settled


def ramp_to(final, edge):
    time = np.linspace(0.0, 2e-9, 20_001)
    vin = np.where(time >= STEP_AT, VDD, 0.0) if edge == "rise" else np.where(time >= STEP_AT, 0.0, VDD)
    share = np.clip((time - STEP_AT) / 1e-9, 0.0, 1.0)
    start = 0.0 if edge == "rise" else VDD
    vout = start + (final - start) * share
    return time, vin, vout


@pytest.mark.parametrize("edge, final, settled", [
    ("rise", 0.979 * VDD, False),
    ("rise", 0.981 * VDD, True),
    ("fall", 0.021 * VDD, False),
    ("fall", 0.019 * VDD, True),
])
def test_settled_limit_is_two_percent_of_the_swing(edge, final, settled):
    time, vin, vout = ramp_to(final, edge)
    result = measure_edge(time, vin, vout, VDD, thresholds(), edge, edge, RAMP_START)
    assert result.settled is settled
    assert math.isnan(result.delay) is not settled


# INPUT RAMP

def pwl_crossing(points, level, rising):
    times, volts = zip(*points)
    return crossing(np.array(times), np.array(volts), level, rising)


@pytest.mark.parametrize("derate", [1.0, 0.5])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_straight_ramp_puts_the_slew_points_slew_times_derate_apart(edge, derate):
    slew = 0.2e-9
    points = ramp(slew, VDD, edge, thresholds(derate), start=RAMP_START)
    assert points[0] == (RAMP_START, 0.0 if edge == "rise" else VDD)
    rising = edge == "rise"
    first, second = (0.2, 0.8) if rising else (0.8, 0.2)
    apart = pwl_crossing(points, second * VDD, rising) - pwl_crossing(points, first * VDD, rising)
    assert apart == pytest.approx(slew * derate, rel=1e-9, abs=0)


def kit_waveform(header):
    return waveform_seconds(header)


@pytest.mark.parametrize("slew", [5e-12, 0.01e-9, 0.1e-9, 1.5e-9, 3e-9])
def test_kit_waveform_full_swing_is_slew_over_0_6(kit_header, slew):
    points = ramp(slew, VDD, "rise", Thresholds.from_header(kit_header), kit_waveform(kit_header), RAMP_START)
    assert points[0][0] == pytest.approx(RAMP_START, abs=1e-18)
    assert points[-1][1] == pytest.approx(VDD)
    assert points[-1][0] - points[0][0] == pytest.approx(slew / 0.6, rel=1e-5, abs=0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_kit_waveform_and_straight_ramp_agree(kit_header, edge):
    slew = 0.2e-9
    kit_thresholds = Thresholds.from_header(kit_header)
    shaped = ramp(slew, VDD, edge, kit_thresholds, kit_waveform(kit_header), RAMP_START)
    straight = ramp(slew, VDD, edge, kit_thresholds, start=RAMP_START)
    rising = edge == "rise"
    for level in (0.2, 0.5, 0.8):
        assert pwl_crossing(shaped, level * VDD, rising) == \
            pytest.approx(pwl_crossing(straight, level * VDD, rising), rel=1e-5, abs=0)


# CHARGE OVER A WINDOW

def test_window_integral_of_a_ramp_between_samples():
    time = np.linspace(0.0, 1.0, 11)
    current = 2.0 * time                        # integral from a to b is b^2 - a^2
    assert window_integral(time, current, 0.25, 0.85) == pytest.approx(0.85 ** 2 - 0.25 ** 2, rel=1e-12)
    assert window_integral(time, current, 0.0, 1.0) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("start, end, problem", [
    (0.5, 0.5, "empty"), (0.6, 0.4, "empty"), (math.nan, 0.5, "not finite"),
    (-1e-9, 0.5, "outside the run"), (0.5, 1.0 + 1e-9, "outside the run"),
])
def test_window_integral_outside_or_empty_fails(start, end, problem):
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match=problem):
        window_integral(time, np.ones_like(time), start, end)
