# summing_stage: folding sources, top mirror, cascodes, floating source and class-AB pair
# (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/summing_stage.py, from the project root)

import os

import pya

CELL = "summing_stage"
ROOT = os.getcwd()
GDS = os.path.join(ROOT, "build", "layout", CELL + ".gds")
PNG = os.path.join(ROOT, "doc", "layout", CELL + ".png")

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, M2, M3 = (8, 0), (10, 0), (30, 0)
M2_PIN, M3_PIN = (10, 2), (30, 2)

# pitches and clearances, um
TRACK = 0.6          # Metal2 track pitch
WIRE = 0.3           # track, stub and spine width
SPINE = 0.8          # Metal3 spine pitch
GAP = 0.6            # between the actives of neighbouring devices
RING = 0.5           # tie ring width
RING_SPACE = 1.0     # rows to the inner edge of the ring
WELL_OVER = 0.7      # NWell beyond the ntap ring
CONTACT, CONTACT_SPACE = 0.16, 0.18

# nets that leave the rows
RAILS = {"vss", "avdd"}
LEFT_PORTS = ["nbot_a", "ifold", "vcn", "vabn", "vcp", "vabp"]
RIGHT_PORTS = ["nbot_b"]
TOP_PORTS = ["ntop_a", "ntop_b", "gp", "gn"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)


def layer(ld):
    return layout.layer(*ld)


def snap(v):
    # the kit's deck wants every edge on the 5 nm grid
    return round(v / 0.005) * 0.005


