# =============================================================================
# agree_steps.sh    Model against the fitted loop, phase and ratio steps
# =============================================================================
# Sourced by model.sh in agree mode, once model.char is written.

[ -x "$model" ] || fail "missing $model (the loop model is not built)"

# ---- settings ----------------------------------------------------------------
ratio=$agree_ratio
next_ratio=$((ratio + 1))
target_ghz=$(awk -v n="$ratio" 'BEGIN { printf "%.6g", n * 0.25 }')
next_ghz=$(awk -v n="$next_ratio" 'BEGIN { printf "%.6g", n * 0.25 }')
kinds=$agree_step
[ "$kinds" = both ] && kinds="phase ratio"
ref_step=20                                  # ps
lock_cycles=11                               # before either step
step_at=$((lock_cycles + 1))
phase_cycles=${AGREE_PHASE_CYCLES:-60}       # from the step on
ratio_cycles=${AGREE_RATIO_CYCLES:-110}
least_cycles=60
next_edges=40                                # fitted loop at N + 1, for its static phase
model_cycles=300                             # model, from the step on
tie_edges=12                                 # whole loop and its twin
tie_step=4                                   # the whole loop's step edge
full=${AGREE_FULL:-0}                        # 1: the whole loop through both steps too
[[ $full =~ ^[01]$ ]] || fail "AGREE_FULL must be 0 or 1"
[ "$full" = 0 ] || [ "$agree_step" = both ] || fail "AGREE_FULL=1 needs both steps (AGREE_STEP=both)"
settle_share=0.1                             # settling band, share of the peak
fitted_first=1200                            # ps, first REF edge
[[ $phase_cycles =~ ^[0-9]+$ && $ratio_cycles =~ ^[0-9]+$ ]] || fail "AGREE_PHASE_CYCLES and AGREE_RATIO_CYCLES must be counts"
[ "$phase_cycles" -ge "$least_cycles" ] && [ "$ratio_cycles" -ge "$least_cycles" ] ||
    fail "each step needs at least $least_cycles cycles after it"

