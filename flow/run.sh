#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
top=illorc_logic

: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
for tool in yosys openroad klayout magic netgen; do
  command -v "$tool" > /dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done

# abc hangs with a dumb terminal or a long temporary path
export TERM=xterm
export TMPDIR=/tmp

# ORFS skips every stage whose result exists, so each run starts from an empty work home.
rm -rf "$work"
mkdir -p "$work/lvs"
log=$work/flow.log

fail() {
  echo "flow: $1 failed, see $2" >&2
  tail -30 "$2" >&2
  exit 1
}

# place and route
(cd "$FLOW_HOME" && make DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" "$@") > "$log" 2>&1 || fail "place and route" "$log"

results=$work/results/sky130hd/$top/base
for file in 6_final.gds 6_final_lvs.v; do
  [ -s "$results/$file" ] || fail "place and route (no $file)" "$log"
done

# layout versus schematic
cd "$work/lvs"
export LVS_TOP=$top LVS_GDS=$results/6_final.gds LVS_NETLIST=$results/6_final_lvs.v
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
  "$root/flow/extract.tcl" < /dev/null > magic.log 2>&1 || fail "extraction" "$work/lvs/magic.log"
[ -s layout.spice ] || fail "extraction (no layout.spice)" "$work/lvs/magic.log"

# The kit's set-up ignores taps and fill only where it is told that the layout came from GDS.
MAGIC_EXT_USE_GDS=1 netgen -batch source "$root/flow/compare.tcl" < /dev/null > netgen.log 2>&1 ||
  fail "netgen" "$work/lvs/netgen.log"