def box(ld, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layer(ld)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        # Sizes go in as strings ('2u'). Counts stay integers: via_stack compares
        # its row and column counts with numbers and fails on a string.
        cell = layout.create_cell(name, "SG13_dev", params)
        # A PCell whose code raises comes back empty and KLayout goes on, so stop here.
        if cell is None or cell.bbox().empty():
            raise RuntimeError("PCell %s %s drew nothing" % (name, params))
        _pcells[key] = cell
    return _pcells[key]


def via(x, y, bottom, top_layer, columns=1, rows=1):
    cell = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def shapes_of(cell, ld):
    found = []
    for shape in cell.each_shape(layer(ld)):
        found.append(shape.dbbox())
    return sorted(found, key=lambda b: b.left)


# devices

class Mos:
    """One multi-finger PCell with a net for every region and every gate."""

    def __init__(self, kind, w, l, regions, gates):
        assert len(regions) == len(gates) + 1
        self.kind, self.w, self.l = kind, w, l
        self.regions, self.gates = regions, gates
        self.width = len(gates) * (l + 0.38) + 0.3

    def place(self, x, y):
        ng = len(self.gates)
        cell = pcell(self.kind, w="%gu" % (self.w * ng), l="%gu" % self.l, ng=str(ng))
        x, y = snap(x), snap(y)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        self.strip_x = [x + b.center().x for b in shapes_of(cell, M1)]
        self.gate_x = [(x + b.left, x + b.right) for b in shapes_of(cell, GATPOLY)]
        assert len(self.strip_x) == len(self.regions) and len(self.gate_x) == ng


def gate_contact(x1, x2, y_active):
    """Poly pad with a row of contacts below the active, and its Metal1."""
    y_pad = y_active - 0.62
    box(GATPOLY, x1, y_pad, x2, y_active - 0.1)
    n = int((x2 - x1 - 0.14 + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE))
    span = n * CONTACT + (n - 1) * CONTACT_SPACE
    cx = (x1 + x2 - span) / 2
    for k in range(n):
        x = cx + k * (CONTACT + CONTACT_SPACE)
        box(CONT, x, y_pad + 0.08, x + CONTACT, y_pad + 0.24)
    box(M1, cx - 0.05, y_pad + 0.03, cx + span + 0.05, y_pad + 0.29)
    return y_pad + 0.16


# Each region of a row gets a Metal1 stub up to the Metal2 track of its net
# above the row, and each gate a poly pad and a Metal1 stub down to a track
# below it. Tracks end on the tie ring (rails), on a Metal3 spine (nets shared by
# rows) or at the cell edge (ports).
class Row:
    """Devices side by side, centred on x = 0, with their tracks below (gates) and above (regions)."""

    def __init__(self, name, devices, above=None, centred=None):
        self.name, self.devices = name, devices
        self.width = sum(d.width for d in devices) + GAP * (len(devices) - 1)
        self.w = max(d.w for d in devices)
        self.below = order(n for d in devices for n in d.gates)
        self.above = above or order(n for d in devices for n in d.regions)
        assert set(self.above) - {None} == set(n for d in devices for n in d.regions)
        # centred: first and last device of the part that sits on x = 0
        first, last = centred or (devices[0], devices[-1])
        self.starts, x = [], 0.0
        for d in devices:
            self.starts.append(x)
            x += d.width + GAP
        shift = -(self.starts[devices.index(first)] + self.starts[devices.index(last)] + last.width) / 2
        self.starts = [x + shift for x in self.starts]
        self.left, self.right = shift, shift + self.width

    def place(self, y_first_track):
        # y_first_track: centre of the lowest track below the row
        self.y = y_first_track + (len(self.below) - 1) * TRACK + 1.1
        for d, x in zip(self.devices, self.starts):
            d.place(x, self.y)
        self.track_y = {}
        for k, net in enumerate(self.below):
            self.track_y[("below", net)] = self.y - 1.1 - k * TRACK
        for k, net in enumerate(self.above):
            if net:
                self.track_y[("above", net)] = self.y + self.w + 0.6 + k * TRACK
        self.top_track = self.y + self.w + 0.6 + (len(self.above) - 1) * TRACK
        self.taps = []  # (side, net, x) for every stub that ends on a track
        for d in self.devices:
            for x, net in zip(d.strip_x, d.regions):
                yt = self.track_y[("above", net)]
                box(M1, x - WIRE / 2, self.y + d.w - 0.2, x + WIRE / 2, yt + 0.105)
                via(x, yt, "Metal1", "Metal2")
                self.taps.append(("above", net, x))
            for (x1, x2), net in zip(d.gate_x, d.gates):
                yt = self.track_y[("below", net)]
                xc = (x1 + x2) / 2
                y_pad = gate_contact(x1, x2, self.y)
                box(M1, xc - WIRE / 2, y_pad, xc + WIRE / 2, yt - 0.105)
                via(xc, yt, "Metal1", "Metal2")
                self.taps.append(("below", net, xc))


def order(nets):
    # rails outermost, so they can run straight to the ring
    seen = list(dict.fromkeys(nets))
    return [n for n in seen if n not in RAILS] + [n for n in seen if n in RAILS]


def dummy(kind, w, l, rail):
    return Mos(kind, w, l, [rail, rail], [rail])


def units(kind, w, l, pattern, nets, gate, rail):
    """Two-finger units in the order of pattern on one active, with the drain in
    the middle of each unit, the sources on the rail and a dummy finger at each end."""
    regions = [rail, rail]
    for name in pattern:
        regions += [nets[name], rail]
    regions.append(rail)
    return Mos(kind, w, l, regions, [rail] + [gate] * 2 * len(pattern) + [rail])


def unit(kind, w, l, source, drain, gate):
    return Mos(kind, w, l, [source, drain, source], [gate, gate])


# rows, bottom to top

NMOS, PMOS = "nmosHV", "pmosHV"

# Folding sources: MN9 (A) and MN10 (B) in two-finger units, A B A B A B A B
# on the left active and the mirror image on the right, with MNF on its own
# active in the middle. MNF's fingers are 8 um against 10 um, so it cannot
# share the actives; both actives end in a dummy on each side, so no unit of
# A or B stands at an edge.
fold = {"A": "nbot_a", "B": "nbot_b"}
n_fold = Row("n_fold", [
    units(NMOS, 10, 8, "ABABABAB", fold, "ifold", "vss"),
    Mos(NMOS, 8, 8, ["vss", "ifold", "vss"], ["ifold", "ifold"]),
    units(NMOS, 10, 8, "BABABABA", fold, "ifold", "vss"),
], above=["nbot_a", "nbot_b", None, "ifold", "vss"])

# N cascodes MN11 (A) and MN12 (B) as A B B A. The two share no terminal, so
# every unit has an active of its own. M26 and MNAB stand at the ends, each on
# the side of its branch.
def mn11():
    return unit(NMOS, 10, 1, "nbot_a", "fcs", "vcn")


def mn12():
    return unit(NMOS, 10, 1, "nbot_b", "gn", "vcn")


n_cascode = Row("n_cascode", [
    Mos(NMOS, 6, 1, ["fcs", "gmir"], ["vabn"]),
    dummy(NMOS, 10, 1, "vss"),
    mn11(), mn12(), mn12(), mn11(),
    dummy(NMOS, 10, 1, "vss"),
    Mos(NMOS, 6, 1, ["gn", "gp"], ["vabn"]),
], above=["nbot_a", "nbot_b", "fcs", "gn", "gmir", "gp", "vss"])

# P cascodes MP7 (A) and MP8 (B) as A B B A A B B A, with M25 and MPAB at the
# ends. MPAB is wider than M25, so the row is centred on its matched part.
def mp7():
    return unit(PMOS, 10, 1, "ntop_a", "gmir", "vcp")


def mp8():
    return unit(PMOS, 10, 1, "ntop_b", "gp", "vcp")


p_dummies = [dummy(PMOS, 10, 1, "avdd"), dummy(PMOS, 10, 1, "avdd")]
p_cascode = Row("p_cascode", [
    Mos(PMOS, 2, 1, ["fcs", "gmir"], ["vabp"]),
    p_dummies[0],
    mp7(), mp8(), mp8(), mp7(), mp7(), mp8(), mp8(), mp7(),
    p_dummies[1],
    Mos(PMOS, 5, 1, ["gp", "gn", "gp"], ["vabp", "vabp"]),
], above=["ntop_a", "ntop_b", "gmir", "gp", "fcs", "gn", "avdd"], centred=p_dummies)

# Top mirror MP5 (A) and MP6 (B): five units each on one active. Ten units cannot
# be split five and five about a centre; A B B A B A A B B A leaves the centroids
# a fifth of a unit (1.75 um) apart.
mirror = {"A": "ntop_a", "B": "ntop_b"}
p_mirror = Row("p_mirror", [
    units(PMOS, 10, 4, "ABBABAABBA", mirror, "gmir", "avdd"),
], above=["ntop_a", "ntop_b", None, "avdd"])

n_rows = [n_fold, n_cascode]
p_rows = [p_cascode, p_mirror]
rows = n_rows + p_rows


# tie rings

def tie_ring(x1, y1, x2, y2, p_type):
    """Activ ring of width RING with a row of contacts along it and Metal1 over it."""
    outer = pya.DBox(x1, y1, x2, y2)
    inner = outer.enlarged(-RING, -RING)
    ring = pya.Region(outer.to_itype(layout.dbu)) - pya.Region(inner.to_itype(layout.dbu))
    top.shapes(layer(ACTIV)).insert(ring)
    top.shapes(layer(M1)).insert(ring)
    if p_type:
        top.shapes(layer(PSD)).insert(ring.sized(100))
    pitch = CONTACT + CONTACT_SPACE + 0.02
    half = CONTACT / 2
    mid = RING / 2
    for y in (y1 + mid, y2 - mid):
        n = int((x2 - x1 - 2 * mid) // pitch) + 1
        start = (x1 + x2) / 2 - (n - 1) * pitch / 2
        for k in range(n):
            x = start + k * pitch
            box(CONT, x - half, y - half, x + half, y + half)
    for x in (x1 + mid, x2 - mid):
        n = int((y2 - y1 - 2 * mid - 2 * pitch) // pitch) + 1
        start = (y1 + y2) / 2 - (n - 1) * pitch / 2
        for k in range(n):
            y = start + k * pitch
            box(CONT, x - half, y - half, x + half, y + half)


# floorplan

half_width = max(max(-r.left, r.right) for r in rows) + RING_SPACE
ring_left, ring_right = -half_width - RING, half_width + RING

y = 0.0
n_ring_bottom = y
y += RING + RING_SPACE
for row in n_rows:
    row.place(y + 0.15)
    y = row.top_track + TRACK
n_ring_top = y - TRACK + 0.15 + RING_SPACE + RING
tie_ring(ring_left, n_ring_bottom, ring_right, n_ring_top, p_type=True)

well_bottom = n_ring_top + 1.2
p_ring_bottom = well_bottom + WELL_OVER
y = p_ring_bottom + RING + RING_SPACE
for row in p_rows:
    row.place(y + 0.15)
    y = row.top_track + TRACK
p_ring_top = y - TRACK + 0.15 + RING_SPACE + RING
tie_ring(ring_left, p_ring_bottom, ring_right, p_ring_top, p_type=False)
well_top = p_ring_top + WELL_OVER
box(NWELL, ring_left - WELL_OVER, well_bottom, ring_right + WELL_OVER, well_top)

# PMOS rows get one pSD each, so no notch between devices.
for row in p_rows:
    box(PSD, row.left - 0.18, row.y - 0.7, row.right + 0.18, row.y + row.w + 0.4)

# One thick-oxide area over everything.
box(TGO, ring_left - 0.3, n_ring_bottom - 0.3, ring_right + 0.3, p_ring_top + 0.3)

edge_left = ring_left - WELL_OVER
edge_right = ring_right + WELL_OVER
edge_bottom = n_ring_bottom - 0.3
edge_top = well_top


# spines

# Vertical Metal3 between the rows, placed in mirror pairs so that the two
# branches see the same wiring: nbot and ntop next to the centre line, the
# drains of the cascodes (gmir against gp, fcs against gn) just past the ends of
# the N cascode row. ifold joins MNF's drain to the gates on the centre line.
inner = n_cascode.width / 2 + 0.5
spine_x = {
    "ifold": 0.0,
    "nbot_a": -SPINE, "nbot_b": SPINE,
    "ntop_a": -SPINE, "ntop_b": SPINE,
    "gmir": -inner, "gp": inner,
    "fcs": -inner - SPINE, "gn": inner + SPINE,
}


# tracks

spine_points = {}
port_at = {}
for row in rows:
    for (side, net), yt in row.track_y.items():
        xs = [x for s, n, x in row.taps if s == side and n == net]
        lo, hi = min(xs), max(xs)
        if net in RAILS:
            lo, hi = ring_left + RING / 2, ring_right - RING / 2
            via(lo, yt, "Metal1", "Metal2")
            via(hi, yt, "Metal1", "Metal2")
        if net in spine_x:
            lo, hi = min(lo, spine_x[net]), max(hi, spine_x[net])
            via(spine_x[net], yt, "Metal2", "Metal3")
            spine_points.setdefault(net, []).append(yt)
        if net in LEFT_PORTS and net not in port_at:
            lo = edge_left
            port_at[net] = ("left", edge_left, yt)
        if net in RIGHT_PORTS and net not in port_at:
            hi = edge_right
            port_at[net] = ("right", edge_right, yt)
        if hi - lo < 0.5:
            # a track with one tap and its spine on the same spot needs some length (M2.d)
            lo, hi = (lo + hi) / 2 - 0.25, (lo + hi) / 2 + 0.25
        x1 = lo if lo == edge_left else lo - WIRE / 2
        x2 = hi if hi == edge_right else hi + WIRE / 2
        box(M2, x1, yt - WIRE / 2, x2, yt + WIRE / 2)

for net, ys in spine_points.items():
    x = spine_x[net]
    y2 = max(ys) + 0.2
    if net in TOP_PORTS:
        y2 = edge_top
        port_at[net] = ("top", x, edge_top)
    box(M3, x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, y2)


# supplies: Metal2 over the outer sides of the rings, out to the cell edge

def supply(net, y_side, y_edge):
    box(M2, ring_left, y_side - RING / 2, ring_right, y_side + RING / 2)
    n = int((ring_right - ring_left - 1.0) // 2.0)
    for k in range(n):
        via(ring_left + 0.5 + (k + 0.5) * (ring_right - ring_left - 1.0) / n, y_side, "Metal1", "Metal2", columns=2)
    box(M2, -1.0, y_side, 1.0, y_edge)
    port_at[net] = ("bottom" if y_edge < y_side else "top", 0.0, y_edge)


supply("vss", n_ring_bottom + RING / 2, edge_bottom)
supply("avdd", p_ring_top - RING / 2, edge_top)


# pin labels, one per port, on the metal that reaches the edge

for net, (side, x, y) in sorted(port_at.items()):
    if net in RAILS:
        yi = y + (0.3 if side == "bottom" else -0.3)
        box(M2_PIN, -1.0, min(y, yi), 1.0, max(y, yi))
        top.shapes(layer(M2_PIN)).insert(pya.DText(net, pya.DTrans(0.0, (y + yi) / 2)))
    elif side == "top":
        box(M3_PIN, x - WIRE / 2, y - 0.6, x + WIRE / 2, y)
        top.shapes(layer(M3_PIN)).insert(pya.DText(net, pya.DTrans(x, y - 0.3)))
    else:
        xi = x + (0.6 if side == "left" else -0.6)
        box(M2_PIN, min(x, xi), y - WIRE / 2, max(x, xi), y + WIRE / 2)
        top.shapes(layer(M2_PIN)).insert(pya.DText(net, pya.DTrans((x + xi) / 2, y)))


# output

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
bbox = top.dbbox()
print("%s: %.2f x %.2f um" % (CELL, bbox.width(), bbox.height()))

# The PNG in doc/layout is made here, from the GDS just written.
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1200, 360)
