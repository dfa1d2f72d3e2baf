import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CELL = "sky130_fd_sc_hd__buf_8"
CORNER = "tt_025C_1v80"
COMMITTED = Path(__file__).resolve().parent.parent / "liberty" / CORNER / f"{CELL}.lib"
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$", re.MULTILINE)

TOP = f"""module top (A, X);
  input A;
  output X;
  {CELL} buffer (.A(A), .X(X));
endmodule
"""


def kit_library() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit Liberty cannot be found"
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{CORNER}.lib"


def power(library: Path, run_dir: Path) -> tuple[float, float, float, float]:
    """Internal, switching, leakage and total power of buf_8 into 50 fF, toggling at half the 10 ns clock."""
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on PATH"
    (run_dir / "top.v").write_text(TOP)
    (run_dir / "power.tcl").write_text(
        f"read_liberty {library}\n"
        "read_verilog top.v\n"
        "link_design top\n"
        "create_clock -name clk -period 10\n"
        "set_input_delay 0 -clock clk [get_ports A]\n"
        "set_input_transition 0.1 [get_ports A]\n"
        "set_load 0.05 [get_ports X]\n"
        "set_power_activity -input -activity 0.5\n"
        "report_power -digits 6\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "power.tcl"], cwd=run_dir,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and not result.stderr.strip(), result.stdout + result.stderr
    totals = TOTAL.findall(result.stdout)
    assert len(totals) == 1, f"no single Total row in report_power:\n{result.stdout}"
    return tuple(float(value) for value in totals[0])


def test_total_row_is_read():
    text = "Total                5.481241e-07 8.100000e-07 7.420200e-12 1.358131e-06 100.0%\n"
    assert TOTAL.findall(text) == [("5.481241e-07", "8.100000e-07", "7.420200e-12", "1.358131e-06")]
    assert TOTAL.findall(text.replace("e-07 8.1", "e-07")) == []


@pytest.mark.spice
def test_our_library_gives_no_internal_or_leakage_power(tmp_path):
    ours = power(COMMITTED, tmp_path)
    kit = power(kit_library(), tmp_path)
    print(f"buf_8 into 50 fF, total {ours[3] * 1e6:.3f} uW with our library, {kit[3] * 1e6:.3f} uW with the kit's")
    assert ours[0] == 0.0 and ours[2] == 0.0
    assert kit[0] > 0.0 and kit[2] > 0.0
    assert ours[1] == pytest.approx(kit[1], rel=1e-6)
    assert ours[3] == pytest.approx(ours[1], rel=1e-9)
