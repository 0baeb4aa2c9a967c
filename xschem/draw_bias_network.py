#!/usr/bin/env python3
"""Types out xschem/bias_network.sch: one column a leg, PMOS at the top, NMOS below."""

import textwrap
from pathlib import Path

from sheet_wires import joints, split

PORTS = [("iopin", "avdd"), ("iopin", "vss"), ("ipin", "ibias"), ("opin", "vcn"), ("opin", "vbp"),
         ("opin", "vcp"), ("opin", "vrn"), ("opin", "vrp"), ("opin", "vabp"), ("opin", "vabn"),
         ("opin", "vqp"), ("opin", "vqn"), ("opin", "ifold"), ("opin", "bias_ok")]

# Each leg lists its devices from avdd down to vss as
# (name, type, w, l, ng, gate, drain, source, reason). The leg's title goes above it.
LEGS = [
    ("ibias input", [
        ("MB2", "n", "4u", "1u", 1, "vcn", "ibias", "nb1", "cascode, keeps the input's Vds equal to the mirrors'"),
        ("MB1", "n", "2u", "2u", 1, "ibias", "nb1", "vss", "1 uA diode every NMOS mirror copies"),
    ]),
    ("vcn", [
        ("PC1", "p", "3u", "2u", 1, "vbp", "pc1", "avdd", "1 uA from vbp"),
        ("PC2", "p", "6u", "1u", 1, "vcp", "vcn", "pc1", "cascode"),
        ("MB3", "n", "0.3u", "4u", 1, "vcn", "vcn", "vss", "dense diode: Vgs one Vdsat above the cascodes' own, so the folding sources keep about 0.1 V of margin"),
    ]),
    ("vbp", [
        ("PB1", "p", "3u", "2u", 1, "vbp", "pb1", "avdd", "PMOS reference diode, 1 uA"),
        ("PB2", "p", "6u", "1u", 1, "vcp", "vbp", "pb1", "cascode of the diode"),
        ("NB1", "n", "2u", "2.3u", 1, "ibias", "vbp", "vss", "2.3u long so that it sinks 1 uA with its drain near avdd"),
    ]),
    ("vcp", [
        ("PC3", "p", "0.3u", "1.9u", 1, "vcp", "vcp", "avdd", "dense diode: leaves the top mirror about 0.1 V above its Vdsat at fast"),
        ("NC1", "n", "2u", "2u", 1, "ibias", "vcp", "vss", "1 uA"),
    ]),
    ("vrn", [
        ("PR1", "p", "3u", "2u", 1, "vbp", "pr1", "avdd", "1 uA"),
        ("PR2", "p", "6u", "1u", 1, "vcp", "vrn", "pr1", "cascode"),
        ("NR3", "n", "1u", "8u", 1, "vrn", "vrn", "vss", "sets the NMOS pair's switch-over point"),
    ]),
    ("vrp", [
        ("PR3", "p", "1u", "3u", 1, "vrp", "vrp", "avdd", "sets the PMOS pair's switch-over point"),
        ("NR2", "n", "4u", "1u", 1, "vcn", "vrp", "nr1", "cascode"),
        ("NR1", "n", "2u", "2u", 1, "ibias", "nr1", "vss", "1 uA"),
    ]),
    ("vabn", [
        ("PA1", "p", "6u", "2u", 2, "vbp", "pa1", "avdd", "2 uA"),
        ("PA2", "p", "12u", "1u", 2, "vcp", "vabn", "pa1", "cascode"),
        ("NA2", "n", "1u", "1u", 1, "vabn", "vabn", "abn", "replica of MNAB at its density"),
        ("NA1", "n", "0.6u", "0.5u", 1, "abn", "abn", "vss", "replica of the output NMOS at its quiescent density"),
    ]),
    ("vabp", [
        ("PA3", "p", "2.67u", "1u", 1, "abp", "abp", "avdd", "replica of the output PMOS (80u/1u at 60 uA)"),
        ("PA4", "p", "2u", "1u", 1, "vabp", "vabp", "abp", "replica of MPAB at its density"),
        ("NA4", "n", "8u", "1u", 2, "vcn", "vabp", "na3", "cascode"),
        ("NA3", "n", "4u", "2u", 2, "ibias", "na3", "vss", "2 uA"),
    ]),
    ("vqn", [
        ("PQ1", "p", "15u", "2u", 5, "vbp", "pq1", "avdd", "5 uA, stiff enough for the branch currents the reset pushes into it"),
        ("PQ2", "p", "30u", "1u", 5, "vcp", "vqn", "pq1", "cascode"),
        ("NQ3", "n", "2u", "0.5u", 1, "vqn", "vqn", "vss", "output NMOS at its quiescent density"),
    ]),
    ("vqp", [
        ("PQ3", "p", "6.67u", "1u", 1, "vqp", "vqp", "avdd", "output PMOS at its quiescent density"),
        ("NQ2", "n", "20u", "1u", 5, "vcn", "vqp", "nq1", "cascode"),
        ("NQ1", "n", "10u", "2u", 5, "ibias", "nq1", "vss", "5 uA"),
    ]),
    ("ifold", [
        ("PF1", "p", "9u", "2u", 3, "vbp", "pf1", "avdd", "3 uA into the folding sources' diode"),
        ("PF2", "p", "18u", "1u", 3, "vcp", "ifold", "pf1", "cascode"),
    ]),
    ("bias_ok", [
        ("PK1A", "p", "0.5u", "10u", 1, "vss", "ok_1", "avdd", "nine in series, about 0.5 uA: bias_ok rises once ibias passes it"),
        ("PK1B", "p", "0.5u", "10u", 1, "vss", "ok_2", "ok_1", ""),
        ("PK1C", "p", "0.5u", "10u", 1, "vss", "ok_3", "ok_2", ""),
        ("PK1D", "p", "0.5u", "10u", 1, "vss", "ok_4", "ok_3", ""),
        ("PK1E", "p", "0.5u", "10u", 1, "vss", "ok_5", "ok_4", ""),
        ("PK1F", "p", "0.5u", "10u", 1, "vss", "ok_6", "ok_5", ""),
        ("PK1G", "p", "0.5u", "10u", 1, "vss", "ok_7", "ok_6", ""),
        ("PK1H", "p", "0.5u", "10u", 1, "vss", "ok_8", "ok_7", ""),
        ("PK1I", "p", "0.5u", "10u", 1, "vss", "ok_n", "ok_8", ""),
        ("NK1", "n", "2u", "2u", 1, "ibias", "ok_n", "vss", "1 uA against the stack"),
    ]),
    ("bias_ok buffer", [
        ("PK2", "p", "1u", "0.4u", 1, "ok_n", "bias_ok", "avdd", "inverter"),
        ("NK2", "n", "0.5u", "0.45u", 1, "ok_n", "bias_ok", "vss", "inverter"),
    ]),
]

