#!/usr/bin/env python3
"""Crops an xschem SVG to its drawing, with a small white margin."""
import re
import sys
import xml.etree.ElementTree as ElementTree

SVG = "{http://www.w3.org/2000/svg}"
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:e-?\d+)?")
COMMAND = re.compile(r"([A-Za-z])([^A-Za-z]*)")

# Average advance of a Sans-Serif glyph, as a fraction of the font size. It is
# a little wide on purpose, since a clipped comment is worse than a margin.
GLYPH_WIDTH = 0.62


def extent(root):
    xs, ys = [], []
    for element in root.iter():
        tag = element.tag.replace(SVG, "")
        if tag == "path":
            for command, arguments in COMMAND.findall(element.get("d", "")):
                values = [float(v) for v in NUMBER.findall(arguments)]
                if command in "Aa":
                    # arcs as their end point and radius, which is enough for a bound
                    rx, ry, x, y = values[0], values[1], values[5], values[6]
                    xs += [x - 2 * rx, x + 2 * rx]
                    ys += [y - 2 * ry, y + 2 * ry]
                else:
                    xs += values[0::2]
                    ys += values[1::2]
        elif tag == "circle":
            x, y, r = (float(element.get(k)) for k in ("cx", "cy", "r"))
            xs += [x - r, x + r]
            ys += [y - r, y + r]
        elif tag == "text" and (element.text or "").strip():
            size = float(element.get("font-size"))
            x, y = (float(v) for v in NUMBER.findall(element.get("transform"))[:2])
            xs += [x, x + GLYPH_WIDTH * size * len(element.text.rstrip())]
            ys += [y - size, y + 0.3 * size]
    if not xs:
        sys.exit("crop_svg: nothing drawn")
    return min(xs), min(ys), max(xs), max(ys)


def main():
    source, target = sys.argv[1:3]
    ElementTree.register_namespace("", SVG[1:-1])
    ElementTree.register_namespace("xlink", "http://www.w3.org/1999/xlink")
    tree = ElementTree.parse(source)
    root = tree.getroot()

    # The background rectangle covers the whole frame, so it is left out of the extent.
    for element in list(root):
        if element.tag == SVG + "rect" and element.get("class") == "l0":
            root.remove(element)

    left, top, right, bottom = extent(root)
    margin = 0.02 * max(right - left, bottom - top)
    left, top = left - margin, top - margin
    width, height = right - left + 2 * margin, bottom - top + 2 * margin
    root.set("viewBox", f"{left:.2f} {top:.2f} {width:.2f} {height:.2f}")
    root.set("width", f"{width:.2f}")
    root.set("height", f"{height:.2f}")
    tree.write(target, encoding="unicode")


if __name__ == "__main__":
    main()
