#!/usr/bin/env bash
# =============================================================================
# ring_table.sh    Ring frequency per band and control voltage
# usage: ring_table.sh OUTDIR "BANDS" "VCTRLS"   prints "band vctrl f_ghz"
# =============================================================================

set -u

outdir=${1:?usage: ring_table.sh OUTDIR "BANDS" "VCTRLS"}
bands=${2:?no band list given}
vctrls=${3:?no vctrl list given}

bench_name=ring_table
source "$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)/common.sh"
dut=$bench_here/ring_dut.sp
jobs=${RING_JOBS:-1}    # points run side by side
tmax_fixed=${RING_TMAX:-}
nodesets=${RING_NODESETS:-}    # folder of band nodesets, made on first use

# ---- checks ------------------------------------------------------------------
require_env SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD
require_files "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$dut"
check_tools
for band in $bands; do
    [[ $band =~ ^[0-9]+$ ]] && [ "$band" -le 15 ] || fail "bad band '$band'"
done
for vctrl in $vctrls; do
    [[ $vctrl =~ ^[0-9]*\.?[0-9]+$ ]] || fail "bad vctrl '$vctrl'"
done
if [ -n "$nodesets" ]; then
    mkdir -p "$nodesets" || fail "cannot make $nodesets"
    nodesets=$(cd "$nodesets" && pwd)
fi
if [ -n "$tmax_fixed" ]; then
    [[ $tmax_fixed =~ ^[0-9]*\.?[0-9]+p$ ]] || fail "bad RING_TMAX '$tmax_fixed' (give picoseconds, as 4p)"
fi
mkdir -p "$outdir" || fail "cannot make $outdir"
outdir=$(cd "$outdir" && pwd)

# ---- timing ------------------------------------------------------------------
# The window and step follow a typical period that grows with the band code and
# falls with vctrl (about 17% over each half of the window), scaled by the
# process corner. The step stays under 1/50 of a cycle for a ring 15% faster
# than the estimate. The run stops at the last rising edge that the count
# reads (autostop), so the window of 12 typical cycles only bounds a slow ring,
# and the steps up to that edge do not depend on the window.
# Every point of a band takes the step of its mid-window period, because a
# change of step alone moves the frequency by up to 0.09%. The step is also
# held under a corner cap, because with an on band switch longer steps stop
# with a timestep error (at 4 ps at ff, 5 ps at tt and 8 ps at ss).
# RING_TMAX replaces the computed step, so that a bench can characterise the
# ring at the step of its own runs, and that step is never halved on a retry.
skip=2
count=3
level=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
case ${SIGNOFF_PROCESS:-tt} in
    ss) speed=0.6  cap=4 ;;
    ff) speed=1.45 cap=2.5 ;;
    *)  speed=1.0  cap=3 ;;
esac
period_ps() {
    awk -v b="$1" -v v="$2" -v d="$SIGNOFF_VDD" -v s="$speed" 'BEGIN {
        printf "%.1f", 156 * (1 + 0.115 * b) / s / (1 + 0.17 * (v - d / 2) / (d / 2 - 0.15)) }'
}

