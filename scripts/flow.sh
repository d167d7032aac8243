#!/usr/bin/env bash
# usage: scripts/flow.sh [WORK_DIR]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
[ -f "$FLOW_HOME/platforms/ihp-sg13g2/config.mk" ] || { echo "flow: no ihp-sg13g2 platform under $FLOW_HOME" >&2; exit 1; }

# the two-corner session takes the span of both output windows
unset FLOW_CORNER

make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" SEQUENCER_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish
