#!/usr/bin/env python3
"""mst.py: nulling resistor Rz (and, where the OTA leaves it free, Miller
capacitor Cc) of a two-stage OTA for minimum settling time (MST), from the
small-signal parameters of an ngspice operating point.

Equations: H. C. Yang, "Design Considerations for Fast-Settling Operational
Amplifiers", PhD thesis, Oregon State University, 1989:
  - Miller-resistance two-pole model of a second-stage-dominant OTA,
    Section 3.2, eqs. (32), (34), (35);
  - pole, zero and optimum compensation equations, Section 2.3, eqs. (18)-(25);
  - two-pole response and the MST condition, Chapter II, eqs. (4)-(9), (14)-(16).
Yang writes them for a unity-gain loop. At feedback factor f the loop gain is
f a(s), so a0 -> f a0, which the equations take as gm1 -> f gm1; the load C2 is
the load that the loop drives (the phi2 network's).

Class-AB second stage (gs_ota as built). XM7's gate is not AC ground: it is
its own node g7, coupled to n1 by XCB and held at its DC level by XRF from
a quiet copy of vbp (p8, AC ground). With C_g7 the total capacitance of g7
(XM7's gate: cgg + cgso + cgdo + cgbo), Kirchhoff's current law at g7,
    s XCB (v_n1 - v_g7) = v_g7 (1/XRF + s C_g7),
gives the divider
    v_g7 / v_n1 = H(s) = s XRF XCB / (1 + s XRF (XCB + C_g7)).
XM6 (gate n1) pulls out down and XM7 (gate g7, a PMOS from vdd) pushes it up,
so both take current out of out for a rise of their gates:
    i_out = -(gm6 v_n1 + gm7 v_g7) = -(gm6 + gm7 H(s)) v_n1.
Above g7's corner  f7 = 1 / (2 pi XRF (XCB + C_g7))  (~1 MHz, a decade and
more below the loop's crossover) H is the capacitive divider
XCB / (XCB + C_g7), so the second stage's transconductance is
    gm2 = gm6 + gm7 XCB / (XCB + C_g7),
and n1 carries XCB in series with C_g7, XCB C_g7 / (XCB + C_g7), besides
its own C1'. Those two replace gm2 and C1' in the Miller-resistance model
(Section 3.2) and in the optimum equations; below f7 the stage is XM6's
alone, a doublet far under the crossover that the two-pole model leaves
out and the full-network check below keeps (its g7 node with XRF). XM7's
gate-drain overlap (~9 fF against XCB's 2 pF) stays in C2' as before.

Cc fixed (the OTA's own capacitor, key cc): Yang's (22)-(23) are two
conditions for two unknowns; with Cc given, Rz is solved alone from (24),
the condition (23) that puts the remaining pole at beta_o times the
dominant one (the MST damping for D). (24) reads that pole, (20), as
1/(Rz C1), which holds for C1 << Cc, C2: the printed check w3/(beta_o w1)
says how far (20) itself lies from the target at the Rz found (with
XCB's load C1 is twice gs_ota's Cc, and the check reads ~3.4 at tt).
(25a), the zero on the first non-dominant pole, then holds only if Cc
happens to be its own optimum: the Rz that (25a) would need at that Cc is
printed beside it (rz_cancel_ohm).
Without cc, Rz and Cc are solved together from (24) and (25), as Yang does.

Checks beside the design point: the full small-signal network of Yang's
Fig. 6(a) with Rz, Cc (and, for class AB, XCB, C_g7, XRF and gm7 on their
own node): its loop phase margin at the design's Rz (pm_network_deg), and
its closed-loop small-signal step at feedback factor f, from which the Rz
that settles fastest to +-D is searched over 0.01-10 times the design's Rz
(rz_network_ohm, ts_network_s: the same network's small-signal MST, with
no slewing; rz_network_at_lower_end = 1 when it lies on the search's lower
end, where less Rz would settle faster still). The network has no mirror
node, no summing node x (f is a constant) and no parasitic of the drawn
cells: the transistor loop reads ~3 deg less margin at the same Rz.

Usage
  python3 tools/mst.py OPFILE [--f F] [--cl CL] [--cc CC] [--d D]
    OPFILE  operating point, format below
    --f     feedback factor of the loop (default: key f in OPFILE, else error)
    --cl    load capacitance at out in F, added to the devices' own (default:
            key cl in OPFILE, else error)
    --cc    Miller capacitor in F, fixed (default: key cc in OPFILE; without
            either, Cc is solved with Rz)
    --d     settling band, a fraction (default 0.001, i.e. 0.1 %)
Exit status 0 on success; 2 with "mst.py: error: ..." on stderr for a missing,
garbled or incomplete operating point, or one with no MST solution.

OPFILE format: plain text, one "name = value" a line (value a number in SI
units, optionally with a SPICE scale suffix f p n u m k meg g); '#' starts a
comment; blank lines are skipped; a name given twice is an error. Two forms:

  Device form (as an ngspice .control block prints it with
  echo "in.gm = $&@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]" and so on):
  for each of the four roles
     in   the input transistor whose drain is the first-stage output n1
     mir  the first-stage load (mirror output) transistor, drain at n1
     drv  the second-stage transistor, gate n1, drain out (XM6)
     src  the second-stage load, drain out (XM7; class AB: its gate is g7)
  the BSIM4 operating-point values ROLE.gm ROLE.gds ROLE.cgg ROLE.cgd
  ROLE.cgso ROLE.cgdo ROLE.cgbo ROLE.capbd (ngspice's names: cgg and cgd are
  intrinsic, dQg/dVg and dQg/dVd; cgso, cgdo, cgbo overlaps; capbd the drain
  junction), plus the estimated wire loads cw1 (at n1) and cw2 (at out).
  They reduce to the stage form as
     gm1 = in.gm            g1 = in.gds + mir.gds
     gm2 = drv.gm           g2 = drv.gds + src.gds
     Cgd = drv.cgdo - drv.cgd
     C1' = cw1 + drv.cgg + drv.cgd + drv.cgso + drv.cgbo
           + sum over in, mir of (capbd + cgdo - cgd)
     C2' = cw2 + drv.capbd + src.capbd + src.cgdo - src.cgd
  (the output's load cl is added to C2' separately). Class AB: the keys
  xcb and xrf (F, ohm) name the coupling capacitor and g7's resistor; then
     gm7 = src.gm,  C_g7 = src.cgg + src.cgso + src.cgdo + src.cgbo.

  Stage form: gm1 r1 c1 gm2 r2 c2 cgd, i.e. Yang's Fig. 6(a) quantities
  gm, R', C' of each stage and the second stage's gate-drain capacitance,
  with c2 excluding the load cl (gm2: XM6's alone). Class AB: gm7 cg7 xcb
  xrf besides.

Either form may also give f, cl and cc. xcb without xrf (or the reverse),
gm7 or cg7 without xcb, xcb or xrf not positive, or gm7 or cg7 negative,
is refused.
"""

