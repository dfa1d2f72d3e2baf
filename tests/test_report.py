from types import SimpleNamespace

from ipolate.characterise.characterisation import ArcTable
from ipolate.liberty.read import parse_text
from ipolate.model import CellModel, InputPin, OutputPin
import pytest

from ipolate.characterise import report

SIDE_STATES = [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]


def stand_in_run(grids):
    arcs = []
    for edge, grid in zip(("rise", "fall"), grids):
        arc = ArcTable("mux", 0, "Y", "A0", "negative_unate", None, 2, edge, "fall" if edge == "rise" else "rise",
                       [0.1, 0.2], [0.01, 0.02], status="pass")
        arc.slowest_states = grid
        arcs.append(arc)
    kit_cell = parse_text('cell (mux) { pin (A0) { max_transition : 1.5; } '
                          'pin (Y) { max_capacitance : 0.108042; max_transition : 1.4709; } }')[0]
    plan = SimpleNamespace(name="mux", arcs=arcs, groups=[SimpleNamespace(side_states=SIDE_STATES)],
                           kit_cell=kit_cell)
    records = [SimpleNamespace(cell="mux")] * 3 + [SimpleNamespace(cell="other")]
    batches = [{"cell": "mux", "cpu_seconds": 2.5}, {"cell": "other", "cpu_seconds": 9.0}]
    return SimpleNamespace(corner=SimpleNamespace(name="tt_025C_1v80"), workers=2, records=records, batches=1,
                           batch_times=batches, cpu_seconds=1.0, wall_seconds=1.0, plans={"mux": plan},
                           default_max_transition=1.5, misses=lambda: [("mux", "A0 rise to Y fall: 1.20 of bound")])


def characterisation_report(run, run_id, written):
    plan = run.plans["mux"]
    sections = {"mux": report.cell_section(run, run_id, plan, written[0] if written else None)}
    return report.merged(None, "report.md", "tt_025C_1v80", run.default_max_transition,
                         {run_id: report.run_row(run, run_id)}, sections, ["mux"])


def written():
    return [CellModel("mux", 1.0, None, [InputPin("A0", 0.002, 0.0021, 0.0019, 1.5)],
                      [OutputPin("Y", "!A0", 0.0873, 1.5, [])])]


def test_report_names_each_table_whose_slowest_state_changes():
    text = characterisation_report(stand_in_run([[[0, 0], [0, 1]], [[1, 1], [1, 1]]]), "run-1", written())
    assert "changes across the grid in 1 of 2 arcs" in text
    assert "| A0 rise to Y fall | A1=0, S=0: 3; A1=1, S=0: 1 |" in text
    assert "A0 fall to Y rise | A1" not in text
    assert "| A0 | 0.002100 | 0.001900 | 0.002000 |" in text


def test_report_says_when_no_slowest_state_changes():
    text = characterisation_report(stand_in_run([[[1, 1], [1, 1]], [[0, 0], [0, 0]]]), "run-1", written())
    assert "the same over the whole grid in each of the 2 arcs" in text
    assert "grid points by slowest side state" not in text


def test_report_puts_each_limit_beside_the_kit():
    text = characterisation_report(stand_in_run([[[1, 1], [1, 1]], [[0, 0], [0, 0]]]), "run-1", written())
    assert "default_max_transition of 1.5 ns" in text
    assert "| Y | 0.087300 | 0.108042 | 1.5000 | 1.4709 |" in text
    assert "| A0 |  |  | 1.5000 | 1.5000 |" in text


def test_section_names_its_run_points_and_cpu():
    text = characterisation_report(stand_in_run([[[1, 1], [1, 1]], [[0, 0], [0, 0]]]), "run-1", written())
    assert "Run `run-1`, 3 ngspice points, 2 CPU seconds. Written to the library." in text
    assert "| `run-1` | 1 | 2 | 4 | 1 | 1 | 1 |" in text
    assert "Cells left out of the written library: none." in text


def test_missed_cell_section_gives_its_error_and_no_limits():
    text = characterisation_report(stand_in_run([[[1, 1], [1, 1]], [[0, 0], [0, 0]]]), "run-1", [])
    assert "Left out of the written library: A0 rise to Y fall: 1.20 of bound." in text
    assert "Cells left out of the written library: mux." in text
    assert "max_capacitance (pF)" not in text


# MERGING WITH THE COMMITTED REPORT

def section(cell, run_id, verdict="Written to the library."):
    return f"## {cell}\n\nRun `{run_id}`, 10 ngspice points, 1 CPU seconds. {verdict}\n\n| arc | grid |\n|---|---|\n"


def row(run_id, cells):
    return f"| `{run_id}` | {cells} | 2 | 10 | 1 | 1 | 1 |"


def test_a_run_of_one_cell_keeps_the_other_sections():
    old = report.merged(None, "r.md", "tt_025C_1v80", 1.5, {"run-1": row("run-1", 2)},
                        {"cell_a": section("cell_a", "run-1"), "cell_b": section("cell_b", "run-1")},
                        ["cell_a", "cell_b"])
    new = report.merged(old, "r.md", "tt_025C_1v80", 1.5, {"run-2": row("run-2", 1)},
                        {"cell_b": section("cell_b", "run-2", "Left out of the written library: x.")},
                        ["cell_a", "cell_b"])
    assert section("cell_a", "run-1") in new
    assert "Run `run-2`" in new.split("## cell_b")[1]
    assert row("run-1", 2) in new and row("run-2", 1) in new
    assert "Cells left out of the written library: cell_b." in new
    assert new.index("## cell_a") < new.index("## cell_b")


def test_a_run_that_no_section_names_loses_its_row():
    old = report.merged(None, "r.md", "tt_025C_1v80", 1.5, {"run-1": row("run-1", 1)},
                        {"cell_a": section("cell_a", "run-1")}, ["cell_a"])
    new = report.merged(old, "r.md", "tt_025C_1v80", 1.5, {"run-2": row("run-2", 1)},
                        {"cell_a": section("cell_a", "run-2")}, ["cell_a"])
    assert "`run-1`" not in new


@pytest.mark.parametrize("text, message", [
    ("# Characterisation\n\n| cell | arc |\n", "no cell sections"),
    ("# C\n\n" + row("run-1", 1) + "\n\n## cell_a\n\nRun of nothing\n", "does not begin by naming its run"),
    ("# C\n\n" + row("run-1", 1) + "\n\n" + section("cell_a", "run-1") + "\n" + section("cell_a", "run-1"),
     "appears twice"),
    ("# C\n\n" + row("run-1", 1) + "\n\n" + section("cell_a", "run-9"), "run run-9 is named by a section"),
])
def test_garbled_committed_report_fails(text, message):
    with pytest.raises(report.ReportError, match=message):
        report.parse(text, "r.md")
