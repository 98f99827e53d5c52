#!/usr/bin/env bash
# laisense decimator flow
set -euo pipefail
cd "$(dirname "$0")/.."
root="$(pwd)"

# Check the tools and the kit
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || { echo "FLOW_HOME does not hold ORFS"; exit 1; }
test -n "${PDK_ROOT:-}" && test -d "$PDK_ROOT/sky130A" || { echo "no sky130A under PDK_ROOT"; exit 1; }

# Start from an empty work folder
# ORFS remakes only what is out of date, so a stale step could outlive a changed RTL or SDC.
work="$(realpath -m "${SIGNOFF_DIR:-build}/flow")"
rm -rf "$work"
mkdir -p "$work"
export NUM_CORES="${NUM_CORES:-2}"
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# Run the stock flow to a routed design
echo "flow: ORFS on sky130hd, log in $work/orfs.log"
start=$SECONDS
if ! "${orfs[@]}" > "$work/orfs.log" 2>&1; then
  tail -30 "$work/orfs.log"
  echo "flow: ORFS failed"
  exit 1
fi
echo "flow: routed in $((SECONDS - start)) s"

# Ask the flow where it wrote its files
setting() {
  "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
results="$(setting RESULTS_DIR)"
logs="$(setting LOG_DIR)"
reports="$(setting REPORTS_DIR)"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  test -s "$file" || { echo "flow: missing $file"; exit 1; }
done

# Time the routed design at each corner alone
export LAISENSE_RESULTS="$results"
export LAISENSE_SDC="$root/flow/laisense_decimator.sdc"
timing=()
for corner in slow fast; do
  LAISENSE_LIBS="$(setting "${corner^^}_LIB_FILES")"
  test -n "$LAISENSE_LIBS" || { echo "flow: no Liberty for corner $corner"; exit 1; }
  echo "flow: timing at $corner with $LAISENSE_LIBS"
  LAISENSE_CORNER="$corner" LAISENSE_LIBS="$LAISENSE_LIBS" LAISENSE_REPORT="$reports/laisense_timing_$corner.rpt" \
    openroad -exit -no_init -threads "$NUM_CORES" flow/sta.tcl > "$work/sta_$corner.log" 2>&1 \
    || { tail -20 "$work/sta_$corner.log"; echo "flow: timing at $corner failed"; exit 1; }
  timing+=("$corner=$reports/laisense_timing_$corner.rpt")
done

# Count the cells
LAISENSE_REPORT="$reports/laisense_cells.rpt" \
  openroad -exit -no_init -threads 1 flow/cells.tcl > "$work/cells.log" 2>&1 \
  || { tail -20 "$work/cells.log"; echo "flow: cell count failed"; exit 1; }

# Print the figures
python3 flow/figures.py --route "$logs/5_2_route.json" --cells "$reports/laisense_cells.rpt" --timing "${timing[@]}"
echo "flow: done in $((SECONDS - start)) s"
