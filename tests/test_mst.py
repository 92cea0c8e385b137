"""Tests of tools/mst.py: known answers, the feedback factor, swapped stages,
and operating points that must be refused."""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "mst.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run(*args):
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True)


def figures(*args):
    """Run mst.py and return its 'name = number' lines as a dict."""
    r = run(*args)
    assert r.returncode == 0, r.stderr
    out = {}
    for line in r.stdout.splitlines():
        m = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    assert {"rz_ohm", "cc_f", "pm_deg", "damping"} <= set(out), r.stdout
    return out


def case(name):
    return os.path.join(CASES, name)


def test_twopole_f03_known_answer():
    # Hand solution of eqs. (24)-(25) with gm1 -> 0.3 gm1 for mst_twopole.txt:
    # a = 1.0101e15, b = 1.135, c = 10.15 pF -> Cc = 99.7 fF, Rz = 20.52 kohm.
    r = figures(case("mst_twopole.txt"), "--f", "0.3")
    assert r["cc_f"] == pytest.approx(99.7e-15, rel=0.01)
    assert r["rz_ohm"] == pytest.approx(20.52e3, rel=0.01)
    # the MST point for D = 0.001: damping 1/sqrt(1 + (pi/ln D)^2) = 0.910,
    # PM 73.8 deg; the full network with these Rz, Cc lands within 1 deg of it
    assert r["damping"] == pytest.approx(0.910, abs=0.003)
    assert r["pm_deg"] == pytest.approx(73.8, abs=0.2)
    assert r["pm_network_deg"] == pytest.approx(73.8, abs=1.0)


def test_twopole_f1_differs_from_f03():
    r1 = figures(case("mst_twopole.txt"), "--f", "1")
    r03 = figures(case("mst_twopole.txt"), "--f", "0.3")
    assert r1["rz_ohm"] == pytest.approx(11.23e3, rel=0.01)
    assert r1["cc_f"] == pytest.approx(183.6e-15, rel=0.01)
    assert r1["pm_deg"] == pytest.approx(73.8, abs=0.2)
    # unity-gain sizing used at f = 0.3 would be 1.8x off in Rz
    assert r03["rz_ohm"] / r1["rz_ohm"] > 1.6
    assert r1["cc_f"] / r03["cc_f"] > 1.6


def test_yang_table1():
    # Yang, Section 3.3: Rf = 18.86 kohm, Cf = 2.65 pF for D = 0.01 at unity
    # gain. The closed form here gives 19.26 kohm and 2.575 pF (2-3 % apart;
    # the thesis does not give its intermediate values).
    r = figures(case("mst_yang_table1.txt"), "--f", "1", "--d", "0.01")
    assert r["rz_ohm"] == pytest.approx(18.86e3, rel=0.04)
    assert r["cc_f"] == pytest.approx(2.65e-12, rel=0.04)


def test_swapped_stages_differ():
    a = figures(case("mst_twopole.txt"), "--f", "0.3")
    b = figures(case("mst_twopole_swapped.txt"), "--f", "0.3")
    assert b["cc_f"] / a["cc_f"] > 10
    assert abs(b["ugf_hz"] - a["ugf_hz"]) / a["ugf_hz"] > 0.3


def test_cli_overrides_file_and_takes_suffix():
    a = figures(case("mst_twopole.txt"), "--f", "0.3")
    b = figures(case("mst_twopole.txt"), "--f", "0.3", "--cl", "20p")
    assert b["cc_f"] > 1.2 * a["cc_f"]


def test_ota_operating_point():
    # the recorded sizing of cells/gs_ota.spice
    r = figures(case("mst_ota_tt.txt"), "--f", "0.32", "--cl", "1.85e-12")
    assert r["rz_ohm"] == pytest.approx(3459, rel=0.01)
    assert r["cc_f"] == pytest.approx(0.2995e-12, rel=0.01)


@pytest.mark.parametrize("args, words", [
    (["mst_garbled.txt", "--f", "0.3", "--cl", "1e-12"], "not a number"),
    (["mst_incomplete.txt", "--f", "0.3", "--cl", "1e-12"], "incomplete operating point"),
    (["no_such_file.txt", "--f", "0.3", "--cl", "1e-12"], "cannot read"),
    (["mst_twopole.txt"], "feedback factor not given"),
    (["mst_twopole.txt", "--f", "1.5"], "must be in (0, 1]"),
])
def test_refused(args, words):
    r = run(case(args[0]), *args[1:])
    assert r.returncode != 0
    assert words in r.stderr
    assert r.stdout == ""


