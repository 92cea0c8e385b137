"""benches/mstop.py: reading the deck's values, the probes it writes, the
operating-point file that tools/mst.py reads, and the fractional code; and
refusing what can't be read."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import mstop  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "mstop_out.txt")


def case_text():
    return open(CASE).read()


def test_known_answer_through_mst(tmp_path):
    # the device values of mst_ota_tt.txt at f = 0.32, cl = 1.85 pF, with the
    # class-AB second stage: h7 = 2p / (2p + C_g7 0.6537p) = 0.7537, so
    # gm2 = 2.560 m + 0.7537 x 1.780 m = 3.902 mS and C1 = C1' + 0.4927 pF;
    # at gs_ota's Cc of 0.45 pF, (24) gives Rz = 2337.5 ohm (the XM6-only
    # stage with its own Cc gave 3459 ohm, tests/test_mst.py); the case's bank
    # is 1700 + 200 code ohm, so the MST Rz sits at code 3.19
    values = mstop.parse_values(case_text(), mstop.op_names())
    mstop.check_values(values)
    op = tmp_path / "op.txt"
    op.write_text(mstop.op_file_text(values, "tt"))
    assert "cc = 4.5e-13" in op.read_text() and "xcb = 2e-12" in op.read_text()
    fig = mstop.figures(values, mstop.run_mst(ROOT, str(op)))
    assert fig["h7"] == pytest.approx(0.7537, abs=0.0002)
    assert fig["gm2_ms"] == pytest.approx(3.902, rel=0.001)
    assert fig["gm6_ms"] == pytest.approx(2.560, rel=0.001)
    assert fig["gm7_ms"] == pytest.approx(1.780, rel=0.001)
    assert fig["f7_mhz"] == pytest.approx(1 / (2 * 3.14159265 * 60e3 * 2.6537e-12) / 1e6, rel=0.001)
    assert fig["rz_mst_ohm"] == pytest.approx(2337.5, rel=0.002)
    assert fig["cc_mst_pf"] == pytest.approx(0.45, rel=1e-6)
    assert fig["pm_design_deg"] == pytest.approx(74.1, abs=0.3)
    assert fig["rz_c0_ohm"] == 1700 and fig["rz_c15_ohm"] == 4700
    assert fig["rz_mst_code"] == pytest.approx((2337.5 - 1700) / 200, abs=0.02)
    assert fig["h7_ac"] == 0.75
    assert fig["cl_pf"] == pytest.approx(1.85)
    # the network's phase margin at a given Rz: at the MST Rz it is the
    # pm_network_deg that tools/mst.py printed; more Rz, more margin
    mst_out = mstop.run_mst(ROOT, str(op))
    at = mstop.network_pm_at(str(op), fig["rz_mst_ohm"])
    assert at == pytest.approx(mst_out["pm_network_deg"], abs=0.01)
    assert mstop.network_pm_at(str(op), 500) < at
    fig8 = mstop.figures(values, mst_out, mstop.network_pm_at(str(op), values["rz8"]))
    assert fig8["pm_net_c8_deg"] == pytest.approx(mstop.network_pm_at(str(op), 3300), abs=1e-9)


def test_class_ab_probes_and_divider_check():
    lines = mstop.class_ab_probe_lines("xa.xota")
    assert lines[0] == 'echo "xcb = $&@c.xa.xota.xcb.c1[capacitance]"'
    assert "@r.xa.xota.xrf.x0.rhead[resistance] + @r.xa.xota.xrf.x0.rbody[resistance]" in lines[1]
    assert lines[3] == 'echo "cc_ota = $&@c.xa.xota.xcc.c1[capacitance]"'
    values = mstop.parse_values(case_text(), mstop.op_names())
    # g7 not following n1 (an XCB or g7 not as drawn), or a value not positive
    for bad in (dict(values, h7_ac=0.0), dict(values, h7_ac=1.2), dict(values, xcb=0.0),
                dict(values, cc_ota=-1e-13)):
        with pytest.raises(ValueError):
            mstop.check_values(bad)
    # an absent XCB probe prints 'xcb = ' with nothing after it
    with pytest.raises(ValueError, match="xcb"):
        mstop.parse_values(case_text().replace("xcb = 2E-12", "xcb = "), mstop.op_names())


def test_fractional_code():
    bank = [1000 + 100 * c for c in range(16)]
    assert mstop.fractional_code(1000, bank) == 0
    assert mstop.fractional_code(1250, bank) == pytest.approx(2.5)
    assert mstop.fractional_code(2500, bank) == 15
    # beyond the ends, by the end steps (an uneven bank: 50 ohm at the
    # bottom, 300 ohm at the top)
    uneven = [1000, 1050] + [1050 + 100 * c for c in range(1, 13)] + [2350, 2650]
    assert mstop.fractional_code(900, uneven) == pytest.approx(-2.0)
    assert mstop.fractional_code(2950, uneven) == pytest.approx(16.0)
    assert mstop.fractional_code(1025, uneven) == pytest.approx(0.5)


def test_bank_that_does_not_rise_fails():
    bank = [1000 + 100 * c for c in range(16)]
    bank[9], bank[10] = bank[10], bank[9]
    with pytest.raises(ValueError, match="does not rise from code 9"):
        mstop.fractional_code(1500, bank)
    with pytest.raises(ValueError, match="not 16"):
        mstop.fractional_code(1500, bank[:15])


def test_missing_probe_fails():
    # an absent device prints 'name = ' with no value
    text = case_text().replace("drv.cgdo = 1.72419E-14", "drv.cgdo = ")
    with pytest.raises(ValueError, match="drv.cgdo"):
        mstop.parse_values(text, mstop.op_names())
    text = "\n".join(l for l in case_text().splitlines() if not l.startswith("rz7 "))
    with pytest.raises(ValueError, match="rz7"):
        mstop.parse_values(text, mstop.op_names())


def test_garbled_probe_fails():
    text = case_text().replace("in.gm = 0.000212284", "in.gm = 0.0002.12284")
    with pytest.raises(ValueError, match="in.gm: not a number"):
        mstop.parse_values(text, mstop.op_names())
    text = case_text().replace("f = 0.32", "f = nan")
    with pytest.raises(ValueError, match="f: not finite"):
        mstop.parse_values(text, mstop.op_names())


def test_stopped_bias_and_false_gate_point_fail():
    values = mstop.parse_values(case_text(), mstop.op_names())
    with pytest.raises(ValueError, match="not running"):
        mstop.check_values(dict(values, i_stage_ua=0.8))
    with pytest.raises(ValueError, match="false operating point"):
        mstop.check_values(dict(values, gate_excursion_v=240.0))
    with pytest.raises(ValueError, match="feedback factor"):
        mstop.check_values(dict(values, f=1.3))


def test_mst_refusal_passes_through(tmp_path):
    values = mstop.parse_values(case_text(), mstop.op_names())
    op = tmp_path / "op.txt"
    op.write_text(mstop.op_file_text(dict(values, **{"in.gds": -1e-6}), "tt"))
    with pytest.raises(ValueError, match="tools/mst.py: mst.py: error"):
        mstop.run_mst(ROOT, str(op))


NETLIST = """* cells
.subckt gs_ota inp inn out n1 cz vbp vbn pd vdd vss
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=27.5 L=1
XM2 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=20 L=1
+ ad=5.8 as=5.8
XM4 n1 nm vss vss sky130_fd_pr__nfet_01v8 W=8 L=1
XM6 out n1 vss vss sky130_fd_pr__nfet_01v8 W=70 L=1
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 W=120 L=1
.ends gs_ota
"""


def test_probes_follow_the_netlist():
    models = mstop.device_models(NETLIST)
    assert models == {"XM2": "sky130_fd_pr__pfet_01v8_lvt", "XM4": "sky130_fd_pr__nfet_01v8",
                      "XM6": "sky130_fd_pr__nfet_01v8", "XM7": "sky130_fd_pr__pfet_01v8"}
    lines = mstop.probe_lines(models, "xa.xota")
    assert len(lines) == 32
    assert lines[0] == 'echo "in.gm = $&@m.xa.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]"'
    assert 'echo "src.capbd = $&@m.xa.xota.xm7.msky130_fd_pr__pfet_01v8[capbd]"' in lines


def test_netlist_without_a_role_fails():
    with pytest.raises(ValueError, match="no device XM6"):
        mstop.device_models(NETLIST.replace("XM6 ", "XM16 "))
    with pytest.raises(ValueError, match="no .subckt gs_ota"):
        mstop.device_models(NETLIST.replace("gs_ota", "gs_amp"))


def test_ota_instance_in_the_stage():
    stage = open(os.path.join(ROOT, "stage", "gs_stage.spice")).read()
    assert mstop.instance_of(stage, "gs_ota") == "xota"
    with pytest.raises(ValueError, match="no instance of gs_nothing"):
        mstop.instance_of(stage, "gs_nothing")


def test_ngspice_errors_and_warnings():
    log = ("Note: Starting dynamic gmin stepping\n"
           "Warning: Dynamic gmin stepping failed\n"
           "Note: True gmin stepping completed\n")
    assert mstop.ngspice_errors(log) == []
    assert mstop.ngspice_errors(log + "Error: no such vector v(xa.n1)\n") == [
        "Error: no such vector v(xa.n1)"]
    assert mstop.ngspice_errors("op simulation(s) aborted\n") == ["op simulation(s) aborted"]


def test_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "mstop.py")],
                         env=env, capture_output=True, text=True)
    assert run.returncode != 0 and "SIGNOFF_HEADER" in run.stderr
