from pathlib import Path

import pytest

from ipolate.liberty.merge import write_merged
from ipolate.timing import mapping
from ipolate.timing.mapping import (MappingError, ProofFailed, Result, cell_uses, check_cells, check_log, library_cells,
                                    parse_sat, parse_stat, prove, read_netlist, stopped, unknown_cell)
from project_copy import assert_refused, make_copy, run, run_folders, status

CASES = Path(__file__).resolve().parent / "cases"
COMMITTED = Path(__file__).resolve().parent.parent / "liberty" / "tt_025C_1v80"
CORNER = "tt_025C_1v80"
DESIGN = CASES / "comparator8.v"
TOP = "comparator8"
FUNCTIONS = CASES / "functions_nine.lib"
WRONG = CASES / "comparator8_wrong_gate.v"
TINY = CASES / "mapped_tiny.v"
SIX = ["a2111o_1", "buf_8", "mux2i_2", "nand3b_1", "o21ai_4", "xnor2_1"]


def case(name):
    return (CASES / name).read_text()


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def written(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


# NETLIST

def test_cells_used_match_a_hand_count():
    assert cell_uses(TINY) == {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__nand2_1": 1,
                               "sky130_fd_sc_hd__xnor2_1": 1, "sky130_fd_sc_hd__mux2i_2": 1}
    (module,) = read_netlist(TINY)
    assert (module.name, module.inputs, module.outputs) == ("mapped_tiny", ["a", "b", "s"], ["y", "z"])


def test_cell_not_in_the_library_is_named(tmp_path):
    netlist = written(tmp_path, "tiny.v", replaced(case("mapped_tiny.v"), "sky130_fd_sc_hd__xnor2_1 _5_",
                                                   "sky130_fd_sc_hd__and2_1 _5_"))
    cells = library_cells(FUNCTIONS)
    assert unknown_cell(TINY, cells) is None
    found = unknown_cell(netlist, cells)
    assert (found.cell, found.name, found.line) == ("sky130_fd_sc_hd__and2_1", "_5_", 25)
    with pytest.raises(MappingError, match=r"tiny.v line 25: instance _5_ is of cell sky130_fd_sc_hd__and2_1, "
                                           r"which nine.lib does not hold"):
        check_cells(netlist, cells, "nine.lib")


def test_cell_left_unmapped_is_named(tmp_path):
    netlist = written(tmp_path, "tiny.v", replaced(case("mapped_tiny.v"), "sky130_fd_sc_hd__nand2_1 _4_",
                                                   "\\$_AND_ _4_"))
    assert unknown_cell(netlist, library_cells(FUNCTIONS)).cell == "$_AND_"


def test_first_unknown_cell_is_named_in_either_order():
    assert unknown_cell(TINY, {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"}).name == "_5_"
    assert unknown_cell(TINY, {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__xnor2_1"}).name == "_4_"


NETLIST_FAULTS = {
    "behaviour": ("endmodule", "  always @(a) q = a;\nendmodule"),
    "parameter": ("sky130_fd_sc_hd__inv_1 _3_ (", "sky130_fd_sc_hd__inv_1 #(.W(1)) _3_ ("),
    "no endmodule": ("endmodule", ""),
    "text after": ("endmodule", "endmodule\nwire stray;"),
    "attribute": ("  wire _0_;", "  (* keep *) wire _0_;"),
}


@pytest.mark.parametrize("fault", NETLIST_FAULTS)
def test_netlist_not_understood_fails(tmp_path, fault):
    with pytest.raises(MappingError, match="tiny.v"):
        read_netlist(written(tmp_path, "tiny.v", replaced(case("mapped_tiny.v"), *NETLIST_FAULTS[fault])))


def test_missing_netlist_and_library_fail(tmp_path):
    with pytest.raises(MappingError, match="netlist is missing"):
        cell_uses(tmp_path / "nokit.v")
    with pytest.raises(MappingError, match="Liberty file is missing"):
        library_cells(tmp_path / "nokit.lib")


# STAT

STAT = "yosys_stat_comparator8.txt"


def test_stat_gives_count_and_area_of_each_cell():
    stat = parse_stat(case(STAT), TOP)
    assert (stat.count, stat.area) == (81, 501.7312)
    assert stat.uses["sky130_fd_sc_hd__mux2i_2"].count == 7
    assert stat.uses["sky130_fd_sc_hd__xnor2_1"].area == 148.893
    assert sum(use.count for use in stat.uses.values()) == 81


STAT_FAULTS = {
    "garbled cell line": ("        7   96.342   sky130_fd_sc_hd__mux2i_2",
                          "        7   96.342   sky130_fd_sc_hd__mux2i_2 (blackbox)"),
    "warning": ("   Chip area", "Warning: Area for cell type sky130_fd_sc_hd__nokit_1 is unknown!\n   Chip area"),
    "count off": ("       81  501.731 cells", "       82  501.731 cells"),
    "area off": ("   33.782   sky130_fd_sc_hd__a2111o_1", "   43.782   sky130_fd_sc_hd__a2111o_1"),
    "no areas": ("        |        +-Local Area, excluding submodules.\n", ""),
    "unmapped cell": ("        3   33.782   sky130_fd_sc_hd__a2111o_1", "        3   $_AND_"),
    "other module": ("=== comparator8 ===", "=== gold ==="),
    "no chip area": ("   Chip area for module '\\comparator8': 501.731200\n", ""),
    "text after": ("(0.00%)", "(0.00%)\nEnd of script."),
}


@pytest.mark.parametrize("fault", STAT_FAULTS)
def test_stat_with_a_fault_fails(fault):
    with pytest.raises(MappingError):
        parse_stat(replaced(case(STAT), *STAT_FAULTS[fault]), TOP)


def test_unmapped_cell_in_stat_is_named():
    with pytest.raises(MappingError, match=r"\$_AND_ have no area"):
        parse_stat(replaced(case(STAT), *STAT_FAULTS["unmapped cell"]), TOP)


def test_empty_stat_fails():
    with pytest.raises(MappingError, match="ends early"):
        parse_stat("", TOP)


# SAT

PROVED, DISPROVED = "yosys_sat_comparator8.txt", "yosys_sat_comparator8_wrong_gate.txt"


def test_sat_success_is_a_proof():
    proof = parse_sat(case(PROVED), ["a", "b"])
    assert proof.proved and (proof.cells, proof.variables, proof.clauses) == (318, 1303, 3392)


def test_sat_failure_gives_the_inputs_that_differ():
    proof = parse_sat(case(DISPROVED), ["a", "b"])
    assert not proof.proved
    assert proof.model == {"in_a": "00101100", "in_b": "00111100", "trigger": "1"}


SAT_FAULTS = {
    "garbled verdict": ("no model found: SUCCESS!", "no model found: SUCCES!"),
    "timed out": ("SAT proof finished - no model found: SUCCESS!", "Interrupted SAT solver: TIMEOUT!"),
    "warning": ("Solving problem", "Warning: wire \\gate.x is used but has no driver.\nSolving problem"),
    "no assert": ("Import proof for assert: $auto$miter.cc:268:create_miter_equiv$79 when 1'1.\n", ""),
    "input missing": ("Import show expression: \\in_b\n", ""),
    "no cells": ("Imported 318 cells", "Imported 0 cells"),
    "constraint": ("{ } = { }", "{ \\in_a } = { 8'00000000 }"),
    "text after": ("\\__/                              \n", "\\__/                              \nERROR: late"),
}


@pytest.mark.parametrize("fault", SAT_FAULTS)
def test_sat_with_a_fault_fails(fault):
    with pytest.raises(MappingError):
        parse_sat(replaced(case(PROVED), *SAT_FAULTS[fault]), ["a", "b"])


def test_sat_on_other_inputs_fails():
    with pytest.raises(MappingError, match="expected in_a, in_c, trigger"):
        parse_sat(case(PROVED), ["a", "c"])


def test_sat_failure_without_the_model_fails():
    with pytest.raises(MappingError, match="every port"):
        parse_sat(replaced(case(DISPROVED), "  \\in_b                    60        3c      00111100\n", ""),
                  ["a", "b"])


# LOG

def test_log_with_the_abc_notice_passes():
    check_log("ABC: + scorr \n" + mapping.NOTICES[0] + "\nABC: + dc2 \n", "map.log")


@pytest.mark.parametrize("line", ["Warning: Resizing cell port comparator8._1_.A from 1 bits to 2 bits.",
                                  "ABC: Warning: genlib library reader cannot detect the invertor gate.",
                                  "ABC: Error: Current library is not available.",
                                  "ERROR: nokit"])
def test_log_with_a_warning_or_error_fails(line):
    with pytest.raises(MappingError, match="map.log"):
        check_log(f"4. Executing ABC pass\n{line}\n", "map.log")


def test_yosys_stop_is_one_line_with_abc_reason():
    result = Result(1, "ABC: + &nf \nABC: Error: Current library is not available.\n",
                    "Warning: ABC: Merged scl conversion failed, using liberty format\n"
                    "Library with only 1 cell classes cannot be used.\n"
                    "** cmd error: aborting 'source /tmp/yosys-abc-x/abc.script'\n"
                    "ERROR: ABC script did not complete successfully\n", Path("map.log"))
    line = str(stopped(result, "mapping comparator8 on one.lib"))
    assert line == ("mapping comparator8 on one.lib: yosys ended with exit code 1: Library with only 1 cell classes "
                    "cannot be used.; ERROR: ABC script did not complete successfully; ABC: Error: Current library "
                    "is not available. (log map.log)")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        mapping.run_yosys("map.ys", tmp_path, "map.log")


# PROOF

@pytest.mark.spice
def test_proof_on_a_wrong_gate_fails(tmp_path):
    with pytest.raises(ProofFailed, match=r"comparator8_wrong_gate.v differs from .*comparator8.v at "
                                          r"a=\d{8}, b=\d{8} \(log "):
        prove(DESIGN, TOP, WRONG, FUNCTIONS, tmp_path)


@pytest.mark.spice
def test_proof_passes_with_the_gate_restored(tmp_path):
    netlist = written(tmp_path, "restored.v", replaced(WRONG.read_text(), "sky130_fd_sc_hd__nor2_1 _088_",
                                                       "sky130_fd_sc_hd__nand2_1 _088_"))
    proof = prove(DESIGN, TOP, netlist, FUNCTIONS, tmp_path / "run")
    assert proof.proved and proof.cells > 0


@pytest.mark.spice
def test_proof_with_a_cell_the_library_lacks_fails(tmp_path):
    six = write_merged([COMMITTED / f"sky130_fd_sc_hd__{cell}.lib" for cell in SIX], tmp_path / "six.lib", CORNER)
    with pytest.raises(MappingError, match="is of cell sky130_fd_sc_hd__inv_1, which .*six.lib does not hold"):
        prove(DESIGN, TOP, WRONG, six, tmp_path)


# COMMAND

@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    return make_copy(tmp_path_factory.mktemp("project") / "copy", built=())


@pytest.fixture
def one_cell(copy):
    path = copy / "build" / "one.lib"
    write_merged([COMMITTED / "sky130_fd_sc_hd__buf_8.lib"], path, CORNER)
    return path


@pytest.mark.spice
def test_map_with_the_nine_functions_uses_and_proves(copy):
    result = run(copy, "map", "--lib", str(FUNCTIONS))
    assert result.returncode == 0, result.stderr
    for cell in ("xnor2_1", "mux2i_2", "o21ai_4", "a2111o_1"):
        assert f"sky130_fd_sc_hd__{cell} " in result.stdout
    assert "proved equal to tests/cases/comparator8.v" in result.stdout
    netlist = copy / "build" / "mapped" / "comparator8.v"
    assert netlist.is_file()
    check_cells(netlist, library_cells(FUNCTIONS), FUNCTIONS)
    assert status(copy) == ""


@pytest.mark.spice
def test_map_with_one_cell_fails_in_one_line(copy, one_cell):
    before = run_folders(copy)
    line = assert_refused(run(copy, "map", "--lib", str(one_cell)), copy, "Library with only 1 cell classes "
                                                                           "cannot be used", before)
    assert "build/failed/" in line
    assert not (copy / "build" / "mapped" / "comparator8.v").exists()


@pytest.mark.spice
def test_map_without_an_inverter_fails_in_one_line(copy, tmp_path):
    six = write_merged([COMMITTED / f"sky130_fd_sc_hd__{cell}.lib" for cell in SIX], tmp_path / "six.lib", CORNER)
    assert_refused(run(copy, "map", "--lib", str(six)), copy, f"mapping comparator8 on {six}: yosys ended",
                   run_folders(copy))


@pytest.mark.parametrize("args, names", [
    (("map", "--lib", "nokit.lib"), "nokit.lib: Liberty file is missing"),
    (("map", "--lib", "tests/cases/comparator8.v"), "tests/cases/comparator8.v"),
    (("map", "--corner", "nokit_025C_1v80"), "nokit_025C_1v80"),
    (("map", "--corner", "ss_100C_1v60"), "no Liberty files in liberty/ss_100C_1v60"),
])
def test_map_refuses_bad_input_before_a_run(copy, args, names):
    assert_refused(run(copy, *args), copy, names, run_folders(copy))
