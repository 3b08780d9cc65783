#!/usr/bin/env bash
# =============================================================================
# run.sh  stock ORFS flow of the sequencer
# =============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build}/flow}")
mkdir -p "$work"

# make runs in $FLOW_HOME, so WORK_HOME must be absolute or the results land
# in the installed flow. The folder is cleared so that make never takes an old
# result for a new one.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }
