#!/usr/bin/env python3
"""First check of the real-number model: against the ideal loop, then with plausible typical values."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import loop_design as ld  # noqa: E402
from meas import model_gain, thdn  # noqa: E402
from meas.common import MeasureError, main, read_wrdata  # noqa: E402

F0 = 1e3
PERIODS = 8
SETTLE = 1e-3
RC_SPREADS = {"nominal": 1.0, "RC x0.76": 0.76, "RC x1.27": 1.27}


def ideal_params(rc=1.0):
    """key = value text of loop_design's loop with near-ideal blocks, C1 and C2 scaled by rc."""
    keys = {
        "rs_ohm": 0, "rin_ohm": ld.RIN, "rfb1_ohm": ld.RFB1, "c1_f": ld.C1 * rc, "gres_s": 0,
        "ota1_gain_db": 180, "ota1_gbw_hz": 1e12, "ota1_xmax_v": 100,
        "r12_ohm": ld.R12, "rff_ohm": ld.RFF, "rfb2_ohm": ld.RFB2, "rcm2_ohm": 21687, "c2_f": ld.C2 * rc,
        "ota2_gain_db": 180, "ota2_gbw_hz": 1e12, "ota2_xmax_v": 100,
        "tbus_s": ld.T_BUS, "tcmp_s": ld.T_CMP,
        **{f"thr{i}_v": (i - 3.5) * ld.LSB for i in range(8)},
        "pvdd_v": ld.PVDD, "rpk_pvdd_ohm": 0, "rpk_pvss_ohm": 0, "tdel_s": ld.TD, "tdead_s": 0,
        "ron_hs_ohm": 0, "ron_ls_ohm": 0, "vdiode_v": 0.7,
        "lf_h": 22e-6, "rl_ohm": 1.04, "cf_f": 25.6e-9, "rload_ohm": 32, "step_s": 3.90625e-9,
    }
    return "".join(f"{key} = {value:.10g}\n" for key, value in keys.items())


def run_model(binary, params, out, **plus):
    """Run the model binary; returns ({name: value} of its stdout's 'name = value' lines, wall seconds)."""
    args = [str(binary), f"+params={params}", f"+out={out}"] + [f"+{k}={v:.10g}" for k, v in plus.items()]
    start = time.time()
    done = subprocess.run(args, capture_output=True, text=True, timeout=600)
    wall = time.time() - start
    if done.returncode != 0:
        raise MeasureError(f"model run failed ({done.returncode}): {' '.join(args)}\n{done.stdout}{done.stderr}")
    found = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return found, wall


def codes_text(found):
    """'min..max' of a run's code range."""
    return f"{int(found['code_min'])}..{int(found['code_max'])}"


def load_thdn(path, noise_uv=None, seed=1):
    """THD+N of the last PERIODS periods of the record's load column, optionally with white noise added."""
    data = read_wrdata(path, ["vload_v"])
    fs = thdn.sample_rate(data["scale"])
    x = thdn.select(data["scale"], data["vload_v"], fs, F0, periods=PERIODS)
    if noise_uv:
        density = noise_uv * 1e-6 / np.sqrt(thdn.BAND_HZ[1] - thdn.BAND_HZ[0])
        x = x + thdn.band_noise(x.size, fs, np.array(thdn.BAND_HZ), np.full(2, density), seed)
    return thdn.thdn(x, fs, F0)


def ideal_loop(rc, samples, amp):
    """loop_design's ideal loop: codes after 200 samples, X1 and X2 peaks of the whole run, and for a
    tone the THD+N of its bridge waveform over the last PERIODS periods, slot by slot."""
    codes, _, x1p, x2p = ld.run(ld.Loop(rc), lambda t: amp * np.sin(2 * np.pi * F0 * t), samples)
    found = {"codes": f"{codes[200:].min()}..{codes[200:].max()}", "x1": x1p, "x2": x2p}
    if amp:
        n = int(PERIODS * ld.FS / F0)
        c = codes[-n - 1:-1]                    # decided at strobe m, applied in sample m + 1
        odd = (np.arange(samples - n - 1, samples - 1) + 1) % 2 == 1
        slots = np.arange(ld.SLOTS)
        high = np.where(odd[:, None], slots[None, :] >= ld.SLOTS - c[:, None], slots[None, :] < c[:, None])
        wave = ld.PVDD * (2 * high.astype(float) - 1).ravel()
        found["thdn"] = thdn.thdn(wave, ld.FS * ld.SLOTS, F0)
    return found


