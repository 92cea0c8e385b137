#!/usr/bin/env python3
"""Chain sweep bench (a sign-off command bench): stage 1 of two chained
stages at each fixed trim code 0-15, stage 2 running, no calibration.

For each stage 1 code, benches/chainsweep.cir after the sign-off's header
and cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) runs as its own ngspice
process in $SIGNOFF_DIR/cN (one thread each; 2 at once, or $SWEEP_JOBS).
Stage 2 samples stage 1 in stage 1's phi2 with its own phases, as in the
chained wake (benches/wake2.sp), at a fixed code of its own: the stage
alone's noiseless wake code at the corner (STAGE2_CODE; $CHAIN_CODE2
overrides it). Stage 1 takes the sweep bench's 0.5 V step (benches/sweep.py),
read where stage 2 samples it: the fall of stage 1's phi2e, as wake2.sp
reads it, 138 ns after phi2's rise.

Figures, per stage 1 code N:
  t_settle_ns_cN    phi2 rise (50%) to the last exit of out1 from +-0.1% of
                    0.5 V about its final value (out1 where the 2 us phi2e
                    falls), inside [phi2 rise, phi2e fall]; 150 if out1 is
                    outside that band at phi2e's fall
  overshoot_pct_cN  the first peak beyond the final value in the same span,
                    % of 0.5 V (benches/sweep.py overshoot_pct)
and over the codes: best_code (least t_settle, the lower code on a tie),
t_best_ns, window_lo and window_hi (the window [fastest, fastest + k], k the
most codes above the fastest, each in turn, within 15 % of its t_settle:
tools/calstats.py's definition without its phase-margin condition, which
the stage's ota bench gives), worst_code, t_worst_ns, pss_dev_ns (largest
change of t_settle between the last two 150 ns periods), code2 (stage 2's
code), i_chain_ua (the two stages' mean supply current at the best code).

Exits non-zero, with the reason, when a simulation fails, a waveform is
missing or garbled, the two stages draw less than 80 uA (a bias not
running), or the corner has no stage 2 code: a check that can't run fails.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
import sweep  # noqa: E402  (waveform reading, settling and overshoot)
import calstats  # noqa: E402  (the window's 15 %)

CODES = range(16)
NP = 3                    # 150 ns periods before the 2 us one
PERIOD = sweep.PERIOD
T_RISE = sweep.T_RISE     # phi2 rises (50%), from the period's start
T_READ = 138.0e-9         # phi2 rise to phi2e's fall (50%, 363.5 ns): stage 2's sample
T_FINAL = 2213.5e-9       # the long phi2e falls (50%), from its period's start
STEP_V = sweep.STEP_V
BAND = sweep.BAND
NOT_SETTLED_NS = sweep.NOT_SETTLED_NS
JOBS = int(os.environ.get("SWEEP_JOBS", "2"))
# stage 2's code: the stage alone's noiseless wake code at the corner (wake
# bench in CI's run on a clean clone of 355783f)
STAGE2_CODE = {"tt": 12, "ss_cold": 14, "ff_hot": 13}
# two stages: each draws ~215-400 uA over the corners; below this a bias
# has stopped
I_MIN_UA = 80.0
LINE = re.compile(r"^\s*i_stage_ua\s*=\s*(\S*)\s*$", re.M)


def stage2_code(corner, override=None):
    """Stage 2's fixed code: override (a string 0-15) if given, else the
    corner's entry of STAGE2_CODE. Raises ValueError otherwise."""
    if override not in (None, ""):
        try:
            code = int(override)
        except ValueError:
            raise ValueError(f"CHAIN_CODE2 {override!r} is not a code")
        if code not in CODES:
            raise ValueError(f"CHAIN_CODE2 {code} is outside 0-15")
        return code
    if corner not in STAGE2_CODE:
        raise ValueError(f"no stage 2 code for corner {corner!r} (set CHAIN_CODE2)")
    return STAGE2_CODE[corner]


def measure(t, v, np_=NP):
    """One code's figures from out1(t): t_settle_ns and overshoot_pct in
    the last 150 ns period (np_-1), read until phi2e's fall, the same two in
    the period before, and the final value (the long phi2e's fall)."""
    fin = sweep.value_at(t, v, np_ * PERIOD + T_FINAL)
    fig = {"final_v": fin}
    for key, k in (("", np_ - 1), ("_prev", np_ - 2)):
        t0 = k * PERIOD + T_RISE
        t1 = t0 + T_READ
        fig["t_settle_ns" + key] = sweep.settle_time_ns(t, v, t0, t1, fin, BAND * STEP_V)
        fig["overshoot_pct" + key] = sweep.overshoot_pct(t, v, t0, t1, fin, STEP_V)
    return fig