import argparse
import math
import os
import sys

# the network checks' small matrices gain nothing from threads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

DEVICE_ROLES = ("in", "mir", "drv", "src")
DEVICE_KEYS = ("gm", "gds", "cgg", "cgd", "cgso", "cgdo", "cgbo", "capbd")
STAGE_KEYS = ("gm1", "r1", "c1", "gm2", "r2", "c2", "cgd")
AB_STAGE_KEYS = ("gm7", "cg7", "xcb", "xrf")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9}


class OpError(Exception):
    """A missing, garbled or unusable operating point."""


def number(text):
    """A float from a SPICE-style number (1.5e-12, 1.5p, 2meg)."""
    t = text.strip().lower()
    for suf in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if t.endswith(suf):
            try:
                return float(t[: -len(suf)]) * SUFFIX[suf]
            except ValueError:
                break
    v = float(t)  # raises ValueError on garbage
    return v


def read_op(path):
    """Dict of name -> float from an OPFILE; OpError on any bad line."""
    try:
        with open(path, encoding="utf-8") as fh:
            lines = fh.readlines()
    except OSError as exc:
        raise OpError(f"cannot read operating point {path!r}: {exc.strerror}")
    values = {}
    for lineno, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise OpError(f"{path}:{lineno}: expected 'name = value', got {raw.strip()!r}")
        name, text = (s.strip() for s in line.split("=", 1))
        if not name:
            raise OpError(f"{path}:{lineno}: missing name")
        try:
            val = number(text)
        except ValueError:
            raise OpError(f"{path}:{lineno}: {name}: not a number: {text!r}")
        if not math.isfinite(val):
            raise OpError(f"{path}:{lineno}: {name}: not finite: {text!r}")
        if name in values:
            raise OpError(f"{path}:{lineno}: {name} given twice")
        values[name] = val
    if not values:
        raise OpError(f"{path}: no 'name = value' lines")
    return values


