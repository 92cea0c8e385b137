"""Layout of gs_rztrim and gs_ota on SKY130, drawn through Magic.

    $PYTHON_EXE layout/core.py [--drc] [CELL ...]

writes build/layout/CELL.tcl, runs it in Magic in batch (the kit's magicrc)
and leaves build/gds/CELL.gds. Transistor rows, taps and wiring are painted
here in Magic's abstract layers (Magic adds the implants, wells' contacts and
contact cuts); the poly resistors come from the kit's device generators
(sky130::sky130_fd_pr__res_high_po_5p73 and so on), and the MIM capacitors
are painted in the generator's geometry (mim, below). --drc runs
Magic's full DRC on each cell and prints every error.

Every size is one number near the top, taken from cells/gs_ota.spice and
cells/gs_rztrim.spice; a change of sizes there is a change of these lines.
Coordinates are in um on Magic's 5 nm grid.
"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK, "sky130A/libs.tech/magic/sky130A.magicrc")

# ---------------------------------------------------------------- sizes
# gs_rztrim (cells/gs_rztrim.spice)
RZ_RU_L = 1.8         # unit resistor: two res_high_po_5p73 of this L in parallel
RZ_SW_W = 5.0         # unit bypass switch, nfet_01v8_lvt
RZ_SW_L = 0.15
RZ_SW_N = [8, 4, 2, 1]            # unit switches of bits 0..3
RZ_RU_N = [1, 2, 4, 8]            # unit resistors of bits 0..3
RZ_G_SEG_L = 17.0     # gate resistor segment, res_xhigh_po_0p35
RZ_G_SEGS = [1, 2, 4, 8]          # segments of XG0..XG3 (17, 34, 68, 136 um)
RZ_INV_WN, RZ_INV_WP, RZ_INV_L = 0.42, 0.84, 0.15

# gs_ota (cells/gs_ota.spice); W of a finger x number of fingers
OTA_L = 1.0           # every device but the pair and the small ones below
# Fingers are wide: the kit's models lose gain in narrow ones (a 20 um input
# device drawn as four 5 um fingers read 2.2 dB less open-loop gain at
# ff_hot than one 20 um device; as two 10 um fingers, nothing: design notes)
OTA_PAIR_L = 1.2
OTA_PAIR_WF = 12.0                     # XM1, XM2: pfet_01v8_lvt 24 um each, 2 fingers
OTA_MIR_WF = 5.0                       # XM3, XM4: nfet_01v8 10 um each, 2 fingers
OTA_TAIL_WF, OTA_TAIL_NF = 8.625, 4    # XM5: pfet_01v8 34.5 um
OTA_M6_WF, OTA_M6_NF = 8.75, 8         # XM6: nfet_01v8 70 um
OTA_M7_WF, OTA_M7_NF = 12.0, 10        # XM7: pfet_01v8 120 um
OTA_M8_W = 5.0                         # XM8: pfet_01v8, the local vbp diode, 1 finger
OTA_N8_W = 2.0                         # XN8: nfet_01v8 on vbn, 1 finger
OTA_PU_W, OTA_PU_L = 0.42, 0.35        # XPU: pfet_01v8, p8 to vdd in pd
OTA_INV_WN, OTA_INV_WP, OTA_INV_L = 0.42, 0.84, 0.5   # XIN, XIP: pdb = not pd
OTA_PD_W, OTA_PD_L = 0.42, 0.15        # XMPD: nfet_01v8
OTA_RF_L, OTA_RF_SEGS = 60.0, 2        # XRF: res_high_po_0p35, 2 straight segments of 30 um
OTA_CB_W = 31.47                       # XCB: cap_mim_m3_1 31.47 x 31.47 um
OTA_CC_W = 14.847                      # XCC: cap_mim_m3_1 14.847 x 14.847 um

# ---------------------------------------------------------------- rules
GRID = 0.005
SD = 0.50        # source/drain strip between two gates (contact 0.17 centred)
PC_GAP = 0.25    # diffusion edge to the poly contact (licon.14: 0.19, 0.235 on pdiff)
TRK_W, TRK_P = 0.30, 0.50   # metal2 track width and pitch over a row
M3_W = 0.40                 # metal3 strap width


def g(v):
    """Round to Magic's grid."""
    return round(round(v / GRID) * GRID, 3)


class Cell:
    """A cell as a list of Magic commands."""

    def __init__(self, name):
        self.name = name
        self.cmds = []
        self.ports = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((g(x1), g(x2)))
        y1, y2 = sorted((g(y1), g(y2)))
        self.cmds.append(f"box {x1}um {y1}um {x2}um {y2}um")
        self.cmds.append(f"paint {layer}")

    def erase(self, layer, x1, y1, x2, y2):
        self.cmds.append(f"box {g(x1)}um {g(y1)}um {g(x2)}um {g(y2)}um")
        self.cmds.append(f"erase {layer}")

    def label(self, net, layer, x1, y1, x2, y2, port=False):
        """A label on metal; a port of the cell when port is set."""
        self.cmds.append(f"box {g(x1)}um {g(y1)}um {g(x2)}um {g(y2)}um")
        self.cmds.append(f"label {net} center {layer}")
        if port:
            self.ports.append(net)
            self.cmds.append(f"port make {len(self.ports)}")

    def device(self, kind, inst, x, y, **params):
        """A kit device from Magic's generator, lower left at (x, y)."""
        p = " ".join(f"{k} {v}" for k, v in params.items())
        self.cmds.append(f"box {g(x)}um {g(y)}um {g(x)}um {g(y)}um")
        self.cmds.append(f"magic::gencell sky130::{kind} {inst} {p}")


# ---------------------------------------------------------------- vias
LAYERS = ["li", "m1", "m2", "m3", "m4"]
VIA = {("li", "m1"): ("mcon", 0.17), ("m1", "m2"): ("via1", 0.26),
       ("m2", "m3"): ("via2", 0.28), ("m3", "m4"): ("via3", 0.32)}
PAD = {"li": 0.0, "m1": 0.03, "m2": 0.05, "m3": 0.06, "m4": 0.06}
MINPAD = {"li": 0.0, "m1": 0.145, "m2": 0.13, "m3": 0.25, "m4": 0.25}   # half sides of minimum-area pads


