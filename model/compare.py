#!/usr/bin/env python3
"""compare bench: the model against the transistors at idle and at +0.5 V DC."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import dcgain  # noqa: E402
from meas.common import MeasureError, figure, main, read_wrdata  # noqa: E402
from meas.signal import strobe_edges, switching_start  # noqa: E402
from model import params, run as model  # noqa: E402

INPUTS = {"idle": 0.0, "peak": 0.5}
# Raise EN 3.5 us after the supply ramp starts, as the datasheet asks (2.5 us or more after the
# supplies), and start the window 5.5 us after switching starts: with EN at 2 us the OTAs were still
# settling, and the transistors left X1 with an offset that drove a limit cycle at idle, a start the
# model does not carry (notes/compare-code-share.md).
TSTOP = 27.5e-6     # s: 72 samples in the window
SETTLE = 5.5e-6     # s after switching starts
TEN = 3.5e-6
START = 0.55e-6     # s from EN to switching: two synchronising flops and two samples
MINUTES = 40
HIST_LIMIT = 0.10   # largest difference of a code's share
PEAK_LIMIT = 0.25   # largest relative difference of an X1 or X2 peak


def transistor_reading(path):
    """Codes at the strobes from SETTLE after switching starts, and the X1 and X2 peaks from then on."""
    d = read_wrdata(path, dcgain.NAMES)
    t = d["scale"]
    strobes, level = strobe_edges(t, d["clkc"])
    start = switching_start(t, d["vbr"]) + SETTLE
    strobes = strobes[strobes >= start]
    codes = dcgain.codes_at(t, [d[f"dq{i}"] for i in range(8)], strobes, level)
    inside = t >= start
    return codes, float(np.max(np.abs(d["x1"][inside]))), float(np.max(np.abs(d["x2"][inside])))


def model_reading(rec, out, tsettle):
    """Codes of the samples from tsettle on (the record), and the X1 and X2 peaks over every step from
    tsettle on (the model's own printout), as the transistors' are read over their waveform."""
    if model.switching_start(rec) + SETTLE > tsettle + 0.25e-6:
        raise MeasureError(f"the model started switching later than {tsettle - SETTLE:.3g} s")
    keep = rec["scale"] > tsettle
    return rec["code"][keep].astype(int), out["x1_peak_v"], out["x2_peak_v"]


def histogram(codes):
    """Share of each code 0..8: count / number of samples."""
    counts = np.bincount(np.asarray(codes, int), minlength=9)[:9]
    return counts / max(1, counts.sum())


def run():
    """Block runs and transistor runs side by side, then the model; prints both and the mismatches."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    p, _ = params.block_runs_beside(folder, params.channel_texts(folder, INPUTS, TSTOP, "compare", TEN), MINUTES)
    params.write_params(p, folder / "model.params")
    mismatches = 0
    for name, vdiff in INPUTS.items():
        tr_codes, tr_x1, tr_x2 = transistor_reading(folder / f"tr_{name}" / "dcgain.txt")
        tsettle = TEN + START + SETTLE
        rec, out = model.simulate(folder / "model.params", folder / f"model_{name}", TSTOP, vdc=vdiff, ten=TEN,
                                  tsettle=tsettle)
        md_codes, md_x1, md_x2 = model_reading(rec, out, tsettle)
        ht, hm = histogram(tr_codes), histogram(md_codes)
        print(f"{name} ({vdiff:+.1f} V): {len(tr_codes)} transistor samples, {len(md_codes)} model samples")
        print("  code        " + " ".join(f"{k:6d}" for k in range(9)))
        print("  transistors " + " ".join(f"{v:6.3f}" for v in ht))
        print("  model       " + " ".join(f"{v:6.3f}" for v in hm))
        print(f"  X1 peak: transistors {tr_x1:.3f} V, model {md_x1:.3f} V; X2 peak: transistors {tr_x2:.3f} V, model {md_x2:.3f} V")
        worst = float(np.max(np.abs(ht - hm)))
        if worst > HIST_LIMIT:
            mismatches += 1
            print(f"  MISMATCH: a code's share differs by {worst:.3f} (limit {HIST_LIMIT})")
        for label, a, b in (("X1", tr_x1, md_x1), ("X2", tr_x2, md_x2)):
            if abs(b - a) > PEAK_LIMIT * a:
                mismatches += 1
                print(f"  MISMATCH: {label} peak differs by {100 * (b - a) / a:+.0f} % (limit {100 * PEAK_LIMIT:.0f} %)")
    figure("mismatches", mismatches)


if __name__ == "__main__":
    main(run)
