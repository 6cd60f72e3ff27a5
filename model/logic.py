#!/usr/bin/env python3
"""logic bench: the PWM logic's self-checking bench (Verilator) and its reset test (Icarus).

A build or run that fails, or a run that prints no count, exits non-zero with no figure.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.common import MeasureError, figure, main  # noqa: E402
from model import params  # noqa: E402

MODEL = ["expm2", "classd_model", "integrator", "quantizer", "bridge", "half_bridge", "lc_filter"]
MINUTES = 10
CASES = {"run": 3.3, "fullscale": 3.0}   # PVDD, V
BASE = ROOT / "model" / "params" / "typical_plausible.txt"


def sources(*names):
    """Paths of model/NAME.sv for each name and of rtl/*.sv; a missing file is an error."""
    files = [ROOT / "model" / f"{n}.sv" for n in names] + sorted((ROOT / "rtl").glob("*.sv"))
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise MeasureError(f"missing sources: {' '.join(missing)}")
    return [str(f) for f in files]


def command(args, folder, log, minutes=MINUTES):
    """Run args in folder into log; a non-zero exit or a time-out is an error."""
    with open(folder / log, "w") as out:
        try:
            code = subprocess.run(args, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60).returncode
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{args[0]} ran past {minutes} minutes; see {folder / log}") from None
    text = (folder / log).read_text(errors="replace")
    if code != 0:
        raise MeasureError(f"{args[0]} exited {code}; see {folder / log}")
    return text


def count(text, name, where):
    """N of the one line 'name = N' in text; none or more than one is an error."""
    found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"{where}: {len(found)} lines '{name} = N', one needed")
    return int(found[0])


def case_params(pvdd, path):
    """BASE with the loop filter's nominal values and the bridge supply pvdd (thresholds scaled)."""
    p = {}
    for line in BASE.read_text().split("\n"):
        body = line.split("#")[0].strip()
        if body:
            key, _, value = body.partition("=")
            p[key.strip()] = float(value)
    lf = params.loop_values()
    p.update({"rin_ohm": lf["lf_rin"], "rfb1_ohm": 3 * lf["lf_rin"], "r12_ohm": lf["lf_r12"],
              "rff_ohm": lf["lf_rff"], "rfb2_ohm": 3 * lf["lf_rff"],
              "rcm2_ohm": lf["lf_rcm2"], "c1_f": lf["lf_c1_pf"] * 1e-12, "c2_f": lf["lf_c2_pf"] * 1e-12,
              "gres_s": 1.0 / lf["lf_rres"] if lf.get("lf_rres", 0) > 0 else 0.0})
    for i in range(8):
        p[f"thr{i}_v"] *= pvdd / p["pvdd_v"]
    p["pvdd_v"] = pvdd
    params.write_params(p, path)


def run():
    """Build and run tb_logic for each case of CASES and tb_reset; print failures (both cases summed)
    and reset_unknowns."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    # the self-checking bench, Verilator
    vl = folder / "verilator"
    vl.mkdir(parents=True, exist_ok=True)
    command(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--top-module", "tb_logic",
             "-Mdir", str(vl / "obj"), *sources(*MODEL, "pwm_check", "tb_logic")], vl, "build.log")
    failures = 0
    for case, pvdd in CASES.items():
        case_params(pvdd, vl / f"{case}.params")
        text = command([str(vl / "obj" / "Vtb_logic"), f"+params={vl / f'{case}.params'}",
                        f"+case={case}"], vl, f"{case}.log")
        for line in text.split("\n"):
            if line.startswith(("logic bench FAILED", "logic check FAILED", "overload:", "full scale:", "logic checks:")):
                print(f"{case}: {line}")
        failures += count(text, "failures", f"case {case}")
    # the reset test, Icarus
    iv = folder / "icarus"
    iv.mkdir(parents=True, exist_ok=True)
    command(["iverilog", "-g2012", "-o", str(iv / "tb_reset.vvp"), *sources(*MODEL, "tb_reset")], iv, "build.log")
    case_params(3.3, iv / "reset.params")
    text = command(["vvp", "-n", str(iv / "tb_reset.vvp"), f"+params={iv / 'reset.params'}"], iv, "run.log")
    for line in text.split("\n"):
        if line.startswith("reset test:"):
            print(line)
    unknowns = count(text, "reset_unknowns", "reset test")
    figure("failures", failures)
    figure("reset_unknowns", unknowns)


if __name__ == "__main__":
    main(run)
