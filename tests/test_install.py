import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ipolate import cli
from ipolate.project import CheckoutError, checkout
from project_copy import ROOT, make_copy, run, run_folders, status

EXPLAIN = ("explain", "buf_8", "A", "X", "rise", "--slew", "10ps", "--load", "6.96fF")
NOT_CHECKOUT = "is not the top folder of an ipolate checkout"


# CHECKOUT

def test_checkout_is_the_working_directory(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert checkout() == ROOT


def test_folder_without_config_is_no_checkout(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    monkeypatch.chdir(tmp_path)
    with pytest.raises(CheckoutError, match=r"signoff/ipolate\.toml is missing"):
        checkout()


def test_command_outside_checkout_is_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(list(EXPLAIN)) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ipolate: ") and NOT_CHECKOUT in lines[0], lines
    assert list(tmp_path.iterdir()) == []


# INSTALLED PACKAGE

@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    """bin folder of a virtual environment with the package installed from a copy of its sources.

    The environment has no pip or setuptools of its own, so that the interpreter's are used offline (the
    setuptools that a new environment gets can build no wheel)."""
    folder = tmp_path_factory.mktemp("install")
    source = folder / "source"
    shutil.copytree(ROOT / "ipolate", source / "ipolate", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy2(ROOT / "pyproject.toml", source)
    environment = folder / "venv"
    subprocess.run([sys.executable, "-m", "venv", "--system-site-packages", "--without-pip", str(environment)],
                   check=True)
    python = environment / "bin" / "python"
    result = subprocess.run([str(python), "-m", "pip", "install", "--no-deps", "--no-build-isolation", "--no-index",
                             "--quiet", str(source)], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return environment / "bin"


def tool_environment():
    # PYTHONPATH (set by the Makefile) would put the checkout's package ahead of the installed one
    return {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}


def installed_run(bin_folder, folder, *args):
    return subprocess.run([str(bin_folder / "ipolate"), *args], cwd=folder, env=tool_environment(),
                          capture_output=True, text=True, timeout=600)


def installed_package(bin_folder):
    result = subprocess.run([str(bin_folder / "python"), "-c", "import ipolate; print(ipolate.__file__)"],
                            cwd=bin_folder, env=tool_environment(), capture_output=True, text=True, check=True)
    return Path(result.stdout.strip()).parent


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    return make_copy(tmp_path_factory.mktemp("install_copy") / "copy")


def new_folder(copy, before):
    made = sorted(set(run_folders(copy)) - set(before))
    assert len(made) == 1, made
    return Path(copy) / "build" / "runs" / made[0]


@pytest.mark.spice
def test_package_holds_decks_and_tcl(installed):
    package = installed_package(installed)
    assert installed.parent in package.parents, package
    for folder, pattern in (("templates", "*.sp"), ("tcl", "*.tcl")):
        shipped = sorted(path.name for path in (package / folder).glob(pattern))
        assert shipped == sorted(path.name for path in (ROOT / "ipolate" / folder).glob(pattern)), folder
        assert shipped, folder


@pytest.mark.spice
def test_installed_explain_writes_in_checkout(installed, copy):
    before = run_folders(copy)
    result = installed_run(installed, copy, *EXPLAIN)
    assert result.returncode == 0, result.stderr
    folder = new_folder(copy, before)
    assert (folder / "top.v").is_file()

    before = run_folders(copy)
    reference = run(copy, *EXPLAIN)
    assert reference.returncode == 0, reference.stderr
    reference_folder = new_folder(copy, before)

    # Each run names its own folder on its last line
    assert result.stdout.splitlines()[:-1] == reference.stdout.splitlines()[:-1]
    assert result.stdout.splitlines()[-1] == f"run {folder.name}"
    assert reference.stdout.splitlines()[-1] == f"run {reference_folder.name}"
    assert sorted(path.name for path in reference_folder.iterdir()) == sorted(path.name for path in folder.iterdir())
    assert status(copy) == ""


@pytest.mark.spice
def test_installed_characterise_writes_in_checkout(installed, copy):
    """inv_1, extracted by the installed command too, characterises in a few seconds on two workers."""
    cell = "sky130_fd_sc_hd__inv_1"
    extracted = installed_run(installed, copy, "extract", cell, "-j", "1")
    assert extracted.returncode == 0, extracted.stderr
    assert extracted.stdout.split() == [str(copy / "build" / "extracted" / f"{cell}.spice")]

    before = run_folders(copy)
    result = installed_run(installed, copy, "characterise", "inv_1", "-j", "2")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "wrote 1 of 1 cells to build/liberty/scratch/tt_025C_1v80" in result.stdout
    folder = new_folder(copy, before)
    assert (folder / "manifest.json").is_file()
    decks = sorted(folder.glob("w*/*.sp"))
    assert decks, sorted(folder.iterdir())
    included = set(re.findall(r'^\.include "([^"]+)"', decks[0].read_text(), re.MULTILINE))
    assert included == {str(copy / "build" / "models" / "tt_025C_1v80.spice"),
                        str(copy / "build" / "extracted" / f"{cell}.spice")}
    written = (copy / "build" / "liberty" / "scratch" / "tt_025C_1v80" / f"{cell}.lib").read_text()

    reference = run(copy, "characterise", "inv_1", "-j", "2")
    assert reference.returncode == 0, reference.stderr[-2000:]
    assert (copy / "build" / "liberty" / "scratch" / "tt_025C_1v80" / f"{cell}.lib").read_text() == written
    assert status(copy) == ""


@pytest.mark.spice
@pytest.mark.parametrize("args", [EXPLAIN, ("characterise", "inv_1", "-j", "1"), ("extract", "inv_1"),
                                  ("study", "--sample"), ("merge",)], ids=lambda args: args[0])
def test_installed_outside_checkout_is_one_line(installed, tmp_path, args):
    result = installed_run(installed, tmp_path, *args)
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    assert result.returncode == 2, (result.stdout, result.stderr)
    assert "Traceback" not in result.stderr
    assert len(lines) == 1 and lines[0] == f"ipolate: {tmp_path} {NOT_CHECKOUT} (signoff/ipolate.toml is " \
                                           "missing); run ipolate from there", lines
    assert list(tmp_path.iterdir()) == []
