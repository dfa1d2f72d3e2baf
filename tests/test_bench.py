import json

import pytest

from ipolate.bench import MOVE_LIMIT, compare_runs, comparison_text
from ipolate.characterise import CharacteriseError

PS = 1e-12


def point(slew, load, delay_ps, transition_ps, state=0, attempt=0, settled=True):
    return {"cell": "cell", "group": 0, "state": state, "input_edge": "rise", "slew": slew, "load": load,
            "attempt": attempt, "settled": settled, "delay": delay_ps * PS, "transition": transition_ps * PS}


def run_folder(folder, points):
    folder.mkdir()
    (folder / "manifest.json").write_text(json.dumps({"run": folder.name, "points": points}))
    return folder


# LIMIT

@pytest.mark.parametrize("moved_ps, within", [(1.99, True), (2.01, False)])
def test_large_value_against_a_tenth_of_five_percent(tmp_path, moved_ps, within):
    before = run_folder(tmp_path / "before", [point(0.1, 0.01, 400.0, 50.0)])
    after = run_folder(tmp_path / "after", [point(0.1, 0.01, 400.0 + moved_ps, 50.0)])
    text, passed = comparison_text(before, after)
    assert passed is within, text


@pytest.mark.parametrize("moved_ps, within", [(0.199, True), (0.201, False)])
def test_small_value_against_a_tenth_of_two_picoseconds(tmp_path, moved_ps, within):
    before = run_folder(tmp_path / "before", [point(0.1, 0.01, 10.0, 8.0)])
    after = run_folder(tmp_path / "after", [point(0.1, 0.01, 10.0, 8.0 - moved_ps)])
    assert comparison_text(before, after)[1] is within
    assert MOVE_LIMIT == 0.1


# WORST POINT

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_move_is_found_in_either_order(tmp_path, order):
    loads = (0.01, 0.02)
    shifts = (0.5, 1.5)
    before = run_folder(tmp_path / "before", [point(0.1, load, 100.0, 20.0) for load in loads])
    after = run_folder(tmp_path / "after", [point(0.1, loads[k], 100.0 + shifts[order[k]], 20.0) for k in range(2)])
    _, _, _, worst = compare_runs(before, after)
    assert worst["delay"]["point"][-1] == loads[order.index(1)]
    assert worst["delay"]["share"] == pytest.approx(1.5 / 5.0)


def test_latest_attempt_is_compared(tmp_path):
    before = run_folder(tmp_path / "before", [point(0.1, 0.01, 100.0, 20.0)])
    after = run_folder(tmp_path / "after", [point(0.1, 0.01, 300.0, 20.0, settled=False),
                                             point(0.1, 0.01, 100.0, 20.0, attempt=1)])
    assert comparison_text(before, after)[1]


# BAD INPUT

def test_runs_without_common_points_fail(tmp_path):
    before = run_folder(tmp_path / "before", [point(0.1, 0.01, 100.0, 20.0)])
    after = run_folder(tmp_path / "after", [point(0.2, 0.01, 100.0, 20.0)])
    with pytest.raises(ValueError, match="share no settled point"):
        compare_runs(before, after)


def test_missing_manifest_fails(tmp_path):
    before = run_folder(tmp_path / "before", [point(0.1, 0.01, 100.0, 20.0)])
    (tmp_path / "after").mkdir()
    with pytest.raises(CharacteriseError, match="manifest.json is missing"):
        compare_runs(before, tmp_path / "after")


def test_garbled_manifest_fails(tmp_path):
    before = run_folder(tmp_path / "before", [point(0.1, 0.01, 100.0, 20.0)])
    (tmp_path / "after").mkdir()
    (tmp_path / "after" / "manifest.json").write_text('{"points": [')
    with pytest.raises(CharacteriseError):
        compare_runs(before, tmp_path / "after")


def test_point_without_a_delay_fails(tmp_path):
    before = run_folder(tmp_path / "before", [point(0.1, 0.01, 100.0, 20.0)])
    broken = point(0.1, 0.01, 100.0, 20.0)
    del broken["delay"]
    after = run_folder(tmp_path / "after", [broken])
    with pytest.raises(KeyError):
        compare_runs(before, after)
