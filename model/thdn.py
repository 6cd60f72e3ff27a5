#!/usr/bin/env python3
"""model_thdn bench: THD+N of 1 kHz at -6 dBFS at the load, on the model, .noise estimate added."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import thdn  # noqa: E402
from meas.common import MeasureError, figure, main  # noqa: E402
from meas.noise import integrate_rms  # noqa: E402
from model import params, run as model  # noqa: E402

F0 = 1e3            # Hz
AMP = 0.5           # V peak differential: -6 dBFS
TSETTLE = 1e-3      # s from time 0 (EN at 2 us): the loop and the LC filter settled
PERIODS = 8
SEED = 1            # the added noise's


def run():
    """Block runs at the corner, the model over TSETTLE + PERIODS periods at AMP, the seeded noise added
    to its per-sample load means; print the harmonics, thd_db, noise_db, thdn_db."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    p, (freq, density) = params.block_runs(folder)
    params.write_params(p, folder / "model.params")
    rec, out = model.simulate(folder / "model.params", folder / "model", TSETTLE + PERIODS / F0,
                              amp=AMP, freq=F0, tsettle=TSETTLE)
    fs = 1.0 / model.T
    x = thdn.select(rec["scale"], rec["vload_v"], fs, F0, periods=PERIODS)
    clean = thdn.thdn(x, fs, F0)
    noise = thdn.band_noise(x.size, fs, freq, density, SEED)
    found = thdn.thdn(x + noise, fs, F0)
    print(f"model at {os.environ.get('SIGNOFF_CORNER')}: {PERIODS} periods of {F0:g} Hz after {TSETTLE * 1e3:g} ms, "
          f"fundamental {found['fund_rms']:.5f} Vrms at the load; codes {out.get('code_min')}..{out.get('code_max')}, "
          f"X1 peak {out.get('x1_peak_v')} V, X2 peak {out.get('x2_peak_v')} V")
    print(f"added noise: {thdn.in_band_rms(noise, fs) * 1e6:.2f} uVrms in band (the .noise estimate: "
          f"{integrate_rms(freq, density) * 1e6:.2f} uVrms), seed {SEED}; without it THD+N "
          f"{clean['thdn_db']:.2f} dB, THD {clean['thd_db']:.2f} dB")
    for h in thdn.HARMONICS:
        if found[f"h{h}_dbc"] is not None:
            figure(f"h{h}_dbc", found[f"h{h}_dbc"])
    figure("thd_db", found["thd_db"])
    figure("noise_db", found["noise_db"])
    figure("thdn_db", found["thdn_db"])
    if out.get("code_min") is None:
        raise MeasureError("the model printed no code range")


if __name__ == "__main__":
    main(run)