def via(c, x, y, lo, hi, pad=True):
    """A stack of vias centred on (x, y) from layer lo up to layer hi, with
    a metal pad of each layer between."""
    i, j = LAYERS.index(lo), LAYERS.index(hi)
    for k in range(i, j):
        a, b = LAYERS[k], LAYERS[k + 1]
        name, s = VIA[(a, b)]
        c.box(name, x - s / 2, y - s / 2, x + s / 2, y + s / 2)
        if pad:
            for lay in (a, b):
                e = max(s / 2 + PAD[lay], MINPAD[lay])
                c.box(lay, x - e, y - e, x + e, y + e)


# ---------------------------------------------------------------- MOS rows
class Row:
    """Positions of a drawn transistor row."""


def mos_row(c, x0, y0, kind, L, W, regions, gates, gate_side, tracks,
            track_at="over", dummies=(), dummy_side="bottom", to_rail=None):
    """One diffusion strip with len(gates) poly fingers.

    regions: the net of each source/drain strip (len(gates) + 1 of them);
    gates: the net of each finger; gate_side: net -> 'top' or 'bottom', the
    side of the poly contact (fingers of one net share a metal1 bus there);
    tracks: nets of the metal2 tracks that collect the strips, over the
    diffusion (track_at 'over') or beside it ('below' / 'above', for narrow
    devices); dummies: finger indices tied to the strip outside them (gate,
    source and drain on one net: LVS drops them), contacted on dummy_side;
    to_rail = (net, y): the metal1 columns of that net's strips run on to y
    (a supply rail).
    Returns a Row with .track[net] = (y1, y2), .x1, .x2, .bus[net] = rect,
    .col[i] = x of strip i, .ytop, .ybot (outer extent).
    """
    diff = {"nfet": "ndiff", "nfetlvt": "ndiff", "pfet": "pdiff", "pfetlvt": "pdiff"}[kind]
    cont = {"ndiff": "ndc", "pdiff": "pdc"}[diff]
    n = len(gates)
    assert len(regions) == n + 1
    pitch = SD + L
    x1 = x0
    x2 = x0 + n * pitch + SD
    yt = y0 + W
    r = Row()
    r.x1, r.x2 = x1, x2
    r.col = [x0 + i * pitch + SD / 2 for i in range(n + 1)]
    r.bus = {}
    r.track = {}      # net -> its first track
    r.tracks = []     # (net, y1, y2) of every track
    c.box(diff, x1, y0, x2, yt)
    # tracks
    if track_at == "over":
        ntr = len(tracks)
        span = (ntr - 1) * TRK_P
        ymid = y0 + W / 2
        ys = [ymid + span / 2 - k * TRK_P for k in range(ntr)]
        assert W >= span + TRK_W, f"{ntr} tracks do not fit over W={W}"
    elif track_at == "below":
        ys = [y0 - 0.45 - k * TRK_P for k in range(len(tracks))]
    else:
        ys = [yt + 0.45 + k * TRK_P for k in range(len(tracks))]
    for net, yc in zip(tracks, ys):
        if net is None:       # a track position kept free
            continue
        r.track.setdefault(net, (yc - TRK_W / 2, yc + TRK_W / 2))
        r.tracks.append((net, yc - TRK_W / 2, yc + TRK_W / 2))
        c.box("m2", x1 - 0.3, yc - TRK_W / 2, x2 + 0.3, yc + TRK_W / 2)
    # source/drain strips: contact, li, mcon, metal1 column, via1 to its track
    for i, net in enumerate(regions):
        cx = r.col[i]
        cy1, cy2 = y0 + 0.06, yt - 0.06
        c.box(cont, cx - 0.085, cy1, cx + 0.085, cy2)
        c.box("li", cx - 0.085, cy1 - 0.08, cx + 0.085, cy2 + 0.08)
        c.box("mcon", cx - 0.085, cy1, cx + 0.085, cy2)
        m1y1, m1y2 = cy1 - 0.06, cy2 + 0.06
        for tnet, t1, t2 in r.tracks:
            if tnet != net:
                continue
            m1y1 = min(m1y1, t1 - 0.03)
            m1y2 = max(m1y2, t2 + 0.03)
            c.box("via1", cx - 0.13, (t1 + t2) / 2 - 0.13, cx + 0.13, (t1 + t2) / 2 + 0.13)
        if to_rail and net == to_rail[0]:
            m1y1 = min(m1y1, to_rail[1])
            m1y2 = max(m1y2, to_rail[1])
        c.box("m1", cx - 0.13, m1y1, cx + 0.13, m1y2)
    # fingers and their poly contacts
    pads = {}
    for i, net in enumerate(gates):
        gx1 = x0 + SD + i * pitch
        gx2 = gx1 + L
        gxc = (gx1 + gx2) / 2
        side = gate_side.get(net, "top")
        if i in dummies:
            side = dummy_side
        if side == "top":
            pcy1 = yt + PC_GAP
        else:
            pcy1 = y0 - PC_GAP - 0.17
        pcy2 = pcy1 + 0.17
        pw = max(0.17, L - 0.16) if L >= 0.33 else 0.17
        if side == "top":
            c.box("poly", gx1, y0 - 0.13, gx2, pcy2 + 0.08)
        else:
            c.box("poly", gx1, pcy1 - 0.08, gx2, yt + 0.13)
        c.box("poly", gxc - pw / 2 - 0.08, pcy1 - 0.08, gxc + pw / 2 + 0.08, pcy2 + 0.08)
        c.box("pc", gxc - pw / 2, pcy1, gxc + pw / 2, pcy2)
        c.box("li", gxc - pw / 2 - 0.06, pcy1 - 0.08, gxc + pw / 2 + 0.06, pcy2 + 0.08)
        c.box("mcon", gxc - 0.085, pcy1, gxc + 0.085, pcy2)
        my = (pcy1 + pcy2) / 2
        c.box("m1", gxc - 0.145, my - 0.145, gxc + 0.145, my + 0.145)
        if kind.endswith("lvt"):
            c.box(kind, gx1, y0, gx2, yt)
        key = ("dummy", i) if i in dummies else net
        pads.setdefault(key, []).append((gxc, my))
    # metal1 gate buses
    for key, pl in pads.items():
        if isinstance(key, tuple):
            # a dummy: its pad joins the strip on its outer side
            i = key[1]
            gxc, my = pl[0]
            outer = r.col[i] if i == 0 else r.col[i + 1]
            c.box("m1", min(outer, gxc) - 0.13, my - 0.145, max(outer, gxc) + 0.13, my + 0.145)
            ylo, yhi = sorted((my, (y0 + yt) / 2))
            c.box("m1", outer - 0.13, ylo - 0.115, outer + 0.13, yhi)
            continue
        xs = [p[0] for p in pl]
        my = pl[0][1]
        rect = (min(xs) - 0.145, my - 0.145, max(xs) + 0.145, my + 0.145)
        c.box("m1", *rect)
        r.bus[key] = rect
    r.ytop = max([yt + PC_GAP + 0.25] + [t[2] for t in r.tracks])
    r.ybot = min([y0 - PC_GAP - 0.25] + [t[1] for t in r.tracks])
    r.y0, r.yt = y0, yt
    return r


