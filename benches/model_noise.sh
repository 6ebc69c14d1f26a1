#!/usr/bin/env bash
# =============================================================================
# model_noise.sh    Device noise by block, folded through the loop
# =============================================================================
# Run by model.sh in its run folder, after model.char is written.

set -u

bench_name=model
source "$(dirname "${BASH_SOURCE[0]}")/common.sh"

model=$bench_root/build/model/bobriq-model
ring_noise=$bench_here/ring_noise.sh
require_env SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD
require_files "$ring_noise" "$SIGNOFF_DIR/model.char"
[ -x "$model" ] || fail "missing $model (the loop model is not built)"
mkdir -p "$SIGNOFF_DIR/noise" && cd "$SIGNOFF_DIR/noise" || fail "cannot enter $SIGNOFF_DIR/noise"
write_spiceinit .
rm -f ./*.txt ./*.log

# ---- settings ----------------------------------------------------------------
vdd=$SIGNOFF_VDD
noise_sweep="dec 10 1e3 1e12"
# N = 16 + p, so p = 4 at N = 20
ratio_bits="0 1 0 0"

# Gmin stepping failed at every operating point of the edge decks at tt and
# ss, and source stepping then converged, so it is skipped there. This cut
# the divider deck from 87 to 4 CPU-s at ss with the same currents and
# capacitances. At ff, and at ss at -40 C, source stepping failed without it
# on the divider deck, so it is kept at ff and below 0 C.
if [ "${SIGNOFF_PROCESS:-tt}" = ff ] || awk -v t="${SIGNOFF_TEMP:-25}" 'BEGIN { exit !(t < 0) }'; then
    edge_options="rshunt=1e10"
else
    edge_options="rshunt=1e10 noopiter gminsteps=0"
fi

# ---- lock point --------------------------------------------------------------
lock=$("$model" jitter ../model.char --lock 2> lock.err) || fail "no lock point: $(tail -n 2 lock.err)"
figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' <<< "$2"; }
band=$(figure lock_band "$lock") && trim=$(figure lock_trim "$lock") && vctrl=$(figure lock_vctrl_v "$lock") ||
    fail "lock point not understood: $lock"
fref=$(awk '$1 == "fref_hz" { print $2 }' ../model.char)
reset=$(awk '$1 == "pfd_reset_s" { print $2 }' ../model.char)
[ -n "$fref" ] && [ -n "$reset" ] || fail "no fref_hz or pfd_reset_s in model.char"

bits() {
    local k
    for k in 3 2 1 0; do
        if (( ($1 >> k) & 1 )); then printf '%s ' "{vdd}"; else printf '0 '; fi
    done
}
read -r t3 t2 t1 t0 <<< "$(bits "$trim")"
read -r p3 p2 p1 p0 <<< "$(for b in $ratio_bits; do [ "$b" = 1 ] && printf '{vdd} ' || printf '0 '; done)"

deck_head() {
    printf '%s\n.include "%s"\n.include "%s"\n' "$1" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"
}

# =============================================================================
# Ring
# =============================================================================
ring=$(SIGNOFF_DIR=$PWD/ring RING_NOISE_BAND=$band RING_NOISE_VCTRL=$vctrl bash "$ring_noise" 2> ring.err) ||
    fail "ring noise failed: $(tail -n 2 ring.err)"
ring=$(grep -v -e '^cpu_s = ' -e '^ring_jitter' -e '^loop_crossover' <<< "$ring")
cd "$SIGNOFF_DIR/noise" || fail "cannot enter $SIGNOFF_DIR/noise"

# =============================================================================
# Pump and filter
# =============================================================================
# The pump sits at the lock vctrl and trim, with UP and DN both on as in the
# PFD's reset overlap, then both off. A controlled source reads the output
# noise current at 1 V/A and adds none of its own.
{
    deck_head "Pump output noise at $vctrl V, trim $trim"
    cat <<EOF

* ---- supplies and bias -------------------------------------------------------
* The ring's header hangs on pbias in the loop, and its gate filters the
* bias's noise, so it is here too (benches/header_load.sp).
Vdd      vdd      0        {vdd}
Xbias    vdd 0 nbias pbias  bias
Xhdr     vdd 0 pbias  header_load
.include "$bench_here/header_load.sp"
Cw1      nbias    0        {cwire*cscale}
Cw2      pbias    0        {cwire*cscale}

* ---- pump --------------------------------------------------------------------
Vup      up       0        {vdd}
Vupb     upb      0        0
Vdn      dn       0        {vdd}
Vdnb     dnb      0        0
Vtrim3   trim3    0        $t3
Vtrim2   trim2    0        $t2
Vtrim1   trim1    0        $t1
Vtrim0   trim0    0        $t0
Xcp      vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 vdd nbias pbias out  cp
Vout     out      0        dc $vctrl  ac 0
Hsense   sense    0        Vout  1

.options rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
noise v(sense) vout $noise_sweep
setplot previous
wrdata pump_on.txt onoise_spectrum
destroy all
alter vup dc = 0
alter vupb dc = $vdd
alter vdn dc = 0
alter vdnb dc = $vdd
noise v(sense) vout $noise_sweep
setplot previous
wrdata pump_off.txt onoise_spectrum
rusage everything
.endc
.end
EOF
} > pump.sp

write_corner_include .
cp "$bench_here/model/filter_noise.sp" filter.sp || fail "cannot copy the filter noise deck"

# =============================================================================
# Edges
# =============================================================================
# Each stage on the path of a rising edge is held in turn at mid-rail, with the
# stages before it switched and those after it not yet. The held source reads
# the stage's drive current, its node's capacitance and the noise current
# into it. The PFD flop and the divider's first modulus flop are dynamic, so
# their other nodes are held at the levels that precede the edge.
blocks=(refbuf pfd divider)
declare -A path=(
    [refbuf]="xrefbuf.mid:1:0 clk_ref:0:1"
    [pfd]="xpfd.u2:1:0 xpfd.ue:0:1 xpfd.um:1:0 up:0:1"
    [divider]="xdivbuf.mid:1:0 div_in:0:1 xdiv.x0.mb:1:0 xdiv.m0:0:1 xdiv.ob:1:0 clk_div:0:1"
)

# block_circuit BLOCK   the block with its loads
block_circuit() {
    cat <<EOF

* ---- supplies ----------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vddl     vddl     0        {vdd}
EOF
    case $1 in
        refbuf) cat <<EOF

* ---- refbuf into the PFD ------------------------------------------------------
Vref     ref_src  0        {vdd}
Rref     ref_src  ref_in   50
Xrefbuf  vdd 0 ref_in clk_ref  refbuf
Xpfd     vdd 0 clk_ref 0 up upb dn dnb  pfd
Vl1      xpfd.u1  0        {vdd}
Vl2      xpfd.u2  0        {vdd}
Xlog_ref 0 vddl clk_ref log_ref  INVx4_ASAP7_75t_R
EOF
        ;;
        pfd) cat <<EOF

* ---- PFD into the pump --------------------------------------------------------
Xbias    vdd 0 nbias pbias  bias
Xhdr     vdd 0 pbias  header_load
.include "$bench_here/header_load.sp"
Cw1      nbias    0        {cwire*cscale}
Cw2      pbias    0        {cwire*cscale}
Vpref    pfd_ref  0        {vdd}
Xpfd     vdd 0 pfd_ref 0 up upb dn dnb  pfd
Vl1      xpfd.u1  0        {vdd}
Xcp      vdd 0 up upb dn dnb $t3 $t2 $t1 $t0 vdd nbias pbias cp_out  cp
Vcp      cp_out   0        $vctrl
Cw3      up       0        {cwire*cscale}
Cw4      upb      0        {cwire*cscale}
Cw5      dn       0        {cwire*cscale}
Cw6      dnb      0        {cwire*cscale}
EOF
        ;;
        divider) cat <<EOF

* ---- divider into the PFD -----------------------------------------------------
Vtap     tap_src  0        {vdd}
Rtap     tap_src  tap      50
Xdivbuf  vdd 0 tap div_in  divbuf
Cw7      div_in   0        {cwire*cscale}
Xdiv     vdd 0 div_in $p3 $p2 $p1 $p0 clk_div clk_tap  div
Vl1      xdiv.x0.ab 0      {vdd}
Vl2      xdiv.x0.xa 0      0
Vl3      xdiv.x0.ya 0      {vdd}
Vl4      xdiv.x0.xm 0      0
Vl5      xdiv.x0.ym 0      {vdd}
Xpfd     vdd 0 0 clk_div up upb dn dnb  pfd
Vl6      xpfd.d1  0        {vdd}
Vl7      xpfd.d2  0        {vdd}
Xlog_div 0 vddl clk_div log_div  INVx4_ASAP7_75t_R
Xlog_tap 0 vddl clk_tap log_tap  INVx4_ASAP7_75t_R
EOF
        ;;
    esac
}

# run_decks NAME...   two at a time, then every log is read
run_decks() {
    local name pids=() err
    for name in "$@"; do
        ngspice -b "$name.sp" > "$name.log" 2>&1 &
        pids+=($!)
        if [ "${#pids[@]}" -ge 2 ]; then wait "${pids[@]}"; pids=(); fi
    done
    [ "${#pids[@]}" -eq 0 ] || wait "${pids[@]}"
    for name in "$@"; do
        err=$(log_error "$name.log") && fail "$name: $err (see $SIGNOFF_DIR/noise/$name.log)"
        grep -q 'Total analysis time' "$name.log" || fail "$name ran no analysis (see $SIGNOFF_DIR/noise/$name.log)"
    done
}

# The held nodes' capacitance is read at 10 GHz, near an edge's own rate.
for block in "${blocks[@]}"; do
    read -r -a stages <<< "${path[$block]}"
    {
        deck_head "$block edge, each stage held at mid-rail in turn"
        block_circuit "$block"
        echo
        echo "* ---- held path -----------------------------------------------------------------"
        for k in "${!stages[@]}"; do
            IFS=: read -r node _ _ <<< "${stages[$k]}"
            printf 'Vh%d      %-8s 0        dc 0  ac 0\nHs%d      s%d       0        Vh%d  1\n' "$k" "$node" "$k" "$k" "$k"
        done
        printf '\n.options %s\n.control\nset wr_singlescale\nset wr_vecnames\n' "$edge_options"
        for k in "${!stages[@]}"; do
            for j in "${!stages[@]}"; do
                IFS=: read -r _ before after <<< "${stages[$j]}"
                if [ "$j" -lt "$k" ]; then level_of=$after; elif [ "$j" -gt "$k" ]; then level_of=$before; else level_of=0.5; fi
                printf 'alter vh%d dc = %s\n' "$j" "$(awk -v x="$level_of" -v v="$vdd" 'BEGIN { printf "%.6g", x * v }')"
            done
            cat <<EOF
op
let drive$k = i(vh$k)
print drive$k
destroy all
alter @vh$k[acmag] = 1
ac lin 1 10e9 10e9
let cap$k = -imag(i(vh$k)) / (2 * pi * real(frequency))
print cap$k
alter @vh$k[acmag] = 0
destroy all
noise v(s$k) vh$k $noise_sweep
setplot previous
wrdata ${block}_stage$k.txt onoise_spectrum
destroy all
EOF
        done
        printf 'rusage everything\n.endc\n.end\n'
    } > "${block}_edge.sp"
done
run_decks pump filter "${blocks[@]/%/_edge}"

# ---- stage figures -------------------------------------------------------------
# tau is the time that the stage's drive current takes to carry its node from
# the rail to mid-rail.
stage_values() {
    awk -v block="$1" -v count="$2" -v vdd="$vdd" '
        /^drive[0-9]+ = / { k = substr($1, 6); i[k] = $3 < 0 ? -$3 : $3 }
        /^cap[0-9]+ = /   { k = substr($1, 4); c[k] = $3 }
        END {
            for (k = 0; k < count; k++) {
                if (!(i[k] > 0 && c[k] > 0)) { print "stage " k " of " block " has no drive or capacitance" > "/dev/stderr"; exit 1 }
                printf "value %s_stage%d_current_a %.6g\nvalue %s_stage%d_tau_s %.6g\n", block, k, i[k], block, k, c[k] * vdd / 2 / i[k]
            }
        }' "$1_edge.log"
}
edge_values=$(for block in "${blocks[@]}"; do
    read -r -a stages <<< "${path[$block]}"
    stage_values "$block" "${#stages[@]}" || exit 1
done) || fail "edge stages not measured (see the *_edge.log files)"

# =============================================================================
# Noise file and the model
# =============================================================================
ring_value() {
    local x
    x=$(figure "$1" "$ring") || { echo "ring noise printed no $1" >&2; return 1; }
    awk -v n="$2" -v x="$x" -v s="$3" 'BEGIN { printf "value %s %.6g\n", n, x * s }'
}
(
    echo "# Noise by block at corner ${SIGNOFF_CORNER:-?}, band $band, trim $trim, vctrl $vctrl V, written by benches/model_noise.sh"
    ring_value ring_f0_ghz ring_f0_hz 1e9 &&
    ring_value ring_power_mw ring_power_w 1e-3 &&
    ring_value ring_pn_thermal_1mhz_dbc ring_pn_thermal_1mhz_dbc 1 &&
    ring_value ring_pn_flicker_1mhz_dbc ring_pn_flicker_1mhz_dbc 1 &&
    ring_value ring_flicker_slope ring_flicker_slope 1 || exit 1
    awk -v r="$reset" -v f="$fref" 'BEGIN { printf "value pump_duty %.6g\n", r * f }'
    echo "$edge_values"
    for name in pump_on pump_off filter; do
        echo "spectrum $name $name.txt"
    done
    for block in "${blocks[@]}"; do
        read -r -a stages <<< "${path[$block]}"
        for k in "${!stages[@]}"; do
            echo "spectrum ${block}_stage$k ${block}_stage$k.txt"
        done
    done
) > noise.txt.tmp || fail "cannot write the noise file"
mv noise.txt.tmp noise.txt

jitter=$("$model" jitter ../model.char noise.txt --table pn_by_source.txt 2> jitter.err) ||
    fail "bobriq-model jitter failed: $(tail -n 2 jitter.err)"

# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so every figure below is an estimate.
echo "$ring" | grep -v -e '^ring_pn_1mhz_dbc = ' -e '^ring_fom_db = '
echo "$jitter"
