"""Tests of meas/pulse.py: known-answer edges, a swapped edge, an overlap, worst-picking in both
orders, and missing or garbled input that must fail."""

import numpy as np
import pytest

from meas import pulse
from meas.common import MeasureError

NS = 1e-9


def ramp(t, t0, t1, v0, v1):
    """A piecewise-linear step from v0 (before t0) to v1 (after t1)."""
    return v0 + (v1 - v0) * np.clip((t - t0) / (t1 - t0), 0.0, 1.0)


def gates(t, times, pvdd, gap_ns, rise_ns=0.5):
    """Gate voltages of a leg that goes high at times[0], low at times[1], high at times[2]...:
    at each edge the on switch's gate ramps off over rise_ns from the edge, and the other's ramps
    on over rise_ns from gap_ns after the first ramp ends (a negative gap overlaps them).
    The 10% to 10% dead time is then gap_ns + 0.2 * rise_ns."""
    gp = np.full_like(t, pvdd)       # PMOS gate (pvdd = off); the leg starts low
    gn = np.full_like(t, pvdd)       # NMOS gate (pvdd = on)
    r = rise_ns * NS
    for k, a in enumerate(times):
        c = a + r + gap_ns * NS
        mask = t >= min(a, c)
        if k % 2 == 0:   # going high: NMOS off from a, PMOS on from c
            gn = np.where(mask, ramp(t, a, a + r, pvdd, 0.0), gn)
            gp = np.where(mask, ramp(t, c, c + r, pvdd, 0.0), gp)
        else:            # going low: PMOS off from a, NMOS on from c
            gp = np.where(mask, ramp(t, a, a + r, 0.0, pvdd), gp)
            gn = np.where(mask, ramp(t, c, c + r, 0.0, pvdd), gn)
    return gp, gn


T = np.linspace(0, 200 * NS, 200001)


def test_crossings_known_answer():
    v = ramp(T, 10 * NS, 20 * NS, 0.0, 2.0)
    assert pulse.crossings(T, v, 0.5, rising=True) == pytest.approx([12.5 * NS], abs=1e-12)
    assert pulse.crossings(T, v, 0.5, rising=False).size == 0
    assert pulse.crossings(T, 2.0 - v, 0.5, rising=False) == pytest.approx([17.5 * NS], abs=1e-12)


def test_dead_time_known_answer():
    """A 2 ns gap between 0.5 ns ramps: 10% to 10% is 2 + 0.05 + 0.05 = 2.1 ns at each edge."""
    gp, gn = gates(T, [20 * NS, 60 * NS, 100 * NS, 140 * NS], 3.0, 2.0)
    vdd, vss = np.full_like(T, 3.0), np.zeros_like(T)
    dead = pulse.leg_dead_times(T, gp, gn, vdd, vss, 0.3)
    assert len(dead) == 4
    assert np.allclose(dead, 2.1 * NS, atol=2e-12)


def test_dead_time_uses_gate_drive_not_gate_voltage():
    """Swapped edge: the PMOS gate taken as drive without PVDD - Vg would read the wrong way."""
    gp, gn = gates(T, [20 * NS, 60 * NS], 3.0, 2.0)
    vdd, vss = np.full_like(T, 3.0), np.zeros_like(T)
    right = pulse.leg_dead_times(T, gp, gn, vdd, vss, 0.3)
    swapped = pulse.turn_on_dead_times(T, gp, gn, 0.3) + pulse.turn_on_dead_times(T, gn, gp, 0.3)
    assert min(right) == pytest.approx(2.1 * NS, abs=2e-12)
    assert min(swapped) < 0


def test_overlap_is_negative():
    """The other switch starts turning on 1 ns before the first starts turning off: both drives
    are above 10% for 1.4 ns, and the measure must come out as -1.4 ns."""
    gp, gn = gates(T, [20 * NS, 60 * NS], 3.0, -1.5)
    vdd, vss = np.full_like(T, 3.0), np.zeros_like(T)
    dead = pulse.leg_dead_times(T, gp, gn, vdd, vss, 0.3)
    # off ramp a..a+0.5 crosses 10% at a+0.45; on ramp starts at a+0.5-1.5 = a-1.0, crosses at a-0.95
    assert min(dead) == pytest.approx(-1.4 * NS, abs=2e-12)


def test_glitch_of_off_gate_counts_as_overlap():
    """A kick that lifts the off PMOS's drive over 10% for 0.3 ns while the NMOS is on."""
    gp, gn = gates(T, [20 * NS, 60 * NS], 3.0, 2.0)
    kick = np.where((T > 80 * NS) & (T < 80.3 * NS), 1.0, 0.0)
    vdd, vss = np.full_like(T, 3.0), np.zeros_like(T)
    dead = pulse.leg_dead_times(T, gp - kick, gn, vdd, vss, 0.3)
    assert min(dead) == pytest.approx(-0.3 * NS, abs=2e-12)


