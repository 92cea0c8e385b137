"""tools/plot_steps.py: the step plot from a steps run, and refusing a run
with a waveform missing."""
import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import steps  # noqa: E402
import sweep  # noqa: E402

TOOL = os.path.join(ROOT, "tools", "plot_steps.py")
T0 = (sweep.NP - 1) * sweep.PERIOD + sweep.T_RISE


def write_run(root, skip=None):
    """A steps run folder whose waveforms settle exponentially (tau 3 ns)."""
    for name, step in steps.STEPS.items():
        if name == skip:
            continue
        d = root / "spec" / "steps" / "tt" / name
        d.mkdir(parents=True)
        lines = ["time v(out)"]
        k = 0
        while True:
            x = k * 0.1e-9 if k <= 12000 else (12000 + (k - 12000) * 100) * 0.1e-9
            if x > 3.6e-6:
                break
            y = 0.6 if x <= T0 else 0.6 + step * (1 - math.exp(-(x - T0) / 3e-9))
            lines.append(f"{x:.6e} {y:.9e}")
            k += 1
        (d / "out.txt").write_text("\n".join(lines) + "\n")


def test_plot_is_written(tmp_path):
    write_run(tmp_path / "run")
    r = subprocess.run([sys.executable, TOOL, str(tmp_path / "run"), "--run", "test",
                        "--out", str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    png = tmp_path / "ds_steps_tt.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_missing_waveform_fails(tmp_path):
    write_run(tmp_path / "run", skip="f250")
    r = subprocess.run([sys.executable, TOOL, str(tmp_path / "run"), "--run", "test",
                        "--out", str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 2 and "f250" in r.stderr
    assert not (tmp_path / "ds_steps_tt.png").exists()
