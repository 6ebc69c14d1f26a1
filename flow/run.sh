#!/usr/bin/env bash
# =============================================================================
# run.sh    The logic through the stock OpenROAD flow
# =============================================================================

set -u

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/.." && pwd)
work=${1:-$root/build/flow}

# signoff sets OMP_NUM_THREADS=1 for its benches, which nproc would obey, so
# the count is taken without it.
cores=${FLOW_CORES:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}

# Idle OpenMP threads of the detailed router would otherwise spin. Sleeping
# them gave the same layout for 11 % less CPU time on four threads.
export OMP_WAIT_POLICY=PASSIVE

fail() { echo "flow: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

# ---- fresh run -----------------------------------------------------------------
# Every run starts from synthesis, so no stale step of an older RTL or SDC
# is reused.
rm -rf "$work"
mkdir -p "$work" || fail "cannot make $work"

make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
    > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }

results=$work/results/asap7/bobriq_ctrl/base
for file in 6_final.odb 6_final.spef 6_final.gds 6_final.sdc; do
    [ -s "$results/$file" ] || fail "the flow left no $file"
done
echo "flow: $results"
