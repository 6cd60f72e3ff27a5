"""Tests of meas/thdn.py: known tones, a factor of 2, records that must fail, the added noise."""

import math

import numpy as np
import pytest

from meas import thdn
from meas.common import MeasureError
from meas.noise import integrate_rms

FS = 4e6
F0 = 1e3


def tone(periods=8, amp=1.5, harmonics=(), noise_rms=0.0, seed=1, phase=0.3):
    """t and amp sin(2 pi f0 t + phase) + sum of (h, dBc) harmonics + white noise, at FS."""
    n = int(round(periods * FS / F0))
    t = np.arange(n) / FS
    x = amp * np.sin(2 * np.pi * F0 * t + phase)
    for h, dbc in harmonics:
        x += amp * 10 ** (dbc / 20) * np.sin(2 * np.pi * h * F0 * t + 0.7 * h)
    if noise_rms:
        x += np.random.default_rng(seed).normal(0.0, noise_rms, n)
    return t, x


def write_record(path, t, x, name="vload_v"):
    lines = [f"t_s {name}"] + [f"{a:.12e} {b:.12e}" for a, b in zip(t, x)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_harmonic_at_known_level():
    _, x = tone(harmonics=[(3, -80.0)])
    found = thdn.thdn(x, FS, F0)
    assert found["h3_dbc"] == pytest.approx(-80.0, abs=0.5)
    assert found["thdn_db"] == pytest.approx(-80.0, abs=0.5)
    assert found["h2_dbc"] < -200 and found["h9_dbc"] < -200
    assert found["fund_rms"] == pytest.approx(1.5 / math.sqrt(2), rel=1e-6)


def test_two_harmonics_and_noise_apart():
    # h2 at -86 dBc, h5 at -90 dBc, white noise 20 uVrms over 2 MHz: in band 20 kHz/2 MHz of its power
    amp = 1.5
    _, x = tone(amp=amp, harmonics=[(2, -86.0), (5, -90.0)], noise_rms=20e-6 * math.sqrt(2e6 / 20e3))
    found = thdn.thdn(x, FS, F0)
    assert found["h2_dbc"] == pytest.approx(-86.0, abs=0.5)
    assert found["h5_dbc"] == pytest.approx(-90.0, abs=0.5)
    thd = 10 * math.log10(10 ** -8.6 + 10 ** -9.0)
    assert found["thd_db"] == pytest.approx(thd, abs=0.5)
    noise_db = 20 * math.log10(20e-6 / (amp / math.sqrt(2)))
    assert found["noise_db"] == pytest.approx(noise_db, abs=1.0)


def test_halved_fundamental_reads_6_db_worse():
    # the same residue under a fundamental of half the amplitude: THD+N 6.02 dB worse
    t, x = tone(harmonics=[(3, -80.0)], noise_rms=1e-4)
    fund = 1.5 * np.sin(2 * np.pi * F0 * t + 0.3)
    full = thdn.thdn(x, FS, F0)["thdn_db"]
    half = thdn.thdn(x - 0.5 * fund, FS, F0)["thdn_db"]
    assert half - full == pytest.approx(20 * math.log10(2), abs=0.05)


def test_too_few_periods_fail():
    _, x = tone(periods=4)
    with pytest.raises(MeasureError, match="at least"):
        thdn.thdn(x, FS, F0)


def test_non_integer_periods_fail():
    n = int(8.5 * FS / F0)
    x = np.sin(2 * np.pi * F0 * np.arange(n) / FS)
    with pytest.raises(MeasureError, match="not a whole number"):
        thdn.thdn(x, FS, F0)


def test_nan_fails():
    _, x = tone()
    x[100] = np.nan
    with pytest.raises(MeasureError):
        thdn.thdn(x, FS, F0)


def test_uneven_sampling_fails():
    t, _ = tone()
    t = t.copy()
    t[10] += 0.3 / FS
    with pytest.raises(MeasureError, match="evenly"):
        thdn.sample_rate(t)


def test_command_line_reads_a_record(tmp_path, capsys):
    t, x = tone(periods=9, harmonics=[(2, -84.0)])
    # 1 ms of something else first, then 8 whole periods measured with --periods
    path = write_record(tmp_path / "rec.txt", t, x)
    thdn.measure([str(path), "--freq", "1000", "--periods", "8"])
    out = capsys.readouterr().out
    value = float(out.split("thdn_db = ")[1].split()[0])
    assert value == pytest.approx(-84.0, abs=0.5)


@pytest.mark.parametrize("text", [
    "",                                            # empty
    "t_s vload_v\n0 1\n",                          # one row
    "t_s vload_v\n0 1\n2.5e-7 x\n5e-7 1\n",       # a word among numbers
    "t_s vload_v\n0 1\n2.5e-7\n5e-7 1\n",         # a short row
    "t_s other\n0 1\n2.5e-7 2\n5e-7 1\n",         # no vload_v column
    "t_s vload_v\n0 1\n2.5e-7 nan\n5e-7 1\n",     # nan
])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        thdn.measure([str(path), "--freq", "1000"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        thdn.measure([str(tmp_path / "none.txt"), "--freq", "1000"])


def noise_table():
    """A .noise-like table: 1/f below 2 kHz on 80 nV/sqrt(Hz) white, 20 Hz .. 20 kHz, 50 points a decade."""
    freq = np.logspace(np.log10(20), np.log10(20e3), 151)
    density = 80e-9 * np.sqrt(1 + 2e3 / freq)
    return freq, density


def test_band_rms_is_the_tables():
    freq, density = noise_table()
    assert thdn.band_rms(freq, density) == pytest.approx(integrate_rms(freq, density), rel=1e-9)
    # by hand: 80 nV * sqrt(19980 Hz + 2 kHz ln 1000)
    assert thdn.band_rms(freq, density) == pytest.approx(80e-9 * math.sqrt(19980 + 2e3 * math.log(1e3)), rel=1e-3)


def test_added_noise_matches_the_table():
    freq, density = noise_table()
    n = int(8 * FS / F0)
    noise = thdn.band_noise(n, FS, freq, density, seed=7)
    assert thdn.in_band_rms(noise, FS) == pytest.approx(integrate_rms(freq, density), rel=0.02)
    # its shape: the parts below and above 2 kHz, each against the table's
    for part in ((20.0, 2e3), (2e3, 20e3)):
        assert thdn.in_band_rms(noise, FS, part) == pytest.approx(thdn.band_rms(freq, density, part), rel=0.05)
    # nothing out of band
    assert np.sqrt(np.mean(noise ** 2)) == pytest.approx(thdn.in_band_rms(noise, FS), rel=1e-6)
    # seeded: the same seed the same sequence, another seed another
    assert np.array_equal(noise, thdn.band_noise(n, FS, freq, density, seed=7))
    assert not np.array_equal(noise, thdn.band_noise(n, FS, freq, density, seed=8))


def test_added_noise_reads_as_noise_in_thdn():
    # white 100 nV/sqrt(Hz) over the band under a 1.5 V tone: 14.13 uVrms, less the fundamental's
    # 7 bins (875 of 19980 Hz)
    freq = np.array([20.0, 20e3])
    density = np.full(2, 100e-9)
    _, x = tone(amp=1.5)
    noise = thdn.band_noise(x.size, FS, freq, density, seed=3)
    found = thdn.thdn(x + noise, FS, F0)
    expected = 10 * math.log10(100e-9 ** 2 * (19980 - 875) / (1.5 ** 2 / 2))
    assert found["thdn_db"] == pytest.approx(expected, abs=0.3)
    assert found["noise_db"] == pytest.approx(expected, abs=0.5)
    # ten times the density: 20 dB more
    found = thdn.thdn(x + 10 * noise, FS, F0)
    assert found["thdn_db"] == pytest.approx(expected + 20, abs=0.3)


def test_noise_table_must_cover_the_band():
    freq = np.logspace(2, 6, 41)
    with pytest.raises(MeasureError, match="covers"):
        thdn.band_noise(32000, FS, freq, np.full(freq.size, 1e-7), seed=1)


def test_command_line_adds_noise(tmp_path, capsys):
    t, x = tone()
    record = write_record(tmp_path / "rec.txt", t, x)
    freq, density = noise_table()
    table = tmp_path / "noise.txt"
    table.write_text("frequency onoise_spectrum\n" + "\n".join(f"{f:.6e} {d:.6e}" for f, d in zip(freq, density)) + "\n")
    with pytest.raises(MeasureError, match="seed"):
        thdn.measure([str(record), "--freq", "1000", "--noise", str(table)])
    thdn.measure([str(record), "--freq", "1000", "--noise", str(table), "--seed", "5"])
    out = capsys.readouterr().out
    value = float(out.split("thdn_db = ")[1].split()[0])
    expected = 20 * math.log10(integrate_rms(freq, density) / (1.5 / math.sqrt(2)))
    assert value == pytest.approx(expected, abs=1.0)
    assert "seed 5" in out
