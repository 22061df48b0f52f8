#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py : extracted netlist with parallel fingers as one device
# ----------------------------------------------------------------------------
"""Reads the flat netlist that signoff extracts from the drawn core and
writes it again with every set of parallel fingers as one device: same
model, gate, bulk and length, the same width a finger, drain and source the
same pair of nets in either order. The merged device has the fingers' summed
width, areas and perimeters and ng equal to their count, which is how the kit's
subcircuit describes a multi-finger device. Wiring capacitors, resistors and
every other line pass unchanged. The LVS check merges the same devices before
it compares sizes.

usage: merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"w": "w", "ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def fail(message):
    print(f"merge_fingers: {message}", file=sys.stderr)
    sys.exit(1)


def number(text):
    """A SPICE number with its scale letter."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        fail(f"unreadable number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def parse_device(line):
    words = line.split()
    if len(words) < 6 or not MOS.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            fail(f"unreadable parameter {word!r} in {line!r}")
        params[key.lower()] = value
    if "w" not in params or "l" not in params:
        fail(f"device without w or l: {line!r}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        return None     # drawn as one multi-finger device already: left as it is
    return {"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
            "model": words[5], "params": params}


def merge(lines):
    """Lines out, each set of parallel fingers in place of its first finger."""
    out = []
    groups = {}
    for line in lines:
        device = parse_device(line) if line[:1] in "Xx" else None
        if device is None:
            out.append(line)
            continue
        others = tuple(sorted((k, v) for k, v in device["params"].items() if k not in SUMMED))
        key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
               device["params"]["w"], others)
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append((device, line))
    return [item if isinstance(item, str) else joined(groups[item]) for item in out]


def joined(fingers):
    first, line = fingers[0]
    if len(fingers) == 1:
        return line
    total = dict.fromkeys(SUMMED, 0.0)
    for finger, _ in fingers:
        # a finger drawn the other way round brings its source to the drain side
        swapped = finger["d"] != first["d"]
        for key in SUMMED:
            total[key] += number(finger["params"].get(SWAPPED[key] if swapped else key, "0"))
    rest = " ".join(f"{k}={v}" for k, v in first["params"].items() if k not in SUMMED + ("l",))
    values = " ".join(f"{k}={total[k]:.6g}" for k in SUMMED)
    return (f"{first['name']} {first['d']} {first['g']} {first['s']} {first['b']} {first['model']} "
            f"{values} l={first['params']['l']} ng={len(fingers)} {rest}").rstrip()


def transistors(lines):
    return sum(1 for line in lines if line[:1] in "Xx" and MOS.match((line.split() + [""] * 6)[5]))


def main():
    if len(sys.argv) != 3:
        fail("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source = Path(sys.argv[1])
    if not source.is_file():
        fail(f"{source} is missing")
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        fail(f"{source} has continuation lines, which this reader does not join")
    merged = merge(lines)
    Path(sys.argv[2]).write_text(f"* {source.name} with parallel fingers merged by layout/merge_fingers.py\n"
                                 + "\n".join(merged) + "\n")
    print(f"merge_fingers: {transistors(lines)} transistors in, {transistors(merged)} out")


if __name__ == "__main__":
    main()
