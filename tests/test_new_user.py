import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ipolate import cli, runs
from ipolate.kit import Corner, KitError
from ipolate.liberty.read import LibertyError, header_from_group, read_cell, read_header, timing_arcs
from ipolate.study import driver
from ipolate.timing import dcalc
from project_copy import ROOT, assert_refused, make_copy, run, run_folders

CASES = ROOT / "tests" / "cases"
FIXTURE = ROOT / "tests" / "fixtures" / "gcd_nets.spef"
OWN_BUF_8 = ROOT / "liberty" / "tt_025C_1v80" / "sky130_fd_sc_hd__buf_8.lib"
BUF_8 = "sky130_fd_sc_hd__buf_8"
EXPLAIN = ("explain", "buf_8", "A", "X", "rise", "--slew", "10ps", "--load", "6.96fF")
DRIVE = ("drive", "buf_8", "A", "X", "rise", "--slew", "47.3ps", "--spef", str(FIXTURE), "--net", "net299")


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    return make_copy(tmp_path_factory.mktemp("project") / "copy")


@pytest.fixture
def tidy(copy):
    yield copy
    for entry in (copy / "build" / "runs").iterdir():
        if entry.is_dir():
            shutil.rmtree(entry)
    subprocess.run(["git", "checkout", "-q", "--", "."], cwd=copy, check=True)
    subprocess.run(["git", "clean", "-fdq"], cwd=copy, check=True)


def notes(text):
    return [line for line in text.splitlines() if line.startswith("note:")]


# RUN FOLDER OF EXPLAIN

@pytest.mark.spice
def test_explain_names_its_run_folder_on_the_last_line(tidy):
    for count in (1, 2):
        before = run_folders(tidy)
        result = run(tidy, *EXPLAIN)
        assert result.returncode == 0, result.stderr
        made = sorted(set(run_folders(tidy)) - set(before))
        assert len(made) == 1 and made[0].endswith(f"-explain-{count}"), made
        assert result.stdout.splitlines()[-1] == f"run {made[0]}"
        folder = tidy / "build" / "runs" / made[0]
        assert (folder / "dcalc.sta.log").is_file() and (folder / "requests.txt").is_file()


def test_explain_given_a_run_folder_names_none(tmp_path, monkeypatch):
    monkeypatch.setattr(dcalc, "run_dcalc", lambda *args: None)
    monkeypatch.setattr(dcalc, "_explanation", lambda *args: ["lookup"])
    assert dcalc.explain(BUF_8, "A", "X", "rise", "10ps", "6.96fF", run_dir=tmp_path) == "lookup\n"


def test_explain_names_the_run_folder_it_made(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "RUNS", tmp_path)
    monkeypatch.setattr(dcalc, "run_dcalc", lambda *args: None)
    monkeypatch.setattr(dcalc, "_explanation", lambda *args: ["lookup"])
    text = dcalc.explain(BUF_8, "A", "X", "rise", "10ps", "6.96fF")
    (folder,) = tmp_path.iterdir()
    assert text.splitlines()[-1] == f"run {folder.name}" and folder.name.endswith("-explain-1")


# OUTSIDE A CHECKOUT

@pytest.mark.parametrize("args", [DRIVE, (*DRIVE, "--lib", "own"), EXPLAIN, (*EXPLAIN, "--lib", "own")])
def test_drive_and_explain_refuse_outside_a_checkout(tmp_path, monkeypatch, capsys, args):
    monkeypatch.chdir(tmp_path)
    assert cli.main(list(args)) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == (f"ipolate: {tmp_path} is not the top folder of an ipolate checkout "
                            "(signoff/ipolate.toml is missing); run ipolate from there\n")
    assert list(tmp_path.iterdir()) == []


def test_drive_runs_in_the_checkout(capsys):
    assert cli.main(list(DRIVE)) == 0
    assert "far end" in capsys.readouterr().out


# LIMITS OF A POINT

