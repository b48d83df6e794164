# ---------------------------------------------------------------------------
# test_report.py   linearity report from ngspice wrdata tables
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from tester import report

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

NAMES = ["dnl_min_lsb", "dnl_abs_max_lsb", "inl_abs_max_lsb", "dnl_mid_lsb",
         "cathodic_dnl_min_lsb", "anodic_dnl_min_lsb", "lsb_na"]

# phase A has the worst negative DNL, also at mid scale
# phase B has the worst |DNL| and |INL|, both positive
PHASE_A = {20: +0.5, 127: -0.5}
PHASE_B = {60: +0.75, 127: -0.125, 200: -0.375, 230: -0.25}


def curve(deviations, step):
    values = [0.0]
    for code in range(255):
        values.append(values[-1] + step * (1 + deviations.get(code, 0.0)))
    return values


def write_table(path, columns, header=("v-sweep", "cathodic", "anodic"), codes=None):
    codes = list(range(256)) if codes is None else codes
    lines = [" " + " ".join(f"{name:<15s}" for name in header)]
    for row, code in enumerate(codes):
        fields = [f"{code:.8e}"] + [f"{column[row]:.8e}" for column in columns]
        lines.append(" " + "  ".join(fields) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, capsys):
    status = report.main([str(path)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cathodic, anodic, header", [
    (PHASE_A, PHASE_B, ("code", "cathodic", "anodic")),
    (PHASE_B, PHASE_A, ("code", "cathodic", "anodic")),
    (PHASE_A, PHASE_B, ("v-sweep", "anodic", "cathodic")),
], ids=["worse_first", "worse_second", "columns_swapped"])
def test_worse_phase_either_order(tmp_path, capsys, cathodic, anodic, header):
    columns = {"cathodic": curve(cathodic, 235e-9), "anodic": curve(anodic, 237e-9)}
    path = write_table(tmp_path / "linearity.dat", [columns[name] for name in header[1:]], header)
    status, figures, _ = run(path, capsys)

    assert status == 0
    assert list(figures) == NAMES
    expected = {
        "dnl_min_lsb":          -0.5,
        "dnl_abs_max_lsb":      0.75,
        "inl_abs_max_lsb":      0.75,
        "dnl_mid_lsb":          -0.5,
        "cathodic_dnl_min_lsb": min(cathodic.values()),
        "anodic_dnl_min_lsb":   min(anodic.values()),
        "lsb_na":               236.0,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-4), name


def test_ngspice_table(capsys):
    status, figures, _ = run(CASES / "linearity_half_step.dat", capsys)
    assert status == 0
    assert figures["cathodic_dnl_min_lsb"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["anodic_dnl_min_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["inl_abs_max_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert figures["dnl_mid_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["lsb_na"] == pytest.approx(236.0, abs=1e-6)


def test_command_line(tmp_path):
    path = write_table(tmp_path / "ramp.dat", [curve({}, 235e-9), curve({}, 235e-9)])
    result = subprocess.run([sys.executable, "-m", "tester.report", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == NAMES
    assert "lsb_na = 235\n" in result.stdout


# ---------------------------------------------------------------------------
# Rejected tables
# ---------------------------------------------------------------------------

def good():
    return [curve({}, 235e-9), curve({}, 237e-9)]


def with_value(columns, phase, code, value):
    columns[phase][code] = value
    return columns


def bad_table(path, case):
    header = ("code", "cathodic", "anodic")
    codes = list(range(256))
    columns = good()
    if case == "missing":
        return path
    if case == "empty":
        path.write_text("")
        return path
    if case == "header_only":
        path.write_text(" code cathodic anodic\n")
        return path
    if case == "garbled":
        lines = write_table(path, columns).read_text().splitlines()
        lines[91] = lines[91].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
        return path
    if case == "short":
        columns, codes = [column[:255] for column in columns], codes[:255]
    elif case == "long":
        columns, codes = [column + [column[-1]] for column in columns], codes + [256]
    elif case == "codes_swapped":
        codes[10], codes[11] = 11, 10
    elif case == "codes_from_one":
        codes = [code + 1 for code in codes]
    elif case == "nan":
        columns = with_value(columns, 1, 40, float("nan"))
    elif case == "inf":
        columns = with_value(columns, 0, 255, float("inf"))
    elif case == "sign_swapped":
        columns[1] = [-value for value in columns[1]]
    elif case == "reversed":
        columns[0] = columns[0][::-1]
    elif case == "wrong_name":
        header = ("code", "cathodic", "anode")
        columns = good()
    elif case == "same_name":
        header = ("code", "cathodic", "cathodic")
    elif case == "four_columns":
        header = ("code", "cathodic", "anodic", "extra")
        columns = columns + [columns[0]]
    return write_table(path, columns, header, codes)


BAD_CASES = ["missing", "empty", "header_only", "garbled", "short", "long", "codes_swapped",
             "codes_from_one", "nan", "inf", "sign_swapped", "reversed", "wrong_name",
             "same_name", "four_columns"]


@pytest.mark.parametrize("case", BAD_CASES)
def test_bad_table_fails(tmp_path, capsys, case):
    path = bad_table(tmp_path / "linearity.dat", case)
    status, figures, captured = run(path, capsys)
    assert status != 0
    assert captured.out == ""
    assert captured.err.strip()


def test_bad_table_fails_on_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tester.report", str(tmp_path / "none.dat")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
