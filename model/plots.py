#!/usr/bin/env python3
"""plots bench: the datasheet's model plots, and the loss-split plot of an eff run."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import thdn  # noqa: E402
from meas.common import MeasureError, figure, log_figures, main  # noqa: E402
from model import params, run as model  # noqa: E402

F0 = 1e3                              # Hz
FULL_SCALE = 1.0                      # V peak differential at the sources: 0 dBFS
LEVELS_DBFS = range(-60, 1, 6)        # dBFS
SPECTRUM_DBFS = -6
TSETTLE = 1e-3                        # s, as model/thdn.py
PERIODS = 8
SEED = 1                              # the added noise's, as model/thdn.py
SIZE_IN = (6.4, 4.0)                  # at 100 dpi: 640 x 400 px
MAX_BYTES = 60_000
BENCH_RUN = "signoff sim signoff/classd.toml plots --corner {corner}"
EFF_FIGURES = ["eff_pct", "p_load_mw", "p_pvdd_mw", "p_stored_mw", "loss_bridge_mw", "loss_esr_mw",
               "loss_filter_rest_mw"]


def level_amp(dbfs):
    """Peak differential input of a level: FULL_SCALE x 2^(dbfs/6), so that -6 dBFS is the 0.5 V of the
    THD+N row (6.02 dB a halving: -60 dBFS is 0.977 mV, 0.2 dB under 10^(-60/20))."""
    return FULL_SCALE * 2.0 ** (dbfs / 6.0)


def spectrum_dbv(x):
    """Level of each DFT bin k = 0 .. n/2 in dBV rms, as a tone's own bin reads it:
    L_k = 20 log10(sqrt(2) |X_k| / sum w), X the DFT of w (x - mean x), w the periodic 4-term
    Blackman-Harris window of meas/thdn.py. A tone of rms a on bin k reads 20 log10 a there; noise
    reads its power in the window's noise bandwidth, sum w^2 n / (sum w)^2 = 2.00 bins."""
    x = np.asarray(x, dtype=float)
    w = thdn.blackman_harris(x.size)
    mag = np.sqrt(2.0) * np.abs(np.fft.rfft(w * (x - x.mean()))) / np.sum(w)
    return 20.0 * np.log10(np.maximum(mag, 1e-15))


def save_png(fig, path):
    """Write fig at 100 dpi; a file of MAX_BYTES or more is written again with a 64-colour palette,
    and fails if still over."""
    import matplotlib.pyplot as plt
    from PIL import Image

    fig.savefig(path, dpi=100)
    plt.close(fig)
    if path.stat().st_size >= MAX_BYTES:
        Image.open(path).convert("RGB").quantize(colors=64).save(path, optimize=True)
    if path.stat().st_size >= MAX_BYTES:
        raise MeasureError(f"{path}: {path.stat().st_size} bytes, over {MAX_BYTES}")
    with Image.open(path) as image:
        return image.size, path.stat().st_size


def tone(param_file, folder, amp, noise_table):
    """One model run of the tone at amp (V peak differential): (clean record, record with the added
    noise, meas/thdn figures of each, the model's printout)."""
    rec, out = model.simulate(param_file, folder, TSETTLE + PERIODS / F0, amp=amp, freq=F0, tsettle=TSETTLE)
    fs = 1.0 / model.T
    x = thdn.select(rec["scale"], rec["vload_v"], fs, F0, periods=PERIODS)
    noise = thdn.band_noise(x.size, fs, *noise_table, SEED)
    if out.get("code_min") is None or out.get("code_max") is None:
        raise MeasureError(f"{folder}: the model printed no code range")
    return x, x + noise, thdn.thdn(x, fs, F0), thdn.thdn(x + noise, fs, F0), out


