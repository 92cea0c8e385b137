#!/usr/bin/env python3
"""Calibration statistics of the stage: where its wakes land, over dies and
over wakes, from the real-number model's decision (rtl/gs_stage_model.sv
with its table of the transistor stage's t - h per code, the comparator's
residual offset of a die and a fresh noise draw per decision) around the
same rtl/gs_cal.sv, in Icarus (benches/model_cal_tb.sv, WAVE = 0).

Used two ways:
  - by the model bench (benches/model.py): run_dies() over a few hundred
    wakes at its corner, for the row cal_vs_best (cal_over_best_pct, the
    90th percentile);
  - by `make calstats`: `python3 tools/calstats.py RUNDIR... --out doc/calstats.md
    --png doc/calstats.png --run "..."`, each RUNDIR a model bench's run at one
    corner (its model/model_params.txt and its printed figures in
    model/figures.txt), 1000 wakes of each of 30 dies per corner, for each
    split of gs_cal's decision counts; it writes the page and one PNG.

Sigmas:
  sigma_dec_mv  the decision's noise on t - h, per decision, per corner: the
                model bench's own figure stat_sigma_dec_mv (benches/
                decbudget.py at that corner: .noise of the phi2 network
                weighted for t and h of one phase, kT/C of Ct and Ch, and
                gs_comp's input-referred noise; an estimate); SIGMA_DEC_MV
                is used only by callers that give no corner's figure
  SIGMA_VOS_MV  the comparator's residual offset per die (a constant, with
                its source in SIGMA_VOS_SOURCE)

The window of good codes at a corner: [fastest, fastest + k], k the most
codes above the fastest (each of them, in turn) whose t_settle stays within
15 % of the fastest's and whose phase margin stays inside 62-78 deg.
"""
import argparse
import math
import os
import random
import re
import subprocess
import sys

CODES = range(16)
SIGMA_DEC_MV = 0.65
SIGMA_DEC_SOURCE = "the model bench's stat_sigma_dec_mv at each corner (benches/decbudget.py: .noise of the phi2 network for t and h of one phase, kT/C of Ct and Ch, gs_comp's input noise; an estimate)"
SIGMA_VOS_MV = 0.309
SIGMA_VOS_SOURCE = "0.309 mV (gs_comp with its auto-zeroed preamplifier and its RC firing delay at tt: the comp bench over 16 fixed-seed mismatch samples, the t and h switches' charge included; design note 98; 0.268 mV with the firing delay before, 0.995 mV for the StrongARM alone)"
WINDOW_SLOWER = 0.15           # the window: within 15 % of the fastest's t_settle
PM_RANGE = (62.0, 78.0)        # ... and the phase margin inside the row's range
SEED = 20260101                # the dies' offsets; each die's noise seed follows
STAT_DIES, STAT_WAKES = 30, 1000
ND_DEFAULT = (3, 5, 5, 5)      # gs_cal's decisions per bit 3..0, where it counts them
ND_SPLITS = [(3, 5, 5, 5), (2, 4, 6, 6), (4, 4, 5, 5)]
NB_ND = 10                     # gs_cal's wait where it counts decisions
DEC_KEYS = ("vos_die_mv", "sigma_dec_mv", "dec_seed")


# ---------------------------------------------------------------- measurements

def die_offsets(n, sigma_mv, seed=SEED):
    """n dies' comparator offsets (mV), Gaussian of sigma sigma_mv, from a
    fixed seed."""
    if n < 1 or not sigma_mv >= 0:
        raise ValueError(f"{n} dies of sigma {sigma_mv!r} mV")
    rng = random.Random(seed)
    return [rng.gauss(0.0, sigma_mv) for _ in range(n)]


def die_params(base, vos_mv, sigma_dec_mv, seed):
    """The model's parameter file `base` with its decision keys (DEC_KEYS)
    set for one die: every earlier line of those keys is dropped."""
    keep = [ln for ln in base.splitlines()
            if not (ln.split() and ln.split()[0] in DEC_KEYS)]
    return "\n".join(keep + [f"vos_die_mv {vos_mv:.6f}", f"sigma_dec_mv {sigma_dec_mv:.6f}",
                             f"dec_seed {int(seed)}"]) + "\n"


def read_wake_codes(text, n):
    """The driver's 'wake K code C' lines: the n codes in order. Raises
    ValueError for a missing, repeated or garbled wake or a code outside
    0-15."""
    codes = {}
    for line in text.splitlines():
        if not line.startswith("wake "):
            continue
        m = re.fullmatch(r"wake (\d+) code (\d+)\s*", line)
        if not m:
            raise ValueError(f"garbled wake line: {line!r}")
        k, c = int(m.group(1)), int(m.group(2))
        if k in codes or c not in CODES:
            raise ValueError(f"wake line {line!r}: repeated wake or code outside 0-15")
        codes[k] = c
    if sorted(codes) != list(range(n)):
        raise ValueError(f"{len(codes)} of {n} wakes printed a code")
    return [codes[k] for k in range(n)]


