#!/usr/bin/env bash
# =============================================================================
# loop.sh    Loop lock, static phase and step response in two runs
# =============================================================================

set -u -o pipefail

bench_name=loop
source "$(dirname "${BASH_SOURCE[0]}")/common.sh"

fitted=$bench_here/loop_fitted.sp
dut=$bench_here/loop_dut.sp
ring_dut=$bench_here/ring_dut.sp
ring_div=$bench_here/behavioural/ring_div_model.sp
require_files "$fitted" "$dut" "$ring_dut" "$ring_div"
bench_start
unique_netlist "$SIGNOFF_DIR/cells_once.sp"
: > progress.log

# ---- settings ----------------------------------------------------------------
vdd=$SIGNOFF_VDD
ratio=${BOBRIQ_RATIO:-20}
[[ $ratio =~ ^(1[6-9]|20)$ ]] || fail "BOBRIQ_RATIO must be 16 to 20"
full=${LOOP_FULL:-0}
[[ $full =~ ^[01]$ ]] || fail "LOOP_FULL must be 0 or 1"
jobs=${LOOP_JOBS:-2}
[[ $jobs =~ ^[1-9]$ ]] || fail "LOOP_JOBS must be 1 to 9"
target_ghz=$(awk -v n="$ratio" 'BEGIN { printf "%.6g", n * 0.25 }')
gain_target=13500            # Icp*Kvco/N in A*Hz/V, 150 uA x 90 MHz/V
unit_current=16.5e-6
phase_error=200              # ps, run 1 and the full run
ref_step=20                  # ps, reference step of the step runs
settle_cycles=${LOOP_SETTLE_CYCLES:-130}
lock_cycles=10
step_cycles=9
full_stop=${LOOP_TSTOP:-500n}
[[ $settle_cycles =~ ^[0-9]+$ ]] && [ "$settle_cycles" -ge 20 ] || fail "LOOP_SETTLE_CYCLES must be 20 or more"
[[ $full_stop =~ ^[0-9]+n$ ]] || fail "LOOP_TSTOP must be whole nanoseconds, as 500n"

# Every run and every ring point of the fit uses this maximum step, because the
# ring's frequency depends on it (0.09 % between 2 and 4 ps, which is 3.6 ps of
# edge error a reference cycle). The fitted runs need it as well, since the
# transistor PFD stops on a timestep error at its input edges with 8 ps.
max_step=4p

level=$(awk -v v="$vdd" 'BEGIN { printf "%.4g", v / 2 }')
fit_vctrls=$(awk -v v="$vdd" 'BEGIN { for (k = 2; k <= 6; k++) printf "%.4g ", v * k / 8 }')
read -r vlow vmid vhigh < <(echo "$fit_vctrls" | awk '{ print $1, $3, $5 }')

# ---- helpers -----------------------------------------------------------------
progress() { echo "loop: $*" | tee -a progress.log >&2; }

check_log() {
    local log=$1 err
    err=$(log_error "$log")
    [ -z "$err" ] || fail "$log: $err"
}

bits() { local code=$1 name=$2 k; for k in 3 2 1 0; do printf '.param %s%d=%d\n' "$name" "$k" $(((code >> k) & 1)); done; }

# reference_pwl FIRST COUNT STEP_AT STEP_PS   PWL clock, edges of 20 ps
# Edge k (from 1) rises at FIRST + (k - 1) * 4 ns, and from edge STEP_AT on
# every edge comes STEP_PS later. Before FIRST the reference is held low.
reference_pwl() {
    awk -v first="$1" -v count="$2" -v at="$3" -v shift="$4" -v v="$vdd" 'BEGIN {
        printf "Vref ref_src 0 PWL(0 0"
        for (k = 1; k <= count; k++) {
            t = first + (k - 1) * 4000 + (k >= at ? shift : 0)
            printf "\n+ %.3fp 0 %.3fp %s %.3fp %s %.3fp 0", t, t + 20, v, t + 2000, v, t + 2020
        }
        print ")"
    }'
}

edges() { "$measure" edges "$1" --signal "$2" --level "$level" | awk '{ print $3 }'; }

