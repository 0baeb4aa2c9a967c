#!/usr/bin/env bash
# Stock OpenROAD flow of trim_search on ihp-sg13g2, and its sign-off figures
set -euo pipefail

project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

# flow install
if [ -z "${FLOW_HOME:-}" ]; then
  echo "flow: FLOW_HOME is not set" >&2
  exit 1
fi
flow_home=$FLOW_HOME
work=${SIGNOFF_DIR:-$project/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/trim_search/base
logs=$work/logs/ihp-sg13g2/trim_search/base
lib_dir=$flow_home/platforms/ihp-sg13g2/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

# stock flow
# Every step runs again from synthesis, because ORFS does not see a changed
# config.mk. The flow ends at make finish (GDS and final report). make lvs is
# left out because it fails as installed: the platform names no LVS deck, so
# the target compares nothing, and its own lvs/sg13g2.lvs stops at once with
# "'source': No layout loaded", since it does not read the GDS that ORFS
# passes. The KLayout minimal deck (make drc) is not run either. A block
# carries no metal fill, so it flags only the chip's density rules.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
if ! (cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
      make --file="$flow_home/Makefile" DESIGN_CONFIG="$project/flow/config.mk" \
        FLOW_HOME="$flow_home" WORK_HOME="$work" NUM_CORES=2 finish) \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the stock flow stopped, see $work/flow.log"
fi

# violations
# The detailed router's count after its last iteration, plus the nets that
# the check_antennas after routing flags, both from the metrics that the
# route step writes.
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"])
      + int(metrics["detailedroute__antenna__violating__nets"]))
PY
) || fail "no violation count in $logs/5_2_route.json"

# slacks
# One OpenROAD run for each corner on 6_final.odb and the flow's own
# extraction (6_final.spef), with the committed SDC and its derates.
setup=""
hold=""
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  log=$work/slack_$corner.log
  # inputs present
  for file in "$results/6_final.odb" "$results/6_final.spef" "$lib_dir/sg13g2_stdcell_$corner.lib"; do
    [ -s "$file" ] || fail "$file is missing"
  done
  LIBERTY=$lib_dir/sg13g2_stdcell_$corner.lib ODB=$results/6_final.odb \
    SPEF=$results/6_final.spef SDC=$project/flow/constraint.sdc REPORT=$work/$corner \
    openroad -no_init -no_splash -threads 2 -exit "$project/flow/slack.tcl" > "$log" 2>&1 \
    || { tail -n 20 "$log" >&2; fail "timing at $corner stopped, see $log"; }

  # worst of both corners
  for name in setup hold; do
    value=$(awk -v key="${name}_slack_ns" '$1 == key && $2 ~ /^-?[0-9]+\.[0-9]+$/ { print $2 }' "$log")
    [ "$(wc -w <<< "$value")" -eq 1 ] || fail "no ${name}_slack_ns in $log"
    current=${!name}
    if [ -z "$current" ] || awk -v a="$value" -v b="$current" 'BEGIN { exit !(a < b) }'; then
      printf -v "$name" '%s' "$value"
    fi
  done
done

# sign-off figures
echo "violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
