"""Tests of meas/merge_compare.py: known differences in both orders and signs, waveforms on other
time points, and missing or garbled input that must fail."""

import numpy as np
import pytest

from meas import merge_compare as mc
from meas.common import MeasureError

NS = 1e-9
RUN_LOG = """Total analysis time (seconds) = 436.95

Transient analysis time = 375.713

Transient timepoints = 2050

Transient iterations = 5106
"""


def test_difference_known_answer_both_orders():
    assert mc.difference_pct(2.0, 2.05) == pytest.approx(2.5)
    assert mc.difference_pct(2.05, 2.0) == pytest.approx(-100 * 0.05 / 2.05)


def test_difference_of_negative_figure_keeps_sign():
    """A figure of -0.05 that reads -0.0505 on the fingers is 1 % lower, not higher."""
    assert mc.difference_pct(-0.05, -0.0505) == pytest.approx(-1.0)
    assert mc.difference_pct(-0.05, -0.0495) == pytest.approx(1.0)


def test_difference_against_zero():
    assert mc.difference_pct(0.0, 0.0) == 0.0
    with pytest.raises(MeasureError):
        mc.difference_pct(0.0, 1e-3)


def test_compare_rows(tmp_path):
    a, b = tmp_path / "a.log", tmp_path / "b.log"
    a.write_text("dead_rise_ns = 1.75\nheld_pct = 102\n")
    b.write_text("held_pct = 100.98\ndead_rise_ns = 1.785\n")
    rows = mc.compare(a, b)
    assert [r[0] for r in rows] == ["dead_rise_ns", "held_pct"]
    assert rows[0][3] == pytest.approx(2.0)
    assert rows[1][3] == pytest.approx(-1.0)


def test_compare_missing_or_extra_figure_fails(tmp_path):
    a, b = tmp_path / "a.log", tmp_path / "b.log"
    a.write_text("dead_rise_ns = 1.75\nheld_pct = 102\n")
    b.write_text("dead_rise_ns = 1.75\n")
    with pytest.raises(MeasureError):
        mc.compare(a, b)
    b.write_text("dead_rise_ns = 1.75\nheld_pct = 102\nover_rise_v = 1.1\n")
    with pytest.raises(MeasureError):
        mc.compare(a, b)


def test_compare_garbled_or_missing_log_fails(tmp_path):
    a, b = tmp_path / "a.log", tmp_path / "b.log"
    a.write_text("held_pct = 102\n")
    b.write_text("held_pct = nonsense\n")
    with pytest.raises(MeasureError):
        mc.compare(a, b)
    b.write_text("measurement failed: no edge\n")
    with pytest.raises(MeasureError):
        mc.compare(a, b)
    with pytest.raises(MeasureError):
        mc.compare(a, tmp_path / "none.log")


def write_dat(path, t, cols):
    lines = ["time " + " ".join(cols)]
    lines += [" ".join(f"{x:.12e}" for x in [t[k]] + [cols[n][k] for n in cols]) for k in range(t.size)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_wave_difference_known_answer_on_other_time_points(tmp_path):
    """A 1 mV bump at 30 ns on a sine in out, none in gp; the second record's points fall between
    the first's (the interpolation error of the sine is about 2 uV)."""
    t1 = np.linspace(0, 100 * NS, 2001)
    t2 = np.linspace(0, 100 * NS, 1601)
    sine = lambda t: np.sin(2 * np.pi * t / (100 * NS))
    bump = 1e-3 * np.exp(-(((t2 - 30 * NS) / (5 * NS)) ** 2))
    a = write_dat(tmp_path / "a.dat", t1, {"out": sine(t1), "gp": np.full_like(t1, 3.0)})
    b = write_dat(tmp_path / "b.dat", t2, {"out": sine(t2) + bump, "gp": np.full_like(t2, 3.0)})
    diff = mc.wave_difference(a, b, grid=5e-12)
    assert diff["out"][0] == pytest.approx(1e-3, rel=1e-2)
    assert diff["out"][1] == pytest.approx(30 * NS, abs=0.5 * NS)
    assert diff["gp"][0] == pytest.approx(0.0, abs=1e-12)


def test_wave_difference_other_vectors_fail(tmp_path):
    t = np.linspace(0, 10 * NS, 11)
    a = write_dat(tmp_path / "a.dat", t, {"out": np.zeros_like(t)})
    b = write_dat(tmp_path / "b.dat", t, {"gp": np.zeros_like(t)})
    with pytest.raises(MeasureError):
        mc.wave_difference(a, b)
    with pytest.raises(MeasureError):
        mc.wave_difference(a, tmp_path / "none.dat")


def test_rusage_known_answer(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(RUN_LOG)
    assert mc.rusage(path) == {"analysis_s": 436.95, "transient_s": 375.713, "timepoints": 2050,
                               "iterations": 5106}


def test_rusage_missing_or_repeated_line_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(RUN_LOG.replace("Transient timepoints = 2050\n", ""))
    with pytest.raises(MeasureError):
        mc.rusage(path)
    path.write_text(RUN_LOG + "Transient iterations = 10\n")
    with pytest.raises(MeasureError):
        mc.rusage(path)
