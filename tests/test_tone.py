"""Tests of meas/tone.py"""

import math

import numpy as np
import pytest

from meas import tone
from meas.common import MeasureError
from meas.signal import strobe_edges
from model import run as model

FS = 4e6
F0 = 4e3
N = 1000            # one period of 4 kHz at 4 MHz
T = 1 / FS
BAND_FRACTION = 2 * (20e3 - 20.0) / FS   # the band's share of 0 .. fs/2
WHITE_DB = -0.99                           # white noise against its band power (one_period_thdn's docstring)


def period(amp=1.5, harmonics=(), phase=0.3, dc=0.02):
    """One period at FS: dc + amp sin(2 pi f0 t + phase) + (h, dBc) harmonics."""
    t = np.arange(N) / FS
    x = dc + amp * np.sin(2 * np.pi * F0 * t + phase)
    for h, dbc in harmonics:
        x += amp * 10 ** (dbc / 20) * np.sin(2 * np.pi * h * F0 * t + 0.7 * h)
    return x


# ---- one-period THD+N ------------------------------------------------------------------------------

def test_fundamental_and_dc_are_fitted():
    found = tone.one_period_thdn(period(amp=1.5, dc=0.02), FS, F0)
    assert found["fund_amp"] == pytest.approx(1.5, rel=1e-9)
    assert found["dc"] == pytest.approx(0.02, abs=1e-12)
    assert found["thdn_db"] < -250


@pytest.mark.parametrize("h, dbc", [(2, -60.0), (3, -80.0), (4, -70.0)])
def test_one_harmonic_at_known_level(h, dbc):
    for phase in (0.0, 1.0, 2.5):
        x = period(amp=1.5) + 1.5 * 10 ** (dbc / 20) * np.sin(2 * np.pi * h * F0 * np.arange(N) / FS + phase)
        assert tone.one_period_thdn(x, FS, F0)["thdn_db"] == pytest.approx(dbc, abs=0.15)


def test_harmonic_at_the_band_edge_reads_low():
    # h5 sits on 20 kHz: a quarter of its 7 bins' power lies above the band
    x = period(amp=1.0, harmonics=[(5, -60.0)])
    assert tone.one_period_thdn(x, FS, F0)["thdn_db"] == pytest.approx(-61.25, abs=0.05)


def test_white_noise_at_known_level():
    # 400 one-period records of a 1 V tone with 1 mV rms white noise: the mean power reads the band's
    # power 0.99 dB low (the fit's bins), within 0.3 dB (0.1 dB the mean's own scatter)
    rng = np.random.default_rng(11)
    sigma = 1e-3
    powers = [10 ** (tone.one_period_thdn(period(amp=1.0) + rng.normal(0, sigma, N), FS, F0)["thdn_db"] / 10)
              for _ in range(400)]
    expected = 10 * math.log10(sigma ** 2 * BAND_FRACTION / 0.5) + WHITE_DB
    assert 10 * math.log10(np.mean(powers)) == pytest.approx(expected, abs=0.3)


def test_harmonic_and_noise_add():
    # h3 at -60 dBc and white noise at -60 dB in band (less 0.99 dB), over 400 records
    rng = np.random.default_rng(5)
    sigma = math.sqrt(1e-6 * 0.5 / BAND_FRACTION)
    powers = [10 ** (tone.one_period_thdn(period(amp=1.0, harmonics=[(3, -60.0)]) + rng.normal(0, sigma, N),
                                          FS, F0)["thdn_db"] / 10) for _ in range(400)]
    expected = 10 * math.log10(1e-6 + 1e-6 * 10 ** (WHITE_DB / 10))
    assert 10 * math.log10(np.mean(powers)) == pytest.approx(expected, abs=0.3)


def test_noise_far_above_the_band_stays_out():
    # white noise above 400 kHz at -38 dBc in all: under the window it reads about -100 dBc in the mean
    # of 64 periods (a rectangular window reads -88 dBc)
    rng = np.random.default_rng(3)
    long = rng.normal(0, 1e-2, 64 * N)
    spectrum = np.fft.rfft(long)
    spectrum[: int(400e3 / (FS / long.size))] = 0
    high = np.fft.irfft(spectrum, long.size)
    found = [tone.one_period_thdn(period(amp=1.0) + high[k * N:(k + 1) * N], FS, F0)["thdn_db"] for k in range(64)]
    assert 10 * math.log10(np.mean(10 ** (np.array(found) / 10))) < -97


