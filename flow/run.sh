#!/bin/bash
set -e -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/selector/base
export HAWDOR_ROOT=$root

rm -rf "$work"
mkdir -p "$work"

# finish and drc in one make, because a second make rebuilds the stages that the first deleted
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish drc > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log"; exit 1; }

FLOW_RESULTS=$results openroad -no_init -exit "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 \
  || { tail -n 30 "$work/slack.log"; exit 1; }
python3 "$root/flow/figures.py" "$work"
