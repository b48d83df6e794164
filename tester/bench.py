# ---------------------------------------------------------------------------
# bench.py   tester bench, procedure against the output current
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

from tester import linearity, procedure

COLUMNS         = ("code", "cathodic_v", "anodic_v", "cathodic_a", "anodic_a")
SETTING_COLUMNS = ("step",
                   "gain_cathodic_v", "gain_anodic_v", "gain_cathodic_a", "gain_anodic_a",
                   "offset_cathodic_v", "offset_anodic_v", "offset_cathodic_a", "offset_anodic_a")

# the deck's mark of a failed measure
UNREAD = 1e29

# The meter reads positive while the channel sinks.
METER_SIGN = {"cathodic": +1.0, "anodic": -1.0}


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Deck tables
# ---------------------------------------------------------------------------

def read_table(path, names=COLUMNS, count=linearity.CODES):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if not lines:
        raise BenchError(f"{path} is empty")
    if tuple(lines[0]) != names:
        raise BenchError(f"{path}: header is '{' '.join(lines[0])}', expected '{' '.join(names)}'")
    rows = lines[1:]
    if len(rows) != count:
        raise BenchError(f"{path} has {len(rows)} rows, expected {count}")

    columns = {name: [] for name in names[1:]}
    for step, fields in enumerate(rows):
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}: row of {names[0]} {step} is garbled: {' '.join(fields)}") from None
        if len(numbers) != len(names) or numbers[0] != step:
            raise BenchError(f"{path}: row of {names[0]} {step} reads {' '.join(fields)}")
        if not all(math.isfinite(number) and abs(number) < UNREAD for number in numbers):
            raise BenchError(f"{path}: {names[0]} {step} has a failed or non-finite measure")
        for name, number in zip(names[1:], numbers[1:]):
            columns[name].append(number)
    return columns


def write_readings(path, codes, settings):
    lines = [",".join(procedure.HEADER)]
    for phase in procedure.PHASES:
        for code, volts in enumerate(codes[f"{phase}_v"]):
            lines.append(f"code,{phase},{code},{volts!r}")
    for setting in ("gain", "offset"):
        for phase in procedure.PHASES:
            for step, volts in enumerate(settings[f"{setting}_{phase}_v"]):
                lines.append(f"{setting},{phase},{step},{volts!r}")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def current_errors(codes, settings):
    """INL, gain and offset errors of the output current, as the procedure takes them."""
    inl, gain_error, offset_error = {}, {}, {}
    for phase in procedure.PHASES:
        amps = codes[f"{phase}_a"]
        zero = amps[0]
        curve = [METER_SIGN[phase] * (value - zero) for value in amps]
        try:
            inl[phase] = linearity.inl([abs(value) for value in amps])
            lsb = linearity.lsb(curve)
        except ValueError as error:
            raise BenchError(f"{phase} output current, {error}") from None
        gains = [METER_SIGN[phase] * (value - zero) for value in settings[f"gain_{phase}_a"]]
        offsets = [METER_SIGN[phase] * (value - zero) for value in settings[f"offset_{phase}_a"]]
        gain_error[phase] = procedure.gain_errors(gains, curve[-1])
        offset_error[phase] = procedure.offset_errors(offsets, lsb)
    return inl, gain_error, offset_error


def largest_difference(first, second):
    return max(abs(one - other) for phase in procedure.PHASES
               for one, other in zip(first[phase], second[phase]))


def figures(run_dir):
    codes = read_table(Path(run_dir) / "tester.dat")
    settings = read_table(Path(run_dir) / "settings.dat", SETTING_COLUMNS, procedure.SETTING_STEPS)
    readings = Path(run_dir) / "readings.csv"
    write_readings(readings, codes, settings)
    try:
        result = procedure.evaluate(procedure.read_readings(readings))
    except procedure.Refused as error:
        raise BenchError(f"procedure refused the readings: {error}") from None

    inl, gain_error, offset_error = current_errors(codes, settings)
    every = procedure.PHASES
    return result, [
        *result.figures(),
        ("current_inl_abs_max_lsb",          max(abs(value) for phase in every for value in inl[phase])),
        ("current_gain_error_abs_max_pct",   max(abs(value) for phase in every for value in gain_error[phase])),
        ("current_offset_error_abs_max_lsb", max(abs(value) for phase in every for value in offset_error[phase])),
        ("inl_error_lsb",                    largest_difference(result.inl, inl)),
        ("gain_error_difference_pct",        largest_difference(result.gain_error, gain_error)),
        ("offset_error_difference_lsb",      largest_difference(result.offset_error, offset_error)),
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
