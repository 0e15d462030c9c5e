#!/bin/sh
set -eu
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
work=$PWD/build/flow

# FRESH BUILD FOLDER
# The flow starts from an empty folder every time, so no report of an earlier run can be read.
rm -rf "$work"
mkdir -p "$work/tmp" "$work/runtime" "$work/state" "$work/klayout"
chmod 700 "$work/runtime"
export TMPDIR="$work/tmp" XDG_RUNTIME_DIR="$work/runtime" XDG_STATE_HOME="$work/state" KLAYOUT_HOME="$work/klayout"

# STOCK FLOW
# The tools' output stays in the log, because a line of the form name = number on the
# bench's output would be read as a figure.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow/run.sh: the ORFS flow failed (see $work/flow.log)" >&2
  exit 1
fi
