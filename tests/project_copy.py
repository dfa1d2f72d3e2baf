import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILT = ("build/extracted", "build/models")    # inputs that every command reads, copied as they are
CORNER_TABLE = re.compile(r"^\[\[corner\]\]\n(?:[a-z_]+ *=.*\n)*\n*", re.MULTILINE)


def _git(folder, *args):
    return subprocess.run(["git", "-c", "user.name=ipolate", "-c", "user.email=ipolate@localhost", *args],
                          cwd=folder, capture_output=True, text=True, check=True).stdout


def make_copy(target, built=BUILT):
    """The checkout's files, committed in a fresh repository at target, with the built inputs beside them."""
    target = Path(target)
    listed = _git(ROOT, "ls-files", "-z", "--cached", "--others", "--exclude-standard").split("\0")
    for name in filter(None, listed):
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    _git(target, "init", "-q")
    _git(target, "add", "-f", "--", *[name for name in filter(None, listed) if (target / name).is_file()])
    _git(target, "commit", "-q", "-m", "copy")
    for name in built:
        if (ROOT / name).is_dir():
            shutil.copytree(ROOT / name, target / name)
    (target / "build" / "runs").mkdir(parents=True, exist_ok=True)
    return target


def failing_tool(folder, name, message):
    """A script named like a tool that prints an error and exits 1, in folder, for the front of PATH."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / name
    script.write_text(f"#!/bin/sh\necho {shlex.quote(message)}\nexit 1\n")
    script.chmod(0o755)
    return folder


def run(copy, *args, path_first=None, stdin=None):
    env = dict(os.environ, PYTHONPATH=str(copy))
    if path_first:
        env["PATH"] = f"{path_first}{os.pathsep}{env['PATH']}"
    return subprocess.run([sys.executable, "-m", "ipolate", *args], cwd=copy, env=env, capture_output=True,
                          text=True, input=stdin, timeout=3600)


def status(copy):
    """git status of the copy, with build/ and other ignored files left out."""
    return _git(copy, "status", "--porcelain")


def run_folders(copy):
    runs = Path(copy) / "build" / "runs"
    return sorted(path.name for path in runs.iterdir() if path.is_dir()) if runs.is_dir() else []


def assert_refused(result, copy, names, runs_before=()):
    """Exit 2 with one line on stderr that names the input, no traceback, no run folder, nothing changed."""
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    assert result.returncode == 2, (result.returncode, result.stdout[-2000:], result.stderr[-2000:])
    assert "Traceback" not in result.stderr, result.stderr
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("ipolate: "), lines
    assert names in lines[0], (names, lines[0])
    assert run_folders(copy) == sorted(runs_before), run_folders(copy)
    assert status(copy) == ""
    return lines[0]


def configure_corners(folder, corners, pending=None):
    """The project's configuration in folder, with a lib for each corner named, in that order, in place of its
    own [[corner]] tables; the locked corners come from the limits file as they are."""
    folder = Path(folder)
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "signoff" / "ipolate.limits.toml", folder / "signoff")
    text = (ROOT / "signoff" / "ipolate.toml").read_text()
    tables = list(CORNER_TABLE.finditer(text))
    if not tables:
        raise AssertionError("signoff/ipolate.toml has no [[corner]] table to replace")
    blocks = "".join(f'[[corner]]\nname = "{corner}"\nlib = ["liberty/{corner}/*.lib"]\n\n' for corner in corners)
    at = tables[0].start()
    text = CORNER_TABLE.sub("", text)
    (folder / "signoff" / "ipolate.toml").write_text(text[:at] + blocks + text[at:])
    (folder / "signoff" / "pending").write_text(
        pending if pending is not None else (ROOT / "signoff" / "pending").read_text())
    return folder
