#!/usr/bin/env python3
"""Datasheet benches (sign-off command benches that no row names): PSRR,
noise, slew rate, and the wake-up with its waveform written out.

    python3 benches/datasheet.py psrr | noise | slew | wakewave

Each writes its deck in $SIGNOFF_DIR (the sign-off's header and cells,
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, then a body from benches/), runs one
ngspice process there (one thread), reads what the deck wrote and prints
"name = value" lines. It exits non-zero, with the reason, when a simulation
fails, a file it needs is missing or garbled, or the bias is not running: a
check that can't run fails.

psrr (benches/psrr.cir on benches/phi2_net.inc: the OTA and trim bank in the
stage's phi2 network, at the corner's code (CODES), continuous time)
  psrr_db       20 log10(|out/vsig| / |out/vdd|) at 100 kHz: the signal gain
                (from Cs's bottom plates, ~2) over the supply's gain to out
  g_vdd_db      20 log10 |out/vdd| at 100 kHz
  g_sig_db      20 log10 |out/vsig| at 100 kHz
noise (benches/noise.cir on the same network, and benches/noise1.cir on the
phi1 reset network; estimates: ngspice has no
periodic noise analysis, and its devices are silent in transient)
  ota_out_uv    rms output noise of the phi2 network from .noise, the output
                density integrated from 1 kHz to 1 GHz (the closed loop
                limits the band)
  ota_in_uv     that, referred to the OTA's input by the low-frequency noise
                gain (the loop bandwidth's integral of the input density)
  ota_in_nv_rthz  the OTA's input-referred density at 1 MHz
  noise_gain    out / inp at 1 kHz (1 / beta)
  ktc_out_uv    computed, not simulated: the charge that the phi1 reset and
                sampling leave on the summing node, kT (Cs + Cf), read at out
                through Cf: sqrt(kT (Cs + Cf)) / Cf, Cs = 8 and Cf = 4 units
                of the unit capacitance that the deck measures at this corner
                (cu_ff), T the corner's temperature
  total_in_uv   both, in rms sum, referred to the stage's input by Cs/Cf
  cs_pf, cf_pf  the capacitances used
  and the sample that each phi1 reset stores (benches/noise1.cir on
  benches/phi1_net.inc: the OTA and trim bank in unity gain through the
  reset switch, Cs on vin, Cf shorted; the closed switches noiseless
  resistors of the on-resistance measured at the corner, their own noise
  being ktc_out_uv):
  ota1_out_uv   the charge that the reset leaves on the floating island (x
                with Cs's and Cf's top plates), read at out through Cf, as
                phi2 reads it: .noise of the island's current density
                i(f), its charge i / (2 pi f), integrated 1 kHz - 10 GHz,
                over Cf
  ron_rst_ohm, ron_sig_ohm  the reset and sampling switches' on-resistance
  sample_out_uv the per-sample output noise: ota_out_uv, ota1_out_uv and
                ktc_out_uv in rms sum, each taken as independent (an
                estimate: the OTA's slow noise, 1/f, is common to the
                stored and the phi2 sample and cancels between them, so the
                sum counts it twice and errs high by it)
  sample_in_uv  that referred to the stage's input (/ Cs/Cf)
  snr_db        20 log10 of a full-scale sine's rms at out (0.5 V
                amplitude about the reset level, 0.354 V rms) over
                sample_out_uv
slew (benches/slew.cir: the whole stage at the corner's code (CODES), 0.5 V steps)
  sr_rise_vus   out's mean slope from 20 % to 80 % of the rising 0.5 V step
                (0.6 -> 1.1 V), V/us
  sr_fall_vus   the same on the falling step (0.6 -> 0.1 V), a magnitude
wakewave (benches/wake.sp itself, with lines added after its tran that
write v(out) and i(Vdd) to wake_wave.txt in the run's folder; every figure
that wake.sp prints, and the waveform's length)
"""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cosim import cosim_body  # noqa: E402  (gs_cal's d_cosim file, by a lowercase path)
# The trim code that psrr, noise, slew and steps hold, at each corner: the
# code that the wake bench's calibration chose there (wake.code, 12 / 14 / 13
# in CI's run on a clean clone of 355783f, the committed circuits; make
# sweep's fastest codes are 10 / 11 / 9, doc/sweep.md). A corner not listed
# here fails.
CODES = {"tt": 12, "ss_cold": 14, "ff_hot": 13}
F_PSRR = 100e3
F_SPOT = 1e6
K_B = 1.380649e-23
N_CS, N_CF = 8, 4         # units of Cu/4 in Cs and Cf (stage/gs_stage.spice)
PERIOD = 400e-9
T_RISE = 225.5e-9         # phi2 rises (50%), from the period's start
T_PHASE = 149.5e-9        # phi2 rise to where phi2 starts to fall
STEP_MIN_V = 0.3          # a step smaller than this was not seen
# the datasheet's full scale at out: a sine of 0.5 V amplitude about the
# reset level (out 0.1-1.1 V), rms 0.5 / sqrt 2
FS_AMP_V = 0.5
# the network's current below which its bias is taken as not running: a
# stopped bias leaves ~0 (power-down 0.04 uA); one that runs low (gs_bias's Rs
# at twice its length, a planted fault) still works, and its figures are then
# the result: the phi2 network drew 85 uA so at ss_cold (fault bias_rs_length
# in CI of 596d850), which the earlier 100 uA took for a stopped bias
I_MIN_UA = 40.0
WAKE_STOP = 15.5e-6         # benches/wake.sp's tran stop


