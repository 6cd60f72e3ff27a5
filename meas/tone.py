"""tone: one period of a tone, read alike from the transistors and the model."""

import math

import numpy as np

from .common import MeasureError, read_wrdata
from .dcgain import codes_at
from .signal import strobe_edges, switching_start
from .thdn import BAND_HZ, blackman_harris

CODES = 9            # codes 0 .. 8
NAMES = ["vload", "vbr", "x1", "x2", "clkc"] + [f"dq{i}" for i in range(8)]


def sample_means(t, y, edges):
    """Mean of the piecewise-linear y over each [edges[k], edges[k+1]]: (I(e[k+1]) - I(e[k])) / (e[k+1] - e[k]),
    with I(t) the exact integral of y from t[0] (trapezoids, and within a step y + slope d: I = I_i + y_i d
    + slope d^2 / 2). Edges outside the record or not rising fail."""
    t, y, edges = (np.asarray(a, dtype=float) for a in (t, y, edges))
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("sample edges: fewer than two, or not rising")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError(f"sample edges {edges[0]:.6g}..{edges[-1]:.6g} s outside the record {t[0]:.6g}..{t[-1]:.6g} s")
    dt = np.diff(t)
    at_points = np.concatenate([[0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * dt)])
    i = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, t.size - 2)
    d = edges - t[i]
    # a step of zero length (an edge written as two points) has no slope of its own
    slope = np.divide(y[i + 1] - y[i], dt[i], out=np.zeros_like(d), where=dt[i] > 0)
    integral = at_points[i] + y[i] * d + 0.5 * slope * d * d
    return np.diff(integral) / np.diff(edges)


def sample_edges(strobes, tstart, count, period, rel=0.01):
    """count + 1 strobe edges from the first at or after tstart: the boundaries of count samples. Fewer
    edges, or a spacing more than rel from period, fails."""
    strobes = np.asarray(strobes, dtype=float)
    first = int(np.searchsorted(strobes, tstart))
    edges = strobes[first:first + count + 1]
    if edges.size < count + 1:
        raise MeasureError(f"{edges.size} strobe edges at or after {tstart * 1e6:.3f} us; {count + 1} needed")
    spacing = np.diff(edges)
    if np.max(np.abs(spacing - period)) > rel * period:
        raise MeasureError(f"strobe spacing {spacing.min():.6g}..{spacing.max():.6g} s, not {period:.6g} s")
    return edges


def one_period_thdn(x, fs, f0, band=BAND_HZ):
    """THD+N of a record x of N samples at fs holding exactly one period of f0 (N f0 / fs = 1).
    Least-squares fit x ~ c + a cos(2 pi n/N) + b sin(2 pi n/N); residual r = x - fit (no fundamental,
    no DC); R = DFT of w r, w the periodic 4-term Blackman-Harris window; bins k with band[0] <= k fs/N
    <= band[1] (1 .. 5 for 4 kHz at 4 MHz):
        P_fund = (a^2 + b^2) / 2,    P_res = sum over those bins of 2 |R_k|^2 / (N sum w^2)
        THD+N = 10 log10(P_res / P_fund)
    Under the window a tone spreads over 7 bins: one harmonic on bin 2 .. 4 reads its power within
    0.15 dB, on bin 5 (20 kHz) 1.25 dB low; harmonics fewer than 7 bins apart add with their phases;
    white noise reads 0.99 dB under its power in the band, the fit having taken out its part on bin
    1 and DC."""
    x = np.asarray(x, dtype=float)
    n = x.size
    if n < 16:
        raise MeasureError(f"a record of {n} samples")
    if not np.all(np.isfinite(x)):
        raise MeasureError("the record holds nan or inf")
    periods = n * f0 / fs
    if abs(periods - 1.0) > 1e-6:
        raise MeasureError(f"the record holds {periods:.6f} periods of {f0:g} Hz, not one")
    if band[1] >= fs / 2:
        raise MeasureError(f"the band's top {band[1]:g} Hz is not below fs/2 = {fs / 2:g} Hz")
    phase = 2 * np.pi * np.arange(n) / n
    basis = np.column_stack([np.ones(n), np.cos(phase), np.sin(phase)])
    (c, a, b), *_ = np.linalg.lstsq(basis, x, rcond=None)
    residual = x - basis @ np.array([c, a, b])
    w = blackman_harris(n)
    power = np.abs(np.fft.rfft(w * residual)) ** 2
    freq = np.arange(power.size) * fs / n
    in_band = (freq >= band[0]) & (freq <= band[1] * (1 + 1e-9))
    if not np.any(in_band):
        raise MeasureError("no bin in the band")
    p_fund = (a * a + b * b) / 2
    if not math.sqrt(2 * p_fund) > 1e-6 * float(np.max(np.abs(x))):
        raise MeasureError(f"no tone at {f0:g} Hz in the record")
    p_res = float(np.sum(2 * power[in_band]) / (n * np.sum(w ** 2)))
    return {"thdn_db": 10 * math.log10(max(p_res, 1e-300) / p_fund), "fund_amp": math.sqrt(2 * p_fund),
            "dc": float(c), "res_rms": math.sqrt(p_res)}


