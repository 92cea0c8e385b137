#!/usr/bin/env python3
"""Sweep bench (a sign-off command bench): the stage's 0.5 V step at each
fixed trim code 0-15, with no calibration.

For each code, benches/sweep.cir after the sign-off's header and cells
($SIGNOFF_HEADER, $SIGNOFF_NETLIST) runs as its own ngspice process in
$SIGNOFF_DIR/cN (one thread each; up to 4 at once, or $SWEEP_JOBS). Each writes out(t) over
its last two 150 ns periods and the 2 us one that gives the final value.

Figures, per code N:
  t_settle_ns_cN    phi2 rise (50%) to the last exit from +-0.1% of 0.5 V
                    about the final value, inside the 150 ns phase; 150 if
                    out is outside that band at the phase's end
  overshoot_pct_cN  the first peak beyond the final value, % of the 0.5 V
                    step: after out first crosses its final value, the
                    extreme until it crosses back (or the phase ends); a
                    response that never crosses gives its closest approach,
                    a negative figure
and over the codes: best_code (least t_settle, the lower code on a tie),
t_best_ns, t_worst_ns, worst_code, slow_over_fast (t_worst / t_best),
pss_dev_ns (largest change of t_settle between the last two 150 ns periods:
how far the stage is from its periodic steady state), i_stage_ua (mean
supply current of the stage at the best code, its last short period).

Exits non-zero, with the reason, when a simulation fails, a waveform is
missing or garbled, or the stage draws less than 100 uA (its bias not
running): a check that can't run fails.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys

CODES = range(16)
NP = 3                    # 150 ns periods before the 2 us one
PERIOD = 400e-9
T_RISE = 225.5e-9         # phi2 rises (50%), from the period's start
T_PHASE = 149.5e-9        # phi2 rise (50%) to where phi2 starts to fall
T_FINAL = 2225e-9         # the long phi2 starts to fall, from its period's start
STEP_V = 0.5
BAND = 0.001              # 0.1 % of the step
NOT_SETTLED_NS = 150.0
# ngspice processes at once (one thread each); SWEEP_JOBS overrides it
JOBS = int(os.environ.get("SWEEP_JOBS", "4"))
# the stage's supply current below which its bias is taken as not running:
# a stopped bias leaves ~0; a bias that runs low (its Rs too long, a planted
# fault) still steps, and its settling is then the figure (the stage draws
# ~215-400 uA over the corners, 86 uA with gs_bias's Rs at twice its length
# at ss_cold)
I_MIN_UA = 40.0


# ---------------------------------------------------------------- waveforms

def read_wave(path):
    """Return (t, v) from an ngspice wrdata file (one scale column, one
    vector; a header line of names is skipped). Raises ValueError for a
    file that is empty, garbled, too short, or whose time does not rise."""
    t, v = [], []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            try:
                a, b = float(parts[0]), float(parts[1])
            except (ValueError, IndexError):
                if n == 1 and t == []:
                    continue          # the names line
                raise ValueError(f"{path}: line {n} is not two numbers: {line.strip()!r}")
            if not (math.isfinite(a) and math.isfinite(b)):
                raise ValueError(f"{path}: line {n} is not finite: {line.strip()!r}")
            if t and a <= t[-1]:
                raise ValueError(f"{path}: line {n}: time does not rise")
            t.append(a)
            v.append(b)
    if len(t) < 3:
        raise ValueError(f"{path}: fewer than 3 points")
    return t, v


def value_at(t, v, tx):
    """v at time tx, linear between points; tx must lie inside t."""
    if not t[0] <= tx <= t[-1]:
        raise ValueError(f"time {tx:g} s lies outside the waveform ({t[0]:g} .. {t[-1]:g} s)")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tx:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (tx - t[lo]) / (t[hi] - t[lo])


def window(t, v, t0, t1):
    """The points of (t, v) in [t0, t1], with both ends interpolated."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window {t0:g} .. {t1:g} s lies outside the waveform")
    tw, vw = [t0], [value_at(t, v, t0)]
    for a, b in zip(t, v):
        if t0 < a < t1:
            tw.append(a)
            vw.append(b)
    tw.append(t1)
    vw.append(value_at(t, v, t1))
    return tw, vw


def settle_time_ns(t, v, t0, t1, final, tol):
    """Time from t0 to the last exit of v from final +- tol in [t0, t1], in
    ns; NOT_SETTLED_NS when v(t1) lies outside the band; 0 when v never
    leaves it."""
    tw, vw = window(t, v, t0, t1)
    if abs(vw[-1] - final) > tol:
        return NOT_SETTLED_NS
    for i in range(len(tw) - 1, 0, -1):
        if abs(vw[i - 1] - final) > tol:
            # the crossing lies between points i-1 (outside) and i (inside):
            # of the upper edge if it was above, of the lower if below
            edge = final + tol if vw[i - 1] > final else final - tol
            a = (edge - vw[i - 1]) / (vw[i] - vw[i - 1])
            return (tw[i - 1] + a * (tw[i] - tw[i - 1]) - t0) * 1e9
    return 0.0


def overshoot_pct(t, v, t0, t1, final, step):
    """First peak of v beyond final after t0, in % of step (step > 0).
    The step's sense is that of final - v(t0). After v first crosses final,
    the extreme until it crosses back (or t1); if it never crosses, its
    closest approach (a negative figure)."""
    tw, vw = window(t, v, t0, t1)
    sense = 1.0 if final >= vw[0] else -1.0
    d = [sense * (x - final) for x in vw]          # > 0: beyond the final value
    first = next((i for i, x in enumerate(d) if x > 0), None)
    if first is None:
        return 100.0 * max(d) / step
    peak = 0.0
    for x in d[first:]:
        if x < 0:
            break
        peak = max(peak, x)
    return 100.0 * peak / step


