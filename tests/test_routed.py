import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ipolate.study.errors import METHODS, PINS, QUANTITIES, Knee
from ipolate.study.report import COMPARED_METHODS, routed_lines, routed_rows, routed_worst_lines
from ipolate.study.sweep import SweepPoint
from ipolate.timing.nets import FAR
from ipolate.timing.routed import (RoutedError, RoutedNet, driven_by, fixture_text, path_resistance, pin_capacitances,
                                   read_spef, select, study_case, tree, write_fixture)

TESTS = Path(__file__).parent
SMALL = TESTS / "cases" / "routed_small.spef"
FIXTURE = TESTS / "fixtures" / "gcd_nets.spef"
STUDIED = {"sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__o21ai_4"}
FF = 1e-15
PS = 1e-12


def close(expected, rel=1e-9):
    # Without abs=0 pytest.approx takes any two femtofarads or picoseconds as equal
    return pytest.approx(expected, rel=rel, abs=0.0)


def garbled(tmp_path, old, new):
    text = SMALL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "garbled.spef"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def small():
    return read_spef(SMALL)


@pytest.fixture(scope="module")
def gcd():
    return read_spef(FIXTURE)


# READER

def test_names_are_restored_from_the_name_map(small):
    assert sorted(small) == ["core/_07_", "result"]
    assert [pin for pin, _, _ in small["result"].pins] == ["core/_12_:X", "core/_30_:A", "result"]
    assert small["result"].resistors[0][:2] == ("core/_12_:X", "result:1")


def test_kohm_and_ff_are_applied(small):
    net = small["result"]
    assert net.resistors[1] == ("result:1", "core/_30_:A", close(200.0))
    assert net.capacitance["core/_30_:A"] == close(0.4 * FF)
    assert net.total == close(2.5 * FF)


def test_ohm_and_pf_are_applied(tmp_path):
    path = garbled(tmp_path, "*C_UNIT 1 FF\n*R_UNIT 1 KOHM", "*C_UNIT 1 PF\n*R_UNIT 1 OHM")
    net = read_spef(path)["result"]
    assert net.resistors[1][2] == close(0.2)
    assert net.capacitance["core/_30_:A"] == close(0.4e-12)


def test_coupling_is_grounded_at_the_nets_own_node(small):
    # 1.0 fF to ground and 0.25 fF to core/_07_:2 on the same node
    assert small["result"].capacitance["result:1"] == close(1.25 * FF)
    assert small["core/_07_"].capacitance["core/_07_:2"] == close(0.25 * FF)
    assert "core/_07_:2" not in small["result"].capacitance


def test_pins_keep_their_cells(small):
    assert small["result"].driver == ("core/_12_:X", "O", "sky130_fd_sc_hd__buf_8")
    assert ("core/_30_:A", "I", "sky130_fd_sc_hd__buf_6") in small["result"].sinks


@pytest.mark.parametrize("port, direction", [("O", "I"), ("I", "O")])
def test_a_port_direction_is_turned_round(tmp_path, port, direction):
    net = read_spef(garbled(tmp_path, "*P *3 O", f"*P *3 {port}"))["result"]
    assert ("result", direction, None) in net.pins


def test_an_output_port_is_a_sink(small):
    assert ("result", "I", None) in small["result"].sinks


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(RoutedError, match="missing"):
        read_spef(tmp_path / "none.spef")


@pytest.mark.parametrize("old, new, problem", [
    ("*C_UNIT 1 FF", "*C_UNIT 1 NF", "not understood"),
    ("*R_UNIT 1 KOHM\n", "", "no R_UNIT before the first net"),
    ("2 *3:1 1.0", "2 *4:7 1.0", "no node of net result"),
    ("2 *3:1 *2:A 0.2", "2 *3:1 *2:A", "two nodes and a value"),
    ("0.05\n*END\n", "0.05\n*END\n4 *3:1 *2:A 0.1\n", "outside any section"),
    ("0.06\n*END\n", "0.06\n", "has no \\*END"),
    ("0.05\n*END\n", "0.05\n", "before the last one ended"),
    ("*P *3 O", "*P *3 O *D sky130_fd_sc_hd__buf_6", "a port has no cell"),
], ids=["unit", "units late", "cap node", "res fields", "no section", "no end", "second net", "port cell"])
def test_garbled_spef_is_refused(tmp_path, old, new, problem):
    with pytest.raises(RoutedError, match=problem):
        read_spef(garbled(tmp_path, old, new))


