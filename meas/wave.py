"""wave: the datasheet's plot of the bridge nodes and the load (make wave)."""

import sys
from pathlib import Path

import numpy as np

from .common import MeasureError, main, read_wrdata


def plot(folder, out):
    """Plot wave.txt of folder into out: OUTP and OUTN over the run's last 1.5 us (top), the load over
    the whole run (bottom); a run that ends before 4 us is an error."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = read_wrdata(Path(folder) / "wave.txt", ["voutp", "voutn", "vload"])
    t = data["scale"]
    end = t[-1] * 1e6
    if end < 4.0:
        raise MeasureError(f"the run ends at {end:.2f} us; the plot needs switching up to 4 us or later")
    start = end - 1.5
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5.5), dpi=90)
    zoom = (t >= start * 1e-6) & (t <= end * 1e-6)
    top.plot(t[zoom] * 1e6, data["voutp"][zoom], label="OUTP")
    top.plot(t[zoom] * 1e6, data["voutn"][zoom], label="OUTN", alpha=0.8)
    for edge in np.arange(start, end, 0.25):
        top.axvline(edge, color="0.85", lw=0.6, zorder=0)
    top.set_xlabel("time (us); grey lines 250 ns apart (not aligned to the samples)")
    top.set_ylabel("bridge node (V)")
    top.set_title("squarewave-driver at typical, +0.5 V in: double-sided PWM, 2 MHz carrier\n(drawn half bridge extracted, the other blocks schematic)", fontsize=10)
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(t * 1e6, data["vload"], color="C2")
    bottom.set_xlabel("time (us): supplies ramp to 0.5 us, EN at 2 us, input +0.5 V throughout")
    bottom.set_ylabel("load, 32 ohm (V)")
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def run():
    """python3 -m meas.wave RUN_FOLDER OUT.png"""
    if len(sys.argv) != 3:
        raise MeasureError("usage: python3 -m meas.wave RUN_FOLDER OUT.png")
    plot(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    main(run)
