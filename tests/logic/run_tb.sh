#!/bin/sh
# usage: run_tb.sh TESTBENCH FIGURE; prints the testbench's 'FIGURE = N' line
set -u
tb=$1
figure=$2
root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${RTL_DIR:-$root/rtl}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

if ! iverilog -g2012 -o "$work/$tb.vvp" "$rtl"/*.sv "$root/tests/logic/$tb.sv" \
    > "$work/compile.log" 2>&1; then
  cat "$work/compile.log" >&2
  exit 1
fi

if ! vvp -n "$work/$tb.vvp" > "$work/sim.log" 2>&1; then
  cat "$work/sim.log" >&2
  exit 1
fi

grep '^fail' "$work/sim.log"
if ! grep "^$figure = [0-9][0-9]*\$" "$work/sim.log"; then
  cat "$work/sim.log" >&2
  exit 1
fi
