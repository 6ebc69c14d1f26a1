#!/usr/bin/env bash
# =============================================================================
# divider.sh    Divider speed margin over the visited bands
# =============================================================================

set -u

bench_name=divider
source "$(dirname "${BASH_SOURCE[0]}")/common.sh"
template=$bench_here/divider_fmax.sp
ring_table=$bench_here/ring_table.sh
require_files "$template" "$ring_table"
bench_start
unique_netlist "$SIGNOFF_DIR/cells_once.sp"

# ---- settings ----------------------------------------------------------------
vdd=$SIGNOFF_VDD
read -r vmid vtop level < <(awk -v v="$vdd" 'BEGIN { printf "%.4g %.4g %.4g\n", v / 2, v - 0.15, v / 2 }')
target_top=5.0          # GHz, ratio 20 from 250 MHz
ratio_top=4.0           # bracket top, as a multiple of f_req
resolution=1.025        # bisection stops when hi/lo is under this
export RING_JOBS=1

above() { awk -v a="$1" -v b="$2" 'BEGIN { exit !(a > b) }'; }
calc()  { awk "BEGIN { printf \"%.4f\", $1 }"; }

ring_point() {
    local band=$1 vctrl=$2 line
    line=$(bash "$ring_table" "$SIGNOFF_DIR/table" "$band" "$vctrl") ||
        fail "ring table failed at band $band, vctrl $vctrl (see $SIGNOFF_DIR/table)"
    set -- $line
    [ "$#" -eq 3 ] && [ "$1" = "$band" ] || fail "ring table line '$line' not understood"
    echo "$line" >> table.txt
    echo "$3"
}

# ---- fastest visited band ----------------------------------------------------
# The search keeps a bit while the band runs above the target at mid control.
# Every later trial and the final neighbour lie at or above the first band
# that passes, and the 5.0 GHz target passes last, so its first passing trial
# is the fastest band visited for any ratio. Band 0 is visited when none
# passes.
: > table.txt
fastest=0
for band in 8 4 2 1; do
    freq=$(ring_point "$band" "$vmid") || exit 1
    if above "$freq" "$target_top"; then
        fastest=$band
        break
    fi
done
f_req=$(ring_point "$fastest" "$vtop") || exit 1
echo "fastest visited band $fastest, $f_req GHz at the window top"

# ---- one ratio at one frequency ----------------------------------------------
# The cells start from a set state, which puts the first output edge about 14
# input cycles in, so 2N + 20 cycles hold two whole output periods. A run that
# ends on a timestep error is repeated with half the step. verdict[RATIO_FREQ]
# is set to 1 when the ratio divides and 0 when it does not, and the function
# fails only when the run does.
#
# The deck stops at the fourth output edge (autostop). Its first three periods
# then decide, unless all three are right, in which case the run is repeated
# over its whole window so that a later period is checked too, as before the
# stop. A record that ends short of the fourth edge makes the stop measure
# fail, which is not an error (stop_log_error).

# divider_run DIR RATIO FREQ TSTOP TMAX BITS STOP   one deck, repeated at half the step after a timestep error
divider_run() {
    local dir=$1 ratio=$2 freq=$3 tstop=$4 tmax=$5 bits=($6) stop=$7 autostop="" measure_line="* no stop measure"
    local attempt err
    if [ "$stop" = 1 ]; then
        autostop=" autostop"
        measure_line=".meas tran edge_stop when v(div_out)=$level rise=4"
    fi
    rm -f "$dir"/log.*
    for attempt in 1 2 3; do
        sed -e "s|@HEADER@|$SIGNOFF_HEADER|; s|@NETLIST@|$SIGNOFF_NETLIST|" \
            -e "s|@FREQ@|$freq|g; s|@RATIO@|$ratio|; s|@TSTOP@|$tstop|; s|@TMAX@|$tmax|" \
            -e "s|@P3@|${bits[0]}|; s|@P2@|${bits[1]}|; s|@P1@|${bits[2]}|; s|@P0@|${bits[3]}|" \
            -e "s|@AUTOSTOP@|$autostop|; s|@STOP@|$measure_line|" \
            "$template" > "$dir/deck.sp"
        rm -f "$dir/divider.dat"
        (cd "$dir" && ngspice -b deck.sp > "log.$attempt" 2>&1) ||
            echo "error: ngspice exit status $?" >> "$dir/log.$attempt"
        err=$(stop_log_error "$dir/log.$attempt")
        if grep -q 'Timestep too small' "$dir/log.$attempt" && [ "$attempt" -lt 3 ]; then
            tmax=$(awk -v t="${tmax%p}" 'BEGIN { printf "%.3fp", t / 2 }')
            continue
        fi
        break
    done
    if [ -n "$err" ] || [ ! -s "$dir/divider.dat" ]; then
        echo "divider: $freq GHz ratio $ratio failed: ${err:-no waveform}" >&2
        return 1
    fi
}

