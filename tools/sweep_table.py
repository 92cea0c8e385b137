#!/usr/bin/env python3
"""sweep_table.py: doc/sweep.md from the sweep and ota benches' logs.

Usage
  python3 tools/sweep_table.py OUTDIR RUN [CORNER ...]
          [--chain CHAINDIR RUN2 --wake2 tt=12,ss_cold=13,...]
    OUTDIR  the folder that `signoff sim ... --out OUTDIR` wrote (make sweep:
            build/sweep); the sweep bench's figures are read from
            OUTDIR/spec/sweep/CORNER/command.log, the ota bench's from
            OUTDIR/spec/ota/CORNER/run.log
    RUN     words that name the run (commit, command), printed in the page
    CORNER  default: tt ss_cold ff_hot
    --chain CHAINDIR RUN2  the chain sweep's run (signoff/chain.toml, bench
            chainsweep: stage 1 at each code with stage 2 running), its
            figures from CHAINDIR/spec/chainsweep/CORNER/command.log, and the
            words that name it; its table follows the stage alone's, at each
            corner that --wake2 names
    --wake2 CORNER=CODE,...  stage 1's calibrated code in the chained wake
            (wake2) at each corner, placed against the chain's window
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


CHAIN_SUMMARY = ("best_code", "t_best_ns", "window_lo", "window_hi", "worst_code",
                 "t_worst_ns", "pss_dev_ns", "code2", "i_chain_ua")


def chain_window(times, pm):
    """The chain's window: calstats.window (15 % and the phase-margin
    range, the margins being the stage's own loop's from the ota bench)."""
    return calstats.window(times, pm)


def parse_codes(spec):
    """'tt=12,ss_cold=13' -> {'tt': 12, 'ss_cold': 13}; ValueError on a
    malformed entry or a code outside 0-15."""
    out = {}
    for item in spec.split(","):
        name, sep, val = item.strip().partition("=")
        if not sep or not name:
            raise ValueError(f"--wake2: {item!r} is not CORNER=CODE")
        try:
            code = int(val)
        except ValueError:
            raise ValueError(f"--wake2: {item!r}: {val!r} is not a code")
        if code not in CODES:
            raise ValueError(f"--wake2: {item!r}: code outside 0-15")
        out[name] = code
    return out


def chain_section(outdir, chaindir, run2, wake2):
    """The chain's tables: per corner of wake2, stage 1's settling per
    code with stage 2 running beside the stage alone's, the chain's window
    and wake2's code against it."""
    names = [f"t_settle_ns_c{c}" for c in CODES] + [f"overshoot_pct_c{c}" for c in CODES] \
        + list(CHAIN_SUMMARY)
    out = ["# Stage 1 of two chained stages at every trim code",
           "",
           "Written by `make sweep` (tools/sweep_table.py) from the chain sweep bench",
           "(signoff/chain.toml, benches/chainsweep.py): stage 1 at each fixed code with",
           "no calibration, stage 2 sampling it in its phi2 and amplifying in its phi1",
           "at a fixed code of its own (the stage alone's noiseless wake code), as in",
           "the chained wake (benches/wake2.sp). Stage 1's step is read where stage 2",
           "samples it: t_settle from phi2's rise to the last exit from +-0.1 % of",
           "0.5 V before phi2e's fall (138 ns; 150 ns: not settled there), the final",
           "value where the 2 us phi2e falls. Alone: the stage alone's t_settle above",
           "(its step read until phi2 falls, its load 1 pF to vref through a switch).",
           "The window: the fastest code and the codes above it within 15 % of its",
           "t_settle (phi2-loop PM 62-78 deg from the ota bench). Run: " + run2 + ".",
           ""]
    for corner, code1 in wake2.items():
        ch = figures(os.path.join(chaindir, "spec", "chainsweep", corner, "command.log"), names)
        sw, ota = corner_tables(outdir, corner)
        times = {c: ch[f"t_settle_ns_c{c}"] for c in CODES}
        pm = {c: ota[f"pm_phi2_c{c}"] for c in CODES}
        lo, hi = chain_window(times, pm)
        alone = {c: sw[f"t_settle_ns_c{c}"] for c in CODES}
        alo, ahi = calstats.window(alone, pm)
        inside = "inside" if lo <= code1 <= hi else ("below" if code1 < lo else "above")
        best = int(ch["best_code"])
        out += [f"## {corner} (chain)", "",
                f"Fastest code in the chain {best}: {ch['t_best_ns']:.1f} ns (the stage "
                f"alone's fastest, {int(sw['best_code'])}: {sw['t_best_ns']:.1f} ns); stage 2 at code "
                f"{int(ch['code2'])}; the two stages draw {ch['i_chain_ua']:.0f} uA. Periodic "
                f"steady state: t_settle moves {ch['pss_dev_ns']:.2f} ns at most from the period before.",
                "",
                f"Window in the chain: codes {lo}-{hi} (alone: {alo}-{ahi}). Stage 1's "
                f"calibrated code in the chained wake, {code1}: {inside} the chain's window, "
                f"{times[code1]:.1f} ns here.",
                "",
                "| code | chain t_settle ns | chain overshoot % | alone t_settle ns | chain / alone |",
                "|---:|---:|---:|---:|---:|"]
        for c in CODES:
            mark = []
            if c == best:
                mark.append("fastest")
            if c == code1:
                mark.append("wake2")
            tag = f" ({', '.join(mark)})" if mark else ""
            out.append(f"| {c}{tag} | {times[c]:.1f} | {ch[f'overshoot_pct_c{c}']:.2f} | "
                       f"{alone[c]:.1f} | {times[c] / alone[c]:.2f} |")
        out.append("")
    return "\n".join(out)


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
    usage = "usage: sweep_table.py OUTDIR RUN [CORNER ...] [--chain CHAINDIR RUN2 --wake2 CORNER=CODE,...]"
    args = list(argv[1:])
    chain = wake2 = None
    if "--chain" in args:
        i = args.index("--chain")
        if len(args) < i + 3:
            sys.exit(usage)
        chain = args[i + 1:i + 3]
        del args[i:i + 3]
    if "--wake2" in args:
        i = args.index("--wake2")
        if len(args) < i + 2:
            sys.exit(usage)
        wake2 = args[i + 1]
        del args[i:i + 2]
    if len(args) < 2 or (chain is None) != (wake2 is None):
        sys.exit(usage)
    corners = args[2:] or ["tt", "ss_cold", "ff_hot"]
    try:
        text = page(args[0], args[1], corners)
        if chain:
            codes = parse_codes(wake2)
            missing = [c for c in codes if c not in corners]
            if missing:
                raise ValueError("--wake2 names corners the stage's sweep did not run: " + ", ".join(missing))
            text += "\n" + chain_section(args[0], chain[0], chain[1], codes)
    except (OSError, ValueError) as e:
        print(f"sweep_table.py: {e}", file=sys.stderr)
        sys.exit(2)
    sys.stdout.write(text)


if __name__ == "__main__":
    main(sys.argv)