def positive(values, name):
    if name not in values:
        raise OpError(f"missing {name}")
    if values[name] <= 0:
        raise OpError(f"{name} = {values[name]:g} must be positive")
    return values[name]


def class_ab_params(values, gm7, cg7):
    """The class-AB quantities {gm7, cg7, xcb, xrf}, or None when the file
    names no XCB (an XM6-only second stage). OpError for half a set, xcb or
    xrf not positive, gm7 or cg7 negative (gm7 = cg7 = 0 is the XM6-only
    stage with XCB and XRF idle: the same Rz as without them)."""
    has_xcb, has_xrf = "xcb" in values, "xrf" in values
    if not has_xcb and not has_xrf:
        return None
    if has_xcb != has_xrf:
        raise OpError("class AB needs both xcb and xrf (one is missing)")
    ab = {"gm7": gm7, "cg7": cg7, "xcb": positive(values, "xcb"),
          "xrf": positive(values, "xrf")}
    for k in ("gm7", "cg7"):
        if ab[k] is None:
            raise OpError(f"class AB (xcb, xrf given) needs {k}")
        if ab[k] < 0:
            raise OpError(f"{k} = {ab[k]:g} must not be negative")
    return ab


def stage_params(values):
    """Stage form (gm1, g1', C1', gm2, g2', C2', Cgd; gm2 XM6's alone) from
    either file form, and "ab": the class-AB quantities or None."""
    if all(k in values for k in STAGE_KEYS):
        p = {k: positive(values, k) for k in STAGE_KEYS}
        ab = class_ab_params(values, values.get("gm7"), values.get("cg7"))
        if ab is None and ("gm7" in values or "cg7" in values):
            raise OpError("gm7 or cg7 given without xcb and xrf")
        return {"gm1": p["gm1"], "g1": 1 / p["r1"], "c1": p["c1"],
                "gm2": p["gm2"], "g2": 1 / p["r2"], "c2": p["c2"], "cgd": p["cgd"],
                "ab": ab}
    need = [f"{r}.{k}" for r in DEVICE_ROLES for k in DEVICE_KEYS] + ["cw1", "cw2"]
    missing = [k for k in need if k not in values]
    if missing:
        stage_missing = [k for k in STAGE_KEYS if k not in values]
        raise OpError("incomplete operating point: device form lacks "
                      + ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
                      + "; stage form lacks " + ", ".join(stage_missing))
    v = values
    for r in DEVICE_ROLES:
        positive(v, f"{r}.gds")
    gm1 = positive(v, "in.gm")
    gm2 = positive(v, "drv.gm")

    def drain(r):  # drain node load of a device whose gate is AC ground
        return v[f"{r}.capbd"] + v[f"{r}.cgdo"] - v[f"{r}.cgd"]

    c1 = (v["cw1"] + v["drv.cgg"] + v["drv.cgd"] + v["drv.cgso"] + v["drv.cgbo"]
          + drain("in") + drain("mir"))
    c2 = v["cw2"] + v["drv.capbd"] + drain("src")
    cgd = v["drv.cgdo"] - v["drv.cgd"]
    cg7 = v["src.cgg"] + v["src.cgso"] + v["src.cgdo"] + v["src.cgbo"]
    p = {"gm1": gm1, "g1": v["in.gds"] + v["mir.gds"], "c1": c1,
         "gm2": gm2, "g2": v["drv.gds"] + v["src.gds"], "c2": c2, "cgd": cgd,
         "ab": class_ab_params(v, v["src.gm"], cg7)}
    for k in ("c1", "c2", "cgd"):
        if p[k] <= 0:
            raise OpError(f"{k} = {p[k]:g} F from the device values must be positive")
    return p


