#!/usr/bin/env python3
"""Logic bench (a sign-off command bench, no corners): gs_cal in Icarus.

(a) The reset test, benches/logic_reset_tb.sv, twice: on rtl/gs_cal.sv, and
    on a gate netlist of it that yosys maps here to the kit's sky130_fd_sc_hd
    cells (simulated with the kit's cell models, unit delays). Each prints
    unknown_outputs and reset_errors.
(b) The self-checking bench, benches/logic_tb.sv, gs_cal around the stage
    model rtl/gs_stage_model.sv, once for each of the model's parameter
    files tests/cases/logic_params_*.txt (damping spreads, a decision error, a bias
    at the wait's edge and one beyond it), with gs_cal's own wait and
    decision counts. Each prints failures, the calibrated code and the
    fastest code.
(c) The same bench with a noisy comparator (NOISY below): the model's
    decision reaches gs_cal flipped in 20 % of the compare periods (fixed
    seed), once with gs_cal's counts and once with even counts (4 4 4 4),
    where ties occur. Each must show at least one bit decided by its count
    against its last decision (count_over_last), and the even counts at
    least one tie, or it tested nothing.

Printed figures:
  unknown_outputs  unknown outputs of both reset runs, summed
  failures         failed checks of every run: the self-checking bench's
                   failures and the reset runs' reset_errors, summed; each
                   is listed above the figures
and per parameter file code_NAME, best_NAME (the calibrated and the fastest
code), for the reset runs checks_rtl and checks_gates, and for the noisy
runs code_NAME, best_NAME, flips_NAME, count_over_last_NAME and ties_NAME.

Compiles with iverilog -g2012 (no -march=native anywhere), one simulation at
a time, in $SIGNOFF_DIR. Exits non-zero, with the reason, when a compile or
a simulation fails, or its output lacks a figure: a check that can't run
fails.
"""
import glob
import os
import re
import subprocess
import sys

FIG = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LISTED = re.compile(r"^(FAIL|UNKNOWN|RESET)\b")


# the noisy-comparator runs: name, the model's parameter file, seed, and the
# bench's parameters (FLIP_PCT: % of decisions flipped; ND_OVR = 1 gives
# gs_cal the bench's counts)
NOISY = (
    ("noisy", "logic_params_spread_mid.txt", 101, {"FLIP_PCT": 20}),
    ("ties", "logic_params_spread_mid.txt", 102,
     {"FLIP_PCT": 20, "ND_OVR": 1, "ND3": 4, "ND2": 4, "ND1": 4, "ND0": 4}),
)


class BenchError(Exception):
    """A run did not finish, or its output lacks what the bench reads."""


def parse_figures(text, names, what):
    """{name: int} for each name, from lines 'name = N' (the last of each);
    raises BenchError naming what is missing or not a whole number >= 0."""
    found = {}
    for line in text.splitlines():
        m = FIG.match(line)
        if m and m.group(1) in names:
            found[m.group(1)] = m.group(2)
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"{what}: no {', '.join(missing)} in its output (the run did not finish)")
    out = {}
    for n in names:
        try:
            v = int(found[n])
        except ValueError:
            raise BenchError(f"{what}: {n} is not a whole number: {found[n]!r}")
        if v < 0:
            raise BenchError(f"{what}: {n} is negative: {v}")
        out[n] = v
    return out


def listed(text):
    """The lines that list each failed check (FAIL, UNKNOWN, RESET)."""
    return [l.strip() for l in text.splitlines() if LISTED.match(l.strip())]


def parse_reset(text, what):
    """The reset test's figures. It must have checked something and seen a
    calibration finish (ready), or it tested nothing."""
    fig = parse_figures(text, ("checks", "ready_seen", "unknown_outputs", "reset_errors"), what)
    if fig["checks"] == 0:
        raise BenchError(f"{what}: no output was checked")
    if fig["ready_seen"] == 0:
        raise BenchError(f"{what}: no calibration reached ready: the pd pulses tested no whole search")
    return fig


