"""qtime: the quantizer's timing for the model, the input bus's lag and the comparators' sampling instant."""

import numpy as np

from .common import MeasureError, log_figures, read_wrdata
from .signal import strobe_edges

WINDOW = (5e-9, 0.5e-9)   # s before the strobe's half-level crossing: the bus lag's window
LAG_RANGE = (0.5e-9, 50e-9)
SAMPLES = ("c4_rise", "c4_fall", "c6_rise", "c6_fall")
SAMPLE_RANGE_NS = 4.0     # qcmp.sp's bisection spans -4..+4 ns from the strobe's source edge


def bus_lag(t, clk, port, pin, window=WINDOW):
    """tau = mean(port - pin) / mean(d port / dt) over [t_s - window[0], t_s - window[1]], t_s the
    first rising strobe edge. Fails without a strobe edge after the window's start, on a ramp slower
    than 0.1 mV/ns, or on a lag outside LAG_RANGE."""
    t, port, pin = (np.asarray(a, float) for a in (t, port, pin))
    edges, _ = strobe_edges(t, clk)
    edges = edges[edges - window[0] >= t[0]]
    if edges.size == 0:
        raise MeasureError("no strobe edge after the bus lag's window begins")
    t0, t1 = edges[0] - window[0], edges[0] - window[1]
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"{np.count_nonzero(inside)} points in the bus lag's window")
    slope = (np.interp(t1, t, port) - np.interp(t0, t, port)) / (t1 - t0)
    if abs(slope) < 1e5:
        raise MeasureError(f"the ramp at the ports is {slope * 1e-6:.3g} mV/ns, too slow for a lag")
    lag = float(np.mean(port[inside] - pin[inside]) / slope)
    if not LAG_RANGE[0] < lag < LAG_RANGE[1]:
        raise MeasureError(f"a bus lag of {lag * 1e9:.3g} ns is no RC of the quantizer's bus")
    return lag


def bus_lag_file(path):
    """bus_lag of a qbus.dat (columns v(clkc), port, pin), s."""
    data = read_wrdata(path, ["v(clkc)", "port", "pin"])
    return bus_lag(data["scale"], data["v(clkc)"], data["port"], data["pin"])


def sampling_instant(log, names=SAMPLES, span_ns=SAMPLE_RANGE_NS):
    """Mean of qcmp.sp's tsample_<name>_ns figures, in s. A figure at the end of the bisection's span
    (within 1 % of it) was not bracketed, and fails."""
    found = log_figures(log, [f"tsample_{name}_ns" for name in names])
    values = list(found.values())
    for name, value in found.items():
        if abs(value) >= 0.99 * span_ns:
            raise MeasureError(f"{log}: {name} = {value:.3g} ns lies at the end of the bisection's span")
    return float(np.mean(values)) * 1e-9
