#!/bin/bash
# biequad_logic through the stock ORFS flow, into a run folder under build/ (build/flow by default)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-build/flow}
case $run in
    build/*) ;;
    *) echo "run_flow.sh: the run folder must lie under build/, not $run" >&2; exit 2 ;;
esac

mkdir -p "$root/$run"
work=$(cd "$root/$run" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"

cd "$work"
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" \
    WORK_HOME="$work" \
    "${FLOW_TARGET:-finish}" 2>&1 | tee "$work/flow.log"
