# ---------------------------------------------------------------------------
# procedure.py   production test from test-pin readings
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

from tester import linearity

PHASES        = ("cathodic", "anodic")
SETTINGS      = ("code", "gain", "offset")
SETTING_STEPS = 16   # 4-bit gain and offset
STEPS         = {"code": linearity.CODES, "gain": SETTING_STEPS, "offset": SETTING_STEPS}
HEADER        = ("setting", "phase", "step", "volts")

# cathodic pulls the pin below vmid, anodic above it
SIGN = {"cathodic": -1.0, "anodic": +1.0}

# limits of the specification
DNL_MIN_LSB          = -0.9
MISMATCH_MAX_PCT     = 2.0
GAIN_ERROR_MAX_PCT   = 5.0
OFFSET_ERROR_MAX_LSB = 1.0

# gain G scales full scale by (G+1)/16, offset O adds 4 x O code steps
GAIN_UNITS   = 16
OFFSET_CODES = 4

# full-scale window on 60 uA into the nominal test load
FULL_SCALE_A = 60e-6
LOAD_OHM     = 9.96e3
FULL_SCALE_V = FULL_SCALE_A * LOAD_OHM
WINDOW       = 0.15

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
STEP   = re.compile(r"\d{1,3}")


class Refused(Exception):
    """Readings that give no verdict."""


