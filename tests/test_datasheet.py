"""benches/datasheet.py: the PSRR, noise and slew measures on inputs of known
answer (tests/cases/), and refusing what can't be read."""
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import datasheet as ds  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


# ---- PSRR ----

def test_psrr_known_answer_between_points():
    # signal gain 2, supply gain 0.1 at 100 kHz (log-log between 10 kHz and
    # 1 MHz): 20 log10(20) = 26.02 dB
    fs, gs = ds.read_columns(case("ac_sig_flat2.txt"), 2)
    fv, gv = ds.read_columns(case("ac_vdd_rising.txt"), 2)
    p, gsd, gvd = ds.psrr(fs, gs, fv, gv)
    assert p == pytest.approx(26.0206, abs=1e-3)
    assert gsd == pytest.approx(6.0206, abs=1e-3)
    assert gvd == pytest.approx(-20.0, abs=1e-3)


def test_psrr_swapped_inputs_change_sign():
    fs, gs = ds.read_columns(case("ac_sig_flat2.txt"), 2)
    fv, gv = ds.read_columns(case("ac_vdd_rising.txt"), 2)
    p, _, _ = ds.psrr(fv, gv, fs, gs)
    assert p == pytest.approx(-26.0206, abs=1e-3)


def test_psrr_outside_the_sweep_fails():
    fs, gs = ds.read_columns(case("ac_sig_flat2.txt"), 2)
    with pytest.raises(ValueError):
        ds.psrr(fs, gs, fs, gs, fx=1e8)


def test_garbled_and_missing_files_fail():
    with pytest.raises(ValueError):
        ds.read_columns(case("ac_garbled.txt"), 2)
    with pytest.raises(OSError):
        ds.read_columns(case("no_such_file.txt"), 2)
    with pytest.raises(ValueError):                 # two columns, three asked
        ds.read_columns(case("ac_sig_flat2.txt"), 3)


# ---- noise ----

def test_white_density_integrates_exactly():
    f = [1.0, 10.0, 1e3, 1e6]
    s = [10e-9] * 4
    assert ds.integrate_density(f, s) == pytest.approx(10e-9 * math.sqrt(1e6 - 1), rel=1e-9)


def test_rc_density_against_its_closed_form():
    # 4kTR / (1 + (f/fc)^2), R 1 kohm, C 1 nF, 20 points a decade, 1 kHz .. 1 MHz
    kt4r = 4 * 1.380649e-23 * 300.15 * 1e3
    fc = 1 / (2 * math.pi * 1e3 * 1e-9)
    f = [1e3 * 10 ** (k / 20) for k in range(61)]
    s = [math.sqrt(kt4r / (1 + (x / fc) ** 2)) for x in f]
    exact = math.sqrt(kt4r * fc * (math.atan(1e6 / fc) - math.atan(1e3 / fc)))
    assert ds.integrate_density(f, s) == pytest.approx(exact, rel=0.005)


def test_density_integrates_as_ngspice_does():
    # the same RC through ngspice's .noise at 2 points a decade: its
    # onoise_total was 1.870068e-06 V (in the case file's first lines)
    f, on, inn = ds.read_columns(case("noise_rc_dec2.txt"), 3)
    assert ds.integrate_density(f, on) == pytest.approx(1.870068e-06, rel=0.002)


def test_density_not_positive_fails():
    with pytest.raises(ValueError):
        ds.integrate_density([1e3, 1e4, 1e5], [1e-9, 0.0, 1e-9])


def test_ktc_known_answer_and_swapped_caps():
    # Cs 1 pF, Cf 0.5 pF at 27 C: sqrt(kT 1.5 pF) / 0.5 pF = 157.6 uV
    v = ds.ktc_out_v(27.0, 1e-12, 0.5e-12)
    assert v * 1e6 == pytest.approx(157.64, abs=0.05)
    # Cs and Cf swapped reads half
    assert ds.ktc_out_v(27.0, 0.5e-12, 1e-12) == pytest.approx(v / 2, rel=1e-9)
    # hotter is noisier: 85 C against -40 C
    assert ds.ktc_out_v(85.0, 1e-12, 0.5e-12) > ds.ktc_out_v(-40.0, 1e-12, 0.5e-12)