def test_a_unit_scale_that_is_not_a_number_is_refused(tmp_path):
    with pytest.raises(RoutedError):
        read_spef(garbled(tmp_path, "*C_UNIT 1 FF", "*C_UNIT one FF"))


def test_a_pin_with_no_cell_after_d_is_refused(tmp_path):
    with pytest.raises(RoutedError):
        read_spef(garbled(tmp_path, "*I *2:A I *D sky130_fd_sc_hd__buf_6", "*I *2:A I *D"))


def test_a_spef_that_is_not_utf8_names_the_line_and_byte(tmp_path):
    path = tmp_path / "latin.spef"
    text = SMALL.read_bytes()
    offset = text.index(b"*CONN")
    path.write_bytes(text[:offset] + b"\xff" + text[offset:])
    line = text[:offset].count(b"\n") + 1

    with pytest.raises(RoutedError, match=f"^{re.escape(str(path))} line {line}, byte offset {offset}: 0xff is not "
                                          "UTF-8"):
        read_spef(path)


# FIXTURE

def test_fixture_holds_eleven_nets(gcd):
    assert len(gcd) == 11


def test_each_fixture_net_has_one_driver_of_a_studied_cell(gcd):
    for net in gcd.values():
        assert net.driver[2] in STUDIED


def test_driven_by_picks_nets_by_driver_cell(gcd):
    assert list(driven_by(gcd, {"sky130_fd_sc_hd__buf_8"})) == ["net299", "net370"]
    assert len(driven_by(gcd, STUDIED)) == 11


def test_driven_by_leaves_out_a_net_that_only_loads_the_cell(gcd):
    loading = [name for name, net in gcd.items() if any(cell == "sky130_fd_sc_hd__buf_6" for _, _, cell in net.sinks)]
    assert loading
    assert driven_by(gcd, {"sky130_fd_sc_hd__buf_6"}) == {}


@pytest.mark.parametrize("name", ["_119_/_058_", "net299"])
def test_fixture_text_reads_back_to_the_same_net(gcd, tmp_path, name):
    path = tmp_path / "selected.spef"
    path.write_text(fixture_text(FIXTURE, {name: gcd[name]}, "make routed-nets"))
    before, after = gcd[name], read_spef(path)[name]

    assert after.pins == before.pins
    assert after.total == close(before.total)
    assert list(after.capacitance) == list(before.capacitance)
    assert list(after.capacitance.values()) == close(list(before.capacitance.values()))
    assert [resistor[:2] for resistor in after.resistors] == [resistor[:2] for resistor in before.resistors]
    assert [resistor[2] for resistor in after.resistors] == close([resistor[2] for resistor in before.resistors])


def test_fixture_text_keeps_a_bidirectional_port(tmp_path):
    net = RoutedNet("io", 2 * FF, [("u0:X", "O", "sky130_fd_sc_hd__buf_8"), ("io", "B", None)],
                    {"u0:X": 1 * FF, "io": 1 * FF}, [("u0:X", "io", 10.0)])
    path = tmp_path / "selected.spef"
    path.write_text(fixture_text(SMALL, {"io": net}, "make routed-nets"))
    assert read_spef(path)["io"].pins == net.pins


# CHECKS BEFORE THE FIXTURE IS WRITTEN

CASES = TESTS / "cases"
LISTED = STUDIED | {"sky130_fd_sc_hd__a2111o_1", "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__nand3b_1"}


def test_small_spef_passes_with_both_nets(small):
    found, selected = select(SMALL, LISTED)
    assert list(selected) == ["core/_07_", "result"]
    assert len(found) == 2


def test_fixture_passes_its_own_checks():
    _, selected = select(FIXTURE, LISTED)
    assert len(selected) == 11


@pytest.mark.parametrize("name, problem", [
    ("routed_two_drivers", "net result has 2 driving pins \\(core/_12_:X, core/_50_:X\\), expected one"),
    ("routed_no_driver", "net core/_07_ has no driving pin, expected one"),
    ("routed_loop", "net result: the resistors hold a loop"),
], ids=["two drivers", "no driver", "loop"])
def test_a_faulty_net_is_refused_naming_the_file(name, problem):
    path = CASES / f"{name}.spef"
    with pytest.raises(RoutedError, match=f"^{re.escape(str(path))}: {problem}"):
        select(path, LISTED)


def test_a_net_without_a_driver_is_refused_although_no_listed_cell_drives_it():
    with pytest.raises(RoutedError, match="core/_07_ has no driving pin"):
        select(CASES / "routed_no_driver.spef", {"sky130_fd_sc_hd__buf_8"})