@dataclass
class Sweep:
    dnl:        dict
    inl:        dict
    full_scale: dict
    lsb:        dict
    mismatch:   float

    def figures(self):
        every_dnl = self.dnl["cathodic"] + self.dnl["anodic"]
        every_inl = self.inl["cathodic"] + self.inl["anodic"]
        return [
            ("cathodic_full_scale_v",    self.full_scale["cathodic"]),
            ("anodic_full_scale_v",      self.full_scale["anodic"]),
            ("cathodic_dnl_min_lsb",     min(self.dnl["cathodic"])),
            ("anodic_dnl_min_lsb",       min(self.dnl["anodic"])),
            ("cathodic_inl_abs_max_lsb", _largest(self.inl["cathodic"])),
            ("anodic_inl_abs_max_lsb",   _largest(self.inl["anodic"])),
            ("dnl_min_lsb",              min(every_dnl)),
            ("dnl_abs_max_lsb",          _largest(every_dnl)),
            ("inl_abs_max_lsb",          _largest(every_inl)),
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


@dataclass
class Result(Sweep):
    gain_error:   dict
    offset_error: dict

    def figures(self):
        return super().figures() + [
            ("cathodic_gain_error_abs_max_pct",   _largest(self.gain_error["cathodic"])),
            ("anodic_gain_error_abs_max_pct",     _largest(self.gain_error["anodic"])),
            ("gain_error_abs_max_pct",            _largest(self.gain_error["cathodic"]
                                                           + self.gain_error["anodic"])),
            ("cathodic_offset_error_abs_max_lsb", _largest(self.offset_error["cathodic"])),
            ("anodic_offset_error_abs_max_lsb",   _largest(self.offset_error["anodic"])),
            ("offset_error_abs_max_lsb",          _largest(self.offset_error["cathodic"]
                                                           + self.offset_error["anodic"])),
        ]

    def settings(self):
        """Rows of setting, step, unit, error by phase and verdict."""
        rows = []
        for setting, errors, limit, unit in (("gain", self.gain_error, GAIN_ERROR_MAX_PCT, "%"),
                                             ("offset", self.offset_error, OFFSET_ERROR_MAX_LSB, "LSB")):
            for step in range(STEPS[setting]):
                error = {phase: errors[phase][step] for phase in PHASES}
                rows.append((setting, step, unit, error, all(abs(value) <= limit for value in error.values())))
        return rows

    def failures(self):
        found = super().failures()
        for setting, errors, limit, unit in (("gain", self.gain_error, GAIN_ERROR_MAX_PCT, "%"),
                                             ("offset", self.offset_error, OFFSET_ERROR_MAX_LSB, "LSB")):
            missed = [(abs(errors[phase][step]), errors[phase][step], phase, step)
                      for phase in PHASES for step in range(STEPS[setting])
                      if not abs(errors[phase][step]) <= limit]
            if missed:
                _, error, phase, step = max(missed)
                more = f" and {len(missed) - 1} more" if len(missed) > 1 else ""
                found.append(f"{phase} {setting} {step} error {error:+.3f} {unit} "
                             f"beyond {limit:g} {unit}{more}")
        return found


def _largest(values):
    return max(abs(value) for value in values)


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
    """Test-pin volts by setting and phase, a list indexed by step."""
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

    readings = {setting: {phase: [None] * STEPS[setting] for phase in PHASES} for setting in SETTINGS}
    for number, line in numbered[1:]:
        where = f"{path}, line {number}"
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(HEADER):
            raise Refused(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
        setting, phase, step, volts = fields
        if setting not in SETTINGS:
            raise Refused(f"{where}: setting '{setting}' is neither code, gain nor offset")
        if phase not in PHASES:
            raise Refused(f"{where}: phase '{phase}' is neither cathodic nor anodic")
        if not STEP.fullmatch(step) or int(step) >= STEPS[setting]:
            raise Refused(f"{where}: {setting} '{step}' is not a {setting} 0 to {STEPS[setting] - 1}")
        step = int(step)
        value = _volts(volts, where)
        if readings[setting][phase][step] is not None:
            raise Refused(f"{where}: second reading of {phase} {setting} {step}")
        readings[setting][phase][step] = value

    for setting in SETTINGS:
        for phase in PHASES:
            missing = [step for step, value in enumerate(readings[setting][phase]) if value is None]
            if missing:
                more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
                raise Refused(f"{path}: no reading of {phase} {setting} {missing[0]}{more}")
    return readings


# ---------------------------------------------------------------------------
# Procedure
# ---------------------------------------------------------------------------

def magnitudes(phase, volts, zero):
    """Distance of each reading from the phase's code-0 reading, in V."""
    return [SIGN[phase] * (value - zero) for value in volts]


def gain_errors(gains, full_scale):
    """Error of each gain against (G+1)/16 of the code-255 magnitude, in %."""
    return [100 * (value / full_scale * GAIN_UNITS / (gain + 1) - 1) for gain, value in enumerate(gains)]


def offset_errors(offsets, lsb):
    """Error of each offset against 4 x O code steps, in LSB of the code sweep."""
    return [value / lsb - OFFSET_CODES * offset for offset, value in enumerate(offsets)]


def _code_sweep(phase, volts):
    curve = magnitudes(phase, volts, volts[0])
    top = curve[-1]

    # swapped phases land here too, as a ramp running the wrong way
    if not top > 0:
        rise = volts[-1] - volts[0]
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
        return linearity.dnl(curve), linearity.inl(curve), top, linearity.lsb(curve)
    except ValueError as error:
        raise Refused(f"{phase} phase, {error}") from None


def _gain_curve(phase, gains):
    side = "below" if SIGN[phase] < 0 else "above"
    if not gains[0] > 0:
        raise Refused(f"{phase} gain 0 reads {SIGN[phase] * gains[0]:+.4g} V from code 0, "
                      f"expected {side} it")
    for gain in range(1, len(gains)):
        if not gains[gain] > gains[gain - 1]:
            raise Refused(f"{phase} gain curve is not increasing: gain {gain} reads {gains[gain]:.4f} V "
                          f"from code 0, gain {gain - 1} {gains[gain - 1]:.4f} V (gains exchanged?)")


def _offset_signs(phase, offsets):
    side = "below" if SIGN[phase] < 0 else "above"
    for offset in range(1, len(offsets)):
        if offsets[offset] < 0:
            raise Refused(f"{phase} offset {offset} reads {SIGN[phase] * offsets[offset]:+.4g} V "
                          f"from code 0, expected {side} it")


def _finite(result):
    for name, value in result.figures():
        if not math.isfinite(value):
            raise Refused(f"{name} is {value}")
    return result


def code_sweep(codes):
    """INL, DNL and mismatch from the code readings, volts by phase."""
    dnl, inl, full_scale, lsb = {}, {}, {}, {}
    for phase in PHASES:
        dnl[phase], inl[phase], full_scale[phase], lsb[phase] = _code_sweep(phase, codes[phase])
    mismatch = linearity.mismatch_pct(full_scale["cathodic"], full_scale["anodic"])
    return _finite(Sweep(dnl, inl, full_scale, lsb, mismatch))


def evaluate(readings):
    sweep = code_sweep(readings["code"])
    gain_error, offset_error = {}, {}
    for phase in PHASES:
        zero = readings["code"][phase][0]

        gains = magnitudes(phase, readings["gain"][phase], zero)
        _gain_curve(phase, gains)
        gain_error[phase] = gain_errors(gains, sweep.full_scale[phase])

        offsets = magnitudes(phase, readings["offset"][phase], zero)
        _offset_signs(phase, offsets)
        offset_error[phase] = offset_errors(offsets, sweep.lsb[phase])

    return _finite(Result(sweep.dnl, sweep.inl, sweep.full_scale, sweep.lsb, sweep.mismatch,
                          gain_error, offset_error))
