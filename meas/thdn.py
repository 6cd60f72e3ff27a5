"""THD+N of a tone record: 4-term Blackman-Harris window, 20 Hz to 20 kHz."""

import argparse
import math

import numpy as np

from meas.common import MeasureError, figure, main, read_wrdata

BAND_HZ = (20.0, 20e3)
BH4 = (0.35875, 0.48829, 0.14128, 0.01168)
HALF_WIDTH = 3          # a tone's bins either side of its own under the periodic window
MIN_PERIODS = 8         # fewer: the fundamental's bins reach DC's and the band below it
HARMONICS = range(2, 10)


def blackman_harris(n):
    """Periodic 4-term Blackman-Harris window: w[i] = a0 - a1 cos(2 pi i/n) + a2 cos(4 pi i/n) - a3 cos(6 pi i/n)."""
    phase = 2 * np.pi * np.arange(n) / n
    a0, a1, a2, a3 = BH4
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def sample_rate(t, rel=1e-6):
    """fs of an evenly sampled record: 1 / mean spacing; spacing that varies by more than rel fails."""
    t = np.asarray(t, dtype=float)
    if t.size < 2:
        raise MeasureError("a record of fewer than two samples")
    dt = np.diff(t)
    mean = (t[-1] - t[0]) / (t.size - 1)
    if not mean > 0 or np.max(np.abs(dt - mean)) > rel * mean:
        raise MeasureError(f"samples not evenly spaced (spacing {dt.min():.6g} .. {dt.max():.6g} s)")
    return 1.0 / mean


def whole_periods(n, fs, f0, tol=1e-6):
    """The number of tone periods in n samples, n f0 / fs, which must be an integer of at least MIN_PERIODS."""
    periods = n * f0 / fs
    whole = round(periods)
    if abs(periods - whole) > tol * max(1.0, periods):
        raise MeasureError(f"the record holds {periods:.6f} periods of {f0:g} Hz, not a whole number")
    if whole < MIN_PERIODS:
        raise MeasureError(f"the record holds {whole} periods of {f0:g} Hz; at least {MIN_PERIODS} needed")
    return whole


def spectrum_power(x):
    """|X_k|^2 of the windowed record, k = 0 .. n/2 (the mean taken out first)."""
    x = np.asarray(x, dtype=float)
    return np.abs(np.fft.rfft(blackman_harris(x.size) * (x - x.mean()))) ** 2


def thdn(x, fs, f0, band=BAND_HZ):
    """Figures of a record x at fs holding whole periods P of f0: {'thdn_db', 'thd_db', 'noise_db',
    'h2_dbc' .. 'h9_dbc' (None above the band), 'periods', 'fund_rms'}. The tone sits on bin P, and the
    periodic window spreads it over bins P-3 .. P+3 alone; with X the DFT of w (x - mean x):
        P_fund = sum |X_k|^2 over k = P-3 .. P+3
        P_h    = sum |X_k|^2 over k = hP-3 .. hP+3           (h = 2 .. 9, in band)
        P_rest = sum |X_k|^2 over 20 Hz <= f_k <= 20 kHz, the fundamental's bins out
        THD+N = 10 log10(P_rest / P_fund),  THD = 10 log10(sum P_h / P_fund)
        noise = mean |X_k|^2 of the in-band bins of neither tone nor harmonic, times P_rest's bin count
    One window on tone and noise, so the ratios need no correction. The noise within the
    fundamental's 7 bins is not counted: 0.2 dB of white noise for 8 periods of 1 kHz at 4 MHz."""
    x = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(x)):
        raise MeasureError("the record holds nan or inf")
    periods = whole_periods(x.size, fs, f0)
    power = spectrum_power(x)
    freq = np.arange(power.size) * fs / x.size
    if band[1] >= fs / 2:
        raise MeasureError(f"the band's top {band[1]:g} Hz is not below fs/2 = {fs / 2:g} Hz")
    fund = slice(periods - HALF_WIDTH, periods + HALF_WIDTH + 1)
    p_fund = float(np.sum(power[fund]))
    if not p_fund > 0:
        raise MeasureError(f"no tone at {f0:g} Hz in the record")
    in_band = (freq >= band[0]) & (freq <= band[1])
    rest = in_band.copy()
    rest[fund] = False
    p_rest = float(np.sum(power[rest]))
    found = {"periods": periods}
    p_harm = 0.0
    clean = rest.copy()
    for h in HARMONICS:
        centre = h * periods
        if centre + HALF_WIDTH >= power.size or freq[centre] > band[1]:
            found[f"h{h}_dbc"] = None
            continue
        cells = slice(centre - HALF_WIDTH, centre + HALF_WIDTH + 1)
        p = float(np.sum(power[cells]))
        p_harm += p
        clean[cells] = False
        found[f"h{h}_dbc"] = 10 * math.log10(max(p, 1e-300) / p_fund)
    if not np.any(clean):
        raise MeasureError("no in-band bin is free of the tone and its harmonics")
    p_noise = float(np.mean(power[clean])) * int(np.sum(rest))
    window = blackman_harris(x.size)
    found["fund_rms"] = math.sqrt(2 * p_fund / (x.size * np.sum(window ** 2)))
    found["thdn_db"] = 10 * math.log10(max(p_rest, 1e-300) / p_fund)
    found["thd_db"] = 10 * math.log10(max(p_harm, 1e-300) / p_fund)
    found["noise_db"] = 10 * math.log10(max(p_noise, 1e-300) / p_fund)
    return found