def test_two_drivers_are_refused_on_a_net_no_listed_cell_drives():
    with pytest.raises(RoutedError, match="net result has 2 driving pins"):
        select(CASES / "routed_two_drivers.spef", {"sky130_fd_sc_hd__xnor2_1"})


def test_a_loop_on_a_net_that_is_not_selected_is_left_alone():
    _, selected = select(CASES / "routed_loop.spef", {"sky130_fd_sc_hd__xnor2_1"})
    assert list(selected) == ["core/_07_"]


def test_no_net_of_a_listed_cell_is_refused():
    with pytest.raises(RoutedError, match="no net is driven by a listed cell"):
        select(SMALL, {"sky130_fd_sc_hd__buf_6"})


def test_a_missing_spef_is_refused_by_select(tmp_path):
    with pytest.raises(RoutedError, match="none.spef is missing"):
        select(tmp_path / "none.spef", LISTED)


def test_fixture_is_not_written_into_a_missing_folder(tmp_path):
    with pytest.raises(RoutedError, match="folder .*nowhere is missing"):
        write_fixture(tmp_path / "nowhere" / "nets.spef", "*SPEF\n")
    assert not (tmp_path / "nowhere").exists()


def test_fixture_replaces_the_whole_file(tmp_path):
    path = tmp_path / "nets.spef"
    path.write_text("old text that is longer than the new\n")
    write_fixture(path, "new\n")
    assert path.read_text() == "new\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["nets.spef"]


# STUDY NETS

PIN_CAPACITANCE = {("sky130_fd_sc_hd__nor2_1", "A"): 2 * FF, ("sky130_fd_sc_hd__buf_6", "A"): 4 * FF}


def net_tree(first=300.0, second=50.0):
    # u0:X drives w:1 through 100 ohm; u1:A (nor2_1) and u2:A (buf_6) hang off w:1
    return RoutedNet("w", 4.5 * FF,
                     [("u0:X", "O", "sky130_fd_sc_hd__buf_8"), ("u1:A", "I", "sky130_fd_sc_hd__nor2_1"),
                      ("u2:A", "I", "sky130_fd_sc_hd__buf_6")],
                     {"u0:X": 0.5 * FF, "w:1": 2 * FF, "u1:A": 1 * FF, "u2:A": 1 * FF},
                     [("u0:X", "w:1", 100.0), ("w:1", "u1:A", first), ("w:1", "u2:A", second)])


def other_sink(net):
    nears = {near for near, _, _ in net.resistors}
    (leaf,) = [node for _, node, _ in net.resistors if node not in nears and node != FAR]
    return leaf


# With the pins, w:1 sees 2 + 3 + 5 = 10 fF beyond it, u1:A 3 fF and u2:A 5 fF.
# u1:A at 300 ohm: 100 * 10 + 300 * 3 = 1900 ohm fF; u2:A at 50 ohm: 1000 + 50 * 5 = 1250.
# Swapped: u1:A 1000 + 50 * 3 = 1150, u2:A 1000 + 300 * 5 = 2500.
@pytest.mark.parametrize("first, second, far, far_delay, other_delay", [
    (300.0, 50.0, "u1:A", 1.9 * PS, 1.25 * PS),
    (50.0, 300.0, "u2:A", 2.5 * PS, 1.15 * PS),
])
def test_far_end_is_the_sink_of_largest_elmore_delay(first, second, far, far_delay, other_delay):
    case = study_case(net_tree(first, second), PIN_CAPACITANCE)
    assert case.far_sink == far
    assert case.net.elmore(FAR) == close(far_delay)
    assert case.net.elmore(other_sink(case.net)) == close(other_delay)


def test_case_names_the_driver_and_counts_the_sinks():
    case = study_case(net_tree(), PIN_CAPACITANCE)
    assert (case.name, case.cell, case.output_pin, case.sinks) == ("w", "sky130_fd_sc_hd__buf_8", "X", 2)


def test_sink_pin_capacitance_is_added_at_the_sinks():
    case = study_case(net_tree(), PIN_CAPACITANCE)
    capacitors = dict(case.net.capacitors)
    assert capacitors[FAR] == close(3 * FF)
    assert capacitors[other_sink(case.net)] == close(5 * FF)
    assert case.pin_capacitance == close(6 * FF)


def test_total_capacitance_is_the_wire_and_the_pins():
    assert study_case(net_tree(), PIN_CAPACITANCE).net.total_capacitance == close(4.5 * FF + 6 * FF)


