"""benches/steps.py: the step table's measures on waveforms of known answer,
both signs of step, the deck it writes, and refusing what can't be read."""
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import steps  # noqa: E402
import sweep  # noqa: E402

T0 = (sweep.NP - 1) * sweep.PERIOD + sweep.T_RISE     # phi2's rise, last short period
K_DENSE = int((T0 + 200e-9) / 0.05e-9)                  # dense points until 200 ns after it


def wave(step, tau, v0=0.6):
    """out: v0 until T0, then an exponential approach to v0 + step with time
    constant tau; 0.05 ns points through the phase, sparse after it."""
    t, v = [], []
    k = 0
    while True:
        x = k * 0.05e-9 if k <= K_DENSE else (K_DENSE + (k - K_DENSE) * 200) * 0.05e-9
        if x > 3.6e-6:
            break
        if x <= T0:
            y = v0
        else:
            s = x - T0
            y = v0 + step * (1 - math.exp(-s / tau))
        t.append(x)
        v.append(y)
        k += 1
    return t, v


@pytest.mark.parametrize("step", [0.5, -0.5, 0.1, -0.1])
def test_exponential_settling_known_answer(step):
    # to 0.1 % of its own height: tau ln 1000 = 6.908 tau, whatever the sign
    # and height; to 0.5 mV: tau ln(|step| / 0.5 mV)
    tau = 3e-9
    t, v = wave(step, tau)
    fig = steps.measure(t, v, step)
    assert fig["t_ns"] == pytest.approx(tau * math.log(1000) * 1e9, abs=0.06)
    assert fig["tabs_ns"] == pytest.approx(tau * math.log(abs(step) / 0.5e-3) * 1e9, abs=0.06)
    assert fig["step_v"] == pytest.approx(step, rel=1e-6)
    # an exponential never crosses its final value: a negative closest approach
    assert fig["os_pct"] <= 0


def test_smaller_step_reads_the_relative_band():
    # a 0.1 V step settles to its own 0.1 % (0.1 mV) later than to 0.5 mV,
    # a 0.5 V step at both the same (0.5 mV is its 0.1 %)
    t, v = wave(0.1, 3e-9)
    small = steps.measure(t, v, 0.1)
    assert small["t_ns"] > small["tabs_ns"] + 4
    t, v = wave(0.5, 3e-9)
    big = steps.measure(t, v, 0.5)
    assert big["t_ns"] == pytest.approx(big["tabs_ns"], abs=1e-9)


def test_overshoot_of_a_falling_step_is_positive_beyond_its_final_value():
    # a falling step that dips 1 mV below its final value: +0.2 % of 0.5 V
    t, v = wave(-0.5, 3e-9)
    fin = 0.6 - 0.5
    v = [y - 1e-3 * math.exp(-((x - T0 - 30e-9) / 5e-9) ** 2) if x > T0 else y
         for x, y in zip(t, v)]
    fig = steps.measure(t, v, -0.5)
    assert fig["os_pct"] == pytest.approx(0.2, abs=0.01)
    assert v[-1] == pytest.approx(fin, abs=1e-9)


def test_the_step_is_read_from_the_reset_level_not_the_kicked_edge():
    # out kicked 30 mV up at phi2's rise (as the clock edges do): the step's
    # height is still final - reset level, and the band 0.1 % of it
    t, v = wave(-0.5, 3e-9)
    v = [y + 0.03 * math.exp(-(x - T0) / 1e-9) if x > T0 else y for x, y in zip(t, v)]
    fig = steps.measure(t, v, -0.5)
    assert fig["step_v"] == pytest.approx(-0.5, rel=1e-6)
    # settled well inside the phase: its error at the phase's end is ~0
    assert fig["err_pct"] < 1e-6


def test_error_at_the_phase_end_known_answer():
    # tau 30 ns: at the phase's end (149.5 ns) the error is exp(-149.5/30)
    # of the step: 0.685 %, and the step is not inside 0.1 %: 150 ns
    t, v = wave(0.25, 30e-9)
    fig = steps.measure(t, v, 0.25)
    assert fig["err_pct"] == pytest.approx(100 * math.exp(-149.5 / 30), rel=0.001)
    assert fig["t_ns"] == 150.0


def test_a_step_the_wrong_way_or_of_another_height_fails():
    t, v = wave(0.25, 3e-9)
    with pytest.raises(ValueError, match="where -0.25 V was set"):
        steps.measure(t, v, -0.25)
    with pytest.raises(ValueError, match="not near"):
        steps.measure(t, v, 0.1)
    with pytest.raises(ValueError, match="not near"):
        steps.measure(t, v, 0.5 * 2.2)


def test_vin_for_each_step_and_the_deck():
    assert steps.vin_for(0.5) == pytest.approx(0.85)
    assert steps.vin_for(-0.5) == pytest.approx(0.35)
    assert steps.vin_for(-0.1) == pytest.approx(0.55)
    assert set(steps.STEPS) == {"r500", "f500", "r250", "f250", "r100", "f100"}
    assert all((s[0] == "r") == (h > 0) for s, h in steps.STEPS.items())
    deck = steps.build_deck(ROOT, "/h.spice", "/n.spice", 12, -0.25)
    assert "Vvin vin_s 0 0.475" in deck and steps.VIN_LINE not in deck
    assert "Vc3 lc3 0 {1*vdd}" in deck and "Vc0 lc0 0 {0*vdd}" in deck


def test_a_deck_without_its_vin_line_fails(monkeypatch):
    monkeypatch.setattr(sweep, "build_deck", lambda *a, **k: "no vin here\n")
    with pytest.raises(ValueError, match="no line"):
        steps.build_deck(ROOT, "/h", "/n", 12, 0.5)


def test_summary_needs_every_step():
    one = {"t_ns": 20.0, "tabs_ns": 20.0, "os_pct": -0.01, "err_pct": 0.001, "step_v": 0.5,
           "i_stage_ua": 300.0}
    figs = {s: dict(one) for s in steps.STEPS}
    out = dict(steps.summarise(figs, 12))
    assert out["code"] == 12 and out["t_f250_ns"] == 20.0 and out["i_stage_ua"] == 300.0
    del figs["f100"]
    with pytest.raises(ValueError, match="f100"):
        steps.summarise(figs, 12)
