#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dwell.py   tester procedure on the dwell bench's readings
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tester import procedure

COLUMNS = ("code", "cathodic_v", "anodic_v", "cathodic_early_v", "anodic_early_v")
CODES   = 256

# the deck's mark of a failed measure
UNREAD = 1e29


class DwellError(Exception):
    pass


def read_table(path):
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DwellError(f"cannot read {path}: {error}") from None
    if not lines or tuple(lines[0]) != COLUMNS:
        raise DwellError(f"{path}: header is not '{' '.join(COLUMNS)}'")
    if len(lines) != CODES + 1:
        raise DwellError(f"{path} has {len(lines) - 1} rows, expected {CODES}")

    columns = {name: [] for name in COLUMNS[1:]}
    for code, fields in enumerate(lines[1:]):
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise DwellError(f"{path}: row of code {code} is garbled") from None
        if len(numbers) != len(COLUMNS) or numbers[0] != code:
            raise DwellError(f"{path}: row of code {code} reads {' '.join(fields)}")
        if not all(math.isfinite(number) and abs(number) < UNREAD for number in numbers):
            raise DwellError(f"{path}: code {code} has a failed or non-finite measure")
        for name, number in zip(COLUMNS[1:], numbers[1:]):
            columns[name].append(number)
    return columns


def settling_lsb(columns):
    """Largest change over the last 2 us before a reading, in LSB of its phase."""
    worst = 0.0
    for phase in procedure.PHASES:
        late, early = columns[f"{phase}_v"], columns[f"{phase}_early_v"]
        lsb = abs(late[-1] - late[0]) / (CODES - 1)
        if not lsb > 0:
            raise DwellError(f"{phase} ramp is flat")
        worst = max(worst, max(abs(a - b) for a, b in zip(late, early)) / lsb)
    return worst


def main():
    if len(sys.argv) != 2:
        print("usage: design/dwell.py RUN_DIR", file=sys.stderr)
        return 2
    folder = Path(sys.argv[1])

    # readings in the tester's own format, through its own procedure
    try:
        columns = read_table(folder / "dwell.dat")
        settling = settling_lsb(columns)
        lines = [",".join(procedure.HEADER)]
        for phase in procedure.PHASES:
            for code, volts in enumerate(columns[f"{phase}_v"]):
                lines.append(f"{phase},{code},{volts!r}")
        readings = folder / "readings.csv"
        readings.write_text("\n".join(lines) + "\n")
        result = procedure.evaluate(procedure.read_readings(readings))
    except (DwellError, procedure.Refused) as error:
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
