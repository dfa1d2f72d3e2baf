import dataclasses
import json
import re
import signal
from pathlib import Path

import numpy as np
import pytest

from ipolate import config
from ipolate.characterise.measure import Thresholds
from ipolate.model import Table
from ipolate.study import trees
from ipolate.study.errors import TREE_BANDS, tree_band, tree_band_span
from ipolate.study.trees import (LEAST_WIRE_SHARE, MAX_REJECTIONS, SHARE_SPAN, TREE_SPAN, ArcLimits, Sink, Tree,
                                 TreeError, TreeSet, check_coverage, check_tree, draw_arc, draw_tree, read_set,
                                 read_sets, set_path, shape, write_set, write_sets)
from ipolate.timing import nets

REPO = Path(__file__).resolve().parent.parent
ARC = "buf_8 A rise to X rise"
CORNER = "tt_025C_1v80"
BUF_1 = "sky130_fd_sc_hd__buf_1"
NAND2_1 = "sky130_fd_sc_hd__nand2_1"
MAX_CAPACITANCE = 100e-15         # F
FF = 1e-15
JUST = 1e-6                       # a step past a limit, well beyond the checks' rounding slack

# Slew table in ns over ns and pF, rising with load at every slew, so that each slew has a driver resistance
THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.3, 0.7, 1.0)
SLEW_TABLE = Table([0.01, 0.1, 1.0], [0.001, 0.01, 0.1],
                   [[0.01, 0.04, 0.4], [0.02, 0.05, 0.41], [0.2, 0.25, 0.52]])
PINS = [(BUF_1, "A", 2.0 * FF), (NAND2_1, "B", 4.5 * FF)]


# HAND-MADE TREES

def hand_tree(sinks=2, trunk=1, multiple=2.0, share=0.5, pin_share=0.1, slew=0.1, slew_span=(0.01, 1.5),
              max_transition=1.5):
    """A valid tree: a trunk of segments from the driver pin, then one segment out to each sink.

    Sink k's segment is k times 100 ohm, so the last sink is the farthest."""
    resistors, near = [], nets.DRIVER
    for number in range(1, trunk + 1):
        resistors.append((near, f"t{number}", 100.0))
        near = f"t{number}"
    ends = [f"n{number}" for number in range(1, sinks + 1)]
    resistors += [(near, node, 100.0 * number) for number, node in enumerate(ends, 1)]

    pin = pin_share * MAX_CAPACITANCE / sinks
    nodes = [nets.DRIVER] + [node for _, node, _ in resistors]
    wire = (share - pin_share) * MAX_CAPACITANCE / len(nodes)
    capacitors = [(node, wire + (pin if node in ends else 0.0)) for node in nodes]
    sink_list = [Sink(f"s{number}", node, BUF_1, "A", pin) for number, node in enumerate(ends, 1)]
    farthest = 100.0 * (trunk + sinks)
    total = sum(value for _, value in capacitors)
    return Tree("hand-1", ARC, CORNER, [1, 2, 3, 1], slew, farthest / multiple, multiple,
                total / MAX_CAPACITANCE, MAX_CAPACITANCE, max_transition, list(slew_span), sink_list, capacitors,
                resistors)


def broken(tree, **changes):
    return dataclasses.replace(tree, **changes)


def test_the_hand_made_tree_keeps_every_rule():
    assert check_tree(hand_tree()).band == "1 to 5"


# SINKS AND SEGMENTS

@pytest.mark.parametrize("sinks", [2, 6])
def test_two_and_six_sinks_pass(sinks):
    check_tree(hand_tree(sinks=sinks))


@pytest.mark.parametrize("sinks", [1, 7])
def test_one_or_seven_sinks_fail(sinks):
    with pytest.raises(TreeError, match=f"{sinks} sinks, where a tree has 2 to 6"):
        check_tree(hand_tree(sinks=sinks))


@pytest.mark.parametrize("trunk, segments", [(1, 3), (18, 20)])
def test_three_and_twenty_segments_pass(trunk, segments):
    assert len(check_tree(hand_tree(trunk=trunk)).resistors) == segments


@pytest.mark.parametrize("trunk, segments", [(0, 2), (19, 21)])
def test_two_or_twenty_one_segments_fail(trunk, segments):
    with pytest.raises(TreeError, match=f"{segments} segments, where a tree has 3 to 20"):
        check_tree(hand_tree(trunk=trunk))