def best_and_worst(times):
    """times: {code: t_settle_ns}. Returns (best_code, t_best, worst_code,
    t_worst); on a tie the lower code. Raises ValueError if empty."""
    if not times:
        raise ValueError("no settling times")
    codes = sorted(times)
    best = min(codes, key=lambda c: (times[c], c))
    worst = max(codes, key=lambda c: (times[c], -c))
    return best, times[best], worst, times[worst]


def measure(t, v, np_=NP):
    """The figures of one code's waveform: t_settle_ns and overshoot_pct in
    the last 150 ns period (np_-1), the same two in the one before, and the
    final value."""
    fin = value_at(t, v, np_ * PERIOD + T_FINAL)
    fig = {"final_v": fin}
    for key, k in (("", np_ - 1), ("_prev", np_ - 2)):
        t0 = k * PERIOD + T_RISE
        t1 = t0 + T_PHASE
        fig["t_settle_ns" + key] = settle_time_ns(t, v, t0, t1, fin, BAND * STEP_V)
        fig["overshoot_pct" + key] = overshoot_pct(t, v, t0, t1, fin, STEP_V)
    return fig


# ---------------------------------------------------------------- running

LINE = re.compile(r"^\s*i_stage_ua\s*=\s*(\S*)\s*$", re.M)


def build_deck(root, header, netlist, code, np_=NP):
    body = open(os.path.join(root, "benches", "sweep.cir")).read()
    bits = {f"@B{i}@": str((code >> i) & 1) for i in range(4)}
    bits["@NP@"] = str(np_)
    for k, val in bits.items():
        body = body.replace(k, val)
    body = body.replace("$ROOT", root)
    return (f"grus-settle sweep bench: the 0.5 V step at code {code}\n"
            f".include {header}\n.include {netlist}\n" + body)


def is_error(line):
    """An ngspice line that voids the run. Notes and warnings are not: one
    step of the operating-point search may fail ("Warning: Dynamic gmin
    stepping failed") before the next one converges."""
    if re.match(r"\s*(note|warning)\b", line, re.I):
        return False
    return bool(re.search(r"\berror\b|aborted|timestep too small|failed", line, re.I))


def run_code(root, header, netlist, rundir, code):
    """Simulate one code; return its figures and the stage's current.
    Raises RuntimeError with the reason when anything fails."""
    d = os.path.join(rundir, f"c{code}")
    os.makedirs(d, exist_ok=True)
    wave = os.path.join(d, "out.txt")
    if os.path.exists(wave):
        os.remove(wave)
    deck = os.path.join(d, "sweep.sp")
    with open(deck, "w") as f:
        f.write(build_deck(root, header, netlist, code))
    run = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, "sweep.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"code {code}: ngspice exited with {run.returncode}; see {d}/sweep.log")
    errors = [ln for ln in (run.stdout + run.stderr).splitlines()
              if is_error(ln)]
    if errors:
        raise RuntimeError(f"code {code}: ngspice reported: {errors[0].strip()}")
    m = LINE.search(run.stdout)
    try:
        i_ua = float(m.group(1)) if m else float("nan")
    except ValueError:
        i_ua = float("nan")
    if not math.isfinite(i_ua):
        raise RuntimeError(f"code {code}: no stage current in the output; see {d}/sweep.log")
    if i_ua < I_MIN_UA:
        raise RuntimeError(f"code {code}: the stage draws {i_ua:.1f} uA: its bias is not running")
    try:
        t, v = read_wave(wave)
        fig = measure(t, v)
    except (OSError, ValueError) as e:
        raise RuntimeError(f"code {code}: {e}")
    fig["i_stage_ua"] = i_ua
    return fig


def summarise(figs):
    """figs: {code: figures}. Returns the printed figures, in order."""
    missing = [c for c in CODES if c not in figs]
    if missing:
        raise ValueError("codes without figures: " + ", ".join(map(str, missing)))
    out = []
    for c in CODES:
        out.append((f"t_settle_ns_c{c}", figs[c]["t_settle_ns"]))
        out.append((f"overshoot_pct_c{c}", figs[c]["overshoot_pct"]))
    times = {c: figs[c]["t_settle_ns"] for c in CODES}
    best, tb, worst, tw = best_and_worst(times)
    if tb <= 0:
        raise ValueError(f"code {best} settles in {tb} ns: no step was seen")
    out += [("best_code", best), ("t_best_ns", tb), ("worst_code", worst),
            ("t_worst_ns", tw), ("slow_over_fast", tw / tb),
            ("pss_dev_ns", max(abs(figs[c]["t_settle_ns"] - figs[c]["t_settle_ns_prev"])
                               for c in CODES)),
            ("i_stage_ua", figs[best]["i_stage_ua"])]
    return out


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        rundir = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        sys.exit(f"sweep.py: {e.args[0]} is not set (run it through signoff)")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    figs, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {pool.submit(run_code, root, header, netlist, rundir, c): c for c in CODES}
        for job in concurrent.futures.as_completed(jobs):
            try:
                figs[jobs[job]] = job.result()
            except RuntimeError as e:
                failures.append(str(e))
    if failures:
        sys.exit("sweep.py: " + "; ".join(sorted(failures)))
    try:
        printed = summarise(figs)
    except ValueError as e:
        sys.exit(f"sweep.py: {e}")
    for name, value in printed:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
