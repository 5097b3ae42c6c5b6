#!/bin/sh
# Sequencer through the stock OpenROAD flow
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)

# Check the tools
: "${FLOW_HOME:?must name the flow folder of OpenROAD-flow-scripts}"
for tool in make yosys openroad python3; do
  command -v "$tool" > /dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done

# Pick the work folder
if [ $# -gt 0 ]; then
  work=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=build/flow
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Keep the flow within two cores
orfs="make --no-print-directory -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2"
setting() {
  $orfs -s "print-$1" | sed -n "s|^$1: ||p"
}

# Start from an empty work folder, since make would keep stale steps
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)

# Run the stock flow step by step
echo "flow: tdc_seq on ihp-sg13g2 in $work, log in $work/flow.log" >&2
: > "$work/flow.log"
for step in synth floorplan place cts route finish; do
  echo "flow: $step" >&2
  if ! $orfs "$step" >> "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed at $step" >&2
    exit 1
  fi
done

# Time both corners on the final layout
echo "flow: final checks at slow and fast, log in $work/final_checks.log" >&2
if ! FLOW_RESULTS=$results SLOW_LIB_FILES=$(setting SLOW_LIB_FILES) FAST_LIB_FILES=$(setting FAST_LIB_FILES) \
    openroad -exit -no_init -no_splash -threads 2 flow/final_checks.tcl > "$work/final_checks.log" 2>&1; then
  cat "$work/final_checks.log" >&2
  echo "flow: the final checks failed" >&2
  exit 1
fi
grep -E "^(Design area|cells|code_raw bits) " "$work/final_checks.log" | sed 's/^/flow: /' >&2

# Check that the layout has the configured number of banks
banks=$(setting VERILOG_TOP_PARAMS | sed -n 's/.*BANKS \([0-9][0-9]*\).*/\1/p')
bits=$(sed -n 's/^code_raw bits //p' "$work/final_checks.log")
if [ -z "$banks" ] || [ "$bits" != "$((4 * banks))" ]; then
  echo "flow: code_raw has ${bits:-no} bits, not four for each of ${banks:-no} banks" >&2
  exit 1
fi

# Read the figures
python3 scripts/flow_figures.py "$work/final_checks.log" "$logs/5_2_route.log"
