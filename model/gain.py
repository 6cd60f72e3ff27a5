#!/usr/bin/env python3
"""model_gain bench: the model's closed-loop DC gain against the transistors' at the same corner."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import dcgain  # noqa: E402
from meas.common import MeasureError, figure, main, read_wrdata  # noqa: E402
from model import params, run as model  # noqa: E402

POLARITIES = {"pos": 0.5, "neg": -0.5}
TSTOP = 9.5e-6      # s: switching from about 2.55 us, then SETTLE and WINDOW samples
SETTLE = 2.5e-6     # s after the bridge starts to switch: 1 us left up to 0.7 % (notes/model-gain-settle.md)
WINDOW = 16         # samples (4 us): with the corner's own Rfb1*C1 the ideal loop leaves 0.000 % (finding U)
TEN = 2e-6          # s, EN's rising edge, as benches/dcgain.sp
MINUTES = 20


def run():
    """Block runs and the transistor runs side by side, then the model at each input; print agree_pct =
    model's gain error - transistors' (percentage points), +0.5 V first."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = {name: folder / f"tr_{name}" for name in POLARITIES}
    p, _ = params.block_runs_beside(folder, params.channel_texts(folder, POLARITIES, TSTOP, "model_gain"), MINUTES)
    rfb1, c1 = p["rfb1_ohm"], p["c1_f"]
    params.write_params(p, folder / "model.params")
    agree = []
    for name, vdiff in POLARITIES.items():
        tr = dcgain.measure_dc(read_wrdata(runs[name] / "dcgain.txt", dcgain.NAMES), rfb1, c1,
                               settle=SETTLE, samples=WINDOW)
        if len(tr) != 1:
            raise MeasureError(f"transistor run {name}: {len(tr)} input segments, one expected")
        tr = tr[0]
        md = model.dc_gain(folder / "model.params", folder / f"model_{name}", vdiff, TEN, TSTOP,
                           SETTLE, WINDOW, rfb1, c1)
        print(f"input {vdiff:+.1f} V: transistors {tr['err_pct']:+.4f} % (codes {tr['code_min']}..{tr['code_max']}, "
              f"X1 peak {tr['x1_peak']:.3f} V), model {md['err_pct']:+.4f} % (codes {md['code_min']}..{md['code_max']}, "
              f"X1 peak at the strobes {md['x1_peak']:.3f} V)")
        agree.append(md["err_pct"] - tr["err_pct"])
    for value in agree:
        figure("agree_pct", value)


if __name__ == "__main__":
    main(run)
