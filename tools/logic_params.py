#!/usr/bin/env python3
"""Parameter files of the stage model for the logic bench (benches/logic.py):
tests/cases/logic_params_*.txt, one damping spread each.

Each file gives the model every key it reads (rtl/gs_stage_model.sv):
damping rising linearly with the code over its own range and a natural
frequency per code, the same at the model's three step heights (small,
calibration, 0.5 V), so that the calibration step and the 0.5 V step share
one response; slew rates (160 and 140 V/us: no slewing at these steps and
frequencies), gain, offset, the calibration step, the decision error and the
bias start. The strobe instant of each file is set
as the stage sets its own (gs_strobe): just after the response of the code
that settles fastest crosses its final value, here a quarter of the way to
the next code's crossing, so that the decision is one-sided at both.
The bench does not take that code from here: it finds the fastest code
itself from fixed-code runs of the model.

Crossing instant of a two-pole step response (Yang, Chapter II, eqs. 7-9)
with damping z < 1 at natural frequency fn: wn t = (pi - acos z) /
sqrt(1 - z^2); with z >= 1 the response never crosses. The fastest code of
a 0.1 % band is near the first whose damping reaches z_opt = -ln D /
sqrt(pi^2 + ln^2 D) = 0.9104 for D = 0.001 (its first peak stays inside
the band). Each file is checked here on the two-pole responses alone
(check_case): one-sided decisions, and the search's code within one of the
fastest; a file that fails is not written.

Usage: python3 tools/logic_params.py [OUTDIR] (default tests/cases).
"""
import math
import os
import sys

D = 0.001
Z_OPT = -math.log(D) / math.sqrt(math.pi ** 2 + math.log(D) ** 2)
PHASE_NS = 150.0
SR_POS, SR_NEG = 160.0, 140.0     # V/us
CAL_STEP = 0.3                    # V
A_SMALL, A_BIG = 0.1, 0.5         # V: the model's other fitted step heights


def t_cross_ns(z, fn_hz):
    """First crossing of the final value after the step, ns; inf if none."""
    if z >= 1.0:
        return math.inf
    wn = 2 * math.pi * fn_hz
    return (math.pi - math.acos(z)) / (wn * math.sqrt(1 - z * z)) * 1e9


def response(z, fn_hz, t_ns):
    """Unit step response of the two-pole loop (Yang, eqs. 7-9) at t_ns."""
    wn = 2 * math.pi * fn_hz
    t = t_ns * 1e-9
    if z < 1.0:
        wd = wn * math.sqrt(1 - z * z)
        return 1 - math.exp(-z * wn * t) * (math.cos(wd * t) + z / math.sqrt(1 - z * z) * math.sin(wd * t))
    if z == 1.0:
        return 1 - math.exp(-wn * t) * (1 + wn * t)
    a = wn * math.sqrt(z * z - 1)
    return 1 - math.exp(-z * wn * t) * (math.cosh(a * t) + z / math.sqrt(z * z - 1) * math.sinh(a * t))


def settle_ns(z, fn_hz, band=D, dt=0.05):
    """Last exit from the band around the final value within the phase."""
    last = 0.0
    n = int(round(PHASE_NS / dt))
    for k in range(1, n + 1):
        if abs(response(z, fn_hz, k * dt) - 1) > band:
            last = k * dt
    return math.inf if last >= PHASE_NS - dt else last


def strobe_ns(zetas, fns):
    """A quarter of the way from the crossing of the first code at or above
    Z_OPT to the next code's crossing (the latter capped at the phase's
    end); with no code at or above Z_OPT (all ring), 10 % after the last
    code's crossing; with no code crossing at all, at mid-phase."""
    opt = next((c for c, z in enumerate(zetas) if z >= Z_OPT), None)
    if opt is None:
        return 1.1 * t_cross_ns(zetas[-1], fns[-1])
    t1 = t_cross_ns(zetas[opt], fns[opt])
    if not math.isfinite(t1):
        return PHASE_NS / 2
    t2 = t_cross_ns(zetas[opt + 1], fns[opt + 1]) if opt < 15 else math.inf
    t2 = min(t2, PHASE_NS - 10.0)
    return t1 + 0.25 * (t2 - t1)