def pyplot():
    """matplotlib.pyplot on the Agg backend."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_spectrum(x, found, corner, path):
    """The load's spectrum, 20 Hz to 2 MHz; the fundamental's bin must read fund_rms within 0.01 dB."""
    plt = pyplot()
    fs = 1.0 / model.T
    level = spectrum_dbv(x)
    freq = np.arange(level.size) * fs / x.size
    k0 = found["periods"]
    if abs(level[k0] - 20 * math.log10(found["fund_rms"])) > 0.01:
        raise MeasureError(f"the fundamental's bin reads {level[k0]:.3f} dBV, meas/thdn.py "
                           f"{20 * math.log10(found['fund_rms']):.3f} dBV")
    fig, ax = plt.subplots(figsize=SIZE_IN)
    ax.semilogx(freq[1:], level[1:], lw=0.6, color="C0")
    ax.axvline(thdn.BAND_HZ[1], color="C3", ls="--", lw=0.8)
    ax.text(thdn.BAND_HZ[1] * 1.08, -20, "band edge\n20 kHz", color="C3", fontsize=7, va="top")
    ax.set_xlim(20, fs / 2)
    ax.set_ylim(-180, 10)
    ax.set_xlabel("frequency (Hz)", fontsize=8)
    ax.set_ylabel("load voltage (dBV rms, 125 Hz bins)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, which="major", color="0.9", lw=0.5)
    ax.set_title(f"model, {corner}: load at 1 kHz, -6 dBFS; THD+N {found['thdn_db']:.1f} dB "
                 f"(20 Hz-20 kHz, .noise estimate added, seed {SEED})\nrun: {BENCH_RUN.format(corner=corner)}",
                 fontsize=8)
    fig.text(0.99, 0.005, "model/plots.py; per-sample means at 4 MHz, 4-term Blackman-Harris",
             ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout()
    return save_png(fig, path)


def plot_levels(rows, corner, path):
    """THD+N against the input level, with and without the added noise."""
    plt = pyplot()
    levels = [r["dbfs"] for r in rows]
    fig, ax = plt.subplots(figsize=SIZE_IN)
    ax.plot(levels, [r["noisy"]["thdn_db"] for r in rows], "o-", ms=3, lw=1, color="C0",
            label=f".noise estimate added (seed {SEED})")
    ax.plot(levels, [r["clean"]["thdn_db"] for r in rows], "s--", ms=2.5, lw=0.8, color="0.55",
            label="model alone, without the added noise")
    ax.axhline(-80, color="C3", ls=":", lw=0.8)
    ax.text(-60, -79, "thdn row: -80 dB, judged at -6 dBFS", color="C3", fontsize=7, va="bottom")
    ax.set_xlabel("input level (dBFS; 0 dBFS = 1.0 V peak differential)", fontsize=8)
    ax.set_ylabel("THD+N at the load, 20 Hz-20 kHz (dB)", fontsize=8)
    ax.set_xticks(levels)
    ax.tick_params(labelsize=7)
    ax.grid(True, color="0.9", lw=0.5)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"model, {corner}: THD+N of 1 kHz against input level\nrun: {BENCH_RUN.format(corner=corner)}",
                 fontsize=8)
    fig.text(0.99, 0.005, "model/plots.py", ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout()
    return save_png(fig, path)


def bench():
    """The bench: block runs at the corner, the model at each level, the two PNGs."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set (run through signoff)")
    p, noise_table = params.block_runs(folder)
    params.write_params(p, folder / "model.params")
    rows = []
    for dbfs in LEVELS_DBFS:
        amp = level_amp(dbfs)
        x, xn, clean, noisy, out = tone(folder / "model.params", folder / f"model_{-dbfs:02d}dbfs", amp, noise_table)
        rows.append({"dbfs": dbfs, "amp": amp, "clean": clean, "noisy": noisy, "out": out, "x": xn})
        print(f"level {dbfs:+d} dBFS ({amp * 1e3:.4g} mV peak): THD+N {noisy['thdn_db']:.2f} dB with the noise, "
              f"{clean['thdn_db']:.2f} dB without; THD {noisy['thd_db']:.2f} dB; fundamental "
              f"{noisy['fund_rms']:.6g} Vrms; codes {out['code_min']:.0f}..{out['code_max']:.0f}", flush=True)
    spec = next(r for r in rows if r["dbfs"] == SPECTRUM_DBFS)
    print(f"spectrum at {SPECTRUM_DBFS} dBFS: {PERIODS} periods of {F0:g} Hz after {TSETTLE * 1e3:g} ms, "
          f"codes {spec['out']['code_min']:.0f}..{spec['out']['code_max']:.0f}, X1 peak {spec['out'].get('x1_peak_v')} V, "
          f"X2 peak {spec['out'].get('x2_peak_v')} V; added noise {thdn.band_rms(*noise_table) * 1e6:.2f} uVrms in band")
    for h in thdn.HARMONICS:
        if spec["noisy"][f"h{h}_dbc"] is not None:
            figure(f"h{h}_dbc", spec["noisy"][f"h{h}_dbc"])
    figure("fund_rms_v", spec["noisy"]["fund_rms"])
    figure("thd_db", spec["noisy"]["thd_db"])
    figure("noise_db", spec["noisy"]["noise_db"])
    figure("thdn_db", spec["noisy"]["thdn_db"])
    for name, made in (("model_spectrum.png", plot_spectrum(spec["x"], spec["noisy"], corner, folder / "model_spectrum.png")),
                       ("model_thdn_level.png", plot_levels(rows, corner, folder / "model_thdn_level.png"))):
        print(f"wrote {folder / name}: {made[0][0]} x {made[0][1]} px, {made[1]} bytes")


