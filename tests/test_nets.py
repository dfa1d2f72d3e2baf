import math

import pytest

from ipolate.timing.nets import DRIVER, NetError, ladder, lumped, pi

PI_NET = (2e-15, 2e3, 5e-15)            # C near, R, C far
LADDER = (5e3, 20e-15)                  # R, C of the whole line, ten sections


def close(expected, rel=1e-12, abs=0.0):
    # pytest.approx keeps an absolute tolerance of 1e-12 unless told otherwise, and that
    # passes any pair of femtofarads, so pass abs explicitly.
    return pytest.approx(expected, rel=rel, abs=abs)


# MOMENTS AND PI MODEL

def test_pi_net_moments():
    # y1 = Cn + Cf, y2 = -R Cf^2, y3 = R^2 Cf^3
    assert pi(*PI_NET).admittance_moments() == close((7e-15, -2e3 * 25e-30, 4e6 * 125e-45))


def test_pi_net_gives_its_own_pi_back():
    assert pi(*PI_NET).pi_model() == close(PI_NET)


def test_single_rc_section():
    net = ladder(3e3, 4e-15, sections=1)
    assert net.admittance_moments() == close((4e-15, -3e3 * 16e-30, 9e6 * 64e-45))
    near, resistance, far = net.pi_model()
    assert near == close(0.0, abs=1e-24)
    assert (resistance, far) == close((3e3, 4e-15))


def test_ten_section_ladder_moments():
    # Sections of r = 500 ohm and c = 2 fF. The Elmore delay of node k is r c k (21 - k) / 2, so
    # y2 = -r c^2 (1^2 + ... + 10^2) = -385 r c^2 and y3 = c sum of (Elmore delay)^2 = 17017 r^2 c^3.
    r, c = 500.0, 2e-15
    assert ladder(*LADDER).admittance_moments() == close((10 * c, -385 * r * c * c, 17017 * r * r * c ** 3))


def test_ten_section_ladder_pi_model():
    # From the moments above: C far = y2^2 / y3 = 148225 / 17017 c, R = -y3^2 / y2^3 = 17017^2 / 385^3 r.
    # A tolerance of 1e-9 leaves no room for a factor of 2 in R or C.
    r, c = 500.0, 2e-15
    far = 148225 / 17017 * c
    expected = (10 * c - far, 17017 ** 2 / 385 ** 3 * r, far)
    assert ladder(*LADDER).pi_model() == close(expected, rel=1e-9)
    assert expected == close((2.5792e-15, 2537.19, 17.4208e-15), rel=1e-4)


def test_fine_ladder_nears_the_continuous_line():
    # The pi model of a distributed line is C/6, 12R/25, 5C/6; C near of 500 sections is 0.5 % low.
    resistance, capacitance = LADDER
    expected = (capacitance / 6, 12 * resistance / 25, 5 * capacitance / 6)
    assert ladder(resistance, capacitance, sections=500).pi_model() == close(expected, rel=0.01)


def test_ladder_of_two_thousand_sections_gives_a_pi_model():
    resistance, capacitance = LADDER
    expected = (capacitance / 6, 12 * resistance / 25, 5 * capacitance / 6)
    assert ladder(resistance, capacitance, sections=2000).pi_model() == close(expected, rel=0.01)


def test_lumped_net_is_all_c_far():
    net = lumped(6.96e-15)
    assert net.admittance_moments() == (6.96e-15, 0.0, 0.0)
    assert net.pi_model() == (0.0, 0.0, 6.96e-15)


# SHAPES

def test_shape_totals():
    assert (lumped(6.96e-15).total_capacitance, lumped(6.96e-15).total_resistance) == (6.96e-15, 0.0)
    assert (pi(*PI_NET).total_capacitance, pi(*PI_NET).total_resistance) == close((7e-15, 2e3))
    assert (ladder(*LADDER).total_capacitance, ladder(*LADDER).total_resistance) == close((20e-15, 5e3))


