#!/usr/bin/env python3
"""Writes xschem/trim_dac.sch: the unit array of the trim DAC, one instance a device."""
import os

UNIT_W = 0.5  # um, one finger
DEVICE_L = "10u"
ROWS = 10
REFERENCE_UNITS = 32
BITS = 7

# drawing grid
COLUMN_ROWS = 5      # a stack of ten is drawn as two columns of five
ROW_STEP = 80
COLUMN_STEP = 220
SLOT = 440           # width of one stack of ten and its steering pair
SLOTS_A_BAND = 4
BAND_STEP = 900
LEFT = 0
TOP = -1500

out = []
wires = []
labels = 0
devices = []
label_points = {}


def text(value, x, y, size=0.2):
    out.append(f"T {{{value}}} {x} {y} 0 0 {size} {size} {{}}")


def wire(net, *points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wires.append((x1, y1, x2, y2, net))


def label(x, y, net, side="left", symbol="lab_pin"):
    global labels
    labels += 1
    label_points[(x, y)] = net
    flip = 1 if side == "right" else 0
    out.append(f"C {{{symbol}.sym}} {x} {y} 0 {flip} {{name=l{labels} sig_type=std_logic lab={net}}}")


def pmos(name, x, y, w, l, ng, flip=0):
    """Kit PMOS symbol: source on top, drain below, gate left and body right (mirrored if flip)."""
    devices.append(f"C {{sg13g2_pr/sg13_hv_pmos.sym}} {x} {y} 0 {flip} {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\n"
                   f"model=sg13_hv_pmos\nspiceprefix=X\n}}")
    side = -1 if flip else 1
    return {"S": (x + 20 * side, y - 30), "D": (x + 20 * side, y + 30), "G": (x - 20 * side, y),
            "B": (x + 20 * side, y)}


def stack(prefix, x, top, units, rows):
    """A series stack from avdd down to its drain, one finger a unit, in columns of
    COLUMN_ROWS joined by wires. The inner nodes take xschem's own names, so they are
    drawn without labels. Returns the point of the last drain."""
    width = f"{UNIT_W * units:g}u"
    columns = rows // COLUMN_ROWS
    link_y = top + ROW_STEP * COLUMN_ROWS + 70
    for column in range(columns):
        cx = x + COLUMN_STEP * column
        first_y = top + 30
        for k in range(COLUMN_ROWS):
            row = column * COLUMN_ROWS + k
            y = first_y + ROW_STEP * k
            pins = pmos(f"{prefix}_{row}", cx, y, width, DEVICE_L, units)
            wire("vu", pins["G"], (cx - 60, y))
            wire("avdd", pins["B"], (cx + 120, y))
            if k < COLUMN_ROWS - 1:
                wire(f"{prefix}_inner{row}", pins["D"], (cx + 20, y + ROW_STEP - 30))
        last_y = first_y + ROW_STEP * (COLUMN_ROWS - 1)
        # gate and body buses of the column
        gate_top = top + 10 if column == 0 else first_y
        wire("vu", (cx - 60, gate_top), (cx - 60, link_y))
        wire("avdd", (cx + 120, top - 60), (cx + 120, last_y))
        if column == 0:
            wire("avdd", (cx + 20, first_y - 30), (cx + 20, top - 60))
        if column < columns - 1:
            # on to the top of the next column, over its gate bus
            net = f"{prefix}_inner{column * COLUMN_ROWS + COLUMN_ROWS - 1}"
            turn_x = cx + 140
            nx = cx + COLUMN_STEP
            wire(net, (cx + 20, last_y + 30), (cx + 20, last_y + 50), (turn_x, last_y + 50),
                 (turn_x, top - 20), (nx + 20, top - 20), (nx + 20, first_y - 30))
    last_x = x + COLUMN_STEP * (columns - 1)
    wire("vu", (x - 60, link_y), (last_x - 60, link_y))
    label(x - 60, top + 10, "vu")
    return last_x + 20, top + 30 + ROW_STEP * (COLUMN_ROWS - 1) + 30


def switches(bit, x, y, source, drain_point):
    """Steering pair: the stack's drain to nbot_a while its control is low, else to nbot_b.
    PA on the left, PB mirrored on the right, so the two gates face outwards."""
    if bit == "H":
        names, gates = ("PHA", "PHB"), ("cal_n", "cal")
    else:
        names, gates = (f"PA{bit}", f"PB{bit}"), (f"c{bit}", f"c{bit}_n")
    a = pmos(names[0], x, y, "0.5u", "0.5u", 1)
    b = pmos(names[1], x + 240, y, "0.5u", "0.5u", 1, flip=1)
    join = y - 50
    wire(source, drain_point, (drain_point[0], join))
    label(drain_point[0], drain_point[1] + 60, source, side="right")
    wire(source, a["S"], (a["S"][0], join), (b["S"][0], join), b["S"])
    wire(gates[0], a["G"], (a["G"][0] - 20, y))
    label(a["G"][0] - 20, y, gates[0])
    wire(gates[1], b["G"], (b["G"][0] + 20, y))
    label(b["G"][0] + 20, y, gates[1], side="right")
    wire("avdd", a["B"], (x + 150, y), b["B"])
    label(x + 150, y, "avdd", symbol="lab_wire")
    return a["D"], b["D"]


def split(wire_list, points):
    """Cuts every wire where another wire ends or a label sits on it, so xschem sees each
    joint. A point of another net on a wire would be a short, so it stops the script."""
    result = []
    for x1, y1, x2, y2, net in wire_list:
        cuts = [(px, py) for (px, py), nets in points.items()
                if (x1 == x2 == px and min(y1, y2) < py < max(y1, y2))
                or (y1 == y2 == py and min(x1, x2) < px < max(x1, x2))]
        for point in cuts:
            if points[point] != {net}:
                raise SystemExit(f"trim_dac.py: {sorted(points[point])} meet {net} at {point}")
        cuts.sort(key=lambda p: abs(p[0] - x1) + abs(p[1] - y1))
        chain = [(x1, y1)] + cuts + [(x2, y2)]
        result += [(a[0], a[1], b[0], b[1], net) for a, b in zip(chain, chain[1:])]
    return result


out.append("v {xschem version=3.4.7 file_version=1.2\n"
           "* Generated by xschem/trim_dac.py; edit the script and run it again, not this file.\n}")
out += ["G {}", "K {}", "V {}", "S {}", "E {}"]
text("trim_dac", LEFT - 200, TOP - 330, 0.4)
ports = [("iopin", "avdd"), ("iopin", "vss"), ("ipin", "vu"), ("iopin", "vr"), ("opin", "nbot_a"),
         ("opin", "nbot_b"), ("ipin", "cal"), ("ipin", "cal_n")]
ports += [("ipin", f"c{b}") for b in reversed(range(BITS))]
ports += [("ipin", f"c{b}_n") for b in reversed(range(BITS))]

# groups: (prefix, units, rows, drain net, switch tag, note), placed slot by slot
groups = [("PR", REFERENCE_UNITS, ROWS, "vr", None,
           f"reference, {REFERENCE_UNITS} units: dac_reference holds\ntheir drains at vr and drives vu"),
          ("PH", 1, 2 * ROWS, "sh", "H", "half unit: two units in series")]
groups += [(f"PU{bit}", 2 ** bit, ROWS, f"s{bit}", bit, f"bit {bit}: {2 ** bit} unit" + ("s" if bit else ""))
           for bit in range(BITS)]

slot = 0
band_ends = {}
rail_ends = {}
pair_drains = {}
for prefix, units, rows, drain, tag, note in groups:
    span = rows // ROWS
    if slot % SLOTS_A_BAND + span > SLOTS_A_BAND:
        slot += SLOTS_A_BAND - slot % SLOTS_A_BAND
    band = slot // SLOTS_A_BAND
    x = LEFT + SLOT * (slot % SLOTS_A_BAND)
    top = TOP + BAND_STEP * band
    text(note, x - 60, top - 150)
    end = stack(prefix, x, top, units, rows)
    if tag is None:
        wire(drain, end, (end[0], end[1] + 90), (end[0] + 40, end[1] + 90))
        vr_pin = (end[0] + 40, end[1] + 90)
    else:
        y = end[1] + 200
        pair_drains.setdefault(band, []).append(switches(tag, end[0] - 200, y, drain, end))
        if tag == "H":
            text("half unit to a while cal is high, so\n"
                 "each threshold sits half a step low;\nto b in run", x - 20, y - 40)
    slot += span
    band_ends[band] = x + SLOT * span
    rail_ends[band] = x + COLUMN_STEP * (rows // COLUMN_ROWS - 1) + 120

# nbot_a and nbot_b under each band, on to the next band by label and to the pins on the last
bands = sorted(pair_drains)
for band in bands:
    drains = pair_drains[band]
    bus_a = drains[0][0][1] + 50
    bus_b = bus_a + 40
    right = band_ends[band] - 40
    for drain_a, drain_b in drains:
        wire("nbot_a", drain_a, (drain_a[0], bus_a))
        wire("nbot_b", drain_b, (drain_b[0], bus_b))
    wire("nbot_a", (drains[0][0][0], bus_a), (right, bus_a))
    wire("nbot_b", (drains[0][0][0], bus_b), (right, bus_b))
    if band != bands[-1]:
        label(right, bus_a, "nbot_a", side="right")
        label(right, bus_b, "nbot_b", side="right")
    else:
        output_pins = {"nbot_a": (right, bus_a), "nbot_b": (right, bus_b)}

# avdd down the left edge to every band's rail
rails = [TOP + BAND_STEP * band - 60 for band in range(bands[-1] + 1)]
spine = LEFT - 160
wire("avdd", (spine, rails[0] - 80), (spine, rails[-1]))
for band, rail in enumerate(rails):
    wire("avdd", (spine, rail), (rail_ends[band], rail))

# ports, in the subcircuit's order
places = {"avdd": (spine, rails[0] - 80), "vr": vr_pin, **output_pins}
left_pins = [net for _, net in ports if net not in places]
for i, net in enumerate(left_pins):
    places[net] = (spine - 120, TOP + 140 + 40 * i)
for i, (kind, net) in enumerate(ports):
    x, y = places[net]
    flip = 1 if kind == "iopin" and net != "vr" else 0
    out.append(f"C {{{kind}.sym}} {x} {y} 0 {flip} {{name=p{i + 1} lab={net}}}")
text("not used", places["vss"][0] + 15, places["vss"][1] - 8)

last_band_top = TOP + BAND_STEP * bands[-1]
note_x = band_ends[bands[-1]] + 60
text("Unit: one 0.5u finger, 100u long as ten 10u devices in series,\n"
     "since the kit's hv models stop at 10u. A bit of 2^k units is one\n"
     "stack of ten devices of 2^k fingers each, drawn as one instance a\n"
     "row: the kit draws threshold and mobility mismatch by area and\n"
     "width mismatch once an instance, so the 63 to 64 carry is\n"
     "simulated as drawn.", note_x, last_band_top + 40)
text("PA and PB, 0.5/0.5: each steers the drain of a current source,\n"
     "so its on-resistance hardly matters; the small gate keeps the\n"
     "charge it throws at a summing node when it switches small", note_x, last_band_top + 260)

# Unnamed nets are numbered by xschem in the order their first wire appears, so the
# wires of the inner nodes go first, in device order, which keeps the names that
# benches/nodesets.inc uses.
points = {}
for x1, y1, x2, y2, net in wires:
    points.setdefault((x1, y1), set()).add(net)
    points.setdefault((x2, y2), set()).add(net)
for point, net in label_points.items():
    points.setdefault(point, set()).add(net)
wires = split(wires, points)
named = {net for _, net in ports} | {"sh"} | {f"s{bit}" for bit in range(BITS)}
inner_order = []
for prefix, _, rows, _, _, _ in groups:
    inner_order += [f"{prefix}_inner{row}" for row in range(rows - 1)]
rank = {net: i for i, net in enumerate(inner_order)}
wires.sort(key=lambda w: rank.get(w[4], len(rank)))

out += devices
for x1, y1, x2, y2, net in wires:
    out.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}" if net in named else f"N {x1} {y1} {x2} {y2} {{}}")

path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "trim_dac.sch")
with open(path, "w") as f:
    f.write("\n".join(out) + "\n")
