"""pulse: the level each bridge node holds in its one-slot pulse, the dead times, the rail excursions."""

import numpy as np

from meas.common import MeasureError, figure, main, read_wrdata, run_dir
from meas.signal import crossings

SLOT = 31.25e-9
SAMPLE = 8 * SLOT
HOLD = 5e-9          # s, the running-minimum window of the held level
GRID = 5e-12         # s, the uniform grid that the running minimum is taken on
KNEE = 0.4           # V beyond a rail from which a g5v0d10v5 body diode is taken to conduct
GAP = 5e-9           # s, excursions closer than this belong to one edge
VECTORS = ["pat_p", "pat_n", "out_p", "out_n", "pvdd_chip", "pvss_chip", "pvdd_nom", "i_pvdd",
           "gp_p", "gn_p", "gp_n", "gn_n",
           "ls_in_p", "ls_out_p", "ls_in_n", "ls_out_n", "il_p", "il_n"]


def high_pulses(t, v, level):
    """High pulses of v through level: (t_rise, t_fall) for each upward crossing and the first
    downward crossing after it; a pulse still high at the end of the record is left out."""
    falls = crossings(t, v, level, rising=False)
    pulses = []
    for rise in crossings(t, v, level, rising=True):
        later = falls[falls > rise]
        if later.size:
            pulses.append((float(rise), float(later[0])))
    return pulses


def one_slot_pulse(t, pattern, slot=SLOT):
    """The pattern's one high pulse whose width at half its peak lies within 0.5 to 1.5 slots,
    as (t_rise, t_fall); none or more than one is an error."""
    level = 0.5 * float(np.max(pattern))
    if level <= 0:
        raise MeasureError("the pattern never goes high")
    found = [p for p in high_pulses(t, pattern, level) if 0.5 * slot <= p[1] - p[0] <= 1.5 * slot]
    if len(found) != 1:
        raise MeasureError(f"the pattern holds {len(found)} one-slot pulses, not 1")
    return found[0]


def window(t, start, stop):
    """Boolean mask of the samples with start <= t <= stop; an empty window is an error."""
    mask = (t >= start) & (t <= stop)
    if not np.any(mask):
        raise MeasureError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return mask


def held_pct(t, node, pvdd, start, stop, hold=HOLD, grid=GRID):
    """Level that the node holds over start..stop, as a share of PVDD: 100 * max over u of
    min(node over [u, u + hold]) / pvdd, for every u with [u, u + hold] inside start..stop.
    The node is interpolated linearly onto a uniform grid first, so an uneven time step carries
    no weight; a spike shorter than hold cannot raise the figure."""
    if stop - start < hold:
        raise MeasureError(f"a window of {1e9 * (stop - start):.3g} ns is shorter than the {1e9 * hold:.3g} ns hold")
    window(t, start, stop)
    u = np.arange(start, stop + 0.5 * grid, grid)
    y = np.interp(u, t, node)
    n = int(round(hold / grid)) + 1
    running_min = np.lib.stride_tricks.sliding_window_view(y, n).min(axis=1)
    return 100.0 * float(np.max(running_min)) / pvdd


def rail_excursions(t, node, pvdd_chip, pvss_chip, start):
    """Highest excursion of the node above the chip's PVDD and below its PVSS from start on:
    (max(node - pvdd_chip), max(pvss_chip - node)), in V; negative if it never reaches a rail."""
    mask = window(t, start, t[-1])
    return (float(np.max((node - pvdd_chip)[mask])), float(np.max((pvss_chip - node)[mask])))


def rail_deviation(t, pvdd_chip, pvss_chip, pvdd, start):
    """max |pvdd_chip - pvss_chip - pvdd| from start on, in V."""
    mask = window(t, start, t[-1])
    return float(np.max(np.abs((pvdd_chip - pvss_chip)[mask] - pvdd)))


def diode_charges(t, node, i_l, pvdd_chip, pvss_chip, knee=KNEE, gap=GAP):
    """Body-diode charge of each edge, in C: the inductor current integrated, |integral i_l dt|
    (trapezoids), over each span in which the node lies more than knee beyond a chip rail
    (above PVDD + knee or below PVSS - knee); spans closer than gap belong to one edge. An
    estimate: with both switches off the inductor current flows through a diode once the node is
    clamped, and charges the node's capacitance on the way there (that part is left out below
    the knee and counted above it)."""
    t, node, i_l = (np.asarray(a, float) for a in (t, node, i_l))
    beyond = (node > pvdd_chip + knee) | (node < pvss_chip - knee)
    charges, span = [], None
    idx = np.nonzero(beyond)[0]
    for i in idx:
        if span is not None and t[i] - t[span[1]] <= gap:
            span[1] = i
            continue
        if span is not None:
            charges.append(span)
        span = [i, i]
    if span is not None:
        charges.append(span)
    out = []
    for a, b in charges:
        lo, hi = max(a - 1, 0), min(b + 1, len(t) - 1)
        seg = slice(lo, hi + 1)
        weight = beyond[seg].astype(float)
        f = np.abs(i_l[seg]) * weight
        out.append(float(np.sum(0.5 * (f[1:] + f[:-1]) * np.diff(t[seg]))))
    return out


def pulse_width(t, node, level, start, stop):
    """Width of the node's first high pulse through level that starts within start..stop:
    t_fall - t_rise by interpolated crossings."""
    mask = window(t, start, stop)
    pulses = high_pulses(t[mask], node[mask], level)
    if not pulses:
        raise MeasureError(f"the bridge node has no pulse through {level:.3g} V in its window")
    return pulses[0][1] - pulses[0][0]


