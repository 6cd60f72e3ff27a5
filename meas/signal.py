"""Small numerics on simulated waveforms: crossings, window averages, sampling."""

import numpy as np

from .common import MeasureError


def crossings(t, y, level, rising=True):
    """Times where y crosses level (rising: from below to at-or-above), by linear interpolation."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    below = y < level
    idx = np.nonzero(below[:-1] & ~below[1:])[0] if rising else np.nonzero(~below[:-1] & below[1:])[0]
    y0, y1 = y[idx], y[idx + 1]
    return t[idx] + (level - y0) / (y1 - y0) * (t[idx + 1] - t[idx])


def value_at(t, y, when):
    """y at the times `when`, linearly interpolated; a time outside the record is an error."""
    when = np.atleast_1d(np.asarray(when, float))
    if when.size and (when.min() < t[0] or when.max() > t[-1]):
        raise MeasureError(f"a time {when.min():.4g}..{when.max():.4g} s lies outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    return np.interp(when, t, y)


def window_mean(t, y, t0, t1):
    """Time average of the piecewise-linear y over [t0, t1]: (1/(t1-t0)) * integral y dt, trapezoids
    with y interpolated at both ends, so an uneven time step carries no weight of its own."""
    if not t1 > t0:
        raise MeasureError(f"empty window {t0:.4g}..{t1:.4g} s")
    t, y = np.asarray(t, float), np.asarray(y, float)
    value_at(t, y, [t0, t1])
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    yy = np.concatenate([np.interp([t0], t, y), y[inside], np.interp([t1], t, y)])
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def sample_window(strobes, start, count):
    """The window of `count` whole samples that begins at the first strobe edge at or after `start`:
    returns (t0, t1) = (strobe[i], strobe[i + count]). Fails when the record holds too few strobes."""
    strobes = np.asarray(strobes, float)
    first = np.searchsorted(strobes, start)
    if first + count >= len(strobes):
        raise MeasureError(f"only {len(strobes) - first} strobe edges after {start*1e6:.3f} us; {count + 1} needed")
    return float(strobes[first]), float(strobes[first + count])


def segments(t, v, tolerance=1e-3):
    """The spans [(t_start, t_end, value)] over which v holds one value within tolerance (the input's
    steps); ramps between them belong to no span."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    spans, start = [], 0
    for i in range(1, len(v) + 1):
        if i == len(v) or abs(v[i] - v[start]) > tolerance:
            if i - start >= 2 and t[i - 1] > t[start]:
                spans.append((float(t[start]), float(t[i - 1]), float(np.median(v[start:i]))))
            start = i
    return spans


def strobe_edges(t, clkc):
    """Rising edges of the comparator strobe at half its peak: (times, level). Fails if it never rose."""
    level = 0.5 * float(np.max(clkc))
    if level < 0.3:
        raise MeasureError("the strobe never rose")
    return crossings(t, clkc, level, rising=True), level


def switching_start(t, vbr, threshold=1.0):
    """First time the bridge's differential voltage leaves zero by more than threshold volts."""
    idx = np.nonzero(np.abs(np.asarray(vbr)) > threshold)[0]
    if idx.size == 0:
        raise MeasureError("the bridge never switched")
    return float(t[idx[0]])