def test_empty_and_duplicate(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    r = run(str(empty), "--f", "0.3", "--cl", "1e-12")
    assert r.returncode != 0 and "no 'name = value' lines" in r.stderr
    dup = tmp_path / "dup.txt"
    dup.write_text(open(case("mst_twopole.txt")).read() + "gm1 = 1u\n")
    r = run(str(dup), "--f", "0.3")
    assert r.returncode != 0 and "given twice" in r.stderr


# ---- the class-AB second stage at a fixed Cc (design review N5) ----

def test_class_ab_known_answer():
    # mst_classab.txt at f = 0.3: XCB/(XCB + C_g7) = 1p/2p = 0.5, so
    # gm2 = 5m + 0.5 x 5m = 7.5 mS and C1 = 50f + (1p x 1p)/2p = 0.55 pF;
    # g7's corner 1/(2 pi 100k 2p) = 795.8 kHz. By hand from (24) with
    # Cc = 0.2 pF: G = 7.511 mS, g1 C2 + g2 C1 = 1.561e-17,
    # Rz = 1.20683 (G Cc + 1.561e-17) / (4 0.3 100u 7.5m 0.55p) = 3700 ohm
    r = figures(case("mst_classab.txt"), "--f", "0.3")
    assert r["gm2_s"] == pytest.approx(7.5e-3, rel=1e-4)
    assert r["c1_f"] == pytest.approx(0.55e-12, rel=1e-4)
    assert r["h7"] == pytest.approx(0.5, rel=1e-6)
    assert r["f7_hz"] == pytest.approx(795.8e3, rel=1e-3)
    assert r["cc_f"] == pytest.approx(0.2e-12, rel=1e-9)      # fixed, not solved
    assert r["rz_ohm"] == pytest.approx(3700, rel=0.005)
    # (25a) at that Cc: 1/gm2 + (C1 + C2)/(Cc G) = 133 + 10.65p/(0.2p x 7.511m)
    assert r["rz_cancel_ohm"] == pytest.approx(133.3 + 10.65e-12 / (0.2e-12 * 7.511e-3), rel=0.005)


def test_class_ab_differs_from_xm6_alone_at_the_same_cc(tmp_path):
    # the same stage without XCB and XRF (XM6 alone): C1 = 50 fF, and (24)
    # gives 1.20683 (5.011m x 0.2p + 1.06e-17) / (4 0.3 100u 5m 50f) = 40.7 kohm
    text = open(case("mst_classab.txt")).read()
    alone = tmp_path / "alone.txt"
    alone.write_text("\n".join(l for l in text.splitlines()
                               if not l.split("=")[0].strip() in ("gm7", "cg7", "xcb", "xrf")) + "\n")
    a = figures(str(alone), "--f", "0.3")
    ab = figures(case("mst_classab.txt"), "--f", "0.3")
    assert a["rz_ohm"] == pytest.approx(40.7e3, rel=0.01)
    assert a["gm2_s"] == pytest.approx(5e-3, rel=1e-6)
    assert "h7" not in a
    assert a["rz_ohm"] / ab["rz_ohm"] > 10


def test_gm7_zero_reduces_to_todays_answer_at_the_same_cc(tmp_path):
    # today's answer: Rz and Cc solved together (no cc) for the XM6-only stage
    today = figures(case("mst_twopole.txt"), "--f", "0.3")
    # the same Cc, fixed: (24) alone gives the same Rz
    fixed = figures(case("mst_twopole.txt"), "--f", "0.3", "--cc", str(today["cc_f"]))
    assert fixed["rz_ohm"] == pytest.approx(today["rz_ohm"], rel=1e-5)
    # a class-AB file with gm7 = 0 and no gate capacitance: XCB and XRF idle
    idle = tmp_path / "idle.txt"
    idle.write_text(open(case("mst_twopole.txt")).read()
                    + f"gm7 = 0\ncg7 = 0\nxcb = 2p\nxrf = 60k\ncc = {today['cc_f']!r}\n")
    r = figures(str(idle), "--f", "0.3")
    assert r["rz_ohm"] == pytest.approx(today["rz_ohm"], rel=1e-5)
    assert r["gm2_s"] == pytest.approx(5e-3, rel=1e-9)


@pytest.mark.parametrize("extra, words", [
    ("xcb = 1p\n", "needs both xcb and xrf"),
    ("xrf = 60k\n", "needs both xcb and xrf"),
    ("gm7 = 1m\ncg7 = 0.5p\n", "without xcb and xrf"),
    ("gm7 = 1m\ncg7 = 0.5p\nxcb = -1p\nxrf = 60k\n", "xcb = -1e-12 must be positive"),
    ("gm7 = -1m\ncg7 = 0.5p\nxcb = 1p\nxrf = 60k\n", "gm7 = -0.001 must not be negative"),
    ("gm7 = 1m\ncg7 = 0.5p\nxcb = 1pp\nxrf = 60k\n", "xcb: not a number"),
    ("gm7 = 1m\nxcb = 1p\nxrf = 60k\n", "needs cg7"),
    ("cc = 0\n", "cc = 0 must be positive"),
])
def test_class_ab_refused(tmp_path, extra, words):
    bad = tmp_path / "bad.txt"
    bad.write_text(open(case("mst_twopole.txt")).read() + extra)
    r = run(str(bad), "--f", "0.3")
    assert r.returncode == 2, r.stdout
    assert words in r.stderr
    assert r.stdout == ""


def test_device_form_class_ab_takes_xm7_as_gm7(tmp_path):
    # the device form's src role is XM7: gm7 = src.gm, C_g7 = its gate's
    # cgg + cgso + cgdo + cgbo
    text = open(case("mst_ota_tt.txt")).read()
    v = {l.split("=")[0].strip(): float(l.split("=")[1])
         for l in text.splitlines() if "=" in l and not l.startswith("#")}
    cg7 = v["src.cgg"] + v["src.cgso"] + v["src.cgdo"] + v["src.cgbo"]
    op = tmp_path / "ab.txt"
    op.write_text(text + "xcb = 2p\nxrf = 60k\ncc = 0.45p\n")
    r = figures(str(op), "--f", "0.32", "--cl", "1.85e-12")
    h = 2e-12 / (2e-12 + cg7)
    assert r["h7"] == pytest.approx(h, rel=1e-5)
    assert r["gm2_s"] == pytest.approx(v["drv.gm"] + h * v["src.gm"], rel=1e-5)