def tiny(folder, max_transition=None, max_capacitance="0.33"):
    """tiny.lib with a max_transition on tiny_buf's input and its own max_capacitance on the output."""
    text = (CASES / "tiny.lib").read_text()
    pin_input = "            capacitance : 0.0021;\n"
    assert text.count(pin_input) == 1 and text.count("max_capacitance : 0.33;") == 1
    if max_transition is not None:
        text = text.replace(pin_input, f"{pin_input}            max_transition : {max_transition};\n")
    text = text.replace("max_capacitance : 0.33;", f"max_capacitance : {max_capacitance};")
    path = Path(folder) / f"tiny_{max_transition}_{max_capacitance}.lib"
    path.write_text(text)
    return path


def rise_tables(path):
    """tiny_buf's A to X rise tables, which end at slew 1 ns and load 0.01 pF (cell_rise) and at 2 ns and
    0.03 pF (rise_transition)."""
    (arc,) = timing_arcs(read_cell(path, "tiny_buf"))
    return [(kind, arc.tables[kind]) for kind in ("cell_rise", "rise_transition")]


def tiny_notes(path, slew, load):
    limits = dcalc.pin_limits(read_cell(path, "tiny_buf"), "A", "X")
    return dcalc.limit_notes(slew, load, rise_tables(path), limits, header_from_group(read_header(path)))


LAST_SLEW = "the last slew 1 ns of cell_rise"
LAST_LOAD = "the last load 0.01 pF of cell_rise"


@pytest.mark.parametrize("max_transition, max_capacitance, slew, load, expected", [
    # Table ends, with the pin limits further out
    (3, 0.33, 1.000001, 0.005, [f"note: input slew 1.000001 ns lies beyond {LAST_SLEW}"]),
    (3, 0.33, 0.999999, 0.005, []),
    (3, 0.33, 1.0, 0.005, []),
    (3, 0.33, 0.5, 0.010001, [f"note: load 0.010001 pF lies beyond {LAST_LOAD}"]),
    (3, 0.33, 0.5, 0.009999, []),
    (3, 0.33, 0.5, 0.01, []),
    # Pin limits inside the tables
    (0.5, 0.33, 0.500001, 0.005, ["note: input slew 0.500001 ns lies beyond the input pin's max_transition 0.5 ns"]),
    (0.5, 0.33, 0.499999, 0.005, []),
    (3, 0.004, 0.5, 0.004001, ["note: load 0.004001 pF lies beyond the output pin's max_capacitance 0.004 pF"]),
    (3, 0.004, 0.5, 0.003999, []),
    # Both limits on both axes
    (0.5, 0.004, 1.5, 0.02, [f"note: input slew 1.5 ns lies beyond {LAST_SLEW} and the input pin's max_transition "
                             "0.5 ns", f"note: load 0.02 pF lies beyond {LAST_LOAD} and the output pin's "
                             "max_capacitance 0.004 pF"]),
])
def test_a_point_beyond_a_limit_is_noted(tmp_path, max_transition, max_capacitance, slew, load, expected):
    assert tiny_notes(tiny(tmp_path, max_transition, max_capacitance), slew, load) == expected


def test_an_input_without_max_transition_takes_the_library_default(tmp_path):
    path = tiny(tmp_path)
    assert tiny_notes(path, 1.500001, 0.005) == [
        f"note: input slew 1.500001 ns lies beyond {LAST_SLEW} and the library's default_max_transition 1.5 ns"]
    assert tiny_notes(path, 1.499999, 0.005) == [f"note: input slew 1.499999 ns lies beyond {LAST_SLEW}"]


def test_an_output_without_max_capacitance_is_held_to_its_tables():
    path = CASES / "tiny.lib"
    limits = dcalc.pin_limits(read_cell(path, "tiny_xnor2"), "B", "Y")
    assert limits[1] is None
    header = header_from_group(read_header(path))
    assert dcalc.limit_notes(0.5, 0.02, rise_tables(path), limits, header) == [
        f"note: load 0.02 pF lies beyond {LAST_LOAD}"]
    assert dcalc.limit_notes(0.5, 0.005, rise_tables(path), limits, header) == []


