#!/usr/bin/env python3
"""mstop bench (a sign-off command bench): the OTA's operating point as the
stage biases and loads it in phi2, its MST Rz and Cc from tools/mst.py, and
where that Rz falls in the trim bank's span at the same corner.

The deck is benches/mstop.cir after the sign-off's header and cells
($SIGNOFF_HEADER, $SIGNOFF_NETLIST), with one echo line for each device value
that tools/mst.py reads: the BSIM4 operating-point values gm gds cgg cgd cgso
cgdo cgbo capbd of the four roles
    in = XM2, mir = XM4, drv = XM6, src = XM7 of gs_ota
probed inside the stage (each device's model name read from the netlist, so
the probes follow a change of device type). Device probes need the
schematic: run it as
    signoff sim signoff/stage.toml mstop --corner C --schematic
(an extracted netlist renumbers the devices and the probes then fail).

Besides, for the class-AB second stage (tools/mst.py): XCB's and Cc's
capacitance and XRF's resistance at the corner (probed inside gs_ota), and
the divider v(g7)/v(n1) from an ac run at 20 MHz (h7_ac).

It writes mstop_op.txt (tools/mst.py's device form, with f, cl, xcb, xrf and
gs_ota's Cc as cc, fixed) and mstop.log into $SIGNOFF_DIR, runs tools/mst.py
on the file, and prints
    rz_mst_ohm                 Rz from Yang's (24) at gs_ota's Cc, class AB
    cc_mst_pf                  that Cc (gs_ota's own, probed)
    pm_design_deg, pm_network_deg   (tools/mst.py)
    rz_c0_ohm, rz_c15_ohm      the trim span, as benches/rztrim.sp measures it
    rz_mst_code                where the MST Rz falls in the span, a
                               fractional code (outside 0..15: beyond an end,
                               by the end step)
    rz_cancel_ohm, rz_cancel_code  the Rz that (25a) needs at that Cc, and
                               its code
    rz_net_ohm, rz_net_at_lower_end  the full small-signal network's own
                               fastest Rz (tools/mst.py), 1 if on its
                               search's lower end
    gm6_ms, gm7_ms, cg7_pf, xcb_pf, xrf_kohm   the class-AB term's inputs
    f7_mhz, h7, h7_ac, gm2_ms, c1_pf   g7's corner, XCB/(XCB + C_g7) and
                               the deck's measured divider, the second
                               stage's gm and n1's C1 that the equations take
    pm_net_c8_deg              the full network's loop phase margin at code
                               8's Rz (against the ota bench's pm_phi2_c8:
                               the phase that the network leaves out)
    f, cl_pf, i_stage_ua, out_v
Exits non-zero, with the reason, when ngspice fails, a value is missing or
not a finite number, the bias is not running, or tools/mst.py refuses the
operating point (a check that can't run fails).
"""
import math
import os
import re
import subprocess
import sys

ROLES = (("in", "XM2"), ("mir", "XM4"), ("drv", "XM6"), ("src", "XM7"))
KEYS = ("gm", "gds", "cgg", "cgd", "cgso", "cgdo", "cgbo", "capbd")
WIRES = ("cw1", "cw2")
# the class-AB second stage and the OTA's own Cc (tools/mst.py): XCB and Cc
# (the kit's MIM, its capacitor c1), XRF (res_high_po: its head and body
# resistors), probed at the corner; h7_ac the divider v(g7)/v(n1) that the
# deck measures at F_H7 (a check on XCB/(XCB + C_g7))
CLASS_AB = ("xcb", "xrf", "cc_ota", "h7_ac")
NET = ("f", "cl")
BANK = tuple(f"rz{c}" for c in range(16))
OTHER = ("i_stage_ua", "out_v", "n1_v", "gate_excursion_v")
LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)\s*$")
# the stage must draw at least this much (a stopped bias draws ~1 uA)
I_STAGE_MIN_UA = 100.0


def op_names():
    """Every name that the deck must print."""
    return ([f"{r}.{k}" for r, _ in ROLES for k in KEYS]
            + list(WIRES) + list(NET) + list(BANK) + list(OTHER) + list(CLASS_AB))


