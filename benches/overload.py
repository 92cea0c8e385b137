#!/usr/bin/env python3
"""Overload bench (a sign-off command bench): the first normal sample after
a sample that drives out past the high rail, and after one past the low
rail, against the same normal sample with no overload before it.

benches/overload.cir after the sign-off's header and cells
($SIGNOFF_HEADER, $SIGNOFF_NETLIST) runs as one ngspice process (one
thread) in $SIGNOFF_DIR: two copies of the stage at the corner's trim code
(CODES, held; no calibration), the bias started as the sweep bench starts
it (the DC operating point inside phi1). XA samples vin = 0.85 V (out 0.6 ->
1.1 V) in every period but period 3 (vin = vdd: out runs into the high
rail) and period 9 (vin = 0: the low rail); XR, the reference, samples 0.85
V in every period. Each period's out is read at the end of its 150 ns
phase (where phi2 starts to fall), as the wake bench reads its samples.

Figures (errors in % of the 0.5 V step; XA's sample minus XR's, same period,
from the difference the deck prints in uV)
  err_hi_pct            |error| of the first normal sample after the high
                        overload (period 4)
  err_lo_pct            |error| of the first normal sample after the low
                        overload (period 10)
  overload_err_pct      the larger of the two (row overload_recovery)
  err_hi_signed_pct, err_lo_signed_pct   the same, signed
  err_hi_next_pct, err_lo_next_pct       signed, the second normal sample
                        after each overload (periods 5 and 11)
  err_before_lo_pct     signed, period 8: what is left of the high overload
                        when the low one comes
  out_hi_v, out_lo_v    XA's out at the end of the overloaded phases
  ref_drift_pct         |XR's period 10 - XR's period 4|: how far the
                        reference is from its periodic steady state
  i_stage_ua            the mean supply current of one stage (period 2)
  code                  the trim code held

Exits non-zero, with the reason, when the simulation fails, a reading is
missing or garbled, the overloaded sample did not reach its rail (within
RAIL_MARGIN_V), the reference's sample is not the normal 1.1 V (within
REF_TOL_V), or the stage draws less than I_MIN_UA: a check that can't run
fails.
"""
import math
import os
import re
import subprocess
import sys

# The trim code held at each corner: the code that the wake bench's
# calibration chose there (wake.code 12 / 14 / 13 at tt / ss_cold / ff_hot
# in CI's run on a clean clone of 355783f, README). A corner not listed
# here fails.
CODES = {"tt": 12, "ss_cold": 14, "ff_hot": 13}
STEP_V = 0.5
NORMAL_OUT_V = 1.1            # vref + 2 x 0.25 V
PERIODS = range(2, 12)        # the periods whose out the deck prints
P_HI, P_LO = 3, 9             # the overloaded periods
# the overloaded sample must bring out this close to its rail (it would go
# to 3.0 V and -0.6 V): else the bench did not overload the stage
RAIL_MARGIN_V = 0.15
# the reference's normal sample must lie this close to 1.1 V (the stage's
# offset and gain error are a few mV): else the stage is not amplifying
REF_TOL_V = 0.02
# duv_K against oa_K - or_K, each read to 6 digits (10 uV at 1.1 V, 1 mV
# at 1.8 V in the overloaded period): a difference beyond this is a garbled
# line
DUV_TOL_V = 2e-3
# the stage's supply current below which its bias is taken as not running
# (the stage draws ~215-400 uA over the corners; as benches/sweep.py)
I_MIN_UA = 40.0

LINE = re.compile(r"^\s*(o[ar]_\d+|duv_\d+|i_stage_ua|vdd_v)\s*=\s*(\S+)\s*$")


def parse(text):
    """name -> value for the deck's printed lines (oa_K, or_K, duv_K: XA's
    minus XR's in uV, i_stage_ua, vdd_v). Raises ValueError for a value that is not a finite number or a
    name printed twice."""
    vals = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if not m:
            continue
        name, raw = m.group(1), m.group(2)
        try:
            x = float(raw)
        except ValueError:
            raise ValueError(f"{name}: {raw!r} is not a number")
        if not math.isfinite(x):
            raise ValueError(f"{name}: {raw!r} is not finite")
        if name in vals:
            raise ValueError(f"{name} is printed twice")
        vals[name] = x
    return vals


def need(vals, name):
    if name not in vals:
        raise ValueError(f"{name} is missing from the output")
    return vals[name]


