#!/usr/bin/env bash
# Runs gemsa_seq through the kit's stock OpenROAD flow to a routed, extracted design.
#   flow/flow.sh [RUN_FOLDER]      default build/flow; the flow's log is RUN_FOLDER/flow.log
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?is not set (the OpenROAD-flow-scripts flow folder)}"
run=${1:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)

# Each run starts afresh: the flow's make does not see a changed SDC or setting, and old reports
# must not stand in for new ones.
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/flow.log"

# The flow's make must not inherit a calling make's job slots or flags (make -j sets MAKEFLAGS): run in
# parallel, the flow's own rules race (a missing 2_1_floorplan.sdc), so it runs its steps one after another.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Two threads at most: CI budgets its CPU time, and the design is small.
# The target is the final report (extraction and timing); no GDS is streamed, as nothing reads it.
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" GEMSA_ROOT="$root" WORK_HOME="$run" NUM_CORES=2 \
  "$run/logs/ihp-sg13g2/gemsa_seq/base/6_report.log" >"$run/flow.log" 2>&1 || {
  tail -n 40 "$run/flow.log" >&2
  echo "flow.sh: ERROR: the flow failed (see $run/flow.log)" >&2
  exit 1
}
