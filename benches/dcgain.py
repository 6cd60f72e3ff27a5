#!/usr/bin/env python3
"""dcgain bench: the unit R and C at the corner, then the channel at +0.5 V and -0.5 V side by side."""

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
    """rcunit.sp, then dcgain.sp at each polarity, one thread each, in folders under $SIGNOFF_DIR; print
    meas/dcgain.py's figures, corrected with the corner's Rfb1 = 3 units and C1."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    simulate({folder / "rc": deck_text("rcunit.sp", "rcunit at the corner")}, None, RC_MINUTES)
    rfb1, c1 = dcgain.read_rc(folder / "rc" / "run.log")
    runs = {name: folder / name for name in POLARITIES}
    simulate({runs[name]: deck_text("dcgain.sp", f"dcgain at vdiff = {vdiff} V", {"vdiff": vdiff})
              for name, vdiff in POLARITIES.items()}, "dcgain.txt", MINUTES)
    dcgain.report([dcgain.measure_file(runs[name] / "dcgain.txt", rfb1, c1) for name in POLARITIES], rfb1, c1)


if __name__ == "__main__":
    main(run)
