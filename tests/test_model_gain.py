"""Tests of meas/model_gain.py: a known gain with X1 drifting, parity, short and garbled records."""

import numpy as np
import pytest

from meas import model_gain
from meas.common import MeasureError

T = 250e-9
RFB1, C1 = 60e3, 30e-12


def record(vin=0.5, err_pct=0.4, x1_slope=2e3, rows=200, t_first=2.53125e-6):
    """Windows of T: the bridge alternates +-0.5 V about a mean that carries the gain error less the
    X1 term, Vbr = 3 Vin (1 + err) - Rfb1 C1 dX1/dt, X1 a ramp with a parity ripple."""
    t = t_first + T * np.arange(rows)
    parity = np.where(np.arange(rows) % 2, 0.5, -0.5)
    vbr = 3 * vin * (1 + err_pct / 100) - RFB1 * C1 * x1_slope + parity
    x1 = 0.01 + x1_slope * (t - t[0]) + 0.1 * parity
    return {"scale": t, "vbr_v": vbr, "x1_v": x1, "code": np.full(rows, 6.0)}


@pytest.mark.parametrize("vin, err", [(0.5, 0.4), (-0.5, -0.3), (0.5, -1.7)])
def test_known_gain_with_x1_drift(vin, err):
    found = model_gain.corrected_gain(record(vin, err), vin, RFB1, C1, 5e-6, 40)
    assert found["err_pct"] == pytest.approx(err, abs=1e-6)
    # uncorrected, the X1 term shows: 60 k * 30 p * 2e3 V/s = 3.6 mV of 1.5 V
    assert abs(100 * (found["mean"] / (3 * vin) - 1) - err) > 0.2


def test_correction_uses_rfb1_c1():
    found = model_gain.corrected_gain(record(), 0.5, 2 * RFB1, C1, 5e-6, 40)
    assert found["err_pct"] != pytest.approx(0.4, abs=0.1)


def test_window_starts_at_start():
    found = model_gain.corrected_gain(record(), 0.5, RFB1, C1, 5e-6, 40)
    assert found["t0"] >= 5e-6 and found["t0"] - 5e-6 < T
    assert found["t1"] - found["t0"] == pytest.approx(40 * T)


def test_odd_window_count_fails():
    with pytest.raises(MeasureError, match="even"):
        model_gain.corrected_gain(record(), 0.5, RFB1, C1, 5e-6, 39)


def test_short_record_fails():
    with pytest.raises(MeasureError, match="need rows"):
        model_gain.corrected_gain(record(rows=40), 0.5, RFB1, C1, 5e-6, 40)


def test_zero_input_fails():
    with pytest.raises(MeasureError):
        model_gain.corrected_gain(record(), 0.0, RFB1, C1, 5e-6, 40)


def test_uneven_windows_fail():
    rec = record()
    rec["scale"] = rec["scale"].copy()
    rec["scale"][50] += 0.1 * T
    with pytest.raises(MeasureError, match="equal"):
        model_gain.corrected_gain(rec, 0.5, RFB1, C1, 5e-6, 40)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "rec.txt"
    path.write_text("t_s vload_v vbr_v code x1_v x2_v\n1e-6 0 1.5 6 0.1\n")
    with pytest.raises(MeasureError):
        model_gain.read_record(path)