def read_noise_table(path, column="onoise_spectrum"):
    """(frequency, density in V/sqrt(Hz)) from a file with a header line: the first column frequency in Hz,
    the named column the density at the load (ngspice's wrdata of a .noise run)."""
    data = read_wrdata(path, [column])
    freq, density = data["scale"], data[column]
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequencies not rising")
    if np.any(density < 0):
        raise MeasureError(f"{path}: a negative density")
    return freq, density


def cumulative_power(freq, density, f):
    """Integral of S = density^2 from freq[0] to f (S linear between the table's points, the rule by which
    meas/noise.integrate_rms integrates it); f within the table."""
    freq = np.asarray(freq, dtype=float)
    s = np.asarray(density, dtype=float) ** 2
    at_points = np.concatenate([[0.0], np.cumsum(0.5 * (s[1:] + s[:-1]) * np.diff(freq))])
    f = np.asarray(f, dtype=float)
    i = np.clip(np.searchsorted(freq, f, side="right") - 1, 0, freq.size - 2)
    d = f - freq[i]
    slope = (s[i + 1] - s[i]) / (freq[i + 1] - freq[i])
    return at_points[i] + s[i] * d + 0.5 * slope * d * d


def band_noise(n, fs, freq, density, seed, band=BAND_HZ):
    """A noise sequence of n samples at fs with the table's spectrum (freq in Hz, density in V/sqrt(Hz))
    over the band and nothing outside it. DFT bin k stands for the frequencies within half a bin of f_k,
    cut to the band (the first and last in-band bins reach the band's edges); it gets the table's power
    over them, P_k = integral of S df (S the density squared, linear between the table's points), as a
    cosine of amplitude sqrt(2 P_k) at a phase drawn by numpy.random.default_rng(seed), uniform. Its
    in-band rms is the table's, sqrt(integral of S over the band)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9):
        raise MeasureError(f"the noise table covers {freq[0]:g} .. {freq[-1]:g} Hz, not the band {band[0]:g} .. {band[1]:g} Hz")
    step = fs / n
    bins = np.arange(1, (n - 1) // 2 + 1)
    lo = np.clip((bins - 0.5) * step, band[0], band[1])
    hi = np.clip((bins + 0.5) * step, band[0], band[1])
    inside = hi > lo
    if not np.any(inside):
        raise MeasureError(f"no DFT bin of {n} samples at {fs:g} Hz falls in the band")
    first, last = np.nonzero(inside)[0][[0, -1]]
    lo[first], hi[last] = band[0], band[1]
    power = cumulative_power(freq, density, hi[inside]) - cumulative_power(freq, density, lo[inside])
    rng = np.random.default_rng(seed)
    spectrum = np.zeros(n // 2 + 1, dtype=complex)
    # a bin of value X gives a cosine of amplitude 2|X|/n: |X| = n sqrt(2 P)/2
    spectrum[bins[inside]] = n * np.sqrt(2 * power) / 2 * np.exp(2j * np.pi * rng.random(int(inside.sum())))
    return np.fft.irfft(spectrum, n)


def band_rms(freq, density, band=BAND_HZ):
    """The table's rms over the band: sqrt(integral of S df from band[0] to band[1])."""
    return float(np.sqrt(cumulative_power(freq, density, band[1]) - cumulative_power(freq, density, band[0])))


