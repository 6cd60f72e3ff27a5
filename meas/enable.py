"""enable: the load's steps and levels at each EN edge, with a tone or at zero input."""

import numpy as np

from .common import MeasureError, figure, main, read_wrdata, run_dir
from .signal import crossings, value_at

RATIO = 3.0
LOAD_SHARE = 32.0 / 34.08     # the inductors' 2.08 ohm sit outside the loop
WINDOW = 8e-6
BEFORE = 2e-6
CARRIER = 500e-9
LEVEL = 5e-6
GRID = 1e-9


def edges(t, en):
    """(falling, rising) EN edges at half its peak; exactly one of each after the first rise."""
    level = 0.5 * float(np.max(en))
    if level < 0.3:
        raise MeasureError("EN never rose")
    rises = crossings(t, en, level, rising=True)
    falls = crossings(t, en, level, rising=False)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError(f"EN has {len(rises)} rises and {len(falls)} falls, not rise, fall, rise")
    return float(falls[0]), float(rises[1])


def step(t, v, te, window=WINDOW):
    """The extreme of v(t) - v(te) over te .. te + window, signed."""
    if te + window > t[-1]:
        raise MeasureError(f"the record ends {1e6 * (t[-1] - te):.2f} us after the edge; {1e6 * window:.1f} us needed")
    mask = (t >= te) & (t <= te + window)
    dv = v[mask] - value_at(t, v, te)[0]
    return float(dv[np.argmax(np.abs(dv))])


def running_mean(t, v, span=CARRIER, grid=GRID):
    """(tu, m): v on a uniform grid tu of step grid, and m(tu) = the mean of v over tu - span .. tu
    (over the record's start where tu - span is before it)."""
    tu = np.arange(t[0], t[-1], grid)
    vu = np.interp(tu, t, v)
    n = max(1, int(round(span / grid)))
    csum = np.concatenate(([0.0], np.cumsum(vu)))
    idx = np.arange(1, tu.size + 1)
    lo = np.maximum(0, idx - n)
    return tu, (csum[idx] - csum[lo]) / (idx - lo)


def mean_over(t, v, t0, t1):
    """The time average of v over t0 .. t1 (trapezoid on the samples inside), which must lie inside
    the record."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"the window {1e6 * t0:.2f} .. {1e6 * t1:.2f} us is outside the record")
    mask = (t >= t0) & (t <= t1)
    tt, vv = t[mask], v[mask]
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (tt[-1] - tt[0]))


def peak_to_peak(t, v, t0, t1):
    """max(v) - min(v) over t0 .. t1, which must lie inside the record."""
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"the window {1e6 * t0:.2f} .. {1e6 * t1:.2f} us is outside the record")
    mask = (t >= t0) & (t <= t1)
    return float(np.max(v[mask]) - np.min(v[mask]))


def overshoot(t, v, target, te, window=WINDOW):
    """max(v - target) over te .. te + window."""
    mask = (t >= te) & (t <= te + window)
    return float(np.max(v[mask] - target[mask]))


def measure(path=None):
    """Print en_fall_step_mv, en_rise_step_mv (step of the load at each edge), the same steps of its
    CARRIER running mean, level_before_fall_mv, level_low_mv, level_end_mv (its mean over LEVEL before
    the fall, before the second rise and at the end), pp_before_fall_mv (over BEFORE before the fall)
    and en_rise_over_mv: overshoot against target = RATIO * LOAD_SHARE * vin, the load's share of the
    ideal bridge voltage."""
    d = read_wrdata(path or run_dir() / "enable.txt", ["vin", "vload", "en"])
    t, vload = d["scale"], d["vload"]
    fall, rise = edges(t, d["en"])
    figure("en_fall_step_mv", 1e3 * step(t, vload, fall))
    figure("en_rise_step_mv", 1e3 * step(t, vload, rise))
    tu, mean = running_mean(t, vload)
    figure("en_fall_mean_step_mv", 1e3 * step(tu, mean, fall))
    figure("en_rise_mean_step_mv", 1e3 * step(tu, mean, rise))
    figure("level_before_fall_mv", 1e3 * mean_over(t, vload, fall - LEVEL, fall))
    figure("level_low_mv", 1e3 * mean_over(t, vload, rise - LEVEL, rise))
    figure("level_end_mv", 1e3 * mean_over(t, vload, t[-1] - LEVEL, t[-1]))
    figure("pp_before_fall_mv", 1e3 * peak_to_peak(t, vload, fall - BEFORE, fall))
    target = RATIO * LOAD_SHARE * d["vin"]
    figure("en_rise_over_mv", 1e3 * overshoot(t, vload, target, rise))


if __name__ == "__main__":
    main(measure)
