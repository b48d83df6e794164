# ---------------------------------------------------------------------------
# test_tester.py   tester procedure and bench script on known ramps
# ---------------------------------------------------------------------------

import random
import subprocess
import sys
from pathlib import Path

import pytest

from tester import bench, procedure
from tester.__main__ import FAIL, PASS, REFUSED, main

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

VMID  = 1.65
LSB_V = 60e-6 * 9.96e3 / 255
SIGN  = {"cathodic": -1, "anodic": +1}


def magnitudes(deviations=None, scale=1.0):
    """Distances from code 0 whose transition k is 1 + deviations[k] LSB wide."""
    deviations = deviations or {}
    values = [0.0]
    for code in range(255):
        values.append(values[-1] + LSB_V * scale * (1 + deviations.get(code, 0.0)))
    return values


def pin(phase, deviations=None, scale=1.0, vmid=VMID):
    return [vmid + SIGN[phase] * value for value in magnitudes(deviations, scale)]


def readings(cathodic=None, anodic=None, scale=1.0, vmid=VMID):
    return {"cathodic": pin("cathodic", cathodic, scale, vmid),
            "anodic":   pin("anodic", anodic, scale, vmid)}


def gain_pin(phase, codes, errors=None):
    """Gains 0 to 15 at (G+1)/16 of the code-255 distance, gain G off by errors[G] %."""
    errors = errors or {}
    zero, top = codes[0], codes[-1]
    return [zero + (top - zero) * (gain + 1) / 16 * (1 + errors.get(gain, 0.0) / 100)
            for gain in range(16)]


def offset_pin(phase, codes, errors=None, scale=1.0):
    """Offsets 0 to 15 at 4 x O end-point steps times scale, offset O off by errors[O] LSB."""
    errors = errors or {}
    zero, top = codes[0], codes[-1]
    step = (top - zero) / 255
    return [zero + step * (4 * offset * scale + errors.get(offset, 0.0)) for offset in range(16)]


def settings_of(codes, gains=None, offsets=None, offset_scale=1.0):
    """Complete readings around a code sweep, with gain and offset errors by phase."""
    gains = gains or {}
    offsets = offsets or {}
    return {
        "code":   codes,
        "gain":   {phase: gain_pin(phase, codes[phase], gains.get(phase)) for phase in codes},
        "offset": {phase: offset_pin(phase, codes[phase], offsets.get(phase), offset_scale)
                   for phase in codes},
    }


def lines_of(volts, order=None):
    """CSV lines of a code sweep by phase, or of complete readings by setting."""
    if "code" not in volts:
        volts = settings_of(volts)
    rows = [f"{setting},{phase},{step},{value!r}" for setting in ("code", "gain", "offset")
            for phase in ("cathodic", "anodic") for step, value in enumerate(volts[setting][phase])]
    if order is not None:
        rows = [rows[index] for index in order]
    return ["setting,phase,step,volts"] + rows


def evaluate(volts):
    return procedure.evaluate(volts if "code" in volts else settings_of(volts))


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, capsys):
    status = main([str(path)])
    captured = capsys.readouterr()
    figures = {}
    table = {}
    for line in captured.out.splitlines():
        fields = line.split()
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        elif len(fields) == 6 and fields[0] in ("gain", "offset"):
            table[fields[0], int(fields[1])] = (float(fields[2]), float(fields[3]), fields[5])
    return status, figures, captured, table


def assert_refused(path, capsys, *words):
    status, _, captured, _ = run(path, capsys)
    assert status == REFUSED
    assert captured.out == ""
    message = captured.err.strip()
    assert message.startswith("tester: refused: ") and "\n" not in message
    for word in words:
        assert word in message
    return message


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_ideal_ramp(tmp_path, capsys):
    status, figures, captured, _ = run(write(tmp_path / "ideal.csv", lines_of(readings())), capsys)
    assert status == PASS
    assert captured.out.endswith("verdict: PASS\n")
    assert figures["cathodic_full_scale_v"] == pytest.approx(0.5976, abs=1e-9)
    assert figures["anodic_full_scale_v"] == pytest.approx(0.5976, abs=1e-9)
    for name in ("dnl_min_lsb", "dnl_abs_max_lsb", "inl_abs_max_lsb", "mismatch_pct"):
        assert abs(figures[name]) < 1e-6, name


