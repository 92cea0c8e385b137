#!/usr/bin/env python3
"""simlog.py: the records of `signoff sim` runs made outside CI, as tables in
doc/: the OTA's MST operating point per corner (make mst -> doc/mst.md), each
block's bench at the crossings (make crossings -> doc/crossings.md) and the
mismatch samples of the wake and loop benches (make mismatch ->
doc/mismatch.md).

`signoff sim` prints one line for each run of a bench:
    BENCH WHERE: name=value, name=value, ...
where WHERE is a corner, or a corner and "sample N"; a run that failed prints
    BENCH WHERE: the reason
instead. Lines of other forms ("row ...", "Not a sign-off ...") are skipped.

Usage
  python3 tools/simlog.py mst LOG... --out doc/mst.md [--run TEXT] [--wake LOG...]
                    [--fastest CORNER=N,...]
  python3 tools/simlog.py crossings LOG... --out doc/crossings.md [--run TEXT]
  python3 tools/simlog.py mismatch OUTDIR... --out doc/mismatch.md [--run TEXT]
(mismatch reads the run folders of `signoff sim ... --samples N --out
OUTDIR`: signoff prints one summary line for all samples, so each sample's
figures come from its own log, OUTDIR/spec/BENCH/CORNER_sample_N/)
Exit status 0 when the table was written and every run in the logs gave its
figures; 1 when the table was written but a run failed (recorded as failed in
the table, never dropped); 2 with "simlog.py: error: ..." and no table when a
log holds no run of the benches the table needs, or a figure it needs is
garbled.
"""
import argparse
import math
import re
import sys

RUN = re.compile(r"^(?P<bench>[a-z_][a-z0-9_]*) (?P<where>[a-z0-9_]+(?: sample \d+)?): (?P<rest>.*)$")
PAIR = re.compile(r"^(?P<k>[A-Za-z_][\w.]*)=(?P<v>\S+)$")
MORE = re.compile(r"^(\S+=\S+) and (\d+) more$")


class LogError(Exception):
    """A log that can't give the table."""


def parse(text):
    """Records of a `signoff sim` output: a list of dicts with bench,
    corner, sample (None or an int), figures ({name: float}, empty for a
    failed run), unset (the names the tool printed as "none": a measure that
    found no instant, such as a band's upper edge that the output never
    crosses; never a figure) and error (None, or the reason a run failed)."""
    out = []
    for line in text.splitlines():
        m = RUN.match(line.strip())
        if not m or m.group("bench") == "row":
            continue
        where = m.group("where").split(" sample ")
        corner = where[0]
        sample = int(where[1]) if len(where) > 1 else None
        rest = m.group("rest")
        parts = [p.strip() for p in rest.split(",")]
        more = MORE.match(parts[-1]) if parts else None
        if more:
            # the tool shortens a long line: "..., k=v and 7 more"
            parts[-1] = more.group(1)
        pairs = [PAIR.match(p) for p in parts]
        rec = {"bench": m.group("bench"), "corner": corner, "sample": sample,
               "figures": {}, "unset": [], "more": int(more.group(2)) if more else 0,
               "error": None}
        if parts and all(pairs):
            for p in pairs:
                if p.group("v") == "none":
                    rec["unset"].append(p.group("k"))
                    continue
                try:
                    v = float(p.group("v"))
                except ValueError:
                    raise LogError(f"{m.group('bench')} {m.group('where')}: "
                                   f"{p.group('k')}: not a number: {p.group('v')!r}")
                rec["figures"][p.group("k")] = v
        else:
            rec["error"] = rest.strip()
        out.append(rec)
    return out


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE_DIR = re.compile(r"^(?P<corner>[a-z0-9_]+?)_sample_(?P<n>\d+)$")