# cycle_errors FILE   "k div-ref" in ps for every reference edge with a DIV edge near it
cycle_errors() {
    local file=$1
    { edges "$file" 'v(clk_ref)' | awk '{ print "r", $1 }'
      edges "$file" 'v(clk_div)' | awk '{ print "d", $1 }'; } |
    awk '$1 == "r" { r[++nr] = $2 } $1 == "d" { d[++nd] = $2 }
         END {
             for (k = 1; k <= nr; k++) {
                 best = ""
                 for (j = 1; j <= nd; j++)
                     if (best == "" || (d[j] - r[k]) ^ 2 < (best - r[k]) ^ 2) best = d[j]
                 if (best != "" && (best - r[k]) ^ 2 < 1e-18) printf "%d %.4f\n", k, (best - r[k]) * 1e12
             }
         }'
}

# ---- ring points -------------------------------------------------------------
# ring_point BAND VCTRL DIR   prints "f_ghz cload_f"
# The ring with the ring bench's loads runs at vctrl for about ten cycles, and
# vctrl then ramps by 30 mV over 1.2 ns. The mean current of the ramp over
# whole cycles, less that of the hold, gives the ring's load on vctrl. The
# deck adds the top's wire loads and uses the loop runs' options, because
# without the wire loads the ring ran 0.8 % fast and with xmu=0.4 a further
# 1.0 %, both against the ring inside the whole loop at tt.
ring_point() {
    local band=$1 vctrl=$2 dir=$3 k bits=() hold ramp
    for k in 3 2 1 0; do
        if (( (band >> k) & 1 )); then bits+=("{vdd}"); else bits+=("0"); fi
    done
    read -r hold ramp < <(awk -v b="$band" -v p="${SIGNOFF_PROCESS:-tt}" 'BEGIN {
        s = p == "ss" ? 0.6 : p == "ff" ? 1.45 : 1.0
        t = 111 * (1 + 0.19 * b) / s
        r = 5 * t < 1200 ? 1200 : 5 * t
        printf "%.0f %.0f\n", 400 + 11 * t, r }')
    mkdir -p "$dir" && write_spiceinit "$dir"
    cat > "$dir/deck.sp" <<EOF
Ring point at band $band, vctrl $vctrl V, step $max_step
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ring_dut"

Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vctrl   vctrl  0  PWL(0 $vctrl ${hold}p $vctrl $((hold + ramp))p {$vctrl + 0.03})
Vband3  band3  0  ${bits[0]}
Vband2  band2  0  ${bits[1]}
Vband1  band1  0  ${bits[2]}
Vband0  band0  0  ${bits[3]}

$(k=0; for node in pbias vctrl p0 n0 p1 n1 p2 n2 p3 n3 tap div_in; do k=$((k + 1)); echo "Cw$k  $node  0  {cwire*cscale}"; done)

.ic v(p0)={vdd} v(p1)=0 v(p2)={vdd} v(p3)=0 v(n0)=0 v(n1)={vdd} v(n2)=0 v(n3)={vdd}
.options method=trap rshunt=1e10
.tran 1p $((hold + ramp))p 0 $max_step

.control
set wr_singlescale
set wr_vecnames
run
wrdata ring.dat v(clk_i) i(vctrl)
rusage everything
.endc
.end
EOF
    (cd "$dir" && rm -f ring.dat && ngspice -b deck.sp > log 2>&1) || fail "ngspice exit status $? in $dir"
    check_log "$dir/log"
    [ -s "$dir/ring.dat" ] || fail "$dir wrote no waveform"
    { edges "$dir/ring.dat" 'v(clk_i)' | awk '{ print "e", $1 }'
      awk 'NR > 1 { print "w", $1, $3 }' "$dir/ring.dat"; } |
    awk -v hold="${hold}e-12" -v ramp="${ramp}e-12" '
        $1 == "e" { e[++n] = $2; next }
        { t[++m] = $2; i[m] = $3 }
        function mean(a, b,   s, j, lo, hi) {
            s = 0
            for (j = 2; j <= m; j++) {
                if (t[j] <= a || t[j - 1] >= b) continue
                lo = t[j - 1] < a ? a : t[j - 1]; hi = t[j] > b ? b : t[j]
                s += (hi - lo) * (i[j] + i[j - 1]) / 2
            }
            return s / (b - a)
        }
        END {
            for (k = 1; k <= n && e[k] < 0.4e-9; k++) ;
            first = k
            for (k = first; k <= n && e[k] < hold; k++) ;
            last = k - 1
            for (k = last + 1; k <= n && e[k] < hold + 0.1e-9; k++) ;
            start = k
            stop = n
            if (last - first < 6 || stop - start < 3) exit 1
            f = (last - first) / (e[last] - e[first])
            c = -(mean(e[start], e[stop]) - mean(e[first], e[last])) / (0.03 / ramp)
            printf "%.6f %.4g\n", f / 1e9, c
        }' || fail "ring point band $band vctrl $vctrl has too few edges"
}

