import re
from pathlib import Path

import pytest

from ipolate import nets
from ipolate.spef import SpefUnits
from ipolate.sta import Request, StaError, check_pi, parse_dcalc, run_dcalc, verilog_top

CASES = Path(__file__).resolve().parent / "cases"
CASE = "dcalc_xnor2_1_b.txt"
CELL = "sky130_fd_sc_hd__xnor2_1"
INPUTS = ["A", "B"]
OUTPUTS = ["Y"]
SLEW = 0.01                   # ns
LOAD = 6.96e-15               # F, the lumped request of the case
PI_NET = (2e-15, 500.0, 5e-15)     # C near, R, C far of the pi request of the case
PI_LINE = "Pi model C2=0.002000 Rpi=0.500000 C1=0.005000, Ceff=0.006797"
SPEF_WARNING = "Warning 1647: spef/pi.spef line 24, pin u0:Z not found."


def case_text():
    return (CASES / CASE).read_text()


def case_requests():
    return [Request("lumped", "B", "Y", SLEW, nets.lumped(LOAD)),
            Request("pi", "B", "Y", SLEW, nets.pi(*PI_NET))]


def arc_of(arcs, from_edge, to_edge):
    found = [arc for arc in arcs if (arc.from_edge, arc.to_edge) == (from_edge, to_edge)]
    assert len(found) == 1
    return found[0]


def edited(old, new, count=1):
    text = case_text()
    assert text.count(old) >= count
    return text.replace(old, new, count)


@pytest.fixture(scope="module")
def reports():
    return parse_dcalc(case_text())


# CAPTURED SESSION

def test_case_gives_two_requests_of_four_arcs(reports):
    assert list(reports) == ["lumped", "pi"]
    assert [len(arcs) for arcs in reports.values()] == [4, 4]


def test_lumped_b_rise_to_y_fall(reports):
    arc = arc_of(reports["lumped"], "rise", "fall")
    assert (arc.library, arc.cell) == ("sky130_fd_sc_hd__tt_025C_1v80", CELL)
    assert (arc.sense, arc.arc_type) == ("negative_unate", "combinational")
    assert (arc.from_pin, arc.to_pin) == ("B", "Y")
    assert arc.delay == 0.064526
    assert arc.slew == 0.062982
    assert arc.driver_waveform_slew == 0.062982


def test_sense_follows_each_library_block(reports):
    senses = {(arc.from_edge, arc.to_edge): arc.sense for arc in reports["lumped"]}
    assert senses == {("rise", "rise"): "positive_unate", ("fall", "fall"): "positive_unate",
                      ("rise", "fall"): "negative_unate", ("fall", "rise"): "negative_unate"}


def test_pi_model_is_read(reports):
    assert arc_of(reports["lumped"], "rise", "fall").pi == (0.0, 0.0, 0.00696, 0.00696)
    assert arc_of(reports["pi"], "rise", "fall").pi == (0.002, 0.5, 0.005, 0.006797)


def test_bracket_of_delay_table_is_read(reports):
    table = arc_of(reports["lumped"], "rise", "fall").delay_table
    assert (table.row_variable, table.row_value) == ("input_net_transition", 0.01)
    assert (table.column_variable, table.column_value) == ("total_output_net_capacitance", 0.00696)
    assert table.rows == (0.01, 0.023051)
    assert table.columns == (0.005899, 0.013428)
    assert table.values == ((0.058956, 0.098476), (0.064529, 0.104209))
    assert table.table_value == 0.064526
    assert table.scale == 1.0


def test_bracket_of_slew_table_is_read(reports):
    table = arc_of(reports["lumped"], "rise", "fall").slew_table
    assert table.values == ((0.055603, 0.107957), (0.055467, 0.108277))
    assert table.table_value == 0.062982


def test_lumped_brackets_interpolate_to_their_table_values(reports):
    # Lumped request only. Under a pi model the printed Ceff lands up to 14 fs from the printed table
    # value on the steep fall to rise tables, past what six digits explain.
    for arc in reports["lumped"]:
        for table in (arc.delay_table, arc.slew_table):
            (row_low, row_high), (column_low, column_high) = table.rows, table.columns
            row_share = (table.row_value - row_low) / (row_high - row_low)
            column_share = (table.column_value - column_low) / (column_high - column_low)
            (low_low, low_high), (high_low, high_high) = table.values
            low = low_low + column_share * (low_high - low_low)
            high = high_low + column_share * (high_high - high_low)
            assert low + row_share * (high - low) == pytest.approx(table.table_value, abs=5e-6)


def test_pi_request_loads_with_ceff_below_total(reports):
    for arc in reports["pi"]:
        near, _, far, ceff = arc.pi
        assert ceff != pytest.approx(near + far, abs=1e-6)
        assert arc.delay_table.column_value == ceff


# MALFORMED OUTPUT

def test_garbled_delay_fails():
    text = edited("Delay = 0.064526", "Delay = 0.06x526")
    line = text.splitlines().index("Delay = 0.06x526") + 1
    with pytest.raises(StaError, match=rf"line {line}: expected Delay"):
        parse_dcalc(text)