# SHAPE OF THE NET

def test_a_node_with_two_parents_fails():
    tree = hand_tree()
    resistors = tree.resistors + [("n1", "n2", 50.0)]
    with pytest.raises(TreeError, match="node n2 has two parents"):
        check_tree(broken(tree, resistors=resistors))


def test_a_segment_into_the_driver_pin_fails():
    tree = hand_tree()
    with pytest.raises(TreeError, match="node driver has two parents"):
        check_tree(broken(tree, resistors=tree.resistors + [("n1", nets.DRIVER, 50.0)]))


def test_a_segment_off_an_unreached_node_fails():
    tree = hand_tree()
    resistors = [(("x" if node == "n2" else near), node, value) for near, node, value in tree.resistors]
    with pytest.raises(TreeError, match="node x is not reached from the driver pin"):
        check_tree(broken(tree, resistors=resistors))


def alarm(signum, frame):
    raise TimeoutError("check_tree did not return within a second")


def test_a_loop_cut_off_from_the_driver_pin_fails():
    tree = hand_tree()
    resistors = tree.resistors[:-1] + [("n2", "n3", 50.0), ("n3", "n2", 50.0)]

    # An alarm stops the check, since the walk up the loop never ends
    previous = signal.signal(signal.SIGALRM, alarm)
    signal.alarm(1)
    try:
        with pytest.raises(TreeError):
            check_tree(broken(tree, resistors=resistors))
    finally:
        signal.alarm(0)
        signal.signal(signal.SIGALRM, previous)


def test_capacitance_on_an_unreached_node_fails():
    tree = hand_tree()
    with pytest.raises(TreeError, match="capacitance on node x, which no segment reaches"):
        check_tree(broken(tree, capacitors=tree.capacitors + [("x", 1 * FF)]))


def test_a_leaf_with_no_sink_fails():
    tree = hand_tree()
    with pytest.raises(TreeError, match="segment end n3 holds no sink"):
        check_tree(broken(tree, resistors=tree.resistors + [("n2", "n3", 50.0)]))


def test_a_sink_on_the_driver_pin_fails():
    tree = hand_tree()
    sinks = [tree.sinks[0], dataclasses.replace(tree.sinks[1], node=nets.DRIVER)]
    with pytest.raises(TreeError, match="sink s2 is on node driver, which is not beyond a segment"):
        check_tree(broken(tree, sinks=sinks))


def test_two_sinks_on_one_node_fail():
    tree = hand_tree()
    sinks = [tree.sinks[0], dataclasses.replace(tree.sinks[1], node="n1")]
    with pytest.raises(TreeError, match="two sinks share a label or a node"):
        check_tree(broken(tree, sinks=sinks))


def test_two_sinks_of_one_label_fail():
    tree = hand_tree()
    sinks = [tree.sinks[0], dataclasses.replace(tree.sinks[1], label="s1")]
    with pytest.raises(TreeError, match="two sinks share a label or a node"):
        check_tree(broken(tree, sinks=sinks))


def with_pin(tree, capacitance):
    return broken(tree, sinks=[dataclasses.replace(tree.sinks[0], capacitance=capacitance)] + tree.sinks[1:])


def test_a_sink_holding_its_whole_pin_passes():
    # The sink's node holds wire as well, so the pin is raised to the whole of the node
    tree = hand_tree()
    check_tree(with_pin(tree, dict(tree.capacitors)["n1"]))


def test_a_sink_holding_less_than_its_pin_fails():
    tree = hand_tree()
    with pytest.raises(TreeError, match="sink s1 holds .* less than its pin's"):
        check_tree(with_pin(tree, dict(tree.capacitors)["n1"] / (1 - JUST)))


# VALUES

@pytest.mark.parametrize("field, value", [("slew", float("nan")), ("driver_resistance", float("inf")),
                                          ("share", "0.5")])
def test_a_value_that_is_not_a_finite_number_fails(field, value):
    with pytest.raises(TreeError, match="not a finite number"):
        check_tree(broken(hand_tree(), **{field: value}))


@pytest.mark.parametrize("max_transition", ["1.5", float("nan")])
def test_a_max_transition_that_is_not_a_number_fails(max_transition):
    with pytest.raises(TreeError):
        check_tree(broken(hand_tree(), max_transition=max_transition))


