import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ipolate.liberty import read
from ipolate.liberty.read import (
    LibertyError, cell_area, cell_function, cell_pins, header_from_group, kit_table, parse_text,
    read_cell, read_header, read_library, table_from_group,
)
from ipolate.liberty.write import write_library
from ipolate.model import TABLE_KINDS, CellModel, InputPin, OutputPin, Table, TimingGroup

CASES = Path(__file__).parent / "cases"
TINY = CASES / "tiny.lib"
CORNER = "tt_025C_1v80"
GENERATOR = "ipolate characterise, tables from ngspice"


@pytest.fixture(scope="module")
def kit_lib() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit Liberty cannot be found"
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{CORNER}.lib"
    assert path.is_file(), f"kit Liberty {path} is missing"
    return path


def tiny_variant(tmp_path: Path, old: str, new: str, name: str = "variant.lib") -> Path:
    text = TINY.read_text()
    assert text.count(old) == 1, f"{old!r} is not unique in tiny.lib"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def line_of(path: Path, fragment: str) -> int:
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if fragment in line:
            return number
    raise AssertionError(f"{fragment!r} not in {path}")


def made_up_table(rows: int, columns: int, offset: float) -> Table:
    index_1 = [0.01 * 1.9 ** i for i in range(rows)]
    index_2 = [0.0005 * 2.3 ** j for j in range(columns)]
    values = [[offset + 0.0123456789012 * i + 0.1 * j + 0.001 * i * j for j in range(columns)]
              for i in range(rows)]
    return Table(index_1, index_2, values)


def made_up_timing(related: str, sense: str, when: str | None, shape: tuple[int, int], base: float) -> TimingGroup:
    tables = {kind: made_up_table(*shape, base + number) for number, kind in enumerate(TABLE_KINDS)}
    return TimingGroup(related, sense, when, tables)


# PARSER

def test_tiny_parses_whole():
    library = read_library(TINY)
    assert library.kind == "library" and library.args == ["tiny"]
    assert [cell.args[0] for cell in library.groups_of("cell")] == ["tiny_buf", "tiny_xnor2"]
    assert library.attribute("delay_model") == "table_lookup"
    assert library.attribute("default_wire_load_mode") == "top"
    assert library.attribute("nom_voltage") == "1.8"
    assert library.complex("capacitive_load_unit") == ["1.0", "pf"]
    assert library.complex("define") == ["tiny_note", "library", "string"]

    waveform = library.group("normalized_driver_waveform")
    assert waveform.complex("values") == ["0.0, 0.006, 0.013", "0.0, 0.7, 1.4"]

    timing = library.group("cell", "tiny_buf").group("pin", "X").group("timing")
    assert timing.group("rise_transition").complex("values") == ["0.041, 0.052", "0.063, 0.074", "0.085, 0.096"]
    assert timing.group("cell_fall").line == line_of(TINY, 'cell_fall ("load_first_2x3")')


def test_group_lookups():
    library = read_library(TINY)
    assert library.group("operating_conditions", "ff_n40C_1v95").attribute("voltage") == "1.95"
    assert len(library.groups_of("operating_conditions")) == 2
    assert library.attribute("no_such_attribute", None) is None
    assert library.group("wire_load", default=None) is None
    with pytest.raises(LibertyError, match="no attribute no_such_attribute"):
        library.attribute("no_such_attribute")
    with pytest.raises(LibertyError, match="no complex attribute index_9"):
        library.complex("index_9")
    with pytest.raises(LibertyError, match=r"no group cell \(\"tiny_nor2\"\)"):
        library.group("cell", "tiny_nor2")


def test_comments_and_continuations():
    text = (
        'library (x) {\n'
        '    /* a brace { and a quote " in a comment */\n'
        '    note : "first \\\n'
        'second";\n'
        '    index_1 ("1, 2", \\\n'
        '        "3") ;\n'
        '    empty () { }\n'
        '}\n'
    )
    [library] = parse_text(text, "inline.lib")
    assert library.attribute("note") == "first second"
    assert library.complex("index_1") == ["1, 2", "3"]
    assert library.group("empty").line == 7


