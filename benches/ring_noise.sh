#!/usr/bin/env bash
# =============================================================================
# ring_noise.sh    Ring phase noise estimate from its ISF and device noise
# =============================================================================

set -u

bench_name=noise
source "$(dirname "${BASH_SOURCE[0]}")/common.sh"

hold=$bench_here/noise_hold.sp
ring_dut=$bench_here/ring_dut.sp
ring_table=$bench_here/ring_table.sh
require_files "$hold" "$ring_dut" "$ring_table"
require_env SIGNOFF_RSCALE SIGNOFF_CSCALE
bench_start
unique_netlist "$SIGNOFF_DIR/cells_once.sp"

# ---- settings ----------------------------------------------------------------
vdd=$SIGNOFF_VDD
target=5.0
nodes=(p0 n0 p1 n1 p2 n2 p3 n3)
# With an odd count of states the eight nodes, 1/8 of a cycle apart, are
# sampled at 8 x 17 distinct phases. At 16 states they fell on the same 16,
# and the estimate moved by 1.5 dB against 17 or 20 states.
states=17
kicks=20
kick_charge=0.5e-15
max_step=2p
read -r vlow vmid vhigh level < <(awk -v v="$vdd" 'BEGIN { printf "%.4g %.4g %.4g %.4g\n", 0.15, v / 2, v - 0.15, v / 2 }')

# The band search starts near the 5.0 GHz band of each corner.
case ${SIGNOFF_PROCESS:-tt} in
    ss) band=1 ;;
    ff) band=10 ;;
    *)  band=4 ;;
esac

calc()  { awk "BEGIN { printf \"%.6g\", $1 }"; }
above() { awk -v a="$1" -v b="$2" 'BEGIN { exit !(a > b) }'; }

# ---- band and control voltage ------------------------------------------------
ring_freq() {
    local line
    line=$(bash "$ring_table" "$SIGNOFF_DIR/table" "$1" "$2") || fail "ring run failed at band $1, vctrl $2"
    set -- $line
    [ "$#" -eq 3 ] || fail "ring table line '$line' not understood"
    echo "$3"
}
side()   { above "$1" "$target" && echo 1 || echo 0; }
nearer() { awk -v a="$1" -v b="$2" -v t="$target" 'BEGIN { da = a - t; db = b - t; exit !((da < 0 ? -da : da) < (db < 0 ? -db : db)) }'; }

# The model bench passes the band and control voltage of its lock point.
if [ -n "${RING_NOISE_BAND:-}" ]; then
    band=$RING_NOISE_BAND
    vctrl=${RING_NOISE_VCTRL:?RING_NOISE_VCTRL is not set}
else
    # Step from the starting band until two neighbours straddle the target at mid
    # control, then keep the nearer.
    declare -A fmid
    fmid[$band]=$(ring_freq "$band" "$vmid") || exit 1
    found=0
    for step in $(seq 1 15); do
        if [ "$(side "${fmid[$band]}")" = 1 ]; then next=$((band + 1)); else next=$((band - 1)); fi
        [ "$next" -ge 0 ] && [ "$next" -le 15 ] || break
        fmid[$next]=$(ring_freq "$next" "$vmid") || exit 1
        if [ "$(side "${fmid[$next]}")" != "$(side "${fmid[$band]}")" ]; then
            nearer "${fmid[$next]}" "${fmid[$band]}" && band=$next
            found=1
            break
        fi
        band=$next
    done
    [ "$found" = 1 ] || fail "no two bands straddle $target GHz at mid control"

    # One secant step from mid control towards the window end on the target's
    # side, then one more from the nearer bracket. The transient reads the
    # frequency that this control voltage gives.
    if above "${fmid[$band]}" "$target"; then vend=$vlow; else vend=$vhigh; fi
    fend=$(ring_freq "$band" "$vend") || exit 1
    above "$(calc "($fend - $target) * (${fmid[$band]} - $target)")" 0 &&
        fail "band $band does not reach $target GHz inside the window ($fend GHz at $vend V)"
    vfirst=$(calc "$vmid + ($target - ${fmid[$band]}) * ($vend - $vmid) / ($fend - ${fmid[$band]})")
    ffirst=$(ring_freq "$band" "$vfirst") || exit 1
    if above "$(calc "($ffirst - $target) * (${fmid[$band]} - $target)")" 0; then
        vother=$vend; fother=$fend
    else
        vother=$vmid; fother=${fmid[$band]}
    fi
    vctrl=$(calc "$vfirst + ($target - $ffirst) * ($vother - $vfirst) / ($fother - $ffirst)")
fi
period=$(calc "1e-9 / $target")

# ---- decks -------------------------------------------------------------------
# The ring's current sense is fed from a supply of its own so that its power
# is read alone. Every other line of the ring bench's load deck is used as it
# stands.
awk '$1 == "Vring" && $2 == "vdd" { $2 = "vddring"; n++ } { print } END { exit n != 1 }' "$ring_dut" > dut.sp ||
    fail "cannot give the ring its own supply in $ring_dut"