def test_a_segment_of_no_resistance_fails():
    tree = hand_tree()
    resistors = tree.resistors[:-1] + [tree.resistors[-1][:2] + (0.0,)]
    with pytest.raises(TreeError, match="a segment has no resistance"):
        check_tree(broken(tree, resistors=resistors))


@pytest.mark.parametrize("field", ["driver_resistance", "max_capacitance"])
def test_a_zero_driver_resistance_or_max_capacitance_fails(field):
    with pytest.raises(TreeError):
        check_tree(broken(hand_tree(), **{field: 0.0}))


@pytest.mark.parametrize("capacitance", ["2e-15", float("nan"), -2e-15])
def test_a_sink_capacitance_that_is_not_a_number_of_zero_or_more_fails(capacitance):
    with pytest.raises(TreeError):
        check_tree(with_pin(hand_tree(), capacitance))


def test_a_stated_multiple_unlike_the_net_fails():
    tree = hand_tree()
    with pytest.raises(TreeError, match="not 2.00001"):
        check_tree(broken(tree, multiple=tree.multiple * (1 + 5 * JUST)))


def test_a_stated_share_unlike_the_net_fails():
    tree = hand_tree()
    with pytest.raises(TreeError, match="of max_capacitance, not 0.500005"):
        check_tree(broken(tree, share=tree.share * (1 + 10 * JUST)))


# LIMITS

@pytest.mark.parametrize("multiple", [TREE_SPAN[0], TREE_SPAN[1]])
def test_farthest_sink_at_either_end_of_the_span_passes(multiple):
    check_tree(hand_tree(multiple=multiple))


@pytest.mark.parametrize("multiple", [TREE_SPAN[0] * (1 - JUST), TREE_SPAN[1] * (1 + JUST)])
def test_farthest_sink_just_past_the_span_fails(multiple):
    with pytest.raises(TreeError, match="driver resistances out, outside 0.05 to 20"):
        check_tree(hand_tree(multiple=multiple))


@pytest.mark.parametrize("share", [SHARE_SPAN[0], SHARE_SPAN[1]])
def test_share_at_either_end_of_the_span_passes(share):
    check_tree(hand_tree(share=share, pin_share=0.02))


@pytest.mark.parametrize("share", [SHARE_SPAN[0] * (1 - JUST), SHARE_SPAN[1] * (1 + JUST)])
def test_share_just_past_the_span_fails(share):
    with pytest.raises(TreeError, match="of max_capacitance, outside 0.1 to 0.8"):
        check_tree(hand_tree(share=share, pin_share=0.02))


def test_share_at_the_raised_lower_bound_passes():
    # Pins of 0.3 raise the least share from 0.1 to 0.35
    check_tree(hand_tree(share=0.3 + LEAST_WIRE_SHARE, pin_share=0.3))


def test_share_just_under_the_raised_lower_bound_fails():
    with pytest.raises(TreeError, match="outside 0.35 to 0.8"):
        check_tree(hand_tree(share=(0.3 + LEAST_WIRE_SHARE) * (1 - JUST), pin_share=0.3))


@pytest.mark.parametrize("slew", [0.01, 1.5])
def test_slew_at_either_end_of_its_span_passes(slew):
    check_tree(hand_tree(slew=slew))


@pytest.mark.parametrize("slew", [0.01 * (1 - JUST), 1.5 * (1 + JUST)])
def test_slew_just_past_its_span_fails(slew):
    with pytest.raises(TreeError, match="input slew .* lies outside 0.01 to 1.5"):
        check_tree(hand_tree(slew=slew))


def test_slew_span_past_max_transition_fails():
    with pytest.raises(TreeError, match="or beyond max_transition"):
        check_tree(hand_tree(slew=0.1, max_transition=1.5 * (1 - JUST)))


# BANDS

@pytest.mark.parametrize("multiple, name", [(0.05, "up to 1"), (1.0, "up to 1"), (1.0 * (1 + JUST), "1 to 5"),
                                            (5.0, "1 to 5"), (5.0 * (1 + JUST), "5 to 20"), (20.0, "5 to 20")])
def test_tree_band_takes_each_edge_into_the_band_below(multiple, name):
    assert tree_band(multiple) == name


def test_band_spans_run_from_end_to_end_of_the_tree_span():
    assert [tree_band_span(name) for name in TREE_BANDS] == [(0.05, 1.0), (1.0, 5.0), (5.0, 20.0)]


