import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from ipolate.liberty.read import read_cell, read_header, table_from_group

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__buf_8"
COMMITTED = Path(__file__).resolve().parent.parent / "liberty" / CORNER / f"{CELL}.lib"
INSTANCE = "buffer"
PAST = 1.002

TOP = f"""module top (A, X);
  input A;
  output X;
  {CELL} {INSTANCE} (.A(A), .X(X));
endmodule
"""

SECTIONS = {"max slew": "Slew", "max capacitance": "Cap"}
ROW = re.compile(r"(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \(VIOLATED\)")


# LIBRARY UNDER TEST

@pytest.fixture(scope="module")
def library() -> Path:
    return COMMITTED


@dataclass
class Limits:
    input_slew: float           # max_transition on A
    output_slew: float          # max_transition on X
    load: float                 # max_capacitance on X
    default_slew: float         # default_max_transition
    smallest_load: float


def limits(library: Path) -> Limits:
    cell = read_cell(library, CELL)
    output = cell.group("pin", "X")
    tables = [table_from_group(table) for timing in output.groups_of("timing") for table in timing.groups]
    return Limits(cell.group("pin", "A").number("max_transition"), output.number("max_transition"),
                  output.number("max_capacitance"), read_header(library).number("default_max_transition"),
                  min(table.index_2[0] for table in tables))


# OPENSTA REPORT

def violators(report: str) -> dict[str, dict[str, tuple[float, float, float]]]:
    found: dict[str, dict[str, tuple[float, float, float]]] = {}
    section, heading = None, []
    for number, line in enumerate(report.splitlines(), 1):
        text = line.strip()
        if re.search(r"warning|error", text, re.IGNORECASE):
            raise AssertionError(f"OpenSTA line {number}: {text}")
        if not text:
            continue
        if text in SECTIONS:
            if text in found:
                raise AssertionError(f"report line {number}: second {text} section")
            if heading:
                raise AssertionError(f"report line {number}: {section} section has no heading")
            section = text
            found[section] = {}
            heading = [rf"Pin\s+Limit\s+{SECTIONS[section]}\s+Slack", r"-+"]
            continue
        if section is None:
            raise AssertionError(f"report line {number} stands ahead of any section: {text}")
        if heading:
            if not re.fullmatch(heading.pop(0), text):
                raise AssertionError(f"report line {number} is not the {section} heading: {text}")
            continue

        match = ROW.fullmatch(text)
        if match is None:
            raise AssertionError(f"report line {number} is not understood: {text}")
        pin = match.group(1)
        limit, value, slack = (float(match.group(index)) for index in (2, 3, 4))
        if pin in found[section]:
            raise AssertionError(f"report line {number}: {pin} appears twice under {section}")
        # Each column is rounded to four digits.
        if slack >= 0.0 or abs(limit - value - slack) > 2e-4:
            raise AssertionError(f"report line {number}: slack {slack} does not follow from {limit} and {value}")
        found[section][pin] = (limit, value, slack)

    empty = [name for name, rows in found.items() if not rows]
    if empty:
        raise AssertionError(f"report has no rows under {', '.join(empty)}")
    return found


def check_types(library: Path, run_dir: Path, slew: float, load: float) -> dict:
    (run_dir / "top.v").write_text(TOP)
    script = run_dir / "limits.tcl"
    script.write_text(
        f"read_liberty {library}\n"
        "read_verilog top.v\n"
        "link_design top\n"
        f"set_input_transition {slew:.9g} [get_ports A]\n"
        f"set_load {load:.9g} [get_ports X]\n"
        "report_check_types -max_slew -max_capacitance -violators -digits 4\n")
    return run_check_types(script, run_dir)


def run_check_types(script: Path, run_dir: Path) -> dict:
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on PATH"
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=run_dir,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not result.stderr.strip(), result.stderr
    print(result.stdout)
    return violators(result.stdout)


def test_report_parses():
    found = violators((CASES / "check_types_report.txt").read_text())
    assert found == {
        "max slew": {f"{INSTANCE}/X": (3.25, 3.3125, -0.0625), f"{INSTANCE}/A": (2.5, 2.51, -0.01)},
        "max capacitance": {f"{INSTANCE}/X": (0.75, 0.76, -0.01)},
    }
    assert violators("") == {}


