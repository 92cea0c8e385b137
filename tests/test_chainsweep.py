"""benches/chainsweep.py: stage 1's step read where stage 2 samples it
(phi2e's fall), the chain's window, stage 2's code, and refusing what
can't be read."""
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import chainsweep  # noqa: E402

FIN = 1.1
P = chainsweep.PERIOD


def sampled(f, t1, dt=0.1e-9):
    n = int(round(t1 / dt))
    t = [i * dt for i in range(n + 1)]
    return t, [f(x) for x in t]


def periodic(tau_by_period, late=None):
    """out1 in each short period: 0.6 V until phi2 rises, then an
    exponential to FIN with that period's tau; the long period (3) settles
    at FIN. late: (t_from_rise, dv) adds dv to the last short period from
    that time on (a disturbance after phi2e's fall, say)."""
    def f(x):
        k = min(int(x // P), 3)
        u = x - k * P - chainsweep.T_RISE
        if k == 3:
            return FIN if u > 0 else 0.6
        if u <= 0:
            return 0.6
        v = FIN - 0.5 * math.exp(-u / tau_by_period[k])
        if late and k == 2 and u >= late[0]:
            v += late[1]
        return v
    return f


def test_settling_read_until_phi2e_falls():
    # tau 5 ns: 34.54 ns in the last period, 6 ns: 41.45 ns in the one before
    f = periodic({0: 6e-9, 1: 6e-9, 2: 5e-9})
    t, v = sampled(f, 3 * P + chainsweep.T_FINAL + 50e-9)
    fig = chainsweep.measure(t, v, np_=3)
    assert fig["final_v"] == pytest.approx(FIN)
    assert fig["t_settle_ns"] == pytest.approx(5 * math.log(1000), abs=0.05)
    assert fig["t_settle_ns_prev"] == pytest.approx(6 * math.log(1000), abs=0.05)


def test_a_kick_after_phi2e_falls_is_not_read():
    # +5 mV from 140 ns on (after stage 2 has sampled at 138 ns): not the
    # chain's figure; the same kick at 120 ns is
    for at, want_unsettled in ((140e-9, False), (120e-9, True)):
        f = periodic({0: 5e-9, 1: 5e-9, 2: 5e-9}, late=(at, 5e-3))
        t, v = sampled(f, 3 * P + chainsweep.T_FINAL + 50e-9)
        ts = chainsweep.measure(t, v, np_=3)["t_settle_ns"]
        if want_unsettled:
            assert ts == chainsweep.NOT_SETTLED_NS
        else:
            assert ts == pytest.approx(5 * math.log(1000), abs=0.05)


def test_final_value_read_at_the_long_phi2e_fall():
    # out1 drifts by 10 mV after the long phi2e falls: not in the final value
    def f(x):
        base = periodic({0: 5e-9, 1: 5e-9, 2: 5e-9})(x)
        return base + (0.01 if x > 3 * P + chainsweep.T_FINAL + 1e-9 else 0.0)
    t, v = sampled(f, 3 * P + chainsweep.T_FINAL + 50e-9)
    assert chainsweep.measure(t, v, np_=3)["final_v"] == pytest.approx(FIN, abs=1e-6)


def test_window_counts_codes_above_the_fastest_within_15_percent():
    times = {c: 40.0 for c in range(16)}
    times.update({10: 25.0, 11: 26.0, 12: 28.7, 13: 28.8, 14: 27.0})
    # 28.75 is 25 * 1.15: 12 is in, 13 is out, and 14 (in) is not reached
    assert chainsweep.window(times) == (10, 12)
    # the fastest on the top code: a window of one code
    top = {c: 40.0 - c for c in range(16)}
    assert chainsweep.window(top) == (15, 15)
    # a tie takes the lower code as the fastest
    tie = {c: 40.0 for c in range(16)}
    tie.update({5: 20.0, 6: 20.0, 7: 22.0})
    assert chainsweep.window(tie) == (5, 7)


def test_summary_in_both_orders_and_needs_every_code():
    up = {c: {"t_settle_ns": 30.0 + c, "t_settle_ns_prev": 30.0 + c,
              "overshoot_pct": 0.1, "i_chain_ua": 600.0} for c in range(16)}
    down = {c: {"t_settle_ns": 45.0 - c, "t_settle_ns_prev": 45.5 - c,
                "overshoot_pct": 0.1, "i_chain_ua": 600.0} for c in range(16)}
    a = dict(chainsweep.summarise(up, 12))
    b = dict(chainsweep.summarise(down, 12))
    assert (a["best_code"], a["worst_code"], a["window_lo"], a["window_hi"]) == (0, 15, 0, 4)
    assert (b["best_code"], b["worst_code"], b["window_lo"], b["window_hi"]) == (15, 0, 15, 15)
    assert a["code2"] == 12 and b["pss_dev_ns"] == pytest.approx(0.5)
    del up[7]
    with pytest.raises(ValueError, match="7"):
        chainsweep.summarise(up, 12)


def test_stage2_code_per_corner_and_override():
    assert chainsweep.stage2_code("tt") == 12
    assert chainsweep.stage2_code("ss_cold") == 14
    assert chainsweep.stage2_code("ff_hot") == 13
    assert chainsweep.stage2_code("x_ss_hot", "9") == 9
    with pytest.raises(ValueError):
        chainsweep.stage2_code("x_ss_hot")
    with pytest.raises(ValueError):
        chainsweep.stage2_code("tt", "16")
    with pytest.raises(ValueError):
        chainsweep.stage2_code("tt", "twelve")


def test_deck_carries_both_codes():
    root = os.path.dirname(HERE)
    deck = chainsweep.build_deck(root, "h.spice", "n.spice", 9, 6, np_=3)
    assert "Vc13 l1c3 0 {1*vdd}" in deck and "Vc12 l1c2 0 {0*vdd}" in deck
    assert "Vc11 l1c1 0 {0*vdd}" in deck and "Vc10 l1c0 0 {1*vdd}" in deck
    assert "Vc23 l2c3 0 {0*vdd}" in deck and "Vc22 l2c2 0 {1*vdd}" in deck
    assert "Vc21 l2c1 0 {1*vdd}" in deck and "Vc20 l2c0 0 {0*vdd}" in deck
    # stage 2 samples out1 in phi2 and resets at phi2e (wake2.sp's wiring)
    assert "Xs2 out1 vref out2 phi2 phi2e phi1 phi1e" in deck
    assert ".param np=3" in deck and "@" not in deck and "$ROOT" not in deck


@pytest.mark.parametrize("case", ["sweep_garbled.txt", "sweep_short.txt", "sweep_backwards.txt"])
def test_bad_waveform_fails(case):
    t, v = None, None
    with pytest.raises(ValueError):
        t, v = chainsweep.sweep.read_wave(os.path.join(HERE, "cases", case))
        chainsweep.measure(t, v)


def test_time_outside_the_waveform_fails():
    t, v = sampled(lambda x: 1.0, 100e-9)
    with pytest.raises(ValueError):
        chainsweep.measure(t, v, np_=3)


def test_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
    run = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "chainsweep.py")],
                         env=env, capture_output=True, text=True)
    assert run.returncode != 0 and "SIGNOFF_HEADER" in run.stderr


def test_unknown_corner_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "CHAIN_CODE2"}
    env.update(SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_CORNER="x_ff_rchi")
    run = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "chainsweep.py")],
                         env=env, capture_output=True, text=True)
    assert run.returncode != 0 and "stage 2 code" in run.stderr
