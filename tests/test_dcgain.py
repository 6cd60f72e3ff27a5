"""Tests of meas.dcgain on synthetic records with known answers."""

import numpy as np
import pytest

from meas import dcgain
from meas.common import MeasureError, read_wrdata

T = 250e-9
PVDD = 3.3
RFB1, C1 = dcgain.RFB1_NOMINAL, dcgain.C1_NOMINAL


def pwm_edges(mean, start, t_end):
    """Exact edges of a bridge waveform of +-PVDD whose mean over each 250 ns sample is mean(t):
    high for the first duty*T of each sample, zero before start. Returns (times, values) with each
    edge as two points at one time."""
    times, values = [0.0, start], [0.0, 0.0]
    t0 = start
    while t0 + T <= t_end:
        duty = (mean(t0) / PVDD + 1) / 2
        times += [t0, t0 + duty * T, t0 + duty * T, t0 + T]
        values += [PVDD, PVDD, -PVDD, -PVDD]
        t0 += T
    return np.array(times), np.array(values)


def record(gain=3.0, x1_slope=0.0, t_step=20e-6, t_end=40e-6, start=1e-6, dt=1e-9, rc=RFB1 * C1):
    """A run: Vin +0.5 V then -0.5 V, the bridge at `gain` times Vin less the integrator term
    rc dX1/dt, X1 drifting at x1_slope V/s, strobes at 4 MHz, codes 5 and 3."""
    target = lambda tt: gain * (0.5 if tt < t_step else -0.5) - rc * x1_slope
    te, ve = pwm_edges(target, start, t_end)
    grid = np.arange(0, te[-1], dt)
    grid = grid[~np.isin(grid, te)]
    order = np.argsort(np.concatenate([grid, te]), kind="stable")
    t = np.concatenate([grid, te])[order]
    vbr = np.concatenate([np.interp(grid, te, ve), ve])[order]
    vin = np.where(t < t_step, 0.5, -0.5)
    data = {"scale": t, "vin": vin, "vbr": vbr, "x1": x1_slope * t,
            "x2": 0.1 * np.sin(2 * np.pi * 2e6 * t),
            "clkc": np.where(((t - 0.1e-6) % T) < 31.25e-9, 1.8, 0.0)}
    for i in range(8):
        data[f"dq{i}"] = np.where(vin > 0, 1.8 if i < 5 else 0.0, 1.8 if i < 3 else 0.0) * np.ones_like(t)
    return data


def test_exact_gain_gives_zero_error():
    found = dcgain.measure_dc(record(gain=3.0), RFB1, C1)
    assert [round(f["vin"], 3) for f in found] == [0.5, -0.5]
    for f in found:
        assert abs(f["err_pct"]) < 0.05


def test_known_gain_error_both_signs():
    found = dcgain.measure_dc(record(gain=3.03), RFB1, C1)
    assert [f["err_pct"] for f in found] == pytest.approx([1.0, 1.0], abs=0.05)


def test_swapped_loop_sign_is_caught():
    # finding A: a loop that wires the bridge with the wrong sign gives -1.5 V for +0.5 V
    found = dcgain.measure_dc(record(gain=-3.0), RFB1, C1)
    assert [f["err_pct"] for f in found] == pytest.approx([-200.0, -200.0], abs=0.1)


def test_factor_of_two_is_caught():
    found = dcgain.measure_dc(record(gain=6.0), RFB1, C1)
    assert found[0]["err_pct"] == pytest.approx(100.0, abs=0.1)


def test_integrator_correction_restores_the_ratio():
    # X1 drifts 0.01 V/us: the bridge mean sits Rfb1 C1 * slope = 18 mV low; the correction adds it back
    data = record(gain=3.0, x1_slope=1e4)
    found = dcgain.measure_dc(data, RFB1, C1)
    for f in found:
        assert abs(f["err_pct"]) < 0.05
        assert abs(f["bridge"] - f["corrected"]) == pytest.approx(RFB1 * C1 * 1e4, rel=0.01)


@pytest.mark.parametrize("r_scale, c_scale", [(1.098, 1.117), (0.888, 0.889)])
def test_corner_rc_restores_the_ratio_where_nominal_does_not(r_scale, c_scale):
    # finding U: R and C off nominal as benches/rcunit.sp finds them at slow (res and cap high, -40 C)
    # and fast (low, 85 C), X1 drifting 0.02 V/us over the window: the corner's own Rfb1*C1 gives the
    # ratio, the nominal one misses it by about 0.5 %
    rfb1, c1 = RFB1 * r_scale, C1 * c_scale
    data = record(gain=3.0, x1_slope=2e4, rc=rfb1 * c1)
    for f in dcgain.measure_dc(data, rfb1, c1):
        assert abs(f["err_pct"]) < 0.05
    miss = 100 * (1 - r_scale * c_scale) * RFB1 * C1 * 2e4 / 1.5   # % of the 1.5 V bridge mean
    found = dcgain.measure_dc(data, RFB1, C1)
    assert [f["err_pct"] for f in found] == pytest.approx([miss, -miss], abs=0.05)
    assert min(abs(f["err_pct"]) for f in found) > 0.35


def test_rc_read_from_the_unit_run(tmp_path):
    log = tmp_path / "rc.log"
    log.write_text("Circuit: rcunit\nr_unit_ohm = 2.9e4\n No. of Data Rows : 1\nc1_f = 3.3e-11\n")
    assert dcgain.read_rc(log) == pytest.approx((8.7e4, 3.3e-11))


@pytest.mark.parametrize("text", ["", "r_unit_ohm = 2e4\n", "r_unit_ohm = 2e4\nc1_f = nan\n",
                                  "r_unit_ohm = 2e4\nc1_f = garbage\n", "r_unit_ohm = 2e4\nc1_f = 3e-11\nc1_f = 3e-11\n",
                                  "r_unit_ohm = 2e5\nc1_f = 3e-11\n", "r_unit_ohm = 2e4\nc1_f = 3e-14\n"])
def test_rc_missing_garbled_or_off_scale_fails(tmp_path, text):
    log = tmp_path / "rc.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        dcgain.read_rc(log)
    with pytest.raises(MeasureError):
        dcgain.read_rc(tmp_path / "none.log")


def test_codes_and_peaks():
    found = dcgain.measure_dc(record(), RFB1, C1)
    assert (found[0]["code_min"], found[0]["code_max"]) == (5, 5)
    assert (found[1]["code_min"], found[1]["code_max"]) == (3, 3)
    assert found[0]["x2_peak"] == pytest.approx(0.1, abs=1e-3)


def test_bridge_that_never_switches_fails():
    data = record()
    data["vbr"] = np.zeros_like(data["vbr"])
    with pytest.raises(MeasureError):
        dcgain.measure_dc(data, RFB1, C1)


def test_run_too_short_for_the_window_fails():
    with pytest.raises(MeasureError):
        dcgain.measure_dc(record(t_step=8e-6, t_end=12e-6), RFB1, C1)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "dcgain.txt", ["vin"])
    bad = tmp_path / "dcgain.txt"
    bad.write_text(" time vin vbr\n 0 0.5 nonsense\n 1e-9 0.5 1.0\n")
    with pytest.raises(MeasureError):
        read_wrdata(bad, ["vin", "vbr"])
    bad.write_text(" time vin\n 0 0.5\n 1e-9 0.5\n")
    with pytest.raises(MeasureError):
        read_wrdata(bad, ["vin", "vbr"])
