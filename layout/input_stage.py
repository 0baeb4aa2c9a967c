# input_stage: N and P input pairs, their tails and the 1:3 current-switch mirrors
# (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/input_stage.py, from the project root)

import os

import pya

CELL = "input_stage"
ROOT = os.getcwd()
GDS = os.path.join(ROOT, "build", "layout", CELL + ".gds")
PNG = os.path.join(ROOT, "doc", "layout", CELL + ".png")

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, M2, M3 = (8, 0), (10, 0), (30, 0)
M2_PIN = (10, 2)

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
LEFT_PORTS = ["in_p", "in_n", "vrn", "vbn", "vrp", "vbp"]
RIGHT_PORTS = ["ntop_a", "ntop_b", "nbot_a", "nbot_b"]
LEFT_SPINES = ["cs_n", "cs_p", "in_p", "in_n"]
RIGHT_SPINES = ["dpm", "dnm"]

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

    def __init__(self, name, devices):
        self.name, self.devices = name, devices
        self.width = sum(d.width for d in devices) + GAP * (len(devices) - 1)
        self.w = devices[0].w
        self.below = order(n for d in devices for n in d.gates)
        self.above = order(n for d in devices for n in d.regions)

    def place(self, y_first_track):
        # y_first_track: centre of the lowest track below the row
        self.y = y_first_track + (len(self.below) - 1) * TRACK + 1.1
        x = -self.width / 2
        for d in self.devices:
            d.place(x, self.y)
            x += d.width + GAP
        self.track_y = {}
        for k, net in enumerate(self.below):
            self.track_y[("below", net)] = self.y - 1.1 - k * TRACK
        for k, net in enumerate(self.above):
            self.track_y[("above", net)] = self.y + self.w + 0.6 + k * TRACK
        self.top_track = self.y + self.w + 0.6 + (len(self.above) - 1) * TRACK
        self.taps = []  # (side, net, x) for every stub that ends on a track
        for d in self.devices:
            for x, net in zip(d.strip_x, d.regions):
                yt = self.track_y[("above", net)]
                box(M1, x - WIRE / 2, self.y + self.w - 0.2, x + WIRE / 2, yt + 0.105)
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


# rows, bottom to top inside each region

NMOS, PMOS = "nmosHV", "pmosHV"

# N pair: MN1 (in_p) and MN2 (in_n) as ABBA on one active with shared sources,
# the halves of the switch MRN on both sides, dummies at the ends.
n_pair = Row("n_pair", [
    dummy(NMOS, 5, 3, "vss"),
    Mos(NMOS, 5, 3, ["dpm", "cs_n"], ["vrn"]),
    Mos(NMOS, 5, 3, ["ntop_b", "cs_n", "ntop_a", "cs_n", "ntop_b"], ["in_p", "in_n", "in_n", "in_p"]),
    Mos(NMOS, 5, 3, ["cs_n", "dpm"], ["vrn"]),
    dummy(NMOS, 5, 3, "vss"),
])

# N tail MNT: ten units on one active, ended by a dummy on each side that
# shares the vss region.
n_tail = Row("n_tail", [
    Mos(NMOS, 2, 2, ["vss"] * 2 + ["cs_n", "vss"] * 5 + ["vss"], ["vss"] + ["vbn"] * 10 + ["vss"]),
])

# N mirror: dummy, MNM3, MNM1, MNM3, MNM3, dummy. MNM1 and MNM3 have different
# drains, so the row is two actives.
n_mirror = Row("n_mirror", [
    Mos(NMOS, 3, 2, ["vss", "vss", "cs_n"], ["vss", "dnm"]),
    Mos(NMOS, 3, 2, ["dnm", "vss", "cs_n", "vss", "vss"], ["dnm", "dnm", "dnm", "vss"]),
])

