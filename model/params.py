"""Block runs of the model benches: the channel's blocks simulated at the bench's own corner, and the
model's parameters taken from them.

Eight decks at the corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST; meas/spicerun.py), side by side:
  rcunit.sp   one unit resistor of Rin's geometry and one MIM of C1's geometry: every loop resistor
              scales with the unit (one res_high_po width), C2 with C1 (one MIM)
  model/ota.sp  each OTA's open-loop DC gain and differential output limits, in its integrator's load
  model/intlag.sp  each integrator's lag behind its ideal ramp after a bridge edge, in the loop
              filter; the model's OTA pole is the one that gives its integrator the same lag
  quant.sp    the eight comparators' trip points in place on the ladder (the bus's differential
              at each decision), which are the model's thresholds
  model/qbus.sp  the lag of the quantizer's input bus from its ports (X2) to the comparators' pins
  model/qcmp.sp  the comparators' sampling instant after the logic's strobe edge, inputs ramping
              at the loop's 1 mV/ns through the trip point
  pulse.sp    each half bridge's Ron (high and low side), its dead time and the delay from the
              logic's edge to the bridge node's edge
  noise.sp    the .noise estimate's spectrum at the load, for the seeded noise sequence
Nothing is kept between benches; the parameter file and the noise table are written in the bench's
own folder.
"""

import os
import re
import threading
from pathlib import Path

import numpy as np

from meas import dcgain, intlag, pulse, qtime, quant
from meas.common import MeasureError, log_figures, read_wrdata
from meas.spicerun import ROOT, deck_text, simulate

MINUTES = 10
LOOP_FILTER = ROOT / "spice" / "loop_filter.spice"
# bench conditions (benches/channel.inc): source, package, filter, load; the model's time step
BENCH = {"rs_ohm": 50.0, "rpk_pvdd_ohm": 0.05, "rpk_pvss_ohm": 0.05, "lf_h": 22e-6, "rl_ohm": 1.04,
         "cf_f": 25.6e-9, "rload_ohm": 32.0, "step_s": 31.25e-9 / 8}
VDIODE = 0.8     # V, a g5v0d10v5 body diode at the inductor's current


def loop_values(path=LOOP_FILTER):
    """The loop filter's .param values (lf_*), in ohm and pF, evaluated in file order."""
    values = {}
    for line in Path(path).read_text().split("\n"):
        match = re.match(r"\s*\.param\s+(lf_\w+)\s*=\s*(.+?)\s*$", line, re.I)
        if not match:
            continue
        expr = match[2].strip("{}").replace("k", "e3") if re.fullmatch(r"[\d.]+k", match[2]) else match[2].strip("{}")
        try:
            values[match[1]] = float(eval(expr, {"__builtins__": {}}, dict(values)))  # noqa: S307
        except Exception as error:  # a garbled value is an error, never a default
            raise MeasureError(f"{path}: .param {match[1]} = {match[2]}: {error}") from None
    for name in ("lf_rin", "lf_rff", "lf_r12", "lf_c1_pf", "lf_c2_pf", "lf_rcm2"):
        if name not in values:
            raise MeasureError(f"{path}: no .param {name}")
    return values


def ota_values(log):
    """OTA1 and OTA2: DC gain (dB) and differential output limit (V, the smaller magnitude of the two
    open-loop limits)."""
    names = [f"a{i}_{k}" for i in (1, 2) for k in ("gain_db", "vmax_v", "vmin_v")]
    f = log_figures(log, names)
    out = {}
    for i in (1, 2):
        out[f"ota{i}_gain_db"] = f[f"a{i}_gain_db"]
        out[f"ota{i}_xmax_v"] = min(abs(f[f"a{i}_vmax_v"]), abs(f[f"a{i}_vmin_v"]))
        if out[f"ota{i}_gain_db"] < 20 or out[f"ota{i}_xmax_v"] < 0.05:
            raise MeasureError(f"{log}: OTA{i} gain {out[f'ota{i}_gain_db']:.3g} dB or limit "
                               f"{out[f'ota{i}_xmax_v']:.3g} V is no amplifier")
    return out


