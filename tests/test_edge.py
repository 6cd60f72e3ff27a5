"""Tests of meas/edge.py: a known-answer record whose two edges differ in every figure, so a
swapped edge or sign shows, and missing or garbled input that must fail."""

import numpy as np
import pytest

from meas import edge
from meas.common import MeasureError

NS = 1e-9
T = np.arange(0, 100.0005, 0.005) * NS


def pwl(points):
    """A piecewise-linear wave through (t_ns, v) points, sampled on T."""
    t, v = zip(*points)
    return np.interp(T, np.array(t) * NS, v)


def record():
    """One slot of pattern (50 % at 20.5 and 51.75 ns); a diode-held rising edge with the node
    0.9 V over PVDD for 1.4 ns and dead time 1.6 ns; a hard falling edge with the node 0.8 V over
    PVDD for 2.4 ns, then 0.6 V under PVSS for 1 ns, dead time 2.1 ns; held at 2.85 V (95 %)."""
    cols = {
        "pat": pwl([(0, 0), (20, 0), (21, 1.62), (51.25, 1.62), (52.25, 0), (100, 0)]),
        "out": pwl([(0, 0), (25.5, 0), (25.501, 3.9), (26.9, 3.9), (26.901, 2.85), (57.5, 2.85),
                    (57.501, 3.8), (59.9, 3.8), (59.901, -0.6), (60.9, -0.6), (60.901, 0), (100, 0)]),
        "pvdd_chip": np.full_like(T, 3.0),
        "pvss_chip": np.zeros_like(T),
        "pvdd_nom": np.full_like(T, 3.0),
        # PMOS on 27.0..27.5, off 57.0..57.5; NMOS off 25.0..25.5, on 59.5..60.0
        "gp": pwl([(0, 3), (27, 3), (27.5, 0), (57, 0), (57.5, 3), (100, 3)]),
        "gn": pwl([(0, 3), (25, 3), (25.5, 0), (59.5, 0), (60, 3), (100, 3)]),
        # -90 mA rising by 0.1 mA/ns
        "il": -0.090 + 1e-4 * T / NS,
    }
    return cols


def write(path, cols):
    names = list(cols)
    lines = ["time " + " ".join(names)]
    lines += [" ".join(f"{x:.9e}" for x in [T[k]] + [cols[n][k] for n in names]) for k in range(T.size)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_known_answer_each_edge(tmp_path, capsys):
    edge.measure(write(tmp_path / "edge.dat", record()))
    f = figures(capsys)
    # 10 % lines at 0.3 V: NMOS off at 25.45, PMOS on at 27.05; PMOS off at 57.45, NMOS on at 59.55
    assert f["dead_rise_ns"] == pytest.approx(1.6, abs=2e-3)
    assert f["dead_fall_ns"] == pytest.approx(2.1, abs=2e-3)
    assert f["held_pct"] == pytest.approx(95.0, abs=1e-3)
    assert f["over_rise_v"] == pytest.approx(0.9, abs=1e-6)
    assert f["under_rise_v"] == pytest.approx(0.0, abs=1e-6)
    assert f["over_fall_v"] == pytest.approx(0.8, abs=1e-6)
    assert f["under_fall_v"] == pytest.approx(0.6, abs=1e-6)
    # |il| at the spans' middles times their lengths: 1.4 ns at 26.2 ns; 2.4 ns at 58.7, 1 ns at 60.4
    rise_pc = 1.4 * (90 - 0.1 * 26.2)
    fall_pc = 2.4 * (90 - 0.1 * 58.7) + 1.0 * (90 - 0.1 * 60.4)
    assert f["diode_rise_pc"] == pytest.approx(rise_pc, rel=1e-2)
    assert f["diode_fall_pc"] == pytest.approx(fall_pc, rel=1e-2)
    assert f["il_rise_ma"] == pytest.approx(-90 + 0.1 * 20.5, abs=1e-3)
    assert f["il_fall_ma"] == pytest.approx(-90 + 0.1 * 51.75, abs=1e-3)


def test_no_diode_charge_within_the_knee(tmp_path, capsys):
    """A node that passes PVDD by 0.3 V only carries no diode charge."""
    cols = record()
    cols["out"] = pwl([(0, 0), (25.5, 0), (25.501, 3.3), (26.9, 3.3), (26.901, 2.85), (57.5, 2.85),
                       (57.501, 0), (100, 0)])
    edge.measure(write(tmp_path / "edge.dat", cols))
    f = figures(capsys)
    assert f["diode_rise_pc"] == 0.0
    assert f["diode_fall_pc"] == 0.0
    assert f["over_rise_v"] == pytest.approx(0.3, abs=1e-6)


def test_two_turn_ons_fail():
    """A second PMOS turn-on in the record leaves no single rising-edge dead time."""
    cols = record()
    gp = pwl([(0, 3), (27, 3), (27.5, 0), (57, 0), (57.5, 3), (80, 3), (80.5, 0), (100, 0)])
    drive_p, drive_n = 3.0 - gp, cols["gn"]
    with pytest.raises(MeasureError):
        edge.one_dead_time(T, drive_p, drive_n, 0.3)


def test_no_turn_on_fails():
    with pytest.raises(MeasureError):
        edge.one_dead_time(T, np.zeros_like(T), np.full_like(T, 3.0), 0.3)


def test_empty_span_fails():
    with pytest.raises(MeasureError):
        edge.span(T, 200 * NS, 300 * NS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        edge.measure(tmp_path / "edge.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "edge.dat"
    path.write_text("time " + " ".join(edge.VECTORS) + "\n0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError):
        edge.measure(path)


def test_missing_vector_fails(tmp_path):
    cols = record()
    del cols["gn"]
    with pytest.raises(MeasureError):
        edge.measure(write(tmp_path / "edge.dat", cols))
