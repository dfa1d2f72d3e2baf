import shutil
from pathlib import Path

import pytest

from ipolate.characterise import extract as extraction
from ipolate.characterise.extract import ExtractError, check_netlist, extract, extract_all, layout_ports
from ipolate.kit import Kit, KitError

BUF_8_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]


def write(path, text):
    path.write_text(text)
    return path


# NETLIST CHECKS

def test_netlist_with_ports_and_devices_passes(tmp_path):
    netlist = write(tmp_path / "cell.spice", ".subckt cell A Y VGND\n"
                    "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 A Y 0.1f\n.ends\n")
    assert check_netlist(netlist, "cell", ["A", "Y", "VGND"]) == (1, 1)


def test_continued_subckt_line_is_joined(tmp_path):
    netlist = write(tmp_path / "cell.spice", ".subckt cell A\n+ Y VGND\n"
                    "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    assert check_netlist(netlist, "cell", ["A", "Y", "VGND"]) == (1, 0)


def test_netlist_without_subckt_fails(tmp_path):
    netlist = write(tmp_path / "cell.spice", "* empty\n")
    with pytest.raises(ExtractError, match="no .subckt cell"):
        check_netlist(netlist, "cell", ["A"])


def test_netlist_with_other_ports_fails(tmp_path):
    netlist = write(tmp_path / "cell.spice", ".subckt cell A VGND\n"
                    "X0 VGND A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    with pytest.raises(ExtractError, match="differ from the layout"):
        check_netlist(netlist, "cell", ["A", "Y", "VGND"])


def test_netlist_without_transistor_fails(tmp_path):
    netlist = write(tmp_path / "cell.spice", ".subckt cell A Y\nC0 A Y 0.1f\n.ends\n")
    with pytest.raises(ExtractError, match="no transistor"):
        check_netlist(netlist, "cell", ["A", "Y"])


def test_netlist_without_ends_fails(tmp_path):
    netlist = write(tmp_path / "cell.spice", ".subckt cell A Y\n"
                    "X0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")
    with pytest.raises(ExtractError, match="no .ends"):
        check_netlist(netlist, "cell", ["A", "Y"])


def test_layout_without_ports_fails(tmp_path):
    layout = write(tmp_path / "cell.mag", "magic\ntech sky130A\n<< end >>\n")
    with pytest.raises(ExtractError, match="no ports"):
        layout_ports(layout)


def test_layout_ports_follow_port_numbers(tmp_path):
    layout = write(tmp_path / "cell.mag", "<< labels >>\n"
                   "flabel locali s 0 0 1 1 0 FreeSans 200 0 0 0 Y\nport 2 nsew signal output\n"
                   "flabel locali s 0 0 1 1 0 FreeSans 200 0 0 0 A\nport 1 nsew signal input\n"
                   "rlabel comment s 0 0 0 0 4 cell\n"
                   "flabel locali s 2 2 3 3 0 FreeSans 200 0 0 0 A\nport 1 nsew signal input\n")
    assert layout_ports(layout) == ["A", "Y"]


# KIT AND CELL NAMES

def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ExtractError, match="sky130_fd_sc_hd__nokit_1"):
        extract("sky130_fd_sc_hd__nokit_1", tmp_path)


def test_unknown_cell_fails_before_any_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(extraction, "extract", lambda *args: pytest.fail("Magic ran"))
    with pytest.raises(ExtractError, match="cannot extract nokit_1: layout not found: .*nokit_1.mag"):
        extract_all(["buf_8", "nokit_1"], tmp_path, workers=2)


def test_no_cell_fails(tmp_path):
    with pytest.raises(ExtractError, match="no cell"):
        extract_all([], tmp_path)


def test_parallel_run_names_the_failed_cell(tmp_path, monkeypatch):
    def extracted(cell, out_dir, kit):
        if cell == "nand3b_1":
            raise ExtractError(f"Magic failed on {cell}")
        return Path(out_dir) / f"{cell}.spice"

    monkeypatch.setattr(extraction, "extract", extracted)
    with pytest.raises(ExtractError, match="1 of 2 extractions failed: Magic failed on nand3b_1$"):
        extract_all(["buf_8", "nand3b_1"], tmp_path, workers=2)


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractError, match="magic is not on PATH"):
        extract("buf_8", tmp_path)


# MAGIC

@pytest.mark.spice
def test_buf_8_extraction(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    netlist = extract("buf_8", tmp_path)
    assert netlist == tmp_path.resolve() / "sky130_fd_sc_hd__buf_8.spice"
    assert (tmp_path / "sky130_fd_sc_hd__buf_8.magic.log").is_file()
    transistors, capacitors = check_netlist(netlist, "sky130_fd_sc_hd__buf_8", BUF_8_PORTS)
    assert transistors == 22
    assert capacitors >= 1
    assert not list(tmp_path.glob("*.ext"))
    assert not list(Path.cwd().glob("*.ext"))


@pytest.mark.spice
def test_parallel_extraction(tmp_path):
    netlists = extract_all(["buf_8", "nand3b_1"], tmp_path, workers=2)
    names = [netlist.name for netlist in netlists]
    assert names == ["sky130_fd_sc_hd__buf_8.spice", "sky130_fd_sc_hd__nand3b_1.spice"]


@pytest.mark.spice
@pytest.mark.parametrize("script, message", [("bogus_command 1\nquit -noprompt\n", "Error parsing"),
                                             ("exit 3\n", "exit code 3")])
def test_magic_failure_fails(tmp_path, monkeypatch, script, message):
    bad = tmp_path / "bad.tcl"
    bad.write_text(script)
    monkeypatch.setattr(extraction, "SCRIPT", bad)
    with pytest.raises(ExtractError, match=message):
        extract("buf_8", tmp_path)
    assert (tmp_path / "sky130_fd_sc_hd__buf_8.magic.log").is_file()
