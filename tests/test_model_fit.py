"""benches/model.py and rtl/gs_stage_model.sv: the two-pole fit, the slew
rate, the model's settling time and the figures, on waveforms of known
answer; and refusing what can't be read."""
import math
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
import cosim  # noqa: E402

TWO_PI = 2 * math.pi


def max_slope(zeta, fn, step):
    """The two-pole step's steepest slope, V/s, by fine sampling."""
    dt = 1e-12
    return max((model.two_pole_step((i + 1) * dt, zeta, fn)
                - model.two_pole_step(i * dt, zeta, fn)) / dt
               for i in range(0, 200000, 10)) * step


def ota_wave(zs, fs, zm, fm, zl, fl, zd, fd, a_s=0.05, a_m=0.3, a_l=0.5,
             a_d=-0.25, v0=0.6, dt=0.02e-9):
    """Synthetic OTA-deck waveforms: ([t, S, M, L, vref], [t, D]), two-pole
    steps of known damping and frequency from T_EDGE50 (D falls), flat
    before."""
    n = int(round((model.T_END + 2e-9) / dt))
    t = [i * dt for i in range(n + 1)]
    out = [t]
    for a, z, f in ((a_s, zs, fs), (a_m, zm, fm), (a_l, zl, fl), (a_d, zd, fd)):
        out.append([v0 + a * model.two_pole_step(x - model.T_EDGE50, z, f) for x in t])
    out.append([0.6] * len(t))
    t, vs, vm, vl, vd, vr = out
    return [t, vs, vm, vl, vr], [t, vd]


def tail_wave(zl, fl, zd, fd, k_rise, k_fall, tau, a_l=0.5, a_d=-0.25, v0=0.6, dt=0.1e-9):
    """A synthetic tail-deck waveform [t, L, vref, D] to T_STOP_LONG: two-pole
    steps from T_EDGE50 with the slow tail of rtl/gs_stage_model.sv (step x
    k x progress x exp(-t / tau)), flat before."""
    n = int(round(model.T_STOP_LONG / dt))
    t = [i * dt for i in range(n + 1)]
    cols = [t]
    for a, z, f, k in ((a_l, zl, fl, k_rise), (a_d, zd, fd, k_fall)):
        v = []
        for x in t:
            s_ = model.two_pole_step(x - model.T_EDGE50, z, f)
            v.append(v0 + a * s_ + a * k * s_ * math.exp(-max(0.0, x - model.T_EDGE50) / tau))
        cols.append(v)
    t, vl, vd = cols
    return [t, vl, [0.6] * len(t), vd]


# ---------------------------------------------------------------- the fit

@pytest.mark.parametrize("zeta", [0.3, 0.55, 0.7, 0.85, 0.95])
def test_invert_first_peak_round_trip(zeta):
    fn = 40e6
    os_frac = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    tp = math.pi / (TWO_PI * fn * math.sqrt(1 - zeta ** 2))
    z, f = model.invert_first_peak(os_frac, tp)
    assert z == pytest.approx(zeta, rel=1e-9)
    assert f == pytest.approx(fn, rel=1e-9)


def test_invert_first_peak_refuses():
    for os_frac, tp in ((0.0, 10e-9), (1.2, 10e-9), (-0.1, 10e-9), (0.05, 0.0),
                        (0.05, float("nan"))):
        with pytest.raises(ValueError):
            model.invert_first_peak(os_frac, tp)


def test_fit_ota_wave_known_two_pole():
    # three heights, each its own damping and frequency, known; the fit
    # must return them to 1 % (a factor of 2, or swapped fits, fail)
    cols, _ = ota_wave(0.56, 39e6, 0.82, 41.5e6, 0.90, 43e6, 0.95, 44e6)
    f = model.fit_ota_wave(cols)
    assert f["zeta"] == pytest.approx(0.56, rel=0.01)
    assert f["fn"] == pytest.approx(39e6, rel=0.01)
    assert f["zeta_cal"] == pytest.approx(0.82, rel=0.01)
    assert f["fn_cal"] == pytest.approx(41.5e6, rel=0.01)
    assert f["zeta_big"] == pytest.approx(0.90, rel=0.01)
    assert f["fn_big"] == pytest.approx(43e6, rel=0.01)
    assert f["a_small"] == pytest.approx(0.05, rel=1e-3)
    assert f["a_cal"] == pytest.approx(0.3, rel=1e-3)
    assert f["offset_mv"] == pytest.approx(0.0, abs=1e-6)
    # the rising slew rate: the steepest 1 ns slope of (zl, fl)
    assert f["sr_pos"] == pytest.approx(max_slope(0.90, 43e6, 0.5) / 1e6, rel=0.02)


