#!/usr/bin/env bash
# =============================================================================
# pfd_reset.sh    PFD reset pulse with aligned inputs
# =============================================================================

set -u

bench_name=pfd_reset
source "$(dirname "${BASH_SOURCE[0]}")/common.sh"
template=$bench_here/pfd_reset.sp
require_files "$template"
bench_start
unique_netlist "$SIGNOFF_DIR/cells_once.sp"

# ---- run ---------------------------------------------------------------------
sed -e "s|@HEADER@|$SIGNOFF_HEADER|; s|@NETLIST@|$SIGNOFF_NETLIST|" "$template" > deck.sp
ngspice -b deck.sp > log.1 2>&1 || echo "error: ngspice exit status $?" >> log.1
err=$(log_error log.1)
[ -z "$err" ] || fail "run failed: $err"

# ---- figures -----------------------------------------------------------------
cpu=$(bench_cpu_seconds) || fail "cannot read the CPU time of the bench"
awk -v cpu="$cpu" '
    $2 == "=" && $1 ~ /^(up|dn|rst)_(rise|fall)$/ { t[$1] = $3 }
    END {
        if (length(t) != 6) { print "pfd_reset: missing measures" > "/dev/stderr"; exit 1 }
        rise = t["up_rise"] > t["dn_rise"] ? t["up_rise"] : t["dn_rise"]
        fall = t["up_fall"] < t["dn_fall"] ? t["up_fall"] : t["dn_fall"]
        printf "both_high_ps = %.2f\n", (fall - rise) * 1e12
        printf "rst_ps = %.2f\n", (t["rst_fall"] - t["rst_rise"]) * 1e12
        printf "up_lead_ps = %.2f\n", (t["dn_rise"] - t["up_rise"]) * 1e12
        printf "cpu_s = %s\n", cpu
    }' log.1 || fail "measures missing from log.1"