def tap(c, kind, x1, y1, x2, h=0.6):
    """A substrate ('p') or n-well ('n') tap strip with its metal1 rail;
    returns the rail rectangle."""
    sd, sc = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    c.box(sd, x1, y1, x2, y1 + h)
    ym = y1 + h / 2
    c.box(sc, x1 + 0.12, ym - 0.085, x2 - 0.12, ym + 0.085)
    c.box("li", x1 + 0.04, ym - 0.085, x2 - 0.04, ym + 0.085)
    c.box("mcon", x1 + 0.12, ym - 0.085, x2 - 0.12, ym + 0.085)
    rail = (x1, ym - 0.2, x2, ym + 0.2)
    c.box("m1", *rail)
    return rail


# ---------------------------------------------------------------- running Magic
def run_magic(cell, drc=False):
    """Write build/layout/CELL.tcl, run it, leave build/gds/CELL.gds."""
    os.makedirs(os.path.join(ROOT, "build/layout"), exist_ok=True)
    os.makedirs(os.path.join(ROOT, "build/gds"), exist_ok=True)
    gds = os.path.join(ROOT, "build/gds", cell.name + ".gds")
    # drawn in CELL_h and written flattened as CELL: written as a hierarchy,
    # the generators' resistors lose their RPM layer in the GDS and read
    # back as res_generic_po (doc/design-notes.md)
    lines = ["drc off", f"cellname create {cell.name}_h", f"load {cell.name}_h",
             "snap internal"] + cell.cmds
    lines += ["select top cell", "puts \"BBOX [box values]\""]
    if drc:
        lines += ["drc style drc(full)", "drc on", "select top cell",
                  "drc check", "drc catchup",
                  "set errs [drc listall why]",
                  "puts \"DRCCOUNT [llength $errs]\"",
                  "foreach {why boxes} $errs { puts \"DRC: $why :: [lrange $boxes 0 2]\" }"]
    lines += [f"load {cell.name}_h", "select top cell", f"flatten {cell.name}",
              f"load {cell.name}", f"gds write {gds}", "quit -noprompt"]
    tcl = os.path.join(ROOT, "build/layout", cell.name + ".tcl")
    with open(tcl, "w") as f:
        f.write("\n".join(lines) + "\n")
    out = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, tcl],
                         capture_output=True, text=True,
                         cwd=os.path.join(ROOT, "build/layout"))
    log = out.stdout + out.stderr
    with open(os.path.join(ROOT, "build/layout", cell.name + ".log"), "w") as f:
        f.write(log)
    for line in log.splitlines():
        if line.startswith(("DRC", "BBOX")) or "rror" in line:
            print(f"{cell.name}: {line}")
    if not os.path.exists(gds):
        sys.exit(f"{cell.name}: Magic wrote no GDS (build/layout/{cell.name}.log)")
    return gds


# ---------------------------------------------------------------- kit resistors
# Magic's generators (guard 0) put a resistor's poly at (0, 0)-(w, l + HEADS)
# from its lower left, with a metal1 terminal over each head.
HEADS = 4.16


def res_term(x, y, w, l, end):
    """Metal1 rectangle of a generated poly resistor's terminal ('bot' or 'top')."""
    if end == "bot":
        return (x + 0.02, y + 0.06, x + w - 0.02, y + 2.10)
    return (x + 0.02, y + l + 2.06, x + w - 0.02, y + l + HEADS - 0.06)