declare -A verdict
run_ratio() {
    local ratio=$1 freq=$2 key="$1_$2"
    [ -z "${verdict[$key]:-}" ] || return 0
    local dir="$SIGNOFF_DIR/fmax_${freq}_n$ratio" p=$((ratio - 16)) bits=() k
    local period tstop tmax fin divide ok periods stop
    for k in 3 2 1 0; do
        if (( (p >> k) & 1 )); then bits+=("{vdd}"); else bits+=("0"); fi
    done
    period=$(awk -v f="$freq" 'BEGIN { printf "%.4f", 1000 / f }')
    tstop=$(awk -v t="$period" -v n="$ratio" 'BEGIN { printf "%.0fp", (2 * n + 20.5) * t }')
    tmax=$(awk -v t="$period" 'BEGIN { printf "%.3fp", t / 50 }')
    rm -rf "$dir"; mkdir -p "$dir"
    cp .spiceinit "$dir/"

    for stop in 1 0; do
        divider_run "$dir" "$ratio" "$freq" "$tstop" "$tmax" "${bits[*]}" "$stop" || return 1

        # divbuf must pass every input cycle, or the count at div_in would hide
        # a dropped edge. No output edges at all is a failed divide.
        fin=$("$measure" freq "$dir/divider.dat" --signal 'v(div_in)' --level "$level" --skip 3 |
            awk '$1 == "f_ghz" { print $3 }')
        [ -n "$fin" ] || { echo "divider: no input frequency in $dir" >&2; return 1; }
        divide=$("$measure" divide "$dir/divider.dat" --in 'v(div_in)' --out 'v(div_out)' \
            --level "$level" --ratio "$ratio" --skip 0 2> "$dir/divide.err")
        if [ -z "$divide" ] && ! grep -q 'too few output rising edges' "$dir/divide.err"; then
            echo "divider: divide check failed in $dir: $(cat "$dir/divide.err")" >&2
            return 1
        fi
        ok=$(echo "$divide" | awk '$1 == "divide_ok" { print $3 }')
        periods=$(echo "$divide" | awk '$1 == "out_periods" { print $3 }')
        [ "$stop" = 1 ] && [ "${ok:-0}" = 1 ] && [ "${periods:-0}" -ge 3 ] || break
    done
    if [ "${ok:-0}" = 1 ] && [ "${periods:-0}" -ge 2 ] &&
        awk -v a="$fin" -v b="$freq" 'BEGIN { exit !(a > 0.995 * b && a < 1.005 * b) }'; then
        ok=1
    else
        ok=0
    fi
    echo "$freq GHz ratio $ratio: divides $ok, $fin GHz at div_in, ${periods:-0} output periods" >> runs.txt
    verdict[$key]=$ok
}

# ---- fmax search -------------------------------------------------------------
# Each probe runs ratio 19 alone, which failed below ratio 17 at tt, at a point
# of a bisection on a log scale: 64 steps over 1 to 4 times f_req and 32 over
# 0.5 to 1, each value rounded as that bisection rounds it. A divider that
# divides at one frequency divides below it as well, so the highest point at
# which ratio 19 divides is the bisection's result. The search walks from a
# starting point in doubling steps until it brackets that point, then bisects
# the bracket. The other four ratios are run at the point found, and one that
# fails there leads a new bisection below, for at most three rounds in all.
# 4.0 times f_req is never run, and a result just under it is a bound.
#
# The starting points are the margins of the three corners when the search was
# written (2.089, 1.477 and 3.364), so that an unchanged divider needs two
# probes. A ratio that fails at 0.5 times f_req, the lowest point that the
# search reaches, fails at every probe, so the margin is then 0 at once.
case ${SIGNOFF_PROCESS:-tt} in
    ss) start_point=18 ;;
    ff) start_point=56 ;;
    *)  start_point=34 ;;
esac
top_point=64
floor_point=-32
order=(19 17 18 20 16)
fmax=0; bound=0
: > runs.txt

to_front() {
    local first=$1 rest=() ratio
    for ratio in "${order[@]}"; do [ "$ratio" = "$first" ] || rest+=("$ratio"); done
    order=("$first" "${rest[@]}")
}

