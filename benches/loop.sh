#!/usr/bin/env bash
# =============================================================================
# loop.sh    Loop lock, static phase, spur, power and count in two runs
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
phase_error=200              # ps, run 1 and the full run
settle_cycles=${LOOP_SETTLE_CYCLES:-400}    # most cycles of run 1 after release
preroll_cycles=4             # run 2, in lock before its record
lock_cycles=32               # run 2, the windowed cycles of its figures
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
# ring's gain there.
others=$(echo "$fit_vctrls" | awk -v m="$vmid" '{ for (k = 1; k <= NF; k++) if ($k != m) printf "%s ", $k }')
ring_points "$band" "$others" > fit_points.txt || exit 1
echo "$vmid ${fmid[$band]} $(awk '{ print $2 }' "ring/b${band}_v$vmid.result")" >> fit_points.txt
sort -n fit_points.txt -o fit_points.txt

read -r fit_a0 fit_a1 fit_a2 fit_a3 fit_a4 v_lock slope cload f_quarter f_three < <(fit_ring 0)
[ -n "${v_lock:-}" ] && [ "$v_lock" != nan ] || fail "target $target_ghz GHz is outside band $band's window"

# ---- calibration run ---------------------------------------------------------
# Its pump is off, so it runs at trim 0.
trim=0
calibrate_fit

# ---- codes -------------------------------------------------------------------
# The logic's counts, trim and preset code, from the fitted ring after the
# calibration run has shifted it onto the ring inside the whole loop, which is
# the ring that run 1 settles.
codes=$("$measure" codes --f-low "$f_quarter" --f-high "$f_three" --ratio "$ratio") ||
    fail "bobriq-measure codes failed on band $band ($f_quarter and $f_three Hz at 0.25 and 0.75 of vdd)"
code_value() { echo "$codes" | awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }'; }
trim=$(code_value trim) && preset_code=$(code_value preset_code) && in_window=$(code_value in_window) &&
    count_low=$(code_value count_low) && count_high=$(code_value count_high) ||
    fail "bobriq-measure codes printed no trim, preset code or window figure"
if [ "$in_window" != 1 ]; then
    echo "$codes"
    fail "N * fref lies outside band $band's window by the logic's rule (counts $count_low and $count_high at N = $ratio)"
fi
progress "band $band, counts $count_low and $count_high, trim $trim, preset code $preset_code, lock at $v_lock V"

# ---- run 2 pre-run -----------------------------------------------------------
# With the pump off, the divider edges are those of run 2 up to its first
# reference edge, and one reference edge at 1 ns gives the lead of clk_ref
# over the start of the source's edge (the reference buffer's delay and half
# the 20 ps edge). Run 2's first source edge then comes that lead before the
# first DIV edge, so that DIV-REF starts near zero: put on the DIV edge, it
# started at -23 ps at tt and took about 15 cycles to reach its static phase.
whole_deck prerun "$v_lock" 0 5 "$(reference_pwl 1000 1 0 0)" "v(clk_i) v(clk_div) v(clk_ref)"
run_deck prerun
div_first=$(edges prerun.txt 'v(clk_div)' | awk '$1 > 0.2e-9 { printf "%.3f\n", $1 * 1e12; exit }')
[ -n "$div_first" ] || fail "no divider edge in the pre-run"
ref_lead=$(edges prerun.txt 'v(clk_ref)' | awk '$1 > 0.9e-9 { printf "%.3f\n", $1 * 1e12 - 1000; exit }')
[ -n "$ref_lead" ] || fail "no reference edge in the pre-run"
ref_first=$(awk -v d="$div_first" -v l="$ref_lead" 'BEGIN { printf "%.3f", d - l }')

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
# Run 2 meets the first DIV edge with its first reference edge, holds four cycles
# of pre-roll in lock and then the 32 cycles whose window gives its figures.
# Its record ends 1 to 2 ns after the last reference edge, so a window of 32
# reference periods that ends with the record holds the last 32 edges.
count=$((preroll_cycles + lock_cycles + 1))
whole_stop=$(awk -v f="$ref_first" -v n="$count" 'BEGIN { printf "%d", f / 1000 + (n - 1) * 4 + 2 }')
whole_deck whole "$v_lock" 1 "$whole_stop" "$(reference_pwl "$ref_first" "$count" 0 0)" \
    "v(clk_ref) v(clk_div) v(clk_i) v(xdut.vctrl) v(xdut.xlf.zero) i(vdd)"

# The fitted DIV is low from the start and rises first at 1.2 ns, as the
# transistor divider does. With it high at the operating point, the pump at ss
# pulled vctrl down by 90 mV before the first reference edge.
fitted_first=1200

# Run 1 starts from the 0.75 vdd count's preset, with its first reference edge
# 200 ps after the fitted DIV's first, and stops once settled
# (benches/loop/settle.sp).
{
    fit_params
    echo ".param ratio=$ratio trim=$trim preset_code=$preset_code vlock=$v_lock"
    echo ".param first=$((fitted_first + phase_error))p phase_error=${phase_error}p max_cycles=$settle_cycles"
} > settle.param || fail "cannot write settle.param"

# The whole run is the long one, so it starts first.
if [ "$jobs" -ge 2 ]; then
    run_deck whole &
    whole_pid=$!
    run_deck settle "$settle_deck"
    wait "$whole_pid" || exit 1
else
    run_deck whole
    run_deck settle "$settle_deck"
fi

[ "$full" -eq 1 ] && { wait "$full_pid" || exit 1; }

