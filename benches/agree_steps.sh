# =============================================================================
# agree_steps.sh    Model against the fitted loop, phase and ratio steps
# =============================================================================
# Sourced by model.sh in agree mode, once model.char is written.

[ -x "$model" ] || fail "missing $model (the loop model is not built)"

# ---- settings ----------------------------------------------------------------
ratio=$agree_ratio
next_ratio=$((ratio + 1))
target_ghz=$(awk -v n="$ratio" 'BEGIN { printf "%.6g", n * 0.25 }')
kinds=$agree_step
[ "$kinds" = both ] && kinds="phase ratio"
ref_step=20                                  # ps
lock_cycles=11                               # fitted loop, before the step
phase_cycles=${AGREE_PHASE_CYCLES:-45}       # from the step on
ratio_cycles=${AGREE_RATIO_CYCLES:-80}
settle_share=0.1                             # settling band, share of the peak
fitted_first=1200                            # ps, first REF and DIV edge
[[ $phase_cycles =~ ^[0-9]+$ && $ratio_cycles =~ ^[0-9]+$ ]] || fail "AGREE_PHASE_CYCLES and AGREE_RATIO_CYCLES must be counts"

# ---- preset band -------------------------------------------------------------
# The logic's rule on a band's counts at 0.25 and 0.75 of vdd: N * fref must
# lie in its window, and for the ratio step the RATIO write to N + 1 must keep
# the band, which needs the new lock voltage in the middle half. The band
# nearer the middle target is tried first, then the other bands characterised.
# The varactor runs stay at band_mid, as the model bench's do for every band.
read -r quarter three < <(awk -v v="$vdd" 'BEGIN { printf "%.4g %.4g\n", v / 4, 3 * v / 4 }')
band_rule() { awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' <<< "$2"; }

# band_fits BAND   true when the band holds both steps, its codes in band_figures
band_fits() {
    local try=$1 low=${freq[$1 $quarter]:-} high=${freq[$1 $three]:-} codes rule=in_window at=$ratio
    band_figures="band $try, $low and $high GHz at $quarter and $three V"
    [ -n "$low" ] && [ -n "$high" ] || { band_figures="$band_figures: no ring point"; return 1; }
    for at in $ratio $([ "$agree_step" = phase ] || echo "$next_ratio"); do
        [ "$at" = "$ratio" ] && rule=in_window || rule=keeps_band
        codes=$("$measure" codes --f-low "${low}g" --f-high "${high}g" --ratio "$at" 2>&1) ||
            { band_figures="$band_figures: $codes"; return 1; }
        band_figures="$band_figures; N = $at: $(echo "$codes" | awk '$2 == "=" { printf "%s%s %s", sep, $1, $3; sep = ", " }')"
        [ "$(band_rule "$rule" "$codes")" = 1 ] || return 1
    done
}

band=
tried=()
for try in $band_mid $(echo "$bands" | tr ' ' '\n' | grep -vx "$band_mid"); do
    if band_fits "$try"; then band=$try; break; fi
    tried+=("$band_figures")
done
if [ -z "$band" ]; then
    printf '%s\n' "${tried[@]}" >&2
    fail "no characterised band holds $agree_targets GHz by the logic's rule (each band tried is listed above)"
fi
[ "$band" = "$band_mid" ] || echo "agree: band $band is used, since band $band_mid fails the logic's rule (${tried[0]})" >&2

# ---- model -------------------------------------------------------------------
# Both steps come in one run, the RATIO write phase_cycles after the phase
# step. Each step's window keeps its length, because both loops are still
# creeping at the window's end and the settling time is taken against the
# mean of its last five cycles, so a shorter window moves the figure (the
# model's phase settling at ff went from 100 to 48 ns at 40 cycles).
if [ "$agree_step" = both ]; then
    runs=both
    "$model" step model.char both --band "$band" --ratio "$ratio" --phase-cycles "$phase_cycles" --cycles "$ratio_cycles" \
        --trace model_both.txt > model_both.out 2> model_both.err || fail "bobriq-model step both failed: $(tail -n 3 model_both.err)"
else
    runs=$kinds
    cycles=$phase_cycles
    [ "$kinds" = ratio ] && cycles=$ratio_cycles
    "$model" step model.char "$kinds" --band "$band" --ratio "$ratio" --cycles "$cycles" --trace "model_$kinds.txt" \
        > "model_$kinds.out" 2> "model_$kinds.err" || fail "bobriq-model step $kinds failed: $(tail -n 3 "model_$kinds.err")"
fi
model_value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "model_$runs.out"; }
trim=$(model_value step_trim)
model_step=$(model_value step_cycle)
[ -n "$trim" ] && [ -n "$model_step" ] || fail "the model's step run printed no trim or step cycle"
model_ratio_step=$model_step
if [ "$agree_step" = both ]; then
    model_ratio_step=$(model_value ratio_step_cycle)
    [ "$model_ratio_step" = $((model_step + phase_cycles)) ] || fail "the model's RATIO write is not $phase_cycles cycles after the phase step"
    [ "$(model_value phase_lock_lost)" = 0 ] || fail "the model lost lock on the phase step"
