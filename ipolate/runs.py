import datetime
import json
import shutil
import subprocess
from contextlib import contextmanager
from pathlib import Path

from .project import checkout, refusal

RUNS = Path("build/runs")


def short_commit():
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        return out.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "nogit"


# RUNS is read at the call, not at import, so that tests can move it.
def runs_folder(root=None):
    if root is not None:
        return root
    checkout()
    return RUNS


def new_run(label, root=None):
    root = runs_folder(root)
    stem = f"{datetime.date.today():%Y%m%d}-{short_commit()}-{label}"
    counter = 1
    # A failed run's name stays taken, so that its folder in build/failed is never replaced
    while (Path(root) / f"{stem}-{counter}").exists() or (Path(root).parent / "failed" / f"{stem}-{counter}").exists():
        counter += 1
    folder = Path(root) / f"{stem}-{counter}"
    folder.mkdir(parents=True)
    return folder.name, folder


def remember(name, run_id, root=None):
    root = runs_folder(root)
    (Path(root) / name).write_text(run_id + "\n")


def recall(name, root=None):
    root = runs_folder(root)
    path = Path(root) / name
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; no {name.lower()} run has been made here")
    return path.read_text().strip()


def write_manifest(folder, manifest):
    (Path(folder) / "manifest.json").write_text(json.dumps(manifest, indent=1))


# FAILED RUNS

class RunFailed(RuntimeError):
    pass


def set_aside(folder):
    """Move a failed run from build/runs to build/failed, where its decks and logs can still be read."""
    folder = Path(folder)
    target = folder.parent.parent / "failed" / folder.name
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.move(str(folder), str(target))
    return target


@contextmanager
def guarded(folder):
    """A failure inside sets the run folder aside and comes out as one line that names its new place."""
    try:
        yield
    except Exception as error:
        moved = set_aside(folder)
        line = refusal(error)
        if line is None:
            raise
        for name in sorted({str(Path(folder).resolve()), str(folder)}, key=len, reverse=True):
            line = line.replace(name, str(moved))
        raise RunFailed(line) from None
