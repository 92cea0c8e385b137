"""The ota_dc bench's measurement (benches/ota_dc.sp) on a synthetic OTA of
known gain (tests/cases/ota_dc_synth.cir) under the bench's own bias core:
the least gain in the output window, in both orders; no figure when the OTA
draws too little to be biased or when the output does not span the window."""
import math
import os

import pytest

from test_bench_meas import ROOT, case_text, simulate


DEFAULTS = dict(a1=3000, a2=5000, irun=258e-6, span=1)


def run_dc(tmp_path, params=None):
    params = {**DEFAULTS, **(params or {})}
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    parts = [f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
             ".param vdd=1.8", case_text("ota_dc_synth.cir", params)]
    title, body = open(os.path.join(ROOT, "benches", "ota_dc.sp")).read().split("\n", 1)
    path = tmp_path / "ota_dc.sp"
    path.write_text(title + "\n" + "\n".join(parts) + "\n" + body)
    return simulate(path, tmp_path, timeout=300)


def test_gain_is_the_least_in_the_window_in_both_orders(tmp_path):
    fig, _ = run_dc(tmp_path, dict(a1=3000, a2=5000, span=1))
    assert fig["gain_db"] == pytest.approx(20 * math.log10(3000), abs=0.2)
    assert fig["i_ota_ua"] == pytest.approx(258, abs=1)
    assert 15 < fig["ibias_ua"] < 25        # the bias core's two ~10 uA branches
    fig, _ = run_dc(tmp_path, dict(a1=5000, a2=3000, span=1))
    assert fig["gain_db"] == pytest.approx(20 * math.log10(3000), abs=0.2)


def test_a_gain_twice_as_high_reads_6_db_more(tmp_path):
    fig, _ = run_dc(tmp_path, dict(a1=6000, a2=6000, span=1))
    assert fig["gain_db"] == pytest.approx(20 * math.log10(6000), abs=0.2)


def test_ota_under_20_ua_prints_no_figures(tmp_path):
    # an OTA drawing 10 uA: its bias is taken as not running
    fig, stdout = run_dc(tmp_path, dict(a1=3000, a2=5000, irun=10e-6, span=1))
    assert "not running" in stdout
    assert "gain_db" not in fig


def test_output_short_of_the_window_prints_no_figures(tmp_path):
    # the output swings 0.85 +- 0.05 V only: the window is never spanned
    fig, stdout = run_dc(tmp_path, dict(a1=3000, a2=5000, span=0.1))
    assert "does not span" in stdout
    assert "gain_db" not in fig
