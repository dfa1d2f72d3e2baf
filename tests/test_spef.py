import shutil
import subprocess
from pathlib import Path

import pytest

from ipolate.liberty.read import header_from_group, read_header
from ipolate.timing import sta
from ipolate.timing.nets import DRIVER, FAR, ladder, lumped, pi
from ipolate.timing.spef import SpefError, SpefUnits, spef_nets_text, spef_text, unit_line, write_spef
from ipolate.timing.sta import Request, StaError, run_dcalc, verilog_top

CASES = Path(__file__).resolve().parent / "cases"
WRONG_C_UNIT = CASES / "spef_wrong_c_unit.spef"
CELL = "sky130_fd_sc_hd__xnor2_1"
INPUTS = ["A", "B"]
OUTPUTS = ["Y"]
PORTS = {"A": "I", "B": "I", "Y": "O"}
DRIVER_PIN = "u0:Y"
SLEW = 0.01                   # ns
LOAD = 6.96e-15               # F
PI_NET = (2e-15, 2e3, 5e-15)  # C near, R, C far
SHAPES = {"lumped": lumped(LOAD), "pi": pi(*PI_NET), "ladder": ladder(5e3, 20e-15)}
KIT_UNITS = SpefUnits(1e-9, 1e-12, 1e3)
SMALL_UNITS = SpefUnits(1e-12, 1e-15, 1.0)

# SPEF unit names and sizes
TIME = (("NS", 1e-9), ("PS", 1e-12))
CAPACITANCE = (("PF", 1e-12), ("FF", 1e-15))
RESISTANCE = (("KOHM", 1e3), ("OHM", 1.0))


def net_spef(net, units=KIT_UNITS, net_name="Y"):
    return spef_text(sta.TOP, PORTS, net_name, DRIVER_PIN, net, units)


def section(text, start, end):
    lines = text.splitlines()
    return lines[lines.index(start) + 1:lines.index(end)]


def node_of(name):
    return {DRIVER_PIN: DRIVER, "Y": FAR}.get(name, name.removeprefix("Y:"))


def dcalc(liberty, header, run_dir, key):
    request = Request(key, "B", "Y", SLEW, SHAPES[key])
    run_dcalc([liberty], CELL, INPUTS, OUTPUTS, [request], run_dir, header, SpefUnits.from_header(header))
    return request


# UNITS

def test_kit_header_gives_nanoseconds_picofarads_and_kiloohms(header):
    units = SpefUnits.from_header(header)
    assert units == KIT_UNITS
    assert unit_line("T_UNIT", units.time, TIME) == "*T_UNIT 1 NS"
    assert unit_line("C_UNIT", units.capacitance, CAPACITANCE) == "*C_UNIT 1 PF"
    assert unit_line("R_UNIT", units.resistance, RESISTANCE) == "*R_UNIT 1 KOHM"
    assert {"*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 KOHM"} <= set(net_spef(SHAPES["pi"], units).splitlines())


@pytest.mark.parametrize("keyword, value, names, expected", [
    ("T_UNIT", 1e-12, TIME, "*T_UNIT 1 PS"),
    ("T_UNIT", 1e-8, TIME, "*T_UNIT 10 NS"),
    ("C_UNIT", 1e-13, CAPACITANCE, "*C_UNIT 100 FF"),
    ("C_UNIT", 1e-11, CAPACITANCE, "*C_UNIT 10 PF"),
    ("R_UNIT", 10.0, RESISTANCE, "*R_UNIT 10 OHM"),
])
def test_ten_and_a_hundred_of_a_unit_are_written(keyword, value, names, expected):
    assert unit_line(keyword, value, names) == expected


@pytest.mark.parametrize("keyword, value, names", [
    ("T_UNIT", 1e-6, TIME),
    ("C_UNIT", 2e-12, CAPACITANCE),
    ("C_UNIT", 1e-9, CAPACITANCE),
    ("R_UNIT", 0.5, RESISTANCE),
    ("R_UNIT", 0.0, RESISTANCE),
])
def test_unit_that_is_not_one_ten_or_a_hundred_fails(keyword, value, names):
    with pytest.raises(SpefError, match=f"{keyword} of .* is not 1, 10 or 100"):
        unit_line(keyword, value, names)


def test_capacitance_unit_of_two_picofarads_fails_the_spef():
    with pytest.raises(SpefError, match="C_UNIT of 2e-12"):
        net_spef(SHAPES["pi"], SpefUnits(1e-9, 2e-12, 1e3))


