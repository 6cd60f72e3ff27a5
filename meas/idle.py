"""idle: power of the channel at zero input, with its code range and X1, X2 peaks."""

import numpy as np

from .common import MeasureError, figure, main, read_wrdata, run_dir
from .dcgain import codes_at
from .signal import sample_window, strobe_edges, switching_start, window_mean

SETTLE = 3e-6
SAMPLES = 40
SUPPLIES = ("avdd", "dvdd", "pvdd")


def supply_power(t, v, i, t0, t1):
    """-mean(v * i) over [t0, t1], in watts: the power the source delivers. ngspice's source current is
    positive into the + terminal, so a delivering source has i < 0."""
    return -window_mean(t, np.asarray(v) * np.asarray(i), t0, t1)


def measure_idle(data, settle=SETTLE, samples=SAMPLES):
    """Each supply's power over `samples` whole samples from `settle` after switching starts, their
    total, the code range and the X1, X2 peaks in that window, and the window."""
    t = data["scale"]
    strobes, level = strobe_edges(t, data["clkc"])
    t0, t1 = sample_window(strobes, switching_start(t, data["vbr"]) + settle, samples)
    powers = {name: supply_power(t, data[f"v_{name}"], data[f"i_{name}"], t0, t1) for name in SUPPLIES}
    if any(p <= 0 for p in powers.values()):
        raise MeasureError(f"a supply delivers no power: {powers}")
    inside = (t >= t0) & (t <= t1)
    codes = codes_at(t, [data[f"dq{i}"] for i in range(8)], strobes[(strobes >= t0) & (strobes < t1)], level)
    return {"powers": powers, "total": sum(powers.values()), "code_min": int(codes.min()), "code_max": int(codes.max()),
            "x1_peak": float(np.max(np.abs(data["x1"][inside]))), "x2_peak": float(np.max(np.abs(data["x2"][inside]))),
            "window": (t0, t1)}


def run():
    """Print power_mw, power_avdd_mw, power_dvdd_mw, power_pvdd_mw, code_min, code_max, x1_peak_v,
    x2_peak_v from idle.txt."""
    names = ["vbr", "x1", "x2", "clkc"] + [f"dq{i}" for i in range(8)] + [f"{k}_{s}" for s in SUPPLIES for k in ("v", "i")]
    found = measure_idle(read_wrdata(run_dir() / "idle.txt", names))
    print(f"window {found['window'][0]*1e6:.3f}..{found['window'][1]*1e6:.3f} us")
    figure("power_mw", 1e3 * found["total"])
    for name, watts in found["powers"].items():
        figure(f"power_{name}_mw", 1e3 * watts)
    figure("code_min", found["code_min"])
    figure("code_max", found["code_max"])
    figure("x1_peak_v", found["x1_peak"])
    figure("x2_peak_v", found["x2_peak"])


if __name__ == "__main__":
    main(run)
