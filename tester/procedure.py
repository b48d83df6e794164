# ---------------------------------------------------------------------------
# procedure.py   production test from test-pin readings
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

from tester import linearity

PHASES = ("cathodic", "anodic")
HEADER = ("phase", "code", "volts")

# cathodic pulls the pin below vmid, anodic above it
SIGN = {"cathodic": -1.0, "anodic": +1.0}

# limits of the specification
DNL_MIN_LSB      = -0.9
MISMATCH_MAX_PCT = 2.0

# full-scale window on 60 uA into the nominal test load
FULL_SCALE_A     = 60e-6
LOAD_OHM         = 9.96e3
FULL_SCALE_V     = FULL_SCALE_A * LOAD_OHM
WINDOW           = 0.15

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
CODE   = re.compile(r"\d{1,3}")


class Refused(Exception):
    """Readings that give no verdict."""


@dataclass
class Result:
    dnl:        dict
    inl:        dict
    full_scale: dict
    mismatch:   float

    def figures(self):
        every_dnl = self.dnl["cathodic"] + self.dnl["anodic"]
        every_inl = self.inl["cathodic"] + self.inl["anodic"]
        return [
            ("cathodic_full_scale_v",    self.full_scale["cathodic"]),
            ("anodic_full_scale_v",      self.full_scale["anodic"]),
            ("cathodic_dnl_min_lsb",     min(self.dnl["cathodic"])),
            ("anodic_dnl_min_lsb",       min(self.dnl["anodic"])),
            ("cathodic_inl_abs_max_lsb", max(abs(value) for value in self.inl["cathodic"])),
            ("anodic_inl_abs_max_lsb",   max(abs(value) for value in self.inl["anodic"])),
            ("dnl_min_lsb",              min(every_dnl)),
            ("dnl_abs_max_lsb",          max(abs(value) for value in every_dnl)),
            ("inl_abs_max_lsb",          max(abs(value) for value in every_inl)),
            ("mismatch_pct",             self.mismatch),
        ]

    def failures(self):
        figures = dict(self.figures())
        found = []
        if not figures["dnl_min_lsb"] >= DNL_MIN_LSB:
            found.append(f"DNL {figures['dnl_min_lsb']:.3f} LSB below {DNL_MIN_LSB} LSB")
        if not self.mismatch <= MISMATCH_MAX_PCT:
            found.append(f"mismatch {self.mismatch:.3f} % above {MISMATCH_MAX_PCT} %")
        return found


# ---------------------------------------------------------------------------
# Readings file
# ---------------------------------------------------------------------------

def _volts(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Refused(f"{where}: volts '{text}' is garbled") from None
    if not math.isfinite(value):
        raise Refused(f"{where}: volts '{text}' is not finite")
    # float() also takes '1_0', which no tester writes
    if not NUMBER.fullmatch(text):
        raise Refused(f"{where}: volts '{text}' is garbled")
    return value


def read_readings(path):
    """Test-pin volts by phase, a list indexed by code."""
    try:
        with open(path, newline="") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Refused(f"cannot read {path}: {error}") from None

    numbered = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise Refused(f"{path} is empty")

    number, line = numbered[0]
    header = tuple(field.strip() for field in line.split(","))
    if header != HEADER:
        raise Refused(f"{path}, line {number}: header is '{line.strip()}', "
                      f"expected '{','.join(HEADER)}'")

    readings = {phase: [None] * linearity.CODES for phase in PHASES}
    for number, line in numbered[1:]:
        where = f"{path}, line {number}"
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(HEADER):
            raise Refused(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
        phase, code, volts = fields
        if phase not in PHASES:
            raise Refused(f"{where}: phase '{phase}' is neither cathodic nor anodic")
        if not CODE.fullmatch(code) or int(code) >= linearity.CODES:
            raise Refused(f"{where}: code '{code}' is not a code 0 to {linearity.CODES - 1}")
        code = int(code)
        value = _volts(volts, where)
        if readings[phase][code] is not None:
            raise Refused(f"{where}: second reading of {phase} code {code}")
        readings[phase][code] = value

    for phase in PHASES:
        missing = [code for code, value in enumerate(readings[phase]) if value is None]
        if missing:
            more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
            raise Refused(f"{path}: no reading of {phase} code {missing[0]}{more}")
    return readings


# ---------------------------------------------------------------------------
# Procedure
# ---------------------------------------------------------------------------

def magnitudes(phase, volts):
    """Distance of each reading from the phase's code-0 reading, in V."""
    return [SIGN[phase] * (value - volts[0]) for value in volts]


def evaluate(readings):
    dnl, inl, full_scale = {}, {}, {}
    for phase in PHASES:
        curve = magnitudes(phase, readings[phase])
        top = curve[-1]

        # swapped phases land here too, as a ramp running the wrong way
        if not top > 0:
            rise = readings[phase][-1] - readings[phase][0]
            side = "below" if SIGN[phase] < 0 else "above"
            raise Refused(f"{phase} ramp is flat or reversed: code 255 reads {rise:+.4g} V "
                          f"from code 0, expected {side} it (phases swapped?)")
        if abs(top / FULL_SCALE_V - 1) > WINDOW:
            raise Refused(f"{phase} full scale is {top:.4f} V, outside {FULL_SCALE_V:.4f} V "
                          f"+-{WINDOW:.0%} (an electrode left attached halves it)")

        # A reading past code 0's is a DNL under -1 and not a sign error. The
        # arithmetic takes magnitudes and only ever uses differences, so the
        # curve is lifted to keep that part a FAIL and not a refusal.
        lowest = min(curve)
        if lowest < 0:
            curve = [value - lowest for value in curve]

        try:
            dnl[phase] = linearity.dnl(curve)
            inl[phase] = linearity.inl(curve)
        except ValueError as error:
            raise Refused(f"{phase} phase, {error}") from None
        full_scale[phase] = top

    result = Result(dnl, inl, full_scale, linearity.mismatch_pct(full_scale["cathodic"],
                                                                 full_scale["anodic"]))
    for name, value in result.figures():
        if not math.isfinite(value):
            raise Refused(f"{name} is {value}")
    return result
