#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# abc hangs with a dumb terminal or a long temporary path
export TERM=xterm
export TMPDIR=/tmp

# worst slack at each corner on the final parasitics, read by illorc.flow_report
mkdir -p "$work"
cat > "$work/corners.tcl" <<'TCL'
set out [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $out "corner $corner"
  puts $out [format "worst slack max %.4f" [sta::worst_slack -max -scene $corner]]
  puts $out [format "worst slack min %.4f" [sta::worst_slack -min -scene $corner]]
}
close $out
TCL

# A failed final report leaves its log behind and make then counts the stage as done, so the
# report is always rerun and the slacks come from this run's layout.
rm -f "$work/logs/sky130hd/illorc_logic/base/6_report.log" "$work/reports/sky130hd/illorc_logic/base/6_corners.rpt"

cd "$FLOW_HOME"
make DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" \
  POST_FINAL_REPORT_TCL="$work/corners.tcl" "$@"
