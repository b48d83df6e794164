# ---------------------------------------------------------------------------
# report.py   linearity figures from an ngspice wrdata table
# ---------------------------------------------------------------------------

import math
import sys

from tester import linearity

PHASES = ("cathodic", "anodic")


class TableError(Exception):
    pass


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def read_table(path):
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if not lines:
        raise TableError(f"{path} is empty")

    # ngspice names the scale after the swept source, so only the phases are named
    header = lines[0]
    if len(header) != 3 or sorted(header[1:]) != sorted(PHASES):
        raise TableError(f"{path}: header is '{' '.join(header)}', "
                         f"expected a scale name then {' and '.join(PHASES)}")

    rows = lines[1:]
    if len(rows) != linearity.CODES:
        raise TableError(f"{path} has {len(rows)} rows, expected {linearity.CODES}")

    columns = {name: [] for name in header[1:]}
    for code, fields in enumerate(rows):
        if len(fields) != 3:
            raise TableError(f"{path}: row of code {code} has {len(fields)} fields")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}: row of code {code} is garbled: {' '.join(fields)}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise TableError(f"{path}: row of code {code} is not finite: {' '.join(fields)}")
        if abs(numbers[0] - code) > 1e-6:
            raise TableError(f"{path}: row {code} holds code {fields[0]}")
        for name, number in zip(header[1:], numbers[1:]):
            columns[name].append(number)
    return columns


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(columns):
    dnl, inl, lsb = {}, {}, {}
    for phase in PHASES:
        try:
            dnl[phase] = linearity.dnl(columns[phase])
            inl[phase] = linearity.inl(columns[phase])
            lsb[phase] = linearity.lsb(columns[phase])
        except ValueError as error:
            raise TableError(f"{phase} phase, {error}") from None

    every_dnl = dnl["cathodic"] + dnl["anodic"]
    every_inl = inl["cathodic"] + inl["anodic"]
    return [
        ("dnl_min_lsb",          min(every_dnl)),
        ("dnl_abs_max_lsb",      max(abs(value) for value in every_dnl)),
        ("inl_abs_max_lsb",      max(abs(value) for value in every_inl)),
        ("dnl_mid_lsb",          min(dnl[phase][linearity.MID_CODE] for phase in PHASES)),
        ("cathodic_dnl_min_lsb", min(dnl["cathodic"])),
        ("anodic_dnl_min_lsb",   min(dnl["anodic"])),
        ("lsb_na",               (lsb["cathodic"] + lsb["anodic"]) / 2 * 1e9),
    ]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python3 -m tester.report FILE", file=sys.stderr)
        return 2

    try:
        results = figures(read_table(arguments[0]))
    except TableError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
