#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# carry_compare.py   carry-step DNL against the full 256-code curve
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tester import linearity  # noqa: E402
from tester.report import PHASES, TableError, read_table  # noqa: E402

CARRIES = range(8)


def fail(message):
    print(f"carry_compare: {message}", file=sys.stderr)
    sys.exit(1)


def carry_length(code):
    length = 0
    while code & 1:
        length += 1
        code >>= 1
    return length


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------

def carry_readings(path):
    """Current by code and phase from the carry bench's carry.dat."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    if not lines or lines[0][1:] != list(PHASES):
        fail(f"{path}: header is not a scale, then {' and '.join(PHASES)}")
    readings = {phase: {} for phase in PHASES}
    for fields in lines[1:]:
        code = int(round(float(fields[0])))
        for phase, field in zip(PHASES, fields[1:]):
            readings[phase][code] = abs(float(field))
    return readings


def carry_dnl(readings):
    """DNL of the lowest step of each carry length, by phase."""
    steps = {}
    for phase in PHASES:
        current = readings[phase]
        missing = [code for code in (0, 255, *(2**carry - 1 for carry in CARRIES),
                                     *(2**carry for carry in CARRIES)) if code not in current]
        if missing:
            fail(f"no reading of code {missing[0]} in the {phase} phase")
        lsb = (current[255] - current[0]) / 255
        steps[phase] = [(current[2**carry] - current[2**carry - 1]) / lsb - 1 for carry in CARRIES]
    return steps


def full_dnl(path):
    """DNL of every step of the full bench's curve, grouped by carry length."""
    try:
        table = read_table(path)
    except TableError as error:
        fail(str(error))
    classes = {}
    for phase in PHASES:
        steps = linearity.dnl([abs(value) for value in table[phase]])
        classes[phase] = [[steps[code] for code in range(linearity.CODES - 1)
                           if carry_length(code) == carry] for carry in CARRIES]
    return classes


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Compares the carry-step DNL of the linearity "
                                     "bench with every step of the full 256-code bench, run by run.")
    parser.add_argument("full", type=Path, help="folder of the full bench's runs (typical, slow, ...)")
    parser.add_argument("carry", type=Path, help="folder of the linearity bench's runs")
    arguments = parser.parse_args()

    runs = sorted(folder.name for folder in arguments.full.iterdir() if folder.is_dir())
    worst = 0.0
    print(f"{'run':<20} {'phase':<8} {'carry':>5} {'carry bench':>11} {'full lowest':>11} "
          f"{'full min':>9} {'full max':>9} {'difference':>10}")
    summary = []
    for run in runs:
        full_table = arguments.full / run / "linearity.dat"
        carry_table = arguments.carry / run / "carry.dat"
        if not (arguments.full / run / "post.log").is_file():
            summary.append(f"{run:<20} full bench incomplete, not compared")
            continue
        if not carry_table.is_file():
            summary.append(f"{run:<20} no carry.dat, not compared")
            continue
        classes = full_dnl(full_table)
        steps = carry_dnl(carry_readings(carry_table))
        differences = []
        for phase in PHASES:
            for carry in CARRIES:
                lowest = classes[phase][carry][0]
                difference = steps[phase][carry] - lowest
                differences.append(abs(difference))
                print(f"{run:<20} {phase:<8} {carry:>5} {steps[phase][carry]:>+11.4f} {lowest:>+11.4f} "
                      f"{min(classes[phase][carry]):>+9.4f} {max(classes[phase][carry]):>+9.4f} "
                      f"{difference:>+10.4f}")
        carry_every = [value for phase in PHASES for value in steps[phase]]
        full_every = [value for phase in PHASES for group in classes[phase] for value in group]
        worst = max(worst, *differences)
        summary.append(f"{run:<20} largest difference {max(differences):.4f}, "
                       f"dnl_min_lsb {min(carry_every):+.4f} against {min(full_every):+.4f}, "
                       f"dnl_abs_max_lsb {max(map(abs, carry_every)):.4f} "
                       f"against {max(map(abs, full_every)):.4f}")
    print()
    print("\n".join(summary))
    print(f"largest difference of a lowest step over every run compared: {worst:.4f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
