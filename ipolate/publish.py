import re
import tomllib
from pathlib import Path

from . import files
from .pending import ROW
from .project import CONFIG

PENDING = Path("signoff/pending")
REBUILT = re.compile(r"^\[\[rebuilt\]\]\n(?:[a-z_]+ *= *\"[^\"\n]*\"\n)+", re.MULTILINE)
FIELD = re.compile(r"^([a-z_]+) *= *\"([^\"\n]*)\"$", re.MULTILINE)
CORNER_TABLE = re.compile(r"^\[\[corner\]\]\n((?:[a-z_]+ *= *[^\n]*\n)*)", re.MULTILINE)
CORNER_NAME = re.compile(r'^name *= *"([^"\n]*)"$')
LIB_LINE = re.compile(r"^lib *=")


class PublishError(ValueError):
    pass


def present_key(cell, corner):
    return f"ipolate:liberty:{cell}/{corner}/present"


def sample_key(cell, corner):
    return f"rebuilt:{cell}/{corner}"


def corner_key(corner):
    return f"ipolate:liberty:{corner}/present"


def corner_lib(corner):
    return f"liberty/{corner}/*.lib"


# PENDING LIST

def pending_text(text, path, dropped, added):
    """The list with the rows of dropped keys taken out and added rows (key, reason) put at its end."""
    keep = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip() and not line.lstrip().startswith("#"):
            match = ROW.match(line.strip())
            if not match:
                raise PublishError(f"{path}:{number}: a row is a key and its reason: {line!r}")
            if match.group(1) in dropped or match.group(1) in dict(added):
                continue
        keep.append(line)
    while keep and not keep[-1].strip():
        keep.pop()
    width = max([len(line.split()[0]) for line in keep if line.strip() and not line.startswith("#")] + [0])
    keep += [f"{key:<{max(width, len(key) + 4)}}{reason}" for key, reason in added]
    return "\n".join(keep) + "\n"


def pending_keys(text):
    return {ROW.match(line.strip()).group(1) for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("#") and ROW.match(line.strip())}


# SAMPLE ENTRIES OF THE CONFIGURATION

def rebuilt_entries(text, path):
    """(committed, built) of each [[rebuilt]] table, in order, with its span in the text."""
    entries = []
    for match in REBUILT.finditer(text):
        fields = dict(FIELD.findall(match.group(0)))
        if set(fields) != {"committed", "built"}:
            raise PublishError(f"{path}: a [[rebuilt]] table holds {', '.join(sorted(fields))}, not committed "
                               "and built")
        entries.append((fields["committed"], fields["built"], match.span()))
    if len(entries) != text.count("[[rebuilt]]"):
        raise PublishError(f"{path}: a [[rebuilt]] table is not two quoted lines, committed and built")
    return entries


def rebuilt_text(text, path, managed, wanted):
    """Configuration with the [[rebuilt]] tables of managed built files replaced by those of wanted."""
    entries = rebuilt_entries(text, path)
    kept = {built for _, built, _ in entries if built not in managed}
    blocks = "".join(f'[[rebuilt]]\ncommitted = "{committed}"\nbuilt = "{built}"\n\n'
                     for committed, built in wanted if built not in kept)
    removed = [span for _, built, span in entries if built in managed]
    if removed:
        at = removed[0][0]
    elif entries:
        at = entries[-1][2][1] + (1 if text[entries[-1][2][1]:].startswith("\n") else 0)
    elif "\n# FAULTS\n" in text:
        at = text.index("\n# FAULTS\n") + 1
    elif "[[fault]]" in text:
        at = text.index("[[fault]]")
    else:
        at = len(text) + (0 if text.endswith("\n\n") or not text else 1)
        text += "" if text.endswith("\n\n") or not text else "\n"
    new = text
    for start, end in reversed(removed):
        new = new[:start] + new[end + (1 if new[end:end + 1] == "\n" else 0):]
    new = new[:at] + blocks + new[at:]
    try:
        tomllib.loads(new)
    except tomllib.TOMLDecodeError as error:
        raise PublishError(f"{path}: the [[rebuilt]] tables could not be rewritten ({error})") from None
    return new