@pytest.mark.parametrize("old, new, problem", [
    ("2.5100   -0.0100 (VIOLATED)", "2.5100   -0.0100", "line 6 is not understood"),
    ("max capacitance", "max fanout", "line 8 is not understood"),
    ("max slew\n", "Warning: limits.tcl line 5, port X not found.\nmax slew\n",
     "OpenSTA line 1: Warning"),
    ("max slew\n", "", "line 2 stands ahead of any section"),
    ("Pin                                      Limit       Cap", "Pin  Limit  Slew", "not the max capacitance heading"),
    ("2.5100   -0.0100", "2.5100   -0.1100", "slack -0.11 does not follow"),
    ("2.5100   -0.0100", "2.4900    0.0100", "slack 0.01 does not follow"),
    ("buffer/A", "buffer/X", "buffer/X appears twice under max slew"),
    ("buffer/X                                0.7500    0.7600   -0.0100 (VIOLATED)\n", "",
     "no rows under max capacitance"),
])
def test_garbled_report_fails(old, new, problem):
    text = (CASES / "check_types_report.txt").read_text()
    assert text.count(old) == 1, f"{old!r} is not unique in the report"
    with pytest.raises(AssertionError, match=problem):
        violators(text.replace(old, new))


# LIMITS IN OPENSTA

@pytest.mark.spice
def test_input_slew_past_the_range_flags_the_input(library, tmp_path):
    found = limits(library)
    report = check_types(library, tmp_path, found.input_slew * PAST, found.smallest_load)
    assert set(report) == {"max slew"} and set(report["max slew"]) == {f"{INSTANCE}/A"}
    limit, slew, _ = report["max slew"][f"{INSTANCE}/A"]
    assert limit == pytest.approx(found.input_slew, abs=1e-4)
    assert slew == pytest.approx(found.input_slew * PAST, abs=1e-4)


@pytest.mark.spice
def test_load_past_the_range_flags_the_output(library, tmp_path):
    found = limits(library)
    assert found.output_slew == pytest.approx(found.default_slew, rel=1e-9)
    report = check_types(library, tmp_path, found.input_slew, found.load * PAST)
    assert set(report["max capacitance"]) == {f"{INSTANCE}/X"}
    limit, load, _ = report["max capacitance"][f"{INSTANCE}/X"]
    assert limit == pytest.approx(found.load, abs=1e-4)
    assert load == pytest.approx(found.load * PAST, abs=1e-4)

    # Past max_capacitance the transition runs above the default
    assert set(report["max slew"]) == {f"{INSTANCE}/X"}
    assert report["max slew"][f"{INSTANCE}/X"][0] == pytest.approx(found.output_slew, abs=1e-4)


# RECEIVING INPUT

SHARE = 0.002               # of max_capacitance, either side of it
RECEIVER = "receiver"


def written_cells(folder: Path) -> list[tuple[Path, str]]:
    paths = sorted(folder.glob("*.lib"))
    assert paths, f"no Liberty file in {folder}"
    return [(path, path.stem) for path in paths]


@dataclass
class Receiver:
    cell: str
    pin: str                    # the input with the smallest max_transition
    others: list[str]           # the cell's other inputs
    output: str
    capacitance: tuple[float, float]    # rise and fall
    limit: float                # max_transition of the pin


def pins(cell) -> tuple[list, object]:
    found = cell.groups_of("pin")
    return ([pin for pin in found if pin.attribute("direction") == "input"],
            next(pin for pin in found if pin.attribute("direction") == "output"))


def tightest_input(folder: Path) -> Receiver:
    """The input pin of the written library with the smallest max_transition."""
    found = []
    for path, name in written_cells(folder):
        inputs, output = pins(read_cell(path, name))
        for pin in inputs:
            found.append(Receiver(name, pin.args[0], [other.args[0] for other in inputs if other is not pin],
                                  output.args[0], (pin.number("rise_capacitance"), pin.number("fall_capacitance")),
                                  pin.number("max_transition")))
    return min(found, key=lambda receiver: (receiver.limit, receiver.cell, receiver.pin))


def receiving_design(cell: str, inputs: list[str], output: str, receiver: Receiver) -> str:
    ports = [f"i_{port}" for port in inputs] + ["net"] + [f"r_{port}" for port in receiver.others] + ["z"]
    connections = ", ".join(f".{port}(i_{port})" for port in inputs) + f", .{output}(net)"
    receiving = ", ".join([f".{receiver.pin}(net)"] + [f".{port}(r_{port})" for port in receiver.others]
                          + [f".{receiver.output}(z)"])
    return (f"module top ({', '.join(ports)});\n"
            + "".join(f"  input i_{port};\n" for port in inputs)
            + "".join(f"  input r_{port};\n" for port in receiver.others)
            + "  output net;\n  output z;\n"
            + f"  {cell} {INSTANCE} ({connections});\n"
            + f"  {receiver.cell} {RECEIVER} ({receiving});\n"
            + "endmodule\n")


