import os
import re
import tempfile
from functools import lru_cache
from pathlib import Path

from ..kit import Corner
from ..project import checkout

FOLDER = Path("build") / "models"
DEVICE_PREFIX = "sky130_fd_pr__"
KEPT = re.compile(r"continuous/(parameters_\w+|models_global|models_fet)\.spice")
REQUIRED = ("continuous/models_global.spice", "continuous/models_fet.spice")
LEFT_OUT = re.compile(r"continuous/models_(bjt|diodes|resistors|capacitors)\.spice|(corners|rescap)/\S+")

# Kit section lines
SECTION_START = re.compile(r"\.lib\s+(\S+)", re.IGNORECASE)
SECTION_END = re.compile(r"\.endl(\s+(\S+))?", re.IGNORECASE)
INCLUDE = re.compile(r"\.inc(lude)?\s+(\"([^\"]+)\"|'([^']+)'|(\S+))", re.IGNORECASE)
PARAM = re.compile(r"\.param\b.*", re.IGNORECASE)
DEFINITION = re.compile(r"^\s*\.(subckt|model)\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class CornerModelError(RuntimeError):
    pass


# KIT SECTION

def section_lines(library, process):
    """(line number, text) of every line between `.lib PROCESS` and its `.endl`."""
    try:
        lines = Path(library).read_text(errors="replace").splitlines()
    except OSError as error:
        raise CornerModelError(f"{library}: cannot read the model library: {error.strerror}") from None
    start = None
    for number, line in enumerate(lines, 1):
        found = SECTION_START.fullmatch(line.strip())
        if start is None:
            if found and found.group(1).lower() == process.lower():
                start = number
            continue
        if found:
            raise CornerModelError(f"{library}:{number}: section {process} opened at line {start} has no .endl "
                                   f"before section {found.group(1)}")
        ended = SECTION_END.fullmatch(line.strip())
        if ended:
            if ended.group(2) and ended.group(2).lower() != process.lower():
                raise CornerModelError(f"{library}:{number}: .endl {ended.group(2)} closes section {process}")
            return lines[start:number - 1], start
    if start is None:
        raise CornerModelError(f"{library}: no section .lib {process}")
    raise CornerModelError(f"{library}:{start}: section {process} has no .endl")


def kept_lines(library, process):
    """The section's .param lines and kept includes, in the kit's order, includes as absolute paths."""
    library = Path(library).resolve()
    lines, start = section_lines(library, process)
    kept, included, previous = [], set(), None
    for number, line in enumerate(lines, start + 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and previous == "param":
            kept.append(text)
            continue
        if PARAM.fullmatch(text):
            kept.append(text)
            previous = "param"
            continue
        previous = None
        found = INCLUDE.fullmatch(text)
        if not found:
            raise CornerModelError(f"{library}:{number}: line not understood in section {process}: {text}")
        name = next(group for group in found.groups()[2:] if group)
        if LEFT_OUT.fullmatch(name):
            continue
        if not KEPT.fullmatch(name):
            raise CornerModelError(f"{library}:{number}: include {name} is neither kept nor known to be unused "
                                   "by the standard cells")
        path = (library.parent / name).resolve()
        if not path.is_file():
            raise CornerModelError(f"{library}:{number}: included file {path} does not exist")
        kept.append(f'.include "{path}"')
        included.add(name)
    missing = [name for name in REQUIRED if name not in included]
    if missing:
        raise CornerModelError(f"{library}:{start}: section {process} includes no {' and no '.join(missing)}")
    return kept


def model_text(library, corner):
    lines = kept_lines(library, corner.process)
    title = f"* {corner.name}: written by ipolate models from {Path(library).resolve()} section {corner.process}"
    return "\n".join([title, *lines]) + "\n"


def write_if_changed(path, text):
    """Temporary file and rename, so that a run reading the file never sees half of it."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


# DEFINED DEVICES

# Size and modification time are part of the cache key, so that a changed file is read again
@lru_cache(maxsize=None)
def _names_in(path, size, modified):
    text = Path(path).read_text(errors="replace")
    return frozenset(name.lower() for _, name in DEFINITION.findall(text))


def names_in(path):
    path = Path(path).resolve()
    try:
        status = path.stat()
    except OSError as error:
        raise CornerModelError(f"{path}: cannot read the model file: {error.strerror}") from None
    return _names_in(str(path), status.st_size, status.st_mtime_ns)


def defined_names(model_file):
    """Lower-case subcircuit and model names the model file and its includes define."""
    model_file = Path(model_file).resolve()
    names = set(names_in(model_file))
    for number, line in enumerate(model_file.read_text().splitlines(), 1):
        found = INCLUDE.fullmatch(line.strip())
        if found:
            included = model_file.parent / next(group for group in found.groups()[2:] if group)
            if not included.is_file():
                raise CornerModelError(f"{model_file}:{number}: included file {included} does not exist")
            names |= names_in(included)
    return frozenset(names)


def instantiated_devices(netlist):
    """{device: first line number} of every kit device an X or M line of the netlist instantiates."""
    try:
        lines = Path(netlist).read_text(errors="replace").splitlines()
    except OSError as error:
        raise CornerModelError(f"{netlist}: cannot read the netlist: {error.strerror}") from None

    # Continuation lines join the line they continue
    statements = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+") and statements:
            statements[-1][1] += " " + line[1:]
        else:
            statements.append([number, line])

    devices = {}
    for number, statement in statements:
        if statement[:1].lower() not in ("x", "m"):
            continue
        words = [word for word in re.sub(r"\s*=\s*", "=", statement).split()[1:] if "=" not in word]
        if words and words[-1].lower().startswith(DEVICE_PREFIX):
            devices.setdefault(words[-1], number)
    return devices


def check_devices(netlist, model_file):
    defined = defined_names(model_file)
    missing = [(device, number) for device, number in instantiated_devices(netlist).items()
               if device.lower() not in defined]
    if missing:
        listed = ", ".join(f"{device} (line {number})" for device, number in missing)
        raise CornerModelError(f"{netlist}: {listed} not defined in {model_file}")


# ENTRY

def ensure(kit, corner_name, netlists=(), folder=None):
    """The corner's model file, written when missing or stale, with every listed netlist's devices defined."""
    corner = Corner.from_name(corner_name)
    library = kit.models()
    folder = Path(folder).resolve() if folder else checkout() / FOLDER
    path = write_if_changed(folder / f"{corner.name}.spice", model_text(library, corner))
    for netlist in netlists:
        check_devices(netlist, path)
    return path
