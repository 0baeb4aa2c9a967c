#!/usr/bin/env python3
"""Loop gain of the unity-gain buffer over the input common mode.

A cold operating point with the common mode near a rail fails at the slow
corner, so every point is reached by a DC sweep from mid-supply and its
solution is handed to the AC analysis as .nodeset lines.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

CODES = (64, 0, 127)
SWEEP_STEP = 0.0125
AC_SWEEP = "ac dec 40 1 100meg"
RESULT = re.compile(
    r"^loop code=(\d+) cm=([-0-9.eE+]+) gain_db=([-0-9.eE+]+) "
    r"ugf_hz=([-0-9.eE+]+) phase_deg=([-0-9.eE+]+)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


# raw files

def read_raw(path):
    """Names and rows of an ngspice ASCII raw file."""
    text = Path(path).read_text()
    if "Values:\n" not in text:
        raise SimulationError(f"{path}: no values")
    head, values = text.split("Values:\n", 1)
    lines = head.splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        types = [lines[first + k].split()[2] for k in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path}: garbled header") from error
    tokens = values.split()
    if len(tokens) != points * (count + 1):
        raise SimulationError(f"{path}: {len(tokens)} values for {points} points of {count}")
    rows = []
    for point in range(points):
        start = point * (count + 1) + 1
        rows.append([float(token) for token in tokens[start:start + count]])
    return names, types, rows


def nodeset_lines(names, types, row):
    """One .nodeset line for every circuit node of a solution."""
    lines = []
    for name, kind, value in zip(names, types, row):
        if kind != "voltage" or "#" in name or not name.startswith("v("):
            continue
        node = name[2:-1]
        if node == "v-sweep":
            continue
        lines.append(f".nodeset v({node})={value:.12g}")
    return lines


def row_at(names, rows, common_mode):
    column = names.index("v(cm)")
    for row in rows:
        if abs(row[column] - common_mode) < 1e-6:
            return row
    raise SimulationError(f"the sweep did not reach a common mode of {common_mode} V")


# figures

def parse_points(log):
    """Each point's code, common mode, DC gain, unity-gain frequency and phase."""
    points = []
    for match in RESULT.finditer(log):
        code, common_mode, gain, ugf, phase = match.groups()
        points.append({"code": int(code), "cm": float(common_mode), "gain_db": float(gain),
                       "ugf_hz": float(ugf), "phase_deg": float(phase)})
    return points


def openloop_figures(points, mid):
    """ugf_ratio over every point, gain and UGF at mid-supply and code 64."""
    if not points:
        raise SimulationError("no loop-gain point")
    ugfs = [point["ugf_hz"] for point in points]
    if min(ugfs) <= 0:
        raise SimulationError("a unity-gain frequency is not positive")
    centre = [p for p in points if p["code"] == 64 and abs(p["cm"] - mid) < 1e-6]
    if len(centre) != 1:
        raise SimulationError("no point at mid-supply and code 64")
    return {"ugf_ratio": max(ugfs) / min(ugfs),
            "ugf_mhz": centre[0]["ugf_hz"] / 1e6,
            "gain_db": centre[0]["gain_db"],
            "gain_min_db": min(point["gain_db"] for point in points)}


def stability_figures(points):
    """Least phase margin and where it was found."""
    if not points:
        raise SimulationError("no loop-gain point")
    # wrapped or unstable phase
    for point in points:
        margin = 180 + point["phase_deg"]
        if not 0 <= margin <= 180:
            raise SimulationError(f"code {point['code']}, cm {point['cm']:.3f} V: "
                                  f"phase margin {margin:.6g} deg outside 0 to 180")
    worst = min(points, key=lambda point: 180 + point["phase_deg"])
    return {"pm_deg": 180 + worst["phase_deg"],
            "crossover_mhz": worst["ugf_hz"] / 1e6}, worst


# decks

def code_alters(code, dvdd):
    lines = []
    for bit in range(6, -1, -1):
        level = dvdd if (code >> bit) & 1 else 0
        lines.append(f"alter vc{bit} dc = {level}")
    return lines