def test_fit_tail_known():
    # a rise with a tail of 2.8e-4 per volt at 335 ns, a fall with 1.2e-4:
    # both amplitudes, the time constant, the gain from the final value
    # after 2 us, and the falling slew rate
    cols = tail_wave(0.90, 43e6, 0.95, 44e6, 2.8e-4, 1.2e-4, 335e-9)
    f = model.fit_tail(cols)
    assert f["tail_k"] == pytest.approx(2.8e-4, rel=0.03)
    assert f["tail_k_fall"] == pytest.approx(1.2e-4, rel=0.05)
    assert f["tail_tau"] == pytest.approx(335e-9, rel=0.03)
    assert f["gain"] == pytest.approx(0.5 / model.VIN_STEP, rel=1e-4)
    assert f["sr_neg"] == pytest.approx(max_slope(0.95, 44e6, 0.25) / 1e6, rel=0.02)
    # swapped: a rise that overshoots its final value slowly from below
    f = model.fit_tail(tail_wave(0.90, 43e6, 0.95, 44e6, -2.8e-4, 1.2e-4, 335e-9))
    assert f["tail_k"] == pytest.approx(-2.8e-4, rel=0.03)


def test_fit_tail_none_clamped_and_refused():
    f = model.fit_tail(tail_wave(0.90, 43e6, 0.95, 44e6, 0.0, 0.0, 335e-9))
    assert f["tail_k"] == 0.0 and f["tail_k_fall"] == 0.0
    assert f["tail_tau"] == pytest.approx(model.TAIL_NONE_TAU_NS * 1e-9)
    # a decay faster than the window allows (40 ns): tau held at its lower
    # bound, and the amplitude fitted there (the fitted tail's mean over the
    # window meets the true one's within 10 %)
    f = model.fit_tail(tail_wave(0.90, 43e6, 0.95, 44e6, 2e-3, 0.0, 40e-9))
    assert f["tail_tau"] == pytest.approx(model.TAIL_TAU[0])
    xs = [model.TAIL_FIT[0] + i * 1e-9 for i in range(66)]
    got = sum(f["tail_k"] * math.exp(-x / f["tail_tau"]) for x in xs)
    assert got == pytest.approx(sum(2e-3 * math.exp(-x / 40e-9) for x in xs), rel=0.1)
    t, vl, vr, vd = tail_wave(0.90, 43e6, 0.95, 44e6, 2.8e-4, 1.2e-4, 335e-9)
    with pytest.raises(ValueError):     # the rise swapped for a fall
        model.fit_tail([t, [1.2 - v for v in vl], vr, vd])
    with pytest.raises(ValueError):     # no step at all
        model.fit_tail([t, [0.6] * len(t), vr, vd])
    with pytest.raises(ValueError):     # a wave cut before the window
        n = sum(1 for x in t if x < model.T_EDGE50 + 60e-9)
        model.fit_tail([t[:n], vl[:n], vr[:n], vd[:n]])


def test_fit_ota_wave_takes_the_tail_out():
    # the 0.5 V step of (0.90, 43 MHz) with a tail of 3e-4 per volt at
    # 335 ns: with the tail given, the fit returns the two-pole part; the
    # final value it reads is the one after the tail (2 us)
    tl = tail_wave(0.90, 43e6, 0.95, 44e6, 3e-4, 0.0, 335e-9)
    t = [x for x in tl[0] if x <= model.T_END + 2e-9]
    n = len(t)
    vl = tl[1][:n]
    cols = [t, vl, vl, vl, [0.6] * n]
    f = model.fit_ota_wave(cols, 3e-4, 335e-9)
    assert f["zeta_big"] == pytest.approx(0.90, rel=0.005)
    assert f["fn_big"] == pytest.approx(43e6, rel=0.005)
    assert f["a_big"] == pytest.approx(0.5, rel=1e-4)
    g = model.fit_ota_wave(cols)                       # the tail left in: not the same
    assert g["a_big"] != pytest.approx(0.5, rel=1e-4)
    with pytest.raises(ValueError):
        model.fit_ota_wave(cols, 3e-4, 0.0)


