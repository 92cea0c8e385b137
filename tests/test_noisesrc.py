"""tools/noisesrc.py: seeded noise sources, on spectra of known answer."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import decnoise  # noqa: E402
import noisesrc  # noqa: E402

F = [1e3 * 10 ** (i / 20) for i in range(121)]   # 1 kHz .. 1 GHz


def test_flat_density_gives_its_rms():
    d, f_cut = 30e-9, 200e6
    t, v = noisesrc.shaped(F, [d] * len(F), 7, 200e-6, 0.5e-9, 100e6, f_cut)
    want = d * math.sqrt(f_cut)                     # ~424 uV
    assert np.std(v) == pytest.approx(want, rel=0.03)
    assert t[1] - t[0] == pytest.approx(0.5e-9)


def test_one_pole_difference_matches_decnoise():
    d, fc, dtp = 1e-6, 2e6, 110e-9
    dens = [d / math.sqrt(1 + (x / fc) ** 2) for x in F]
    t, v = noisesrc.shaped(F, dens, 3, 400e-6, 1e-9, 1e9, 1e9)
    want = decnoise.diff_rms(F, dens, dtp)
    assert noisesrc.diff_rms_of(t, v, dtp) == pytest.approx(want, rel=0.05)


def test_flat_above_f_flat_and_cut_above_f_cut():
    dens = [1e-9 * x / 1e3 for x in F]               # rising, as an input-referred density
    fx = np.array([0.0, 1e3, 1e6, 50e6, 100e6, 300e6])
    got = noisesrc.density_on(fx, F, dens, 50e6, 200e6)
    assert got[0] == 0.0 and got[-1] == 0.0
    assert got[1] == pytest.approx(1e-9, rel=1e-6)
    assert got[2] == pytest.approx(1e-6, rel=1e-3)
    assert got[4] == pytest.approx(got[3], rel=1e-9)   # held flat from 50 MHz


def test_same_seed_same_waveform_other_seed_other():
    a = noisesrc.shaped(F, [1e-8] * len(F), 11, 1e-6, 1e-9, 100e6, 200e6)[1]
    b = noisesrc.shaped(F, [1e-8] * len(F), 11, 1e-6, 1e-9, 100e6, 200e6)[1]
    c = noisesrc.shaped(F, [1e-8] * len(F), 12, 1e-6, 1e-9, 100e6, 200e6)[1]
    assert np.array_equal(a, b) and not np.array_equal(a, c)


def test_steps_known_timing_and_rms():
    t, v = noisesrc.steps(5, 1e-3, 4000, 400e-9, 365e-9, 401e-9)
    assert t[1] == pytest.approx(365e-9) and v[1] == 0.0
    held = v[2::4]
    assert np.std(held) == pytest.approx(1e-3, rel=0.05)
    assert np.all(v[4::4] == 0.0)                    # back to 0 after t_off
    assert t[4] == pytest.approx(401.1e-9)


def test_pwl_text():
    text = noisesrc.pwl("Vn", "a", "b", [0.0, 1e-9], [0.0, 1e-3])
    assert text.splitlines()[0] == "Vn a b PWL("
    assert "+ 1.000000e-09 1.000000e-03" in text


@pytest.mark.parametrize("f, dens", [
    ([1.0, 1.0, 2.0], [1e-9] * 3),
    ([1.0, 2.0, 3.0], [1e-9, -1e-9, 1e-9]),
    ([1.0, 2.0], [1e-9]),
])
def test_garbled_spectrum_fails(f, dens):
    with pytest.raises(ValueError):
        noisesrc.shaped(f, dens, 1, 1e-6, 1e-9, 1.5, 2.0)


def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        noisesrc.shaped(F, [1e-9] * len(F), -1, 1e-6, 1e-9, 100e6, 200e6)
    with pytest.raises(ValueError):
        noisesrc.shaped(F, [1e-9] * len(F), 1, 1e-6, 1e-9, 300e6, 200e6)
    with pytest.raises(ValueError):
        noisesrc.steps(1, 1e-3, 10, 400e-9, 300e-9, 200e-9)
    with pytest.raises(ValueError):
        noisesrc.diff_rms_of([0.0, 1.0, 3.0], [0.0, 1.0, 2.0], 1.0)
