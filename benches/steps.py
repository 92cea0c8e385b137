#!/usr/bin/env python3
"""Steps bench (a sign-off command bench that no row names; the datasheet's
step table): the stage's settling at one fixed trim code for output steps
of both signs and three heights.

The code is the one that the wake's calibration chose at the corner
(benches/datasheet.py, CODES). For each step, benches/sweep.cir (the sweep
bench's deck: the wake bench's phases and load, normal operation, no
calibration) after the sign-off's header and cells runs as its own ngspice
process in $SIGNOFF_DIR/STEP, with vin set so that out steps from the reset
level (out = vref + offset, ~0.6 V) by 2 (vin - vref):
    r500  +0.5 V (vin 0.85 V, out to 1.1 V; the calibration's step)
    f500  -0.5 V (vin 0.35 V, out to 0.1 V)
    r250  +0.25 V        f250  -0.25 V
    r100  +0.1 V         f100  -0.1 V
STEPS_JOBS (default 2) processes at once, one thread each.

Figures per step S (in the last of the deck's three 150 ns periods, as the
sweep bench reads them; the final value where the 2 us phase ends):
  t_S_ns      phi2's rise to the last exit from +-0.1 % of the step's own
              height about the final value (150: not inside at the phase's
              end)
  tabs_S_ns   the same with the band +-0.5 mV (0.1 % of 0.5 V) for every
              step: the calibration's band in volts
  os_S_pct    the first peak beyond the final value, % of the step's
              height (negative: the closest approach of a step that never
              crosses)
  err_S_pct   |out - final value| where the phase ends, % of the step's
              height (the settle_error row's figure for this step)
  step_S_v    the step's height: final value less out's reset level (out
              5 ns before phi1e opens, in the same period), signed
and code, i_stage_ua (mean supply current of the stage over the r500 deck's
last short period).

Exits non-zero, with the reason, when a simulation fails, a waveform is
missing or garbled, a step runs the wrong way or is less than half or more
than twice its nominal height, or the stage draws less than 40 uA (its bias
not running): a check that can't run fails.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import sweep  # noqa: E402  (the sweep bench's deck and measures)
from datasheet import corner_code  # noqa: E402

VREF = 0.6
# name: the nominal step at out (V); vin = vref + step / 2 (gain of two)
STEPS = {"r500": 0.5, "f500": -0.5, "r250": 0.25, "f250": -0.25, "r100": 0.1, "f100": -0.1}
BAND = 0.001               # 0.1 % of the step's height
ABS_BAND_V = 0.5e-3        # 0.1 % of 0.5 V
JOBS = int(os.environ.get("STEPS_JOBS", "2"))
VIN_LINE = "Vvin vin_s 0 0.85"
# out's reset level: read 5 ns before phi1e falls (195 ns into the period)
T_RESET = 190e-9
I_MIN_UA = 40.0


def vin_for(step):
    return VREF + step / 2


def build_deck(root, header, netlist, code, step):
    """benches/sweep.cir at code, vin set for the step at out."""
    deck = sweep.build_deck(root, header, netlist, code)
    if VIN_LINE not in deck:
        raise ValueError(f"benches/sweep.cir has no line '{VIN_LINE}' to set vin on")
    deck = deck.replace(VIN_LINE, f"Vvin vin_s 0 {vin_for(step):.6g}")
    return deck.replace("grus-settle sweep bench: the 0.5 V step",
                        f"grus-settle steps bench: a {step:+g} V step", 1)


def measure(t, v, step, np_=sweep.NP):
    """One step's figures from its waveform (see the module's docstring).
    The step's height is the final value less out's reset level (out at
    T_RESET in the same period, while phi1e still holds x to out): out at
    phi2's rise already carries the clock edges' kick (~30 mV up at tt).
    ValueError when the step runs the wrong way or is far from nominal."""
    fin = sweep.value_at(t, v, np_ * sweep.PERIOD + sweep.T_FINAL)
    t0 = (np_ - 1) * sweep.PERIOD + sweep.T_RISE
    t1 = t0 + sweep.T_PHASE
    seen = fin - sweep.value_at(t, v, (np_ - 1) * sweep.PERIOD + T_RESET)
    if seen * step <= 0:
        raise ValueError(f"out steps {seen:+.4f} V where {step:+g} V was set")
    if not 0.5 < seen / step < 2:
        raise ValueError(f"out steps {seen:+.4f} V, not near the {step:+g} V set")
    h = abs(seen)
    return {"t_ns": sweep.settle_time_ns(t, v, t0, t1, fin, BAND * h),
            "tabs_ns": sweep.settle_time_ns(t, v, t0, t1, fin, ABS_BAND_V),
            "os_pct": sweep.overshoot_pct(t, v, t0, t1, fin, h),
            "err_pct": 100 * abs(sweep.value_at(t, v, t1) - fin) / h,
            "step_v": seen}


LINE = re.compile(r"^\s*i_stage_ua\s*=\s*(\S*)\s*$", re.M)


def run_step(root, header, netlist, rundir, code, name):
    d = os.path.join(rundir, name)
    os.makedirs(d, exist_ok=True)
    wave = os.path.join(d, "out.txt")
    if os.path.exists(wave):
        os.remove(wave)
    deck = os.path.join(d, "steps.sp")
    with open(deck, "w") as f:
        f.write(build_deck(root, header, netlist, code, STEPS[name]))
    run = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, "steps.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {run.returncode}; see {d}/steps.log")
    errors = [ln for ln in (run.stdout + run.stderr).splitlines() if sweep.is_error(ln)]
    if errors:
        raise RuntimeError(f"{name}: ngspice reported: {errors[0].strip()}")
    m = LINE.search(run.stdout)
    try:
        i_ua = float(m.group(1)) if m else float("nan")
    except ValueError:
        i_ua = float("nan")
    if not math.isfinite(i_ua):
        raise RuntimeError(f"{name}: no stage current in the output; see {d}/steps.log")
    if i_ua < I_MIN_UA:
        raise RuntimeError(f"{name}: the stage draws {i_ua:.1f} uA: its bias is not running")
    try:
        t, v = sweep.read_wave(wave)
        fig = measure(t, v, STEPS[name])
    except (OSError, ValueError) as e:
        raise RuntimeError(f"{name}: {e}")
    fig["i_stage_ua"] = i_ua
    return fig


def summarise(figs, code):
    """The printed figures, in order; ValueError for a step without them."""
    missing = [s for s in STEPS if s not in figs]
    if missing:
        raise ValueError("steps without figures: " + ", ".join(missing))
    out = []
    for s in STEPS:
        out += [(f"t_{s}_ns", figs[s]["t_ns"]), (f"tabs_{s}_ns", figs[s]["tabs_ns"]),
                (f"os_{s}_pct", figs[s]["os_pct"]), (f"err_{s}_pct", figs[s]["err_pct"]),
                (f"step_{s}_v", figs[s]["step_v"])]
    return out + [("code", code), ("i_stage_ua", figs["r500"]["i_stage_ua"])]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        rundir = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        sys.exit(f"steps.py: {e.args[0]} is not set (run it through signoff)")
    try:
        code = corner_code(os.environ.get("SIGNOFF_CORNER", ""))
    except RuntimeError as e:
        sys.exit(f"steps.py: {e}")
    figs, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {pool.submit(run_step, ROOT, header, netlist, rundir, code, s): s for s in STEPS}
        for job in concurrent.futures.as_completed(jobs):
            try:
                figs[jobs[job]] = job.result()
            except (RuntimeError, ValueError, OSError) as e:
                failures.append(str(e))
    if failures:
        sys.exit("steps.py: " + "; ".join(sorted(failures)))
    try:
        printed = summarise(figs, code)
    except ValueError as e:
        sys.exit(f"steps.py: {e}")
    for name, value in printed:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
