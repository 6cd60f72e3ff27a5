#!/usr/bin/env python3
"""The model over crossed spreads (design review, row Q)."""

import argparse
import itertools
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import thdn  # noqa: E402
from model import run as model  # noqa: E402

RC = (0.76, 1.0, 1.27)
PVDD = (3.0, 3.3, 3.6)
OFFSET = (0.0, 0.030)      # V, outer comparators' trip moved inward
RRES = (0.85, 1.0, 1.15)   # the resonator's resistance, times its value
F0, AMP, TSETTLE, PERIODS = 1e3, 0.5, 1e-3, 16


def read(path):
    """{key: value} of a model parameter file, comments after '#' left out."""
    p = {}
    for line in Path(path).read_text().split("\n"):
        body = line.split("#")[0].strip()
        if body:
            key, _, value = body.partition("=")
            p[key.strip()] = float(value)
    return p


def variant(p, rc, pvdd, offset, rres):
    """p with C1 and C2 times rc, thresholds times pvdd / p's PVDD, thr0 up and thr7 down by offset,
    PVDD set, the resonator's conductance over rres."""
    q = dict(p)
    q["c1_f"] *= rc
    q["c2_f"] *= rc
    for i in range(8):
        q[f"thr{i}_v"] *= pvdd / p["pvdd_v"]
    q["thr0_v"] += offset
    q["thr7_v"] -= offset
    q["pvdd_v"] = pvdd
    q["gres_s"] /= rres
    return q


def one(args):
    """One point: THD+N of 1 kHz over PERIODS periods, the code ranges at 1 kHz and 20 kHz, X1's peak."""
    p, point = args
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / "p.txt"
        path.write_text("".join(f"{k} = {v:.9g}\n" for k, v in variant(p, *point).items()))
        rec, out = model.simulate(path, Path(tmp) / "tone", TSETTLE + PERIODS / F0, amp=AMP, freq=F0, tsettle=TSETTLE)
        x = thdn.select(rec["scale"], rec["vload_v"], 1 / model.T, F0, periods=PERIODS)
        found = thdn.thdn(x, 1 / model.T, F0)
        _, hi = model.simulate(path, Path(tmp) / "hf", TSETTLE + 0.5e-3, amp=AMP, freq=20e3, tsettle=TSETTLE)
    return point, found["thdn_db"], (out["code_min"], out["code_max"]), (hi["code_min"], hi["code_max"]), out["x1_peak_v"]


def main():
    """python3 model/spread_check.py PARAMS [-j 2]: every combination of RC (C1 and C2), PVDD (thresholds
    with it), the outer comparators moved inward by OFFSET and the resonator, at -6 dBFS, no noise added;
    print each point, the worst THD+N and the count with codes outside 1..7."""
    parser = argparse.ArgumentParser()
    parser.add_argument("params")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()
    p = read(args.params)
    points = list(itertools.product(RC, PVDD, OFFSET, RRES))
    worst_thdn, outside = -999.0, []
    print("RC    PVDD  offset  Rres   THD+N 1 kHz  codes 1 kHz  codes 20 kHz  X1 peak")
    with ProcessPoolExecutor(args.j) as pool:
        for point, db, c1k, c20k, x1 in pool.map(one, [(p, q) for q in points]):
            rc, pvdd, offset, rres = point
            flag = "" if min(c1k + c20k) >= 1 and max(c1k + c20k) <= 7 else "  codes outside 1..7"
            print(f"{rc:4.2f}  {pvdd:3.1f}  {1e3 * offset:4.0f} mV  x{rres:4.2f}  {db:7.2f} dB   "
                  f"{c1k[0]:.0f}..{c1k[1]:.0f}         {c20k[0]:.0f}..{c20k[1]:.0f}          {x1:.3f} V{flag}")
            worst_thdn = max(worst_thdn, db)
            if flag:
                outside.append(point)
    print(f"{len(points)} points: worst THD+N {worst_thdn:.2f} dB (no noise added); {len(outside)} with codes outside 1..7")


if __name__ == "__main__":
    main()
