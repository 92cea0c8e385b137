"""The measurements of the wake, chained-wake and pd benches, on synthetic
waveforms of known figures: each test runs the bench's own .control block
(cut from its deck) on the sources of a case in tests/cases/."""
import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T0 = 12.2255e-6           # phi2 of period 30 (the first sample after ready) rises (50%)


def control_block(deck):
    text = open(os.path.join(ROOT, "benches", deck)).read()
    start = text.index("\n.control")
    return text[start + 1:]


def case_text(case, params=None, prefix=""):
    """A case of tests/cases/ with its first .param line set to params
    (after the fixed assignments in prefix)."""
    text = open(os.path.join(ROOT, "tests", "cases", case)).read()
    if params:
        line = ".param " + prefix + " ".join(f"{k}={v}" for k, v in params.items())
        text = re.sub(r"^\.param .*$", line, text, count=1, flags=re.M)
    return text


def simulate(path, cwd, timeout=120):
    """Run ngspice on a deck; its 'name = number' lines and its output."""
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True,
                         text=True, cwd=cwd, timeout=timeout)
    fig = {}
    for name, val in re.findall(r"^(\w+) = (\S*)$", out.stdout, re.M):
        try:
            fig[name] = float(val)
        except ValueError:
            pass
    return fig, out.stdout


def run(tmp_path, case, deck, params=None, drop=()):
    text = case_text(case, params)
    lines = [ln for ln in text.splitlines()
             if not any(ln.startswith(d + " ") for d in drop)]
    path = tmp_path / "meas.sp"
    path.write_text("\n".join(lines) + "\n" + control_block(deck))
    return simulate(path, tmp_path)


def out_wave(ea, tau, per):
    w = 2 * math.pi / per if per else 0.0
    return lambda t: 1.1 + ea * math.exp(-(t - T0) / tau) * math.cos(w * (t - T0))


def last_exit_ns(f, t1, fin=1.1, dt=2e-12):
    """Last crossing of fin +- 0.5 mV in (T0, t1], and which edge."""
    last, edge, prev = None, None, f(T0)
    for i in range(1, int((t1 - T0) / dt) + 1):
        t = T0 + i * dt
        v = f(t)
        for b, name in ((fin + 5e-4, "hi"), (fin - 5e-4, "lo")):
            if (prev - b) * (v - b) < 0:
                last, edge = t, name
        prev = v
    return (last - T0) * 1e9, edge


# ---- wake --------------------------------------------------------------

WAKE = dict(ea=-0.5, tau="5e-9", per=0, rdyv=1.8, oo=0)

def test_wake_settles_from_below(tmp_path):
    fig, _ = run(tmp_path, "wake_synth.cir", "wake.sp")
    assert fig["t_settle_ns"] == pytest.approx(5 * math.log(1000), abs=0.3)
    assert fig["t_wake_us"] == pytest.approx(12.2255 + 0.0345 - 1.0105, abs=1e-3)
    assert fig["err_pct"] == pytest.approx(0, abs=1e-4)
    assert fig["gain_err_pct"] == pytest.approx(1.0, abs=0.01)   # 2.02, not -2.02
    assert fig["i_active_ua"] == pytest.approx(300, abs=1)       # the window only
    assert fig["code"] == 10                                      # not 5


def test_wake_settles_from_above(tmp_path):
    # the upper edge is the last exit; the lower is crossed only at the jump
    fig, _ = run(tmp_path, "wake_synth.cir", "wake.sp",
                 dict(WAKE, ea=0.02, tau="10e-9"))
    assert fig["t_settle_ns"] == pytest.approx(10 * math.log(40), abs=0.3)


@pytest.mark.parametrize("per,edge", [(18e-9, "lo"), (22e-9, "hi")])
def test_wake_ringing_takes_the_later_edge(tmp_path, per, edge):
    want, got_edge = last_exit_ns(out_wave(-0.5, 8e-9, per), 12.375e-6)
    assert got_edge == edge
    fig, _ = run(tmp_path, "wake_synth.cir", "wake.sp",
                 dict(WAKE, tau="8e-9", per=per))
    assert fig["t_settle_ns"] == pytest.approx(want, abs=0.3)


