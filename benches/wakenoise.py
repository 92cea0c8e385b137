#!/usr/bin/env python3
"""Noisy wake bench (a sign-off command bench that no row names; outside CI:
`make mismatch NOISE=1`): the wake bench's deck with the circuit's noise
injected as seeded sources sized from .noise at the corner, then the loop's
phase margin at the code that this noisy wake chose.

ngspice's devices are silent in transient, so CI's wake is noiseless and its
rows deterministic; this bench is the record that shows where noisy wakes
land. Each run (a corner and a mismatch sample) takes its noise seed from
the sample's seed (SIGNOFF_SEED, fixed by the sign-off) or, without one,
from NOISE_SEED (default 1): fixed seeds, never the time.

Runs in $SIGNOFF_DIR after the sign-off's header and cells:
  noise   benches/noise.cir at CODE: the phi2 network's output density and
          the density referred to the OTA's input (inoise), the unit
          capacitance at the corner
  check   the same network in transient with the synthesised OTA source in
          place of its input source Vn, NCHECK_US long: the rms of out(t) -
          out(t + Dt) against the same statistic from .noise's output
          density (tools/decnoise.py). Printed as noise_check_ratio (the
          transient's over .noise's); outside 0.8-1.25 the bench fails
  wake    benches/wake.sp with stage/gs_stage.spice copied into the run's
          folder, two sources added inside gs_core:
            Vnota  in series with the OTA's non-inverting input: the OTA
                   network's noise (inoise, held flat above F_FLAT, cut
                   above F_CUT; tools/noisesrc.py), through phi1's reset
                   (stored on x) and phi2 alike
            Vnch   in series with Ch's bottom plate: one Gaussian value a
                   period, applied just after Ch opens at phi2e's fall and
                   before gs_comp fires, removed in the next phi1: the held
                   caps' kT/C (kT/Ct + kT/Ch) and gs_comp's preamplifier
                   noise referred to t - h (benches/compnoise.cir through
                   benches/decbudget.py: its auto-zero's sample and the
                   decision's)
          Both stop at the start of the first sample's period (the period
          in which the deck reads the code): calibration runs noisy, the
          step after it is read noiselessly, so that its figures are those
          of the code that the noisy calibration chose
  loop    benches/loopcode.cir at the wake's code: pm_deg
Printed: the wake deck's code, t_settle_ns, err_pct, t_wake_us,
gain_err_pct, offset_mv; pm_deg, noise_check_ratio, sigma_step_uv,
noise_seed, t_noise_end_us.
Exits non-zero, with the reason, when a simulation fails, a figure is
missing, or the check is out of its bounds: a check that can't run fails.
"""
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet  # noqa: E402
import decnoise  # noqa: E402
import noisesrc  # noqa: E402
import decbudget  # noqa: E402
from cosim import cosim_body  # noqa: E402

CODE = 11                  # the noise network's code (the noise moves little with it)
F_FLAT = 50e6              # the OTA's input density is held flat above this ...
F_CUT = 200e6              # ... and cut above this (below the loops' crossovers
                           # the input-referred density is the OTA's own)
DT_SRC = 1e-9              # the shaped source's step (0.5 ns stopped a wake at
                           # 3.9 us: "timestep too small"; 1 ns ran)
NCHECK_US = 4.0            # the check's transient length (~400 correlation
                           # times of out's noise: the ratio to a few %)
CHECK_DT = 110e-9          # the check's pair spacing (~Dt of t and h at tt)
CHECK_BOUNDS = (0.8, 1.25)
PERIOD = 400e-9
T_STEP_ON = 364.5e-9       # phi2e's fall (50%, 363.5 ns) plus ~1 ns: Ch is open,
                           # gs_comp not yet fired (~2 ns after phi2e's fall)
T_STEP_OFF = 410e-9        # 10 ns into the next phi1, while Ch tracks out again
SEED_MUL = 7919            # noise seed = SIGNOFF_SEED * SEED_MUL + 17 (fixed)
HOLD_SIDE, UNIT_SIDE, EDGE = 11.03, 7.75, 0.153
WAKE_FIGS = ("code", "t_settle_ns", "err_pct", "t_wake_us", "gain_err_pct", "offset_mv")


