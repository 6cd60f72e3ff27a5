#!/usr/bin/env python3
"""dcgain bench (a command bench of signoff/classd.toml): the deck benches/dcgain.sp run twice, side by
side, one thread each, at vdiff = +0.5 V and -0.5 V, then meas/dcgain.py on both runs.

The two polarities are independent runs from the same start-up (supply ramp, EN, integrators reset),
so they run in parallel and the bench's wall time is that of one 17 us transient. Each run's deck is
written in its own folder under $SIGNOFF_DIR: a title, the corner's header ($SIGNOFF_HEADER: models,
temperature, vdd, pvdd), the cells ($SIGNOFF_NETLIST), then benches/dcgain.sp with its .include files
read in and $ROOT set to the project's root. A run fails (exit 1) on an ngspice error, a non-zero exit,
a time-out or a missing output file.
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


def deck_text(vdiff):
    body = read_in(ROOT / "benches" / "dcgain.sp")[1:]   # less its title line
    body = [re.sub(r"^\.param vdiff=.*", f".param vdiff={vdiff}", line) for line in body]
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    return "\n".join([f"dcgain at vdiff = {vdiff} V", f'.include "{header}"', f'.include "{netlist}"', *body])


def simulate(folder):
    """Start both polarities, wait for both; returns {name: run folder}."""
    runs = {}
    for name, vdiff in POLARITIES.items():
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "dcgain.txt").unlink(missing_ok=True)
        (run / "run.sp").write_text(deck_text(vdiff) + "\n.end\n")
        log = open(run / "run.log", "w")
        runs[name] = (run, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL))
    failed = []
    for name, (run, log, process) in runs.items():
        try:
            code = process.wait(timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            process.kill()
            failed.append(f"{name}: no end after {MINUTES} minutes")
            continue
        finally:
            log.close()
        text = (run / "run.log").read_text(errors="replace")
        found = ERRORS.search(text)
        if code != 0 or found:
            failed.append(f"{name}: exit {code}" + (f", '{found[0].strip()}'" if found else "") + f"; see {run}/run.log")
        elif not (run / "dcgain.txt").is_file():
            failed.append(f"{name}: no dcgain.txt; see {run}/run.log")
    if failed:
        raise MeasureError("; ".join(failed))
    return {name: run for name, (run, _, _) in runs.items()}


def run():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = simulate(folder)
    dcgain.report([dcgain.measure_file(runs[name] / "dcgain.txt") for name in POLARITIES])


if __name__ == "__main__":
    main(run)
