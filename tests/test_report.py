from types import SimpleNamespace

from ipolate.characterise import ArcTable
from ipolate.liberty.read import parse_text
from ipolate.model import CellModel, InputPin, OutputPin
from ipolate.report import characterisation_report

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
    plan = SimpleNamespace(name="mux", failure=None, arcs=arcs, groups=[SimpleNamespace(side_states=SIDE_STATES)],
                           kit_cell=kit_cell)
    return SimpleNamespace(corner=SimpleNamespace(name="tt_025C_1v80"), workers=2, records=[], batches=1,
                           cpu_seconds=1.0, wall_seconds=1.0, plans={"mux": plan}, default_max_transition=1.5)


def written():
    return [CellModel("mux", 1.0, None, [InputPin("A0", 0.002, 0.0021, 0.0019, 1.5)],
                      [OutputPin("Y", "!A0", 0.0873, 1.5, [])])]


def test_report_names_each_table_whose_slowest_state_changes():
    text = characterisation_report(stand_in_run([[[0, 0], [0, 1]], [[1, 1], [1, 1]]]), "run-1", written())
    assert "In 1 of 2 arcs" in text
    assert "| mux | A0 rise to Y fall | A1=0, S=0: 3; A1=1, S=0: 1 |" in text
    assert "A0 fall to Y rise | A1" not in text
    assert "| mux | A0 | 0.002100 | 0.001900 | 0.002000 |" in text


def test_report_says_when_no_slowest_state_changes():
    text = characterisation_report(stand_in_run([[[1, 1], [1, 1]], [[0, 0], [0, 0]]]), "run-1", written())
    assert "the same over the whole grid in each of the 2 arcs" in text
    assert "grid points by slowest side state" not in text


def test_report_puts_each_limit_beside_the_kit():
    text = characterisation_report(stand_in_run([[[1, 1], [1, 1]], [[0, 0], [0, 0]]]), "run-1", written())
    assert "default_max_transition of 1.5 ns" in text
    assert "| mux | Y | 0.087300 | 0.108042 | 1.5000 | 1.4709 |" in text
    assert "| mux | A0 |  |  | 1.5000 | 1.5000 |" in text