def parse_tb(text, what):
    """The self-checking bench's figures: failures, code, best; codes 0..15.
    A failure count below the number of listed failures is garbled."""
    fig = parse_figures(text, ("failures", "code", "best"), what)
    for n in ("code", "best"):
        if fig[n] > 15:
            raise BenchError(f"{what}: {n} {fig[n]} is not a trim code 0..15")
    n_listed = sum(1 for l in listed(text) if l.startswith("FAIL"))
    if fig["failures"] < n_listed:
        raise BenchError(f"{what}: failures = {fig['failures']} but {n_listed} listed")
    return fig


def parse_noisy(text, what, even):
    """A noisy run's figures: parse_tb's, and flips, count_over_last, ties.
    It tested nothing unless decisions were flipped and at least one bit
    was decided by its count against its last decision, and, with even
    counts (even = True), at least one by a tie."""
    fig = parse_tb(text, what)
    fig.update(parse_figures(text, ("flips", "count_over_last", "ties"), what))
    if fig["flips"] == 0:
        raise BenchError(f"{what}: no decision was flipped: the noisy comparator tested nothing")
    if fig["count_over_last"] == 0:
        raise BenchError(f"{what}: no bit decided by its count against its last decision")
    if even and fig["ties"] == 0:
        raise BenchError(f"{what}: even counts, but no bit decided by a tie")
    return fig


def run(cmd, cwd, what, log):
    """Run a command; its output goes to log and is returned. Fails on a
    non-zero exit, and on Icarus's own runtime errors (a $fatal, a VVP
    ERROR), which do not always set the exit code."""
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, env=dict(os.environ, TMPDIR="/tmp"))
    with open(log, "w") as f:
        f.write(p.stdout)
    bad = [l for l in p.stdout.splitlines()
           if re.search(r"\bFATAL\b|VVP ERROR|^\S+:\d+: error|Unable to open", l)]
    if p.returncode != 0 or bad:
        tail = "\n".join((bad or p.stdout.splitlines())[-10:])
        raise BenchError(f"{what} failed (exit {p.returncode}); {log}:\n{tail}")
    return p.stdout


