#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dwell.py   tester procedure on the dwell bench's readings
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tester import procedure
from tester.bench import BenchError, read_table

COLUMNS = ("code", "cathodic_v", "anodic_v", "cathodic_early_v", "anodic_early_v")
CODES   = 256


def settling_lsb(columns):
    """Largest change over the last 2 us before a reading, in LSB of its phase."""
    worst = 0.0
    for phase in procedure.PHASES:
        late, early = columns[f"{phase}_v"], columns[f"{phase}_early_v"]
        lsb = abs(late[-1] - late[0]) / (CODES - 1)
        if not lsb > 0:
            raise BenchError(f"{phase} ramp is flat")
        worst = max(worst, max(abs(a - b) for a, b in zip(late, early)) / lsb)
    return worst


def main():
    if len(sys.argv) != 2:
        print("usage: design/dwell.py RUN_DIR", file=sys.stderr)
        return 2
    folder = Path(sys.argv[1])

    # The deck steps codes only, so its readings go through the code-sweep
    # part of the procedure and no readings file is written.
    try:
        columns = read_table(folder / "dwell.dat", COLUMNS)
        settling = settling_lsb(columns)
        result = procedure.code_sweep({phase: columns[f"{phase}_v"] for phase in procedure.PHASES})
    except (BenchError, procedure.Refused) as error:
        print(f"dwell: {error}", file=sys.stderr)
        return 1

    for name, value in result.figures():
        print(f"{name} = {value:.6g}")
    print(f"settling_lsb = {settling:.6g}")
    failures = result.failures()
    print("procedure verdict: " + ("FAIL, " + ", ".join(failures) if failures else "PASS"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