# LIMITS OF AN ARC

def hand_limits(pins=PINS, slew_span=(0.01, 1.0)):
    return ArcLimits(ARC, CORNER, MAX_CAPACITANCE, 1.5, slew_span, list(pins), SLEW_TABLE, THRESHOLDS, "rise",
                     1e-9, 1e-12)


@pytest.fixture(scope="module")
def drawn():
    return draw_arc(hand_limits(), 1)


def test_a_drawn_tree_keeps_its_arcs_limits(drawn):
    (tree, *_), _ = drawn
    hand_limits().check(tree)


@pytest.mark.parametrize("change", [{"arc": "buf_8 A fall to X fall"}, {"corner": "tt_100C_1v80"}])
def test_a_tree_of_another_arc_or_corner_fails(drawn, change):
    (tree, *_), _ = drawn
    with pytest.raises(TreeError, match="belongs to"):
        hand_limits().check(broken(tree, **change))


def test_a_tree_drawn_for_another_max_capacitance_fails(drawn):
    (tree, *_), _ = drawn
    with pytest.raises(TreeError, match="drawn for max_capacitance"):
        hand_limits().check(broken(tree, max_capacitance=MAX_CAPACITANCE * (1 + JUST)))


def test_a_slew_past_the_librarys_last_slew_fails(drawn):
    (tree, *_), _ = drawn
    with pytest.raises(TreeError, match="beyond the library's max_transition 1.5 or its last slew 1"):
        hand_limits().check(broken(tree, slew=1.0 * (1 + JUST)))


@pytest.mark.parametrize("change", [{"cell": "sky130_fd_sc_hd__inv_1"}, {"pin": "C"},
                                    {"capacitance": 2.0 * FF * (1 + JUST)}])
def test_a_sink_pin_not_in_the_library_fails(drawn, change):
    (tree, *_), _ = drawn
    sinks = [dataclasses.replace(tree.sinks[0], **change)] + tree.sinks[1:]
    with pytest.raises(TreeError, match="sink s1 .* is not an input pin of a listed cell"):
        hand_limits().check(broken(tree, sinks=sinks))


@pytest.mark.parametrize("ratio", [1 + 0.1 * JUST, 1 - 0.1 * JUST])
def test_a_drawn_driver_resistance_within_a_millionth_of_the_librarys_passes(drawn, ratio):
    (tree, *_), _ = drawn
    hand_limits().check(broken(tree, driver_resistance=tree.driver_resistance * ratio))


@pytest.mark.parametrize("ratio", [1 + 10 * JUST, 1 - 10 * JUST])
def test_a_drawn_driver_resistance_unlike_the_librarys_fails(drawn, ratio):
    (tree, *_), _ = drawn
    with pytest.raises(TreeError, match="where the library gives"):
        hand_limits().check(broken(tree, driver_resistance=tree.driver_resistance * ratio))


# GENERATOR

def test_an_arc_draws_eight_trees_two_of_each_band_first(drawn):
    found, rejected = drawn
    assert len(found) == 8 and rejected == []
    assert [tree.band for tree in found[:6]] == list(TREE_BANDS) * 2
    assert [tree.name for tree in found] == [f"buf_8-A-rise-X-rise-{CORNER}-1-{number}" for number in range(1, 9)]


def test_every_drawn_tree_keeps_every_rule(drawn):
    found, _ = drawn
    for tree in found:
        check_tree(tree, hand_limits())


def test_the_same_seed_draws_the_same_trees(drawn):
    found, _ = drawn
    again, _ = draw_arc(hand_limits(), 1)
    assert [tree.to_json() for tree in again] == [tree.to_json() for tree in found]


def test_another_seed_draws_other_trees(drawn):
    found, _ = drawn
    other, _ = draw_arc(hand_limits(), 2)
    assert all(first.to_json() != second.to_json() for first, second in zip(found, other))


def test_sink_pins_too_large_for_the_span_are_drawn_again_and_recorded():
    # Two 40 fF pins and the least wire need 0.85 of max_capacitance
    found, rejected = draw_arc(hand_limits(pins=[(BUF_1, "A", 2.0 * FF), (NAND2_1, "B", 40 * FF)]), 1)
    assert rejected
    assert all(entry["pin_share"] + LEAST_WIRE_SHARE > SHARE_SPAN[1] for entry in rejected)
    assert all(sum(sink.capacitance for sink in tree.sinks) / MAX_CAPACITANCE + LEAST_WIRE_SHARE <= SHARE_SPAN[1]
               for tree in found)


