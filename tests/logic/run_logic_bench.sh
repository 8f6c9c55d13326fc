#!/bin/sh
set -eu
here=$(dirname "$0")

sh "$here/run_tb.sh" reset_tb reset_unknowns
checks=$(sh "$here/run_tb.sh" loop_tb loop_check_failures)
bench=$(python3 "$here/run_bench.py")

# the loop checks count into the bench's own failures
loop_failures=$(printf '%s\n' "$checks" | sed -n 's/^loop_check_failures = \([0-9][0-9]*\)$/\1/p')
bench_failures=$(printf '%s\n' "$bench" | sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p')
if [ -z "$loop_failures" ] || [ -z "$bench_failures" ]; then
  echo "logic bench: a failure count is missing" >&2
  exit 1
fi

printf '%s\n' "$checks" | sed -n 's/^fail at /miss: loop check at /p'
printf '%s\n' "$bench" | grep -v '^failures = '
echo "failures = $((loop_failures + bench_failures))"
