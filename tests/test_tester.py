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


def lines_of(volts, order=None):
    rows = [f"{phase},{code},{value!r}" for phase in ("cathodic", "anodic")
            for code, value in enumerate(volts[phase])]
    if order is not None:
        rows = [rows[index] for index in order]
    return ["phase,code,volts"] + rows


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, capsys):
    status = main([str(path)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, captured


def assert_refused(path, capsys, *words):
    status, _, captured = run(path, capsys)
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
    status, figures, captured = run(write(tmp_path / "ideal.csv", lines_of(readings())), capsys)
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
    result = procedure.evaluate(volts)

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
    status, figures, _ = run(path, capsys)
    assert status == PASS
    assert figures["dnl_min_lsb"] == pytest.approx(-0.25, abs=1e-6)
    assert figures["dnl_abs_max_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["inl_abs_max_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["cathodic_inl_abs_max_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["anodic_inl_abs_max_lsb"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("vmid", [1.5, 1.8])
def test_vmid_drops_out(vmid):
    centred = procedure.evaluate(readings(DOUBLED, {30: -0.5, 31: +0.5}))
    moved = procedure.evaluate(readings(DOUBLED, {30: -0.5, 31: +0.5}, vmid=vmid))
    assert dict(moved.figures()) == pytest.approx(dict(centred.figures()), abs=1e-9)


def test_any_row_order(tmp_path, capsys):
    volts = readings(DOUBLED, {50: -0.5, 51: +0.5})
    order = list(range(512))
    random.Random(7).shuffle(order)
    _, sorted_figures, _ = run(write(tmp_path / "sorted.csv", lines_of(volts)), capsys)
    status, figures, _ = run(write(tmp_path / "shuffled.csv", lines_of(volts, order)), capsys)
    assert status == PASS
    assert figures == sorted_figures


def test_reading_past_code_zero_fails(tmp_path, capsys):
    # code 1 reads 0.1 LSB beyond code 0, a DNL of -1.1 and a failing part
    volts = readings(cathodic={0: -1.1, 1: +1.1})
    status, figures, captured = run(write(tmp_path / "past.csv", lines_of(volts)), capsys)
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
    nominal = procedure.evaluate(readings(DOUBLED, {20: -0.5, 21: +0.5}))
    scaled = procedure.evaluate(readings(DOUBLED, {20: -0.5, 21: +0.5}, scale=scale))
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
    status, figures, _ = run(path, capsys)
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
    result, figures, captured = run(path, capsys)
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
    result, figures, _ = run(write(tmp_path / "mismatch.csv", lines_of(volts)), capsys)
    mismatch = abs(anodic_scale - cathodic_scale) / cathodic_scale * 100
    assert figures["mismatch_pct"] == pytest.approx(mismatch, rel=1e-5)
    assert result == status


# ---------------------------------------------------------------------------
# Refused readings files
# ---------------------------------------------------------------------------

def edited(index, text):
    """Good readings with line index (0 is the header) replaced, or dropped for None."""
    lines = lines_of(readings())
    if text is None:
        del lines[index]
    else:
        lines[index] = text
    return lines


BAD_FILES = {
    "missing_cathodic":   (edited(1 + 77, None), ["no reading of cathodic code 77"]),
    "missing_anodic_255": (edited(512, None), ["no reading of anodic code 255"]),
    "missing_many":       (lines_of(readings())[:300], ["no reading of anodic code 43", "212 more"]),
    "duplicated":         (edited(1 + 256 + 9, "anodic,8,1.66"), ["second reading of anodic code 8"]),
    "duplicated_same":    (lines_of(readings()) + ["cathodic,255,1.0524"], ["second reading"]),
    "nan":                (edited(1 + 40, "cathodic,40,nan"), ["not finite"]),
    "nan_capital":        (edited(1 + 40, "cathodic,40,NaN"), ["not finite"]),
    "inf":                (edited(1 + 256 + 255, "anodic,255,inf"), ["not finite"]),
    "minus_inf":          (edited(1 + 3, "cathodic,3,-inf"), ["not finite"]),
    "overflow":           (edited(1 + 3, "cathodic,3,1e999"), ["not finite"]),
    "letters":            (edited(1 + 5, "cathodic,5,1.6x4"), ["garbled"]),
    "decimal_comma":      (edited(1 + 5, "cathodic,5,1,6383"), ["4 fields"]),
    "empty_volts":        (edited(1 + 5, "cathodic,5,"), ["garbled"]),
    "underscore":         (edited(1 + 5, "cathodic,5,1_6"), ["garbled"]),
    "hex":                (edited(1 + 5, "cathodic,5,0x1"), ["garbled"]),
    "two_fields":         (edited(1 + 5, "cathodic,5"), ["2 fields"]),
    "phase_name":         (edited(1 + 5, "cathode,5,1.638"), ["phase 'cathode'"]),
    "code_256":           (edited(1 + 5, "cathodic,256,1.638"), ["code '256'"]),
    "code_negative":      (edited(1 + 5, "cathodic,-5,1.638"), ["code '-5'"]),
    "code_float":         (edited(1 + 5, "cathodic,5.0,1.638"), ["code '5.0'"]),
    "header":             (edited(0, "phase,code,voltage"), ["header"]),
    "no_header":          (lines_of(readings())[1:], ["header"]),
    "empty":              ([], ["empty"]),
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_file_refused(tmp_path, capsys, case):
    lines, words = BAD_FILES[case]
    assert_refused(write(tmp_path / f"{case}.csv", lines), capsys, *words)


@pytest.mark.parametrize("name, words", [
    ("tester_semicolons.csv", ["header is 'phase;code;volts'"]),
    ("tester_short.csv",      ["no reading of cathodic code 3", "252 more"]),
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
    swapped = write(tmp_path / "swapped.csv", lines_of(readings(scale=-1.0)))

    result = command(str(good))
    assert result.returncode == 0 and result.stdout.endswith("verdict: PASS\n")
    result = command(str(failing))
    assert result.returncode == 1 and "verdict: FAIL" in result.stdout
    result = command(str(swapped))
    assert result.returncode == 2 and result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_command_usage():
    result = command()
    assert result.returncode == 2 and "usage" in result.stderr
    result = command("--help")
    assert result.returncode == 0 and "phase,code,volts" in result.stdout


# ---------------------------------------------------------------------------
# Bench script
# ---------------------------------------------------------------------------

def bench_table(path, volts, amps):
    lines = [" " + " ".join(bench.COLUMNS)]
    for code in range(256):
        fields = [code, volts["cathodic"][code], volts["anodic"][code],
                  amps["cathodic"][code], amps["anodic"][code]]
        lines.append(" " + "  ".join(f"{value:.8e}" for value in fields))
    (path / "tester.dat").write_text("\n".join(lines) + "\n")
    return path


def output_current(cathodic=None, anodic=None):
    return {"cathodic": [value / 9.96e3 for value in magnitudes(cathodic)],
            "anodic":   [-value / 9.96e3 for value in magnitudes(anodic)]}


def bench_figures(path, capsys):
    status = bench.main([str(path)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}, captured


def test_bench_agreeing_readings(tmp_path, capsys):
    path = bench_table(tmp_path, readings(DOUBLED, PHASE_A), output_current(DOUBLED, PHASE_A))
    status, figures, _ = bench_figures(path, capsys)
    assert status == 0
    assert figures["inl_error_lsb"] < 1e-5
    assert figures["inl_abs_max_lsb"] == pytest.approx(1.0, abs=1e-5)
    assert figures["current_inl_abs_max_lsb"] == pytest.approx(1.0, abs=1e-5)
    assert (path / "readings.csv").read_text().startswith("phase,code,volts\n")


@pytest.mark.parametrize("phase", ["cathodic", "anodic"])
def test_bench_finds_a_difference(tmp_path, capsys, phase):
    step = {70: -0.5, 71: +0.5}
    path = bench_table(tmp_path, readings(**{phase: step}), output_current())
    status, figures, _ = bench_figures(path, capsys)
    assert status == 0
    assert figures["inl_error_lsb"] == pytest.approx(0.5, abs=1e-5)


def test_bench_failed_measure(tmp_path, capsys):
    volts = readings()
    volts["anodic"][12] = 1e30
    status, _, captured = bench_figures(bench_table(tmp_path, volts, output_current()), capsys)
    assert status != 0
    assert "failed" in captured.err


def test_bench_refused_readings(tmp_path, capsys):
    path = bench_table(tmp_path, readings(scale=0.5), output_current())
    status, _, captured = bench_figures(path, capsys)
    assert status != 0
    assert "refused" in captured.err