def check_receiver(folder: Path, cell: str, share: float, run_dir: Path) -> tuple[dict, object, Receiver]:
    """Every input of the cell at its largest slew, its output net at max_capacitance times (1 + share)
    including the receiving pin, which is counted at its larger capacitance under the limit and its smaller
    one over it."""
    inputs, output = pins(read_cell(folder / f"{cell}.lib", cell))
    receiver = tightest_input(folder)
    pin_capacitance = max(receiver.capacitance) if share < 0 else min(receiver.capacitance)
    load = output.number("max_capacitance") * (1 + share) - pin_capacitance
    (run_dir / "top.v").write_text(receiving_design(cell, [pin.args[0] for pin in inputs], output.args[0],
                                                    receiver))
    slews = "".join(f"set_input_transition {pin.number('max_transition'):.9g} [get_ports i_{pin.args[0]}]\n"
                    for pin in inputs)
    slews += "".join(f"set_input_transition {receiver.limit:.9g} [get_ports r_{port}]\n" for port in receiver.others)
    script = run_dir / "receiver.tcl"
    script.write_text("".join(f"read_liberty {path}\n" for path, _ in written_cells(folder))
                      + "read_verilog top.v\nlink_design top\n" + slews
                      + f"set_load {load:.9g} [get_ports net]\n"
                      + "report_check_types -max_slew -max_capacitance -violators -digits 4\n")
    return run_check_types(script, run_dir), output, receiver


def committed_cells():
    return [name for _, name in written_cells(COMMITTED.parent)]


@pytest.mark.spice
@pytest.mark.parametrize("cell", committed_cells())
def test_load_just_under_max_capacitance_passes_the_receiver(cell, tmp_path):
    report, _, _ = check_receiver(COMMITTED.parent, cell, -SHARE, tmp_path)
    assert report == {}


@pytest.mark.spice
@pytest.mark.parametrize("cell", committed_cells())
def test_load_just_over_max_capacitance_flags_the_receiver_or_the_output(cell, tmp_path):
    report, output, receiver = check_receiver(COMMITTED.parent, cell, SHARE, tmp_path)
    slews = report.get("max slew", {})
    if output.number("max_transition") < receiver.limit * (1 - 1e-9):
        # Capped at the last load index, where the slew is still short of the default. OpenSTA's violators
        # list leaves out a max_capacitance overload of under about 1 fF, so the output's own slew limit is
        # what shows here.
        assert f"{INSTANCE}/{output.args[0]}" in slews
        assert f"{RECEIVER}/{receiver.pin}" not in slews
        return
    assert f"{RECEIVER}/{receiver.pin}" in slews
    limit, slew, _ = slews[f"{RECEIVER}/{receiver.pin}"]
    assert limit == pytest.approx(receiver.limit, abs=1e-4) and slew > limit


# WRITTEN LIMITS FROM THE TABLES

def test_buf_8_limit_lies_inside_its_kit_index():
    from ipolate.characterise.characterisation import output_limits
    cell = read_cell(COMMITTED, CELL)
    output = cell.group("pin", "X")
    transitions = [table_from_group(table) for timing in output.groups_of("timing") for table in timing.groups
                   if table.kind.endswith("_transition")]
    default = read_header(COMMITTED).number("default_max_transition")
    capacitance, transition = output_limits(transitions, default, f"{CELL} pin X")
    assert min(table.index_2[-1] for table in transitions) == 5.0
    assert 0.5 < capacitance < 5.0
    assert output.number("max_capacitance") == pytest.approx(capacitance, rel=1e-9)
    assert output.number("max_transition") == pytest.approx(transition, rel=1e-9) == default


@pytest.mark.spice
def test_buf_8_slew_at_max_capacitance_against_ngspice(tmp_path):
    """A second simulation of the written limit: at the largest input slew into max_capacitance the slower
    output edge takes default_max_transition, within the arc bound."""
    from ipolate.characterise.characterisation import Characterisation, arc_bound, point_key
    output = read_cell(COMMITTED, CELL).group("pin", "X")
    load = output.number("max_capacitance")
    slew = read_cell(COMMITTED, CELL).group("pin", "A").number("max_transition")
    run = Characterisation([CELL], CORNER, tmp_path)
    run.run_dir.mkdir(parents=True, exist_ok=True)
    plan = run.plans[CELL]
    run.simulate({(CELL, number, 0): [(slew, load, 0)] for number in range(len(plan.arcs))}, "buf_8 limit")
    transitions = {arc.output_edge: run.results[point_key(CELL, arc.group, 0, arc.input_edge, slew, load)].transition
                   / run.time_unit for arc in plan.arcs}
    print(f"buf_8 at {slew} ns into {load} pF: rise {transitions['rise']:.4f} ns, fall {transitions['fall']:.4f} ns")
    slowest = max(transitions.values())
    written = output.number("max_transition")
    assert abs(slowest - written) <= arc_bound(slowest, run.time_unit)