@pytest.mark.parametrize("zeta", [0.95, 1.0, 1.3])
def test_fit_without_a_first_peak_from_the_rise(zeta):
    # no first peak above OS_MIN: zeta and wn from the 50 % and 99.9 % times
    cols, _ = ota_wave(zeta, 30e6, 0.82, 41.5e6, 0.9, 43e6, 0.95, 44e6)
    f = model.fit_ota_wave(cols)
    assert f["zeta"] == pytest.approx(zeta, rel=0.01)
    assert f["fn"] == pytest.approx(30e6, rel=0.01)


def test_rise_fit_ignores_the_edge_spike():
    # the phase edge's spike (60 % of a 50 mV step, 0.1 ns wide, at 0.25 ns)
    # crosses half the height first; the fit must take the rise's crossing
    (t, s, m, big, r), _ = ota_wave(1.0, 30e6, 0.82, 41.5e6, 0.9, 43e6, 0.95, 44e6)
    spiked = [v + (0.03 if 0.2e-9 <= x - model.T_EDGE50 < 0.3e-9 else 0.0) for x, v in zip(t, s)]
    f = model.fit_ota_wave([t, spiked, m, big, r])
    assert f["zeta"] == pytest.approx(1.0, rel=0.01)
    assert f["fn"] == pytest.approx(30e6, rel=0.01)


def test_invert_rise_refuses():
    for t50, t99 in ((10e-9, 5e-9), (0.0, 5e-9), (10e-9, 11e-9)):
        with pytest.raises(ValueError):
            model.invert_rise(t50, t99)


def test_fit_refuses_a_falling_step():
    (t, s, m, big, r), _ = ota_wave(0.56, 39e6, 0.82, 41.5e6, 0.9, 43e6, 0.95, 44e6)
    s2 = [1.2 - x for x in s]         # the small step's sign swapped
    with pytest.raises(ValueError):
        model.fit_ota_wave([t, s2, m, big, r])
    t, vl, vr, vd = tail_wave(0.90, 43e6, 0.95, 44e6, 2.8e-4, 1.2e-4, 335e-9)
    with pytest.raises(ValueError):   # the falling step rising
        model.fit_tail([t, vl, vr, [1.2 - x for x in vd]])


def test_slew_ignores_the_opposite_dip():
    # a slow rise (10 V/us) after a fast 1 ns dip of -30 V/us: the rise's
    # slope is the slew rate, not the dip's larger magnitude
    t = [model.T_EDGE50 - 25e-9 + i * 0.02e-9 for i in range(5001)]
    def f(x):
        u = (x - model.T_EDGE50) * 1e9
        if u < 0:
            return 0.6
        if u < 1:
            return 0.6 - 0.03 * u
        return min(0.57 + 0.01 * (u - 1), 1.1)
    v = [f(x) for x in t]
    s = model.steepest_slope(t, v, model.T_EDGE50 - 5e-9, model.T_EDGE50 + 40e-9, 1.0)
    assert s == pytest.approx(10e6, rel=0.01)
    s = model.steepest_slope(t, v, model.T_EDGE50 - 5e-9, model.T_EDGE50 + 40e-9, -1.0)
    assert s == pytest.approx(-30e6, rel=0.05)


def test_fit_refuses_no_step():
    (t, s, m, big, r), _ = ota_wave(0.56, 39e6, 0.82, 41.5e6, 0.9, 43e6, 0.95, 44e6)
    with pytest.raises(ValueError):
        model.fit_ota_wave([t, [0.6] * len(t), m, big, r])


def test_read_columns_garbled_and_missing():
    with pytest.raises(ValueError):
        model.read_columns(os.path.join(CASES, "model_wave_garbled.txt"), 5)
    with pytest.raises(ValueError):
        model.read_columns(os.path.join(CASES, "model_wave_short.txt"), 5)
    with pytest.raises(OSError):
        model.read_columns(os.path.join(CASES, "no_such_wave.txt"), 5)


def test_read_columns_good():
    cols = model.read_columns(os.path.join(CASES, "model_wave_good.txt"), 5)
    assert len(cols) == 6
    assert cols[0] == [0.0, 1e-9, 2e-9]
    assert cols[3] == [0.6, 0.7, 0.8]
    assert cols[4] == [0.6, 0.55, 0.5]