def trip_points(path):
    """The eight comparators' trip points, volts differential at the bus, in the order of the code."""
    data = read_wrdata(path, quant.INPUTS + quant.TAPS + quant.BITS)
    clk = data["v(clkc)"]
    edges = quant.strobe_edges(clk)
    level = (float(np.max(clk)) + float(np.min(clk))) / 2
    bits = np.column_stack([data[name] for name in quant.BITS])
    code_bits = quant.decisions(bits, edges, level)
    at = quant.read_points(edges[:-1])
    vin = (data["v(xq.bp)"] - data["v(xq.bn)"])[at]
    trips = []
    for i in range(8):
        n1 = int(np.argmax(code_bits[:, i]))
        if n1 == 0 or not code_bits[n1, i]:
            raise MeasureError(f"{path}: comparator {i} never trips in the ramp")
        trips.append(float((vin[n1 - 1] + vin[n1]) / 2))
    if any(b <= a for a, b in zip(trips, trips[1:])):
        print(f"{path}: trip points not in order (a bubble-prone quantizer): {trips}")
    return trips


def ota_poles(path, p):
    """ota1_gbw_hz and ota2_gbw_hz: the OTA pole that gives each of the model's integrators the lag
    its transistors show in intlag.dat, with the loop's values and OTA gains of p (model keys)."""
    values = {"rin": p["rin_ohm"], "rfb1": p["rfb1_ohm"], "c1": p["c1_f"], "r12": p["r12_ohm"],
              "rff": p["rff_ohm"], "rfb2": p["rfb2_ohm"], "c2": p["c2_f"],
              "rres": 1.0 / p["gres_s"] if p["gres_s"] > 0 else 0.0}
    tau1, tau2 = intlag.integrator_lags(path, values)
    gt1 = 1 / p["rin_ohm"] + 1 / p["rfb1_ohm"] + p["gres_s"]
    gt2 = 1 / p["r12_ohm"] + 1 / p["rff_ohm"] + 1 / p["rfb2_ohm"] + 1 / p["rcm2_ohm"]
    return {"ota1_gbw_hz": intlag.pole_for_lag(tau1, p["c1_f"], gt1, 10 ** (p["ota1_gain_db"] / 20)),
            "ota2_gbw_hz": intlag.pole_for_lag(tau2, p["c2_f"], gt2, 10 ** (p["ota2_gain_db"] / 20))}


def bridge_values(folder):
    """Ron of each side (ohm, from the deck's .meas), the dead time (mean of the least and largest
    over every edge, s) and the delay from the pattern's edge to the node at half PVDD (s, mean of
    rise and fall over both legs). The model's delay runs to the conducting switch's turn-off; this
    one also holds the dead time on the edges where the inductor's current holds the node, so it
    is the longer by up to half the dead time (about 1 ns)."""
    f = log_figures(folder / "run.log", ["ron_p_ohm", "ron_n_ohm"])
    d = read_wrdata(folder / "pulse.dat", pulse.VECTORS)
    t = d["scale"]
    pvdd = float(np.mean(d["pvdd_nom"]))
    dead, delay = [], []
    for leg in ("p", "n"):
        dead += pulse.leg_dead_times(t, d["gp_" + leg], d["gn_" + leg], d["pvdd_chip"], d["pvss_chip"], 0.1 * pvdd)
        half = 0.5 * float(np.max(d["pat_" + leg]))
        for rising in (True, False):
            delay += pulse.delays(t, d["pat_" + leg], half, d["out_" + leg], 0.5 * pvdd, rising)
    if len(dead) < 4 or len(delay) < 4:
        raise MeasureError(f"{folder}: {len(dead)} dead times and {len(delay)} delays, too few")
    return {"ron_hs_ohm": f["ron_p_ohm"], "ron_ls_ohm": f["ron_n_ohm"],
            "tdead_s": 0.5 * (min(dead) + max(dead)), "tdel_s": float(np.mean(delay))}


def noise_table(path):
    """(frequency, V/sqrt(Hz) at the load) of the .noise estimate."""
    data = read_wrdata(path, ["onoise_spectrum"])
    return data["scale"], data["onoise_spectrum"]