def second_stage(p):
    """The stage form that the two-pole equations take: for class AB, gm2 =
    gm6 + gm7 XCB/(XCB + C_g7) and C1' + XCB C_g7/(XCB + C_g7) (the module's
    docstring); XM6-only: p as it is. Adds h7 (the divider, 0 without class
    AB), f7_hz (g7's corner, 0 without) and gm6."""
    q = dict(p)
    q["gm6"] = p["gm2"]
    ab = p.get("ab")
    if ab is None:
        q.update(h7=0.0, f7_hz=0.0, c1_series=0.0)
        return q
    ctot = ab["xcb"] + ab["cg7"]
    q["h7"] = ab["xcb"] / ctot
    q["f7_hz"] = 1 / (2 * math.pi * ab["xrf"] * ctot)
    q["c1_series"] = ab["xcb"] * ab["cg7"] / ctot
    q["gm2"] = p["gm2"] + ab["gm7"] * q["h7"]
    q["c1"] = p["c1"] + q["c1_series"]
    return q


def miller_resistance_model(p, cl):
    """Yang, Section 3.2: the two-pole model of a second-stage-dominant OTA.
    Returns gm1, g1, C1, gm2, g2, C2 of the simplified circuit (Fig. 13(a))."""
    c2p = p["c2"] + cl                       # C2': devices, wire and load
    rm1 = (1 + c2p / p["cgd"]) / (p["gm2"] + p["g2"])   # eq. (32)
    g1 = p["g1"] + 1 / rm1                   # eq. (34): R1 = R1' || R_M1
    c1 = p["c1"]                             # eq. (34): C1 = C1'
    c2 = c2p + p["cgd"] * p["c1"] / (p["cgd"] + p["c1"])  # eq. (35)
    return {"gm1": p["gm1"], "g1": g1, "c1": c1, "gm2": p["gm2"], "g2": p["g2"],
            "c2": c2, "rm1": rm1, "c2p": c2p}


def optimum(m, f, d):
    """Yang, Section 2.3, eqs. (24)-(25) with gm1 -> f gm1: Rz (Rf) and Cc (Cf)
    that cancel the first non-dominant pole with the zero (22) and put the
    remaining pole at beta_o times the dominant one (23, 15)."""
    kd = 1 + (math.pi / math.log(d)) ** 2    # the factor 1 + (pi/ln D)^2
    g1f = f * m["gm1"]                       # gm1 -> f gm1 (a0 -> f a0)
    gm2, g1, g2, c1, c2 = m["gm2"], m["g1"], m["g2"], m["c1"], m["c2"]
    G = gm2 + g1 + g2
    X = g1 * c2 + g2 * c1
    # (24): Rz = kd/(4 f gm1 gm2 C1) (G Cc + X); (25a): Cc (Rz - 1/gm2) G = C1 + C2.
    # Putting (24) into (25a): a Cc^2 + b Cc - (C1 + C2) = 0, eq. (25b)-(25e).
    a = kd * G * G / (4 * g1f * gm2 * c1)
    b = kd * G * X / (4 * g1f * gm2 * c1) - G / gm2
    c = c1 + c2
    cc = (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)
    rz = kd / (4 * g1f * gm2 * c1) * (G * cc + X)
    if not (cc > 0 and rz > 1 / gm2):
        raise OpError("no MST solution with Rz > 1/gm2 (check gm1, gm2, C1, C2)")
    return rz, cc, kd


def optimum_fixed_cc(m, f, d, cc):
    """Cc given: Rz from (24) alone with gm1 -> f gm1 (the remaining pole at
    beta_o times the dominant one, (23)); and the Rz that (25a), the zero on
    the first non-dominant pole, would need at that Cc."""
    kd = 1 + (math.pi / math.log(d)) ** 2
    g1f = f * m["gm1"]
    gm2, g1, g2, c1, c2 = m["gm2"], m["g1"], m["g2"], m["c1"], m["c2"]
    G = gm2 + g1 + g2
    rz = kd / (4 * g1f * gm2 * c1) * (G * cc + g1 * c2 + g2 * c1)   # (24)
    rz_cancel = 1 / gm2 + (c1 + c2) / (cc * G)                        # (25a)
    if not rz > 1 / gm2:
        raise OpError(f"Rz = {rz:g} ohm from (24) is not above 1/gm2 = {1 / gm2:g} ohm")
    return rz, rz_cancel, kd


