#!/usr/bin/env bash
# flow bench: the stock OpenROAD flow on rtl/ctrl.sv to detailed routing, then timing on the
# extracted routes. Work goes to $SIGNOFF_DIR, else build/flow; exits non-zero if a stage fails.
set -euo pipefail
root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
mkdir -p "$work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="${FLOW_CORES:-1}")

# synthesis to detailed routing
"${orfs[@]}" route > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: a stage failed (see $work/flow.log)"; exit 1; }

# routing violations, from detailed routing's last report
base=ctrl/base
drc_report=$work/reports/ihp-sg13g2/$base/5_route_drc.rpt
grep -q 'Complete detail routing' "$work/logs/ihp-sg13g2/$base/5_2_route.log" && [ -f "$drc_report" ] ||
  { echo "flow: detailed routing left no report ($drc_report)"; exit 1; }
drc=$(grep -c '^violation type' "$drc_report" || true)

# timing
"${orfs[@]}" RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=timing run > "$work/timing.log" 2>&1 ||
  { tail -30 "$work/timing.log"; echo "flow: timing failed (see $work/timing.log)"; exit 1; }
figures=(setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns shot_a_delay_ns shot_b_delay_ns
         gear_delay_ns)
for name in "${figures[@]}"; do
  grep -q "^$name = -\?[0-9.]*$" "$work/timing.log" || { echo "flow: no figure $name in $work/timing.log"; exit 1; }
done

echo "drc_violations = $drc"
for name in "${figures[@]}"; do
  grep "^$name = " "$work/timing.log"
done
