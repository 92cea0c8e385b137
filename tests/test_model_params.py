"""The model's committed parameters (model/params, make model-params) and
how benches/model.py reads them: each file fitted at its own corner from
the sources as they are now, and a missing, foreign or garbled file
refused."""
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_parameters_are_fitted_from_these_sources(corner):
    path = os.path.join(ROOT, "model", "params", corner + ".txt")
    text, digest = model.read_params(path, corner)
    assert digest == model.sources_digest(ROOT), (
        f"{path} was fitted from other sources: run make model-params")
    pv = model.params_values(text)
    for c in range(16):
        for key in ("fn_hz", "zeta", "fn_cal_hz", "zeta_cal", "fn_big_hz", "zeta_big", "tmh_mv"):
            assert f"{key}_c{c}" in pv
    # a damping and natural frequency a loop can have, not a unit slip
    assert all(0.2 < pv[f"zeta_big_c{c}"] < 3 for c in range(16))
    assert all(5e6 < pv[f"fn_big_hz_c{c}"] < 500e6 for c in range(16))


def fake_root(tmp_path):
    """A root with one file for each of the fit's source patterns and the
    sign-off's [spice] options."""
    root = tmp_path / "root"
    for pat in model.FIT_SOURCES:
        p = root / pat.replace("*", "x")
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(f"content of {pat}\n")
    (root / "signoff").mkdir(exist_ok=True)
    (root / "signoff" / "stage.toml").write_text('[spice]\noptions = "reltol=1e-5"\n')
    return root


def test_sources_digest_moves_with_any_source_and_the_options(tmp_path):
    root = fake_root(tmp_path)
    d0 = model.sources_digest(str(root))
    assert len(d0) == 64 and d0 == model.sources_digest(str(root))
    cell = root / "cells" / "x.spice"
    cell.write_text(cell.read_text() + "* one more line\n")
    d1 = model.sources_digest(str(root))
    assert d1 != d0
    (root / "signoff" / "stage.toml").write_text('[spice]\noptions = "reltol=1e-4"\n')
    d2 = model.sources_digest(str(root))
    assert d2 not in (d0, d1)
    # the init lines count, and a changed one moves it again
    (root / "signoff" / "stage.toml").write_text(
        '[spice]\noptions = "reltol=1e-4"\ninit = ["set xtrtol=7"]\n')
    d3 = model.sources_digest(str(root))
    assert d3 not in (d0, d1, d2)
    (root / "signoff" / "stage.toml").write_text(
        '[spice]\noptions = "reltol=1e-4"\ninit = ["set xtrtol=1"]\n')
    assert model.sources_digest(str(root)) not in (d0, d1, d2, d3)
    # a new file under a pattern counts too
    (root / "stage" / "y.spice").write_text("new\n")
    assert model.sources_digest(str(root)) not in (d0, d1)


def test_sources_digest_refuses_a_missing_source_or_options(tmp_path):
    root = fake_root(tmp_path)
    shutil.rmtree(root / "layout")
    with pytest.raises(ValueError, match="layout"):
        model.sources_digest(str(root))
    root = fake_root(tmp_path / "b")
    (root / "signoff" / "stage.toml").write_text("[spice]\n")
    with pytest.raises(ValueError, match="options"):
        model.sources_digest(str(root))


def test_read_params_takes_its_own_corner_only(tmp_path):
    digest = "ab" * 32
    p = tmp_path / "tt.txt"
    p.write_text(model.params_file_text("tt", digest, "zeta_c0 0.9\n"))
    text, d = model.read_params(str(p), "tt")
    assert d == digest and "zeta_c0 0.9" in text
    # the file of another corner, under any name, is refused
    with pytest.raises(ValueError, match="ss_cold"):
        model.read_params(str(p), "ss_cold")
    q = tmp_path / "ff_hot.txt"
    q.write_text(model.params_file_text("tt", digest, "zeta_c0 0.9\n"))
    with pytest.raises(ValueError, match="fitted at corner tt"):
        model.read_params(str(q), "ff_hot")
    # missing, no corner, no digest
    with pytest.raises(ValueError, match="no parameter file"):
        model.read_params(str(tmp_path / "nokit.txt"), "nokit")
    p.write_text("# sources: " + digest + "\nzeta_c0 0.9\n")
    with pytest.raises(ValueError, match="none named"):
        model.read_params(str(p), "tt")
    p.write_text("# corner: tt\nzeta_c0 0.9\n")
    with pytest.raises(ValueError, match="digest"):
        model.read_params(str(p), "tt")


def test_params_values_reads_numbers_and_refuses_garble():
    pv = model.params_values("# corner: tt\nzeta_c0 0.91\nfn_hz_c0 4.5e7\n")
    assert pv == {"zeta_c0": 0.91, "fn_hz_c0": 4.5e7}
    with pytest.raises(ValueError, match="zeta_c0"):
        model.params_values("zeta_c0 nine\n")


def test_param_figures_convert_units_and_keep_names():
    pv = {}
    for c in range(16):
        pv.update({f"tmh_mv_c{c}": 0.1 * c, f"zeta_c{c}": 0.8, f"fn_hz_c{c}": 40e6 + c,
                   f"zeta_cal_c{c}": 0.7, f"zeta_big_c{c}": 0.9, f"fn_big_hz_c{c}": 30e6})
    pv.update({"sr_pos_vus": 120.0, "sr_neg_vus": 80.0, "t_stb_ns": 5.0, "t_bias_us": 2.2,
               "gain": 1.998, "tail_rise_per_v": 1e-4, "tail_tau_ns": 300.0,
               "tail_fall_per_v": -2e-4})
    f = dict(model.param_figures(pv))
    assert f["fit_fn_mhz_c0"] == pytest.approx(40.0) and f["fit_fn_big_mhz_c3"] == pytest.approx(30.0)
    assert f["fit_tmh_mv_c5"] == pytest.approx(0.5) and f["fit_zeta_big_c9"] == 0.9
    # rising and falling slew rates not swapped
    assert f["fit_sr_pos_vus"] == 120.0 and f["fit_sr_neg_vus"] == 80.0
    assert f["fit_tail_fall_per_v"] == -2e-4
    with pytest.raises(KeyError):
        model.param_figures({k: v for k, v in pv.items() if k != "zeta_c7"})
