"""Tests of meas/requant.py: the lag on known signals, the model's codes against known decisions, and
missing or garbled input."""

import numpy as np
import pytest

from meas import requant
from meas.common import MeasureError

THR = [(i - 3.5) * 0.125 for i in range(8)]


def test_lag_of_a_ramp_settles_tau_behind():
    # a 1 V/us ramp through 6.5 ns: after 10 lags the output is 6.5 mV below the input, not 13 or 3
    t = np.linspace(0, 100e-9, 2001)
    x = 1e6 * t
    y = requant.lag(t, x, 6.5e-9)
    assert x[-1] - y[-1] == pytest.approx(6.5e-3, rel=1e-3)


def test_lag_of_a_step_is_exponential_and_uneven_steps_agree():
    t = np.r_[0.0, np.linspace(1e-12, 50e-9, 400), np.linspace(50.1e-9, 100e-9, 37)]
    x = np.where(t > 0, 1.0, 0.0)
    y = requant.lag(t, x, 10e-9)
    assert np.interp(10e-9, t, y) == pytest.approx(1 - np.exp(-1), abs=2e-3)
    assert np.interp(90e-9, t, y) == pytest.approx(1 - np.exp(-9), abs=2e-3)
    with pytest.raises(MeasureError):
        requant.lag(t, x, 0.0)


def test_model_codes_read_the_bus_late_by_tcmp():
    # X2 steps from 0.1 V (code 5) to 0.3 V (code 6) at 10 ns; with a 1 ps bus a strobe at 5 ns decides
    # 5 with tcmp 0 and 6 with tcmp 10 ns; a strobe at 100 ns decides 6 either way
    t = np.linspace(0, 200e-9, 4001)
    x2 = np.where(t >= 10e-9, 0.3, 0.1)
    codes, _ = requant.model_codes(t, x2, [5e-9, 100e-9], 1e-12, 0.0, THR)
    assert list(codes) == [5, 6]
    codes, _ = requant.model_codes(t, x2, [5e-9, 100e-9], 1e-12, 10e-9, THR)
    assert list(codes) == [6, 6]
    # a 6.5 ns bus holds the decision at 5 ns + 6 ns below thr5: (0.3 - 0.1)(1 - exp(-1/6.5)) = 29 mV
    codes, bus = requant.model_codes(t, x2, [5e-9], 6.5e-9, 6e-9, THR)
    assert list(codes) == [5] and bus[0] == pytest.approx(0.1 + 0.2 * (1 - np.exp(-1 / 6.5)), abs=1e-3)


def test_read_params_missing_or_garbled(tmp_path):
    f = tmp_path / "model.params"
    keys = ["tbus_s = 6.5e-09", "tcmp_s = 7e-10"] + [f"thr{i}_v = {v}" for i, v in enumerate(THR)]
    f.write_text("\n".join(["rs_ohm = 50"] + keys) + "\n")
    tbus, tcmp, thr = requant.read_params(f)
    assert (tbus, tcmp) == (6.5e-9, 7e-10) and thr == THR
    f.write_text("\n".join(keys[:-1]) + "\n")
    with pytest.raises(MeasureError):
        requant.read_params(f)
    f.write_text("\n".join(keys + ["tcmp_s = x"]) + "\n")
    with pytest.raises(MeasureError):
        requant.read_params(f)


def test_compare_counts_a_planted_difference():
    # X2 held at 0.25 V (code 6), comparators 0..5 high but 5 low at the strobe of 700 ns, the second
    # compared (strobes from 0.4 us: 450, 700, 950 ns ...)
    t = np.linspace(0, 2e-6, 20001)
    clkc = np.where((t % 250e-9) > 200e-9, 1.8, 0.0)
    vbr = np.where(t > 0.1e-6, 3.3, 0.0)
    data = {"scale": t, "clkc": clkc, "vbr": vbr, "x2": np.full_like(t, 0.25)}
    for i in range(8):
        data[f"dq{i}"] = np.full_like(t, 1.8 if i < 6 else 0.0)
    third = (t > 0.70e-6) & (t < 0.72e-6)
    data["dq5"] = np.where(third, 0.0, data["dq5"])
    strobes, tr, md, _ = requant.compare(data, 6.5e-9, 0.7e-9, THR, 0.3e-6)
    assert list(md) == [6] * len(md)
    assert list(np.flatnonzero(tr != md)) == [1]
    with pytest.raises(MeasureError):
        requant.compare(data, 6.5e-9, 0.7e-9, THR, 5e-6)