def test_wake_not_settled(tmp_path):
    fig, _ = run(tmp_path, "wake_synth.cir", "wake.sp",
                 dict(WAKE, tau="30e-9"))
    err = 100 * 0.5 * math.exp(-149.5 / 30) / 0.5
    assert fig["err_pct"] == pytest.approx(err, rel=0.01)
    assert fig["t_settle_ns"] == 150
    assert fig["t_wake_us"] == pytest.approx(12.375 - 1.0105, abs=1e-4)


def test_wake_offset_known(tmp_path):
    # 0 at period 30, -3 mV at period 32: the mean, -1.5 mV (not the sum)
    fig, _ = run(tmp_path, "wake_synth.cir", "wake.sp")
    assert fig["offset_mv"] == pytest.approx(-1.5, abs=0.01)
    assert fig["offset_abs_mv"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("oo,want", [(0.01, 8.5), (-0.01, -11.5)])
def test_wake_offset_both_signs(tmp_path, oo, want):
    fig, _ = run(tmp_path, "wake_synth.cir", "wake.sp", dict(WAKE, oo=oo))
    assert fig["offset_mv"] == pytest.approx(want, abs=0.01)
    assert fig["offset_abs_mv"] == pytest.approx(abs(want), abs=0.01)
    # an offset on both levels moves neither the gain nor the settling
    assert fig["gain_err_pct"] == pytest.approx(1.0, abs=0.01)
    assert fig["err_pct"] == pytest.approx(0, abs=1e-4)


def test_wake_offset_without_vref_prints_nothing(tmp_path):
    fig, _ = run(tmp_path, "wake_synth.cir", "wake.sp", drop=("Vref",))
    assert "offset_mv" not in fig and "offset_abs_mv" not in fig


def test_wake_without_out_prints_no_figures(tmp_path):
    fig, _ = run(tmp_path, "wake_synth.cir", "wake.sp", drop=("Bout",))
    for name in ("err_pct", "t_settle_ns", "gain_err_pct", "t_wake_us"):
        assert name not in fig


def test_wake_without_ready_prints_no_figures(tmp_path):
    fig, stdout = run(tmp_path, "wake_synth.cir", "wake.sp",
                      dict(WAKE, rdyv=0))
    assert "did not finish" in stdout
    for name in ("err_pct", "t_settle_ns", "gain_err_pct", "t_wake_us",
                 "i_active_ua", "code", "offset_mv", "offset_abs_mv"):
        assert name not in fig


# ---- chained wake ------------------------------------------------------

def test_wake2_reads_stage1_and_both_codes(tmp_path):
    fig, _ = run(tmp_path, "wake2_synth.cir", "wake2.sp")
    assert fig["t_settle1_ns"] == pytest.approx(5 * math.log(1000), abs=0.3)
    assert fig["err1_pct"] == pytest.approx(0, abs=1e-4)
    assert (fig["code1"], fig["code2"]) == (10, 5)


def test_wake2_not_settled(tmp_path):
    fig, _ = run(tmp_path, "wake2_synth.cir", "wake2.sp",
                 dict(ea=-0.5, tau="30e-9", rdy1=1.8))
    # read at 12.3635 us, where stage 2 samples (phi2e's fall, 138 ns after phi2 rises)
    err = 100 * 0.5 * math.exp(-138 / 30) / 0.5
    assert fig["err1_pct"] == pytest.approx(err, rel=0.01)
    assert fig["t_settle1_ns"] == 150


def test_wake2_without_ready_prints_no_figures(tmp_path):
    fig, stdout = run(tmp_path, "wake2_synth.cir", "wake2.sp",
                      dict(ea=-0.5, tau="5e-9", rdy1=0))
    assert "did not finish" in stdout
    assert "err1_pct" not in fig and "code1" not in fig


# ---- power-down current --------------------------------------------------

def test_pd_reads_the_late_window(tmp_path):
    fig, _ = run(tmp_path, "pd_synth.cir", "pd.sp")
    assert fig["i_pd_ua"] == pytest.approx(1.5, abs=0.01)        # not 50


def test_pd_without_supply_prints_no_figure(tmp_path):
    fig, _ = run(tmp_path, "pd_synth.cir", "pd.sp", drop=("Vdd",))
    assert "i_pd_ua" not in fig


# ---- trim bank steps ----------------------------------------------------

def run_rztrim(tmp_path, params=None, drop_subckt=False):
    if params:
        params = dict(dict(da=50, ka=8, db=-40, kb=3, gv=0.9), **params)
    case = case_text("rztrim_synth.cir", params, prefix="vdd=1.8 ")
    if drop_subckt:
        case = case[:case.index(".subckt")]
    title, body = open(os.path.join(ROOT, "benches", "rztrim.sp")).read().split("\n", 1)
    path = tmp_path / "rz.sp"
    path.write_text(title + "\n" + case + body)
    return simulate(path, tmp_path)[0]


def test_rztrim_steps_known(tmp_path):
    # a step of 150 ohm at code 8, one of 60 ohm at code 3 (the least first)
    fig = run_rztrim(tmp_path)
    assert fig["rz0_ohm"] == pytest.approx(1000, rel=1e-3)
    assert fig["rz15_ohm"] == pytest.approx(1000 + 1500 + 50 - 40, rel=1e-3)
    assert fig["step_min_ohm"] == pytest.approx(60, rel=1e-3)
    assert fig["step_max_ohm"] == pytest.approx(150, rel=1e-3)
    assert fig["step_ratio"] == pytest.approx(2.5, rel=1e-3)


def test_rztrim_steps_other_order(tmp_path):
    # the largest step first (code 2), the least later (code 12)
    fig = run_rztrim(tmp_path, dict(da=80, ka=2, db=-70, kb=12))
    assert fig["step_min_ohm"] == pytest.approx(30, rel=1e-3)
    assert fig["step_max_ohm"] == pytest.approx(180, rel=1e-3)
    assert fig["step_ratio"] == pytest.approx(6.0, rel=1e-3)


def test_rztrim_false_operating_point_prints_no_figures(tmp_path):
    fig = run_rztrim(tmp_path, dict(da=50, ka=8, db=-40, kb=3, gv=250))
    assert "step_ratio" not in fig and "rz0_ohm" not in fig
    fig = run_rztrim(tmp_path, dict(da=50, ka=8, db=-40, kb=3, gv=1.85))
    assert fig["gate_excursion_v"] == pytest.approx(0.05, abs=1e-6)


def test_rztrim_without_bank_prints_no_figures(tmp_path):
    fig = run_rztrim(tmp_path, drop_subckt=True)
    assert "step_ratio" not in fig and "rz0_ohm" not in fig


# ---- bias start-up ------------------------------------------------------

BIAS = dict(ta="0.2u", tb="0.5u", fa="258u", fb="258u")


def test_bias_start_times_known(tmp_path):
    # (a): 0.2 ln 100 = 0.921 us; (b): 0.5 ln 10 = 1.151 us, the later, so
    # the row's figure
    fig, _ = run(tmp_path, "bias_synth.cir", "bias.sp", BIAS)
    assert fig["t_start_pd_us"] == pytest.approx(0.2 * math.log(100), abs=0.01)
    assert fig["t_start_ramp_us"] == pytest.approx(0.5 * math.log(10), abs=0.01)
    assert fig["t_start_us"] == pytest.approx(0.5 * math.log(10), abs=0.01)
    assert fig["t_ramp_half_us"] == pytest.approx(10 * 0.5 / 0.9, abs=0.01)
    assert fig["i_ota_ua"] == pytest.approx(258, rel=1e-3)
    assert fig["i_bias_ua"] == pytest.approx(20, rel=1e-3)
    assert fig["iref_ua"] == pytest.approx(10, rel=1e-3)
    assert fig["i_bias_pd_na"] == pytest.approx(5, rel=1e-3)


def test_bias_start_times_other_order(tmp_path):
    # (a): 0.6 ln 100 = 2.763 us, now the later event; (b): 0.2 ln 10
    fig, _ = run(tmp_path, "bias_synth.cir", "bias.sp", dict(BIAS, ta="0.6u", tb="0.2u"))
    assert fig["t_start_pd_us"] == pytest.approx(0.6 * math.log(100), abs=0.01)
    assert fig["t_start_ramp_us"] == pytest.approx(0.2 * math.log(10), abs=0.01)
    assert fig["t_start_us"] == pytest.approx(0.6 * math.log(100), abs=0.01)


def test_bias_no_start_reads_the_whole_run(tmp_path):
    # a final OTA current under 50 uA is no start: the whole run after the event
    fig, _ = run(tmp_path, "bias_synth.cir", "bias.sp", dict(BIAS, fa="20u"))
    assert fig["t_start_pd_us"] == pytest.approx(18, abs=1e-6)
    assert fig["t_start_us"] == pytest.approx(18, abs=1e-6)
    fig, _ = run(tmp_path, "bias_synth.cir", "bias.sp", dict(BIAS, fb="20u"))
    assert fig["t_start_ramp_us"] == pytest.approx(10, abs=1e-6)
    assert fig["t_ramp_half_us"] == pytest.approx(20, abs=1e-6)
    assert fig["t_start_us"] == pytest.approx(10, abs=1e-6)


def test_bias_without_ota_current_prints_no_figures(tmp_path):
    fig, _ = run(tmp_path, "bias_synth.cir", "bias.sp", BIAS, drop=("Vdoa", "Boa"))
    assert "t_start_us" not in fig


# ---- OTA DC gain and the bias guard ---------------------------------------

def run_ota(tmp_path, params=None):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    parts = [f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
             ".param vdd=1.8"]
    for cell in ("gs_tgate", "gs_inv"):
        parts.append(open(os.path.join(ROOT, "cells", cell + ".spice")).read())
    parts.append(case_text("ota_synth.cir", params))
    title, body = open(os.path.join(ROOT, "benches", "ota.sp")).read().split("\n", 1)
    body = body.replace("$ROOT", ROOT)          # as signoff does (gs_stage's gs_g7rst)
    path = tmp_path / "ota.sp"
    path.write_text(title + "\n" + "\n".join(parts) + "\n" + body)
    return simulate(path, tmp_path, timeout=300)


def test_ota_gain_is_the_least_in_the_window(tmp_path):
    # the lower gain above the midpoint, then below it: both read 3000
    fig, _ = run_ota(tmp_path, dict(a1=3000, a2=5000, vbpv=0.57))
    assert fig["gain_db"] == pytest.approx(20 * math.log10(3000), abs=0.2)
    assert fig["i_ota_ua"] == pytest.approx(258, abs=1)
    fig, _ = run_ota(tmp_path, dict(a1=5000, a2=3000, vbpv=0.57))
    assert fig["gain_db"] == pytest.approx(20 * math.log10(3000), abs=0.2)


def test_ota_without_running_bias_prints_no_figures(tmp_path):
    fig, stdout = run_ota(tmp_path, dict(a1=3000, a2=5000, vbpv=1.8))
    assert "not running" in stdout
    assert "gain_db" not in fig and "pm_min_deg" not in fig


# ---- logic bench: the noisy comparator's runs (benches/logic.py) ---------

import sys  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402


def logic_case(name):
    with open(os.path.join(ROOT, "tests", "cases", name)) as f:
        return f.read()


def test_logic_noisy_known():
    fig = logic.parse_noisy(logic_case("logic_out_noisy.txt"), "noisy", even=False)
    # code is the last whole calibration's (6), not the first one's (7)
    assert fig == {"failures": 0, "code": 6, "best": 7, "flips": 18,
                   "count_over_last": 2, "ties": 0}
    fig = logic.parse_noisy(logic_case("logic_out_noisy_ties.txt"), "ties", even=True)
    assert (fig["flips"], fig["count_over_last"], fig["ties"]) == (14, 4, 3)


def test_logic_noisy_that_showed_nothing_fails():
    text = logic_case("logic_out_noisy.txt")
    with pytest.raises(logic.BenchError, match="against its last decision"):
        logic.parse_noisy(text.replace("count_over_last = 2", "count_over_last = 0"),
                          "noisy", even=False)
    with pytest.raises(logic.BenchError, match="no decision was flipped"):
        logic.parse_noisy(text.replace("flips = 18", "flips = 0"), "noisy", even=False)
    # odd counts never tie; even counts must have tied at least once
    with pytest.raises(logic.BenchError, match="no bit decided by a tie"):
        logic.parse_noisy(text, "ties", even=True)


def test_logic_noisy_cut_or_garbled_fails():
    text = logic_case("logic_out_noisy_ties.txt")
    with pytest.raises(logic.BenchError, match="no ties"):
        logic.parse_noisy(text.replace("ties = 3\n", ""), "cut", even=True)
    with pytest.raises(logic.BenchError, match="not a whole number"):
        logic.parse_noisy(text.replace("flips = 14", "flips = many"), "garbled", even=True)
    with pytest.raises(logic.BenchError, match="no failures, code, best"):
        logic.parse_noisy("flips = 3\ncount_over_last = 1\nties = 1\n", "cut", even=True)