def test_sink_pins_that_never_fit_fail_after_the_last_draw():
    rejected = []
    with pytest.raises(TreeError, match=f"{MAX_REJECTIONS} draws in a row left no room"):
        draw_tree(np.random.default_rng(1), hand_limits(pins=[(NAND2_1, "B", 40 * FF)]), "big-1", [1, 2, 3, 1],
                  rejected=rejected)
    assert len(rejected) == MAX_REJECTIONS


@pytest.mark.parametrize("sinks, segments", [(2, 3), (2, 2), (6, 6), (6, 20), (4, 11)])
def test_shape_ends_every_leaf_at_a_sink(sinks, segments):
    resistors, ends = shape(np.random.default_rng(segments), sinks, segments)
    children = [node for _, node in resistors]
    leaves = set(children) - {near for near, _ in resistors}
    assert len(resistors) == segments and len(set(children)) == segments
    assert len(set(ends)) == sinks and leaves <= set(ends)


# SET FILES

def small_set(seed=1):
    found, rejected = draw_arc(hand_limits(), seed)
    return TreeSet(seed, found, rejected)


def lines_of(path):
    return path.read_text().splitlines()


def written_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_written_set_reads_back_equal(tmp_path):
    tree_set = small_set()
    found = read_set(write_set(tree_set, tmp_path / "seed-1.json"))
    assert found == tree_set


def test_a_missing_set_fails(tmp_path):
    with pytest.raises(TreeError, match="seed-1.json is missing"):
        read_set(tmp_path / "seed-1.json")


def test_an_empty_set_fails(tmp_path):
    with pytest.raises(TreeError, match="is empty"):
        read_set(written_lines(tmp_path / "seed-1.json", [""]))


def test_a_set_of_no_tree_fails(tmp_path):
    path = write_set(small_set(), tmp_path / "seed-1.json")
    with pytest.raises(TreeError, match="holds no tree"):
        read_set(written_lines(path, lines_of(path)[:1]))


def garbled(tmp_path, number, text):
    """The set with its line number (from 1) replaced."""
    path = write_set(small_set(), tmp_path / "seed-1.json")
    lines = lines_of(path)
    lines[number - 1] = text
    return written_lines(path, lines)


def failure(path, number, message):
    return re.escape(f"{path} line {number}: ") + message


def test_a_garbled_head_fails_with_file_and_line(tmp_path):
    path = garbled(tmp_path, 1, '{"seed": 1}')
    with pytest.raises(TreeError, match=failure(path, 1, "not the head of a tree set")):
        read_set(path)


@pytest.mark.parametrize("text", ['{"name": "buf_8-1", "arc"', "[1, 2]", '{"name": "buf_8-1"}'])
def test_a_garbled_tree_line_fails_with_file_and_line(tmp_path, text):
    path = garbled(tmp_path, 3, text)
    with pytest.raises(TreeError, match=failure(path, 3, "not a tree")):
        read_set(path)


def test_a_tree_outside_the_limits_fails_with_file_and_line(tmp_path):
    data = small_set().trees[1].to_json()
    data["slew"] = data["slew_span"][1] * (1 + JUST)
    path = garbled(tmp_path, 3, json.dumps(data))
    with pytest.raises(TreeError, match=failure(path, 3, "tree .*: input slew")):
        read_set(path)


def test_a_tree_listed_twice_fails_with_file_and_line(tmp_path):
    tree_set = small_set()
    path = garbled(tmp_path, 4, json.dumps(tree_set.trees[0].to_json()))
    with pytest.raises(TreeError, match=failure(path, 4, f"tree {tree_set.trees[0].name} is listed twice")):
        read_set(path)


def test_a_tree_of_another_seed_fails_with_file_and_line(tmp_path):
    data = small_set().trees[2].to_json()
    data["seed"][0] = 2
    path = garbled(tmp_path, 4, json.dumps(data))
    with pytest.raises(TreeError, match=failure(path, 4, "tree .* has seed 2, the set 1")):
        read_set(path)


def test_a_garbled_line_after_a_blank_line_is_named_by_its_own_number(tmp_path):
    path = write_set(small_set(), tmp_path / "seed-1.json")
    lines = lines_of(path)
    lines[2:3] = ["", "not a tree"]
    written_lines(path, lines)
    with pytest.raises(TreeError, match=failure(path, 4, "not a tree")):
        read_set(path)