def percentile(xs, q):
    """The q-th percentile (0 < q <= 100) of xs by nearest rank: the
    ceil(q/100 n)-th smallest. Raises ValueError for no value, a value that
    is not finite or q outside."""
    if not xs:
        raise ValueError("no values for a percentile")
    if not 0 < q <= 100:
        raise ValueError(f"percentile {q!r} outside (0, 100]")
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in xs):
        raise ValueError("a value for the percentile is not a finite number")
    s = sorted(xs)
    return s[max(1, math.ceil(q / 100.0 * len(s))) - 1]


def fastest(times):
    """The fastest code of {code: t_settle_ns} (the lower code on a tie)."""
    if sorted(times) != list(CODES):
        raise ValueError("settling times are not given for every code 0-15")
    if not all(math.isfinite(t) and t > 0 for t in times.values()):
        raise ValueError("a settling time is not a positive number")
    return min(CODES, key=lambda c: (times[c], c))


def window(times, pm):
    """The window of good codes: (lo, hi) = (fastest, fastest + k), k the
    most codes above the fastest, each of them in turn, whose t_settle is
    within WINDOW_SLOWER of the fastest's and whose phase margin pm[c] lies
    inside PM_RANGE. times, pm: {code: value}. The fastest itself need not
    meet the margin (it is the window's anchor)."""
    best = fastest(times)
    if sorted(pm) != list(CODES) or not all(math.isfinite(p) for p in pm.values()):
        raise ValueError("phase margins are not given for every code 0-15")
    hi = best
    while hi + 1 in times and times[hi + 1] <= times[best] * (1 + WINDOW_SLOWER) \
            and PM_RANGE[0] <= pm[hi + 1] <= PM_RANGE[1]:
        hi += 1
    return best, hi


def over_best_pct(times, code):
    """t_settle at code over the least of the 16, minus 1, in %."""
    tb = times[fastest(times)]
    return (times[code] / tb - 1.0) * 100.0


def two_pole_pm_deg(zeta):
    """The phase margin of the two-pole loop whose closed-loop damping is
    zeta: atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))."""
    if not zeta > 0:
        raise ValueError(f"damping {zeta!r} is not positive")
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def histogram(codes):
    """{code: count} over 0-15."""
    h = {c: 0 for c in CODES}
    for c in codes:
        if c not in h:
            raise ValueError(f"code {c!r} outside 0-15")
        h[c] += 1
    return h


# ---------------------------------------------------------------- running

def gs_cal_counts(root):
    """True when rtl/gs_cal.sv has the decision counts ND3 .. ND0 as
    parameters."""
    text = open(os.path.join(root, "rtl", "gs_cal.sv")).read()
    return all(re.search(rf"\bparameter\b[^;]*\bND{i}\b|\bND{i}\s*=", text) for i in range(4))


def build_driver(root, d, wakes, nd=None, nb=None):
    """benches/model_cal_tb.sv with the model (WAVE = 0) and gs_cal, for
    `wakes` wakes a run; nd (ND3..ND0) and nb only where gs_cal counts
    decisions. Returns the executable's path."""
    d = os.path.abspath(d)
    os.makedirs(d, exist_ok=True)
    exe = os.path.join(d, "cal_stats.vvp")
    cmd = ["iverilog", "-g2012", "-o", exe, "-s", "model_cal_tb",
           f"-Pmodel_cal_tb.WAKES={wakes}", "-Pmodel_cal_tb.WAVE=0"]
    if nd is not None:
        if not gs_cal_counts(root):
            raise RuntimeError("rtl/gs_cal.sv has no ND3 .. ND0 parameters")
        cmd += ["-DGS_CAL_ND"] + [f"-Pmodel_cal_tb.ND{3 - i}={n}" for i, n in enumerate(nd)]
    if nb is not None:
        cmd += [f"-Pmodel_cal_tb.NB={nb}"]
    cmd += [os.path.join(root, s) for s in
            ("benches/model_cal_tb.sv", "rtl/gs_stage_model.sv", "rtl/gs_cal.sv")]
    run = subprocess.run(cmd, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"iverilog (statistics driver): {(run.stdout + run.stderr).strip()}")
    return exe


