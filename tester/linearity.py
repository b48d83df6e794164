# ---------------------------------------------------------------------------
# linearity.py   DNL, INL and phase mismatch of a transfer curve
# ---------------------------------------------------------------------------
# A curve holds one magnitude per code 0..255, output current in A or
# test-pin voltage in V. DNL and INL are in LSB of the end-point line.

import math
from numbers import Real

CODES    = 256
MID_CODE = 127


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def _magnitude(value, where):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{where}: {value} is not finite")
    # A negative entry means the sign was not removed, or was removed twice.
    if value < 0:
        raise ValueError(f"{where}: {value} is negative, expected a magnitude")
    return value


def _curve(values):
    try:
        count = len(values)
    except TypeError:
        raise ValueError("curve is not a sequence") from None
    if count != CODES:
        raise ValueError(f"curve has {count} values, expected {CODES}")
    curve = [_magnitude(value, f"code {code}") for code, value in enumerate(values)]
    step = (curve[-1] - curve[0]) / (CODES - 1)
    if not step > 0:
        raise ValueError(f"end-point LSB is {step:g}, the ramp is flat or reversed")
    return curve, step


# ---------------------------------------------------------------------------
# Per code
# ---------------------------------------------------------------------------

def lsb(values):
    return _curve(values)[1]


def dnl(values):
    curve, step = _curve(values)
    return [(curve[code + 1] - curve[code]) / step - 1 for code in range(CODES - 1)]


def inl(values):
    curve, step = _curve(values)
    return [(curve[code] - curve[0]) / step - code for code in range(CODES)]


# ---------------------------------------------------------------------------
# Worst cases
# ---------------------------------------------------------------------------

def dnl_min(values):
    return min(dnl(values))


def dnl_abs_max(values):
    return max(abs(step) for step in dnl(values))


def inl_abs_max(values):
    return max(abs(error) for error in inl(values))


def dnl_mid(values):
    """DNL of the transition from code 127 to code 128."""
    return dnl(values)[MID_CODE]


# ---------------------------------------------------------------------------
# Phase mismatch
# ---------------------------------------------------------------------------

def mismatch_pct(cathodic_full_scale, anodic_full_scale):
    cathodic = _magnitude(cathodic_full_scale, "cathodic full scale")
    anodic = _magnitude(anodic_full_scale, "anodic full scale")
    if cathodic == 0:
        raise ValueError("cathodic full scale is zero")
    return abs(anodic - cathodic) / cathodic * 100


def phase_mismatch_pct(cathodic, anodic):
    cathodic_curve, _ = _curve(cathodic)
    anodic_curve, _ = _curve(anodic)
    return mismatch_pct(cathodic_curve[-1], anodic_curve[-1])