# ring_points BAND "VCTRLS"   prints "vctrl f_ghz cload_f", points side by side
ring_points() {
    local band=$1 vctrl running=0 status=0
    for vctrl in $2; do
        ( ring_point "$band" "$vctrl" "ring/b${band}_v$vctrl" > "ring/b${band}_v$vctrl.result" &&
          progress "ring point band $band vctrl $vctrl: $(cat "ring/b${band}_v$vctrl.result")" ) &
        running=$((running + 1))
        if [ "$running" -ge "$jobs" ]; then wait -n || status=1; running=$((running - 1)); fi
    done
    while [ "$running" -gt 0 ]; do wait -n || status=1; running=$((running - 1)); done
    [ "$status" -eq 0 ] || fail "ring points of band $band failed"
    for vctrl in $2; do echo "$vctrl $(cat "ring/b${band}_v$vctrl.result")"; done
}

mkdir -p ring

# ---- band --------------------------------------------------------------------
# Binary search at mid control, as the calibration does, then the neighbour
# across the target is tried and the nearer band kept.
declare -A fmid
band=0
for bit in 8 4 2 1; do
    try=$((band + bit))
    fmid[$try]=$(ring_points "$try" "$vmid" | awk '{ print $2 }') || exit 1
    if awk -v f="${fmid[$try]}" -v t="$target_ghz" 'BEGIN { exit !(f >= t) }'; then
        band=$try
    fi
done
if [ -z "${fmid[$band]:-}" ]; then
    fmid[$band]=$(ring_points "$band" "$vmid" | awk '{ print $2 }') || exit 1
fi
if [ "$band" -lt 15 ]; then
    next=$((band + 1))
    if [ -z "${fmid[$next]:-}" ]; then
        fmid[$next]=$(ring_points "$next" "$vmid" | awk '{ print $2 }') || exit 1
    fi
    if awk -v a="${fmid[$band]}" -v b="${fmid[$next]}" -v t="$target_ghz" \
        'BEGIN { da = a - t; db = b - t; exit !((db < 0 ? -db : db) < (da < 0 ? -da : da)) }'; then
        band=$next
    fi
fi

# ---- fit ----------------------------------------------------------------------
# A quartic through five points across the window gives f(vctrl) about mid,
# exactly at every point. Its local slope at the lock voltage is the fitted
# ring's gain there. The trim follows the calibration, from the two-point
# secant over the middle half.
others=$(echo "$fit_vctrls" | awk -v m="$vmid" '{ for (k = 1; k <= NF; k++) if ($k != m) printf "%s ", $k }')
ring_points "$band" "$others" > fit_points.txt || exit 1
echo "$vmid ${fmid[$band]} $(awk '{ print $2 }' "ring/b${band}_v$vmid.result")" >> fit_points.txt
sort -n fit_points.txt -o fit_points.txt