def gate_netlist(root, work, pdk_root):
    """gs_cal mapped by yosys to sky130_fd_sc_hd cells (typical Liberty), the
    flow's don't-use lpflow cells left out."""
    lib = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                       "sky130_fd_sc_hd__tt_025C_1v80.lib")
    if not os.path.isfile(lib):
        raise BenchError(f"{lib}: missing")
    out = os.path.join(work, "gs_cal_hd.v")
    script = (f"read_slang {root}/rtl/gs_cal.sv; synth -top gs_cal -flatten; "
              f"dfflibmap -liberty {lib}; abc -liberty {lib} -dont_use sky130_fd_sc_hd__lpflow_*; "
              f"opt_clean; write_verilog -noattr -noexpr {out}")
    run(["yosys", "-q", "-p", script], work, "yosys (gate netlist)",
        os.path.join(work, "yosys.log"))
    if not os.path.isfile(out):
        raise BenchError("yosys wrote no gate netlist")
    return out


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("logic: SIGNOFF_DIR is not set (signoff runs this bench in its own folder)")
        return 1
    pdk_root = os.environ.get("PDK_ROOT", "")
    os.makedirs(work, exist_ok=True)
    rtl = os.path.join(root, "rtl", "gs_cal.sv")
    model = os.path.join(root, "rtl", "gs_stage_model.sv")
    cases = sorted(glob.glob(os.path.join(root, "tests", "cases", "logic_params_*.txt")))
    fig = {}
    lines = []
    try:
        for path in (rtl, model):
            if not os.path.isfile(path):
                raise BenchError(f"{path}: missing")
        if not cases:
            raise BenchError("no parameter files tests/cases/logic_params_*.txt")
        # (a) the reset test, on the RTL and on the gate netlist
        tb = os.path.join(root, "benches", "logic_reset_tb.sv")
        cells = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
        netlist = gate_netlist(root, work, pdk_root)
        builds = {
            "rtl": ["iverilog", "-g2012", "-o", "reset_rtl.vvp", tb, rtl],
            "gates": ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                      "-Plogic_reset_tb.DEC_X=0", "-Plogic_reset_tb.AFTER_NS=5.0",
                      "-o", "reset_gates.vvp", tb, netlist,
                      os.path.join(cells, "primitives.v"),
                      os.path.join(cells, "sky130_fd_sc_hd.v")],
        }
        unknown = errors = 0
        for kind, cmd in builds.items():
            run(cmd, work, f"iverilog (reset test, {kind})", os.path.join(work, f"reset_{kind}.build.log"))
            text = run(["vvp", "-n", f"reset_{kind}.vvp"], work, f"reset test ({kind})",
                       os.path.join(work, f"reset_{kind}.log"))
            r = parse_reset(text, f"reset test ({kind})")
            unknown += r["unknown_outputs"]
            errors += r["reset_errors"]
            fig[f"checks_{kind}"] = r["checks"]
            lines += [f"reset test ({kind}): {l}" for l in listed(text)]
        # (b) the self-checking bench, once for each parameter file
        tb = os.path.join(root, "benches", "logic_tb.sv")
        for n, path in enumerate(cases):
            name = os.path.splitext(os.path.basename(path))[0]
            short = name[len("logic_params_"):]
            vvp = f"{name}.vvp"
            # each file its own fixed seed: its own pd moments
            run(["iverilog", "-g2012", f'-DGS_PARAMS="{path}"', f"-Plogic_tb.SEED={n + 1}",
                 "-o", vvp, tb, rtl, model],
                work, f"iverilog ({name})", os.path.join(work, f"{name}.build.log"))
            text = run(["vvp", "-n", vvp], work, f"logic bench ({name})",
                       os.path.join(work, f"{name}.log"))
            t = parse_tb(text, f"logic bench ({name})")
            errors += t["failures"]
            fig[f"code_{short}"] = t["code"]
            fig[f"best_{short}"] = t["best"]
            lines += [f"{name}: {l}" for l in listed(text)]
            if t["failures"] > sum(1 for l in listed(text) if l.startswith("FAIL")):
                lines.append(f"{name}: {t['failures']} failures, the first listed (its log: {name}.log)")
        # (c) the noisy comparator
        for short, pfile, seed, params in NOISY:
            path = os.path.join(root, "tests", "cases", pfile)
            if not os.path.isfile(path):
                raise BenchError(f"{path}: missing")
            name = f"logic_noisy_{short}"
            vvp = f"{name}.vvp"
            opts = [f"-Plogic_tb.{k}={v}" for k, v in params.items()]
            run(["iverilog", "-g2012", f'-DGS_PARAMS="{path}"', f"-Plogic_tb.SEED={seed}"]
                + opts + ["-o", vvp, tb, rtl, model],
                work, f"iverilog ({name})", os.path.join(work, f"{name}.build.log"))
            text = run(["vvp", "-n", vvp], work, f"logic bench ({name})",
                       os.path.join(work, f"{name}.log"))
            even = any(params.get(k, 1) % 2 == 0 for k in ("ND3", "ND2", "ND1", "ND0"))
            t = parse_noisy(text, f"logic bench ({name})", even)
            errors += t["failures"]
            for k in ("code", "best", "flips", "count_over_last", "ties"):
                fig[f"{k}_{short}"] = t[k]
            lines += [f"{name}: {l}" for l in listed(text)]
            if t["failures"] > sum(1 for l in listed(text) if l.startswith("FAIL")):
                lines.append(f"{name}: {t['failures']} failures, the first listed (its log: {name}.log)")
    except BenchError as e:
        print(f"logic: {e}")
        return 1
    for l in lines:
        print(l)
    for k, v in fig.items():
        print(f"{k} = {v}")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
