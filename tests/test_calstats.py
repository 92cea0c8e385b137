"""tools/calstats.py and the model's decision from its table
(rtl/gs_stage_model.sv, WAVE = 0, around rtl/gs_cal.sv): the window, the
percentile, the histogram, the wake codes' reader, the dies' parameters;
known answers, both orders where a best is picked, and refusing what can't
be read."""
import math
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import calstats  # noqa: E402

# doc/sweep.md's tt column (commit a8a6134): t_settle ns and PM phi2 deg
TT_T = [39.8, 38.0, 38.6, 36.7, 38.4, 36.5, 36.8, 34.7, 35.9, 32.6, 25.3, 26.0, 26.8, 27.5, 28.3, 28.9]
TT_PM = [71.9, 72.0, 72.3, 72.5, 72.8, 73.0, 73.3, 73.5, 74.1, 74.2, 74.5, 74.7, 75.0, 75.2, 75.5, 75.6]


def d(xs):
    return dict(enumerate(xs))


def test_window_known():
    assert calstats.window(d(TT_T), d(TT_PM)) == (10, 15)
    # code 13 beyond 15 % of 25.3 ns (29.1): the window stops at 12
    t = list(TT_T)
    t[13] = 29.2
    assert calstats.window(d(t), d(TT_PM)) == (10, 12)
    # code 12 above 78 deg: the window stops at 11, though 13-15 are good
    pm = list(TT_PM)
    pm[12] = 78.5
    assert calstats.window(d(TT_T), d(pm)) == (10, 11)
    pm[11] = 61.9
    assert calstats.window(d(TT_T), d(pm)) == (10, 10)


def test_fastest_both_orders():
    t = [30.0] * 16
    t[4], t[9] = 25.0, 26.0
    assert calstats.fastest(d(t)) == 4
    t[4], t[9] = 26.0, 25.0
    assert calstats.fastest(d(t)) == 9
    t[4] = 25.0                                   # a tie: the lower code
    assert calstats.fastest(d(t)) == 4


def test_window_refuses():
    with pytest.raises(ValueError):
        calstats.window({c: TT_T[c] for c in range(15)}, d(TT_PM))
    with pytest.raises(ValueError):
        calstats.window(d(TT_T), {c: TT_PM[c] for c in range(15)})
    t = list(TT_T)
    t[3] = float("nan")
    with pytest.raises(ValueError):
        calstats.window(d(t), d(TT_PM))
    t[3] = 0.0
    with pytest.raises(ValueError):
        calstats.window(d(t), d(TT_PM))


def test_over_best_known():
    assert calstats.over_best_pct(d(TT_T), 15) == pytest.approx((28.9 / 25.3 - 1) * 100, rel=1e-9)
    assert calstats.over_best_pct(d(TT_T), 10) == 0.0


def test_percentile_known_and_order():
    xs = [float(x) for x in range(1, 11)]
    assert calstats.percentile(xs, 90) == 9.0
    assert calstats.percentile(list(reversed(xs)), 90) == 9.0
    assert calstats.percentile(xs, 50) == 5.0
    assert calstats.percentile(xs, 100) == 10.0
    assert calstats.percentile([3.0, -7.0], 90) == 3.0
    assert calstats.percentile([-7.0, 3.0], 90) == 3.0
    assert calstats.percentile([0.0] * 9 + [40.0], 90) == 0.0
    assert calstats.percentile([0.0] * 8 + [40.0] * 2, 90) == 40.0


def test_percentile_refuses():
    for bad in ([], [1.0, float("nan")], [1.0, "2"]):
        with pytest.raises(ValueError):
            calstats.percentile(bad, 90)
    with pytest.raises(ValueError):
        calstats.percentile([1.0], 0)
    with pytest.raises(ValueError):
        calstats.percentile([1.0], 101)


def test_histogram():
    h = calstats.histogram([3, 3, 15, 0, 3])
    assert h[3] == 3 and h[15] == 1 and h[0] == 1 and sum(h.values()) == 5
    with pytest.raises(ValueError):
        calstats.histogram([3, 16])


def test_read_wake_codes():
    assert calstats.read_wake_codes("x\nwake 1 code 9\nwake 0 code 12\n", 2) == [12, 9]
    for bad in ("wake 0 code 12\n", "wake 0 code 12\nwake 0 code 11\n",
                "wake 0 code 12\nwake 1 code 16\n", "wake 0 code 12\nwake 1 code x\n"):
        with pytest.raises(ValueError):
            calstats.read_wake_codes(bad, 2)