def parse_values(text, names):
    """{name: float} for every name in names, from 'name = value' lines of
    ngspice's output; ValueError naming what is missing, garbled or not
    finite (an absent probe prints 'name = ' with nothing after it)."""
    found = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if m and m.group(1) in names:
            name, raw = m.group(1), m.group(2)
            try:
                value = float(raw)
            except ValueError:
                raise ValueError(f"{name}: not a number: {raw!r}")
            if not math.isfinite(value):
                raise ValueError(f"{name}: not finite: {raw!r}")
            found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError("missing from the simulation's output: "
                         + ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else ""))
    return found


def subckt_lines(netlist_text, name):
    """The lines of .subckt NAME (continuations joined), without its
    .subckt and .ends lines; ValueError if it is not there."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(r"^\.subckt\s+" + re.escape(name) + r"\b.*?$(.*?)^\.ends\b",
                  joined, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {name} in the netlist")
    return [ln.strip() for ln in m.group(1).splitlines()
            if ln.strip() and not ln.lstrip().startswith("*")]


def device_models(netlist_text, cell="gs_ota", devices=tuple(d for _, d in ROLES)):
    """{device: model} for the devices of cell: the fifth word of each
    instance line (X d g s b model ...)."""
    models = {}
    for ln in subckt_lines(netlist_text, cell):
        words = ln.split()
        if words[0].upper() in devices and len(words) >= 6:
            models[words[0].upper()] = words[5].lower()
    missing = [d for d in devices if d not in models]
    if missing:
        raise ValueError(f"{cell} has no device " + ", ".join(missing))
    return models


def instance_of(stage_text, cell, parent="gs_core"):
    """The instance name (lowercase) of cell inside parent."""
    for ln in subckt_lines(stage_text, parent):
        words = [w for w in ln.split() if "=" not in w]
        if words[0][0] in "xX" and words[-1].lower() == cell:
            return words[0].lower()
    raise ValueError(f"no instance of {cell} in {parent}")


def probe_lines(models, ota_path):
    """ngspice echo lines for each role's values."""
    out = []
    for role, dev in ROLES:
        path = f"@m.{ota_path}.{dev.lower()}.m{models[dev]}"
        for k in KEYS:
            out.append(f'echo "{role}.{k} = $&{path}[{k}]"')
    return out


def class_ab_probe_lines(ota_path):
    """ngspice echo lines for XCB, XRF and the OTA's Cc (XCC) inside gs_ota
    at ota_path: the kit's cap_mim_m3_1 is one capacitor c1, its
    res_high_po_0p35 a res_high_po x0 of a head and a body resistor."""
    return [
        f'echo "xcb = $&@c.{ota_path}.xcb.c1[capacitance]"',
        f'let xrfv = @r.{ota_path}.xrf.x0.rhead[resistance] + @r.{ota_path}.xrf.x0.rbody[resistance]',
        'echo "xrf = $&xrfv"',
        f'echo "cc_ota = $&@c.{ota_path}.xcc.c1[capacitance]"',
    ]


def fractional_code(rz, bank):
    """Where rz falls among the 16 codes' resistances bank[0..15] (rising),
    as a fractional code: linear between neighbours, and beyond an end by
    that end's step. ValueError if the bank does not rise at every step."""
    if len(bank) != 16:
        raise ValueError(f"the bank has {len(bank)} codes, not 16")
    for c in range(15):
        if not bank[c + 1] > bank[c]:
            raise ValueError(f"the bank does not rise from code {c} to {c + 1}: "
                             f"{bank[c]:g} -> {bank[c + 1]:g} ohm")
    if rz <= bank[0]:
        return (rz - bank[0]) / (bank[1] - bank[0])
    if rz >= bank[15]:
        return 15 + (rz - bank[15]) / (bank[15] - bank[14])
    for c in range(15):
        if bank[c] <= rz <= bank[c + 1]:
            return c + (rz - bank[c]) / (bank[c + 1] - bank[c])
    raise ValueError("unreachable")


