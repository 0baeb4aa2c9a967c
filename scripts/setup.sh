#!/usr/bin/env bash
# Installs the Debian packages the build uses and checks the EDA tools of the machine.
set -euo pipefail

# Debian packages
packages=()
command -v make >/dev/null || packages+=(make)
command -v python3 >/dev/null || packages+=(python3)
command -v sed >/dev/null || packages+=(sed)
command -v rsvg-convert >/dev/null || packages+=(librsvg2-bin)
# palette for schematic pictures
command -v pngquant >/dev/null || packages+=(pngquant)
# The datasheet's plots use Debian's matplotlib, under the system's python3.
/usr/bin/python3 -c "import matplotlib" 2>/dev/null || packages+=(python3-matplotlib)
# GNU time for ORFS
[ -x /usr/bin/time ] || packages+=(time)
if ((${#packages[@]})); then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -q
  apt-get install -y -q "${packages[@]}"
fi

# KLayout Python module
if ! python3 -c "import klayout.db" 2>/dev/null; then
  python3 -m pip install --quiet klayout
fi

# These come with the machine image, not from a registry.
missing=0
for tool in ngspice xschem iverilog vvp klayout openroad yosys signoff; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not on PATH" >&2
    missing=1
  fi
done
# kit and flow
for name in PDK_ROOT FLOW_HOME; do
  if [ -z "${!name:-}" ]; then
    echo "setup: $name is not set" >&2
    exit 1
  fi
done
kit="$PDK_ROOT/ihp-sg13g2"
for file in "$kit/libs.tech/ngspice/models/cornerMOShv.lib" "$kit/libs.tech/xschem/xschemrc" \
            "$FLOW_HOME/Makefile"; do
  if [ ! -f "$file" ]; then
    echo "setup: $file is missing" >&2
    missing=1
  fi
done
exit $missing