# The held states leave out the divider's cells. Its dynamic nodes have no DC
# path of their own, so every operating point fell to source stepping at about
# 9 s each, and the divider sits two stages beyond the ring nodes.
awk '$1 == "Xdiv" { n++; next } { print } END { exit n != 1 }' dut.sp > dut_hold.sp ||
    fail "cannot take the divider out of the held-state deck"

band_bits() {
    local k
    for k in 3 2 1 0; do
        if (( (band >> k) & 1 )); then echo "Vband$k  band$k  0  {vdd}"; else echo "Vband$k  band$k  0  0"; fi
    done
}

supplies() {
    echo "Vdd      vdd      0  {vdd}"
    echo "Vddring  vddring  0  {vdd}"
    echo "Vddl     vddl     0  {vdd}"
    echo "Vctrl    vctrl    0  dc $vctrl  ac 0"
    band_bits
}

# ---- transients --------------------------------------------------------------
# The kicked run and the reference carry the same source with the same
# breakpoints, so both take the same steps until the first kick. Each kick is
# a 2 ps triangle on p0, and the kicks walk through the cycle by 1/20 of a
# period each. A kick's shift is read at least one period after it, since a
# read after half a period gave an ISF 8% lower at ss.
start=0.6e-9
kick_first=$(calc "$start + 2 * $period")
kick_spacing=$(calc "(2 + 1 / $kicks) * $period")
tstop=$(calc "$kick_first + ($kicks + 1) * $kick_spacing")
peak=$(calc "$kick_charge / 1e-12")