def window(times):
    """(lo, hi): the fastest code and the last of the codes above it, each
    in turn, within calstats.WINDOW_SLOWER of the fastest's t_settle."""
    best = calstats.fastest(times)
    hi = best
    while hi + 1 in times and times[hi + 1] <= times[best] * (1 + calstats.WINDOW_SLOWER):
        hi += 1
    return best, hi


def build_deck(root, header, netlist, code, code2, np_=NP):
    body = open(os.path.join(root, "benches", "chainsweep.cir")).read()
    subs = {f"@B{i}@": str((code >> i) & 1) for i in range(4)}
    subs.update({f"@C{i}@": str((code2 >> i) & 1) for i in range(4)})
    subs["@NP@"] = str(np_)
    for k, val in subs.items():
        body = body.replace(k, val)
    body = body.replace("$ROOT", root)
    return (f"grus-settle chain sweep bench: stage 1 at code {code}, stage 2 at {code2}\n"
            f".include {header}\n.include {netlist}\n" + body)


def run_code(root, header, netlist, rundir, code, code2):
    """Simulate one stage 1 code; return its figures and the chain's
    current. Raises RuntimeError with the reason when anything fails."""
    d = os.path.join(rundir, f"c{code}")
    os.makedirs(d, exist_ok=True)
    wave = os.path.join(d, "out.txt")
    if os.path.exists(wave):
        os.remove(wave)
    deck = os.path.join(d, "chainsweep.sp")
    with open(deck, "w") as f:
        f.write(build_deck(root, header, netlist, code, code2))
    run = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, "chainsweep.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"code {code}: ngspice exited with {run.returncode}; see {d}/chainsweep.log")
    errors = [ln for ln in (run.stdout + run.stderr).splitlines() if sweep.is_error(ln)]
    if errors:
        raise RuntimeError(f"code {code}: ngspice reported: {errors[0].strip()}")
    m = LINE.search(run.stdout)
    try:
        i_ua = float(m.group(1)) if m else float("nan")
    except ValueError:
        i_ua = float("nan")
    if not math.isfinite(i_ua):
        raise RuntimeError(f"code {code}: no supply current in the output; see {d}/chainsweep.log")
    if i_ua < I_MIN_UA:
        raise RuntimeError(f"code {code}: the two stages draw {i_ua:.1f} uA: a bias is not running")
    try:
        t, v = sweep.read_wave(wave)
        fig = measure(t, v)
    except (OSError, ValueError) as e:
        raise RuntimeError(f"code {code}: {e}")
    fig["i_chain_ua"] = i_ua
    return fig


def summarise(figs, code2):
    """figs: {code: figures}. Returns the printed figures, in order."""
    missing = [c for c in CODES if c not in figs]
    if missing:
        raise ValueError("codes without figures: " + ", ".join(map(str, missing)))
    out = []
    for c in CODES:
        out.append((f"t_settle_ns_c{c}", figs[c]["t_settle_ns"]))
        out.append((f"overshoot_pct_c{c}", figs[c]["overshoot_pct"]))
    times = {c: figs[c]["t_settle_ns"] for c in CODES}
    best, tb, worst, tw = sweep.best_and_worst(times)
    if tb <= 0:
        raise ValueError(f"code {best} settles in {tb} ns: no step was seen")
    lo, hi = window(times)
    out += [("best_code", best), ("t_best_ns", tb), ("window_lo", lo), ("window_hi", hi),
            ("worst_code", worst), ("t_worst_ns", tw),
            ("pss_dev_ns", max(abs(figs[c]["t_settle_ns"] - figs[c]["t_settle_ns_prev"])
                               for c in CODES)),
            ("code2", code2), ("i_chain_ua", figs[best]["i_chain_ua"])]
    return out


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        rundir = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        sys.exit(f"chainsweep.py: {e.args[0]} is not set (run it through signoff)")
    try:
        code2 = stage2_code(os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("CHAIN_CODE2"))
    except ValueError as e:
        sys.exit(f"chainsweep.py: {e}")
    root = os.path.dirname(HERE)
    figs, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {pool.submit(run_code, root, header, netlist, rundir, c, code2): c for c in CODES}
        for job in concurrent.futures.as_completed(jobs):
            try:
                figs[jobs[job]] = job.result()
            except RuntimeError as e:
                failures.append(str(e))
    if failures:
        sys.exit("chainsweep.py: " + "; ".join(sorted(failures)))
    try:
        printed = summarise(figs, code2)
    except ValueError as e:
        sys.exit(f"chainsweep.py: {e}")
    for name, value in printed:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
