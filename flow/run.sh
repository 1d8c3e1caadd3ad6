#!/usr/bin/env bash
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$project/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Every run builds from the RTL
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