@pytest.mark.parametrize("max_capacitance, message", [
    ("big", "max_capacitance of pin (X) is not a number: 'big'"),
    ("0", "max_capacitance of pin (X) is 0, not above zero"),
    ("-0.1", "max_capacitance of pin (X) is -0.1, not above zero"),
])
def test_a_garbled_pin_limit_fails(tmp_path, max_capacitance, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        tiny_notes(tiny(tmp_path, max_capacitance=max_capacitance), 0.5, 0.005)


def test_a_value_that_rounds_to_its_limit_is_printed_apart_from_it():
    assert dcalc.apart(5.0000001, [5.0]) == "5.0000001"
    assert dcalc.apart(20.0, [5.0, 1.131417872]) == "20"


def test_the_unit_is_printed_as_the_library_gives_it():
    assert (dcalc.unit_text(1e-9, "s"), dcalc.unit_text(1e-12, "F"), dcalc.unit_text(1e-15, "F")) == ("ns", "pF", "fF")
    assert dcalc.unit_text(1e-11, "s") == "x 1e-11 s"


# LIMITS IN EXPLAIN

@pytest.mark.spice
@pytest.mark.parametrize("library, slew, load, expected", [
    ("kit", "10ps", "5.000001pF", ["note: load 5.000001 pF lies beyond the tables' last load 5 pF and the output "
                                   "pin's max_capacitance 5 pF"]),
    ("kit", "10ps", "4.999999pF", []),
    ("kit", "5.000001ns", "6.96fF", ["note: input slew 5.000001 ns lies beyond the tables' last slew 5 ns and the "
                                     "input pin's max_transition 5 ns"]),
    ("kit", "4.999999ns", "6.96fF", []),
    ("own", "10ps", "20pF", ["note: load 20 pF lies beyond the tables' last load 5 pF and the output pin's "
                             "max_capacitance {own} pF"]),
])
def test_explain_notes_a_point_beyond_the_tables_or_the_pin(tmp_path, monkeypatch, library, slew, load, expected):
    monkeypatch.setattr(runs, "RUNS", tmp_path)
    own = dcalc.pin_limits(read_cell(OWN_BUF_8, BUF_8), "A", "X")[1].value
    expected = [line.format(own=f"{own:g}") for line in expected]
    text = dcalc.explain(BUF_8, "A", "X", "rise", slew, load, library)

    # The note follows the point's own line and the lookup is printed as ever
    assert notes(text) == expected
    assert text.splitlines()[2:2 + len(expected)] == expected
    assert "lookup" in text and text.splitlines()[-1].startswith("run ")


@pytest.mark.spice
def test_explain_notes_a_load_just_past_our_max_capacitance_only(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "RUNS", tmp_path)
    own = dcalc.pin_limits(read_cell(OWN_BUF_8, BUF_8), "A", "X")[1].value
    past = dcalc.explain(BUF_8, "A", "X", "rise", "10ps", f"{own * 1.000001!r}", "own")
    inside = dcalc.explain(BUF_8, "A", "X", "rise", "10ps", f"{own * 0.999999!r}", "own")
    (line,) = notes(past)
    assert line.endswith(f"lies beyond the output pin's max_capacitance {own:g} pF"), line
    assert notes(inside) == []


# LIMITS IN DRIVE

def own_buf_8(folder, max_transition=None, max_capacitance=None):
    """Our buf_8 with the input pin's max_transition or the output pin's max_capacitance set."""
    def written(value):
        return repr(value) if isinstance(value, float) else value

    text = OWN_BUF_8.read_text()
    head, tail = text.split('        pin ("X")', 1)
    if max_transition is not None:
        head, count = re.subn(r"\bmax_transition : [^;]+;", f"max_transition : {written(max_transition)};", head)
        assert count == 1
    if max_capacitance is not None:
        tail, count = re.subn(r"\bmax_capacitance : [^;]+;", f"max_capacitance : {written(max_capacitance)};",
                              tail)
        assert count == 1
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / f"{BUF_8}.lib").write_text(head + '        pin ("X")' + tail)
    return folder


def drive_text(folder, slew="47.3ps"):
    return driver.explain(BUF_8, "A", "X", "rise", slew, FIXTURE, "net299", "own", own_dir=folder)


def found_ceff():
    liberty, header, ((_, tables),) = driver.arc_tables(BUF_8, "A", "X", "rise", "own")
    case, _ = driver.spef_net(FIXTURE, "net299", BUF_8, "X")
    return driver.drive(tables, 47.3e-12, case.net, case.sink_nodes).ceff / header.capacitance_unit


