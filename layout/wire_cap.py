#!/usr/bin/env python3
"""Capacitance per um of minimum Metal2 and Metal3 tracks, from Magic and the kit's extraction rules."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path.cwd()
FOLDER = ROOT / "build" / "wire_cap"

LENGTH = 100.0
WIDTH = 0.2
MIN_SPACE = 0.21
BUS = 5
METALS = {"Metal2": ((10, 0), (10, 2)), "Metal3": ((30, 0), (30, 2))}

# case name, metal, space to the neighbours (None: a track alone)
CASES = [("m2_alone", "Metal2", None), ("m3_alone", "Metal3", None),
         ("m2_min", "Metal2", MIN_SPACE), ("m2_double", "Metal2", 2 * MIN_SPACE),
         ("m3_double", "Metal3", 2 * MIN_SPACE)]


def write_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wire_cap")

    def track(metal, y, name):
        drawing, pin = (layout.layer(*spec) for spec in METALS[metal])
        top.shapes(drawing).insert(db.DBox(0, y - WIDTH / 2, LENGTH, y + WIDTH / 2))
        top.shapes(pin).insert(db.DBox(0, y - WIDTH / 2, 1, y + WIDTH / 2))
        top.shapes(pin).insert(db.DText(name, db.DTrans(0.5, y)))

    # cases 20 um apart, far beyond any coupling
    for index, (name, metal, space) in enumerate(CASES):
        y = 20.0 * index
        if space is None:
            track(metal, y, name)
            continue
        for k in range(BUS):
            track(metal, y + k * (WIDTH + space), f"{name}{k}")
    layout.write(str(path))


def extract(folder, magicrc):
    script = folder / "extract.tcl"
    script.write_text("gds read wire_cap.gds\nload wire_cap\nselect top cell\nextract all\n"
                      "ext2spice cthresh 0\next2spice -o wire_cap.spice\nquit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name],
                          cwd=folder, capture_output=True, text=True)
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    netlist = folder / "wire_cap.spice"
    if done.returncode != 0 or not netlist.exists():
        raise RuntimeError(f"magic failed, see {folder / 'magic.log'}")
    return netlist.read_text()


def per_um(netlist):
    """Total capacitance of each case's track (the middle one of a bus), fF/um."""
    units = {"f": 1.0, "a": 1e-3, "p": 1e3}
    total = {}
    for match in re.finditer(r"^C\d+ (\S+) (\S+) ([0-9.eE+-]+)([fap])$", netlist, re.M):
        a, b, value, unit = match.groups()
        for node in (a, b):
            total[node] = total.get(node, 0.0) + float(value) * units[unit]
    figures = {}
    for name, _, space in CASES:
        node = name if space is None else f"{name}{BUS // 2}"
        if node not in total:
            raise RuntimeError(f"no capacitance on {node}")
        figures[name] = total[node] / LENGTH
    return figures


def main():
    if not os.environ.get("PDK_ROOT"):
        print("wire_cap: PDK_ROOT is not set", file=sys.stderr)
        return 2
    magicrc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    FOLDER.mkdir(parents=True, exist_ok=True)
    try:
        write_gds(FOLDER / "wire_cap.gds")
        figures = per_um(extract(FOLDER, magicrc))
    except RuntimeError as error:
        print(f"wire_cap: {error}", file=sys.stderr)
        return 1
    for name, metal, space in CASES:
        where = "alone" if space is None else f"in a bus, {space:.2f} um apart"
        print(f"{metal} {WIDTH} um wide, {where}: {figures[name]:.3f} fF/um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
