"""noise: the in-band output noise and its parts from the .noise spectra at the load."""

import re

import numpy as np

from meas.common import MeasureError, figure, main, read_wrdata, run_dir

BAND_HZ = (20.0, 20e3)
SPECTRA = "noise_spectra.txt"
TOTAL = "onoise_spectrum"
# a device's total: MOS 'onoise.m.PATH.msky130_fd_pr__MODEL', resistor 'onoise_r.PATH.rhead|rbody'
MOS_TOTAL = re.compile(r"^onoise\.m\.(?P<path>.+)\.msky130_fd_pr__\w+$")
RES_TOTAL = re.compile(r"^onoise_r\.(?P<path>.+)\.(rhead|rbody)$")
# device groups of INT1 (benches/noise.sp's instance names): figure -> (path prefixes, kinds, left out)
PAIR = ("xota1.xcore.xmn1", "xota1.xcore.xmn2")
LOADS = ("xota1.xcore.xm3", "xota1.xcore.xm4")
GROUPS = {
    "noise_rin_uv": (("xnet.xrinp", "xnet.xrinn"), ("r",), ()),
    "noise_rfb1_uv": (("xnet.xrf1",), ("r",), ()),
    "noise_t_uv": (("xnet.xrr",), ("r",), ()),
    "noise_pair_uv": (PAIR, ("m",), ()),
    "noise_loads_uv": (LOADS, ("m",), ()),
    "noise_ota1_rest_uv": (("xota1.",), ("m", "r"), PAIR + LOADS),
}


def integrate_rms(freq, density, band=BAND_HZ):
    """RMS over the band of a noise density: sqrt(integral of v(f)^2 df), trapezoid rule on the
    given points, which must start at or below band[0] and end at or above band[1]."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq.shape != density.shape:
        raise MeasureError("noise spectrum: fewer than two points, or frequency and density differ in length")
    lo, hi = band
    if freq[0] > lo * (1 + 1e-9) or freq[-1] < hi * (1 - 1e-9):
        raise MeasureError(f"noise spectrum covers {freq[0]:g}..{freq[-1]:g} Hz, not the band {lo:g}..{hi:g} Hz")
    if np.any(density < 0):
        raise MeasureError("noise spectrum: a density is negative")
    inside = (freq >= lo * (1 - 1e-9)) & (freq <= hi * (1 + 1e-9))
    f = freq[inside]
    p = density[inside] ** 2
    return float(np.sqrt(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(f))))


def device_totals(names):
    """Map each device contribution name to (kind, instance path): kind 'm' for a MOS device,
    'r' for one of a res_high_po's two resistors (head, body); other names are left out."""
    found = {}
    for name in names:
        match = MOS_TOTAL.match(name)
        if match:
            found[name] = ("m", match.group("path"))
            continue
        match = RES_TOTAL.match(name)
        if match:
            found[name] = ("r", match.group("path"))
    return found


def group_rms(freq, columns, names, prefix, kinds, leave_out=()):
    """RMS over the band of the devices whose path starts with prefix (a string or a tuple of them),
    whose kind is in kinds and whose path starts with none of leave_out:
    sqrt(sum over those devices of the integral of their density squared), since the squares of the
    contributions add up to the square of the total."""
    chosen = [name for name, (kind, path) in device_totals(names).items()
              if kind in kinds and path.startswith(prefix) and not path.startswith(tuple(leave_out))]
    if not chosen:
        raise MeasureError(f"no noise contribution of kind {'/'.join(kinds)} under {prefix}")
    return float(np.sqrt(sum(integrate_rms(freq, columns[name]) ** 2 for name in chosen)))


def header_names(path):
    """The vector names of a wrdata file's first line, the scale first."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(names) < 2:
        raise MeasureError(f"{path}: no header line of vector names")
    return names


def measure():
    """Print out_noise_uv, noise_res_uv, noise_ota1_uv and the figures of GROUPS from noise_spectra.txt
    in $SIGNOFF_DIR (ngspice's noise1 plot: onoise_spectrum and each device's part, V/sqrt(Hz))."""
    path = run_dir() / SPECTRA
    names = header_names(path)
    wanted = [TOTAL] + sorted(device_totals(names[1:]))
    data = read_wrdata(path, wanted)
    freq = data["scale"]
    figure("out_noise_uv", 1e6 * integrate_rms(freq, data[TOTAL]))
    figure("noise_res_uv", 1e6 * group_rms(freq, data, wanted, "xnet.", ("r",)))
    figure("noise_ota1_uv", 1e6 * group_rms(freq, data, wanted, "xota1.", ("m", "r")))
    for name, (prefix, kinds, leave_out) in GROUPS.items():
        figure(name, 1e6 * group_rms(freq, data, wanted, prefix, kinds, leave_out))


if __name__ == "__main__":
    main(measure)
