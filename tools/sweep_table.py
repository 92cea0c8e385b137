#!/usr/bin/env python3
"""sweep_table.py: doc/sweep.md from the sweep and ota benches' logs.

Usage
  python3 tools/sweep_table.py OUTDIR RUN [CORNER ...]
    OUTDIR  the folder that `signoff sim ... --out OUTDIR` wrote (make sweep:
            build/sweep); the sweep bench's figures are read from
            OUTDIR/spec/sweep/CORNER/command.log, the ota bench's from
            OUTDIR/spec/ota/CORNER/run.log
    RUN     words that name the run (commit, command), printed in the page
    CORNER  default: tt ss_cold ff_hot
Writes the page to stdout. Exits 2, naming what is missing, when a figure of
either bench is missing or not a number: a table is never written from part
of a run.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import calstats  # noqa: E402  (the window of good codes: calstats.window)

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
CODES = range(16)
SUMMARY = ("best_code", "t_best_ns", "worst_code", "t_worst_ns", "slow_over_fast",
           "pss_dev_ns", "i_stage_ua")


def figures(path, names):
    """{name: float} for every name in names, from 'name = value' lines."""
    found = {}
    with open(path) as f:
        for line in f:
            m = LINE.match(line)
            if m and m.group(1) in names:
                try:
                    v = float(m.group(2))
                except ValueError:
                    raise ValueError(f"{path}: {m.group(1)} is not a number: {m.group(2)!r}")
                if not math.isfinite(v):
                    raise ValueError(f"{path}: {m.group(1)} is not finite")
                found[m.group(1)] = v
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"{path}: missing " + ", ".join(missing))
    return found


def corner_tables(outdir, corner):
    sw_names = [f"t_settle_ns_c{c}" for c in CODES] + [f"overshoot_pct_c{c}" for c in CODES] + list(SUMMARY)
    ota_names = [f"pm_phi2_c{c}" for c in CODES] + [f"pm_phi1_c{c}" for c in CODES] + ["gain_db", "pm_min_deg", "i_ota_ua"]
    sw = figures(os.path.join(outdir, "spec", "sweep", corner, "command.log"), sw_names)
    ota = figures(os.path.join(outdir, "spec", "ota", corner, "run.log"), ota_names)
    return sw, ota


def window_line(sw, ota):
    """The calibration's window at this corner (tools/calstats.py window:
    the fastest code and the most codes above it within 15 % of its
    t_settle and inside 62-78 deg of phi2-loop margin)."""
    times = {c: sw[f"t_settle_ns_c{c}"] for c in CODES}
    pm = {c: ota[f"pm_phi2_c{c}"] for c in CODES}
    lo, hi = calstats.window(times, pm)
    return (f"Window of the calibration (the fastest code and the codes above it within "
            f"15 % of its t_settle, phi2-loop PM 62-78 deg): codes {lo}-{hi}.")


def page(outdir, run, corners):
    out = ["# Settling of the 0.5 V step at every trim code",
           "",
           "Written by `make sweep` (tools/sweep_table.py) from the sweep and ota",
           "benches; gs_ota and gs_rztrim as signoff/stage.toml gives them (extracted\n"
           "once drawn), the other blocks schematic. Run: " + run + ".",
           "",
           "The sweep bench (benches/sweep.py) holds each code fixed (no calibration)",
           "and gives the wake bench's 0.5 V step, phases and load: t_settle is phi2's",
           "rise to the last exit from +-0.1 % of 0.5 V about the final value (a 2 us",
           "phase), 150 ns where it does not settle inside the phase; the overshoot is",
           "the first peak beyond the final value, in % of 0.5 V (negative: it never",
           "crosses). PM: the ota bench's loop phase margins at that code, the phi2",
           "(amplifying) loop and the phi1 (reset, beta = 1) loop.",
           ""]
    for corner in corners:
        sw, ota = corner_tables(outdir, corner)
        best = int(sw["best_code"])
        out += [f"## {corner}", "",
                f"Fastest code {best}: {sw['t_best_ns']:.1f} ns, phi2-loop PM "
                f"{ota[f'pm_phi2_c{best}']:.1f} deg; slowest code {int(sw['worst_code'])}: "
                f"{sw['t_worst_ns']:.1f} ns; slowest / fastest {sw['slow_over_fast']:.2f}. "
                f"Periodic steady state: t_settle moves {sw['pss_dev_ns']:.2f} ns at most "
                f"from the period before. Stage current {sw['i_stage_ua']:.0f} uA; OTA DC gain "
                f"{ota['gain_db']:.1f} dB, least PM over codes and loops {ota['pm_min_deg']:.1f} deg.",
                "",
                window_line(sw, ota),
                "",
                "| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |",
                "|---:|---:|---:|---:|---:|"]
        for c in CODES:
            mark = " (fastest)" if c == best else ""
            out.append(f"| {c}{mark} | {sw[f't_settle_ns_c{c}']:.1f} | {sw[f'overshoot_pct_c{c}']:.2f} | "
                       f"{ota[f'pm_phi2_c{c}']:.1f} | {ota[f'pm_phi1_c{c}']:.1f} |")
        out.append("")
    return "\n".join(out)


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: sweep_table.py OUTDIR RUN [CORNER ...]")
    corners = argv[3:] or ["tt", "ss_cold", "ff_hot"]
    try:
        text = page(argv[1], argv[2], corners)
    except (OSError, ValueError) as e:
        print(f"sweep_table.py: {e}", file=sys.stderr)
        sys.exit(2)
    sys.stdout.write(text)


if __name__ == "__main__":
    main(sys.argv)
