# ---------------------------------------------------------------------------
# test_linearity.py   linearity arithmetic on known transfer curves
# ---------------------------------------------------------------------------

import math

import pytest

from tester import linearity

LSB_A = 235e-9


def curve(deviations=None, step=LSB_A, offset=0.0):
    """Transfer curve whose transition k is 1 + deviations[k] LSB wide."""
    deviations = deviations or {}
    values = [offset]
    for code in range(255):
        values.append(values[-1] + step * (1 + deviations.get(code, 0.0)))
    return values


def mirrored(deviations):
    return {254 - code: value for code, value in deviations.items()}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_ideal_ramp():
    values = curve(offset=2e-9)
    assert linearity.lsb(values) == pytest.approx(LSB_A, rel=1e-12)
    assert max(abs(step) for step in linearity.dnl(values)) < 1e-9
    assert max(abs(error) for error in linearity.inl(values)) < 1e-9


def test_half_step_missing():
    values = curve({100: -0.5, 200: +0.5})
    dnl = linearity.dnl(values)
    inl = linearity.inl(values)

    assert len(dnl) == 255 and len(inl) == 256
    assert dnl[100] == pytest.approx(-0.5, abs=1e-9)
    assert dnl[200] == pytest.approx(+0.5, abs=1e-9)
    assert all(abs(dnl[code]) < 1e-9 for code in range(255) if code not in (100, 200))
    assert all(inl[code] == pytest.approx(-0.5, abs=1e-9) for code in range(101, 201))
    assert all(abs(inl[code]) < 1e-9 for code in list(range(101)) + list(range(201, 256)))
    assert linearity.dnl_min(values) == pytest.approx(-0.5, abs=1e-9)
    assert linearity.inl_abs_max(values) == pytest.approx(0.5, abs=1e-9)


def test_doubled_lsb_at_one_code():
    values = curve({60: +1.0, 100: -0.25, 140: -0.25, 180: -0.25, 220: -0.25})
    assert linearity.dnl(values)[60] == pytest.approx(1.0, abs=1e-9)
    assert linearity.dnl_abs_max(values) == pytest.approx(1.0, abs=1e-9)
    assert linearity.dnl_min(values) == pytest.approx(-0.25, abs=1e-9)


def test_mid_transition():
    values = curve({10: +0.875, 126: -0.125, 127: -0.5, 128: -0.25})
    assert linearity.dnl_mid(values) == pytest.approx(-0.5, abs=1e-9)


# ---------------------------------------------------------------------------
# Worst case in either order
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("flip", [False, True])
def test_dnl_worst_either_order(flip):
    deviations = {30: -0.5, 90: +0.75, 150: -0.25}
    deviations = mirrored(deviations) if flip else deviations
    values = curve(deviations)
    assert linearity.dnl_min(values) == pytest.approx(-0.5, abs=1e-9)
    assert linearity.dnl_abs_max(values) == pytest.approx(0.75, abs=1e-9)


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("sign", [+1, -1])
def test_inl_worst_either_order_and_sign(flip, sign):
    deviations = {50: -0.75 * sign, 100: +0.25 * sign, 200: +0.5 * sign}
    deviations = mirrored(deviations) if flip else deviations
    assert linearity.inl_abs_max(curve(deviations)) == pytest.approx(0.75, abs=1e-9)


# ---------------------------------------------------------------------------
# Phase mismatch
# ---------------------------------------------------------------------------

def test_mismatch_uses_cathodic_reference():
    assert linearity.mismatch_pct(60e-6, 61.2e-6) == pytest.approx(2.0, rel=1e-9)
    assert linearity.mismatch_pct(60e-6, 58.8e-6) == pytest.approx(2.0, rel=1e-9)
    assert linearity.mismatch_pct(61.2e-6, 60e-6) == pytest.approx(1.2 / 61.2 * 100, rel=1e-9)


def test_mismatch_at_full_scale():
    cathodic = curve()
    anodic = cathodic[:255] + [cathodic[255] * 1.02]
    assert linearity.phase_mismatch_pct(cathodic, anodic) == pytest.approx(2.0, rel=1e-9)
    assert linearity.phase_mismatch_pct(anodic, cathodic) == pytest.approx(2 / 1.02, rel=1e-9)


# ---------------------------------------------------------------------------
# Rejected curves
# ---------------------------------------------------------------------------

CURVE_FUNCTIONS = [linearity.lsb, linearity.dnl, linearity.inl, linearity.dnl_min,
                   linearity.dnl_abs_max, linearity.inl_abs_max, linearity.dnl_mid]


def with_value(code, value):
    values = curve()
    values[code] = value
    return values


BAD_CURVES = {
    "short":      curve()[:255],
    "long":       curve() + [256 * LSB_A],
    "empty":      [],
    "nan":        with_value(77, math.nan),
    "inf":        with_value(255, math.inf),
    "text":       with_value(3, "3e-7"),
    "none":       with_value(0, None),
    "negated":    [-value for value in curve()],
    "one_sign":   with_value(40, -curve()[40]),
    "reversed":   curve()[::-1],
    "flat":       [LSB_A] * 256,
}


@pytest.mark.parametrize("function", CURVE_FUNCTIONS, ids=lambda function: function.__name__)
@pytest.mark.parametrize("case", BAD_CURVES)
def test_bad_curve_rejected(function, case):
    with pytest.raises(ValueError):
        function(BAD_CURVES[case])


def test_not_a_sequence_rejected():
    with pytest.raises(ValueError):
        linearity.dnl(None)


@pytest.mark.parametrize("cathodic, anodic", [
    (0.0, 60e-6), (-60e-6, 60e-6), (60e-6, -60e-6), (math.nan, 60e-6), (60e-6, math.inf),
])
def test_bad_full_scale_rejected(cathodic, anodic):
    with pytest.raises(ValueError):
        linearity.mismatch_pct(cathodic, anodic)


def test_bad_phase_curve_rejected():
    with pytest.raises(ValueError):
        linearity.phase_mismatch_pct(curve(), curve()[::-1])