def in_band_rms(x, fs, band=BAND_HZ):
    """rms of the part of x between band[0] and band[1] (rectangular DFT): sqrt(sum 2|X_k|^2) / n."""
    x = np.asarray(x, dtype=float)
    spectrum = np.fft.rfft(x)
    fk = np.arange(spectrum.size) * fs / x.size
    inside = (fk >= band[0]) & (fk <= band[1]) & (fk > 0)
    return float(np.sqrt(2 * np.sum(np.abs(spectrum[inside]) ** 2)) / x.size)


def select(t, x, fs, f0, periods=None, tstart=None):
    """The part of the record to measure: the last `periods` periods, or every sample from tstart on."""
    if periods is not None:
        n = periods * fs / f0
        if abs(n - round(n)) > 1e-6 * n:
            raise MeasureError(f"{periods} periods of {f0:g} Hz are {n:.6f} samples at {fs:g} Hz, not a whole number")
        n = int(round(n))
        if n > len(x):
            raise MeasureError(f"{periods} periods need {n} samples; the record holds {len(x)}")
        return x[-n:]
    if tstart is not None:
        keep = np.asarray(t) >= tstart
        if not np.any(keep):
            raise MeasureError(f"no sample at or after {tstart:g} s")
        return x[keep]
    return x


def measure(argv=None):
    """python3 -m meas.thdn FILE --freq 1000 [--column vload_v] [--periods 8] [--tstart 1e-3]
    [--noise TABLE [--noise-column onoise_spectrum] --seed N]: read the record (a header line of column
    names, time in s first, as model/tb_model.sv or wrdata writes), add the seeded noise if asked, print
    h2_dbc .. h9_dbc, thd_db, noise_db, thdn_db."""
    parser = argparse.ArgumentParser(description="THD+N of a tone record")
    parser.add_argument("record")
    parser.add_argument("--freq", type=float, required=True, help="tone, Hz")
    parser.add_argument("--column", default="vload_v")
    parser.add_argument("--periods", type=int, help="measure the last PERIODS periods")
    parser.add_argument("--tstart", type=float, help="measure from this time on, s")
    parser.add_argument("--noise", help="noise table: header line, frequency in Hz, density in V/sqrt(Hz)")
    parser.add_argument("--noise-column", default="onoise_spectrum")
    parser.add_argument("--seed", type=int, help="seed of the added noise (required with --noise)")
    args = parser.parse_args(argv)
    data = read_wrdata(args.record, [args.column])
    fs = sample_rate(data["scale"])
    x = select(data["scale"], data[args.column], fs, args.freq, args.periods, args.tstart)
    if args.noise:
        if args.seed is None:
            raise MeasureError("--noise needs --seed")
        freq, density = read_noise_table(args.noise, args.noise_column)
        noise = band_noise(x.size, fs, freq, density, args.seed)
        print(f"added noise: {in_band_rms(noise, fs) * 1e6:.2f} uVrms in band (table: "
              f"{band_rms(freq, density) * 1e6:.2f} uVrms), seed {args.seed}")
        x = x + noise
    found = thdn(x, fs, args.freq)
    print(f"{found['periods']} periods of {args.freq:g} Hz, {x.size} samples at {fs / 1e6:g} MHz; "
          f"fundamental {found['fund_rms']:.6g} Vrms")
    for h in HARMONICS:
        if found[f"h{h}_dbc"] is not None:
            figure(f"h{h}_dbc", found[f"h{h}_dbc"])
    figure("thd_db", found["thd_db"])
    figure("noise_db", found["noise_db"])
    figure("thdn_db", found["thdn_db"])


if __name__ == "__main__":
    main(measure)
