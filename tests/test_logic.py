"""benches/logic.py: the Icarus runs' figures read on outputs of known
answer, each failure listed, and refusing what can't be read."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import logic  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_bench_pass_known():
    fig = logic.parse_tb(case("logic_out_pass.txt"), "pass")
    assert fig == {"failures": 0, "code": 7, "best": 7}
    assert logic.listed(case("logic_out_pass.txt")) == []


def test_bench_failures_counted_and_listed():
    text = case("logic_out_fail.txt")
    fig = logic.parse_tb(text, "fail")
    # the count is the bench's (12), more than the three it listed
    assert fig["failures"] == 12 and fig["code"] == 15 and fig["best"] == 7
    got = logic.listed(text)
    assert len(got) == 3 and all(l.startswith("FAIL") for l in got)
    # "code = 15" is a figure; "code  7: settles ..." is not
    assert "code  7" not in "".join(got)


def test_bench_cut_garbled_or_out_of_range_fails():
    with pytest.raises(logic.BenchError, match="no failures, code, best"):
        logic.parse_tb(case("logic_out_cut.txt"), "cut")
    with pytest.raises(logic.BenchError, match="failures = 1 but 2 listed"):
        logic.parse_tb(case("logic_out_garbled.txt"), "garbled")
    with pytest.raises(logic.BenchError, match="not a trim code"):
        logic.parse_tb(case("logic_out_badcode.txt"), "badcode")
    with pytest.raises(logic.BenchError, match="not a whole number"):
        logic.parse_tb("failures = two\ncode = 1\nbest = 1\n", "words")
    with pytest.raises(logic.BenchError, match="negative"):
        logic.parse_tb("failures = -1\ncode = 1\nbest = 1\n", "negative")


def test_reset_known():
    text = case("logic_reset_out.txt")
    fig = logic.parse_reset(text, "reset")
    assert fig["unknown_outputs"] == 9 and fig["reset_errors"] == 1
    assert fig["checks"] == 3273
    got = logic.listed(text)
    assert [l.split()[0] for l in got] == ["UNKNOWN", "RESET"]


def test_reset_that_tested_nothing_or_did_not_finish_fails():
    with pytest.raises(logic.BenchError, match="no output was checked"):
        logic.parse_reset(case("logic_reset_nothing.txt"), "nothing")
    text = case("logic_reset_nothing.txt").replace("checks = 0", "checks = 10")
    with pytest.raises(logic.BenchError, match="no calibration reached ready"):
        logic.parse_reset(text, "no ready")
    cut = case("logic_reset_out.txt").replace("unknown_outputs = 9\n", "")
    with pytest.raises(logic.BenchError, match="no unknown_outputs"):
        logic.parse_reset(cut, "cut")


def test_last_value_of_a_figure_wins():
    # the bench's timeout prints failures again: the last line is the count
    text = "code = 3\nbest = 3\nfailures = 0\nFAIL 80 us: the bench did not finish\nfailures = 1\n"
    assert logic.parse_tb(text, "timeout")["failures"] == 1


def test_run_fails_on_icarus_errors(tmp_path):
    log = str(tmp_path / "x.log")
    with pytest.raises(logic.BenchError, match="exit 3"):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"], str(tmp_path), "exit", log)
    # vvp can print a $fatal and still exit 0
    with pytest.raises(logic.BenchError, match="FATAL"):
        logic.run([sys.executable, "-c", "print('FATAL 0: gs_stage_model: key zeta_c3 missing')"],
                  str(tmp_path), "fatal", log)
    assert "ok" in logic.run([sys.executable, "-c", "print('ok')"], str(tmp_path), "ok", log)
