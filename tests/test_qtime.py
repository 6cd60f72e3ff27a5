"""Tests of meas/qtime.py: the bus lag on signals with a known lag, the sampling instant on logs with
known figures, and missing or garbled input."""

import numpy as np
import pytest

from meas import qtime
from meas.common import MeasureError

TAU = 6.5e-9


def strobe(t, at, high=1.8):
    """A strobe low until `at`, high after it."""
    return np.where(t >= at, high, 0.0)


def rc_lag(t, port, tau):
    """port through an exact first-order lag (piecewise-linear input), starting settled."""
    pin = np.empty_like(port)
    pin[0] = port[0]
    for k in range(1, len(t)):
        h = t[k] - t[k - 1]
        s = (port[k] - port[k - 1]) / h
        e = np.exp(-h / tau)
        pin[k] = port[k - 1] + s * (h - tau) + (pin[k - 1] - port[k - 1] + s * tau) * e
    return pin


def test_bus_lag_of_an_rc_driven_by_a_ramp():
    # a 1 mV/ns ramp through tau = 6.5 ns for 45 ns: the lag settles to tau within exp(-6)
    t = np.arange(0, 47e-9, 0.05e-9)
    port = 1e6 * (t - 45e-9)
    pin = rc_lag(t, port, TAU)
    assert qtime.bus_lag(t, strobe(t, 45e-9), port, pin) == pytest.approx(TAU, rel=0.005)


def test_bus_lag_falling_ramp_and_other_slope():
    # the sign and size of the slope drop out: -3 mV/ns gives the same tau; tau 13 ns is twice
    t = np.arange(0, 120e-9, 0.05e-9)
    port = -3e6 * (t - 100e-9)
    assert qtime.bus_lag(t, strobe(t, 100e-9), port, rc_lag(t, port, TAU)) == pytest.approx(TAU, rel=0.005)
    assert qtime.bus_lag(t, strobe(t, 100e-9), port, rc_lag(t, port, 2 * TAU)) == pytest.approx(2 * TAU, rel=0.005)


def test_bus_lag_pins_ahead_of_the_ports_fails():
    # swapped port and pin: a lead, which no RC gives
    t = np.arange(0, 47e-9, 0.05e-9)
    port = 1e6 * (t - 45e-9)
    pin = rc_lag(t, port, TAU)
    with pytest.raises(MeasureError):
        qtime.bus_lag(t, strobe(t, 45e-9), pin, port)


def test_bus_lag_flat_ports_or_no_strobe_fails():
    t = np.arange(0, 47e-9, 0.05e-9)
    flat = np.full_like(t, 0.9)
    with pytest.raises(MeasureError):
        qtime.bus_lag(t, strobe(t, 45e-9), flat, flat)
    port = 1e6 * (t - 45e-9)
    with pytest.raises(MeasureError):
        qtime.bus_lag(t, np.zeros_like(t), port, rc_lag(t, port, TAU))
    # a strobe before the window can begin
    with pytest.raises(MeasureError):
        qtime.bus_lag(t, strobe(t, 2e-9), port, rc_lag(t, port, TAU))


def test_bus_lag_file_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        qtime.bus_lag_file(tmp_path / "none.dat")
    f = tmp_path / "qbus.dat"
    f.write_text("time v(clkc) port\n0 0 0\n1e-9 0 1e-3\n")
    with pytest.raises(MeasureError):
        qtime.bus_lag_file(f)
    f.write_text("time v(clkc) port pin\n0 0 0 x\n1e-9 0 1e-3 0\n")
    with pytest.raises(MeasureError):
        qtime.bus_lag_file(f)


def qcmp_log(path, values):
    path.write_text("".join(f"tsample_{name}_ns = {v}\n" for name, v in zip(qtime.SAMPLES, values)))
    return path


def test_sampling_instant_is_the_mean_in_ns(tmp_path):
    # unequal figures in both orders: the mean, in seconds (a factor 1e-9, not 1e-6 or 1)
    for values in ((0.6, 0.8, 0.7, 0.9), (0.9, 0.7, 0.8, 0.6)):
        assert qtime.sampling_instant(qcmp_log(tmp_path / "run.log", values)) == pytest.approx(0.75e-9)


def test_sampling_instant_at_the_span_end_fails(tmp_path):
    for end in (3.984375, -3.984375):
        with pytest.raises(MeasureError):
            qtime.sampling_instant(qcmp_log(tmp_path / "run.log", (0.7, 0.7, end, 0.7)))


def test_sampling_instant_missing_or_garbled_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tsample_c4_rise_ns = 0.7\ntsample_c4_fall_ns = 0.7\ntsample_c6_rise_ns = 0.7\n")
    with pytest.raises(MeasureError):
        qtime.sampling_instant(log)
    log.write_text("".join(f"tsample_{name}_ns = \n" for name in qtime.SAMPLES))
    with pytest.raises(MeasureError):
        qtime.sampling_instant(log)
    with pytest.raises(MeasureError):
        qtime.sampling_instant(tmp_path / "none.log")
