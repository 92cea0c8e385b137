"""benches/sweep.py: settling time, first overshoot and best code on
waveforms of known answer, and refusing what can't be read."""
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import sweep  # noqa: E402

T0 = 225.5e-9
T1 = T0 + 149.5e-9
FIN = 1.1
TOL = 0.5e-3


def sampled(f, t0=0.0, t1=600e-9, dt=0.1e-9):
    n = int(round((t1 - t0) / dt))
    t = [t0 + i * dt for i in range(n + 1)]
    return t, [f(x) for x in t]


def second_order(zeta, wn, step=0.5, sense=1.0):
    """Step response of a second-order system from FIN - sense*step to FIN,
    starting at T0; flat before."""
    wd = wn * math.sqrt(1 - zeta ** 2)

    def f(x):
        if x <= T0:
            return FIN - sense * step
        u = x - T0
        e = math.exp(-zeta * wn * u)
        return FIN - sense * step * e * (math.cos(wd * u) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(wd * u))
    return f


def test_settle_single_pole_known():
    # 0.5 V step with tau = 5 ns: leaves the 0.5 mV band at tau ln(1000)
    tau = 5e-9
    t, v = sampled(lambda x: FIN - 0.5 if x <= T0 else FIN - 0.5 * math.exp(-(x - T0) / tau))
    ts = sweep.settle_time_ns(t, v, T0, T1, FIN, TOL)
    assert ts == pytest.approx(5 * math.log(1000), abs=0.05)   # 34.54 ns


def test_settle_ringing_takes_the_last_exit_from_either_edge():
    # damping 0.5, wn = 2 pi 20 MHz: the last exit, found on a 1 ps grid
    for sense in (1.0, -1.0):
        f = second_order(0.5, 2 * math.pi * 20e6, sense=sense)
        t, v = sampled(f)
        ts = sweep.settle_time_ns(t, v, T0, T1, FIN, TOL)
        last = None
        x = T0
        while x < T1:
            if abs(f(x) - FIN) > TOL:
                last = x
            x += 1e-12
        assert ts == pytest.approx((last - T0) * 1e9, abs=0.02)


def test_settle_not_inside_the_phase():
    tau = 40e-9          # 276 ns to 0.1%: outside at the phase's end
    t, v = sampled(lambda x: FIN - 0.5 if x <= T0 else FIN - 0.5 * math.exp(-(x - T0) / tau))
    assert sweep.settle_time_ns(t, v, T0, T1, FIN, TOL) == sweep.NOT_SETTLED_NS


def test_overshoot_of_a_known_second_order_step_both_senses():
    # peak overshoot exp(-pi zeta / sqrt(1 - zeta^2)): 4.60 % at zeta 0.7,
    # 16.3 % at 0.5; a falling step gives the same positive figure
    for zeta, want in ((0.7, 4.599), (0.5, 16.303)):
        for sense in (1.0, -1.0):
            t, v = sampled(second_order(zeta, 2 * math.pi * 20e6, sense=sense), dt=0.02e-9)
            got = sweep.overshoot_pct(t, v, T0, T1, FIN, 0.5)
            assert got == pytest.approx(want, abs=0.01)


def test_overshoot_is_the_first_peak_not_the_largest():
    # a first peak of 1 % that falls back below, then a later rise to 3 %
    def f(x):
        u = (x - T0) * 1e9
        if u <= 0:
            return 0.6
        if u < 10:
            return 0.6 + 0.505 * u / 10           # to +1 % at 10 ns
        if u < 20:
            return 1.105 - 0.01 * (u - 10) / 10   # back to 1.095
        if u < 30:
            return 1.095 + 0.02 * (u - 20) / 10   # up to +3 %
        return 1.115
    t, v = sampled(f)
    assert sweep.overshoot_pct(t, v, T0, T1, FIN, 0.5) == pytest.approx(1.0, abs=0.01)


def test_no_crossing_gives_the_closest_approach():
    tau = 5e-9
    t, v = sampled(lambda x: FIN - 0.5 if x <= T0 else FIN - 0.5 * math.exp(-(x - T0) / tau))
    got = sweep.overshoot_pct(t, v, T0, T1, FIN, 0.5)
    want = -100 * math.exp(-149.5 / 5)
    assert got <= 0 and got == pytest.approx(want, abs=1e-9)


