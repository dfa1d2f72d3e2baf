"""Writes study_session_CALCULATOR.txt here: tcl/study.tcl on the kit's xnor2_1 for REQUESTS.

Run from the project's root: python3 tests/cases/make_study_sessions.py
"""
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ipolate.kit import Kit
from ipolate.liberty.read import header_from_group, read_header
from ipolate.timing import nets, sta
from ipolate.timing.spef import SpefUnits

CELL = "sky130_fd_sc_hd__xnor2_1"
INPUTS = ["A", "B"]
REQUESTS = [
    sta.StudyRequest("pi", "B", "Y", {"A": 1}, "positive_unate", "rise", "rise", 0.1, nets.pi(5e-15, 30e3, 5e-15)),
    sta.StudyRequest("ladder", "B", "Y", {"A": 0}, "negative_unate", "rise", "fall", 0.2,
                     nets.ladder(30e3, 10e-15)),
    sta.StudyRequest("lumped", "B", "Y", {"A": 0}, "negative_unate", "rise", "fall", 0.2, nets.lumped(10e-15)),
]


def main():
    here = Path(__file__).resolve().parent
    liberty = Kit().liberty("tt_025C_1v80")
    header = header_from_group(read_header(liberty))
    with tempfile.TemporaryDirectory() as folder:
        sta.write_study_inputs(CELL, INPUTS, REQUESTS, folder, SpefUnits.from_header(header))
        for calculator in sta.CALCULATORS:
            output, _ = sta.run_script(sta.STUDY_SCRIPT, [liberty], {
                "IPOLATE_VERILOG": "study.v", "IPOLATE_TOP": sta.STUDY_TOP, "IPOLATE_SPEF": "study.spef",
                "IPOLATE_CALCULATOR": calculator, "IPOLATE_REQUESTS": "requests.txt"}, folder, "session.log")
            (here / f"study_session_{calculator}.txt").write_text(output)


if __name__ == "__main__":
    main()
