import json

import pytest

from ipolate.characterise.bench import MOVE_LIMIT, BenchError, bench, compare_runs, comparison_text
from ipolate.characterise.characterisation import CharacteriseError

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
    with pytest.raises(BenchError, match=r"after/manifest.json: point 1 has no delay"):
        compare_runs(before, after)


def written(folder, content):
    folder.mkdir()
    (folder / "manifest.json").write_text(json.dumps(content))
    return folder


def with_field(name, value):
    broken = point(0.1, 0.01, 100.0, 20.0)
    broken[name] = value
    return {"run": "broken", "points": [point(0.1, 0.02, 100.0, 20.0), broken]}


WRONG = [
    ({"run": "x"}, "the manifest has no points"),
    ([point(0.1, 0.01, 100.0, 20.0)], "the manifest is a list, expected an object"),
    ("x", "the manifest is a string, expected an object"),
    ({"points": {"cell": "cell"}}, "points is an object, expected a list"),
    ({"points": [["cell", 0]]}, "point 1 is a list, expected an object"),
    (with_field("delay", "1e-10"), "delay of point 2 is '1e-10', expected a number"),
    (with_field("slew", None), "slew of point 2 is None, expected a number"),
    (with_field("load", True), "load of point 2 is True, expected a number"),
    (with_field("attempt", 1.5), "attempt of point 2 is 1.5, expected a whole number"),
    (with_field("settled", "yes"), "settled of point 2 is 'yes', expected true or false"),
]


@pytest.mark.parametrize("content, message", WRONG)
@pytest.mark.parametrize("side", ["before", "after"])
def test_manifest_that_parses_but_is_wrong_fails_and_names_it(tmp_path, content, message, side):
    good = {"run": "good", "points": [point(0.1, 0.01, 100.0, 20.0)]}
    folders = {name: written(tmp_path / name, content if name == side else good) for name in ("before", "after")}
    with pytest.raises(BenchError) as caught:
        comparison_text(folders["before"], folders["after"])
    assert str(caught.value) == f"{folders[side] / 'manifest.json'}: {message}"


# BENCH

def bench_manifest(**timing):
    return {"run": "r", "kit": "sky130hd", "corner": "tt_025C_1v80", "cells": {"buf_8": {"name": "buf_8"}},
            "points": [point(0.1, 0.01, 100.0, 20.0)],
            "timing": {"batches": 1, "cpu_seconds": 10.0, "wall_seconds": 5.0, "workers": 2} | timing}


@pytest.mark.parametrize("content, message", WRONG + [
    ({**bench_manifest(), "timing": [1]}, "timing of the manifest is a list, expected an object"),
    ({key: value for key, value in bench_manifest().items() if key != "kit"}, "the manifest has no kit"),
    ({**bench_manifest(), "cells": {}}, "cells is empty"),
    ({**bench_manifest(), "cells": {"buf_8": {}}}, "cell buf_8 has no name"),
    (bench_manifest(workers="2"), "workers of timing is '2', expected a whole number"),
    ({**bench_manifest(), "points": []}, "the run holds no points"),
])
def test_bench_of_a_wrong_manifest_fails_and_names_it(tmp_path, content, message):
    folder = written(tmp_path / "run", content)
    with pytest.raises(BenchError) as caught:
        bench(folder)
    assert str(caught.value) == f"{folder / 'manifest.json'}: {message}"


@pytest.mark.parametrize("name", ["cpu_seconds", "wall_seconds", "workers", "batches"])
def test_bench_of_a_zero_timing_fails(tmp_path, name):
    folder = written(tmp_path / "run", bench_manifest(**{name: 0}))
    with pytest.raises(BenchError, match=f"{name} 0"):
        bench(folder)


def test_bench_of_a_missing_or_garbled_manifest_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(BenchError, match="empty/manifest.json is missing"):
        bench(tmp_path / "empty")
    (tmp_path / "garbled").mkdir()
    (tmp_path / "garbled" / "manifest.json").write_text('{"points": [')
    with pytest.raises(CharacteriseError, match="garbled/manifest.json"):
        bench(tmp_path / "garbled")