def test_die_offsets_and_params():
    a = calstats.die_offsets(2000, 1.0, seed=5)
    assert a == calstats.die_offsets(2000, 1.0, seed=5)             # fixed seed
    sd = math.sqrt(sum(x * x for x in a) / len(a))
    assert sd == pytest.approx(1.0, rel=0.06)
    with pytest.raises(ValueError):
        calstats.die_offsets(0, 1.0)
    base = "gain 2\nvos_die_mv 0\nsigma_dec_mv 0\ndec_seed 1\n"
    p = calstats.die_params(base, -0.75, 0.65, 42)
    assert p.count("vos_die_mv") == 1 and "vos_die_mv -0.750000" in p
    assert "sigma_dec_mv 0.650000" in p and "dec_seed 42" in p and "gain 2" in p


def test_two_pole_pm():
    assert calstats.two_pole_pm_deg(0.5) == pytest.approx(51.83, abs=0.05)
    assert calstats.two_pole_pm_deg(1 / math.sqrt(2)) == pytest.approx(65.53, abs=0.05)
    with pytest.raises(ValueError):
        calstats.two_pole_pm_deg(0.0)


def test_read_sweep_md():
    s = calstats.read_sweep_md(os.path.join(ROOT, "doc", "sweep.md"))
    assert "tt" in s
    t, pm = s["tt"]
    assert calstats.fastest(t) == min(range(16), key=lambda c: (t[c], c))
    assert all(40 < pm[c] < 90 for c in range(16))
    assert calstats.read_sweep_md(os.path.join(CASES, "no_such_file.md")) == {}


def test_read_figures(tmp_path):
    p = tmp_path / "f.txt"
    p.write_text("model_code = 11\nwall_s = 3.5\n")
    assert calstats.read_figures(str(p)) == {"model_code": 11.0, "wall_s": 3.5}
    p.write_text("model_code = eleven\n")
    with pytest.raises(ValueError):
        calstats.read_figures(str(p))


# ---------------------------------------------------------------- the model's decision

def table_params(tmh):
    """tests/cases/logic_params_spread_mid.txt (a whole parameter file of the
    model) with the decision's table tmh (16 values, mV)."""
    base = open(os.path.join(CASES, "logic_params_spread_mid.txt")).read()
    return base + "".join(f"tmh_mv_c{c} {x}\n" for c, x in enumerate(tmh)) + \
        "vos_die_mv 0\nsigma_dec_mv 0\ndec_seed 1\n"


def need_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")


# t - h falls 0.125 mV a code and crosses zero between codes 10 and 11: the
# noiseless search (dec = 1 keeps the bit) ends on code 10
TMH = [0.125 * (10.5 - c) for c in range(16)]


def test_model_table_search_known(tmp_path):
    need_icarus()
    codes = calstats.run_dies(ROOT, str(tmp_path), table_params(TMH), [0.0], 3, 0.0)
    assert codes == [[10, 10, 10]]
    # the die's offset adds to t - h: +0.3 mV moves the crossing up two
    # codes (to between 12 and 13), -0.3 mV down two; a large one to the ends
    codes = calstats.run_dies(ROOT, str(tmp_path), table_params(TMH),
                              [0.3, -0.3, 5.0, -5.0], 1, 0.0)
    assert codes == [[12], [8], [15], [0]]


def test_model_runs_from_a_relative_folder(tmp_path, monkeypatch):
    need_icarus()
    monkeypatch.chdir(tmp_path)
    assert calstats.run_dies(ROOT, "rel", table_params(TMH), [0.0], 1, 0.0) == [[10]]


def test_model_noise_spreads_and_repeats(tmp_path):
    need_icarus()
    a = calstats.run_dies(ROOT, str(tmp_path / "a"), table_params(TMH), [0.0, 0.0], 200, 0.65)
    b = calstats.run_dies(ROOT, str(tmp_path / "b"), table_params(TMH), [0.0, 0.0], 200, 0.65)
    assert a == b                                    # fixed seeds
    assert a[0] != a[1]                              # each die its own seed
    flat = [c for die in a for c in die]
    h = calstats.histogram(flat)
    # 0.65 mV of noise against 0.125 mV a code: the landings spread over
    # several codes about 10, and no more than half land on 10 itself
    assert 3 <= sum(1 for c in range(16) if h[c] > 0) and h[10] < 0.5 * len(flat)
    mean = sum(flat) / len(flat)
    assert 8.5 < mean < 12.0


def test_model_refuses_half_a_table(tmp_path):
    need_icarus()
    text = table_params(TMH).replace("tmh_mv_c7 ", "# tmh_mv_c7 ")
    with pytest.raises(RuntimeError):
        calstats.run_dies(ROOT, str(tmp_path), text, [0.0], 1, 0.0)
    base = open(os.path.join(CASES, "logic_params_spread_mid.txt")).read()
    with pytest.raises(RuntimeError):                # WAVE = 0 without a table
        calstats.run_dies(ROOT, str(tmp_path / "n"), base, [0.0], 1, 0.0)
