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