def poles(m, f, rz, cc):
    """Yang, Section 2.3, eqs. (18)-(21) (magnitudes, rad/s)."""
    gm2, g1, g2, c1, c2 = m["gm2"], m["g1"], m["g2"], m["c1"], m["c2"]
    G = gm2 + g1 + g2
    den = G * cc + g2 * c1 + g1 * c2
    w1 = g1 * g2 / den                                      # (18)
    w2 = den / (c1 * cc + c2 * cc + c1 * c2)                # (19)
    w3 = (1 / rz) * (1 / c1 + 1 / c2 + 1 / cc)              # (20)
    wz = 1 / (cc * (rz - 1 / gm2))                          # (21)
    a0 = f * m["gm1"] / g1 * gm2 / g2                       # loop gain f a0
    return {"w1": w1, "w2": w2, "w3": w3, "wz": wz, "a0": a0}


def two_pole(a0, w1, w2):
    """Loop a0/((1 + s/w1)(1 + s/w2)): crossover, PM (16), k (5), w0 (4)."""
    # |T(jw)| = 1:  w^4 + (w1^2 + w2^2) w^2 - (a0^2 - 1) w1^2 w2^2 = 0
    bq = w1 * w1 + w2 * w2
    wc = math.sqrt((-bq + math.sqrt(bq * bq + 4 * (a0 * a0 - 1) * (w1 * w2) ** 2)) / 2)
    pm = 180 - math.degrees(math.atan(wc / w1)) - math.degrees(math.atan(wc / w2))
    w0 = math.sqrt(w1 * w2 * (a0 + 1))                       # (4)
    k = (w1 + w2) / (2 * w0)                                 # (5)
    return wc, pm, k, w0


def step(k, w0t):
    """Normalised closed-loop step response, Yang eqs. (7)-(9)."""
    if k > 1:
        r = math.sqrt(k * k - 1)
        k1, k2 = k - r, k + r
        return 1 - (math.exp(-k1 * w0t) / k1 - math.exp(-k2 * w0t) / k2) / (2 * r)
    if k == 1:
        return 1 - (1 + w0t) * math.exp(-w0t)
    r = math.sqrt(1 - k * k)
    return 1 - (k / r * math.sin(r * w0t) + math.cos(r * w0t)) * math.exp(-k * w0t)


def settling_time(k, w0, d, n=20000):
    """Last time the normalised step of eqs. (7)-(9) is outside 1 +- d (s)."""
    tmax = 40 / (k * w0) if k < 1 else 40 * (k + math.sqrt(max(k * k - 1, 0))) / w0
    last = 0.0
    for i in range(n + 1):
        t = tmax * i / n
        if abs(step(k, w0 * t) - 1) > d:
            last = t
    return last


def network_matrices(p, cl, rz, cc):
    """G and C of the full small-signal network (Yang's Fig. 6(a) with Rz
    and Cc; for class AB also g7 with XCB, C_g7, XRF and gm7), nodes n1, cz,
    out (, g7): Y(s) = G + s C, each row the currents leaving its node. The
    first stage's current gm1 e enters n1 (b)."""
    import numpy as np
    ab = p.get("ab")
    n = 4 if ab else 3
    G = np.zeros((n, n))
    C = np.zeros((n, n))
    c2p = p["c2"] + cl
    gz = 1 / rz
    G[0, 0] = p["g1"] + gz
    G[0, 1] = G[1, 0] = -gz
    G[1, 1] = gz
    G[2, 0] = p["gm2"]                    # XM6 (gm6): out's current for v_n1
    G[2, 2] = p["g2"]
    C[0, 0] = p["c1"] + p["cgd"]
    C[0, 2] = C[2, 0] = -p["cgd"]
    C[1, 1] = cc
    C[1, 2] = C[2, 1] = -cc
    C[2, 2] = c2p + cc + p["cgd"]
    if ab:
        G[2, 3] = ab["gm7"]               # XM7 (gm7): out's current for v_g7
        G[3, 3] = 1 / ab["xrf"]           # XRF to p8 (AC ground)
        C[0, 0] += ab["xcb"]
        C[0, 3] = C[3, 0] = -ab["xcb"]
        C[3, 3] = ab["xcb"] + ab["cg7"]
    b = np.zeros(n)
    b[0] = p["gm1"]
    return G, C, b


def loop_gain(p, cl, f, rz, cc, w):
    """f a(jw) of the full network: -f v_out for a unit first-stage input
    (positive at DC)."""
    import numpy as np
    G, C, b = network_matrices(p, cl, rz, cc)
    v = np.linalg.solve(G + 1j * w * C, b.astype(complex))
    return -f * v[2]


