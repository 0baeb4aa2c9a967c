#!/usr/bin/env python3
"""Types out xschem/bias_network.sch: one column a leg, PMOS at the top, NMOS below."""

from pathlib import Path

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

PITCH_X = 420
PITCH_Y = 120
TOP = -1900


def device(kind, name, x, y, w, l, ng):
    symbol = "sg13_hv_pmos" if kind == "p" else "sg13_hv_nmos"
    return (f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\n"
            f"model={symbol}\nspiceprefix=X\n}}\n")


def wire(x1, y1, x2, y2, net):
    return f"N {x1} {y1} {x2} {y2} {{lab={net}}}\n"


def label(x, y, net, count, right=False):
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{count} sig_type=std_logic lab={net}}}\n"


def text(body, x, y, size=0.2):
    return f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}\n"


def main():
    out = ["v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n",
           text("bias_network (typed out by draw_bias_network.py)", 0, TOP - 300, 0.4)]
    for index, (kind, net) in enumerate(PORTS):
        out.append(f"C {{{kind}.sym}} -300 {TOP - 200 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}\n")
    labels = 0
    bottom = TOP + PITCH_Y * (max(len(devices) for _, devices in LEGS) + 1)
    out.append(wire(0, TOP, PITCH_X * len(LEGS), TOP, "avdd"))
    out.append(wire(0, bottom, PITCH_X * len(LEGS), bottom, "vss"))
    labels += 1
    out.append(label(0, TOP, "avdd", labels))
    labels += 1
    out.append(label(0, bottom, "vss", labels))
    port_names = {net for _, net in PORTS}
    legs_of = {}
    for _, devices in LEGS:
        for device_row in devices:
            for net in (device_row[6], device_row[7]):
                legs_of.setdefault(net, set()).add(id(devices))
        for device_row in devices:
            legs_of.setdefault(device_row[5], set()).add(id(devices))
    shared = {net for net, legs in legs_of.items() if len(legs) > 1}
    for column, (title, devices) in enumerate(LEGS):
        x = 100 + PITCH_X * column
        tapped = set()
        out.append(text(title, x - 60, TOP - 60, 0.3))
        pmos = [d for d in devices if d[1] == "p"]
        nmos = [d for d in devices if d[1] == "n"]
        rows = [(d, TOP + PITCH_Y * (k + 1)) for k, d in enumerate(pmos)]
        rows += [(d, bottom - PITCH_Y * (len(nmos) - k)) for k, d in enumerate(nmos)]
        previous = None
        for (name, kind, w, l, ng, gate, drain, source, reason), y in rows:
            out.append(device(kind, name, x, y, w, l, ng))
            upper, lower = (source, drain) if kind == "p" else (drain, source)
            top_pin, bottom_pin = y - 30, y + 30
            if previous is None:
                if upper == "avdd":
                    out.append(wire(x + 20, TOP, x + 20, top_pin, upper))
            else:
                out.append(wire(x + 20, previous, x + 20, top_pin, upper))
            previous = bottom_pin
            # body: PMOS to avdd, NMOS to vss, by a wire where the source is the rail
            rail = "avdd" if kind == "p" else "vss"
            if (kind == "p" and source == "avdd") or (kind == "n" and source == "vss"):
                end = top_pin if kind == "p" else bottom_pin
                out.append(wire(x + 20, y, x + 20, end, rail))
            else:
                labels += 1
                out.append(label(x + 20, y, rail, labels, right=True))
            # gate: a diode is wired to its drain, any other gate is labelled
            if gate == drain:
                drain_pin = bottom_pin if kind == "p" else top_pin
                bend = y + 45 if kind == "p" else y - 45
                out.append(wire(x - 20, y, x - 20, bend, gate))
                out.append(wire(x - 20, bend, x + 20, bend, gate))
            else:
                labels += 1
                out.append(label(x - 20, y, gate, labels))
            # ports that no gate label names get a label on their node
            for net, pin in ((upper, top_pin), (lower, bottom_pin)):
                if (net in port_names or net in shared) and net not in ("avdd", "vss") and net not in tapped:
                    tapped.add(net)
                    labels += 1
                    out.append(label(x + 20, pin, net, labels, right=True))
            if reason:
                out.append(text(reason.replace(": ", ":\n").replace(", ", ",\n"), x + 60, y - 20))
        last = rows[-1][0]
        if (last[7] if last[1] == "n" else last[6]) == "vss":
            out.append(wire(x + 20, previous, x + 20, bottom, "vss"))
    text_out = "".join(out)
    Path(__file__).with_name("bias_network.sch").write_text(text_out)


if __name__ == "__main__":
    main()
