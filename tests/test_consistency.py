import json
from pathlib import Path

import pytest

from ipolate import cli, runs
from ipolate.characterise import consistency

CASES = Path(__file__).parent / "cases"
ONLY_INV_1 = CASES / "kit_netlist_inv_1_only.spice"
INV_1 = "sky130_fd_sc_hd__inv_1"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


# SIGNED MEDIAN

# (extracted, kit netlist, kit) of one entry a cell; worked by hand:
#   extracted    a +10%, b -10%, c +5%   -> median +5% (c)
#   kit netlist  a +5%,  b -20%, c +10%  -> median +5% (a)
#   extraction   a +5%,  b +10%, c -5%   -> median +5% (a)
THREE_CELLS = {"a": [(1.10, 1.05, 1.0)], "b": [(0.90, 0.80, 1.0)], "c": [(2.10, 2.20, 2.0)]}


@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"]])
def test_signed_median_picks_the_middle_cell(order):
    found = consistency.corner_figures({cell: THREE_CELLS[cell] for cell in order}, 1e-6)
    assert found["all"]["extracted"] == pytest.approx(0.05)
    assert found["all"]["kit"] == pytest.approx(0.05)
    assert found["all"]["extraction"] == pytest.approx(0.05)
    assert found["cells"]["b"]["extracted"] == pytest.approx(-0.10)
    assert found["cells"]["c"]["kit"] == pytest.approx(0.10)
    assert found["all"]["entries"] == 3


@pytest.mark.parametrize("values", [[3.3, 1.1, 2.2], [1.1, 3.3, 2.2], [2.2, 3.3, 1.1]])
def test_signed_median_of_unequal_entries_in_any_order(values):
    assert consistency.signed_median(values, [1.0, 1.0, 1.0]) == pytest.approx(1.2)


def test_slower_than_the_kit_is_positive_even_for_a_negative_kit_delay():
    assert consistency.signed_median([-0.09], [-0.10]) == pytest.approx(0.10)
    assert consistency.signed_median([0.09], [0.10]) == pytest.approx(-0.10)


def test_a_kit_value_of_zero_is_taken_against_the_floor():
    assert consistency.signed_median([1e-6], [0.0], 1e-6) == pytest.approx(1.0)


# KIT NETLIST

def test_kit_netlist_split_in_the_extracted_port_order(tmp_path):
    order = ["VGND", "VNB", "VPB", "VPWR", "A", "Y"]
    path = consistency.split_netlist(ONLY_INV_1, INV_1, order, tmp_path)
    lines = path.read_text().splitlines()
    assert lines[1] == f".subckt {INV_1} {' '.join(order)}"
    assert lines[2].startswith("X0 VGND A Y VNB") and lines[-1] == ".ends"


