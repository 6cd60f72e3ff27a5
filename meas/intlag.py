"""intlag: each integrator's lag behind its ideal ramp, and the OTA pole that gives the model the same."""

import numpy as np

from .common import MeasureError, read_wrdata
from .signal import crossings

BEFORE = (100e-9, 20e-9)  # s before the edge: settled from the edge 250 ns before
AFTER = (40e-9, 120e-9)   # s after the edge: past the edge's own transient
NAMES = ["vin", "vbr", "x1", "x2"]


def ideal_slopes(vin, vbr, x1, x2, v):
    """(s1, s2) in V/s by the loop filter's branch equations, s1 = Vin/(Rin C1) - Vbr/(Rfb1 C1) - X2/(Rres C1),
    s2 = X1/(R12 C2) + Vin/(Rff C2) - Vbr/(Rfb2 C2); v holds rin, rfb1, rres (0 for none), c1, r12,
    rff, rfb2, c2 in ohm and F."""
    gres = 1.0 / v["rres"] if v["rres"] > 0 else 0.0
    s1 = vin / (v["rin"] * v["c1"]) - vbr / (v["rfb1"] * v["c1"]) - gres * x2 / v["c1"]
    s2 = x1 / (v["r12"] * v["c2"]) + vin / (v["rff"] * v["c2"]) - vbr / (v["rfb2"] * v["c2"])
    return s1, s2


def excess(t, x, s):
    """e = x - x(0) - integral of s from t(0) (trapezoids)."""
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (s[1:] + s[:-1]) * np.diff(t))])
    return x - x[0] - integral


def line_at(t, y, t0, t1, at):
    """A least-squares line through y on [t0, t1], evaluated at `at`; at least 4 points."""
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"{np.count_nonzero(inside)} points in {t0 * 1e9:.1f}..{t1 * 1e9:.1f} ns, 4 needed")
    k, c = np.polyfit(t[inside], y[inside], 1)
    return k * at + c


def edge_lags(t, x, s, edges, before=BEFORE, after=AFTER):
    """tau = -de/ds at each edge whose windows lie in the record (s); fails with none, or where the
    slope steps by less than 1 % of its largest magnitude."""
    t, x, s = (np.asarray(a, float) for a in (t, x, s))
    e = excess(t, x, s)
    lags = []
    for te in edges:
        if te - before[0] < t[0] or te + after[1] > t[-1]:
            continue
        de = line_at(t, e, te + after[0], te + after[1], te) - line_at(t, e, te - before[0], te - before[1], te)
        ds = line_at(t, s, te + after[0], te + after[1], te) - line_at(t, s, te - before[0], te - before[1], te)
        if abs(ds) < 0.01 * float(np.max(np.abs(s))):
            raise MeasureError(f"the ideal slope hardly steps at the edge at {te * 1e9:.1f} ns")
        lags.append(-de / ds)
    if not lags:
        raise MeasureError("no bridge edge with both windows in the record")
    return lags


def integrator_lags(path, values):
    """(tau1, tau2) in s, each the mean over the bridge edges of intlag.dat (vin vbr x1 x2); a lag
    outside 0.1..50 ns fails."""
    d = read_wrdata(path, NAMES)
    t = d["scale"]
    edges = np.sort(np.concatenate([crossings(t, d["vbr"], 0.0, True), crossings(t, d["vbr"], 0.0, False)]))
    s1, s2 = ideal_slopes(d["vin"], d["vbr"], d["x1"], d["x2"], values)
    found = []
    for name, x, s in (("INT1", d["x1"], s1), ("INT2", d["x2"], s2)):
        tau = float(np.mean(edge_lags(t, x, s, edges)))
        if not 0.1e-9 < tau < 50e-9:
            raise MeasureError(f"{path}: {name} lags {tau * 1e9:.3g} ns, no integrator's")
        found.append(tau)
    return tuple(found)


def pole_for_lag(tau, c, gt, a0):
    """The OTA's unity-gain frequency f = wt / (2 pi), in Hz, at which the model's integrator (capacitor
    c, summing-node conductance gt, OTA DC gain a0) lags tau as edge_lags reads it: the smaller root
    u = 1/wt of tau (c k + gt u)^2 = c^2 u, k = 1 + 1/a0. Fails where no root exists (tau too long for
    the conductance: the integrator would need gt/c below 1/(4 tau))."""
    k = 1.0 + 1.0 / a0
    qa, qb, qc = tau * gt * gt, 2.0 * tau * c * k * gt - c * c, tau * c * c * k * k
    if qa == 0.0:
        return 1.0 / (2.0 * np.pi * (-qc / qb))
    disc = qb * qb - 4.0 * qa * qc
    if disc < 0.0 or tau <= 0.0:
        raise MeasureError(f"no OTA pole gives a lag of {tau * 1e9:.3g} ns with C {c:.3g} F and gt {gt:.3g} S")
    u = (-qb - np.sqrt(disc)) / (2.0 * qa)
    return float(1.0 / (2.0 * np.pi * u))
