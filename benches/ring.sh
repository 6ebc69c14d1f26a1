#!/usr/bin/env bash
# =============================================================================
# ring.sh    Ring tuning map, flatness, band overlap and start-up
# =============================================================================

set -u

bench_name=ring
source "$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)/common.sh"
dut=$bench_here/ring_dut.sp
require_files "$dut" "$bench_here/ring_table.sh"
bench_start

vdd=$SIGNOFF_VDD
read -r vlow vmid vhigh < <(awk -v v="$vdd" 'BEGIN { printf "%.4g %.4g %.4g\n", 0.15, v / 2, v - 0.15 }')
jobs=${RING_JOBS:-1}
export RING_JOBS=$jobs

# ---- tuning map --------------------------------------------------------------
bands=$(seq -s ' ' 0 15)
bash "$bench_here/ring_table.sh" "$SIGNOFF_DIR/table" "$bands" "$vlow $vmid $vhigh" > table.raw ||
    fail "tuning map failed (see $SIGNOFF_DIR/table)"

awk -v lo="$vlow" -v mid="$vmid" -v hi="$vhigh" '
    { f[$1, $2] = $3; seen[$1]++ }
    END {
        for (b = 0; b <= 15; b++) {
            if (seen[b] != 3 || !((b, lo) in f) || !((b, mid) in f) || !((b, hi) in f)) {
                print "incomplete row for band " b > "/dev/stderr"; exit 1
            }
            printf "band %2d  %7.3f  %7.3f  %7.3f\n", b, f[b, lo], f[b, mid], f[b, hi]
        }
    }' table.raw > ring_table.txt || fail "tuning map is incomplete"