def turn_on_dead_times(t, on_drive, other_drive, level):
    """Dead time before each turn-on of one switch, at t_on, an upward crossing of on_drive
    through level. If the other drive is below level at t_on: t_on - t_off, t_off being the other
    drive's last downward crossing through level before t_on (positive). If it is above level,
    both switches are on together: minus the time both stay above level,
    -(min(next downward crossing of either drive) - t_on), or to the run's end (negative).
    A turn-on with the other switch never on before it (no t_off) has no edge to time against
    and is left out."""
    t = np.asarray(t, dtype=float)
    on_downs = crossings(t, on_drive, level, rising=False)
    other_downs = crossings(t, other_drive, level, rising=False)
    dead = []
    for t_on in crossings(t, on_drive, level, rising=True):
        if np.interp(t_on, t, other_drive) >= level:
            ends = np.concatenate([on_downs[on_downs > t_on], other_downs[other_downs > t_on], [t[-1]]])
            dead.append(-float(np.min(ends) - t_on))
            continue
        before = other_downs[other_downs <= t_on]
        if before.size:
            dead.append(float(t_on - before[-1]))
    return dead


def leg_dead_times(t, gp, gn, pvdd_chip, pvss_chip, level):
    """Dead times of one leg at every edge, both ways: gate drive of the PMOS is PVDD - Vgp,
    of the NMOS Vgn - PVSS; each switch's turn-on is timed against the other's turn-off."""
    drive_p = pvdd_chip - gp
    drive_n = gn - pvss_chip
    return (turn_on_dead_times(t, drive_p, drive_n, level)
            + turn_on_dead_times(t, drive_n, drive_p, level))


def delays(t, a, a_level, b, b_level, rising):
    """Delay from each crossing of a through a_level (rising or falling) to the first crossing
    of b through b_level in the same direction after it: t_b - t_a."""
    tb = crossings(t, b, b_level, rising)
    out = []
    for ta in crossings(t, a, a_level, rising):
        later = tb[tb > ta]
        if later.size:
            out.append(float(later[0] - ta))
    return out


def skew(t, a, a_level, b, b_level):
    """Rise delay less fall delay of a stage from a to b: mean(rise delays) - mean(fall delays);
    a stage with no edge either way is an error."""
    rise = delays(t, a, a_level, b, b_level, rising=True)
    fall = delays(t, a, a_level, b, b_level, rising=False)
    if not rise or not fall:
        raise MeasureError(f"{len(rise)} rising and {len(fall)} falling edges through the stage")
    return float(np.mean(rise) - np.mean(fall))


def worst(values):
    """The value of largest magnitude (the first of equals)."""
    return max(values, key=abs)


def idle_power_mw(t, pvdd, i_pvdd, start, stop):
    """Mean PVDD power in mW over start..stop: 1e3 * integral(pvdd * i dt) / (stop - start),
    by the trapezoid rule."""
    mask = window(t, start, stop)
    p = pvdd[mask] * i_pvdd[mask]
    tm = t[mask]
    return 1e3 * float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(tm))) / (tm[-1] - tm[0])


def measure(path=None):
    """Print the pulse bench's figures from pulse.dat: peak_pct and pw_p_ns (OUTP), peak_pct and pw_n_ns
    (OUTN), dead_ns, dead_max_ns, ls_skew_ns, pvdd_idle_mw, overshoot_v and undershoot_v of each node,
    diode_pc, rail_dev_v."""
    d = read_wrdata(path or run_dir() / "pulse.dat", VECTORS)
    t = d["scale"]
    pvdd = float(np.mean(d["pvdd_nom"]))
    if pvdd <= 0:
        raise MeasureError(f"PVDD is {pvdd} V")
    level = 0.1 * pvdd
    dead = []
    for leg in ("p", "n"):
        times = leg_dead_times(t, d["gp_" + leg], d["gn_" + leg], d["pvdd_chip"], d["pvss_chip"], level)
        if len(times) < 4:
            raise MeasureError(f"leg {leg}: {len(times)} switch edges, too few for a dead time")
        dead += times
    for leg in ("p", "n"):
        rise, fall = one_slot_pulse(t, d["pat_" + leg])
        node = d["out_" + leg]
        figure("peak_pct", held_pct(t, node, pvdd, rise, fall + SLOT))
        figure(f"pw_{leg}_ns", 1e9 * pulse_width(t, node, 0.5 * pvdd, rise, fall + SLOT))
    figure("dead_ns", 1e9 * min(dead))
    figure("dead_max_ns", 1e9 * max(dead))
    skews = [skew(t, d["ls_in_" + leg], 0.5 * float(np.max(d["ls_in_" + leg])),
                  d["ls_out_" + leg], 0.5 * pvdd) for leg in ("p", "n")]
    figure("ls_skew_ns", 1e9 * worst(skews))
    start = crossings(t, d["pat_p"], 0.5 * float(np.max(d["pat_p"])), rising=True)
    if not start.size:
        raise MeasureError("the OUTP pattern never starts")
    figure("pvdd_idle_mw", idle_power_mw(t, d["pvdd_nom"], d["i_pvdd"],
                                         start[0] + 2 * SAMPLE, start[0] + 6 * SAMPLE))
    charges = []
    for leg in ("p", "n"):
        over, under = rail_excursions(t, d["out_" + leg], d["pvdd_chip"], d["pvss_chip"], start[0])
        figure("overshoot_v", over)
        figure("undershoot_v", under)
        charges += diode_charges(t, d["out_" + leg], d["il_" + leg], d["pvdd_chip"], d["pvss_chip"])
    figure("diode_pc", 1e12 * max(charges, default=0.0))
    figure("rail_dev_v", rail_deviation(t, d["pvdd_chip"], d["pvss_chip"], pvdd, start[0]))


if __name__ == "__main__":
    main(measure)
