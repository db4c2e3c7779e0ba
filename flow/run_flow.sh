#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
stage=ihp-sg13g2/ldo_ctrl/base

export NUM_CORES=${NUM_CORES:-2}
# yosys-abc can hang when TMPDIR is a long path
export TMPDIR=/tmp

rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work"

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    finish drc > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi

python3 "$root/flow/flow_figures.py" "$work/logs/$stage" "$work/reports/$stage"
