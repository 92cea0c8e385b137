"""benches/overload.py: the first normal sample's error after each overload
from the deck's readings of known answer, the worst of the two in both
orders, and refusing what can't be read or a run that did not overload."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import overload  # noqa: E402

CASES = os.path.join(HERE, "cases")


def readings(oa=None, orf=None, vdd=1.8, i_ua=305.0):
    """Deck output: every period normal (1.1 V in both copies) but the
    overloaded ones; oa and orf override XA's and XR's periods."""
    a = {k: 1.1 for k in overload.PERIODS}
    a[overload.P_HI] = vdd
    a[overload.P_LO] = 0.0003
    a.update(oa or {})
    r = {k: 1.1 for k in overload.PERIODS}
    r.update(orf or {})
    lines = []
    for k in overload.PERIODS:
        lines.append(f"oa_{k} = {a[k]:.9g}")
        lines.append(f"or_{k} = {r[k]:.9g}")
        lines.append(f"duv_{k} = {(a[k] - r[k]) * 1e6:.9g}")
    lines += [f"i_stage_ua = {i_ua}", f"vdd_v = {vdd}"]
    return "\n".join(lines) + "\n"


def figs(text):
    return dict(overload.figures(overload.parse(text)))


def test_known_answer_signs_and_percent():
    # high overload leaves the next sample 1.5 mV low (-0.3 %), the low
    # one 0.25 mV high (+0.05 %): percent of 0.5 V, the sign kept
    f = figs(readings(oa={4: 1.0985, 10: 1.10025, 5: 1.0995, 8: 1.1001}))
    assert f["err_hi_signed_pct"] == pytest.approx(-0.3, abs=1e-9)
    assert f["err_lo_signed_pct"] == pytest.approx(0.05, abs=1e-9)
    assert f["err_hi_pct"] == pytest.approx(0.3, abs=1e-9)
    assert f["err_lo_pct"] == pytest.approx(0.05, abs=1e-9)
    assert f["overload_err_pct"] == pytest.approx(0.3, abs=1e-9)
    assert f["err_hi_next_pct"] == pytest.approx(-0.1, abs=1e-9)
    assert f["err_before_lo_pct"] == pytest.approx(0.02, abs=1e-9)
    assert f["err_lo_next_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["out_hi_v"] == pytest.approx(1.8)


def test_worst_is_the_larger_in_both_orders():
    lo_worse = figs(readings(oa={4: 1.1002, 10: 1.1014}))
    assert lo_worse["overload_err_pct"] == pytest.approx(0.28, abs=1e-9)
    hi_worse = figs(readings(oa={4: 1.1014, 10: 1.1002}))
    assert hi_worse["overload_err_pct"] == pytest.approx(0.28, abs=1e-9)
    # a negative error is judged by its magnitude
    neg = figs(readings(oa={4: 1.0986, 10: 1.1002}))
    assert neg["overload_err_pct"] == pytest.approx(0.28, abs=1e-9)


def test_against_the_reference_not_the_ideal_level():
    # the reference reads 1.102 V (the stage's offset): an overloaded copy
    # that reads the same 1.102 V has no error
    f = figs(readings(oa={4: 1.102, 10: 1.102}, orf={k: 1.102 for k in overload.PERIODS}))
    assert f["overload_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["ref_drift_pct"] == pytest.approx(0.0, abs=1e-9)


def test_reading_from_the_right_periods():
    # an error in period 5 alone is not the first sample's
    f = figs(readings(oa={5: 1.105}))
    assert f["err_hi_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["err_hi_next_pct"] == pytest.approx(1.0, abs=1e-9)


def test_missing_reading_fails():
    text = readings().replace("oa_10 = ", "oa_ten = ")
    with pytest.raises(ValueError, match="oa_10"):
        figs(text)
    with pytest.raises(ValueError, match="vdd_v"):
        figs(readings().replace("vdd_v", "vdd_x"))


def test_garbled_reading_fails():
    with pytest.raises(ValueError, match="not a number"):
        overload.parse(readings().replace("or_4 = 1.1", "or_4 = 1.1.0"))
    with pytest.raises(ValueError, match="not finite"):
        overload.parse(readings().replace("or_4 = 1.1", "or_4 = nan"))
    with pytest.raises(ValueError, match="twice"):
        overload.parse(readings() + "oa_4 = 1.1\n")


def test_a_run_that_did_not_overload_fails():
    with pytest.raises(ValueError, match="high overload"):
        figs(readings(oa={3: 1.5}))
    with pytest.raises(ValueError, match="low overload"):
        figs(readings(oa={9: 0.3}))


def test_reference_off_its_level_fails():
    with pytest.raises(ValueError, match="reference"):
        figs(readings(orf={6: 1.05}))


def test_difference_not_the_readings_fails():
    # a duv line that disagrees with its two readings by more than their
    # rounding is garbled
    text = readings(oa={4: 1.0985}).replace("duv_4 = -1500", "duv_4 = -15000")
    with pytest.raises(ValueError, match="duv_4"):
        figs(text)


def test_bias_not_running_fails():
    with pytest.raises(ValueError, match="bias"):
        figs(readings(i_ua=0.5))


def test_the_deck_output_of_a_run():
    # ngspice's lines from the bench's run at ss_cold (tests/cases/
    # overload_out_ss_cold.txt): meas's own "va = ..." lines are not read,
    # the echoed ones are; the first sample after the high overload 61 uV
    # low, after the low one 43 uV high
    text = open(os.path.join(CASES, "overload_out_ss_cold.txt")).read()
    f = figs(text)
    assert f["err_hi_signed_pct"] == pytest.approx(-0.0122, abs=1e-9)
    assert f["err_lo_signed_pct"] == pytest.approx(0.0086, abs=1e-9)
    assert f["overload_err_pct"] == pytest.approx(0.0122, abs=1e-9)
    assert f["out_hi_v"] == pytest.approx(1.70012)
    assert f["i_stage_ua"] == pytest.approx(236.554)


def test_corner_code_and_deck():
    assert overload.corner_code("tt") == 12
    assert overload.corner_code("ss_cold") == 14
    assert overload.corner_code("ff_hot") == 13
    with pytest.raises(RuntimeError, match="x_ss_hot"):
        overload.corner_code("x_ss_hot")
    root = os.path.join(HERE, "..")
    deck = overload.build_deck(root, "H.spice", "N.spice", 12)
    assert ".param b0=0 b1=0 b2=1 b3=1" in deck
    assert "$ROOT" not in deck
    assert deck.index(".include H.spice") < deck.index(".include N.spice")
