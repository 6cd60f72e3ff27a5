#!/usr/bin/env python3
"""dcgain bench (a command bench of signoff/classd.toml): first benches/rcunit.sp (one unit resistor
of Rin's geometry and one MIM of C1's geometry, an .op and an .ac of seconds), then the deck
benches/dcgain.sp twice, side by side, one thread each, at vdiff = +0.5 V and -0.5 V; then
meas/dcgain.py on both runs, correcting with the corner's own Rfb1 = 3 units and C1.

The two polarities are independent runs from the same start-up (supply ramp, EN, integrators reset),
so they run in parallel and the bench's wall time is about that of one transient. Each run's deck is
written in its own folder under $SIGNOFF_DIR: a title, the corner's header ($SIGNOFF_HEADER: models,
temperature, vdd, pvdd), the cells ($SIGNOFF_NETLIST), then the bench's deck with its .include files
read in and $ROOT set to the project's root. A run fails (exit 1) on an ngspice error, a non-zero exit,
a time-out or a missing output file. Nothing is shared with other benches or kept between runs.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import dcgain  # noqa: E402
from meas.common import MeasureError, main  # noqa: E402

POLARITIES = {"pos": 0.5, "neg": -0.5}
MINUTES = 55
RC_MINUTES = 2
ERRORS = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open|too (few|many) parameters")


def read_in(path, seen=()):
    """The text of a deck with its .include files read in (relative to the including file), its
    comments and title kept out, and $ROOT replaced by the project's root."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            other = Path(match[1]) if Path(match[1]).is_absolute() else path.parent / match[1]
            if not other.is_file():
                raise MeasureError(f"{path}: no file {other} to include")
            if other not in seen:
                lines += read_in(other, (*seen, path))
        else:
            lines.append(line)
    return lines


def deck_text(deck, title, params=None):
    """The deck benches/DECK with the corner's header and cells, .param lines of `params` replaced."""
    body = read_in(ROOT / "benches" / deck)[1:]   # less its title line
    for name, value in (params or {}).items():
        body = [re.sub(rf"^\.param {name}=.*", f".param {name}={value}", line) for line in body]
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body])


def simulate(runs, output, minutes):
    """Start the decks {folder: text} side by side, wait for all; each must leave `output` in its folder."""
    started = {}
    for run, text in runs.items():
        run.mkdir(parents=True, exist_ok=True)
        if output:
            (run / output).unlink(missing_ok=True)
        (run / "run.sp").write_text(text + "\n.end\n")
        log = open(run / "run.log", "w")
        started[run] = (log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL))
    failed = []
    for run, (log, process) in started.items():
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            process.kill()
            failed.append(f"{run.name}: no end after {minutes} minutes")
            continue
        finally:
            log.close()
        text = (run / "run.log").read_text(errors="replace")
        found = ERRORS.search(text)
        if code != 0 or found:
            failed.append(f"{run.name}: exit {code}" + (f", '{found[0].strip()}'" if found else "") + f"; see {run}/run.log")
        elif output and not (run / output).is_file():
            failed.append(f"{run.name}: no {output}; see {run}/run.log")
    if failed:
        raise MeasureError("; ".join(failed))


def run():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    simulate({folder / "rc": deck_text("rcunit.sp", "rcunit at the corner")}, None, RC_MINUTES)
    rfb1, c1 = dcgain.read_rc(folder / "rc" / "run.log")
    runs = {name: folder / name for name in POLARITIES}
    simulate({runs[name]: deck_text("dcgain.sp", f"dcgain at vdiff = {vdiff} V", {"vdiff": vdiff})
              for name, vdiff in POLARITIES.items()}, "dcgain.txt", MINUTES)
    dcgain.report([dcgain.measure_file(runs[name] / "dcgain.txt", rfb1, c1) for name in POLARITIES], rfb1, c1)


if __name__ == "__main__":
    main(run)