# fit_ring SHIFT_HZ   prints the coefficients, lock voltage, local slope and load
fit_ring() {
    awk -v shift="$1" -v v0="$vmid" -v t="$target_ghz" -v lo="$vlow" -v hi="$vhigh" '
    function f(x) { return p[0] + p[1] * x + p[2] * x ^ 2 + p[3] * x ^ 3 + p[4] * x ^ 4 - t * 1e9 }
    { x[NR] = $1 - v0; y[NR] = $2 * 1e9 + shift; c[NR] = $3 }
    END {
        n = NR
        if (n != 5) { print "nan"; exit }
        for (r = 0; r < n; r++) {
            for (s = 0; s < n; s++) a[r, s] = x[r + 1] ^ s
            b[r] = y[r + 1]
        }
        for (q = 0; q < n; q++)
            for (r = q + 1; r < n; r++) {
                m = a[r, q] / a[q, q]
                for (s = q; s < n; s++) a[r, s] -= m * a[q, s]
                b[r] -= m * b[q]
            }
        for (r = n - 1; r >= 0; r--) {
            s = b[r]; for (k = r + 1; k < n; k++) s -= a[r, k] * p[k]
            p[r] = s / a[r, r]
        }
        # lock voltage by bisection inside the window
        xl = lo - v0; xh = hi - v0; fl = f(xl)
        if (fl * f(xh) > 0) { print "nan"; exit }
        for (k = 0; k < 60; k++) {
            xm = (xl + xh) / 2
            if (f(xm) * fl > 0) { xl = xm; fl = f(xm) } else xh = xm
        }
        xm = (xl + xh) / 2
        g = p[1] + 2 * p[2] * xm + 3 * p[3] * xm ^ 2 + 4 * p[4] * xm ^ 3
        # load on vctrl, interpolated between the nearest points
        for (k = 1; k < n - 1 && x[k + 1] < xm; k++) ;
        w = (xm - x[k]) / (x[k + 1] - x[k]); if (w < 0) w = 0; if (w > 1) w = 1
        printf "%.9g %.9g %.9g %.9g %.9g %.6f %.6g %.4g\n", p[0], p[1], p[2], p[3], p[4], xm + v0, g, c[k] + w * (c[k + 1] - c[k])
    }' fit_points.txt
}

read -r fit_a0 fit_a1 fit_a2 fit_a3 fit_a4 v_lock slope cload < <(fit_ring 0)
[ -n "${v_lock:-}" ] && [ "$v_lock" != nan ] || fail "target $target_ghz GHz is outside band $band's window"
flow=$(awk -v v="$vlow" '$1 == v { print $2 }' fit_points.txt)
fhigh=$(awk -v v="$vhigh" '$1 == v { print $2 }' fit_points.txt)
read -r kvco trim < <(awk -v lo="$flow" -v hi="$fhigh" -v dv="$(awk -v a="$vlow" -v b="$vhigh" 'BEGIN { print b - a }')" \
    -v g="$gain_target" -v n="$ratio" -v u="$unit_current" 'BEGIN {
        k = (hi - lo) * 1e9 / dv
        if (k <= 0) { print "nan -1"; exit }
        t = int(g * n / k / u - 4 + 0.5)
        if (t < 0) t = 0
        if (t > 15) t = 15
        printf "%.6g %d\n", k, t
    }')
[ "$trim" -ge 0 ] || fail "ring gain in band $band is not positive ($flow to $fhigh GHz)"
progress "band $band, trim $trim, lock at $v_lock V, slope $(awk -v g="$slope" 'BEGIN { printf "%.4g", g / 1e9 }') GHz/V"

