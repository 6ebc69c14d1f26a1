#!/usr/bin/env bash
# =============================================================================
# model.sh    Block characterisation at the corner, then the loop model
# =============================================================================

set -u

# model characterises every band that the logic can enter for 4.0 to 5.0 GHz
# and runs the model. agree characterises the preset band, its neighbour and
# band 8, then steps the model and the fitted loop from the same band and trim.
mode=${1:-model}
case $mode in
    model|agree) ;;
    *) echo "usage: model.sh [model|agree]" >&2; exit 2 ;;
esac
bench_name=$mode
source "$(dirname "${BASH_SOURCE[0]}")/common.sh"

model=$bench_root/build/model/bobriq-model

require_env SIGNOFF_CORNER
bench_start
unique_netlist "$SIGNOFF_DIR/cells_once.sp"
rm -f model.char model.char.tmp

# ---- settings ----------------------------------------------------------------
vdd=$SIGNOFF_VDD
corner=$SIGNOFF_CORNER
level=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
vmid=$(awk -v v="$vdd" 'BEGIN { printf "%.4g", v / 2 }')
# The fitted loop's five points at vdd*k/8 and the window ends, which the
# model reads for a band's reach.
vctrls=$(awk -v v="$vdd" 'BEGIN { printf "%.4g", 0.15; for (k = 2; k <= 6; k++) printf " %.4g", v * k / 8; printf " %.4g", v - 0.15 }')
targets="4.0 4.25 4.5 4.75 5.0"
band_target=4.5
# The agree bench's preset band must hold N*fref and, for the ratio step,
# (N + 1)*fref, so its search aims between them. The sign-off run steps both
# from N = 18.
if [ "$mode" = agree ]; then
    agree_ratio=${BOBRIQ_RATIO:-18}
    agree_step=${AGREE_STEP:-both}
    [[ $agree_step =~ ^(phase|ratio|both)$ ]] || fail "AGREE_STEP must be phase, ratio or both"
    [[ $agree_ratio =~ ^(1[6-9]|20)$ ]] || fail "BOBRIQ_RATIO must be 16 to 20"
    [ "$agree_step" = phase ] || [ "$agree_ratio" -lt 20 ] || fail "the ratio step needs N under 20"
    agree_targets=$(awk -v n="$agree_ratio" -v s="$agree_step" 'BEGIN { printf "%.6g", n * 0.25; if (s != "phase") printf " %.6g", (n + 1) * 0.25 }')
    targets=$(echo "$agree_targets" | awk '{ printf "%.6g", ($1 + $NF) / 2 }')
    band_target=$targets
fi
phases_ps="-50 -20 -10 -5 -2 0 2 5 10 20 50"
divider_clock_ghz=4.5
jobs=${MODEL_JOBS:-2}
[[ $jobs =~ ^[1-9]$ ]] || fail "MODEL_JOBS must be 1 to 9"
# MODEL_BANDS=all writes all 16 bands, as make char does for the logic bench,
# whose plants can drive the search to any band.
model_bands=${MODEL_BANDS:-searched}
[[ $model_bands =~ ^(searched|all)$ ]] || fail "MODEL_BANDS must be searched or all"
pump_points=9

# The PFD deck stops on a timestep error at ref_in at ff with a 5 ps step.
case ${SIGNOFF_PROCESS:-tt} in
    ff) pfd_step=2.5p ;;
    *)  pfd_step=5p ;;
esac

# At tt the operating points of the divider and PFD decks fail direct
# iteration and both kinds of gmin stepping before source stepping converges,
# about 2,700 Newton iterations each. Source stepping converges at once at
# every corner, so these decks start there. The pump sweeps converge by gmin
# stepping and never by direct iteration, and source stepping fails on them at
# ff, so they only skip the direct attempt.
source_op="noopiter gminsteps=0"

