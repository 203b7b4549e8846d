#!/usr/bin/env bash
# ============================================================================
# run.sh  OpenROAD flow and slack figures of the phase generator
# ============================================================================
set -euo pipefail

root=$(pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/phase_gen/base
logs=$work/logs/ihp-sg13g2/phase_gen/base

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME" ] || fail "FLOW_HOME is not set"
[ -f "$root/build/logic/phase_gen.v" ] || fail "build/logic/phase_gen.v missing, run the synthesis first"
command -v openroad > /dev/null || fail "openroad not found"

# Flow
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" NUM_CORES=2 DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; fail "flow failed, see build/flow/flow.log"; }
for file in 6_final.odb 6_final.spef 6_final.v; do
  [ -f "$results/$file" ] || fail "$file was not written"
done

# Gap cells kept
kept=$(grep -c '^ *sg13g2_dlygate4sd3_1 ' "$results/6_final.v" || true)
expected=$(grep -c '^ *sg13g2_dlygate4sd3_1 ' "$root/build/logic/phase_gen.v" || true)
[ "$kept" -eq "$expected" ] && [ "$kept" -gt 0 ] || fail "$kept of $expected gap delay cells left after the flow"

# Route violations
route_json=$logs/5_2_route.json
[ -f "$route_json" ] || fail "5_2_route.json missing"
violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
' "$route_json") || fail "route violations not readable"
echo "route_violations = $violations"

# Slack at each corner
for corner in slow fast; do
  case $corner in
    slow) libs=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) libs=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  REPORT_LIBS=$libs REPORT_RESULTS=$results REPORT_SDC=$root/flow/phase_gen.sdc \
    openroad -no_init -exit "$root/flow/report.tcl" > "$work/report_$corner.log" 2>&1 \
    || fail "timing report at $corner failed, see build/flow/report_$corner.log"
  for check in setup hold; do
    value=$(sed -n "s/^${check}_slack = \(-\?[0-9.]\+\)\$/\1/p" "$work/report_$corner.log")
    [ -n "$value" ] || fail "no $check slack at $corner"
    echo "${check}_slack_${corner}_ns = $value"
  done
done
