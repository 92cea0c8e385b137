#!/usr/bin/env python3
"""plot_steps.py: the datasheet's step plot, doc/ds_steps_tt.png.

This script generated doc/ds_steps_tt.png from a run of the steps bench
(benches/steps.py) at one corner: each step's waveform,
RUN/spec/steps/CORNER/STEP/out.txt, drawn as |out - final value| in % of
the step's height against the time from phi2's rise, through the 150 ns
phase, with the 0.1 % band. The final value, phi2's rise and the step's
height are read as the bench reads them (benches/steps.py measure).

Usage
  python3 tools/plot_steps.py RUNDIR --corner tt --run "WORDS" [--out doc]
RUNDIR is the steps bench's --out folder; WORDS name the run under the
plot. Exits 2, naming what is missing, when a waveform is missing or
garbled: no plot is made from part of a run.
"""
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import steps  # noqa: E402
import sweep  # noqa: E402

SIZE = (6.0, 3.6)          # inches at 100 dpi: 600 x 360 px
DPI = 100
COLOUR = {0.5: "k", 0.25: "tab:blue", 0.1: "tab:red"}


def step_error(rundir, corner, name):
    """(time from phi2's rise in ns, |out - final| in % of the step) over
    the last short phase, and the step's figures. ValueError or OSError
    for a missing or garbled waveform."""
    t, v = sweep.read_wave(os.path.join(rundir, "spec", "steps", corner, name, "out.txt"))
    fig = steps.measure(t, v, steps.STEPS[name])
    fin = sweep.value_at(t, v, sweep.NP * sweep.PERIOD + sweep.T_FINAL)
    t0 = (sweep.NP - 1) * sweep.PERIOD + sweep.T_RISE
    tw, vw = sweep.window(t, v, t0, t0 + sweep.T_PHASE)
    h = abs(fig["step_v"])
    return ([(x - t0) * 1e9 for x in tw],
            [max(100 * abs(y - fin) / h, 1e-4) for y in vw], fig)


def plot(rundir, corner, run, path):
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for name, height in steps.STEPS.items():
        x, y, f = step_error(rundir, corner, name)
        t = "> 150" if f["t_ns"] >= sweep.NOT_SETTLED_NS else f"{f['t_ns']:.1f}"
        ax.semilogy(x, y, color=COLOUR[abs(height)], ls="-" if height > 0 else "--", lw=1,
                    label=f"{height:+g} V: {t} ns")
    ax.axhline(0.1, color="0.5", lw=0.8, ls=":")
    ax.set_xlim(0, sweep.T_PHASE * 1e9)
    ax.set_ylim(1e-3, 100)
    ax.set_xlabel("time from phi2's rise (ns)")
    ax.set_ylabel("|out - final| (% of the step)")
    ax.set_title(f"Steps at the calibrated code, {corner}: rising solid, falling dashed", fontsize=9)
    ax.legend(fontsize=7, ncol=2, loc="upper right")
    ax.grid(True, which="major", lw=0.3)
    fig.text(0.01, 0.01, run, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("rundir")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--run", required=True)
    ap.add_argument("--out", default=os.path.join(HERE, "..", "doc"))
    args = ap.parse_args(argv)
    path = os.path.join(args.out, f"ds_steps_{args.corner}.png")
    try:
        plot(args.rundir, args.corner, args.run, path)
    except (OSError, ValueError) as e:
        print(f"plot_steps.py: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
