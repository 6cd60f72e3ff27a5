#!/usr/bin/env python3
"""flow bench: the PWM logic through the stock OpenROAD flow, worst slack and routed violations."""

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.common import MeasureError, figure, main  # noqa: E402

MINUTES = 25          # the flow takes about 1.2 min on two threads; signoff's own limit (30) is above this
STAGE = "sky130hd/pwm_gen/base"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def text(path):
    """The text of a file the flow wrote; a missing file is an error."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the flow finish?)")
    return path.read_text(errors="replace")


def section(report, title):
    """The lines of one '==== / finish TITLE / ----' section of a finish report."""
    match = re.search(rf"^finish {re.escape(title)}\n-+\n(.*?)(?=^=====|\Z)", report, re.M | re.S)
    if not match:
        raise MeasureError(f"6_finish.rpt: no section 'finish {title}'")
    return match[1]


def path_slacks(report, side):
    """Each path's slack in a report_checks section, with its corner; a slack line that does not
    read as a number, or a path without a corner or a slack, stops the bench."""
    body = section(report, f"report_checks -path_delay {side}")
    paths = [p for p in re.split(r"^(?=Startpoint: )", body, flags=re.M) if p.strip()]
    if not paths:
        raise MeasureError(f"6_finish.rpt: no path under report_checks -path_delay {side}")
    found = []
    for path in paths:
        corner = re.search(r"^Corner: (\S+)$", path, re.M)
        slacks = [line for line in path.split("\n") if "slack (" in line]
        if not corner or len(slacks) != 1:
            raise MeasureError(f"6_finish.rpt: a {side} path without one corner and one slack line:\n{path[:400]}")
        match = re.fullmatch(rf"\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*", slacks[0])
        if not match:
            raise MeasureError(f"6_finish.rpt: unparsed slack line '{slacks[0].strip()}'")
        value, verdict = float(match[1]), match[2]
        if (verdict == "VIOLATED" and value > 0) or (verdict == "MET" and value < 0):
            raise MeasureError(f"6_finish.rpt: slack line '{slacks[0].strip()}' contradicts itself")
        found.append((value, verdict, corner[1]))
    return found


def last_count(log, pattern, what):
    """The number of the last match of pattern in the log; no match is an error."""
    counts = re.findall(pattern, log)
    if not counts:
        raise MeasureError(f"5_2_route.log: no line of {what}")
    return int(counts[-1])


def slack(work):
    """Worst setup and hold slack over the slow and fast corners of the finished design.

    From reports/.../6_finish.rpt (final_report.tcl, report_metrics 6 "finish"): the slack lines of
    the sections 'finish report_checks -path_delay max' (setup, recovery, max delay; the worst path of
    each path group over both corners) and '... -path_delay min' (hold). These print 10 ps, so the
    figure is taken from the same step's metrics, logs/.../6_report.json finish__timing__setup__ws and
    finish__timing__hold__ws, which must agree with the report's lines within 5 ps.
    """
    report = text(work / "reports" / STAGE / "6_finish.rpt")
    log = text(work / "logs" / STAGE / "6_report.log")
    for corner in ("slow", "fast"):
        if not re.search(rf"^read_liberty -corner {corner} \S+", log, re.M):
            raise MeasureError(f"6_report.log: the finish step read no Liberty of corner {corner}")
    setup = path_slacks(report, "max")
    hold = path_slacks(report, "min")
    try:
        metrics = json.loads(text(work / "logs" / STAGE / "6_report.json"))
        ws = {side: float(metrics[f"finish__timing__{side}__ws"]) for side in ("setup", "hold")}
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"6_report.json: no worst slack figures ({error!r})") from None
    for side, paths in (("setup", setup), ("hold", hold)):
        if not math.isfinite(ws[side]) or abs(ws[side] - min(p[0] for p in paths)) > 0.005:
            raise MeasureError(f"6_report.json {side} worst slack {ws[side]} against 6_finish.rpt's "
                               f"{min(p[0] for p in paths)}")
        worst = min(paths)
        print(f"# worst {side}: {ws[side]:.4f} ns at {worst[2]} (6_finish.rpt {worst[0]:.2f}, {worst[1]})",
              file=sys.stderr)
    return min(ws.values())


def violations(work):
    """Detailed-routing DRC violations of the final route plus antenna violations.

    From logs/.../5_2_route.log (detail_route.tcl): the last '[INFO DRT-0199] Number of violations = N'
    (the last detailed_route, after any antenna repair), checked against the violation entries of
    reports/.../5_route_drc.rpt; and the pins of the last '[INFO ANT-0001] Found N pin violations' (the
    final check_antennas; each violating net has one or more such pins).
    """
    log = text(work / "logs" / STAGE / "5_2_route.log")
    drc = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "DRT-0199 (violations)")
    listed = len(re.findall(r"violation type:", text(work / "reports" / STAGE / "5_route_drc.rpt")))
    if listed != drc:
        raise MeasureError(f"5_route_drc.rpt lists {listed} violations, 5_2_route.log says {drc}")
    antenna = last_count(log, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "ANT-0001 (antenna pins)")
    for name in ("6_final.odb", "6_final.gds"):
        if not (work / "results" / STAGE / name).is_file():
            raise MeasureError(f"results/{STAGE}/{name}: no such file")
    print(f"# routing DRC {drc}, antenna pins {antenna}", file=sys.stderr)
    return drc + antenna


def run():
    """Run flow/run.sh in $SIGNOFF_DIR/orfs, its own process group, ended at MINUTES; print slack_ns and
    violations."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set (run through signoff)")
    work = Path(folder).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)   # a fresh flow: make would take an old run as up to date
    with open(Path(folder) / "flow.log", "w") as log:
        # its own process group, so that a time-out ends make and every tool under it
        flow = subprocess.Popen(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            code = flow.wait(timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            os.killpg(flow.pid, signal.SIGKILL)
            flow.wait()
            raise MeasureError(f"the flow did not end in {MINUTES} minutes; see {folder}/flow.log") from None
    if code != 0:
        raise MeasureError(f"flow/run.sh exit {code}; see {folder}/flow.log")
    worst, count = slack(work), violations(work)
    figure("slack_ns", worst)
    figure("violations", count)


if __name__ == "__main__":
    main(run)
