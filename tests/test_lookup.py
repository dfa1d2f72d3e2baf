import json
import math
import os
from pathlib import Path

import pytest

from ipolate.liberty.read import kit_table, read_cell
from ipolate.lookup import bilinear, interpolate
from ipolate.model import Table

CASES = Path(__file__).parent / "cases"
LOAD_FIRST = CASES / "lookup_load_first.lib"


@pytest.fixture
def table():
    fields = json.loads((CASES / "measure_lookup_3x3.json").read_text())
    return Table(fields["index_1"], fields["index_2"], fields["values"])


# HAND VALUES
# index_1 (slew) 0.1 0.3 0.7, index_2 (load) 1 2 4, corners 1.0 2.6 3.5 6.3. Each value is
# (1-u)(1-v) v00 + u(1-v) v10 + (1-u)v v01 + uv v11 with u, v the shares of the bracketing intervals.

@pytest.mark.parametrize("slew, load, expected", [
    (0.2, 3.0, 2.7),          # u 0.5 in the first slew interval, v 0.5 in the last load interval
    (0.6, 1.5, 3.55),         # u 0.75 in the last slew interval, v 0.5 in the first load interval
    (0.9, 5.0, 8.55),         # above both ends: u 1.5, v 1.5 on the last intervals
    (0.0, 0.5, 0.3),          # below both: u -0.5, v -0.5 on the first intervals
    (0.9, 0.5, 3.75),         # above in slew, below in load
    (0.0, 5.0, 2.4),          # below in slew, above in load
])
def test_lookup_off_the_grid_and_beyond_it_matches_hand_values(table, slew, load, expected):
    assert bilinear(table, slew, load) == pytest.approx(expected, rel=1e-12)


def test_lookup_gives_its_bracket_and_weights(table):
    result = interpolate(table, 0.6, 1.5)

    assert (result.i, result.j) == (1, 0)
    assert result.u == pytest.approx(0.75) and result.v == pytest.approx(0.5)
    assert result.slews == (0.3, 0.7) and result.loads == (1.0, 2.0)
    assert result.corners == ((2.0, 2.7), (3.5, 4.4))


@pytest.mark.parametrize("slew, load", [(math.nan, 1.0), (0.2, math.inf)])
def test_lookup_at_a_point_that_is_not_finite_fails(table, slew, load):
    with pytest.raises(ValueError, match="not a finite point"):
        bilinear(table, slew, load)


# TEMPLATE ORDER

def test_table_whose_template_puts_load_first_is_read_slew_first():
    cell = read_cell(LOAD_FIRST, "case_buf")
    fall = kit_table(cell, None, "X", "A", "cell_fall")

    assert fall.index_1 == [0.01, 0.1, 1.0]
    assert fall.index_2 == [0.001, 0.004, 0.016, 0.064]
    assert fall.values[0] == [0.040, 0.058, 0.121, 0.372]
    # slew 0.055 is u 0.5 of 0.01-0.1, load 0.04 is v 0.5 of 0.016-0.064
    assert bilinear(fall, 0.055, 0.04) == pytest.approx((0.121 + 0.372 + 0.153 + 0.405) / 4, rel=1e-12)


# KIT TABLE AT ONE POINT

def test_kit_xnor2_1_b_fall_at_10_ps_and_6_96_ff_is_64_5_ps():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    cell = read_cell(path, "sky130_fd_sc_hd__xnor2_1")
    fall = kit_table(cell, None, "Y", "B", "cell_fall", "negative_unate")
    rise = kit_table(cell, None, "Y", "B", "cell_rise", "negative_unate")

    # 10 ps is the first slew breakpoint; 6.96 fF lies 0.14095 of the way from 5.89873 to 13.4283 fF,
    # between 58.956 and 98.476 ps
    hand = 0.058956 + (0.00696 - 0.00589873) / (0.0134283 - 0.00589873) * (0.098476 - 0.058956)
    assert hand == pytest.approx(0.064526, abs=1e-6)
    assert bilinear(fall, 0.010, 0.00696) == pytest.approx(hand, rel=1e-4)
    assert bilinear(rise, 0.010, 0.00696) == pytest.approx(0.178157, rel=1e-4)