def test_printed_figures():
    f = model.printed_figures("x\nt_stb_ns = 29.5\nvos_mv = -0.25\n")
    assert f == {"t_stb_ns": 29.5, "vos_mv": -0.25}
    with pytest.raises(ValueError):
        model.printed_figures("t_stb_ns = nan\n")
    with pytest.raises(ValueError):
        model.need({}, "t_stb_ns", "strobe deck")


# ---------------------------------------------------------------- settling

def model_waves(zetas, fns, step=0.5, fin=1.1):
    """The settle driver's output for 16 codes: two-pole steps from phi2's
    rise in the last short period, sampled every 0.1 ns."""
    lines = []
    t0 = (model.NP - 1) * model.PERIOD_NS + model.T_RISE_NS
    for c in range(16):
        for i in range(1600):
            tn = (model.NP - 1) * model.PERIOD_NS + 220.0 + 0.1 * i
            v = fin - step + step * model.two_pole_step((tn - t0) * 1e-9, zetas[c], fns[c])
            lines.append(f"w {c} {tn:.3f} {v:.9f}")
        lines.append(f"final {c} {fin:.9f}")
    return "\n".join(lines) + "\n"


def test_settling_known_critically_damped():
    # zeta = 1: (1 + x) e^-x = 0.001 at x = 9.2335; fn = 40 MHz: 36.74 ns
    text = model_waves([1.0] * 16, [40e6] * 16)
    res = model.model_settling(model.read_model_waves(text))
    assert res[3][0] == pytest.approx(9.2335 / (TWO_PI * 40e6) * 1e9, abs=0.05)
    assert -1e-6 < res[3][1] <= 0              # never crosses: its closest approach


def test_settling_known_underdamped_peak():
    # zeta = 0.6: first peak 9.48 % of the step, above the band: t_settle
    # is where the decaying ringing last leaves +-0.1 %
    text = model_waves([0.6] * 16, [40e6] * 16)
    res = model.model_settling(model.read_model_waves(text))
    assert res[0][1] == pytest.approx(100 * math.exp(-math.pi * 0.6 / 0.8), rel=1e-3)
    wn = TWO_PI * 40e6
    envelope = -math.log(0.001 * 0.8) / (0.6 * wn) * 1e9     # the envelope's bound
    assert 0.8 * envelope < res[0][0] <= envelope


def test_read_model_waves_missing_code_and_garbled():
    text = model_waves([1.0] * 16, [40e6] * 16)
    cut = "\n".join(ln for ln in text.splitlines() if not ln.startswith("final 7 "))
    with pytest.raises(ValueError):
        model.read_model_waves(cut)
    with pytest.raises(ValueError):
        model.read_model_waves(text + "w 3 abc 1.0\n")


def test_cal_over_best_both_orders():
    times = {c: 30.0 for c in range(16)}
    times[5], times[9] = 25.0, 27.5
    assert model.cal_over_best(times, 9) == (pytest.approx(10.0), 5)
    times[5], times[9] = 27.5, 25.0
    assert model.cal_over_best(times, 5) == (pytest.approx(10.0), 9)
    assert model.cal_over_best(times, 9) == (pytest.approx(0.0), 9)


def test_agreement_known_and_order():
    assert model.agreement(27.5, 25.0) == pytest.approx(10.0)
    assert model.agreement(25.0, 27.5) == pytest.approx(100 * 2.5 / 27.5)
    with pytest.raises(ValueError):
        model.agreement(25.0, 0.0)


def test_read_model_code():
    assert model.read_model_code("trial\nmodel_code = 6\n") == 6
    with pytest.raises(ValueError):
        model.read_model_code("model_code = 17\n")
    with pytest.raises(ValueError):
        model.read_model_code("no code\n")