# ---- transistor decks --------------------------------------------------------
# whole_deck NAME VSTART PUMP STOP REFERENCE VECTORS [CHUNK [MARK]]
# The whole transistor loop. A run longer than CHUNK ns writes its waveform
# every CHUNK ns, so a run cut short still leaves its record, and MARK (ns)
# writes NAME_mark.txt on the way.
whole_deck() {
    local name=$1 vstart=$2 pump=$3 stop=$4 reference=$5 vectors=$6 chunk=${7:-0} mark=${8:-0} t
    {
        echo "Whole loop at N = $ratio, band $band, trim $trim"
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        bits "$band" band
        bits "$trim" trim
        bits $((ratio - 16)) ratio
        echo ".param pump=$pump vstart=$vstart"
        echo "$reference"
        echo ".include \"$dut\""
        # The PFD's dynamic nodes leave the operating point singular at ff
        # without the shunts, which hold a 1 fF node for about 10 us.
        echo ".options method=trap rshunt=1e10"
        echo ".tran 1p ${stop}n 0 $max_step"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "save $vectors"
        if [ "$mark" -gt 0 ]; then
            echo "stop when time > ${mark}n"
            echo "run"
            echo "wrdata ${name}_mark.txt $vectors"
            echo "delete all"
            echo "resume"
        elif [ "$chunk" -gt 0 ]; then
            for ((t = chunk; t < stop; t += chunk)); do
                echo "stop when time > ${t}n"
                [ "$t" -eq "$chunk" ] && echo "run" || echo "resume"
                echo "wrdata ${name}_$t.txt $vectors"
                echo "delete all"
            done
            echo "resume"
        else
            echo "run"
        fi
        echo "wrdata $name.txt $vectors"
        echo "rusage everything"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}

# fitted_deck NAME VSTART FIRST_DIV PHI0 STOP REFERENCE
fitted_deck() {
    local name=$1 vstart=$2 stop=$5 reference=$6
    cat > "$name.sp" <<EOF
Fitted loop at N = $ratio, band $band, trim $trim
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ring_div"
$(bits "$trim" trim)
.param ratio=$ratio vstart=$vstart phi0=$4
.param fit_a0=$fit_a0 fit_a1=$fit_a1 fit_a2=$fit_a2 fit_a3=$fit_a3 fit_a4=$fit_a4 fit_v0=$vmid
.param fit_delay=${div_delay}p fit_cload=$cload
$reference
.include "$fitted"
* One INVx4 input on each logic input cell, as in the whole loop's deck. An open
* output stopped run 1 at ff on a timestep error at a reference edge.
Cll_ref  log_ref  0  {2.3f*cscale}
Cll_div  log_div  0  {2.3f*cscale}
.options method=trap rshunt=1e10
.tran 1p ${stop}n 0 $max_step
.control
set wr_singlescale
set wr_vecnames
save v(clk_ref) v(clk_div) v(vctrl) v(xlf.zero)
run
wrdata $name.txt v(clk_ref) v(clk_div) v(vctrl) v(xlf.zero)
rusage everything
.endc
.end
EOF
}

# phi0 VSTART FIRST_DIV_PS   phase offset that puts the fitted DIV's first edge there
# Until the first reference edge the pump is idle, so vctrl holds its start
# and the excess phase grows at f(VSTART) - N*fref.
phi0() {
    awk -v v="$1" -v td="$2" -v v0="$vmid" -v d="$div_delay" -v n="$ratio" \
        -v a0="$fit_a0" -v a1="$fit_a1" -v a2="$fit_a2" -v a3="$fit_a3" -v a4="$fit_a4" 'BEGIN {
        x = v - v0
        df = a0 + a1 * x + a2 * x ^ 2 + a3 * x ^ 3 + a4 * x ^ 4 - n * 250e6
        printf "%.9g\n", -n * 250e6 * (td - d) * 1e-12 - df * td * 1e-12
    }'
}

run_deck() {
    local name=$1
    rm -f "$name.txt" "$name"_*.txt
    ngspice -b "$name.sp" > "$name.log" 2>&1 || fail "ngspice exit status $? on $name (see $name.log)"
    check_log "$name.log"
    [ -s "$name.txt" ] || fail "$name wrote no waveform"
    progress "$name done, $(cpu_seconds "$name.log") CPU-s"
}

