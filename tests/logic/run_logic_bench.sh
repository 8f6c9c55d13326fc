#!/bin/sh
# The self-checking bench closed around the model is not built yet, so this
# bench prints no 'failures' figure; it runs the reset test and the loop checks.
set -eu
here=$(dirname "$0")
sh "$here/run_tb.sh" reset_tb reset_unknowns
sh "$here/run_tb.sh" loop_tb loop_check_failures