def test_halved_fundamental_reads_6_db_worse():
    x = period(harmonics=[(3, -70.0)])
    fund = 1.5 * np.sin(2 * np.pi * F0 * np.arange(N) / FS + 0.3)
    full = tone.one_period_thdn(x, FS, F0)["thdn_db"]
    half = tone.one_period_thdn(x - 0.5 * fund, FS, F0)["thdn_db"]
    assert half - full == pytest.approx(20 * math.log10(2), abs=0.01)


def test_doubled_residue_reads_6_db_worse():
    fund = period(amp=1.5)
    h = period(amp=1.5, harmonics=[(2, -70.0)]) - fund
    one = tone.one_period_thdn(fund + h, FS, F0)["thdn_db"]
    two = tone.one_period_thdn(fund + 2 * h, FS, F0)["thdn_db"]
    assert two - one == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("n, f0", [(N, 4.1e3), (2 * N, F0), (N - 1, F0), (N // 2, F0)])
def test_not_one_whole_period_fails(n, f0):
    x = np.sin(2 * np.pi * f0 * np.arange(n) / FS)
    with pytest.raises(MeasureError, match="not one"):
        tone.one_period_thdn(x, FS, f0)


def test_nan_or_no_tone_fails():
    x = period()
    x[10] = np.nan
    with pytest.raises(MeasureError):
        tone.one_period_thdn(x, FS, F0)
    with pytest.raises(MeasureError, match="no tone"):
        tone.one_period_thdn(np.full(N, 0.3), FS, F0)


# ---- sample means against the strobe ------------------------------------------------------------------

def clkc_wave(t, first, width=31.25e-9, ramp=1e-9, high=1.8):
    """A strobe: rises over ramp at first + k T, high for width; returns its values at t."""
    phase = (t - first) % T
    up = np.clip(phase / ramp, 0, 1)
    down = np.clip((phase - width) / ramp, 0, 1)
    return np.where(t < first, 0.0, high * (up - down))


def square_record(first, widths, offsets, ramp=2e-9, dt=1e-9):
    """A square wave of 1 V, in sample k (from first + k T) rising at offsets[k] over ramp, high for
    widths[k] - ramp, falling over ramp: its mean over sample k is widths[k] / T. Edges are exact points."""
    points = [(0.0, 0.0)]
    for k, (w, o) in enumerate(zip(widths, offsets)):
        s = first + k * T + o
        points += [(s, 0.0), (s + ramp, 1.0), (s + w, 1.0), (s + w + ramp, 0.0)]
    end = first + len(widths) * T + 10e-9
    grid = np.arange(0, end, dt)
    t = np.union1d(grid, [p[0] for p in points])
    y = np.interp(t, [p[0] for p in points] + [end], [p[1] for p in points] + [0.0])
    return t, y


def test_sample_means_of_a_square_wave():
    first = 0.3e-6 + 0.5e-9      # the strobe crosses half its level 0.5 ns into its 1 ns ramp
    widths = np.array([40, 180, 95, 230, 10, 125]) * 1e-9
    offsets = np.array([5, 20, 140, 10, 200, 60]) * 1e-9
    t, y = square_record(first, widths, offsets)
    strobes, _ = strobe_edges(t, clkc_wave(t, first - 0.5e-9))
    edges = tone.sample_edges(strobes, 0.25e-6, len(widths), T)
    assert edges[0] == pytest.approx(first, abs=1e-13)
    assert tone.sample_means(t, y, edges) == pytest.approx(widths / T, abs=1e-9)


def test_sample_means_with_an_edge_as_two_points():
    t = np.array([0, 100e-9, 100e-9, 250e-9, 250e-9, 400e-9, 500e-9])
    y = np.array([0, 0, 2.0, 2.0, -1.0, -1.0, -1.0])
    means = tone.sample_means(t, y, [0, 250e-9, 500e-9])
    assert means == pytest.approx([2.0 * 150 / 250, -1.0], abs=1e-12)


def test_sample_edges_one_slot_late_read_other_means():
    # boundaries one slot late move part of the pulses into the next sample
    widths = np.array([40, 180, 95, 230, 10, 125]) * 1e-9
    offsets = np.array([5, 20, 140, 10, 200, 60]) * 1e-9
    first = 0.3e-6
    t, y = square_record(first, widths, offsets)
    late = first + 31.25e-9 + np.arange(6) * T
    assert np.max(np.abs(tone.sample_means(t, y, late) - widths[:5] / T)) > 0.05


def test_sample_edges_too_few_or_missed_fail():
    with pytest.raises(MeasureError, match="needed"):
        tone.sample_edges(np.arange(6) * T, 0.0, 6, T)
    with pytest.raises(MeasureError, match="spacing"):
        tone.sample_edges(np.array([0, 1, 2, 3.2, 4, 5, 6, 7]) * T, 0.0, 6, T)
    with pytest.raises(MeasureError, match="spacing"):
        tone.sample_edges(np.array([0, 1, 2, 4, 5, 6, 7, 8]) * T, 0.0, 6, T)


def test_sample_edges_start_at_tstart():
    edges = tone.sample_edges(np.arange(20) * T, 2.5 * T, 6, T)
    assert edges[0] == pytest.approx(3 * T) and edges.size == 7
    assert tone.sample_edges(np.arange(20) * T, 3 * T, 6, T)[0] == pytest.approx(3 * T)


def test_sample_means_edges_not_rising_fail():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="rising"):
        tone.sample_means(t, t, [0.5e-6, 0.25e-6])


def test_sample_means_outside_the_record_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="outside"):
        tone.sample_means(t, t, [0.5e-6, 1.25e-6])


# ---- codes ------------------------------------------------------------------------------------------

def test_code_shares_and_mean_step():
    codes = [2, 3, 3, 4, 4, 4, 5, 5, 6, 6]
    assert tone.code_shares(codes) == pytest.approx([0, 0, 0.1, 0.2, 0.3, 0.2, 0.2, 0, 0])
    assert tone.mean_step([4, 5, 4, 4, 6]) == pytest.approx(1.0)
    assert tone.mean_step([6, 4, 4, 5, 4]) == pytest.approx(1.0)
    assert tone.mean_step([0, 8]) == pytest.approx(8.0)


@pytest.mark.parametrize("codes", [[], [3, 9], [3, -1], [3, 2.5]])
def test_bad_codes_fail(codes):
    with pytest.raises(MeasureError):
        tone.code_shares(codes)


def test_one_code_has_no_step():
    with pytest.raises(MeasureError):
        tone.mean_step([4])


def test_disagreements_in_both_orders():
    a = tone.code_shares([2] * 7 + [3] * 32 + [4] * 21 + [5] * 32 + [6] * 8)
    b = tone.code_shares([1] * 5 + [2] * 10 + [3] * 20 + [4] * 30 + [5] * 20 + [6] * 10 + [7] * 5)
    for x, y in ((a, b), (b, a)):
        lines = tone.disagreements(x, y, 0.50, 0.65, 0.10, 0.20)
        assert len(lines) == 1 and "code shares differ by up to 0.120" in lines[0]
        assert "code 3" in lines[0] and "code 5" in lines[0] and "code 4" not in lines[0]
    for s1, s2 in ((0.50, 0.65), (0.65, 0.50)):
        assert len(tone.disagreements(a, b, s1, s2, 0.10, 0.14)) == 2
        assert len(tone.disagreements(a, b, s1, s2, 0.13, 0.14)) == 1
        assert len(tone.disagreements(a, b, s1, s2, 0.13, 0.16)) == 0
    assert "+0.150" in tone.disagreements(a, b, 0.50, 0.65, 0.13, 0.14)[0]
    assert "-0.150" in tone.disagreements(a, b, 0.65, 0.50, 0.13, 0.14)[0]
    assert tone.disagreements(a, a, 0.50, 0.50, 0.0, 0.0) == []


# ---- records ----------------------------------------------------------------------------------------

def transistor_file(path, count=64, first=5e-6 + 2.5e-9, garble=None):
    """A transistor record: the bridge switching from 1 us, a strobe each T at first (5 ns edges on a
    2.5 ns grid, crossing half at first), the load a
    sine of one period over count samples, codes k % 9 set on the comparators 5 ns after each strobe."""
    dt = 2.5e-9
    t = np.arange(0, first + (count + 4) * T, dt)
    f0 = FS / count
    vload = 1.2 * np.sin(2 * np.pi * f0 * t)
    vbr = np.where(t > 1e-6, 3.3 * np.sign(np.sin(2 * np.pi * 32e6 * t)), 0.0)
    k = np.floor((t - first - 5e-9) / T).astype(int)
    codes = np.where(k >= 0, k % 9, 4)
    rows = [t, vload, vbr, 0.1 * np.sin(2 * np.pi * 1e6 * t), 0.05 * np.cos(2 * np.pi * 1e6 * t),
            clkc_wave(t, first - 2.5e-9, ramp=5e-9)] + [np.where(codes > i, 1.8, 0.0) for i in range(8)]
    lines = ["time " + " ".join(tone.NAMES)] + [" ".join(f"{v:.12e}" for v in row) for row in np.column_stack(rows)]
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path, f0


def test_transistor_reading(tmp_path):
    path, f0 = transistor_file(tmp_path / "tone.txt")
    found = tone.transistor_reading(path, 4.9e-6, 64, T, 2e-6)
    assert found["t0"] == pytest.approx(5e-6 + 2.5e-9, abs=1e-12)
    assert list(found["codes"]) == [k % 9 for k in range(64)]
    # the sine's exact mean over each sample, against the trapezoids of a 2.5 ns grid
    e = found["t0"] + np.arange(65) * T
    w = 2 * np.pi * f0
    exact = 1.2 * (np.cos(w * e[:-1]) - np.cos(w * e[1:])) / (w * T)
    assert found["vload"] == pytest.approx(exact, abs=1e-5)
    assert tone.one_period_thdn(found["vload"], FS, f0, band=(20.0, 200e3))["fund_amp"] == pytest.approx(1.2, rel=1e-3)
    assert found["x1_peak"] == pytest.approx(0.1, rel=1e-3)


def test_transistor_reading_needs_settling(tmp_path):
    path, _ = transistor_file(tmp_path / "tone.txt")
    with pytest.raises(MeasureError, match="switching started"):
        tone.transistor_reading(path, 4.9e-6, 64, T, 4.5e-6)


@pytest.mark.parametrize("garble", [1, 700, 2000])
def test_transistor_reading_garbled_line_fails(tmp_path, garble):
    path, _ = transistor_file(tmp_path / "tone.txt", garble=garble)
    with pytest.raises(MeasureError, match="not numbers"):
        tone.transistor_reading(path, 4.9e-6, 64, T, 2e-6)


def test_transistor_reading_short_or_missing_fails(tmp_path):
    path, _ = transistor_file(tmp_path / "tone.txt")
    with pytest.raises(MeasureError, match="needed"):
        tone.transistor_reading(path, 4.9e-6, 70, T, 2e-6)
    with pytest.raises(MeasureError, match="no such file"):
        tone.transistor_reading(tmp_path / "none.txt", 4.9e-6, 64, T, 2e-6)


def model_record(rows=100, start=0.0):
    ends = start + T * (1 + np.arange(rows))
    return {"scale": ends, "vload_v": np.arange(rows, dtype=float), "code": np.arange(rows) % 9}


def test_model_reading_splits_periods_from_tstart():
    found = tone.model_reading(model_record(), 10 * T, 20, 3, T)
    assert found["t0"] == pytest.approx(10 * T)
    assert found["vload"].shape == (3, 20)
    assert list(found["vload"][1]) == list(range(30, 50))
    assert list(found["codes"][2][:3]) == [50 % 9, 51 % 9, 52 % 9]


def test_model_reading_short_or_uneven_fails():
    with pytest.raises(MeasureError, match="need"):
        tone.model_reading(model_record(), 50 * T, 20, 3, T)
    rec = model_record()
    rec["scale"][40] += 0.1 * T
    with pytest.raises(MeasureError, match="evenly"):
        tone.model_reading(rec, 10 * T, 20, 3, T)


def test_model_record_garbled_line_fails(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("t_s vload_v vbr_v code x1_v x2_v\n2.5e-7 0.1 0.2 4 0.01 0.02\n5e-7 0.1 0.2 4 O.01 0.02\n")
    with pytest.raises(MeasureError, match="not numbers"):
        model.read_record(path)
