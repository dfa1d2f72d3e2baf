from pathlib import Path

import pytest

from imports import LayoutError, circles, import_graph, layout_faults, wing

PACKAGE = Path(__file__).resolve().parent.parent / "ipolate"
CASES = Path(__file__).resolve().parent / "cases" / "layout"


# THE PACKAGE

def test_the_package_keeps_its_layout():
    assert layout_faults(PACKAGE) == []


def test_the_package_is_read_whole():
    graph = import_graph(PACKAGE)
    assert {"ipolate.cli", "ipolate.config", "ipolate.characterise.characterisation", "ipolate.timing.dcalc",
            "ipolate.study.errors", "ipolate.liberty.read"} <= set(graph)
    assert "ipolate.config" in graph["ipolate.cli"]
    assert "ipolate.timing.strength" in graph["ipolate.timing.design_path"]


def test_the_trees_and_their_gate_are_in_the_study_wing():
    names = ["ipolate.study.trees", "ipolate.study.treerun", "ipolate.study.claims", "ipolate.study.tree_report",
             "ipolate.study.treestudy"]
    graph = import_graph(PACKAGE)
    assert set(names) <= set(graph)
    assert [wing(name) for name in names] == [3] * len(names)


def test_wings_rank_from_the_base_to_the_command_line():
    names = ["ipolate.kit", "ipolate.liberty.merge", "ipolate.characterise.decks", "ipolate.timing.sta",
             "ipolate.study.sweep", "ipolate.cli"]
    assert [wing(name) for name in names] == [0, 0, 1, 2, 3, 4]


# PLANTED CASES

@pytest.mark.parametrize("case, fault", [
    ("upward", "ipolate.kit imports ipolate.timing.sta, a wing above it"),
    ("lazy_upward", "ipolate.characterise.corners imports ipolate.cli, a wing above it"),
    ("circle", "ipolate.study.errors, ipolate.study.report, ipolate.study.study import one another"),
    ("pair", "ipolate.publish, ipolate.runs import one another"),
])
def test_planted_fault_is_found(case, fault):
    assert fault in layout_faults(CASES / case / "ipolate")


def test_a_circle_is_found_from_either_end():
    forward = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}
    backward = {"a": {"c"}, "c": {"b"}, "b": {"a"}, "d": {"b"}}
    assert circles(forward) == circles(backward) == [["a", "b", "c"]]


def test_a_chain_is_no_circle():
    assert circles({"a": {"b"}, "b": {"c"}, "c": set()}) == []


def test_a_sound_layout_has_no_fault():
    assert layout_faults(CASES / "sound" / "ipolate") == []


@pytest.mark.parametrize("case, message", [
    ("stray", "ipolate.extra.thing lies in no wing"),
    ("garbled", "kit.py: cannot be read"),
    ("beyond", "relative import beyond the top of ipolate"),
    ("missing", "ipolate.sweep is not a module of ipolate"),
])
def test_a_package_that_cannot_be_judged_fails(case, message):
    with pytest.raises(LayoutError, match=message):
        layout_faults(CASES / case / "ipolate")


def test_a_missing_package_fails(tmp_path):
    with pytest.raises(LayoutError, match="no Python modules"):
        layout_faults(tmp_path / "ipolate")
