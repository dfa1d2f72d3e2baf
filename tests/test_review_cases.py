import math

import numpy as np
import pytest

from ipolate.characterise.measure import crossing
from ipolate.spice import read_raw, run_ngspice

DRIVER_OHMS = 1e3


def simulate(tmp_path, rwire, stop):
    text = open("tests/cases/review_pi_net.sp").read()
    deck = tmp_path / "pi.sp"
    deck.write_text(text.replace("{rwire}", rwire).replace("{stop}", stop).replace("{raw}", "pi.raw"))
    run_ngspice(deck)
    return read_raw(tmp_path / "pi.raw")


@pytest.mark.spice
def test_case_1_ceff_at_the_delay_threshold_gives_a_short_slew(tmp_path):
    waves = simulate(tmp_path, "1k", "3n")
    time, near = waves["time"], waves["v(near)"]
    t20, t50, t80 = (crossing(time, near, level, True) for level in (0.2, 0.5, 0.8))
    assert (t20, t50, t80) == pytest.approx((25.2e-12, 106.0e-12, 336.7e-12), rel=0.03, abs=0)

    # charge through the driver up to the 50% crossing, over half the swing
    upto = time <= t50
    charge = -np.trapezoid(waves["i(vstep)"][upto], time[upto])
    ceff = charge / 0.5
    ceff_slew = DRIVER_OHMS * ceff * math.log(4)
    assert ceff == pytest.approx(0.153e-12, rel=0.05, abs=0)
    assert ceff_slew / (t80 - t20) < 0.95


@pytest.mark.spice
def test_case_3_elmore_far_end_is_a_third_late(tmp_path):
    waves = simulate(tmp_path, "20k", "20n")
    time = waves["time"]
    near = crossing(time, waves["v(near)"], 0.5, True)
    far = crossing(time, waves["v(far)"], 0.5, True)
    assert near == pytest.approx(0.071e-9, rel=0.05, abs=0)
    assert far == pytest.approx(1.556e-9, rel=0.03, abs=0)
    elmore = near + 20e3 * 0.1e-12
    assert elmore / far - 1 > 0.05
