#!/usr/bin/env bash
# Renders xschem/CELL.sch to doc/schematics/CELL.png, for every cell or the ones named.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -z "${PDK_ROOT:-}" ]; then
  echo "draw_schematics: PDK_ROOT is not set" >&2
  exit 1
fi
export PDK_ROOT PDK=ihp-sg13g2
rcfile="$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"
work="$root/build/schematics"
width=1600

# tools and kit
for tool in xschem rsvg-convert pngquant python3; do
  if ! command -v "$tool" >/dev/null; then
    echo "draw_schematics: $tool is not on PATH" >&2
    exit 1
  fi
done
[ -f "$rcfile" ] || { echo "draw_schematics: $rcfile is missing" >&2; exit 1; }

# cells to draw
if (($#)); then
  cells=("$@")
else
  cells=()
  for sch in "$root"/xschem/*.sch; do
    cells+=("$(basename "$sch" .sch)")
  done
fi

mkdir -p "$work" "$root/doc/schematics" "$root/build/home/.xschem"

# Without a display xschem guesses text widths short and frames the view too
# tightly, so we print a frame about twice its bounding box and crop the
# SVG to what was drawn.
cat > "$work/print.tcl" <<'TCL'
xschem select_all
lassign [xschem get bbox_selected] x1 y1 x2 y2
xschem unselect_all
set dx [expr {0.5 * ($x2 - $x1) + 200}]
set dy [expr {0.5 * ($y2 - $y1) + 200}]
set x1 [expr {$x1 - $dx}]; set x2 [expr {$x2 + $dx}]
set y1 [expr {$y1 - $dy}]; set y2 [expr {$y2 + $dy}]
set scale [expr {4000.0 / ($x2 - $x1)}]
xschem print svg $svg_file 4000 [expr {int($scale * ($y2 - $y1))}] $x1 $y1 $x2 $y2
xschem exit closewindow
TCL

# one picture per cell
for cell in "${cells[@]}"; do
  sch="$root/xschem/$cell.sch"
  [ -f "$sch" ] || { echo "draw_schematics: $sch is missing" >&2; exit 1; }
  rm -f "$work/$cell.svg"
  (cd "$work" && HOME="$root/build/home" xschem -q -x --rcfile "$rcfile" \
    --tcl "set dark_colorscheme 0; set svg_file {$work/$cell.svg}" \
    --script "$work/print.tcl" "$sch")
  [ -s "$work/$cell.svg" ] || { echo "draw_schematics: xschem wrote no SVG of $cell" >&2; exit 1; }
  python3 "$root/scripts/crop_svg.py" "$work/$cell.svg" "$work/$cell.cropped.svg"
  rsvg-convert -w "$width" -b white -o "$work/$cell.png" "$work/$cell.cropped.svg"

  # 32-colour palette, no dithering
  pngquant --force --speed 1 --nofs --strip --output "$root/doc/schematics/$cell.png" 32 "$work/$cell.png"
  echo "doc/schematics/$cell.png"
done
