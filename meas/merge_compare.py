"""merge_compare: the edge bench's figures from two runs side by side, merged against fingers."""

import re
import sys
from pathlib import Path

import numpy as np

from meas.common import MeasureError, log_figures, read_wrdata

DATA = "edge.dat"
GRID = 5e-12         # s, the common grid that two runs' waveforms are compared on

# ngspice's rusage lines: label in the log, name in the table
RUSAGE = (("Total analysis time (seconds)", "analysis_s"), ("Transient analysis time", "transient_s"),
          ("Transient timepoints", "timepoints"), ("Transient iterations", "iterations"))


def figure_names(path):
    """Names of the 'name = number' lines of a figures log, in order; none is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    names = re.findall(r"^\s*(\w+)\s*=\s*\S+\s*$", path.read_text(errors="replace"), re.M)
    if not names:
        raise MeasureError(f"{path}: no figure")
    return list(dict.fromkeys(names))


def difference_pct(reference, value):
    """100 * (value - reference) / |reference|; 0 when both are 0; a zero reference with a
    non-zero value has no percentage and is an error."""
    if reference == 0:
        if value == 0:
            return 0.0
        raise MeasureError(f"no % against a zero figure ({value:g} against 0)")
    return 100.0 * (value - reference) / abs(reference)


def compare(merged_log, fingers_log):
    """[(name, merged, fingers, difference in %)] for every figure of the merged log; the fingers
    log must hold the same figures, no fewer and no more."""
    names = figure_names(merged_log)
    if set(figure_names(fingers_log)) != set(names):
        raise MeasureError(f"{fingers_log} does not hold the figures of {merged_log}")
    merged, fingers = log_figures(merged_log, names), log_figures(fingers_log, names)
    return [(n, merged[n], fingers[n], difference_pct(merged[n], fingers[n])) for n in names]


def wave_difference(path_a, path_b, grid=GRID):
    """Largest difference of each waveform of two wrdata files: {name: (max |a - b|, t at it)},
    both linearly interpolated onto a uniform grid over the span the two records share; files
    with other vectors are an error."""
    names = []
    for path in (path_a, path_b):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: no such file")
        names.append(Path(path).read_text(errors="replace").split("\n", 1)[0].split()[1:])
    if names[0] != names[1] or not names[0]:
        raise MeasureError(f"{path_a} and {path_b} hold other vectors")
    a, b = read_wrdata(path_a, names[0]), read_wrdata(path_b, names[0])
    start, stop = max(a["scale"][0], b["scale"][0]), min(a["scale"][-1], b["scale"][-1])
    if stop <= start:
        raise MeasureError(f"{path_a} and {path_b} share no time span")
    u = np.arange(start, stop + 0.5 * grid, grid)
    out = {}
    for name in names[0]:
        d = np.abs(np.interp(u, a["scale"], a[name]) - np.interp(u, b["scale"], b[name]))
        out[name] = (float(np.max(d)), float(u[np.argmax(d)]))
    return out


def rusage(run_log):
    """ngspice's times and counts from a run's log: {name: value} for each line of RUSAGE,
    'label = number' once each; a missing or repeated line is an error."""
    path = Path(run_log)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    found = {}
    for label, name in RUSAGE:
        match = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(match) != 1:
            raise MeasureError(f"{path}: {len(match)} lines '{label} = number', one needed")
        found[name] = float(match[0])
    return found


def main(argv):
    """python3 -m meas.merge_compare MERGED_RUN FINGERS_RUN: print Markdown tables of the figures, of each
    waveform's largest difference and of ngspice's times and counts, then worst_diff_pct."""
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m meas.merge_compare MERGED_RUN FINGERS_RUN")
    merged, fingers = Path(argv[1]), Path(argv[2])
    try:
        rows = compare(merged / "post.log", fingers / "post.log")
        waves = wave_difference(merged / DATA, fingers / DATA)
        times = rusage(merged / "run.log"), rusage(fingers / "run.log")
    except MeasureError as error:
        print(f"merge_compare: {error}", file=sys.stderr)
        sys.exit(1)
    print("| figure | merged | fingers | difference % |")
    print("|---|---|---|---|")
    for name, m, f, pct in rows:
        print(f"| {name} | {m:.6g} | {f:.6g} | {pct:+.2g} |")
    print()
    print("| waveform | largest difference | at ns |")
    print("|---|---|---|")
    for name, (diff, t) in waves.items():
        print(f"| {name} | {diff:.3g} | {1e9 * t:.3f} |")
    print()
    print("| ngspice | merged | fingers |")
    print("|---|---|---|")
    for _, name in RUSAGE:
        print(f"| {name} | {times[0][name]:g} | {times[1][name]:g} |")
    print()
    print(f"worst_diff_pct = {max(abs(row[3]) for row in rows):.3g}")


if __name__ == "__main__":
    main(sys.argv)