# ---- preset band -------------------------------------------------------------
# The logic's rule on a band's counts at 0.25 and 0.75 of vdd: N * fref must
# lie in its window, and for the ratio step the RATIO write to N + 1 must keep
# the band, which needs the new lock voltage in the middle half. The rule is
# applied to the fitted ring after the calibration run, which the model then
# takes, so a band that passes on the characterised points can still fail.
# The bands that pass on those points are tried first, the one nearer the
# middle target ahead.
band_rule() { awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' <<< "$2"; }

# band_holds BAND LOW HIGH   true when the band holds both steps, with the
# frequencies at 0.25 and 0.75 of vdd given; its codes in band_figures
band_holds() {
    local codes rule at
    band_figures="band $1, $2 and $3 at 0.25 and 0.75 of vdd"
    for at in $ratio $([ "$agree_step" = phase ] || echo "$next_ratio"); do
        [ "$at" = "$ratio" ] && rule=in_window || rule=keeps_band
        codes=$("$measure" codes --f-low "$2" --f-high "$3" --ratio "$at" 2>&1) ||
            { band_figures="$band_figures: $codes"; return 1; }
        band_figures="$band_figures; N = $at: $(echo "$codes" | awk '$2 == "=" { printf "%s%s %s", sep, $1, $3; sep = ", " }')"
        [ "$(band_rule "$rule" "$codes")" = 1 ] || return 1
    done
}

read -r quarter three < <(awk -v v="$vdd" 'BEGIN { printf "%.4g %.4g\n", v / 4, 3 * v / 4 }')
first_bands=() later_bands=()
for try in $band_mid $(echo "$bands" | tr ' ' '\n' | grep -vx "$band_mid"); do
    if [ -n "${freq[$try $quarter]:-}" ] && [ -n "${freq[$try $three]:-}" ] &&
        band_holds "$try" "${freq[$try $quarter]}g" "${freq[$try $three]}g"; then
        first_bands+=("$try")
    else
        later_bands+=("$try")
    fi
done

# ---- fitted ring -------------------------------------------------------------
# The loop bench's fitted ring at the band, shifted to the ring inside the
# whole loop by the calibration run. Its pump is off, so it runs at trim 0.
source "$bench_here/fitted_loop.sh"
: > progress.log
mkdir -p ring
band=
tried=()
for try in "${first_bands[@]}" "${later_bands[@]}"; do
    band=$try
    ring_points "$band" "$fit_vctrls" > fit_points.txt || exit 1
    read -r fit_a0 fit_a1 fit_a2 fit_a3 fit_a4 v_lock slope cload _ < <(fit_ring 0)
    if [ -n "${v_lock:-}" ] && [ "$v_lock" != nan ]; then
        trim=0
        calibrate_fit
        band_holds "$band" "$f_quarter" "$f_three" && break
    else
        band_figures="band $band: $target_ghz GHz is outside its window"
    fi
    tried+=("$band_figures")
    band=
done
if [ -z "$band" ]; then
    printf '%s\n' "${tried[@]}" >&2
    fail "no characterised band holds $agree_targets GHz by the logic's rule on its fitted ring (each band tried is listed above)"
fi
[ "${#tried[@]}" -eq 0 ] || echo "agree: band $band is used, since the fitted ring fails the logic's rule on ${tried[*]}" >&2
v_next=$(target_ghz=$next_ghz; fit_ring "$shift_hz" | awk '{ print $6 }')
if [ "$agree_step" != phase ]; then
    [ -n "$v_next" ] && [ "$v_next" != nan ] || fail "$next_ghz GHz is outside band $band's window after the calibration"
fi

# ---- model inputs ------------------------------------------------------------
# The band in use takes the fitted ring's own points, shifted as the fit was,
# with their loads on vctrl, and the divider delay of the calibration run, so
# that the model and the fitted loop lock at one vctrl. write_agree_char PFD
# writes model_agree.char with the PFD lines PFD in place of model.char's.
write_agree_char() {
    awk -v band="$band" -v shift="$shift_hz" -v delay="$div_delay" -v pfd="$1" '
        NR == FNR { vctrl[++n] = $1; f[n] = $2; load[n] = $3; next }
        $1 == "ring" && $2 == band { next }
        pfd != "" && ($1 == "pfd" || $1 == "pfd_point") { next }
        $1 == "div_delay_s" { printf "%-13s %.6g\n", $1, delay * 1e-12; next }
        { print }
        END {
            print "# band " band " from the fitted loop'"'"'s ring points, shifted by " shift " Hz"
            for (k = 1; k <= n; k++) printf "%-13s %d %s %.9g %s\n", "ring", band, vctrl[k], f[k] * 1e9 + shift, load[k]
            if (pfd != "") {
                print "# PFD transfer at the trim and vctrl in use"
                print pfd
            }
        }' fit_points.txt model.char > model_agree.char || fail "cannot write model_agree.char"
}
write_agree_char ""

# model_step NAME KIND CYCLES [OPTION...]   bobriq-model step into model_NAME.*
# model_NAME.errors holds its "cycle error_ps" lines.
model_step() {
    local name=$1 kind=$2 cycles=$3
    shift 3
    "$model" step model_agree.char "$kind" --band "$band" --ratio "$ratio" --lock-cycles "$lock_cycles" \
        --cycles "$cycles" --trace "model_$name.txt" "$@" > "model_$name.out" 2> "model_$name.err" ||
        fail "bobriq-model step $kind failed: $(tail -n 3 "model_$name.err")"
    awk '!/^#/ { print $1, $2 }' "model_$name.txt" > "model_$name.errors"
}
model_value() { awk -v name="$2" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "model_$1.out"; }

# ratio_timing NAME   the model's ratio output cycle, trim change cycle,
# trim after the change and count of trim changes after the RATIO write
ratio_timing() {
    awk -v n="$ratio" -v t="$trim" '
        /^#/ { next }
        $5 != n && !r { r = $1 }
        $4 != last && NR > 2 { changes++ }
        $4 != t && !c { c = $1; next_trim = $4 }
        { last = $4 }
        END { print r + 0, c + 0, next_trim + 0, changes + 0 }' "model_$1.txt"
}

# ---- model state -------------------------------------------------------------
# The model settles on its own first. Its trim, its settled errors at N and
# N + 1 and the cycles at which the logic takes the RATIO write and changes
# the trim set the fitted runs. model_state reads them from its settling on
# model_agree.char.
model_state() {
    state_kind=ratio
    [ "$agree_step" = phase ] && state_kind=none
    model_step state "$state_kind" "$model_cycles"
    trim=$(model_value state step_trim) && model_vctrl=$(model_value state step_vctrl_v) &&
        settled_error=$(model_value state step_settled_error_ps) && model_step_cycle=$(model_value state step_cycle) ||
        fail "the model's state run printed no trim, vctrl, settled error or step cycle"
    [ "$model_step_cycle" = "$step_at" ] || fail "the model's step falls on cycle $model_step_cycle, not $step_at"
    next_trim=$trim
    if [ "$agree_step" != phase ]; then
        read -r ratio_cycle trim_cycle next_trim trim_changes < <(ratio_timing state)
        [ "$ratio_cycle" -gt 0 ] || fail "the model's ratio register did not change"
        [ "$trim_changes" -le 1 ] || fail "the model changed its trim $trim_changes times after the RATIO write"
        [ "$trim_cycle" -gt 0 ] || next_trim=$trim
        awk '!/^#/ { lock = $6 } END { exit lock != 1 }' model_state.txt || fail "the model is not in lock at the end of its ratio run"
        next_error=$("$measure" settled model_state.errors | awk '$1 == "settled_ps" { print $3 }') ||
            fail "the model is not settled at N = $next_ratio after $model_cycles cycles"
    fi
}
model_state
# The PFD and pump transfer is then measured at the model's trims and the
# fitted lock voltages, N and, for the ratio step, N + 1, and the model takes
# those lines alone and settles again. The trims come from the ring's counts,
# so they must not move.
transfer_at=("$trim $v_lock")
[ "$agree_step" = phase ] || [ "$next_trim $v_next" = "$trim $v_lock" ] || transfer_at+=("$next_trim $v_next")
running=0 status=0
for point in "${transfer_at[@]}"; do
    ( pfd_transfer ${point% *} ${point#* } > "pfd_agree_${point% *}_${point#* }.char" ) &
    running=$((running + 1))
    if [ "$running" -ge "$jobs" ]; then wait -n || status=1; running=$((running - 1)); fi
done
while [ "$running" -gt 0 ]; do wait -n || status=1; running=$((running - 1)); done
[ "$status" -eq 0 ] || fail "a PFD transfer at the agree lock failed (see $SIGNOFF_DIR/pfd)"
agree_pfd=$(for point in "${transfer_at[@]}"; do
    awk '{ $1 = sprintf("%-13s", $1); print }' "pfd_agree_${point% *}_${point#* }.char"; done)
first_trims="$trim $next_trim"
write_agree_char "$agree_pfd"
model_state
[ "$trim $next_trim" = "$first_trims" ] ||
    fail "the model's trims moved from $first_trims to $trim $next_trim with the PFD transfer at its lock"
progress "model: band $band, trim $trim, next trim $next_trim, settled at $settled_error ps, vctrl $model_vctrl V"

# ---- runs --------------------------------------------------------------------
# queue_run LABEL DIR DECK STEM   adds a run of DECK in DIR, which writes
# STEM.log and STEM.txt there; run_queue runs them, jobs at a time, in order.
queued=()
queue_run() { queued+=("$1|$2|$3|$4"); }

run_queue() {
    local entry label dir deck stem pid
    local -A running=() status=()
    for entry in "${queued[@]}"; do
        IFS='|' read -r label dir deck stem <<< "$entry"
        ( cd "$dir" && rm -f "$stem.txt" && exec ngspice -b "$deck" > "$stem.log" 2>&1 ) &
        running[$!]=$label
        while [ "${#running[@]}" -ge "$jobs" ]; do
            wait -n -p pid
            status[${running[$pid]}]=$?
            unset "running[$pid]"
        done
    done
    while [ "${#running[@]}" -gt 0 ]; do
        wait -n -p pid
        status[${running[$pid]}]=$?
        unset "running[$pid]"
    done
    for entry in "${queued[@]}"; do
        IFS='|' read -r label dir deck stem <<< "$entry"
        [ "${status[$label]}" = 0 ] || fail "ngspice exit status ${status[$label]} on $label (see $dir/$stem.log)"
        check_log "$dir/$stem.log"
        [ -s "$dir/$stem.txt" ] || fail "$label wrote no waveform"
        progress "$label done, $(analysis_seconds "$dir/$stem.log") s of analysis"
    done
    queued=()
}

# fitted_run LABEL DIR [NAME=VALUE...]   DIR/step.param for the fitted step
# deck and its run queued. Unless given, the run starts at the lock voltage
# with DIV on REF and holds N, the trim and the reference.
fitted_run() {
    local label=$1 dir=$2 setting
    local -A p=([vstart]=$v_lock [start_ps]=0 [edges]=0 [step_at]=$step_at [step_ps]=0 [ratio]=$ratio
                [next_ratio]=$ratio [ratio_at]=1 [trim]=$trim [next_trim]=$trim [trim_at]=1)
    shift 2
    for setting; do
        [ -n "${p[${setting%%=*}]+set}" ] || fail "fitted_run: unknown setting $setting"
        p[${setting%%=*}]=${setting#*=}
    done
    mkdir -p "$dir" && write_spiceinit "$dir" && write_corner_include "$dir"
    {
        fit_params
        echo ".param ratio=${p[ratio]} next_ratio=${p[next_ratio]} ratio_at=${p[ratio_at]}"
        echo ".param trim=${p[trim]} next_trim=${p[next_trim]} trim_at=${p[trim_at]}"
        echo ".param vstart=${p[vstart]} first=${fitted_first}p edges=${p[edges]} step_at=${p[step_at]} step_ps=${p[step_ps]}p"
        echo ".param start_ps=${p[start_ps]}p"
    } > "$dir/step.param" || fail "cannot write $dir/step.param"
    queue_run "$label" "$dir" "$step_deck" step
}

# run_errors DIR STEM   "cycle error_ps" of a run into DIR/STEM.errors
run_errors() {
    "$measure" errors "$1/$2.txt" --ref 'v(clk_ref)' --div 'v(clk_div)' --level "$level" --period 4n \
        > "$1/$2.errors" || fail "the REF and DIV edges of $1/$2.txt do not pair one to one (see $1/$2.txt)"
}

# ---- start -------------------------------------------------------------------
# Every fitted run starts at the fitted lock voltage with its first DIV edge
# where the model settled, so that each starts near its own lock and its
# unstepped twin settles within its record. Two edges of the fitted loop
# give the error with DIV on REF, which is the reference buffer's delay less
# that of the fitted divider's output. The whole loop's pre-run finds its
# first DIV edge, on which the tie's reference is then placed.
tie=0
[ "$agree_step" = ratio ] || tie=1
fitted_run start start edges=2 step_at=2
[ "$tie" = 1 ] && whole_deck tie_prerun "$v_lock" 0 5 "$quiet_ref" "v(clk_i) v(clk_div)" &&
    queue_run tie_prerun . tie_prerun.sp tie_prerun
run_queue
run_errors start step
read -r _ base_error < <(awk '!/^#/ { print; exit }' start/step.errors)
[ -n "$base_error" ] || fail "the fitted start run has no first cycle"
start_ps=$(awk -v s="$settled_error" -v b="$base_error" 'BEGIN { printf "%.3f", s - b }')

# ---- fitted loop and tie -----------------------------------------------------
# The twin holds N, the trim and the reference over the longest record. The
# phase step moves every REF edge from step_at on by 20 ps. The ratio run
# changes N at the divider cycle start that follows the model's register
# change, one divider delay before that DIV edge, and the trim half a
# nanosecond before the REF edge that the model's logic changed it on. The
# run at N + 1 starts at the fitted lock voltage there, where the model
# settled, and gives the fitted loop's static phase after the ratio step.
twin_edges=$((lock_cycles + phase_cycles))
[ "$agree_step" = phase ] || twin_edges=$((lock_cycles + ratio_cycles))
ref_time() { awk -v f="$fitted_first" -v k="$1" 'BEGIN { printf "%.3f", f + (k - 1) * 4000 }'; }

if [ "$tie" = 1 ]; then
    div_first=$(edges tie_prerun.txt 'v(clk_div)' | awk '$1 > 0.2e-9 { printf "%.3f\n", $1 * 1e12; exit }')
    [ -n "$div_first" ] || fail "no divider edge in the tie's pre-run"
    tie_first=$(awk -v d="$div_first" -v s="$start_ps" 'BEGIN { printf "%.3f", d - s }')
    tie_stop=$(awk -v f="$tie_first" -v n="$tie_edges" 'BEGIN { printf "%d", f / 1000 + (n - 1) * 4 + 2 }')
    # The whole loop takes its step on the fourth edge and runs nine cycles
    # from it, and its unstepped twin runs beside it, so that its drift from
    # the fitted loop's settled state toward its own static phase does not
    # count as correction. Without the twin, from that start at ss, the whole
    # loop's correction lagged the fitted loop's by 21 percent of its peak at
    # the ninth cycle (failure note "Tie at ss without twins"). Each side's
    # response less its twin is compared from its own step, so the whole loop
    # needs no eleven cycles before its step. AGREE_FULL=1 takes the whole
    # twin's first cycles instead.
    whole_deck tie "$v_lock" 1 "$tie_stop" "$(reference_pwl "$tie_first" "$tie_edges" "$tie_step" "$ref_step")" \
        "v(clk_ref) v(clk_div) v(clk_i)"
    tie_twin=tie_twin
    [ "$full" = 1 ] && tie_twin=full_twin
    [ "$full" = 1 ] || whole_deck tie_twin "$v_lock" 1 "$tie_stop" "$(reference_pwl "$tie_first" "$tie_edges" "$tie_step" 0)" \
        "v(clk_ref) v(clk_div) v(clk_i)"
fi

# ---- whole transistor steps (AGREE_FULL=1) -------------------------------------
# The whole loop from the tie's start, an unstepped twin as long as the ratio
# record, the 20 ps phase step and the RATIO write, each response less the
# twin. The logic's output flops change the ratio bits, and the trim bits when
# the model changed its trim, 100 ps after the start of the reference edge on
# which the model's logic changed them: clk_ref crosses mid-supply about 23 ps
# after that start at tt, and the flop's clock-to-output takes the rest. At
# 30 ps, 7 ps after clk_ref, the ratio run stopped on "timestep too small" at
# the next falling REF edge at every corner (failure note "Whole ratio step
# stops on a timestep at the REF fall"). These runs are the longest, so they
# go first.
if [ "$full" = 1 ]; then
    full_stop() { awk -v f="$tie_first" -v n="$1" 'BEGIN { printf "%d", f / 1000 + (n - 1) * 4 + 2 }'; }
    flop_time() { awk -v f="$tie_first" -v k="$1" 'BEGIN { printf "%.3fp", f + (k - 1) * 4000 + 100 }'; }
    full_vectors="v(clk_ref) v(clk_div) v(clk_i) v(xdut.vctrl)"
    whole_deck full_twin "$v_lock" 1 "$(full_stop "$twin_edges")" \
        "$(reference_pwl "$tie_first" "$twin_edges" "$step_at" 0)" "$full_vectors"
    (
        whole_next_ratio=$next_ratio whole_ratio_at=$(flop_time "$ratio_cycle")
        [ "$trim_cycle" -gt 0 ] && whole_next_trim=$next_trim whole_trim_at=$(flop_time "$trim_cycle")
        whole_deck full_ratio "$v_lock" 1 "$(full_stop $((lock_cycles + ratio_cycles)))" \
            "$(reference_pwl "$tie_first" $((lock_cycles + ratio_cycles)) "$step_at" 0)" "$full_vectors"
    )
    whole_deck full_phase "$v_lock" 1 "$(full_stop $((lock_cycles + phase_cycles)))" \
        "$(reference_pwl "$tie_first" $((lock_cycles + phase_cycles)) "$step_at" "$ref_step")" "$full_vectors"
    for name in twin ratio phase; do queue_run "full_$name" . "full_$name.sp" "full_$name"; done
fi
[ "$tie" = 1 ] && queue_run tie . tie.sp tie
[ "$tie" = 1 ] && [ "$full" = 0 ] && queue_run tie_twin . tie_twin.sp tie_twin
fitted_run twin twin "start_ps=$start_ps" "edges=$twin_edges"
if [ "$agree_step" != phase ]; then
    ratio_at=$(awk -v t="$(ref_time $((ratio_cycle + 1)))" -v e="$settled_error" -v d="$div_delay" \
        'BEGIN { printf "%.3fp", t + e - d }')
    trim_at=1
    [ "$trim_cycle" -gt 0 ] && trim_at=$(awk -v t="$(ref_time "$trim_cycle")" 'BEGIN { printf "%.3fp", t - 500 }')
    fitted_run ratio ratio "start_ps=$start_ps" "edges=$((lock_cycles + ratio_cycles))" \
        "next_ratio=$next_ratio" "ratio_at=$ratio_at" "next_trim=$next_trim" "trim_at=$trim_at"
    fitted_run next next "vstart=$v_next" "start_ps=$(awk -v s="$next_error" -v b="$base_error" 'BEGIN { printf "%.3f", s - b }')" \
        "edges=$next_edges" "ratio=$next_ratio" "next_ratio=$next_ratio" "trim=$next_trim" "next_trim=$next_trim"
fi
[ "$agree_step" = ratio ] || fitted_run phase . "start_ps=$start_ps" "edges=$((lock_cycles + phase_cycles))" "step_ps=$ref_step"
run_queue

run_errors twin step
[ "$agree_step" = phase ] || { run_errors ratio step; run_errors next step; }
[ "$agree_step" = ratio ] || run_errors . step
read -r _ start_error < <(awk '!/^#/ { print; exit }' twin/step.errors)

# ---- model from the same start -----------------------------------------------
# Each model run sets its filter to the fitted lock voltage and its first
# error to the fitted twin's, after settling on its own.
start=(--vctrl "$v_lock" --phase-ps "$start_error")
model_step twin none "$model_cycles" "${start[@]}"
for kind in $kinds; do model_step "$kind" "$kind" "$model_cycles" "${start[@]}"; done
if [ "$agree_step" != phase ]; then
    [ "$(ratio_timing ratio)" = "$ratio_cycle $trim_cycle $next_trim $trim_changes" ] ||
        fail "the model took the RATIO write or changed its trim on other cycles from the fitted loop's start"
fi
# The logic drops lock on the ratio step and regains it.
for name in twin $([ "$agree_step" = ratio ] || echo phase); do
    [ "$(model_value "$name" step_lock_lost)" = 0 ] || fail "the model lost lock in its $name run"
done
if [ "$agree_step" != phase ]; then
    awk '!/^#/ { lock = $6 } END { exit lock != 1 }' model_ratio.txt || fail "the model is not in lock at the end of its ratio run"
fi
model_start=$(awk '!/^#/ { printf "%.3f", $2; exit }' model_twin.txt)

# ---- figures -----------------------------------------------------------------
# settle_figures SIDE KIND FINAL...   peak (ps), settling (ns) and final value
# (ps) of one isolated response into SIDE_KIND_peak, _settle and _final, and
# the response into SIDE_KIND.response
settle_figures() {
    local side=$1 kind=$2 run twin peak settle final
    shift 2
    if [ "$side" = model ]; then
        run=model_$kind.errors twin=model_twin.errors
    elif [ "$kind" = phase ]; then
        run=step.errors twin=twin/step.errors
    else
        run=ratio/step.errors twin=twin/step.errors
    fi
    "$measure" settle "$run" --from "$step_at" --twin "$twin" --share "$settle_share" --period 4n \
        --min-cycles "$least_cycles" --response "${side}_$kind.response" "$@" > "${side}_$kind.settle" ||
        fail "no settling figure for the $side $kind step (see the message above)"
    read -r peak settle final < <(awk '$1 == "peak_ps" { p = $3 } $1 == "settle_ns" { s = $3 } $1 == "final_ps" { f = $3 }
        END { print p, s, f }' "${side}_$kind.settle")
    [ -n "$final" ] || fail "bobriq-measure settle printed no peak, settling time or final value for the $side $kind step"
    eval "${side}_${kind}_peak=\$peak ${side}_${kind}_settle=\$settle ${side}_${kind}_final=\$final"
}

for kind in $kinds; do
    for side in model fitted; do
        if [ "$kind" = phase ]; then
            settle_figures "$side" "$kind" --final 0
        elif [ "$side" = model ]; then
            settle_figures "$side" "$kind" --next model_ratio.errors
        else
            settle_figures "$side" "$kind" --next next/step.errors
        fi
    done

    # a plot reads both responses from one file, over the fitted record
    awk '!/^#/ && NR == FNR { m[$1] = $2; next } !/^#/ && $1 in m { print $1, m[$1], $2 }' \
        "model_$kind.response" "fitted_$kind.response" | { echo "cycle model_ps fitted_ps"; cat; } > "agree_$kind.dat"
done

# static phase of each side's unstepped twin
static_model=$("$measure" settled model_twin.errors) || fail "the model's twin is not settled"
static_fitted=$("$measure" settled twin/step.errors) || fail "the fitted loop's twin is not settled"
static_model_ps=$(awk '$1 == "settled_ps" { print $3 }' <<< "$static_model")
static_fitted_ps=$(awk '$1 == "settled_ps" { print $3 }' <<< "$static_fitted")

# the tie, cycle by cycle from the step
if [ "$tie" = 1 ]; then
    run_errors . tie
    run_errors . "$tie_twin"
    tie_out=$("$measure" correction tie.errors --fitted step.errors --from "$tie_step" --fitted-from "$step_at" \
        --step "$ref_step" --twin "$tie_twin.errors" --fitted-twin twin/step.errors --table tie_corrections.txt) ||
        fail "the tie's correction cannot be compared"
    divide_out=$("$measure" divide tie.txt --in 'v(clk_i)' --out 'v(clk_div)' --level "$level" --ratio "$ratio") ||
        fail "the tie's divider periods cannot be counted"
fi

# the whole transistor steps, each less the whole twin
if [ "$full" = 1 ]; then
    # full_twin.errors was written for the tie, which AGREE_FULL=1 always runs
    for name in ratio phase; do run_errors . "full_$name"; done
    "$measure" settle full_phase.errors --from "$step_at" --twin full_twin.errors --final 0 --share "$settle_share" \
        --period 4n --min-cycles "$least_cycles" --response whole_phase.response > whole_phase.settle ||
        fail "no settling figure for the whole loop's phase step"
    # The whole loop's own final value after the ratio step is not reached in
    # 110 cycles (9.6 ps left at tt against a band of 99 ps), and no whole run
    # at N + 1 is made, so its response is taken against the fitted loop's.
    "$measure" settle full_ratio.errors --from "$step_at" --twin full_twin.errors --final "$fitted_ratio_final" \
        --share "$settle_share" --period 4n --min-cycles "$least_cycles" --response whole_ratio.response > whole_ratio.settle ||
        fail "no settling figure for the whole loop's ratio step"
    for kind in phase ratio; do
        awk 'FILENAME == ARGV[1] { if (!/^#/) w[$1] = $2; next } FNR == 1 { print $0, "whole_ps"; next } $1 in w { print $0, w[$1] }' \
            "whole_$kind.response" "agree_$kind.dat" > "agree_$kind.dat.tmp" && mv "agree_$kind.dat.tmp" "agree_$kind.dat" ||
            fail "cannot add the whole loop's response to agree_$kind.dat"
    done
    full_static=$("$measure" settled full_twin.errors) || full_static=
    full_twin_counts=$("$measure" divide full_twin.txt --in 'v(clk_i)' --out 'v(clk_div)' --level "$level" --ratio "$ratio") &&
        full_phase_counts=$("$measure" divide full_phase.txt --in 'v(clk_i)' --out 'v(clk_div)' --level "$level" --ratio "$ratio") ||
        fail "the whole runs' divider periods cannot be counted"
fi

# ---- state for the whole transistor steps ------------------------------------
{
    echo "# Written by benches/agree_steps.sh: the state of the fitted phase-step run"
    echo "band = $band"
    echo "trim = $trim"
    echo "next_trim = $next_trim"
    echo "ratio = $ratio"
    echo "next_ratio = $next_ratio"
    echo "vctrl_lock_v = $v_lock"
    [ "$agree_step" = phase ] || echo "vctrl_lock_next_v = $v_next"
    echo "div_delay_ps = $div_delay"
    echo "shift_hz = $shift_hz"
    echo "fitted_first_ps = $fitted_first"
    echo "start_ps = $start_ps"
    echo "step_cycle = $step_at"
    if [ "$agree_step" != phase ]; then
        echo "ratio_output_cycle = $((ratio_cycle - step_at))"
        echo "ratio_load_cycle = $((ratio_cycle + 1 - step_at))"
        echo "trim_change_cycle = $([ "$trim_cycle" -gt 0 ] && echo $((trim_cycle - step_at)) || echo none)"
    fi
    echo "fit_a0 = $fit_a0"
    echo "fit_a1 = $fit_a1"
    echo "fit_a2 = $fit_a2"
    echo "fit_a3 = $fit_a3"
    echo "fit_a4 = $fit_a4"
    echo "fit_v0 = $vmid"
    echo "fit_cload_f = $cload"
} > agree_state.txt || fail "cannot write agree_state.txt"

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
        [ "$kind" = phase ] || echo "${kind}_final_${side}_ps = $(eval echo "\$${side}_${kind}_final")"
    done
done
echo "static_phase_model_ps = $static_model_ps"
echo "static_phase_fitted_ps = $static_fitted_ps"
echo "static_phase_diff_ps = $(awk -v a="$static_model_ps" -v b="$static_fitted_ps" 'BEGIN { d = a - b; printf "%.3f", d < 0 ? -d : d }')"
if [ "$tie" = 1 ]; then
    echo "$tie_out" | awk '$1 == "correction_err_pct" || $1 == "correction_worst_cycle"'
    echo "tie_miscounts = $(awk '$1 == "miscounts" { print $3 }' <<< "$divide_out")"
    echo "tie_periods = $(awk '$1 == "out_periods" { print $3 }' <<< "$divide_out")"
fi
if [ "$full" = 1 ]; then
    for kind in phase ratio; do
        awk -v kind="$kind" '$1 == "peak_ps" || $1 == "settle_ns" || $1 == "final_ps" {
            name = $1; sub(/_/, "_whole_", name); print kind "_" name " = " $3 }' "whole_$kind.settle"
    done
    if [ -n "$full_static" ]; then
        echo "static_phase_whole_ps = $(awk '$1 == "settled_ps" { print $3 }' <<< "$full_static")"
    else
        echo "static_phase_whole_settled = 0"
    fi
    echo "whole_miscounts = $(awk '$1 == "miscounts" { s += $3 } END { print s }' <<< "$full_twin_counts
$full_phase_counts")"
    echo "whole_periods = $(awk '$1 == "out_periods" { s += $3 } END { print s }' <<< "$full_twin_counts
$full_phase_counts")"
fi
echo "start_error_fitted_ps = $start_error"
echo "start_error_model_ps = $model_start"
echo "ratio_used = $ratio"
echo "band_used = $band"
echo "trim_used = $trim"
[ "$agree_step" = phase ] || echo "trim_after_ratio = $next_trim"
echo "vctrl_model_v = $model_vctrl"
echo "vctrl_fitted_v = $v_lock"
echo "div_delay_ps = $div_delay"
echo "cpu_s = $cpu"