def test_best_and_worst_in_both_orders():
    a = {0: 40.0, 1: 30.0, 2: 50.0}
    b = {0: 50.0, 1: 30.0, 2: 40.0}
    assert sweep.best_and_worst(a) == (1, 30.0, 2, 50.0)
    assert sweep.best_and_worst(b) == (1, 30.0, 0, 50.0)
    assert sweep.best_and_worst({3: 25.0, 7: 25.0, 9: 60.0})[0] == 3
    assert sweep.best_and_worst({9: 25.0, 3: 25.0, 7: 60.0})[0] == 3
    with pytest.raises(ValueError):
        sweep.best_and_worst({})


def test_summary_needs_every_code():
    good = {c: {"t_settle_ns": 30.0 + c, "t_settle_ns_prev": 30.0 + c,
                "overshoot_pct": 1.0, "i_stage_ua": 280.0} for c in range(16)}
    out = dict(sweep.summarise(good))
    assert out["best_code"] == 0 and out["t_worst_ns"] == 45.0
    assert out["slow_over_fast"] == pytest.approx(1.5)
    assert out["pss_dev_ns"] == 0.0
    del good[5]
    with pytest.raises(ValueError, match="5"):
        sweep.summarise(good)


def test_measure_reads_the_last_short_period_and_the_one_before():
    # period 1 settles slower than period 2 (tau 6 ns against 5 ns)
    def f(x):
        k = min(int(x // sweep.PERIOD), 3)     # period 3 is the long one
        u = x - k * sweep.PERIOD - sweep.T_RISE
        if u <= 0 or k > 2:
            return FIN if k > 2 and u > 0 else 0.6
        tau = 6e-9 if k == 1 else 5e-9
        return FIN - 0.5 * math.exp(-u / tau)
    t, v = sampled(f, t1=3 * sweep.PERIOD + sweep.T_FINAL + 50e-9)
    fig = sweep.measure(t, v, np_=3)
    assert fig["final_v"] == pytest.approx(FIN)
    assert fig["t_settle_ns"] == pytest.approx(5 * math.log(1000), abs=0.05)
    assert fig["t_settle_ns_prev"] == pytest.approx(6 * math.log(1000), abs=0.05)


@pytest.mark.parametrize("case", ["sweep_garbled.txt", "sweep_short.txt", "sweep_backwards.txt"])
def test_bad_waveform_fails(case):
    with pytest.raises(ValueError):
        sweep.read_wave(os.path.join(HERE, "cases", case))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(OSError):
        sweep.read_wave(str(tmp_path / "out.txt"))


def test_time_outside_the_waveform_fails():
    t, v = sampled(lambda x: 1.0, t1=100e-9)
    with pytest.raises(ValueError):
        sweep.measure(t, v, np_=3)


def test_deck_carries_the_code_bits():
    root = os.path.dirname(HERE)
    deck = sweep.build_deck(root, "h.spice", "n.spice", 9, np_=3)
    assert "Vc3 lc3 0 {1*vdd}" in deck and "Vc2 lc2 0 {0*vdd}" in deck
    assert "Vc1 lc1 0 {0*vdd}" in deck and "Vc0 lc0 0 {1*vdd}" in deck
    assert ".param np=3" in deck and "@" not in deck and "$ROOT" not in deck


def test_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
    run = subprocess.run([sys.executable, os.path.join(os.path.dirname(sweep.__file__), "sweep.py")],
                         env=env, capture_output=True, text=True)
    assert run.returncode != 0 and "SIGNOFF_HEADER" in run.stderr


def test_ngspice_errors_and_warnings():
    assert not sweep.is_error("Warning: Dynamic gmin stepping failed")
    assert not sweep.is_error("Note: Starting true gmin stepping")
    assert sweep.is_error("Error: no such vector v(out)")
    assert sweep.is_error("doAnalyses: TRAN:  Timestep too small; time = 1e-07")
    assert sweep.is_error("run simulation(s) aborted")
    assert sweep.is_error("gmin stepping failed")
