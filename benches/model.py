#!/usr/bin/env python3
"""Model bench (a sign-off command bench): the real-number model of the
stage (rtl/gs_stage_model.sv) with its parameters at this corner, the
model's settling at every code and its own calibration (rtl/gs_cal.sv)
without and with the comparator's offset and the decision's noise, the
transistor wake at the corner until its code, and the transistor stage's
step at the code that the model's noiseless calibration chose.

Two modes:
  model.py fit   (bench modelfit; make model-params) fits the parameters
                 from block simulations at this corner and the decision's
                 table from the whole stage's t - h at every code through
                 the wake's sequence (ota, tail, strobe, decstage, bias
                 below), and writes them with the corner and the digest of
                 the sources they were fitted from (FIT_SOURCES) in
                 $SIGNOFF_DIR/model/model_params.txt; make model-params
                 commits them as model/params/CORNER.txt.
  model.py       (bench model, in CI) reads model/params/CORNER.txt (or
                 $MODEL_PARAMS_DIR/CORNER.txt, as make crossings gives it),
                 runs the model (settle, cal below), the transistor wake
                 and the transistor stage, and compares. A circuit that
                 has moved since the fit shows in model_agreement against
                 the transistors; pytest's tests/test_model_params.py fails
                 when the committed files' digest is not the sources'.

Block simulations, each its own ngspice process (one thread each, at most
MODEL_JOBS, default 4, at once), after the sign-off's header and cells
($SIGNOFF_HEADER, $SIGNOFF_NETLIST), in $SIGNOFF_DIR (the fit's: ota,
tail, strobe, decstage, bias; the check's: wake):
  ota/cN     benches/model_ota.cir at code N: gs_ota with gs_rztrim in the
             stage's phi2 network, clocked as the stage, three networks side
             by side, each with its own bias and vref: out steps up by
             about 50 mV and 0.5 V in normal operation, and by the
             calibration step (~0.29 V) in the stage's calibration
             configuration (CsA from vref to vss), in each phi2 (the second
             phi2 is read). Per code and step height, the first peak's height and
             time give the damping and natural frequency (the two-pole
             first-peak relations inverted; a step with no first peak above
             OS_MIN, its 50 % and 99.9 % times: fit_two_pole); the 0.5 V
             rise gives the rising slew rate (steepest 1 ns slope); code
             8's run gives the output offset (the 0.5 V network's out
             before phi2, less vref); the calibration step's height is
             cal_step_v. Each step is fitted with the slow tail (below)
             taken out of it, toward its final value after 2 us.
  tail       the same deck at code 8 with the 0.5 V network and one whose
             out falls by 0.25 V, the second phi2 held 2 us longer (as
             benches/sweep.cir, whose final value the sweep and wake
             benches read): after the phase, out still drifts toward its
             final value, slowly (~0.33 us at ss_cold; at tt and ff_hot two
             slow parts of opposite sign; its node is not traced, gs_ota's
             class-AB gate g7 fed through XRF is the candidate), 0.017 % of
             the step at the phase's end at ss_cold. fit_tail gives its
             amplitude per volt of step and one time constant, fitted
             inside the phase (where the settling is judged), from the
             0.5 V network, and the amplitude after a fall (the class-AB
             stage is not symmetric) from the falling one; the gain (its final value after 2 us less its
             vref, over vin - vref); and the falling slew rate (the slew
             is the OTA's current into its load, which Rz does not set).
  strobe     benches/model_strobe.cir: gs_strobe alone at the stage's lr:
             t_stb_ns.
  decstage   benches/model_decstage.cir: the whole stage driven through the
             wake's own sequence by piecewise-linear sources in the place
             of gs_cal (pd release, DS_NB periods of wait with cal = 1,
             then compare periods as gs_cal drives them, one at each code
             0-15 and again at 8-13 after another code): t - h just before
             gs_comp fires (1 ns after phi2e's fall) and the stage's own
             decision, per period. The first reading per code is the
             model's decision table tmh_mv (dec = (tmh_mv(code) +
             vos_die_mv + n) > 0 in the model); the later ones show how
             much the code before moves it (fit_tmh_hist_mv).
  wake       benches/wake.sp's circuit: the transistor wake at the corner
             (gs_cal through d_cosim) until its code is read, its code.
  bias       benches/bias.sp: t_bias_us = its t_start_pd_us (pd release
             to the bias current within 1 % of its final value).
The model (Icarus, iverilog -g2012, standalone vvp) then runs:
  settle     benches/model_settle_tb.sv: the model at each fixed code
             with the wake bench's 0.5 V step and phases (as
             benches/sweep.cir: three 150 ns periods, then a 2 us phi2 for
             the final value); t_settle and the first peak are measured by
             the same code as the sweep bench's (benches/sweep.py).
  cal        benches/model_cal_tb.sv: gs_cal around the model, pd release,
             the binary search; its code (noiseless: no offset, no noise).
             Then the same driver without the model's waveform (WAVE = 0,
             the decision from the table alone: tools/calstats.py) once
             without offset or noise (it must land on the same code), and
             BENCH_WAKES wakes of each of BENCH_DIES dies with the
             comparator's offset per die and the decision's noise
             (tools/calstats.py: SIGMA_VOS_MV, SIGMA_DEC_MV, fixed seeds).
and the transistors:
  stage      benches/sweep.cir at the model's code (sweep.py's run_code):
             the whole stage's 0.5 V step.

Figures ("model_" and "fit_": from the model or its fit; "tran_": from the
transistors):
  agree_pct            |t_settle model - t_settle transistors| / t_settle
                       transistors x 100, at the model's calibrated code,
                       the same 0.5 V step
  cal_over_best_pct    model: t_settle at the landed code over the least
                       of its 16, minus 1, in %: the 90th percentile over
                       the noisy wakes (cal_over_best_noiseless_pct: the
                       noiseless search's)
  landing_off_codes    |the model's noiseless calibrated code - the
                       transistor wake's code| (wake_code), a magnitude;
                       16 (wake_code -1) when the wake did not finish
  overshoot_model_pct, overshoot_tran_pct   first peaks, % of 0.5 V, at
                       that code
  model_code, model_best_code, model_settle_ns, tran_settle_ns
  model_t_settle_ns_cN the model's t_settle at each code
  fit_zeta_cN, fit_fn_mhz_cN, fit_zeta_big_cN  the fitted damping and
                       natural frequency (small step), damping (0.5 V)
  fit_tmh_mv_cN, tran_dec_cN (the stage's t - h in mV and its own decision
  at each code, decision deck), fit_tmh_hist_mv (the largest move of t -
  h by the code before), tran_dec_disagree (periods where the stage's
  decision has not the sign of t - h: the comparator's own offset),
  stat_wakes, stat_sigma_vos_mv, stat_sigma_dec_mv,
  fit_sr_pos_vus, fit_sr_neg_vus, fit_t_stb_ns,
  fit_t_bias_us, fit_gain, fit_tail_rise_per_v, fit_tail_fall_per_v,
  fit_tail_tau_ns (the slow tail after a rise and a fall)
The fit prints fit_* and tran_dec_* from its decks; the model bench prints
fit_* (but tran_dec_*, fit_tmh_hist_mv and tran_dec_disagree) read back from
the parameter file. The model bench's figures are also written in
$SIGNOFF_DIR/model/figures.txt (with the parameter file beside it) for
`make calstats`.
Exits non-zero, with the reason, when a simulation fails, a waveform or a
figure is missing or garbled, or a fit has no answer: a check that can't
run fails.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import sweep  # noqa: E402  (the sweep bench's waveform and settling code)
from cosim import cosim_body  # noqa: E402  (gs_cal's d_cosim file, by a lowercase path)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
import calstats  # noqa: E402  (the calibration statistics: dies, wakes, percentile)
import decbudget  # noqa: E402  (the decision's noise at the corner, from .noise)

CODES = range(16)
JOBS = 4

# ---- the OTA deck's schedule (benches/model_ota.cir): its second phi2 ----
T_EDGE = 475e-9            # phi2 starts to rise (before: the initial value)
T_EDGE50 = 475.5e-9        # ... and is half-way (the step's time origin)
T_END = 624.5e-9           # phi2 starts to fall: the steps are read until here
T_STOP = 630e-9            # the OTA deck's end
T_STOP_LONG = 2620e-9      # the tail deck's end (its second phi2 ends at 2625 ns)
TAIL_FIT = (80e-9, 145e-9)  # after phi2's rise: the tail's fit, inside the phase
                            # (the loop's own response is below a microvolt from
                            # 80 ns on at code 8), where the settling is judged
TAIL_TAU = (150e-9, 1000e-9)  # the tail's time constant is held inside these:
                              # slow beside the loop (a faster decay there is
                              # the loop's own), and gone by the 2 us final value
TAIL_FLOOR = 2e-6          # V: below this at every point of the window, no tail
TAIL_NONE_TAU_NS = 1000.0  # the model's tau where no tail is seen (amplitude 0)
# the deck's networks: name, instance line's vin node; the OTA deck's
# outputs, and the fall deck's
NET_LINE = "X{n} vin{n} vref0 vr{n} o{n} phi1 phi1e phi2 c0 c1 c2 c3 pd vdd {en} gs_model_net"
NET_EN = {"S": "env dis", "C": "dis env", "L": "env dis", "D": "env dis"}  # normal; C: calibration
OTA_NETS, OTA_VECS = ("S", "C", "L"), "v(oS) v(oC) v(oL) v(vrL)"
TAIL_NETS, TAIL_VECS = ("L", "D"), "v(oL) v(vrL) v(oD)"
T_FINAL_AVG = 10e-9        # the final value: mean of the phase's last 10 ns
VIN_STEP = 0.25            # V: vin - vref in the 0.5 V network
SR_WINDOW = 1e-9           # the slew rate: steepest slope over 1 ns
SR_SPAN = 60e-9            # ... found in the phase's first 60 ns
GAIN_CODE = 8              # the code of the tail deck and of the offset's run
BENCH_DIES, BENCH_WAKES = 20, 20   # the noisy calibrations: 400 wakes
# ---- the decision deck of the stage (benches/model_decstage.cir) ----
DS_PERIOD_NS = 400.0
def gs_cal_nb(path=os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "rtl", "gs_cal.sv")):
    """gs_cal's wait periods: its parameter NB's default in rtl/gs_cal.sv."""
    m = re.search(r"\bparameter\s+int\s+NB\s*=\s*(\d+)", open(path).read())
    if not m:
        raise ValueError(f"{path}: no 'parameter int NB = N'")
    return int(m.group(1))


DS_NB = gs_cal_nb()        # gs_cal's wait periods (rtl/gs_cal.sv, NB)
DS_P0 = 2 + DS_NB          # the first compare period: gs_cal's first clock edge
                           # after pd (1.01 us) is period 2's phi2 fall, its
                           # NB-th ends the wait
DS_EDGE_NS = 375.5         # gs_cal's levels change at phi2's fall (50 %) ...
DS_RISE_NS = 0.2           # ... with the wake's bridge edges
DS_READ_NS = 364.5         # t and h read 1 ns after phi2e's fall (50 %, 363.5 ns)
DS_DEC_NS = 374.0          # the stage's own decision, before phi2 falls
DS_SEQ = list(range(16)) + [8, 13, 9, 12, 10, 11]   # the trial codes in turn;
                           # the last six after another code than the first time
DS_WAIT_CODE = 8           # gs_cal's code through the wait
OS_MIN = 2e-4             # a first peak below 0.02 % of the step: fit the rise
I_MIN_UA = 50.0            # uA a network at least draws with its bias up (~300 at tt)

# ---- the model runs (benches/model_settle_tb.sv) ----
PERIOD_NS = 400.0
NP = 3
T0_NS = 10000.0            # the first period starts here (bias up long before)
T_RISE_NS = 225.5          # phi2 rises, from the period's start
T_PHASE_NS = 149.5         # phi2 rise to its fall
T_FINAL_NS = 2225.0        # the long phi2 falls, from its period's start


# ---------------------------------------------------------------- fits

def two_pole_step(t, zeta, fn):
    """Normalised step response of the two-pole loop at time t (s) for
    damping zeta and natural frequency fn (Hz): Yang, eqs. 7-9."""
    x = 2 * math.pi * fn * t
    if x <= 0:
        return 0.0
    k = zeta
    if k > 1 + 1e-9:
        q = math.sqrt(k * k - 1)
        k1, k2 = k - q, k + q
        return 1 - (math.exp(-k1 * x) / k1 - math.exp(-k2 * x) / k2) / (2 * q)
    if k >= 1 - 1e-9:
        return 1 - (1 + x) * math.exp(-x)
    q = math.sqrt(1 - k * k)
    return 1 - (k / q * math.sin(q * x) + math.cos(q * x)) * math.exp(-k * x)


def invert_first_peak(os_frac, tp):
    """zeta and fn (Hz) of the two-pole loop whose step response peaks
    os_frac (fraction of the step, 0 < os_frac < 1) above its final value
    at tp (s) after the step:
        os = exp(-pi zeta / sqrt(1 - zeta^2)),  tp = pi / (wn sqrt(1 - zeta^2))
    Raises ValueError outside that range."""
    if not (0 < os_frac < 1) or not (tp > 0) or not math.isfinite(tp):
        raise ValueError(f"first peak {os_frac!r} at {tp!r} s has no two-pole answer")
    L = math.log(os_frac)
    zeta = -L / math.sqrt(math.pi ** 2 + L * L)
    wn = math.pi / (tp * math.sqrt(1 - zeta * zeta))
    return zeta, wn / (2 * math.pi)


def step_figures(t, v, t0, t50, t1):
    """A step of v that starts at t0 (before: the initial value) with its
    time origin t50, read until t1. Returns dict: v_init, final (mean of
    the last T_FINAL_AVG), height (final - v_init), os (first peak beyond
    final, fraction of |height|; 0 if it never crosses), tp (s after t50),
    t50r (s from t50 to where v crosses half the step for good), t999r
    (s from t50 to its first crossing of 99.9 % after that)."""
    v_init = sweep.value_at(t, v, t0)
    tw, vw = sweep.window(t, v, t50, t1)
    tail = [b for a, b in zip(tw, vw) if a >= t1 - T_FINAL_AVG]
    if len(tail) < 3:
        raise ValueError("too few points at the end of the step to read its final value")
    final = sum(tail) / len(tail)
    height = final - v_init
    if abs(height) < 1e-3:
        raise ValueError(f"no step was seen (height {height * 1e3:.3g} mV)")
    sense = 1.0 if height > 0 else -1.0
    d = [sense * (b - final) for b in vw]
    first = next((i for i, x in enumerate(d) if x > 0), None)
    os_frac, tp = 0.0, float("nan")
    if first is not None:
        k = first
        j = first
        while j < len(d) and d[j] >= 0:
            if d[j] > d[k]:
                k = j
            j += 1
        os_frac = d[k] / abs(height)
        tp = tw[k] - t50
    # half the height: where the step crosses it for good (the phase edge's
    # sub-nanosecond spike reaches half of a 50 mV step and falls back);
    # 99.9 %: the first crossing after that
    lev = v_init + 0.5 * height
    below = [i for i, x in enumerate(vw) if sense * (x - lev) < 0]
    i50 = below[-1] + 1 if below else 0
    if i50 >= len(vw):
        raise ValueError("the step never reaches 50 % of its height")
    lev = v_init + 0.999 * height
    i999 = next((i for i in range(i50, len(vw)) if sense * (vw[i] - lev) >= 0), None)
    if i999 is None:
        raise ValueError("the step never reaches 99.9 % of its height")
    return {"v_init": v_init, "final": final, "height": height,
            "os": os_frac, "tp": tp, "t50r": tw[i50] - t50, "t999r": tw[i999] - t50}


def crossing_x(level, zeta):
    """The normalised time x = wn t at which the two-pole step response
    (zeta) first reaches level (0 < level < 1), by bisection."""
    lo, hi = 0.0, 1.0
    while two_pole_step(hi, zeta, 1 / (2 * math.pi)) < level:
        hi *= 2
        if hi > 1e4:
            raise ValueError(f"the two-pole response never reaches {level}")
    for _ in range(60):
        mid = (lo + hi) / 2
        if two_pole_step(mid, zeta, 1 / (2 * math.pi)) < level:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def invert_rise(t50, t999):
    """zeta and fn (Hz) of the two-pole loop whose step response reaches
    half its height at t50 and 99.9 % (the 0.1 % band's edge) at t999 (s
    after the step): the ratio t999 / t50 = x999(zeta) / x50(zeta) rises
    with zeta, and is solved for it on 0.7 .. 4; then wn = x50(zeta) / t50.
    Raises ValueError outside."""
    if not (0 < t50 < t999) or not math.isfinite(t999):
        raise ValueError(f"rise times {t50!r}, {t999!r} s have no two-pole answer")
    r = t999 / t50
    ratio = lambda z: crossing_x(0.999, z) / crossing_x(0.5, z)  # noqa: E731
    lo, hi = 0.7, 4.0
    if not ratio(lo) <= r <= ratio(hi):
        raise ValueError(f"rise ratio {r:.4g} lies outside the two-pole range")
    for _ in range(50):
        mid = (lo + hi) / 2
        if ratio(mid) < r:
            lo = mid
        else:
            hi = mid
    zeta = (lo + hi) / 2
    return zeta, crossing_x(0.5, zeta) / t50 / (2 * math.pi)


def fit_two_pole(fig):
    """zeta and fn (Hz) from a step's figures (step_figures): the first
    peak inverted (invert_first_peak); a step whose first peak is below
    OS_MIN of its height (the two-pole peak is lost beside the circuit's
    own tail) from its rise instead, the times to 50 % and 99.9 % of its
    height (invert_rise): such a step settles where it enters the 0.1 %
    band, and the fit keeps that instant."""
    if fig["os"] >= OS_MIN:
        return invert_first_peak(fig["os"], fig["tp"])
    return invert_rise(fig["t50r"], fig["t999r"])


def steepest_slope(t, v, t0, t1, sense, width=SR_WINDOW):
    """The steepest slope of v in [t0, t1] in the step's direction (sense
    +1 rising, -1 falling) over any interval of the given width, V/s,
    signed (the feedthrough's opposite dip at the phase's start is not a
    slew)."""
    best = None
    if t1 - t0 - width <= 0:
        raise ValueError("the slew window is shorter than the slope's width")
    # the interval slides in steps of width / 50 at most, so that a straight
    # stretch as short as the width reads within 2 % of its slope
    n = max(400, int(math.ceil(50 * (t1 - t0 - width) / width)))
    dt = (t1 - t0 - width) / n
    for i in range(n + 1):
        a = t0 + i * dt
        s = (sweep.value_at(t, v, a + width) - sweep.value_at(t, v, a)) / width
        if best is None or sense * s > sense * best:
            best = s
    return best


def read_columns(path, ncol):
    """An ngspice wrdata file with one scale column and ncol vectors (a
    names line first). Returns [t, v1, ..., v_ncol]. Raises ValueError for
    a file that is empty, garbled, short, or whose time does not rise."""
    cols = [[] for _ in range(ncol + 1)]
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                if n == 1 and not cols[0]:
                    continue
                raise ValueError(f"{path}: line {n} is not numbers: {line.strip()!r}")
            if len(vals) != ncol + 1:
                raise ValueError(f"{path}: line {n} has {len(vals)} columns, not {ncol + 1}")
            if not all(math.isfinite(x) for x in vals):
                raise ValueError(f"{path}: line {n} is not finite")
            if cols[0] and vals[0] <= cols[0][-1]:
                raise ValueError(f"{path}: line {n}: time does not rise")
            for c, x in zip(cols, vals):
                c.append(x)
    if len(cols[0]) < 3:
        raise ValueError(f"{path}: fewer than 3 points")
    return cols


def untail(t, v, tail_k, tail_tau):
    """v with the slow tail of a step taken out: from phi2's rise (T_EDGE50)
    the tail is tail_k (per volt of step) x the step's progress so far
    (v - its initial value) x exp(-(t - T_EDGE50) / tail_tau), as
    rtl/gs_stage_model.sv adds it."""
    v0 = sweep.value_at(t, v, T_EDGE)
    return [b - tail_k * (b - v0) * math.exp(-(a - T_EDGE50) / tail_tau) if a > T_EDGE50 else b
            for a, b in zip(t, v)]


def fit_ota_wave(cols, tail_k=0.0, tail_tau=1e-6):
    """The OTA deck's waveform [t, out_S, out_C, out_L, vref_L] at one
    code (C: the calibration step), each step with the slow tail (tail_k
    per volt, tail_tau s: fit_tail) taken out (untail). Returns dict: zeta,
    fn (small step), zeta_cal, fn_cal (the calibration step), zeta_big, fn_big, a_small, a_cal, a_big (step
    heights, V), sr_pos (V/us: the steepest 1 ns slope of L rising),
    offset_mv (L's out before phi2, where the reset leaves it, less vref)."""
    t, vs, vm, vl, vr = cols
    if not tail_tau > 0:
        raise ValueError(f"the tail's time constant {tail_tau!r} is not positive")
    out = {}
    for key, v in (("", vs), ("_cal", vm), ("_big", vl)):
        f = step_figures(t, untail(t, v, tail_k, tail_tau), T_EDGE, T_EDGE50, T_END)
        if f["height"] <= 0:
            raise ValueError(f"the step{key or '_small'} falls; it should rise")
        out["zeta" + key], out["fn" + key] = fit_two_pole(f)
        out["a" + (key or "_small")] = f["height"]
        if key == "_big":
            vref = sweep.value_at(t, vr, T_EDGE)
            out["offset_mv"] = (f["v_init"] - vref) * 1e3
    sp = steepest_slope(t, vl, T_EDGE50, T_EDGE50 + SR_SPAN, 1.0)
    if not sp > 0:
        raise ValueError(f"the rising step's slew rate has the wrong sign: {sp:g} V/s")
    out["sr_pos"] = sp / 1e6
    return out


def fit_exp_tail(t, v, final, tau=None):
    """A slow tail r = v - final = A exp(-(t - T_EDGE50) / tau) after phi2's
    rise, fitted on TAIL_FIT (inside the phase). Without tau given, tau
    comes from a least-squares line through ln|r| there, held inside
    TAIL_TAU (at the upper bound where r does not decay, or changes sign,
    or grows); then A by least squares at that tau. Returns (A in V, tau
    in s); (0, None) when |r| stays below TAIL_FLOOR on the whole window
    (no tail)."""
    pts = [(a - T_EDGE50, b - final) for a, b in zip(t, v)
           if TAIL_FIT[0] <= a - T_EDGE50 <= TAIL_FIT[1]]
    if len(pts) < 10:
        raise ValueError("too few points in the tail's window")
    if all(abs(r) <= TAIL_FLOOR for _, r in pts):
        return 0.0, None
    if tau is None:
        same = all(r > TAIL_FLOOR for _, r in pts) or all(r < -TAIL_FLOOR for _, r in pts)
        tau = TAIL_TAU[1]
        if same:
            n = len(pts)
            xs = [x for x, _ in pts]
            ys = [math.log(abs(r)) for _, r in pts]
            mx, my = sum(xs) / n, sum(ys) / n
            slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / \
                sum((x - mx) ** 2 for x in xs)
            if slope < 0:
                tau = min(TAIL_TAU[1], max(TAIL_TAU[0], -1.0 / slope))
    if not tau > 0:
        raise ValueError(f"the tail's time constant {tau!r} is not positive")
    e = [math.exp(-x / tau) for x, _ in pts]
    a = sum(r * w for (_, r), w in zip(pts, e)) / sum(w * w for w in e)
    return a, tau


def fit_tail(cols):
    """The tail deck's waveform [t, out_L, vref_L, out_D] (code 8, the
    second phi2 2 us longer). Returns dict: tail_k (the 0.5 V rise's tail
    amplitude at phi2's rise per volt of step, signed: + where out comes
    down to its final value after a rise), tail_tau (s, the rise's),
    tail_k_fall (the 0.25 V fall's amplitude per volt of its step: the
    class-AB stage is not symmetric), gain (L's final value after 2 us
    less its vref, over vin - vref), sr_neg (V/us, a magnitude: the
    steepest 1 ns slope of D falling)."""
    t, vl, vr, vd = cols
    t_end = t[-1]
    out = {"tail_tau": None}
    for key, v in (("", vl), ("_fall", vd)):
        final = sum(b for a, b in zip(t, v) if a >= t_end - T_FINAL_AVG) / \
            max(1, sum(1 for a in t if a >= t_end - T_FINAL_AVG))
        v0 = sweep.value_at(t, v, T_EDGE)
        height = final - v0
        if abs(height) < 1e-3:
            raise ValueError(f"no step was seen in the tail deck ({key or 'rise'})")
        if (height > 0) != (key == ""):
            raise ValueError(f"the tail deck's {'rise falls' if key == '' else 'fall rises'}")
        a, tau = fit_exp_tail(t, v, final, out["tail_tau"])
        out["tail_k" + key] = a / height
        if key == "":
            out["tail_tau"] = tau if tau is not None else TAIL_NONE_TAU_NS * 1e-9
            vref = sweep.value_at(t, vr, t_end)
            out["gain"] = (final - vref) / VIN_STEP
    sn = steepest_slope(t, vd, T_EDGE50, T_EDGE50 + SR_SPAN, -1.0)
    if not sn < 0:
        raise ValueError(f"the falling step's slew rate has the wrong sign: {sn:g} V/s")
    out["sr_neg"] = -sn / 1e6
    return out


def level_pwl(name, node, values, first):
    """A PWL source line for one of gs_cal's outputs: value `first` (0 or 1)
    until the first compare period's edge, then values[i] in compare period
    DS_P0 + i, each changing at the edge before its period (DS_EDGE_NS, with
    DS_RISE_NS edges); 1 is {vdd}."""
    lv = lambda x: "{vdd}" if x else "0"  # noqa: E731
    pts = ["0 " + lv(first)]
    prev = first
    for i, x in enumerate(values):
        if x == prev:
            continue
        t = (DS_P0 + i - 1) * DS_PERIOD_NS + DS_EDGE_NS
        pts += [f"{t:g}n {lv(prev)}", f"{t + DS_RISE_NS:g}n {lv(x)}"]
        prev = x
    lines, cur = [], f"{name} {node} 0 PWL("
    for p in pts:
        if len(cur) + len(p) > 76:
            lines.append(cur)
            cur = "+"
        cur += " " + p if cur != f"{name} {node} 0 PWL(" else p
    return "\n".join(lines + [cur + ")"])


def decstage_deck(template, seq=DS_SEQ):
    """benches/model_decstage.cir filled for the trial codes seq (one
    compare period each, from period DS_P0): gs_cal's levels and the reads."""
    for key in ("@LOGIC@", "@MEAS@", "@TSTOP@"):
        if key not in template:
            raise ValueError(f"benches/model_decstage.cir has no {key}")
    if not seq or any(c not in CODES for c in seq):
        raise ValueError(f"trial codes {seq!r} are not all in 0-15")
    n = len(seq)
    t_cal = 2 * DS_PERIOD_NS + DS_EDGE_NS
    logic = [f"Vcal lcal 0 PWL(0 0 {t_cal:g}n 0 {t_cal + DS_RISE_NS:g}n {{vdd}})"]
    for name, node in (("Vhold", "lhold"), ("Vtrack", "ltrack"), ("Vcmpen", "lcmpen")):
        logic.append(level_pwl(name, node, [1] * n, 0))
    for b in range(4):
        logic.append(level_pwl(f"Vc{b}", f"lc{b}", [(c >> b) & 1 for c in seq],
                               (DS_WAIT_CODE >> b) & 1))
    meas = []
    for i in range(n):
        p = DS_P0 + i
        t0 = p * DS_PERIOD_NS
        meas += [f"meas tran t_p{p} find v(xst.xc.t) at={t0 + DS_READ_NS:g}n",
                 f"meas tran h_p{p} find v(xst.xc.h) at={t0 + DS_READ_NS:g}n",
                 f"meas tran d_p{p} find v(dec) at={t0 + DS_DEC_NS:g}n",
                 f'echo "t_p{p} = $&t_p{p}"', f'echo "h_p{p} = $&h_p{p}"',
                 f'echo "d_p{p} = $&d_p{p}"']
    meas += ["meas tran vdd_v find v(vdd) at=1u", 'echo "vdd_v = $&vdd_v"']
    t_stop = (DS_P0 + n - 1) * DS_PERIOD_NS + DS_DEC_NS + 2.0
    return (template.replace("@LOGIC@", "\n".join(logic)).replace("@MEAS@", "\n".join(meas))
            .replace("@TSTOP@", f"{t_stop:g}n"))


def tmh_table(figs, seq=DS_SEQ):
    """The decision deck's figures (printed_figures) for the trial codes
    seq. Returns dict: tmh_mv {code: t - h in mV at its first compare
    period}, again_mv {code: t - h at its later periods, list}, hist_mv (the
    largest |later - first| over the codes read twice; 0 if none), dec
    {code: the stage's own decision at its first period, 0 or 1}, and
    disagree (compare periods where the stage's decision has not the sign of
    t - h). Raises ValueError for a missing figure, a decision that is
    neither low nor high, or a code of 0-15 not read."""
    vdd = need(figs, "vdd_v", "decision deck of the stage")
    if not vdd > 1.0:
        raise ValueError(f"the decision deck's vdd reads {vdd} V")
    out = {"tmh_mv": {}, "again_mv": {}, "dec": {}, "disagree": 0}
    for i, c in enumerate(seq):
        p = DS_P0 + i
        tmh = (need(figs, f"t_p{p}", "decision deck of the stage") -
               need(figs, f"h_p{p}", "decision deck of the stage")) * 1e3
        d = need(figs, f"d_p{p}", "decision deck of the stage")
        if 0.2 * vdd < d < 0.8 * vdd:
            raise ValueError(f"period {p} (code {c}): the stage's decision reads {d:.3g} V, "
                             "neither low nor high")
        dec = 1 if d >= 0.8 * vdd else 0
        if dec != (1 if tmh > 0 else 0):
            out["disagree"] += 1
        if c in out["tmh_mv"]:
            out["again_mv"].setdefault(c, []).append(tmh)
        else:
            out["tmh_mv"][c], out["dec"][c] = tmh, dec
    missing = [c for c in CODES if c not in out["tmh_mv"]]
    if missing:
        raise ValueError("the decision deck read no t - h at codes " + ", ".join(map(str, missing)))
    out["hist_mv"] = max((abs(x - out["tmh_mv"][c]) for c, xs in out["again_mv"].items()
                          for x in xs), default=0.0)
    return out


PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def printed_figures(text):
    """name = number lines of an ngspice run's output; a value that is not
    a finite number is a ValueError."""
    figs = {}
    for name, val in PRINTED.findall(text):
        try:
            x = float(val)
        except ValueError:
            raise ValueError(f"{name} = {val!r} is not a number")
        if not math.isfinite(x):
            raise ValueError(f"{name} = {val} is not finite")
        figs[name] = x
    return figs


def need(figs, name, where):
    if name not in figs:
        raise ValueError(f"{where}: no {name} in its output")
    return figs[name]


# ---------------------------------------------------------------- params

def params_text(fits, tail, t_stb_ns, tmh_mv, t_bias_us, offset_mv):
    """The model's parameter file (rtl/gs_stage_model.sv's keys). fits:
    {code: fit_ota_wave dict}; tail: fit_tail's dict; tmh_mv: {code: the
    stage's t - h, mV} (tmh_table), the decision's table. The decision's
    offset and noise are 0 here (the noiseless model); vos_dec_mv, which the
    model reads only without a table, is 0."""
    missing = [c for c in CODES if c not in fits]
    if missing:
        raise ValueError("codes without a fit: " + ", ".join(map(str, missing)))
    g = fits[GAIN_CODE]
    lines = ["# grus-settle stage model parameters (benches/model.py, this corner)",
             "# per code: the phi2 loop's two-pole fit at three step heights"]
    for c in CODES:
        f = fits[c]
        lines += [f"fn_hz_c{c} {f['fn']:.6e}", f"zeta_c{c} {f['zeta']:.6f}",
                  f"fn_cal_hz_c{c} {f['fn_cal']:.6e}", f"zeta_cal_c{c} {f['zeta_cal']:.6f}",
                  f"fn_big_hz_c{c} {f['fn_big']:.6e}", f"zeta_big_c{c} {f['zeta_big']:.6f}"]
    mean = lambda k: sum(fits[c][k] for c in CODES) / len(CODES)  # noqa: E731
    lines += [f"a_small_v {mean('a_small'):.6f}", f"a_cal_v {mean('a_cal'):.6f}",
              f"a_big_v {mean('a_big'):.6f}",
              f"sr_pos_vus {min(fits[c]['sr_pos'] for c in CODES):.4f}",
              f"sr_neg_vus {tail['sr_neg']:.4f}",
              f"t_stb_ns {t_stb_ns:.4f}", "vos_dec_mv 0",
              f"t_bias_us {t_bias_us:.4f}", f"gain {tail['gain']:.6f}",
              f"offset_mv {offset_mv:.4f}", f"cal_step_v {g['a_cal']:.6f}",
              f"tail_rise_per_v {tail['tail_k']:.6e}", f"tail_fall_per_v {tail['tail_k_fall']:.6e}",
              f"tail_tau_ns {tail['tail_tau'] * 1e9:.4f}"]
    if sorted(tmh_mv) != list(CODES):
        raise ValueError("the decision's table does not give every code 0-15")
    lines += ["# the decision: the stage's t - h per code (mV), the die's offset and the noise"]
    lines += [f"tmh_mv_c{c} {tmh_mv[c]:.5f}" for c in CODES]
    lines += ["vos_die_mv 0", "sigma_dec_mv 0", "dec_seed 1"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- model runs

def read_model_waves(text):
    """The settle driver's output: 'w CODE T_NS OUT_V' samples and 'final
    CODE OUT_V' lines. Returns {code: (t_s, v, final)}. Raises ValueError
    when a code is missing or a line is garbled."""
    waves, finals = {}, {}
    for n, line in enumerate(text.splitlines(), 1):
        p = line.split()
        if not p or p[0] not in ("w", "final"):
            continue
        try:
            if p[0] == "w" and len(p) == 4:
                waves.setdefault(int(p[1]), ([], []))
                waves[int(p[1])][0].append(float(p[2]) * 1e-9)
                waves[int(p[1])][1].append(float(p[3]))
            elif p[0] == "final" and len(p) == 3:
                finals[int(p[1])] = float(p[2])
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"model output line {n} is garbled: {line.strip()!r}")
    out = {}
    for c in CODES:
        if c not in waves or c not in finals or len(waves[c][0]) < 3:
            raise ValueError(f"the model printed no waveform or final value for code {c}")
        out[c] = (waves[c][0], waves[c][1], finals[c])
    return out


def model_settling(waves):
    """{code: (t_settle_ns, overshoot_pct)} of the model's waveforms, by
    the sweep bench's definitions (phi2's rise to the last exit from
    +-0.1 % of 0.5 V about the final value)."""
    res = {}
    t0 = ((NP - 1) * PERIOD_NS + T_RISE_NS) * 1e-9
    t1 = t0 + T_PHASE_NS * 1e-9
    for c, (t, v, fin) in waves.items():
        ts = sweep.settle_time_ns(t, v, t0, t1, fin, sweep.BAND * sweep.STEP_V)
        os_ = sweep.overshoot_pct(t, v, t0, t1, fin, sweep.STEP_V)
        res[c] = (ts, os_)
    return res


def read_model_code(text):
    m = re.search(r"^model_code\s*=\s*(\d+)\s*$", text, re.M)
    if not m:
        raise ValueError("the calibration run printed no code")
    c = int(m.group(1))
    if c not in CODES:
        raise ValueError(f"the calibration run's code {c} is outside 0-15")
    return c


def agreement(t_model, t_tran):
    if not (t_tran > 0 and t_model > 0):
        raise ValueError(f"settling times {t_model!r} (model), {t_tran!r} (transistors) are not positive")
    return abs(t_model - t_tran) / t_tran * 100.0


def cal_over_best(times, code):
    """times: {code: t_settle_ns}. (t[code] / least - 1) x 100 and the
    least's code (the lower code on a tie)."""
    best, tb, _, _ = sweep.best_and_worst(times)
    if tb <= 0:
        raise ValueError(f"code {best} settles in {tb} ns: no step was seen")
    return (times[code] / tb - 1.0) * 100.0, best


# ---------------------------------------------------------------- running

def deck_errors(log, may_fail=()):
    """The lines of an ngspice log that void its run (sweep.is_error), but
    those of a failed searched measure named in may_fail (its 'failed!'
    line and its 'out of interval' error)."""
    let = [re.compile(rf"\s*meas\s+tran\s+{m}\s.*failed", re.I) for m in may_fail] + \
        [re.compile(rf"\s*error:\s*measure\s+{m}\s+when\(WHEN\)\s*:\s*out of interval\s*$", re.I)
         for m in may_fail]
    return [ln for ln in log.splitlines() if sweep.is_error(ln)
            and not any(p.match(ln) for p in let)]


def run_deck(path, title, body, header, netlist, may_fail=()):
    """Run a deck after the header and cells; its stdout. Raises
    RuntimeError when ngspice fails or reports an error, but for a failed
    measure named in may_fail (a searched crossing that may not happen)."""
    d = os.path.dirname(path)
    os.makedirs(d, exist_ok=True)
    with open(path, "w") as f:
        f.write(f"{title}\n.include {header}\n.include {netlist}\n" + body)
    run = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=d,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(path + ".log", "w") as f:
        f.write(log)
    if run.returncode != 0:
        raise RuntimeError(f"{path}: ngspice exited with {run.returncode}")
    errors = deck_errors(log, may_fail)
    if errors:
        raise RuntimeError(f"{path}: ngspice reported: {errors[0].strip()}")
    return run.stdout


def net_line(n):
    """The instance line of network n (NET_LINE with its enables)."""
    return NET_LINE.format(n=n, en=NET_EN[n])


def ota_deck(root, code, nets, vecs, long=False):
    """benches/model_ota.cir filled: the code's bits, the networks named
    (NET_LINE each), the vectors written; long: the second phi2 held 2 us
    longer (the tail deck)."""
    body = open(os.path.join(root, "benches", "model_ota.cir")).read()
    for key in ("@NETS@", "@VECS@", "@LONG@", "@TSTOP@"):
        if key not in body:
            raise ValueError(f"benches/model_ota.cir has no {key}")
    body = body.replace("@NETS@", "\n".join(net_line(n) for n in nets))
    body = body.replace("@VECS@", vecs)
    body = body.replace("$ROOT", root)
    body = body.replace("@LONG@", "1" if long else "0")
    body = body.replace("@TSTOP@", f"{(T_STOP_LONG if long else T_STOP) * 1e9:g}n")
    for i in range(4):
        body = body.replace(f"@B{i}@", str((code >> i) & 1))
    return body


OP_NODE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def op_nodesets(text):
    """The .nodeset lines of every node voltage that ngspice's `print all`
    after an `op` printed ("name = value"; branch currents, "x#branch",
    left out). Raises ValueError when none is found or a value is not a
    finite number."""
    lines = []
    for line in text.splitlines():
        m = OP_NODE.match(line)
        if not m or "#" in m.group(1):
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise ValueError(f"operating point: {m.group(1)} = {m.group(2)!r} is not a number")
        if not math.isfinite(v):
            raise ValueError(f"operating point: {m.group(1)} is not finite")
        lines.append(f".nodeset v({m.group(1)})={v:.10e}")
    if not lines:
        raise ValueError("operating point: no node voltage printed")
    return lines


def with_op_start(body, nodesets):
    """body with its .control section after the .nodeset lines."""
    i = body.find(".control")
    if i < 0:
        raise ValueError("the deck has no .control section")
    return body[:i] + "\n".join(nodesets) + "\n" + body[i:]


def op_body(body):
    """body with its .control section replaced by an operating point that
    prints every vector."""
    i = body.find(".control")
    if i < 0:
        raise ValueError("the deck has no .control section")
    return body[:i] + ".control\nset num_threads=1\nop\nprint all\n.endc\n.end\n"


def wave_job(root, header, netlist, rundir, name, code, nets, vecs, title, long=False):
    """One OTA deck run in rundir/name: its waveform's columns (read_columns).
    The transient starts from the networks' DC operating point, found first
    by an `op` of the same deck and handed to the transient as .nodeset
    lines: with gs_g7rst in the networks the transient's own operating
    point failed gmin and source stepping at ss_cold on 11 of 16 codes and
    fell back to ngspice's transient operating point, a state drawing
    717 uA (or less than nothing at t = 0) where the DC point draws 702.4
    uA, as `op` alone finds it (doc/design-notes.md 123)."""
    body = ota_deck(root, code, nets, vecs, long)
    d = os.path.join(rundir, name)
    wave = os.path.join(d, "wave.txt")
    if os.path.exists(wave):
        os.remove(wave)
    optext = run_deck(os.path.join(d, "op.sp"), title, op_body(body), header, netlist)
    body = with_op_start(body, op_nodesets(optext))
    text = run_deck(os.path.join(d, "ota.sp"), title, body, header, netlist)
    figs = printed_figures(text)
    i_ua = need(figs, "i_bias_ua", title)
    if i_ua < I_MIN_UA * len(nets):
        raise ValueError(f"it draws {i_ua:.1f} uA: its bias is not running")
    return read_columns(wave, len(vecs.split()))


def ota_job(root, header, netlist, rundir, code):
    """The OTA deck at one code: its waveform's columns (fitted once the
    tail is known)."""
    title = f"grus-settle model bench: OTA steps at code {code}"
    try:
        return wave_job(root, header, netlist, rundir, os.path.join("ota", f"c{code}"),
                        code, OTA_NETS, OTA_VECS, title)
    except (OSError, ValueError) as e:
        raise RuntimeError(f"OTA deck, code {code}: {e}")


def tail_job(root, header, netlist, rundir):
    title = f"grus-settle model bench: the slow tail and the fall at code {GAIN_CODE}"
    try:
        return fit_tail(wave_job(root, header, netlist, rundir, "tail", GAIN_CODE,
                                 TAIL_NETS, TAIL_VECS, title, long=True))
    except (OSError, ValueError) as e:
        raise RuntimeError(f"tail deck: {e}")


def stage_lr(root):
    """gs_strobe's lr in stage/gs_stage.spice (the Xstb line)."""
    text = open(os.path.join(root, "stage", "gs_stage.spice")).read()
    m = re.search(r"^Xstb\b.*\bgs_strobe\s+lr\s*=\s*([0-9.eE+-]+)\s*$", text, re.M)
    if not m:
        raise ValueError("stage/gs_stage.spice has no Xstb ... gs_strobe lr=N line")
    return float(m.group(1))


def strobe_job(root, header, netlist, rundir):
    body = open(os.path.join(root, "benches", "model_strobe.cir")).read()
    body = body.replace("@LR@", f"{stage_lr(root):g}")
    text = run_deck(os.path.join(rundir, "strobe", "strobe.sp"),
                    "grus-settle model bench: the strobe alone", body, header, netlist)
    t = need(printed_figures(text), "t_stb_ns", "strobe deck")
    if not 0 < t < 150:
        raise RuntimeError(f"strobe deck: stb never rose inside the phase (t_stb_ns = {t})")
    return t


def decstage_job(root, header, netlist, rundir):
    """The decision deck of the stage (benches/model_decstage.cir) through
    the trial codes DS_SEQ: tmh_table's dict."""
    body = decstage_deck(open(os.path.join(root, "benches", "model_decstage.cir")).read())
    body = body.replace("$ROOT", root)
    try:
        text = run_deck(os.path.join(rundir, "decstage", "decstage.sp"),
                        "grus-settle model bench: the stage's t - h at every code, "
                        "through the wake's sequence", body, header, netlist)
        return tmh_table(printed_figures(text))
    except ValueError as e:
        raise RuntimeError(f"decision deck of the stage: {e}")


# the wake's searched crossings (its may_fail in signoff/stage.toml): the
# band's upper edge is crossed only by an overshoot beyond 0.1 %
WAKE_MAY_FAIL = ("thi", "tlo")
WAKE_UNFINISHED = re.compile(r"^wake: ready is .* calibration did not finish", re.M)
LANDING_NONE = 16          # landing_off_codes when the wake did not finish: beyond any code
WAKE_CODE = re.compile(r"^code = (\S+)\s*$", re.M)


WAKE_TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", re.M)
WAKE_CODE_READ = re.compile(r"^meas tran b3 find v\(lc3\) at=(\S+)u\s*$", re.M)
WAKE_AFTER_READ_US = 0.05  # the code deck runs this far past the wake's read


def wake_code_deck(body):
    """benches/wake.sp's netlist (all before its .control) with a control
    of its own that runs the same transient (its time step and largest
    step) only until just after the wake reads gs_cal's code, and prints
    that code (or, ready low, the wake's own 'calibration did not finish'
    line). The wake's step and its final-value phases after ready are the
    wake bench's; this bench needs only where the calibration landed, and
    stopping there saves a fifth of the run. Raises ValueError when the
    wake deck's tran line or code read is not found as written."""
    if body.count(".control") != 1:
        raise ValueError("benches/wake.sp: not one .control section")
    net, ctrl = body.split(".control", 1)
    tran = WAKE_TRAN.findall(ctrl)
    read = WAKE_CODE_READ.findall(ctrl)
    if len(tran) != 1 or len(read) != 1:
        raise ValueError("benches/wake.sp: its tran line or its code read "
                         "('meas tran b3 find v(lc3) at=...u') is not found once")
    tstep, _, tmax = tran[0]
    t_read = float(read[0])
    t_stop = t_read + WAKE_AFTER_READ_US
    lines = [".control", "set num_threads=1",
             "save v(lc3) v(lc2) v(lc1) v(lc0) v(lrdy) v(vdd)",
             f"tran {tstep} {t_stop:g}u 0 {tmax}"]
    for name, node in (("b3", "lc3"), ("b2", "lc2"), ("b1", "lc1"), ("b0", "lc0"),
                       ("rdy", "lrdy"), ("vdd_v", "vdd")):
        lines.append(f"meas tran {name} find v({node}) at={t_read:g}u")
    lines += ["let vh = rdy / 2",
              "let code = 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)",
              "if rdy gt vdd_v / 2",
              '  echo "code = $&code"',
              "else",
              f'  echo "wake: ready is $&rdy V at {t_read:g} us: calibration did not finish; no figures"',
              "end", ".endc", ".end", ""]
    return net + "\n".join(lines)


def wake_job(root, header, netlist, rundir):
    """The transistor wake (benches/wake.sp's circuit, gs_cal through
    d_cosim from build/gs_cal.vvp) until its code is read: the code its
    calibration chose (wake_code_deck)."""
    lines = open(os.path.join(root, "benches", "wake.sp")).read().split("\n", 1)
    deckdir = os.path.join(rundir, "wake")
    text = run_deck(os.path.join(deckdir, "wake.sp"), lines[0],
                    cosim_body(root, wake_code_deck(lines[1]), deckdir), header, netlist)
    return read_wake_code(text)


def read_wake_code(text):
    """The wake deck's 'code = N' line: N (0-15); None when the wake says
    that its calibration did not finish (ready low: it prints no figures).
    Raises ValueError when the line is missing otherwise, repeated or not a
    code."""
    found = WAKE_CODE.findall(text)
    if not found and WAKE_UNFINISHED.search(text):
        return None
    if len(found) != 1:
        raise ValueError(f"the wake printed {len(found)} code lines (its calibration did not finish?)")
    try:
        x = float(found[0])
    except ValueError:
        raise ValueError(f"the wake's code {found[0]!r} is not a number")
    if x != int(x) or int(x) not in CODES:
        raise ValueError(f"the wake's code {found[0]} is not a code 0-15")
    return int(x)


def landing_off(model_code, wake_code):
    """|model's code - the wake's code|, a magnitude; LANDING_NONE when the
    wake did not finish its calibration (wake_code None)."""
    if wake_code is None:
        if model_code not in CODES:
            raise ValueError(f"code {model_code!r} is not 0-15")
        return LANDING_NONE
    for c in (model_code, wake_code):
        if c not in CODES:
            raise ValueError(f"code {c!r} is not 0-15")
    return abs(model_code - wake_code)


def bias_job(root, header, netlist, rundir):
    lines = open(os.path.join(root, "benches", "bias.sp")).read().split("\n", 1)
    # bias.sp includes the stage's file (gs_g7rst) by $ROOT
    text = run_deck(os.path.join(rundir, "bias", "bias.sp"), lines[0],
                    lines[1].replace("$ROOT", root), header, netlist)
    t = need(printed_figures(text), "t_start_pd_us", "bias deck")
    if not 0 < t < 20:
        raise RuntimeError(f"bias deck: the bias did not start (t_start_pd_us = {t})")
    return t


def vvp(root, d, top, sources):
    exe = os.path.join(d, top + ".vvp")
    cmd = ["iverilog", "-g2012", "-o", exe, "-s", top] + [os.path.join(root, s) for s in sources]
    run = subprocess.run(cmd, cwd=d, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"iverilog {top}: {(run.stdout + run.stderr).strip()}")
    run = subprocess.run(["vvp", "-n", exe], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, top + ".log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"FATAL|fatal|ERROR", run.stdout + run.stderr):
        raise RuntimeError(f"vvp {top} failed; see {d}/{top}.log")
    return run.stdout


def decnoise_job(rundir):
    """The decision's noise on t - h at this corner, mV rms: benches/
    decbudget.py's estimate (.noise of the phi2 network for t and h of one
    phase, kT/C of the held caps, gs_comp's preamplifier noise)."""
    figs = dict(decbudget.run(os.path.join(rundir, "decnoise")))
    return figs["sigma_dec_uv"] * 1e-3


# ---- the committed parameters (make model-params) ----
PARAMS_DIR = os.path.join(os.path.dirname(HERE), "model", "params")
# what the fit reads: the blocks, the stage, the drawn cells' scripts (their
# extracted netlists), the fit's decks and code, gs_cal's wait, the corners;
# a change to any of them makes the committed parameters stale (pytest's
# tests/test_model_params.py fails until make model-params is run)
FIT_SOURCES = ("cells/*.spice", "stage/*.spice", "layout/*.py", "benches/model_ota.cir",
               "benches/model_decstage.cir", "benches/model_strobe.cir", "benches/bias.sp",
               "benches/model.py", "benches/sweep.py", "rtl/gs_cal.sv",
               "signoff/stage.limits.toml")
SPICE_OPTIONS = re.compile(r'^\[spice\]\s*\noptions\s*=\s*"([^"]*)"', re.M)
# the ngspice init lines of the same section (set xtrtol=7 for the decks with
# gs_cal's 'A' devices), where the configuration gives them
SPICE_INIT = re.compile(r'^init\s*=\s*(\[[^\]]*\])', re.M)


def sources_digest(root):
    """SHA-256 over the fit's sources (FIT_SOURCES, each file's path and
    bytes, in sorted order) and the sign-off's [spice] options line of
    signoff/stage.toml, with its init lines where it has them. Raises
    ValueError when a pattern matches nothing or the options line is
    missing."""
    import glob
    import hashlib
    h = hashlib.sha256()
    for pat in FIT_SOURCES:
        files = sorted(glob.glob(os.path.join(root, pat)))
        if not files:
            raise ValueError(f"no file matches {pat}")
        for f in files:
            h.update(os.path.relpath(f, root).encode() + b"\0")
            with open(f, "rb") as fh:
                h.update(fh.read())
            h.update(b"\0")
    toml = open(os.path.join(root, "signoff", "stage.toml")).read()
    m = SPICE_OPTIONS.search(toml)
    if not m:
        raise ValueError("signoff/stage.toml: no [spice] options line")
    h.update(m.group(1).encode())
    mi = SPICE_INIT.search(toml)
    if mi:
        h.update(b"\0" + mi.group(1).encode())
    return h.hexdigest()


PARAMS_CORNER = re.compile(r"^# corner: (\S+)\s*$", re.M)
PARAMS_SOURCES = re.compile(r"^# sources: ([0-9a-f]{64})\s*$", re.M)


def params_file_text(corner, digest, ptext):
    """The parameter file as the fit writes it: its corner and the digest of
    the sources it was fitted from, then params_text's lines."""
    return f"# corner: {corner}\n# sources: {digest}\n" + ptext


def read_params(path, corner):
    """A committed parameter file: (its text, the sources' digest it names).
    Raises ValueError when it is missing, names another corner or none, or
    has no digest."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no parameter file for corner {corner} (make model-params)")
    text = open(path).read()
    c = PARAMS_CORNER.findall(text)
    if c != [corner]:
        raise ValueError(f"{path}: fitted at corner {c[0] if c else 'none named'}, "
                         f"not {corner}")
    d = PARAMS_SOURCES.findall(text)
    if len(d) != 1:
        raise ValueError(f"{path}: no sources digest")
    return text, d[0]


PARAM_LINE = re.compile(r"^([a-z_0-9]+)\s+(\S+)\s*$", re.M)


def params_values(text):
    """{key: float} of a parameter file's 'key value' lines."""
    out = {}
    for k, v in PARAM_LINE.findall(text):
        try:
            out[k] = float(v)
        except ValueError:
            raise ValueError(f"parameter {k}: not a number: {v!r}")
    return out


def bench_env():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        rundir = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as e:
        sys.exit(f"model.py: {e.args[0]} is not set (run it through signoff)")
    try:
        jobs = int(os.environ.get("MODEL_JOBS", JOBS))
    except ValueError:
        sys.exit("model.py: MODEL_JOBS is not a number")
    return header, netlist, rundir, corner, max(1, min(jobs, JOBS))


def run_pool(submit, jobs):
    """Run the jobs that submit(pool) returns ({future: (kind, code)}), at
    most jobs at once; {kind: result} with the OTA decks' under "ota" as
    {code: result}. Exits with every failure named."""
    failures, out = [], {"ota": {}}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = submit(pool)
        for fut in concurrent.futures.as_completed(futs):
            kind, c = futs[fut]
            try:
                r = fut.result()
            except (RuntimeError, ValueError, OSError) as e:
                failures.append(f"{kind}: {e}" if kind == "wake" else str(e))
                continue
            if kind == "ota":
                out["ota"][c] = r
            else:
                out[kind] = r
    if failures:
        sys.exit("model.py: " + "; ".join(sorted(failures)))
    return out


def fit_main():
    """`model.py fit` (bench modelfit): the block decks and the decision deck
    at this corner, the fits, and the parameter file in $SIGNOFF_DIR/model/
    (make model-params commits it as model/params/CORNER.txt)."""
    t_start = time.time()
    header, netlist, rundir, corner, jobs = bench_env()
    root = os.path.dirname(HERE)
    try:
        digest = sources_digest(root)
    except (ValueError, OSError) as e:
        sys.exit(f"model.py fit: {e}")

    def submit(pool):
        futs = {pool.submit(decstage_job, root, header, netlist, rundir): ("decstage", None),
                pool.submit(tail_job, root, header, netlist, rundir): ("tail", None)}
        for c in CODES:
            futs[pool.submit(ota_job, root, header, netlist, rundir, c)] = ("ota", c)
        futs[pool.submit(strobe_job, root, header, netlist, rundir)] = ("strobe", None)
        futs[pool.submit(bias_job, root, header, netlist, rundir)] = ("bias", None)
        return futs
    other = run_pool(submit, jobs)
    tail = other["tail"]
    fits, failures = {}, []
    for c in CODES:
        try:
            fits[c] = fit_ota_wave(other["ota"][c], tail["tail_k"], tail["tail_tau"])
        except ValueError as e:
            failures.append(f"OTA deck, code {c}: {e}")
    if failures:
        sys.exit("model.py fit: " + "; ".join(failures))
    tmh = other["decstage"]
    d = os.path.join(rundir, "model")
    os.makedirs(d, exist_ok=True)
    try:
        ptext = params_text(fits, tail, other["strobe"], tmh["tmh_mv"], other["bias"],
                            fits[GAIN_CODE]["offset_mv"])
    except ValueError as e:
        sys.exit(f"model.py fit: {e}")
    with open(os.path.join(d, "model_params.txt"), "w") as f:
        f.write(params_file_text(corner, digest, ptext))
    printed = [(f"fit_tmh_mv_c{c}", tmh["tmh_mv"][c]) for c in CODES]
    printed += [(f"tran_dec_c{c}", tmh["dec"][c]) for c in CODES]
    printed += [("fit_tmh_hist_mv", tmh["hist_mv"]), ("tran_dec_disagree", tmh["disagree"])]
    for c in CODES:
        f = fits[c]
        printed += [(f"fit_zeta_c{c}", f["zeta"]), (f"fit_fn_mhz_c{c}", f["fn"] / 1e6),
                    (f"fit_zeta_cal_c{c}", f["zeta_cal"]), (f"fit_zeta_big_c{c}", f["zeta_big"]),
                    (f"fit_fn_big_mhz_c{c}", f["fn_big"] / 1e6)]
    printed += [("fit_sr_pos_vus", min(fits[c]["sr_pos"] for c in CODES)),
                ("fit_sr_neg_vus", tail["sr_neg"]), ("fit_t_stb_ns", other["strobe"]),
                ("fit_t_bias_us", other["bias"]), ("fit_gain", tail["gain"]),
                ("fit_tail_rise_per_v", tail["tail_k"]), ("fit_tail_tau_ns", tail["tail_tau"] * 1e9),
                ("fit_tail_fall_per_v", tail["tail_k_fall"]), ("wall_s", time.time() - t_start)]
    text = "\n".join(f"{name} = {value:.6g}" for name, value in printed)
    print(f"note: the model's parameters at {corner}, fitted from the transistor decks "
          f"(sources digest {digest[:12]}), in {d}/model_params.txt")
    print(text)


def param_figures(pv):
    """The fit's figures as the model bench prints them, read back from a
    parameter file's values (params_values)."""
    printed = [(f"fit_tmh_mv_c{c}", pv[f"tmh_mv_c{c}"]) for c in CODES]
    for c in CODES:
        printed += [(f"fit_zeta_c{c}", pv[f"zeta_c{c}"]), (f"fit_fn_mhz_c{c}", pv[f"fn_hz_c{c}"] / 1e6),
                    (f"fit_zeta_cal_c{c}", pv[f"zeta_cal_c{c}"]),
                    (f"fit_zeta_big_c{c}", pv[f"zeta_big_c{c}"]),
                    (f"fit_fn_big_mhz_c{c}", pv[f"fn_big_hz_c{c}"] / 1e6)]
    printed += [("fit_sr_pos_vus", pv["sr_pos_vus"]), ("fit_sr_neg_vus", pv["sr_neg_vus"]),
                ("fit_t_stb_ns", pv["t_stb_ns"]), ("fit_t_bias_us", pv["t_bias_us"]),
                ("fit_gain", pv["gain"]), ("fit_tail_rise_per_v", pv["tail_rise_per_v"]),
                ("fit_tail_tau_ns", pv["tail_tau_ns"]), ("fit_tail_fall_per_v", pv["tail_fall_per_v"])]
    return printed


def main():
    """The model bench: the committed parameters at this corner (make
    model-params; $MODEL_PARAMS_DIR in their place, as make crossings
    does), the model's runs, the transistor wake until its code, and the
    transistor stage's step at the model's code."""
    if sys.argv[1:] == ["fit"]:
        return fit_main()
    if sys.argv[1:]:
        sys.exit(f"model.py: unknown arguments {sys.argv[1:]} (none, or fit)")
    t_start = time.time()
    header, netlist, rundir, corner, jobs = bench_env()
    root = os.path.dirname(HERE)
    pdir = os.environ.get("MODEL_PARAMS_DIR", PARAMS_DIR)
    try:
        ptext, fitted_from = read_params(os.path.join(pdir, corner + ".txt"), corner)
        pv = params_values(ptext)
        now = sources_digest(root)
    except (ValueError, OSError) as e:
        sys.exit(f"model.py: {e}")

    # ---- the transistor wake and the decision's noise, beside each other ----
    def submit(pool):
        return {pool.submit(wake_job, root, header, netlist, rundir): ("wake", None),
                pool.submit(decnoise_job, rundir): ("decnoise", None)}
    other = run_pool(submit, jobs)

    # ---- the model: its settling per code, its noiseless calibration, and
    #      its calibration with the comparator's offset and the noise ----
    d = os.path.join(rundir, "model")
    os.makedirs(d, exist_ok=True)
    try:
        with open(os.path.join(d, "model_params.txt"), "w") as f:
            f.write(ptext)
        waves = read_model_waves(vvp(root, d, "model_settle_tb",
                                     ["benches/model_settle_tb.sv", "rtl/gs_stage_model.sv"]))
        settle = model_settling(waves)
        code = read_model_code(vvp(root, d, "model_cal_tb",
                                   ["benches/model_cal_tb.sv", "rtl/gs_stage_model.sv",
                                    "rtl/gs_cal.sv"]))
        times = {c: settle[c][0] for c in CODES}
        cob0, best = cal_over_best(times, code)
        # the decision-level model (WAVE = 0) without offset or noise must
        # land where the whole model does
        quiet = calstats.run_dies(root, os.path.join(d, "quiet"), ptext, [0.0], 1, 0.0)[0][0]
        if quiet != code:
            raise ValueError(f"the model without its waveform lands on code {quiet}, "
                             f"with it on {code}")
        sigma_dec = other["decnoise"]
        offsets = calstats.die_offsets(BENCH_DIES, calstats.SIGMA_VOS_MV)
        landed = calstats.run_dies(root, os.path.join(d, "noisy"), ptext, offsets,
                                   BENCH_WAKES, sigma_dec)
        over = [calstats.over_best_pct(times, c) for die in landed for c in die]
        cob = calstats.percentile(over, 90)
        landing = landing_off(code, other["wake"])
    except (RuntimeError, ValueError, OSError) as e:
        sys.exit(f"model.py: model: {e}")

    # ---- the transistor stage at the model's code ----
    try:
        tran = sweep.run_code(root, header, netlist, os.path.join(rundir, "stage"), code)
        agree = agreement(times[code], tran["t_settle_ns"])
    except (RuntimeError, ValueError) as e:
        sys.exit(f"model.py: transistor stage: {e}")

    printed = [("agree_pct", agree), ("cal_over_best_pct", cob),
               ("landing_off_codes", landing),
               ("wake_code", -1 if other["wake"] is None else other["wake"]),
               ("cal_over_best_noiseless_pct", cob0),
               ("overshoot_model_pct", settle[code][1]),
               ("overshoot_tran_pct", tran["overshoot_pct"]),
               ("model_code", code), ("model_best_code", best),
               ("model_settle_ns", times[code]), ("tran_settle_ns", tran["t_settle_ns"]),
               ("stat_wakes", len(over)), ("stat_sigma_vos_mv", calstats.SIGMA_VOS_MV),
               ("stat_sigma_dec_mv", sigma_dec)]
    printed += [(f"model_t_settle_ns_c{c}", times[c]) for c in CODES]
    printed += [(f"model_overshoot_pct_c{c}", settle[c][1]) for c in CODES]
    printed += param_figures(pv) + [("wall_s", time.time() - t_start)]
    text = "\n".join(f"{name} = {value:.6g}" for name, value in printed)
    with open(os.path.join(d, "figures.txt"), "w") as f:
        f.write(text + "\n")
    print(f"note: the model's parameters: {os.path.join(pdir, corner + '.txt')}, fitted at "
          f"this corner by make model-params from sources of digest {fitted_from[:12]}")
    if fitted_from != now:
        print(f"note: these sources' digest is {now[:12]}: the parameters were fitted from "
              "other sources (stale; make model-params fits them again; pytest's "
              "tests/test_model_params.py fails on a stale committed file)")
    print("note: model_*, fit_* (but fit_tmh_*), agree_pct's first term and "
          "cal_over_best_pct come from the model (rtl/gs_stage_model.sv, parameters "
          "fitted at this corner; cal_over_best_pct the 90th percentile over "
          f"{len(over)} wakes with the comparator's offset and the decision's noise, "
          f"sigmas {calstats.SIGMA_VOS_MV} mV per die ({calstats.SIGMA_VOS_SOURCE}) and "
          f"{sigma_dec:.3f} mV per decision (benches/decbudget.py at this corner, an estimate "
          "from .noise)); tran_*, fit_tmh_* (the stage's t - h "
          "through the wake's sequence), wake_code (benches/wake.sp) and "
          "overshoot_tran_pct from the transistor stage")
    if other["wake"] is None:
        print("note: the transistor wake did not finish its calibration (ready low): "
              f"wake_code = -1 and landing_off_codes = {LANDING_NONE}")
    print(text)


if __name__ == "__main__":
    main()
