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
    text = model.params_text(fits, tail, 29.0, 0.3, 1.4, 0.0)
    assert "zeta_cal_c15 0.800000" in text and "cal_step_v 0.300000" in text
    assert "sr_pos_vus 56.0000" in text and "sr_neg_vus 54.0000" in text
    assert "tail_rise_per_v 2.800000e-04" in text and "tail_fall_per_v 1.200000e-04" in text
    assert "tail_tau_ns 335.0000" in text and "gain 1.999000" in text
    del fits[4]
    with pytest.raises(ValueError):
        model.params_text(fits, tail, 29.0, 0.3, 1.4, 0.0)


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


def test_decision_error_known():
    # out: a ramp of 0.1 mV/ns through the strobe with a 1 mV kick from
    # 0.2 ns before it; h held 0.17 mV above out's settled hold value; t
    # 0.7 mV above out after the strobe: error = (t - h) - (out(ts) - hold)
    # = (out(ts) + 0.7 - hold - 0.17) - (out(ts) - hold) = +0.53 mV
    t_stb = 27.65
    ts = model.T_CMP_RISE50 + t_stb * 1e-9
    t = [i * 0.05e-9 for i in range(int(1100e-9 / 0.05e-9) + 1)]
    hold = 0.9014
    def out(x):
        v = hold + 1e5 * (x - ts) if abs(x - ts) < 50e-9 else hold
        return v + (1e-3 if ts - 0.2e-9 <= x < ts + 0.5e-9 else 0.0)
    vo = [out(x) for x in t]
    vh = [hold + 0.17e-3] * len(t)
    vt = [out(x) if x < ts else hold + 0.7e-3 for x in t]
    vd = [1.8 if x > ts + 2e-9 else 0.0 for x in t]
    err, dec = model.decision_error([t, vo, vh, vt, vd], t_stb)
    assert err == pytest.approx(0.53, abs=0.01)
    assert dec == 1
    # both orders: t below h
    vt2 = [out(x) if x < ts else hold - 0.7e-3 for x in t]
    err2, _ = model.decision_error([t, vo, vh, vt2, vd], t_stb)
    assert err2 == pytest.approx(-0.87, abs=0.01)
    with pytest.raises(ValueError):       # a strobe outside the phase
        model.decision_error([t, vo, vh, vt, vd], 160.0)
    with pytest.raises(ValueError):       # a waveform cut before the strobe
        n = sum(1 for x in t if x < ts)
        model.decision_error([c[:n] for c in (t, vo, vh, vt, vd)], t_stb)
