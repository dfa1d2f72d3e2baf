import json
import os
import re
from itertools import product
from pathlib import Path

import pytest

from ipolate.characterise.arcs import (MAX_INPUTS, ArcGroup, FunctionError, arc_groups, output_edge, parse_function,
                                       sensitising_state)

CASES = json.loads((Path(__file__).parent / "cases" / "functions.json").read_text())
CELLS = {case["cell"].removeprefix("sky130_fd_sc_hd__"): case for case in CASES["cells"]}


def groups_of(name):
    case = CELLS[name]
    return arc_groups(case["output"], case["function"], case["inputs"])


def summary(group):
    return {"related_pin": group.related_pin, "timing_sense": group.timing_sense,
            "when": group.when, "side_states": len(group.side_states)}


def truth(text, pins):
    expr = parse_function(text)
    return [expr.evaluate(dict(zip(pins, bits))) for bits in product((0, 1), repeat=len(pins))]


# PARSER

@pytest.mark.parametrize("text, pins, expected", [
    ("!A", ["A"], [1, 0]),
    ("A'", ["A"], [1, 0]),
    ("(A|B)'", ["A", "B"], [1, 0, 0, 0]),
    ("A*B", ["A", "B"], [0, 0, 0, 1]),
    ("A+B", ["A", "B"], [0, 1, 1, 1]),
    ("A^B", ["A", "B"], [0, 1, 1, 0]),
    ("A B", ["A", "B"], [0, 0, 0, 1]),
    ("A&0", ["A"], [0, 0]),
    ("A|1", ["A"], [1, 1]),
    ("A&B|C", ["A", "B", "C"], [0, 1, 0, 1, 0, 1, 1, 1]),
    ("C|A&B", ["A", "B", "C"], [0, 1, 0, 1, 0, 1, 1, 1]),
    ("A^B&C", ["A", "B", "C"], [0, 0, 0, 1, 0, 1, 0, 0]),
    ("C&A^B", ["A", "B", "C"], [0, 0, 0, 1, 0, 1, 0, 0]),
    ("!A^B", ["A", "B"], [1, 0, 0, 1]),
    ("!(A^B)", ["A", "B"], [1, 0, 0, 1]),
    ("A_N&B1", ["A_N", "B1"], [0, 0, 0, 1]),
])
def test_parse_and_evaluate(text, pins, expected):
    assert truth(text, pins) == expected


def test_pins_read():
    assert parse_function("(A1&A2) | (B1) | 1").pins() == {"A1", "A2", "B1"}
    assert parse_function("1").pins() == frozenset()


def test_evaluate_missing_pin():
    with pytest.raises(FunctionError, match="no value given for pin B"):
        parse_function("A&B").evaluate({"A": 1})


def test_function_error_is_value_error():
    assert issubclass(FunctionError, ValueError)


@pytest.mark.parametrize("case", CASES["garbled"], ids=lambda case: repr(case["function"]))
def test_garbled(case):
    with pytest.raises(FunctionError) as caught:
        arc_groups("Y", case["function"], case["inputs"])
    assert case["message"] in str(caught.value)
    assert repr(case["function"]) in str(caught.value)


def test_function_not_a_string():
    with pytest.raises(FunctionError, match="not a string"):
        parse_function(None)


# KIT CELLS

@pytest.mark.parametrize("name", CELLS)
def test_groups(name):
    assert [summary(group) for group in groups_of(name)] == CELLS[name]["groups"]


@pytest.mark.parametrize("name", CELLS)
def test_side_states_sensitise(name):
    case = CELLS[name]
    expr = parse_function(case["function"])
    for group in groups_of(name):
        assert isinstance(group, ArcGroup) and group.output_pin == case["output"]
        side_pins = [pin for pin in case["inputs"] if pin != group.related_pin]
        every = [dict(zip(side_pins, bits)) for bits in product((0, 1), repeat=len(side_pins))]
        for state in group.side_states:
            assert sorted(state) == sorted(side_pins)
            low = expr.evaluate({**state, group.related_pin: 0})
            high = expr.evaluate({**state, group.related_pin: 1})
            assert high != low and high == (group.timing_sense == "positive_unate")
        if group.when is not None:
            when = parse_function(group.when)
            assert [state for state in every if when.evaluate(state)] == group.side_states


