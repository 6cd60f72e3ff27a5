"""Deck runner of the command benches: decks side by side, one ngspice thread each."""

import os
import re
import subprocess
from pathlib import Path

from .common import MeasureError

ROOT = Path(__file__).resolve().parents[1]

ERRORS = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open|too (few|many) parameters")


def read_in(path, seen=()):
    """The lines of a deck with its .include files read in (relative to the including file) and $ROOT
    replaced by the project's root; comments and titles stay (deck_text drops the deck's title)."""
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
    """The deck's text: title, the corner's header ($SIGNOFF_HEADER: models, temperature, vdd, pvdd) and cells
    ($SIGNOFF_NETLIST), then the deck DECK (a path from the project's root, or a name under benches/)
    less its title, with the .param lines of `params` replaced."""
    path = ROOT / deck if "/" in str(deck) else ROOT / "benches" / deck
    body = read_in(path)[1:]   # less its title line
    for name, value in (params or {}).items():
        body = [re.sub(rf"^\.param {name}=.*", f".param {name}={value}", line) for line in body]
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body])


def simulate(runs, output, minutes):
    """Start the decks {folder: text} side by side, wait for all; each must leave `output` in its folder.
    An ngspice error in the log, a non-zero exit, a time-out or a missing output fails (MeasureError).
    Nothing is shared between benches or kept between runs."""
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