def test_least_dead_time_in_both_orders():
    """Unequal dead times on the two legs: the least is found whichever leg comes first."""
    vdd, vss = np.full_like(T, 3.0), np.zeros_like(T)
    a = pulse.leg_dead_times(T, *gates(T, [20 * NS, 60 * NS], 3.0, 1.0), vdd, vss, 0.3)
    b = pulse.leg_dead_times(T, *gates(T, [20 * NS, 60 * NS], 3.0, 3.0), vdd, vss, 0.3)
    assert min(a + b) == pytest.approx(1.1 * NS, abs=2e-12)
    assert min(b + a) == pytest.approx(1.1 * NS, abs=2e-12)


def test_one_slot_pulse_and_held_level():
    pat = ramp(T, 50 * NS, 51 * NS, 0, 1.8) - ramp(T, 81.25 * NS, 82.25 * NS, 0, 1.8)
    pat = pat + ramp(T, 120 * NS, 121 * NS, 0, 1.8)   # a long pulse that runs to the end
    rise, fall = pulse.one_slot_pulse(T, pat)
    assert fall - rise == pytest.approx(31.25 * NS, abs=1e-12)
    node = 2.7 * (ramp(T, 55 * NS, 56 * NS, 0, 1) - ramp(T, 86 * NS, 87 * NS, 0, 1))
    assert pulse.held_pct(T, node, 3.0, rise, fall + pulse.SLOT) == pytest.approx(90.0, abs=1e-6)
    assert pulse.pulse_width(T, node, 1.35, rise, fall + pulse.SLOT) == pytest.approx(31 * NS, abs=1e-12)


def test_held_level_factor_of_two():
    """A node that holds only half of PVDD reads 50%, not 100%."""
    node = ramp(T, 10 * NS, 11 * NS, 0, 1.5)
    assert pulse.held_pct(T, node, 3.0, 0, 50 * NS) == pytest.approx(50.0, abs=1e-6)


def test_ring_spike_is_not_the_held_level():
    """A pulse that holds 85% of PVDD with a 1 V, 2 ns ring spike above 90% at its start must read
    85% and fail the 90% row, although its peak is 118%."""
    node = 2.55 * (ramp(T, 55 * NS, 56 * NS, 0, 1) - ramp(T, 86 * NS, 87 * NS, 0, 1))
    node = node + 1.0 * (ramp(T, 56 * NS, 57 * NS, 0, 1) - ramp(T, 57 * NS, 58 * NS, 0, 1))
    assert np.max(node) / 3.0 > 1.1
    held = pulse.held_pct(T, node, 3.0, 50 * NS, 120 * NS)
    assert held == pytest.approx(85.0, abs=1e-6)
    assert held < 90.0


def test_pulse_shorter_than_hold_reads_low():
    """A 4 ns pulse at PVDD never holds for 5 ns: the figure is far below its peak."""
    node = 3.0 * (ramp(T, 55 * NS, 55.1 * NS, 0, 1) - ramp(T, 59 * NS, 59.1 * NS, 0, 1))
    assert pulse.held_pct(T, node, 3.0, 50 * NS, 120 * NS) < 1.0


def test_held_level_window_shorter_than_hold_fails():
    with pytest.raises(MeasureError):
        pulse.held_pct(T, np.ones_like(T), 3.0, 50 * NS, 53 * NS)


def test_rail_excursions_known_answer_and_sign():
    """0.9 V above PVDD at one edge and 0.6 V below PVSS at another; rails swapped would read
    them the other way round."""
    vdd, vss = np.full_like(T, 3.0), np.zeros_like(T)
    node = 3.0 * (ramp(T, 20 * NS, 21 * NS, 0, 1) - ramp(T, 100 * NS, 101 * NS, 0, 1))
    node = node + 0.9 * (ramp(T, 21 * NS, 21.5 * NS, 0, 1) - ramp(T, 22 * NS, 22.5 * NS, 0, 1))
    node = node - 0.6 * (ramp(T, 101 * NS, 101.5 * NS, 0, 1) - ramp(T, 102 * NS, 102.5 * NS, 0, 1))
    over, under = pulse.rail_excursions(T, node, vdd, vss, 0)
    assert over == pytest.approx(0.9, abs=1e-9)
    assert under == pytest.approx(0.6, abs=1e-9)


def test_rail_deviation_both_signs():
    """A rail that dips 0.4 V and rings up 0.3 V reads 0.4; a 0.5 V rise before start is left out."""
    vss = np.zeros_like(T)
    vdd = 3.0 - 0.4 * (ramp(T, 50 * NS, 51 * NS, 0, 1) - ramp(T, 52 * NS, 53 * NS, 0, 1))
    vdd = vdd + 0.3 * (ramp(T, 60 * NS, 61 * NS, 0, 1) - ramp(T, 62 * NS, 63 * NS, 0, 1))
    vdd = vdd + 0.5 * (ramp(T, 10 * NS, 11 * NS, 0, 1) - ramp(T, 12 * NS, 13 * NS, 0, 1))
    assert pulse.rail_deviation(T, vdd, vss, 3.0, 20 * NS) == pytest.approx(0.4, abs=1e-9)
    assert pulse.rail_deviation(T, vdd + 0.2, vss + 0.2, 3.0, 20 * NS) == pytest.approx(0.4, abs=1e-9)


