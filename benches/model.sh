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
# The deck runs in place, since it includes the header load beside it.
ngspice -b "$bench_here/model/pump.sp" > char_pump.log 2>&1 || echo "error: ngspice exit status $?" >> char_pump.log
err=$(log_error char_pump.log)
[ -z "$err" ] || fail "char_pump: $err (see $SIGNOFF_DIR/char_pump.log)"
grep -q 'Total analysis time' char_pump.log || fail "char_pump ran no analysis (see $SIGNOFF_DIR/char_pump.log)"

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
# benches/model/pfd.sp brings the reference through 50 Ohm and refbuf and DIV
# through 50 Ohm and divbuf to the PFD, and drives the pump at a trim into the
# filter, whose nodes start at a given vctrl, with the ring's header on pbias.
# One reference cycle settles, then ten phases about zero are read at the PFD
# inputs. The line over the points within 16 ps of zero gives the offset and
# the gain that the model takes at that trim and vctrl.
pfd_deck=$bench_here/model/pfd.sp
pfd_fit=16p
require_files "$pfd_deck" "$bench_here/header_load.sp"

# pfd_transfer TRIM VCTRL   prints the pfd and pfd_point lines of model.char
# The figures stay in pfd/tTRIM_vVCTRL/figures.txt. A run stopped by a
# timestep error runs once more at half the step. A failure exits the shell
# that runs it, so a caller takes the lines in a command substitution and
# checks its status. The model refuses a second line at the same trim and vctrl.
pfd_transfer() {
    local trim=$1 vctrl=$2 dir step=$pfd_step err attempt
    [[ $trim =~ ^([0-9]|1[0-5])$ ]] || fail "pfd_transfer: trim '$trim' is not 0 to 15"
    awk -v v="$vctrl" -v vdd="$vdd" 'BEGIN { exit !(v + 0 == v && v > 0 && v < vdd) }' ||
        fail "pfd_transfer: vctrl '$vctrl' is not inside the supply"
    dir=$SIGNOFF_DIR/pfd/t${trim}_v$vctrl
    mkdir -p "$dir" || fail "cannot make $dir"
    write_spiceinit "$dir"
    write_corner_include "$dir"
    for attempt in first second; do
        printf '.param trim=%s vstart=%s tstep=%s\n' "$trim" "$vctrl" "$step" > "$dir/pfd.param" ||
            fail "cannot write $dir/pfd.param"
        rm -f "$dir/pfd.txt"
        (cd "$dir" && ngspice -b "$pfd_deck" > pfd.log 2>&1) || echo "error: ngspice exit status $?" >> "$dir/pfd.log"
        grep -q 'Timestep too small' "$dir/pfd.log" && [ "$attempt" = first ] || break
        mv "$dir/pfd.log" "$dir/pfd.first.log"
        step=$(awk -v s="${step%p}" 'BEGIN { printf "%gp", s / 2 }')
    done
    err=$(log_error "$dir/pfd.log")
    [ -z "$err" ] || fail "PFD transfer at trim $trim, $vctrl V: $err (see $dir/pfd.log)"
    "$measure" pfd "$dir/pfd.txt" --ref 'v(clk_ref)' --div 'v(clk_div)' --current 'i(vsense)' --up 'v(up)' \
        --dn 'v(dn)' --level "$level" --period 4n --skip 1 --cycles 10 --fit "$pfd_fit" > "$dir/figures.txt" ||
        fail "PFD transfer at trim $trim, $vctrl V not measured (see $dir)"
    awk -v trim="$trim" -v v="$vctrl" '
        $1 == "point" && NF == 4 { printf "pfd_point     %2d %s %s %s\n", trim, v, $3, $4; next }
        $1 == "pfd_offset_c" { offset = $3 }
        $1 == "pfd_gain_a"   { gain = $3 }
        $1 == "pfd_span_s"   { span = $3 }
        END {
            if (offset == "" || gain == "" || span == "") exit 1
            printf "pfd           %2d %s %s %s %s\n", trim, v, offset, gain, span
        }' "$dir/figures.txt" || fail "no PFD line in $dir/figures.txt"
}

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
# PFD and pump transfers
# =============================================================================
# Each target is measured at its lock after calibration: the band that the
# search keeps, the trim and preset code that the logic's rule gives from the
# band's points at 0.25 and 0.75 of vdd, and vctrl at that code. The model
# takes the nearest of these at other trims and vctrls. Five transfers, one a
# ratio, cost about 110 CPU-s at tt, where one a characterised band and target
# would cost twice that for loops that the logic reaches only by a written
# band. The agree bench measures its own ratio in its preset band.
read -r quarter three < <(awk -v v="$vdd" 'BEGIN { printf "%.4g %.4g\n", v / 4, 3 * v / 4 }')

