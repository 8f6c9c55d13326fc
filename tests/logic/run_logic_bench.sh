#!/bin/sh
# The self-checking bench closed around the model is not built yet, so this
# bench prints no 'failures' figure; it runs the reset test and the loop checks.
set -eu
here=$(dirname "$0")
sh "$here/run_reset.sh"
sh "$here/run_loop.sh"