def test_first_cells_total():
    names = ["a2111o_1", "mux2i_2", "o21ai_4", "xnor2_1", "nand3b_1", "buf_8"]
    groups = [group for name in names for group in groups_of(name)]
    assert len(groups) == 20
    assert sum(len(group.side_states) for group in groups) == 30


def test_mux2i_side_states():
    groups = {(g.related_pin, g.timing_sense): g.side_states for g in groups_of("mux2i_2")}
    assert groups[("A0", "negative_unate")] == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert groups[("A1", "negative_unate")] == [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}]
    assert groups[("S", "positive_unate")] == [{"A0": 1, "A1": 0}]
    assert groups[("S", "negative_unate")] == [{"A0": 0, "A1": 1}]


def test_nand3b_side_states():
    groups = {g.related_pin: g.side_states for g in groups_of("nand3b_1")}
    assert groups == {"A_N": [{"B": 1, "C": 1}], "B": [{"A_N": 0, "C": 1}], "C": [{"A_N": 0, "B": 1}]}


def test_a2111o_side_states():
    groups = {g.related_pin: g.side_states for g in groups_of("a2111o_1")}
    assert groups["A1"] == [{"A2": 1, "B1": 0, "C1": 0, "D1": 0}]
    assert groups["B1"] == [
        {"A1": 0, "A2": 0, "C1": 0, "D1": 0},
        {"A1": 0, "A2": 1, "C1": 0, "D1": 0},
        {"A1": 1, "A2": 0, "C1": 0, "D1": 0},
    ]


def test_buf_side_state_is_empty():
    assert groups_of("buf_8")[0].side_states == [{}]


