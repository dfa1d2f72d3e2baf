import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import runs
from ..kit import Corner
from ..liberty.merge import MERGED, corner_files, write_merged
from ..liberty.read import LibertyError, read_library
from ..project import checkout
from . import sta

DESIGN = Path("tests") / "cases" / "comparator8.v"
TOP = "comparator8"
MAPPED = Path("build") / "mapped"
TIMEOUT = 300               # s, for each Yosys run
SAT_TIMEOUT = 120           # s, after which the proof is undecided

# Yosys's default ABC script runs scorr, which says this of every design without flip-flops.
# It is let through; every other warning of Yosys or ABC fails the run.
NOTICES = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',)


class MappingError(RuntimeError):
    pass


class ProofFailed(MappingError):
    pass


# NETLIST

_NAME = r"(?:\\\S+|[A-Za-z_][\w$]*)"
_MODULE = re.compile(rf"^module ({_NAME}) ?\(([^()]*)\)$")
_DECLARATION = re.compile(rf"^(input|output|inout|wire) (?:\[(\d+):(\d+)\] )?({_NAME}(?: ?, ?{_NAME})*)$")
_ASSIGN = re.compile(r"^assign [^=]+ = [^=]+$")
_INSTANCE = re.compile(rf"^({_NAME}) ({_NAME}) ?\((.*)\)$")
_CONNECTIONS = re.compile(rf"^(?: ?\.{_NAME} ?\([^()]*\) ?,)* ?\.{_NAME} ?\([^()]*\) ?$")


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    line: int


@dataclass
class Module:
    name: str
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    instances: list = field(default_factory=list)


def _plain(name):
    return name[1:] if name.startswith("\\") else name


def _statements(text):
    """(line, statement) in order, with comments blanked and blanks squeezed; endmodule is a statement."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", lambda match: re.sub(r"[^\n]", " ", match.group()), text, flags=re.S)
    line, start = 1, 0
    for match in re.finditer(r";|\bendmodule\b", text):
        chunk = text[start:match.start()]
        if match.group() == "endmodule":
            if chunk.strip():
                break
            chunk = "endmodule"
        leading = len(chunk) - len(chunk.lstrip())
        first = line + chunk.count("\n", 0, leading)
        if chunk.strip():
            yield first, " ".join(chunk.split())
        line += text.count("\n", start, match.end())
        start = match.end()
    rest = text[start:]
    if rest.strip():
        yield line + rest.count("\n", 0, len(rest) - len(rest.lstrip())), " ".join(rest.split())


def read_netlist(path):
    """Modules of a structural netlist as write_verilog -noattr -noexpr writes it. Anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{path}: netlist is missing")
    modules, module = [], None
    for line, statement in _statements(path.read_text()):
        def fail(problem):
            raise MappingError(f"{path} line {line}: {problem}: {statement[:80]}")

        if module is None:
            match = _MODULE.match(statement)
            if match is None:
                fail("expected a module")
            module = Module(_plain(match.group(1)))
            continue
        if statement == "endmodule":
            modules.append(module)
            module = None
            continue
        declaration = _DECLARATION.match(statement)
        if declaration:
            kind, _, _, names = declaration.groups()
            names = [_plain(name.strip()) for name in names.split(",")]
            if kind == "input":
                module.inputs += names
            elif kind in ("output", "inout"):
                module.outputs += names
            continue
        if _ASSIGN.match(statement):
            continue
        instance = _INSTANCE.match(statement)
        if instance is None or not _CONNECTIONS.match(instance.group(3)):
            fail("statement not understood")
        module.instances.append(Instance(_plain(instance.group(1)), _plain(instance.group(2)), line))
    if module is not None:
        raise MappingError(f"{path}: module {module.name} has no endmodule")
    if not modules:
        raise MappingError(f"{path}: holds no module")
    return modules


def _cell_instances(modules):
    defined = {module.name for module in modules}
    return [instance for module in modules for instance in module.instances if instance.cell not in defined]


def cell_uses(path):
    """Instances of each cell, leaving out instances of modules that the netlist itself defines."""
    return Counter(instance.cell for instance in _cell_instances(read_netlist(path)))


