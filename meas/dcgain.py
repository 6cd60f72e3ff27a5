"""dcgain: closed-loop DC gain of the channel against the resistor ratio of 3."""

from pathlib import Path

import numpy as np

from .common import MeasureError, figure, log_figures, read_wrdata
from .signal import sample_window, segments, strobe_edges, switching_start, value_at, window_mean

RATIO = 3.0          # Rfb1/Rin, the gain the resistors set
RFB1_UNITS = 3       # Rfb1 is 3 units of Rin's geometry in series (spice/loop_filter.spice)
RFB1_NOMINAL = 60e3  # ohm, the design value (for comparisons only: the bench uses the corner's)
C1_NOMINAL = 30e-12  # F per side, the design value
SETTLE = 5e-6        # s, after the input step and after switching starts
SAMPLES = 40         # samples in the averaging window
DECIDE = 14e-9       # s after the strobe edge when the comparators' decisions are read (capture at 15.6 ns)


def read_rc(path, units=RFB1_UNITS):
    """(Rfb1, C1) from the log of benches/rcunit.sp: Rfb1 = units * r_unit_ohm, C1 = c1_f.
    A missing file or figure, or a value more than a factor of 2 from the design value, fails."""
    found = log_figures(path, ("r_unit_ohm", "c1_f"))
    rfb1, c1 = units * found["r_unit_ohm"], found["c1_f"]
    for name, value, nominal in (("Rfb1", rfb1, RFB1_NOMINAL), ("C1", c1, C1_NOMINAL)):
        if not 0.5 < value / nominal < 2.0:
            raise MeasureError(f"{path}: {name} = {value:.4g} is not within a factor of 2 of {nominal:.4g}")
    return rfb1, c1


def corrected_mean(t, vbr, x1, t0, t1, rfb1, c1):
    """mean(Vbr) over [t0, t1] plus Rfb1 C1 (X1(t1) - X1(t0)) / (t1 - t0): INT1 obeys
    C1 dX1/dt = Vin/Rin - Vbr/Rfb1 (differential), so this is (Rfb1/Rin) Vin. With t0 and t1 strobes
    of the same sample parity the carrier ripple drops out of dX1."""
    dx1 = float(value_at(t, x1, t1)[0] - value_at(t, x1, t0)[0])
    return window_mean(t, vbr, t0, t1) + rfb1 * c1 * dx1 / (t1 - t0)


def gain_error_pct(vbr_corrected, vin, ratio=RATIO):
    """100 (Vbr / Vin / ratio - 1)."""
    if vin == 0:
        raise MeasureError("a DC gain needs a non-zero input")
    return 100.0 * (vbr_corrected / vin / ratio - 1.0)


def codes_at(t, bits, strobes, level, decide=DECIDE):
    """Thermometer count of the comparator outputs read `decide` after each strobe edge."""
    when = np.asarray(strobes) + decide
    when = when[when <= t[-1]]
    return np.sum([value_at(t, b, when) > level for b in bits], axis=0)


def measure_dc(data, rfb1, c1, settle=SETTLE, samples=SAMPLES, min_input=0.1):
    """Figures of each DC input segment, in the order of the run, corrected with rfb1 * c1: list of dicts.
    The window is `samples` whole samples, strobe edge to strobe edge, from `settle` after both the
    segment's start and switching's start; segments under min_input are left out."""
    t, vin, vbr, x1, x2, clkc = (data[k] for k in ("scale", "vin", "vbr", "x1", "x2", "clkc"))
    bits = [data[f"dq{i}"] for i in range(8)]
    strobes, level = strobe_edges(t, clkc)
    start = switching_start(t, vbr)
    found = []
    for seg_start, seg_end, value in segments(t, vin):
        if abs(value) < min_input:
            continue
        t0, t1 = sample_window(strobes, max(seg_start, start) + settle, samples)
        if t1 > seg_end:
            raise MeasureError(f"the window {t0*1e6:.2f}..{t1*1e6:.2f} us outruns the input segment ending {seg_end*1e6:.2f} us")
        vcorr = corrected_mean(t, vbr, x1, t0, t1, rfb1, c1)
        inside = (t >= t0) & (t <= t1)
        codes = codes_at(t, bits, strobes[(strobes >= t0) & (strobes < t1)], level)
        found.append({"vin": value, "bridge": window_mean(t, vbr, t0, t1), "corrected": vcorr,
                      "err_pct": gain_error_pct(vcorr, value), "x1_peak": float(np.max(np.abs(x1[inside]))),
                      "x2_peak": float(np.max(np.abs(x2[inside]))), "code_min": int(codes.min()), "code_max": int(codes.max())})
    if not found:
        raise MeasureError("no DC input segment of the run was long and large enough")
    return found


NAMES = ["vin", "vbr", "x1", "x2", "clkc"] + [f"dq{i}" for i in range(8)]


def measure_file(path, rfb1, c1):
    """The figures of one run's wrdata file (one DC input), corrected with rfb1 * c1."""
    return measure_dc(read_wrdata(path, NAMES), rfb1, c1)


def report(runs, rfb1, c1):
    """Print the figures of runs (each a list of segments), gain_err_pct in the runs' order, and the
    Rfb1 and C1 of the correction."""
    found = [seg for segs in runs for seg in segs]
    for seg in found:
        print(f"input {seg['vin']:+.3f} V: bridge mean {seg['bridge']:+.5f} V, corrected {seg['corrected']:+.5f} V, "
              f"codes {seg['code_min']}..{seg['code_max']}, X1 peak {seg['x1_peak']:.3f} V, X2 peak {seg['x2_peak']:.3f} V")
    for seg in found:
        figure("gain_err_pct", seg["err_pct"])
    figure("x1_peak_v", max(seg["x1_peak"] for seg in found))
    figure("x2_peak_v", max(seg["x2_peak"] for seg in found))
    figure("code_min", min(seg["code_min"] for seg in found))
    figure("code_max", max(seg["code_max"] for seg in found))
    figure("rfb1_kohm", rfb1 / 1e3)
    figure("c1_pf", c1 / 1e-12)