def network_pm(p, cl, f, rz, cc):
    """Crossover (rad/s) and phase margin of f a(s) for the full network, no
    pole approximations: a check on the two-pole design."""
    lo, hi = 1.0, 1e13
    if abs(loop_gain(p, cl, f, rz, cc, lo)) < 1:
        raise OpError("loop gain below 1 at DC")
    for _ in range(200):            # bisection on log frequency for |T| = 1
        mid = math.sqrt(lo * hi)
        if abs(loop_gain(p, cl, f, rz, cc, mid)) > 1:
            lo = mid
        else:
            hi = mid
    wc = math.sqrt(lo * hi)
    # unwrap the phase from low frequency up to wc (from T's own phase at
    # 1 rad/s, ~0 where every pole and zero lies above it)
    prev, w = loop_gain(p, cl, f, rz, cc, 1.0), 1.0
    ph = math.degrees(math.atan2(prev.imag, prev.real))
    while w < wc:
        w = min(w * 1.01, wc)
        cur = loop_gain(p, cl, f, rz, cc, w)
        ph += math.degrees(math.atan2((cur / prev).imag, (cur / prev).real))
        prev = cur
    return wc, 180 + ph


def network_settling(p, cl, f, rz, cc, d, tmax=300e-9, dt=0.02e-9):
    """Small-signal settling time (s) of the closed loop's step at feedback
    factor f: C v' = -G v + b (u + f v_out), u a unit step; the last time
    in [0, tmax] that v_out lies outside +-d of its final value (tmax when
    it is still outside at tmax). Exact for the linear network: its modes
    from the eigenvalues of the state matrix."""
    import numpy as np
    G, C, b = network_matrices(p, cl, rz, cc)
    n = len(b)
    fb = np.zeros((n, n))
    fb[:, 2] = b * f                 # the first stage's current for f v_out
    M = np.linalg.solve(C, -G + fb)
    nvec = np.linalg.solve(C, b)
    lam, V = np.linalg.eig(M)
    if np.max(lam.real) >= 0:
        return tmax                  # unstable: never settles
    vinf = -np.linalg.solve(M, nvec)
    coef = np.linalg.solve(V, -vinf.astype(complex))    # v(0) = 0
    t = np.arange(0.0, tmax + dt / 2, dt)
    y = vinf[2] + (V[2, :] * coef) @ np.exp(np.outer(lam, t))
    err = np.abs(y.real / vinf[2] - 1)
    out = np.nonzero(err > d)[0]
    if len(out) == 0:
        return 0.0
    if out[-1] == len(t) - 1:
        return tmax
    return float(t[out[-1] + 1])


def network_mst(p, cl, f, cc, d, rz0, n=91):
    """The Rz (searched on a log grid from rz0/100 to 10 rz0, then refined
    between its neighbours) whose closed-loop small-signal step settles
    fastest to +-d, that time, and whether it lies on the grid's lower end
    (the network settles faster still with less Rz)."""
    grid = [rz0 * 10 ** (-2 + 3 * i / (n - 1)) for i in range(n)]
    ts = [network_settling(p, cl, f, r, cc, d) for r in grid]
    k = min(range(n), key=lambda i: (ts[i], i))
    lo, hi = grid[max(k - 1, 0)], grid[min(k + 1, n - 1)]
    best_r, best_t = grid[k], ts[k]
    for i in range(41):
        r = lo * (hi / lo) ** (i / 40)
        tr = network_settling(p, cl, f, r, cc, d)
        if tr < best_t:
            best_r, best_t = r, tr
    return best_r, best_t, k == 0


def design(p, f, cl, d, cc=None):
    """Everything that the report prints, as a dict. cc: the OTA's fixed
    Miller capacitor (Rz from (24) alone), or None (Rz and Cc from (24)-(25))."""
    q = second_stage(p)
    m = miller_resistance_model(q, cl)
    if cc is None:
        rz, cc, kd = optimum(m, f, d)
        rz_cancel, fixed = None, False
    else:
        rz, rz_cancel, kd = optimum_fixed_cc(m, f, d, cc)
        fixed = True
    pz = poles(m, f, rz, cc)
    beta_o = 4 * (pz["a0"] + 1) / kd                           # (15)
    # the design point: the two-pole loop that (23) aims at, w3 = beta_o w1
    wc, pm, k, w0 = two_pole(pz["a0"], pz["w1"], beta_o * pz["w1"])
    ts = settling_time(k, w0, d)
    wcn, pmn = network_pm(p, cl, f, rz, cc)
    ts_at = network_settling(p, cl, f, rz, cc, d)
    rz_net, ts_net, net_edge = network_mst(p, cl, f, cc, d, rz)
    return {"q": q, "m": m, "rz": rz, "cc": cc, "cc_fixed": fixed, "rz_cancel": rz_cancel,
            "kd": kd, **pz, "beta_o": beta_o,
            "wc": wc, "pm": pm, "k": k, "w0": w0, "ts": ts,
            "wc_net": wcn, "pm_net": pmn, "ts_net_at_rz": ts_at,
            "rz_net": rz_net, "ts_net": ts_net, "net_edge": net_edge,
            "dominant2": (q["c2"] + cl) / q["g2"] > q["c1"] / q["g1"]}


