#!/usr/bin/env python3
"""Loop bench (a sign-off command bench): calibrate on transistors, then the
phi2 loop gain at the calibrated code by Tian's method.

The deck is benches/loop.cir after the sign-off's header (models, corner,
temperature, seed, vdd) and cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST). It runs
in $SIGNOFF_DIR with ngspice on one thread. Printed figures: pm_deg, code,
fc_mhz, ready_v. Exits non-zero, with the reason, when ngspice fails or a
figure is missing or not a finite number (a check that can't run fails).
"""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cosim import link_cosim  # noqa: E402  (gs_cal's d_cosim file, by a lowercase path)

FIGURES = ("pm_deg", "code", "fc_mhz", "ready_v")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


def parse_figures(text, names=FIGURES):
    """Return {name: float} for every name in names, read from lines
    'name = value' of ngspice's output. Raises ValueError naming what is
    missing or garbled."""
    found = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if m and m.group(1) in names:
            try:
                value = float(m.group(2))
            except ValueError:
                raise ValueError(f"{m.group(1)}: not a number: {m.group(2)!r}")
            if not math.isfinite(value):
                raise ValueError(f"{m.group(1)}: not finite: {m.group(2)!r}")
            found[m.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError("missing from the simulation's output: " + ", ".join(missing))
    return found


ERROR_LINE = re.compile(r"^\s*error\b|\baborted\b|timestep too small|singular matrix", re.I)


def ngspice_errors(text):
    """ngspice's error lines. Its warnings are not errors: "Warning: Dynamic
    gmin stepping failed" before true gmin stepping finds the operating point
    is a converged point (the figures are checked in any case)."""
    return [l.strip() for l in text.splitlines() if ERROR_LINE.search(l)]


def check_calibrated(fig):
    """The code must be an integer 0..15 and ready high (above half of vdd:
    ready_v is the bridge's level, about vdd, checked against 0.5 V here)."""
    code = fig["code"]
    if code != int(code) or not 0 <= code <= 15:
        raise ValueError(f"code {code} is not a trim code 0..15")
    if fig["ready_v"] < 0.5:
        raise ValueError(f"calibration did not finish: ready = {fig['ready_v']} V")


def build_deck(root, header, netlist):
    body = open(os.path.join(root, "benches", "loop.cir")).read()
    body = body.replace("$ROOT", root)
    return ("grus-settle loop bench: calibration, then Tian's loop gain at x\n"
            f".include {header}\n.include {netlist}\n" + body)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        rundir = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        sys.exit(f"loop.py: {e.args[0]} is not set (run it through signoff)")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        link_cosim(root, rundir)
    except FileNotFoundError as e:
        sys.exit(f"loop.py: {e}")
    deck = os.path.join(rundir, "loop.sp")
    with open(deck, "w") as f:
        f.write(build_deck(root, header, netlist))
    run = subprocess.run(["ngspice", "-b", deck], cwd=rundir,
                         capture_output=True, text=True)
    with open(os.path.join(rundir, "loop.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"loop.py: ngspice exited with {run.returncode}; see {rundir}/loop.log")
    errors = ngspice_errors(run.stdout + run.stderr)
    if errors:
        sys.exit("loop.py: ngspice reported: " + errors[0].strip())
    try:
        fig = parse_figures(run.stdout)
        check_calibrated(fig)
    except ValueError as e:
        sys.exit(f"loop.py: {e}")
    for name in FIGURES:
        print(f"{name} = {fig[name]:g}")


if __name__ == "__main__":
    main()