# ---- the phi1 reset's stored sample, the per-sample noise and SNR ----

def test_stored_sample_white_charge_known_answer():
    # an island current density rising as 2 pi f x 1e-18 C/rtHz is a white
    # charge density of 1e-18 C/rtHz; over Cf = 0.5 pF that is 2 uV/rtHz at
    # out, over 1 kHz .. 1 MHz: 2e-6 sqrt(999000) = 1.999 mV
    f = [1e3 * 10 ** (k / 20) for k in range(61)]
    iq = [2 * math.pi * x * 1e-18 for x in f]
    v = ds.stored_sample_v(f, iq, 0.5e-12)
    assert v == pytest.approx(2e-6 * math.sqrt(1e6 - 1e3), rel=1e-6)
    # a Cf twice as large reads half (the charge read through Cf)
    assert ds.stored_sample_v(f, iq, 1e-12) == pytest.approx(v / 2, rel=1e-9)
    with pytest.raises(ValueError):
        ds.stored_sample_v(f, iq, 0.0)
    iq[5] = 0.0
    with pytest.raises(ValueError):
        ds.stored_sample_v(f, iq, 0.5e-12)


def test_stored_sample_through_ngspice_known_answer():
    # benches/noise1.cir's method on an island of 1 pF charged through 1 kohm
    # (tests/cases/noise_island_rc.cir): the island's voltage, its charge
    # over C, has variance (2 kT / (pi C)) atan(2 pi R C f) up to f, i.e.
    # kT/C (64.4 uV rms at 27 C) less what lies above 10 GHz
    f, iq = ds.read_columns(case("noise_island_rc.txt"), 2)
    kt = 1.380649e-23 * 300.15
    rc = 1e3 * 1e-12
    band = (2 * kt / (math.pi * 1e-12)) * (math.atan(2 * math.pi * rc * f[-1])
                                           - math.atan(2 * math.pi * rc * f[0]))
    v = ds.stored_sample_v(f, iq, 1e-12)
    assert v == pytest.approx(math.sqrt(band), rel=0.003)
    assert v == pytest.approx(math.sqrt(kt / 1e-12), rel=0.01)


def test_rss_and_snr_known_answers():
    assert ds.rss(3e-4, 4e-4) == pytest.approx(5e-4, rel=1e-12)
    assert ds.rss(4e-4, 3e-4, 0.0) == pytest.approx(5e-4, rel=1e-12)
    # a 0.5 V amplitude sine (0.3536 V rms) over 0.3536 mV rms: 60 dB
    assert ds.snr_db(0.5 / math.sqrt(2) * 1e-3) == pytest.approx(60.0, abs=1e-9)
    # twice the noise, 6.02 dB less; amplitude and noise not swapped
    assert ds.snr_db(2 * 0.5 / math.sqrt(2) * 1e-3) == pytest.approx(53.98, abs=0.01)
    assert ds.snr_db(1e-3, amp_v=1e-3 * math.sqrt(2)) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        ds.snr_db(0.0)


def test_the_phi1_deck_reads_its_density_plot():
    # noise1.cir writes the density curves (the plot before the integrated
    # one) and measures both switches before it alters the resistors
    body = open(os.path.join(HERE, "..", "benches", "noise1.cir")).read()
    assert body.index("setplot previous") > body.index("noise v(q) Vn")
    assert body.index("alter Rrst") < body.index("noise v(q)")
    net = open(os.path.join(HERE, "..", "benches", "phi1_net.inc")).read()
    for name in ("Rrst", "RsA", "RsB"):
        line = next(l for l in net.splitlines() if l.startswith(name + " "))
        assert line.endswith("noisy=0")


def test_ktc_bad_inputs_fail():
    with pytest.raises(ValueError):
        ds.ktc_out_v(27.0, 0.0, 0.5e-12)
    with pytest.raises(ValueError):
        ds.ktc_out_v(-300.0, 1e-12, 0.5e-12)


