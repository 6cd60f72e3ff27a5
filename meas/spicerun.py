"""Deck runner of the command benches: a bench deck with the corner's header and cells, run by
ngspice in folders of its own, side by side, one thread each.

A deck's text is a title, the corner's header ($SIGNOFF_HEADER: models, temperature, vdd, pvdd),
the cells ($SIGNOFF_NETLIST), then the bench deck with its .include files read in and $ROOT set to
the project's root. A run fails (MeasureError) on an ngspice error, a non-zero exit, a time-out or a
missing output file. Nothing is shared between benches or kept between runs.
"""

import os
import re
import subprocess
from pathlib import Path

from .common import MeasureError

ROOT = Path(__file__).resolve().parents[1]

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
    """The deck DECK (a path from the project's root, or a name under benches/) with the corner's header and cells, .param lines of `params` replaced."""
    path = ROOT / deck if "/" in str(deck) else ROOT / "benches" / deck
    body = read_in(path)[1:]   # less its title line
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