def test_case_functions_match_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    text = (Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    for case in CASES["cells"]:
        start = text.index(f'cell ("{case["cell"]}")')
        end = text.find('\n    cell (', start + 1)
        body = text[start:end]
        pin = body.index(f'pin ("{case["output"]}")')
        function = re.search(r'function : "([^"]*)"', body[pin:]).group(1)
        assert function == case["function"], case["cell"]
        pins = re.findall(r'\n\s*pin \("(\w+)"\) \{.*?direction : "(\w+)"', body, re.S)
        inputs = [name for name, direction in pins if direction == "input"]
        assert inputs == case["inputs"], case["cell"]


# WHEN CONDITIONS

def test_when_with_several_terms():
    groups = arc_groups("X", "(A&!B&!C) | (!A&B&!C) | (!A&!B&C) | (A&B&C)", ["A", "B", "C"])
    assert [(g.related_pin, g.timing_sense, g.when) for g in groups] == [
        ("A", "positive_unate", "!B&!C|B&C"),
        ("A", "negative_unate", "!B&C|B&!C"),
        ("B", "positive_unate", "!A&!C|A&C"),
        ("B", "negative_unate", "!A&C|A&!C"),
        ("C", "positive_unate", "!A&!B|A&B"),
        ("C", "negative_unate", "!A&B|A&!B"),
    ]


def test_when_follows_input_order():
    groups = arc_groups("Y", "(!A0&!S) | (!A1&S)", ["S", "A1", "A0"])
    assert [(g.related_pin, g.timing_sense, g.when) for g in groups] == [
        ("S", "positive_unate", "!A1&A0"),
        ("S", "negative_unate", "A1&!A0"),
        ("A1", "negative_unate", None),
        ("A0", "negative_unate", None),
    ]


def test_when_without_essential_terms():
    # positive side states of X are minterms 0, 1, 2, 5, 6, 7 of (B, C, D), a cyclic cover
    function = "X ^ !((!B&!C&!D) | (!B&!C&D) | (!B&C&!D) | (B&!C&D) | (B&C&!D) | (B&C&D))"
    groups = arc_groups("Y", function, ["X", "B", "C", "D"])
    positive = groups[0]
    assert (positive.related_pin, positive.timing_sense) == ("X", "positive_unate")
    assert positive.when == "!B&!C|B&D|C&!D"
    assert groups[1].when == "!B&C&D|B&!C&!D"


def test_when_is_minimal_with_four_side_pins():
    groups = arc_groups("Y", "S ^ (A&B | C&D)", ["S", "A", "B", "C", "D"])
    assert [g.when for g in groups if g.related_pin == "S"] == ["!A&!C|!A&!D|!B&!C|!B&!D", "A&B|C&D"]


# INPUT LIMIT

def test_largest_input_count():
    pins = [f"P{i}" for i in range(MAX_INPUTS)]
    groups = arc_groups("Y", "&".join(pins), pins)
    assert len(groups) == MAX_INPUTS
    assert all(len(group.side_states) == 1 for group in groups)


def test_one_input_too_many():
    pins = [f"P{i}" for i in range(MAX_INPUTS + 1)]
    with pytest.raises(FunctionError, match=f"{MAX_INPUTS + 1} inputs, at most {MAX_INPUTS}"):
        arc_groups("Y", "&".join(pins), pins)


# SENSITISING STATE

def test_sensitising_state_lowest_first():
    function = CELLS["o21ai_4"]["function"]
    assert sensitising_state(function, ["A1", "A2", "B1"], "B1") == {"A1": 0, "A2": 1}
    assert sensitising_state(function, ["A2", "A1", "B1"], "B1") == {"A2": 0, "A1": 1}


def test_sensitising_state_by_sense():
    function = CELLS["mux2i_2"]["function"]
    inputs = CELLS["mux2i_2"]["inputs"]
    assert sensitising_state(function, inputs, "S") == {"A0": 0, "A1": 1}
    assert sensitising_state(function, inputs, "S", "negative_unate") == {"A0": 0, "A1": 1}
    assert sensitising_state(function, inputs, "S", "positive_unate") == {"A0": 1, "A1": 0}


def test_sensitising_state_for_timed_path():
    case = CELLS["nand3b_1"]
    assert sensitising_state(case["function"], case["inputs"], "A_N") == {"B": 1, "C": 1}
    assert sensitising_state(case["function"], case["inputs"], "B") == {"A_N": 0, "C": 1}


def test_sensitising_state_missing_sense():
    case = CELLS["nand3b_1"]
    with pytest.raises(FunctionError, match="A_N is never negative_unate"):
        sensitising_state(case["function"], case["inputs"], "A_N", "negative_unate")


def test_sensitising_state_bad_arguments():
    case = CELLS["nand3b_1"]
    with pytest.raises(FunctionError, match="D is not among inputs"):
        sensitising_state(case["function"], case["inputs"], "D")
    with pytest.raises(ValueError, match="timing sense 'unate'"):
        sensitising_state(case["function"], case["inputs"], "B", "unate")
    with pytest.raises(FunctionError, match="never controls"):
        sensitising_state("(A)", ["A", "B"], "B")


# OUTPUT EDGE

@pytest.mark.parametrize("sense, edge, expected", [
    ("positive_unate", "rise", "rise"),
    ("positive_unate", "fall", "fall"),
    ("negative_unate", "rise", "fall"),
    ("negative_unate", "fall", "rise"),
])
def test_output_edge(sense, edge, expected):
    assert output_edge(sense, edge) == expected


def test_output_edge_bad_arguments():
    with pytest.raises(ValueError, match="timing sense 'non_unate'"):
        output_edge("non_unate", "rise")
    with pytest.raises(ValueError, match="edge 'up'"):
        output_edge("positive_unate", "up")