def test_params_text_refuses_a_missing_code():
    fit = {"zeta": 0.6, "fn": 40e6, "zeta_cal": 0.8, "fn_cal": 41e6, "zeta_big": 0.85,
           "fn_big": 42e6, "a_small": 0.05, "a_cal": 0.3, "a_big": 0.5, "sr_pos": 56.0,
           "gain": 1.999, "offset_mv": 0.0}
    fits = {c: dict(fit) for c in range(16)}
    tail = {"tail_k": 2.8e-4, "tail_k_fall": 1.2e-4, "tail_tau": 335e-9, "gain": 1.999,
            "sr_neg": 54.0}
    tmh = {c: 0.125 * (10 - c) for c in range(16)}
    text = model.params_text(fits, tail, 29.0, tmh, 1.4, 0.0)
    assert "zeta_cal_c15 0.800000" in text and "cal_step_v 0.300000" in text
    assert "tmh_mv_c0 1.25000" in text and "tmh_mv_c15 -0.62500" in text
    assert "vos_die_mv 0" in text and "sigma_dec_mv 0" in text
    assert "sr_pos_vus 56.0000" in text and "sr_neg_vus 54.0000" in text
    assert "tail_rise_per_v 2.800000e-04" in text and "tail_fall_per_v 1.200000e-04" in text
    assert "tail_tau_ns 335.0000" in text and "gain 1.999000" in text
    del tmh[7]
    with pytest.raises(ValueError):
        model.params_text(fits, tail, 29.0, tmh, 1.4, 0.0)
    del fits[4]
    with pytest.raises(ValueError):
        model.params_text(fits, tail, 29.0, {c: 0.0 for c in range(16)}, 1.4, 0.0)


def test_ota_deck_fills_every_key():
    body = model.ota_deck(ROOT, 6, model.OTA_NETS, model.OTA_VECS)
    assert "@" not in body
    assert "Vb0 q0 0 {0*vdd}" in body and "Vb1 q1 0 {1*vdd}" in body
    assert "Vb2 q2 0 {1*vdd}" in body and "Vb3 q3 0 {0*vdd}" in body
    for n in model.OTA_NETS:                  # once each, on a line of its own
        assert body.count(model.net_line(n)) == 1
        assert "\n" + model.net_line(n) + "\n" in body
    assert "XD " not in body
    assert "tran 0.1n 630n 0 0.2n" in body and "{-0*vdd}" in body
    # the calibration network's enables are the other way round
    assert model.net_line("C").endswith("vdd dis env gs_model_net")
    assert model.net_line("S").endswith("vdd env dis gs_model_net")
    body = model.ota_deck(ROOT, 8, model.TAIL_NETS, model.TAIL_VECS, long=True)
    assert model.net_line("D") in body and "XS " not in body
    assert "tran 0.1n 2620n 0 0.2n" in body and "{-1*vdd}" in body and "@" not in body


def test_stage_lr_reads_the_stage():
    lr = model.stage_lr(ROOT)
    assert 50 < lr < 400


# ---------------------------------------------------------------- the SV model