# ---- one point ---------------------------------------------------------------
# point_deck BAND VCTRL TSTOP TMAX MODE NODESET   writes a point's deck
# MODE "-" stops the run at its first steps and writes every node, for the
# nodeset of the band, and MODE "+" is the frequency run.
point_deck() {
    local band=$1 vctrl=$2 tstop=$3 tmax=$4 mode=$5 nodeset=${6:-} bits k stop store
    bits=()
    for k in 3 2 1 0; do
        if (( (band >> k) & 1 )); then bits+=("{vdd}"); else bits+=("0"); fi
    done
    if [ "$mode" = - ]; then
        stop="* the operating point and two steps"
        store="wrdata op.dat all"
    else
        stop=".meas tran edge_stop when v(clk_i)=$level rise=$((skip + count + 1))"
        store="wrdata ring.dat v(clk_i)"
    fi
    if [ -n "$nodeset" ]; then nodeset=".include \"$nodeset\""; else nodeset="* no nodeset"; fi
    cat <<DECK
Ring frequency at band $band, vctrl $vctrl V
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$dut"

* ---- supplies and controls ---------------------------------------------------
Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vctrl   vctrl  0  $vctrl
Vband3  band3  0  ${bits[0]}
Vband2  band2  0  ${bits[1]}
Vband1  band1  0  ${bits[2]}
Vband0  band0  0  ${bits[3]}

* ---- analysis ----------------------------------------------------------------
* The operating point is solved with the ring nodes held in a travelling state
* and then released, so the ring runs at once and the bias has already settled.
* rshunt gives the divider's dynamic nodes a DC path for that operating point.
* From the band's nodeset Newton converges in a few iterations, where it would
* otherwise fail and fall back to gmin stepping. Both land on the same point
* within the Newton tolerance.
.ic v(p0)={vdd} v(p1)=0 v(p2)={vdd} v(p3)=0 v(n0)=0 v(n1)={vdd} v(n2)=0 v(n3)={vdd}
$nodeset
* A .meas line makes batch ngspice run the analysis once more after the
* control section, so the section ends with quit.
.options method=trap xmu=0.4 rshunt=1e10 autostop
$stop
.tran 1p $tstop 0 $tmax

.control
set wr_singlescale
set wr_vecnames
run
$store
rusage everything
quit
.endc
.end
DECK
}

run_point() {
    local band=$1 vctrl=$2 dir=$3 stretch=$4 shrink=$5 attempt=$6
    local period step_period tstop tmax nodeset=
    period=$(period_ps "$band" "$vctrl")
    step_period=$(period_ps "$band" "$(awk -v d="$SIGNOFF_VDD" 'BEGIN { print d / 2 }')")
    tstop=$(awk -v p="$period" -v s="$stretch" 'BEGIN { printf "%.0fp", 100 + 12 * p * s }')
    if [ -n "$tmax_fixed" ]; then
        tmax=$tmax_fixed
    else
        tmax=$(awk -v p="$step_period" -v s="$shrink" -v c="$cap" 'BEGIN { t = p / 58; if (t > c) t = c; printf "%.2fp", t / s }')
    fi
    [ -z "$nodesets" ] || nodeset="$nodesets/band_$band.sp"

    mkdir -p "$dir"
    write_spiceinit "$dir"
    point_deck "$band" "$vctrl" "$tstop" "$tmax" + "$nodeset" > "$dir/deck.sp"
    rm -f "$dir/ring.dat"
    (cd "$dir" && ngspice -b deck.sp > "log.$attempt" 2>&1) ||
        echo "error: ngspice exit status $?" >> "$dir/log.$attempt"
}

# ---- nodesets ----------------------------------------------------------------
# band_nodeset BAND [FROM]   solves the band's held state at mid window once
# Every node outside the sources and the held ring nodes goes into the nodeset.
# Device nodes (names with #) cannot be set and are left out. Started from the
# nodeset of FROM, a band one bank bit away, Newton takes about 10 iterations
# against about 260 for gmin stepping from scratch.
band_nodeset() {
    local band=$1 from=${2:-} dir="$nodesets/op_b$1" nodeset=
    mkdir -p "$dir"
    write_spiceinit "$dir"
    [ -z "$from" ] || nodeset="$nodesets/band_$from.sp"
    point_deck "$band" "$(awk -v d="$SIGNOFF_VDD" 'BEGIN { print d / 2 }')" 2p 1p - "$nodeset" > "$dir/deck.sp"
    solve_nodeset "$dir" "$nodesets/band_$band.sp" $ring_held_nodes
}

# bank_bits CODE   the bank bits that CODE sets
bank_bits() { echo $(( ($1 & 1) + ($1 >> 1 & 1) + ($1 >> 2 & 1) + ($1 >> 3 & 1) )); }

