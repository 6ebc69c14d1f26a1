#!/usr/bin/env bash
# =============================================================================
# ring.sh    Ring tuning map, flatness, start-up and I/Q spacing
# =============================================================================

set -u

bench_name=ring
source "$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)/common.sh"
dut=$bench_here/ring_dut.sp
require_files "$dut" "$bench_here/ring_table.sh"
bench_start

vdd=$SIGNOFF_VDD
read -r vlow vmid vhigh < <(awk -v v="$vdd" 'BEGIN { printf "%.4g %.4g %.4g\n", 0.15, v / 2, v - 0.15 }')
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
jobs=${RING_JOBS:-1}
export RING_JOBS=$jobs
export RING_NODESETS=$SIGNOFF_DIR/nodesets    # for the map and flatness points

# ---- tuning map --------------------------------------------------------------
# Nodesets of an earlier run in the same folder would only seed Newton, but
# they are cleared so that each run starts from its own.
rm -rf "$RING_NODESETS"
bands=$(seq -s ' ' 0 15)
bash "$bench_here/ring_table.sh" "$SIGNOFF_DIR/table" "$bands" "$vlow $vmid $vhigh" > table.raw ||
    fail "tuning map failed (see $SIGNOFF_DIR/table)"

awk -v lo="$vlow" -v mid="$vmid" -v hi="$vhigh" '
    { f[$1, $2] = $3; seen[$1]++ }
    END {
        for (b = 0; b <= 15; b++) {
            if (seen[b] != 3 || !((b, lo) in f) || !((b, mid) in f) || !((b, hi) in f)) {
                print "incomplete row for band " b > "/dev/stderr"; exit 1
            }
            printf "band %2d  %7.3f  %7.3f  %7.3f\n", b, f[b, lo], f[b, mid], f[b, hi]
        }
    }' table.raw > ring_table.txt || fail "tuning map is incomplete"

