#!/usr/bin/env python3
"""Our own check of kit rules LU.b and the spaces beside wide metal lines.

Each rule prints its worst figure and its violation count as
rule_check.RULE.FIGURE = VALUE; the exit status is 1 on a violation and 2
when the check cannot run.
"""

import argparse
import math
import os
import sys

import klayout.db as db

# Layers (GDS layer, datatype), as in the kit's KLayout layer properties
# (Activ.drawing, pSD.drawing, ...) and the layer definitions of its DRC deck.
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
         "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
EXPECTED = [ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB, IND] + list(METAL.values())

LU_B_UM = 20.0

# (kit rule name, layer, min space, wide above this width, run above this),
# all in um; values as in the kit's default rule table.
SPACE_RULES = (
    [("M1.e", "Metal1", 0.22, 0.3, 1.0)]
    + [("M%d.e" % n, "Metal%d" % n, 0.24, 0.39, 1.0) for n in range(2, 6)]
    + [("M%d.f" % n, "Metal%d" % n, 0.6, 10.0, 10.0) for n in range(2, 6)]
    + [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]
)

# Sides of the polygon standing in for a disk in distance measurements.
DISK_SIDES = 256


class CheckError(Exception):
    """The check cannot run on this input."""


def load(path, top):
    if not os.path.isfile(path):
        raise CheckError("no such file: %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise CheckError("cannot read %s: %s" % (path, str(err).strip()))
    tops = layout.top_cells()
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise CheckError("%s has no cell named %s" % (path, top))
    elif not tops:
        raise CheckError("%s has no top cell" % path)
    elif len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise CheckError("%s has several top cells (%s); choose one with --top" % (path, names))
    else:
        cell = tops[0]

    def region(ld):
        index = layout.find_layer(*ld)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    regions = {ld: region(ld) for ld in EXPECTED}
    if all(r.is_empty() for r in regions.values()):
        raise CheckError("%s (cell %s) has none of the expected layers %s"
                         % (path, cell.name, " ".join("%d/%d" % ld for ld in EXPECTED)))
    return layout, cell, regions


def um_box(box, dbu):
    return "(%.3f, %.3f)-(%.3f, %.3f)" % (box.left * dbu, box.bottom * dbu,
                                          box.right * dbu, box.top * dbu)


def disk(radius):
    # Vertices on the circle, rounded towards the centre, so the polygon lies
    # inside the disk: a covered point is truly within the radius, and the
    # distance found is at most 1/cos(pi/DISK_SIDES) (0.008 %) too large.
    pts = []
    for k in range(DISK_SIDES):
        a = 2 * math.pi * k / DISK_SIDES
        pts.append(db.Point(int(radius * math.cos(a)), int(radius * math.sin(a))))
    return db.Polygon(pts)


def beyond(nplus, ties, d):
    """Part of nplus farther than d (dbu) from every tie."""
    if d <= 0 or ties.is_empty():
        return nplus.dup()
    return nplus - ties.minkowski_sum(disk(d))


def check_lu_b(cell, r, dbu):
    # Derivations of the kit's DRC deck (common derivations of its main
    # script, used by rule LU.b of its latch-up table):
    #   pwell    = chip extent not PWell.block not NWell not (1 nm DigiSub rim)
    #   nactiv   = Activ not (pSD or nSD.block);  pactiv = Activ and pSD
    #   nact_fet = nactiv and pwell  (N+ active in PWell)
    #   ptap     = pactiv and pwell  (pSD-PWell tie)
    chip = db.Region(cell.bbox())
    rim = max(1, round(0.001 / dbu))
    digisub_rim = r[DIGISUB] - r[DIGISUB].sized(-rim)
    pwell = chip - r[PWELL_BLOCK] - r[NWELL] - digisub_rim
    nplus = ((r[ACTIV] - (r[PSD] | r[NSD_BLOCK])) & pwell).merged()
    ties = ((r[ACTIV] & r[PSD]) & pwell).merged()
    if nplus.is_empty():
        return None, []
    # The kit flags only N+ regions lying wholly beyond 20 um of a tie (after
    # sizing the ties in 0.5 um octagon steps).  The specification asks for
    # every part of the N+ area, so here the part beyond a true 20 um disk
    # around the ties is the violation.
    limit = round(LU_B_UM / dbu)
    far = beyond(nplus, ties, limit)
    if ties.is_empty():
        worst = math.inf
    else:
        # Smallest radius that covers all N+, by bisection to one dbu.
        box = (nplus + ties).bbox()
        lo, hi = 0, math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_SIDES)) + 2
        if far.is_empty():
            hi = limit
        else:
            lo = limit
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if beyond(nplus, ties, mid).is_empty():
                hi = mid
            else:
                lo = mid
        worst = hi * dbu
    lines = []
    for poly in sorted(nplus.interacting(far).each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        part = (far & db.Region(poly)).bbox()
        lines.append("N+ region %s: part %s is more than %g um from every substrate tie"
                     % (um_box(poly.bbox(), dbu), um_box(part, dbu), LU_B_UM))
    return worst, lines


def edge_key(e):
    return tuple(sorted([(e.p1.x, e.p1.y), (e.p2.x, e.p2.y)]))


def check_space(metal, ind, value, width, run, dbu):
    # The kit's deck (metal rules M1.e, Mn.e, Mn.f and TopMetal2 rule TM2.bR)
    # defines the wide part of a layer as the layer shrunk by half the width
    # and grown back (so a line exactly that wide is not wide), and measures
    # the layer against that wide part, Euclidean, keeping edge pairs whose
    # projection on each other exceeds the run (run + 1 nm).  For TM2.bR it
    # leaves IND (inductor) areas out of the wide part.  This check follows
    # that, with one difference: the kit runs it shielded, which hides the
    # space between two lines that are both wide (each wide line's own edges
    # shield it); the rule's text ("at least one line is wider") includes
    # that case, so the check here is unshielded and drops mirrored pairs.
    half = round(width / 2 / dbu)
    wide = (metal - ind).sized(-half).sized(half)
    min_proj = round(run / dbu) + 1

    def pairs(d):
        found = {}
        for ep in metal.separation_check(wide, d, min_projection=min_proj, shielded=False).each():
            found.setdefault(tuple(sorted([edge_key(ep.first), edge_key(ep.second)])), ep)
        return list(found.values())

    limit = round(value / dbu)
    bad = pairs(limit)
    near = pairs(2 * limit)
    dists = [ep.distance() for ep in bad + near]
    smallest = min(dists) * dbu if dists else None
    lines = ["space %.3f um < %g um at %s" % (ep.distance() * dbu, value, um_box(ep.bbox(), dbu))
             for ep in sorted(bad, key=lambda ep: (ep.distance(), ep.bbox().left, ep.bbox().bottom))]
    return smallest, lines


def check_file(path, top):
    layout, cell, r = load(path, top)
    dbu = layout.dbu
    results = []
    worst, lines = check_lu_b(cell, r, dbu)
    results.append(("LU.b", "max_distance_um", worst, lines))
    none = db.Region()
    for rule, layer, value, width, run in SPACE_RULES:
        ind = r[IND] if layer == "TopMetal2" else none
        smallest, lines = check_space(r[METAL[layer]], ind, value, width, run, dbu)
        results.append((rule, "min_space_um", smallest, lines))
    return cell.name, results


def fmt(x):
    if x is None:
        return "none"
    return "inf" if math.isinf(x) else "%.3f" % x


def main(argv=None):
    ap = argparse.ArgumentParser(description="Check kit rules LU.b and the wide-line spaces on GDS layouts.")
    ap.add_argument("gds", nargs="+", help="GDS file(s)")
    ap.add_argument("--top", help="cell to check (default: the file's only top cell)")
    args = ap.parse_args(argv)
    status = 0
    for path in args.gds:
        try:
            name, results = check_file(path, args.top)
        except CheckError as err:
            print("rule_check: ERROR: %s" % err, file=sys.stderr)
            status = 2
            continue
        except Exception as err:  # any failure means the check did not run
            print("rule_check: ERROR: %s: %s: %s" % (path, type(err).__name__, err), file=sys.stderr)
            status = 2
            continue
        print("== %s (cell %s)" % (path, name))
        for rule, figure, value, lines in results:
            key = rule.replace(".", "_")
            print("rule_check.%s.%s = %s" % (key, figure, fmt(value)))
            print("rule_check.%s.violations = %d" % (key, len(lines)))
            for line in lines:
                print("  %s violation: %s" % (rule, line))
            if lines and status == 0:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