def cen(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


def strap(c, layer, x1, y1, x2, y2, w):
    """A straight wire of width w from (x1, y1) to (x2, y2), horizontal or
    vertical."""
    if abs(y1 - y2) < 1e-9:
        c.box(layer, min(x1, x2) - w / 2, y1 - w / 2, max(x1, x2) + w / 2, y1 + w / 2)
    elif abs(x1 - x2) < 1e-9:
        c.box(layer, x1 - w / 2, min(y1, y2) - w / 2, x1 + w / 2, max(y1, y2) + w / 2)
    else:
        raise ValueError("strap: neither horizontal nor vertical")


# ---------------------------------------------------------------- gs_rztrim
RZ_RW = 5.73          # res_high_po_5p73 width
RZ_RP = 6.38          # resistor pitch in the row
RZ_GW = 0.35          # res_xhigh_po_0p35 width (and res_high_po_0p35)
RZ_GP = 1.30          # gate resistor pitch


def build_rztrim():
    c = Cell("gs_rztrim")
    # ---- the resistor row: a dummy, the units in chain order (bit 3's
    # eight, bit 2's four, bit 1's two, bit 0's one), each as two strips in
    # parallel, a dummy. Each unit turns at alternate ends: a is the top of
    # U30, so s1, s2 and s3 are joints at the top and b is the bottom of U00.
    units = [f"U{bit}{k}" for bit in (3, 2, 1, 0) for k in range(RZ_RU_N[bit])]
    # each unit is two strips side by side in parallel, Ua and Ub
    strips = [u + h for u in units for h in "ab"]
    names = ["DL"] + strips + ["DR"]
    xs = [k * RZ_RP for k in range(len(names))]
    for nm, x in zip(names, xs):
        c.device("sky130_fd_pr__res_high_po_5p73", "X" + nm, x, 0, l=RZ_RU_L, guard=0)
    term = {nm: {e: res_term(x, 0, RZ_RW, RZ_RU_L, e) for e in ("bot", "top")}
            for nm, x in zip(names, xs)}
    inner = {3: [f"u3{k}" for k in range(1, 8)], 2: ["u21", "u22", "u23"], 1: ["u11"], 0: []}
    seq = inner[3] + ["s1"] + inner[2] + ["s2"] + inner[1] + ["s3"] + ["b"]
    # units[i] runs from seq[i-1] (or a) to seq[i]; the joint seq[i] is at
    # the bottom for even i, at the top for odd i. One metal1 bar at each
    # joint spans both strips of both units, so it also puts each unit's
    # two strips in parallel; the chain's two ends get a bar of their own.
    def bar(n1, n2, e):
        r1, r2 = term[n1][e], term[n2][e]
        c.box("m1", r1[0], max(r1[1], r2[1]), r2[2], min(r1[3], r2[3]))
    node_at = {"a": ("U30b", "top")}
    bar("U30a", "U30b", "top")
    end = "bot"
    for i, nm in enumerate(units):
        net = seq[i]
        node_at[net] = (nm + "b", end)
        if i + 1 < len(units):
            bar(nm + "a", units[i + 1] + "b", end)
        else:
            bar(nm + "a", nm + "b", end)
        end = "top" if end == "bot" else "bot"
    assert node_at["b"] == ("U00b", "bot") and node_at["s1"][1] == "top"
    # dummies: both terminals on vss, joined by metal1 on the outer edge
    # and down to the substrate rail below the row
    xr_end = xs[-1] + RZ_RW
    rail_lo = tap(c, "p", -0.6, -1.7, xr_end + 0.6)
    for nm in ("DL", "DR"):
        b, t = term[nm]["bot"], term[nm]["top"]
        xo = b[0] if nm == "DL" else b[2] - 0.3
        c.box("m1", xo, rail_lo[1], xo + 0.3, t[3])
    # ---- a substrate tap between the row and the switches
    y_tap2 = RZ_RU_L + HEADS + 0.8
    rail_mid = tap(c, "p", -0.6, y_tap2, xr_end + 0.6)
    # the two substrate rails joined at both ends
    for xj in (-0.6, xr_end + 0.2):
        c.box("m1", xj, rail_lo[1], xj + 0.4, rail_mid[3])

    # ---- the switch row: one island a bit, beside the joints it bypasses:
    # bit 3 (a - s1) right of s1's joint's left side (a is on n1, which
    # takes the long wire), bit 2 and bit 1 midway between their joints,
    # bit 0 over U00 (s3 - b)
    y_sw = y_tap2 + 0.6 + 0.9
    def gap_x(nm):                       # the gap right of resistor nm
        return xs[names.index(nm)] + RZ_RW + (RZ_RP - RZ_RW) / 2
    x_s1, x_s2, x_s3 = gap_x("U37b"), gap_x("U23b"), gap_x("U11b")
    width = {bit: RZ_SW_N[bit] * (SD + RZ_SW_L) + SD for bit in range(4)}
    x_isl = {3: x_s1 - 6.0,
             2: (x_s1 + x_s2 - width[2]) / 2,
             1: (x_s2 + x_s3 - width[1]) / 2,
             0: xs[names.index("U00a")]}
    # the island's strips: the outer strips (one more) on the net named
    # first: b for bit 0, whose eight fingers would otherwise load s3
    regions = {3: ("a", "s1"), 2: ("s2", "s1"), 1: ("s2", "s3"), 0: ("b", "s3")}
    order = ("a", "s1", "s2", "s3", "b")      # track heights, top to bottom
    isl = {}
    for bit in range(4):
        n = RZ_SW_N[bit]
        ra, rb = regions[bit]
        regs = [ra if k % 2 == 0 else rb for k in range(n + 1)]
        gate = f"gg{bit}"
        isl[bit] = mos_row(c, x_isl[bit], y_sw, "nfetlvt", RZ_SW_L, RZ_SW_W, regs,
                           [gate] * n, {gate: "top"},
                           [t if t in (ra, rb) else None for t in order])
    # tracks between islands, at one height a net: s1 (bit 3 - bit 2),
    # s2 (bit 2 - bit 1), s3 (bit 1 - bit 0)
    for b1, b2, net in ((3, 2, "s1"), (2, 1, "s2"), (1, 0, "s3")):
        t1 = isl[b1].track[net]
        assert t1 == isl[b2].track[net]
        c.box("m2", isl[b1].x2, t1[0], isl[b2].x1, t1[1])
    # resistor joints up to the switch tracks through metal3 (a and b at
    # their terminal's middle, the joints in the gap between two units)
    for net, bit in (("a", 3), ("s1", 3), ("s2", 2), ("s3", 1), ("b", 0)):
        nm, e = node_at[net]
        rect = term[nm][e]
        xg = cen(rect)[0] if net in ("a", "b") else gap_x(nm)
        yv = cen(rect)[1]
        r = isl[bit]
        t = r.track[net]
        yt = (t[0] + t[1]) / 2
        via(c, xg, yv, "m1", "m3")
        via(c, xg, yt, "m2", "m3")
        strap(c, "m3", xg, yv, xg, yt, M3_W)
        # the track reaches the strap
        c.box("m2", min(xg - 0.2, r.x1), t[0], max(xg + 0.2, r.x2), t[1])

    # ---- gate resistors: XGi as RZ_G_SEGS[i] straight res_xhigh_po
    # segments in series above bit i's island (LVS merges them); gg_i at the
    # bottom of the first segment, beside the island's gate bus. Below them
    # a channel of four metal3 lines from the inverters (left) to each
    # resistor's far end: bit 3's, the nearest end, on top, bit 0's at the
    # bottom, so that no line crosses another's riser
    y_bus = isl[0].y0 + RZ_SW_W + PC_GAP + 0.085
    y_ch = {bit: y_bus + 1.2 + 0.8 * bit for bit in range(4)}
    y_g = y_bus + 1.2 + 0.8 * 3 + 1.2
    far = {}
    for bit in range(4):
        x0 = isl[bit].x1
        n = RZ_G_SEGS[bit]
        segx = [x0 + j * RZ_GP for j in range(n)]
        for j, x in enumerate(segx):
            c.device("sky130_fd_pr__res_xhigh_po_0p35", f"XG{bit}_{j}", x, y_g,
                     l=RZ_G_SEG_L, guard=0)
        gt = [{e: res_term(x, y_g, RZ_GW, RZ_G_SEG_L, e) for e in ("bot", "top")}
              for x in segx]
        for j in range(n - 1):
            e = "top" if j % 2 == 0 else "bot"
            a, b = gt[j][e], gt[j + 1][e]
            if e == "top":
                c.box("m1", a[0], a[3] - 0.5, b[2], a[3])
            else:
                c.box("m1", a[0], a[1], b[2], a[1] + 0.5)
        # gg_i: the gate bus to the first segment's bottom terminal
        bus = isl[bit].bus[f"gg{bit}"]
        t0 = gt[0]["bot"]
        c.box("m1", t0[0], bus[1], bus[2], bus[3])
        c.box("m1", t0[0], bus[1], t0[2] + 0.05, t0[1] + 0.5)
        c.label(f"gg{bit}", "m1", *bus)
        far[bit] = gt[n - 1]["top" if n % 2 == 1 else "bot"]
    y_gtop = y_g + RZ_G_SEG_L + HEADS

    # ---- complement inverters gi = not ci, left of bit 3's gate
    # resistors, in the order 0 1 2 3 from the left (bit 0's output takes
    # the lowest line, which no later output crosses)
    x_inv = isl[3].x1 - 4 * 3.0 - 3.0
    inv_p = 3.0
    y_ptap = y_g + 1.0
    y_n = y_ptap + 1.2
    y_p = y_n + RZ_INV_WN + 1.4
    out_x = {}
    for k, bit in enumerate((0, 1, 2, 3)):
        xi = x_inv + k * inv_p
        g_in = f"c{bit}"
        rn = mos_row(c, xi, y_n, "nfet", RZ_INV_L, RZ_INV_WN, ["vss", f"g{bit}"],
                     [g_in], {g_in: "top"}, [], track_at="below")
        rp = mos_row(c, xi, y_p, "pfet", RZ_INV_L, RZ_INV_WP, ["vdd", f"g{bit}"],
                     [g_in], {g_in: "bottom"}, [], track_at="above")
        # input: the two gate pads joined on metal1
        bn, bp = rn.bus[g_in], rp.bus[g_in]
        c.box("m1", bn[0], bn[1], bn[2], bp[3])
        c.label(g_in, "m1", bn[0], bn[3], bn[2], bp[1], port=True)
        # output: drains joined on metal2
        xd = rn.col[1]
        via(c, xd, rn.yt - 0.13, "m1", "m2")
        via(c, xd, rp.y0 + 0.13, "m1", "m2")
        c.box("m2", xd - 0.15, rn.yt - 0.28, xd + 0.15, rp.y0 + 0.28)
        out_x[bit] = xd
        # sources to the rails
        c.box("m1", rn.col[0] - 0.13, y_ptap + 0.1, rn.col[0] + 0.13, rn.y0 + 0.1)
        c.box("m1", rp.col[0] - 0.13, rp.yt - 0.1, rp.col[0] + 0.13, y_p + RZ_INV_WP + 1.3)
    xe = x_inv + 4 * inv_p
    rail_n = tap(c, "p", x_inv - 1.4, y_ptap, xe)
    rail_v = tap(c, "n", x_inv - 0.8, y_p + RZ_INV_WP + 1.0, xe)
    c.box("nwell", x_inv - 1.2, y_p - 0.9, xe + 0.4, rail_v[3] + 0.5)
    c.label("vss", "m1", *rail_n, port=True)
    c.label("vdd", "m1", *rail_v, port=True)
    # the inverters' substrate rail down to the switch-row tap on metal1,
    # left of the channel's lines
    xv = x_inv - 1.1
    c.box("m1", xv - 0.2, rail_mid[1], xv + 0.2, rail_n[3])
    # outputs: metal3 down to the channel, along it, and up to the far end
    # of the gate resistor
    ym = (y_n + RZ_INV_WN + y_p) / 2
    for bit in range(4):
        xd, yc = out_x[bit], y_ch[bit]
        ex, ey = cen(far[bit])
        via(c, xd, ym, "m2", "m3")
        strap(c, "m3", xd, ym, xd, yc, M3_W)
        strap(c, "m3", xd, yc, ex, yc, M3_W)
        strap(c, "m3", ex, yc, ex, ey, M3_W)
        via(c, ex, ey, "m1", "m3")
        c.label(f"g{bit}", "m3", xd - 0.2, ym - 0.2, xd + 0.2, ym + 0.2)

    # ---- ports a and b on the resistor row's ends
    c.label("a", "m1", *term["U30a"]["top"], port=True)
    c.label("b", "m1", *term["U00b"]["bot"], port=True)
    for net in ("s1", "s2", "s3"):
        nm, e = node_at[net]
        c.label(net, "m1", *term[nm][e])
    return c, locals()


# ---------------------------------------------------------------- gs_ota
def tap_v(c, kind, x1, y1, y2, w=0.6):
    """A vertical tap strip; returns its metal1 rectangle."""
    sd, sc = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    c.box(sd, x1, y1, x1 + w, y2)
    xm = x1 + w / 2
    c.box(sc, xm - 0.085, y1 + 0.12, xm + 0.085, y2 - 0.12)
    c.box("li", xm - 0.085, y1 + 0.04, xm + 0.085, y2 - 0.04)
    c.box("mcon", xm - 0.085, y1 + 0.12, xm + 0.085, y2 - 0.12)
    rect = (xm - 0.2, y1, xm + 0.2, y2)
    c.box("m1", *rect)
    return rect


def tmid(r, net):
    t = r.track[net]
    return (t[0] + t[1]) / 2


def link(c, x, y1, lo1, y2, lo2, layer="m3"):
    """A vertical strap on layer at x from (x, y1) on layer lo1 to (x, y2)
    on layer lo2, with its via stacks."""
    via(c, x, y1, lo1, layer)
    via(c, x, y2, lo2, layer)
    strap(c, layer, x, y1, x, y2, M3_W)


def abba(a_drain, b_drain, src, a_gate, b_gate):
    """Strips and gates of a matched pair in one row, A B B A: two fingers a
    device, sources shared, B's drain in the middle, A's at the ends; the
    centroids of A and B coincide."""
    return [a_drain, src, b_drain, src, a_drain], [a_gate, b_gate, b_gate, a_gate]


def dummy_island(c, x, y0, kind, L, W, net, tracks, side, to_rail=None):
    """A one-finger dummy beside a row, in its own diffusion at the row's
    finger pitch: gate, source and drain on net (LVS drops it)."""
    return mos_row(c, x, y0, kind, L, W, [net, net], [net], {}, tracks,
                   dummies=(0,), dummy_side=side, to_rail=to_rail)


def mim(c, x, y, w, l):
    """A cap_mim_m3_1 of w x l um painted as the kit's generator draws one
    (capm w x l; its metal3 bottom plate 0.2 um around it; the contact cut
    area 0.2 um inside it under the metal4 top plate), without the
    generator's metal4 strip on the bottom plate, so that metal4 may cross
    the capacitor's edge. Lower left of the bottom plate at (x, y). Returns
    the bottom plate (metal3) and the top plate (metal4) rectangles."""
    w, l = g(w), g(l)
    cx1, cy1 = x + 0.2, y + 0.2
    cx2, cy2 = cx1 + w, cy1 + l
    bot = (x, y, cx2 + 0.2, cy2 + 0.2)
    c.box("m3", *bot)
    c.box("mimcap", cx1, cy1, cx2, cy2)
    c.box("mimcc", cx1 + 0.2, cy1 + 0.2, cx2 - 0.2, cy2 - 0.2)
    top = (cx1 + 0.195, cy1 + 0.195, cx2 - 0.195, cy2 - 0.195)
    c.box("m4", *top)
    return bot, top


def build_ota():
    c = Cell("gs_ota")
    L = OTA_L
    dgap = SD + 0.3                        # island to row: diffusion spacing
    xa = 1.5                               # column A: first stage
    y_vss = 0.0
    y_n = 1.5                              # bottom of the NMOS rows
    # ---- the vertical plan. Column A: mirror, pair (own n-well), tail.
    # Column B: XM6, the small NMOS (XN8, XIN, XMPD), the small PMOS (XM8,
    # XPU, XIP) and XM7 in one n-well. XCB and XRF between the columns.
    y_p = y_n + OTA_MIR_WF + 3.0           # the pair
    yw1, yw2 = y_p - 0.9, y_p + OTA_PAIR_WF + 0.9
    y_t = yw2 + 1.27 + 0.9                 # the tail (n-well 1.27 from the pair's)
    y_sn = y_n + OTA_M6_WF + 1.45          # small NMOS, above XM6's n1 bus
    nwb = y_sn + OTA_N8_W + 0.9            # column B's n-well bottom
    y_sp = nwb + 0.9                       # small PMOS
    y_v = y_sp + OTA_M8_W + 0.5            # their vdd line (metal2)
    y7 = y_v + 1.2                         # XM7
    y_rf = 1.3                             # XRF (poly 0.48 from the substrate tap)
    seg_l = OTA_RF_L / OTA_RF_SEGS
    y_top = max(y_t + OTA_TAIL_WF, y7 + OTA_M7_WF, y_rf + seg_l + HEADS - 0.4) + 0.9

    # ---- mirror XM3 (diode, nm) / XM4 (n1): A B B A, dummy islands on vss
    # at both ends
    regs, gates = abba("nm", "n1", "vss", "nm", "nm")
    isl_w = 2 * SD + L
    xm = xa + isl_w + dgap
    mir = mos_row(c, xm, y_n, "nfet", L, OTA_MIR_WF, regs, gates, {"nm": "top"},
                  ["nm", "vss", "n1"], to_rail=("vss", y_vss + 0.3))
    for xd in (xa, mir.x2 + dgap):
        dummy_island(c, xd, y_n, "nfet", L, OTA_MIR_WF, "vss", [], "bottom",
                     to_rail=("vss", y_vss + 0.3))
    # ---- input pair XM1 (inn -> nm) / XM2 (inp -> n1), common centroid,
    # in its own n-well on tail
    Lp = OTA_PAIR_L
    isl_p = 2 * SD + Lp
    xp = xa + isl_p + dgap
    regs, gates = abba("nm", "n1", "tail", "inn", "inp")
    pair = mos_row(c, xp, y_p, "pfetlvt", Lp, OTA_PAIR_WF, regs, gates,
                   {"inn": "top", "inp": "bottom"}, ["nm", "tail", "n1"])
    for xd in (xa, pair.x2 + dgap):
        dummy_island(c, xd, y_p, "pfetlvt", Lp, OTA_PAIR_WF, "tail",
                     [None, "tail", None], "bottom")
    # n-well of the pair with a tap on tail at each end (every p-diffusion
    # within 15 um of one)
    xw1, xw2 = xa - 1.6, pair.x2 + dgap + isl_p + 1.6
    c.box("nwell", xw1, yw1, xw2, yw2)
    yt_ = tmid(pair, "tail")
    tw = tap_v(c, "n", xa - 1.2, y_p, y_p + OTA_PAIR_WF)
    c.box("m2", tw[0], yt_ - TRK_W / 2, pair.x1, yt_ + TRK_W / 2)
    via(c, cen(tw)[0], yt_, "m1", "m2")
    tw2 = tap_v(c, "n", xw2 - 1.2, y_p, y_p + OTA_PAIR_WF)
    c.box("m2", pair.x2, yt_ - TRK_W / 2, tw2[2], yt_ + TRK_W / 2)
    via(c, cen(tw2)[0], yt_, "m1", "m2")
    # ---- tail XM5 (vbp, tail) above the pair, dummies on vdd
    n5 = OTA_TAIL_NF
    regs = ["vdd", "vdd"] + ["tail" if k % 2 == 0 else "vdd" for k in range(n5)] + ["vdd"]
    gates = ["vdd"] + ["vbp"] * n5 + ["vdd"]
    m5 = mos_row(c, xa, y_t, "pfet", L, OTA_TAIL_WF, regs, gates, {"vbp": "bottom"},
                 ["tail", "vdd"], dummies=(0, n5 + 1), dummy_side="top",
                 to_rail=("vdd", y_top + 0.3))
    c.box("nwell", xa - 1.0, y_t - 0.9, m5.x2 + 1.0, y_top + 0.9)
    c.label("vbp", "m1", *m5.bus["vbp"], port=True)

    # ---- first-stage wiring on metal3 straps
    # nm: mirror track - mirror gate bus (the diode) - pair track
    xs_nm = mir.col[1]
    link(c, xs_nm, tmid(mir, "nm"), "m2", tmid(pair, "nm"), "m2")
    via(c, xs_nm, cen(mir.bus["nm"])[1], "m1", "m3")
    # n1: mirror track - pair track, and on metal4 to XCB's top plate
    xs_n1 = mir.col[3]
    link(c, xs_n1, tmid(mir, "n1"), "m2", tmid(pair, "n1"), "m2")
    # tail: pair track - XM5 track (two straps)
    for k in (2, 4):
        link(c, m5.col[k], tmid(pair, "tail"), "m2", tmid(m5, "tail"), "m2")
    c.label("nm", "m2", *(mir.x1, mir.track["nm"][0], mir.x1 + 1.0, mir.track["nm"][1]))
    c.label("tail", "m2", *(pair.x1, pair.track["tail"][0], pair.x1 + 1.0, pair.track["tail"][1]))
    c.label("inn", "m1", *pair.bus["inn"], port=True)
    c.label("inp", "m1", *pair.bus["inp"], port=True)

    # ---- XCB: 2 pF from g7 (bottom plate, metal3) to n1 (top plate,
    # metal4), between the columns
    x_cb = xw2 + 1.5
    cb_bot, cb_top = mim(c, x_cb, y_n, OTA_CB_W, OTA_CB_W)
    yn1 = tmid(pair, "n1")
    via(c, xs_n1, yn1, "m3", "m4")
    strap(c, "m4", xs_n1, yn1, cb_top[0] + 1.0, yn1, M3_W)
    c.label("n1", "m4", cb_top[0] + 2.0, cb_top[1] + 2.0, cb_top[2] - 2.0, cb_top[3] - 2.0,
            port=True)

    # ---- XRF: res_high_po_0p35, OTA_RF_SEGS straight segments in series
    # right of XCB (LVS merges them); joined at the top, so both ends are
    # at the bottom: g7 (left) beside XCB's bottom plate, p8 (right)
    x_rf = cb_bot[2] + 1.5
    rf = []
    for j in range(OTA_RF_SEGS):
        x = x_rf + j * RZ_GP
        c.device("sky130_fd_pr__res_high_po_0p35", f"XRF_{j}", x, y_rf, l=seg_l, guard=0)
        rf.append({e: res_term(x, y_rf, RZ_GW, seg_l, e) for e in ("bot", "top")})
    for j in range(OTA_RF_SEGS - 1):
        e = "top" if j % 2 == 0 else "bot"
        a, b = rf[j][e], rf[j + 1][e]
        if e == "top":
            c.box("m1", a[0], a[3] - 0.5, b[2], a[3])
        else:
            c.box("m1", a[0], a[1], b[2], a[1] + 0.5)
    assert OTA_RF_SEGS % 2 == 0, "both ends of XRF at the bottom"
    g7_end, p8_end = cen(rf[0]["bot"]), cen(rf[-1]["bot"])
    via(c, g7_end[0], g7_end[1], "m1", "m3")
    strap(c, "m3", cb_bot[2] - 0.3, g7_end[1], g7_end[0], g7_end[1], M3_W)

    # ---- column B
    xb = x_rf + (OTA_RF_SEGS - 1) * RZ_GP + RZ_GW + 2.5
    # second stage XM6 (n1 -> out), dummies on vss
    n6 = OTA_M6_NF
    regs = ["vss", "vss"] + ["out" if k % 2 == 0 else "vss" for k in range(n6)] + ["vss"]
    gates = ["vss"] + ["n1"] * n6 + ["vss"]
    m6 = mos_row(c, xb, y_n, "nfet", L, OTA_M6_WF, regs, gates, {"n1": "top"},
                 ["out", "vss", "out", "vss", "out"], dummies=(0, n6 + 1), dummy_side="bottom",
                 to_rail=("vss", y_vss + 0.3))
    # its load XM7 (g7 -> out), dummies on vdd
    n7 = OTA_M7_NF
    regs = ["vdd", "vdd"] + ["out" if k % 2 == 0 else "vdd" for k in range(n7)] + ["vdd"]
    gates = ["vdd"] + ["g7"] * n7 + ["vdd"]
    m7 = mos_row(c, xb, y7, "pfet", L, OTA_M7_WF, regs, gates, {"g7": "bottom"},
                 ["out", "vdd", "out", "vdd", "out", "vdd"], dummies=(0, n7 + 1),
                 dummy_side="top", to_rail=("vdd", y_top + 0.3))
    # out: XM6's tracks to XM7's tracks, straps across column B
    xs_out = [m6.col[k] for k in range(2, n6 + 2, 4)]
    outs6 = [(t1 + t2) / 2 for n, t1, t2 in m6.tracks if n == "out"]
    outs7 = [(t1 + t2) / 2 for n, t1, t2 in m7.tracks if n == "out"]
    for x in xs_out:
        link(c, x, min(outs6), "m2", max(outs7), "m2")
        for y in outs6 + outs7:
            via(c, x, y, "m2", "m3")
    c.label("out", "m2", m6.x2 - 1.0, m6.track["out"][0], m6.x2, m6.track["out"][1], port=True)
    # n1 from XCB's top plate to XM6's gate bus on metal4, down between two
    # out straps
    b6 = m6.bus["n1"]
    yb6 = cen(b6)[1]
    xv6 = m6.col[4]
    strap(c, "m4", cb_top[2] - 1.0, yb6, xv6, yb6, M3_W)
    via(c, xv6, yb6, "m1", "m4")
    # g7: XM7's gate bus on to the left of the row, up to metal3 and on to
    # XCB's bottom plate
    b7 = m7.bus["g7"]
    yb7 = cen(b7)[1]
    xg7 = xb - 1.2
    c.box("m1", xg7 - 0.145, b7[1], b7[0] + 0.3, b7[3])
    via(c, xg7, yb7, "m1", "m3")
    strap(c, "m3", cb_bot[2] - 0.3, yb7, xg7, yb7, M3_W)
    # a port: the stage resets g7 to p8 in every phi1e (gs_g7rst)
    c.label("g7", "m3", xg7 - 1.0, yb7 - 0.2, xg7, yb7 + 0.2, port=True)

    # ---- the small NMOS: XN8 (vbn: p8 to vss), XIN (pd: pdb to vss), XMPD
    # (pd: n1 to vss); sources on a metal2 vss line below them
    x_n8 = xb + 0.3
    x_in = x_n8 + 2 * SD + L + 2.7
    x_pd = x_in + 2 * SD + OTA_INV_L + 0.5
    n8 = mos_row(c, x_n8, y_sn, "nfet", L, OTA_N8_W, ["vss", "p8"], ["vbn"],
                 {"vbn": "top"}, [], track_at="below")
    nin = mos_row(c, x_in, y_sn, "nfet", OTA_INV_L, OTA_INV_WN, ["vss", "pdb"], ["pd"],
                  {"pd": "top"}, [], track_at="below")
    npd = mos_row(c, x_pd, y_sn, "nfet", OTA_PD_L, OTA_PD_W, ["vss", "n1"], ["pd"],
                  {"pd": "top"}, [], track_at="below")
    y_sv = y_sn - 0.45
    xv = xb - 0.9
    for r in (n8, nin, npd):
        x = r.col[0]
        c.box("m1", x - 0.13, y_sv, x + 0.13, y_sn + 0.1)
        via(c, x, y_sv, "m1", "m2")
    strap(c, "m2", xv, y_sv, npd.col[0], y_sv, TRK_W)
    strap(c, "m2", xv, y_vss + 0.3, xv, y_sv, TRK_W)
    via(c, xv, y_vss + 0.3, "m1", "m2")
    # XMPD's drain down to XM6's gate bus (n1)
    x = npd.col[1]
    c.box("m1", x - 0.13, b6[1], x + 0.13, y_sn + 0.1)
    # pd: XIN's and XMPD's gate pads
    bi, bp = nin.bus["pd"], npd.bus["pd"]
    c.box("m1", bi[0], bi[1], bp[2], bi[3])
    c.label("pd", "m1", bi[0], bi[1], bp[2], bi[3], port=True)
    c.label("vbn", "m1", *n8.bus["vbn"], port=True)

    # ---- the small PMOS: XM8 (p8 diode), XPU (pdb: p8 to vdd), XIP (pd:
    # pdb to vdd); sources on a metal2 vdd line above them
    m8 = mos_row(c, x_n8, y_sp, "pfet", L, OTA_M8_W, ["vdd", "p8"], ["p8"],
                 {"p8": "bottom"}, [], track_at="above")
    x_pu = m8.x2 + 0.6
    pu = mos_row(c, x_pu, y_sp, "pfet", OTA_PU_L, OTA_PU_W, ["p8", "vdd"], ["pdb"],
                 {"pdb": "bottom"}, [], track_at="above")
    ip = mos_row(c, x_in, y_sp, "pfet", OTA_INV_L, OTA_INV_WP, ["vdd", "pdb"], ["pd"],
                 {"pd": "bottom"}, [], track_at="above")
    # n-well tap beside them
    x_tp = ip.x2 + 0.8
    tn = tap_v(c, "n", x_tp, y_sp, y_sp + OTA_M8_W)
    x_vdd = m7.x2 + 0.8
    for x in (m8.col[0], pu.col[1], ip.col[0], cen(tn)[0]):
        c.box("m1", x - 0.13, y_sp + 0.1, x + 0.13, y_v)
        via(c, x, y_v, "m1", "m2")
    strap(c, "m2", m8.col[0], y_v, x_vdd, y_v, TRK_W)
    strap(c, "m2", x_vdd, y_v, x_vdd, y_top + 0.3, TRK_W)
    via(c, x_vdd, y_top + 0.3, "m1", "m2")
    # p8: XN8's drain, XM8's drain and gate, XPU's drain, XRF's right end
    x = m8.col[1]
    assert abs(x - n8.col[1]) < 1e-6
    c.box("m1", x - 0.13, y_sn + 0.1, x + 0.13, y_sp + 0.1)
    b8 = m8.bus["p8"]
    c.box("m1", b8[0], b8[1], x + 0.13, b8[3])
    ypu = y_sp + OTA_PU_W / 2
    c.box("m1", x - 0.13, ypu - 0.13, pu.col[0] + 0.13, ypu + 0.13)
    y_p8 = (n8.bus["vbn"][3] + b8[1]) / 2
    via(c, x, y_p8, "m1", "m2")
    via(c, p8_end[0], p8_end[1], "m1", "m2")
    strap(c, "m2", p8_end[0], p8_end[1], p8_end[0], y_p8, TRK_W)
    strap(c, "m2", p8_end[0], y_p8, x, y_p8, TRK_W)
    # a port: the stage stiffens p8 and resets g7 to it (gs_g7rst)
    c.label("p8", "m2", p8_end[0] + 0.3, y_p8 - 0.15, p8_end[0] + 1.0, y_p8 + 0.15,
            port=True)
    # pd: XIN's gate pad up to XIP's
    bi, bq = nin.bus["pd"], ip.bus["pd"]
    c.box("m1", bi[0], bi[1], bi[2], bq[3])
    # pdb: XIN's and XIP's drains on metal2, and on to XPU's gate pad
    xd = nin.col[1]
    assert abs(xd - ip.col[1]) < 1e-6
    yd1, yd2 = y_sn + OTA_INV_WN / 2, y_sp + OTA_INV_WP / 2
    via(c, xd, yd1, "m1", "m2")
    via(c, xd, yd2, "m1", "m2")
    strap(c, "m2", xd, yd1, xd, yd2, TRK_W)
    bu = pu.bus["pdb"]
    via(c, cen(bu)[0], cen(bu)[1], "m1", "m2")
    strap(c, "m2", cen(bu)[0], cen(bu)[1], xd, cen(bu)[1], TRK_W)
    strap(c, "m2", xd, cen(bu)[1], xd, yd2, TRK_W)
    c.label("pdb", "m2", xd - 0.15, yd1, xd + 0.15, yd1 + 0.5)
    # column B's n-well
    c.box("nwell", xb - 1.0, nwb, m7.x2 + 0.7, y_top + 0.9)

    # ---- Cc: beside the second stage, bottom plate (metal3) on out, top
    # plate (metal4) on cz
    xc = m7.x2 + 1.6
    cc_bot, cc_top = mim(c, xc, y_n, OTA_CC_W, OTA_CC_W)
    yo = tmid(m6, "out")
    strap(c, "m3", xs_out[-1], yo, xc + 0.2, yo, M3_W)
    c.label("cz", "m4", cc_top[0] + 0.5, cc_top[1] + 0.5, cc_top[2] - 0.5, cc_top[3] - 0.5,
            port=True)

    # ---- rails: substrate tap along the bottom (vss), n-well taps along
    # the top of both n-wells (vdd), one metal1 rail across
    x_end = cc_bot[2] + 0.3
    rail_vss = tap(c, "p", xa - 1.6, y_vss, x_end)
    ra = tap(c, "n", xa - 0.6, y_top, m5.x2 + 0.6)
    rb = tap(c, "n", xb - 0.6, y_top, m7.x2 + 0.3)
    rail_vdd = (ra[0], ra[1], x_vdd + 0.3, ra[3])      # on over the small PMOS's vdd riser
    c.box("m1", *rail_vdd)
    c.label("vss", "m1", *rail_vss, port=True)
    c.label("vdd", "m1", *rail_vdd, port=True)
    return c, locals()


# ---------------------------------------------------------------- main
BUILDERS = {"gs_rztrim": build_rztrim, "gs_ota": build_ota}


def main(argv):
    drc = "--drc" in argv
    names = [a for a in argv if not a.startswith("-")] or list(BUILDERS)
    for name in names:
        cell, _ = BUILDERS[name]()
        gds = run_magic(cell, drc=drc)
        print(f"layout: {os.path.relpath(gds, ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
