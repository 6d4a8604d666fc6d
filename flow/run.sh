#!/bin/sh
# Sequencer through the stock OpenROAD flow
set -eu
here=$(cd "$(dirname "$0")" && pwd)
# work folder: the argument, else $SIGNOFF_DIR/flow, else build/flow
work=${1:-${SIGNOFF_DIR:-$here/../build}/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
# a fresh run each time, so that no report of an earlier run is read
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"

export FLOW_DIR="$here"
# abc hangs under a long TMPDIR
export TMPDIR=/tmp
make -C "${FLOW_HOME:-/opt/orfs/flow}" DESIGN_CONFIG="$here/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow/run.sh: the flow failed; log in $work/flow.log" >&2
    exit 1
}
