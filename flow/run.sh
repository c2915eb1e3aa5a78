#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:?work folder}")
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must be set}"

# yosys-abc hangs on a long TMPDIR
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# every run starts from an empty work folder, so nothing of an earlier run is reused
prefix="${work%/}/"
case "$root/" in
    "$prefix"*) echo "run.sh: $work holds the project, not a work folder" >&2; exit 1 ;;
esac
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_THREADS:-1}" \
    finish
