"""powerup: the bridge and the load while the supplies come up in either order with EN low."""

import numpy as np

from .common import MeasureError, figure, main, read_wrdata, run_dir
from .signal import window_mean

NAMES = ["vbr", "vload", "v_pvdd", "v_dvdd", "ls_p", "ls_n"]


def peak_and_mean(t, v):
    """(max |v|, time average of v over the record)."""
    return float(np.max(np.abs(v))), window_mean(t, v, float(t[0]), float(t[-1]))


def measure(path=None):
    """Print vbr_peak_v, vbr_mean_v, load_peak_v, load_mean_v and ls_peak_v over the whole run; a PVDD or
    DVDD that never rises above 1 V is an error (the run did not sequence the supplies)."""
    d = read_wrdata(path or run_dir() / "powerup.txt", NAMES)
    t = d["scale"]
    for name in ("v_pvdd", "v_dvdd"):
        if np.max(d[name]) < 1.0:
            raise MeasureError(f"{name} never rose above 1 V: the supplies did not come up")
    for name, key in (("vbr", "vbr"), ("load", "vload")):
        peak, mean = peak_and_mean(t, d[key])
        figure(f"{name}_peak_v", peak)
        figure(f"{name}_mean_v", mean)
    figure("ls_peak_v", float(max(np.max(d["ls_p"]), np.max(d["ls_n"]))))


if __name__ == "__main__":
    main(measure)