@pytest.mark.parametrize("shape, values", [
    (lumped, (-1e-15,)),
    (lumped, (math.nan,)),
    (pi, (-2e-15, 2e3, 5e-15)),
    (pi, (2e-15, -2e3, 5e-15)),
    (pi, (2e-15, 2e3, math.inf)),
    (pi, (2e-15, math.nan, 5e-15)),
    (ladder, (-5e3, 20e-15)),
    (ladder, (5e3, math.inf)),
    (ladder, (math.nan, 20e-15)),
])
def test_negative_or_non_finite_value_is_refused(shape, values):
    with pytest.raises(NetError, match="finite values of zero or more"):
        shape(*values)


@pytest.mark.parametrize("sections", [0, -1])
def test_ladder_without_sections_is_refused(sections):
    with pytest.raises(NetError, match="at least one section"):
        ladder(*LADDER, sections=sections)


# SPICE ELEMENTS

def test_lumped_spice_lines():
    assert lumped(6.96e-15).spice_lines("y", "load") == ["Vw1 y load 0", "Cw1 y 0 6.96e-15"]


def test_pi_spice_lines():
    assert pi(*PI_NET).spice_lines("y", "load") == ["Rw1 y load 2000", "Cw1 y 0 2e-15", "Cw2 load 0 5e-15"]


def test_ladder_spice_lines():
    lines = ladder(*LADDER).spice_lines("y", "load")
    nodes = ["y"] + [f"w_{k}" for k in range(1, 10)] + ["load"]
    resistors = [line.split() for line in lines if line.startswith("R")]
    capacitors = [line.split() for line in lines if line.startswith("C")]
    assert len(lines) == 20
    assert [tuple(fields[1:3]) for fields in resistors] == list(zip(nodes[:-1], nodes[1:]))
    assert [fields[3] for fields in resistors] == ["500"] * 10
    assert [fields[1] for fields in capacitors] == nodes[1:]
    assert [fields[2:] for fields in capacitors] == [["0", "2e-15"]] * 10


def test_zero_resistor_becomes_a_zero_volt_source():
    assert pi(1e-15, 0.0, 3e-15).spice_lines("y", "load", prefix="n") == [
        "Vn1 y load 0", "Cn1 y 0 1e-15", "Cn2 load 0 3e-15"]


# ELMORE DELAY

def test_pi_net_elmore_is_r_times_c_far():
    _, resistance, far = PI_NET
    assert pi(*PI_NET).elmore() == close(resistance * far)


def test_ten_section_ladder_elmore_is_0_55_rc():
    # Node k of the L ladder sees (11 - k) C/10 beyond its resistor of R/10, so the far end sums 55 R C / 100.
    resistance, capacitance = LADDER
    assert ladder(*LADDER).elmore() == close(0.55 * resistance * capacitance)


def test_lumped_net_has_no_elmore_delay():
    assert lumped(6.96e-15).elmore() == 0.0


def test_inner_ladder_node_elmore():
    # r c k (21 - k) / 2 with r = 500 ohm and c = 2 fF, at node 3
    assert ladder(*LADDER).elmore("3") == close(500.0 * 2e-15 * 27)


def test_driver_pin_has_no_elmore_delay():
    assert ladder(*LADDER).elmore(DRIVER) == 0.0


def test_elmore_of_an_unknown_node_fails():
    with pytest.raises(NetError, match="node 10 is not in the net"):
        ladder(*LADDER).elmore("10")


# ELEMENT VALUES FOR ALTER

@pytest.mark.parametrize("net", [lumped(6.96e-15), pi(*PI_NET), ladder(*LADDER), pi(1e-15, 0.0, 3e-15)],
                         ids=["lumped", "pi", "ladder", "pi_short"])
def test_element_values_name_the_spice_elements(net):
    # ngspice lowercases element names, and alter lines take them lowercased
    lines = [line.split() for line in net.spice_lines("y", "load", prefix="n")]
    assert [name for name, _ in net.element_values(prefix="n")] == [fields[0].lower() for fields in lines]
    assert [value for _, value in net.element_values(prefix="n")] == [float(fields[3]) for fields in lines]


def test_zero_ohm_resistor_is_a_v_element():
    assert lumped(6.96e-15).element_values() == [("vw1", 0.0), ("cw1", 6.96e-15)]
