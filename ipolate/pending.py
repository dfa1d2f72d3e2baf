import fnmatch
import re
import sys
from pathlib import Path

ROW = re.compile(r"^(\S+)\s+(\S.*)$")

# Items of the accuracy gates, by the key that would hold each open
GATE_ITEMS = (
    "ipolate:reference",
    "ipolate:reference:tt_025C_1v80",
    "ipolate:arcs",
    "ipolate:arcs:sky130_fd_sc_hd__buf_8/tt_025C_1v80/delay/A-X/rise",
    "ipolate:arcs:sky130_fd_sc_hd__buf_8/tt_025C_1v80/slew/A-X/fall/between",
    "ipolate:goals:kit_median_error_tt_025C_1v80_extracted_pct",
    "gate:timed-path",
    "gate:pure-capacitance",
    "gate:driver-model",
    "gate:unseen-points",
)


class PendingError(ValueError):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise PendingError(f"{path}:{number}: a row is a key and its reason: {line!r}")
        rows.append((match.group(1), match.group(2)))
    return rows


def gate_rows(rows):
    """Rows whose key covers an item of an accuracy gate."""
    return [(key, reason) for key, reason in rows
            if key.startswith("gate:") or any(fnmatch.fnmatchcase(item, key) for item in GATE_ITEMS)]


def main(argv=None):
    path = (argv or sys.argv[1:] or ["signoff/pending"])[0]
    rows = read_rows(path)
    for key, reason in rows:
        print(f"{key}  {reason}")
    bad = gate_rows(rows)
    for key, _ in bad:
        print(f"pending: {key} holds an accuracy gate open, which the list may not do", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
