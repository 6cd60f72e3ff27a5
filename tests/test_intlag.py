"""Tests of meas/intlag.py: the lag of integrators with a known lag, the OTA pole that gives the
model's integrator a lag, and missing or garbled input."""

import numpy as np
import pytest

from meas import intlag
from meas.common import MeasureError

H = 0.05e-9
T = np.arange(0, 900e-9, H)
EDGES = np.array([125e-9, 375e-9, 625e-9])


def square():
    """-1 until 125 ns, then +-1 every 250 ns: the deck's idle bridge, normalised."""
    sq = np.where(((T - 125e-9) // 250e-9) % 2 == 0, 1.0, -1.0)
    sq[T < 125e-9] = -1.0
    return sq


def lagged_ramp(slope, tau, gain=1.0):
    """gain times the integral of slope through a first-order lag tau: x lags its ideal by tau."""
    ideal = np.concatenate([[0.0], np.cumsum(0.5 * (slope[1:] + slope[:-1]) * H)])
    x = np.zeros_like(ideal)
    a = np.exp(-H / tau)
    for k in range(1, len(T)):
        x[k] = a * x[k - 1] + (1 - a) * ideal[k]
    return gain * x


def model_integrator(c, gt, a0, f, current):
    """The model's integrator (model/integrator.sv) driven by a summing-node current, fine Euler steps."""
    wt = 2 * np.pi * f
    w = x = 0.0
    out = np.zeros(len(T))
    for k in range(1, len(T)):
        vs = x - w
        w += H * (gt * vs - current[k]) / c
        x += H * (-wt * vs - wt / a0 * x)
        out[k] = x
    return out


def test_edge_lags_known_lag_in_both_directions():
    # a 2 V/us square slope through 3.7 ns and 7.4 ns: each edge reads its lag, a factor 2 apart
    s = 2e6 * square()
    for tau in (3.7e-9, 7.4e-9):
        lags = intlag.edge_lags(T, lagged_ramp(s, tau), s, EDGES)
        assert len(lags) == 3
        assert np.allclose(lags, tau, rtol=0.01)


def test_edge_lags_offset_drops_out_and_lead_is_negative():
    s = 2e6 * square()
    x = lagged_ramp(s, 5e-9) + 1e4 * T + 0.05   # a tilt of 10 mV/us and an offset
    assert np.allclose(intlag.edge_lags(T, x, s, EDGES), 5e-9, rtol=0.01)
    # an integrator ahead of its ideal ramp reads a negative lag, not a positive one
    ahead = np.interp(T + 5e-9, T, lagged_ramp(s, 1e-12))
    assert np.all(np.array(intlag.edge_lags(T, ahead, s, EDGES)) < -4e-9)


def test_edge_lags_no_edge_or_no_step_fails():
    s = 2e6 * square()
    x = lagged_ramp(s, 5e-9)
    with pytest.raises(MeasureError):
        intlag.edge_lags(T, x, s, np.array([10e-9, 890e-9]))
    with pytest.raises(MeasureError):
        intlag.edge_lags(T, x, np.full_like(T, 2e6), EDGES)


def test_pole_for_lag_gives_the_model_that_lag():
    # the model's own integrator, with the pole found for 3.73 ns and for 6.46 ns, read by edge_lags
    for tau, c, gt, a0 in ((3.73e-9, 27e-12, 1.47e-4, 4100.0), (6.46e-9, 23e-12, 9.3e-5, 8600.0)):
        f = intlag.pole_for_lag(tau, c, gt, a0)
        current = 55e-6 * square()
        x = model_integrator(c, gt, a0, f, current)
        assert np.mean(intlag.edge_lags(T, x, -current / c, EDGES)) == pytest.approx(tau, rel=0.01)


def test_pole_for_lag_without_conductance_is_one_over_two_pi_tau():
    assert intlag.pole_for_lag(6.47e-9, 23e-12, 0.0, 1e12) == pytest.approx(1 / (2 * np.pi * 6.47e-9), rel=1e-6)


def test_pole_for_lag_impossible_lag_fails():
    # gt/c = 1e9 /s: no pole gives 10 ns (it needs gt/c below 1/(4 tau) = 2.5e7 /s)
    with pytest.raises(MeasureError):
        intlag.pole_for_lag(10e-9, 1e-12, 1e-3, 1e4)


def test_integrator_lags_of_a_file_and_garbled_input(tmp_path):
    v = {"rin": 20e3, "rfb1": 60e3, "rres": 0.0, "c1": 27e-12, "r12": 40e3, "rff": 60e3, "rfb2": 180e3, "c2": 23e-12}
    vbr = 3.3 * square()
    vin = np.zeros_like(T)
    s1 = -vbr / (v["rfb1"] * v["c1"])
    x1 = lagged_ramp(s1, 3.7e-9)
    x2 = lagged_ramp(x1 / (v["r12"] * v["c2"]) - vbr / (v["rfb2"] * v["c2"]), 6.5e-9)
    f = tmp_path / "intlag.dat"
    rows = "".join(f"{a:.9e} {b:.9e} {c:.9e} {d:.9e} {e:.9e}\n" for a, b, c, d, e in zip(T[::4], vin[::4], vbr[::4], x1[::4], x2[::4]))
    f.write_text("time vin vbr x1 x2\n" + rows)
    tau1, tau2 = intlag.integrator_lags(f, v)
    assert tau1 == pytest.approx(3.7e-9, rel=0.02)
    assert tau2 == pytest.approx(6.5e-9, rel=0.02)
    f.write_text("time vin vbr x1\n" + "0 0 0 0\n1e-9 0 0 0\n")
    with pytest.raises(MeasureError):
        intlag.integrator_lags(f, v)
    with pytest.raises(MeasureError):
        intlag.integrator_lags(tmp_path / "none.dat", v)
