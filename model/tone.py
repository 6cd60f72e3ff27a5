#!/usr/bin/env python3
"""tone bench: the model against the transistors on a 4 kHz tone."""

import os
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import tone  # noqa: E402
from meas.common import MeasureError, figure, main  # noqa: E402
from meas.spicerun import deck_text, simulate  # noqa: E402
from model import params, run as model  # noqa: E402

F0 = 4e3             # Hz
AMP = 0.5            # V peak differential: -6 dBFS
TEN = 2e-6           # s, EN rises (benches/tone.sp)
TSTART = 20e-6       # s: the measured period opens at the first strobe from here
SETTLE = 10e-6       # s of switching before TSTART, at least
T = model.T          # s, one sample
COUNT = 1000         # samples in one period: 4 MHz / 4 kHz
PERIODS = 32         # the model's periods, from TSTART
# Give the transistor run 300 minutes: beside other work its 270 us took 148 minutes (1.8 us a minute),
# within 2 minutes of the 150 first given (notes/tone-run-time.md).
MINUTES = 300
SHARE_LIMIT = 0.10   # a code's share, as make compare
# Judge the mean code step within 0.08. One code wider spread moved it by 0.15 at review (0.50 on the
# transistors, 0.65 on the model); one period of the model scatters by 0.019 (one sigma over its 32
# periods at typical, doc/tone.md), so 0.08 is about 4 sigma of the transistors' one period.
STEP_LIMIT = 0.08


def run_beside(folder):
    """The block runs (model/params.py) with the transistors' deck benches/tone.sp side by side; writes
    folder/model.params and leaves folder/tr_tone/tone.txt, or raises the first failure."""
    errors = []
    text = deck_text("tone.sp", "tone: transistors at a 4 kHz, -6 dBFS tone")

    def transistors():
        try:
            simulate({folder / "tr_tone": text}, "tone.txt", MINUTES)
        except MeasureError as error:
            errors.append(error)

    thread = threading.Thread(target=transistors)
    thread.start()
    try:
        p, _ = params.block_runs(folder)
    finally:
        thread.join()
    if errors:
        raise errors[0]
    params.write_params(p, folder / "model.params")


def codes_row(label, shares):
    """One printed row of code shares."""
    return f"  {label:12s}" + " ".join(f"{v:6.3f}" for v in shares)


def measure(folder):
    """Read the transistors' period, run the model for PERIODS periods, print both and the mismatches."""
    fs = 1.0 / T
    tr = tone.transistor_reading(folder / "tr_tone" / "tone.txt", TSTART, COUNT, T, SETTLE)
    tr_thdn = tone.one_period_thdn(tr["vload"], fs, F0)
    rec, out = model.simulate(folder / "model.params", folder / "model", TSTART + PERIODS / F0 + 2 * T,
                              amp=AMP, freq=F0, tsettle=TSTART, ten=TEN)
    md = tone.model_reading(rec, TSTART, COUNT, PERIODS, T)
    md_thdn = [tone.one_period_thdn(x, fs, F0) for x in md["vload"]]
    figures = np.array([f["thdn_db"] for f in md_thdn])
    steps = np.array([tone.mean_step(c) for c in md["codes"]])
    print(f"transistors: one period of {F0:g} Hz from {tr['t0'] * 1e6:.4f} us, fundamental "
          f"{tr_thdn['fund_amp']:.4f} V peak at the load, THD+N {tr_thdn['thdn_db']:.2f} dB; codes "
          f"{tr['codes'].min()}..{tr['codes'].max()}; X1 peak {tr['x1_peak']:.3f} V, X2 peak {tr['x2_peak']:.3f} V")
    print(f"model: {PERIODS} periods from {md['t0'] * 1e6:.4f} us, fundamental {np.mean([f['fund_amp'] for f in md_thdn]):.4f} "
          f"V peak (mean); its first period (the transistors' own) {figures[0]:.2f} dB; codes "
          f"{md['codes'].min()}..{md['codes'].max()}; X1 peak {out['x1_peak_v']:.3f} V, X2 peak {out['x2_peak_v']:.3f} V "
          f"(all periods); X1 and X2 peaks not judged")
    print("  each period's THD+N, dB: " + " ".join(f"{v:.1f}" for v in figures))
    print(f"  each period's mean code step: {steps.min():.3f}..{steps.max():.3f}, sigma {steps.std(ddof=1):.3f}")
    ht, hm = tone.code_shares(tr["codes"]), tone.code_shares(md["codes"].ravel())
    st, sm = tone.mean_step(tr["codes"]), float(np.mean(steps))
    print("  code        " + " ".join(f"{k:6d}" for k in range(tone.CODES)))
    print(codes_row("transistors", ht))
    print(codes_row("model", hm))
    print(f"  mean code step: transistors {st:.3f}, model {sm:.3f} (limit {STEP_LIMIT})")
    inside = bool(figures.min() <= tr_thdn["thdn_db"] <= figures.max())
    lines = tone.disagreements(ht, hm, st, sm, SHARE_LIMIT, STEP_LIMIT)
    if not inside:
        lines.append(f"MISMATCH: the transistors' THD+N {tr_thdn['thdn_db']:.2f} dB lies outside the model's "
                     f"{figures.min():.2f}..{figures.max():.2f} dB")
    for line in lines:
        print(line)
    figure("thdn_tr_db", tr_thdn["thdn_db"])
    figure("thdn_model_mean_db", float(np.mean(figures)))
    figure("thdn_model_min_db", float(figures.min()))
    figure("thdn_model_max_db", float(figures.max()))
    figure("thdn_inside", int(inside))
    figure("step_tr", st)
    figure("step_model", sm)
    figure("mismatches", len(lines))


def run():
    """The runs in $SIGNOFF_DIR, then the measurement; with --from FOLDER, the measurement alone on
    the runs that an earlier bench left in FOLDER (the model is run again)."""
    if len(sys.argv) == 3 and sys.argv[1] == "--from":
        folder = Path(sys.argv[2]).resolve()
        print(f"measured again from the runs in {folder}")
    elif len(sys.argv) == 1:
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        run_beside(folder)
    else:
        raise MeasureError("usage: model/tone.py [--from FOLDER]")
    measure(folder)


if __name__ == "__main__":
    main(run)
