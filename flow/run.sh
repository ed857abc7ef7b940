#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh  Synthesis, place and route of vco_cal
# ---------------------------------------------------------------------------
set -eu

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
flow="$run/orfs"

# Fresh work area
rm -rf "$flow"
mkdir -p "$flow/home/runtime"
chmod 700 "$flow/home/runtime"

# Stock flow
# The flow starts in its own folder with its own HOME and Qt runtime folder,
# because some steps write beside their working directory and the image
# export keeps settings under HOME.
status=0
(
  cd "$flow"
  HOME="$flow/home" XDG_RUNTIME_DIR="$flow/home/runtime" \
  make -f "$flow_home/Makefile" \
    FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$flow" \
    FLOW_VARIANT=base \
    NUM_CORES=2
) > "$run/flow.log" 2>&1 || status=$?

if [ "$status" -ne 0 ]; then
  tail -n 40 "$run/flow.log" >&2
  echo "flow failed with status $status, log in $run/flow.log" >&2
  exit 1
fi

# Figures
python3 "$root/measure/flow_reports.py" \
  "$flow/reports/sky130hd/vco_cal/base" \
  "$flow/logs/sky130hd/vco_cal/base"