def preamble(root, header, netlist):
    includes = [header, netlist, f"{root}/spice/opamp.spice", f"{root}/spice/opamp_ctl.spice",
                f"{root}/spice/dactrimopamp_analog.spice", f"{root}/benches/run_mode.inc",
                f"{root}/benches/loop_gain.cir"]
    return [f".include {path}" for path in includes]


def run(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}")
    return log


def write_spiceinit(folder, pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{model}.osdi" for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def sweep(folder, start, vdd, dvdd):
    """DC sweeps from mid-supply to each rail for every code, as raw files."""
    mid = vdd / 2
    deck = [f"* loop gain: sweeps from mid-supply"] + start + [".control", "set filetype=ascii"]
    for code in CODES:
        deck += code_alters(code, dvdd)
        for side, stop, step in (("low", 0, -SWEEP_STEP), ("high", vdd, SWEEP_STEP)):
            deck += ["destroy all", f"dc vcm {mid:.6g} {stop:.6g} {step}",
                     f"write sweep_{code}_{side}.raw"]
    deck += [".endc", ".end"]
    run(deck, folder, "sweep")
    solutions = {}
    for code in CODES:
        for side, stop in (("low", 0), ("high", vdd)):
            names, types, rows = read_raw(folder / f"sweep_{code}_{side}.raw")
            expected = round(abs(stop - mid) / SWEEP_STEP) + 1
            if len(rows) != expected:
                raise SimulationError(f"code {code}: the sweep to {stop} V stopped after {len(rows)} of {expected} points")
            solutions[code, side] = (names, types, rows)
    return solutions


def loop_point(folder, start, solutions, code, common_mode, vdd, dvdd):
    side = "low" if common_mode <= vdd / 2 else "high"
    names, types, rows = solutions[code, side]
    row = row_at(names, rows, common_mode)
    deck = [f"* loop gain at code {code}, common mode {common_mode:.6g} V"] + start
    deck += nodeset_lines(names, types, row)
    deck += [".control", f"alter vcm dc = {common_mode:.6g}"] + code_alters(code, dvdd)
    deck += ["let gdc = -1000", "let fu = -1", "let phase = 1000", AC_SWEEP,
             "let loop = -v(out)/v(outb)", "let loop_db = db(loop)",
             "let loop_phase = 180/pi*cph(loop)"]
    # the curve at mid-supply and code 64, for the datasheet's plot
    if code == 64 and abs(common_mode - vdd / 2) < 1e-6:
        deck += ["set wr_singlescale", "set wr_vecnames", "wrdata loop_mid.txt loop_db loop_phase"]
    deck += [
             "meas ac gdc find loop_db at=1",
             "meas ac fu when loop_db=0 fall=1",
             "meas ac phase find loop_phase when loop_db=0 fall=1",
             "if gdc > -999",
             " if fu > 0",
             "  if phase < 999",
             f"   echo \"loop code={code} cm={common_mode:.6g} gain_db=$&gdc ugf_hz=$&fu phase_deg=$&phase\"",
             "  end", " end", "end", ".endc", ".end"]
    log = run(deck, folder, f"point_{code}_{common_mode:.3f}")
    found = parse_points(log)
    if len(found) != 1:
        raise SimulationError(f"code {code}, common mode {common_mode:.6g} V: no loop gain")
    return found[0]


def reference_margin(folder, root, header, netlist, solutions, vdd, dvdd):
    """Phase margin of the DAC reference's loop, broken at the follower's gate.

    A copy of the netlist gives XMF its own gate node; a 1 TH inductor closes the
    loop at DC and a 1 F capacitor injects the test signal there, so the return
    at vr sees only the open gate, a few fF against the 3 pF at vr."""
    text = Path(netlist).read_text()
    cell = re.search(r"^\.subckt dac_reference .*?^\.ends", text, re.S | re.M | re.I)
    gate = re.compile(r"^(XMF \S+ )vr( vu )", re.M)
    if not cell or len(gate.findall(cell.group(0))) != 1:
        raise SimulationError("no follower XMF with its gate on vr in dac_reference")
    body = gate.sub(r"\1vr_gate\2", cell.group(0))
    body = body.replace("\n.ends", "\nlbreak vr vr_gate 1e12\ncbreak vr_gate vr_test 1\n"
                        "vtest vr_test vss dc 0 ac 1\n.ends", 1)
    opened = folder / "reference_open.spice"
    opened.write_text(text[:cell.start()] + body + text[cell.end():])
    names, types, rows = solutions[64, "low"]
    deck = ["* loop gain of the DAC reference"] + preamble(root, header, opened)
    deck += nodeset_lines(names, types, row_at(names, rows, vdd / 2))
    deck += [".control", f"alter vcm dc = {vdd / 2:.6g}", "alter vbreak acmag = 0"]
    deck += code_alters(64, dvdd)
    deck += ["let fu = -1", "let phase = 1000", AC_SWEEP,
             "let loop = -v(xdut.xamp.xamp.vr)/v(xdut.xamp.xamp.xref.vr_gate)",
             "let loop_db = db(loop)", "let loop_phase = 180/pi*cph(loop)",
             "meas ac fu when loop_db=0 fall=1",
             "meas ac phase find loop_phase when loop_db=0 fall=1",
             "if fu > 0", " if phase < 999",
             "  echo \"reference loop ugf_hz=$&fu phase_deg=$&phase\"", " end", "end",
             ".endc", ".end"]
    log = run(deck, folder, "reference")
    found = re.findall(r"^reference loop ugf_hz=(\S+) phase_deg=(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise SimulationError("the reference loop gave no crossover")
    margin = 180 + float(found[0][1])
    if not 0 <= margin <= 180:
        raise SimulationError(f"reference loop margin {margin:.6g} deg lies outside 0 to 180 deg")
    return float(found[0][0]), margin


def grid(kind, vdd):
    """Common-mode points: twelfths of the supply, or 0.1 V steps and 50 mV from each rail."""
    if kind == "openloop":
        return [vdd * k / 12 for k in range(13)]
    points = {round(0.1 * k, 6) for k in range(int(round(vdd / 0.1)) + 1)}
    points |= {0.05, round(vdd - 0.05, 6), round(vdd, 6)}
    return sorted(point for point in points if point <= vdd + 1e-9)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("openloop", "stability"):
        print("usage: loop_gain.py openloop|stability", file=sys.stderr)
        return 2
    kind = argv[1]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, dvdd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"])
        pdk_root = os.environ["PDK_ROOT"]
    except (KeyError, ValueError) as error:
        print(f"loop_gain: missing or bad signoff environment: {error}", file=sys.stderr)
        return 2
    root = Path.cwd()
    write_spiceinit(folder, pdk_root)
    start = preamble(root, header, netlist)
    failed = 0
    points = []
    try:
        solutions = sweep(folder, start, vdd, dvdd)
    except SimulationError as error:
        print(f"loop_gain: {error}")
        return 1
    for code in CODES:
        for common_mode in grid(kind, vdd):
            try:
                point = loop_point(folder, start, solutions, code, common_mode, vdd, dvdd)
            except SimulationError as error:
                print(f"loop_gain: {error}")
                failed += 1
                continue
            points.append(point)
            print(f"code {code}, cm {common_mode:.3f} V: gain {point['gain_db']:.2f} dB, "
                  f"ugf {point['ugf_hz'] / 1e6:.4f} MHz, margin {180 + point['phase_deg']:.2f} deg")
    print(f"failed_points = {failed}")
    if failed:
        return 1
    if kind == "openloop":
        for name, value in openloop_figures(points, vdd / 2).items():
            print(f"{name} = {value:.6g}")
    else:
        figures, worst = stability_figures(points)
        print(f"least margin at code {worst['code']}, cm {worst['cm']:.3f} V")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        try:
            ugf, margin = reference_margin(folder, root, header, netlist, solutions, vdd, dvdd)
        except SimulationError as error:
            print(f"loop_gain: {error}")
            return 1
        print(f"reference loop: ugf {ugf / 1e3:.4g} kHz")
        print(f"reference_pm_deg = {margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
