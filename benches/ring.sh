#!/usr/bin/env bash
# =============================================================================
# ring.sh    Ring tuning map, band overlap and start-up
# =============================================================================

set -u

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/.." && pwd)
measure=$root/build/model/bobriq-measure
dut=$here/ring_dut.sp

fail() { echo "ring: $*" >&2; exit 1; }

# ---- environment -------------------------------------------------------------
for var in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD; do
    [ -n "${!var:-}" ] || fail "$var is not set"
done
[ -x "$measure" ] || fail "missing $measure (build model/ first)"
[ -f "$dut" ]     || fail "missing $dut"
command -v ngspice >/dev/null || fail "ngspice not found"
mkdir -p "$SIGNOFF_DIR" || fail "cannot make $SIGNOFF_DIR"
cd "$SIGNOFF_DIR" || fail "cannot enter $SIGNOFF_DIR"
printf 'osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\nset ng_nomodcheck\n' > .spiceinit

vdd=$SIGNOFF_VDD
read -r vlow vmid vhigh < <(awk -v v="$vdd" 'BEGIN { printf "%.4g %.4g %.4g\n", 0.15, v / 2, v - 0.15 }')

# ---- tuning map --------------------------------------------------------------
bands=$(seq -s ' ' 0 15)
bash "$here/ring_table.sh" "$SIGNOFF_DIR/table" "$bands" "$vlow $vmid $vhigh" > table.raw ||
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

# ---- start-up ----------------------------------------------------------------
# The latched case solves the operating point with the ring held in the state
# that the even loop of main inverters can keep, then releases it. With uic the
# bias decoupling would start uncharged and switch the header off, so the ring
# would see a supply collapse instead of the latch. rshunt gives the divider's
# dynamic nodes a DC path for the held operating point.
start_run() {
    local name=$1 kind=$2 band=$3 vctrl=$4 attempt=$5
    local dir="$SIGNOFF_DIR/start_$name" period tstop tmax bits k supply ic tran
    period=$(awk -v b="$band" -v s="$speed" 'BEGIN { print 111 * (1 + 0.19 * b) / s }')
    tstop=$(awk -v p="$period" 'BEGIN { printf "%.0fp", 3000 + 20 * p }')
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
    cp .spiceinit "$dir/"
    cat > "$dir/deck.sp" <<EOF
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
EOF
    rm -f "$dir/start.dat"
    (cd "$dir" && ngspice -b deck.sp > "log.$attempt" 2>&1) ||
        echo "error: ngspice exit status $?" >> "$dir/log.$attempt"
}

# After a supply ramp the ring still runs up to twice its final period at 3 ns,
# while the bias settles, so the window after 3 ns is 20 typical periods.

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
    local dir="$SIGNOFF_DIR/start_$1" out log
    log=$(ls "$dir"/log.* | sort | tail -n 1)
    if grep -E -q 'Timestep too small|[Ee]rror|aborted|fatal|not found|cannot' "$log"; then
        echo "start run $1 failed in $dir" >&2; return 1
    fi
    if out=$("$measure" edges "$dir/start.dat" --signal 'v(clk_i)' --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" 2>&1); then
        echo "$out" | awk '/^edge = / && $3 > 3e-9 { n++ } END { print n + 0 }'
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
jobs=${RING_JOBS:-1}
running=0
for entry in "${starts[@]}"; do
    start_case $entry &
    running=$((running + 1))
    if [ "$running" -ge "$jobs" ]; then wait -n; running=$((running - 1)); fi
done
wait

start_failures=0
rm -f start_edges.txt
for entry in "${starts[@]}"; do
    set -- $entry
    edges=$(start_edges "$1") || fail "start run $1 did not complete"
    echo "$1 $edges" >> start_edges.txt
    [ "$edges" -ge 10 ] || start_failures=$((start_failures + 1))
done

# ---- cpu time ----------------------------------------------------------------
cpu=$(find "$SIGNOFF_DIR" -name 'log.*' -exec grep -h 'Total analysis time' {} + |
      awk '{ s += $NF; n++ } END { if (n == 0) exit 1; printf "%.1f\n", s }') ||
    fail "no cpu time found in the logs"

# ---- report ------------------------------------------------------------------
echo "$figures"
echo "start_failures = $start_failures"
echo "cpu_s = $cpu"
echo "band  f(${vlow} V)  f(${vmid} V)  f(${vhigh} V)  GHz"
sed 's/^band //' ring_table.txt | awk '{ printf "band %3d  %7.3f  %7.3f  %7.3f\n", $1, $2, $3, $4 }'
