# ---------------------------------------------------------------------------
# __main__.py   tester procedure on a readings file
# ---------------------------------------------------------------------------

import sys

from tester import procedure

PASS    = 0
FAIL    = 1
REFUSED = 2

USAGE = f"""\
usage: python3 -m tester READINGS

READINGS is a CSV file of test-pin voltages, one reading for each phase and
code. The first line is the header 'phase,code,volts'. Every further line
holds a phase (cathodic or anodic), a decimal code 0 to 255 and the pin
voltage in V as a finite decimal number, for example 'anodic,17,1.6903'.
Lines may come in any order and blank lines are skipped. Every one of the
512 readings must be present exactly once.

The cathodic phase pulls the pin below vmid and the anodic phase above it.
Each reading is taken as its distance from the same phase's code-0 reading.
The distance at code 255 must lie within {procedure.WINDOW:.0%} of 60 uA x 9.96 kOhm,
{procedure.FULL_SCALE_V:.4f} V. DNL and INL are in LSB of each phase's end-point line,
and the mismatch is the anodic full scale against the cathodic one.

The verdict is PASS when the most negative DNL of either phase is at least
{procedure.DNL_MIN_LSB} LSB and the mismatch is at most {procedure.MISMATCH_MAX_PCT:g} %.

exit status:
  {PASS}  PASS
  {FAIL}  FAIL, a limit is not met
  {REFUSED}  refused, no verdict: a reading missing, repeated, garbled or not
     finite, a flat or reversed ramp (also swapped phases), a full scale
     outside the window, an unreadable file or a wrong command line
"""


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments in (["-h"], ["--help"]):
        print(USAGE, end="")
        return PASS
    if len(arguments) != 1:
        print("usage: python3 -m tester READINGS (--help for the file format)", file=sys.stderr)
        return REFUSED

    try:
        result = procedure.evaluate(procedure.read_readings(arguments[0]))
    except procedure.Refused as error:
        print(f"tester: refused: {error}", file=sys.stderr)
        return REFUSED

    for name, value in result.figures():
        print(f"{name} = {value:.6g}")
    failures = result.failures()
    if failures:
        print("verdict: FAIL, " + ", ".join(failures))
        return FAIL
    print("verdict: PASS")
    return PASS


if __name__ == "__main__":
    sys.exit(main())