# LIB LINES OF THE CONFIGURATION

def corner_tables(text, path):
    """(name, span, lines) of each [[corner]] table, whose lines must each be one key and its value."""
    tables = []
    for match in CORNER_TABLE.finditer(text):
        if text[match.end():] and text[match.end()] not in "\n[#":
            raise PublishError(f"{path}: a [[corner]] table is not made of one-line keys")
        lines = match.group(1).splitlines()
        names = [found.group(1) for found in map(CORNER_NAME.match, lines) if found]
        if len(names) != 1:
            raise PublishError(f"{path}: a [[corner]] table has {len(names)} name lines, not one")
        tables.append((names[0], match.span(), lines))
    if len(tables) != text.count("[[corner]]"):
        raise PublishError(f"{path}: a [[corner]] table is not made of one-line keys")
    return tables


def corner_lib_text(text, path, corner, written, order=()):
    """Configuration whose [[corner]] table of corner holds the lib line liberty/CORNER/*.lib where the corner
    is written, and no lib line where it is not. A table left with its name alone is removed, and a new one
    goes before the first table of a corner that comes after it in order."""
    tables = corner_tables(text, path)
    own = [table for table in tables if table[0] == corner]
    if len(own) > 1:
        raise PublishError(f"{path}: corner {corner} has {len(own)} [[corner]] tables")
    line = f'lib = ["{corner_lib(corner)}"]'
    if own:
        _, (start, end), lines = own[0]
        kept = [entry for entry in lines if not LIB_LINE.match(entry)]
        if written:
            at = next((k for k, entry in enumerate(lines) if LIB_LINE.match(entry)), len(lines))
            kept.insert(at, line)
        if len(kept) > 1:
            new = text[:start] + "[[corner]]\n" + "".join(entry + "\n" for entry in kept) + text[end:]
        else:
            new = text[:start] + text[end + (1 if text[end:end + 1] == "\n" else 0):]
    elif written:
        block = f'[[corner]]\nname = "{corner}"\n{line}\n\n'
        later = list(order)[list(order).index(corner) + 1:] if corner in order else []
        following = [table for table in tables if table[0] in later]
        if following:
            at = following[0][1][0]
        elif tables:
            at = tables[-1][1][1] + (1 if text[tables[-1][1][1]:].startswith("\n") else 0)
        else:
            header = re.search(r"^\[", text, re.MULTILINE)
            at = header.start() if header else len(text)
            if not header and text and not text.endswith("\n\n"):
                block = ("\n" if text.endswith("\n") else "\n\n") + block
        new = text[:at] + block + text[at:]
    else:
        new = text
    try:
        parsed = tomllib.loads(new)
    except tomllib.TOMLDecodeError as error:
        raise PublishError(f"{path}: the lib line of corner {corner} could not be rewritten ({error})") from None
    libs = [entry.get("lib") for entry in parsed.get("corner", []) if entry.get("name") == corner]
    if libs != ([[corner_lib(corner)]] if written else [None] * len(libs)):
        raise PublishError(f"{path}: corner {corner} reads {libs} after its lib line was rewritten")
    return new


# FINAL STEP

class Publication:
    """Files to replace and remove, applied together once every verdict is in."""

    def __init__(self):
        self.replace = {}
        self.remove = set()

    def write(self, target, text):
        self.replace[Path(target)] = text
        self.remove.discard(Path(target))

    def delete(self, target):
        self.remove.add(Path(target))
        self.replace.pop(Path(target), None)

    def changes(self):
        changed = [path for path, text in self.replace.items()
                   if not path.is_file() or path.read_text() != text]
        return sorted(changed) + sorted(path for path in self.remove if path.exists())

    def apply(self):
        for path, text in sorted(self.replace.items()):
            path.parent.mkdir(parents=True, exist_ok=True)
            files.replace(path, text)
        for path in sorted(self.remove):
            if path.exists():
                path.unlink()