def figures(vals):
    """The bench's figures from the deck's readings (parse()). Raises
    ValueError when a reading is missing or the run did not do what the
    bench needs (both overloads reaching their rails, the reference at its
    normal level, the bias running)."""
    oa = {k: need(vals, f"oa_{k}") for k in PERIODS}
    orf = {k: need(vals, f"or_{k}") for k in PERIODS}
    duv = {k: need(vals, f"duv_{k}") for k in PERIODS}
    for k in PERIODS:
        # the difference the deck printed finer must be the readings' own
        if abs(duv[k] * 1e-6 - (oa[k] - orf[k])) > DUV_TOL_V:
            raise ValueError(f"duv_{k} = {duv[k]:g} uV is not oa_{k} - or_{k} = "
                             f"{(oa[k] - orf[k]) * 1e6:g} uV")
    vdd = need(vals, "vdd_v")
    i_ua = need(vals, "i_stage_ua")
    if i_ua < I_MIN_UA:
        raise ValueError(f"the stage draws {i_ua:.1f} uA: its bias is not running")
    if oa[P_HI] < vdd - RAIL_MARGIN_V:
        raise ValueError(f"the high overload left out at {oa[P_HI]:.3f} V, not within "
                         f"{RAIL_MARGIN_V} V of vdd = {vdd:.3f} V")
    if oa[P_LO] > RAIL_MARGIN_V:
        raise ValueError(f"the low overload left out at {oa[P_LO]:.3f} V, not within "
                         f"{RAIL_MARGIN_V} V of vss")
    for k in PERIODS:
        if abs(orf[k] - NORMAL_OUT_V) > REF_TOL_V:
            raise ValueError(f"the reference's period {k} reads {orf[k]:.4f} V, not "
                             f"{NORMAL_OUT_V} V within {REF_TOL_V} V")

    def err(k):
        return 100.0 * duv[k] * 1e-6 / STEP_V

    e_hi, e_lo = err(P_HI + 1), err(P_LO + 1)
    return [("err_hi_pct", abs(e_hi)), ("err_lo_pct", abs(e_lo)),
            ("overload_err_pct", max(abs(e_hi), abs(e_lo))),
            ("err_hi_signed_pct", e_hi), ("err_lo_signed_pct", e_lo),
            ("err_hi_next_pct", err(P_HI + 2)), ("err_lo_next_pct", err(P_LO + 2)),
            ("err_before_lo_pct", err(P_LO - 1)),
            ("out_hi_v", oa[P_HI]), ("out_lo_v", oa[P_LO]),
            ("ref_drift_pct", 100.0 * abs(orf[P_LO + 1] - orf[P_HI + 1]) / STEP_V),
            ("i_stage_ua", i_ua)]


def corner_code(corner):
    """The trim code held at this corner (CODES); an unknown corner fails."""
    if corner not in CODES:
        raise RuntimeError(f"no trim code is set for corner {corner!r} "
                           f"(CODES has {', '.join(CODES)})")
    return CODES[corner]


def build_deck(root, header, netlist, code):
    body = open(os.path.join(root, "benches", "overload.cir")).read()
    body = body.replace("$ROOT", root)
    bits = " ".join(f"b{i}={(code >> i) & 1}" for i in range(4))
    return (f"grus-settle overload bench at code {code}\n"
            f".include {header}\n.include {netlist}\n.param {bits}\n" + body)


def is_error(line):
    """An ngspice line that voids the run (notes and warnings do not)."""
    if re.match(r"\s*(note|warning)\b", line, re.I):
        return False
    return bool(re.search(r"\berror\b|aborted|timestep too small|failed", line, re.I))


def run(root, header, netlist, rundir, code):
    os.makedirs(rundir, exist_ok=True)
    deck = os.path.join(rundir, "overload.sp")
    with open(deck, "w") as f:
        f.write(build_deck(root, header, netlist, code))
    proc = subprocess.run(["ngspice", "-b", deck], cwd=rundir, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    with open(os.path.join(rundir, "overload.log"), "w") as f:
        f.write(text)
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice exited with {proc.returncode}; see {rundir}/overload.log")
    errors = [ln for ln in text.splitlines() if is_error(ln)]
    if errors:
        raise RuntimeError(f"ngspice reported: {errors[0].strip()}")
    return proc.stdout


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        rundir = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        sys.exit(f"overload.py: {e.args[0]} is not set (run it through signoff)")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        code = corner_code(os.environ.get("SIGNOFF_CORNER", ""))
        printed = figures(parse(run(root, header, netlist, rundir, code)))
    except (RuntimeError, ValueError, OSError) as e:
        sys.exit(f"overload.py: {e}")
    for name, value in printed + [("code", code)]:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
