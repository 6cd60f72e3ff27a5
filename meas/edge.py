"""edge: one rising and one falling edge of one half bridge, with meas/pulse.py's functions."""

import numpy as np

from meas.common import MeasureError, figure, main, read_wrdata, run_dir
from meas.pulse import SLOT, diode_charges, held_pct, one_slot_pulse, rail_excursions, turn_on_dead_times

VECTORS = ["pat", "out", "pvdd_chip", "pvss_chip", "pvdd_nom", "gp", "gn", "il"]


def one_dead_time(t, on_drive, other_drive, level):
    """The dead time of the one turn-on of a switch in the record (turn_on_dead_times of
    meas/pulse.py); none or more than one is an error."""
    dead = turn_on_dead_times(t, on_drive, other_drive, level)
    if len(dead) != 1:
        raise MeasureError(f"{len(dead)} timed turn-ons of the switch, not 1")
    return dead[0]


def span(t, start, stop):
    """Index slice of the samples with start <= t <= stop; fewer than two samples is an error."""
    first, last = np.searchsorted(t, start, "left"), np.searchsorted(t, stop, "right")
    if last - first < 2:
        raise MeasureError(f"fewer than two samples between {start:.4g} s and {stop:.4g} s")
    return slice(first, last)


def edge_excursions(t, node, pvdd_chip, pvss_chip, start, stop):
    """(above PVDD, below PVSS) of the node over start..stop: rail_excursions of meas/pulse.py on
    that span, in V."""
    s = span(t, start, stop)
    return rail_excursions(t[s], node[s], pvdd_chip[s], pvss_chip[s], start)


def edge_diode_charge(t, node, i_l, pvdd_chip, pvss_chip, start, stop):
    """Body-diode charge over start..stop: the sum of diode_charges of meas/pulse.py on that span,
    in C (zero if the node never passes a rail by the knee)."""
    s = span(t, start, stop)
    return float(sum(diode_charges(t[s], node[s], i_l[s], pvdd_chip[s], pvss_chip[s])))


def measure(path=None):
    """Print the edge bench's figures from edge.dat: dead_rise_ns, dead_fall_ns, held_pct, over_rise_v,
    under_rise_v, diode_rise_pc, over_fall_v, under_fall_v, diode_fall_pc, il_rise_ma, il_fall_ma."""
    d = read_wrdata(path or run_dir() / "edge.dat", VECTORS)
    t = d["scale"]
    pvdd = float(np.mean(d["pvdd_nom"]))
    if pvdd <= 0:
        raise MeasureError(f"PVDD is {pvdd} V")
    level = 0.1 * pvdd
    drive_p = d["pvdd_chip"] - d["gp"]
    drive_n = d["gn"] - d["pvss_chip"]
    rise, fall = one_slot_pulse(t, d["pat"])
    figure("dead_rise_ns", 1e9 * one_dead_time(t, drive_p, drive_n, level))
    figure("dead_fall_ns", 1e9 * one_dead_time(t, drive_n, drive_p, level))
    figure("held_pct", held_pct(t, d["out"], pvdd, rise, fall + SLOT))
    rails = (d["pvdd_chip"], d["pvss_chip"])
    for name, start, stop in (("rise", rise, fall), ("fall", fall, t[-1])):
        over, under = edge_excursions(t, d["out"], *rails, start, stop)
        figure(f"over_{name}_v", over)
        figure(f"under_{name}_v", under)
        figure(f"diode_{name}_pc", 1e12 * edge_diode_charge(t, d["out"], d["il"], *rails, start, stop))
    figure("il_rise_ma", 1e3 * float(np.interp(rise, t, d["il"])))
    figure("il_fall_ma", 1e3 * float(np.interp(fall, t, d["il"])))


if __name__ == "__main__":
    main(measure)