def eff_figures(folder):
    """The eff bench's figures from folder/post.log: each of EFF_FIGURES once and finite; the split must
    add up, p_pvdd = p_load + loss_bridge + loss_esr + loss_filter_rest + p_stored (within 0.01 mW), and
    eff_pct = 100 p_load / (p_pvdd - p_stored) (within 0.01 points)."""
    log = Path(folder) / "post.log"
    found = log_figures(log, EFF_FIGURES)
    parts = (found["p_load_mw"] + found["loss_bridge_mw"] + found["loss_esr_mw"] + found["loss_filter_rest_mw"]
             + found["p_stored_mw"])
    if abs(parts - found["p_pvdd_mw"]) > 0.01:
        raise MeasureError(f"{log}: the split adds up to {parts:.4f} mW, PVDD gives {found['p_pvdd_mw']:.4f} mW")
    eff = 100 * found["p_load_mw"] / (found["p_pvdd_mw"] - found["p_stored_mw"])
    if abs(eff - found["eff_pct"]) > 0.01:
        raise MeasureError(f"{log}: eff_pct {found['eff_pct']} against {eff:.4f} from the split")
    return found


def eff_source(folder):
    """What the eff run simulated: its corner line (run.sp's first line) and the half bridge's view
    (cells.spice's header: 'extracted by the project', else schematic)."""
    run_sp, cells = Path(folder) / "run.sp", Path(folder) / "cells.spice"
    for f in (run_sp, cells):
        if not f.is_file():
            raise MeasureError(f"{f}: no such file")
    first = run_sp.read_text(errors="replace").split("\n")[0]
    match = re.match(r"\*\s*run at (.+)$", first)
    if not match:
        raise MeasureError(f"{run_sp}: no '* run at ...' first line")
    pvdd = re.search(r"(?m)^\.param pvdd=(\S+)", run_sp.read_text(errors="replace"))
    corner = match[1] + (f", PVDD {pvdd[1]} V" if pvdd else "")
    view = "extracted bridge" if re.search(r"(?m)^\* half_bridge, extracted", cells.read_text(errors="replace")) \
        else "schematic bridge"
    return corner, view


def plot_losses(folder, out, run_text):
    """Bar chart of where the PVDD power goes in the eff run."""
    plt = pyplot()
    f = eff_figures(folder)
    corner, view = eff_source(folder)
    bars = [("load, 32 ohm", f["p_load_mw"]), ("bridge and supply path", f["loss_bridge_mw"]),
            ("inductors' 1.04 ohm x 2", f["loss_esr_mw"]), ("filter's stored energy (not a loss)", f["p_stored_mw"]),
            ("rest of the filter", f["loss_filter_rest_mw"])]
    print(f"eff run {folder} ({corner}; transistors, {view}): PVDD {f['p_pvdd_mw']:.3f} mW, efficiency "
          f"{f['eff_pct']:.2f} %")
    for name, value in bars:
        print(f"  {name}: {value:.3f} mW")
    fig, ax = plt.subplots(figsize=SIZE_IN)
    names = [b[0] for b in bars][::-1]
    values = [b[1] for b in bars][::-1]
    ax.barh(names, values, color=["0.6", "0.6", "C1", "C3", "C0"], height=0.6)
    top = max(values)
    for i, v in enumerate(values):
        ax.text(max(v, 0.0) + 0.01 * top, i, f"{v + 0.0:.2f} mW".replace("-0.00", "0.00"), va="center", fontsize=7)
    ax.set_xlim(min(0.0, min(values)), 1.2 * top)
    ax.set_xlabel("power (mW)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.set_title(f"transistors, {view}; {corner}\nPVDD {f['p_pvdd_mw']:.1f} mW, efficiency {f['eff_pct']:.1f} % "
                 f"(load over PVDD less the stored energy)\nrun: {run_text}", fontsize=8)
    fig.text(0.99, 0.005, "model/plots.py --eff; figures of meas/eff.py", ha="right", va="bottom", fontsize=6,
             color="0.4")
    fig.tight_layout()
    size, nbytes = save_png(fig, Path(out))
    print(f"wrote {out}: {size[0]} x {size[1]} px, {nbytes} bytes")


def run():
    """The bench, or with --eff RUN_FOLDER [--out PNG] [--run TEXT] the loss-split plot of an eff run
    from its post.log (default doc/loss_split.png)."""
    parser = argparse.ArgumentParser(description="the datasheet's plots")
    parser.add_argument("--eff", help="an eff bench's run folder: plot its loss split, no model run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "loss_split.png"), help="PNG for --eff")
    parser.add_argument("--run", help="the run that made the eff folder, for the title (default: the folder)")
    args = parser.parse_args()
    if args.eff:
        plot_losses(Path(args.eff), args.out, args.run or f"eff bench, {args.eff}")
    else:
        bench()


if __name__ == "__main__":
    main(run)
