#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each.

Magic's extraction gives every finger its own instance, and with a mismatch
draw for each, cold operating points of the whole IP at slow failed on most
samples. A device here is the sum of the fingers that share drain, gate,
source (in either order), body, model and length; its mismatch then follows
the kit's scaling with the total area, as the schematic's does. Capacitors
and every other line are kept as they are.
"""

import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    out, groups, order, subckts = [], {}, [], 0
    for line in lines:
        if line.lower().startswith(".subckt"):
            subckts += 1
            groups, order = {}, []
            out.append(line)
            continue
        if line.lower().startswith(".ends"):
            for key in order:
                drain, gate, source, body, model, length = key
                fingers = groups[key]
                params = {"w": sum(f["w"] for f in fingers), "l": length}
                for area in ("ad", "as", "pd", "ps"):
                    params[area] = sum(f.get(area, 0.0) for f in fingers)
                text = " ".join(f"{name}={params[name]:.6g}" for name in ("w", "l", "ad", "as", "pd", "ps"))
                out.append(f"XM{len(out)} {drain} {gate} {source} {body} {model} {text} "
                           f"ng={len(fingers)} pre_layout=0")
            out.append(line)
            continue
        match = DEVICE.match(line)
        if match:
            _, drain, gate, source, body, model, rest = match.groups()
            params = {name: value(text) for name, text in PARAMETER.findall(rest)
                      if name in ("w", "l", "ad", "as", "pd", "ps")}
            if "w" not in params or "l" not in params:
                raise NetlistError(f"a device without w or l: {line}")
            low, high = sorted((drain, source))
            key = (low, gate, high, body, model, params["l"])
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(params)
            continue
        out.append(line)
    if subckts == 0:
        raise NetlistError("no subcircuit in the netlist")
    return out


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        lines = Path(argv[1]).read_text().splitlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
