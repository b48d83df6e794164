# ---------------------------------------------------------------------------
# test_mismatch.py   arithmetic of the mismatch budget
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("mismatch", ROOT / "design" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)

UNIT = 59e-9


def bits(errors=None):
    errors = errors or {}
    return {f"bit{bit}": [2 ** bit * UNIT * (1 + errors.get(bit, 0.0))] for bit in range(8)}


# ---------------------------------------------------------------------------
# Bit currents to full scale and DNL
# ---------------------------------------------------------------------------

def test_ideal_bits_have_no_dnl():
    figures = mismatch.bit_figures(bits())
    assert figures["full_scale"] == pytest.approx(255 * UNIT)
    assert figures["dnl_mid"] == pytest.approx(0, abs=1e-12)
    assert figures["dnl_abs_max"] == pytest.approx(0, abs=1e-12)


def test_short_msb_gives_negative_mid_dnl():
    # bit 7 one unit short: codes 127 and 128 give the same current
    figures = mismatch.bit_figures(bits({7: -1 / 128}))
    assert figures["dnl_mid"] == pytest.approx(-1)


def test_long_msb_gives_positive_mid_dnl():
    figures = mismatch.bit_figures(bits({7: +1 / 128}))
    assert figures["dnl_mid"] == pytest.approx(2 / (256 / 255) - 1, abs=1e-9)
    assert figures["dnl_abs_max"] == pytest.approx(figures["dnl_mid"])


def test_worst_dnl_is_taken_in_either_sign():
    # bit 6 short makes the worst step positive, bit 6 long makes it negative
    low = mismatch.bit_figures(bits({6: -0.02}))
    high = mismatch.bit_figures(bits({6: +0.02}))
    assert low["dnl_mid"] == pytest.approx(2.28 / (253.72 / 255) - 1)
    assert high["dnl_mid"] == pytest.approx(-0.28 / (256.28 / 255) - 1)
    assert low["dnl_abs_max"] == pytest.approx(low["dnl_mid"])
    assert high["dnl_abs_max"] == pytest.approx(-high["dnl_mid"])


def test_missing_bit_fails():
    values = bits()
    del values["bit3"]
    with pytest.raises(KeyError):
        mismatch.bit_figures(values)


# ---------------------------------------------------------------------------
# Output stage figures
# ---------------------------------------------------------------------------

def test_output_mismatch_sign_and_size():
    figures = mismatch.output_figures({"cathodic": [60e-6], "anodic": [-61.2e-6]})
    assert figures["anodic"] == pytest.approx(61.2e-6)
    assert figures["mismatch"] == pytest.approx(0.02)
    figures = mismatch.output_figures({"cathodic": [61.2e-6], "anodic": [-60e-6]})
    assert figures["mismatch"] == pytest.approx(-1.2 / 61.2)


# ---------------------------------------------------------------------------
# Pelgrom estimates
# ---------------------------------------------------------------------------

def test_relative_sigma_follows_pelgrom():
    # 100 um2 of hv NMOS at gm/ID 10: 0.7 mV of threshold, 7% per volt of it
    sigma = mismatch.relative_sigma(10, 100, "nmos")
    assert sigma == pytest.approx(math.hypot(10 * 0.7e-3, 0.5e-3))
    assert mismatch.relative_sigma(10, 400, "nmos") == pytest.approx(sigma / 2)
    assert mismatch.relative_sigma(10, 100, "pmos") < sigma


def test_mirror_sigma_averages_units():
    # four input units into sixteen output units, as at gain 15
    assert mismatch.mirror_sigma([0.01] * 4, [0.01] * 16) == pytest.approx(0.01 * math.sqrt(1 / 4 + 1 / 16))
    assert mismatch.mirror_sigma([0.01], [0.01] * 4) == pytest.approx(0.01 * math.sqrt(1 + 1 / 4))
    assert mismatch.mirror_sigma([0.01, 0.0], [0.0]) == pytest.approx(0.005)


def test_combine_weights_the_msb_by_128():
    only_msb = mismatch.combine([0] * 7 + [0.01], 0.0)
    assert only_msb["dnl_mid"] == pytest.approx(1.28)
    assert only_msb["full_scale"] == pytest.approx(100 * 128 / 255 * 0.01)
    only_lsb = mismatch.combine([0.01] + [0] * 7, 0.0)
    assert only_lsb["dnl_mid"] == pytest.approx(0.01)
    reference = mismatch.combine([0] * 8, 0.005)
    assert reference["full_scale"] == pytest.approx(0.5)
    assert reference["dnl_mid"] == 0


# ---------------------------------------------------------------------------
# Cell text
# ---------------------------------------------------------------------------

def test_mismatch_switched_off_before_a_comment():
    text = "xa d g s b sg13_hv_nmos w=1u l=2u $ note\nxb d g s b sg13_hv_pmos w=1u l=2u ; note\n* xc"
    lines = mismatch.without_mismatch(text).splitlines()
    assert lines[0] == "xa d g s b sg13_hv_nmos w=1u l=2u mm_ok=0"
    assert lines[1] == "xb d g s b sg13_hv_pmos w=1u l=2u mm_ok=0"
    assert lines[2] == "* xc"


def test_device_area_uses_total_width():
    text = "xbit7_unit a g b vss sg13_hv_nmos w=38.4u l=10u ng=128"
    assert mismatch.device_area(text, "xbit7_unit") == pytest.approx(384)


def test_garbled_size_fails():
    with pytest.raises(SystemExit):
        mismatch.device_area("xa d g s b sg13_hv_nmos w=1.0 l=2u", "xa")
    with pytest.raises(SystemExit):
        mismatch.device_area("xa d g s b sg13_hv_nmos w=1u l=2u", "xmissing")