def report(p, r, f, cl, d):
    m, q = r["m"], r["q"]
    ab = p.get("ab")
    tau1, tau2 = q["c1"] / q["g1"], (q["c2"] + cl) / q["g2"]   # C1' with XCB's series load
    out = [
        "Operating point (Yang Fig. 6(a) quantities)",
        f"  gm1 = {p['gm1']:.4g} S   R1' = {1/p['g1']:.4g} ohm   C1' = {p['c1']:.4g} F",
        f"  gm2 = {p['gm2']:.4g} S (XM6)   R2' = {1/p['g2']:.4g} ohm   C2' = {p['c2']:.4g} F + cl {cl:.4g} F",
        f"  Cgd = {p['cgd']:.4g} F",
    ]
    if ab:
        out += [
            "Class-AB second stage (XM7 through XCB above g7's corner)",
            f"  gm7 = {ab['gm7']:.4g} S   C_g7 = {ab['cg7']:.4g} F   XCB = {ab['xcb']:.4g} F   XRF = {ab['xrf']:.4g} ohm",
            f"  g7's corner 1/(2 pi XRF (XCB + C_g7)) = {q['f7_hz']:.4g} Hz",
            f"  XCB/(XCB + C_g7) = {q['h7']:.4f}",
            f"  gm2 = gm6 + gm7 XCB/(XCB + C_g7)      = {q['gm2']:.4g} S",
            f"  C1' + XCB C_g7/(XCB + C_g7)           = {q['c1']:.4g} F",
        ]
    else:
        out.append("Second stage: XM6 alone (no XCB, XRF given)")
    out += [
        f"  R1'C1' = {tau1:.4g} s, R2'C2' = {tau2:.4g} s: "
        + ("second stage dominant" if r["dominant2"] else "FIRST stage dominant: Section 3.2 does not apply"),
        "Miller-resistance model (Section 3.2)",
        f"  R_M1 = (1 + C2'/Cgd)/(gm2 + g2')     = {m['rm1']:.4g} ohm   (32)",
        f"  R1 = R1' || R_M1                      = {1/m['g1']:.4g} ohm   (34)",
        f"  C2 = C2' + Cgd C1'/(Cgd + C1')        = {m['c2']:.4g} F     (35)",
        f"Loop at f = {f:g}: gm1 -> f gm1 = {f*p['gm1']:.4g} S, f a0 = {r['a0']:.4g} ({20*math.log10(r['a0']):.1f} dB)",
        f"Optimum compensation for D = {d:g} (Section 2.3)",
        f"  1 + (pi/ln D)^2 = {r['kd']:.4f};  beta_o = 4 (f a0 + 1)/(1 + (pi/ln D)^2) = {r['beta_o']:.4g}   (15)",
        f"  Rz = (1 + (pi/ln D)^2)/(4 f gm1 gm2 C1) [(gm2 + g1 + g2) Cc + g1 C2 + g2 C1] = {r['rz']:.4g} ohm   (24)",
    ]
    if r["cc_fixed"]:
        out += [
            f"  Cc = {r['cc']:.4g} F, fixed (the OTA's): Rz from (24) alone",
            f"  the Rz that (25a) would need at this Cc (zero on w2): 1/gm2 + (C1 + C2)/(Cc (gm2 + g1 + g2)) = {r['rz_cancel']:.4g} ohm",
        ]
    else:
        out.append(f"  Cc = (C1 + C2)/((Rz - 1/gm2)(gm2 + g1 + g2))  = {r['cc']:.4g} F   (25a), solved with (24) as (25b)-(25e)")
    out += [
        f"  check on (18)-(21): w1 = {r['w1']:.4g}, w2 = {r['w2']:.4g}, w3 = {r['w3']:.4g}, wz = {r['wz']:.4g} rad/s;"
        f" wz/w2 = {r['wz']/r['w2']:.3f}, w3/(beta_o w1) = {r['w3']/(r['beta_o']*r['w1']):.3f}",
        "Design point: two-pole loop f a0/((1 + s/w1)(1 + s/(beta_o w1)))",
        f"  crossover {r['wc']/2/math.pi:.4g} Hz, PM = {r['pm']:.2f} deg (16), k = {r['k']:.4f} (5), w0 = {r['w0']:.4g} rad/s (4)",
        f"  settling to +-{d:g}: {r['ts']:.4g} s (eqs. 7-9)",
        "Full network of Fig. 6(a) with Rz, Cc" + (" and g7 (XCB, C_g7, XRF, gm7)" if ab else "") + ":",
        f"  at Rz = {r['rz']:.4g} ohm: crossover {r['wc_net']/2/math.pi:.4g} Hz, PM = {r['pm_net']:.2f} deg,"
        f" small-signal step settles to +-{d:g} in {r['ts_net_at_rz']:.4g} s",
        f"  its own fastest Rz (searched 0.01-10 x): {r['rz_net']:.4g} ohm, settling in {r['ts_net']:.4g} s"
        + (" (the search's lower end: less Rz settles faster still)" if r["net_edge"] else ""),
        "",
        f"rz_ohm = {r['rz']:.6g}",
        f"cc_f = {r['cc']:.6g}",
        f"pm_deg = {r['pm']:.4f}",
        f"pm_network_deg = {r['pm_net']:.4f}",
        f"damping = {r['k']:.5f}",
        f"ugf_hz = {r['wc']/2/math.pi:.6g}",
        f"ts_s = {r['ts']:.6g}",
        f"gm2_s = {q['gm2']:.6g}",
        f"c1_f = {q['c1']:.6g}",
        f"rz_network_ohm = {r['rz_net']:.6g}",
        f"ts_network_s = {r['ts_net']:.6g}",
        f"ts_network_at_rz_s = {r['ts_net_at_rz']:.6g}",
        f"rz_network_at_lower_end = {1 if r['net_edge'] else 0}",
    ]
    if r["cc_fixed"]:
        out.append(f"rz_cancel_ohm = {r['rz_cancel']:.6g}")
    if ab:
        out += [f"h7 = {q['h7']:.6g}", f"f7_hz = {q['f7_hz']:.6g}"]
    return "\n".join(out)


