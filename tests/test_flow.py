"""benches/flow.py: the flow's reports read on excerpts of known answer,
the worst of two slacks in either order, and refusing what can't be read."""
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import flow  # noqa: E402


def case(name):
    return flow.read(os.path.join(CASES, name))


def test_route_takes_the_last_count_not_the_largest_or_smallest():
    # iterations print 23, 4, 2: the routed result is the last
    assert flow.route_violations(case("flow_route.log")) == 2
    text = case("flow_route.log").replace("= 4.", "= 0.")
    assert flow.route_violations(text) == 2


def test_route_unfinished_fails():
    with pytest.raises(flow.ReportError, match="Number of violations"):
        flow.route_violations(case("flow_route_unfinished.log"))


def test_antenna_takes_the_last_check():
    # a first check finds 3 nets and 5 pins, the check after repair 1 and 2
    assert flow.antenna_violations(case("flow_route.log")) == 3
    with pytest.raises(flow.ReportError, match="antenna"):
        flow.antenna_violations(case("flow_route_unfinished.log"))


def test_klayout_counts_items():
    assert flow.klayout_violations(case("flow_drc_two.lyrdb")) == 2
    assert flow.klayout_violations(case("flow_drc_clean.lyrdb")) == 0


def test_klayout_cut_or_empty_report_fails():
    with pytest.raises(flow.ReportError, match="not a KLayout report"):
        flow.klayout_violations(case("flow_drc_cut.lyrdb"))
    with pytest.raises(flow.ReportError, match="not a KLayout report"):
        flow.klayout_violations("")
    # a database that never got to its items: the DRC did not finish
    text = case("flow_drc_clean.lyrdb").replace(" <items>\n </items>\n", "")
    with pytest.raises(flow.ReportError, match="items"):
        flow.klayout_violations(text)


def test_slacks_known_report():
    setup, hold = flow.corner_slacks(case("flow_sta_fast.rpt"), "fast")
    assert setup == pytest.approx(8.6194)
    assert hold == pytest.approx(0.1371)
    assert flow.worst(setup, hold) == pytest.approx(0.1371)


def test_slacks_in_either_order_keep_their_sign():
    # hold printed first and negative: the corner's figure is the hold miss
    setup, hold = flow.corner_slacks(case("flow_sta_slow_hold_first.rpt"), "slow")
    assert (setup, hold) == (pytest.approx(6.6848), pytest.approx(-0.215))
    assert flow.worst(setup, hold) == pytest.approx(-0.215)
    assert flow.worst(hold, setup) == pytest.approx(-0.215)
    assert flow.worst(-1.0, 2.0) == -1.0 and flow.worst(2.0, -1.0) == -1.0


def test_slacks_wrong_corner_unconstrained_garbled_or_missing_fail():
    with pytest.raises(flow.ReportError, match="not 'slow'"):
        flow.corner_slacks(case("flow_sta_fast.rpt"), "slow")
    with pytest.raises(flow.ReportError, match="no constrained path"):
        flow.corner_slacks(case("flow_sta_unconstrained.rpt"), "slow")
    with pytest.raises(flow.ReportError, match="not a number"):
        flow.corner_slacks(case("flow_sta_garbled.rpt"), "fast")
    cut = case("flow_sta_fast.rpt").replace("worst slack min 0.1371\n", "")
    with pytest.raises(flow.ReportError, match="0 'worst slack min'"):
        flow.corner_slacks(cut, "fast")
    with pytest.raises(flow.ReportError, match="header"):
        flow.corner_slacks("worst slack max 1.0\nworst slack min 1.0\n", "fast")
    with pytest.raises(flow.ReportError, match="missing"):
        flow.read(os.path.join(CASES, "no_such_report.rpt"))


def test_figures_of_a_folder(tmp_path):
    logs = tmp_path / "logs" / flow.PLATFORM_DIR
    reports = tmp_path / "reports" / flow.PLATFORM_DIR
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "flow_route.log"), logs / "5_2_route.log")
    shutil.copy(os.path.join(CASES, "flow_drc_two.lyrdb"), reports / "6_drc.lyrdb")
    shutil.copy(os.path.join(CASES, "flow_sta_slow_hold_first.rpt"), tmp_path / "sta_slow.rpt")
    shutil.copy(os.path.join(CASES, "flow_sta_fast.rpt"), tmp_path / "sta_fast.rpt")
    fig = flow.figures(str(tmp_path))
    assert fig["violations"] == 2 + 2 + 3
    assert fig["slack_slow_ns"] == pytest.approx(-0.215)
    assert fig["slack_fast_ns"] == pytest.approx(0.1371)
    # a corner's report missing: the bench fails
    os.remove(tmp_path / "sta_fast.rpt")
    with pytest.raises(flow.ReportError, match="sta_fast.rpt: missing"):
        flow.figures(str(tmp_path))
