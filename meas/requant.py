"""requant: the model's quantizer on a transistor record's own X2, a diagnosis.

Usage: python3 -m meas.requant RECORD PARAMS [START_US] (RECORD a whole-channel dcgain.txt, PARAMS its
corner's model.params).
"""

import sys
from pathlib import Path

import numpy as np

from .common import MeasureError, main, read_wrdata
from .dcgain import NAMES, codes_at
from .signal import strobe_edges, switching_start


def lag(t, x, tau):
    """x through tau dy/dt = x - y, y(t0) = x(t0), exact for x linear between samples:
    y(t + h) = x(t) + k (h - tau) + (y(t) - x(t) + k tau) exp(-h/tau), k = (x(t+h) - x(t))/h."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    if tau <= 0:
        raise MeasureError(f"a lag of {tau:.3g} s")
    y = np.empty_like(x)
    y[0] = x[0]
    h = np.diff(t)
    k = np.diff(x) / np.where(h > 0, h, 1.0)
    e = np.exp(-h / tau)
    for i in range(1, len(x)):
        y[i] = x[i - 1] + k[i - 1] * (h[i - 1] - tau) + (y[i - 1] - x[i - 1] + k[i - 1] * tau) * e[i - 1]
    return y


def model_codes(t, x2, strobes, tbus, tcmp, thresholds):
    """The count of thresholds below the lagged bus at each strobe + tcmp."""
    bus = np.interp(np.asarray(strobes) + tcmp, t, lag(t, x2, tbus))
    return np.sum(bus[:, None] > np.asarray(thresholds)[None, :], axis=1), bus


def read_params(path):
    """tbus_s, tcmp_s and the eight thresholds from a model parameter file (key = value lines)."""
    found = {}
    for line in Path(path).read_text().split("\n"):
        if "=" in line and not line.lstrip().startswith("#"):
            key, value = (part.strip() for part in line.split("=", 1))
            try:
                found[key] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: {key} = {value!r} is not a number") from None
    keys = ["tbus_s", "tcmp_s"] + [f"thr{i}_v" for i in range(8)]
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found["tbus_s"], found["tcmp_s"], [found[f"thr{i}_v"] for i in range(8)]


def compare(data, tbus, tcmp, thresholds, start):
    """(strobes, transistor codes, model codes, bus at each decision) from `start` after switching."""
    t = data["scale"]
    strobes, level = strobe_edges(t, data["clkc"])
    begin = switching_start(t, data["vbr"]) + start
    strobes = strobes[(strobes >= begin) & (strobes + max(tcmp, 20e-9) <= t[-1])]
    if strobes.size == 0:
        raise MeasureError(f"no strobe from {start * 1e6:.2f} us after switching starts")
    tr = codes_at(t, [data[f"dq{i}"] for i in range(8)], strobes, level)
    md, bus = model_codes(t, data["x2"], strobes, tbus, tcmp, thresholds)
    return strobes, tr, md, bus


def run():
    """Print the strobes compared, the count whose codes differ and each difference with the bus's
    margin to its nearest threshold."""
    if len(sys.argv) not in (3, 4):
        raise MeasureError("usage: python3 -m meas.requant RECORD PARAMS [START_US]")
    start = float(sys.argv[3]) * 1e-6 if len(sys.argv) == 4 else 1e-6
    tbus, tcmp, thresholds = read_params(sys.argv[2])
    strobes, tr, md, bus = compare(read_wrdata(sys.argv[1], NAMES), tbus, tcmp, thresholds, start)
    differ = np.flatnonzero(tr != md)
    print(f"requant: tbus {tbus * 1e9:.2f} ns, tcmp {tcmp * 1e9:.2f} ns: {len(differ)} of {len(strobes)} decisions differ")
    for i in differ:
        margin = np.min(np.abs(bus[i] - np.asarray(thresholds)))
        print(f"  strobe {strobes[i] * 1e6:.4f} us: transistors {tr[i]}, model {md[i]}, bus {margin * 1e3:.1f} mV from a threshold")


if __name__ == "__main__":
    main(run)
