import math
from pathlib import Path

import numpy as np
import pytest

from ipolate.characterise.measure import Thresholds, measure_edge
from ipolate.spice import SpiceError, read_raw, run_ngspice

CASES = Path(__file__).parent / "cases"
VDD = 1.8
RC = 1e3 * 1e-12                # deck_rc_step.sp: 1 kohm into 1 pF


def raw_header(names, points, flags="real", count=None):
    lines = ["Title: * ipolate raw test", "Date: Thu Jan  1 00:00:01 1970", "Plotname: Transient Analysis",
             f"Flags: {flags}", f"No. Variables: {len(names) if count is None else count}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    return "\n".join(lines) + "\n"


def binary_raw(path, names, table, **header):
    table = np.asarray(table, dtype="<f8")
    path.write_bytes((raw_header(names, len(table), **header) + "Binary:\n").encode() + table.tobytes())
    return path


TABLE = [[0.0, 0.0, 1.8], [1e-12, 0.45, 1.2], [2e-12, 1.8, 0.25]]
NAMES = ["time", "v(a)", "v(y)"]


# RAW FILES

def test_binary_raw_reads_back(tmp_path):
    waves = read_raw(binary_raw(tmp_path / "good.raw", NAMES, TABLE))
    assert list(waves) == NAMES
    for index, name in enumerate(NAMES):
        assert waves[name].tolist() == [row[index] for row in TABLE]


def test_ascii_raw_reads_back(tmp_path):
    body = "".join(f" {number}\t{row[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in row[1:]) + "\n"
                   for number, row in enumerate(TABLE))
    path = tmp_path / "good_ascii.raw"
    path.write_text(raw_header(NAMES, len(TABLE)) + "Values:\n" + body)
    waves = read_raw(path)
    assert waves["v(y)"].tolist() == [1.8, 1.2, 0.25]


def test_truncated_binary_data_fails(tmp_path):
    path = binary_raw(tmp_path / "cut.raw", NAMES, TABLE)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(SpiceError, match="64 bytes of data, expected 72"):
        read_raw(path)


def test_missing_point_count_fails(tmp_path):
    path = binary_raw(tmp_path / "no_points.raw", NAMES, TABLE)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 3\n", b""))
    with pytest.raises(SpiceError, match="garbled raw header"):
        read_raw(path)


def test_ascii_raw_without_point_count_fails():
    with pytest.raises(SpiceError, match="garbled raw header"):
        read_raw(CASES / "raw_no_point_count.txt")


def test_short_variable_listing_fails(tmp_path):
    path = binary_raw(tmp_path / "short.raw", NAMES, TABLE, count=4)
    with pytest.raises(SpiceError, match="header lists 3 of 4 variables"):
        read_raw(path)


def test_complex_data_fails(tmp_path):
    path = binary_raw(tmp_path / "ac.raw", NAMES, TABLE, flags="complex")
    with pytest.raises(SpiceError, match="complex data"):
        read_raw(path)


def test_nan_in_data_fails(tmp_path):
    path = binary_raw(tmp_path / "nan.raw", NAMES, [TABLE[0], [1e-12, float("nan"), 1.2], TABLE[2]])
    with pytest.raises(SpiceError, match="NaN or infinity"):
        read_raw(path)


def test_text_that_is_not_a_raw_file_fails():
    with pytest.raises(SpiceError, match="not an ngspice raw file"):
        read_raw(CASES / "raw_not_a_raw_file.txt")


def test_empty_raw_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(SpiceError, match="not an ngspice raw file"):
        read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="raw file missing"):
        read_raw(tmp_path / "absent.raw")


# NGSPICE RUNS

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        run_ngspice(CASES / "deck_rc_step.sp", tmp_path)


@pytest.mark.spice
def test_undefined_subcircuit_fails(tmp_path):
    with pytest.raises(SpiceError, match="unknown subckt"):
        run_ngspice(CASES / "deck_undefined_subckt.sp", tmp_path)


@pytest.mark.spice
def test_write_of_a_missing_node_fails(tmp_path):
    with pytest.raises(SpiceError, match="no writable vector"):
        run_ngspice(CASES / "deck_missing_node.sp", tmp_path)


@pytest.mark.spice
def test_rc_step_in_ngspice_gives_rc_ln2(tmp_path):
    result = run_ngspice(CASES / "deck_rc_step.sp", tmp_path)
    assert result.log == tmp_path / "deck_rc_step.log"
    waves = read_raw(tmp_path / "rc_step.raw")
    thresholds = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    edge = measure_edge(waves["time"], waves["v(in)"], waves["v(out)"], VDD, thresholds, "rise", "rise", 10e-12)
    print(f"RC step in ngspice: delay {edge.delay * 1e12:.2f} ps, slew {edge.slew * 1e12:.2f} ps, "
          f"RC ln 2 = {RC * math.log(2) * 1e12:.2f} ps")
    assert edge.settled
    assert edge.delay == pytest.approx(RC * math.log(2), rel=0.01, abs=0)
    assert edge.slew == pytest.approx(RC * math.log(4), rel=0.01, abs=0)