# ---- run 1 figures -----------------------------------------------------------
# lock_pp is taken over the last ten cycles of the record, which ends with the
# cycle at which the deck found the run settled, or with its last cycle.
settle_value() { awk -v name="$1" '$1 == name && $2 == "=" { v = $3; found = 1 } END { if (!found) exit 1; print v }' settle.log; }
if missing=$(settle_value run1_missing_edge); then fail "run 1 has no REF or DIV edge at cycle $missing (see settle.log)"; fi
run1_cycles=$(settle_value run1_cycles) && run1_settled=$(settle_value run1_settled) &&
    run1_change=$(settle_value run1_block_change_ps) && settle_ps=$(settle_value run1_start_ps) &&
    preset_zero=$(settle_value run1_preset_zero_v) && preset_offset=$(settle_value run1_preset_offset_mv) &&
    release_step=$(settle_value run1_release_step_mv) || fail "run 1 printed no cycle count or preset figure (see settle.log)"
[ "$run1_cycles" -ge 10 ] || fail "run 1 ran $run1_cycles cycles, too few for its lock figure"
awk 'NR == 1 { for (i = 1; i <= NF; i++) col[$i] = i; print "time vctrl zero ref div"; next }
     { print $1, $col["v(vctrl)"], $col["v(xlf.zero)"], $col["v(clk_ref)"], $col["v(clk_div)"] }' settle.txt > loop_wave.txt ||
    fail "cannot write loop_wave.txt"
settle_out=$("$measure" lock settle.txt --ref 'v(clk_ref)' --div 'v(clk_div)' --level "$level" --period 4n --cycles 10) ||
    fail "lock measure of run 1 failed"
lock_pp=$(echo "$settle_out" | awk '$1 == "lock_pp_ps" { print $3 }')
cycle_errors settle.txt > run1_errors.txt
if [ "$run1_settled" != 1 ]; then
    progress "run 1 did not settle in $settle_cycles cycles: its last two ten-cycle means differ by $run1_change ps," \
        "and lock_pp_ps is taken over its last ten cycles"
fi

# ---- run 2 figures -----------------------------------------------------------
# Static phase, spur and power come from the last 32 cycles, the count from
# every divider period of the run.
lock_out=$("$measure" lock whole.txt --ref 'v(clk_ref)' --div 'v(clk_div)' --level "$level" --period 4n --cycles "$lock_cycles") ||
    fail "lock measure of run 2 failed"
spur_out=$("$measure" spur whole.txt --signal 'v(clk_i)' --level "$level" --fref 250meg --cycles "$lock_cycles") ||
    fail "spur measure of run 2 failed"
power_out=$("$measure" power whole.txt --current 'i(vdd)' --vdd "$vdd" --period 4n --cycles "$lock_cycles") ||
    fail "power measure of run 2 failed"
{ edges whole.txt 'v(clk_div)' | awk '{ print "d", $1 }'
  edges whole.txt 'v(clk_i)' | awk '{ print "i", $1 }'; } | sort -k2,2g |
awk -v n="$ratio" '
    $1 == "d" { if (started) { periods++; counts = counts " " c; if (c != n) bad++ } started = 1; c = 0; next }
    started { c++ }
    END { printf "periods %d miscounts %d counts%s\n", periods, bad, counts }' > run2_counts.txt
read -r _ periods _ miscounts _ < run2_counts.txt
[ "$periods" -ge $((count - 1)) ] || fail "run 2 has $periods divider periods, fewer than $((count - 1))"

# ---- full run figures --------------------------------------------------------
if [ "$full" -eq 1 ]; then
    full_lock=$("$measure" lock full.txt --ref 'v(clk_ref)' --div 'v(clk_div)' --level "$level" --period 4n --cycles 10) ||
        fail "lock measure of the full run failed"
    cycle_errors full.txt > full_errors.txt
fi

# ---- report ------------------------------------------------------------------
cpu=$(bench_cpu_seconds) || fail "cannot read the CPU time of the bench"

# run 1, fitted ring and divider around transistor pump and filter
echo "lock_pp_ps = $lock_pp"
[ "$run1_settled" = 1 ] && echo "run1_settled_cycle = $run1_cycles"
echo "run1_cycles = $run1_cycles"
echo "run1_settled = $run1_settled"
echo "run1_block_change_ps = $run1_change"
echo "run1_start_error_ps = $settle_ps"
echo "run1_preset_zero_v = $preset_zero"
echo "run1_preset_offset_mv = $preset_offset"
echo "run1_release_step_mv = $release_step"
echo "run1_vctrl_final_v = $(tail -n 1 loop_wave.txt | awk '{ print $2 }')"
# run 2, whole transistor loop, the 32 cycles after its pre-roll
echo "$lock_out" | awk '$1 == "static_phase_ps" || $1 == "phase_mean_ps" { print "run2_" $0 } $1 == "static_phase_ps" { print }'
echo "$spur_out" | awk '$1 == "spur_dbc" { print } { print "run2_" $0 }'
echo "$power_out"
echo "miscounts = $miscounts"
echo "run2_periods = $periods"
echo "run2_ref_lead_ps = $ref_lead"
echo "run2_start_error_ps = $(cycle_errors whole.txt | awk 'NR == 1 { print $2 }')"
echo "run2_vctrl_final_v = $(awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(xdut.vctrl)") c = i; next } { v = $c } END { print v }' whole.txt)"
# the fit
echo "band_used = $band"
echo "trim_used = $trim"
echo "preset_code_used = $preset_code"
echo "count_low = $count_low"
echo "count_high = $count_high"
echo "kvco_secant_ghz_per_v = $(awk -v a="$f_quarter" -v b="$f_three" -v v="$vdd" 'BEGIN { printf "%.4g", (b - a) / (v / 2) / 1e9 }')"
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
