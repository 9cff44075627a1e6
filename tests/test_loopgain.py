"""Known-answer tests of python/sulpipe/loopgain.py.

Every expected value is worked by hand (shown beside it) or from a closed form written here;
none is made by calling the code under test.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from sulpipe import loopgain as lg  # noqa: E402

F = np.logspace(3, 9, 6 * 200 + 1)       # 1 kHz to 1 GHz, 200 points a decade, as the benches sweep


def thevenin(a, zs, zl):
    """Tv and Ti of a break whose driving side is a source a * v(y) behind zs, into a load zl."""
    return a + zs / zl, (1 + a) * zl / zs


def test_return_ratio_real_thevenin():
    # A = 10, Zs = 1 k, Zl = 4 k: Tv = 10.25, Ti = 44, T = (451 - 1) / 56.25 = 8 = 10 * 4 / 5
    tv, ti = thevenin(10.0, 1e3, 4e3)
    assert tv == pytest.approx(10.25)
    assert ti == pytest.approx(44.0)
    assert lg.return_ratio(tv, ti) == pytest.approx(8.0)


def test_return_ratio_complex_thevenin():
    # the loaded return ratio A Zl / (Zs + Zl), whatever the impedances
    a, zs, zl = -3 + 4j, 2.0 + 0j, 2j
    tv, ti = thevenin(a, zs, zl)
    assert lg.return_ratio(tv, ti) == pytest.approx(a * zl / (zs + zl))


def test_one_pole_margin():
    # T = sqrt(2) / (1 + j f / fp): |T| = 1 at f = fp, phase -45 deg, margin 135 deg
    fp = 1e6
    m = lg.phase_margin(F, np.sqrt(2) / (1 + 1j * F / fp))
    assert m.fc_hz == pytest.approx(fp, rel=1e-3)
    assert m.pm_deg == pytest.approx(135.0, abs=0.05)
    assert m.dc_db == pytest.approx(20 * np.log10(np.sqrt(2)), abs=1e-3)   # 3.0103 dB


def test_double_pole_margin():
    # T = 4 / (1 + j x)^2, x = f / fp: |T| = 4 / (1 + x^2) = 1 at x = sqrt(3), phase -2 atan(sqrt(3))
    # = -120 deg: margin 60 deg
    fp = 1e5
    m = lg.phase_margin(F, 4 / (1 + 1j * F / fp) ** 2)
    assert m.fc_hz == pytest.approx(np.sqrt(3) * fp, rel=1e-3)
    assert m.pm_deg == pytest.approx(60.0, abs=0.05)


def test_negative_at_low_frequency():
    # T = -4 / (1 - j x)^2: negative at low frequency, phase 180 + 2 atan(x): at 1 kHz (x = 0.01)
    # 181.146 deg = -178.854; at x = sqrt(3) the phase is 180 + 120 = 300 = -60 deg, 120 deg from -1
    fp = 1e5
    m = lg.phase_margin(F, -4 / (1 - 1j * F / fp) ** 2)
    assert m.phase0_deg == pytest.approx(-(180 - 2 * np.degrees(np.arctan(0.01))), abs=1e-6)
    assert m.pm_deg == pytest.approx(120.0, abs=0.05)


def test_margin_past_the_wrap():
    # T = 2 / (1 + j x)^3, |T| = 1 at x = sqrt(2^(2/3) - 1) = 0.7664, phase -3 atan(0.7664) = -112.0 deg;
    # a fourth pole at x = 1 (with 4 / ...) puts the crossing past -180 deg: T = 4 / (1 + j x)^4 has
    # |T| = 1 at x = 1, phase -180 deg exactly: margin 0
    fp = 1e5
    x = np.sqrt(2 ** (2 / 3) - 1)
    m3 = lg.phase_margin(F, 2 / (1 + 1j * F / fp) ** 3)
    assert m3.pm_deg == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.05)
    m4 = lg.phase_margin(F, 4 / (1 + 1j * F / fp) ** 4)
    assert m4.fc_hz == pytest.approx(fp, rel=1e-3)
    assert m4.pm_deg == pytest.approx(0.0, abs=0.05)


def test_refuses_two_crossings():
    # a resonance that lifts |T| over unity again past the first crossing
    fp, f0 = 1e5, 1e8
    t = 2 / (1 + 1j * F / fp) / (1 - (F / f0) ** 2 + 1j * F / f0 / 1000)
    with pytest.raises(ValueError, match="crosses unity 3 times"):
        lg.phase_margin(F, t)


def test_refuses_no_gain():
    with pytest.raises(ValueError, match="not above unity"):
        lg.phase_margin(F, 0.5 / (1 + 1j * F / 1e6))


def test_refuses_bad_sweep():
    with pytest.raises(ValueError, match="increasing"):
        lg.phase_margin(F[::-1], 2 / (1 + 1j * F[::-1] / 1e6))
