#!/usr/bin/env python3
"""plots.py: the datasheet's curves as small PNGs in doc/.

This script generated doc/ds_settle_code.png, doc/ds_pm_code.png and
doc/ds_wake_tt.png, from the runs that `make datasheet` makes:
  ds_settle_code.png  t_settle of the 0.5 V step against the trim code at
                      tt, ss_cold and ff_hot: the sweep bench's figures,
                      SWEEP/spec/sweep/CORNER/command.log (make sweep's
                      folder, build/sweep)
  ds_pm_code.png      the loop phase margin against the code, phi2
                      (amplifying) and phi1 (reset) loops, at the same three
                      corners: the ota bench's figures,
                      SWEEP/spec/ota/CORNER/run.log (the same run)
  ds_wake_tt.png      a wake-up at tt: out, and the stage's supply current,
                      from pd's release through calibration to the samples:
                      the wakewave bench's waveform (benches/datasheet.py;
                      the wake bench's deck with v(out) and i(Vdd) written),
                      WAKE/spec/wakewave/tt/wake_wave.txt (build/datasheet/wake)

Usage
  python3 tools/plots.py --sweep build/sweep --wake build/datasheet/wake \
      --run "WORDS" [--out doc] [--settle-corners tt,ss_cold,ff_hot]
RUN names the run (commit, command, netlists); it is printed under each
plot (--run-settle, --run-pm, --run-wake name a plot's own run where the
three come from different runs). Exits 2, naming what is missing, when a figure or the waveform is
missing or garbled: no plot is made from part of a run.
"""
import argparse
import math
import os
import sys

import matplotlib
import numpy as np
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from sweep_table import figures  # noqa: E402
from datasheet import read_columns  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = range(16)
STYLE = {"tt": ("k", "o"), "ss_cold": ("tab:blue", "s"), "ff_hot": ("tab:red", "^")}
SIZE = (6.0, 3.6)          # inches at 100 dpi: 600 x 360 px
DPI = 100
PD_RELEASE = 1.0105e-6     # wake harness: pd falls (50%)
READY = 11.975e-6          # gs_cal sets ready at the end of phi2 of period 29
PERIOD = 400e-9


def sweep_figures(sweep, corner):
    return figures(os.path.join(sweep, "spec", "sweep", corner, "command.log"),
                   [f"t_settle_ns_c{c}" for c in CODES] + ["best_code"])


def ota_figures(sweep, corner):
    return figures(os.path.join(sweep, "spec", "ota", corner, "run.log"),
                   [f"pm_phi2_c{c}" for c in CODES] + [f"pm_phi1_c{c}" for c in CODES])


def footer(fig, run):
    fig.text(0.01, 0.01, run, fontsize=6, color="0.35", ha="left", va="bottom")


def save(fig, path):
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    if os.path.getsize(path) > 100_000:
        raise ValueError(f"{path} is over 100 kB")


def plot_settle(data, run, path):
    fig, ax = plt.subplots(figsize=SIZE)
    for c in data:
        col, mk = STYLE[c]
        sw = data[c]
        ax.plot(list(CODES), [sw[f"t_settle_ns_c{k}"] for k in CODES], color=col,
                marker=mk, ms=4, lw=1, label=f"{c} (fastest: code {int(sw['best_code'])})")
    ax.axhline(40, color="0.5", ls="--", lw=0.8)
    ax.text(15.2, 40.5, "40 ns", fontsize=7, color="0.4", ha="right", va="bottom")
    ax.set_xlabel("trim code (fixed, no calibration)")
    ax.set_ylabel("t_settle to 0.1 % (ns)")
    ax.set_title("0.5 V step: settling time against trim code (sweep bench)", fontsize=9)
    ax.set_xticks(list(CODES))
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.subplots_adjust(left=0.11, right=0.98, top=0.91, bottom=0.2)
    footer(fig, run)
    save(fig, path)


