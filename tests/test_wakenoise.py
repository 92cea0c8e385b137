"""benches/wakenoise.py and benches/decbudget.py: what they read from the
decks and the stage, on texts of known answer."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import decbudget  # noqa: E402
import wakenoise  # noqa: E402


def test_calibration_end_is_the_first_sample_period():
    body = "x\nmeas tran b3 find v(lc3) at=12.3u\nmeas tran b2 find v(lc2) at=12.3u\n"
    assert wakenoise.calibration_end(body) == pytest.approx(12.0e-6)
    assert wakenoise.calibration_end("meas tran b3 find v(lc3) at=9.5u\n") == pytest.approx(9.2e-6)


def test_calibration_end_missing_fails():
    with pytest.raises(RuntimeError, match="b3"):
        wakenoise.calibration_end("meas tran b2 find v(lc2) at=9.5u\n")


def test_wake_stop_known_and_missing():
    assert wakenoise.wake_stop("tran 0.1n 15.5u 0 0.2n\n") == pytest.approx(15.5e-6)
    with pytest.raises(RuntimeError):
        wakenoise.wake_stop("ac dec 10 1 1g\n")


def test_noisy_stage_puts_both_sources_in_gs_core():
    text = wakenoise.noisy_stage("VA a b 0\n", "VB c d 0\n")
    assert "\nXota  vrefota xo " in text or "\nXota vrefota xo " in text
    assert "\nXCh  h chb " in text or "\nXCh h chb " in text
    core = text[text.index(".subckt gs_core"):text.index(".ends gs_core")]
    assert "VA a b 0" in core and "VB c d 0" in core


def test_sub_once_fails_when_absent_or_twice():
    with pytest.raises(RuntimeError, match="0 times"):
        wakenoise.sub_once(r"^nothing$", "x", "a\nb\n", "nothing")
    with pytest.raises(RuntimeError, match="2 times"):
        wakenoise.sub_once(r"^a$", "x", "a\na\n", "a")


def test_noise_seed_from_the_sample(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert wakenoise.noise_seed() == 3 * wakenoise.SEED_MUL + 17
    monkeypatch.setenv("SIGNOFF_SEED", "x3")
    with pytest.raises(RuntimeError):
        wakenoise.noise_seed()
    monkeypatch.delenv("SIGNOFF_SEED")
    monkeypatch.setenv("NOISE_SEED", "5")
    assert wakenoise.noise_seed() == 5


def test_hold_cap_scales_by_area():
    # 11.03 um against 7.75 um squares, with the MIM's 0.153 um edge term
    assert decbudget.hold_cap(125e-15) == pytest.approx(125e-15 * (11.183 / 7.903) ** 2, rel=1e-9)
    assert 50 < float(decbudget.stage_lr()) < 300