def check_case(name, zetas, fns, t_stb):
    """The file must be a fair test of the logic: the decision at the strobe
    one-sided (overshoot at and below the search's code, undershoot above
    it) and that code within one of the fastest code of the two-pole
    responses. Returns (search's code, fastest code)."""
    d = [response(zetas[c], fns[c], t_stb) > 1 for c in range(16)]
    land = max([c for c in range(16) if d[c]], default=0)
    if any(d[c] != (c <= land) for c in range(1, 16)):
        raise SystemExit(f"{name}: decisions at the strobe are not one-sided: {d}")
    ts = [settle_ns(zetas[c], fns[c]) for c in range(16)]
    best = min(range(16), key=lambda c: ts[c])
    if abs(land - best) > 1:
        raise SystemExit(f"{name}: the search's code {land} is not within one of the fastest {best}")
    return land, best


# name: (zeta at code 0, zeta at code 15, fn at code 0, fn at code 15,
#        t_bias_us, vos_dec_mv, what it shows). The damping spans are those
# a fixed strobe can judge: the least damped code must not have come back
# below its final value at the strobe (check_case).
CASES = {
    "spread_mid": (0.72, 1.17, 20e6, 20e6, 1.5, 0.0,
                         "damping 0.72-1.17: the fastest code mid-span"),
    "spread_narrow": (0.80, 1.10, 22e6, 19e6, 1.5, 0.0,
                            "damping 0.80-1.10 in fine steps, the natural frequency falling with the code"),
    "spread_top": (0.675, 0.96, 18e6, 21e6, 1.5, 0.0,
                         "damping 0.675-0.96: the fastest code near the top"),
    "spread_bottom": (0.89, 1.40, 20e6, 17e6, 1.5, 0.0,
                            "damping 0.89-1.40: the fastest code near the bottom"),
    "top_code": (0.80, 0.915, 20e6, 20e6, 1.5, 0.0,
                       "damping 0.80-0.915: only code 15 reaches 0.9104, every other code rings; the search must end on code 15"),
    "damped_all": (1.00, 2.00, 20e6, 20e6, 1.5, 0.0,
                         "damping 1.00-2.00: no code crosses, the search must end on code 0"),
    "decision_error": (0.72, 1.17, 20e6, 20e6, 1.5, -0.05,
                             "the mid-span spread with a decision error of -0.05 mV"),
    "bias_edge": (0.675, 0.96, 18e6, 21e6, 3.5, 0.0,
                  "the spread of spread_top (fastest code 13, bit 3 set) with the bias starting 3.5 us after pd falls, inside gs_cal's 10-period wait\n# (its shortest: pd falling just before phi2 does leaves 3.6 us to the first compare period's phi1)"),
    "bias_late": (0.675, 0.96, 18e6, 21e6, 6.3, 0.0,
                  "the spread of spread_top (fastest code 13, bit 3 set) with the bias starting 6.3 us after pd falls, beyond gs_cal's 10-period wait (4.0 us at most) and into its compare periods (design review R8)"),
}


def write_case(outdir, name, spec):
    z0, z15, f0, f15, t_bias, vos, about = spec
    zetas = [z0 + (z15 - z0) * c / 15 for c in range(16)]
    fns = [f0 + (f15 - f0) * c / 15 for c in range(16)]
    t_stb = round(strobe_ns(zetas, fns), 2)
    land, best = check_case(name, zetas, fns, t_stb)
    lines = [f"# logic_params_{name}: {about}",
             "# written by tools/logic_params.py: the strobe a quarter of the way from",
             "# the crossing of the first code with damping >= 0.9104 to the next code's;",
             f"# on the two-pole responses alone the search ends on code {land}, the fastest is {best}",
             f"t_stb_ns {t_stb}"]
    # one damping and natural frequency per code at every step height
    for kind in ("", "cal_", "big_"):
        lines += [f"fn_{kind}hz_c{c} {fns[c]:.6g}" for c in range(16)]
        lines += [f"zeta_{kind}c{c} {zetas[c]:.5f}" for c in range(16)]
    lines += [f"a_small_v {A_SMALL}", f"a_cal_v {CAL_STEP}", f"a_big_v {A_BIG}"]
    lines += [f"sr_pos_vus {SR_POS}", f"sr_neg_vus {SR_NEG}",
              f"vos_dec_mv {vos}", f"t_bias_us {t_bias}", "gain 1.9966",
              "offset_mv 0.7", f"cal_step_v {CAL_STEP}",
              # no slow tail: the search is judged on the two-pole responses
              "tail_rise_per_v 0", "tail_fall_per_v 0", "tail_tau_ns 350"]
    with open(os.path.join(outdir, f"logic_params_{name}.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"{name}: t_stb {t_stb} ns, search {land}, fastest {best}")


def main(argv):
    outdir = argv[1] if len(argv) > 1 else os.path.join(
        os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases")
    for name, spec in CASES.items():
        write_case(outdir, name, spec)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
