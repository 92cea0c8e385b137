#!/usr/bin/env python3
"""Decision noise bench (a sign-off command bench that no row names; `make
decision` runs it): the noise that one decision of the search carries on
t - h, estimated from .noise at the corner (tools/decnoise.py).

Runs, in $SIGNOFF_DIR after the sign-off's header and cells:
  noise    benches/noise.cir (the OTA and trim bank in the stage's phi2
           network, continuous time, at CODE): out's noise density, and
           the unit capacitance at the corner
  strobe   benches/model_strobe.cir: gs_strobe alone at the stage's lr
           (t_stb_ns), so that Dt = T_HOLD_NS - t_stb_ns is the time
           between Ct's sample (the strobe) and Ch's (phi2e's fall)
  comp     benches/compnoise.cir: gs_comp's preamplifier, .noise

Printed figures (uV rms unless named otherwise; all estimates):
  out_uv        out's noise, the density integrated 1 kHz - 1 GHz
  tmh_ota_uv    the OTA network's noise on t - h, both held in one phase
                Dt apart: the density weighted by 2 (1 - cos 2 pi f Dt)
                (tools/decnoise.py, eq. 1). The phi1 reset's stored sample
                is common to t and h and cancels as slow noise does
  ktc_uv        kT/Ct + kT/Ch, computed for the two held caps (11.03 um
                square MIMs, scaled from the measured Cu/4 unit by area)
  comp_uv       gs_comp's preamplifier noise referred to t - h: .noise of
                the latch's inputs (benches/compnoise.cir, 1 MHz - 10 GHz)
                over the gain at 10 MHz (comp_gain), times sqrt 2 (the
                auto-zero's stored sample and the decision's own)
  sigma_dec_uv  tmh_ota_uv, ktc_uv and comp_uv in rms sum: one decision's
                noise on t - h
  t_stb_ns, dt_ns, code, temp_c, ct_ff
Exits non-zero, with the reason, when a simulation fails or a figure is
missing: a check that can't run fails.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet  # noqa: E402
import decnoise  # noqa: E402

# gs_comp's preamplifier noise reaches a decision twice: the auto-zero
# stores one sample of it, the decision takes another, ~110 ns later and
# uncorrelated (its band is ~240 MHz)
COMP_SAMPLES = 2
# the trim code of the network: the noise moves little with Rz (a few %
# over the span); the codes the wake lands on are 9-12 at the corners
CODE = 11
# phi2e falls 137 ns after phi2 rises (benches/wake_harness.inc)
T_HOLD_NS = 137.0
# Ct and Ch: 11.03 um square cap_mim_m3_1; the unit Cu/4 is 7.75 um square;
# the kit's MIM is C = Ca (W + 0.153)(L + 0.153) (stage/gs_stage.spice)
HOLD_SIDE, UNIT_SIDE, EDGE = 11.03, 7.75, 0.153


def stage_lr():
    text = open(os.path.join(ROOT, "stage", "gs_stage.spice")).read()
    m = re.search(r"^Xstb\b.*\bgs_strobe\b.*\blr\s*=\s*([0-9.eE+-]+)", text, re.M)
    if not m:
        raise RuntimeError("stage/gs_stage.spice has no Xstb ... gs_strobe lr=N line")
    return m.group(1)


def hold_cap(cu_f):
    return cu_f * ((HOLD_SIDE + EDGE) / (UNIT_SIDE + EDGE)) ** 2


def comp_noise(rundir):
    """(V rms on t - h, gain): gs_comp's preamplifier noise referred to its
    input, both samples counted (benches/compnoise.cir)."""
    cout = datasheet.simulate(rundir, "comp",
                              datasheet.build_deck("decision noise: gs_comp's preamplifier",
                                                   "compnoise.cir"), ("compnoise.txt",))
    gain = datasheet.need(datasheet.figures(cout), "comp_gain")
    if not 5 < gain < 1000:
        raise RuntimeError(f"gs_comp's gain to its latch reads {gain}: the preamplifier is not running")
    fc, oc = datasheet.read_columns(os.path.join(rundir, "compnoise.txt"), 2)
    return decnoise.band_rms(fc, oc) / gain * COMP_SAMPLES ** 0.5, gain


def run(rundir):
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not -60 < temp_c < 150:
        raise RuntimeError(f"SIGNOFF_TEMP is not a temperature: {os.environ.get('SIGNOFF_TEMP')!r}")
    out = datasheet.simulate(os.path.join(rundir, "noise"), "noise",
                             datasheet.build_deck("decision noise: phi2 network", "noise.cir",
                                                  datasheet.code_params(CODE)),
                             ("noise.txt",))
    figs = datasheet.figures(out)
    datasheet.bias_running(figs, "i_op_ua")
    cu = datasheet.need(figs, "cu_ff") * 1e-15
    if not 50e-15 < cu < 250e-15:
        raise RuntimeError(f"the unit capacitance reads {cu * 1e15:.1f} fF, not ~125 fF")
    f, on, _ = datasheet.read_columns(os.path.join(rundir, "noise", "noise.txt"), 3)
    sout = datasheet.simulate(os.path.join(rundir, "strobe"), "strobe",
                              datasheet.build_deck("decision noise: the strobe", "model_strobe.cir",
                                                   subst={"@LR@": stage_lr()}))
    t_stb = datasheet.need(datasheet.figures(sout), "t_stb_ns")
    if not 0 < t_stb < T_HOLD_NS:
        raise RuntimeError(f"the strobe reads {t_stb} ns: not inside the phase before phi2e falls")
    comp, gain = comp_noise(os.path.join(rundir, "comp"))
    dt = (T_HOLD_NS - t_stb) * 1e-9
    ct = hold_cap(cu)
    out_v = decnoise.band_rms(f, on)
    tmh = decnoise.diff_rms(f, on, dt)
    ktc = decnoise.ktc_rms(temp_c, ct, ct)
    return [("out_uv", out_v * 1e6), ("tmh_ota_uv", tmh * 1e6), ("ktc_uv", ktc * 1e6),
            ("comp_uv", comp * 1e6), ("comp_gain", gain),
            ("sigma_dec_uv", decnoise.rss(tmh, ktc, comp) * 1e6), ("t_stb_ns", t_stb),
            ("dt_ns", dt * 1e9), ("code", CODE), ("temp_c", temp_c), ("ct_ff", ct * 1e15)]


def main():
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if k not in os.environ:
            sys.exit(f"decbudget.py: {k} is not set (run it through signoff)")
    try:
        printed = run(os.environ["SIGNOFF_DIR"])
    except (RuntimeError, ValueError, OSError) as e:
        sys.exit(f"decbudget.py: {e}")
    for name, value in printed:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