def test_header_without_a_resistance_unit_fails(tmp_path):
    text = (CASES / "tiny.lib").read_text()
    assert text.count('pulling_resistance_unit : "1kohm";\n') == 1
    path = tmp_path / "no_resistance_unit.lib"
    path.write_text(text.replace('pulling_resistance_unit : "1kohm";\n', ""))
    header = header_from_group(read_header(path))
    assert header.resistance_unit is None
    with pytest.raises(SpefError, match="tiny has no pulling_resistance_unit"):
        SpefUnits.from_header(header)


# SPEF TEXT

@pytest.mark.parametrize("net_name", ["A", "Z"])
def test_net_must_be_an_output_port(net_name):
    with pytest.raises(SpefError, match=f"net {net_name} must be an output port"):
        net_spef(SHAPES["pi"], net_name=net_name)


def test_pi_net_sections_in_kit_units():
    text = net_spef(SHAPES["pi"])
    assert "*D_NET Y 0.007" in text.splitlines()
    assert section(text, "*CAP", "*RES") == ["1 u0:Y 0.002", "2 Y 0.005"]
    assert section(text, "*RES", "*END") == ["1 u0:Y Y 2"]


@pytest.mark.parametrize("units", [KIT_UNITS, SMALL_UNITS], ids=["ns_pf_kohm", "ps_ff_ohm"])
@pytest.mark.parametrize("shape", SHAPES)
def test_cap_and_res_sections_give_back_the_net(shape, units):
    net = SHAPES[shape]
    text = net_spef(net, units)
    capacitors = [line.split() for line in section(text, "*CAP", "*RES")]
    resistors = [line.split() for line in section(text, "*RES", "*END")]
    assert [int(fields[0]) for fields in capacitors] == list(range(1, len(net.capacitors) + 1))
    assert [node_of(node) for _, node, _ in capacitors] == [node for node, _ in net.capacitors]
    assert [float(value) * units.capacitance for *_, value in capacitors] == \
        pytest.approx([value for _, value in net.capacitors], rel=1e-8, abs=0.0)
    assert [(node_of(near), node_of(far)) for _, near, far, _ in resistors] == \
        [(near, far) for near, far, _ in net.resistors]
    assert [float(value) * units.resistance for *_, value in resistors] == \
        pytest.approx([value for *_, value in net.resistors], rel=1e-8, abs=0.0)


def test_write_spef_writes_the_text(tmp_path):
    path = write_spef(tmp_path / "pi.spef", sta.TOP, PORTS, "Y", DRIVER_PIN, SHAPES["pi"], KIT_UNITS)
    assert path == tmp_path / "pi.spef"
    assert section(path.read_text(), "*CAP", "*END") == section(net_spef(SHAPES["pi"]), "*CAP", "*END")


# WRONG UNIT CASE

def without_comments_and_date(text):
    return [line for line in text.splitlines() if not line.startswith(("//", "*DATE"))]


def test_wrong_unit_case_differs_only_in_c_unit():
    case = without_comments_and_date(WRONG_C_UNIT.read_text())
    written = without_comments_and_date(net_spef(lumped(LOAD)))
    assert [(old, new) for old, new in zip(written, case) if old != new] == [("*C_UNIT 1 PF", "*C_UNIT 1 FF")]
    assert len(case) == len(written)


@pytest.mark.spice
def test_wrong_unit_case_fails_the_pi_check(liberty, header, tmp_path, monkeypatch):
    def write_case(path, *arguments):
        shutil.copyfile(WRONG_C_UNIT, path)
        return path

    monkeypatch.setattr(sta, "write_spef", write_case)
    with pytest.raises(StaError, match=r"pi model differs from the net written: C2 0 \(net 0\), Rpi 0 \(net 0\), "
                                       r"C1 7e-06 \(net 0.00696\)"):
        dcalc(liberty, header, tmp_path, "lumped")


# OPENSTA

@pytest.mark.spice
@pytest.mark.parametrize("shape", SHAPES)
def test_opensta_reads_each_shape_without_a_warning(liberty, header, tmp_path, shape):
    request = dcalc(liberty, header, tmp_path, shape)
    near, resistance, far = request.net.pi_model()
    expected = (near / header.capacitance_unit, resistance / header.resistance_unit, far / header.capacitance_unit)
    assert len(request.arcs) == 4
    for arc in request.arcs:
        assert arc.pi[:3] == pytest.approx(expected, abs=2e-6)


