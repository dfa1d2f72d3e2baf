import dataclasses
import importlib.util
import re
from pathlib import Path

import pytest

from ipolate.timing import nets, sta
from ipolate.timing.spef import SpefUnits
from ipolate.timing.sta import (PinTiming, Request, StaError, check_pi, parse_dcalc, parse_study, run_dcalc, run_study,
                                study_verilog, verilog_top, write_study_inputs)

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


# STUDY SESSION CASES

def session_script():
    spec = importlib.util.spec_from_file_location("make_study_sessions", CASES / "make_study_sessions.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SESSIONS = session_script()
STUDY_REQUESTS = SESSIONS.REQUESTS
DMP_CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole")
PI_FAR_POINT = "   0.256423    0.120332    0.268900 ^ o1 (out)"


def study_text(calculator):
    return (CASES / f"study_session_{calculator}.txt").read_text()


def study_edited(old, new, calculator="dmp_ceff_elmore"):
    text = study_text(calculator)
    assert old in text
    return text.replace(old, new, 1)


def study(calculator):
    return parse_study(study_text(calculator), STUDY_REQUESTS, calculator)


def test_session_script_is_on_the_cell_of_the_cases():
    assert (SESSIONS.CELL, SESSIONS.INPUTS) == (CELL, INPUTS)
    assert [request.key for request in STUDY_REQUESTS] == ["pi", "ladder", "lumped"]


@pytest.mark.parametrize("calculator", sta.CALCULATORS)
def test_each_study_case_gives_four_arcs_a_request(calculator):
    results = study(calculator)
    assert list(results) == ["pi", "ladder", "lumped"]
    assert [len(result.arcs) for result in results.values()] == [4, 4, 4]


def test_elmore_case_pi_request_figures():
    result = study("dmp_ceff_elmore")["pi"]
    assert result.driver == PinTiming("rise", 0.148568, 0.093329)
    assert result.far == PinTiming("rise", 0.2689, 0.256423)


def test_elmore_case_ladder_request_falls():
    result = study("dmp_ceff_elmore")["ladder"]
    assert result.driver == PinTiming("fall", 0.092303, 0.062692)
    assert result.far == PinTiming("fall", 0.228059, 0.281756)


def test_two_pole_case_lumped_request_has_no_path():
    result = study("dmp_ceff_two_pole")["lumped"]
    assert (result.driver, result.far) == (None, None)
    assert len(result.arcs) == 4


def test_two_pole_case_pi_far_end_keeps_the_driver_slew():
    result = study("dmp_ceff_two_pole")["pi"]
    assert result.far == PinTiming("rise", 0.298568, 0.093329)


def test_arnoldi_case_has_no_pi_model_and_no_driver_waveform_slew():
    results = study("arnoldi")
    assert all(arc.pi is None and arc.driver_waveform_slew is None
               for result in results.values() for arc in result.arcs)
    assert results["pi"].driver == PinTiming("rise", 0.147567, 0.107015)
    assert results["pi"].far == PinTiming("rise", 0.27638, 0.279222)


@pytest.mark.parametrize("calculator", DMP_CALCULATORS)
def test_dmp_report_dcalc_agrees_with_the_path_at_the_driver_pin(calculator):
    results = study(calculator)
    for request in STUDY_REQUESTS:
        result = results[request.key]
        if result.driver is None:
            continue
        arc = result.arc_of(request)
        assert (arc.delay, arc.driver_waveform_slew) == (result.driver.arrival, result.driver.slew)


def test_a_negative_slew_that_fills_its_column_is_read():
    """dmp_ceff_two_pole gave -178.683670 ns at the far end of a buf_8 tree (run
    20261221-b281041-trees-ci-1), which leaves no space before the number."""
    wide = "-178.683670    0.120332    0.268900 ^ o1 (out)"
    result = parse_study(study_edited(PI_FAR_POINT, wide), STUDY_REQUESTS)["pi"]
    assert result.far == PinTiming("rise", 0.2689, -178.68367)


# ARC OF A REQUEST

def test_arc_of_picks_by_sense_and_edges():
    pi_request = STUDY_REQUESTS[0]
    result = study("dmp_ceff_elmore")["pi"]
    arc = result.arc_of(pi_request)
    assert (arc.sense, arc.from_edge, arc.to_edge, arc.delay) == ("positive_unate", "rise", "rise", 0.148568)
    other = dataclasses.replace(pi_request, sense="negative_unate", output_edge="fall")
    assert result.arc_of(other).delay == 0.089376


def test_arc_of_without_a_match_fails():
    request = dataclasses.replace(STUDY_REQUESTS[0], output_edge="fall")
    with pytest.raises(StaError, match="gives 0 positive_unate arcs rise to fall, expected one"):
        study("dmp_ceff_elmore")["pi"].arc_of(request)


# MALFORMED STUDY OUTPUT

def test_study_number_in_another_format_fails():
    text = study_edited(PI_FAR_POINT, PI_FAR_POINT.replace("0.268900", "2.689000e-01"))
    with pytest.raises(StaError, match="expected data arrival time"):
        parse_study(text, STUDY_REQUESTS)


def test_study_deleted_line_fails():
    with pytest.raises(StaError, match="expected Path Type: max"):
        parse_study(study_edited("Path Type: max\n", ""), STUDY_REQUESTS)


def test_study_request_reported_twice_fails():
    with pytest.raises(StaError, match="request pi is unknown or reported twice"):
        parse_study(study_edited("ipolate_request ladder\n", "ipolate_request pi\n"), STUDY_REQUESTS)


def test_study_unknown_request_fails():
    with pytest.raises(StaError, match="request wire9 is unknown"):
        parse_study(study_edited("ipolate_request ladder\n", "ipolate_request wire9\n"), STUDY_REQUESTS)


def test_study_missing_done_fails():
    with pytest.raises(StaError, match="ipolate_done is missing"):
        parse_study(study_edited("ipolate_done\n", ""), STUDY_REQUESTS)


def test_study_text_after_done_fails():
    with pytest.raises(StaError, match="text after ipolate_done"):
        parse_study(study_text("dmp_ceff_elmore") + "ipolate_request late\n", STUDY_REQUESTS)


def test_study_request_missing_from_the_session_fails():
    extra = dataclasses.replace(STUDY_REQUESTS[0], key="extra")
    with pytest.raises(StaError, match="reported 3 of 4 requests; first missing extra"):
        parse_study(study_text("dmp_ceff_elmore"), STUDY_REQUESTS + [extra])


def test_study_path_through_another_instance_fails():
    text = study_edited(f"u1/Y ({CELL})", f"u2/Y ({CELL})")
    with pytest.raises(StaError, match="request pi: path runs through i1, u2/Y, o1, expected i1, u1/Y, o1"):
        parse_study(text, STUDY_REQUESTS)


def test_study_arc_from_another_pin_fails():
    text = study_edited("B ^ -> Y ^\n", "A ^ -> Y ^\n")
    with pytest.raises(StaError):
        parse_study(text, STUDY_REQUESTS)["pi"].arc_of(STUDY_REQUESTS[0])


def test_study_dmp_arc_without_driver_waveform_slew_fails():
    with pytest.raises(StaError):
        parse_study(study_edited("Driver waveform slew = 0.093329\n", ""), STUDY_REQUESTS)


def test_study_far_end_on_the_other_edge_fails():
    text = study_edited(PI_FAR_POINT, PI_FAR_POINT.replace("^", "v"))
    with pytest.raises(StaError, match="request pi: the far end has a fall edge, expected rise"):
        parse_study(text, STUDY_REQUESTS)


# STUDY NETLIST AND INPUTS

def test_study_netlist_ties_side_inputs():
    text = study_verilog(CELL, STUDY_REQUESTS, INPUTS)
    assert text.splitlines()[0] == "module study (i1, o1, i2, o2, i3, o3);"
    assert re.findall(rf"^\s*{CELL} (\w+) \((.*)\);$", text, re.M) == [
        ("u1", ".B(i1), .A(1'b1), .Y(o1)"), ("u2", ".B(i2), .A(1'b0), .Y(o2)"), ("u3", ".B(i3), .A(1'b0), .Y(o3)")]


def test_study_netlist_without_a_side_level_fails():
    request = dataclasses.replace(STUDY_REQUESTS[0], side_levels={})
    with pytest.raises(StaError, match="request pi: no level for side input A"):
        study_verilog(CELL, [request], INPUTS)


def test_study_request_file_lines(header, tmp_path):
    write_study_inputs(CELL, INPUTS, STUDY_REQUESTS, tmp_path, SpefUnits.from_header(header))
    assert (tmp_path / "requests.txt").read_text().splitlines() == [
        "pi u1 B Y i1 o1 0.1 positive_unate rise rise",
        "ladder u2 B Y i2 o2 0.2 negative_unate rise fall",
        "lumped u3 B Y i3 o3 0.2 negative_unate rise fall"]


def test_study_with_an_unknown_calculator_fails(liberty, header, tmp_path):
    with pytest.raises(StaError, match="unknown delay calculator elmore"):
        run_study([liberty], "elmore", tmp_path, STUDY_REQUESTS, header, "study.log")


@pytest.mark.parametrize("name", ["study.spef", "study.v", "requests.txt"])
def test_study_folder_without_an_input_fails(liberty, header, tmp_path, name):
    write_study_inputs(CELL, INPUTS, STUDY_REQUESTS, tmp_path, SpefUnits.from_header(header))
    (tmp_path / name).unlink()
    with pytest.raises(StaError, match=f"{name} is missing"):
        run_study([liberty], "dmp_ceff_elmore", tmp_path, STUDY_REQUESTS, header, "study.log")
    assert not (tmp_path / "study.log").exists()


# OPENSTA STUDY SESSIONS

def study_folder(header, folder, old=None, new=None):
    write_study_inputs(CELL, INPUTS, STUDY_REQUESTS, folder, SpefUnits.from_header(header))
    if old is not None:
        spef = folder / "study.spef"
        text = spef.read_text()
        assert old in text
        spef.write_text(text.replace(old, new))
    return folder


@pytest.mark.spice
@pytest.mark.parametrize("calculator", sta.CALCULATORS)
def test_study_session_matches_its_case(liberty, header, tmp_path, calculator):
    results = run_study([liberty], calculator, study_folder(header, tmp_path), STUDY_REQUESTS, header, "study.log")
    assert (tmp_path / "study.log").read_text() == study_text(calculator)
    assert results == study(calculator)


@pytest.mark.spice
def test_study_spef_in_femtofarads_passes_opensta_but_fails_the_pi_check(liberty, header, tmp_path):
    # OpenSTA reads the capacitances a thousand times too small without a word; only the pi check sees it.
    folder = study_folder(header, tmp_path, "*C_UNIT 1 PF", "*C_UNIT 1 FF")
    results = run_study([liberty], "dmp_ceff_elmore", folder, STUDY_REQUESTS, header, "study.log")
    for request in STUDY_REQUESTS:
        with pytest.raises(StaError, match=f"request {request.key}: OpenSTA's pi model differs"):
            check_pi(request, results[request.key].arc_of(request), header)


@pytest.mark.spice
def test_study_session_warning_fails(liberty, header, tmp_path):
    folder = study_folder(header, tmp_path, "u2:Y", "u2:Z")
    with pytest.raises(StaError, match=r"dmp_ceff_elmore: Warning 1647: study.spef line \d+, pin u2:Z not found"):
        run_study([liberty], "dmp_ceff_elmore", folder, STUDY_REQUESTS, header, "study.log")
