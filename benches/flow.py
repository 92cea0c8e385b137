#!/usr/bin/env python3
"""Flow bench (a sign-off command bench, no corners): gs_cal through the
kit's stock OpenROAD flow (flow/run.sh: sky130hd, slow and fast Liberty,
5% derate in flow/constraint.sdc), in its own folder $SIGNOFF_DIR/orfs.

Printed figures:
  violations     detailed routing's DRC count (its log's last "Number of
                 violations"), the KLayout DRC items of the final GDS (the
                 platform's deck, 6_drc.lyrdb) and the antenna check's net
                 and pin violations (the route log's last antenna check),
                 summed
  slack_slow_ns  worst of setup and hold at the slow corner (sta_slow.rpt,
                 flow/sta.tcl: that corner alone, extracted parasitics)
  slack_fast_ns  the same at the fast corner
and beside them each part (route_drc, klayout_drc, antenna, setup_*_ns,
hold_*_ns) and flow_s, the flow's wall time in seconds.

Exits non-zero, with the reason, when the flow fails or a report is missing
or can't be read: a check that can't run fails.
"""
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

PLATFORM_DIR = os.path.join("sky130hd", "gs_cal", "base")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    """A report is missing, or does not say what the bench reads from it."""


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: missing")
    with open(path, errors="replace") as f:
        return f.read()


def route_violations(log_text, name="5_2_route.log"):
    """Detailed routing's final DRC count: the last 'Number of violations = N'
    of its log (each iteration prints one; the last is the routed result)."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise ReportError(f"{name}: no 'Number of violations' line (routing did not finish)")
    return int(counts[-1])


def klayout_violations(lyrdb_text, name="6_drc.lyrdb"):
    """Items of a KLayout report database: each is one DRC marker."""
    try:
        root = ET.fromstring(lyrdb_text)
    except ET.ParseError as e:
        raise ReportError(f"{name}: not a KLayout report database ({e})")
    if root.tag != "report-database":
        raise ReportError(f"{name}: root element {root.tag!r}, not report-database")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{name}: no <items> section (the DRC did not finish)")
    return len(items.findall("item"))


def antenna_violations(log_text, name="5_2_route.log"):
    """Net and pin violations of the last antenna check in detailed
    routing's log (the flow's check_antennas after its repairs; its report
    file drt_antennas.log lists the nets, and is empty when there are none)."""
    nets = re.findall(r"Found\s+(\d+)\s+net violations", log_text)
    pins = re.findall(r"Found\s+(\d+)\s+pin violations", log_text)
    if not nets or not pins:
        raise ReportError(f"{name}: no antenna check result (net and pin violations)")
    return int(nets[-1]) + int(pins[-1])


def corner_slacks(rpt_text, corner, name=None):
    """(setup, hold) worst slack in ns from flow/sta.tcl's report of one
    corner: 'worst slack max N' and 'worst slack min N', each exactly once,
    under the header naming that corner."""
    name = name or f"sta_{corner}.rpt"
    head = re.search(r"gs_cal timing: corner (\S+?),", rpt_text)
    if not head:
        raise ReportError(f"{name}: no 'gs_cal timing: corner' header")
    if head.group(1) != corner:
        raise ReportError(f"{name}: reports corner {head.group(1)!r}, not {corner!r}")
    out = {}
    for kind in ("max", "min"):
        found = re.findall(r"^worst slack " + kind + r"\s+(\S+)\s*$", rpt_text, re.M)
        if len(found) != 1:
            raise ReportError(f"{name}: {len(found)} 'worst slack {kind}' lines, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{name}: worst slack {kind} is not a number: {found[0]!r}")
        if value != value or value in (float("inf"), float("-inf")):
            # OpenSTA prints INF when no path is constrained: nothing was timed
            raise ReportError(f"{name}: worst slack {kind} is {found[0]} (no constrained path)")
        out[kind] = value
    return out["max"], out["min"]


def worst(setup, hold):
    """The corner's figure: the worse (smaller) of its setup and hold slack."""
    return min(setup, hold)


def figures(work):
    """Every figure of a finished flow in folder work (WORK_HOME)."""
    logs = os.path.join(work, "logs", PLATFORM_DIR)
    reports = os.path.join(work, "reports", PLATFORM_DIR)
    fig = {}
    fig["route_drc"] = route_violations(read(os.path.join(logs, "5_2_route.log")))
    fig["klayout_drc"] = klayout_violations(read(os.path.join(reports, "6_drc.lyrdb")))
    fig["antenna"] = antenna_violations(read(os.path.join(logs, "5_2_route.log")))
    fig["violations"] = fig["route_drc"] + fig["klayout_drc"] + fig["antenna"]
    for corner in ("slow", "fast"):
        setup, hold = corner_slacks(read(os.path.join(work, f"sta_{corner}.rpt")), corner)
        fig[f"setup_{corner}_ns"] = setup
        fig[f"hold_{corner}_ns"] = hold
        fig[f"slack_{corner}_ns"] = worst(setup, hold)
    return fig


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    rundir = os.environ.get("SIGNOFF_DIR")
    if not rundir:
        print("flow: SIGNOFF_DIR is not set (signoff runs this bench in its own folder)")
        return 1
    work = os.path.join(rundir, "orfs")
    log = os.path.join(rundir, "flow.log")
    t0 = time.monotonic()
    with open(log, "w") as f:
        rc = subprocess.call([os.path.join(root, "flow", "run.sh"), work],
                             stdout=f, stderr=subprocess.STDOUT, cwd=root)
    wall = time.monotonic() - t0
    if rc != 0:
        tail = open(log, errors="replace").read().splitlines()[-15:]
        print("\n".join(tail))
        print(f"flow: flow/run.sh failed (exit {rc}); its log is {log}")
        return 1
    try:
        fig = figures(work)
    except ReportError as e:
        print(f"flow: {e}")
        return 1
    for name in ("route_drc", "klayout_drc", "antenna", "violations",
                 "setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns",
                 "slack_slow_ns", "slack_fast_ns"):
        print(f"{name} = {fig[name]:g}")
    print(f"flow_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