def dc_gain(binary, params, work, vin, rfb1, c1):
    """Model run at DC vin; gain error over 40 samples from 5 us after switching starts and 400 from 20 us."""
    out = work / f"dc_{vin:+.1f}.txt"
    found, wall = run_model(binary, params, out, vdc=vin, tstop=130e-6, tsettle=20e-6)
    record = model_gain.read_record(out)
    switching = record["scale"][np.nonzero(np.abs(record["vbr_v"]) > 1e-3)[0][0]]
    short = model_gain.corrected_gain(record, vin, rfb1, c1, switching + 5e-6, 40)
    long = model_gain.corrected_gain(record, vin, rfb1, c1, 20e-6, 400)
    return found, short, long, wall


def first_run():
    """1. Near-ideal blocks (ideal_params: OTAs of 180 dB and 1 THz, no source resistance, thresholds
    (i - 3.5) LSB, no Ron, dead time or package; loop_design's output delay, decision time and bus lag)
    against loop_design's ideal loop: idle and -6 dBFS codes, X1 and X2 peaks, THD+N at RC x1, x0.76
    and x1.27 (C1 and C2 scaled). The model's THD+N is its load's (means over each sample); the ideal
    loop's is its bridge waveform's, slot by slot, since codes taken as samples alias the PWM's content
    near 4 MHz.
    2. model/params/typical_plausible.txt: THD+N at -6 dBFS (also with white 23.2 uVrms added, run 5's
    .noise estimate at typical, seed 1), idle codes, DC gain at +-0.5 V corrected as meas/dcgain (40
    samples from 5 us after switching starts, and 400 samples from 20 us). Then checks()."""
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--bin", default=str(ROOT / "build/model/Vtb_model"))
    parser.add_argument("--work", default=str(ROOT / "build/model/first_run"))
    args = parser.parse_args()
    binary, work = Path(args.bin), Path(args.work)
    if not binary.is_file():
        raise MeasureError(f"{binary}: no model binary (make build/model/Vtb_model)")
    work.mkdir(parents=True, exist_ok=True)
    tone = {"amp": 0.5, "freq": F0, "tstop": SETTLE + PERIODS / F0, "tsettle": SETTLE}

    print("1. ideal-ish blocks against model/loop_design.py's ideal loop "
          f"(Rin {ld.RIN / 1e3:g} k, Rfb1 {ld.RFB1 / 1e3:g} k, C1 {ld.C1 * 1e12:g} p, R12 {ld.R12 / 1e3:g} k, "
          f"Rfb2 {ld.RFB2 / 1e3:g} k, Rff {ld.RFF / 1e3:.4g} k, C2 {ld.C2 * 1e12:g} p, loop_design strobe "
          f"{ld.STROBE} slots, the model's from rtl/pwm_gen.sv)")
    for name, rc in RC_SPREADS.items():
        params = work / f"ideal_rc{rc:g}.txt"
        params.write_text(ideal_params(rc))
        idle, wall_idle = run_model(binary, params, work / f"ideal_rc{rc:g}_idle.txt", tstop=1e-3, tsettle=100e-6)
        sine, wall_sine = run_model(binary, params, work / f"ideal_rc{rc:g}_sine.txt", **tone)
        model_thdn = load_thdn(work / f"ideal_rc{rc:g}_sine.txt")
        ref_idle = ideal_loop(rc, 4000, 0.0)
        ref_sine = ideal_loop(rc, int((SETTLE + PERIODS / F0) * ld.FS), 0.5)
        print(f"  {name:9s} model: idle codes {codes_text(idle)}, X1 {idle['x1_peak_v']:.3f} V, "
              f"X2 {idle['x2_peak_v']:.3f} V; -6 dBFS codes {codes_text(sine)}, X1 {sine['x1_peak_v']:.3f} V, "
              f"X2 {sine['x2_peak_v']:.3f} V; THD+N {model_thdn['thdn_db']:.2f} dB (THD {model_thdn['thd_db']:.2f}, "
              f"noise {model_thdn['noise_db']:.2f}); runs {wall_idle:.1f} s (1 ms), {wall_sine:.1f} s (9 ms)")
        print(f"  {'':9s} ideal: idle codes {ref_idle['codes']}, X1 {ref_idle['x1']:.3f} V, X2 {ref_idle['x2']:.3f} V; "
              f"-6 dBFS codes {ref_sine['codes']}, X1 {ref_sine['x1']:.3f} V, X2 {ref_sine['x2']:.3f} V; "
              f"THD+N {ref_sine['thdn']['thdn_db']:.2f} dB (THD {ref_sine['thdn']['thd_db']:.2f}, "
              f"noise {ref_sine['thdn']['noise_db']:.2f})")

    # idle at exactly 0 V is one deterministic cycle each; 1 mV off it, compare how often code 4 is left
    params = work / "ideal_rc1.txt"
    idle, _ = run_model(binary, params, work / "ideal_idle_1mv.txt", vdc=1e-3, tstop=1e-3, tsettle=100e-6)
    share = 1 - idle["code_hist_4"] / idle["samples"]
    codes, _, _, _ = ld.run(ld.Loop(1.0), lambda t: 1e-3, 4000)
    print(f"  idle at +1 mV, nominal: model codes {codes_text(idle)}, {100 * share:.1f} % of samples not 4; "
          f"ideal codes {codes[200:].min()}..{codes[200:].max()}, {100 * np.mean(codes[200:] != 4):.1f} % not 4")

    params = ROOT / "model/params/typical_plausible.txt"
    rfb1, c1 = float(typical_keys()["rfb1_ohm"]), float(typical_keys()["c1_f"])
    print(f"2. plausible typical values ({params.relative_to(ROOT)})")
    sine, wall = run_model(binary, params, work / "typical_sine.txt", **tone)
    found = load_thdn(work / "typical_sine.txt")
    harmonics = ", ".join(f"h{h} {found[f'h{h}_dbc']:.1f}" for h in thdn.HARMONICS)
    print(f"  -6 dBFS: codes {codes_text(sine)}, X1 {sine['x1_peak_v']:.3f} V, X2 {sine['x2_peak_v']:.3f} V; "
          f"THD+N {found['thdn_db']:.2f} dB (THD {found['thd_db']:.2f}, noise {found['noise_db']:.2f}; {harmonics} dBc); "
          f"fundamental at the load {found['fund_rms']:.4f} Vrms; run {wall:.1f} s")
    noisy = load_thdn(work / "typical_sine.txt", noise_uv=23.2, seed=1)
    print(f"  -6 dBFS with white 23.2 uVrms added (seed 1): THD+N {noisy['thdn_db']:.2f} dB")
    idle, wall = run_model(binary, params, work / "typical_idle.txt", tstop=1e-3, tsettle=100e-6)
    print(f"  idle: codes {codes_text(idle)}, X1 {idle['x1_peak_v']:.3f} V, X2 {idle['x2_peak_v']:.3f} V")
    for vin in (0.5, -0.5):
        found, short, long, wall = dc_gain(binary, params, work, vin, rfb1, c1)
        print(f"  DC {vin:+.1f} V: gain error {short['err_pct']:+.4f} % (40 samples from {short['t0'] * 1e6:.2f} us; "
              f"mean {short['mean']:+.5f} V, corrected {short['corrected']:+.5f} V, codes {short['code_min']}..{short['code_max']}), "
              f"{long['err_pct']:+.4f} % (400 samples from {long['t0'] * 1e6:.2f} us); "
              f"X1 {found['x1_peak_v']:.3f} V, X2 {found['x2_peak_v']:.3f} V after 20 us; run {wall:.2f} s")
    checks(binary, work)