# point_value K   the multiple of f_req at point K, as the bisection reaches it
point_value() {
    local k=$1 lo hi low high middle value
    if [ "$k" -ge 0 ]; then lo=1; hi=$ratio_top; low=0; high=$top_point; else lo=0.5; hi=1; low=$floor_point; high=0; fi
    [ "$k" != "$low" ] || { echo "$lo"; return; }
    [ "$k" != "$high" ] || { echo "$hi"; return; }
    while :; do
        middle=$(( (low + high) / 2 ))
        value=$(calc "sqrt($lo * $hi)")
        [ "$middle" != "$k" ] || { echo "$value"; return; }
        if [ "$k" -gt "$middle" ]; then lo=$value; low=$middle; else hi=$value; high=$middle; fi
    done
}

# divides_at RATIO K   runs the ratio at point K, true when it divides
divides_at() {
    local freq
    freq=$(calc "$f_req * $(point_value "$2")")
    run_ratio "$1" "$freq" || fail "run at $freq GHz, ratio $1, did not finish"
    [ "${verdict[$1_$freq]}" = 1 ]
}

# ---- first round -------------------------------------------------------------
passed=""; failed_at=$top_point; step=1
if divides_at "${order[0]}" "$start_point"; then
    passed=$start_point
    while [ $((passed + step)) -lt "$top_point" ]; do
        if divides_at "${order[0]}" $((passed + step)); then passed=$((passed + step)); step=$((step * 2))
        else failed_at=$((passed + step)); break; fi
    done
elif divides_at "${order[0]}" "$floor_point"; then
    failed_at=$start_point
    while :; do
        if [ $((failed_at - step)) -le "$floor_point" ]; then passed=$floor_point; break; fi
        if divides_at "${order[0]}" $((failed_at - step)); then passed=$((failed_at - step)); break; fi
        failed_at=$((failed_at - step)); step=$((step * 2))
    done
fi

rounds_left=0
if [ -n "$passed" ]; then
    while [ $((failed_at - passed)) -gt 1 ]; do
        middle=$(( (passed + failed_at) / 2 ))
        if divides_at "${order[0]}" "$middle"; then passed=$middle; else failed_at=$middle; fi
    done
    lo=$(point_value "$passed")
    if [ "$failed_at" = "$top_point" ]; then hi=$ratio_top; else hi=$(point_value "$failed_at"); fi
    if [ "$passed" -ge 0 ]; then rounds_left=2; else rounds_left=1; fi
fi

# ---- later rounds ------------------------------------------------------------
# Each round checks the other ratios at lo. A ratio that fails there and at the
# floor ends the search, and one that divides at the floor leads a plain
# bisection below lo.
while [ -n "$passed" ]; do
    freq=$(calc "$f_req * $lo")
    failed=""
    for ratio in "${order[@]}"; do
        run_ratio "$ratio" "$freq" || fail "run at $freq GHz, ratio $ratio, did not finish"
        if [ "${verdict[${ratio}_$freq]}" != 1 ]; then failed=$ratio; break; fi
    done
    if [ -z "$failed" ]; then
        fmax=$freq
        [ "$hi" != "$ratio_top" ] || bound=1
        break
    fi
    [ "$rounds_left" -gt 0 ] || break
    divides_at "$failed" "$floor_point" || break
    rounds_left=$((rounds_left - 1))
    to_front "$failed"
    hi=$lo
    if [ "$lo" = 1 ]; then lo=0.5; else lo=1; fi
    for count in 1 2 3 4 5 6 7 8; do
        above "$(calc "$hi / $lo")" "$resolution" || break
        middle=$(calc "sqrt($lo * $hi)")
        freq=$(calc "$f_req * $middle")
        run_ratio "${order[0]}" "$freq" || fail "run at $freq GHz, ratio ${order[0]}, did not finish"
        if [ "${verdict[${order[0]}_$freq]}" = 1 ]; then lo=$middle; else hi=$middle; fi
    done
done
[ "$fmax" != 0 ] || echo "no frequency divided at every ratio"

# ---- figures -----------------------------------------------------------------
cpu=$(bench_cpu_seconds) || fail "cannot read the CPU time of the bench"

cat runs.txt
[ "$bound" = 1 ] && echo "fmax is a lower bound: the bracket top divides at every ratio"
awk -v band="$fastest" -v fmax="$fmax" -v freq="$f_req" -v cpu="$cpu" 'BEGIN {
    printf "fastest_band = %d\n", band
    printf "f_req_ghz = %.4f\n", freq
    printf "fmax_ghz = %.4f\n", fmax
    printf "fmax_ratio = %.4f\n", fmax / freq
    printf "cpu_s = %s\n", cpu
}'