elif [ "$agree_step" = phase ]; then
    [ "$(model_value step_lock_lost)" = 0 ] || fail "the model lost lock on the phase step"
fi

# The logic takes the RATIO write at a REF edge and the divider loads the new
# ratio at its next cycle start. The new trim follows some cycles later.
if [ "$agree_step" != phase ]; then
    read -r ratio_cycle trim_cycle next_trim trim_changes < <(awk -v n="$ratio" -v t="$trim" '
        /^#/ { next }
        $5 != n && !r { r = $1 }
        $4 != last && NR > 2 { changes++ }
        $4 != t && !c { c = $1; next_trim = $4 }
        { last = $4 }
        END { print r + 0, c + 0, next_trim + 0, changes + 0 }' "model_$runs.txt")
    [ "$ratio_cycle" -gt 0 ] || fail "the model's ratio register did not change"
    [ "$trim_changes" -le 1 ] || fail "the model changed its trim $trim_changes times after the RATIO write"
    [ "$trim_cycle" -gt 0 ] || next_trim=$trim
    static_ps=$(awk -v s="$model_ratio_step" '!/^#/ && $1 == s - 1 { print $2 }' "model_$runs.txt")
fi

# ---- fitted loop -------------------------------------------------------------
# The fitted ring of the loop bench at the preset band, with the model's trim
# and N, shifted to the ring inside the whole loop by the calibration run.
source "$bench_here/fitted_loop.sh"
: > progress.log
mkdir -p ring
ring_points "$band" "$fit_vctrls" > fit_points.txt || exit 1
read -r fit_a0 fit_a1 fit_a2 fit_a3 fit_a4 v_lock slope cload _ < <(fit_ring 0)
[ -n "${v_lock:-}" ] && [ "$v_lock" != nan ] || fail "$target_ghz GHz is outside band $band's window"
calibrate_fit

# Model cycle k is fitted cycle k + offset, so that both steps fall on the
# same edge after the cycles in lock.
offset=$((lock_cycles + 1 - model_step))
step_at=$((lock_cycles + 1))
ratio_step_at=$((model_ratio_step + offset))
shift_ps=0
[ "$agree_step" = ratio ] || shift_ps=$ref_step
ref_time() { awk -v f="$fitted_first" -v k="$1" -v at="$step_at" -v s="$shift_ps" 'BEGIN { printf "%.3f", f + (k - 1) * 4000 + (k >= at ? s : 0) }'; }

# The ratio changes at the divider cycle start that follows the register
# change, which is one divider delay before that DIV edge. The trim changes
# half a nanosecond before the REF edge that the model's logic changed it on.
count=$((lock_cycles + phase_cycles))
if [ "$agree_step" != phase ]; then
    fit_next_ratio=$next_ratio
    fit_ratio_at=$(awk -v t="$(ref_time $((ratio_cycle + offset + 1)))" -v e="$static_ps" -v d="$div_delay" \
        'BEGIN { printf "%.3fp", t + e - d }')
    if [ "$trim_cycle" -gt 0 ]; then
        fit_next_trim=$next_trim
        fit_trim_at=$(awk -v t="$(ref_time $((trim_cycle + offset)))" 'BEGIN { printf "%.3fp", t - 500 }')
    fi
    count=$((lock_cycles + ratio_cycles))
    [ "$agree_step" = both ] && count=$((lock_cycles + phase_cycles + ratio_cycles))
fi
step_params "$v_lock" "$fitted_first" "$count" "$step_at" "$shift_ps"
unset fit_next_ratio fit_ratio_at fit_next_trim fit_trim_at
run_deck step "$step_deck"

# ---- comparison --------------------------------------------------------------
# paired_errors FILE   "k div-ref" in ps, the k-th REF edge with the k-th DIV edge
paired_errors() {
    { edges "$1" 'v(clk_ref)' | awk '{ print "r", $1 }'
      edges "$1" 'v(clk_div)' | awk '{ print "d", $1 }'; } |
    awk '$1 == "r" { r[++nr] = $2 } $1 == "d" { d[++nd] = $2 }
         END { for (k = 1; k <= nr && k <= nd; k++) printf "%d %.4f\n", k, (d[k] - r[k]) * 1e12 }'
}

# step_figures FILE STEP_EDGE   peak (ps) and settling time (ns) of one trace
# The peak is the largest distance of the error from its value on the first
# edge of the step. The final phase error is the mean of the last five cycles,
# and the loop has settled from the first edge after which every error lies
# within settle_share of the peak of it.
step_figures() {
    awk -v s="$2" -v share="$settle_share" '
        { e[$1] = $2; if ($1 > n) n = $1 }
        END {
            if (!(s in e) || n < s + 10) exit 1
            for (k = s; k <= n; k++) { d = e[k] - e[s]; if (d < 0) d = -d; if (d > peak) peak = d }
            for (k = n - 4; k <= n; k++) final += e[k] / 5
            band = share * peak; last = s - 1
            for (k = s; k <= n; k++) { d = e[k] - final; if (d < 0) d = -d; if (d > band) last = k }
            printf "%.3f %.2f\n", peak, (last + 1 - s) * 4
        }' "$1"
}

# Each step's record ends where the next one starts.
paired_errors step.txt > fitted_all.errors
awk -v o="$offset" '!/^#/ { print $1 + o, $2 }' "model_$runs.txt" > model_all.errors
awk -v lo=-2000 -v hi=2000 '$2 < lo || $2 > hi { exit 1 }' fitted_all.errors ||
    fail "the fitted loop slipped a cycle (see fitted_all.errors)"
for kind in $kinds; do
    from=1 to=1000000 at=$step_at
    if [ "$agree_step" = both ]; then
        if [ "$kind" = phase ]; then to=$((ratio_step_at - 1)); else from=$((ratio_step_at - lock_cycles)) at=$ratio_step_at; fi
    fi
    eval "${kind}_at=\$at"
    for side in model fitted; do
        awk -v a="$from" -v b="$to" '$1 >= a && $1 <= b' "${side}_all.errors" > "${side}_$kind.errors"
    done
    # a plot reads both traces from one file
    awk 'NR == FNR { m[$1] = $2; next } $1 in m { print $1, m[$1], $2 }' "model_$kind.errors" "fitted_$kind.errors" |
        { echo "cycle model_ps fitted_ps"; cat; } > "agree_$kind.dat"
done

for kind in $kinds; do
    for side in model fitted; do
        read -r peak settle < <(step_figures "${side}_$kind.errors" "$(eval echo "\$${kind}_at")") ||
            fail "the $side $kind step has too few cycles after the step"
        eval "${side}_${kind}_peak=\$peak ${side}_${kind}_settle=\$settle"
    done
done

# ---- report ------------------------------------------------------------------
share_pct() { awk -v m="$1" -v t="$2" 'BEGIN { d = m - t; if (d < 0) d = -d; printf "%.2f", (t > 0 ? 100 * d / t : 1e9) }'; }
cpu=$(bench_cpu_seconds) || fail "cannot read the CPU time of the bench"

for kind in $kinds; do
    for figure in peak settle; do
        model_figure=$(eval echo "\$model_${kind}_$figure")
        fitted_figure=$(eval echo "\$fitted_${kind}_$figure")
        echo "${kind}_${figure}_err_pct = $(share_pct "$model_figure" "$fitted_figure")"
    done
done
for kind in $kinds; do
    for side in model fitted; do
        echo "${kind}_peak_${side}_ps = $(eval echo "\$${side}_${kind}_peak")"
        echo "${kind}_settle_${side}_ns = $(eval echo "\$${side}_${kind}_settle")"
    done
done
echo "ratio_used = $ratio"
echo "band_used = $band"
echo "trim_used = $trim"
[ "$agree_step" = phase ] || echo "trim_after_ratio = $next_trim"
echo "vctrl_model_v = $(model_value step_vctrl_v)"
echo "vctrl_fitted_v = $v_lock"
echo "div_delay_ps = $div_delay"
echo "cpu_s = $cpu"