# ---------------------------------------------------------------- reading

def read_columns(path, ncols):
    """Columns of an ngspice wrdata file (wr_singlescale: the scale, then
    ncols - 1 vectors; a first line of names and lines of # are skipped). Raises ValueError
    for a file that is empty, garbled, short of columns, not finite, or
    whose scale does not rise."""
    cols = [[] for _ in range(ncols)]
    names = False
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.split()
            if not parts or parts[0].startswith("#"):
                continue
            try:
                vals = [float(p) for p in parts[:ncols]]
                if len(vals) < ncols:
                    raise ValueError
            except ValueError:
                if not names and not cols[0]:
                    names = True                  # the names line
                    continue
                raise ValueError(f"{path}: line {n} is not {ncols} numbers: {line.strip()!r}")
            if not all(math.isfinite(v) for v in vals):
                raise ValueError(f"{path}: line {n} is not finite: {line.strip()!r}")
            if cols[0] and vals[0] <= cols[0][-1]:
                raise ValueError(f"{path}: line {n}: the scale does not rise")
            for c, v in zip(cols, vals):
                c.append(v)
    if len(cols[0]) < 3:
        raise ValueError(f"{path}: fewer than 3 points")
    return cols


def figures(text):
    """{name: float} from 'name = number' lines; a value that is not a
    number is left out (ngspice prints a failed figure as text)."""
    out = {}
    for name, val in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            v = float(val)
        except ValueError:
            continue
        if math.isfinite(v):
            out[name] = v
    return out


# ---------------------------------------------------------------- measures

def interp_log(f, y, fx):
    """y at fx, linear in log f and log y between the points around it
    (magnitudes and densities, all > 0); fx must lie inside f."""
    if not f[0] <= fx <= f[-1]:
        raise ValueError(f"{fx:g} Hz lies outside the sweep ({f[0]:g} .. {f[-1]:g} Hz)")
    for i in range(1, len(f)):
        if f[i] >= fx:
            break
    if y[i - 1] <= 0 or y[i] <= 0:
        raise ValueError(f"a magnitude at {f[i]:g} Hz is not positive")
    a = math.log(fx / f[i - 1]) / math.log(f[i] / f[i - 1])
    return math.exp(math.log(y[i - 1]) + a * math.log(y[i] / y[i - 1]))


def psrr(f_sig, g_sig, f_vdd, g_vdd, fx=F_PSRR):
    """(psrr_db, g_sig_db, g_vdd_db) at fx from the two ac magnitudes."""
    gs = interp_log(f_sig, g_sig, fx)
    gv = interp_log(f_vdd, g_vdd, fx)
    return 20 * math.log10(gs / gv), 20 * math.log10(gs), 20 * math.log10(gv)