def typical_keys():
    """{key: value text} of model/params/typical_plausible.txt."""
    text = (ROOT / "model/params/typical_plausible.txt").read_text()
    return dict(re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M))


def params_text(keys):
    """key = value lines of a dict."""
    return "".join(f"{key} = {value}\n" for key, value in keys.items())


def checks(binary, work):
    """3. From ideal to typical one group of keys at a time: THD+N at -6 dBFS.
    4. Scatter: THD+N at -6 dBFS with input offsets of 0, +-50, +-100 and 200 uV, ideal and typical, and
    typical at half the step (the loop has no dither, so a tiny change gives another code sequence).
    5. Step size: typical with steps of 3.90625, 1.953125 and 0.9765625 ns: DC gain (400 samples), THD+N."""
    tone = {"amp": 0.5, "freq": F0, "tstop": SETTLE + PERIODS / F0, "tsettle": SETTLE}
    ideal = dict(re.findall(r"^(\w+) = (\S+)$", ideal_params(), re.M))
    typical = typical_keys()
    groups = {
        "ideal": [], "source 50 ohm": ["rs_ohm"], "OTA gain 70 dB": ["ota1_gain_db", "ota2_gain_db"],
        "OTA GBW 70 MHz": ["ota1_gbw_hz", "ota2_gbw_hz"], "OTA limit 1.2 V": ["ota1_xmax_v", "ota2_xmax_v"],
        "dead time 1.7 ns, diode 0.8 V": ["tdead_s", "vdiode_v"],
        "Ron 0.7 ohm, package 50 mOhm": ["ron_hs_ohm", "ron_ls_ohm", "rpk_pvdd_ohm", "rpk_pvss_ohm"],
        "ladder (2i - 7)/53 PVDD": [f"thr{i}_v" for i in range(8)], "C1 30.08 pF, C2 20.05 pF": ["c1_f", "c2_f"],
        "typical (all)": list(typical)}
    print("3. from ideal to typical, one group of keys at a time (-6 dBFS)")
    for name, keys in groups.items():
        params = work / "group.txt"
        params.write_text(params_text({**ideal, **{k: typical[k] for k in keys}}))
        found, _ = run_model(binary, params, work / "group_sine.txt", **tone)
        t = load_thdn(work / "group_sine.txt")
        print(f"  {name:30s} THD+N {t['thdn_db']:.2f} dB (THD {t['thd_db']:.2f}, noise {t['noise_db']:.2f}), "
              f"codes {codes_text(found)}, X1 {found['x1_peak_v']:.3f} V, X2 {found['x2_peak_v']:.3f} V")
    print("4. scatter over input offsets 0, +50, -50, +100, -100, +200 uV (-6 dBFS)")
    for name, keys in (("ideal", ideal), ("typical", typical),
                       ("typical, step 1.953125 ns", {**typical, "step_s": "1.953125e-9"})):
        params = work / "scatter.txt"
        params.write_text(params_text(keys))
        values = []
        for vdc in (0.0, 50e-6, -50e-6, 100e-6, -100e-6, 200e-6):
            run_model(binary, params, work / "scatter_sine.txt", vdc=vdc, **tone)
            values.append(load_thdn(work / "scatter_sine.txt")["thdn_db"])
        print(f"  {name:25s} THD+N {' '.join(f'{v:.2f}' for v in values)} dB: mean {np.mean(values):.2f}, "
              f"spread {max(values) - min(values):.2f} dB")
    print("5. step size (typical)")
    rfb1, c1 = float(typical["rfb1_ohm"]), float(typical["c1_f"])
    for step in ("3.90625e-9", "1.953125e-9", "0.9765625e-9"):
        params = work / "step.txt"
        params.write_text(params_text({**typical, "step_s": step}))
        _, wall = run_model(binary, params, work / "step_sine.txt", **tone)
        t = load_thdn(work / "step_sine.txt")
        run_model(binary, params, work / "step_dc.txt", vdc=0.5, tstop=130e-6, tsettle=20e-6)
        g = model_gain.corrected_gain(model_gain.read_record(work / "step_dc.txt"), 0.5, rfb1, c1, 20e-6, 400)
        print(f"  step {float(step) * 1e9:.7g} ns: DC +0.5 V gain error {g['err_pct']:+.5f} % (400 samples), "
              f"THD+N {t['thdn_db']:.2f} dB; 9 ms run {wall:.1f} s")


if __name__ == "__main__":
    main(first_run)