@pytest.mark.spice
def test_pi_net_read_back_by_opensta_is_two_kiloohms(liberty, header, tmp_path):
    for arc in dcalc(liberty, header, tmp_path, "pi").arcs:
        assert arc.pi[:3] == pytest.approx((0.002, 2.0, 0.005), abs=2e-6)


@pytest.mark.spice
@pytest.mark.parametrize("shape", SHAPES)
def test_opensta_finds_the_output_net_fully_annotated(liberty, tmp_path, shape):
    (tmp_path / "top.v").write_text(verilog_top(CELL, INPUTS, OUTPUTS))
    write_spef(tmp_path / "net.spef", sta.TOP, PORTS, "Y", DRIVER_PIN, SHAPES[shape], KIT_UNITS)
    (tmp_path / "annotation.tcl").write_text("\n".join([
        f"read_liberty {liberty}",
        "read_verilog top.v",
        f"link_design {sta.TOP}",
        "read_spef net.spef",
        "report_parasitic_annotation -report_unannotated",
        "",
    ]))
    completed = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "annotation.tcl"], cwd=tmp_path,
                               stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stdout + completed.stderr

    # Ports A and B drive nets the SPEF leaves out; u0/Y must be in neither list.
    assert completed.stdout.splitlines() == ["Found 2 unannotated drivers.", " A", " B",
                                             "Found 0 partially unannotated drivers."]
    assert completed.stderr == ""


# SEVERAL NETS

STUDY_PORTS = {"i1": "I", "o1": "O", "i2": "I", "o2": "O"}
STUDY_ENTRIES = [("o1", "u1:Y", SHAPES["pi"]), ("o2", "u2:Y", SHAPES["ladder"])]


def nets_spef(entries=STUDY_ENTRIES):
    return spef_nets_text(sta.STUDY_TOP, STUDY_PORTS, entries, KIT_UNITS)


def d_net(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"*D_NET {name} "))
    return lines[start:lines.index("*END", start) + 1]


def test_two_nets_share_one_port_list():
    lines = nets_spef().splitlines()
    assert lines.count("*PORTS") == 1
    start = lines.index("*PORTS") + 1
    assert lines[start:start + 5] == ["i1 I", "o1 O", "i2 I", "o2 O", ""]
    assert [line.split()[1] for line in lines if line.startswith("*D_NET")] == ["o1", "o2"]


def test_each_net_has_its_own_pins():
    text = nets_spef()
    assert d_net(text, "o1") == ["*D_NET o1 0.007", "*CONN", "*P o1 O", "*I u1:Y O", "*CAP", "1 u1:Y 0.002",
                                 "2 o1 0.005", "*RES", "1 u1:Y o1 2", "*END"]
    ladder_net = d_net(text, "o2")
    assert ladder_net[:4] == ["*D_NET o2 0.02", "*CONN", "*P o2 O", "*I u2:Y O"]
    resistors = section("\n".join(ladder_net), "*RES", "*END")
    assert (resistors[0], resistors[-1]) == ("1 u2:Y o2:1 0.5", "10 o2:9 o2 0.5")
    assert not any("u1" in line or "o1" in line for line in ladder_net)


def test_net_named_twice_fails():
    with pytest.raises(SpefError, match="a net is named twice in study"):
        nets_spef([("o1", "u1:Y", SHAPES["pi"]), ("o1", "u2:Y", SHAPES["ladder"])])


def test_net_on_an_input_port_fails():
    with pytest.raises(SpefError, match="net i2 must be an output port of study"):
        nets_spef([("o1", "u1:Y", SHAPES["pi"]), ("i2", "u2:Y", SHAPES["ladder"])])


def test_one_net_text_is_unchanged():
    assert without_comments_and_date(net_spef(SHAPES["pi"])) == [
        '*SPEF "IEEE 1481-1998"', '*DESIGN "ipolate_top"', '*VENDOR "ipolate"', '*PROGRAM "ipolate"',
        '*VERSION "0.1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 KOHM", "*L_UNIT 1 HENRY", "",
        "*PORTS", "A I", "B I", "Y O", "",
        "*D_NET Y 0.007", "*CONN", "*P Y O", "*I u0:Y O", "*CAP", "1 u0:Y 0.002", "2 Y 0.005",
        "*RES", "1 u0:Y Y 2", "*END"]
