"""Tests of meas/powerup.py and meas/enable.py: known answers, signs, and input that must fail."""

import numpy as np
import pytest

from meas import enable, powerup
from meas.common import MeasureError

US = 1e-6
T = np.linspace(0, 30 * US, 30001)


def write(path, cols):
    names = list(cols)
    lines = ["time " + " ".join(names)]
    lines += [" ".join(f"{x:.9e}" for x in [T[k]] + [cols[n][k] for n in names]) for k in range(T.size)]
    path.write_text("\n".join(lines) + "\n")


def test_peak_and_mean_known_answer():
    v = np.where(T < 10 * US, 0.0, -0.3)      # -0.3 V for two thirds of the record
    peak, mean = powerup.peak_and_mean(T, v)
    assert peak == pytest.approx(0.3)
    assert mean == pytest.approx(-0.2, abs=1e-4)


def test_powerup_needs_both_supplies(tmp_path):
    ramp = np.clip(T / US, 0, 1)
    cols = {"vbr": 0 * T, "vload": 0 * T, "v_pvdd": 3.3 * ramp, "v_dvdd": 0 * T, "ls_p": 0 * T, "ls_n": 0 * T}
    write(tmp_path / "powerup.txt", cols)
    with pytest.raises(MeasureError):
        powerup.measure(tmp_path / "powerup.txt")


def en_wave(rise1, fall, rise2):
    return 1.8 * (((T >= rise1) & (T < fall)) | (T >= rise2)).astype(float)


def test_enable_steps_known_answer():
    """The load at 1.2 V drops to 0 at EN's fall (step -1200 mV) and rises to 1.0 V with a 0.1 V
    overshoot at its rise (step +1100 mV, 0.1 V over the target)."""
    en = en_wave(2 * US, 12 * US, 20 * US)
    vload = 1.2 * np.clip((13 * US - T) / US, 0, 1)                 # falls over 1 us from 12 us
    bump = 0.1 * np.exp(-((T - 22 * US) / (0.3 * US)) ** 2)
    vload = np.where(T >= 20 * US, np.clip((T - 20 * US) / US, 0, 1) + bump, vload)
    vin = np.full_like(T, 1.0 / (enable.RATIO * enable.LOAD_SHARE))
    fall, rise = enable.edges(T, en)
    assert fall == pytest.approx(12 * US, abs=2e-9)
    assert enable.step(T, vload, fall) == pytest.approx(-1.2, abs=1e-3)
    assert enable.step(T, vload, rise) == pytest.approx(1.1, abs=1e-3)
    target = enable.RATIO * enable.LOAD_SHARE * vin
    assert enable.overshoot(T, vload, target, rise) == pytest.approx(0.1, abs=1e-3)


def test_running_mean_takes_out_the_carrier_and_keeps_a_step():
    """A 2 MHz ripple of 50 mV peak on a 20 mV step at 12 us: the 500 ns running mean is flat at 0 and
    20 mV either side (a factor of 2 on the span would leave the ripple), and its step reads 20 mV."""
    v = 0.05 * np.sin(2 * np.pi * 2e6 * T) + 0.02 * (T >= 12 * US)
    tu, m = enable.running_mean(T, v)
    assert np.max(np.abs(m[(tu > 1 * US) & (tu < 11.9 * US)])) < 1e-4
    assert np.max(np.abs(m[(tu > 12.6 * US) & (tu < 20 * US)] - 0.02)) < 1e-4
    assert enable.step(tu, m, 11.9 * US) == pytest.approx(0.02, abs=2e-4)
    assert enable.step(tu, -m, 11.9 * US) == pytest.approx(-0.02, abs=2e-4)
    _, m2 = enable.running_mean(T, v, span=250e-9)
    assert np.max(np.abs(m2[(tu > 1 * US) & (tu < 11.9 * US)])) > 0.01


def test_mean_over_known_answer_and_window():
    """Whole periods of a 400 kHz ripple average out: 3 mV on a 2 mV ripple over 5 us reads 3 mV, 6 mV
    doubled; a window outside the record fails."""
    v = 3e-3 + 2e-3 * np.sin(2 * np.pi * 400e3 * T)
    assert enable.mean_over(T, v, 5 * US, 10 * US) == pytest.approx(3e-3, abs=2e-6)
    assert enable.mean_over(T, 2 * v, 5 * US, 10 * US) == pytest.approx(6e-3, abs=4e-6)
    assert enable.mean_over(T, -v, 5 * US, 10 * US) == pytest.approx(-3e-3, abs=2e-6)
    with pytest.raises(MeasureError):
        enable.mean_over(T, v, 28 * US, 31 * US)


def test_peak_to_peak_known_answer_and_window():
    """A 2 MHz ripple of 3 mV peak on 0.5 V reads 6 mV peak-to-peak; a window outside the record fails."""
    v = 0.5 + 3e-3 * np.sin(2 * np.pi * 2e6 * T)
    assert enable.peak_to_peak(T, v, 10 * US, 12 * US) == pytest.approx(6e-3, rel=1e-3)
    assert enable.peak_to_peak(T, 2 * v, 10 * US, 12 * US) == pytest.approx(12e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        enable.peak_to_peak(T, v, -1 * US, 1 * US)


def test_enable_needs_rise_fall_rise():
    with pytest.raises(MeasureError):
        enable.edges(T, en_wave(2 * US, 12 * US, 40 * US))


def test_enable_window_beyond_record_fails():
    with pytest.raises(MeasureError):
        enable.step(T, np.zeros_like(T), 25 * US)


def test_enable_garbled_file_fails(tmp_path):
    (tmp_path / "enable.txt").write_text("time vin vload en\n0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError):
        enable.measure(tmp_path / "enable.txt")