def split_periods(x, count, periods):
    """The first periods * count samples of x as `periods` rows of count; a shorter x fails."""
    x = np.asarray(x)
    if x.size < periods * count:
        raise MeasureError(f"{x.size} samples; {periods} periods of {count} need {periods * count}")
    return x[:periods * count].reshape(periods, count)


def code_shares(codes):
    """share_k = (number of samples with code k) / (number of samples), k = 0 .. 8. A code that is not
    an integer within 0 .. 8, or no code at all, fails."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasureError("no codes")
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes >= CODES)):
        raise MeasureError(f"codes outside 0..{CODES - 1} or not integers: {sorted(set(codes.tolist()))[:10]}")
    return np.bincount(codes.astype(int), minlength=CODES) / codes.size


def mean_step(codes):
    """Mean code step: mean over k of |code[k] - code[k-1]|; fewer than two codes fails."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 2:
        raise MeasureError("a mean step needs two codes or more")
    return float(np.mean(np.abs(np.diff(codes))))


def disagreements(shares_a, shares_b, step_a, step_b, share_limit, step_limit):
    """Lines 'MISMATCH ...' where b parts from a: one for the code shares when max_k |b_k - a_k| >
    share_limit (naming every code beyond it), one for the mean step when |b - a| > step_limit."""
    diff = np.asarray(shares_b, dtype=float) - np.asarray(shares_a, dtype=float)
    lines = []
    beyond = np.flatnonzero(np.abs(diff) > share_limit)
    if beyond.size:
        worst = int(np.argmax(np.abs(diff)))
        listed = ", ".join(f"code {k} {diff[k]:+.3f}" for k in beyond)
        lines.append(f"MISMATCH: code shares differ by up to {abs(diff[worst]):.3f} (limit {share_limit}): {listed}")
    if abs(step_b - step_a) > step_limit:
        lines.append(f"MISMATCH: mean code step differs by {step_b - step_a:+.3f} (limit {step_limit})")
    return lines


def transistor_reading(path, tstart, count, period, settle):
    """One transistor record (wrdata with NAMES): the load's means over count samples from the first
    strobe at or after tstart, the codes read after the strobes that open them (meas/dcgain.codes_at),
    and the X1 and X2 peaks over the samples. Switching must have started settle before tstart."""
    d = read_wrdata(path, NAMES)
    t = d["scale"]
    start = switching_start(t, d["vbr"])
    if start + settle > tstart:
        raise MeasureError(f"{path}: switching started at {start * 1e6:.2f} us, less than {settle * 1e6:g} us "
                           f"before {tstart * 1e6:g} us")
    strobes, level = strobe_edges(t, d["clkc"])
    edges = sample_edges(strobes, tstart, count, period)
    codes = codes_at(t, [d[f"dq{i}"] for i in range(8)], edges[:-1], level)
    if codes.size != count:
        raise MeasureError(f"{path}: {codes.size} codes read, {count} needed")
    inside = (t >= edges[0]) & (t <= edges[-1])
    return {"vload": sample_means(t, d["vload"], edges), "codes": codes, "t0": float(edges[0]),
            "x1_peak": float(np.max(np.abs(d["x1"][inside]))), "x2_peak": float(np.max(np.abs(d["x2"][inside])))}


def model_reading(rec, tstart, count, periods, period):
    """The model's record (model/run.py: one row a sample, scale at the window's end): the rows whose
    window opens at or after tstart, as `periods` rows of count load means and codes. Rows not spaced by
    period fail."""
    ends = np.asarray(rec["scale"], dtype=float)
    keep = np.flatnonzero(ends - period >= tstart - 1e-3 * period)
    ends = ends[keep][:periods * count]
    if ends.size and np.max(np.abs(np.diff(ends) - period)) > 1e-6 * period:
        raise MeasureError("the model's samples are not evenly spaced")
    return {"vload": split_periods(np.asarray(rec["vload_v"])[keep], count, periods),
            "codes": split_periods(np.asarray(rec["code"])[keep], count, periods).astype(int),
            "t0": float(ends[0] - period) if ends.size else math.nan}
