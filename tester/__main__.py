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

READINGS is a CSV file of test-pin voltages. The first line is the header
'setting,phase,step,volts'. Every further line holds a setting (code, gain
or offset), a phase (cathodic or anodic), a decimal step and the pin voltage
in V as a finite decimal number, for example 'gain,anodic,7,1.9243'. The
code lines hold codes 0 to 255 at gain 15 and offset 0, the gain lines
gains 0 to 15 at code 255 and offset 0, and the offset lines offsets 0 to
15 at code 0 and gain 15. Lines may come in any order and blank lines are
skipped. Every one of the 576 readings must be present exactly once.

The cathodic phase pulls the pin below vmid and the anodic phase above it.
Each reading is taken as its distance from the same phase's code-0 reading.
The distance at code 255 must lie within {procedure.WINDOW:.0%} of 60 uA x 9.96 kOhm,
{procedure.FULL_SCALE_V:.4f} V. DNL and INL are in LSB of each phase's end-point line,
and the mismatch is the anodic full scale against the cathodic one. The
error of gain G is its reading against (G+1)/16 of the code-255 reading,
in %. The error of offset O is its reading in LSB less 4 x O.

The verdict is PASS when the most negative DNL of either phase is at least
{procedure.DNL_MIN_LSB} LSB, the mismatch is at most {procedure.MISMATCH_MAX_PCT:g} %, every gain error is
within {procedure.GAIN_ERROR_MAX_PCT:g} % and every offset error within {procedure.OFFSET_ERROR_MAX_LSB:g} LSB.

exit status:
  {PASS}  PASS
  {FAIL}  FAIL, a limit is not met
  {REFUSED}  refused, no verdict: a reading missing, repeated, garbled or not
     finite, a flat or reversed ramp (also swapped phases), a full scale
     outside the window, a gain curve that does not increase, an offset
     reading on the wrong side of code 0, an unreadable file or a wrong
     command line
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

    print()
    print(f"{'setting':<8}{'step':>4}  {'cathodic':>9}  {'anodic':>9}  {'unit':<4}  verdict")
    for setting, step, unit, error, passed in result.settings():
        print(f"{setting:<8}{step:>4}  {error['cathodic']:>+9.4f}  {error['anodic']:>+9.4f}  {unit:<4}  "
              + ("PASS" if passed else "FAIL"))
    print()

    failures = result.failures()
    if failures:
        print("verdict: FAIL, " + ", ".join(failures))
        return FAIL
    print("verdict: PASS")
    return PASS


if __name__ == "__main__":
    sys.exit(main())
