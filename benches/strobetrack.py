#!/usr/bin/env python3
"""Strobe tracking bench (a sign-off command bench that no row names; `make
crossings` runs it): does gs_strobe's delay follow the loop's own time
constant at this corner?

Runs, in $SIGNOFF_DIR after the sign-off's header and cells:
  strobe  benches/model_strobe.cir: gs_strobe alone at the stage's lr, with
          the stage's loads: t_stb_ns (phi2's rise to stb's, 50 % points)
  loop    benches/loopcode.cir at CODE: the phi2 loop's crossover fc_mhz
          and pm_deg (Tian's probe at x, the stage's own network)
Printed: t_stb_ns, fc_mhz, pm_deg, and stb_fc = t_stb x fc (the strobe's
instant in units of the loop's 1/fc). The search reads damping only while
stb_fc stays where the strobe was set (tt): a corner whose stb_fc is a few
% lower strobes early on the step (reads undershoot, lands low), higher
late (lands high). Exits non-zero when a simulation fails or a figure is
missing.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import datasheet  # noqa: E402
import decbudget  # noqa: E402

CODE = 12                  # mid-window at tt (doc/sweep.md: fastest 10, window 10-15)


def run(rundir):
    sout = datasheet.simulate(os.path.join(rundir, "strobe"), "strobe",
                              datasheet.build_deck("strobe tracking: the strobe", "model_strobe.cir",
                                                   subst={"@LR@": decbudget.stage_lr()}))
    t_stb = datasheet.need(datasheet.figures(sout), "t_stb_ns")
    if not 0 < t_stb < 150:
        raise RuntimeError(f"the strobe reads {t_stb} ns: stb never rose inside the phase")
    lout = datasheet.simulate(os.path.join(rundir, "loop"), "loop",
                              datasheet.build_deck("strobe tracking: the loop", "loopcode.cir",
                                                   datasheet.code_params(CODE)))
    lf = datasheet.figures(lout)
    datasheet.bias_running(lf, "i_op_ua")
    fc = datasheet.need(lf, "fc_mhz")
    if not 1 < fc < 1000:
        raise RuntimeError(f"the loop's crossover reads {fc} MHz")
    return [("t_stb_ns", t_stb), ("fc_mhz", fc), ("pm_deg", datasheet.need(lf, "pm_deg")),
            ("stb_fc", t_stb * 1e-9 * fc * 1e6), ("code", CODE)]


def main():
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if k not in os.environ:
            sys.exit(f"strobetrack.py: {k} is not set (run it through signoff)")
    try:
        printed = run(os.environ["SIGNOFF_DIR"])
    except (RuntimeError, ValueError, OSError) as e:
        sys.exit(f"strobetrack.py: {e}")
    for name, value in printed:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