def sample_runs(outdir, benches=("wake", "loop")):
    """Records of each mismatch sample's run in a `signoff sim --samples N
    --out OUTDIR` folder: OUTDIR/spec/BENCH/CORNER_sample_N/ holds run.log
    (a deck) or command.log (a command bench), whose 'name = number' lines
    are the run's figures. A run that printed none is recorded as failed,
    with its log's last line."""
    import os
    recs = []
    spec = os.path.join(outdir, "spec")
    if not os.path.isdir(spec):
        raise LogError(f"{outdir}: no spec folder (not a signoff sim output)")
    for bench in benches:
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        for name in sorted(os.listdir(bdir)):
            m = SAMPLE_DIR.match(name)
            if not m:
                continue
            rec = {"bench": bench, "corner": m.group("corner"), "sample": int(m.group("n")),
                   "figures": {}, "error": None}
            log = None
            for f in ("command.log", "run.log"):
                if os.path.isfile(os.path.join(bdir, name, f)):
                    log = os.path.join(bdir, name, f)
                    break
            if log is None:
                rec["error"] = "no log"
                recs.append(rec)
                continue
            lines = open(log, encoding="utf-8", errors="replace").read().splitlines()
            for ln in lines:
                fm = FIGURE_LINE.match(ln)
                if fm:
                    try:
                        v = float(fm.group(2))
                    except ValueError:
                        continue
                    if math.isfinite(v):
                        rec["figures"][fm.group(1)] = v
            if "code" not in rec["figures"]:
                last = [ln.strip() for ln in lines if ln.strip()]
                rec["error"] = "no figures: " + (last[-1] if last else "empty log")
                rec["figures"] = {}
            recs.append(rec)
    return sorted(recs, key=lambda r: (r["corner"], r["sample"], r["bench"]))


def read_logs(paths):
    recs = []
    for p in paths:
        try:
            with open(p, encoding="utf-8") as fh:
                recs += parse(fh.read())
        except OSError as exc:
            raise LogError(f"cannot read {p}: {exc.strerror}")
    return recs


def fmt(v, digits=4):
    if v is None:
        return "-"
    if v == int(v) and abs(v) < 1e6:
        return str(int(v))
    return f"{v:.{digits}g}"


# ---- mst ------------------------------------------------------------------

SPARE = 2           # codes that must stay spare at each end of the span


def span_verdict(code):
    """Inside the span with SPARE codes spare at each end, or how it misses."""
    if code < 0 or code > 15:
        return "outside the span"
    if code < SPARE or code > 15 - SPARE:
        return f"inside, fewer than {SPARE} codes spare"
    return f"inside, {SPARE} codes spare"


def fastest_verdict(code, fastest):
    """The MST code against make sweep's fastest code: within SPARE codes,
    or by how much it misses (signed: MST code - fastest)."""
    if fastest is None:
        return "no sweep given"
    d = code - fastest
    if abs(d) <= SPARE:
        return f"within {SPARE} codes ({d:+.1f})"
    return f"misses by {d:+.1f} codes"


def parse_codes(text):
    """'tt=10,ss_cold=11' -> {'tt': 10, ...}; a garbled entry fails."""
    out = {}
    for item in filter(None, (x.strip() for x in (text or "").split(","))):
        m = re.fullmatch(r"(\w+)=(\d+)", item)
        if not m or int(m.group(2)) > 15:
            raise LogError(f"fastest code {item!r} is not CORNER=N with 0 <= N <= 15")
        out[m.group(1)] = int(m.group(2))
    return out


MST_NEED = ("rz_mst_ohm", "cc_mst_pf", "rz_c0_ohm", "rz_c15_ohm", "rz_mst_code",
            "rz_cancel_code", "rz_net_ohm", "rz_net_at_lower_end", "pm_network_deg",
            "gm2_ms", "h7", "h7_ac", "f", "cl_pf")


