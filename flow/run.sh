#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
case $work in
  /*) ;;
  *) work=$root/$work ;;
esac

fail() {
  echo "error: $*" >&2
  exit 1
}

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the ORFS Makefile"

# FLOW
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$(date +%s)
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  REEVA_ROOT="$root" NUM_CORES=1 finish >flow.log 2>&1 \
  || fail "the flow stopped, see $work/flow.log"
times >cpu.txt

# REPORTS
reports=$work/reports/ihp-sg13g2/reeva_ctrl/base
results=$work/results/ihp-sg13g2/reeva_ctrl/base
logs=$work/logs/ihp-sg13g2/reeva_ctrl/base
slack=$reports/6_reeva_slack.rpt
drc=$reports/5_route_drc.rpt

[[ -s $slack ]] || fail "no slack report at $slack"
grep -q '^set_timing_derate -early 0.95' "$results/6_final.sdc" \
  && grep -q '^set_timing_derate -late 1.05' "$results/6_final.sdc" \
  || fail "the final SDC lost the 5 % derate"

setup=$(awk '$1 == "worst" && $2 == "slack" && $3 == "max" {print $4}' "$slack")
hold=$(awk '$1 == "worst" && $2 == "slack" && $3 == "min" {print $4}' "$slack")
number='^-?[0-9]+(\.[0-9]+)?$'
[[ $setup =~ $number ]] || fail "no setup slack in $slack"
[[ $hold =~ $number ]] || fail "no hold slack in $slack"

# The detailed router writes its report even when it is clean, and its count must
# agree with the one in the step's metrics.
[[ -f $drc ]] || fail "no routing report at $drc"
violations=$(grep -c 'violation type:' "$drc" || true)
counted=$(sed -nE 's/^\s*"detailedroute__route__drc_errors": ([0-9]+),?$/\1/p' "$logs/5_2_route.json")
[[ $counted =~ ^[0-9]+$ ]] || fail "no routing violation count in $logs/5_2_route.json"
[[ $counted == "$violations" ]] || fail "$drc lists $violations violations, the router counted $counted"

echo "flow run in $work, $(($(date +%s) - start)) s of wall time"
echo "flow CPU time (user and system of the children):"
sed -n 2p cpu.txt
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