# ---- calibration run ---------------------------------------------------------
# The whole loop with its pump off runs at the fitted lock voltage. vctrl dips
# by about 25 mV as the ring starts, since the varactors take charge, and
# recovers through R3 in about 2 ns. The ring's frequency from 4 to 9 ns at the
# mean vctrl there shifts the fit, so that the fitted ring passes through the
# transistor ring inside the loop, and gives the divider's delay.
quiet_ref='Vref ref_src 0 0'
v_fit=$v_lock
whole_deck calibrate "$v_fit" 0 9 "$quiet_ref" "v(clk_i) v(clk_div) v(xdut.vctrl)"
run_deck calibrate
read -r f_loop v_loop < <(
    { edges calibrate.txt 'v(clk_i)' | awk '{ print "e", $1 }'
      awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(xdut.vctrl)") c = i; next } { print "w", $1, $c }' calibrate.txt; } |
    awk '$1 == "e" && $2 > 4e-9 { e[++n] = $2 } $1 == "w" && $2 > 4e-9 { if (m++) { s += ($2 - t) * (v + $3) / 2; d += $2 - t } t = $2; v = $3 }
         END { if (n < 10 || d <= 0) exit 1; printf "%.9g %.6f\n", (n - 1) / (e[n] - e[1]), s / d }') ||
    fail "too few ring edges in the calibration run"
shift_hz=$(awk -v f="$f_loop" -v v="$v_loop" -v v0="$vmid" -v a0="$fit_a0" -v a1="$fit_a1" -v a2="$fit_a2" -v a3="$fit_a3" -v a4="$fit_a4" \
    'BEGIN { x = v - v0; printf "%.6g\n", f - (a0 + x * (a1 + x * (a2 + x * (a3 + x * a4)))) }')
read -r fit_a0 fit_a1 fit_a2 fit_a3 fit_a4 v_lock slope cload < <(fit_ring "$shift_hz")
[ -n "${v_lock:-}" ] && [ "$v_lock" != nan ] || fail "target $target_ghz GHz is outside band $band's window after the calibration"
div_delay=$({ edges calibrate.txt 'v(clk_div)' | awk '{ print "d", $1 }'; edges calibrate.txt 'v(clk_i)' | awk '{ print "i", $1 }'; } |
    sort -k2,2g | awk '$2 > 4e-9 && $1 == "i" { t = $2 } $2 > 4e-9 && $1 == "d" && t != "" { printf "%.3f\n", ($2 - t) * 1e12; exit }')
[ -n "$div_delay" ] || fail "no divider edge after a ring edge in the calibration run"
progress "calibration: ring at $(awk -v f="$f_loop" 'BEGIN { printf "%.5g", f / 1e9 }') GHz at $v_loop V, fit shifted by $(awk -v s="$shift_hz" 'BEGIN { printf "%.3g", s / 1e6 }') MHz, lock at $v_lock V"

# ---- run 2 pre-run -----------------------------------------------------------
# The reference is held low, so the divider edges are those of run 2 up to its
# first reference edge, which is then put on the first one. DIV-REF then
# starts at minus the reference buffer's delay (about 23 ps at tt).
whole_deck prerun "$v_lock" 0 5 "$quiet_ref" "v(clk_i) v(clk_div)"
run_deck prerun
div_first=$(edges prerun.txt 'v(clk_div)' | awk '$1 > 0.2e-9 { printf "%.3f\n", $1 * 1e12; exit }')
[ -n "$div_first" ] || fail "no divider edge in the pre-run"

# ---- full run ----------------------------------------------------------------
# The whole transistor loop from the preset vctrl with DIV 200 ps early, as
# run 1. It is the longest run, so it starts first and runs beside the others.
if [ "$full" -eq 1 ]; then
    whole_deck full_prerun "$vmid" 0 5 "$quiet_ref" "v(clk_i) v(clk_div)"
    run_deck full_prerun
    full_div=$(edges full_prerun.txt 'v(clk_div)' | awk '$1 > 0.2e-9 { printf "%.3f\n", $1 * 1e12; exit }')
    [ -n "$full_div" ] || fail "no divider edge in the full pre-run"
    full_cycles=$(awk -v t="${full_stop%n}" 'BEGIN { printf "%d", t / 4 }')
    whole_deck full "$vmid" 1 "${full_stop%n}" \
        "$(reference_pwl "$(awk -v d="$full_div" -v e="$phase_error" 'BEGIN { print d + e }')" "$full_cycles" 0 0)" \
        "v(clk_ref) v(clk_div) v(xdut.vctrl) v(xdut.xlf.zero) v(clk_i) i(vdd)" 50
    run_deck full &
    full_pid=$!
fi

# ---- runs --------------------------------------------------------------------
# Run 2 and the fitted step run share the reference: eleven cycles in lock
# from an edge on the first DIV edge, then nine with every edge 20 ps later.
# The first edge can come within 1 ns of the start, where the lock measure has
# no half period of record before it, so the ten cycles in lock are the last
# ten before the step.
step_at=$((lock_cycles + 2))
count=$((lock_cycles + 1 + step_cycles))
step_stop=$(awk -v f="$div_first" -v n="$count" 'BEGIN { printf "%d", f / 1000 + (n - 1) * 4 + 2 }')
step_mark=$(awk -v f="$div_first" -v n="$step_at" 'BEGIN { printf "%d", int(f / 1000) + (n - 1) * 4 }')
whole_deck whole "$v_lock" 1 "$step_stop" "$(reference_pwl "$div_first" "$count" "$step_at" "$ref_step")" \
    "v(clk_ref) v(clk_div) v(clk_i) v(xdut.vctrl) v(xdut.xlf.zero) i(vdd)" 0 "$step_mark"

# The fitted DIV is low from the start and rises first at 1.2 ns, as the
# transistor divider does. With it high at the operating point, the pump at ss
# pulled vctrl down by 90 mV before the first reference edge.
fitted_first=1200
fitted_deck fitted_step "$v_lock" "$fitted_first" "$(phi0 "$v_lock" "$fitted_first")" \
    "$(awk -v f="$fitted_first" -v n="$count" 'BEGIN { printf "%d", f / 1000 + (n - 1) * 4 + 2 }')" \
    "$(reference_pwl "$fitted_first" "$count" "$step_at" "$ref_step")"

settle_stop=$(awk -v f="$fitted_first" -v e="$phase_error" -v n="$settle_cycles" 'BEGIN { printf "%d", (f + e) / 1000 + (n - 1) * 4 + 2 }')
fitted_deck fitted_settle "$vmid" "$fitted_first" "$(phi0 "$vmid" "$fitted_first")" "$settle_stop" \
    "$(reference_pwl $((fitted_first + phase_error)) "$settle_cycles" 0 0)"

# The whole run is the long one, so it starts first.
if [ "$jobs" -ge 2 ]; then
    run_deck whole &
    whole_pid=$!
    run_deck fitted_settle
    run_deck fitted_step
    wait "$whole_pid" || exit 1
else
    run_deck whole
    run_deck fitted_settle
    run_deck fitted_step
fi

[ "$full" -eq 1 ] && { wait "$full_pid" || exit 1; }

# ---- run 1 figures -----------------------------------------------------------
awk 'NR == 1 { for (i = 1; i <= NF; i++) col[$i] = i; print "time vctrl zero ref div"; next }
     { print $1, $col["v(vctrl)"], $col["v(xlf.zero)"], $col["v(clk_ref)"], $col["v(clk_div)"] }' fitted_settle.txt > loop_wave.txt ||
    fail "cannot write loop_wave.txt"
settle_out=$("$measure" lock fitted_settle.txt --ref 'v(clk_ref)' --div 'v(clk_div)' --level "$level" --period 4n --cycles 10) ||
    fail "lock measure of run 1 failed"
lock_pp=$(echo "$settle_out" | awk '$1 == "lock_pp_ps" { print $3 }')
cycle_errors fitted_settle.txt > run1_errors.txt
settle_ps=$(awk 'NR == 1 { print $2 }' run1_errors.txt)

# ---- run 2 figures -----------------------------------------------------------
# Static phase, spur and power come from the ten cycles in lock, the count
# from every divider period of the run.
[ -s whole_mark.txt ] || fail "run 2 wrote no record of its cycles in lock"
lock_out=$("$measure" lock whole_mark.txt --ref 'v(clk_ref)' --div 'v(clk_div)' --level "$level" --period 4n --cycles "$lock_cycles") ||
    fail "lock measure of run 2 failed"
spur_out=$("$measure" spur whole_mark.txt --signal 'v(clk_i)' --level "$level" --fref 250meg --cycles "$lock_cycles") ||
    fail "spur measure of run 2 failed"
power_out=$("$measure" power whole_mark.txt --current 'i(vdd)' --vdd "$vdd" --period 4n --cycles "$lock_cycles") ||
    fail "power measure of run 2 failed"
{ edges whole.txt 'v(clk_div)' | awk '{ print "d", $1 }'
  edges whole.txt 'v(clk_i)' | awk '{ print "i", $1 }'; } | sort -k2,2g |
awk -v n="$ratio" '
    $1 == "d" { if (started) { periods++; counts = counts " " c; if (c != n) bad++ } started = 1; c = 0; next }
    started { c++ }
    END { printf "periods %d miscounts %d counts%s\n", periods, bad, counts }' > run2_counts.txt
read -r _ periods _ miscounts _ < run2_counts.txt
[ "$periods" -ge $((count - 1)) ] || fail "run 2 has $periods divider periods, fewer than $((count - 1))"

# ---- step comparison ---------------------------------------------------------
# The correction of cycle k after the step is the DIV-REF error's return from
# its value just after the step, so both start at 0 and head for 20 ps.
cycle_errors whole.txt > run2_errors.txt
cycle_errors fitted_step.txt > run1_step_errors.txt
read -r correction_err worst_cycle < <(
    awk 'NR == FNR { e2[$1] = $2; next } $1 in e2 { print $1, e2[$1], $2 }' run2_errors.txt run1_step_errors.txt |
    awk -v at="$step_at" -v s="$ref_step" '
        $1 == at - 1 { e2 = $2; e1 = $3 }
        $1 >= at && e2 != "" {
            c2 = $2 - (e2 - s); c1 = $3 - (e1 - s)
            d = c2 - c1; if (d < 0) d = -d
            m = c1 < 0 ? -c1 : c1
            if (d > worst) { worst = d; cycle = $1 - at + 1 }
            if (m > peak) peak = m
            printf "%d %.3f %.3f\n", $1 - at + 1, c2, c1 > "step_corrections.txt"
            n++
        }
        END { if (n < 5 || peak <= 0) exit 1; printf "%.2f %d\n", 100 * worst / peak, cycle }') ||
    fail "too few cycles after the step to compare"

# ---- full run figures --------------------------------------------------------
if [ "$full" -eq 1 ]; then
    full_lock=$("$measure" lock full.txt --ref 'v(clk_ref)' --div 'v(clk_div)' --level "$level" --period 4n --cycles 10) ||
        fail "lock measure of the full run failed"
    cycle_errors full.txt > full_errors.txt
fi

# ---- report ------------------------------------------------------------------
logs=(ring/*/log calibrate.log prerun.log whole.log fitted_settle.log fitted_step.log)
[ "$full" -eq 1 ] && logs+=(full_prerun.log full.log)
cpu=$(cpu_seconds "${logs[@]}") || fail "no analysis time in the logs"

# run 1, fitted ring and divider around transistor pump and filter
echo "lock_pp_ps = $lock_pp"
echo "run1_start_error_ps = $settle_ps"
echo "run1_cycles = $settle_cycles"
echo "run1_vctrl_final_v = $(tail -n 1 loop_wave.txt | awk '{ print $2 }')"
# run 2, whole transistor loop, the cycles in lock
echo "$lock_out" | awk '$1 == "static_phase_ps" || $1 == "phase_mean_ps" { print "run2_" $0 } $1 == "static_phase_ps" { print }'
echo "$spur_out" | awk '$1 == "spur_dbc" { print } { print "run2_" $0 }'
echo "$power_out"
echo "miscounts = $miscounts"
echo "run2_periods = $periods"
echo "run2_vctrl_final_v = $(awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(xdut.vctrl)") c = i; next } { v = $c } END { print v }' whole.txt)"
# both runs, the 20 ps reference step
echo "correction_err_pct = $correction_err"
echo "correction_worst_cycle = $worst_cycle"
# the fit
echo "band_used = $band"
echo "trim_used = $trim"
echo "kvco_secant_ghz_per_v = $(awk -v k="$kvco" 'BEGIN { printf "%.4g", k / 1e9 }')"
echo "kvco_local_ghz_per_v = $(awk -v k="$slope" 'BEGIN { printf "%.4g", k / 1e9 }')"
echo "vctrl_fit_v = $v_fit"
echo "vctrl_lock_v = $v_lock"
echo "ring_shift_mhz = $(awk -v s="$shift_hz" 'BEGIN { printf "%.4g", s / 1e6 }')"
echo "ring_cload_ff = $(awk -v c="$cload" 'BEGIN { printf "%.4g", c * 1e15 }')"
echo "div_delay_ps = $div_delay"
if [ "$full" -eq 1 ]; then
    echo "$full_lock" | awk '{ print "full_" $0 }'
    echo "full_start_error_ps = $(awk 'NR == 1 { print $2 }' full_errors.txt)"
fi
echo "cpu_s = $cpu"
