#!/usr/bin/env bash
# flow/range_flow.sh: the range logic through the stock OpenROAD flow (ORFS
# under $FLOW_HOME, sky130hd, flow/config.mk and flow/constraint.sdc), then
# OpenSTA on the routed block at the slow and at the fast corner, one loaded
# at a time. Prints the figures of the bench range_flow:
#   violations = N       routing DRC plus antenna violations (route stage)
#   setup_slack_ns = X   worst of both corners, 5 % derate
#   hold_slack_ns = X    worst of both corners, 5 % derate
# Usage: flow/range_flow.sh [WORK]. The flow's work folder is WORK, else
# $SIGNOFF_DIR/orfs under signoff, else build/flow; it is emptied first.
# Never writes under $FLOW_HOME. Any failed step, missing report or
# unparsed line exits non-zero. NUM_CORES (default 2) sets the flow's threads.
# Run time: under 1 minute on 2 cores (43 to 48 s here with both range
# pins: runs build/try/flow1, signoff sim range_flow into build/try/flow,
# make flow and make flow-png into build/flow), the flow 40 to 45 s.
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
die() { echo "range_flow: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] || die "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || die "no ORFS Makefile at $FLOW_HOME/Makefile"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export NUM_CORES=${NUM_CORES:-2}

if [ $# -ge 1 ]; then WORK=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then WORK=$SIGNOFF_DIR/orfs
else WORK=$ROOT/build/flow
fi
case "$WORK" in /*) ;; *) WORK=$PWD/$WORK;; esac
FLOW_REAL=$(cd "$FLOW_HOME" && pwd -P)
case "$(realpath -m "$WORK")/" in "$FLOW_REAL"/*)
  die "work folder $WORK is inside FLOW_HOME";; esac
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
rm -rf "${WORK:?}"/*

ORFS=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk"
      WORK_HOME="$WORK" NUM_CORES="$NUM_CORES")
var() {  # a variable of the flow, as ORFS sets it
  (cd "$WORK" && "${ORFS[@]}" -s "print-$1") | sed -n "s/^$1: //p"
}

# The flow, run from its work folder so that nothing lands elsewhere.
start=$SECONDS
(cd "$WORK" && "${ORFS[@]}" finish) > "$WORK/flow.log" 2>&1 || {
  tail -n 30 "$WORK/flow.log" >&2; die "the flow failed (log $WORK/flow.log)"; }
echo "range_flow: ORFS finish in $((SECONDS - start)) s, log $WORK/flow.log"

OPENROAD=$(var OPENROAD_EXE)
CORNERS=$(var CORNERS)
RESULTS=$(var RESULTS_DIR)
REPORTS=$(var REPORTS_DIR)
LOGS=$(var LOG_DIR)
[ "$CORNERS" = "slow fast" ] || die "flow corners are '$CORNERS', not 'slow fast'"

# Routing DRC and antennas, from the route stage's own metrics and report.
num() {  # an integer metric from the route stage's JSON, or die
  local v
  v=$(sed -n "s/^[[:space:]]*\"$1\": *\([0-9][0-9]*\),\{0,1\}$/\1/p" \
        "$LOGS/5_2_route.json" | tail -n 1)
  [ -n "$v" ] || die "no $1 in $LOGS/5_2_route.json"
  echo "$v"
}
[ -f "$REPORTS/5_route_drc.rpt" ] || die "no $REPORTS/5_route_drc.rpt"
drc=$(num detailedroute__route__drc_errors)
drc_rpt=$(grep -c '^[[:space:]]*violation type' "$REPORTS/5_route_drc.rpt" || true)
[ "$drc_rpt" -gt "$drc" ] && drc=$drc_rpt
ant=$(num detailedroute__antenna__violating__pins)

# Slack at each corner, one Liberty loaded at a time.
setup=""; hold=""
for corner in $CORNERS; do
  upper=$(echo "$corner" | tr a-z A-Z)
  libs=$(var "${upper}_LIB_FILES")
  [ -n "$libs" ] || die "no ${upper}_LIB_FILES"
  rpt=$REPORTS/sta_$corner.rpt
  rm -f "$rpt"
  STA_CORNER=$corner STA_LIBS=$libs STA_RESULTS=$RESULTS \
  STA_SDC=$ROOT/flow/constraint.sdc STA_REPORT=$rpt \
    "$OPENROAD" -no_init -exit -threads 1 "$ROOT/flow/range_sta.tcl" \
    > "$WORK/sta_$corner.log" 2>&1 || die "OpenSTA failed at $corner ($WORK/sta_$corner.log)"
  grep -q 'Error' "$WORK/sta_$corner.log" && die "OpenSTA error at $corner ($WORK/sta_$corner.log)"
  [ -f "$rpt" ] || die "no report $rpt"
  for kind in setup hold; do
    v=$(sed -n "s/^worst_${kind}_slack_ns \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p" "$rpt")
    [ -n "$v" ] || die "no worst_${kind}_slack_ns in $rpt"
    # An untimed path reads as a huge slack: not a result.
    awk -v v="$v" 'BEGIN { exit !(v < 1000 && v > -1000) }' || \
      die "$kind slack $v ns at $corner: a path is untimed"
    echo "range_flow: $corner $kind slack $v ns ($rpt)"
    if [ "$kind" = setup ]; then
      setup=$(awk -v a="$setup" -v b="$v" 'BEGIN { print (a == "" || b < a) ? b : a }')
    else
      hold=$(awk -v a="$hold" -v b="$v" 'BEGIN { print (a == "" || b < a) ? b : a }')
    fi
  done
done

echo "range_flow: DRC $drc, antenna pins $ant"
echo "violations = $((drc + ant))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
