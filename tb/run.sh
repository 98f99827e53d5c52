#!/bin/sh
# Run a decimator testbench in Icarus
set -eu

cd "$(dirname "$0")/.."

# Pick the testbench
bench="${1:-}"
case "$bench" in
  rtl)   top=tb/laisense_tb.sv ;;
  reset) top=tb/laisense_reset_tb.sv ;;
  *)     echo "usage: tb/run.sh rtl|reset [+strict] [+parameters=FILE]" >&2; exit 2 ;;
esac
shift

# Build outside the source tree
# Under signoff the run folder is used, so that a planted fault never touches build/.
out="${SIGNOFF_DIR:-build/tb}"
mkdir -p "$out"

echo "compiling $top into $out"
iverilog -g2012 -o "$out/$bench.vvp" "$top" model/laisense_model.sv rtl/laisense_decimator.sv

echo "running $bench"
vvp -n "$out/$bench.vvp" "$@"
