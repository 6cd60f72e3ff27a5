#!/usr/bin/env python3
"""dcgain bench (a command bench of signoff/classd.toml): first benches/rcunit.sp (one unit resistor
of Rin's geometry and one MIM of C1's geometry, an .op and an .ac of seconds), then the deck
benches/dcgain.sp twice, side by side, one thread each, at vdiff = +0.5 V and -0.5 V; then
meas/dcgain.py on both runs, correcting with the corner's own Rfb1 = 3 units and C1.

The two polarities are independent runs from the same start-up (supply ramp, EN, integrators reset),
so they run in parallel and the bench's wall time is about that of one transient. Each run's deck is
written in its own folder under $SIGNOFF_DIR by meas/spicerun.py.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import dcgain  # noqa: E402
from meas.common import main  # noqa: E402
from meas.spicerun import deck_text, simulate  # noqa: E402

POLARITIES = {"pos": 0.5, "neg": -0.5}
MINUTES = 55
RC_MINUTES = 2


def run():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    simulate({folder / "rc": deck_text("rcunit.sp", "rcunit at the corner")}, None, RC_MINUTES)
    rfb1, c1 = dcgain.read_rc(folder / "rc" / "run.log")
    runs = {name: folder / name for name in POLARITIES}
    simulate({runs[name]: deck_text("dcgain.sp", f"dcgain at vdiff = {vdiff} V", {"vdiff": vdiff})
              for name, vdiff in POLARITIES.items()}, "dcgain.txt", MINUTES)
    dcgain.report([dcgain.measure_file(runs[name] / "dcgain.txt", rfb1, c1) for name in POLARITIES], rfb1, c1)


if __name__ == "__main__":
    main(run)
