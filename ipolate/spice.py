import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ERROR_LINE = re.compile(r"^\s*(error|fatal)|\berror\b.*:|simulation\(s\) aborted|timestep too small|"
                        r"no such (vector|node|device)|singular matrix|could not find", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass
class RunResult:
    log: Path
    cpu_seconds: float
    wall_seconds: float


def run_ngspice(deck, cwd=None):
    deck = Path(deck).resolve()
    cwd = Path(cwd).resolve() if cwd else deck.parent
    log = cwd / (deck.stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        completed = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=cwd,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = log.read_text(errors="replace") if log.exists() else ""
    text += completed.stdout or ""
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if completed.returncode != 0 or errors:
        detail = "; ".join(errors[:5]) or f"exit code {completed.returncode}"
        raise SpiceError(f"ngspice failed on {deck}: {detail}")
    return RunResult(log, cpu, wall)


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"raw file missing: {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    ascii_marker = data.find(b"Values:\n")
    if marker < 0 and ascii_marker < 0:
        raise SpiceError(f"{path}: no Binary: or Values: section, not an ngspice raw file")
    if marker >= 0 and ascii_marker >= 0:
        marker, ascii_marker = (marker, -1) if marker < ascii_marker else (-1, ascii_marker)
    head = data[:max(marker, ascii_marker)].decode(errors="replace")

    try:
        variables = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
        listing = head.split("Variables:\n", 1)[1].strip().splitlines()
        names = [line.split()[1].lower() for line in listing[:variables]]
    except (AttributeError, IndexError) as error:
        raise SpiceError(f"{path}: garbled raw header") from error
    flags = re.search(r"^Flags:(.*)$", head, re.MULTILINE)
    if flags is None:
        raise SpiceError(f"{path}: garbled raw header, no Flags line")
    if "complex" in flags.group(1):
        raise SpiceError(f"{path}: complex data is not a transient result")
    if len(names) != variables or points < 2:
        raise SpiceError(f"{path}: header lists {len(names)} of {variables} variables, {points} points")

    if marker >= 0:
        body = data[marker + len(b"Binary:\n"):]
        if len(body) != 8 * variables * points:
            raise SpiceError(f"{path}: {len(body)} bytes of data, expected {8 * variables * points}")
        table = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    else:
        numbers = data[ascii_marker + len(b"Values:\n"):].split()
        try:
            values = [float(token) for index, token in enumerate(numbers) if index % (variables + 1)]
            table = np.array(values).reshape(points, variables)
        except ValueError as error:
            raise SpiceError(f"{path}: garbled ASCII values") from error
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{path}: data holds NaN or infinity")
    return {name: table[:, index].copy() for index, name in enumerate(names)}
