"""model_gain: DC gain from the model's record, corrected for INT1's change of state."""

import numpy as np

from meas.common import MeasureError, read_wrdata
from meas.dcgain import gain_error_pct

COLUMNS = ["vbr_v", "x1_v", "code"]


def read_record(path):
    """The columns of a model record: {'scale' (window ends, s), 'vbr_v', 'x1_v', 'code'}."""
    return read_wrdata(path, COLUMNS)


def corrected_gain(record, vin, rfb1, c1, start, samples):
    """Figures of `samples` windows from `start` on: {'mean', 'corrected', 'err_pct', 'code_min',
    'code_max', 't0', 't1'}; vin is the source's differential DC input (before its 50 ohm). Row i is the
    window from the strobe before t_i to t_i (vbr_v its mean, x1_v X1 at t_i); samples is even, so that
    X1 is taken at two strobes of the same sample parity:
        mean      = sum of vbr_v / samples
        corrected = mean + Rfb1 C1 (X1(end) - X1(begin)) / Tw, as meas/dcgain.py
        err_pct   = 100 (corrected / (3 vin) - 1)"""
    if samples < 2 or samples % 2:
        raise MeasureError(f"{samples} windows: an even number of at least 2 is needed (same-parity ends)")
    t = np.asarray(record["scale"], dtype=float)
    spacing = np.diff(t)
    if spacing.size == 0 or np.max(np.abs(spacing - np.median(spacing))) > 1e-6 * np.median(spacing):
        raise MeasureError("the record's windows are not of equal length")
    # row `first` is the first window that starts (at t[first - 1]) at or after start
    first = int(np.searchsorted(t, start - 1e-12 * abs(start)))
    first = max(first, 0) + 1
    last = first + samples - 1
    if last >= t.size:
        raise MeasureError(f"{samples} windows from {start:g} s need rows up to {last}; the record has {t.size}")
    t0, t1 = t[first - 1], t[last]
    mean = float(np.mean(record["vbr_v"][first:last + 1]))
    dx1 = float(record["x1_v"][last] - record["x1_v"][first - 1])
    corrected = mean + rfb1 * c1 * dx1 / (t1 - t0)
    codes = record["code"][first:last + 1]
    return {"mean": mean, "corrected": corrected, "err_pct": gain_error_pct(corrected, vin),
            "code_min": int(codes.min()), "code_max": int(codes.max()), "t0": float(t0), "t1": float(t1)}
