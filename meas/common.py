"""Reading ngspice's wrdata files and printing figures."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """The input is missing, garbled or does not hold what the measurement needs."""


def run_dir():
    """The folder of the run: $SIGNOFF_DIR as signoff sets it, else the current folder."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with 'set wr_singlescale' and 'set wr_vecnames'.

    The first line holds the vector names, the first of them the scale (time or frequency);
    returns {name: array} for the scale (key 'scale') and each name asked for, in the file's order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if len(header) < 2:
        raise MeasureError(f"{path}: no header line of vector names")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: a line is not numbers: {error}") from None
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: {len(rows)} rows, or rows of other lengths than the {len(header)} names")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    lower = [name.lower() for name in header]
    found = {"scale": data[:, 0]}
    for name in names:
        if name.lower() not in lower[1:]:
            raise MeasureError(f"{path}: no vector {name} (has {' '.join(header[1:])})")
        found[name] = data[:, lower.index(name.lower(), 1)]
    if np.any(np.diff(found["scale"]) < 0):
        raise MeasureError(f"{path}: the scale is not in order")
    return found


def log_figures(path, names):
    """Figures 'name = number' from a simulator's log: each must appear once and be finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        match = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(match) != 1:
            raise MeasureError(f"{path}: {len(match)} lines '{name} = number', one needed")
        try:
            found[name] = float(match[0])
        except ValueError:
            raise MeasureError(f"{path}: {name} = {match[0]!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{path}: {name} is {found[name]}")
    return found


def figure(name, value):
    """Print one figure the way signoff reads it; a value that is not finite is an error."""
    if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
        raise MeasureError(f"figure {name} is {value!r}, not a number")
    print(f"{name} = {float(value):.6g}")


def main(measure):
    """Run a bench's measurement; a MeasureError ends with exit code 1 and its reason on stderr."""
    try:
        measure()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
