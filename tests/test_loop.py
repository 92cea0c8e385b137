"""benches/loop.py: reading the figures, and refusing what can't be read."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402

GOOD = """Note: something
pm_deg = 74.25
code = 7
fc_mhz = 23.5
ready_v = 1.8
"""


def test_reads_figures():
    fig = loop.parse_figures(GOOD)
    assert fig == {"pm_deg": 74.25, "code": 7, "fc_mhz": 23.5, "ready_v": 1.8}
    loop.check_calibrated(fig)


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="pm_deg"):
        loop.parse_figures(GOOD.replace("pm_deg = 74.25\n", ""))


def test_empty_value_fails():
    # a failed meas leaves echo printing nothing after the '='
    with pytest.raises(ValueError, match="pm_deg"):
        loop.parse_figures(GOOD.replace("pm_deg = 74.25", "pm_deg = "))


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        loop.parse_figures(GOOD.replace("74.25", "74.2.5"))
    with pytest.raises(ValueError, match="not finite"):
        loop.parse_figures(GOOD.replace("74.25", "nan"))


def test_unfinished_calibration_fails():
    fig = loop.parse_figures(GOOD.replace("ready_v = 1.8", "ready_v = 0.0"))
    with pytest.raises(ValueError, match="did not finish"):
        loop.check_calibrated(fig)
    fig = loop.parse_figures(GOOD.replace("code = 7", "code = 16"))
    with pytest.raises(ValueError, match="trim code"):
        loop.check_calibrated(fig)


def test_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
    run = subprocess.run([sys.executable, os.path.join(os.path.dirname(loop.__file__), "loop.py")],
                         env=env, capture_output=True, text=True)
    assert run.returncode != 0 and "SIGNOFF_HEADER" in run.stderr


def test_cosim_path_survives_lowercasing(tmp_path):
    # a root with capitals, as a clone under mktemp can have: the deck's
    # d_cosim line names only the run folder's lowercase link
    root = tmp_path / "Clone.AbC"
    (root / "benches").mkdir(parents=True)
    (root / "build").mkdir()
    src = os.path.join(os.path.dirname(loop.__file__), "loop.cir")
    (root / "benches" / "loop.cir").write_text(open(src).read())
    (root / "build" / "gs_cal.vvp").write_text("vvp stand-in for the test\n")
    rundir = tmp_path / "Run"
    rundir.mkdir()
    link = loop.link_cosim(str(root), str(rundir))
    assert os.path.basename(link) == "gs_cal.vvp"
    assert os.path.realpath(link) == str(root / "build" / "gs_cal.vvp")
    deck = loop.build_deck(str(root), "h.spice", "n.spice")
    cosim = [ln for ln in deck.splitlines() if "d_cosim" in ln and ln.startswith(".model")]
    assert len(cosim) == 1 and 'sim_args=["./gs_cal.vvp"]' in cosim[0]
    assert cosim[0] == cosim[0].lower()


def test_missing_vvp_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make rtl"):
        loop.link_cosim(str(tmp_path), str(tmp_path))


def test_ngspice_warnings_are_not_errors():
    log = ("Warning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert loop.ngspice_errors(log) == []
    assert loop.ngspice_errors(log + "Error: no such vector v(x)\n") == ["Error: no such vector v(x)"]
    assert loop.ngspice_errors("doAnalyses: TRAN:  Timestep too small\n") != []
    assert loop.ngspice_errors("tran simulation(s) aborted\n") == ["tran simulation(s) aborted"]
