"""Tests of meas/quant.py on signals with known answers, and on missing or garbled input."""

import numpy as np
import pytest

from meas import quant
from meas.common import MeasureError


def strobe(periods, points=16, high=1.8):
    """A square strobe, low in the first half of each period: rising edges at points/2 + k*points."""
    one = np.r_[np.zeros(points // 2), np.full(points // 2, high)]
    return np.tile(one, periods)


def test_strobe_edges_finds_rising_edges_only():
    edges = quant.strobe_edges(strobe(5))
    assert list(edges) == [8, 24, 40, 56, 72]


def test_strobe_edges_inverted_strobe_moves_the_edges():
    # the falling edges of the strobe above are at 16, 32, ...: an inverted strobe rises there
    edges = quant.strobe_edges(1.8 - strobe(5))
    assert list(edges) == [16, 32, 48, 64]


def test_strobe_edges_flat_strobe_fails():
    with pytest.raises(MeasureError):
        quant.strobe_edges(np.full(100, 1.8))


def test_trip_offset_known_answer():
    # ramp 2 mV a strobe against taps at -0.1 V; the comparator trips 10 mV late:
    # last 0 at vin = -0.092 (offset 8 mV), first 1 at -0.090 (offset 10 mV): mean 9 mV
    vin = -0.120 + 0.002 * np.arange(30)
    vref = np.full(30, -0.100)
    bit = (vin > -0.091).astype(int)
    assert quant.trip_offset(vin, vref, bit) == pytest.approx(0.009, abs=1e-9)


def test_trip_offset_sign_negative_when_early():
    vin = -0.120 + 0.002 * np.arange(30)
    vref = np.full(30, -0.100)
    bit = (vin > -0.111).astype(int)
    # last 0 at -0.112 (-12 mV), first 1 at -0.110 (-10 mV): -11 mV
    assert quant.trip_offset(vin, vref, bit) == pytest.approx(-0.011, abs=1e-9)


def test_trip_offset_uses_the_taps_of_the_same_instants():
    # taps that move: the offset is against the taps at the two strobes, not a constant
    vin = 0.002 * np.arange(20)
    vref = 0.010 + 0.001 * np.arange(20)
    bit = (np.arange(20) >= 12).astype(int)
    expected = ((vin[11] - vref[11]) + (vin[12] - vref[12])) / 2
    assert quant.trip_offset(vin, vref, bit) == pytest.approx(expected)
    # against the taps of the first strobe (10 mV) it would read 13 mV
    assert expected == pytest.approx(0.0015)


def test_trip_offset_never_trips_fails():
    vin = np.linspace(-0.1, 0.1, 20)
    with pytest.raises(MeasureError):
        quant.trip_offset(vin, np.zeros(20), np.zeros(20, dtype=int))


def test_trip_offset_chatter_fails():
    vin = np.linspace(-0.1, 0.1, 20)
    bit = np.zeros(20, dtype=int)
    bit[8] = 1
    bit[12:] = 1
    with pytest.raises(MeasureError):
        quant.trip_offset(vin, np.zeros(20), bit)


def test_trip_offset_falling_decision_fails():
    vin = np.linspace(-0.1, 0.1, 20)
    bit = (np.arange(20) < 10).astype(int)
    with pytest.raises(MeasureError):
        quant.trip_offset(vin, np.zeros(20), bit)


def test_trip_offset_unequal_lengths_fail():
    with pytest.raises(MeasureError):
        quant.trip_offset(np.zeros(5), np.zeros(4), np.zeros(5, dtype=int))


def test_bubbles_counts_non_thermometer_codes():
    codes = np.array([
        [0, 0, 0, 0, 0, 0, 0, 0],
        [1, 1, 1, 0, 0, 0, 0, 0],
        [1, 0, 1, 0, 0, 0, 0, 0],  # bubble: a 0 under a 1
        [1, 1, 1, 1, 1, 1, 1, 1],
        [0, 1, 1, 1, 1, 1, 1, 1],  # bubble at the bottom
        [1, 1, 1, 1, 1, 1, 1, 0],
    ])
    assert quant.bubbles(codes) == 2


def test_bubbles_in_both_orders():
    good = [1, 1, 0, 0, 0, 0, 0, 0]
    bad = [0, 0, 0, 0, 0, 0, 0, 1]
    assert quant.bubbles(np.array([good, bad])) == 1
    assert quant.bubbles(np.array([bad, good])) == 1
    # a reversed thermometer (bit order swapped) is all bubbles
    assert quant.bubbles(np.array([good[::-1], good[::-1]])) == 2


def test_decisions_read_before_the_next_strobe():
    clk = strobe(4)
    edges = quant.strobe_edges(clk)  # 8, 24, 40, 56
    bits = np.zeros((len(clk), 8))
    bits[30:, 0] = 1.8  # set after the second edge (24): the decision of strobe 1
    out = quant.decisions(bits, edges, 0.9)
    assert out.shape == (3, 8)
    assert list(out[:, 0]) == [0, 1, 1]


def synthetic_run(offsets_mv):
    """A quantizer run with known trip offsets: comparator i trips at (i-3.5)*0.125 + offset."""
    periods, points = 600, 16
    n = periods * points
    time = np.arange(n) * 31.25e-9 / points
    clk = strobe(periods)
    vin = np.linspace(-0.6, 0.6, n)
    taps = [0.9 + (j - 3.5) * 0.0625 for j in range(8)]
    columns = {"time": time, "v(CLKC)": clk, "v(xq.bp)": 0.9 + vin / 2, "v(xq.bn)": 0.9 - vin / 2}
    for j in range(8):
        columns[f"v(xq.t{j})"] = np.full(n, taps[j])
    edges = quant.strobe_edges(clk)
    for i in range(8):
        threshold = (i - 3.5) * 0.125 + offsets_mv[i] * 1e-3
        bit = np.zeros(n)
        for k, edge in enumerate(edges):
            if vin[edge - quant.LEAD] > threshold:
                stop = edges[k + 1] if k + 1 < len(edges) else n
                bit[edge + 2:stop + 2] = 1.8
        columns[f"v(D{i})"] = bit
    return columns


def write_columns(path, columns):
    names = [name for name in columns if name != "time"]
    rows = np.column_stack([columns["time"]] + [columns[name] for name in names])
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_measure_end_to_end_known_offsets(tmp_path, monkeypatch, capsys):
    offsets = [12.0, -7.0, 3.0, 0.0, 25.0, -20.0, 5.0, -2.0]
    write_columns(tmp_path / "quant.dat", synthetic_run(offsets))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    quant.measure()
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    got = [float(line.split(" = ")[1]) for line in lines if line.startswith("offset_mv")]
    assert len(got) == 8
    # the ramp moves 2 mV a strobe: each trip is found within one step
    assert np.allclose(got, offsets, atol=1.1)
    assert lines[-1] == "bubbles = 0"


def test_measure_sees_a_bubble(tmp_path, monkeypatch, capsys):
    # comparator 5 trips below comparator 4: codes between them are not thermometer codes
    offsets = [0.0, 0.0, 0.0, 0.0, 0.0, -140.0, 0.0, 0.0]
    write_columns(tmp_path / "quant.dat", synthetic_run(offsets))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    quant.measure()
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    bubbles = float(lines[-1].split(" = ")[1])
    # 15 mV between trips at 2 mV a strobe: about 7 decisions with a bubble
    assert 5 <= bubbles <= 9


def test_measure_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        quant.measure()


def test_measure_missing_tap_fails(tmp_path, monkeypatch):
    columns = synthetic_run([0.0] * 8)
    del columns["v(xq.t6)"]
    write_columns(tmp_path / "quant.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        quant.measure()


def test_measure_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "quant.dat").write_text("time v(CLKC)\n0 0.0\n1e-9 abc\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        quant.measure()