def unknown_cell(path, cells):
    """The first instance of a cell that is neither in cells nor a module of the netlist, or None."""
    cells = set(cells)
    for instance in _cell_instances(read_netlist(path)):
        if instance.cell not in cells:
            return instance
    return None


def check_cells(path, cells, library):
    instance = unknown_cell(path, cells)
    if instance is not None:
        raise MappingError(f"{path} line {instance.line}: instance {instance.name} is of cell {instance.cell}, "
                           f"which {library} does not hold")


def library_cells(path):
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{path}: Liberty file is missing")
    try:
        cells = {cell.args[0] for cell in read_library(path).groups_of("cell") if cell.args}
    except LibertyError as error:
        raise MappingError(str(error)) from None
    if not cells:
        raise MappingError(f"{path}: holds no cell")
    return cells


# YOSYS OUTPUT

class _Lines(sta._Lines):
    def __init__(self, text, what):
        super().__init__(text)
        self.what = what

    def fail(self, problem):
        if self.index < len(self.lines):
            raise MappingError(f"{self.what} line {self.index + 1}: {problem}: {self.lines[self.index].strip()!r}")
        raise MappingError(f"{self.what} ends early: {problem}")


    def rest(self, pattern=re.compile(r"^\s*$")):
        while self.peek() is not None:
            if not pattern.match(self.peek()):
                self.fail("line not understood")
            self.index += 1


_AREA = r"\d+\.\d+"
_STAT = re.compile(r"^\d+\. Printing statistics\.$")
_STAT_TOP = re.compile(r"^=== (\S+) ===$")
_COUNT_HEAD = re.compile(r"^\s+\+-+Local Count, excluding submodules\.$")
_AREA_HEAD = re.compile(r"^\s+\|\s+\+-Local Area, excluding submodules\.$")
_HEAD_END = re.compile(r"^\s+\|\s+\|\s*$")
_WIRES = re.compile(r"^\s+\d+\s+-\s+(?:wires|wire bits|public wires|public wire bits|ports|port bits)$")
_CELLS = re.compile(rf"^\s+(\d+)\s+({_AREA})\s+cells$")
_CELL = re.compile(rf"^\s+(\d+)\s+({_AREA})\s+(\S+)$")
_NO_AREA = re.compile(r"^\s+(\d+)\s+(\S+)$")
_CHIP = re.compile(rf"^\s+Chip area for module '\\?(\S+)': ({_AREA})$")
_SEQUENTIAL = re.compile(rf"^\s+of which used for sequential elements: ({_AREA}) \(({_AREA})%\)$")


@dataclass
class Use:
    count: int
    area: float


@dataclass
class Stat:
    uses: dict                  # cell: Use
    count: int
    area: float


def parse_stat(text, top):
    """Count and area of each cell from stat -liberty on a flat design; a cell without an area fails."""
    lines = _Lines(text, "stat")
    lines.skip_blank()
    lines.take(_STAT, "Printing statistics")
    lines.skip_blank()
    found = lines.take(_STAT_TOP, f"=== {top} ===").group(1)
    if found != top:
        lines.index -= 1
        lines.fail(f"expected module {top}")
    lines.skip_blank()
    lines.take(_COUNT_HEAD, "the count column")
    lines.take(_AREA_HEAD, "the area column, which stat gives only with -liberty")
    lines.take(_HEAD_END, "the end of the column heads")
    while lines.peek() is not None and _WIRES.match(lines.peek()):
        lines.index += 1
    total = lines.take(_CELLS, "the number of cells and their area")
    uses = {}
    while lines.peek() is not None and lines.peek().strip():
        bare = _NO_AREA.match(lines.peek())
        if bare:
            raise MappingError(f"stat: {bare.group(1)} cells {bare.group(2)} have no area in the library, so ABC "
                               "left them unmapped")
        count, area, cell = lines.take(_CELL, "a cell with its count and area").groups()
        if cell in uses:
            lines.index -= 1
            lines.fail(f"cell {cell} is listed twice")
        uses[cell] = Use(int(count), float(area))
    lines.skip_blank()
    chip = lines.take(_CHIP, "the chip area")
    lines.take(_SEQUENTIAL, "the sequential area")
    lines.rest()

    count, area = int(total.group(1)), float(total.group(2))
    if not uses:
        raise MappingError(f"stat: module {top} has no cells")
    if sum(use.count for use in uses.values()) != count:
        raise MappingError(f"stat: the cells add up to {sum(use.count for use in uses.values())}, "
                           f"the total says {count}")
    # Areas are printed to 0.001, the chip area to 0.000001
    if abs(sum(use.area for use in uses.values()) - area) > 0.0005 * (len(uses) + 1) \
            or abs(float(chip.group(2)) - area) > 0.0005:
        raise MappingError(f"stat: the cell areas do not add up to the area of {top}")
    return Stat(uses, count, float(chip.group(2)))


