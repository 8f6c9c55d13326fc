#!/bin/sh
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${RTL_DIR:-$root/rtl}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

if ! iverilog -g2012 -o "$work/reset_tb.vvp" "$rtl"/*.sv "$root/tests/logic/reset_tb.sv" \
    > "$work/compile.log" 2>&1; then
  cat "$work/compile.log" >&2
  exit 1
fi

if ! vvp -n "$work/reset_tb.vvp" > "$work/sim.log" 2>&1; then
  cat "$work/sim.log" >&2
  exit 1
fi

if ! grep '^reset_unknowns = [0-9][0-9]*$' "$work/sim.log"; then
  cat "$work/sim.log" >&2
  exit 1
fi
