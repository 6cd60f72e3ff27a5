"""Tests of the model benches' readings of their block runs (model/params.py) and of the model record."""

import numpy as np
import pytest

from meas.common import MeasureError, log_figures
from model import params
from model import run as model


def test_loop_values_evaluates_expressions_in_order(tmp_path):
    f = tmp_path / "lf.spice"
    f.write_text(".param lf_rin = 20k\n.param lf_rff = 60k\n.param lf_r12 = {2*lf_rin}\n"
                 ".param lf_c1_pf = 30\n.param lf_c2_pf = 20\n.param lf_vsum2 = 0.5\n"
                 ".param lf_rcm2 = {lf_vsum2/((0.9-lf_vsum2)/lf_rin)}\n")
    v = params.loop_values(f)
    assert v["lf_r12"] == 40e3
    assert v["lf_rcm2"] == pytest.approx(0.5 / (0.4 / 20e3))


def test_loop_values_of_the_design():
    v = params.loop_values()
    assert v["lf_rin"] == 20e3
    assert 5e3 < v["lf_rcm2"] < 50e3
    assert 1.0 < v["lf_vsum1"] < 1.2


def test_loop_values_garbled_or_missing_fail(tmp_path):
    f = tmp_path / "lf.spice"
    f.write_text(".param lf_rin = 20k\n.param lf_rff = {lf_nothing*2}\n")
    with pytest.raises(MeasureError):
        params.loop_values(f)
    f.write_text(".param lf_rin = 20k\n")
    with pytest.raises(MeasureError):
        params.loop_values(f)


def test_log_figures_once_and_finite(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("a1_gain_db = 7.2e+01\nron_p_ohm = 0.64\n")
    assert log_figures(log, ["a1_gain_db", "ron_p_ohm"]) == {"a1_gain_db": 72.0, "ron_p_ohm": 0.64}
    log.write_text("a1_gain_db = 72\na1_gain_db = 71\n")
    with pytest.raises(MeasureError):
        log_figures(log, ["a1_gain_db"])
    log.write_text("a1_gain_db = nan\n")
    with pytest.raises(MeasureError):
        log_figures(log, ["a1_gain_db"])
    log.write_text("a1_gain_db = failed\n")
    with pytest.raises(MeasureError):
        log_figures(log, ["a1_gain_db"])
    with pytest.raises(MeasureError):
        log_figures(tmp_path / "none.log", ["a1_gain_db"])


def test_ota_values_takes_the_smaller_limit_in_both_orders(tmp_path):
    log = tmp_path / "run.log"
    for vmax, vmin in ((-1.7, 1.5), (-1.5, 1.7)):
        log.write_text(f"a1_vmax_v = {vmax}\na1_vmin_v = {vmin}\na2_vmax_v = -1.8\na2_vmin_v = 1.8\n"
                       "a1_gain_db = 72\na1_ugf_hz = 2.3e7\na2_gain_db = 78\na2_ugf_hz = 2.7e7\n")
        v = params.ota_values(log)
        assert v["ota1_xmax_v"] == 1.5
        assert v["ota2_xmax_v"] == 1.8
        assert v["ota1_gain_db"] == 72


def test_write_params_round_trip(tmp_path):
    params.write_params({"rin_ohm": 19999.7, "c1_f": 3.0075e-11}, tmp_path / "p.txt")
    lines = (tmp_path / "p.txt").read_text().split("\n")
    assert lines[0] == "rin_ohm = 19999.7"
    assert float(lines[1].split("=")[1]) == pytest.approx(3.0075e-11)


def record(tmp_path, vbr, x1):
    n = len(vbr)
    t = (np.arange(n) + 1) * model.T
    rows = ["t_s vload_v vbr_v code x1_v x2_v"]
    rows += [f"{t[i]:.12e} 0 {vbr[i]:.9e} 4 {x1[i]:.9e} 0.1" for i in range(n)]
    (tmp_path / "r.txt").write_text("\n".join(rows) + "\n")
    return model.read_record(tmp_path / "r.txt")


def test_dc_reading_knows_the_answer(tmp_path):
    # 8 silent samples, then the bridge at exactly 3 x 0.5 V with X1 still: zero error
    vbr = [0.0] * 8 + [1.5] * 40
    rec = record(tmp_path, vbr, [0.0] * 48)
    assert model.switching_start(rec) == pytest.approx(8 * model.T)
    found = model.dc_reading(rec, 0.5, 1e-6, 16, 60e3, 30e-12)
    assert found["err_pct"] == pytest.approx(0.0, abs=1e-9)
    # a bridge 1 % low is read 1 % low; the wrong sign of input reads -200 %
    rec = record(tmp_path, [0.0] * 8 + [1.485] * 40, [0.0] * 48)
    assert model.dc_reading(rec, 0.5, 1e-6, 16, 60e3, 30e-12)["err_pct"] == pytest.approx(-1.0)
    assert model.dc_reading(rec, -0.5, 1e-6, 16, 60e3, 30e-12)["err_pct"] == pytest.approx(-199.0)


def test_dc_reading_corrects_x1_drift(tmp_path):
    # X1 rising by dX over the window: mean(Vbr) = 3 Vin - Rfb1 C1 dX/Tw, which the reading restores
    rfb1, c1, n = 60e3, 30e-12, 48
    x1 = np.zeros(n)
    x1[8:] = np.arange(n - 8) * 1e-3
    slope = 1e-3 / model.T
    vbr = [0.0] * 8 + [1.5 - rfb1 * c1 * slope] * 40
    rec = record(tmp_path, vbr, x1)
    assert model.dc_reading(rec, 0.5, 1e-6, 16, rfb1, c1)["err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_record_that_never_switches_or_is_short_fails(tmp_path):
    rec = record(tmp_path, [0.0] * 48, [0.0] * 48)
    with pytest.raises(MeasureError):
        model.dc_reading(rec, 0.5, 1e-6, 16, 60e3, 30e-12)
    rec = record(tmp_path, [0.0] * 8 + [1.5] * 10, [0.0] * 18)
    with pytest.raises(MeasureError):
        model.dc_reading(rec, 0.5, 1e-6, 16, 60e3, 30e-12)
    (tmp_path / "g.txt").write_text("t_s vload_v vbr_v code x1_v x2_v\n1 2 3\n")
    with pytest.raises(MeasureError):
        model.read_record(tmp_path / "g.txt")