_SAT = re.compile(r"^\d+\. Executing SAT pass \(solving SAT problems in the circuit\)\.$")
_SOLVER = re.compile(r"^Using SAT solver `\w+`\.$")
_SETUP = re.compile(r"^Setting up SAT problem:$")
_CONSTRAINT = re.compile(r"^Final constraint equation: \{ \} = \{ \}$")
_IMPORTED = re.compile(r"^Imported (\d+) cells to SAT database\.$")
_ASSERT = re.compile(r"^Import proof for assert: \S+ when 1'1\.$")
_SHOW = re.compile(r"^Import show expression: \\(\S+)$")
_SOLVING = re.compile(r"^Solving problem with (\d+) variables and (\d+) clauses\.\.$")
_VERDICT = re.compile(r"^SAT proof finished - (no model found: SUCCESS!|model found: FAIL!)$")
_BANNER = re.compile(r"^[ /$_|\\()<>^'`.,\-]+$")
_HEADING = re.compile(r"^\s+Signal Name\s+Dec\s+Hex\s+Bin$")
_RULE = re.compile(r"^\s+-+ -+ -+ -+$")
_VALUE = re.compile(r"^\s+\\(\S+)\s+(\S+)\s+(\S+)\s+([01xz-]+)$")
_VERIFY = re.compile(r"^ERROR: Called with -verify and proof did fail!$")


@dataclass
class Proof:
    proved: bool
    cells: int
    variables: int
    clauses: int
    model: dict = field(default_factory=dict)       # port: binary value, where the proof failed


def parse_sat(text, inputs):
    """The outcome of sat -verify -prove-asserts -show-ports on a miter of a design with these inputs."""
    lines = _Lines(text, "sat")
    lines.skip_blank()
    lines.take(_SAT, "Executing SAT pass")
    lines.take(_SOLVER, "the SAT solver")
    lines.skip_blank()
    lines.take(_SETUP, "Setting up SAT problem")
    lines.take(_CONSTRAINT, "an empty constraint")
    cells = int(lines.take(_IMPORTED, "the cells imported").group(1))
    lines.take(_ASSERT, "the miter's assert")
    shows = []
    while lines.peek() is not None and _SHOW.match(lines.peek()):
        shows.append(lines.take(_SHOW, "a port").group(1))
    wanted = sorted([f"in_{name}" for name in inputs] + ["trigger"])
    if sorted(shows) != wanted:
        lines.fail(f"the miter shows {', '.join(sorted(shows)) or 'no port'}, expected {', '.join(wanted)}")
    lines.skip_blank()
    variables, clauses = (int(value) for value in lines.take(_SOLVING, "the problem size").groups())
    proved = lines.take(_VERDICT, "the verdict").group(1).endswith("SUCCESS!")
    if cells == 0:
        raise MappingError("sat: the miter holds no cells")

    lines.skip_blank()
    lines.take(_BANNER, "the verdict's banner")
    while lines.peek() is not None and lines.peek().strip() and _BANNER.match(lines.peek()):
        lines.index += 1
    if proved:
        lines.rest()
        return Proof(True, cells, variables, clauses)

    lines.skip_blank()
    lines.take(_HEADING, "the model's heading")
    lines.take(_RULE, "the model's rule")
    model = {}
    while lines.peek() is not None and lines.peek().strip():
        name, _, _, value = lines.take(_VALUE, "a port of the model").groups()
        model[name] = value
    if set(model) != set(wanted):
        lines.fail("the model does not give every port")
    lines.skip_blank()
    lines.take(_VERIFY, "the error of -verify")
    lines.rest()
    return Proof(False, cells, variables, clauses, model)