def cli_number(text):
    """argparse type: a number with an optional SPICE suffix."""
    try:
        return number(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="mst.py", description=__doc__.split("\n\n")[0])
    ap.add_argument("opfile")
    ap.add_argument("--f", type=cli_number, help="feedback factor of the loop")
    ap.add_argument("--cl", type=cli_number, help="load capacitance at out (F), e.g. 1.85e-12 or 1.85p")
    ap.add_argument("--cc", type=cli_number, help="Miller capacitor (F), fixed: Rz from (24) alone")
    ap.add_argument("--d", type=cli_number, default=0.001, help="settling band (fraction)")
    args = ap.parse_args(argv)
    try:
        values = read_op(args.opfile)
        f = args.f if args.f is not None else values.get("f")
        cl = args.cl if args.cl is not None else values.get("cl")
        if f is None:
            raise OpError("feedback factor not given (--f or key f)")
        if cl is None:
            raise OpError("load capacitance not given (--cl or key cl)")
        if not 0 < f <= 1:
            raise OpError(f"feedback factor f = {f:g} must be in (0, 1]")
        if cl < 0:
            raise OpError(f"cl = {cl:g} must not be negative")
        cc = args.cc if args.cc is not None else values.get("cc")
        if cc is not None and not cc > 0:
            raise OpError(f"cc = {cc:g} must be positive")
        if not 0 < args.d < 0.5:
            raise OpError(f"settling band D = {args.d:g} must be in (0, 0.5)")
        p = stage_params(values)
        r = design(p, f, cl, args.d, cc)
    except OpError as exc:
        print(f"mst.py: error: {exc}", file=sys.stderr)
        return 2
    print(report(p, r, f, cl, args.d))
    return 0


if __name__ == "__main__":
    sys.exit(main())