# ---- figures from the map ----------------------------------------------------
figures=$(awk -v lo="$vlow" -v hi="$vhigh" '
    { b = $2; flo[b] = $3; fmid[b] = $4; fhi[b] = $5 }
    END {
        worst = 1e9
        for (b = 0; b < 15; b++) {
            step = fmid[b] - fmid[b + 1]
            if (step <= 0) {
                print "band " b + 1 " is not slower than band " b " at mid window" > "/dev/stderr"; exit 1
            }
            overlap = 100 * (fhi[b + 1] - flo[b]) / step
            if (overlap < worst) worst = overlap
        }
        best = -1
        for (b = 0; b <= 15; b++) {
            d = fmid[b] - 5.0; if (d < 0) d = -d
            if (best < 0 || d < dbest) { best = b; dbest = d }
        }
        printf "f_low_ghz = %.4f\n", flo[15]
        printf "f_high_ghz = %.4f\n", fhi[0]
        printf "overlap_min_pct = %.2f\n", worst
        printf "kvco_mid_ghz_per_v = %.4f\n", (fhi[best] - flo[best]) / (hi - lo)
        printf "band_5g = %d\n", best
    }' ring_table.txt) || fail "tuning map is not monotonic in band"
band_5g=$(echo "$figures" | awk '$1 == "band_5g" { print $3 }')

# ---- flatness ----------------------------------------------------------------
# The bands judged are those whose mid-window frequency lies in 4.0 to 5.0 GHz,
# with the nearest band beyond each end, so that the band the search keeps for
# any target and its neighbour across the target are both in. Each is run at
# 0.25 and 0.75 of vdd for the trim's secant and at five points W/8 apart over
# the middle half of the window (W = window width), whose differences give
# four local slopes.
flat_bands=$(awk '
    { fmid[$2] = $4 }
    END {
        fast = -1; slow = -1
        for (b = 0; b <= 15; b++) {
            if (fmid[b] > 5.0) fast = b
            else if (fmid[b] >= 4.0) list = list " " b
            else if (slow < 0) slow = b
        }
        if (fast >= 0) list = fast list
        if (slow >= 0) list = list " " slow
        print list
    }' ring_table.txt)
[ -n "${flat_bands// /}" ] || fail "no band lies near 4.0 to 5.0 GHz at mid window"
read -r vq1 vq3 g0 g1 g3 g4 < <(awk -v v="$vdd" -v lo="$vlow" -v hi="$vhigh" 'BEGIN {
    w = hi - lo; h = w / 8; a = lo + w / 4
    printf "%.4g %.4g %.4g %.4g %.4g %.4g\n", 0.25 * v, 0.75 * v, a, a + h, a + 3 * h, a + 4 * h }')
bash "$bench_here/ring_table.sh" "$SIGNOFF_DIR/flat" "$flat_bands" "$vq1 $g0 $g1 $g3 $g4 $vq3" > flat.raw ||
    fail "flatness points failed (see $SIGNOFF_DIR/flat)"

flat_figures=$(awk -v vq1="$vq1" -v vq3="$vq3" -v g0="$g0" -v g1="$g1" -v mid="$vmid" -v g3="$g3" -v g4="$g4" \
                   -v lo="$vlow" -v hi="$vhigh" -v bands="$flat_bands" '
    FNR == NR { fmap_lo[$2] = $3; fmap_mid[$2] = $4; fmap_hi[$2] = $5; next }
    { f[$1, $2] = $3 }
    END {
        n = split(bands, list, " ")
        v[0] = g0; v[1] = g1; v[2] = mid; v[3] = g3; v[4] = g4
        worst = -1; ratio_worst = 1
        for (i = 1; i <= n; i++) {
            b = list[i]
            f[b, mid] = fmap_mid[b]
            for (k = 0; k <= 4; k++) if (!((b, v[k]) in f)) { print "missing point of band " b > "/dev/stderr"; exit 1 }
            if (!((b, vq1) in f) || !((b, vq3) in f)) { print "missing secant point of band " b > "/dev/stderr"; exit 1 }
            secant = (f[b, vq3] - f[b, vq1]) / (vq3 - vq1)
            if (secant <= 0) { print "band " b " does not rise with vctrl" > "/dev/stderr"; exit 1 }
            line = sprintf("flat %2d  secant %6.3f  local", b, secant)
            for (k = 0; k < 4; k++) {
                ratio = (f[b, v[k + 1]] - f[b, v[k]]) / (v[k + 1] - v[k]) / secant
                error = 100 * (ratio > 1 ? ratio - 1 : 1 - ratio)
                if (error > worst) { worst = error; where = b }
                line = line sprintf("  %5.3f", ratio)
            }
            lower = (fmap_mid[b] - fmap_lo[b]) / (mid - lo)
            upper = (fmap_hi[b] - fmap_mid[b]) / (hi - mid)
            if (upper <= 0) { print "band " b " is flat in the upper half" > "/dev/stderr"; exit 1 }
            halves = lower / upper
            if ((halves > 1 ? halves : 1 / halves) > (ratio_worst > 1 ? ratio_worst : 1 / ratio_worst)) ratio_worst = halves
            print line sprintf("  halves %5.3f", halves) > "flat_table.txt"
        }
        printf "slope_error_pct = %.2f\n", worst
        printf "slope_error_band = %d\n", where
        printf "half_slope_ratio = %.3f\n", ratio_worst
    }' ring_table.txt flat.raw) || fail "flatness figures failed"

# ---- load on vctrl -----------------------------------------------------------
# vctrl ramps 20 mV up and back down about mid window in the 5.0 GHz band. The
# charge drawn over whole ring periods on each ramp, taken as a difference,
# gives the capacitance with any leakage cancelled. The ring's supply current
# is taken over the same periods. The run takes no nodeset, because from the
# band's nodeset its operating point moved by 31 uV at the follower and at ff
# the supply current read 1235.2 uA against 1238.3.
load_run() {
    local dir="$SIGNOFF_DIR/load" period tramp tmax bits k
    period=$(awk -v b="$band_5g" -v s="$speed" 'BEGIN { print 156 * (1 + 0.115 * b) / s }')
    tramp=$(awk -v p="$period" 'BEGIN { printf "%.0f", 6 * p }')
    tmax=$(awk -v p="$period" -v c="$cap" 'BEGIN { t = p / 58; if (t > c) t = c; printf "%.2fp", t }')
    bits=()
    for k in 3 2 1 0; do
        if (( (band_5g >> k) & 1 )); then bits+=("{vdd}"); else bits+=("0"); fi
    done
    mkdir -p "$dir"
    write_spiceinit "$dir"
    cat > "$dir/deck.sp" <<DECK
Ring load on vctrl at band $band_5g, vctrl $vmid V
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$dut"

* ---- supplies and controls ---------------------------------------------------
Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vctrl   vctrl  0  PWL(0 {$vmid-0.01} 300p {$vmid-0.01} {300p+${tramp}p} {$vmid+0.01} {300p+2*${tramp}p} {$vmid-0.01})
Vband3  band3  0  ${bits[0]}
Vband2  band2  0  ${bits[1]}
Vband1  band1  0  ${bits[2]}
Vband0  band0  0  ${bits[3]}

* ---- analysis ----------------------------------------------------------------
.ic v(p0)={vdd} v(p1)=0 v(p2)={vdd} v(p3)=0 v(n0)=0 v(n1)={vdd} v(n2)=0 v(n3)={vdd}
.options method=trap xmu=0.4 rshunt=1e10
.tran 1p {300p+2*${tramp}p} 0 $tmax

.control
set wr_singlescale
set wr_vecnames
run
wrdata load.dat v(clk_i) i(vctrl) i(vring) v(clk_q) v(clk_ib) v(clk_qb)
rusage everything
.endc
.end
DECK
    (cd "$dir" && ngspice -b deck.sp > log.1 2>&1) || echo "error: ngspice exit status $?" >> "$dir/log.1"
    err=$(log_error "$dir/log.1") && fail "load run failed in $dir: $err"
    "$measure" edges "$dir/load.dat" --signal 'v(clk_i)' --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
        > "$dir/edges.txt" 2> "$dir/measure.err" || fail "load run has no edges (see $dir)"
    awk -v t0=300e-12 -v tr="${tramp}e-12" -v rate="$(awk -v t="$tramp" 'BEGIN { print 0.02 / (t * 1e-12) }')" '
        FNR == NR { if ($1 == "edge") e[++n] = $3; next }
        FNR == 1 { next }
        { t[++m] = $1; i[m] = $3; r[m] = $4 }
        END {
            # whole periods inside each ramp, clear of its corners by 3/4 of a period
            for (k = 1; k <= n; k++) {
                if (e[k] > t0 + tr / 8 && !a1) a1 = e[k]
                if (e[k] < t0 + tr - tr / 8) b1 = e[k]
                if (e[k] > t0 + tr + tr / 8 && !a2) a2 = e[k]
                if (e[k] < t0 + 2 * tr - tr / 8) b2 = e[k]
            }
            if (!a1 || !b1 || !a2 || !b2 || b1 <= a1 || b2 <= a2) exit 1
            for (k = 2; k <= m; k++) {
                q = (i[k] + i[k - 1]) / 2 * (t[k] - t[k - 1])
                if (t[k - 1] >= a1 && t[k] <= b1) { q1 += q; qr += (r[k] + r[k - 1]) / 2 * (t[k] - t[k - 1]) }
                if (t[k - 1] >= a2 && t[k] <= b2) q2 += q
            }
            # i(vctrl) is the current into the source, so the load draws -i
            c = (-q1 / (b1 - a1) + q2 / (b2 - a2)) / (2 * rate)
            printf "vctrl_load_ff = %.1f\n", c * 1e15
            printf "ring_supply_ua = %.1f\n", qr / (b1 - a1) * 1e6
        }' "$dir/edges.txt" "$dir/load.dat" || fail "load run could not be measured (see $dir)"
    "$measure" iq "$dir/load.dat" --signals clk_i,clk_q,clk_ib,clk_qb --level "$half" \
        --start 300p --cycles 8 > "$dir/iq.txt" 2>> "$dir/measure.err" || fail "load run has no I/Q spacing (see $dir)"
    awk '$1 == "iq_error_deg" { print "iq_nominal_deg = " $3 }' "$dir/iq.txt"
}

# ---- header ------------------------------------------------------------------
# The ring cell's header line is run alone from the bias cell, its drain 0.1 V
# below vdd and its gate raised by 3 sigma of the bias pair's mismatch. The
# offset source stands for that draw and is no part of the design. Its
# current over the ring's supply current is the header's margin.
cell_line() {
    awk -v c="$1" -v d="$2" '
        tolower($1) == ".subckt" && $2 == c { inside = 1; next }
        tolower($1) == ".ends" { inside = 0 }
        inside && $1 == d { print; found = 1; exit }
        END { exit !found }' "$SIGNOFF_NETLIST"
}

# header_run SUPPLY_UA   the header's figures against the ring's supply current
header_run() {
    local supply=$1 dir="$SIGNOFF_DIR/header" device params pair_fins offset
    device=$(cell_line vco Nhdr) || fail "no header Nhdr in the vco cell"
    params=$(cell_line vco .param) || fail "no .param line in the vco cell"
    pair_fins=$(cell_line bias Np2 | grep -o 'nfin=[0-9]*' | cut -d= -f2)
    [[ $pair_fins =~ ^[1-9][0-9]*$ ]] || fail "no fin count for the bias pair Np2 in the bias cell"
    offset=$(awk -v s="$SIGNOFF_VTSIGMA" -v n="$pair_fins" 'BEGIN { printf "%.4g", 3 * s / sqrt(n) }')
    device=$(awk '{ $1 = "Nheader"; $2 = "drain"; $3 = "gate"; print }' <<< "$device")
    mkdir -p "$dir"
    write_spiceinit "$dir"
    cat > "$dir/deck.sp" <<DECK
Ring header capacity with its mirror 3 sigma weak
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
$params

Vdd      vdd    0      {vdd}
Xbias    vdd    0      nbias  pbias  bias
Voffset  gate   pbias  $offset
Vdrain   drain  0      {vdd-0.1}
$device

.control
op
print i(vdrain)
.endc
.end
DECK
    (cd "$dir" && ngspice -b deck.sp > log 2>&1) || echo "error: ngspice exit status $?" >> "$dir/log"
    err=$(log_error "$dir/log") && fail "header run failed in $dir: $err"
    awk -v o="$offset" -v s="$supply" '$1 == "i(vdrain)" && $2 == "=" { found = 1
            printf "header_capacity_ma = %.3f\nheader_offset_mv = %.2f\nheader_margin = %.2f\n", $3 * 1e3, o * 1e3, $3 * 1e6 / s }
        END { exit !found }' "$dir/log" || fail "header run printed no current (see $dir)"
}

# ---- mismatch ----------------------------------------------------------------
# Every device of the ring, buffers, bias and divider input gets its own
# delvtrand from the seed's netlist. The kit's DELVTRAND lowers |Vt| by its
# value for both device types, which leaves a symmetric draw unchanged. Each
# cell is instanced once in the deck, so a draw belongs to one device.
mismatch_cells="vco outbuf bias divbuf div23"

seed_netlists() {
    local dir="$SIGNOFF_DIR/mismatch" cell seed
    for cell in $mismatch_cells; do
        [ "$(awk -v c="$cell" 'toupper(substr($1, 1, 1)) == "X" && $NF == c { n++ } END { print n + 0 }' "$dut")" = 1 ] ||
            fail "$cell is not instanced exactly once in $dut"
    done
    mkdir -p "$dir"
    for seed in $(seq 1 "$seeds"); do
        "$measure" mismatch "$SIGNOFF_NETLIST" --out "$dir/seed_$seed.sp" --cells "${mismatch_cells// /,}" \
            --seed "$seed" --sigma "$SIGNOFF_VTSIGMA" > "$dir/seed_$seed.draws" 2> "$dir/seed_$seed.err" ||
            fail "mismatch netlist of seed $seed failed: $(cat "$dir/seed_$seed.err")"
    done
}

# The I/Q run is the latched start at the 5.0 GHz band and vctrl. The ring
# leaves the latch by 0.3 ns and its spacing has settled by 0.6 ns, within
# 0.05 deg of the spacing a nanosecond later, so the run measures five cycles
# from 0.6 ns to keep 30 seeds near 300 CPU-s. The window holds those cycles
# at 4.0 GHz, so a seed that runs slow is measured rather than counted as
# not started.
#
# The step is 1/50 of the 5.0 GHz cycle at every corner, above the tuning
# map's caps of 3 ps at tt and 2 ps at ff, which cuts the cost at ff by 40%.
# At ff a 4 ps step ran band 9 without a timestep error and moved the worst
# spacing by 0.03 deg against 2 ps. A run that stops on a timestep error is
# repeated at half the step, as the start cases are.
# retry_at_half_step LOG COMMAND...   runs COMMAND ATTEMPT, writing LOG.ATTEMPT
# A run stopped by a timestep error is repeated at half the step, at most twice.
retry_at_half_step() {
    local log=$1 attempt
    shift
    rm -f "$log".*
    for attempt in 1 2 4; do
        "$@" "$attempt"
        grep -q 'Timestep too small' "$log.$attempt" || break
    done
}

iq_cycles=5
iq_settle=0.6e-9

# iq_deck TITLE NETLIST TSTOP TMAX NODESET   the latched start at 5.0 GHz
# With NODESET "-" the run stops at its first steps and writes every node.
iq_deck() {
    local title=$1 netlist=$2 tstop=$3 tmax=$4 nodeset=$5 bits k store
    bits=()
    for k in 3 2 1 0; do
        if (( (band_5g >> k) & 1 )); then bits+=("{vdd}"); else bits+=("0"); fi
    done
    if [ "$nodeset" = - ]; then
        store="wrdata op.dat all"
        nodeset="* solved from scratch"
    else
        store="wrdata iq.dat v(clk_i) v(clk_q) v(clk_ib) v(clk_qb)"
        nodeset=".include \"$nodeset\""
    fi
    cat <<DECK
$title
.include "$SIGNOFF_HEADER"
.include "$netlist"
.include "$dut"

* ---- supplies and controls ---------------------------------------------------
Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vctrl   vctrl  0  $vctrl_5g
Vband3  band3  0  ${bits[0]}
Vband2  band2  0  ${bits[1]}
Vband1  band1  0  ${bits[2]}
Vband0  band0  0  ${bits[3]}

* ---- analysis ----------------------------------------------------------------
* The nodeset is the nominal latched state, from which Newton converges at once
* on every seed instead of falling back to gmin stepping.
.ic v(p0)={vdd} v(n0)={vdd} v(p1)=0 v(n1)=0 v(p2)={vdd} v(n2)={vdd} v(p3)=0 v(n3)=0
$nodeset
.options method=trap xmu=0.4 rshunt=1e10
.tran 1p $tstop 0 $tmax

.control
set wr_singlescale
set wr_vecnames
run
$store
rusage everything
.endc
.end
DECK
}

# iq_nodeset   the nominal latched state, solved once for every seed
iq_nodeset() {
    local dir="$SIGNOFF_DIR/iq_op"
    mkdir -p "$dir"
    write_spiceinit "$dir"
    iq_deck "Ring latched state at band $band_5g, vctrl $vctrl_5g V" "$SIGNOFF_NETLIST" 2p 1p - > "$dir/deck.sp"
    solve_nodeset "$dir" iq_nodeset.sp $ring_held_nodes || fail "no latched-state nodeset from $dir"
}

iq_run() {
    local seed=$1 attempt=$2
    local dir="$SIGNOFF_DIR/iq_s$seed" tstop tmax
    tstop=$(awk -v s="$iq_settle" -v n="$iq_cycles" 'BEGIN { printf "%.0fp", s * 1e12 + (n + 1.5) * 250 }')
    tmax=$(awk -v a="$attempt" 'BEGIN { printf "%.2fp", 200 / 50 / a }')
    mkdir -p "$dir"
    write_spiceinit "$dir"
    iq_deck "Ring I/Q with mismatch seed $seed, band $band_5g, vctrl $vctrl_5g V" \
        "$SIGNOFF_DIR/mismatch/seed_$seed.sp" "$tstop" "$tmax" "$SIGNOFF_DIR/iq_nodeset.sp" > "$dir/deck.sp"
    rm -f "$dir/iq.dat"
    (cd "$dir" && ngspice -b deck.sp > "log.$attempt" 2>&1) ||
        echo "error: ngspice exit status $?" >> "$dir/log.$attempt"
}

iq_case() { retry_at_half_step "$SIGNOFF_DIR/iq_s$1/log" iq_run "$1"; }

# Prints one row for a seed: seed, started, worst, quadrant, four errors, GHz.
# A seed that does not start gives no spacing and counts as a start failure.
iq_measure() {
    local seed=$1 dir="$SIGNOFF_DIR/iq_s$1" log edges out
    log=$(ls "$dir"/log.* | sort | tail -n 1)
    if log_error "$log" > /dev/null; then
        echo "I/Q run of seed $seed failed in $dir" >&2; return 1
    fi
    if out=$("$measure" edges "$dir/iq.dat" --signal clk_i --level "$half" 2>&1); then
        edges=$(echo "$out" | awk -v s="$iq_settle" '/^edge = / && $3 > s { n++ } END { print n + 0 }')
    elif echo "$out" | grep -q 'no rising edges'; then
        edges=0
    else
        echo "$out" >&2; return 1
    fi
    if [ "$edges" -le "$iq_cycles" ]; then
        echo "$seed 0"; return 0
    fi
    out=$("$measure" iq "$dir/iq.dat" --signals clk_i,clk_q,clk_ib,clk_qb --level "$half" --start "$iq_settle" \
          --cycles "$iq_cycles" 2>&1) || { echo "$out" >&2; return 1; }
    echo "$out" | awk -v s="$seed" '
        { v[$1] = $3 }
        END {
            printf "%d 1 %.4f %d %.4f %.4f %.4f %.4f %.5f\n", s, v["iq_error_deg"], v["iq_worst_quadrant"],
                v["iq_i_q_error_deg"], v["iq_q_ib_error_deg"], v["iq_ib_qb_error_deg"], v["iq_qb_i_error_deg"],
                v["iq_f_ghz"]
        }'
}

# ---- start-up ----------------------------------------------------------------
# The latched case solves the operating point with the ring held in the state
# that the even loop of main inverters can keep, then releases it. With uic the
# bias decoupling would start uncharged and switch the header off, so the ring
# would see a supply collapse instead of the latch. rshunt gives the divider's
# dynamic nodes a DC path for the held operating point.
start_run() {
    local name=$1 kind=$2 band=$3 vctrl=$4 attempt=$5
    local dir="$SIGNOFF_DIR/start_$name" period tstop tmax bits k supply ic settle
    settle=$(start_settle "$kind")
    period=$(awk -v b="$band" -v s="$speed" 'BEGIN { print 156 * (1 + 0.115 * b) / s }')
    tstop=$(awk -v p="$period" -v s="$settle" 'BEGIN { printf "%.0fp", s * 1e12 + 12 * p }')
    tmax=$(awk -v p="$period" -v a="$attempt" -v c="$cap" 'BEGIN { t = p / 58; if (t > c) t = c; printf "%.2fp", t / a }')
    bits=()
    for k in 3 2 1 0; do
        if (( (band >> k) & 1 )); then bits+=("SUPPLY"); else bits+=("0"); fi
    done
    if [ "$kind" = latch ]; then
        supply="{vdd}"
        ic=".ic v(p0)={vdd} v(n0)={vdd} v(p1)=0 v(n1)=0 v(p2)={vdd} v(n2)={vdd} v(p3)=0 v(n3)=0"
    else
        supply="PWL(0 0 1n {vdd})"
        ic="* every node but vctrl starts from 0 V"
    fi
    bits=("${bits[@]/SUPPLY/$supply}")

    mkdir -p "$dir"
    write_spiceinit "$dir"
    cat > "$dir/deck.sp" <<DECK
Ring start from $kind, band $band, vctrl $vctrl V
.include "$SIGNOFF_HEADER"
.include "${start_netlist:-$SIGNOFF_NETLIST}"
.include "$dut"

* ---- supplies and controls ---------------------------------------------------
Vdd     vdd    0  $supply
Vddl    vddl   0  $supply
Vctrl   vctrl  0  $vctrl
Vband3  band3  0  ${bits[0]}
Vband2  band2  0  ${bits[1]}
Vband1  band1  0  ${bits[2]}
Vband0  band0  0  ${bits[3]}

* ---- analysis ----------------------------------------------------------------
* A start stops at the last edge that it needs. The ramp takes its operating
* point with the supplies at 0 V rather than uic, because with uic ngspice 45
* fulfils the stop measure at 0 s and ends the run there. With a .meas line,
* batch ngspice would run the analysis again after the control section, so
* the section ends with quit.
$ic
.options method=trap xmu=0.4 rshunt=1e10 autostop
.meas tran edge_stop when v(clk_i)=$half rise=$start_count td=$settle
.tran 1p $tstop 0 $tmax

.control
set wr_singlescale
set wr_vecnames
run
wrdata start.dat v(clk_i)
rusage everything
quit
.endc
.end
DECK
    rm -f "$dir/start.dat"
    (cd "$dir" && ngspice -b deck.sp > "log.$attempt" 2>&1) ||
        echo "error: ngspice exit status $?" >> "$dir/log.$attempt"
}

# After a supply ramp the ring still runs up to twice its final period at 3 ns,
# while the bias settles, so edges are counted from 3 ns there and from 1 ns
# after a release from the latch. The window is 12 typical periods, and a start
# needs 6 rising edges in it.
start_count=6
start_settle() { if [ "$1" = latch ]; then echo 1e-9; else echo 3e-9; fi; }

start_case() { retry_at_half_step "$SIGNOFF_DIR/start_$1/log" start_run "$@"; }

start_edges() {
    local dir="$SIGNOFF_DIR/start_$1" settle out log
    settle=$(start_settle "$2")
    log=$(ls "$dir"/log.* | sort | tail -n 1)
    if stop_log_error "$log" > /dev/null; then
        echo "start run $1 failed in $dir" >&2; return 1
    fi
    if out=$("$measure" edges "$dir/start.dat" --signal 'v(clk_i)' --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" 2>&1); then
        echo "$out" | awk -v s="$settle" '/^edge = / && $3 > s { n++ } END { print n + 0 }'
    elif echo "$out" | grep -q 'no rising edges'; then
        echo 0
    else
        echo "$out" >&2; return 1
    fi
}

case ${SIGNOFF_PROCESS:-tt} in
    ss) speed=0.6  cap=4 ;;
    ff) speed=1.45 cap=2 ;;
    *)  speed=1.0  cap=3 ;;