def mst_table(recs, wake_recs=(), fastest=None):
    """The page's table: one row a corner. fastest: {corner: make sweep's
    fastest code}, the code that the MST code is judged against."""
    fastest = fastest or {}
    rows = [r for r in recs if r["bench"] == "mstop"]
    if not rows:
        raise LogError("no run of the mstop bench in the logs")
    wake_code = {r["corner"]: r["figures"].get("code")
                 for r in wake_recs if r["bench"] == "wake" and r["sample"] is None
                 and not r["error"] and "code" in r["figures"]}
    lines = [
        "| Corner | Rz MST (24) (ohm) | Cc, gs_ota's (pF) | MST code | Sweep's fastest code | MST against fastest "
        "| Rz (25a) code | Network's own fastest Rz (ohm) | Network PM at Rz MST (deg) "
        "| gm2 = gm6 + gm7 h7 (mS) | h7: model / ac | Span code 0 .. 15 (ohm) | In the span "
        "| Network PM at code 8 (deg) | Wake's code | f | cl (pF) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        f = r["figures"]
        if r["error"]:
            lines.append(f"| {r['corner']} | failed: {r['error']} |" + " |" * 16)
            continue
        missing = [k for k in MST_NEED if k not in f]
        if missing:
            raise LogError(f"mstop {r['corner']}: missing " + ", ".join(missing))
        code = f["rz_mst_code"]
        wc = wake_code.get(r["corner"])
        fc = fastest.get(r["corner"])
        net = f"{f['rz_net_ohm']:.0f}" + (" (its search's lower end)" if f["rz_net_at_lower_end"] else "")
        lines.append(
            f"| {r['corner']} | {f['rz_mst_ohm']:.0f} | {f['cc_mst_pf']:.3f} | {code:.2f} "
            f"| {fc if fc is not None else '-'} | {fastest_verdict(code, fc)} "
            f"| {f['rz_cancel_code']:.2f} | {net} | {f['pm_network_deg']:.1f} "
            f"| {f['gm2_ms']:.3f} | {f['h7']:.3f} / {f['h7_ac']:.3f} "
            f"| {f['rz_c0_ohm']:.0f} .. {f['rz_c15_ohm']:.0f} | {span_verdict(code)} "
            f"| {fmt(f.get('pm_net_c8_deg'), 3) if 'pm_net_c8_deg' in f else '-'} "
            f"| {fmt(wc) if wc is not None else 'not run'} | {f['f']:.4f} | {f['cl_pf']:.3f} |")
    return lines


# ---- crossings ----------------------------------------------------------

def row_lines(text):
    """The sign-off's verdict on each row, as it printed them ('row ...')."""
    return [l.strip() for l in text.splitlines() if l.startswith("row ")]


def landing_lines(recs, windows):
    """Where the wake's search lands at each corner given a window of codes
    (make sweep's fastest code and the codes above it that stay good), and
    the model's noiseless landing there where the model bench ran. Returns
    (lines, misses): a wake code outside its window, or a corner with a
    window but no wake code (not run, failed, or no code printed), is a
    miss; the model's landing is reported, its row judged by the sign-off."""
    lines, misses = [], 0
    for c, (lo, hi) in windows.items():
        wake = [r for r in recs if r["bench"] == "wake" and r["corner"] == c and r["sample"] is None]
        model = [r for r in recs if r["bench"] == "model" and r["corner"] == c and r["sample"] is None]
        text = f"- {c}: window {lo}-{hi}; "
        w = wake[0] if wake else None
        if w is None or w["error"] or "code" not in w["figures"]:
            misses += 1
            why = "not run" if w is None else (w["error"] or "no code printed")
            text += f"wake: no code ({why}): MISSED"
        else:
            k = int(round(w["figures"]["code"]))
            ok = lo <= k <= hi
            misses += not ok
            text += f"wake code {k}, " + ("in the window" if ok else "outside the window: MISSED")
            if "t_settle_ns" in w["figures"]:
                text += f", t_settle {fmt(w['figures']['t_settle_ns'], 4)} ns"
        m = model[0] if model else None
        if m is not None:
            f = m["figures"]
            if m["error"]:
                text += f"; model: failed ({m['error']})"
            elif "model_code" in f:
                text += f"; model code {int(round(f['model_code']))}"
                if "landing_off_codes" in f:
                    text += f" (landing {fmt(f['landing_off_codes'], 3)} codes off its own wake's)"
            else:
                text += "; model: its code not in the printed line"
        lines.append(text)
    return lines, misses


def crossings_table(recs, rows=(), windows=None):
    if not recs:
        raise LogError("no bench run in the logs")
    lines = []
    benches = []
    for r in recs:
        if r["bench"] not in benches:
            benches.append(r["bench"])
    for b in benches:
        lines += ["", f"### {b}", "", "| Corner | Figures |", "|---|---|"]
        for r in (r for r in recs if r["bench"] == b):
            where = r["corner"] + (f" sample {r['sample']}" if r["sample"] is not None else "")
            if r["error"]:
                lines.append(f"| {where} | FAILED: {r['error']} |")
            else:
                lines.append(f"| {where} | " + ", ".join(
                    [f"{k} = {fmt(v, 5)}" for k, v in r["figures"].items()]
                    + [f"{k} = none" for k in r.get("unset", [])]
                    + ([f"and {r['more']} more (in the run's own log)"] if r.get("more") else [])) + " |")
    if rows:
        lines += ["", "### Rows at these corners, as the sign-off tool judged them", ""]
        lines += [f"- {r}" for r in rows]
    if windows:
        land, misses = landing_lines(recs, windows)
        lines += ["", "### The wake's code against each corner's window", "",
                  "The window: make sweep's fastest code at the corner and the codes above it "
                  "that stay within 15 % of its t_settle and inside 62-78 deg "
                  "(doc/sweep_crossings.md); passed to make crossings as XWINDOWS.", ""]
        lines += land
        lines += ["", f"Outside the window or without a code: {misses} of {len(windows)}"]
    return lines


# ---- mismatch -------------------------------------------------------------

MISMATCH = (("wake", "code"), ("wake", "err_pct"), ("wake", "t_settle_ns"),
            ("wake", "offset_mv"), ("loop", "code"), ("loop", "pm_deg"))


def mismatch_table(recs):
    rows = [r for r in recs if r["bench"] in ("wake", "loop") and r["sample"] is not None]
    if not rows:
        raise LogError("no sample of the wake or loop bench in the logs")
    corners = []
    for r in rows:
        if r["corner"] not in corners:
            corners.append(r["corner"])
    lines = []
    for c in corners:
        samples = sorted({r["sample"] for r in rows if r["corner"] == c})
        got = {(r["bench"], r["sample"]): r for r in rows if r["corner"] == c}
        head = "| Sample | " + " | ".join(f"{b} {k}" for b, k in MISMATCH) + " |"
        lines += ["", f"### {c}", "", head, "|" + "---|" * (len(MISMATCH) + 1)]
        cols = {bk: [] for bk in MISMATCH}
        for s in samples:
            cells = []
            for b, k in MISMATCH:
                r = got.get((b, s))
                if r is None:
                    cells.append("not run")
                elif r["error"]:
                    cells.append("FAILED")
                elif k not in r["figures"]:
                    cells.append("missing")
                else:
                    cols[(b, k)].append(r["figures"][k])
                    cells.append(fmt(r["figures"][k], 5))
            lines.append(f"| {s} | " + " | ".join(cells) + " |")
        for name, fn in (("min", min), ("max", max), ("mean", lambda v: sum(v) / len(v))):
            lines.append(f"| {name} | " + " | ".join(
                fmt(fn(cols[bk]), 5) if cols[bk] else "-" for bk in MISMATCH) + " |")
        fails = [f"{b} sample {s}: {got[(b, s)]['error']}" for s in samples for b in ("wake", "loop")
                 if (b, s) in got and got[(b, s)]["error"]]
        if fails:
            lines += ["", "Failed runs:"] + [f"- {f}" for f in fails]
    return lines


NOISY = ("code", "t_settle_ns", "err_pct", "pm_deg", "noise_check_ratio", "noise_seed")


def parse_windows(text):
    """'tt=10-14,ss_cold=11-15' -> {'tt': (10, 14), ...}; a garbled entry
    fails."""
    out = {}
    for item in filter(None, (x.strip() for x in (text or "").split(","))):
        m = re.fullmatch(r"(\w+)=(\d+)-(\d+)", item)
        if not m or int(m.group(2)) > int(m.group(3)) or int(m.group(3)) > 15:
            raise LogError(f"window {item!r} is not CORNER=LO-HI with 0 <= LO <= HI <= 15")
        out[m.group(1)] = (int(m.group(2)), int(m.group(3)))
    return out


def noisy_table(recs, windows=None):
    """The noisy wake's samples per corner: each sample's figures, the
    codes' histogram, and where a window is given, the share of samples
    whose code lies in it with its binomial standard error."""
    rows = [r for r in recs if r["bench"] == "wakenoise" and r["sample"] is not None]
    if not rows:
        raise LogError("no sample of the wakenoise bench in the logs")
    windows = windows or {}
    lines = []
    for c in sorted({r["corner"] for r in rows}):
        got = sorted((r for r in rows if r["corner"] == c), key=lambda r: r["sample"])
        lines += ["", f"### {c}", "", "| Sample | " + " | ".join(NOISY) + " |",
                  "|" + "---|" * (len(NOISY) + 1)]
        codes, pms = [], []
        for r in got:
            if r["error"]:
                lines.append(f"| {r['sample']} | " + " | ".join(["FAILED"] * len(NOISY)) + " |")
                continue
            cells = [fmt(r["figures"][k], 5) if k in r["figures"] else "missing" for k in NOISY]
            lines.append(f"| {r['sample']} | " + " | ".join(cells) + " |")
            if "code" in r["figures"]:
                codes.append(int(round(r["figures"]["code"])))
            if "pm_deg" in r["figures"]:
                pms.append(r["figures"]["pm_deg"])
        hist = {k: codes.count(k) for k in sorted(set(codes))}
        lines += ["", "Codes: " + (", ".join(f"{k}: {n}" for k, n in hist.items()) or "none")]
        if pms:
            out = [p for p in pms if not 62 <= p <= 78]
            lines.append(f"Loop margin {min(pms):.2f} .. {max(pms):.2f} deg; outside 62-78 deg: "
                         f"{len(out)} of {len(pms)}")
        if c in windows and codes:
            lo, hi = windows[c]
            n_in = sum(lo <= k <= hi for k in codes)
            p = n_in / len(codes)
            se = math.sqrt(p * (1 - p) / len(codes))
            lines.append(f"In the window {lo}-{hi}: {n_in} of {len(codes)} ({100 * p:.0f} %, "
                         f"binomial standard error {100 * se:.0f} %)")
        fails = [f"sample {r['sample']}: {r['error']}" for r in got if r["error"]]
        if fails:
            lines += ["", "Failed runs:"] + [f"- {f}" for f in fails]
    return lines


HEADS = {
    "mst": """# The OTA's MST Rz against the sweep's fastest code

Written by `make mst` (tools/simlog.py) from the mstop bench
(benches/mstop.py) at the sign-off corners (signoff/stage.toml) and at the
crossings (crossings/crossings.toml), each run as `signoff sim CONFIG mstop
--corner C --schematic` (schematic: the bench probes devices). For each
corner: gs_ota's operating point inside the stage in phi2 (code 8, out at
its DC rest) in tools/mst.py's Miller-resistance model with the class-AB
second stage (Yang, "Design Considerations for Fast-Settling Operational
Amplifiers", Sections 2.3 and 3.2; XM7 driven from n1 through XCB above
g7's corner: gm2 = gm6 + gm7 h7, h7 = XCB/(XCB + C_g7), and XCB in series
with C_g7 on n1), at gs_ota's own Cc (0.45 pF, probed), Rz solved alone
from Yang's (24) for D = 0.001 at the loop's feedback factor f. MST code:
where that Rz falls among the trim bank's 16 codes at the same corner (a
fractional code, linear between codes, beyond an end by the end step),
judged against make sweep's fastest code of the 0.5 V step (doc/sweep.md,
doc/sweep_crossings.md): within two codes, or by how much it misses. Beside
it: the code of the Rz that Yang's (25a) (the zero on the first
non-dominant pole) would need at that Cc; the Rz at which tools/mst.py's
full small-signal network (Yang's Fig. 6(a) with Rz, Cc and the g7 node)
settles fastest, and that network's phase margin at the MST Rz; the
divider h7 from the model and as the deck measures it at 20 MHz; the
network's phase margin at code 8's Rz (the ota bench's pm_phi2_c8 reads the
transistor loop at the same code: doc/sweep.md). f and cl:
the feedback factor and the load of the stage's phi2 network, measured in
the same deck (benches/mstop.cir). The wake's code is the code that
calibration chose in a wake run at that corner, where a log of one was
given (make crossings; make sim), else 'not run'.
""",
    "crossings": """# Each block's bench at the crossings

Written by `make crossings` (tools/simlog.py): each block's shortest bench
(ota, bias, tgate, comp, rztrim, strobe, pd) and the wake, loop and model benches,
once each, at the crossings of the specification's ranges, from
crossings/crossings.toml (the stage's configuration with four corners added):
  x_ss_hot   ss, 1.7 V, 85 C, res and cap high (slow and hot)
  x_ff_lowv  ff, 1.7 V, 85 C, res and cap low (fast and hot at low supply)
  x_ss_rclo  ss, 1.7 V, -40 C, res and cap low (passives against transistors)
  x_ff_rchi  ff, 1.9 V, 85 C, res and cap high (passives against transistors)
gs_ota and gs_rztrim as crossings/crossings.toml gives them (extracted once
drawn), the other blocks schematic with junction areas and estimated wire
loads (the run line below says which). Every figure that each bench printed
is listed (where the tool shortened a line, how many it left out); a run that failed is listed with its
reason. Rows: the sign-off rows of those benches, judged at these corners,
are in the log (build/crossings/crossings.log) and summarised below the
tables by `make crossings`.
""",
    "mismatch": """# Mismatch samples of the wake and loop benches

Written by `make mismatch` (tools/simlog.py): `signoff sim signoff/stage.toml
wake loop --corner C --samples N` at tt and ss_cold, fixed seeds (the sign-off
tool's), gs_ota and gs_rztrim as signoff/stage.toml gives them (extracted once
drawn), the rest schematic (the run line below says which). Per sample: the code that calibration chose and the
figures of the wake (err_pct, t_settle_ns, offset_mv) and of the loop bench
(its own calibration's code and pm_deg), read from each sample's own log in
build/mismatch/CORNER/spec/BENCH/CORNER_sample_N/ (the sign-off tool prints
one summary line for all samples). The wake and the loop bench each
calibrate in their own run, with the same sample's mismatch. The sign-off
tool takes 0 or at least 2 samples.
""",
    "noisemismatch": """# Noisy wakes over mismatch samples

Written by `make mismatch NOISE=1` (tools/simlog.py): `signoff sim
signoff/stage.toml wakenoise --corner C --samples N` at tt and ss_cold, fixed
seeds (the sign-off tool's mismatch seed; each sample's noise seed follows
from it, benches/wakenoise.py). Each sample is one wake with the circuit's
noise injected as seeded sources sized from .noise at the corner (the OTA
network's noise at the OTA's input, held flat above 50 MHz and cut above 200
MHz; the held caps' kT/C and the comparator's input noise as one step on h
per decision), through calibration; the first sample after it is read
noiselessly at the code the noisy calibration chose (t_settle_ns, err_pct),
and pm_deg is the loop bench's network at that code (benches/loopcode.cir).
noise_check_ratio: the injected source's t - h noise in the phi2 network
over .noise's (the bench fails outside 0.8-1.25). Estimates: ngspice's
devices are silent in transient, and these sources stand in for them.
""",
}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="simlog.py", description=__doc__.split("\n\n")[0])
    ap.add_argument("table", choices=("mst", "crossings", "mismatch", "noisemismatch"))
    ap.add_argument("logs", nargs="+")
    ap.add_argument("--out", required=True)
    ap.add_argument("--run", default="", help="what made the logs, for the page")
    ap.add_argument("--wake", nargs="*", default=[], help="logs of wake runs (mst: the wake's code)")
    ap.add_argument("--window", default="", help="noisemismatch, crossings: CORNER=LO-HI,... the window of codes")
    ap.add_argument("--fastest", default="", help="mst: CORNER=N,... make sweep's fastest code")
    args = ap.parse_args(argv)
    try:
        if args.table in ("mismatch", "noisemismatch"):
            recs = []
            benches = ("wakenoise",) if args.table == "noisemismatch" else ("wake", "loop")
            for d in args.logs:
                recs += sample_runs(d, benches)
        else:
            recs = read_logs(args.logs)
        if args.table == "mst":
            body = mst_table(recs, read_logs(args.wake), parse_codes(args.fastest))
        elif args.table == "crossings":
            text = ""
            for p in args.logs:
                text += open(p, encoding="utf-8").read()
            windows = parse_windows(args.window)
            body = crossings_table(recs, row_lines(text), windows)
            misses = landing_lines(recs, windows)[1] if windows else 0
        elif args.table == "noisemismatch":
            body = noisy_table(recs, parse_windows(args.window))
        else:
            body = mismatch_table(recs)
        head = HEADS[args.table]
    except (LogError, OSError) as exc:
        print(f"simlog.py: error: {exc}", file=sys.stderr)
        return 2
    text = head + (f"\nRun: {args.run}\n" if args.run else "") + "\n" + "\n".join(body) + "\n"
    with open(args.out, "w", encoding="utf-8") as fh:
        fh.write(text)
    failed = [r for r in recs if r["error"]]
    if failed:
        print(f"simlog.py: {len(failed)} run(s) failed; recorded in {args.out}", file=sys.stderr)
        return 1
    if args.table == "crossings" and misses:
        print(f"simlog.py: {misses} corner(s) without a wake code in the window; recorded in {args.out}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