def check_log(text, log):
    """Every warning or error in a finished Yosys log fails, but for NOTICES."""
    for line in text.splitlines():
        if re.match(r"^(ABC: )?(warning|error)\b", line.strip(), re.IGNORECASE) and line.strip() not in NOTICES:
            raise MappingError(f"yosys: {line.strip()} (log {log})")


# RUNS

@dataclass
class Result:
    code: int
    stdout: str
    stderr: str
    log: Path


def run_yosys(script, folder, log_name):
    """Yosys on a script in folder, with its temporary files, ABC's among them, kept there too."""
    folder = Path(folder)
    temporary = folder / "tmp"
    temporary.mkdir(exist_ok=True)
    environment = dict(os.environ, TMPDIR=str(temporary.resolve()))
    try:
        completed = subprocess.run(["yosys", "-s", script], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise MappingError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MappingError(f"yosys did not finish {script} within {TIMEOUT} s") from None
    log = folder / log_name
    log.write_text(completed.stdout + (f"\n--- stderr\n{completed.stderr}" if completed.stderr else ""))
    return Result(completed.returncode, completed.stdout, completed.stderr, log)


def stopped(result, what):
    """One line for a Yosys run that failed: the reasons given on stderr, or Yosys's error lines."""
    reasons = [line.strip() for line in result.stderr.splitlines()
               if line.strip() and not line.startswith(("Warning:", "** "))]
    reasons += [line.strip() for line in result.stdout.splitlines() if line.startswith(("ERROR:", "ABC: Error:"))]
    detail = "; ".join(dict.fromkeys(reasons)) or "no reason given"
    return MappingError(f"{what}: yosys ended with exit code {result.code}: {detail} (log {result.log})")


def _copy_in(path, folder, name=None):
    """The file's name in folder, after copying it there unless it is there already."""
    if Path(path).resolve().parent == Path(folder).resolve():
        return Path(path).name
    target = Path(folder) / (name or Path(path).name)
    shutil.copyfile(path, target)
    return target.name


def map_design(design, top, library, folder):
    """The design mapped on the library by Yosys and ABC: the netlist written and the cells it uses."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = _copy_in(design, folder)
    lib = _copy_in(library, folder, "library.lib")
    netlist = folder / f"{top}_mapped.v"
    script = folder / "map.ys"
    script.write_text("\n".join([
        f"read_verilog {rtl}",
        f"read_liberty -lib {lib}",
        f"synth -flatten -top {top}",
        f"abc -liberty {lib}",
        "opt_clean",
        f"tee -o map_stat.txt stat -liberty {lib}",
        f"write_verilog -noattr -noexpr {netlist.name}",
        ""]))
    result = run_yosys(script.name, folder, "map.log")
    if result.code != 0:
        raise stopped(result, f"mapping {top} on {library}")
    if result.stderr.strip():
        raise MappingError(f"yosys wrote to stderr: {result.stderr.strip().splitlines()[0]} (log {result.log})")
    check_log(result.stdout, result.log)

    stat = folder / "map_stat.txt"
    if not stat.is_file():
        raise MappingError(f"yosys wrote no {stat} (log {result.log})")
    try:
        counts = parse_stat(stat.read_text(), top)
    except MappingError as error:
        raise MappingError(f"{error} ({stat})") from None
    check_cells(netlist, library_cells(library), library)
    if cell_uses(netlist) != Counter({cell: use.count for cell, use in counts.uses.items()}):
        raise MappingError(f"{netlist} holds other cells than stat counts in {stat}")
    return netlist, counts


def prove(design, top, netlist, library, folder):
    """The mapped netlist proved equal to the RTL by SAT on a miter, each cell built from its Liberty function.

    The kit's Verilog models are not used because they build mux2i and other cells from UDP tables, which
    Yosys does not read, so the proof holds for the functions our Liberty states, the ones ABC mapped with."""
    folder = Path(folder)
    gate = next((module for module in read_netlist(netlist) if module.name == top), None)
    if gate is None:
        raise MappingError(f"{netlist}: no module {top}")
    check_cells(netlist, library_cells(library), library)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = _copy_in(design, folder)
    lib = _copy_in(library, folder, "library.lib")
    mapped = _copy_in(netlist, folder, f"{top}_gate.v")
    script = folder / "proof.ys"
    script.write_text("\n".join([
        f"read_verilog {rtl}",
        "proc",
        f"rename {top} gold",
        f"read_liberty {lib}",
        f"read_verilog {mapped}",
        f"rename {top} gate",
        "miter -equiv -flatten -make_assert gold gate miter",
        "hierarchy -top miter",
        f"tee -o proof_sat.txt sat -timeout {SAT_TIMEOUT} -verify -prove-asserts -show-ports miter",
        ""]))
    result = run_yosys(script.name, folder, "proof.log")
    sat = folder / "proof_sat.txt"
    if result.code != 0:
        if sat.is_file() and "model found: FAIL!" in sat.read_text():
            proof = parse_sat(sat.read_text(), gate.inputs)
            shown = ", ".join(f"{name[3:]}={value}" for name, value in sorted(proof.model.items())
                              if name.startswith("in_"))
            raise ProofFailed(f"{netlist} differs from {design} at {shown} (log {result.log})")
        raise stopped(result, f"proving {netlist} against {design}")
    if result.stderr.strip():
        raise MappingError(f"yosys wrote to stderr: {result.stderr.strip().splitlines()[0]} (log {result.log})")
    check_log(result.stdout, result.log)
    if not sat.is_file():
        raise MappingError(f"yosys wrote no {sat} (log {result.log})")
    try:
        proof = parse_sat(sat.read_text(), gate.inputs)
    except MappingError as error:
        raise MappingError(f"{error} ({sat})") from None
    if not proof.proved:
        raise ProofFailed(f"{netlist} differs from {design} (log {result.log})")
    return proof


def table(counts, cells):
    uses = counts.uses
    width = max(len(cell) for cell in cells | set(uses))
    lines = [f"{'cell':<{width}} {'count':>6} {'area':>9}"]
    for cell in sorted(uses):
        lines.append(f"{cell:<{width}} {uses[cell].count:>6} {uses[cell].area:>9.3f}")
    lines.append(f"{'total':<{width}} {counts.count:>6} {counts.area:>9.3f}")
    unused = sorted(cells - set(uses))
    if unused:
        lines.append(f"not used: {', '.join(unused)}")
    return "\n".join(lines)


# COMMAND

def main(corner, lib=None, design=DESIGN, top=TOP):
    checkout()
    Corner.from_name(corner)
    if not Path(design).is_file():
        raise MappingError(f"{design}: design is missing")
    if shutil.which("yosys") is None:
        raise MappingError("yosys is not on PATH")
    if lib is None:
        library = write_merged(corner_files(corner), MERGED / f"{corner}.lib", corner)
    else:
        library = Path(lib)
    cells = library_cells(library)

    # A failed run leaves no netlist in build/mapped, so that nothing downstream times an old one.
    target = MAPPED / f"{top}.v"
    target.unlink(missing_ok=True)

    run_id, folder = runs.new_run("map")
    print(f"run {run_id}: {top} on {library} ({len(cells)} cells)")
    with runs.guarded(folder):
        netlist, counts = map_design(design, top, library, folder)
        proof = prove(design, top, netlist, library, folder)
        runs.write_manifest(folder, {"run": run_id, "design": str(design), "top": top, "library": str(library),
                                     "cells": {cell: use.count for cell, use in sorted(counts.uses.items())},
                                     "proof": {"proved": proof.proved, "cells": proof.cells,
                                               "variables": proof.variables, "clauses": proof.clauses}})

    print(table(counts, cells))
    print(f"proved equal to {design} by SAT on a miter of {proof.cells} cells ({proof.variables} variables, "
          f"{proof.clauses} clauses): no input tells them apart")
    MAPPED.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist, target)
    print(f"wrote {target}, top module {top}")
    return 0
