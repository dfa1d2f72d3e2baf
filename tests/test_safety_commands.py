import importlib
import inspect
import json
import os
import pkgutil
import shutil
import subprocess
from pathlib import Path

import pytest

import ipolate
from ipolate import cli
from project_copy import assert_refused, failing_tool, make_copy, run

KIT_LIBERTY = Path("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
PDK = "sky130A"
EXPLAIN = ("explain", "buf_8", "A", "X", "rise", "--slew", "10ps", "--load", "6.96fF")


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    return make_copy(tmp_path_factory.mktemp("project") / "copy")


@pytest.fixture(autouse=True)
def tidy(request):
    """The copy as it was after every case, so that a case that fails leaves nothing for the next one."""
    yield
    if "copy" in request.fixturenames:
        folder = request.getfixturevalue("copy")
        for entry in (folder / "build" / "runs").iterdir():
            if entry.is_dir():
                shutil.rmtree(entry)
            else:
                entry.unlink()
        subprocess.run(["git", "checkout", "-q", "--", "."], cwd=folder, check=True)
        subprocess.run(["git", "clean", "-fdq"], cwd=folder, check=True)


@pytest.fixture(scope="module")
def failing_sta(tmp_path_factory):
    return failing_tool(tmp_path_factory.mktemp("bin"), "sta", "Error: nokit failure")


def cut_kit(root, stop):
    """A kit tree of links to the kit, whose tt_025C_1v80 Liberty ends at line stop."""
    kit = Path(os.environ["PDK_ROOT"]) / PDK
    for depth in range(len(KIT_LIBERTY.parts)):
        folder = Path(*KIT_LIBERTY.parts[:depth])
        (root / PDK / folder).mkdir(parents=True, exist_ok=True)
        for entry in (kit / folder).iterdir():
            if entry.name != KIT_LIBERTY.parts[depth]:
                (root / PDK / folder / entry.name).symlink_to(entry)
    with open(kit / KIT_LIBERTY, encoding="latin-1") as source:
        lines = [line for _, line in zip(range(stop), source)]
    (root / PDK / KIT_LIBERTY).write_text("".join(lines), encoding="latin-1")
    return root


@pytest.fixture(scope="module")
def cut_kits(tmp_path_factory):
    """Kit trees cut inside buf_8, which our reader refuses, and inside the cell after it, which OpenSTA refuses."""
    with open(Path(os.environ["PDK_ROOT"]) / PDK / KIT_LIBERTY, encoding="latin-1") as source:
        lines = source.readlines()
    start = next(number for number, line in enumerate(lines) if 'cell ("sky130_fd_sc_hd__buf_8")' in line)
    after = next(number for number in range(start + 1, len(lines)) if lines[number].lstrip().startswith("cell ("))
    return {"inside": cut_kit(tmp_path_factory.mktemp("inside"), start + 40),
            "after": cut_kit(tmp_path_factory.mktemp("after"), after + 40)}


# EXPLAIN

@pytest.mark.parametrize("args, names", [
    (("explain", "buf_8", "B", "X", "rise", "--slew", "10ps", "--load", "6.96fF"), "no input pin B"),
    (("explain", "buf_8", "A", "Y", "rise", "--slew", "10ps", "--load", "6.96fF"), "no output pin Y"),
    (("explain", "nokit_1", "A", "X", "rise", "--slew", "10ps", "--load", "6.96fF"), "sky130_fd_sc_hd__nokit_1"),
    (("explain", "buf_8", "A", "X", "rise", "--slew", "10qs", "--load", "6.96fF"), "--slew '10qs'"),
    (("explain", "buf_8", "A", "X", "rise", "--slew", "10ps", "--load=-6.96fF"), "--load '-6.96fF'"),
    (("explain", "buf_8", "A", "X", "rise", "--slew", "0", "--load", "6.96fF"), "--slew '0'"),
    (("explain", "buf_8", "A", "X", "rise", "--slew", "10ps", "--load", "0fF"), "--load '0fF'"),
    (("explain", "buf_8", "A", "X", "rising", "--slew", "10ps", "--load", "6.96fF"), "'rising'"),
    ((*EXPLAIN, "--corner", "nokit_025C_1v80"), "nokit_025C_1v80"),
    (("explain", "and2_1", "A", "X", "rise", "--slew", "10ps", "--load", "6.96fF", "--lib", "own"),
     "sky130_fd_sc_hd__and2_1.lib is missing"),
])
def test_explain_refuses_bad_input(copy, args, names):
    assert_refused(run(copy, *args), copy, names)


@pytest.mark.parametrize("cut", ["inside", "after"])
def test_explain_refuses_a_cut_kit_liberty(copy, cut_kits, monkeypatch, cut):
    monkeypatch.setenv("PDK_ROOT", str(cut_kits[cut]))
    line = assert_refused(run(copy, *EXPLAIN), copy, str(cut_kits[cut] / PDK / KIT_LIBERTY))
    assert ("OpenSTA failed" in line) == (cut == "after"), line


def test_explain_removes_its_run_folder_when_opensta_fails(copy, failing_sta):
    assert_refused(run(copy, *EXPLAIN, path_first=failing_sta), copy, "OpenSTA failed: Error: nokit failure")


# DCALC

@pytest.mark.parametrize("args, names", [
    (("dcalc", "sky130_fd_sc_hd__and2_1", "--lib", "own"), "sky130_fd_sc_hd__and2_1: nothing compared"),
    (("dcalc", "buf_8", "and2_1", "--lib", "own"), "sky130_fd_sc_hd__and2_1: nothing compared"),
    (("dcalc", "nokit_1", "--lib", "kit"), "no cell sky130_fd_sc_hd__nokit_1"),
    (("dcalc", "nokit_1"), "no cell sky130_fd_sc_hd__nokit_1"),
    (("dcalc", "conb_1", "--lib", "kit"), "sky130_fd_sc_hd__conb_1 has no combinational timing group"),
    (("dcalc", "buf_8", "--corner", "nokit_025C_1v80"), "nokit_025C_1v80"),
    (("dcalc", "buf_8", "-j", "0"), "worker count 0"),
])
def test_dcalc_refuses_bad_input(copy, args, names):
    assert_refused(run(copy, *args), copy, names)


def test_dcalc_removes_its_run_folder_when_opensta_fails(copy, failing_sta):
    result = run(copy, "dcalc", "buf_8", "--lib", "kit", "-j", "1", path_first=failing_sta)
    assert_refused(result, copy, "OpenSTA failed: Error: nokit failure")


# COMPARE AND BENCH

def point(delay):
    return {"cell": "sky130_fd_sc_hd__buf_8", "group": 0, "state": 0, "input_edge": "rise", "slew": 0.1,
            "load": 0.01, "attempt": 0, "settled": True, "delay": delay, "transition": 2e-11}


GOOD = {"run": "good", "kit": "sky130hd", "corner": "tt_025C_1v80",
        "cells": {"sky130_fd_sc_hd__buf_8": {"name": "sky130_fd_sc_hd__buf_8"}}, "points": [point(1e-10)],
        "timing": {"batches": 1, "cpu_seconds": 10.0, "wall_seconds": 5.0, "workers": 2}}
WRONG = {
    "fields": ('{"run": "x"}', "the manifest has no points"),
    "list": ("[1, 2]", "the manifest is a list, expected an object"),
    "string delay": (json.dumps({**GOOD, "points": [point("1e-10")]}), "delay of point 1 is '1e-10'"),
    "garbled": ('{"points": [', "manifest.json: Expecting"),
    "missing": (None, "manifest.json is missing"),
}


def run_folder(parent, name, text):
    folder = Path(parent) / name
    folder.mkdir()
    if text is not None:
        (folder / "manifest.json").write_text(text)
    return folder


@pytest.mark.parametrize("case", WRONG)
@pytest.mark.parametrize("side", ["before", "after"])
def test_compare_refuses_a_wrong_manifest(copy, tmp_path, case, side):
    text, names = WRONG[case]
    folders = {name: run_folder(tmp_path, name, text if name == side else json.dumps(GOOD))
               for name in ("before", "after")}
    result = run(copy, "compare", str(folders["before"]), str(folders["after"]))
    line = assert_refused(result, copy, names)
    assert str(folders[side] / "manifest.json") in line


@pytest.mark.parametrize("case", WRONG)
def test_bench_refuses_a_wrong_manifest(copy, tmp_path, case):
    text, names = WRONG[case]
    folder = run_folder(tmp_path, "run", text)
    line = assert_refused(run(copy, "bench", str(folder)), copy, names)
    assert str(folder / "manifest.json") in line


def test_bench_refuses_a_run_without_timing(copy):
    content = {key: value for key, value in GOOD.items() if key != "timing"}
    folder = run_folder(copy / "build" / "runs", "20260101-nokit-sample-1", json.dumps(content))
    try:
        assert_refused(run(copy, "bench", folder.name), copy, "the manifest has no timing",
                       runs_before=[folder.name])
    finally:
        shutil.rmtree(folder)


def test_bench_without_a_sample_run_is_refused(copy):
    assert_refused(run(copy, "bench"), copy, "build/runs/SAMPLE is missing")


# PATH

@pytest.mark.parametrize("args, names", [
    (("path", "nokit_025C_1v80"), "nokit_025C_1v80"),
    (("path", "tt_025C_1v80", "nokit.lib"), "nokit.lib"),
    (("path", "tt_025C_1v80", "--slew", "1"), "unrecognized arguments: --slew"),
    (("path", "ss_100C_1v60"), "no Liberty files in"),
    (("path", "tt_025C_1v80", "tests/cases/lookup_load_first.lib"), "lookup_load_first.lib"),
])
def test_path_refuses_bad_input(copy, args, names):
    assert_refused(run(copy, *args), copy, names)


def test_path_refuses_a_cut_liberty(copy, cut_kits):
    cut = cut_kits["inside"] / PDK / KIT_LIBERTY
    assert_refused(run(copy, "path", "tt_025C_1v80", str(cut)), copy, f"{cut}:")


def test_path_checks_devices_before_opensta(copy, failing_sta):
    netlist = copy / "build" / "extracted" / "sky130_fd_sc_hd__nand3b_1.spice"
    text = netlist.read_text()
    netlist.write_text(text.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_nokit ", 1))
    try:
        result = run(copy, "path", path_first=failing_sta)
    finally:
        netlist.write_text(text)
    assert_refused(result, copy, "sky130_fd_pr__nfet_nokit")


def test_path_refuses_a_missing_netlist(copy):
    netlist = copy / "build" / "extracted" / "sky130_fd_sc_hd__buf_8.spice"
    kept = netlist.with_suffix(".kept")
    netlist.rename(kept)
    try:
        result = run(copy, "path")
    finally:
        kept.rename(netlist)
    assert_refused(result, copy, "sky130_fd_sc_hd__buf_8.spice is missing")


def test_path_removes_its_run_folder_when_opensta_fails(copy, failing_sta):
    assert_refused(run(copy, "path", path_first=failing_sta), copy, "OpenSTA failed: Error: nokit failure")


# ABC, MERGE, MODELS, EXTRACT

@pytest.mark.parametrize("args, names", [
    (("abc", "--corner", "nokit_025C_1v80"), "nokit_025C_1v80"),
    (("abc", "--corner", "ss_100C_1v60", "--lib", "own"), "no Liberty files in liberty/ss_100C_1v60"),
    (("abc", "--corner", "ss_100C_1v60"), "no Liberty files in liberty/ss_100C_1v60"),
    (("merge", "nokit.lib"), "nokit.lib: Liberty file is missing"),
    (("merge", "tests/cases/path_report.txt"), "tests/cases/path_report.txt"),
    (("merge", "--corner", "nokit_025C_1v80"), "nokit_025C_1v80"),
    (("merge", "--corner", "ss_100C_1v60"), "no Liberty files in liberty/ss_100C_1v60"),
    (("models", "nokit_025C_1v80"), "nokit_025C_1v80"),
    (("extract", "nokit_1"), "sky130_fd_sc_hd__nokit_1.mag"),
    (("extract", "buf_8", "nokit_1"), "sky130_fd_sc_hd__nokit_1.mag"),
])
def test_other_commands_refuse_bad_input(copy, args, names):
    assert_refused(run(copy, *args), copy, names)


def test_abc_removes_its_run_folder_when_opensta_fails(copy, failing_sta):
    result = run(copy, "abc", "--lib", "kit", path_first=failing_sta)
    assert_refused(result, copy, "sta ended with exit code 1: Error: nokit failure")


def test_models_and_extract_refuse_a_kit_without_them(copy, tmp_path, monkeypatch):
    (tmp_path / PDK).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert_refused(run(copy, "models", "tt_025C_1v80"), copy, f"{tmp_path / PDK}/libs.tech")
    assert_refused(run(copy, "extract", "buf_8", "--out", str(tmp_path / "out")), copy, f"{tmp_path / PDK}")
    assert not (tmp_path / "out").exists()


# EVERY ERROR OF THE PACKAGE

def package_errors():
    found = []
    for module in pkgutil.walk_packages(ipolate.__path__, "ipolate."):
        if module.name.endswith(".__main__"):
            continue
        for value in vars(importlib.import_module(module.name)).values():
            if inspect.isclass(value) and issubclass(value, Exception) and value.__module__ == module.name:
                found.append(value)
    return found


def test_every_error_class_of_the_package_is_refused_in_one_line():
    errors = package_errors()
    assert {"DcalcError", "StaError", "BenchError", "PathError", "LibertyError"} <= {error.__name__ for error in errors}
    for error in errors:
        line = cli.refusal(error("nokit.lib:3: cell nokit_1\n  has no pin A"))
        assert line == "nokit.lib:3: cell nokit_1 has no pin A", (error, line)
        assert cli.refusal(error()) == error.__name__, error


@pytest.mark.parametrize("fault", [KeyError("points"), TypeError("list indices must be integers")])
def test_a_fault_in_the_code_still_gives_a_traceback(fault):
    assert cli.refusal(fault) is None