def noise_seed():
    s = os.environ.get("SIGNOFF_SEED", "").strip()
    if s:
        if not re.fullmatch(r"\d+", s):
            raise RuntimeError(f"SIGNOFF_SEED is not a non-negative integer: {s!r}")
        return int(s) * SEED_MUL + 17
    n = os.environ.get("NOISE_SEED", "1").strip()
    if not re.fullmatch(r"\d+", n):
        raise RuntimeError(f"NOISE_SEED is not a non-negative integer: {n!r}")
    return int(n)


def sub_once(pattern, repl, text, what):
    new, n = re.subn(pattern, repl, text, count=0, flags=re.M)
    if n != 1:
        raise RuntimeError(f"stage/gs_stage.spice: {what} found {n} times, not once")
    return new


def noisy_stage(ota_src, ch_src):
    """stage/gs_stage.spice with the two sources inside gs_core."""
    text = open(os.path.join(ROOT, "stage", "gs_stage.spice")).read()
    text = sub_once(r"^(Xota\s+)vref(\s+xo\s)", r"\1vrefota\2", text, "Xota vref xo ...")
    text = sub_once(r"^(XCh\s+h\s+)vss(\s)", r"\1chb\2", text, "XCh h vss ...")
    text = sub_once(r"^\.ends gs_core\s*$", ota_src + ch_src + ".ends gs_core", text, ".ends gs_core")
    return text


def wake_body(stage_path):
    """benches/wake.sp without its title, including the noisy stage."""
    body = open(os.path.join(HERE, "wake.sp")).read().split("\n", 1)[1]
    inc = ".include $ROOT/stage/gs_stage.spice"
    if body.count(inc) != 1:
        raise RuntimeError(f"benches/wake.sp: '{inc}' not found once")
    body = body.replace(inc, f".include {stage_path}")
    return body


def calibration_end(body):
    """The start of the period in which the wake deck reads the code (its
    'meas tran b3 find v(lc3) at=Tu' line): the first sample's period,
    after ready. The noise stops there, so that the sample is read
    noiselessly at the code that the noisy calibration chose."""
    m = re.search(r"^\s*meas\s+tran\s+b3\s+find\s+v\(lc3\)\s+at=([0-9.]+)u\b", body, re.M)
    if not m:
        raise RuntimeError("benches/wake.sp: no 'meas tran b3 find v(lc3) at=Tu' line")
    return math.floor(float(m.group(1)) * 1e-6 / PERIOD + 1e-9) * PERIOD


def wake_stop(body):
    m = re.search(r"^\s*tran\s+\S+\s+([0-9.]+)u\b", body, re.M)
    if not m:
        raise RuntimeError("benches/wake.sp: no 'tran STEP STOPu' line")
    return float(m.group(1)) * 1e-6


def check_injection(rundir, f, onoise, src_t, src_v):
    """The phi2 network (benches/phi2_net.inc) with the synthesised source
    in place of its input source Vn: out's difference rms over the
    transient against .noise's (their ratio)."""
    n = int(NCHECK_US * 1e-6 / DT_SRC) + 1
    net = open(os.path.join(HERE, "phi2_net.inc")).read()
    vn = "Vn inp vref dc 0 ac 0"
    if net.count(vn) != 1:
        raise RuntimeError(f"benches/phi2_net.inc: '{vn}' not found once")
    net = net.replace(vn, noisesrc.pwl("Vn", "inp", "vref", src_t[:n], src_v[:n]))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    deck = (f"grus-settle noisy wake: injection check\n.include {header}\n.include {netlist}\n"
            f".param {datasheet.code_params(CODE)}\n"
            # gs_g7rst, which the network holds, is in the stage's file
            f".include {os.path.join(ROOT, 'stage', 'gs_stage.spice')}\n{net}\n"
            ".control\nset num_threads=1\nset wr_singlescale\n"
            f"tran {DT_SRC:g} {NCHECK_US:g}u 0 {DT_SRC:g}\n"
            "linearize v(out)\nwrdata check.txt v(out)\n.endc\n.end\n")
    datasheet.simulate(os.path.join(rundir, "check"), "check", deck, ("check.txt",))
    t, v = datasheet.read_columns(os.path.join(rundir, "check", "check.txt"), 2)
    k0 = next(i for i, x in enumerate(t) if x >= 1e-6)     # after the start
    got = noisesrc.diff_rms_of(t[k0:], v[k0:], CHECK_DT)
    want = decnoise.diff_rms(f, onoise, CHECK_DT)
    return got / want


