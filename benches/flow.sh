#!/usr/bin/env bash
# =============================================================================
# flow.sh    The logic through OpenROAD, routed slack and power
# =============================================================================

set -u

bench_name=flow
source "$(dirname "${BASH_SOURCE[0]}")/common.sh"

run_dir=${SIGNOFF_DIR:-$bench_root/build/flow_bench}
work=$run_dir/orfs
results=$work/results/asap7/bobriq_ctrl/base
reports=$work/reports/asap7/bobriq_ctrl/base
logs=$work/logs/asap7/bobriq_ctrl/base

# ---- environment -------------------------------------------------------------
for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
require_env FLOW_HOME
require_files "$bench_root/flow/run.sh" "$bench_root/flow/config.mk" "$bench_root/flow/bobriq_ctrl.sdc" \
    "$bench_here/flow_sta.tcl"
mkdir -p "$run_dir" || fail "cannot make $run_dir"
cd "$run_dir" || fail "cannot enter $run_dir"

# flow_value NAME   a variable of the flow's make setup, as the flow sees it
flow_value() {
    local value
    value=$(make -s -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$bench_root/flow/config.mk" \
        WORK_HOME="$work" "print-$1" 2>/dev/null | sed -n "s/^$1: *//p")
    [ -n "$value" ] || fail "the flow has no $1"
    echo "$value"
}

# figure NAME FILE   the number printed as "NAME = number" in FILE
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { v = $3 } END { print v }' "$2")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $1 in $2"
    echo "$value"
}

# ---- flow --------------------------------------------------------------------
bash "$bench_root/flow/run.sh" "$work" > run.log 2>&1 || { tail -20 run.log >&2; fail "flow/run.sh failed"; }

# ---- routing violations ------------------------------------------------------
# The detailed router's count is taken from its metrics, which it writes
# whether or not violations remain.
route_metrics=$logs/5_2_route.json
require_files "$route_metrics"
drc_errors=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
' "$route_metrics") || fail "no DRC count in $route_metrics"

# ---- timing and power after routing ------------------------------------------
export FLOW_RESULTS=$results
export FLOW_SDC=$bench_root/flow/bobriq_ctrl.sdc
# The corners are the platform's own library lists, not the flow's CORNERS
# setup, so a wrong library in flow/config.mk cannot pass as the slow corner.
export SLOW_LIBS; SLOW_LIBS=$(flow_value WC_NLDM_LIB_FILES)
export FAST_LIBS; FAST_LIBS=$(flow_value BC_NLDM_LIB_FILES)
export TYPICAL_LIBS; TYPICAL_LIBS=$(flow_value TC_NLDM_LIB_FILES)

openroad -no_init -no_splash -threads 1 -exit "$bench_here/flow_sta.tcl" > sta.log 2>&1 ||
    { tail -20 sta.log >&2; fail "the timing run failed, see $run_dir/sta.log"; }
grep -E -m1 '^Error|\[ERROR' sta.log >&2 && fail "the timing run reported an error"
sed -n '/^check_setup:/,/^check_setup end/p' sta.log | grep -v '^check_setup' >&2 &&
    fail "the SDC leaves paths unclocked or unconstrained, see $run_dir/sta.log"

antenna_nets=$(figure antenna_nets sta.log)
setup_slack_ns=$(figure setup_slack_ns sta.log)
hold_slack_ns=$(figure hold_slack_ns sta.log)
power_uw=$(figure power_uw sta.log)

# ---- figures -----------------------------------------------------------------
cpu_s=$(bench_cpu_seconds) || fail "cannot read the CPU time"

echo "drc_errors = $drc_errors"
echo "antenna_nets = $antenna_nets"
echo "violations = $((drc_errors + antenna_nets))"
echo "setup_slack_ns = $setup_slack_ns"
echo "hold_slack_ns = $hold_slack_ns"
echo "power_uw = $power_uw"
echo "cpu_s = $cpu_s"