# ---- runs --------------------------------------------------------------------
# run_batch NAME...   runs NAME.sp, two at a time
run_batch() {
    local name pids=() names=() k
    for name in "$@"; do
        ngspice -b "$name.sp" > "$name.log" 2>&1 &
        pids+=($!)
        names+=("$name")
        if [ "${#pids[@]}" -ge "$jobs" ]; then
            wait "${pids[0]}" || echo "error: ngspice exit status $?" >> "${names[0]}.log"
            pids=("${pids[@]:1}")
            names=("${names[@]:1}")
        fi
    done
    for k in "${!pids[@]}"; do
        wait "${pids[$k]}" || echo "error: ngspice exit status $?" >> "${names[$k]}.log"
    done
}

# run_decks NAME...   runs the decks and stops on any failed log
# As in the ring table, a deck stopped by a timestep error runs once more at
# half the maximum step. A deck whose operating point fails by source stepping
# alone runs once more with the whole sequence. The first log is kept.
run_decks() {
    local name retry=() err
    run_batch "$@"
    for name in "$@"; do
        if grep -q 'source stepping failed' "$name.log" && grep -q "^\.options .*$source_op" "$name.sp"; then
            sed "/^\.options /s/ $source_op//" "$name.sp" > "$name.sp.tmp" && mv "$name.sp.tmp" "$name.sp" ||
                fail "cannot rewrite $name.sp"
        elif grep -q 'Timestep too small' "$name.log"; then
            awk '$1 == ".tran" && NF == 5 && $5 ~ /p$/ { $5 = (substr($5, 1, length($5) - 1) / 2) "p" } { print }' \
                "$name.sp" > "$name.sp.tmp" && mv "$name.sp.tmp" "$name.sp" || fail "cannot rewrite $name.sp"
        else
            continue
        fi
        mv "$name.log" "$name.first.log"
        retry+=("$name")
    done
    [ "${#retry[@]}" -eq 0 ] || run_batch "${retry[@]}"
    for name in "$@"; do
        err=$(log_error "$name.log")
        [ -z "$err" ] || fail "$name: $err (see $SIGNOFF_DIR/$name.log)"
        grep -q 'Total analysis time' "$name.log" || fail "$name ran no analysis (see $name.log)"
    done
}

# ---- waveform measures -------------------------------------------------------
# crossings FILE VECTOR LEVEL rise|fall   interpolated crossing times
crossings() {
    awk -v name="$2" -v level="$3" -v dir="$4" '
        NR == 1 { for (i = 1; i <= NF; i++) if ($i == name) col = i; if (!col) exit 2; next }
        {
            t = $1; v = $col
            if (NR > 2) {
                if (dir == "rise" && prev < level && v >= level) printf "%.9e\n", tp + (level - prev) * (t - tp) / (v - prev)
                if (dir == "fall" && prev > level && v <= level) printf "%.9e\n", tp + (level - prev) * (t - tp) / (v - prev)
            }
            tp = t; prev = v
        }' "$1"
}

# integral FILE VECTOR T0 T1   trapezoidal integral over the accepted time points
integral() {
    awk -v name="$2" -v a="$3" -v b="$4" '
        NR == 1 { for (i = 1; i <= NF; i++) if ($i == name) col = i; if (!col) exit 2; next }
        {
            t = $1; v = $col
            if (NR > 2 && t > a && tp < b) {
                lo = tp < a ? a : tp; hi = t > b ? b : t
                vlo = vp + (v - vp) * (lo - tp) / (t - tp)
                vhi = vp + (v - vp) * (hi - tp) / (t - tp)
                s += (vlo + vhi) / 2 * (hi - lo)
            }
            if (NR == 2) t0 = t
            tp = t; vp = v
        }
        END { if (t0 > a || tp < b) exit 1; printf "%.9e\n", s }' "$1"
}

# deck_head TITLE   title line and the corner's models and cells
deck_head() {
    printf '%s\n.include "%s"\n.include "%s"\n' "$1" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"
}

# bit_level CODE K   the static level of bit K of CODE
bit_level() { if (( ($1 >> $2) & 1 )); then echo "$vdd"; else echo 0; fi; }

