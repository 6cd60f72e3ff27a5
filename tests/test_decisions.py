"""Tests of meas.decisions on synthetic records with known answers."""

import numpy as np
import pytest

from meas import decisions
from meas.common import MeasureError, read_wrdata

T = 250e-9
LSB = 0.125


def record(bus_levels, flips=(), dt=0.5e-9, bus_cm=0.9):
    """Strobes at 100 ns + k T, the bus at bus_levels[k] and the decisions of sample k from 50 ns
    before strobe k to 50 ns before the next, taps giving thresholds (i - 3.5) LSB; every comparator
    decides right but for flips: (sample, comparator) decided wrong."""
    n = len(bus_levels)
    t = np.arange(0, 100e-9 + n * T, dt)
    sample = np.clip(((t - 50e-9) // T).astype(int), 0, n - 1)
    data = {"scale": t, "clkc": np.where(((t - 100e-9) % T) < 31.25e-9, 1.8, 0.0) * (t >= 100e-9)}
    bus = np.asarray(bus_levels)[sample]
    data["bp"], data["bn"] = bus_cm + bus / 2, bus_cm - bus / 2
    for j in range(8):
        data[f"t{j}"] = np.full_like(t, 0.9 + (j - 3.5) * LSB / 2)
    for i in range(8):
        right = bus > (i - 3.5) * LSB
        for k, c in flips:
            if c == i:
                right = np.where(sample == k, ~right, right)
        data[f"dq{i}"] = np.where(right, 1.8, 0.0)
    return data


def test_right_decisions_are_not_counted():
    found = decisions.wrong_margins(record([0.3, -0.2, 0.05, -0.4]))
    assert len(found) == 4 * 8
    assert all(m < 0 for _, _, m in found)
    assert decisions.count_wrong(found) == ([0, 0, 0, 0], [0] * 8)


def test_known_wrong_decisions_both_sides():
    # sample 1: bus -0.2 V, comparator 5 (threshold +0.1875 V) decides 1: wrong by 387.5 mV;
    # sample 2: bus +0.05 V, comparator 4 (threshold +0.0625 V) decides 1: wrong by 12.5 mV;
    # sample 3: bus -0.4 V, comparator 0 (threshold -0.4375 V) decides 0: wrong by 37.5 mV
    found = decisions.wrong_margins(record([0.3, -0.2, 0.05, -0.4], flips=[(1, 5), (2, 4), (3, 0)]))
    wrong = sorted((i, round(m, 4)) for _, i, m in found if m > 0)
    assert wrong == [(0, 0.0375), (4, 0.0125), (5, 0.3875)]
    assert decisions.count_wrong(found) == ([1, 1, 0, 1], [1, 0, 0, 0, 1, 1, 0, 0])


def test_start_leaves_earlier_strobes_out():
    data = record([0.3, -0.2, 0.05, -0.4], flips=[(0, 7)])
    assert decisions.count_wrong(decisions.wrong_margins(data))[0] == [0, 0, 0, 1]
    later = decisions.wrong_margins(data, start=200e-9)
    assert len(later) == 3 * 8 and decisions.count_wrong(later)[0] == [0, 0, 0, 0]


def test_common_mode_gap():
    same = decisions.common_mode_gap(record([0.3, -0.2, 0.05]))
    assert same.shape == (3,) and np.allclose(same, 0.0, atol=1e-12)
    # the bus 40 mV above the taps' centre (0.9 V), whatever the differential input
    high = decisions.common_mode_gap(record([0.3, -0.2, 0.05], bus_cm=0.94), start=200e-9)
    assert high.shape == (2,) and np.allclose(high, 0.04)


def test_no_strobe_or_missing_column_fails(tmp_path):
    data = record([0.3, -0.2])
    data["clkc"] = np.zeros_like(data["clkc"])
    with pytest.raises(MeasureError):
        decisions.wrong_margins(data)
    with pytest.raises(MeasureError):
        decisions.wrong_margins(record([0.3, -0.2]), start=1e-3)
    path = tmp_path / "check.txt"
    path.write_text(" time clkc bp\n 0 0 0.9\n 1e-9 1.8 0.9\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, decisions.NAMES)