esac
starts=(
    "latch_fast  latch  0   $vhigh"
    "latch_slow  latch  15  $vlow"
    "ramp_fast   ramp   0   $vhigh"
    "ramp_slow   ramp   15  $vlow"
)

# ---- 5.0 GHz point -----------------------------------------------------------
# vctrl for 5.0 GHz in band_5g, from the quadratic through its three map points
vctrl_5g=$(awk -v b="$band_5g" -v x0="$vlow" -v x1="$vmid" -v x2="$vhigh" '
    function f(x,    a, b, c) {
        a = y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
        b = y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
        c = y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1))
        return a + b + c - 5.0
    }
    $2 == b { y0 = $3; y1 = $4; y2 = $5; found = 1 }
    END {
        if (!found) exit 1
        lo = x0; hi = x2
        if (f(lo) * f(hi) > 0) { print "5.0 GHz lies outside band " b > "/dev/stderr"; exit 1 }
        for (k = 0; k < 60; k++) { m = (lo + hi) / 2; if (f(lo) * f(m) <= 0) hi = m; else lo = m }
        printf "%.4f\n", (lo + hi) / 2
    }' ring_table.txt) || fail "no vctrl gives 5.0 GHz in band $band_5g"

require_env SIGNOFF_SEEDS SIGNOFF_VTSIGMA
seeds=$SIGNOFF_SEEDS
[[ "$seeds" =~ ^[1-9][0-9]*$ ]] || fail "SIGNOFF_SEEDS must be a positive whole number, got '$seeds'"
seed_netlists
iq_nodeset