def corner():
    """The bench's corner name and PVDD from signoff's environment."""
    name, pvdd = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_PVDD")
    if not name or not pvdd:
        raise MeasureError("SIGNOFF_CORNER and SIGNOFF_PVDD must be set (run through signoff)")
    return name, float(pvdd)


def block_runs(folder):
    """Run the eight block decks at the corner in folder/blocks/*; return (parameters, noise table).
    The parameters are the model's, in SI units, keyed as model/tb_model.sv reads them."""
    _, pvdd = corner()
    runs = {"rc": "rcunit.sp", "ota": "model/ota.sp", "quant": "quant.sp", "pulse": "pulse.sp", "noise": "noise.sp",
            "qbus": "model/qbus.sp", "qcmp": "model/qcmp.sp", "intlag": "model/intlag.sp"}
    blocks = {key: folder / "blocks" / key for key in runs}
    simulate({blocks[key]: deck_text(deck, f"{key} block run for the model") for key, deck in runs.items()},
             None, MINUTES)
    lf = loop_values()
    rfb1, c1 = dcgain.read_rc(blocks["rc"] / "run.log")
    scale = rfb1 / (3 * lf["lf_rin"])          # every loop resistor is res_high_po of one width
    rres = lf.get("lf_rres", 0.0) * scale
    p = {"pvdd_v": pvdd, **BENCH,
         "rin_ohm": lf["lf_rin"] * scale, "rfb1_ohm": rfb1, "r12_ohm": lf["lf_r12"] * scale,
         "rff_ohm": lf["lf_rff"] * scale, "rfb2_ohm": 3 * lf["lf_rff"] * scale,
         "rcm2_ohm": lf["lf_rcm2"] * scale,
         "gres_s": 1.0 / rres if rres > 0 else 0.0,
         "c1_f": c1, "c2_f": c1 * lf["lf_c2_pf"] / lf["lf_c1_pf"],
         "tbus_s": qtime.bus_lag_file(blocks["qbus"] / "qbus.dat"),
         "tcmp_s": qtime.sampling_instant(blocks["qcmp"] / "run.log"),
         "vdiode_v": VDIODE}
    p.update(ota_values(blocks["ota"] / "run.log"))
    p.update(ota_poles(blocks["intlag"] / "intlag.dat", p))
    p.update({f"thr{i}_v": v for i, v in enumerate(trip_points(blocks["quant"] / "quant.dat"))})
    p.update(bridge_values(blocks["pulse"]))
    return p, noise_table(blocks["noise"] / "noise_spectra.txt")


def channel_texts(folder, inputs, tstop, title, ten=None):
    """benches/dcgain.sp cut to tstop at each input {name: vdiff}, EN at ten (s) if given, else the
    deck's: {run folder: deck text}."""
    texts = {}
    for name, vdiff in inputs.items():
        values = {"vdiff": vdiff} if ten is None else {"vdiff": vdiff, "ten": f"{ten * 1e6:g}u"}
        text = deck_text("dcgain.sp", f"{title}: transistors at vdiff = {vdiff} V", values)
        cut = text.replace(".tran 0.5n 18u 0 5n", f".tran 0.5n {tstop * 1e6:g}u 0 5n")
        if cut == text:
            raise MeasureError("benches/dcgain.sp has no '.tran 0.5n 18u 0 5n' line to cut")
        texts[folder / f"tr_{name}"] = cut
    return texts


def block_runs_beside(folder, texts, minutes):
    """The block runs, with the channel's transistor runs `texts` side by side (each leaves
    dcgain.txt); returns block_runs' result once both are done, or raises the first failure."""
    errors = []

    def transistors():
        try:
            simulate(texts, "dcgain.txt", minutes)
        except MeasureError as error:
            errors.append(error)

    thread = threading.Thread(target=transistors)
    thread.start()
    try:
        found = block_runs(folder)
    finally:
        thread.join()
    if errors:
        raise errors[0]
    return found


def write_params(p, path):
    """The key = value file that the model's bench top reads (+params=)."""
    Path(path).write_text("".join(f"{key} = {value:.9g}\n" for key, value in p.items()))