def test_a_tree_with_an_empty_seed_fails_with_file_and_line(tmp_path):
    data = small_set().trees[2].to_json()
    data["seed"] = []
    path = garbled(tmp_path, 4, json.dumps(data))
    with pytest.raises(TreeError, match=failure(path, 4, "")):
        read_set(path)


# LISTS OF SEEDS

def test_written_seeds_read_back(tmp_path):
    path = write_sets({"development": [1, 3], "gate": [2]}, tmp_path / "sets.json")
    assert read_sets(path) == {"development": [1, 3], "gate": [2]}


def test_a_missing_list_of_seeds_fails(tmp_path):
    with pytest.raises(TreeError, match="sets.json is missing"):
        read_sets(tmp_path / "sets.json")


def test_a_seed_in_both_sets_fails(tmp_path):
    path = write_sets({"development": [1, 3], "gate": [3, 2]}, tmp_path / "sets.json")
    with pytest.raises(TreeError, match="seed 3 is in both the development and the gate set"):
        read_sets(path)


@pytest.mark.parametrize("text", ['{"development": [1]}', "[1, 2"])
def test_a_garbled_list_of_seeds_fails(tmp_path, text):
    path = tmp_path / "sets.json"
    path.write_text(text)
    with pytest.raises(TreeError, match="not a list of development and gate seeds"):
        read_sets(path)


@pytest.mark.parametrize("gate", [[], ["two"], [1.5], [True]])
def test_a_set_of_no_whole_seed_fails(tmp_path, gate):
    path = tmp_path / "sets.json"
    path.write_text(json.dumps({"development": [1], "gate": gate}))
    with pytest.raises(TreeError, match="the gate set needs one seed or more, each a whole number"):
        read_sets(path)


def test_a_seed_listed_twice_in_one_set_fails(tmp_path):
    path = write_sets({"development": [1, 1], "gate": [2]}, tmp_path / "sets.json")
    with pytest.raises(TreeError, match="the development set lists a seed twice"):
        read_sets(path)


# COVERAGE

def test_eight_trees_two_in_each_band_cover_an_arc(drawn):
    found, _ = drawn
    check_coverage(found, [ARC], [CORNER], "development")


def test_seven_trees_of_an_arc_fail(drawn):
    found, _ = drawn
    with pytest.raises(TreeError, match=f"development: {ARC} at {CORNER} has 7 trees, fewer than 8"):
        check_coverage(found[:7], [ARC], [CORNER], "development")


def test_an_arc_missing_at_a_corner_fails(drawn):
    found, _ = drawn
    with pytest.raises(TreeError, match="at tt_100C_1v80 has 0 trees"):
        check_coverage(found, [ARC], [CORNER, "tt_100C_1v80"], "gate")


def test_one_tree_in_a_band_fails(drawn):
    found, _ = drawn
    near = next(tree for tree in found if tree.band == "up to 1")
    last = next(tree for tree in found if tree.band == "5 to 20")
    changed = [near if tree.band == "5 to 20" and tree is not last else tree for tree in found]
    with pytest.raises(TreeError, match="has 1 trees in band 5 to 20, fewer than 2"):
        check_coverage(changed, [ARC], [CORNER], "gate")


# COMMITTED SETS

@pytest.fixture(scope="module")
def committed_limits():
    settings = config.load_config()
    return {corner: trees.corner_limits(config.study_cells(settings), corner,
                                        sink_cells=config.listed_cells(settings))
            for corner in config.written_corners()}


def committed_seeds():
    sets = read_sets(REPO / trees.SETS_FILE)
    return sets["development"] + sets["gate"]


def test_every_committed_set_file_is_a_listed_seed():
    files = sorted(path.name for path in (REPO / trees.FOLDER).glob("seed-*.json"))
    assert files == sorted(set_path(seed).name for seed in committed_seeds())


@pytest.mark.parametrize("seed", committed_seeds())
def test_committed_sets_are_drawn_again_from_their_seeds(committed_limits, seed):
    committed = read_set(set_path(seed, REPO / trees.FOLDER))
    again = trees.draw_set(seed, committed_limits)
    assert [tree.to_json() for tree in again.trees] == [tree.to_json() for tree in committed.trees]
    assert again.rejected == committed.rejected
