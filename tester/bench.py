# ---------------------------------------------------------------------------
# bench.py   tester bench, procedure INL against output current INL
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

from tester import linearity, procedure

COLUMNS = ("code", "cathodic_v", "anodic_v", "cathodic_a", "anodic_a")

# the deck's mark of a failed measure
UNREAD = 1e29


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Deck table
# ---------------------------------------------------------------------------

def read_table(path, names=COLUMNS):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if not lines:
        raise BenchError(f"{path} is empty")
    if tuple(lines[0]) != names:
        raise BenchError(f"{path}: header is '{' '.join(lines[0])}', expected '{' '.join(names)}'")
    rows = lines[1:]
    if len(rows) != linearity.CODES:
        raise BenchError(f"{path} has {len(rows)} rows, expected {linearity.CODES}")

    columns = {name: [] for name in names[1:]}
    for code, fields in enumerate(rows):
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}: row of code {code} is garbled: {' '.join(fields)}") from None
        if len(numbers) != len(names) or numbers[0] != code:
            raise BenchError(f"{path}: row of code {code} reads {' '.join(fields)}")
        if not all(math.isfinite(number) and abs(number) < UNREAD for number in numbers):
            raise BenchError(f"{path}: code {code} has a failed or non-finite measure")
        for name, number in zip(names[1:], numbers[1:]):
            columns[name].append(number)
    return columns


def write_readings(path, columns):
    lines = [",".join(procedure.HEADER)]
    for phase in procedure.PHASES:
        for code, volts in enumerate(columns[f"{phase}_v"]):
            lines.append(f"{phase},{code},{volts!r}")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def figures(run_dir):
    columns = read_table(Path(run_dir) / "tester.dat")
    readings = Path(run_dir) / "readings.csv"
    write_readings(readings, columns)
    try:
        result = procedure.evaluate(procedure.read_readings(readings))
    except procedure.Refused as error:
        raise BenchError(f"procedure refused the readings: {error}") from None

    # The meter reads positive while the channel sinks, so each phase's
    # current is taken as a magnitude.
    current_inl = {}
    for phase in procedure.PHASES:
        try:
            current_inl[phase] = linearity.inl([abs(value) for value in columns[f"{phase}_a"]])
        except ValueError as error:
            raise BenchError(f"{phase} output current, {error}") from None

    error = max(abs(result.inl[phase][code] - current_inl[phase][code])
                for phase in procedure.PHASES for code in range(linearity.CODES))
    current_worst = max(abs(value) for phase in procedure.PHASES for value in current_inl[phase])
    return result, [
        *result.figures(),
        ("current_inl_abs_max_lsb", current_worst),
        ("inl_error_lsb",           error),
    ]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python3 -m tester.bench RUN_DIR", file=sys.stderr)
        return 2

    try:
        result, values = figures(arguments[0])
    except BenchError as error:
        print(f"tester bench: {error}", file=sys.stderr)
        return 1

    for name, value in values:
        print(f"{name} = {value:.6g}")
    failures = result.failures()
    print("procedure verdict: " + ("FAIL, " + ", ".join(failures) if failures else "PASS"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