def test_warning_before_request_fails():
    with pytest.raises(StaError, match=SPEF_WARNING):
        parse_dcalc(edited("ipolate_request pi\n", f"{SPEF_WARNING}\nipolate_request pi\n"))


def test_missing_done_fails():
    with pytest.raises(StaError, match="ipolate_done is missing"):
        parse_dcalc(edited("ipolate_done\n", ""))


def test_text_after_done_fails():
    with pytest.raises(StaError, match="text after ipolate_done"):
        parse_dcalc(case_text() + "ipolate_request late\n")


def test_request_reported_twice_fails():
    with pytest.raises(StaError, match="request lumped is reported twice"):
        parse_dcalc(edited("ipolate_request pi\n", "ipolate_request lumped\n"))


def test_request_without_arc_fails():
    with pytest.raises(StaError, match="request empty has no arc"):
        parse_dcalc(edited("ipolate_request pi\n", "ipolate_request empty\nipolate_request pi\n"))


def test_table_with_one_row_fails():
    with pytest.raises(StaError, match="expected a table row"):
        parse_dcalc(edited("0.023051 | 0.064529     0.104209\n", ""))


# PI MODEL CHECK

def test_net_of_a_thousand_times_the_load_fails(reports, header):
    request = Request("lumped", "B", "Y", SLEW, nets.lumped(1000 * LOAD))
    with pytest.raises(StaError, match="pi model"):
        check_pi(request, reports["lumped"][0], header)


def test_resistance_off_by_two_fails(reports, header):
    near, resistance, far = PI_NET
    request = Request("pi", "B", "Y", SLEW, nets.pi(near, 2 * resistance, far))
    with pytest.raises(StaError, match="Rpi 0.5"):
        check_pi(request, reports["pi"][0], header)


def test_equal_pi_models_pass(reports, header):
    for request in case_requests():
        for arc in reports[request.key]:
            check_pi(request, arc, header)


def test_missing_pi_line_fails(header):
    arcs = parse_dcalc(edited(PI_LINE + "\n", ""))["pi"]
    arc = arc_of(arcs, "rise", "fall")
    assert arc.pi is None
    with pytest.raises(StaError, match="no pi model"):
        check_pi(case_requests()[1], arc, header)


# OPENSTA SESSION

@pytest.mark.spice
def test_session_matches_the_case(liberty, header, tmp_path):
    requests = run_dcalc([liberty], CELL, INPUTS, OUTPUTS, case_requests(), tmp_path, header,
                         SpefUnits.from_header(header))
    assert (tmp_path / "dcalc.sta.log").read_text() == case_text()
    assert {request.key: request.arcs for request in requests} == parse_dcalc(case_text())


@pytest.mark.spice
def test_related_pin_the_cell_lacks_fails(liberty, header, tmp_path):
    request = Request("missing_pin", "C", "Y", SLEW, nets.lumped(LOAD))
    with pytest.raises(StaError):
        run_dcalc([liberty], CELL, INPUTS, OUTPUTS, [request], tmp_path, header, SpefUnits.from_header(header))
    assert "u0/C" in (tmp_path / "dcalc.sta.log").read_text()


def test_request_key_with_a_space_is_refused(liberty, header, tmp_path):
    request = Request("two words", "B", "Y", SLEW, nets.lumped(LOAD))
    with pytest.raises(StaError, match="single word"):
        run_dcalc([liberty], CELL, INPUTS, OUTPUTS, [request], tmp_path, header, SpefUnits.from_header(header))
    assert not (tmp_path / "dcalc.sta.log").exists()


def test_sta_missing_from_path_fails(liberty, header, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(StaError, match="not on PATH"):
        run_dcalc([liberty], CELL, INPUTS, OUTPUTS, case_requests(), tmp_path / "run", header,
                  SpefUnits.from_header(header))


@pytest.mark.spice
def test_run_folder_with_a_space_works(liberty, header, tmp_path):
    requests = run_dcalc([liberty], CELL, INPUTS, OUTPUTS, case_requests(), tmp_path / "run folder", header,
                         SpefUnits.from_header(header))
    assert arc_of(requests[0].arcs, "rise", "fall").delay == 0.064526


# TOP NETLIST

def test_top_has_one_instance_with_every_pin_by_name():
    text = verilog_top(CELL, INPUTS, OUTPUTS)
    assert text.splitlines()[0] == "module ipolate_top (A, B, Y);"
    assert text.rstrip().endswith("endmodule")
    assert re.findall(r"^\s*input (\w+);$", text, re.M) == INPUTS
    assert re.findall(r"^\s*output (\w+);$", text, re.M) == OUTPUTS
    instances = re.findall(rf"^\s*{CELL} (\w+) \((.*)\);$", text, re.M)
    assert [name for name, _ in instances] == ["u0"]
    assert re.findall(r"\.(\w+)\((\w+)\)", instances[0][1]) == [("A", "A"), ("B", "B"), ("Y", "Y")]
