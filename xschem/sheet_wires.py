"""Wire splitting shared by the scripts that type out schematics."""


def split(wire_list, points, script):
    """Cuts every wire where another wire ends or a label sits on it, so xschem sees each
    joint. A point of another net on a wire would be a short, so it stops the script."""
    result = []
    for x1, y1, x2, y2, net in wire_list:
        cuts = [(px, py) for (px, py), nets in points.items()
                if (x1 == x2 == px and min(y1, y2) < py < max(y1, y2))
                or (y1 == y2 == py and min(x1, x2) < px < max(x1, x2))]
        for point in cuts:
            if points[point] != {net}:
                raise SystemExit(f"{script}: {sorted(points[point])} meet {net} at {point}")
        cuts.sort(key=lambda p: abs(p[0] - x1) + abs(p[1] - y1))
        chain = [(x1, y1)] + cuts + [(x2, y2)]
        result += [(a[0], a[1], b[0], b[1], net) for a, b in zip(chain, chain[1:])]
    return result


def joints(wire_list, label_points):
    """Nets met at every wire end and label point."""
    points = {}
    for x1, y1, x2, y2, net in wire_list:
        points.setdefault((x1, y1), set()).add(net)
        points.setdefault((x2, y2), set()).add(net)
    for point, net in label_points.items():
        points.setdefault(point, set()).add(net)
    return points