write_tran() {
    local name=$1 amplitude=$2 i t
    {
        echo "Ring $name run at band $band, vctrl $vctrl V"
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        echo ".include \"dut.sp\""
        echo
        echo "* ---- supplies and controls ---------------------------------------------------"
        supplies
        echo
        echo "* ---- charge kicks on p0 ------------------------------------------------------"
        printf 'Ikick  0  p0  PWL(0 0'
        for i in $(seq 0 $((kicks - 1))); do
            t=$(calc "$kick_first + $i * $kick_spacing")
            printf ' %s 0 %s %s %s 0' "$(calc "$t - 1e-12")" "$t" "$(calc "$peak * $amplitude")" "$(calc "$t + 1e-12")"
        done
        printf ')\n\n'
        echo "* ---- analysis ----------------------------------------------------------------"
        echo ".ic v(p0)={vdd} v(p1)=0 v(p2)={vdd} v(p3)=0 v(n0)=0 v(n1)={vdd} v(n2)=0 v(n3)={vdd}"
        echo ".options method=trap xmu=0.4 rshunt=1e10"
        echo ".tran 1p $tstop 0 $max_step"
        echo
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "run"
        echo "wrdata $name.dat v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) i(vddring)"
        echo "rusage everything"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}

run_deck() {
    local name=$1 err
    ngspice -b "$name.sp" > "$name.log" 2>&1 || echo "error: ngspice exit status $?" >> "$name.log"
    if err=$(log_error "$name.log"); then
        echo "$name run failed: $err" >&2
        return 1
    fi
}

run_tran() {
    rm -f "$1.dat"
    run_deck "$1" || return 1
    [ -s "$1.dat" ] || { echo "$1 run wrote no data" >&2; return 1; }
}

write_tran reference 0
write_tran kicked 1
run_tran reference & reference_job=$!
run_tran kicked    & kicked_job=$!
wait "$reference_job" || fail "reference transient failed (see $SIGNOFF_DIR/reference.log)"
wait "$kicked_job"    || fail "kicked transient failed (see $SIGNOFF_DIR/kicked.log)"

# ---- sampled states ----------------------------------------------------------
node_list=$(IFS=,; echo "${nodes[*]}")
"$measure" states reference.dat --nodes "$node_list" --level "$level" --start "$start" --count "$states" \
    > states.txt || fail "no states from the reference run"
[ "$(grep -c '^state = ' states.txt)" -eq "$states" ] || fail "expected $states states in states.txt"

# ---- device noise ------------------------------------------------------------
# Each state sets the holding sources and reads the ring's load on vctrl
# and the capacitance of p0, then each node in turn is the output of one
# noise run. The default sparse solver is kept, because KLU breaks .noise.
# Plots are destroyed as they are written, since ngspice slows down as
# hundreds of them pile up.
hold_head() {
    echo "$1"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"dut_hold.sp\""
    for node in "${nodes[@]}"; do echo ".param v_$node=0"; done
    echo ".include \"$hold\""
    echo
    echo "* ---- supplies and controls ---------------------------------------------------"
    supplies
    echo
    echo "* ---- analysis ----------------------------------------------------------------"
}

hold_state() {
    local k
    for k in "${!nodes[@]}"; do echo "alter @vh_${nodes[$k]}[dc] = ${volts[$k]}"; done
}

mkdir -p noise
rm -f noise/*.txt noise/*.dat noise/*.sp state_*.sp state_*.log

# Every analysis solves its operating point afresh from a cold start, and
# direct iteration never converged there, so each state's point is solved
# once by gmin stepping (noopiter) and written as a nodeset. The state's own
# deck then starts its ten analyses from that nodeset, where Newton converges
# in a few iterations instead of about 120 for gmin stepping at tt.
{
    hold_head "Ring held-state operating points at $states sampled states, band $band, vctrl $vctrl V"
    echo ".options rshunt=1e10 noopiter"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    j=0
    while read -r _ _ _ values; do
        read -r -a volts <<< "$values"
        hold_state
        echo "op"
        echo "wrdata noise/op_$j.dat all"
        echo "destroy all"
        j=$((j + 1))
    done < states.txt
    echo "rusage everything"
    echo ".endc"
    echo ".end"
} > hold_op.sp
run_deck hold_op || fail "held-state operating points failed (see $SIGNOFF_DIR/hold_op.log)"

held_nodes="vdd vddring vddl vctrl band0 band1 band2 band3 ${nodes[*]} ${nodes[*]/#/sense_}"
state_names=()
j=0
while read -r _ _ _ values; do
    read -r -a volts <<< "$values"
    [ -s "noise/op_$j.dat" ] || fail "no operating point for state $j (see $SIGNOFF_DIR/hold_op.log)"
    write_nodeset "noise/op_$j.dat" $held_nodes > "noise/nodeset_$j.sp" || fail "no nodeset from noise/op_$j.dat"
    {
        hold_head "Ring device noise at state $j of $states, band $band, vctrl $vctrl V"
        echo ".include \"noise/nodeset_$j.sp\""
        echo ".options rshunt=1e10"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        hold_state
        echo "alter @vctrl[acmag] = 1"
        echo "ac dec 1 1e6 1e7"
        echo "let cap = -imag(i(vctrl)) / (2 * pi * real(frequency))"
        echo "wrdata noise/s${j}_vctrl_cap.txt cap"
        echo "alter @vctrl[acmag] = 0"
        echo "destroy all"
        echo "alter @vh_${nodes[0]}[acmag] = 1"
        echo "ac dec 1 $(calc "$target * 1e8") $(calc "$target * 1e9")"
        echo "let cap = -imag(i(vh_${nodes[0]})) / (2 * pi * real(frequency))"
        echo "wrdata noise/s${j}_${nodes[0]}_cap.txt cap"
        echo "destroy all"
        for node in "${nodes[@]}"; do
            echo "alter @vh_$node[acmag] = 1"
            echo "noise v(sense_$node) vh_$node lin 2 1e6 1e7 1"
            echo "setplot previous"
            echo "wrdata noise/s${j}_${node}.txt all"
            echo "alter @vh_$node[acmag] = 0"
            echo "destroy all"
        done
        echo "rusage everything"
        echo ".endc"
        echo ".end"
    } > "state_$j.sp"
    state_names+=("state_$j")
    j=$((j + 1))
done < states.txt

# two states at a time, as the transients
running=()
for name in "${state_names[@]}"; do
    run_deck "$name" & running+=($!)
    if [ "${#running[@]}" -ge 2 ]; then
        wait "${running[0]}" || fail "noise runs failed (see $SIGNOFF_DIR/state_*.log)"
        running=("${running[@]:1}")
    fi
done
for job in "${running[@]}"; do
    wait "$job" || fail "noise runs failed (see $SIGNOFF_DIR/state_*.log)"
done
written=$(find noise -name 's*_*.txt' -size +0 | wc -l)
expected=$((states * (${#nodes[@]} + 2)))
[ "$written" -eq "$expected" ] || fail "noise runs wrote $written of $expected files"

# ---- figures -----------------------------------------------------------------
figures=$("$measure" ringnoise reference.dat --nodes "$node_list" --level "$level" --start "$start" \
    --count "$states" --noise noise --kicked kicked.dat --kick-first "$kick_first" \
    --kick-spacing "$kick_spacing" --kick-count "$kicks" --kick-charge "$kick_charge" \
    --supply 'i(vddring)' --vdd "$vdd" --rscale "$SIGNOFF_RSCALE" --cscale "$SIGNOFF_CSCALE") ||
    fail "phase noise estimate failed"
echo "$figures" > figures.txt

cpu=$(bench_cpu_seconds) || fail "cannot read the CPU time of the bench"

# ---- report ------------------------------------------------------------------
# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so the phase noise, figure of merit and jitter are estimates.
echo "ring_band = $band"
echo "ring_vctrl_v = $vctrl"
echo "$figures" | grep -v '^kick_'
echo "cpu_s = $cpu"
