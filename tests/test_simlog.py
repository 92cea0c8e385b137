"""tools/simlog.py: reading `signoff sim` output, and the tables of make mst,
make crossings and make mismatch; failed runs are recorded, garbled or empty
logs refused."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import simlog  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return open(os.path.join(CASES, name)).read()


def test_parse_runs_and_failures():
    recs = simlog.parse(case("simlog_mst.txt"))
    assert [(r["bench"], r["corner"]) for r in recs] == [
        ("mstop", "tt"), ("mstop", "x_lo"), ("mstop", "x_hi"), ("mstop", "x_bad")]
    assert recs[0]["figures"]["rz_mst_code"] == 9.1438 and recs[0]["sample"] is None
    fail = [r for r in recs if r["error"]]
    assert len(fail) == 1 and "exited with 1" in fail[0]["error"]
    assert fail[0]["figures"] == {}


def test_garbled_figure_fails():
    with pytest.raises(simlog.LogError, match="pm_deg: not a number"):
        simlog.parse("loop tt sample 1: pm_deg=7.5.1, code=9\n")


def test_none_is_unset_not_a_figure():
    recs = simlog.parse("wake tt: thi=none, code=6, t_settle_ns=26.4\n")
    assert recs[0]["figures"] == {"code": 6.0, "t_settle_ns": 26.4}
    assert recs[0]["unset"] == ["thi"]
    lines = simlog.crossings_table(recs)
    assert lines[-1] == "| tt | code = 6, t_settle_ns = 26.4, thi = none |"
    # a table that needs the figure still refuses it
    with pytest.raises(simlog.LogError, match="missing"):
        simlog.mst_table(simlog.parse("mstop tt: rz_mst_ohm=none\n"))


def test_shortened_line_keeps_its_figures():
    recs = simlog.parse("ota x1: gain_db=72.7, pm_phi1_c8=60.949 and 7 more\n")
    assert recs[0]["error"] is None and recs[0]["more"] == 7
    assert recs[0]["figures"] == {"gain_db": 72.7, "pm_phi1_c8": 60.949}
    assert simlog.crossings_table(recs)[-1].endswith("and 7 more (in the run's own log) |")
    # anything else that is not name=value is still a failed run
    assert simlog.parse("ota x1: gain_db=72.7, oops and 7 more\n")[0]["error"]


def test_mst_table_known():
    recs = simlog.parse(case("simlog_mst.txt"))
    wake = simlog.parse("wake tt: err_pct=0.001, code=9\nwake ss_cold: err_pct=0.002, code=0\n")
    lines = simlog.mst_table(recs, wake, {"tt": 11, "x_lo": 4, "x_hi": 13})
    tt = next(l for l in lines if l.startswith("| tt "))
    assert "| 3514 |" in tt and "| 9.14 |" in tt and "inside, 2 codes spare" in tt and "| 9 |" in tt
    # 9.14 against 11: within two codes, below by 1.9
    assert "| 11 | within 2 codes (-1.9) |" in tt
    assert "| 0.754 / 0.758 |" in tt and "| 3.835 |" in tt and "| 2100 |" in tt
    assert "| 78.2 |" in tt
    lo = next(l for l in lines if l.startswith("| x_lo "))
    assert "| 1.50 |" in lo and "fewer than 2 codes spare" in lo and "| not run |" in lo
    # 1.5 against 4: 2.5 below, a miss; the network's search on its end
    assert "| 4 | misses by -2.5 codes |" in lo and "| 21 (its search's lower end) |" in lo
    hi = next(l for l in lines if l.startswith("| x_hi "))
    assert "| 16.20 |" in hi and "outside the span" in hi
    assert "| 13 | misses by +3.2 codes |" in hi
    bad = next(l for l in lines if l.startswith("| x_bad "))
    assert "failed: the command of bench mstop exited with 1" in bad
    # a corner without a fastest code is not judged
    lines = simlog.mst_table(recs, wake)
    assert "| - | no sweep given |" in next(l for l in lines if l.startswith("| tt "))


@pytest.mark.parametrize("code,fastest,words", [
    (12.0, 10, "within 2 codes (+2.0)"), (8.0, 10, "within 2 codes (-2.0)"),
    (12.01, 10, "misses by +2.0 codes"), (7.99, 10, "misses by -2.0 codes"),
    (30.5, 10, "misses by +20.5 codes")])
def test_fastest_verdict_both_sides(code, fastest, words):
    assert simlog.fastest_verdict(code, fastest) == words


@pytest.mark.parametrize("bad", ["tt=16", "tt=a", "tt", "tt=-1"])
def test_fastest_codes_garbled_fail(bad):
    with pytest.raises(simlog.LogError, match="not CORNER=N"):
        simlog.parse_codes(bad)


def test_mst_table_needs_the_class_ab_figures():
    line = open(os.path.join(CASES, "simlog_mst.txt")).read().splitlines()[0]
    recs = simlog.parse(line.replace(", h7_ac=0.75811", ""))
    with pytest.raises(simlog.LogError, match="missing h7_ac"):
        simlog.mst_table(recs)


@pytest.mark.parametrize("code,words", [
    (2.0, "inside, 2 codes spare"), (13.0, "inside, 2 codes spare"),
    (1.99, "fewer than 2"), (13.01, "fewer than 2"),
    (-0.01, "outside"), (15.01, "outside")])
def test_span_verdict_both_ends(code, words):
    assert words in simlog.span_verdict(code)


def test_mst_without_runs_fails():
    with pytest.raises(simlog.LogError, match="no run of the mstop bench"):
        simlog.mst_table(simlog.parse("wake tt: code=9\n"))


MM = os.path.join(CASES, "simlog_mismatch")


def test_sample_runs_read_each_samples_log():
    recs = simlog.sample_runs(MM)
    # the nominal run (spec/wake/tt) is not a sample
    assert [(r["bench"], r["corner"], r["sample"]) for r in recs][:4] == [
        ("loop", "ss_cold", 1), ("wake", "ss_cold", 1), ("loop", "ss_cold", 2),
        ("wake", "ss_cold", 2)]
    assert all(r["figures"].get("code") != 15 for r in recs)
    fail = [r for r in recs if r["error"]]
    assert [(r["bench"], r["corner"], r["sample"]) for r in fail] == [("loop", "ss_cold", 2)]
    assert "calibration did not finish" in fail[0]["error"]


def test_mismatch_table_known():
    lines = simlog.mismatch_table(simlog.sample_runs(MM))
    text = "\n".join(lines)
    tt = lines[lines.index("### tt"):]
    # err_pct 0.0012 and 0.0030 (the least first), offset +16.1 and -15.8
    # (the greatest first): min, max and mean of each
    assert "| min | 8 | 0.0012 | 53.7 | -15.8 | 8 | 74.1 |" in tt
    assert "| max | 9 | 0.003 | 55.2 | 16.1 | 9 | 75.5 |" in tt
    assert "| mean | 8.5 | 0.0021 | 54.45 | 0.15 | 8.5 | 74.8 |" in tt
    # the failed loop run of sample 2 at ss_cold is listed, not dropped
    assert "| 2 | 1 | 0.0025 | 56.4 | 1.4 | FAILED | FAILED |" in text
    assert "loop sample 2: no figures: loop.py: calibration did not finish" in text


def test_mismatch_without_samples_fails(tmp_path):
    with pytest.raises(simlog.LogError, match="no sample"):
        simlog.mismatch_table(simlog.parse("wake tt: code=9\n"))
    with pytest.raises(simlog.LogError, match="not a signoff sim output"):
        simlog.sample_runs(str(tmp_path))


def test_crossings_lists_every_figure_and_failure():
    text = case("simlog_mst.txt")
    rows = simlog.row_lines(text)
    assert rows == ["row something, met on the schematic: 1 (at most 2) at tt"]
    lines = simlog.crossings_table(simlog.parse(text), rows)
    assert lines[-1] == "- " + rows[0]
    assert "### mstop" in lines
    assert any("rz_mst_code = 16.2" in l for l in lines)
    assert any(l.startswith("| x_bad | FAILED:") for l in lines)


def test_cli_writes_and_refuses(tmp_path):
    out = tmp_path / "mst.md"
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "simlog.py"), "mst",
                        os.path.join(CASES, "simlog_mst.txt"), "--out", str(out),
                        "--run", "make mst at abc123"], capture_output=True, text=True)
    # the case holds a failed run: the page is written, and the exit says so
    assert r.returncode == 1 and "1 run(s) failed" in r.stderr
    text = out.read_text()
    assert text.startswith("# The OTA's MST") and "Run: make mst at abc123" in text
    empty = tmp_path / "empty.log"
    empty.write_text("Not a sign-off.\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "simlog.py"), "mst",
                        str(empty), "--out", str(tmp_path / "x.md")], capture_output=True, text=True)
    assert r.returncode == 2 and "no run of the mstop bench" in r.stderr
    assert not (tmp_path / "x.md").exists()


NOISY = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "simlog_noisy")


def test_noisy_table_known():
    recs = simlog.sample_runs(NOISY, ("wakenoise",))
    text = "\n".join(simlog.noisy_table(recs, simlog.parse_windows("tt=10-14")))
    assert "Codes: 7: 1, 12: 1, 15: 1" in text
    # margins 75.1, 61.5 and 78.4 (the least second, the greatest third):
    # two outside 62-78
    assert "Loop margin 61.50 .. 78.40 deg; outside 62-78 deg: 2 of 3" in text
    # one of three codes in 10-14
    assert "In the window 10-14: 1 of 3 (33 %, binomial standard error 27 %)" in text
    assert "| 4 | FAILED |" in text
    assert "sample 4: no figures: wakenoise.py: ngspice exited with 1; see wake.log" in text


@pytest.mark.parametrize("bad", ["tt=14-10", "tt=3", "tt=10-16", "=1-2"])
def test_noisy_window_garbled_fails(bad):
    with pytest.raises(simlog.LogError):
        simlog.parse_windows(bad)


def test_noisy_without_samples_fails():
    with pytest.raises(simlog.LogError, match="no sample"):
        simlog.noisy_table(simlog.sample_runs(MM))


def test_crossings_landing_in_and_out_of_window():
    recs = simlog.parse(case("simlog_landing.txt"))
    lines, misses = simlog.landing_lines(recs, {"x_a": (5, 10), "x_b": (2, 6)})
    # x_a's code 9 lies in 5-10, x_b's code 1 lies below 2-6
    assert misses == 1
    assert lines[0].startswith("- x_a: window 5-10; wake code 9, in the window, t_settle 35.1 ns")
    assert "model code 10 (landing 1 codes off" in lines[0]
    assert "wake code 1, outside the window: MISSED" in lines[1]
    assert "model: failed (ngspice exited with 1)" in lines[1]
    # the same corners with their windows swapped: each verdict follows its
    # own code, not the order
    lines, misses = simlog.landing_lines(recs, {"x_b": (0, 2), "x_a": (10, 14)})
    assert misses == 1
    assert "wake code 1, in the window" in lines[0]
    assert "wake code 9, outside the window: MISSED" in lines[1]
    # a top edge taken as exclusive, or the window's ends swapped, would miss these
    assert simlog.landing_lines(recs, {"x_a": (9, 9)})[1] == 0
    assert simlog.landing_lines(recs, {"x_a": (10, 15)})[1] == 1


def test_crossings_landing_without_a_wake_is_a_miss():
    recs = simlog.parse(case("simlog_landing.txt"))
    lines, misses = simlog.landing_lines(recs, {"x_c": (0, 15), "x_d": (0, 15)})
    assert misses == 2
    assert "no code (timed out after 30 minutes): MISSED" in lines[0]
    assert "no code (not run): MISSED" in lines[1]


def test_crossings_cli_window_miss_exits_1(tmp_path):
    out = tmp_path / "crossings.md"
    log = tmp_path / "ok.log"
    log.write_text("wake x_a: code=9, err_pct=0.0125, t_settle_ns=35.1\n")
    cmd = [sys.executable, os.path.join(ROOT, "tools", "simlog.py"), "crossings", str(log),
           "--out", str(out)]
    assert subprocess.run(cmd + ["--window", "x_a=5-10"], capture_output=True).returncode == 0
    assert "Outside the window or without a code: 0 of 1" in out.read_text()
    r = subprocess.run(cmd + ["--window", "x_a=10-15"], capture_output=True, text=True)
    assert r.returncode == 1 and "without a wake code in the window" in r.stderr
    r = subprocess.run(cmd + ["--window", "x_a=10"], capture_output=True, text=True)
    assert r.returncode == 2 and "is not CORNER=LO-HI" in r.stderr
