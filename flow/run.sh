#!/bin/sh
# Controller place and route

set -eu

# Work in the run folder
# The flow's make lvs fails as installed, so the run stops at finish and
# the routed layout is not compared with its netlist here.
run=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
config=$(realpath flow/cim_control/config.mk)
mkdir -p "$run"
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"

# Run the stock flow
echo "flow: cim_control into $run"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$run" finish > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log"
  echo "flow: make failed, see $run/flow.log"
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# Read slack and routing violations
python3 flow/figures.py "$run"
