#!/bin/sh
# orit_pair from RTL to routed layout in the stock flow, into build/flow
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"

# fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"

make -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  OPENROAD_EXE="$(command -v openroad)" \
  YOSYS_EXE="$(command -v yosys)" \
  finish
