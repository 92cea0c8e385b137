"""The comp bench's measurements (benches/comp.sp), on a behavioural
comparator of known figures (tests/cases/comp_synth.cir): each test runs the
bench's own .control block (cut from its deck) on the case's sources."""
import pytest

from test_bench_meas import control_block, case_text, simulate

CASE = "comp_synth.cir"
BASE = dict(vdd=1.8, vosc="0.3m", tdf="4n", tdr="5n", tdc12="1n", tdc13="0.5n", tclk="4.7n",
            kick="0.2m", ien="50u", ioff="20n", qsign=1)


def run(tmp_path, drop=(), **over):
    params = dict(BASE, **over)
    text = case_text(CASE, params)
    lines = [ln for ln in text.splitlines()
             if not any(ln.startswith(d + " ") for d in drop)]
    path = tmp_path / "meas.sp"
    path.write_text("\n".join(lines) + "\n" + control_block("comp.sp"))
    fig, _ = simulate(path, tmp_path)
    return fig


def test_comp_known_figures(tmp_path):
    fig = run(tmp_path)
    assert fig["vos_mv"] == pytest.approx(0.3, abs=0.01)
    assert fig["err_mv"] == pytest.approx(0.3, abs=0.01)
    # the later of the two edges (rising, 5 ns), from phi2e's fall
    assert fig["t_dec_ns"] == pytest.approx(5.0, abs=0.25)
    # worst of the other common modes: 1.2 V, 5 + 1 ns
    assert fig["t_dec_cm_ns"] == pytest.approx(6.0, abs=0.25)
    assert fig["t_fire_ns"] == pytest.approx(4.75, abs=0.2)
    assert (fig["q_pos"], fig["q_neg"], fig["q_cm_ok"]) == (1, 0, 1)
    assert fig["kick_mv"] == pytest.approx(0.2, abs=0.01)
    assert fig["i_en_ua"] == pytest.approx(50, rel=0.01)
    assert fig["i_off_ua"] == pytest.approx(0.02, rel=0.02)


def test_comp_offset_negative(tmp_path):
    fig = run(tmp_path, vosc="-0.45m")
    assert fig["vos_mv"] == pytest.approx(-0.45, abs=0.01)
    assert fig["err_mv"] == pytest.approx(0.45, abs=0.01)


def test_comp_decision_time_other_order(tmp_path):
    # the falling edge later this time: 6 ns, not the rising 3 ns
    fig = run(tmp_path, tdf="6n", tdr="3n")
    assert fig["t_dec_ns"] == pytest.approx(6.0, abs=0.25)


def test_comp_common_mode_worst_other_side(tmp_path):
    # slower at 1.3 V this time: 5 + 0.8 ns, not 5 + 0.3
    fig = run(tmp_path, tdc12="0.3n", tdc13="0.8n")
    assert fig["t_dec_cm_ns"] == pytest.approx(5.8, abs=0.25)
    assert fig["t_dec_ns"] == pytest.approx(5.0, abs=0.25)


def test_comp_late_decision_fails_the_sign_checks(tmp_path):
    # q settles 11 ns after phi2e falls: after gs_cal's read 2 ns before phi2
    fig = run(tmp_path, tdf="11n", tdr="11n")
    assert fig["q_pos"] == 0
    assert fig["t_dec_ns"] == 100


def test_comp_inverted_sense(tmp_path):
    fig = run(tmp_path, qsign=-1)
    assert (fig["q_pos"], fig["q_neg"], fig["q_cm_ok"]) == (0, 1, 0)
    assert fig["t_dec_ns"] == 100
    assert fig["err_mv"] == 16


def test_comp_threshold_outside_search(tmp_path):
    fig = run(tmp_path, vosc="20m")
    assert fig["vos_mv"] == 16


def test_comp_without_q_fails_everything(tmp_path):
    fig = run(tmp_path, drop=("Bq", "+"))
    assert fig["err_mv"] == 16
    assert (fig["q_pos"], fig["q_neg"], fig["q_cm_ok"]) == (0, 1, 0)
    assert fig["t_dec_ns"] == 100 and fig["t_dec_cm_ns"] == 100


def test_comp_without_phi2e_has_no_decision_time(tmp_path):
    fig = run(tmp_path, drop=("Vp2e",))
    assert fig["t_dec_ns"] == 100
    assert fig["t_fire_ns"] == 100


def test_comp_without_supply_current(tmp_path):
    fig = run(tmp_path, drop=("Vddc", "Bld"))
    assert fig["i_en_ua"] == 1e6
    assert fig["i_off_ua"] == 1e6