# legs a band, each band on its own pair of rails
BANDS = [4, 4, 3, 2]
PITCH_X = 440
BAND_STEP = 720
ROW_Y = [90, 205, 335, 450]     # two PMOS rows, then two NMOS rows, below the band's avdd
VSS_Y = 530
NODE_Y = 270                     # where a leg's output leaves its middle node
STACK_STEP = 80                  # rows of the bias_ok stack
STACK_COLUMN = 220
TOP = -1900
WRAP = 26

out = []
wires = []
label_points = {}


def device(kind, name, x, y, w, l, ng):
    symbol = "sg13_hv_pmos" if kind == "p" else "sg13_hv_nmos"
    out.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\n"
               f"model={symbol}\nspiceprefix=X\n}}")
    top, bottom = (x + 20, y - 30), (x + 20, y + 30)
    return {"top": top, "bottom": bottom, "G": (x - 20, y), "B": (x + 20, y)}


def wire(net, *points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wires.append((x1, y1, x2, y2, net))


def label(x, y, net, side="left", symbol="lab_pin"):
    label_points[(x, y)] = net
    out.append(f"C {{{symbol}.sym}} {x} {y} 0 {1 if side == 'right' else 0} "
               f"{{name=l{len(label_points)} sig_type=std_logic lab={net}}}")


def text(body, x, y, size=0.2):
    out.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")


def note(reason, x, y):
    if reason:
        text("\n".join(textwrap.wrap(reason, WRAP)), x + 165, y - 20)


def gate_and_body(kind, pins, x, y, gate, drain, source):
    rail = "avdd" if kind == "p" else "vss"
    if source == rail:
        wire(rail, pins["B"], pins["top"] if kind == "p" else pins["bottom"])
    else:
        wire(rail, pins["B"], (x + 100, y))
        label(x + 100, y, rail, side="right")
    if gate == drain:
        # diode: gate to the drain, just outside the device
        bend = y + 45 if kind == "p" else y - 45
        wire(gate, pins["G"], (x - 20, bend), (x + 20, bend))
    else:
        wire(gate, pins["G"], (x - 60, y))
        label(x - 60, y, gate)


def leg(title, devices, x, top, pins_at):
    """One leg between the band's rails: its PMOS from the top row down, its NMOS from the
    bottom row up, joined by one wire down the leg, its output pin on the middle node."""
    text(title, x - 40, top - 60, 0.3)
    pmos = [d for d in devices if d[1] == "p"]
    nmos = [d for d in devices if d[1] == "n"]
    rows = [(d, top + ROW_Y[k]) for k, d in enumerate(pmos)]
    rows += [(d, top + ROW_Y[4 - len(nmos) + k]) for k, d in enumerate(nmos)]
    previous = None
    for (name, kind, w, l, ng, gate, drain, source, reason), y in rows:
        pins = device(kind, name, x, y, w, l, ng)
        upper, lower = (source, drain) if kind == "p" else (drain, source)
        if previous is None:
            if upper == "avdd":
                wire("avdd", (x + 20, top), pins["top"])
            else:
                # the leg's input comes in from the left above its first device
                wire(upper, (x - 60, top + NODE_Y), (x + 20, top + NODE_Y), pins["top"])
                pins_at[upper] = (x - 60, top + NODE_Y)
        else:
            point, net = previous
            wire(net, point, pins["top"])
        gate_and_body(kind, pins, x, y, gate, drain, source)
        note(reason, x, y)
        previous = (pins["bottom"], lower)
    point, net = previous
    if net == "vss":
        wire("vss", point, (x + 20, top + VSS_Y))
    else:
        # a leg with no NMOS ends on its output
        wire(net, point, (x + 20, top + NODE_Y))
    if title in {net for _, net in PORTS}:
        wire(title, (x + 20, top + NODE_Y), (x + 60, top + NODE_Y))
        pins_at[title] = (x + 60, top + NODE_Y)


def bias_ok_leg(devices, x, top):
    """The bias_ok stack: nine long PMOS in three columns of three, gates on vss, then the
    NMOS that pulls against it."""
    text("bias_ok", x - 40, top - 60, 0.3)
    stack = [d for d in devices if d[1] == "p"]
    sink = next(d for d in devices if d[1] == "n")
    first_y = top + ROW_Y[0] - 10
    link_y = first_y + STACK_STEP * 2 + 70
    columns = len(stack) // 3
    for column in range(columns):
        cx = x + STACK_COLUMN * column
        for k in range(3):
            name, kind, w, l, ng, gate, drain, source, reason = stack[3 * column + k]
            y = first_y + STACK_STEP * k
            pins = device(kind, name, cx, y, w, l, ng)
            if 3 * column + k == 0:
                wire("avdd", (cx + 20, top), pins["top"])
            wire(gate, pins["G"], (cx - 60, y))
            wire("avdd", pins["B"], (cx + 120, y))
            if k < 2:
                wire(drain, pins["bottom"], (cx + 20, y + STACK_STEP - 30))
            elif column < columns - 1:
                # on to the top of the next column, over its gate bus
                turn = cx + 140
                wire(drain, pins["bottom"], (cx + 20, y + 50), (turn, y + 50), (turn, top + 40),
                     (cx + STACK_COLUMN + 20, top + 40), (cx + STACK_COLUMN + 20, first_y - 30))
            else:
                last = pins["bottom"]
    note(stack[0][8], x + STACK_COLUMN * (columns - 1) + 30, first_y)
    for column in range(columns):
        cx = x + STACK_COLUMN * column
        wire("vss", (cx - 60, first_y), (cx - 60, link_y))
        wire("avdd", (cx + 120, top), (cx + 120, first_y + STACK_STEP * 2))
    last_x = x + STACK_COLUMN * (columns - 1)
    wire("vss", (x - 60, link_y), (last_x - 60, link_y))
    wire("vss", (x - 60, link_y), (x - 60, top + VSS_Y))
    name, kind, w, l, ng, gate, drain, source, reason = sink
    y = top + ROW_Y[3]
    pins = device(kind, name, last_x, y, w, l, ng)
    wire(drain, last, pins["top"])
    gate_and_body(kind, pins, last_x, y, gate, drain, source)
    note(reason, last_x, y)
    wire("vss", pins["bottom"], (last_x + 20, top + VSS_Y))
    return (last_x + 20, top + NODE_Y + 60), drain


def buffer_leg(devices, x, top, pins_at, source_point, net):
    text("bias_ok buffer", x - 40, top - 60, 0.3)
    rows = [(devices[0], top + ROW_Y[0]), (devices[1], top + ROW_Y[3])]
    gates = []
    for (name, kind, w, l, ng, gate, drain, source, reason), y in rows:
        pins = device(kind, name, x, y, w, l, ng)
        rail = "avdd" if kind == "p" else "vss"
        wire(rail, pins["B"], pins["top"] if kind == "p" else pins["bottom"])
        wire(rail, pins["top"] if kind == "p" else pins["bottom"], (x + 20, top if kind == "p" else top + VSS_Y))
        gates.append(pins["G"])
        note(reason, x, y)
        if kind == "p":
            upper = pins["bottom"]
        else:
            lower = pins["top"]
    # the input joins both gates; the output leaves the middle node
    wire(net, gates[0], (x - 60, gates[0][1]), (x - 60, gates[1][1]), gates[1])
    wire(net, source_point, (x - 60, source_point[1]))
    label(x - 200, source_point[1], net, symbol="lab_wire")
    out_net = devices[0][6]
    wire(out_net, upper, (x + 20, top + NODE_Y), lower)
    wire(out_net, (x + 20, top + NODE_Y), (x + 60, top + NODE_Y))
    pins_at[out_net] = (x + 60, top + NODE_Y)


def main():
    global wires
    text("bias_network (typed out by draw_bias_network.py)", -200, TOP - 300, 0.4)
    pins_at = {}
    first = 0
    for band, count in enumerate(BANDS):
        top = TOP + BAND_STEP * band
        legs = LEGS[first:first + count]
        first += count
        x = 0
        right = PITCH_X * count - 100
        for title, devices in legs:
            if title == "bias_ok":
                point, net = bias_ok_leg(devices, x, top)
                x += 2 * PITCH_X + STACK_COLUMN  # the stack's three columns and its note
            elif title == "bias_ok buffer":
                buffer_leg(devices, x, top, pins_at, point, net)
                right = x + 340
            else:
                leg(title, devices, x, top, pins_at)
                x += PITCH_X
        for rail, y in (("avdd", top), ("vss", top + VSS_Y)):
            wire(rail, (-120, y), (right, y))
            if band:
                label(-120, y, rail)
            else:
                pins_at[rail] = (-120, y)

    # ports, in the subcircuit's order
    for index, (kind, net) in enumerate(PORTS):
        x, y = pins_at[net]
        flip = 1 if kind in ("iopin", "ipin") and net != "ibias" else 0
        out.append(f"C {{{kind}.sym}} {x} {y} 0 {flip} {{name=p{index + 1} lab={net}}}")

    # Unnamed nets are numbered by xschem in the order their first wire appears, so their
    # wires go first, in device order, which keeps the names that benches/nodesets.inc uses.
    points = joints(wires, label_points)
    wires = split(wires, points, "draw_bias_network.py")
    named = {net for _, net in PORTS} | set(label_points.values())
    order = []
    for _, devices in LEGS:
        for name, kind, w, l, ng, gate, drain, source, reason in devices:
            for net in (drain, gate, source):
                if net not in named and net not in order:
                    order.append(net)
    rank = {net: i for i, net in enumerate(order)}
    wires.sort(key=lambda w: rank.get(w[4], len(rank)))
    lines = ["v {xschem version=3.4.7 file_version=1.2\n"
             "* Generated by xschem/draw_bias_network.py; edit the script and run it again, not this file.\n}",
             "G {}", "K {}", "V {}", "S {}", "E {}"] + out
    for x1, y1, x2, y2, net in wires:
        lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}" if net in named else f"N {x1} {y1} {x2} {y2} {{}}")
    Path(__file__).with_name("bias_network.sch").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
