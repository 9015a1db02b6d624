#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Two threads, because the flow shares the machine with the other benches
threads=${FLOW_THREADS:-2}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "error: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ]; then
    echo "error: PDK_ROOT is not set" >&2
    exit 1
fi

# Make runs from the work folder, because the final stage writes scratch files into
# its current folder and nothing may land in FLOW_HOME.
mkdir -p "$work"
cd "$work"
targets=("$@")
[ ${#targets[@]} -gt 0 ] || targets=(clean_all finish)

exec make -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$threads" \
    "${targets[@]}"
