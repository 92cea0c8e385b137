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


def test_parse_runs_samples_and_failures():
    recs = simlog.parse(case("simlog_mismatch.txt"))
    assert [(r["bench"], r["corner"], r["sample"]) for r in recs][:3] == [
        ("wake", "tt", 1), ("wake", "tt", 2), ("loop", "tt", 1)]
    assert recs[0]["figures"]["code"] == 9 and recs[0]["figures"]["err_pct"] == 0.0012
    fail = [r for r in recs if r["error"]]
    assert len(fail) == 1 and "exited with 1" in fail[0]["error"]
    assert fail[0]["figures"] == {}


def test_garbled_figure_fails():
    with pytest.raises(simlog.LogError, match="pm_deg: not a number"):
        simlog.parse("loop tt sample 1: pm_deg=7.5.1, code=9\n")


def test_mst_table_known():
    recs = simlog.parse(case("simlog_mst.txt"))
    wake = simlog.parse("wake tt: err_pct=0.001, code=9\nwake ss_cold: err_pct=0.002, code=0\n")
    lines = simlog.mst_table(recs, wake)
    tt = next(l for l in lines if l.startswith("| tt "))
    assert "| 3514 |" in tt and "| 9.14 |" in tt and "inside, 2 codes spare" in tt and "| 9 |" in tt
    lo = next(l for l in lines if l.startswith("| x_lo "))
    assert "| 1.50 |" in lo and "fewer than 2 codes spare" in lo and "| not run |" in lo
    hi = next(l for l in lines if l.startswith("| x_hi "))
    assert "| 16.20 |" in hi and "outside the span" in hi
    bad = next(l for l in lines if l.startswith("| x_bad "))
    assert "failed: the command of bench mstop exited with 1" in bad


@pytest.mark.parametrize("code,words", [
    (2.0, "inside, 2 codes spare"), (13.0, "inside, 2 codes spare"),
    (1.99, "fewer than 2"), (13.01, "fewer than 2"),
    (-0.01, "outside"), (15.01, "outside")])
def test_span_verdict_both_ends(code, words):
    assert words in simlog.span_verdict(code)


def test_mst_without_runs_fails():
    with pytest.raises(simlog.LogError, match="no run of the mstop bench"):
        simlog.mst_table(simlog.parse("wake tt: code=9\n"))


def test_mismatch_table_known():
    lines = simlog.mismatch_table(simlog.parse(case("simlog_mismatch.txt")))
    text = "\n".join(lines)
    # err_pct over the two samples: 0.0012 and 0.0030 (unequal, both orders
    # of min and max); pm_deg 75.5 and 74.1
    assert "| min | 8 | 0.0012 |" in text
    assert "| max | 9 | 0.003 |" in text
    mean = next(l for l in lines if l.startswith("| mean "))
    assert "0.0021" in mean and "74.8" in mean
    # the failed loop run of sample 2 at ss_cold is listed, not dropped
    assert "FAILED" in text and "loop sample 2: the command of bench loop exited with 1" in text


def test_mismatch_without_samples_fails():
    with pytest.raises(simlog.LogError, match="no sample"):
        simlog.mismatch_table(simlog.parse("wake tt: code=9\n"))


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