def test_diode_charge_known_answer():
    """The node clamped 0.8 V above PVDD for 2 ns with 20 mA, then 0.7 V below PVSS for 1 ns with
    -30 mA: 40 pC and 30 pC; a node that stays within the knee carries none."""
    vdd, vss = np.full_like(T, 3.0), np.zeros_like(T)
    node = 3.0 + 0.8 * (ramp(T, 40 * NS, 40.001 * NS, 0, 1) - ramp(T, 42 * NS, 42.001 * NS, 0, 1))
    node = node - 3.7 * (ramp(T, 100 * NS, 100.001 * NS, 0, 1) - ramp(T, 101 * NS, 101.001 * NS, 0, 1))
    i_l = np.where(T < 70 * NS, 20e-3, -30e-3)
    q = pulse.diode_charges(T, node, i_l, vdd, vss)
    assert q == pytest.approx([40e-12, 30e-12], rel=2e-3)
    small = 3.0 + 0.3 * (ramp(T, 40 * NS, 40.001 * NS, 0, 1) - ramp(T, 42 * NS, 42.001 * NS, 0, 1))
    assert pulse.diode_charges(T, small, i_l, vdd, vss) == []


def test_no_one_slot_pulse_fails():
    pat = ramp(T, 50 * NS, 51 * NS, 0, 1.8) - ramp(T, 150 * NS, 151 * NS, 0, 1.8)
    with pytest.raises(MeasureError):
        pulse.one_slot_pulse(T, pat)


def test_two_one_slot_pulses_fail():
    one = ramp(T, 20 * NS, 21 * NS, 0, 1.8) - ramp(T, 51.25 * NS, 52.25 * NS, 0, 1.8)
    two = ramp(T, 120 * NS, 121 * NS, 0, 1.8) - ramp(T, 151.25 * NS, 152.25 * NS, 0, 1.8)
    with pytest.raises(MeasureError):
        pulse.one_slot_pulse(T, one + two)


def test_idle_power_known_answer():
    i = np.where(T < 100 * NS, 1e-3, 3e-3)
    assert pulse.idle_power_mw(T, np.full_like(T, 3.0), i, 0, 100 * NS) == pytest.approx(3.0, rel=1e-3)
    assert pulse.idle_power_mw(T, np.full_like(T, 3.0), i, 0, 200 * NS) == pytest.approx(6.0, rel=2e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        pulse.measure(tmp_path / "pulse.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "pulse.dat"
    path.write_text("time " + " ".join(pulse.VECTORS) + "\n0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError):
        pulse.measure(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "pulse.dat"
    names = [n for n in pulse.VECTORS if n != "gn_n"]
    rows = "\n".join(" ".join(["0"] * (len(names) + 1)) for _ in range(3))
    path.write_text("time " + " ".join(names) + "\n" + rows + "\n")
    with pytest.raises(MeasureError):
        pulse.measure(path)


def test_too_few_edges_fails(tmp_path):
    """A record with no switch edges at all must fail, not print a dead time."""
    path = tmp_path / "pulse.dat"
    t = np.linspace(0, 100 * NS, 11)
    cols = {n: np.zeros_like(t) for n in pulse.VECTORS}
    cols["pvdd_chip"] = cols["pvdd_nom"] = cols["gp_p"] = cols["gp_n"] = np.full_like(t, 3.0)
    lines = ["time " + " ".join(pulse.VECTORS)]
    lines += [" ".join(f"{x:.6e}" for x in [t[k]] + [cols[n][k] for n in pulse.VECTORS]) for k in range(t.size)]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        pulse.measure(path)


def test_skew_known_answer_and_sign():
    """Rise delay 3 ns, fall delay 1 ns: +2 ns; the stage inverted in time order reads -2 ns."""
    a = ramp(T, 20 * NS, 21 * NS, 0, 1.8) - ramp(T, 100 * NS, 101 * NS, 0, 1.8)
    b = ramp(T, 23 * NS, 24 * NS, 0, 3.3) - ramp(T, 101 * NS, 102 * NS, 0, 3.3)
    assert pulse.skew(T, a, 0.9, b, 1.65) == pytest.approx(2 * NS, abs=1e-12)
    c = ramp(T, 21 * NS, 22 * NS, 0, 3.3) - ramp(T, 103 * NS, 104 * NS, 0, 3.3)
    assert pulse.skew(T, a, 0.9, c, 1.65) == pytest.approx(-2 * NS, abs=1e-12)


def test_worst_skew_both_orders():
    assert pulse.worst([0.3e-9, -0.8e-9]) == -0.8e-9
    assert pulse.worst([-0.8e-9, 0.3e-9]) == -0.8e-9


def test_skew_without_edges_fails():
    a = ramp(T, 20 * NS, 21 * NS, 0, 1.8)
    with pytest.raises(MeasureError):
        pulse.skew(T, a, 0.9, np.zeros_like(T), 1.65)
