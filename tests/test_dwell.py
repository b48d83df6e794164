# ---------------------------------------------------------------------------
# test_dwell.py   reading table and settling figure of the dwell bench
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("dwell", ROOT / "design" / "dwell.py")
dwell = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dwell)

MIDDLE = 1.65
LSB_V  = 2.4e-3


def columns(cathodic_step=None, anodic_step=None):
    """Ideal test-pin ramps, with one reading moved by (code, LSB) against its early one."""
    table = {}
    for phase, sign, step in (("cathodic", -1, cathodic_step), ("anodic", 1, anodic_step)):
        late = [MIDDLE + sign * LSB_V * code for code in range(dwell.CODES)]
        early = list(late)
        if step:
            code, lsb = step
            early[code] -= lsb * LSB_V
        table[f"{phase}_v"] = late
        table[f"{phase}_early_v"] = early
    return table


def write(path, table, rows=None):
    lines = [" ".join(dwell.COLUMNS)]
    for code in range(dwell.CODES):
        lines.append(" ".join([str(float(code))] + [repr(table[name][code]) for name in dwell.COLUMNS[1:]]))
    if rows is not None:
        lines = lines[:rows + 1]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def test_settled_ramp_reads_zero():
    assert dwell.settling_lsb(columns()) == pytest.approx(0, abs=1e-9)


def test_half_lsb_at_one_code_reads_half():
    assert dwell.settling_lsb(columns(cathodic_step=(128, 0.5))) == pytest.approx(0.5, rel=1e-6)


def test_worst_phase_is_taken_in_both_orders():
    assert dwell.settling_lsb(columns((3, 0.2), (200, 0.7))) == pytest.approx(0.7, rel=1e-6)
    assert dwell.settling_lsb(columns((200, 0.7), (3, 0.2))) == pytest.approx(0.7, rel=1e-6)


def test_flat_ramp_fails():
    table = columns()
    table["anodic_v"] = [MIDDLE] * dwell.CODES
    with pytest.raises(dwell.BenchError):
        dwell.settling_lsb(table)


# ---------------------------------------------------------------------------
# Reading table
# ---------------------------------------------------------------------------

def test_table_reads_back(tmp_path):
    table = columns(anodic_step=(5, 0.1))
    write(tmp_path / "dwell.dat", table)
    assert dwell.read_table(tmp_path / "dwell.dat", dwell.COLUMNS) == table


def test_missing_rows_fail(tmp_path):
    write(tmp_path / "dwell.dat", columns(), rows=255)
    with pytest.raises(dwell.BenchError, match="255 rows"):
        dwell.read_table(tmp_path / "dwell.dat", dwell.COLUMNS)


def test_failed_measure_fails(tmp_path):
    table = columns()
    table["cathodic_v"][17] = 1e30
    write(tmp_path / "dwell.dat", table)
    with pytest.raises(dwell.BenchError, match="code 17"):
        dwell.read_table(tmp_path / "dwell.dat", dwell.COLUMNS)


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "dwell.dat"
    write(path, columns())
    lines = path.read_text().splitlines()
    fields = lines[10].split()
    fields[2] = fields[2][:3] + "x" + fields[2][4:]
    lines[10] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dwell.BenchError, match="code 9"):
        dwell.read_table(path, dwell.COLUMNS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(dwell.BenchError, match="cannot read"):
        dwell.read_table(tmp_path / "dwell.dat", dwell.COLUMNS)


# ---------------------------------------------------------------------------
# Procedure on the code sweep
# ---------------------------------------------------------------------------

def run_main(folder, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["dwell.py", str(folder)])
    status = dwell.main()
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in captured.out.splitlines() if " = " in line)}
    return status, figures, captured


def test_main_reads_the_code_sweep(tmp_path, monkeypatch, capsys):
    # code 100 of the anodic ramp reads half an LSB high: DNL +0.5 then -0.5
    table = columns(anodic_step=(40, 0.25))
    table["anodic_v"][100] += 0.5 * LSB_V
    table["anodic_early_v"][100] += 0.5 * LSB_V
    write(tmp_path / "dwell.dat", table)
    status, figures, captured = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["anodic_dnl_min_lsb"] == pytest.approx(-0.5, abs=1e-5)
    assert figures["cathodic_dnl_min_lsb"] == pytest.approx(0.0, abs=1e-5)
    assert figures["settling_lsb"] == pytest.approx(0.25, abs=1e-5)
    assert "gain_error_abs_max_pct" not in figures
    assert captured.out.endswith("procedure verdict: PASS\n")


def test_main_refuses_a_halved_ramp(tmp_path, monkeypatch, capsys):
    table = columns()
    table["cathodic_v"] = [MIDDLE - 0.5 * (MIDDLE - value) for value in table["cathodic_v"]]
    table["cathodic_early_v"] = list(table["cathodic_v"])
    write(tmp_path / "dwell.dat", table)
    status, _, captured = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "cathodic full scale" in captured.err