def test_path_resistance_sums_the_path_to_the_far_end():
    net = study_case(net_tree(), PIN_CAPACITANCE).net
    assert path_resistance(net) == close(400.0)
    assert path_resistance(net, other_sink(net)) == close(150.0)


def test_an_output_port_sink_adds_no_pin_capacitance():
    routed = net_tree()
    routed.pins[2] = ("result", "I", None)
    routed.capacitance["result"] = routed.capacitance.pop("u2:A")
    routed.resistors[2] = ("w:1", "result", 50.0)

    case = study_case(routed, PIN_CAPACITANCE)
    assert case.pin_capacitance == close(2 * FF)
    assert dict(case.net.capacitors)[other_sink(case.net)] == close(1 * FF)


def loop(net):
    net.resistors.append(("u1:A", "u2:A", 10.0))


def unreached_sink(net):
    net.pins.append(("u3:A", "I", "sky130_fd_sc_hd__nor2_1"))


def stray_capacitance(net):
    net.capacitance["w:9"] = 1 * FF


def unknown_sink_cell(net):
    net.pins[2] = ("u2:A", "I", "sky130_fd_sc_hd__buf_2")


def loose_driver(net):
    net.resistors[0] = ("u9:X", "w:1", 100.0)


def driver_without_cell(net):
    net.pins[0] = ("u0:X", "O", None)


def second_driver(net):
    net.pins.append(("u4:Y", "O", "sky130_fd_sc_hd__xnor2_1"))


def no_sink(net):
    del net.pins[1:]
    del net.resistors[1:]
    del net.capacitance["u1:A"], net.capacitance["u2:A"]


def parallel(net):
    net.resistors.append(("u0:X", "w:1", 100.0))


def stray_resistor(net):
    net.resistors.append(("w:8", "w:9", 10.0))


def no_driver(net):
    del net.pins[0]


@pytest.mark.parametrize("change, problem", [
    (loop, "loop"),
    (parallel, "loop"),
    (stray_resistor, "resistor w:8 w:9 is not reached from the driver"),
    (no_driver, "no driving pin"),
    (unreached_sink, "sink u3:A is not reached"),
    (stray_capacitance, "capacitance on w:9"),
    (loose_driver, "no resistor reaches the driver pin"),
    (driver_without_cell, "not named"),
    (second_driver, "2 driving pins"),
    (no_sink, "no sink"),
], ids=lambda value: value.__name__ if callable(value) else "")
def test_a_net_that_is_no_tree_is_refused_by_the_fixture_and_the_study(change, problem):
    routed = net_tree()
    change(routed)
    with pytest.raises(RoutedError, match=problem):
        tree(routed)
    with pytest.raises(RoutedError, match=problem):
        study_case(routed, PIN_CAPACITANCE)


def test_a_sink_cell_without_pin_capacitance_is_refused_by_the_study():
    routed = net_tree()
    unknown_sink_cell(routed)
    tree(routed)
    with pytest.raises(RoutedError, match="no pin capacitance for sky130_fd_sc_hd__buf_2 pin A"):
        study_case(routed, PIN_CAPACITANCE)


def test_a_tree_with_one_resistor_fewer_than_its_nodes_passes():
    routed = net_tree()
    shape = tree(routed)
    assert len(shape.resistors) == len(routed.resistors) == len(shape.order) - 1
    assert shape.order[0] == shape.driver == "u0:X"


# PIN CAPACITANCE

def test_pin_capacitance_is_the_kit_attribute_in_farads(liberty):
    text = Path(liberty).read_text()
    scale, unit = re.search(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"?(\w+)"?\s*\)', text).groups()
    cell = text[text.index('cell ("sky130_fd_sc_hd__buf_6")'):]
    pin = cell[cell.index('pin ("A")'):cell.index('pin ("X")')]
    value = float(re.search(r"\n\s*capacitance\s*:\s*([\d.eE+-]+)\s*;", pin).group(1))
    farads = value * float(scale) * {"pf": 1e-12, "ff": 1e-15}[unit.lower()]

    found = pin_capacitances(liberty, {"sky130_fd_sc_hd__buf_6"})
    assert found == {("sky130_fd_sc_hd__buf_6", "A"): close(farads)}


# REPORT ROWS

ARC = "buf_8 A rise to X rise"


def point(shape, slew, driver_delay, driver_slew, multiple=0.0, far_delay=math.nan):
    return SweepPoint(ARC, slew, 0.4, 10 * FF, shape, multiple, 500.0, 1e3, driver_delay=driver_delay * PS,
                      driver_slew=driver_slew * PS, far_delay=far_delay * PS, net_name="result")