def run_settle(tmp_path, params):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    shutil.copy(params, tmp_path / "model_params.txt")
    exe = tmp_path / "s.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(exe), "-s", "model_settle_tb",
                    os.path.join(ROOT, "benches", "model_settle_tb.sv"),
                    os.path.join(ROOT, "rtl", "gs_stage_model.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(exe)], cwd=tmp_path, capture_output=True, text=True)


def test_sv_model_follows_eq9(tmp_path):
    # tests/cases/model_params_twopole.txt: code 3 at zeta 0.6, 40 MHz at
    # every height, slew rates far above the step's slope, gain 2: the
    # model's out must be Yang's eq. 9 from phi2's rise, to 0.1 mV
    run = run_settle(tmp_path, os.path.join(CASES, "model_params_twopole.txt"))
    assert run.returncode == 0, run.stdout + run.stderr
    waves = model.read_model_waves(run.stdout)
    t, v, fin = waves[3]
    assert fin == pytest.approx(0.6 + 2.0 * 0.25, abs=1e-6)
    t0 = ((model.NP - 1) * model.PERIOD_NS + model.T_RISE_NS) * 1e-9
    worst = 0.0
    for a, b in zip(t, v):
        if a > t0 + 0.2e-9:
            want = 0.6 + 0.5 * model.two_pole_step(a - t0, 0.6, 40e6)
            worst = max(worst, abs(b - want))
    assert worst < 0.1e-3 + 0.5 * 2 * math.pi * 40e6 * 0.05e-9   # one DT of the model's grid
    # and code 12 (zeta 1.2 there) never crosses its final value
    res = model.model_settling(waves)
    assert res[12][1] < 0 < res[3][1]


def test_sv_model_refuses_garbled_and_missing(tmp_path):
    for name in ("model_params_garbled.txt", "model_params_missing.txt"):
        d = tmp_path / name
        d.mkdir()
        run = run_settle(d, os.path.join(CASES, name))
        assert run.returncode != 0 or "FATAL" in run.stdout + run.stderr, name
        assert "w 0 " not in run.stdout, name


def test_sv_model_tail(tmp_path):
    # the two-pole stage with a slow tail of 3e-4 per volt of a rise at
    # 350 ns: at the phase's end out stands 0.5 V x 3e-4 x exp(-149/350)
    # (~98 uV) above its final value after 2 us, and at 30 ns the tail adds
    # 0.5 x 3e-4 x s(30 ns) x exp(-30/350) to the two-pole response
    text = open(os.path.join(CASES, "model_params_twopole.txt")).read()
    text = text.replace("tail_rise_per_v 0   # no tail", "tail_rise_per_v 3e-4")
    assert "tail_rise_per_v 3e-4" in text
    p = tmp_path / "p.txt"
    p.write_text(text)
    run = run_settle(tmp_path, str(p))
    assert run.returncode == 0, run.stdout + run.stderr
    t, v, fin = model.read_model_waves(run.stdout)[3]
    t0 = ((model.NP - 1) * model.PERIOD_NS + model.T_RISE_NS) * 1e-9
    end = model.sweep.value_at(t, v, t0 + 149e-9)
    assert end - fin == pytest.approx(0.5 * 3e-4 * math.exp(-149 / 350), rel=0.05)
    d0 = tmp_path / "none"
    d0.mkdir()
    run0 = run_settle(d0, os.path.join(CASES, "model_params_twopole.txt"))
    t_, v_, fin0 = model.read_model_waves(run0.stdout)[3]
    assert fin0 == pytest.approx(fin, abs=1e-6)           # the final value: the tail is gone
    s30 = model.two_pole_step(30e-9, 0.6, 40e6)
    added = model.sweep.value_at(t, v, t0 + 30e-9) - model.sweep.value_at(t_, v_, t0 + 30e-9)
    assert added == pytest.approx(0.5 * 3e-4 * s30 * math.exp(-30 / 350), rel=0.05)


# ---------------------------------------------------------------- the decision deck

def decstage_figs(tmh_of, dec_of=None, vdd=1.8):
    """Figures of the decision deck for DS_SEQ: t - h = tmh_of(i, code) mV
    at compare period i (h at 0.9 V), the stage's decision dec_of(i, code)
    (default: the sign of t - h)."""
    figs = {"vdd_v": vdd}
    for i, c in enumerate(model.DS_SEQ):
        p = model.DS_P0 + i
        x = tmh_of(i, c)
        figs[f"h_p{p}"] = 0.9
        figs[f"t_p{p}"] = 0.9 + x * 1e-3
        d = dec_of(i, c) if dec_of else (1 if x > 0 else 0)
        figs[f"d_p{p}"] = vdd * d
    return figs


def test_tmh_table_known():
    # t - h = 0.125 mV x (10.5 - code) at the first reading, +0.05 mV more
    # on a later one: the table keeps the first, hist_mv is 0.05
    first = set()
    def tmh(i, c):
        again = c in first
        first.add(c)
        return 0.125 * (10.5 - c) + (0.05 if again else 0.0)
    r = model.tmh_table(decstage_figs(tmh))
    assert r["tmh_mv"][0] == pytest.approx(1.3125, abs=1e-6)
    assert r["tmh_mv"][13] == pytest.approx(-0.3125, abs=1e-6)       # sign kept
    assert r["hist_mv"] == pytest.approx(0.05, abs=1e-6)
    assert r["again_mv"][8] == [pytest.approx(0.3625, abs=1e-6)]
    assert r["dec"][10] == 1 and r["dec"][11] == 0 and r["disagree"] == 0
    # the stage deciding against the sign at code 3 (first) is counted
    r = model.tmh_table(decstage_figs(lambda i, c: 0.125 * (10.5 - c),
                                      lambda i, c: 0 if (i == 3) else (1 if c < 11 else 0)))
    assert r["disagree"] == 1 and r["dec"][3] == 0


def test_tmh_table_from_a_deck_output():
    text = open(os.path.join(CASES, "model_decstage_out.txt")).read()
    r = model.tmh_table(model.printed_figures(text))
    assert r["tmh_mv"][9] == pytest.approx(0.5, abs=1e-6)
    assert r["tmh_mv"][12] == pytest.approx(-0.25, abs=1e-6)
    assert r["hist_mv"] == pytest.approx(0.1, abs=1e-6)


def test_tmh_table_refuses():
    good = decstage_figs(lambda i, c: 0.1)
    for k in ("vdd_v", f"t_p{model.DS_P0 + 4}", f"d_p{model.DS_P0}"):
        bad = dict(good)
        del bad[k]
        with pytest.raises(ValueError):
            model.tmh_table(bad)
    bad = dict(good)
    bad[f"d_p{model.DS_P0 + 2}"] = 0.9            # neither low nor high
    with pytest.raises(ValueError):
        model.tmh_table(bad)
    with pytest.raises(ValueError):               # a code never read
        model.tmh_table(good, seq=list(range(15)))
    with pytest.raises(ValueError):
        model.printed_figures("t_p15 = nan\n")


def test_decstage_deck_levels_and_reads():
    body = model.decstage_deck(open(os.path.join(ROOT, "benches", "model_decstage.cir")).read())
    assert "@" not in body
    # the reads: 1 ns after phi2e's fall of each compare period
    p = model.DS_P0 + 5
    assert f"meas tran t_p{p} find v(xst.xc.t) at={p * 400 + 364.5:g}n" in body
    assert f"meas tran d_p{p} find v(dec) at={p * 400 + 374:g}n" in body
    # code bit 3 rises at the edge before code 8's first period (index 8)
    t8 = (model.DS_P0 + 8 - 1) * 400 + 375.5
    line = body[body.index("Vc3 lc3 0 PWL("):]
    line = line[:line.index(")")]
    assert line.startswith("Vc3 lc3 0 PWL(0 {vdd} ")               # code 8 in the wait
    assert f"{t8:g}n 0 {t8 + 0.2:g}n {{vdd}}" in line.replace("\n+ ", " ")
    # hold, track and cmpen rise once, at the wait's end
    t0 = (model.DS_P0 - 1) * 400 + 375.5
    assert f"Vhold lhold 0 PWL(0 0 {t0:g}n 0 {t0 + 0.2:g}n {{vdd}})" in body
    with pytest.raises(ValueError):
        model.decstage_deck("no keys")
    with pytest.raises(ValueError):
        model.decstage_deck("@LOGIC@ @MEAS@ @TSTOP@", seq=[3, 16])


def test_read_wake_code_and_landing():
    assert model.read_wake_code("err_pct = 0.01\ncode = 11\nready_v = 1.8\n") == 11
    assert model.read_wake_code(
        "wake: ready is 0.0001 V at 9.5 us: calibration did not finish; no figures\n") is None
    assert model.landing_off(7, None) == model.LANDING_NONE > 15
    for bad in ("nothing printed\n", "code = 11\ncode = 12\n", "code = 16\n", "code = 3.5\n", "code = x\n"):
        with pytest.raises(ValueError):
            model.read_wake_code(bad)
    assert model.landing_off(13, 11) == 2 and model.landing_off(11, 13) == 2
    assert model.landing_off(9, 9) == 0
    with pytest.raises(ValueError):
        model.landing_off(16, 3)


def test_deck_errors_may_fail():
    log = ("Note: ok\n meas tran thi when v(out)=1.1 cross=last from=9.4u to=9.5u failed!\n"
           "meas tran o23 find v(out) at=9.575u failed!\n")
    assert len(model.deck_errors(log)) == 2
    left = model.deck_errors(log, model.WAKE_MAY_FAIL)
    assert len(left) == 1 and "o23" in left[0]          # only the searched one is let through
    assert model.deck_errors("Error: singular matrix\n", model.WAKE_MAY_FAIL)
    # the wake's own log of a searched crossing that did not happen
    log = open(os.path.join(CASES, "wake_thi_failed.log")).read()
    assert len(model.deck_errors(log)) == 2
    assert model.deck_errors(log, model.WAKE_MAY_FAIL) == []
    assert len(model.deck_errors(log.replace("thi", "o23"), model.WAKE_MAY_FAIL)) == 2


def test_cosim_body_names_gs_cal_by_a_lowercase_relative_path(tmp_path):
    # a project root with capitals, as a clone in a mktemp folder may have:
    # ngspice lowercases the d_cosim line, so the deck must not name it
    root = tmp_path / "Clone_ABC"
    (root / "build").mkdir(parents=True)
    (root / "build" / "gs_cal.vvp").write_text("vvp stand-in\n")
    body = ('.include $ROOT/stage/gs_stage.spice\n'
            '.model gscal d_cosim(simulation="ivlng" sim_args=["$ROOT/build/gs_cal.vvp"])\n')
    deckdir = tmp_path / "run" / "wake"
    out = cosim.cosim_body(str(root), body, str(deckdir))
    assert 'sim_args=["./gs_cal.vvp"]' in out
    # the include keeps its absolute path (includes are not lowercased)
    assert f".include {root}/stage/gs_stage.spice" in out
    assert "$ROOT" not in out
    link = deckdir / "gs_cal.vvp"
    assert link.is_symlink() and link.read_text() == "vvp stand-in\n"
    # run again into the same folder: the link is replaced, not an error
    assert cosim.cosim_body(str(root), body, str(deckdir)) == out


def test_cosim_body_missing_vvp_or_line_fails(tmp_path):
    root = tmp_path / "Root"
    (root / "build").mkdir(parents=True)
    body = '.model gscal d_cosim(simulation="ivlng" sim_args=["$ROOT/build/gs_cal.vvp"])\n'
    with pytest.raises(RuntimeError, match="gs_cal.vvp is missing"):
        cosim.cosim_body(str(root), body, str(tmp_path / "d"))
    (root / "build" / "gs_cal.vvp").write_text("x")
    with pytest.raises(RuntimeError, match="does not name"):
        cosim.cosim_body(str(root), body.replace("gs_cal.vvp", "other.vvp"), str(tmp_path / "d"))


def test_wake_code_deck_runs_the_wake_until_its_code_read():
    body = open(os.path.join(ROOT, "benches", "wake.sp")).read().split("\n", 1)[1]
    deck = model.wake_code_deck(body)
    net, ctrl = deck.split(".control", 1)
    # the circuit is the wake bench's, line for line
    assert net == body.split(".control", 1)[0]
    # the same time step and largest step; the end just past the code read
    assert "\ntran 0.1n 12.35u 0 0.5n\n" in ctrl
    assert "meas tran b3 find v(lc3) at=12.3u" in ctrl
    assert "meas tran rdy find v(lrdy) at=12.3u" in ctrl
    # a bit's weight: b3 is 8 and b0 is 1, not the other way round
    assert "8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)" in ctrl
    # a wake that did not finish says so in the words read_wake_code knows
    assert model.WAKE_UNFINISHED.search(
        "wake: ready is 0.0 V at 12.3 us: calibration did not finish; no figures")
    # none of the wake's later figures (they need its step and final phase)
    assert "err_pct" not in ctrl and "15.5u" not in ctrl


def test_wake_code_deck_refuses_a_wake_it_can_not_read():
    body = open(os.path.join(ROOT, "benches", "wake.sp")).read().split("\n", 1)[1]
    with pytest.raises(ValueError, match="tran line"):
        model.wake_code_deck(body.replace("tran 0.1n 15.5u 0 0.5n", "tran 0.1n 15.5u"))
    with pytest.raises(ValueError, match="code read"):
        model.wake_code_deck(body.replace("find v(lc3) at=12.3u", "find v(lc3) at=12.3e-6"))
    with pytest.raises(ValueError, match="one .control"):
        model.wake_code_deck(body.replace(".control", ""))


def test_op_nodesets_takes_node_voltages_not_branch_currents():
    text = ("Note: Starting source stepping\n"
            "xs.xo.n1 = 1.2500000000e+00\n"
            "vdd#branch = -7.0238801009e-04\n"
            "c0 = 1.6999999959e+00\n")
    lines = model.op_nodesets(text)
    assert lines == [".nodeset v(xs.xo.n1)=1.2500000000e+00",
                     ".nodeset v(c0)=1.6999999959e+00"]
    body = "t\nR1 a 0 1\n.control\ntran 1n 2n\n.endc\n.end\n"
    out = model.with_op_start(body, lines)
    assert out.index(".nodeset v(c0)") < out.index(".control") < out.index("tran 1n")
    op = model.op_body(body)
    assert "\nop\nprint all\n" in op and "tran" not in op


def test_op_nodesets_refuses_a_garbled_or_empty_operating_point():
    with pytest.raises(ValueError, match="not a number"):
        model.op_nodesets("x = 1.2.3\n")
    with pytest.raises(ValueError, match="no node voltage"):
        model.op_nodesets("vdd#branch = 1e-3\nNote: nothing\n")
    with pytest.raises(ValueError, match="control"):
        model.op_body("t\nR1 a 0 1\n.end\n")