# =============================================================================
# Filter
# =============================================================================
write_corner_include .
cp "$bench_here/model/filter.sp" char_filter.sp || fail "cannot copy the filter deck"
run_decks char_filter

filter=$(awk '
    /^@c\.xlf\.c1\[capacitance\] = / { v["c1"] = $3 }
    /^@r\.xlf\.r2\[resistance\] = /  { v["r2"] = $3 }
    /^@c\.xlf\.c2\[capacitance\] = / { v["c2"] = $3 }
    /^@r\.xlf\.r3\[resistance\] = /  { v["r3"] = $3 }
    /^@c\.xlf\.c3\[capacitance\] = / { v["c3"] = $3 }
    END {
        if (length(v) != 5) exit 1
        for (k in v) if (v[k] + 0 <= 0) exit 1
        printf "%.6g %.6g %.6g %.6g %.6g\n", v["c1"], v["r2"], v["c2"], v["r3"], v["c3"]
    }' char_filter.log) || fail "filter values not found in char_filter.log"

# =============================================================================
# Pump
# =============================================================================
cp "$bench_here/model/pump.sp" char_pump.sp || fail "cannot copy the pump deck"
run_decks char_pump

# ngspice gives the source a positive current when the pump drives into it.
pump=$(for trim in $(seq 0 15); do
    for state in up dn; do
        awk -v trim="$trim" -v state="$state" 'NR > 1 && NF == 2 { print trim, state, $1, $2 }' "pump_${trim}_$state.txt"
    done
done | awk -v points="$pump_points" '
    { key = $1 " " sprintf("%.4g", $3); if ($2 == "up") up[key] = $4; else dn[key] = -$4; count[$1 " " $2]++ }
    END {
        for (trim = 0; trim <= 15; trim++) {
            if (count[trim " up"] != points || count[trim " dn"] != points) {
                print "pump sweep at trim " trim " is incomplete" > "/dev/stderr"; exit 1
            }
        }
        for (key in up) {
            if (up[key] <= 0 || dn[key] <= 0) { print "no pump current at " key > "/dev/stderr"; exit 1 }
            printf "pump %s %.6g %.6g\n", key, up[key], dn[key]
        }
    }' | sort -k2,2n -k3,3g) || fail "pump sweep incomplete (see char_pump.log)"

# =============================================================================
# Divider
# =============================================================================
# The tap is driven through 50 Ohm with 20 ps edges at a mid-range clock, and
# the divider runs at N = 16 as in calibration, so that tap8 is fvco/8. clk_div
# carries the PFD and a logic input, clk_tap a logic input. The tap delay is
# taken cell by cell, since the ripple through three cells can outlast one
# input period.
read -r clock_period divider_stop divider_step < <(awk -v f="$divider_clock_ghz" 'BEGIN {
    p = 1e3 / f; printf "%.2fp %.0fp %.2fp\n", p, 100 + 2.2 * 16 * p, p / 50 }')
{
    deck_head "Divider delays from its input edge"
    cat <<EOF

* ---- supplies and clock ------------------------------------------------------
Vdd      vdd      0        {vdd}
Vddl     vddl     0        {vdd}
Vtap     tap_src  0        PULSE(0 {vdd} 100p 20p 20p {$clock_period/2-20p} $clock_period)
Rtap     tap_src  tap      50
Cw17     tap      0        {cwire*cscale}

* ---- divider -----------------------------------------------------------------
Xdivbuf  vdd 0 tap div_in  divbuf
Cw18     div_in   0        {cwire*cscale}
Xdiv     vdd 0 div_in 0 0 0 0 clk_div clk_tap  div

* ---- loads -------------------------------------------------------------------
Xpfd     vdd 0 0 clk_div up upb dn dnb  pfd
Xlog_div 0 vddl clk_div log_div  INVx4_ASAP7_75t_R
Xlog_tap 0 vddl clk_tap log_tap  INVx4_ASAP7_75t_R

* ---- analysis ----------------------------------------------------------------
* The cells start in the state that gives a first output edge 14 input cycles
* in. From any other state the chain divides correctly only from its third
* output period, which the window does not hold.
.ic v(xdiv.x0.ab)={vdd} v(xdiv.x0.mb)={vdd} v(xdiv.x0.xa)=0 v(xdiv.x0.ya)={vdd} v(xdiv.x0.xm)={vdd} v(xdiv.x0.ym)={vdd}
+   v(xdiv.x1.ab)={vdd} v(xdiv.x1.mb)={vdd} v(xdiv.x1.xa)=0 v(xdiv.x1.ya)={vdd} v(xdiv.x1.xm)={vdd} v(xdiv.x1.ym)={vdd}
+   v(xdiv.x2.ab)={vdd} v(xdiv.x2.mb)={vdd} v(xdiv.x2.xa)=0 v(xdiv.x2.ya)={vdd} v(xdiv.x2.xm)={vdd} v(xdiv.x2.ym)={vdd}
+   v(xdiv.x3.ab)={vdd} v(xdiv.x3.mb)={vdd} v(xdiv.x3.xa)=0 v(xdiv.x3.ya)={vdd} v(xdiv.x3.xm)={vdd} v(xdiv.x3.ym)={vdd}
.options method=trap xmu=0.4 rshunt=1e10 $source_op
.tran 1p $divider_stop 0 $divider_step

.control
set wr_singlescale
set wr_vecnames
run
wrdata char_divider.txt v(div_in) v(xdiv.c1) v(xdiv.c2) v(xdiv.c3) v(clk_div) v(clk_tap)
rusage everything
.endc
.end
EOF
} > char_divider.sp
run_decks char_divider

# stage_delay FROM TO   mean delay back to the last FROM edge, over the TO edges after the first
stage_delay() {
    local from to
    from=$(crossings char_divider.txt "$1" "$level" rise) || return 1
    to=$(crossings char_divider.txt "$2" "$level" rise) || return 1
    awk -v from="$from" '
        BEGIN { n = split(from, edge, "\n") }
        NR > 1 {
            last = ""
            for (k = 1; k <= n; k++) if (edge[k] < $1) last = edge[k]
            if (last != "") { sum += $1 - last; count++ }
        }
        END { if (count == 0) exit 1; printf "%.6g\n", sum / count }' <<< "$to"
}
div_delay=$(stage_delay 'v(div_in)' 'v(clk_div)') || fail "no clk_div edge in char_divider.txt"
tap_delay=0
for stage in 'v(div_in) v(xdiv.c1)' 'v(xdiv.c1) v(xdiv.c2)' 'v(xdiv.c2) v(xdiv.c3)' 'v(xdiv.c3) v(clk_tap)'; do
    delay=$(stage_delay $stage) || fail "no edge for the stage $stage in char_divider.txt"
    tap_delay=$(awk -v s="$tap_delay" -v d="$delay" 'BEGIN { printf "%.6g", s + d }')
done

# =============================================================================
# PFD and pump
# =============================================================================
# The reference comes through 50 Ohm and refbuf as in the loop. DIV comes
# through 50 Ohm and a divbuf, whose two stages match the divider's output
# buffer. The pump is at trim 8 into a source at mid vctrl. Phase is taken at
# the PFD inputs, so a short run first measures the two path delays.
pfd_deck() {
    local name=$1 stop=$2 div_wave=$3 measures=${4:-}
    deck_head "PFD and pump charge against phase"
    cat <<EOF

* ---- supplies and clocks -----------------------------------------------------
Vdd      vdd      0        {vdd}
Vddl     vddl     0        {vdd}
Vref     ref_src  0        PULSE(0 {vdd} 1n 20p 20p {2n-20p} 4n)
Rref     ref_src  ref_in   50
Vdiv     div_src  0        $div_wave
Rdiv     div_src  div_in   50

* ---- bias, buffers, detector and pump -----------------------------------------
Xbias    vdd 0 nbias pbias  bias
Xrefbuf  vdd 0 ref_in clk_ref  refbuf
Xdivbuf  vdd 0 div_in clk_div  divbuf
Xpfd     vdd 0 clk_ref clk_div up upb dn dnb  pfd
Xcp      vdd 0 up upb dn dnb vdd 0 0 0 vdd nbias pbias out  cp
Vout     out      0        {vdd/2}

* ---- wire and logic loads -----------------------------------------------------
Cw1      nbias    0        {cwire*cscale}
Cw2      pbias    0        {cwire*cscale}
Cw3      up       0        {cwire*cscale}
Cw4      upb      0        {cwire*cscale}
Cw5      dn       0        {cwire*cscale}
Cw6      dnb      0        {cwire*cscale}
Cw7      out      0        {cwire*cscale}
Xlog_ref 0 vddl clk_ref log_ref  INVx4_ASAP7_75t_R
Xlog_div 0 vddl clk_div log_div  INVx4_ASAP7_75t_R

* ---- analysis ----------------------------------------------------------------
.options method=trap xmu=0.4 rshunt=1e10 $source_op${measures:+ autostop}
${measures}
.tran 1p $stop 0 $pfd_step

.control
set wr_singlescale
set wr_vecnames
run
wrdata $name.txt v(ref_src) v(div_src) v(clk_ref) v(clk_div) v(up) v(dn) i(vout)
rusage everything
quit
.endc
.end
EOF
}

# The delay run stops once both buffered clocks have risen (autostop), since
# only their first edges are read. quit keeps batch ngspice from running the
# analysis a second time for the .meas lines.
pfd_deck char_pfd_delay 5n "PULSE(0 {vdd} 1n 20p 20p {2n-20p} 4n)" \
    ".meas tran ref_stop when v(clk_ref)=$level rise=1
.meas tran div_stop when v(clk_div)=$level rise=1" > char_pfd_delay.sp
run_decks char_pfd_delay
skew=$(for vector in 'v(ref_src)' 'v(clk_ref)' 'v(div_src)' 'v(clk_div)'; do
        crossings char_pfd_delay.txt "$vector" "$level" rise | head -n 1
    done | awk 'NF { t[++n] = $1 } END { if (n != 4) exit 1; printf "%.6g\n", (t[2] - t[1]) - (t[4] - t[3]) }') ||
    fail "no clock edges in char_pfd_delay.txt"

# One reference cycle settles the start, then one cycle per phase.
div_wave=$(awk -v phases="0 $phases_ps" -v skew="$skew" -v v="$vdd" 'BEGIN {
    n = split(phases, list, " ")
    printf "PWL(0 0"
    for (k = 1; k <= n; k++) {
        t = 1e-9 + 4e-9 * (k - 1) + list[k] * 1e-12 + skew
        printf " %.6g 0 %.6g %s %.6g %s %.6g 0", t, t + 20e-12, v, t + 2e-9, v, t + 2.02e-9
    }
    printf ")"
}')
cycles=$(( $(wc -w <<< "$phases_ps") + 1 ))
pfd_deck char_pfd "$((4 * cycles + 1))n" "$div_wave" > char_pfd.sp
run_decks char_pfd

ref_edges=$(crossings char_pfd.txt 'v(clk_ref)' "$level" rise)
div_edges=$(crossings char_pfd.txt 'v(clk_div)' "$level" rise)
[ "$(wc -l <<< "$ref_edges")" -eq "$cycles" ] && [ "$(wc -l <<< "$div_edges")" -eq "$cycles" ] ||
    fail "expected $cycles reference and divider edges in char_pfd.txt"
pfd=$(for ((k = 2; k <= cycles; k++)); do
    start=$(awk -v k="$k" 'BEGIN { printf "%.6g", 4e-9 * (k - 1) + 0.5e-9 }')
    charge=$(integral char_pfd.txt 'i(vout)' "$start" "$(awk -v s="$start" 'BEGIN { printf "%.6g", s + 4e-9 }')") ||
        { echo "no charge for cycle $k" >&2; exit 1; }
    phase=$(awk -v r="$(sed -n "${k}p" <<< "$ref_edges")" -v d="$(sed -n "${k}p" <<< "$div_edges")" 'BEGIN { printf "%.6g", d - r }')
    echo "pfd $phase $charge"
done | sort -k2,2g) || fail "PFD charge not measured (see char_pfd.txt)"

# The reset pulse is the time that UP and DN are both high, in the cycle at
# zero phase.
zero_cycle=$(awk -v phases="0 $phases_ps" 'BEGIN { n = split(phases, list, " "); for (k = 2; k <= n; k++) if (list[k] == 0) { print k; exit } }')
reset=$(zero_start=$(awk -v k="$zero_cycle" 'BEGIN { printf "%.6g", 4e-9 * (k - 1) + 0.5e-9 }')
    for vector in 'v(up)' 'v(dn)'; do
        for dir in rise fall; do
            crossings char_pfd.txt "$vector" "$level" "$dir" | awk -v a="$zero_start" '$1 > a { print; exit }'
        done
    done | awk 'NF { t[++n] = $1 } END {
        if (n != 4) exit 1
        on = t[1] > t[3] ? t[1] : t[3]; off = t[2] < t[4] ? t[2] : t[4]
        if (off <= on) exit 1
        printf "%.6g\n", off - on
    }') || fail "no overlap of UP and DN at zero phase in char_pfd.txt"

# A phase interval is dead when the charge rises by less than half of what the
# trim 8 current at mid vctrl gives over it. The dead zone is the run of dead
# intervals that holds zero phase.
icp_mid=$(awk -v v="$vmid" '$1 == "pump" && $2 == 8 && $3 == v { printf "%.6g", ($4 + $5) / 2 }' <<< "$pump")
[ -n "$icp_mid" ] || fail "no trim 8 pump current at $vmid V"
read -r deadzone gain_min < <(awk -v icp="$icp_mid" '
    { phase[++n] = $2; charge[n] = $3 }
    END {
        gain_min = 1e9
        for (k = 1; k < n; k++) {
            gain[k] = (charge[k + 1] - charge[k]) / (phase[k + 1] - phase[k]) / icp
            dead[k] = gain[k] < 0.5
            if (phase[k] > -10.1e-12 && phase[k + 1] < 10.1e-12 && gain[k] < gain_min) gain_min = gain[k]
        }
        for (k = 1; k < n; k++) if (phase[k] <= 0 && phase[k + 1] >= 0 && dead[k]) { lo = k; hi = k; break }
        if (!lo) { printf "0 %.4g\n", gain_min; exit }
        while (lo > 1 && dead[lo - 1]) lo--
        while (hi < n - 1 && dead[hi + 1]) hi++
        printf "%.4g %.4g\n", (phase[hi + 1] - phase[lo]) * 1e12, gain_min
    }' <<< "$pfd")
[ -n "${gain_min:-}" ] || fail "PFD gain not computed"

# =============================================================================
# Ring
# =============================================================================
# Every ring point and the ring's load on vctrl come from the fitted loop's own
# ring deck (benches/ring/point.sp) at the loop runs' 4 ps step, with the top's
# wire loads, so the model and the fitted loop run the same ring.
source "$bench_here/ring/point.sh"
rm -rf ring
declare -A freq cload

# ring_run "BANDS" "VCTRLS"   runs the points not yet known
ring_run() {
    local pairs=() band vctrl b v f c
    for band in $1; do
        for vctrl in $2; do
            [ -n "${freq[$band $vctrl]:-}" ] || pairs+=("$band:$vctrl")
        done
    done
    [ "${#pairs[@]}" -gt 0 ] || return 0
    ring_pairs "${pairs[*]}" > ring_points.txt
    while read -r b v f c; do
        [ -n "${c:-}" ] || fail "ring point line '$b $v $f' not understood"
        freq[$b $v]=$f
        cload[$b $v]=$c
    done < ring_points.txt
}

# ---- band search -------------------------------------------------------------
# The calibration's binary search at mid window, one search step at a time for
# every target at once. Besides the five targets, the model bench searches for
# targets every 20 MHz over the range and 3 % beyond it. A search count of
# fvco/8 over 32 reference cycles resolves 1.4 to 1.6 %, so the logic can take
# either side of a band that lies within two counts of its target, and the
# cold start's band-move plants scale the ring by up to 10 %.
search_targets=$targets
if [ "$mode" = model ]; then
    search_targets="$targets $(awk -v t="$targets" 'BEGIN {
        n = split(t, list, " ")
        for (k = 0; 0.02 * k <= list[n] * 1.03 - list[1] / 1.03 + 1e-9; k++) printf "%.4g ", list[1] / 1.03 + 0.02 * k }')"
fi
declare -A band_of
for target in $search_targets; do band_of[$target]=0; done
searched=
for bit in 8 4 2 1; do
    tries=$(for target in $search_targets; do echo $((band_of[$target] + bit)); done | sort -n -u | tr '\n' ' ')
    ring_run "$tries" "$vmid"
    searched="$searched $tries"
    for target in $search_targets; do
        try=$((band_of[$target] + bit))
        if awk -v f="${freq[$try $vmid]}" -v t="$target" 'BEGIN { exit !(f >= t) }'; then band_of[$target]=$try; fi
    done
done

# ---- bands written -----------------------------------------------------------
# The logic counts the search's last band and its neighbour across the target,
# keeps the nearer, and may move one band in step 3, so the model can enter any
# band from one below the band found to two above it, besides every band tried.
# The agree bench holds its band, so it writes band 8, which the logic holds
# out of reset, and the two bands around its target.
bands=$(for target in $search_targets; do
    band=${band_of[$target]}
    if [ "$mode" = model ]; then
        for step in -1 0 1 2; do
            [ $((band + step)) -ge 0 ] && [ $((band + step)) -le 15 ] && echo $((band + step))
        done
    elif [ "$target" = "$band_target" ]; then
        echo "$band"
        [ "$band" -lt 15 ] && echo $((band + 1))
    fi
done | sort -n -u | tr '\n' ' ')
if [ "$mode" = model ] && [ "$model_bands" = all ]; then
    bands=$(seq 0 15 | tr '\n' ' ')
    band_origin="every band (MODEL_BANDS=all)"
elif [ "$mode" = model ]; then
    bands=$(echo "$bands $searched" | tr ' ' '\n' | grep -v '^$' | sort -n -u | tr '\n' ' ')
    band_origin="every band that the search at $vmid V tries, and one below to two above each band found"
else
    bands=$(echo "$bands 8" | tr ' ' '\n' | grep -v '^$' | sort -n -u | tr '\n' ' ')
    band_origin="band 8 and the bands around the agree target at $vmid V"
fi
ring_run "$bands" "$vctrls"
ring=$(for band in $bands; do
    for vctrl in $vctrls; do
        awk -v b="$band" -v v="$vctrl" -v f="${freq[$band $vctrl]}" -v c="${cload[$band $vctrl]}" \
            'BEGIN { printf "ring %d %s %.10g %.6g\n", b, v, f * 1e9, c }'
    done
done)
band_list=($bands)

# The band nearer the middle target, which the agree bench presets
band_mid=${band_of[$band_target]}
next=$((band_mid + 1))
if [ "$next" -le 15 ] && awk -v a="${freq[$band_mid $vmid]}" -v b="${freq[$next $vmid]}" -v t="$band_target" \
    'BEGIN { da = a - t; db = b - t; exit !((db < 0 ? -db : db) < (da < 0 ? -da : da)) }'; then
    band_mid=$next
fi

# =============================================================================
# Characterisation file
# =============================================================================
{
    echo "# BOBRIQ block characterisation at corner $corner, written by benches/model.sh"
    echo "# Ring points from benches/ring/point.sp: band, vctrl, frequency and load on vctrl"
    echo "# Bands ${bands% }: $band_origin"
    printf 'corner        %s\n' "$corner"
    printf 'vdd_v         %s\n' "$vdd"
    printf 'fref_hz       250e6\n'
    printf 'filter        %s\n' "$filter"
    awk '{ $1 = sprintf("%-13s", $1); print }' <<< "$ring"
    awk '{ $1 = sprintf("%-13s", $1); print }' <<< "$pump"
    awk '{ $1 = sprintf("%-13s", $1); print }' <<< "$pfd"
    printf 'pfd_reset_s   %s\n' "$reset"
    printf 'div_delay_s   %s\n' "$div_delay"
    printf 'tap_delay_s   %s\n' "$tap_delay"
} > model.char.tmp || fail "cannot write model.char"
mv model.char.tmp model.char

block_figures=$(awk -v dz="$deadzone" -v gain="$gain_min" -v reset="$reset" -v div="$div_delay" -v tap="$tap_delay" \
    -v icp="$icp_mid" -v band="$band_mid" 'BEGIN {
        printf "pfd_deadzone_ps = %s\n", dz
        printf "pfd_gain_min = %s\n", gain
        printf "pfd_reset_ps = %.2f\n", reset * 1e12
        printf "div_delay_ps = %.2f\n", div * 1e12
        printf "tap_delay_ps = %.2f\n", tap * 1e12
        printf "icp_trim8_ua = %.2f\n", icp * 1e6
        printf "band_4g5 = %d\n", band
    }')
ring_figures=$(awk -v count="${#band_list[@]}" -v low="${band_list[0]}" -v high="${band_list[-1]}" \
    -v load="${cload[$band_mid $vmid]}" 'BEGIN {
        printf "char_bands = %d\nchar_band_low = %d\nchar_band_high = %d\n", count, low, high
        printf "char_load_mid_ff = %.2f\n", load * 1e15
    }')

if [ "$mode" = agree ]; then
    source "$bench_here/agree_steps.sh"
    exit 0
fi

# =============================================================================
# Model
# =============================================================================
# The file stays in place when the model fails, for make char.
[ -x "$model" ] || { echo "$block_figures"; fail "missing $model (the loop model is not built)"; }

# model_figures COMMAND   the model's figure lines, every other line refused
model_figures() {
    local out
    out=$("$model" "$1" model.char 2> "model_$1.err") || fail "bobriq-model $1 failed: $(tail -n 3 "model_$1.err")"
    awk '
        /^[ \t]*$/ || /^#/ { next }
        $2 == "=" && NF == 3 && $1 ~ /^[a-z][a-z0-9_]*$/ && $3 ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ { print; next }
        { print "unexpected line from the model: " $0 > "/dev/stderr"; bad = 1 }
        END { exit bad }' <<< "$out" || fail "bobriq-model $1 printed a line that is not a figure"
}
sweep=$(model_figures sweep) || exit 1
coldstart=$(model_figures coldstart) || exit 1
for figure in bw_min_mhz bw_max_mhz pm_min_deg; do
    grep -q "^$figure = " <<< "$sweep" || fail "bobriq-model sweep printed no $figure"
done
grep -q "^coldstart_us = " <<< "$coldstart" || fail "bobriq-model coldstart printed no coldstart_us"

# ---- jitter estimate ---------------------------------------------------------
noise=$(bash "$bench_here/model_noise.sh") || fail "jitter estimate failed (see $SIGNOFF_DIR/noise)"
cpu=$(bench_cpu_seconds) || fail "cannot read the CPU time of the bench"

echo "$sweep"
echo "$coldstart"
echo "$block_figures"
echo "$ring_figures"
echo "$noise"
echo "cpu_s = $cpu"