def op_file_text(values, corner=""):
    """tools/mst.py's device form, with f and cl."""
    lines = [
        "# Device form for tools/mst.py, written by benches/mstop.py (mstop bench"
        + (f", corner {corner}" if corner else "") + ").",
        "# gs_ota inside the stage (gs_core) in phi2 of normal operation, code 8,",
        "# biased by gs_bias, out at its DC rest (out_v below); in = XM2, mir = XM4,",
        "# drv = XM6, src = XM7. cw1: the stage's wire estimates at n1 and cz;",
        "# cw2: at out. f: Re v(x)/v(out) at 1 MHz with an AC current into out.",
        "# cl: everything on out in phi2 but the OTA, its trim bank and cw2, from",
        "# the out admittance at 1 MHz of the stage in pd less that of the OTA in pd.",
        f"# out_v = {values['out_v']:.6g}, i_stage_ua = {values['i_stage_ua']:.6g}",
    ]
    for role, _ in ROLES:
        for k in KEYS:
            lines.append(f"{role}.{k} = {values[f'{role}.{k}']:.6g}")
    for k in WIRES + NET:
        lines.append(f"{k} = {values[k]:.6g}")
    lines += ["# class AB: XCB, XRF (g7 to p8), and gs_ota's own Cc, fixed",
              f"xcb = {values['xcb']:.6g}", f"xrf = {values['xrf']:.6g}",
              f"cc = {values['cc_ota']:.6g}"]
    return "\n".join(lines) + "\n"


MST_FIGURES = ("rz_ohm", "cc_f", "pm_deg", "pm_network_deg", "damping", "ugf_hz",
               "gm2_s", "c1_f", "rz_cancel_ohm", "rz_network_ohm", "rz_network_at_lower_end",
               "h7", "f7_hz")


def run_mst(root, opfile):
    """Run tools/mst.py on opfile; its figures, or ValueError with its
    message."""
    r = subprocess.run([sys.executable, os.path.join(root, "tools", "mst.py"), opfile],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise ValueError("tools/mst.py: " + (r.stderr.strip() or f"exit {r.returncode}"))
    return parse_values(r.stdout, MST_FIGURES)


# the code of the operating point (gs_cal's first trial), at whose Rz the
# full network's phase margin is printed beside the ota bench's pm_phi2_c8
MID_CODE = 8


def network_pm_at(opfile, rz):
    """tools/mst.py's full small-signal network (class AB, gs_ota's Cc) for
    the operating point in opfile: its loop phase margin at Rz (deg)."""
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                    "tools"))
    import mst
    try:
        v = mst.read_op(opfile)
        return mst.network_pm(mst.stage_params(v), v["cl"], v["f"], rz, v["cc"])[1]
    except (mst.OpError, KeyError) as e:
        raise ValueError(f"tools/mst.py's network at Rz = {rz:g} ohm: {e}")


def figures(values, mst, pm_mid=None):
    """The bench's printed figures, from the deck's values and mst.py's;
    pm_mid: the network's phase margin at code MID_CODE's Rz, if given."""
    bank = [values[f"rz{c}"] for c in range(16)]
    cg7 = (values["src.cgg"] + values["src.cgso"] + values["src.cgdo"]
           + values["src.cgbo"])
    return {
        "rz_mst_ohm": mst["rz_ohm"],
        "cc_mst_pf": mst["cc_f"] * 1e12,
        "pm_design_deg": mst["pm_deg"],
        "pm_network_deg": mst["pm_network_deg"],
        "rz_c0_ohm": bank[0],
        "rz_c15_ohm": bank[15],
        "rz_mst_code": fractional_code(mst["rz_ohm"], bank),
        "rz_cancel_ohm": mst["rz_cancel_ohm"],
        "rz_cancel_code": fractional_code(mst["rz_cancel_ohm"], bank),
        "rz_net_ohm": mst["rz_network_ohm"],
        "rz_net_at_lower_end": mst["rz_network_at_lower_end"],
        "gm6_ms": values["drv.gm"] * 1e3,
        "gm7_ms": values["src.gm"] * 1e3,
        "cg7_pf": cg7 * 1e12,
        "xcb_pf": values["xcb"] * 1e12,
        "xrf_kohm": values["xrf"] * 1e-3,
        "f7_mhz": mst["f7_hz"] * 1e-6,
        "h7": mst["h7"],
        "h7_ac": values["h7_ac"],
        "gm2_ms": mst["gm2_s"] * 1e3,
        "c1_pf": mst["c1_f"] * 1e12,
        **({f"pm_net_c{MID_CODE}_deg": pm_mid} if pm_mid is not None else {}),
        "f": values["f"],
        "cl_pf": values["cl"] * 1e12,
        "i_stage_ua": values["i_stage_ua"],
        "out_v": values["out_v"],
    }