p_pair = Row("p_pair", [
    dummy(PMOS, 10, 2, "avdd"),
    Mos(PMOS, 10, 2, ["dnm", "cs_p"], ["vrp"]),
    Mos(PMOS, 10, 2, ["nbot_b", "cs_p", "nbot_a", "cs_p", "nbot_b"], ["in_p", "in_n", "in_n", "in_p"]),
    Mos(PMOS, 10, 2, ["cs_p", "dnm"], ["vrp"]),
    dummy(PMOS, 10, 2, "avdd"),
])

p_tail = Row("p_tail", [
    Mos(PMOS, 3, 2, ["avdd"] * 2 + ["cs_p", "avdd"] * 5 + ["avdd"], ["avdd"] + ["vbp"] * 10 + ["avdd"]),
])

p_mirror = Row("p_mirror", [
    Mos(PMOS, 4, 2, ["avdd", "avdd", "cs_p"], ["avdd", "dpm"]),
    Mos(PMOS, 4, 2, ["dpm", "avdd", "cs_p", "avdd", "avdd"], ["dpm", "dpm", "dpm", "avdd"]),
])

n_rows = [n_mirror, n_tail, n_pair]
p_rows = [p_pair, p_tail, p_mirror]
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

half_width = max(r.width for r in rows) / 2 + RING_SPACE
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
    box(PSD, -row.width / 2 - 0.18, row.y - 0.7, row.width / 2 + 0.18, row.y + row.w + 0.4)

# One thick-oxide area over everything.
box(TGO, ring_left - 0.3, n_ring_bottom - 0.3, ring_right + 0.3, p_ring_top + 0.3)

# spines and edges
spine_x = {net: ring_left - WELL_OVER - 0.6 - k * SPINE for k, net in enumerate(LEFT_SPINES)}
spine_x.update({net: ring_right + WELL_OVER + 0.6 + k * SPINE for k, net in enumerate(RIGHT_SPINES)})
edge_left = min(spine_x[n] for n in LEFT_SPINES) - 0.6
edge_right = max(spine_x[n] for n in RIGHT_SPINES) + 0.6
edge_bottom = n_ring_bottom - 0.3
edge_top = well_top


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
            port_at[net] = (edge_left, yt)
        if net in RIGHT_PORTS and net not in port_at:
            hi = edge_right
            port_at[net] = (edge_right, yt)
        x1 = lo if lo == edge_left else lo - WIRE / 2
        x2 = hi if hi == edge_right else hi + WIRE / 2
        box(M2, x1, yt - WIRE / 2, x2, yt + WIRE / 2)

for net, ys in spine_points.items():
    x = spine_x[net]
    box(M3, x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys) + 0.2)


# supplies: Metal2 over the outer sides of the rings, out to the cell edge

def supply(net, y_side, y_edge):
    box(M2, ring_left, y_side - RING / 2, ring_right, y_side + RING / 2)
    n = int((ring_right - ring_left - 1.0) // 2.0)
    for k in range(n):
        via(ring_left + 0.5 + (k + 0.5) * (ring_right - ring_left - 1.0) / n, y_side, "Metal1", "Metal2", columns=2)
    box(M2, -1.0, y_side, 1.0, y_edge)
    port_at[net] = (0.0, y_edge)


supply("vss", n_ring_bottom + RING / 2, edge_bottom)
supply("avdd", p_ring_top - RING / 2, edge_top)


# pin labels, one per port, on the metal that reaches the edge

for net, (x, yp) in sorted(port_at.items()):
    if net in RAILS:
        yi = yp + (0.3 if yp == edge_bottom else -0.3)
        box(M2_PIN, -1.0, min(yp, yi), 1.0, max(yp, yi))
        top.shapes(layer(M2_PIN)).insert(pya.DText(net, pya.DTrans(0.0, (yp + yi) / 2)))
    else:
        xi = x + (0.6 if x == edge_left else -0.6)
        box(M2_PIN, min(x, xi), yp - WIRE / 2, max(x, xi), yp + WIRE / 2)
        top.shapes(layer(M2_PIN)).insert(pya.DText(net, pya.DTrans((x + xi) / 2, yp)))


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
view.save_image(PNG, 800, 900)
