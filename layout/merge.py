"""Merge the parallel fingers of Magic's extracted half bridge into one device each.

Usage: python3 layout/merge.py FINGERS.spice MERGED.spice

Magic writes one device per gate finger, and puts the junction area and perimeter of each
diffusion strip on one of the fingers that share it (the others get less or none). Fingers with
the same drain, gate, source, body, model, W and L become one device with m = their count;
source and drain are taken in name order, so a finger written the other way round has its
areas swapped with its terminals. Junction areas and perimeters are summed over the fingers,
and each is written as that sum divided by the count: ngspice multiplies a copy's ad, as, pd
and ps by m, so the merged device has the fingers' total. Every extracted capacitor is kept
with its nodes and value, sorted by its nodes and numbered anew, as Magic's order changes from
run to run; every resistor (a two-terminal device whose model is a kit resistor) is kept as
written, sorted likewise. The file must hold one .subckt, with a device, resistor or capacitor on
every other line.
"""

import re
import sys
from collections import OrderedDict

AREAS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    """The input is not a netlist that this script knows how to merge."""


def number(text):
    """A SPICE number with an optional scale suffix (f p n u m k meg g): float(mantissa) * scale."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match[1]) * scales.get(match[2] or "", 1.0)


def parse(text):
    """(subckt line, [devices], [capacitors (a, b, value)], [resistor lines]) from Magic's netlist. A device is a dict with
    nodes (d, g, s, b), model and values {name: float}; continuation lines are joined first."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1 or not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError(f"expected one .subckt ... .ends, found {len(heads)} .subckt lines")
    devices, capacitors, resistors = [], [], []
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first.startswith((".subckt", ".ends")):
            continue
        if first[0] == "c" and len(words) == 4:
            number(words[3])
            capacitors.append(words[1:4])
        elif first[0] in "rx" and len(words) >= 4 and words[3].lower().startswith("sky130_fd_pr__res"):
            resistors.append(line)
        elif first[0] == "x" and len(words) >= 6 and "=" not in words[5]:
            values = {}
            for word in words[6:]:
                if "=" not in word:
                    raise MergeError(f"a device's parameter without '=': {line!r}")
                key, value = word.split("=", 1)
                values[key.lower()] = number(value)
            if not {"w", "l"} <= values.keys():
                raise MergeError(f"a device without w and l: {line!r}")
            devices.append({"nodes": words[1:5], "model": words[5], "values": values})
        else:
            raise MergeError(f"neither a device, a resistor nor a capacitor: {line!r}")
    if not devices:
        raise MergeError("the netlist holds no device")
    return heads[0], devices, capacitors, resistors


def canonical(device):
    """The device with source and drain in name order (d <= s), its areas swapped with them."""
    d, g, s, b = device["nodes"]
    if d <= s:
        return device
    values = {SWAPPED.get(key, key): value for key, value in device["values"].items()}
    return {"nodes": [s, g, d, b], "model": device["model"], "values": values}


def merge(devices):
    """Groups of identical (d, g, s, b, model, w, l): [(key, count, {area: sum over the group})]."""
    groups = OrderedDict()
    for device in map(canonical, devices):
        values = device["values"]
        key = (*device["nodes"], device["model"], round(values["w"], 6), round(values["l"], 6))
        count, sums = groups.get(key, (0, dict.fromkeys(AREAS, 0.0)))
        groups[key] = (count + 1, {area: sums[area] + values.get(area, 0.0) for area in AREAS})
    return [(key, count, sums) for key, (count, sums) in groups.items()]


def write(head, groups, capacitors, resistors=()):
    """The merged netlist: one device a group, m = count, each area = sum / count; then the
    resistors as written and the capacitors (a, b, value), in the order of their sorted nodes."""
    out = ["* half bridge, Magic's extraction with parallel fingers merged (layout/merge.py)", head]
    for n, ((d, g, s, b, model, w, l), count, sums) in enumerate(groups):
        areas = " ".join(f"{area}={sums[area] / count:.6g}" for area in AREAS)
        out.append(f"X{n} {d} {g} {s} {b} {model} w={w:g} l={l:g} m={count} {areas}")
    out += sorted(resistors, key=lambda line: sorted(line.split()[1:3]))
    ordered = sorted(capacitors, key=lambda c: (sorted(c[:2]), number(c[2])))
    out += [f"C{n} {a} {b} {value}" for n, (a, b, value) in enumerate(ordered)]
    out.append(".ends")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge.py FINGERS.spice MERGED.spice")
    try:
        with open(argv[1]) as file:
            head, devices, capacitors, resistors = parse(file.read())
    except (OSError, MergeError) as error:
        raise SystemExit(f"merge.py: {error}")
    groups = merge(devices)
    with open(argv[2], "w") as file:
        file.write(write(head, groups, capacitors, resistors))
    print(f"merge.py: {len(devices)} devices into {len(groups)}, {len(resistors)} resistors and "
          f"{len(capacitors)} capacitors kept")


if __name__ == "__main__":
    main(sys.argv)
