import re
import threading
from pathlib import Path
from types import SimpleNamespace

import pytest

from ipolate import cli, config, spice
from ipolate.characterise import corner_models, decks
from ipolate.characterise.characterisation import Characterisation, PointRecord, measure_record
from ipolate.characterise.corner_models import (CornerModelError, check_devices, defined_names, ensure,
                                                instantiated_devices)
from ipolate.characterise.measure import RAMP_START, Thresholds, ramp
from ipolate.kit import Corner, Kit

CASES = Path(__file__).parent / "cases" / "corner_models"
EXTRACTED = Path(__file__).resolve().parent.parent / "build" / "extracted"
CELL = "sky130_fd_sc_hd__nand3b_1"
CORNERS = ("tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
SAME_PS = 1e-6


def case_kit(name):
    return SimpleNamespace(models=lambda: CASES / name)


def extracted(cell):
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        from ipolate.characterise.extract import extract
        extract(cell, out_dir=EXTRACTED)
    return netlist


# WRITTEN FILE

def test_kept_lines_in_the_kit_order(tmp_path):
    path = ensure(case_kit("good.lib.spice"), "tt_025C_1v80", folder=tmp_path)
    lines = path.read_text().splitlines()
    assert path == tmp_path / "tt_025C_1v80.spice"
    assert lines[0] == (f"* tt_025C_1v80: written by ipolate models from {(CASES / 'good.lib.spice').resolve()} "
                        "section tt")
    continuous = (CASES / "continuous").resolve()
    assert lines[1:] == [".param MC_MM_SWITCH=0", ".param corner_factor=1", "+ process_mc_factor=1",
                         f'.include "{continuous}/parameters_fet_tt.spice"',
                         f'.include "{continuous}/models_global.spice"',
                         f'.include "{continuous}/models_fet.spice"']


def test_kit_file_of_every_locked_corner():
    kit = Kit()
    for name in CORNERS:
        text = ensure(kit, name).read_text()
        corner = Corner.from_name(name)
        names = re.findall(r'^\.include "(.+)"$', text, re.MULTILINE)
        assert [Path(path).name for path in names] == [
            f"parameters_fet_{corner.process}.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
            "models_global.spice", "models_fet.spice"]
        assert all(Path(path).is_absolute() for path in names)
        assert f"section {corner.process}\n" in text.splitlines(keepends=True)[0]


def test_same_text_is_not_rewritten_and_other_text_is(tmp_path):
    kit = case_kit("good.lib.spice")
    path = ensure(kit, "tt_025C_1v80", folder=tmp_path)
    written = path.stat().st_ino
    assert ensure(kit, "tt_025C_1v80", folder=tmp_path).stat().st_ino == written
    good = path.read_text()
    path.write_text("* stale\n")
    assert ensure(kit, "tt_025C_1v80", folder=tmp_path).read_text() == good


def test_concurrent_writers_leave_one_whole_file(tmp_path):
    kit = case_kit("good.lib.spice")
    expected = corner_models.model_text(CASES / "good.lib.spice", Corner.from_name("tt_025C_1v80"))
    (tmp_path / "tt_025C_1v80.spice").write_text("* stale\n")
    start = threading.Barrier(4)
    seen = []

    def write():
        start.wait()
        for _ in range(20):
            seen.append(ensure(kit, "tt_025C_1v80", folder=tmp_path).read_text())

    threads = [threading.Thread(target=write) for _ in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(seen) == 80 and set(seen) == {expected}
    assert [path.name for path in tmp_path.iterdir()] == ["tt_025C_1v80.spice"]


# GARBLED KIT SECTION

@pytest.mark.parametrize("case, corner, message", [
    ("unknown_include.lib.spice", "tt_025C_1v80",
     r"unknown_include\.lib\.spice:6: include sonos_p/begin_of_life/tt\.spice is neither kept nor known"),
    ("missing_parameters.lib.spice", "tt_025C_1v80",
     r"missing_parameters\.lib\.spice:4: included file .*continuous/parameters_res_nom\.spice does not exist"),
    ("no_endl.lib.spice", "tt_025C_1v80", r"no_endl\.lib\.spice:1: section tt has no \.endl"),
    ("next_section.lib.spice", "tt_025C_1v80",
     r"next_section\.lib\.spice:7: section tt opened at line 1 has no \.endl before section ss"),
    ("wrong_endl.lib.spice", "tt_025C_1v80", r"wrong_endl\.lib\.spice:6: \.endl ss closes section tt"),
    ("unknown_line.lib.spice", "tt_025C_1v80",
     r"unknown_line\.lib\.spice:3: line not understood in section tt: \.option scale=1\.0u"),
    ("no_models_fet.lib.spice", "tt_025C_1v80",
     r"no_models_fet\.lib\.spice:1: section tt includes no continuous/models_fet\.spice"),
    ("good.lib.spice", "ff_n40C_1v95", r"good\.lib\.spice: no section \.lib ff"),
    ("good.lib.spice", "ss_100C_1v60",
     r"good\.lib\.spice:24: included file .*continuous/parameters_fet_ss\.spice does not exist"),
    ("nokit.lib.spice", "tt_025C_1v80", r"nokit\.lib\.spice: cannot read the model library"),
])
def test_garbled_section_fails(tmp_path, case, corner, message):
    with pytest.raises(CornerModelError, match=message):
        ensure(case_kit(case), corner, folder=tmp_path)
    assert not any(tmp_path.iterdir())


def test_cli_error_is_one_line_and_exit_2(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cli.Kit, "models", lambda self: CASES / "unknown_include.lib.spice")
    assert cli.main(["models", "tt_025C_1v80", "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "neither kept nor known" in error


def test_cli_writes_the_named_corners(tmp_path, capsys):
    assert cli.main(["models", "ss_100C_1v60", "tt_100C_1v80", "--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.split() == [str(tmp_path / "ss_100C_1v60.spice"),
                                               str(tmp_path / "tt_100C_1v80.spice")]


def test_cli_writes_every_listed_corner_by_default(tmp_path):
    assert cli.main(["models", "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{name}.spice" for name in CORNERS)


# DEVICES

def test_defined_names_of_the_kit_file():
    names = defined_names(ensure(Kit(), "tt_025C_1v80"))
    assert {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"} <= names
    assert "sky130_fd_pr__res_generic_po" not in names
    assert "sky130_fd_pr__special_nfet_pass" not in names


def test_defined_names_of_the_case_file(tmp_path):
    names = defined_names(ensure(case_kit("good.lib.spice"), "tt_025C_1v80", folder=tmp_path))
    assert names == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8__model.0"}


def test_devices_of_a_netlist_with_continuation_lines():
    assert instantiated_devices(CASES / "undefined_device.spice") == {
        "sky130_fd_pr__pfet_01v8_hvt": 3, "sky130_fd_pr__nfet_01v8": 4, "sky130_fd_pr__res_generic_po": 5}


def test_every_extracted_cell_is_defined_at_every_corner():
    kit = Kit()
    cells = config.listed_cells(config.load_config())
    for name in CORNERS:
        ensure(kit, name, [extracted(cell) for cell in cells])


def test_undefined_device_names_netlist_device_and_file():
    model_file = ensure(Kit(), "tt_025C_1v80")
    netlist = CASES / "undefined_device.spice"
    message = f"{netlist}: sky130_fd_pr__res_generic_po (line 5) not defined in {model_file}"
    with pytest.raises(CornerModelError, match=re.escape(message)):
        check_devices(netlist, model_file)


def test_model_file_with_a_vanished_include_fails(tmp_path):
    model_file = tmp_path / "tt_025C_1v80.spice"
    model_file.write_text(f'* test\n.include "{tmp_path / "models_fet.spice"}"\n')
    with pytest.raises(CornerModelError, match=r"tt_025C_1v80\.spice:2: included file .*models_fet\.spice does "
                                               "not exist"):
        check_devices(CASES / "undefined_device.spice", model_file)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CornerModelError, match="nothing.spice: cannot read the netlist"):
        ensure(Kit(), "tt_025C_1v80", [tmp_path / "nothing.spice"])


def test_characterisation_stops_before_ngspice_on_an_undefined_device(monkeypatch, tmp_path):
    text = extracted(CELL).read_text()
    changed = re.sub(r"^(X1 .*) sky130_fd_pr__nfet_01v8 ", r"\1 sky130_fd_pr__special_nfet_pass ", text,
                     flags=re.MULTILINE)
    assert changed != text
    (tmp_path / f"{CELL}.spice").write_text(changed)

    def no_run(*args, **kwargs):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(spice, "run_ngspice", no_run)
    with pytest.raises(CornerModelError, match=rf"{CELL}\.spice: sky130_fd_pr__special_nfet_pass \(line \d+\) "
                                               r"not defined in .*tt_025C_1v80\.spice"):
        Characterisation([CELL], "tt_025C_1v80", tmp_path / "run", netlist_dir=tmp_path)
    assert not (tmp_path / "run").exists()


# AGAINST THE FULL SECTION

def one_point(kit, corner, full, folder, thresholds):
    """B rising into Y falling with A_N low and C high, at 0.1 ns and 5 fF, through the arc deck."""
    netlist = extracted(CELL)
    models = ensure(kit, corner.name, [netlist])
    folder.mkdir()
    vdd = corner.voltage
    pwl = ramp(0.1e-9, vdd, "rise", thresholds, None, RAMP_START)
    point = {"load": 5e-15, "pwl": pwl, "step": 2e-12, "stop": 2e-9, "raw": "point.raw"}
    text = decks.arc_deck(CELL, corner, str(models), str(netlist), decks.subckt_ports(netlist, CELL), "B", "Y",
                          "rise", 0, {"A_N": 0.0, "C": vdd}, [point], vdd)
    if full:
        section = f'.lib "{kit.models()}" {corner.process}'
        text = text.replace(f'.include "{models}"', section)
        assert section in text
    deck = folder / "point.sp"
    deck.write_text(text)
    spice.run_ngspice(deck)
    record = PointRecord(CELL, 0, 0, "rise", "fall", "B", "Y", 0.1, 0.005, 0, point["stop"], pwl[0][0],
                         pwl[-1][0], "point.raw", vdd)
    return measure_record(record, thresholds, folder)


@pytest.mark.spice
@pytest.mark.parametrize("name", CORNERS)
def test_one_point_matches_the_full_section(tmp_path, header, name):
    kit = Kit()
    corner = Corner.from_name(name)
    thresholds = Thresholds.from_header(header)
    full = one_point(kit, corner, True, tmp_path / "full", thresholds)
    own = one_point(kit, corner, False, tmp_path / "own", thresholds)
    print(f"{name}: delay {full.delay * 1e12:.6f} and {own.delay * 1e12:.6f} ps, "
          f"slew {full.transition * 1e12:.6f} and {own.transition * 1e12:.6f} ps")
    assert full.settled and own.settled
    assert abs(full.delay - own.delay) * 1e12 <= SAME_PS
    assert abs(full.transition - own.transition) * 1e12 <= SAME_PS