def run_dies(root, d, base_params, offsets, wakes, sigma_dec_mv, seed=SEED, nd=None, nb=None):
    """Each die (its offset in offsets, mV) woken `wakes` times, its noise
    from seed + 1 + the die's index. Returns [[code per wake] per die]."""
    exe = build_driver(root, d, wakes, nd, nb)
    out = []
    for i, vos in enumerate(offsets):
        dd = os.path.join(d, f"die{i:02d}")
        os.makedirs(dd, exist_ok=True)
        with open(os.path.join(dd, "model_params.txt"), "w") as f:
            f.write(die_params(base_params, vos, sigma_dec_mv, seed + 1 + i))
        run = subprocess.run(["vvp", "-n", exe], cwd=dd, capture_output=True, text=True)
        log = run.stdout + run.stderr
        if run.returncode != 0 or re.search(r"FATAL|fatal|ERROR", log):
            with open(os.path.join(dd, "cal_stats.log"), "w") as f:
                f.write(log)
            raise RuntimeError(f"statistics driver, die {i}: failed; see {dd}/cal_stats.log")
        out.append(read_wake_codes(run.stdout, wakes))
    return out


# ---------------------------------------------------------------- make calstats

FIG = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """name = number lines of a model bench's figures file."""
    figs = {}
    with open(path) as f:
        for line in f:
            m = FIG.match(line)
            if m:
                try:
                    figs[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise ValueError(f"{path}: {line.strip()!r} is not a number")
    return figs


def per_code(figs, prefix, where):
    missing = [c for c in CODES if f"{prefix}{c}" not in figs]
    if missing:
        raise ValueError(f"{where}: no {prefix}N for codes " + ", ".join(map(str, missing)))
    return {c: figs[f"{prefix}{c}"] for c in CODES}


def read_sweep_md(path):
    """doc/sweep.md: {corner: ({code: t_settle_ns}, {code: PM phi2 deg})}
    for each corner whose table is whole."""
    out, corner, rows = {}, None, {}
    if not os.path.exists(path):
        return out
    for line in open(path):
        m = re.match(r"^## (\S+)\s*$", line)
        if m:
            corner, rows = m.group(1), {}
            continue
        m = re.match(r"^\|\s*(\d+)[^|]*\|\s*([-\d.]+)\s*\|\s*([-\d.]+)\s*\|\s*([-\d.]+)\s*\|", line)
        if corner and m:
            rows[int(m.group(1))] = (float(m.group(2)), float(m.group(4)))
            if sorted(rows) == list(CODES):
                out[corner] = ({c: rows[c][0] for c in CODES}, {c: rows[c][1] for c in CODES})
    return out


def corner_of(rundir):
    return os.path.basename(os.path.normpath(rundir))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rundirs", nargs="+", help="model bench runs, one folder a corner (named for it)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--png", required=True)
    ap.add_argument("--run", required=True, help="what made the run: commit, date, command")
    ap.add_argument("--sweep", action="append", default=None,
                    help="make sweep's pages (default doc/sweep.md and doc/sweep_crossings.md)")
    ap.add_argument("--dies", type=int, default=STAT_DIES)
    ap.add_argument("--wakes", type=int, default=STAT_WAKES)
    a = ap.parse_args(argv)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sweep = {}
    for page in a.sweep or ["doc/sweep.md", "doc/sweep_crossings.md"]:
        sweep.update(read_sweep_md(page))
    counts = gs_cal_counts(root)
    splits = ND_SPLITS if counts else [None]
    offsets = die_offsets(a.dies, SIGMA_VOS_MV)
    results = []
    for rd in a.rundirs:
        corner = corner_of(rd)
        figs = read_figures(os.path.join(rd, "model", "figures.txt"))
        base = open(os.path.join(rd, "model", "model_params.txt")).read()
        if corner in sweep:
            times, pm = sweep[corner]
            src = "make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there)"
        else:
            times = per_code(figs, "model_t_settle_ns_c", corner)
            pm = {c: two_pole_pm_deg(z) for c, z in per_code(figs, "fit_zeta_big_c", corner).items()}
            src = "the model's own settling per code; margin of the two-pole loop of its fitted 0.5 V damping"
        lo, hi = window(times, pm)
        for nd in splits:
            d = os.path.join(rd, "calstats", "nd" + ("".join(map(str, nd)) if nd else "1111"))
            if "stat_sigma_dec_mv" not in figs:
                raise ValueError(f"{rd}: figures.txt has no stat_sigma_dec_mv")
            codes = run_dies(root, d, base, offsets, a.wakes, figs["stat_sigma_dec_mv"],
                             nd=nd, nb=NB_ND if nd else None)
            flat = [c for die in codes for c in die]
            inw = sum(1 for c in flat if lo <= c <= hi) / len(flat)
            worst_die = min(sum(1 for c in die if lo <= c <= hi) / len(die) for die in codes)
            ob = [over_best_pct(times, c) for c in flat]
            results.append({"corner": corner, "nd": nd, "src": src, "lo": lo, "hi": hi,
                            "times": times, "hist": histogram(flat), "share": inw,
                            "worst_die": worst_die, "p50": percentile(ob, 50),
                            "p90": percentile(ob, 90), "p99": percentile(ob, 99),
                            "noiseless": int(figs.get("model_code", -1)),
                            "wake": int(figs.get("wake_code", -1)), "n": len(flat),
                            "sigma": figs["stat_sigma_dec_mv"]})
    write_page(a.out, a.png, a.run, results, counts, a.dies, a.wakes)


def write_page(out, png, run, results, counts, dies, wakes):
    lines = ["# Calibration statistics: where the wakes land", "",
             f"Written by tools/calstats.py (`make calstats`). Run: {run}.", "",
             "From the real-number model (rtl/gs_stage_model.sv, its parameters fitted by the "
             "model bench at each corner, gs_ota and gs_rztrim extracted, the rest schematic): "
             "the model's decision is dec = (tmh_mv(code) + vos_die_mv + n) > 0, tmh_mv the "
             "transistor stage's own t - h per code read through the wake's sequence "
             "(benches/model_decstage.cir), around rtl/gs_cal.sv in Icarus "
             f"(benches/model_cal_tb.sv, WAVE = 0). {dies} dies of {wakes} wakes per corner; "
             f"vos_die_mv per die: sigma {SIGMA_VOS_SOURCE}; n per decision: sigma "
             f"{SIGMA_DEC_SOURCE}; fixed seeds (tools/calstats.py SEED).", ""]
    if not counts:
        lines += ["gs_cal on this branch takes one decision per bit (no ND3 .. ND0 "
                  "parameters): only that scheme was run; the splits of counted decisions "
                  "were not.", ""]
    lines += ["Window: [fastest, fastest + k], k the most codes above the fastest whose "
              "t_settle stays within 15 % of the fastest's and whose phase margin stays "
              "inside 62-78 deg; its source per corner below. Over best: t_settle at the "
              "landed code over the fastest's, minus 1, in %, over all wakes.", "",
              "| corner | ND3..ND0 | window | in window % | worst die % | over best p50 / p90 / p99 % | noiseless model code | wake code | sigma_dec mV | t_settle source |",
              "|---|---|---|---:|---:|---|---:|---:|---:|---|"]
    for r in results:
        nd = ",".join(map(str, r["nd"])) if r["nd"] else "1,1,1,1"
        lines.append(f"| {r['corner']} | {nd} | {r['lo']}-{r['hi']} | {100 * r['share']:.1f} | "
                     f"{100 * r['worst_die']:.1f} | {r['p50']:.1f} / {r['p90']:.1f} / {r['p99']:.1f} | "
                     f"{r['noiseless']} | {r['wake']} | {r['sigma']:.3f} | {r['src']} |")
    lines += ["", "Landed codes (all wakes of all dies), count per code 0-15:", ""]
    for r in results:
        nd = ",".join(map(str, r["nd"])) if r["nd"] else "1,1,1,1"
        lines.append(f"- {r['corner']} (ND {nd}): " + " ".join(str(r["hist"][c]) for c in CODES))
    lines += ["", f"![landed codes per corner]({os.path.basename(png)})", ""]
    with open(out, "w") as f:
        f.write("\n".join(lines))
    plot(png, results, run)


def plot(png, results, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rs = [r for r in results if r["nd"] in (None, ND_DEFAULT)]
    n = len(rs)
    cols = min(4, n)
    rows = math.ceil(n / cols)
    fig, axs = plt.subplots(rows, cols, figsize=(3.0 * cols, 2.3 * rows), squeeze=False)
    for ax, r in zip([a for row in axs for a in row], rs):
        ax.axvspan(r["lo"] - 0.5, r["hi"] + 0.5, color="0.88", label="window")
        ax.bar(list(CODES), [r["hist"][c] / r["n"] * 100 for c in CODES], color="C0")
        if r["noiseless"] in CODES:
            ax.axvline(r["noiseless"], color="C3", ls="--", lw=1, label="noiseless model")
        if r["wake"] in CODES:
            ax.axvline(r["wake"], color="k", ls=":", lw=1, label="transistor wake")
        ax.set_title(f"{r['corner']}: {100 * r['share']:.0f} % in window", fontsize=8)
        ax.set_xticks(range(0, 16, 3))
        ax.tick_params(labelsize=7)
        ax.set_xlabel("landed code", fontsize=7)
        ax.set_ylabel("% of wakes", fontsize=7)
    axs[0][0].legend(fontsize=6, loc="upper left")
    for ax in [a for row in axs for a in row][n:]:
        ax.axis("off")
    import textwrap
    fig.suptitle("\n".join(textwrap.wrap(f"Model (tools/calstats.py): {run}", 40 * cols)), fontsize=6)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as e:
        sys.exit(f"calstats.py: {e}")