@pytest.mark.parametrize("old, new, fragment, problem", [
    ('delay_model : "table_lookup";', 'delay_model : "table_lookup"', "delay_model", "expected ';'"),
    ('time_unit : "1ns";', 'time_unit : "1ns;', "time_unit", "string is not closed"),
    ("/* TEMPLATES */", "/* TEMPLATES", "TEMPLATES", "comment is never closed"),
    ('variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";\n'
     '        index_1("0.01',
     'variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";\n'
     '        index_1(, "0.01', 'index_1(, "0.01', "empty argument"),
    ("nom_process : 1.0;", "nom_process : ;", "nom_process", "has no value"),
    ("nom_voltage : 1.8;", "nom_voltage = 1.8;", "nom_voltage", "expected ':' or '('"),
])
def test_garbled_file_names_its_line(tmp_path, old, new, fragment, problem):
    path = tiny_variant(tmp_path, old, new)
    with pytest.raises(LibertyError) as caught:
        read_library(path)
    message = str(caught.value)
    assert f"{path}:{line_of(path, fragment)}:" in message
    assert problem in message


def test_unclosed_group_names_its_start(tmp_path):
    path = tmp_path / "open.lib"
    text = TINY.read_text().rstrip()
    assert text.endswith("}")
    path.write_text(text[:-1])
    with pytest.raises(LibertyError, match=r"library \(tiny\) from line 1 is never closed"):
        read_library(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read Liberty file"):
        read_header(tmp_path / "nokit.lib")
    with pytest.raises(LibertyError, match="cannot read Liberty file"):
        read_cell(tmp_path / "nokit.lib", "tiny_buf")


# HEADER

def test_tiny_header():
    header_group = read_header(TINY)
    assert header_group.groups_of("cell") == []
    header = header_from_group(header_group)
    assert header.library == "tiny"
    assert (header.input_threshold_pct_rise, header.input_threshold_pct_fall) == (50.0, 45.0)
    assert (header.output_threshold_pct_rise, header.output_threshold_pct_fall) == (55.0, 60.0)
    assert (header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall) == (20.0, 10.0)
    assert (header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall) == (80.0, 90.0)
    assert header.slew_derate_from_library == 0.5
    assert header.time_unit == pytest.approx(1e-9, rel=1e-12)
    assert header.capacitance_unit == pytest.approx(1e-12, rel=1e-12)
    assert header.default_operating_conditions == "tt_025C_1v80"
    assert (header.voltage, header.temperature) == (1.8, 25.0)

    waveform = header.driver_waveform
    assert waveform.name == "ramp"
    assert waveform.index_1 == [0.01, 1.0]
    assert waveform.index_2 == [0.0, 0.5, 1.0]
    assert waveform.values == [[0.0, 0.006, 0.013], [0.0, 0.7, 1.4]]


def test_other_operating_conditions_chosen(tmp_path):
    path = tiny_variant(tmp_path, 'default_operating_conditions : "tt_025C_1v80";',
                        'default_operating_conditions : "ff_n40C_1v95";')
    header = header_from_group(read_header(path))
    assert (header.voltage, header.temperature) == (1.95, -40.0)


def test_header_without_driver_waveform(tmp_path):
    text = TINY.read_text()
    start = text.index("    normalized_driver_waveform")
    end = text.index("    voltage_map")
    path = tmp_path / "nowave.lib"
    path.write_text(text[:start] + text[end:])
    assert header_from_group(read_header(path)).driver_waveform is None


@pytest.mark.parametrize("line", [
    "input_threshold_pct_rise : 50.0;", "input_threshold_pct_fall : 45.0;",
    "output_threshold_pct_rise : 55.0;", "output_threshold_pct_fall : 60.0;",
    "slew_lower_threshold_pct_rise : 20.0;", "slew_lower_threshold_pct_fall : 10.0;",
    "slew_upper_threshold_pct_rise : 80.0;", "slew_upper_threshold_pct_fall : 90.0;",
    "slew_derate_from_library : 0.5;", 'time_unit : "1ns";', 'capacitive_load_unit(1.0, "pf");',
    'default_operating_conditions : "tt_025C_1v80";',
])
def test_missing_header_item_fails(tmp_path, line):
    path = tiny_variant(tmp_path, line, "")
    name = re.match(r"\w+", line).group()
    with pytest.raises(LibertyError, match=name):
        header_from_group(read_header(path))


@pytest.mark.parametrize("old, new, problem", [
    ("slew_upper_threshold_pct_fall : 90.0;", "slew_upper_threshold_pct_fall : 100.001;", "outside 0 to 100"),
    ("slew_lower_threshold_pct_fall : 10.0;", "slew_lower_threshold_pct_fall : -0.001;", "outside 0 to 100"),
    ("slew_lower_threshold_pct_rise : 20.0;", "slew_lower_threshold_pct_rise : 80.0;", "run from 80.0 to 80.0"),
    ("slew_derate_from_library : 0.5;", "slew_derate_from_library : 0.0;", "must be positive"),
    ("slew_derate_from_library : 0.5;", "slew_derate_from_library : half;", "not a number"),
    ('time_unit : "1ns";', 'time_unit : "1parsec";', "not a known time unit"),
    ('capacitive_load_unit(1.0, "pf");', 'capacitive_load_unit(1.0, "uf");', "not a known capacitance unit"),
    ('operating_conditions ("tt_025C_1v80")', 'operating_conditions ("tt_025C_1v60")',
     r'no group operating_conditions \("tt_025C_1v80"\)'),
])
def test_bad_header_item_fails(tmp_path, old, new, problem):
    path = tiny_variant(tmp_path, old, new)
    with pytest.raises(LibertyError, match=problem):
        header_from_group(read_header(path))


def test_threshold_limits_pass_at_the_edge(tmp_path):
    path = tiny_variant(tmp_path, "slew_upper_threshold_pct_fall : 90.0;", "slew_upper_threshold_pct_fall : 100.0;")
    assert header_from_group(read_header(path)).slew_upper_threshold_pct_fall == 100.0


def test_cell_in_comment_or_string_does_not_end_the_header():
    path = CASES / "commented_cell.lib"
    header_group = read_header(path)
    assert header_group.attribute("left_out") == "not_a_cell, quoted_cell     cell (quoted_cell) {"
    header = header_from_group(header_group)
    assert (header.slew_derate_from_library, header.voltage) == (1.0, 1.8)
    assert cell_pins(read_cell(path, "commented_inv")) == (["A"], ["Y"])


def test_cell_in_a_comment_is_not_read():
    with pytest.raises(LibertyError, match="no cell not_a_cell"):
        read_cell(CASES / "commented_cell.lib", "not_a_cell")


def test_header_follows_file_change(tmp_path):
    path = tmp_path / "changing.lib"
    path.write_text(TINY.read_text())
    assert header_from_group(read_header(path)).input_threshold_pct_fall == 45.0
    path.write_text(TINY.read_text().replace("input_threshold_pct_fall : 45.0;", "input_threshold_pct_fall : 40.00;"))
    assert header_from_group(read_header(path)).input_threshold_pct_fall == 40.0


# CELLS

def test_read_cell_from_tiny():
    cell = read_cell(TINY, "tiny_buf")
    assert cell.line == line_of(TINY, 'cell ("tiny_buf")')
    assert cell_pins(cell) == (["A"], ["X"])
    assert cell_function(cell, "X") == "(A)"
    assert cell_area(cell) == 3.75
    assert cell_pins(read_cell(TINY, "tiny_xnor2")) == (["A", "B"], ["Y"])
    with pytest.raises(LibertyError, match="has no pin Z"):
        cell_function(cell, "Z")


def test_missing_cell_fails():
    with pytest.raises(LibertyError, match="no cell tiny_nor2"):
        read_cell(TINY, "tiny_nor2")
    with pytest.raises(LibertyError, match="no cell tiny_bu"):
        read_cell(TINY, "tiny_bu")


def test_cell_defined_twice_fails(tmp_path):
    path = tiny_variant(tmp_path, 'cell ("tiny_xnor2")', 'cell ("tiny_buf")')
    with pytest.raises(LibertyError, match=f"{path}:{line_of(path, 'area : 8.75') - 1}: cell tiny_buf is defined again"):
        read_cell(path, "tiny_buf")


def test_garbled_cell_block_fails(tmp_path):
    path = tiny_variant(tmp_path, "capacitance : 0.0021;", "capacitance : 0.0021")
    with pytest.raises(LibertyError, match=f"{path}:{line_of(path, 'capacitance : 0.0021')}: expected ';'"):
        read_cell(path, "tiny_buf")

    path = tiny_variant(tmp_path, 'function : "(!A&!B) | (A&B)";', 'function : "(!A&!B) | (A&B);', "open.lib")
    with pytest.raises(LibertyError, match="unclosed string or comment in cell tiny_xnor2"):
        read_cell(path, "tiny_xnor2")


def test_unclosed_cell_block_fails(tmp_path):
    path = tmp_path / "cut.lib"
    text = TINY.read_text()
    path.write_text(text[:text.index("            timing () {\n                related_pin : \"B\"")])
    with pytest.raises(LibertyError, match=f"{path}:{line_of(path, 'tiny_xnor2')}: block of cell tiny_xnor2 is never closed"):
        read_cell(path, "tiny_xnor2")


def test_braces_in_strings_do_not_end_the_block(tmp_path):
    path = tiny_variant(tmp_path, 'cell_footprint : "tiny_buf";', 'cell_footprint : "tiny}buf"; /* } */')
    cell = read_cell(path, "tiny_buf")
    assert cell.attribute("cell_footprint") == "tiny}buf"
    assert cell_pins(cell) == (["A"], ["X"])


def test_odd_pin_direction_fails(tmp_path):
    path = tiny_variant(tmp_path, 'direction : "input";\n            capacitance : 0.0021;',
                        'direction : "inout";\n            capacitance : 0.0021;')
    with pytest.raises(LibertyError, match="direction inout"):
        cell_pins(read_cell(path, "tiny_buf"))


# TABLES

def test_table_from_template_index():
    cell = read_cell(TINY, "tiny_buf")
    table = table_from_group(cell.group("pin", "X").group("timing").group("cell_rise"))
    assert table.index_1 == [0.01, 0.1, 1.0]
    assert table.index_2 == [0.001, 0.01]
    assert table.values == [[0.11, 0.12], [0.21, 0.23], [0.31, 0.34]]


def test_table_with_own_index():
    table = kit_table(read_cell(TINY, "tiny_buf"), read_header(TINY), "X", "A", "rise_transition")
    assert table.index_1 == [0.02, 0.2, 2.0]
    assert table.index_2 == [0.003, 0.03]
    assert table.values == [[0.041, 0.052], [0.063, 0.074], [0.085, 0.096]]


def test_load_first_template_is_transposed():
    cell = read_cell(TINY, "tiny_buf")
    table = kit_table(cell, read_header(TINY), "X", "A", "cell_fall")
    assert table.index_1 == [0.02, 0.2, 2.0]
    assert table.index_2 == [0.002, 0.02]
    assert table.values == [[1.1, 2.1], [1.2, 2.2], [1.3, 2.3]]

    table = kit_table(cell, None, "X", "A", "fall_transition")
    assert table.index_1 == [0.05, 0.5, 5.0]
    assert table.index_2 == [0.004, 0.04]
    assert table.values == [[0.5, 0.8], [0.6, 0.9], [0.7, 1.05]]


def test_kit_table_selects_by_sense_and_when():
    cell = read_cell(TINY, "tiny_xnor2")
    header = read_header(TINY)
    negative = kit_table(cell, header, "Y", "A", "cell_rise", timing_sense="negative_unate")
    positive = kit_table(cell, header, "Y", "A", "cell_rise", timing_sense="positive_unate")
    assert negative.values[0][0] == 3.11 and positive.values[0][0] == 4.11
    assert kit_table(cell, header, "Y", "A", "cell_rise", when="B").values[0][0] == 4.11
    assert kit_table(cell, header, "Y", "A", "cell_rise", when=" ! B").values[0][0] == 3.11
    assert kit_table(cell, header, "Y", "B", "cell_rise").values[0][0] == 5.11


def test_kit_table_ambiguous_fails():
    cell = read_cell(TINY, "tiny_xnor2")
    lines = [number for number, line in enumerate(TINY.read_text().splitlines(), 1) if "timing ()" in line][1:3]
    with pytest.raises(LibertyError, match=f"timing groups at lines {lines[0]}, {lines[1]} all match"):
        kit_table(cell, read_header(TINY), "Y", "A", "cell_rise")


@pytest.mark.parametrize("pin, related, kind, sense, when, problem", [
    ("Y", "C", "cell_rise", None, None, "no timing group for tiny_xnor2 C to Y"),
    ("Y", "B", "cell_rise", "negative_unate", None, "no timing group for tiny_xnor2 B to Y negative_unate"),
    ("Y", "A", "cell_rise", None, "A", "no timing group for tiny_xnor2 A to Y when A"),
    ("Y", "A", "fall_transition", "negative_unate", None, "has no fall_transition table"),
    ("Z", "A", "cell_rise", None, None, "has no pin Z"),
    ("Y", "A", "rise_power", None, None, "unknown table kind rise_power"),
])
def test_kit_table_missing_fails(pin, related, kind, sense, when, problem):
    with pytest.raises(LibertyError, match=problem):
        kit_table(read_cell(TINY, "tiny_xnor2"), read_header(TINY), pin, related, kind, sense, when)


@pytest.mark.parametrize("old, new, problem", [
    ('"0.31, 0.34");', '"0.31");', r"values of cell_rise \(del_3x2\) are 3 rows"),
    ('"0.21, 0.23", "0.31, 0.34");', '"0.21, 0.23");', "are 2 rows"),
    ('index_1("0.02, 0.2, 2.0");', 'index_1("0.02, 0.2, 0.2");', "index_1 of rise_transition .* is not increasing"),
    ('index_2("0.003, 0.03");', 'index_2("0.003, x");', "holds a non-number"),
    ('cell_rise ("del_3x2") {\n                    values("0.11',
     'cell_rise ("del_9x9") {\n                    values("0.11', r"no group lu_table_template \(\"del_9x9\"\)"),
    ('variable_2 : "total_output_net_capacitance";\n        index_1("0.01',
     'variable_2 : "related_pin_transition";\n        index_1("0.01', "has variables"),
])
def test_bad_table_fails(tmp_path, old, new, problem):
    path = tiny_variant(tmp_path, old, new)
    cell = read_cell(path, "tiny_buf")
    timing = cell.group("pin", "X").group("timing")
    with pytest.raises(LibertyError, match=problem):
        for kind in TABLE_KINDS:
            table_from_group(timing.group(kind))


def test_table_without_header_fails():
    [cell] = parse_text(
        'cell (x) { pin (Y) { timing () { cell_rise (del_3x2) { values ("1, 2", "3, 4"); } } } }', "fragment")
    with pytest.raises(LibertyError, match="needs the library header"):
        table_from_group(cell.group("pin").group("timing").group("cell_rise"))
    [table] = parse_text('cell_rise () { values ("1, 2"); }', "fragment")
    with pytest.raises(LibertyError, match="names no template"):
        table_from_group(table, read_header(TINY))


# KIT

def test_kit_header(kit_lib):
    header = header_from_group(read_header(kit_lib))
    assert header.default_operating_conditions == CORNER
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"output_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20.0
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.time_unit == pytest.approx(1e-9, rel=1e-12)
    assert header.capacitance_unit == pytest.approx(1e-12, rel=1e-12)
    assert (header.voltage, header.temperature) == (1.8, 25.0)
    assert header.driver_waveform is not None
    assert len(header.driver_waveform.values) == len(header.driver_waveform.index_1)


@pytest.mark.parametrize("cell_name, inputs, outputs, function", [
    ("sky130_fd_sc_hd__buf_8", ["A"], ["X"], "(A)"),
    ("sky130_fd_sc_hd__nand3b_1", ["A_N", "B", "C"], ["Y"], "(A_N) | (!B) | (!C)"),
])
def test_kit_cell(kit_lib, cell_name, inputs, outputs, function):
    cell = read_cell(kit_lib, cell_name)
    assert cell.args == [cell_name]
    assert cell_pins(cell) == (inputs, outputs)
    assert cell_function(cell, outputs[0]) == function
    assert cell_area(cell) > 0.0
    for kind in TABLE_KINDS:
        table = kit_table(cell, read_header(kit_lib), outputs[0], inputs[-1], kind)
        assert len(table.values) == len(table.index_1) > 1
        assert all(len(row) == len(table.index_2) for row in table.values)


def test_kit_cell_parses_only_its_block(kit_lib, monkeypatch):
    parsed = []
    original = read.parse_text

    def counting(text, source="<text>", first_line=1):
        parsed.append(len(text))
        return original(text, source, first_line)

    monkeypatch.setattr(read, "parse_text", counting)
    read._texts.clear()
    read._headers.clear()
    read_cell(kit_lib, "sky130_fd_sc_hd__nand3b_1")
    size = kit_lib.stat().st_size
    assert len(parsed) == 2                     # the cell block and the header
    assert sum(parsed) < size // 100


# WRITER

def tiny_model() -> CellModel:
    return CellModel(
        name="tiny_buf", area=3.75, footprint="tiny_buf",
        inputs=[InputPin("A", 0.00212345678912, 0.0022, 0.0020, 1.61)],
        outputs=[OutputPin("X", "(A)", 0.33, 0.47, [
            made_up_timing("A", "positive_unate", None, (8, 8), 0.0),
            made_up_timing("A", "positive_unate", "!A", (8, 8), -0.25),
        ])],
    )


def write_tiny(path: Path, model: CellModel | None = None) -> Path:
    header = read_header(TINY)
    write_library(path, header, model or tiny_model(), read_cell(TINY, "tiny_buf"), GENERATOR)
    return path


def test_round_trip(tmp_path):
    model = tiny_model()
    path = write_tiny(tmp_path / "out.lib", model)
    text = path.read_text()
    assert text.splitlines()[0] == f"/* Generated by ipolate ({GENERATOR}). */"

    header_group = read_header(path)
    assert header_group.args == ["ipolate_tiny_buf_tt_025C_1v80"]
    written = header_from_group(header_group)
    source = header_from_group(read_header(TINY))
    written.library = source.library
    assert written == source

    cell = read_cell(path, "tiny_buf")
    assert cell_pins(cell) == (["A"], ["X"])
    assert cell_function(cell, "X") == "(A)"
    assert cell_area(cell) == 3.75
    assert cell.attribute("cell_footprint") == "tiny_buf"
    pin = cell.group("pin", "A")
    assert float(pin.attribute("capacitance")) == pytest.approx(0.00212345678912, rel=1e-9)
    assert (pin.attribute("rise_capacitance"), pin.attribute("fall_capacitance")) == ("0.0022", "0.002")
    output = cell.group("pin", "X")
    assert output.attribute("max_capacitance") == "0.33"
    assert output.attribute("power_down_function") == "(!VPWR + VGND)"
    first, second = output.groups_of("timing")
    assert (second.attribute("when"), second.attribute("sdf_cond")) == ("!A", "!A")
    assert first.attribute("when", None) is None and first.attribute("sdf_cond", None) is None
    assert first.attribute("timing_type") == "combinational"

    timing = output.groups_of("timing")
    for written, group in zip(timing, model.outputs[0].timing, strict=True):
        for kind in TABLE_KINDS:
            table = table_from_group(written.group(kind))
            expected = group.tables[kind]
            assert table.index_1 == pytest.approx(expected.index_1, rel=1e-9)
            assert table.index_2 == pytest.approx(expected.index_2, rel=1e-9)
            for row, expected_row in zip(table.values, expected.values, strict=True):
                assert row == pytest.approx(expected_row, rel=1e-9, abs=1e-15)
    assert kit_table(cell, header_group, "X", "A", "cell_fall", when="!A") == table_from_group(
        timing[1].group("cell_fall"))


def test_written_header_contents(tmp_path):
    text = write_tiny(tmp_path / "out.lib").read_text()
    assert "define(default_tiny_mode, library, string);" in text
    assert "tiny_note" not in text
    assert "wire_load" not in text
    assert "del_3x2" not in text and "load_first_2x3" not in text
    assert 'operating_conditions ("ff_n40C_1v95")' not in text
    assert text.count("lu_table_template") == 2
    header = read_header(tmp_path / "out.lib")
    for name, shape in (("ipolate_del_8x8", 8),):
        template = header.group("lu_table_template", name)
        assert template.attribute("variable_1") == "input_net_transition"
        assert template.attribute("variable_2") == "total_output_net_capacitance"
        assert len(template.complex("index_1")[0].split(",")) == shape
    timing = read_cell(tmp_path / "out.lib", "tiny_buf").group("pin", "X").groups_of("timing")
    tables = [table for group in timing for table in group.groups]
    assert [table.kind for table in tables] == 2 * ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert all(table.complex("index_1") and table.complex("index_2") for table in tables)


def test_written_numbers(tmp_path):
    model = tiny_model()
    model.outputs[0].timing[0].tables["cell_rise"].values[0][0] = -0.0
    model.outputs[0].timing[0].tables["cell_rise"].values[0][1] = 1.23456789012345e-5
    text = write_tiny(tmp_path / "out.lib", model).read_text()
    assert 'values("0, 1.23456789e-05, ' in text
    assert "0.002123456789;" in text


def test_writing_is_repeatable(tmp_path):
    first = write_tiny(tmp_path / "first.lib").read_bytes()
    second = write_tiny(tmp_path / "second.lib").read_bytes()
    assert first == second
    assert not re.search(rb"20\d\d-\d\d-\d\d", first)


def broken_models():
    missing = tiny_model()
    del missing.outputs[0].timing[1].tables["fall_transition"]
    ragged = tiny_model()
    ragged.outputs[0].timing[0].tables["cell_fall"].values[2].pop()
    short = tiny_model()
    short.outputs[0].timing[0].tables["rise_transition"].values.pop()
    flat = tiny_model()
    flat.outputs[0].timing[0].tables["cell_rise"].index_2[3] = flat.outputs[0].timing[0].tables["cell_rise"].index_2[2]
    not_finite = tiny_model()
    not_finite.outputs[0].timing[1].tables["cell_fall"].values[1][1] = math.nan
    sense = tiny_model()
    sense.outputs[0].timing[0].timing_sense = "positive"
    stranger = tiny_model()
    stranger.inputs.append(InputPin("B", 0.001, 0.001, 0.001, 0.61))
    bare = tiny_model()
    bare.outputs[0].timing.clear()
    return [
        (missing, "no fall_transition table"),
        (ragged, "values do not fit an index of 8 by 8"),
        (short, "values do not fit"),
        (flat, "index_2 is not increasing"),
        (not_finite, "cannot write nan"),
        (sense, "timing sense 'positive'"),
        (stranger, "has no pin B"),
        (bare, "no timing group to write"),
    ]


@pytest.mark.parametrize("model, problem", broken_models())
def test_bad_model_fails(tmp_path, model, problem):
    with pytest.raises(ValueError, match=problem):
        write_tiny(tmp_path / "out.lib", model)
    assert not (tmp_path / "out.lib").exists()


# LIMITS

def test_pin_limits_written(tmp_path):
    cell = read_cell(write_tiny(tmp_path / "out.lib"), "tiny_buf")
    assert cell.group("pin", "A").attribute("max_transition") == "1.61"
    output = cell.group("pin", "X")
    assert (output.attribute("max_capacitance"), output.attribute("max_transition")) == ("0.33", "0.47")


def test_default_max_transition_is_the_header_value(tmp_path):
    path = write_tiny(tmp_path / "out.lib")
    kit = read_header(TINY)
    written = read_header(path)
    assert [value for name, value in written.attributes if name == "default_max_transition"] == \
        [kit.attribute("default_max_transition")]

    # same place as in the kit header
    kit_names = [name for name, _ in kit.attributes]
    names = [name for name, _ in written.attributes]
    assert names[names.index("default_max_transition") - 1] == kit_names[kit_names.index("default_max_transition") - 1]


@pytest.mark.parametrize("group, kind", [(0, "fall_transition"), (1, "cell_rise")])
def test_default_max_transition_ignores_the_largest_slew(tmp_path, group, kind):
    model = tiny_model()
    for timing in model.outputs[0].timing:
        for table in timing.tables.values():
            table.index_1[-1] = 2.75
    path = write_tiny(tmp_path / "out.lib", model)
    assert read_header(path).number("default_max_transition") == 1.5


def test_header_without_default_max_transition_fails(tmp_path):
    path = tiny_variant(tmp_path, "default_max_transition : 1.5;", "", "nodefault.lib")
    with pytest.raises(LibertyError, match="default_max_transition"):
        write_library(tmp_path / "out.lib", read_header(path), tiny_model(), read_cell(TINY, "tiny_buf"), GENERATOR)
    assert not (tmp_path / "out.lib").exists()


def test_kit_default_max_transition_kept(kit_lib, tmp_path):
    (model, kit_cell), _ = kit_models(kit_lib)
    header = read_header(kit_lib)
    path = write_library(tmp_path / "out.lib", header, model, kit_cell, GENERATOR)
    assert read_header(path).number("default_max_transition") == header.number("default_max_transition") == 1.5


@pytest.mark.parametrize("pin, value, problem", [
    ("X", 1.5 * (1 + 1e-6), "tiny_buf pin X: max_transition 1.5000015 exceeds default_max_transition 1.5"),
    ("A", 1.5 * (1 - 1e-6), "tiny_buf pin A: max_transition 1.4999985 is under default_max_transition 1.5"),
])
def test_limit_past_the_default_fails(tmp_path, pin, value, problem):
    model = tiny_model()
    (model.inputs[0] if pin == "A" else model.outputs[0]).max_transition = value
    with pytest.raises(ValueError, match=re.escape(problem)):
        write_tiny(tmp_path / "out.lib", model)
    assert not (tmp_path / "out.lib").exists()


@pytest.mark.parametrize("pin", ["A", "X"])
def test_limit_at_the_default_passes(tmp_path, pin):
    model = tiny_model()
    (model.inputs[0] if pin == "A" else model.outputs[0]).max_transition = 1.5
    cell = read_cell(write_tiny(tmp_path / "out.lib", model), "tiny_buf")
    assert cell.group("pin", pin).number("max_transition") == 1.5


@pytest.mark.parametrize("group, kind, axis, named", [
    (0, "cell_rise", "index_2", "cell_fall of the positive_unate group"),     # the first table moved
    (0, "fall_transition", "index_1", "fall_transition of the positive_unate group"),
    (1, "cell_rise", "index_2", "cell_rise of the positive_unate group when !A"),
])
def test_groups_of_one_pin_pair_on_two_indexes_fail(tmp_path, group, kind, axis, named):
    model = tiny_model()
    table = model.outputs[0].timing[group].tables[kind]
    getattr(table, axis)[-1] *= 1.01
    with pytest.raises(ValueError, match=f"tiny_buf A to X: {named} has an index of its own"):
        write_tiny(tmp_path / "out.lib", model)
    assert not (tmp_path / "out.lib").exists()


@pytest.mark.parametrize("pin, name, value, problem", [
    ("A", "max_transition", None, "tiny_buf pin A: max_transition is missing"),
    ("A", "max_transition", math.nan, "tiny_buf pin A: max_transition is nan, not finite"),
    ("A", "max_transition", -0.61, "tiny_buf pin A: max_transition is -0.61, not positive"),
    ("X", "max_transition", math.inf, "tiny_buf pin X: max_transition is inf, not finite"),
    ("X", "max_transition", 0.0, "tiny_buf pin X: max_transition is 0.0, not positive"),
    ("X", "max_transition", "0.47", "tiny_buf pin X: max_transition '0.47' is not a number"),
    ("X", "max_capacitance", None, "tiny_buf pin X: max_capacitance is missing"),
    ("X", "max_capacitance", -math.inf, "tiny_buf pin X: max_capacitance is -inf, not finite"),
    ("X", "max_capacitance", -0.0, "tiny_buf pin X: max_capacitance is -0.0, not positive"),
])
def test_bad_limit_fails(tmp_path, pin, name, value, problem):
    model = tiny_model()
    setattr(model.inputs[0] if pin == "A" else model.outputs[0], name, value)
    with pytest.raises(ValueError, match=re.escape(problem)):
        write_tiny(tmp_path / "out.lib", model)
    assert not (tmp_path / "out.lib").exists()


@pytest.mark.parametrize("pin, name", [("X", "max_transition"), ("X", "max_capacitance")])
def test_small_limit_passes(tmp_path, pin, name):
    model = tiny_model()
    setattr(model.inputs[0] if pin == "A" else model.outputs[0], name, 1e-12)
    cell = read_cell(write_tiny(tmp_path / "out.lib", model), "tiny_buf")
    assert cell.group("pin", pin).number(name) == 1e-12


def test_writer_needs_full_header(tmp_path):
    path = tiny_variant(tmp_path, "slew_derate_from_library : 0.5;", "")
    with pytest.raises(LibertyError, match="slew_derate_from_library"):
        write_library(tmp_path / "out.lib", read_header(path), tiny_model(), read_cell(TINY, "tiny_buf"), GENERATOR)


# TOOLS

def kit_models(kit_lib: Path) -> list[tuple[CellModel, object]]:
    buf = CellModel("sky130_fd_sc_hd__buf_8", 15.0144, "sky130_fd_sc_hd__buf",
                    [InputPin("A", 0.0071, 0.0073, 0.0069, 5.0)],
                    [OutputPin("X", "(A)", 1.1, 1.5, [made_up_timing("A", "positive_unate", None, (8, 8), 0.05)])])
    nand = CellModel("sky130_fd_sc_hd__nand3b_1", 7.5072, None,
                     [InputPin(name, 0.0017, 0.0018, 0.0016, 1.5) for name in ("A_N", "B", "C")],
                     [OutputPin("Y", "(A_N) | (!B) | (!C)", 0.1, 1.3, [
                         made_up_timing("A_N", "positive_unate", None, (8, 8), 0.03),
                         made_up_timing("B", "negative_unate", "A_N&C", (9, 8), 0.02),
                         made_up_timing("C", "negative_unate", None, (8, 9), 0.01),
                     ])])
    return [(buf, read_cell(kit_lib, buf.name)), (nand, read_cell(kit_lib, nand.name))]


@pytest.mark.spice
def test_tools_read_written_library(kit_lib, tmp_path):
    sta, yosys = shutil.which("sta"), shutil.which("yosys")
    assert sta is not None, "OpenSTA (sta) is not on PATH"
    assert yosys is not None, "yosys is not on PATH"

    header = read_header(kit_lib)
    for model, kit_cell in kit_models(kit_lib):
        path = tmp_path / f"{model.name}.lib"
        write_library(path, header, model, kit_cell, GENERATOR)
        library = f"ipolate_{model.name}_{CORNER}"

        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {path}\nreport_lib_cell {library}/{model.name}\n")
        result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True,
                                cwd=tmp_path, timeout=120)
        output = result.stdout + result.stderr
        assert result.returncode == 0, output
        bad = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
        assert not bad, output
        assert f"Cell {model.name}" in output, output
        arcs = output.count("combinational")
        assert arcs == sum(len(pin.timing) for pin in model.outputs), output

        result = subprocess.run([yosys, "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                                cwd=tmp_path, timeout=120)
        output = result.stdout + result.stderr
        assert result.returncode == 0, output
        assert not re.search(r"\bERROR\b|Error", output), output
        assert "Warning" not in output, output
