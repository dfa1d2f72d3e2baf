import re
import tomllib
from pathlib import Path

from . import files
from .pending import ROW
from .project import CONFIG

PENDING = Path("signoff/pending")
REBUILT = re.compile(r"^\[\[rebuilt\]\]\n(?:[a-z_]+ *= *\"[^\"\n]*\"\n)+", re.MULTILINE)
FIELD = re.compile(r"^([a-z_]+) *= *\"([^\"\n]*)\"$", re.MULTILINE)


class PublishError(ValueError):
    pass


def present_key(cell, corner):
    return f"ipolate:liberty:{cell}/{corner}/present"


def sample_key(cell, corner):
    return f"rebuilt:{cell}/{corner}"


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
