#!/usr/bin/env bash
# =============================================================================
# loop.sh    Loop lock, static phase and step response in two runs
# =============================================================================

set -u -o pipefail

bench_name=loop
source "$(dirname "${BASH_SOURCE[0]}")/common.sh"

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

source "$bench_here/fitted_loop.sh"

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

# ---- calibration run ---------------------------------------------------------
calibrate_fit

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

# The settling run keeps the default trtol, since only its last ten cycles
# are read and with trtol=1 it took 56 % more Newton iterations. It needs
# chgtol=1e-16, because at 1e-15 its lock_pp fell from 0.89 to 0.33 ps.
settle_stop=$(awk -v f="$fitted_first" -v e="$phase_error" -v n="$settle_cycles" 'BEGIN { printf "%d", (f + e) / 1000 + (n - 1) * 4 + 2 }')
fitted_options="chgtol=1e-16" \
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
cpu=$(bench_cpu_seconds) || fail "cannot read the CPU time of the bench"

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
