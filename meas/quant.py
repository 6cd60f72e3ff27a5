"""quant: each comparator's offset against its own ladder taps, and thermometer bubbles."""

import numpy as np

from meas.common import MeasureError, figure, main, read_wrdata, run_dir

TAPS = [f"v(xq.t{j})" for j in range(8)]
BITS = [f"v(d{i})" for i in range(8)]
INPUTS = ["v(clkc)", "v(xq.bp)", "v(xq.bn)"]

# samples before a strobe's 50% crossing at which the inputs and the previous decision are read:
# 2 grid points (2 to 4 ns at 16 points a 31.25 ns period), clear of the edge and its kickback
LEAD = 2


def strobe_edges(clk):
    """Indices k of the rising strobe edges: clk[k-1] < h <= clk[k], h = (max(clk) + min(clk)) / 2.

    Raises MeasureError if the strobe does not swing (less than 0.5 V) or has fewer than 3 edges.
    """
    clk = np.asarray(clk, dtype=float)
    low, high = float(np.min(clk)), float(np.max(clk))
    if high - low < 0.5:
        raise MeasureError(f"the strobe swings {high - low:.3g} V only")
    half = (high + low) / 2
    edges = np.nonzero((clk[:-1] < half) & (clk[1:] >= half))[0] + 1
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} strobe edges; a ramp needs many")
    return edges


def read_points(edges, lead=LEAD):
    """Sample indices edges - lead: where each strobe's inputs are read, just before its edge.

    Raises MeasureError if the first edge comes before the lead.
    """
    points = np.asarray(edges) - lead
    if points[0] < 0:
        raise MeasureError("the first strobe edge comes before the data start")
    return points


def decisions(bits, edges, threshold, lead=LEAD):
    """Decision of each strobe n but the last: bits read lead samples before strobe n+1, > threshold.

    bits is (samples, 8); returns a (strobes - 1, 8) array of 0/1.
    """
    bits = np.asarray(bits, dtype=float)
    at = read_points(edges[1:], lead)
    return (bits[at, :] > threshold).astype(int)


def bubbles(code_bits):
    """Number of decisions whose thermometer code is not monotonic: some D_i = 0 below a D_(i+1) = 1.

    code_bits is (decisions, 8), bit i in column i; a thermometer code is 1..1 0..0 from bit 0 up.
    """
    code_bits = np.asarray(code_bits, dtype=int)
    if code_bits.ndim != 2 or code_bits.shape[1] < 2:
        raise MeasureError(f"thermometer bits of shape {code_bits.shape}")
    inverted = code_bits[:, :-1] < code_bits[:, 1:]
    return int(np.count_nonzero(np.any(inverted, axis=1)))


def trip_offset(vin, vref, bit):
    """Input-referred offset of one comparator from a rising ramp: (vin - vref) at the trip.

    vin: the input differential INP-INN at each decision's strobe; vref: its taps' differential
    (REFP-REFN) at the same instants; bit: its decisions (0/1). The trip lies between the last
    strobe deciding 0 and the first deciding 1 (n1 - 1, n1); the offset is the mean of
    (vin - vref) at those two strobes, i.e. linear interpolation to the midpoint. Positive means the
    comparator trips above its taps. Raises MeasureError when the bit never changes, or changes more
    than once (it chatters, or the ramp is not rising).
    """
    vin = np.asarray(vin, dtype=float)
    vref = np.asarray(vref, dtype=float)
    bit = np.asarray(bit, dtype=int)
    if not (len(vin) == len(vref) == len(bit)) or len(bit) < 2:
        raise MeasureError("inputs, taps and decisions of unequal or too short lengths")
    changes = np.nonzero(np.diff(bit) != 0)[0]
    if len(changes) == 0:
        raise MeasureError(f"the decision stays {bit[0]} over the whole ramp: no trip point")
    if len(changes) > 1 or bit[changes[0]] != 0:
        raise MeasureError(f"the decision changes {len(changes)} times, first from {bit[changes[0]]}: "
                           "not one rise from 0 to 1")
    n0 = changes[0]
    if not vin[n0 + 1] > vin[n0]:
        raise MeasureError("the input does not rise across the trip")
    return float(((vin[n0] - vref[n0]) + (vin[n0 + 1] - vref[n0 + 1])) / 2)


def measure():
    """Read quant.dat from the run folder (CLKC, the bus BP, BN, taps T0..T7, bits D0..D7); print
    offset_mv for comparators 0..7, then bubbles. Comparator i compares BP - BN with Ti - T(7-i)."""
    data = read_wrdata(run_dir() / "quant.dat", INPUTS + TAPS + BITS)
    clk = data["v(clkc)"]
    edges = strobe_edges(clk)
    threshold = (float(np.max(clk)) + float(np.min(clk))) / 2
    bits = np.column_stack([data[name] for name in BITS])
    code_bits = decisions(bits, edges, threshold)
    at = read_points(edges[:-1])
    vin = (data["v(xq.bp)"] - data["v(xq.bn)"])[at]
    offsets = []
    for i in range(8):
        vref = (data[TAPS[i]] - data[TAPS[7 - i]])[at]
        offset = trip_offset(vin, vref, code_bits[:, i])
        offsets.append(offset)
        n1 = int(np.argmax(code_bits[:, i]))
        trip = (vin[n1 - 1] + vin[n1]) / 2
        taps = (vref[n1 - 1] + vref[n1]) / 2
        print(f"comparator {i}: trips at {1e3 * trip:.2f} mV differential, its taps at {1e3 * taps:.2f} mV")
    for offset in offsets:
        figure("offset_mv", 1e3 * offset)
    figure("bubbles", bubbles(code_bits))


if __name__ == "__main__":
    main(measure)