def plot_pm(data, run, path):
    fig, ax = plt.subplots(figsize=SIZE)
    for c in data:
        col, mk = STYLE[c]
        ota = data[c]
        ax.plot(list(CODES), [ota[f"pm_phi2_c{k}"] for k in CODES], color=col, marker=mk,
                ms=4, lw=1, label=f"{c}, phi2 loop")
        ax.plot(list(CODES), [ota[f"pm_phi1_c{k}"] for k in CODES], color=col, marker=mk,
                ms=3, lw=0.8, ls=":", mfc="none", label=f"{c}, phi1 loop")
    for y, words in ((62, "62"), (78, "78"), (45, "45")):
        ax.axhline(y, color="0.5", ls="--", lw=0.7)
        ax.text(-0.3, y + 0.3, words, fontsize=6, color="0.4")
    ax.set_xlabel("trim code")
    ax.set_ylabel("loop phase margin (deg)")
    ax.set_title("Phase margin against trim code (ota bench, Tian's probe)", fontsize=9)
    ax.set_xticks(list(CODES))
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=3, loc="lower right")
    fig.subplots_adjust(left=0.11, right=0.98, top=0.91, bottom=0.2)
    footer(fig, run)
    save(fig, path)


def period_mean(t, y, period=PERIOD):
    """(centres, means) of y over consecutive whole periods from t[0]: the
    trapezoidal integral of y, read at each period's ends, over the period."""
    t, y = np.asarray(t), np.asarray(y)
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    n = int(math.floor((t[-1] - t[0]) / period + 1e-9))
    if n < 1:
        raise ValueError("the waveform is shorter than one period")
    edges = t[0] + period * np.arange(n + 1)
    at = np.interp(edges, t, cum)
    return list(edges[:-1] + period / 2), list(np.diff(at) / period)


def plot_wake(wave, run, path):
    t, vout, idd = read_columns(wave, 3)
    if t[-1] < 12e-6:
        raise ValueError(f"{wave}: ends at {t[-1]:g} s, before the wake's samples")
    isup = [-x * 1e6 for x in idd]         # drawn from vdd, uA
    tc, im = period_mean(t, isup)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True)
    tus = [x * 1e6 for x in t]
    a1.plot(tus, vout, color="k", lw=0.4)
    a1.set_ylabel("out (V)")
    a1.set_title("Wake-up at tt: pd release, bias start, calibration, samples (wakewave bench)",
                 fontsize=9)
    a2.plot([x * 1e6 for x in tc], im, color="tab:red", lw=1, drawstyle="steps-mid")
    a2.set_ylabel("vdd current (uA,\nmean per 400 ns)", fontsize=8)
    a2.set_xlabel("time (us)")
    for a in (a1, a2):
        a.axvline(PD_RELEASE * 1e6, color="0.5", ls="--", lw=0.7)
        a.axvline(READY * 1e6, color="0.5", ls="--", lw=0.7)
        a.grid(True, lw=0.3)
    a1.text(PD_RELEASE * 1e6 + 0.1, max(vout) * 0.97, "pd falls", fontsize=7, va="top")
    a1.text(READY * 1e6 - 0.1, max(vout) * 0.97, "ready", fontsize=7, va="top", ha="right")
    fig.subplots_adjust(left=0.13, right=0.98, top=0.93, bottom=0.15, hspace=0.12)
    footer(fig, run)
    save(fig, path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--sweep", required=True)
    ap.add_argument("--wake", required=True)
    ap.add_argument("--run", required=True)
    for k in ("settle", "pm", "wake"):
        ap.add_argument(f"--run-{k}", help=f"the run of the {k} plot, where it is not --run's")
    ap.add_argument("--out", default=os.path.join(HERE, "..", "doc"))
    ap.add_argument("--settle-corners", default=",".join(CORNERS),
                    help="the corners of the settling plot (default: all three)")
    a = ap.parse_args(argv)
    try:
        sc = [c for c in a.settle_corners.split(",") if c]
        bad = [c for c in sc if c not in CORNERS]
        if bad or not sc:
            raise ValueError("--settle-corners takes some of " + ", ".join(CORNERS))
        settle = {c: sweep_figures(a.sweep, c) for c in sc}
        pm = {c: ota_figures(a.sweep, c) for c in CORNERS}
        wave = os.path.join(a.wake, "spec", "wakewave", "tt", "wake_wave.txt")
        plot_settle(settle, a.run_settle or a.run, os.path.join(a.out, "ds_settle_code.png"))
        plot_pm(pm, a.run_pm or a.run, os.path.join(a.out, "ds_pm_code.png"))
        plot_wake(wave, a.run_wake or a.run, os.path.join(a.out, "ds_wake_tt.png"))
    except (OSError, ValueError) as e:
        print(f"plots.py: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