def run(rundir):
    seed = noise_seed()
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not -60 < temp_c < 150:
        raise RuntimeError(f"SIGNOFF_TEMP is not a temperature: {os.environ.get('SIGNOFF_TEMP')!r}")
    out = datasheet.simulate(os.path.join(rundir, "noise"), "noise",
                             datasheet.build_deck("noisy wake: phi2 network", "noise.cir",
                                                  datasheet.code_params(CODE)),
                             ("noise.txt",))
    figs = datasheet.figures(out)
    datasheet.bias_running(figs, "i_op_ua")
    cu = datasheet.need(figs, "cu_ff") * 1e-15
    f, on, inn = datasheet.read_columns(os.path.join(rundir, "noise", "noise.txt"), 3)

    body = wake_body(os.path.join(rundir, "gs_stage_noisy.spice"))
    t_stop = wake_stop(body)
    t_end = calibration_end(body)
    src_t, src_v = noisesrc.shaped(f, inn, seed, t_stop, DT_SRC, F_FLAT, F_CUT)
    ratio = check_injection(rundir, f, on, src_t, src_v)
    src_v = src_v * (src_t < t_end)
    if not CHECK_BOUNDS[0] <= ratio <= CHECK_BOUNDS[1]:
        raise RuntimeError(f"the injected source gives {ratio:.3f} x .noise's t - h noise "
                           f"(bounds {CHECK_BOUNDS})")
    ct = cu * ((HOLD_SIDE + EDGE) / (UNIT_SIDE + EDGE)) ** 2
    comp_v, _ = decbudget.comp_noise(os.path.join(rundir, "comp"))
    sigma_step = decnoise.rss(decnoise.ktc_rms(temp_c, ct, ct), comp_v)
    n_per = int(round(t_end / PERIOD))
    st, sv = noisesrc.steps(seed + 1, sigma_step, n_per, PERIOD, T_STEP_ON, T_STEP_OFF)
    stage = noisy_stage(noisesrc.pwl("Vnota", "vrefota", "vref", src_t, src_v),
                        noisesrc.pwl("Vnch", "chb", "vss", st, sv))
    os.makedirs(rundir, exist_ok=True)
    with open(os.path.join(rundir, "gs_stage_noisy.spice"), "w") as fh:
        fh.write(stage)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    deck = (f"grus-settle noisy wake\n.include {header}\n.include {netlist}\n"
            + cosim_body(ROOT, body, os.path.join(rundir, "wake")))
    wout = datasheet.simulate(os.path.join(rundir, "wake"), "wake", deck, may_fail=("thi", "tlo"))
    wf = datasheet.figures(wout)
    printed = [(name, datasheet.need(wf, name)) for name in WAKE_FIGS]
    code = int(round(wf["code"]))
    if not 0 <= code <= 15:
        raise RuntimeError(f"the wake's code {wf['code']} is not a trim code")
    lout = datasheet.simulate(os.path.join(rundir, "loop"), "loop",
                              datasheet.build_deck("noisy wake: loop at the wake's code",
                                                   "loopcode.cir", datasheet.code_params(code)))
    lf = datasheet.figures(lout)
    datasheet.bias_running(lf, "i_op_ua")
    printed += [("pm_deg", datasheet.need(lf, "pm_deg")), ("noise_check_ratio", ratio),
                ("sigma_step_uv", sigma_step * 1e6), ("comp_uv", comp_v * 1e6), ("noise_seed", seed),
                ("t_noise_end_us", t_end * 1e6)]
    return printed


def main():
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if k not in os.environ:
            sys.exit(f"wakenoise.py: {k} is not set (run it through signoff)")
    try:
        printed = run(os.environ["SIGNOFF_DIR"])
    except (RuntimeError, ValueError, OSError) as e:
        sys.exit(f"wakenoise.py: {e}")
    for name, value in printed:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