# ---- slew ----

def test_slew_both_edges_known_answer():
    t, v = ds.read_columns(case("slew_up100_down50.txt"), 2)
    rise, fall = ds.slew_both(t, v)
    assert rise == pytest.approx(100.0, rel=1e-6)
    assert fall == pytest.approx(50.0, rel=1e-6)


def test_slew_edges_in_the_other_order():
    t, v = ds.read_columns(case("slew_up50_down100.txt"), 2)
    rise, fall = ds.slew_both(t, v)
    assert rise == pytest.approx(50.0, rel=1e-6)
    assert fall == pytest.approx(100.0, rel=1e-6)


def test_slew_wrong_edge_fails():
    t, v = ds.read_columns(case("slew_swapped.txt"), 2)
    with pytest.raises(ValueError, match="steps down"):
        ds.slew_both(t, v)


def test_slew_without_a_step_fails():
    t = [0.0, 1e-6, 2e-6]
    v = [0.6, 0.6, 0.6]
    with pytest.raises(ValueError, match="no 0.5 V step"):
        ds.slew_both(t, v)


def test_slew_outside_the_waveform_fails():
    t, v = ds.read_columns(case("slew_up100_down50.txt"), 2)
    with pytest.raises(ValueError):
        ds.slew_both(t, v, rise_period=5, fall_period=6)


# ---- the command itself ----

def test_without_the_signoff_environment_it_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "datasheet.py"), "psrr"],
                         capture_output=True, text=True, env=env)
    assert run.returncode != 0
    assert "SIGNOFF_HEADER" in run.stderr


def test_an_unknown_bench_fails():
    run = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "datasheet.py"), "gain"],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_wake_deck_gets_one_write_line_after_its_tran():
    text = ds.wake_with_wave()
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("tran "))
    assert lines[i + 3] == "wrdata wake_wave.txt v(out) i(Vdd)"
    assert text.count("wrdata") == 1


def test_a_failed_search_measure_is_not_an_error_but_others_are():
    # ngspice 45's two lines for a failed measure
    for line in ("Error: measure  thi  when(WHEN) : out of interval",
                 " meas tran thi when v(a)=2 cross=last from=0 to=20n failed!"):
        assert not ds.is_error(line, may_fail=("thi", "tlo"))
        assert ds.is_error(line)
    assert ds.is_error("Error: measure  o23  find(FIND) : out of interval", may_fail=("thi", "tlo"))


# ---- the code held at each corner ----

def test_corner_code_known_answers():
    # the wake's calibrated codes in CI's run on a clean clone of 355783f:
    # 12 / 14 / 13 at tt / ss_cold / ff_hot
    assert ds.corner_code("tt") == 12
    assert ds.corner_code("ss_cold") == 14
    assert ds.corner_code("ff_hot") == 13
    assert ds.code_params(12) == "b0=0 b1=0 b2=1 b3=1"
    assert ds.code_params(14) == "b0=0 b1=1 b2=1 b3=1"
    assert ds.code_params(13) == "b0=1 b1=0 b2=1 b3=1"


def test_an_unknown_or_missing_corner_fails():
    for corner in ("x_ss_hot", "", "TT"):
        with pytest.raises(RuntimeError):
            ds.corner_code(corner)


# ---- the bias guard ----

def test_a_weak_bias_is_running_and_a_stopped_one_is_not():
    # 85 uA: the phi2 network at ss_cold with gs_bias's Rs at twice its
    # length, a bias that runs low and whose figures are the result
    assert ds.bias_running({"i_op_ua": 85.0}, "i_op_ua") == 85.0
    # a stopped bias leaves ~0 (power-down draws 0.04 uA)
    with pytest.raises(RuntimeError, match="not running"):
        ds.bias_running({"i_op_ua": 0.8}, "i_op_ua")
    with pytest.raises(RuntimeError, match="missing"):
        ds.bias_running({}, "i_op_ua")