def test_kit_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(consistency.ConsistencyError, match="holds no .subckt sky130_fd_sc_hd__buf_8"):
        consistency.split_netlist(ONLY_INV_1, "sky130_fd_sc_hd__buf_8", PORTS, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_kit_netlist_with_other_ports_fails(tmp_path):
    with pytest.raises(consistency.ConsistencyError, match="differ from the extracted netlist's"):
        consistency.split_netlist(ONLY_INV_1, INV_1, PORTS[:-1] + ["X"], tmp_path)


@pytest.fixture
def no_writes(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(consistency, "REPORT", tmp_path / "kit_consistency.md")
    monkeypatch.setattr(consistency, "KIT_NETLISTS", tmp_path / "kit_netlists")
    return tmp_path


def test_command_fails_in_one_line_on_a_kit_netlist_without_a_cell(no_writes, monkeypatch, capsys):
    monkeypatch.setattr(consistency, "kit_spice", lambda kit: ONLY_INV_1)
    assert cli.main(["consistency", "-j", "1"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "holds no .subckt sky130_fd_sc_hd__a2111o_1" in error
    assert not runs.RUNS.exists() and not consistency.REPORT.exists()


# CORNERS

@pytest.mark.parametrize("corner, message", [
    ("nokit_025C_1v80", "corner name 'nokit_025C_1v80' is not of the form tt_025C_1v80"),
    ("ss_n40C_1v60", "corner ss_n40C_1v60 is not locked"),
])
def test_a_wrong_corner_fails_and_writes_nothing(no_writes, capsys, corner, message):
    assert cli.main(["consistency", "--corner", corner, "-j", "1"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and message in error
    assert not runs.RUNS.exists() and not consistency.REPORT.exists()


def figures(extracted, kit, extraction=0.08):
    return {"extracted": extracted, "kit": kit, "extraction": extraction, "entries": 98}


def stand_in(run, corners):
    """Corner figures of two cells: kit netlist -4% and -6% at tt, -22% and -26% at ss."""
    values = {"tt_025C_1v80": ((0.049, -0.042), (-0.088, -0.061), (-0.02, -0.05)),
              "ss_100C_1v60": ((-0.037, -0.22), (-0.228, -0.26), (-0.19, -0.24))}
    return {corner: {"run": run, "points": 392, "cpu_seconds": 27.4, "wall_seconds": 14.0,
                     "cells": {INV_1: figures(*values[corner][0]),
                               "sky130_fd_sc_hd__buf_8": figures(*values[corner][1], 0.06)},
                     "all": figures(*values[corner][2])} for corner in corners}


def test_earlier_corners_come_from_their_runs_results(no_writes):
    earlier = stand_in("20261221-abc1234-consistency-1", ["tt_025C_1v80", "ss_100C_1v60"])
    folder = runs.RUNS / "20261221-abc1234-consistency-1"
    folder.mkdir(parents=True)
    (folder / consistency.RESULTS).write_text(json.dumps({"corners": earlier}))
    consistency.REPORT.write_text(consistency.report_text(earlier, list(earlier), [INV_1]))
    assert consistency.earlier_results(consistency.REPORT, ["ss_100C_1v60"]) == \
        {"ss_100C_1v60": earlier["ss_100C_1v60"]}
    with pytest.raises(consistency.ConsistencyError, match="names no run for ff_n40C_1v95"):
        consistency.earlier_results(consistency.REPORT, ["ff_n40C_1v95"])
    (folder / consistency.RESULTS).unlink()
    with pytest.raises(consistency.ConsistencyError, match="consistency.json is missing"):
        consistency.earlier_results(consistency.REPORT, ["tt_025C_1v80"])


# REPORT

def test_report_of_a_stand_in_result():
    order = ["tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
    results = stand_in("20261221-abc1234-consistency-1", ["tt_025C_1v80", "ss_100C_1v60"])
    text = consistency.report_text(results, order, [INV_1, "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nor2_1"])
    assert text.startswith("# Kit consistency\n\nGenerated by `ipolate consistency`")
    assert "| tt_025C_1v80 | `20261221-abc1234-consistency-1` | 392 | 27 | -2.0% | -5.0% | +8.0% |\n" in text
    assert "| cell | tt_025C_1v80 | ss_100C_1v60 |\n|---|---|---|" in text
    assert "| inv_1 | +4.9% / -4.2% | -3.7% / -22.0% |" in text
    assert "| nor2_1 | not run | not run |" in text
    assert "At tt_025C_1v80 the kit's own netlist is 5.0% faster than the kit's tables at the median (from -6.1% " \
           "for buf_8 to -4.2% for inv_1), and the extracted netlists are at -2.0%." in text
    assert "- ss_100C_1v60: -24.0% (from -26.0% for buf_8 to -22.0% for inv_1), 19.0 points faster than at " \
           "tt_025C_1v80." in text
    assert "Against tt_025C_1v80, the kit's tables are 19.0 points slower than the device models predict at " \
           "ss_100C_1v60, so the two disagree by more than 10 points there.\n" in text
    assert "The extraction's share is +8.0% at every corner run." in text
    assert "magnitude" not in text
    assert "tt_100C_1v80" not in text


def test_report_names_the_corners_that_agree_beside_those_that_do_not():
    results = stand_in("run-1", ["tt_025C_1v80", "ss_100C_1v60"])
    results["tt_100C_1v80"] = json.loads(json.dumps(results["tt_025C_1v80"]))
    results["tt_100C_1v80"]["all"]["kit"] = 0.049
    results["ff_n40C_1v95"] = json.loads(json.dumps(results["tt_025C_1v80"]))
    results["ff_n40C_1v95"]["all"]["kit"] = -0.149
    order = ["tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
    text = consistency.report_text(results, order, [INV_1])
    assert "- tt_100C_1v80: +4.9% (from -6.1% for buf_8 to -4.2% for inv_1), 9.9 points slower than at " \
           "tt_025C_1v80." in text
    assert "Against tt_025C_1v80, the kit's tables are 19.0 points slower than the device models predict at " \
           "ss_100C_1v60, so the two disagree by more than 10 points there. At tt_100C_1v80 and ff_n40C_1v95 they " \
           "agree within 10 points." in text


def test_report_says_when_the_kit_agrees_at_every_corner():
    results = stand_in("run-1", ["tt_025C_1v80", "ss_100C_1v60"])
    results["ss_100C_1v60"]["all"]["kit"] = 0.049
    text = consistency.report_text(results, ["tt_025C_1v80", "ss_100C_1v60"], [INV_1])
    assert "- ss_100C_1v60: +4.9% (from -26.0% for buf_8 to -22.0% for inv_1), 9.9 points slower" in text
    assert "The kit's tables and the device models agree within 10 points at every corner." in text


def test_report_of_one_corner():
    results = stand_in("run-1", ["tt_025C_1v80"])
    text = consistency.report_text(results, ["tt_025C_1v80"], [INV_1])
    assert "and the extracted netlists are at -2.0%.\n\nThe extraction's share is +8.0%.\n" in text
    assert not any("points" in line for line in consistency.findings(results, ["tt_025C_1v80"]))


def test_report_gives_the_range_of_the_extraction_share():
    results = stand_in("run-1", ["tt_025C_1v80", "ss_100C_1v60"])
    results["ss_100C_1v60"]["all"]["extraction"] = 0.061
    text = consistency.report_text(results, ["tt_025C_1v80", "ss_100C_1v60"], [INV_1])
    assert "The extraction's share lies between +6.1% (ss_100C_1v60) and +8.0% (tt_025C_1v80)." in text
