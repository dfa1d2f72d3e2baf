import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..kit import Kit, KitError
from ..project import checkout

SCRIPT = Path(__file__).resolve().parent.parent / "tcl" / "extract.tcl"
EXTRACTED = Path("build") / "extracted"
LABEL = re.compile(r"^[fr]?label\s.*\s(\S+)\s*$")
PORT = re.compile(r"^port\s+(\d+)\b")
MAGIC_ERROR = re.compile(r"^\s*error\b|error parsing|extract\.tcl:", re.IGNORECASE)
TRANSISTOR = re.compile(r"^[XM]\S*\s.*\bsky130_fd_pr__[np]fet", re.IGNORECASE)
CAPACITOR = re.compile(r"^C\S*\s", re.IGNORECASE)


class ExtractError(RuntimeError):
    pass


def layout_ports(layout):
    ports = {}
    label = None
    for line in Path(layout).read_text(errors="replace").splitlines():
        match = PORT.match(line)
        if match and label:
            ports.setdefault(label, int(match.group(1)))
        found = LABEL.match(line)
        label = found.group(1) if found else None
    if not ports:
        raise ExtractError(f"{layout} declares no ports")
    return sorted(ports, key=ports.get)


def subckt_body(netlist, cell):
    lines = []
    for line in Path(netlist).read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    header = None
    body = []
    for line in lines:
        words = line.split()
        if header is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                header = words[2:]
            continue
        if words and words[0].lower() == ".ends":
            return header, body
        body.append(line)
    if header is None:
        raise ExtractError(f"{netlist} holds no .subckt {cell}")
    raise ExtractError(f"{netlist}: .subckt {cell} has no .ends")


def check_netlist(netlist, cell, ports):
    found, body = subckt_body(netlist, cell)
    if found != ports:
        raise ExtractError(f"{netlist}: .subckt {cell} ports {' '.join(found)} differ from the layout's "
                           f"{' '.join(ports)}")
    transistors = sum(1 for line in body if TRANSISTOR.match(line))
    if transistors == 0:
        raise ExtractError(f"{netlist}: .subckt {cell} holds no transistor")
    return transistors, sum(1 for line in body if CAPACITOR.match(line))


def extract(cell, out_dir=None, kit=None):
    kit = kit or Kit()
    cell = kit.full_name(cell)
    try:
        layout = kit.layout(cell)
        magicrc = kit.magicrc()
    except KitError as error:
        raise ExtractError(f"cannot extract {cell}: {error}") from error
    ports = layout_ports(layout)

    out_dir = Path(out_dir).resolve() if out_dir else checkout() / EXTRACTED
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{cell}.spice"
    log = out_dir / f"{cell}.magic.log"
    netlist.unlink(missing_ok=True)

    # Magic leaves a failed script at the prompt and exits 0 on end of input, so the log is read too
    environment = dict(os.environ, IPOLATE_CELL=cell, IPOLATE_OUT=str(out_dir), IPOLATE_LAYOUT=str(layout))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)]
    try:
        completed = subprocess.run(command, cwd=out_dir, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise ExtractError("magic is not on PATH") from error
    log.write_text(completed.stdout)
    errors = [line.strip() for line in completed.stdout.splitlines() if MAGIC_ERROR.search(line)]
    if completed.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {completed.returncode}"
        raise ExtractError(f"Magic failed on {cell}: {detail} (log {log})")
    if not netlist.is_file():
        raise ExtractError(f"Magic wrote no netlist for {cell} (log {log})")

    check_netlist(netlist, cell, ports)
    return netlist


def extract_all(cells, out_dir=None, workers=2, kit=None):
    kit = kit or Kit()
    if not cells:
        raise ExtractError("no cell to extract")
    kit.magicrc()
    for cell in cells:
        try:
            kit.layout(kit.full_name(cell))
        except KitError as error:
            raise ExtractError(f"cannot extract {cell}: {error}") from None
    out_dir = out_dir or checkout() / EXTRACTED
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {cell: pool.submit(extract, cell, out_dir, kit) for cell in cells}
    netlists = []
    failures = []
    for cell, future in futures.items():
        try:
            netlists.append(future.result())
        except ExtractError as error:
            failures.append(str(error))
    if failures:
        raise ExtractError(f"{len(failures)} of {len(futures)} extractions failed: " + " | ".join(failures))
    return netlists