def far_delays(*values):
    """The far-end delay of each compared method, and no other figure of any method."""
    figures = {method: {(pin, quantity): None for pin in PINS for quantity in QUANTITIES} for method in METHODS}
    for method, value in zip(COMPARED_METHODS, values, strict=True):
        figures[method][("far", "delay")] = None if value is None else value * PS
    return figures


# Slew 0.1: departures 10 / 5 = 2.0 in delay and 1 / 2 = 0.5 in slew, wire 150 - 110 = 40 ps.
# Slew 0.5: departures 3 / 10 = 0.3 and 6 / 4 = 1.5, wire 260 - 203 = 57 ps.
# Far-end errors against 150 ps: -10%, +2%, +1%, -3%, -0.5%, +0.4%; against 260 ps: +5%, -20%, +4%, +2%,
# +1%, -0.2%.
def places(dmp_own_second=265.2):
    return [
        (point("lumped", 0.1, 100.0, 40.0), point("routed", 0.1, 110.0, 41.0, 0.5, 150.0),
         far_delays(135.0, 153.0, 151.5, 145.5, 149.25, 150.6)),
        (point("lumped", 0.5, 200.0, 80.0), point("routed", 0.5, 203.0, 86.0, 0.8, 260.0),
         far_delays(273.0, 208.0, 270.4, dmp_own_second, 262.6, 259.48)),
    ]


def results(chosen):
    points, table = [], []
    for lumped, routed, figures in chosen:
        points += [lumped, routed]
        table += [{}, figures]
    return SimpleNamespace(points=points, values=lambda index: table[index])


@pytest.mark.parametrize("order", [1, -1], ids=["in order", "reversed"])
def test_routed_row_takes_the_largest_over_the_points(order):
    (row,) = routed_rows(results(places()[::order]))
    assert (row.net, row.cell, row.points) == ("result", "buf_8", 2)
    assert row.multiple == 0.8
    assert row.departure == close(2.0)
    assert row.wire_delay == close(57 * PS)


@pytest.mark.parametrize("order", [1, -1], ids=["in order", "reversed"])
def test_routed_row_keeps_the_far_end_error_of_largest_size(order):
    (row,) = routed_rows(results(places()[::order]))
    assert [row.worst[method] for method in COMPARED_METHODS] == close([-0.10, -0.20, 0.04, -0.03, 0.01, 0.004])


@pytest.mark.parametrize("order", [
    pytest.param(1, id="missing last"),
    pytest.param(-1, id="missing first"),
])
def test_a_missing_figure_leaves_the_other_points_error(order):
    (row,) = routed_rows(results(places(dmp_own_second=None)[::order]))
    assert row.worst["dmp_ceff_elmore own"] == close(-0.03)


def test_routed_lines_give_a_row_with_the_cells_least_knee():
    knee_list = [((ARC, 0.1, 0.4), "pi", 1e3, Knee(600.0, 0.6, "delay", "inside")),
                 ((ARC, 0.5, 0.4), "ladder", 1e3, Knee(300.0, 0.3, "slew", "inside")),
                 (("xnor2_1 B fall to Y rise", 0.1, 0.4), "pi", 2e3, Knee(200.0, 0.1, "delay", "inside"))]
    rows = [line for line in routed_lines(results(places()), knee_list) if line.startswith("| result ")]

    assert [cell.strip() for cell in rows[0].strip("|").split("|")] == [
        "result", "buf_8", "10.00", "500.0", "0.8", "0.3", "2.000", "57.00", "-10.00%", "-20.00%", "+4.00%",
        "-3.00%", "+1.00%", "+0.40%"]


@pytest.mark.parametrize("order", [1, -1], ids=["in order", "reversed"])
def test_routed_worst_gives_every_method_and_counts_the_points_without_a_figure(order):
    lines = routed_worst_lines(results(places()[::order]))
    assert lines[2] == "| method | driver-pin delay | driver-pin slew | far-end delay | far-end slew |"
    rows = {line.split(" | ")[0].removeprefix("| "): line for line in lines[4:-1]}

    assert list(rows) == list(METHODS)
    assert rows["driver own"] == "| driver own | n/a, 2 no delay | n/a, 2 no delay | +0.40% (result) | n/a, 2 no delay |"
    assert rows["driver kit"].split(" | ")[3] == "+1.00% (result)"
    assert rows["arnoldi own"].count("n/a, 2 no delay") == 4


def test_routed_lines_are_empty_without_routed_points():
    assert routed_lines(results([]), []) == []