# ---- figures from the map ----------------------------------------------------
figures=$(awk -v lo="$vlow" -v hi="$vhigh" '
    { b = $2; flo[b] = $3; fmid[b] = $4; fhi[b] = $5 }
    END {
        worst = 1e9
        for (b = 0; b < 15; b++) {
            step = fmid[b] - fmid[b + 1]
            if (step <= 0) {
                print "band " b + 1 " is not slower than band " b " at mid window" > "/dev/stderr"; exit 1
            }
            overlap = 100 * (fhi[b + 1] - flo[b]) / step
            if (overlap < worst) worst = overlap
        }
        best = -1
        for (b = 0; b <= 15; b++) {
            d = fmid[b] - 5.0; if (d < 0) d = -d
            if (best < 0 || d < dbest) { best = b; dbest = d }
        }
        printf "f_low_ghz = %.4f\n", flo[15]
        printf "f_high_ghz = %.4f\n", fhi[0]
        printf "overlap_min_pct = %.2f\n", worst
        printf "kvco_mid_ghz_per_v = %.4f\n", (fhi[best] - flo[best]) / (hi - lo)
        printf "band_5g = %d\n", best
    }' ring_table.txt) || fail "tuning map is not monotonic in band"
band_5g=$(echo "$figures" | awk '$1 == "band_5g" { print $3 }')

# ---- flatness ----------------------------------------------------------------
# The bands judged are those whose mid-window frequency lies in 4.0 to 5.0 GHz,
# with the nearest band beyond each end, so that the band the search keeps for
# any target and its neighbour across the target are both in. Each is run at
# 0.25 and 0.75 of vdd for the trim's secant and at five points W/8 apart over
# the middle half of the window (W = window width), whose differences give
# four local slopes.
flat_bands=$(awk '
    { fmid[$2] = $4 }
    END {
        fast = -1; slow = -1
        for (b = 0; b <= 15; b++) {
            if (fmid[b] > 5.0) fast = b
            else if (fmid[b] >= 4.0) list = list " " b
            else if (slow < 0) slow = b
        }
        if (fast >= 0) list = fast list
        if (slow >= 0) list = list " " slow
        print list
    }' ring_table.txt)
[ -n "${flat_bands// /}" ] || fail "no band lies near 4.0 to 5.0 GHz at mid window"
read -r vq1 vq3 g0 g1 g3 g4 < <(awk -v v="$vdd" -v lo="$vlow" -v hi="$vhigh" 'BEGIN {
    w = hi - lo; h = w / 8; a = lo + w / 4
    printf "%.4g %.4g %.4g %.4g %.4g %.4g\n", 0.25 * v, 0.75 * v, a, a + h, a + 3 * h, a + 4 * h }')
bash "$bench_here/ring_table.sh" "$SIGNOFF_DIR/flat" "$flat_bands" "$vq1 $g0 $g1 $g3 $g4 $vq3" > flat.raw ||
    fail "flatness points failed (see $SIGNOFF_DIR/flat)"

flat_figures=$(awk -v vq1="$vq1" -v vq3="$vq3" -v g0="$g0" -v g1="$g1" -v mid="$vmid" -v g3="$g3" -v g4="$g4" \
                   -v lo="$vlow" -v hi="$vhigh" -v bands="$flat_bands" '
    FNR == NR { fmap_lo[$2] = $3; fmap_mid[$2] = $4; fmap_hi[$2] = $5; next }
    { f[$1, $2] = $3 }
    END {
        n = split(bands, list, " ")
        v[0] = g0; v[1] = g1; v[2] = mid; v[3] = g3; v[4] = g4
        worst = -1; ratio_worst = 1
        for (i = 1; i <= n; i++) {
            b = list[i]
            f[b, mid] = fmap_mid[b]
            for (k = 0; k <= 4; k++) if (!((b, v[k]) in f)) { print "missing point of band " b > "/dev/stderr"; exit 1 }
            if (!((b, vq1) in f) || !((b, vq3) in f)) { print "missing secant point of band " b > "/dev/stderr"; exit 1 }
            secant = (f[b, vq3] - f[b, vq1]) / (vq3 - vq1)
            if (secant <= 0) { print "band " b " does not rise with vctrl" > "/dev/stderr"; exit 1 }
            line = sprintf("flat %2d  secant %6.3f  local", b, secant)
            for (k = 0; k < 4; k++) {
                ratio = (f[b, v[k + 1]] - f[b, v[k]]) / (v[k + 1] - v[k]) / secant
                error = 100 * (ratio > 1 ? ratio - 1 : 1 - ratio)
                if (error > worst) { worst = error; where = b }
                line = line sprintf("  %5.3f", ratio)
            }
            lower = (fmap_mid[b] - fmap_lo[b]) / (mid - lo)
            upper = (fmap_hi[b] - fmap_mid[b]) / (hi - mid)
            if (upper <= 0) { print "band " b " is flat in the upper half" > "/dev/stderr"; exit 1 }
            halves = lower / upper
            if ((halves > 1 ? halves : 1 / halves) > (ratio_worst > 1 ? ratio_worst : 1 / ratio_worst)) ratio_worst = halves
            print line sprintf("  halves %5.3f", halves) > "flat_table.txt"
        }
        printf "slope_error_pct = %.2f\n", worst
        printf "slope_error_band = %d\n", where
        printf "half_slope_ratio = %.3f\n", ratio_worst
    }' ring_table.txt flat.raw) || fail "flatness figures failed"

# ---- load on vctrl -----------------------------------------------------------
# vctrl ramps 20 mV up and back down about mid window in the 5.0 GHz band. The
# charge drawn over whole ring periods on each ramp, taken as a difference,
# gives the capacitance with any leakage cancelled. The ring's supply current
# is taken over the same periods.
load_run() {
    local dir="$SIGNOFF_DIR/load" period tramp tmax bits k
    period=$(awk -v b="$band_5g" -v s="$speed" 'BEGIN { print 156 * (1 + 0.115 * b) / s }')
    tramp=$(awk -v p="$period" 'BEGIN { printf "%.0f", 6 * p }')
    tmax=$(awk -v p="$period" -v c="$cap" 'BEGIN { t = p / 58; if (t > c) t = c; printf "%.2fp", t }')
    bits=()
    for k in 3 2 1 0; do
        if (( (band_5g >> k) & 1 )); then bits+=("{vdd}"); else bits+=("0"); fi
    done
    mkdir -p "$dir"
    write_spiceinit "$dir"
    cat > "$dir/deck.sp" <<DECK
Ring load on vctrl at band $band_5g, vctrl $vmid V
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$dut"

* ---- supplies and controls ---------------------------------------------------
Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vctrl   vctrl  0  PWL(0 {$vmid-0.01} 300p {$vmid-0.01} {300p+${tramp}p} {$vmid+0.01} {300p+2*${tramp}p} {$vmid-0.01})
Vband3  band3  0  ${bits[0]}
Vband2  band2  0  ${bits[1]}
Vband1  band1  0  ${bits[2]}
Vband0  band0  0  ${bits[3]}

* ---- analysis ----------------------------------------------------------------
.ic v(p0)={vdd} v(p1)=0 v(p2)={vdd} v(p3)=0 v(n0)=0 v(n1)={vdd} v(n2)=0 v(n3)={vdd}
.options method=trap xmu=0.4 rshunt=1e10
.tran 1p {300p+2*${tramp}p} 0 $tmax

.control
set wr_singlescale
set wr_vecnames
run
wrdata load.dat v(clk_i) i(vctrl) i(vring)
rusage everything
.endc
.end
DECK
    (cd "$dir" && ngspice -b deck.sp > log.1 2>&1) || echo "error: ngspice exit status $?" >> "$dir/log.1"
    err=$(log_error "$dir/log.1") && fail "load run failed in $dir: $err"
    "$measure" edges "$dir/load.dat" --signal 'v(clk_i)' --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
        > "$dir/edges.txt" 2> "$dir/measure.err" || fail "load run has no edges (see $dir)"
    awk -v t0=300e-12 -v tr="${tramp}e-12" -v rate="$(awk -v t="$tramp" 'BEGIN { print 0.02 / (t * 1e-12) }')" '
        FNR == NR { if ($1 == "edge") e[++n] = $3; next }
        FNR == 1 { next }
        { t[++m] = $1; i[m] = $3; r[m] = $4 }
        END {
            # whole periods inside each ramp, clear of its corners by 3/4 of a period
            for (k = 1; k <= n; k++) {
                if (e[k] > t0 + tr / 8 && !a1) a1 = e[k]
                if (e[k] < t0 + tr - tr / 8) b1 = e[k]
                if (e[k] > t0 + tr + tr / 8 && !a2) a2 = e[k]
                if (e[k] < t0 + 2 * tr - tr / 8) b2 = e[k]
            }
            if (!a1 || !b1 || !a2 || !b2 || b1 <= a1 || b2 <= a2) exit 1
            for (k = 2; k <= m; k++) {
                q = (i[k] + i[k - 1]) / 2 * (t[k] - t[k - 1])
                if (t[k - 1] >= a1 && t[k] <= b1) { q1 += q; qr += (r[k] + r[k - 1]) / 2 * (t[k] - t[k - 1]) }
                if (t[k - 1] >= a2 && t[k] <= b2) q2 += q
            }
            # i(vctrl) is the current into the source, so the load draws -i
            c = (-q1 / (b1 - a1) + q2 / (b2 - a2)) / (2 * rate)
            printf "vctrl_load_ff = %.1f\n", c * 1e15
            printf "ring_supply_ua = %.1f\n", qr / (b1 - a1) * 1e6
        }' "$dir/edges.txt" "$dir/load.dat" || fail "load run could not be measured (see $dir)"
}

# ---- start-up ----------------------------------------------------------------
# The latched case solves the operating point with the ring held in the state
# that the even loop of main inverters can keep, then releases it. With uic the
# bias decoupling would start uncharged and switch the header off, so the ring
# would see a supply collapse instead of the latch. rshunt gives the divider's
# dynamic nodes a DC path for the held operating point.
start_run() {
    local name=$1 kind=$2 band=$3 vctrl=$4 attempt=$5
    local dir="$SIGNOFF_DIR/start_$name" period tstop tmax bits k supply ic tran
    period=$(awk -v b="$band" -v s="$speed" 'BEGIN { print 156 * (1 + 0.115 * b) / s }')
    tstop=$(awk -v p="$period" -v s="$(start_settle "$kind")" 'BEGIN { printf "%.0fp", s * 1e12 + 12 * p }')
    tmax=$(awk -v p="$period" -v a="$attempt" -v c="$cap" 'BEGIN { t = p / 58; if (t > c) t = c; printf "%.2fp", t / a }')
    bits=()
    for k in 3 2 1 0; do
        if (( (band >> k) & 1 )); then bits+=("SUPPLY"); else bits+=("0"); fi
    done
    if [ "$kind" = latch ]; then
        supply="{vdd}"
        ic=".ic v(p0)={vdd} v(n0)={vdd} v(p1)=0 v(n1)=0 v(p2)={vdd} v(n2)={vdd} v(p3)=0 v(n3)=0"
        tran=".tran 1p $tstop 0 $tmax"
    else
        supply="PWL(0 0 1n {vdd})"
        ic="* every node starts from 0 V"
        tran=".tran 1p $tstop 0 $tmax uic"
    fi
    bits=("${bits[@]/SUPPLY/$supply}")

    mkdir -p "$dir"
    write_spiceinit "$dir"
    cat > "$dir/deck.sp" <<DECK
Ring start from $kind, band $band, vctrl $vctrl V
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$dut"

* ---- supplies and controls ---------------------------------------------------
Vdd     vdd    0  $supply
Vddl    vddl   0  $supply
Vctrl   vctrl  0  $vctrl
Vband3  band3  0  ${bits[0]}
Vband2  band2  0  ${bits[1]}
Vband1  band1  0  ${bits[2]}
Vband0  band0  0  ${bits[3]}

* ---- analysis ----------------------------------------------------------------
$ic
.options method=trap xmu=0.4 rshunt=1e10
$tran

.control
set wr_singlescale
set wr_vecnames
run
wrdata start.dat v(clk_i)
rusage everything
.endc
.end
DECK
    rm -f "$dir/start.dat"
    (cd "$dir" && ngspice -b deck.sp > "log.$attempt" 2>&1) ||
        echo "error: ngspice exit status $?" >> "$dir/log.$attempt"
}

# After a supply ramp the ring still runs up to twice its final period at 3 ns,
# while the bias settles, so edges are counted from 3 ns there and from 1 ns
# after a release from the latch. The window is 12 typical periods, and a start
# needs 6 rising edges in it.
start_settle() { if [ "$1" = latch ]; then echo 1e-9; else echo 3e-9; fi; }

# A run stopped by a timestep error is repeated at half the step, at most twice.
start_case() {
    local name=$1 log="$SIGNOFF_DIR/start_$1/log" attempt
    rm -f "$log".*
    for attempt in 1 2 4; do
        start_run "$@" "$attempt"
        grep -q 'Timestep too small' "$log.$attempt" || break
    done
}

start_edges() {
    local dir="$SIGNOFF_DIR/start_$1" settle out log
    settle=$(start_settle "$2")
    log=$(ls "$dir"/log.* | sort | tail -n 1)
    if log_error "$log" > /dev/null; then
        echo "start run $1 failed in $dir" >&2; return 1
    fi
    if out=$("$measure" edges "$dir/start.dat" --signal 'v(clk_i)' --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" 2>&1); then
        echo "$out" | awk -v s="$settle" '/^edge = / && $3 > s { n++ } END { print n + 0 }'
    elif echo "$out" | grep -q 'no rising edges'; then
        echo 0
    else
        echo "$out" >&2; return 1
    fi
}

case ${SIGNOFF_PROCESS:-tt} in
    ss) speed=0.6  cap=4 ;;
    ff) speed=1.45 cap=2 ;;
    *)  speed=1.0  cap=3 ;;
esac
starts=(
    "latch_fast  latch  0   $vhigh"
    "latch_slow  latch  15  $vlow"
    "ramp_fast   ramp   0   $vhigh"
    "ramp_slow   ramp   15  $vlow"
)
load_run > load.txt &
running=1
for entry in "${starts[@]}"; do
    if [ "$running" -ge "$jobs" ]; then wait -n; running=$((running - 1)); fi
    start_case $entry &
    running=$((running + 1))
done
wait
[ -s load.txt ] || fail "the load run printed nothing"

start_failures=0
rm -f start_edges.txt
for entry in "${starts[@]}"; do
    set -- $entry
    edges=$(start_edges "$1" "$2") || fail "start run $1 did not complete"
    echo "$1 $edges" >> start_edges.txt
    [ "$edges" -ge 6 ] || start_failures=$((start_failures + 1))
done

# ---- cpu time ----------------------------------------------------------------
cpu=$(cpu_seconds $(find "$SIGNOFF_DIR" -name 'log.*')) || fail "no cpu time found in the logs"

# ---- report ------------------------------------------------------------------
echo "$figures"
echo "$flat_figures"
cat load.txt
echo "start_failures = $start_failures"
echo "cpu_s = $cpu"
echo "band  f(${vlow} V)  f(${vmid} V)  f(${vhigh} V)  GHz"
sed 's/^band //' ring_table.txt | awk '{ printf "band %3d  %7.3f  %7.3f  %7.3f\n", $1, $2, $3, $4 }'
echo "local slope over secant at $g0 to $g4 V, secant from $vq1 to $vq3 V"
cat flat_table.txt