# lock_codes BAND N   "trim vctrl" by the logic's rule, or a failure when the
# band's line misses N * fref inside the window
lock_codes() {
    local low=${freq[$1 $quarter]:-} high=${freq[$1 $three]:-} codes
    [ -n "$low" ] && [ -n "$high" ] || return 1
    codes=$("$measure" codes --f-low "${low}g" --f-high "${high}g" --ratio "$2" 2> /dev/null) || return 1
    awk -v vdd="$vdd" '$2 == "=" { value[$1] = $3 }
        END { if (value["in_window"] != 1) exit 1; printf "%d %.4g\n", value["trim"], value["preset_frac"] * vdd }' <<< "$codes"
}

if [ "$mode" = agree ]; then
    lock_at="$agree_ratio:$band_mid"
else
    lock_at=$(for target in $targets; do
        awk -v t="$target" -v b="${band_of[$target]}" 'BEGIN { printf "%d:%d ", t * 4, b }'
    done)
fi

# The search keeps the nearer of its band and the neighbour across the
# target, and the logic moves to the other when the line misses.
declare -A transfer_seen
transfer_points=()
for entry in $lock_at; do
    ratio_n=${entry%:*} found=${entry#*:} point=
    order="$found $((found + 1))"
    if [ "$found" -lt 15 ] && [ -n "${freq[$((found + 1)) $vmid]:-}" ] &&
        awk -v a="${freq[$found $vmid]}" -v b="${freq[$((found + 1)) $vmid]}" -v t="$(awk -v n="$ratio_n" 'BEGIN { print n / 4 }')" \
            'BEGIN { da = a - t; db = b - t; exit !((db < 0 ? -db : db) < (da < 0 ? -da : da)) }'; then
        order="$((found + 1)) $found"
    fi
    for try in $order; do
        point=$(lock_codes "$try" "$ratio_n") && break
    done
    if [ -z "$point" ]; then
        echo "$mode: no characterised band holds N = $ratio_n by the logic's rule, so it has no PFD transfer" >&2
        continue
    fi
    [ -z "${transfer_seen[$point]:-}" ] || continue
    transfer_seen[$point]=1
    transfer_points+=("$point")
done
[ "${#transfer_points[@]}" -gt 0 ] || fail "no lock point for a PFD transfer"

running=0
status=0
for point in "${transfer_points[@]}"; do
    read -r trim vctrl <<< "$point"
    ( pfd_transfer "$trim" "$vctrl" > "pfd_${trim}_$vctrl.char" ) &
    running=$((running + 1))
    if [ "$running" -ge "$jobs" ]; then wait -n || status=1; running=$((running - 1)); fi
done
while [ "$running" -gt 0 ]; do wait -n || status=1; running=$((running - 1)); done
[ "$status" -eq 0 ] || fail "a PFD transfer failed (see $SIGNOFF_DIR/pfd)"

pfd=$(for point in "${transfer_points[@]}"; do read -r trim vctrl <<< "$point"; cat "pfd_${trim}_$vctrl.char"; done)
pfd_figures=$(for point in "${transfer_points[@]}"; do
    read -r trim vctrl <<< "$point"
    cat "$SIGNOFF_DIR/pfd/t${trim}_v$vctrl/figures.txt"
done)

# The reset pulse is the PFD's own, so the first transfer's serves.
read -r reset deadzone gain_min static_low static_high < <(awk '
    $1 == "pfd_reset_s" && reset == "" { reset = $3 }
    $1 == "pfd_deadzone_ps" { if (dz == "" || $3 > dz) dz = $3 }
    $1 == "pfd_gain_min"    { if (gm == "" || $3 < gm) gm = $3 }
    $1 == "pfd_static_ps"   { if (lo == "" || $3 < lo) lo = $3; if (hi == "" || $3 > hi) hi = $3 }
    END { if (reset == "" || dz == "" || gm == "" || lo == "") exit 1; print reset, dz, gm, lo, hi }' <<< "$pfd_figures") ||
    fail "PFD figures incomplete (see $SIGNOFF_DIR/pfd)"

# =============================================================================
# Preset
# =============================================================================
# benches/model/preset.sp steps the preset between the two count codes with
# the logic's output drive, the pump off on cp and the ring's load on vctrl.
# Each node's time constant is the mean of its rising and falling steps.
mkdir -p preset && write_spiceinit preset && write_corner_include preset
printf '.param code_low=16 code_high=48\n' > preset/preset.param || fail "cannot write preset/preset.param"
(cd preset && ngspice -b "$bench_here/model/preset.sp" > preset.log 2>&1) || echo "error: ngspice exit status $?" >> preset/preset.log
err=$(log_error preset/preset.log)
[ -z "$err" ] || fail "preset transient: $err (see $SIGNOFF_DIR/preset/preset.log)"
! grep -q '^preset_missing = ' preset/preset.log || fail "preset transient: a node did not step (see $SIGNOFF_DIR/preset/preset.log)"
preset_taus=$(awk '
    $1 == "node" { node = $3 }
    $1 == "preset_tau_up_s"   { up[node] = $3 }
    $1 == "preset_tau_down_s" { down[node] = $3 }
    END {
        split("cp xlf.zero vctrl", names, " ")
        for (k = 1; k <= 3; k++) {
            n = names[k]
            if (!(n in up) || !(n in down) || up[n] <= 0 || down[n] <= 0) exit 1
            printf "%s%.6g", (k > 1 ? " " : ""), (up[n] + down[n]) / 2
        }
        print ""
    }' preset/preset.log) || fail "preset time constants not found in $SIGNOFF_DIR/preset/preset.log"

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
    printf 'preset_tau_s  %s\n' "$preset_taus"
    printf 'div_delay_s   %s\n' "$div_delay"
    printf 'tap_delay_s   %s\n' "$tap_delay"
} > model.char.tmp || fail "cannot write model.char"
mv model.char.tmp model.char

icp_mid=$(awk -v v="$vmid" '$1 == "pump" && $2 == 8 && $3 == v { printf "%.6g", ($4 + $5) / 2 }' <<< "$pump")
[ -n "$icp_mid" ] || fail "no trim 8 pump current at $vmid V"
block_figures=$(awk -v dz="$deadzone" -v gain="$gain_min" -v reset="$reset" -v div="$div_delay" -v tap="$tap_delay" \
    -v icp="$icp_mid" -v band="$band_mid" -v lo="$static_low" -v hi="$static_high" -v count="${#transfer_points[@]}" \
    -v taus="$preset_taus" 'BEGIN {
        split(taus, tau, " ")
        printf "pfd_transfers = %d\n", count
        printf "pfd_deadzone_ps = %s\n", dz
        printf "pfd_gain_min = %s\n", gain
        printf "pfd_static_low_ps = %s\n", lo
        printf "pfd_static_high_ps = %s\n", hi
        printf "pfd_reset_ps = %.2f\n", reset * 1e12
        printf "preset_tau_cp_ns = %.3f\n", tau[1] * 1e9
        printf "preset_tau_zero_ns = %.3f\n", tau[2] * 1e9
        printf "preset_tau_vctrl_ns = %.3f\n", tau[3] * 1e9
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
