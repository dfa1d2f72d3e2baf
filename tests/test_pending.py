import pytest

from ipolate.pending import PendingError, gate_rows, read_rows


def rows_of(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return read_rows(path)


def test_committed_list_holds_no_gate():
    assert gate_rows(read_rows("signoff/pending")) == []


@pytest.mark.parametrize("key", [
    "ipolate:reference",
    "ipolate:arcs",
    "ipolate:arcs:sky130_fd_sc_hd__buf_8/tt_025C_1v80/delay/*",
    "ipolate:arcs:*/slew/*",
    "ipolate:*",
    "gate:timed-path",
    "gate:driver-model",
])
def test_gate_rows_are_refused(tmp_path, key):
    rows = rows_of(tmp_path, f"{key}  a reason of several words\n")
    assert gate_rows(rows) == rows


@pytest.mark.parametrize("key", [
    "ipolate:liberty:sky130_fd_sc_hd__xnor2_1/tt_025C_1v80/present",
    "ipolate:liberty:ss_100C_1v60/present",
    "ipolate:arcs:sky130_fd_sc_hd__buf_8/tt_025C_1v80/capacitance/A",
    "release2:driver-model",
    "release2:driver-model:ramp/tt_025C_1v80/buf_8-A-rise-X-rise",
])
def test_build_rows_pass(tmp_path, key):
    assert gate_rows(rows_of(tmp_path, f"{key}  a reason of several words\n")) == []


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(PendingError, match="key and its reason"):
        rows_of(tmp_path, "study:rc-sweep\n")


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read_rows(tmp_path / "nothing")
