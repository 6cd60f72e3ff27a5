"""Runs of the real-number model (build/model/Vtb_model) and readings of its record."""

import re
import subprocess
from pathlib import Path

import numpy as np

from meas import model_gain
from meas.common import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "Vtb_model"
COLUMNS = ["vload_v", "vbr_v", "code", "x1_v", "x2_v"]   # after the window end t_s
T = 250e-9           # s, one sample
MINUTES = 10


def simulate(params, folder, tstop, vdc=0.0, amp=0.0, freq=1e3, tsettle=0.0, ten=2e-6, binary=BINARY):
    """Run the model once in folder; returns (record as {column: array}, stdout figures as dict)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(binary).is_file():
        raise MeasureError(f"{binary}: no model binary (make builds it)")
    out = folder / "model.txt"
    out.unlink(missing_ok=True)
    args = [str(binary), f"+params={params}", f"+out={out}", f"+tstop={tstop:.9g}", f"+vdc={vdc:.9g}",
            f"+amp={amp:.9g}", f"+freq={freq:.9g}", f"+tsettle={tsettle:.9g}", f"+ten={ten:.9g}"]
    with open(folder / "model.log", "w") as log:
        try:
            code = subprocess.run(args, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=MINUTES * 60).returncode
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{folder}: the model ran past {MINUTES} minutes") from None
    text = (folder / "model.log").read_text(errors="replace")
    if code != 0 or re.search(r"(?im)^\s*(%?error|%?fatal)", text):
        raise MeasureError(f"{folder}: the model exited {code}; see {folder}/model.log")
    return read_record(out), dict((m[0], float(m[1])) for m in re.findall(r"(?m)^(\w+) = (\S+)$", text))


def read_record(path):
    """The model's record: {'scale' (window ends, s), and each of COLUMNS}."""
    return read_wrdata(path, COLUMNS)


def switching_start(rec):
    """The start of the first window whose bridge mean is not zero: switching's start, s."""
    on = np.flatnonzero(np.abs(rec["vbr_v"]) > 1e-3)
    if not on.size:
        raise MeasureError("the model's bridge never switched")
    return float(rec["scale"][on[0]] - T)


def dc_reading(rec, vin, settle, window, rfb1, c1):
    """DC gain error of a record over `window` samples from `settle` after switching starts, corrected
    with Rfb1 C1 as meas/dcgain.py corrects the transistors' (meas/model_gain.py), with the code range
    and the X1 and X2 peaks of the window."""
    found = model_gain.corrected_gain(rec, vin, rfb1, c1, switching_start(rec) + settle, window)
    rows = (rec["scale"] > found["t0"]) & (rec["scale"] <= found["t1"])
    found["x1_peak"] = float(np.max(np.abs(rec["x1_v"][rows])))
    found["x2_peak"] = float(np.max(np.abs(rec["x2_v"][rows])))
    return found


def dc_gain(params, folder, vin, ten, tstop, settle, window, rfb1, c1):
    """The model's DC gain error at a DC input vin (V differential at the sources)."""
    rec, _ = simulate(params, folder, tstop, vdc=vin, ten=ten)
    return dc_reading(rec, vin, settle, window, rfb1, c1)