# Transition 100 is two LSB wide, and four later ones take back a quarter
# each, so the end points stay and the answer is exact.
DOUBLED = {100: +1.0, 180: -0.25, 181: -0.25, 182: -0.25, 183: -0.25}
DOUBLED_INL = [0.0] * 101 + [1.0] * 80 + [0.75, 0.5, 0.25] + [0.0] * 72


@pytest.mark.parametrize("phase", ["cathodic", "anodic"])
def test_doubled_lsb_at_one_code(phase):
    volts = readings(**{phase: DOUBLED})
    result = evaluate(volts)

    assert result.dnl[phase][100] == pytest.approx(1.0, abs=1e-9)
    assert result.dnl[phase][180] == pytest.approx(-0.25, abs=1e-9)
    assert all(abs(result.dnl[phase][code]) < 1e-9
               for code in range(255) if code not in DOUBLED)
    assert result.inl[phase] == pytest.approx(DOUBLED_INL, abs=1e-9)

    other = "anodic" if phase == "cathodic" else "cathodic"
    assert max(abs(value) for value in result.inl[other]) < 1e-9
    assert result.full_scale[phase] == pytest.approx(0.5976, abs=1e-9)


def test_doubled_lsb_figures(tmp_path, capsys):
    path = write(tmp_path / "doubled.csv", lines_of(readings(cathodic=DOUBLED)))
    status, figures, _, _ = run(path, capsys)
    assert status == PASS
    assert figures["dnl_min_lsb"] == pytest.approx(-0.25, abs=1e-6)
    assert figures["dnl_abs_max_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["inl_abs_max_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["cathodic_inl_abs_max_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["anodic_inl_abs_max_lsb"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("vmid", [1.5, 1.8])
def test_vmid_drops_out(vmid):
    centred = evaluate(readings(DOUBLED, {30: -0.5, 31: +0.5}))
    moved = evaluate(readings(DOUBLED, {30: -0.5, 31: +0.5}, vmid=vmid))
    assert dict(moved.figures()) == pytest.approx(dict(centred.figures()), abs=1e-9)


def test_any_row_order(tmp_path, capsys):
    volts = readings(DOUBLED, {50: -0.5, 51: +0.5})
    order = list(range(576))
    random.Random(7).shuffle(order)
    _, sorted_figures, _, _ = run(write(tmp_path / "sorted.csv", lines_of(volts)), capsys)
    status, figures, _, _ = run(write(tmp_path / "shuffled.csv", lines_of(volts, order)), capsys)
    assert status == PASS
    assert figures == sorted_figures


def test_reading_past_code_zero_fails(tmp_path, capsys):
    # code 1 reads 0.1 LSB beyond code 0, a DNL of -1.1 and a failing part
    volts = readings(cathodic={0: -1.1, 1: +1.1})
    status, figures, captured, _ = run(write(tmp_path / "past.csv", lines_of(volts)), capsys)
    assert status == FAIL
    assert figures["cathodic_dnl_min_lsb"] == pytest.approx(-1.1, abs=1e-6)
    assert "verdict: FAIL" in captured.out


# ---------------------------------------------------------------------------
# Full-scale window
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("scale", [0.5, 2.0, 0.84, 1.16])
def test_scaled_ramp_refused(tmp_path, capsys, scale):
    path = write(tmp_path / "scaled.csv", lines_of(readings(DOUBLED, scale=scale)))
    assert_refused(path, capsys, "full scale", "0.5976")


@pytest.mark.parametrize("phase", ["cathodic", "anodic"])
def test_one_phase_halved_refused(tmp_path, capsys, phase):
    volts = readings()
    volts[phase] = pin(phase, scale=0.5)
    message = assert_refused(write(tmp_path / "half.csv", lines_of(volts)), capsys, phase)
    assert "0.2988" in message


@pytest.mark.parametrize("scale", [0.86, 0.9, 1.1, 1.14])
def test_scaled_inside_window_same_linearity(scale):
    nominal = evaluate(readings(DOUBLED, {20: -0.5, 21: +0.5}))
    scaled = evaluate(readings(DOUBLED, {20: -0.5, 21: +0.5}, scale=scale))
    for phase in procedure.PHASES:
        assert scaled.dnl[phase] == pytest.approx(nominal.dnl[phase], abs=1e-9)
        assert scaled.inl[phase] == pytest.approx(nominal.inl[phase], abs=1e-9)
        assert scaled.full_scale[phase] == pytest.approx(0.5976 * scale, rel=1e-9)
    assert scaled.mismatch == pytest.approx(0.0, abs=1e-9)


# ---------------------------------------------------------------------------
# Flat, reversed and swapped ramps
# ---------------------------------------------------------------------------

def test_phases_swapped_refused(tmp_path, capsys):
    volts = readings()
    swapped = {"cathodic": volts["anodic"], "anodic": volts["cathodic"]}
    assert_refused(write(tmp_path / "swapped.csv", lines_of(swapped)), capsys,
                   "flat or reversed", "swapped")


@pytest.mark.parametrize("phase", ["cathodic", "anodic"])
def test_reversed_ramp_refused(tmp_path, capsys, phase):
    volts = readings()
    volts[phase] = volts[phase][::-1]
    assert_refused(write(tmp_path / "reversed.csv", lines_of(volts)), capsys,
                   phase, "flat or reversed")


@pytest.mark.parametrize("phase", ["cathodic", "anodic"])
def test_flat_ramp_refused(tmp_path, capsys, phase):
    volts = readings()
    volts[phase] = [VMID] * 256
    assert_refused(write(tmp_path / "flat.csv", lines_of(volts)), capsys,
                   phase, "flat or reversed")


# ---------------------------------------------------------------------------
# Worst of the two phases, in either order
# ---------------------------------------------------------------------------

# A has the worst negative DNL, B the worst |DNL| and |INL|
PHASE_A = {40: -0.75, 41: +0.75}
PHASE_B = {90: +0.875, 200: -0.3, 201: -0.3, 202: -0.275}


@pytest.mark.parametrize("cathodic, anodic", [(PHASE_A, PHASE_B), (PHASE_B, PHASE_A)],
                         ids=["a_cathodic", "a_anodic"])
def test_worst_of_either_phase(tmp_path, capsys, cathodic, anodic):
    path = write(tmp_path / "unequal.csv", lines_of(readings(cathodic, anodic)))
    status, figures, _, _ = run(path, capsys)
    assert status == PASS
    assert figures["dnl_min_lsb"] == pytest.approx(-0.75, abs=1e-6)
    assert figures["dnl_abs_max_lsb"] == pytest.approx(0.875, abs=1e-6)
    assert figures["inl_abs_max_lsb"] == pytest.approx(0.875, abs=1e-6)
    assert figures["cathodic_dnl_min_lsb"] == pytest.approx(min(cathodic.values()), abs=1e-6)
    assert figures["anodic_dnl_min_lsb"] == pytest.approx(min(anodic.values()), abs=1e-6)


@pytest.mark.parametrize("cathodic, anodic, status", [
    ({60: -0.95, 61: +0.95}, {}, FAIL),
    ({}, {60: -0.95, 61: +0.95}, FAIL),
    ({60: -0.9, 61: +0.9}, {}, PASS),
    ({60: -0.85, 61: +0.85}, {60: -0.5, 61: +0.5}, PASS),
])
def test_dnl_verdict_either_phase(tmp_path, capsys, cathodic, anodic, status):
    path = write(tmp_path / "dnl.csv", lines_of(readings(cathodic, anodic)))
    result, figures, captured, _ = run(path, capsys)
    assert result == status
    assert captured.out.splitlines()[-1].startswith("verdict: FAIL" if status else "verdict: PASS")


# Each pair sits just either side of 2 %, and only against the cathodic
# full scale do both orders land on the side given.
@pytest.mark.parametrize("cathodic_scale, anodic_scale, status", [
    (1.0,    1.0195, PASS),
    (1.0,    0.9805, PASS),
    (1.0,    1.0204, FAIL),
    (1.0,    0.9796, FAIL),
    (1.0204, 1.0,    PASS),
    (0.9796, 1.0,    FAIL),
])
def test_mismatch_against_cathodic(tmp_path, capsys, cathodic_scale, anodic_scale, status):
    volts = {"cathodic": pin("cathodic", scale=cathodic_scale),
             "anodic":   pin("anodic", scale=anodic_scale)}
    result, figures, _, _ = run(write(tmp_path / "mismatch.csv", lines_of(volts)), capsys)
    mismatch = abs(anodic_scale - cathodic_scale) / cathodic_scale * 100
    assert figures["mismatch_pct"] == pytest.approx(mismatch, rel=1e-5)
    assert result == status


# ---------------------------------------------------------------------------
# Gain and offset errors
# ---------------------------------------------------------------------------

# Gain 3 reads 2 % high and gain 9 3 % low in the cathodic phase, gain 12
# 4.5 % high in the anodic one. Offset 5 reads 0.5 LSB high, offset 12
# 0.75 LSB low and offset 0 0.25 LSB high, all inside the limits.
CLEAN_GAINS   = {"cathodic": {3: +2.0, 9: -3.0}, "anodic": {12: +4.5}}
CLEAN_OFFSETS = {"cathodic": {5: +0.5, 12: -0.75}, "anodic": {0: +0.25}}


def test_clean_settings_pass_with_known_errors(tmp_path, capsys):
    volts = settings_of(readings(DOUBLED, PHASE_A), CLEAN_GAINS, CLEAN_OFFSETS)
    status, figures, captured, table = run(write(tmp_path / "clean.csv", lines_of(volts)), capsys)
    assert status == PASS
    assert captured.out.endswith("verdict: PASS\n")
    assert figures["cathodic_gain_error_abs_max_pct"] == pytest.approx(3.0, abs=1e-6)
    assert figures["anodic_gain_error_abs_max_pct"] == pytest.approx(4.5, abs=1e-6)
    assert figures["gain_error_abs_max_pct"] == pytest.approx(4.5, abs=1e-6)
    assert figures["cathodic_offset_error_abs_max_lsb"] == pytest.approx(0.75, abs=1e-6)
    assert figures["anodic_offset_error_abs_max_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert figures["offset_error_abs_max_lsb"] == pytest.approx(0.75, abs=1e-6)

    assert len(table) == 32
    for setting, errors in (("gain", CLEAN_GAINS), ("offset", CLEAN_OFFSETS)):
        for step in range(16):
            cathodic, anodic, verdict = table[setting, step]
            assert cathodic == pytest.approx(errors["cathodic"].get(step, 0.0), abs=1e-4)
            assert anodic == pytest.approx(errors["anodic"].get(step, 0.0), abs=1e-4)
            assert verdict == "PASS"


def test_settings_errors_exact():
    result = evaluate(settings_of(readings(scale=0.9), CLEAN_GAINS, CLEAN_OFFSETS))
    for phase in procedure.PHASES:
        assert result.gain_error[phase] == pytest.approx(
            [CLEAN_GAINS[phase].get(gain, 0.0) for gain in range(16)], abs=1e-9)
        assert result.offset_error[phase] == pytest.approx(
            [CLEAN_OFFSETS[phase].get(offset, 0.0) for offset in range(16)], abs=1e-9)


@pytest.mark.parametrize("phase", ["cathodic", "anodic"])
def test_gain_step_doubled_fails(tmp_path, capsys, phase):
    # the step from gain 7 to gain 8 is two units wide, so gain G >= 8 reads
    # (G+2)/16 of full scale, an error of 100/(G+1) %
    codes = readings()
    volts = settings_of(codes)
    zero, top = codes[phase][0], codes[phase][-1]
    volts["gain"][phase] = [zero + (top - zero) * (gain + 1 + (gain >= 8)) / 16 for gain in range(16)]

    status, figures, captured, table = run(write(tmp_path / "doubled.csv", lines_of(volts)), capsys)
    assert status == FAIL
    assert figures["gain_error_abs_max_pct"] == pytest.approx(100 / 9, abs=1e-4)
    column = 0 if phase == "cathodic" else 1
    for gain in range(16):
        expected = 100 / (gain + 1) if gain >= 8 else 0.0
        assert table["gain", gain][column] == pytest.approx(expected, abs=1e-4)
        assert table["gain", gain][1 - column] == pytest.approx(0.0, abs=1e-4)
        assert table["gain", gain][2] == ("FAIL" if expected > 5 else "PASS")
    assert f"{phase} gain 8 error +11.111 % beyond 5 % and 7 more" in captured.out


@pytest.mark.parametrize("phase", ["cathodic", "anodic"])
def test_gains_exchanged_refused(tmp_path, capsys, phase):
    volts = settings_of(readings())
    gains = volts["gain"][phase]
    gains[5], gains[6] = gains[6], gains[5]
    assert_refused(write(tmp_path / "exchanged.csv", lines_of(volts)), capsys,
                   f"{phase} gain curve is not increasing", "gain 6")


def test_equal_gains_refused(tmp_path, capsys):
    volts = settings_of(readings())
    volts["gain"]["anodic"][11] = volts["gain"]["anodic"][10]
    assert_refused(write(tmp_path / "equal.csv", lines_of(volts)), capsys, "anodic gain curve", "gain 11")


@pytest.mark.parametrize("phase", ["cathodic", "anodic"])
def test_gain_zero_wrong_side_refused(tmp_path, capsys, phase):
    volts = settings_of(readings())
    volts["gain"][phase][0] = VMID - SIGN[phase] * 0.01
    assert_refused(write(tmp_path / "side.csv", lines_of(volts)), capsys, f"{phase} gain 0 reads")


@pytest.mark.parametrize("scale, worst", [(0.5, -30.0), (2.0, +60.0)])
def test_offsets_scaled_fail(tmp_path, capsys, scale, worst):
    volts = settings_of(readings(), offset_scale=scale)
    status, figures, captured, table = run(write(tmp_path / "scaled.csv", lines_of(volts)), capsys)
    assert status == FAIL
    assert figures["offset_error_abs_max_lsb"] == pytest.approx(abs(worst), abs=1e-6)
    for offset in range(16):
        expected = 4 * offset * (scale - 1)
        assert table["offset", offset][:2] == pytest.approx((expected, expected), abs=1e-4)
        assert table["offset", offset][2] == ("PASS" if offset == 0 else "FAIL")
    assert f"offset 15 error {worst:+.3f} LSB beyond 1 LSB and 29 more" in captured.out


@pytest.mark.parametrize("phase", ["cathodic", "anodic"])
def test_offset_wrong_sign_refused(tmp_path, capsys, phase):
    volts = settings_of(readings())
    volts["offset"][phase][7] = VMID - SIGN[phase] * 7 * 4 * LSB_V
    assert_refused(write(tmp_path / "sign.csv", lines_of(volts)), capsys, f"{phase} offset 7 reads")


def test_offset_zero_either_side_judged(tmp_path, capsys):
    # offset 0 expects no current, so a reading on either side is an error
    # and not a sign fault
    volts = settings_of(readings(), offsets={"cathodic": {0: -1.5}, "anodic": {0: +0.5}})
    status, figures, captured, table = run(write(tmp_path / "zero.csv", lines_of(volts)), capsys)
    assert status == FAIL
    assert table["offset", 0] == pytest.approx((-1.5, 0.5, "FAIL"), abs=1e-4)
    assert "cathodic offset 0 error -1.500 LSB" in captured.out


def test_offset_lsb_from_own_sweep():
    # a code sweep 10 % high scales the LSB, and offsets 10 % high read no error
    codes = readings(scale=1.1)
    result = evaluate(settings_of(codes))
    assert max(map(abs, result.offset_error["cathodic"] + result.offset_error["anodic"])) < 1e-9


# A has the worst gain and offset errors in the cathodic phase, B in the anodic one
SETTINGS_A = ({2: -4.0, 14: +1.0}, {3: +0.5})
SETTINGS_B = ({6: +4.75}, {9: -0.875, 10: +0.25})


@pytest.mark.parametrize("cathodic, anodic", [(SETTINGS_A, SETTINGS_B), (SETTINGS_B, SETTINGS_A)],
                         ids=["a_cathodic", "a_anodic"])
def test_worst_setting_of_either_phase(tmp_path, capsys, cathodic, anodic):
    volts = settings_of(readings(), {"cathodic": cathodic[0], "anodic": anodic[0]},
                        {"cathodic": cathodic[1], "anodic": anodic[1]})
    status, figures, _, _ = run(write(tmp_path / "unequal.csv", lines_of(volts)), capsys)
    assert status == PASS
    assert figures["gain_error_abs_max_pct"] == pytest.approx(4.75, abs=1e-6)
    assert figures["offset_error_abs_max_lsb"] == pytest.approx(0.875, abs=1e-6)
    assert figures["cathodic_gain_error_abs_max_pct"] == pytest.approx(
        max(map(abs, cathodic[0].values())), abs=1e-6)
    assert figures["anodic_offset_error_abs_max_lsb"] == pytest.approx(
        max(map(abs, anodic[1].values())), abs=1e-6)


@pytest.mark.parametrize("setting, limit, unit", [("gain", 5.0, "%"), ("offset", 1.0, "LSB")])
@pytest.mark.parametrize("phase", ["cathodic", "anodic"])
def test_setting_verdict_at_its_limit(tmp_path, capsys, setting, limit, unit, phase):
    for error, status in ((0.98 * limit, PASS), (-0.98 * limit, PASS), (1.02 * limit, FAIL), (-1.02 * limit, FAIL)):
        errors = {phase: {4: error}}
        volts = settings_of(readings(), **{f"{setting}s": errors})
        result, _, captured, _ = run(write(tmp_path / "limit.csv", lines_of(volts)), capsys)
        assert result == status
        if status == FAIL:
            assert f"{phase} {setting} 4 error {error:+.3f} {unit}" in captured.out


# ---------------------------------------------------------------------------
# Refused readings files
# ---------------------------------------------------------------------------

# line numbers of the first reading of each block, the header being line 0
CODE_CATHODIC, CODE_ANODIC = 1, 257
GAIN_CATHODIC, GAIN_ANODIC = 513, 529
OFFSET_CATHODIC, OFFSET_ANODIC = 545, 561


def edited(index, text):
    """Good readings with line index (0 is the header) replaced, or dropped for None."""
    lines = lines_of(readings())
    if text is None:
        del lines[index]
    else:
        lines[index] = text
    return lines


BAD_FILES = {
    "missing_cathodic":   (edited(CODE_CATHODIC + 77, None), ["no reading of cathodic code 77"]),
    "missing_anodic_255": (edited(CODE_ANODIC + 255, None), ["no reading of anodic code 255"]),
    "missing_many":       (lines_of(readings())[:300], ["no reading of anodic code 43", "212 more"]),
    "duplicated":         (edited(CODE_ANODIC + 9, "code,anodic,8,1.66"), ["second reading of anodic code 8"]),
    "duplicated_same":    (lines_of(readings()) + ["code,cathodic,255,1.0524"], ["second reading"]),
    "nan":                (edited(CODE_CATHODIC + 40, "code,cathodic,40,nan"), ["not finite"]),
    "nan_capital":        (edited(CODE_CATHODIC + 40, "code,cathodic,40,NaN"), ["not finite"]),
    "inf":                (edited(CODE_ANODIC + 255, "code,anodic,255,inf"), ["not finite"]),
    "minus_inf":          (edited(CODE_CATHODIC + 3, "code,cathodic,3,-inf"), ["not finite"]),
    "overflow":           (edited(CODE_CATHODIC + 3, "code,cathodic,3,1e999"), ["not finite"]),
    "letters":            (edited(CODE_CATHODIC + 5, "code,cathodic,5,1.6x4"), ["garbled"]),
    "decimal_comma":      (edited(CODE_CATHODIC + 5, "code,cathodic,5,1,6383"), ["5 fields"]),
    "empty_volts":        (edited(CODE_CATHODIC + 5, "code,cathodic,5,"), ["garbled"]),
    "underscore":         (edited(CODE_CATHODIC + 5, "code,cathodic,5,1_6"), ["garbled"]),
    "hex":                (edited(CODE_CATHODIC + 5, "code,cathodic,5,0x1"), ["garbled"]),
    "three_fields":       (edited(CODE_CATHODIC + 5, "cathodic,5,1.638"), ["3 fields"]),
    "phase_name":         (edited(CODE_CATHODIC + 5, "code,cathode,5,1.638"), ["phase 'cathode'"]),
    "code_256":           (edited(CODE_CATHODIC + 5, "code,cathodic,256,1.638"), ["code '256'"]),
    "code_negative":      (edited(CODE_CATHODIC + 5, "code,cathodic,-5,1.638"), ["code '-5'"]),
    "code_float":         (edited(CODE_CATHODIC + 5, "code,cathodic,5.0,1.638"), ["code '5.0'"]),
    "setting_name":       (edited(GAIN_CATHODIC + 2, "gains,cathodic,2,1.6"), ["line 516", "setting 'gains'"]),
    "setting_case":       (edited(OFFSET_ANODIC + 2, "Offset,anodic,2,1.66"), ["setting 'Offset'"]),
    "gain_16":            (edited(GAIN_ANODIC + 3, "gain,anodic,16,1.9"), ["line 533", "gain '16'"]),
    "offset_16":          (edited(OFFSET_CATHODIC + 3, "offset,cathodic,16,1.6"), ["offset '16'"]),
    "gain_missing":       (edited(GAIN_CATHODIC + 7, None), ["no reading of cathodic gain 7"]),
    "gain_anodic_gone":   ([line for line in lines_of(readings()) if not line.startswith("gain,anodic")],
                           ["no reading of anodic gain 0", "15 more"]),
    "offset_missing":     (edited(OFFSET_ANODIC + 15, None), ["no reading of anodic offset 15"]),
    "offsets_gone":       ([line for line in lines_of(readings()) if not line.startswith("offset")],
                           ["no reading of cathodic offset 0", "15 more"]),
    "gain_duplicated":    (edited(GAIN_ANODIC + 4, "gain,anodic,3,1.8"), ["line 534", "second reading of anodic gain 3"]),
    "offset_duplicated":  (lines_of(readings()) + ["offset,cathodic,9,1.6"], ["second reading of cathodic offset 9"]),
    "gain_garbled":       (edited(GAIN_CATHODIC + 4, "gain,cathodic,4,1.5O"), ["line 518", "garbled"]),
    "offset_nan":         (edited(OFFSET_ANODIC + 1, "offset,anodic,1,nan"), ["line 563", "not finite"]),
    "gain_in_code":       (edited(GAIN_CATHODIC + 4, "code,cathodic,4,1.5"), ["second reading of cathodic code 4"]),
    "header":             (edited(0, "setting,phase,step,voltage"), ["header"]),
    "old_header":         (edited(0, "phase,code,volts"), ["header is 'phase,code,volts'"]),
    "no_header":          (lines_of(readings())[1:], ["header"]),
    "empty":              ([], ["empty"]),
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_file_refused(tmp_path, capsys, case):
    lines, words = BAD_FILES[case]
    assert_refused(write(tmp_path / f"{case}.csv", lines), capsys, *words)


@pytest.mark.parametrize("name, words", [
    ("tester_semicolons.csv", ["header is 'setting;phase;step;volts'"]),
    ("tester_short.csv",      ["no reading of cathodic code 3", "252 more"]),
    ("tester_codes_only.csv", ["header is 'phase,code,volts'"]),
])
def test_bad_case_refused(capsys, name, words):
    assert_refused(CASES / name, capsys, *words)


def test_unreadable_refused(tmp_path, capsys):
    assert_refused(tmp_path / "none.csv", capsys, "cannot read")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "tester", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_pass_fail_refused(tmp_path):
    good = write(tmp_path / "good.csv", lines_of(readings()))
    failing = write(tmp_path / "failing.csv", lines_of(readings({9: -1.0, 10: +1.0})))
    gain_failing = write(tmp_path / "gain.csv", lines_of(settings_of(readings(), {"anodic": {0: 6.0}})))
    swapped = write(tmp_path / "swapped.csv", lines_of(readings(scale=-1.0)))

    result = command(str(good))
    assert result.returncode == 0 and result.stdout.endswith("verdict: PASS\n")
    result = command(str(failing))
    assert result.returncode == 1 and "verdict: FAIL" in result.stdout
    result = command(str(gain_failing))
    assert result.returncode == 1 and "verdict: FAIL, anodic gain 0 error +6.000 %" in result.stdout
    result = command(str(swapped))
    assert result.returncode == 2 and result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_command_usage():
    result = command()
    assert result.returncode == 2 and "usage" in result.stderr
    result = command("--help")
    assert result.returncode == 0 and "setting,phase,step,volts" in result.stdout


# ---------------------------------------------------------------------------
# Bench script
# ---------------------------------------------------------------------------

def bench_table(path, volts, amps):
    """Deck tables from complete readings and output currents."""
    lines = [" " + " ".join(bench.COLUMNS)]
    for code in range(256):
        fields = [code, volts["code"]["cathodic"][code], volts["code"]["anodic"][code],
                  amps["code"]["cathodic"][code], amps["code"]["anodic"][code]]
        lines.append(" " + "  ".join(f"{value:.10e}" for value in fields))
    (path / "tester.dat").write_text("\n".join(lines) + "\n")

    lines = [" " + " ".join(bench.SETTING_COLUMNS)]
    for step in range(16):
        fields = [step]
        for setting in ("gain", "offset"):
            fields += [volts[setting]["cathodic"][step], volts[setting]["anodic"][step],
                       amps[setting]["cathodic"][step], amps[setting]["anodic"][step]]
        lines.append(" " + "  ".join(f"{value:.10e}" for value in fields))
    (path / "settings.dat").write_text("\n".join(lines) + "\n")
    return path


def output_current(volts):
    """Meter current that gives the readings on the nominal load, positive while sinking."""
    return {setting: {phase: [(VMID - value) / 9.96e3 for value in volts[setting][phase]]
                      for phase in procedure.PHASES}
            for setting in ("code", "gain", "offset")}


def bench_figures(path, capsys):
    status = bench.main([str(path)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}, captured


def test_bench_agreeing_readings(tmp_path, capsys):
    volts = settings_of(readings(DOUBLED, PHASE_A), CLEAN_GAINS, CLEAN_OFFSETS)
    path = bench_table(tmp_path, volts, output_current(volts))
    status, figures, _ = bench_figures(path, capsys)
    assert status == 0
    assert figures["inl_error_lsb"] < 1e-5
    assert figures["gain_error_difference_pct"] < 1e-5
    assert figures["offset_error_difference_lsb"] < 1e-5
    assert figures["inl_abs_max_lsb"] == pytest.approx(1.0, abs=1e-5)
    assert figures["current_inl_abs_max_lsb"] == pytest.approx(1.0, abs=1e-5)
    assert figures["current_gain_error_abs_max_pct"] == pytest.approx(4.5, abs=1e-5)
    assert figures["current_offset_error_abs_max_lsb"] == pytest.approx(0.75, abs=1e-5)
    assert (path / "readings.csv").read_text().startswith("setting,phase,step,volts\n")


@pytest.mark.parametrize("phase", ["cathodic", "anodic"])
def test_bench_finds_a_difference(tmp_path, capsys, phase):
    step = {70: -0.5, 71: +0.5}
    path = bench_table(tmp_path, settings_of(readings(**{phase: step})), output_current(settings_of(readings())))
    status, figures, _ = bench_figures(path, capsys)
    assert status == 0
    assert figures["inl_error_lsb"] == pytest.approx(0.5, abs=1e-5)


@pytest.mark.parametrize("phase", ["cathodic", "anodic"])
def test_bench_finds_a_gain_difference(tmp_path, capsys, phase):
    volts = settings_of(readings(), {phase: {13: -1.5}})
    path = bench_table(tmp_path, volts, output_current(settings_of(readings(), {phase: {13: +0.5}})))
    status, figures, _ = bench_figures(path, capsys)
    assert status == 0
    assert figures["gain_error_difference_pct"] == pytest.approx(2.0, abs=1e-5)
    assert figures["offset_error_difference_lsb"] < 1e-5


@pytest.mark.parametrize("phase", ["cathodic", "anodic"])
def test_bench_finds_an_offset_difference(tmp_path, capsys, phase):
    volts = settings_of(readings(), offsets={phase: {6: +0.3}})
    path = bench_table(tmp_path, volts, output_current(settings_of(readings(), offsets={phase: {6: -0.1}})))
    status, figures, _ = bench_figures(path, capsys)
    assert status == 0
    assert figures["offset_error_difference_lsb"] == pytest.approx(0.4, abs=1e-5)
    assert figures["gain_error_difference_pct"] < 1e-5


def test_bench_failed_measure(tmp_path, capsys):
    volts = settings_of(readings())
    volts["code"]["anodic"][12] = 1e30
    status, _, captured = bench_figures(bench_table(tmp_path, volts, output_current(settings_of(readings()))),
                                        capsys)
    assert status != 0
    assert "failed" in captured.err


def test_bench_failed_setting_measure(tmp_path, capsys):
    volts = settings_of(readings())
    volts["offset"]["cathodic"][4] = 1e30
    status, _, captured = bench_figures(bench_table(tmp_path, volts, output_current(settings_of(readings()))),
                                        capsys)
    assert status != 0
    assert "settings.dat: step 4" in captured.err and "failed" in captured.err


def test_bench_missing_settings_table(tmp_path, capsys):
    volts = settings_of(readings())
    bench_table(tmp_path, volts, output_current(volts))
    (tmp_path / "settings.dat").unlink()
    status, _, captured = bench_figures(tmp_path, capsys)
    assert status != 0
    assert "settings.dat" in captured.err


def test_bench_refused_readings(tmp_path, capsys):
    volts = settings_of(readings(scale=0.5))
    path = bench_table(tmp_path, volts, output_current(volts))
    status, _, captured = bench_figures(path, capsys)
    assert status != 0
    assert "refused" in captured.err