def check_values(values):
    """Refuse an operating point that the figures can't stand on."""
    if values["i_stage_ua"] < I_STAGE_MIN_UA:
        raise ValueError(f"the stage draws {values['i_stage_ua']:.3g} uA: "
                         "gs_bias is not running in the operating point")
    if values["gate_excursion_v"] >= 0.1:
        raise ValueError(f"a trim switch gate lies {values['gate_excursion_v']:.3g} V "
                         "outside vss .. vdd: a false operating point")
    if not 0 < values["f"] <= 1:
        raise ValueError(f"feedback factor f = {values['f']:g} is not in (0, 1]")
    if not values["cl"] > 0:
        raise ValueError(f"load cl = {values['cl']:g} F is not positive")
    for k in ("xcb", "xrf", "cc_ota"):
        if not values[k] > 0:
            raise ValueError(f"{k} = {values[k]:g} is not positive")
    if not 0 < values["h7_ac"] < 1:
        raise ValueError(f"g7 follows n1 by {values['h7_ac']:g}: not a divider "
                         "(XCB or g7 not as gs_ota draws them)")


ERROR_LINE = re.compile(r"^\s*error\b|\baborted\b|timestep too small|singular matrix", re.I)


def ngspice_errors(text):
    """ngspice's error lines. Its warnings are not errors: an operating point
    that dynamic gmin stepping fails to find and true gmin stepping then
    finds is a converged operating point (the values are checked anyway)."""
    return [l.strip() for l in text.splitlines() if ERROR_LINE.search(l)]


def build_deck(root, header, netlist_path):
    netlist = open(netlist_path).read()
    stage = open(os.path.join(root, "stage", "gs_stage.spice")).read()
    models = device_models(netlist)
    ota = "xa." + instance_of(stage, "gs_ota")
    body = open(os.path.join(root, "benches", "mstop.cir")).read().replace("$ROOT", root)
    if "* @probes@" not in body:
        raise ValueError("benches/mstop.cir lacks its '* @probes@' line")
    body = body.replace("* @probes@", "\n".join(probe_lines(models, ota)
                                                + class_ab_probe_lines(ota)))
    return ("grus-settle mstop bench: the OTA's operating point in phi2, and the trim span\n"
            f".include {header}\n.include {netlist_path}\n" + body)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        rundir = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        sys.exit(f"mstop.py: {e.args[0]} is not set (run it through signoff)")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        deck_text = build_deck(root, header, netlist)
    except (OSError, ValueError) as e:
        sys.exit(f"mstop.py: {e}")
    deck = os.path.join(rundir, "mstop.sp")
    with open(deck, "w") as f:
        f.write(deck_text)
    run = subprocess.run(["ngspice", "-b", deck], cwd=rundir, capture_output=True, text=True)
    with open(os.path.join(rundir, "mstop.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"mstop.py: ngspice exited with {run.returncode}; see {rundir}/mstop.log")
    errors = ngspice_errors(run.stdout + run.stderr)
    if errors:
        sys.exit("mstop.py: ngspice reported: " + errors[0].strip())
    try:
        values = parse_values(run.stdout, op_names())
        check_values(values)
        opfile = os.path.join(rundir, "mstop_op.txt")
        with open(opfile, "w") as f:
            f.write(op_file_text(values, os.environ.get("SIGNOFF_CORNER", "")))
        fig = figures(values, run_mst(root, opfile),
                      network_pm_at(opfile, values[f"rz{MID_CODE}"]))
    except (OSError, ValueError) as e:
        sys.exit(f"mstop.py: {e}")
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
