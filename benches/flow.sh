#!/bin/sh
# orit_pair through the kit's stock OpenROAD flow
set -e
cd "$(dirname "$0")/.."

results=build/flow/results/ihp-sg13g2/orit_pair/base
logs=build/flow/logs/ihp-sg13g2/orit_pair/base
reports=build/flow/reports/ihp-sg13g2/orit_pair/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
  echo "flow bench: $*" >&2
  exit 1
}

# flow
mkdir -p build/flow
if ! sh flow/run.sh > build/flow/flow.log 2>&1; then
  tail -n 30 build/flow/flow.log >&2
  fail "the flow failed, see build/flow/flow.log"
fi
[ -f "$results/6_final.odb" ] || fail "no final odb"
[ -f "$results/6_final.spef" ] || fail "no final SPEF"

# Slacks are not taken from the flow's reports, which time both corners in one session.
# The final odb is timed here once per corner, with only that corner's Liberty, the flow's
# SDC (derate included) and the flow's extracted SPEF.
slack() {
  corner=$1
  out=build/flow/slack_$corner.log
  ORIT_LIBERTY=$2 ORIT_RESULTS=$results ORIT_SDC_FILE=flow/orit_pair.sdc \
    openroad -no_init -no_splash -exit -threads 1 flow/slack.tcl > "$out" 2>&1 ||
    fail "openroad failed at the $corner corner, see $out"
  grep -q '^Found 0 unannotated drivers' "$out" || fail "parasitics incomplete at the $corner corner"
  grep -q '^Found 0 partially unannotated drivers' "$out" || fail "parasitics incomplete at the $corner corner"
  if grep -q -i 'unconstrained\|unclocked\|no clock\|error' "$out"; then
    fail "timing checks incomplete at the $corner corner, see $out"
  fi
  setup=$(sed -n 's/^worst slack max \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p' "$out")
  hold=$(sed -n 's/^worst slack min \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p' "$out")
  [ -n "$setup" ] || fail "no setup slack at the $corner corner"
  [ -n "$hold" ] || fail "no hold slack at the $corner corner"
  echo "$setup $hold" | awk '{ print ($1 < $2) ? $1 : $2 }'
}

slow=$(slack slow "$lib/sg13g2_stdcell_slow_1p08V_125C.lib")
fast=$(slack fast "$lib/sg13g2_stdcell_fast_1p32V_m40C.lib")

# The detailed router's final count, from its metrics, must agree with its violation report.
metric=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
if not isinstance(value, int):
    sys.exit("not a count")
print(value)
' "$logs/5_2_route.json") || fail "no violation count in the router's metrics"
[ -f "$reports/5_route_drc.rpt" ] || fail "no violation report"
listed=$(grep -c "^[[:space:]]*violation type:" "$reports/5_route_drc.rpt" || true)
[ "$listed" = "$metric" ] || fail "the router's report lists $listed violations, its metrics $metric"

echo "worst_slack_slow_ns = $slow"
echo "worst_slack_fast_ns = $fast"
echo "drc_violations = $metric"
