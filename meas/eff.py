"""eff: efficiency from PVDD to the load at a DC input giving 100 mW."""

import numpy as np

from .common import MeasureError, figure, main, read_wrdata, run_dir
from .idle import supply_power
from .signal import sample_window, strobe_edges, switching_start, value_at, window_mean

SETTLE = 7e-6
SAMPLES = 20
R_LOAD = 32.0
R_ESR = 1.04
L_FILTER = 22e-6     # H per leg, the bench's filter
C_FILTER = 25.6e-9   # F across the load


def measure_eff(data, settle=SETTLE, samples=SAMPLES):
    """Powers over `samples` whole samples from `settle` after switching starts, in W:
      p_load  = mean((V(FP) - V(FN))^2) / 32 ohm
      p_pvdd  = -mean(V * I) of the PVDD regulator (package and board inside)
      p_out   = mean(V(OUTP) I(LFP) + V(OUTN) I(LFN)), the power leaving the bridge nodes
      loss_esr = 1.04 ohm * mean(I(LFP)^2 + I(LFN)^2)
      stored  = (E(t1) - E(t0)) / (t1 - t0), the power into the filter's storage (filter_energy)
      loss_bridge = p_pvdd - p_out; loss_filter_rest = p_out - stored - p_load - loss_esr (near zero)
      eff_pct = 100 p_load / (p_pvdd - stored)
    The stored power is neither loss nor load power, so it comes off the PVDD power."""
    t = data["scale"]
    strobes, _ = strobe_edges(t, data["clkc"])
    t0, t1 = sample_window(strobes, switching_start(t, data["vbr"]) + settle, samples)
    vload = data["vfp"] - data["vfn"]
    p_load = window_mean(t, vload ** 2, t0, t1) / R_LOAD
    p_pvdd = supply_power(t, data["v_pvdd"], data["i_pvdd"], t0, t1)
    if p_pvdd <= 0 or p_load <= 0:
        raise MeasureError(f"no power flows: PVDD {p_pvdd:.4g} W, load {p_load:.4g} W")
    p_out = window_mean(t, data["voutp"] * data["ilp"] + data["voutn"] * data["iln"], t0, t1)
    loss_esr = R_ESR * window_mean(t, data["ilp"] ** 2 + data["iln"] ** 2, t0, t1)
    stored = (filter_energy(t, data, t1) - filter_energy(t, data, t0)) / (t1 - t0)
    if p_pvdd - stored <= 0:
        raise MeasureError(f"PVDD power {p_pvdd:.4g} W less the filter's storage {stored:.4g} W is not positive")
    return {"eff_pct": 100.0 * p_load / (p_pvdd - stored), "p_load": p_load, "p_pvdd": p_pvdd, "stored": stored,
            "loss_bridge": p_pvdd - p_out, "loss_esr": loss_esr, "loss_filter_rest": p_out - stored - p_load - loss_esr,
            "v_load": window_mean(t, vload, t0, t1), "window": (t0, t1)}


def filter_energy(t, data, when):
    """E = L/2 (I(LFP)^2 + I(LFN)^2) + C/2 (V(FP) - V(FN))^2 at the time `when`, in joules."""
    i_p, i_n, v_p, v_n = (float(value_at(t, data[k], when)[0]) for k in ("ilp", "iln", "vfp", "vfn"))
    return 0.5 * L_FILTER * (i_p ** 2 + i_n ** 2) + 0.5 * C_FILTER * (v_p - v_n) ** 2


def run():
    """Print eff_pct and the split of the PVDD power from eff.txt."""
    names = ["vbr", "clkc", "vfp", "vfn", "voutp", "voutn", "ilp", "iln", "v_pvdd", "i_pvdd"]
    found = measure_eff(read_wrdata(run_dir() / "eff.txt", names))
    print(f"window {found['window'][0]*1e6:.3f}..{found['window'][1]*1e6:.3f} us, load {found['v_load']:.4f} V DC")
    figure("eff_pct", found["eff_pct"])
    figure("p_load_mw", 1e3 * found["p_load"])
    figure("p_pvdd_mw", 1e3 * found["p_pvdd"])
    figure("p_stored_mw", 1e3 * found["stored"])
    figure("loss_bridge_mw", 1e3 * found["loss_bridge"])
    figure("loss_esr_mw", 1e3 * found["loss_esr"])
    figure("loss_filter_rest_mw", 1e3 * found["loss_filter_rest"])


if __name__ == "__main__":
    main(run)
