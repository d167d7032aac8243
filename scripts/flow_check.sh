#!/usr/bin/env bash
# usage: scripts/flow_check.sh [FLOW_DIR]; writes its reports to $SIGNOFF_DIR or a new temporary folder
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow=${1:-$root/build/flow}
design=ihp-sg13g2/adc_sequencer/base
out=${SIGNOFF_DIR:-$(mktemp -d)}

# each corner timed alone against its own window
for corner in slow fast; do
  rm -f "$out/timing_$corner.rpt"
  FLOW_CORNER=$corner FLOW_RESULTS="$flow/results/$design" FLOW_REPORT="$out/timing_$corner.rpt" \
    openroad -exit -no_init -threads 1 "$root/scripts/flow_timing.tcl" > "$out/timing_$corner.log" 2>&1 \
    || { tail -n 20 "$out/timing_$corner.log" >&2; exit 1; }
done

tclsh "$root/scripts/flow_figures.tcl" "$out/timing_slow.rpt" "$out/timing_fast.rpt" \
  "$flow/reports/$design/5_route_drc.rpt" "$flow/logs/$design/5_2_route.log"
