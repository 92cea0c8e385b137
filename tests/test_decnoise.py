"""tools/decnoise.py: the decision's noise from a spectrum, on spectra of
known answer."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import decnoise  # noqa: E402


def logspace(f0, f1, per_decade=40):
    n = int(round(math.log10(f1 / f0) * per_decade))
    return [f0 * (f1 / f0) ** (i / n) for i in range(n + 1)]


def test_one_pole_difference_known():
    # density d / sqrt(1 + (f/fc)^2): var of x(t) - x(t + dt) is
    # 2 sigma^2 (1 - exp(-2 pi fc dt)), sigma^2 = d^2 pi fc / 2
    d, fc, dt = 1e-6, 1e6, 100e-9
    f = logspace(1.0, 1e9)
    dens = [d / math.sqrt(1 + (x / fc) ** 2) for x in f]
    want = math.sqrt(2 * (d * d * math.pi * fc / 2) * (1 - math.exp(-2 * math.pi * fc * dt)))
    got = decnoise.diff_rms(f, dens, dt)
    assert got == pytest.approx(want, rel=0.01)


def test_white_band_difference_known():
    d, f0, b, dt = 40e-9, 1e3, 200e6, 110e-9
    f = logspace(f0, b)
    dens = [d] * len(f)
    w = 2 * math.pi * dt
    want = math.sqrt(2 * d * d * ((b - f0) - (math.sin(w * b) - math.sin(w * f0)) / w))
    assert decnoise.diff_rms(f, dens, dt) == pytest.approx(want, rel=0.005)
    # fast white noise counts twice: the difference is sqrt(2) of the plain rms
    assert decnoise.diff_rms(f, dens, dt) / decnoise.band_rms(f, dens) == pytest.approx(math.sqrt(2), rel=0.01)


def test_slow_noise_cancels_in_the_difference():
    # 1/f noise from 1 kHz to 100 kHz, 110 ns apart: the difference keeps
    # only ~2 pi f dt of it
    f = logspace(1e3, 1e5)
    dens = [1e-6 * math.sqrt(1e3 / x) for x in f]
    assert decnoise.diff_rms(f, dens, 110e-9) < 0.05 * decnoise.band_rms(f, dens)


def test_band_rms_flat_known():
    f = logspace(1.0, 1e6)
    assert decnoise.band_rms(f, [1e-6] * len(f)) == pytest.approx(1e-6 * math.sqrt(1e6 - 1), rel=1e-6)


def test_ktc_known():
    one = decnoise.ktc_rms(27.0, 0.25e-12)
    assert one == pytest.approx(128.7e-6, rel=0.002)
    assert decnoise.ktc_rms(27.0, 0.25e-12, 0.25e-12) == pytest.approx(one * math.sqrt(2), rel=1e-9)
    assert decnoise.ktc_rms(-40.0, 0.25e-12) < one


def test_rss_known():
    assert decnoise.rss(3.0, 4.0) == pytest.approx(5.0)


@pytest.mark.parametrize("f, dens", [
    ([1.0, 1.0, 2.0], [1e-9, 1e-9, 1e-9]),        # not rising
    ([1.0, 2.0, 3.0], [1e-9, -1e-9, 1e-9]),       # negative density
    ([1.0, 2.0, 3.0], [1e-9, float("nan"), 1e-9]),
    ([1.0, 2.0], [1e-9]),                         # lengths differ
    ([], []),
])
def test_garbled_spectrum_fails(f, dens):
    with pytest.raises(ValueError):
        decnoise.diff_rms(f, dens, 100e-9)


def test_bad_dt_and_caps_fail():
    f = logspace(1.0, 1e6)
    with pytest.raises(ValueError):
        decnoise.diff_rms(f, [1e-9] * len(f), 0.0)
    with pytest.raises(ValueError):
        decnoise.ktc_rms(27.0, 0.0)
    with pytest.raises(ValueError):
        decnoise.ktc_rms(27.0)
    with pytest.raises(ValueError):
        decnoise.rss(1.0, -1.0)