# ---- runs --------------------------------------------------------------------
# RING_MISMATCH_STARTS=1 adds the four start cases on every seed, 120 runs that
# cost about twice the rest of the bench, so CI leaves them to make ring-starts.
all_starts=${RING_MISMATCH_STARTS:-0}
load_run > load.txt &
running=1
for entry in "${starts[@]}"; do
    if [ "$running" -ge "$jobs" ]; then wait -n; running=$((running - 1)); fi
    start_case $entry &
    running=$((running + 1))
done
for seed in $(seq 1 "$seeds"); do
    if [ "$running" -ge "$jobs" ]; then wait -n; running=$((running - 1)); fi
    iq_case "$seed" &
    running=$((running + 1))
done
if [ "$all_starts" = 1 ]; then
    for seed in $(seq 1 "$seeds"); do
        for entry in "${starts[@]}"; do
            set -- $entry
            if [ "$running" -ge "$jobs" ]; then wait -n; running=$((running - 1)); fi
            start_netlist="$SIGNOFF_DIR/mismatch/seed_$seed.sp" start_case "${1}_s$seed" "$2" "$3" "$4" &
            running=$((running + 1))
        done
    done
fi
wait
for figure in vctrl_load_ff ring_supply_ua iq_nominal_deg; do
    grep -q "^$figure = " load.txt || fail "the load run printed no $figure"
