"""tools/sweep_table.py: the page from the two benches' logs, and refusing
a run that left a figure out."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "sweep_table.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import sweep_table  # noqa: E402


def write_logs(root, corner, drop=None):
    sw = [f"t_settle_ns_c{c} = {40 + c}" for c in range(16)]
    sw += [f"overshoot_pct_c{c} = {1.5 - 0.1 * c:.2f}" for c in range(16)]
    sw += ["best_code = 0", "t_best_ns = 40", "worst_code = 15", "t_worst_ns = 55",
           "slow_over_fast = 1.375", "pss_dev_ns = 0.1", "i_stage_ua = 280"]
    ota = [f"pm_phi2_c{c} = {70 + 0.5 * c}" for c in range(16)]
    ota += [f"pm_phi1_c{c} = {50 + c}" for c in range(16)]
    ota += ["gain_db = 70.5", "pm_min_deg = 50", "i_ota_ua = 260"]
    for bench, lines, name in (("sweep", sw, "command.log"), ("ota", ota, "run.log")):
        d = root / "spec" / bench / corner
        d.mkdir(parents=True)
        (d / name).write_text("\n".join(ln for ln in lines if not (drop and ln.startswith(drop + " "))) + "\n")


def test_page_puts_pm_beside_each_code(tmp_path):
    write_logs(tmp_path, "tt")
    text = sweep_table.page(str(tmp_path), "test run", ["tt"])
    assert "| 0 (fastest) | 40.0 | 1.50 | 70.0 | 50.0 |" in text
    assert "| 15 | 55.0 | 0.00 | 77.5 | 65.0 |" in text
    assert "slowest / fastest 1.38" in text and "Run: test run." in text


@pytest.mark.parametrize("drop", ["t_settle_ns_c7", "pm_phi2_c3", "best_code"])
def test_missing_figure_fails(tmp_path, drop):
    write_logs(tmp_path, "tt", drop=drop)
    run = subprocess.run([sys.executable, TOOL, str(tmp_path), "run", "tt"],
                         capture_output=True, text=True)
    assert run.returncode == 2 and drop in run.stderr and run.stdout == ""


def test_missing_corner_fails(tmp_path):
    write_logs(tmp_path, "tt")
    run = subprocess.run([sys.executable, TOOL, str(tmp_path), "run", "tt", "ss_cold"],
                         capture_output=True, text=True)
    assert run.returncode == 2 and "ss_cold" in run.stderr


def write_chain(root, corner, times, drop=None):
    lines = [f"t_settle_ns_c{c} = {times[c]}" for c in range(16)]
    lines += [f"overshoot_pct_c{c} = 0.1" for c in range(16)]
    best = min(range(16), key=lambda c: (times[c], c))
    lines += [f"best_code = {best}", f"t_best_ns = {times[best]}", "window_lo = 0", "window_hi = 0",
              "worst_code = 0", "t_worst_ns = 60", "pss_dev_ns = 0.2", "code2 = 12", "i_chain_ua = 610"]
    d = root / "spec" / "chainsweep" / corner
    d.mkdir(parents=True)
    (d / "command.log").write_text(
        "\n".join(ln for ln in lines if not (drop and ln.startswith(drop + " "))) + "\n")


CHAIN_TIMES = {c: 50.0 for c in range(16)}
CHAIN_TIMES.update({8: 30.0, 9: 31.0, 10: 34.4, 11: 34.6})   # window 8-10 (34.5 is the edge)


def test_chain_section_window_and_wake2_code(tmp_path):
    write_logs(tmp_path / "s", "tt")
    write_chain(tmp_path / "c", "tt", CHAIN_TIMES)
    run = subprocess.run([sys.executable, TOOL, str(tmp_path / "s"), "run", "tt",
                          "--chain", str(tmp_path / "c"), "chain run", "--wake2", "tt=11"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    text = run.stdout
    assert "Window in the chain: codes 8-10 (alone: 0-6)" in text
    assert "Stage 1's calibrated code in the chained wake, 11: above the chain's window" in text
    assert "| 8 (fastest) | 30.0 | 0.10 | 48.0 | 0.62 |" in text
    assert "| 11 (wake2) | 34.6 | 0.10 | 51.0 | 0.68 |" in text
    assert "Run: chain run." in text
    # below and inside, from the same logs
    for code, word in ((7, "below"), (9, "inside")):
        text = sweep_table.chain_section(str(tmp_path / "s"), str(tmp_path / "c"), "r", {"tt": code})
        assert f"chained wake, {code}: {word} the chain's window" in text


@pytest.mark.parametrize("drop", ["t_settle_ns_c9", "code2"])
def test_chain_missing_figure_fails(tmp_path, drop):
    write_logs(tmp_path / "s", "tt")
    write_chain(tmp_path / "c", "tt", CHAIN_TIMES, drop=drop)
    run = subprocess.run([sys.executable, TOOL, str(tmp_path / "s"), "run", "tt",
                          "--chain", str(tmp_path / "c"), "r", "--wake2", "tt=9"],
                         capture_output=True, text=True)
    assert run.returncode == 2 and drop in run.stderr and run.stdout == ""


@pytest.mark.parametrize("spec", ["tt=16", "tt", "tt=x", "ss_cold=3"])
def test_chain_bad_wake2_fails(tmp_path, spec):
    write_logs(tmp_path / "s", "tt")
    write_chain(tmp_path / "c", "tt", CHAIN_TIMES)
    run = subprocess.run([sys.executable, TOOL, str(tmp_path / "s"), "run", "tt",
                          "--chain", str(tmp_path / "c"), "r", "--wake2", spec],
                         capture_output=True, text=True)
    assert run.returncode != 0 and run.stdout == ""