# The bands are solved from band 15 down, each from a solved band with one bank
# bit more. Switching a bit off converged in 8 to 14 iterations at tt, while
# switching one on fell back to gmin stepping for five of the bands.
# A caller that asks for a few bands at a time, as the model bench's band
# search does, can leave no such band solved. The band then starts from the
# solved band with the fewest bits changed, because a failed start costs at
# most about 50 iterations before gmin stepping, against about 260 at tt and
# 950 at ss for gmin stepping alone.
band_nodesets() {
    local order band bit from other distance best
    order=$(for band in $(seq 15 -1 0); do
        echo "$(bank_bits "$band") $band"
    done | sort -k1,1nr -k2,2nr | awk '{ print $2 }')
    for band in $order; do
        [[ " $bands " == *" $band "* ]] && [ ! -s "$nodesets/band_$band.sp" ] || continue
        from=
        for bit in 1 2 4 8; do
            if (( !(band & bit) )) && [ -s "$nodesets/band_$((band | bit)).sp" ]; then from=$((band | bit)); break; fi
        done
        if [ -z "$from" ]; then
            best=5
            for other in $(seq 15 -1 0); do
                [ -s "$nodesets/band_$other.sp" ] || continue
                distance=$(bank_bits $((band ^ other)))
                if [ "$distance" -lt "$best" ]; then best=$distance; from=$other; fi
            done
        fi
        band_nodeset "$band" "$from" || return 1
    done
}

# ---- measurement -------------------------------------------------------------
measure_point() {
    local dir=$1
    "$measure" edges "$dir/ring.dat" --signal 'v(clk_i)' --level "$level" \
        > "$dir/edges.txt" 2> "$dir/measure.err" || return 1
    awk -v skip=$skip -v count=$count '
        /^edge = / { t[++n] = $3 }
        END {
            if (n < skip + count + 1) exit 1
            printf "%.4f\n", count / (t[skip + count + 1] - t[skip + 1]) / 1e9
        }' "$dir/edges.txt"
}

solve_point() {
    local band=$1 vctrl=$2
    local dir="$outdir/ring_b${band}_v${vctrl}"
    local stretch=1 shrink=1 attempt freq err

    rm -rf "$dir"

    # A point that ends short of edges is run again with twice the window, and
    # one that hits a timestep error again with half the step.
    for attempt in 1 2 3; do
        run_point "$band" "$vctrl" "$dir" "$stretch" "$shrink" "$attempt"
        err=$(stop_log_error "$dir/log.$attempt")
        if [ -n "$err" ] || [ ! -s "$dir/ring.dat" ]; then
            [ -z "$tmax_fixed" ] || break
            shrink=$((shrink * 2))
            continue
        fi
        if freq=$(measure_point "$dir"); then
            echo "$band $vctrl $freq" > "$dir/result"
            return 0
        fi
        stretch=$((stretch * 2))
    done
    echo "ring_table: band $band vctrl $vctrl failed in $dir: ${err:-too few edges}" >&2
    return 1
}

# ---- sweep -------------------------------------------------------------------
status=0
if [ -n "$nodesets" ]; then
    band_nodesets || exit 1
fi

points=()
for band in $bands; do
    for vctrl in $vctrls; do
        points+=("$band $vctrl")
    done
done

running=0
for point in "${points[@]}"; do
    solve_point $point &
    running=$((running + 1))
    if [ "$running" -ge "$jobs" ]; then
        wait -n || status=1
        running=$((running - 1))
    fi
done
while [ "$running" -gt 0 ]; do
    wait -n || status=1
    running=$((running - 1))
done

# ---- table -------------------------------------------------------------------
for point in "${points[@]}"; do
    set -- $point
    result="$outdir/ring_b$1_v$2/result"
    if [ -s "$result" ]; then
        cat "$result"
    else
        status=1
    fi
done
exit $status
