"""decisions: each decision of a whole-channel record against the comparator's own input.

A diagnosis, not a bench figure: it tells a time step too coarse for the latches' regeneration from
the circuit's own trip-point errors (notes/channel-sim-speed.md).
"""

import sys

import numpy as np

from .common import MeasureError, main, read_wrdata
from .signal import strobe_edges, value_at

LEAD = 0.5e-9     # s before the strobe's half-level crossing: the inputs as the latch starts
DECIDE = 14e-9    # s after it: the decision, as meas/dcgain.py reads the codes
BINS_MV = (10, 25, 50, 100)
NAMES = ["clkc", "bp", "bn"] + [f"t{j}" for j in range(8)] + [f"dq{i}" for i in range(8)]


def wrong_margins(data, start=0.0, lead=LEAD, decide=DECIDE):
    """(times, comparator, m) of every decision after `start`, m in volts: m > 0 is a decision on the
    wrong side of the comparator's own threshold by m. Comparator i sees BP - BN against Ti - T(7-i),
    both read `lead` before the strobe's half-level crossing; its decision is DQi read `decide` after:
    m = -(BP - BN - (Ti - T(7-i))) (2 DQi - 1)."""
    t = data["scale"]
    edges, _ = strobe_edges(t, data["clkc"])
    edges = edges[(edges - lead >= t[0]) & (edges + decide <= t[-1]) & (edges >= start)]
    if edges.size == 0:
        raise MeasureError(f"no strobe edge after {start * 1e6:.2f} us with its decision in the record")
    level = 0.5 * float(np.max(data["clkc"]))
    bus = value_at(t, data["bp"] - data["bn"], edges - lead)
    found = []
    for i in range(8):
        threshold = value_at(t, data[f"t{i}"] - data[f"t{7 - i}"], edges - lead)
        high = value_at(t, data[f"dq{i}"], edges + decide) > level
        margin = -(bus - threshold) * np.where(high, 1.0, -1.0)
        found += [(float(e), i, float(m)) for e, m in zip(edges, margin)]
    return found


def common_mode_gap(data, start=0.0, lead=LEAD):
    """(BP + BN)/2 minus the mean of the eight taps, in volts, LEAD before each strobe edge after
    `start` whose inputs lie in the record."""
    t = data["scale"]
    edges, _ = strobe_edges(t, data["clkc"])
    edges = edges[(edges - lead >= t[0]) & (edges >= start)]
    if edges.size == 0:
        raise MeasureError(f"no strobe edge after {start * 1e6:.2f} us in the record")
    taps = sum(data[f"t{j}"] for j in range(8)) / 8
    return value_at(t, 0.5 * (data["bp"] + data["bn"]) - taps, edges - lead)


def count_wrong(found, bins_mv=BINS_MV):
    """Counts of decisions wrong by bins_mv[k]..bins_mv[k+1] mV (the last bin open), and by comparator
    (those wrong by more than bins_mv[0])."""
    edges = [b * 1e-3 for b in bins_mv] + [np.inf]
    by_bin = [sum(1 for _, _, m in found if lo <= m < hi) for lo, hi in zip(edges[:-1], edges[1:])]
    by_comparator = [sum(1 for _, i, m in found if i == k and m >= edges[0]) for k in range(8)]
    return by_bin, by_comparator


def run():
    """python3 -m meas.decisions RECORD [START_US]: print the counts of wrong decisions by bin and by
    comparator after START_US (default 4), then the common-mode gap's mean, least and greatest value."""
    if len(sys.argv) not in (2, 3):
        raise MeasureError("usage: python3 -m meas.decisions RECORD [START_US]")
    start = float(sys.argv[2]) * 1e-6 if len(sys.argv) == 3 else 4e-6
    data = read_wrdata(sys.argv[1], NAMES)
    found = wrong_margins(data, start)
    by_bin, by_comparator = count_wrong(found)
    strobes = len(found) // 8
    labels = [f"{lo}-{hi} mV" for lo, hi in zip(BINS_MV[:-1], BINS_MV[1:])] + [f"over {BINS_MV[-1]} mV"]
    print(f"{strobes} strobes after {start * 1e6:g} us; decisions wrong by "
          + ", ".join(f"{label}: {n}" for label, n in zip(labels, by_bin))
          + "; by comparator 0..7: " + " ".join(str(n) for n in by_comparator))
    gap = 1e3 * common_mode_gap(data, start)
    print(f"bus common mode minus the taps' at the strobes: mean {gap.mean():.1f} mV, "
          f"least {gap.min():.1f} mV, greatest {gap.max():.1f} mV")


if __name__ == "__main__":
    main(run)