def integrate_density(f, s):
    """rms of a noise density s (V/rtHz) over f[0] .. f[-1]: the power s^2
    taken as a power law of f between points (as ngspice integrates it),
    each segment integrated exactly."""
    total = 0.0
    for i in range(1, len(f)):
        f0, f1 = f[i - 1], f[i]
        p0, p1 = s[i - 1] ** 2, s[i] ** 2
        if p0 <= 0 or p1 <= 0:
            raise ValueError(f"noise density not positive near {f1:g} Hz")
        k = math.log(p1 / p0) / math.log(f1 / f0)
        if abs(k + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (k + 1) * ((f1 / f0) ** (k + 1) - 1)
    return math.sqrt(total)


def ktc_out_v(temp_c, cs, cf):
    """rms at out of the charge that the phi1 reset and sampling leave on the
    summing node (computed): sqrt(kT (Cs + Cf)) / Cf."""
    if cs <= 0 or cf <= 0:
        raise ValueError("capacitances must be positive")
    t = temp_c + 273.15
    if t <= 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    return math.sqrt(K_B * t * (cs + cf)) / cf


def stored_sample_v(f, iq, cf):
    """rms at out of the charge that the phi1 reset stores on the floating
    island: iq is the island's current density (A/rtHz) at f, iq / (2 pi f)
    its charge density, over Cf at out; integrated as integrate_density."""
    if cf <= 0:
        raise ValueError("Cf must be positive")
    return integrate_density(f, [i / (2 * math.pi * fx * cf) for fx, i in zip(f, iq)])


def rss(*terms):
    """Root of the sum of squares: independent noise terms."""
    return math.sqrt(sum(x * x for x in terms))


def snr_db(noise_v, amp_v=FS_AMP_V):
    """20 log10 of a sine of amplitude amp_v (rms amp/sqrt 2) over noise_v rms."""
    if noise_v <= 0 or amp_v <= 0:
        raise ValueError("noise and amplitude must be positive")
    return 20 * math.log10(amp_v / math.sqrt(2) / noise_v)


def value_at(t, v, tx):
    """v at tx, linear between points; tx must lie inside t."""
    if not t[0] <= tx <= t[-1]:
        raise ValueError(f"time {tx:g} s lies outside the waveform ({t[0]:g} .. {t[-1]:g} s)")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tx:
            lo = mid
        else:
            hi = mid
    return v[lo] + (v[hi] - v[lo]) * (tx - t[lo]) / (t[hi] - t[lo])


def first_crossing(t, v, t0, t1, level):
    """First time in [t0, t1] where v reaches level (either sense)."""
    prev_t, prev_v = t0, value_at(t, v, t0)
    for a, b in zip(t, v):
        if a <= t0:
            continue
        if a > t1:
            a, b = t1, value_at(t, v, t1)
        if (prev_v - level) * (b - level) <= 0 and b != prev_v:
            return prev_t + (level - prev_v) / (b - prev_v) * (a - prev_t)
        if a >= t1:
            break
        prev_t, prev_v = a, b
    raise ValueError(f"v does not reach {level:.4f} V between {t0:g} and {t1:g} s")


def slew_vus(t, v, t0, t1, lo=0.2, hi=0.8):
    """Mean slope of v from lo to hi of its step in [t0, t1], V/us, signed
    (the step from v(t0) to v(t1)). Raises ValueError when the step is under
    STEP_MIN_V."""
    v0, v1 = value_at(t, v, t0), value_at(t, v, t1)
    step = v1 - v0
    if abs(step) < STEP_MIN_V:
        raise ValueError(f"a step of {step:.3f} V between {t0:g} and {t1:g} s: no 0.5 V step seen")
    ta = first_crossing(t, v, t0, t1, v0 + lo * step)
    tb = first_crossing(t, v, ta, t1, v0 + hi * step)
    if tb <= ta:
        raise ValueError("the step's 20 % and 80 % points coincide")
    return (hi - lo) * step / (tb - ta) * 1e-6


def slew_both(t, v, rise_period=2, fall_period=3):
    """(sr_rise_vus, sr_fall_vus), magnitudes, from the slew bench's
    waveform: the rising step in phi2 of rise_period, the falling one in
    fall_period. Raises ValueError if either edge runs the wrong way."""
    out = []
    for k, sense in ((rise_period, 1), (fall_period, -1)):
        t0 = k * PERIOD + T_RISE - 1e-9        # just before phi2 rises
        t1 = k * PERIOD + T_RISE + T_PHASE
        sr = slew_vus(t, v, t0, t1)
        if sr * sense <= 0:
            raise ValueError(f"period {k}: out steps {'down' if sense > 0 else 'up'}, "
                             f"not {'up' if sense > 0 else 'down'}")
        out.append(abs(sr))
    return tuple(out)


# ---------------------------------------------------------------- running

def is_error(line, may_fail=()):
    """An ngspice line that voids the run (notes and warnings do not, nor a
    failed measure named in may_fail: a search that may find nothing)."""
    if re.match(r"\s*(note|warning)\b", line, re.I):
        return False
    if any(re.search(r"\bmeas\w*\s+(\w+\s+)?" + m + r"\b", line, re.I) for m in may_fail):
        return False
    return bool(re.search(r"\berror\b|aborted|timestep too small|failed", line, re.I))


def corner_code(corner):
    """The trim code held at this corner (CODES); an unknown corner fails."""
    if corner not in CODES:
        raise RuntimeError(f"no trim code is set for corner {corner!r} "
                           f"(CODES has {', '.join(CODES)})")
    return CODES[corner]


def code_params(code):
    return " ".join(f"b{i}={(code >> i) & 1}" for i in range(4))


def build_deck(title, body_file, params=None, subst=None):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    body = open(os.path.join(ROOT, "benches", body_file)).read()
    if body_file.endswith(".sp"):
        body = body.split("\n", 1)[1]            # a whole deck: drop its title
    for k, val in (subst or {}).items():
        body = body.replace(k, val)
    body = body.replace("$ROOT", ROOT)
    lines = [f"grus-settle {title}", f".include {header}", f".include {netlist}"]
    if params:
        lines.append(".param " + params)
    return "\n".join(lines) + "\n" + body


def simulate(rundir, name, deck, outputs=(), may_fail=()):
    """Write and run one deck in rundir; return its output. Raises
    RuntimeError when ngspice fails or a file in outputs is not written."""
    os.makedirs(rundir, exist_ok=True)
    for o in outputs:
        p = os.path.join(rundir, o)
        if os.path.exists(p):
            os.remove(p)
    path = os.path.join(rundir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    run = subprocess.run(["ngspice", "-b", path], cwd=rundir, capture_output=True, text=True)
    text = run.stdout + run.stderr
    with open(os.path.join(rundir, name + ".log"), "w") as f:
        f.write(text)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exited with {run.returncode}; see {rundir}/{name}.log")
    errors = [ln for ln in text.splitlines() if is_error(ln, may_fail)]
    if errors:
        raise RuntimeError(f"ngspice reported: {errors[0].strip()}")
    for o in outputs:
        if not os.path.exists(os.path.join(rundir, o)):
            raise RuntimeError(f"{o} was not written; see {rundir}/{name}.log")
    return run.stdout


def need(figs, name):
    if name not in figs:
        raise RuntimeError(f"{name} is missing from the output")
    return figs[name]


def bias_running(figs, name):
    i = need(figs, name)
    if i < I_MIN_UA:
        raise RuntimeError(f"the network draws {i:.1f} uA: its bias is not running")
    return i


def bench_psrr(rundir):
    code = corner_code(os.environ.get("SIGNOFF_CORNER", ""))
    out = simulate(rundir, "psrr", build_deck("psrr bench", "psrr.cir", code_params(code)),
                   ("vdd_ac.txt", "sig_ac.txt"))
    figs = figures(out)
    i = bias_running(figs, "i_op_ua")
    fv, gv = read_columns(os.path.join(rundir, "vdd_ac.txt"), 2)
    fs, gs = read_columns(os.path.join(rundir, "sig_ac.txt"), 2)
    p, gsd, gvd = psrr(fs, gs, fv, gv)
    return [("psrr_db", p), ("g_sig_db", gsd), ("g_vdd_db", gvd), ("i_op_ua", i), ("code", code)]


def bench_noise(rundir):
    code = corner_code(os.environ.get("SIGNOFF_CORNER", ""))
    out = simulate(rundir, "noise", build_deck("noise bench", "noise.cir", code_params(code)),
                   ("noise.txt",))
    figs = figures(out)
    i = bias_running(figs, "i_op_ua")
    cu = need(figs, "cu_ff") * 1e-15
    if not 50e-15 < cu < 250e-15:
        raise RuntimeError(f"the unit capacitance reads {cu * 1e15:.1f} fF, not ~125 fF")
    f, on, inn = read_columns(os.path.join(rundir, "noise.txt"), 3)
    out_rms = integrate_density(f, on)
    ng = on[0] / inn[0]
    cs, cf = N_CS * cu, N_CF * cu
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise RuntimeError("SIGNOFF_TEMP is not set or not a number")
    ktc = ktc_out_v(temp, cs, cf)
    gain = cs / cf
    total_in = math.sqrt(out_rms ** 2 + ktc ** 2) / gain
    # the phi1 reset's stored sample (benches/noise1.cir)
    out1 = simulate(rundir, "noise1",
                    build_deck("noise bench, phi1 reset", "noise1.cir", code_params(code)),
                    ("noise1.txt",))
    figs1 = figures(out1)
    bias_running(figs1, "i_op1_ua")
    ron_rst, ron_sig = need(figs1, "ron_rst_ohm"), need(figs1, "ron_sig_ohm")
    for name, r in (("reset", ron_rst), ("sampling", ron_sig)):
        if not 10 < r < 5000:
            raise RuntimeError(f"the {name} switch reads {r:.4g} ohm on: not a closed switch")
    f1, iq = read_columns(os.path.join(rundir, "noise1.txt"), 2)
    stored = stored_sample_v(f1, iq, cf)
    sample = rss(out_rms, stored, ktc)
    return [("ota_out_uv", out_rms * 1e6), ("ota_in_uv", out_rms / ng * 1e6),
            ("ota_in_nv_rthz", interp_log(f, inn, F_SPOT) * 1e9), ("noise_gain", ng),
            ("ktc_out_uv", ktc * 1e6), ("ktc_in_uv", ktc / gain * 1e6),
            ("total_in_uv", total_in * 1e6), ("cs_pf", cs * 1e12), ("cf_pf", cf * 1e12),
            ("ota1_out_uv", stored * 1e6), ("ron_rst_ohm", ron_rst), ("ron_sig_ohm", ron_sig),
            ("sample_out_uv", sample * 1e6), ("sample_in_uv", sample / gain * 1e6),
            ("snr_db", snr_db(sample)),
            ("i_op_ua", i), ("code", code)]


def bench_slew(rundir):
    code = corner_code(os.environ.get("SIGNOFF_CORNER", ""))
    subst = {f"@B{i}@": str((code >> i) & 1) for i in range(4)}
    out = simulate(rundir, "slew", build_deck("slew bench", "slew.cir", subst=subst), ("out.txt",))
    figs = figures(out)
    i = bias_running(figs, "i_stage_ua")
    t, v = read_columns(os.path.join(rundir, "out.txt"), 2)
    rise, fall = slew_both(t, v)
    return [("sr_rise_vus", rise), ("sr_fall_vus", fall), ("i_stage_ua", i), ("code", code)]


# what wake.sp echoes once its calibration has finished
WAKE_FIGS = ("err_pct", "t_settle_ns", "t_wake_us", "gain_err_pct", "i_active_ua", "code",
             "ready_v", "out_final_v", "offset_mv", "offset_abs_mv")
WRITE = ("set wr_singlescale\nset wr_vecnames\n"
         "wrdata wake_wave.txt v(out) i(Vdd)\n")


def wake_with_wave():
    """benches/wake.sp with the waveform written after its tran."""
    text = open(os.path.join(ROOT, "benches", "wake.sp")).read()
    m = re.search(r"^tran .*$", text, re.M)
    if not m:
        raise RuntimeError("benches/wake.sp has no tran line")
    return text[:m.end()] + "\n" + WRITE + text[m.end() + 1:]


def bench_wakewave(rundir):
    deck_text = wake_with_wave()
    body = cosim_body(ROOT, deck_text.split("\n", 1)[1], rundir)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    deck = (f"grus-settle wake bench with its waveform\n.include {header}\n"
            f".include {netlist}\n" + body)
    # as the wake bench's may_fail (signoff/stage.toml): searched crossings
    out = simulate(rundir, "wakewave", deck, ("wake_wave.txt",), may_fail=("thi", "tlo"))
    figs = figures(out)
    printed = [(name, need(figs, name)) for name in WAKE_FIGS]
    t, _, _ = read_columns(os.path.join(rundir, "wake_wave.txt"), 3)
    if t[-1] < 0.99 * WAKE_STOP:
        raise RuntimeError(f"the waveform ends at {t[-1]:g} s, before the wake's end")
    return printed + [("wave_points", len(t))]


BENCHES = {"psrr": bench_psrr, "noise": bench_noise, "slew": bench_slew,
           "wakewave": bench_wakewave}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit("usage: datasheet.py " + " | ".join(BENCHES))
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if k not in os.environ:
            sys.exit(f"datasheet.py: {k} is not set (run it through signoff)")
    try:
        printed = BENCHES[argv[1]](os.environ["SIGNOFF_DIR"])
    except (RuntimeError, ValueError, OSError) as e:
        sys.exit(f"datasheet.py {argv[1]}: {e}")
    for name, value in printed:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