done
header_figures=$(header_run "$(awk '$1 == "ring_supply_ua" { print $3 }' load.txt)") || exit 1

start_failures=0
rm -f start_edges.txt
for entry in "${starts[@]}"; do
    set -- $entry
    edges=$(start_edges "$1" "$2") || fail "start run $1 did not complete"
    echo "$1 $edges" >> start_edges.txt
    [ "$edges" -ge "$start_count" ] || start_failures=$((start_failures + 1))
done

# ---- I/Q figures -------------------------------------------------------------
rm -f iq_seeds.txt
for seed in $(seq 1 "$seeds"); do
    iq_measure "$seed" >> iq_seeds.txt || fail "I/Q run of seed $seed could not be measured"
done
iq_figures=$(awk -v n="$seeds" '
    { count++ }
    $2 == 0 { stopped++; next }
    !seen || $3 > worst { worst = $3; seed = $1; quadrant = $4; seen = 1 }
    !fmin || $9 < fmin { fmin = $9 }
    $9 > fmax { fmax = $9 }
    END {
        if (count != n) { print "expected " n " seeds, read " count > "/dev/stderr"; exit 1 }
        if (stopped) print "iq_error_deg is not given: " stopped " seeds did not oscillate" > "/dev/stderr"
        else {
            printf "iq_error_deg = %.4f\n", worst
            printf "iq_worst_seed = %d\n", seed
            printf "iq_worst_quadrant = %d\n", quadrant
            printf "iq_f_min_ghz = %.4f\n", fmin
            printf "iq_f_max_ghz = %.4f\n", fmax
        }
        printf "start_mismatch_failures = %d\n", stopped
    }' iq_seeds.txt) || fail "I/Q figures failed"
iq_cpu=$(analysis_seconds "$SIGNOFF_DIR"/iq_s*/log.*) || fail "no cpu time found in the I/Q logs"

if [ "$all_starts" = 1 ]; then
    all_failures=$(awk '$1 == "start_mismatch_failures" { print $3 }' <<< "$iq_figures")
    rm -f start_mismatch_edges.txt
    for seed in $(seq 1 "$seeds"); do
        for entry in "${starts[@]}"; do
            set -- $entry
            edges=$(start_edges "${1}_s$seed" "$2") || fail "start run ${1}_s$seed did not complete"
            echo "${1}_s$seed $edges" >> start_mismatch_edges.txt
            [ "$edges" -ge "$start_count" ] || all_failures=$((all_failures + 1))
        done
    done
    starts_cpu=$(analysis_seconds "$SIGNOFF_DIR"/start_*_s[0-9]*/log.*) || fail "no cpu time found in the seeded start logs"
fi

# ---- cpu time ----------------------------------------------------------------
cpu=$(bench_cpu_seconds) || fail "cannot read the CPU time of the bench"

# ---- report ------------------------------------------------------------------
echo "$figures"
echo "$flat_figures"
cat load.txt
echo "$header_figures"
echo "start_failures = $start_failures"
echo "vctrl_5g_v = $vctrl_5g"
echo "$iq_figures"
echo "mismatch_analysis_s = $iq_cpu"
if [ "$all_starts" = 1 ]; then
    echo "start_mismatch_all_failures = $all_failures"
    echo "mismatch_starts_analysis_s = $starts_cpu"
fi
echo "cpu_s = $cpu"
echo "band  f(${vlow} V)  f(${vmid} V)  f(${vhigh} V)  GHz"
sed 's/^band //' ring_table.txt | awk '{ printf "band %3d  %7.3f  %7.3f  %7.3f\n", $1, $2, $3, $4 }'
echo "local slope over secant at $g0 to $g4 V, secant from $vq1 to $vq3 V"
cat flat_table.txt
echo "I/Q error from 90 deg at band $band_5g, vctrl $vctrl_5g V, sigma $SIGNOFF_VTSIGMA V for one fin"
echo "seed  started  worst  quadrant  i-q  q-ib  ib-qb  qb-i  GHz"
awk '{ printf "seed %3d  %d", $1, $2; if ($2) printf "  %7.4f  %d  %7.4f  %7.4f  %7.4f  %7.4f  %8.5f", $3, $4, $5, $6, $7, $8, $9; printf "\n" }' iq_seeds.txt