def test_drive_notes_a_ceff_just_past_max_capacitance(tmp_path):
    ceff = found_ceff()
    (line,) = notes(drive_text(own_buf_8(tmp_path / "past", max_capacitance=ceff * 0.999999)))
    assert line.startswith("note: Ceff ") and line.endswith(
        f"pF lies beyond the output pin's max_capacitance {ceff * 0.999999:g} pF"), line
    assert notes(drive_text(own_buf_8(tmp_path / "inside", max_capacitance=ceff * 1.000001))) == []


@pytest.mark.parametrize("slew, expected", [
    ("5.000001ns", ["note: input slew 5.000001 ns lies beyond the tables' last slew 5 ns and the input pin's "
                    "max_transition 5 ns"]),
    ("4.999999ns", []),
    ("5ns", []),
])
def test_drive_notes_an_input_slew_past_the_tables_and_the_pin(tmp_path, slew, expected):
    assert notes(drive_text(own_buf_8(tmp_path, max_transition=5.0), slew)) == expected


def test_drive_notes_an_input_slew_past_max_transition_inside_the_tables(tmp_path):
    folder = own_buf_8(tmp_path, max_transition=1.0)
    assert notes(drive_text(folder, "1.000001ns")) == [
        "note: input slew 1.000001 ns lies beyond the input pin's max_transition 1 ns"]
    assert notes(drive_text(folder, "0.999999ns")) == []


def test_a_garbled_limit_stops_explain_and_drive_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "runs")
    folder = own_buf_8(tmp_path / "own", max_capacitance="big")
    with pytest.raises(LibertyError, match="max_capacitance of pin \\(X\\) is not a number: 'big'"):
        dcalc.explain(BUF_8, "A", "X", "rise", "10ps", "6.96fF", "own", own_dir=folder)
    with pytest.raises(LibertyError, match="max_capacitance of pin \\(X\\) is not a number: 'big'"):
        drive_text(folder)
    assert not (tmp_path / "runs").exists()


# CORNER NAMES

def corner_refusal():
    with pytest.raises(KitError) as caught:
        Corner.from_name("nokit_025C_1v80")
    return f"ipolate: {caught.value}"


NOKIT = ("--corner", "nokit_025C_1v80")


# Each command is given inputs that are wrong in other ways too, and a kit folder that is empty, so that the
# corner is seen to be checked before anything else.
@pytest.mark.parametrize("args", [
    ("dcalc", "nokit_1", *NOKIT),
    ("explain", "nokit_1", "A", "X", "rise", "--slew", "0", "--load", "6.96fF", *NOKIT),
    ("drive", "nokit_1", "A", "X", "rise", "--slew", "0", "--spef", "nokit.spef", "--net", "net299", *NOKIT),
    ("merge", "nokit.lib", *NOKIT),
    ("abc", *NOKIT),
    ("map", "--lib", "nokit.lib", *NOKIT),
    ("characterise", "nokit_1", *NOKIT),
    ("timed", "--netlist", "nokit.v", *NOKIT),
    ("library", "nokit_1", *NOKIT),
    ("consistency", *NOKIT),
    ("models", "nokit_025C_1v80"),
])
def test_every_command_refuses_a_corner_name_in_the_same_line(tidy, tmp_path, monkeypatch, args):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    line = assert_refused(run(tidy, *args), tidy, "nokit_025C_1v80")
    assert line == corner_refusal()


def test_the_kit_refuses_a_corner_name_before_looking_for_its_liberty():
    from ipolate.kit import Kit
    with pytest.raises(KitError) as caught:
        Kit().liberty("nokit_025C_1v80")
    assert f"ipolate: {caught.value}" == corner_refusal()


@pytest.mark.parametrize("library", ["kit", "own"])
def test_explain_and_drive_refuse_a_corner_name_by_library(tmp_path, library):
    with pytest.raises(KitError, match="is not of the form tt_025C_1v80"):
        dcalc.explain(BUF_8, "A", "X", "rise", "10ps", "6.96fF", library, "nokit_025C_1v80", run_dir=tmp_path)
    with pytest.raises(KitError, match="is not of the form tt_025C_1v80"):
        driver.explain(BUF_8, "A", "X", "rise", "10ps", FIXTURE, "net299", library, "nokit_025C_1v80")
    assert list(tmp_path.iterdir()) == []
