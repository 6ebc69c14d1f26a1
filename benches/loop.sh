#!/usr/bin/env bash
# =============================================================================
# loop.sh    Transistor loop lock from preset codes
# =============================================================================

set -u

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/.." && pwd)
measure=$root/build/model/bobriq-measure
ring_table=$here/ring_table.sh
dut=$here/loop_dut.sp

fail() { echo "loop: $*" >&2; exit 1; }

# ---- environment -------------------------------------------------------------
for var in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD; do
    [ -n "${!var:-}" ] || fail "$var is not set"
done
[ -f "$SIGNOFF_HEADER" ]  || fail "missing header $SIGNOFF_HEADER"
[ -f "$SIGNOFF_NETLIST" ] || fail "missing netlist $SIGNOFF_NETLIST"
[ -x "$measure" ]         || fail "missing $measure (build model/ first)"
[ -f "$ring_table" ]      || fail "missing $ring_table"
[ -f "$dut" ]             || fail "missing $dut"
command -v ngspice >/dev/null || fail "ngspice not found"
mkdir -p "$SIGNOFF_DIR" || fail "cannot make $SIGNOFF_DIR"
cd "$SIGNOFF_DIR" || fail "cannot enter $SIGNOFF_DIR"
printf 'osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\nset ng_nomodcheck\n' > .spiceinit

# ---- netlist -----------------------------------------------------------------
# A cell listed beside its parent would arrive twice, and ngspice fails on the
# second copy of a subcircuit that holds a .param line. The bench lists name
# the highest blocks only, so this is a guard: exact repeats are dropped, and a
# name defined two different ways stops the run.
awk '
    tolower($1) == ".subckt" { name = tolower($2); block = $0 "\n"; inside = 1; next }
    inside {
        block = block $0 "\n"
        if (tolower($1) != ".ends") next
        inside = 0
        if (!(name in seen)) { seen[name] = block; printf "%s", block }
        else if (seen[name] != block) { print "subcircuit " name " is defined twice, in different ways" > "/dev/stderr"; exit 1 }
        next
    }
    { print }
' "$SIGNOFF_NETLIST" > cells_once.sp || fail "cannot read $SIGNOFF_NETLIST"
export SIGNOFF_NETLIST=$SIGNOFF_DIR/cells_once.sp

# ---- settings ----------------------------------------------------------------
vdd=$SIGNOFF_VDD
ratio=${BOBRIQ_RATIO:-20}
[[ $ratio =~ ^(1[6-9]|20)$ ]] || fail "BOBRIQ_RATIO must be 16 to 20"
target_ghz=$(awk -v n="$ratio" 'BEGIN { printf "%.4g", n * 0.25 }')
gain_target=13500            # Icp*Kvco/N in A*Hz/V, 150 uA x 90 MHz/V
unit_current=16.5e-6
phase_error=200e-12
tstop=${LOOP_TSTOP:-500n}
# 4 ps is 1/50 of a 5 GHz cycle. Against a 2 ps step it moved the ring by
# 0.09 % in frequency, which the loop absorbs, left the spread of its periods
# at 0.26 ps, and halved the CPU time.
max_step=4p
[[ $tstop =~ ^[0-9]+n$ ]] || fail "LOOP_TSTOP must be whole nanoseconds, as 500n"
level=$(awk -v v="$vdd" 'BEGIN { printf "%.4g", v / 2 }')
read -r vlow vmid vhigh < <(awk -v v="$vdd" 'BEGIN { printf "%.4g %.4g %.4g\n", v / 4, v / 2, 3 * v / 4 }')

log_error() {
    grep -E -m1 'Timestep too small|[Ee]rror|aborted|fatal|not found|cannot' "$1"
}

ring_freq() {
    local band=$1 vctrl=$2 line
    line=$(bash "$ring_table" ring "$band" "$vctrl") || fail "ring run failed at band $band, vctrl $vctrl"
    set -- $line
    [ "$#" -eq 3 ] || fail "ring table line '$line' not understood"
    echo "$3"
}

# ---- band --------------------------------------------------------------------
# Binary search at mid control, as the calibration does, then the neighbour
# across the target is tried and the nearer band kept.
declare -A fmid
band=0
for bit in 8 4 2 1; do
    try=$((band + bit))
    fmid[$try]=$(ring_freq "$try" "$vmid")
    if awk -v f="${fmid[$try]}" -v t="$target_ghz" 'BEGIN { exit !(f >= t) }'; then
        band=$try
    fi
done
[ -n "${fmid[$band]:-}" ] || fmid[$band]=$(ring_freq "$band" "$vmid")
if [ "$band" -lt 15 ]; then
    next=$((band + 1))
    [ -n "${fmid[$next]:-}" ] || fmid[$next]=$(ring_freq "$next" "$vmid")
    if awk -v a="${fmid[$band]}" -v b="${fmid[$next]}" -v t="$target_ghz" \
        'BEGIN { da = a - t; db = b - t; exit !((db < 0 ? -db : db) < (da < 0 ? -da : da)) }'; then
        band=$next
    fi
fi

# ---- trim --------------------------------------------------------------------
flow=$(ring_freq "$band" "$vlow")
fhigh=$(ring_freq "$band" "$vhigh")
read -r kvco trim < <(awk -v lo="$flow" -v hi="$fhigh" -v v="$vdd" -v g="$gain_target" \
    -v n="$ratio" -v u="$unit_current" 'BEGIN {
        k = (hi - lo) * 1e9 / (v / 2)
        if (k <= 0) { print "nan -1"; exit }
        t = int(g * n / k / u - 4 + 0.5)
        if (t < 0) t = 0
        if (t > 15) t = 15
        printf "%.4g %d\n", k, t
    }')
[ "$trim" -ge 0 ] || fail "ring gain in band $band is not positive ($flow to $fhigh GHz)"

# ---- decks -------------------------------------------------------------------
bits() { local code=$1 name=$2 k; for k in 3 2 1 0; do printf '.param %s%d=%d\n' "$name" "$k" $(((code >> k) & 1)); done; }

write_deck() {
    local name=$1 tref=$2 pump=$3 stop=$4 vectors=$5 chunk=${6:-0} t
    {
        echo "Loop at N = $ratio, band $band, trim $trim"
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        bits "$band" band
        bits "$trim" trim
        bits $((ratio - 16)) ratio
        echo ".param tref=$tref pump=$pump"
        echo ".include \"$dut\""
        # The PFD's dynamic nodes leave the operating point singular at ff
        # without the shunts, which hold a 1 fF node for about 10 us. xmu is
        # left at its default because 0.4 raised the ring by 0.5 % at tt.
        echo ".options method=trap rshunt=1e10"
        echo ".tran 1p $stop 0 $max_step"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "save $vectors"
        # A long run stops every chunk to write its waveform so far, so a run
        # cut short by a time-out still leaves its record. Each file holds
        # the whole run up to its time.
        if [ "$chunk" -gt 0 ]; then
            for ((t = chunk; t < ${stop%n}; t += chunk)); do
                echo "stop when time > ${t}n"
                [ "$t" -eq "$chunk" ] && echo "run" || echo "resume"
                echo "wrdata ${name}_$t.txt $vectors"
                echo "delete all"
            done
            echo "resume"
        else
            echo "run"
        fi
        echo "wrdata $name.txt $vectors"
        echo "rusage everything"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}

run_deck() {
    local name=$1 err
    rm -f "$name.txt" "$name"_*.txt
    ngspice -b "$name.sp" > "$name.log" 2>&1 || fail "ngspice exit status $? on $name (see $name.log)"
    err=$(log_error "$name.log")
    [ -z "$err" ] || fail "$name: $err"
    [ -s "$name.txt" ] || fail "$name wrote no waveform"
}

# ---- start phase -------------------------------------------------------------
# The pump is off in the short run, so its divider edges are those of the main
# run up to the first reference edge. The reference is then placed 200 ps after
# the first divider edge, so the loop starts with DIV early.
tref0=300p
write_deck start "$tref0" 0 6n "v(clk_ref) v(clk_div)"
run_deck start
tref_edge=$("$measure" edges start.txt --signal 'v(clk_ref)' --level "$level" | awk 'NR == 1 { print $3 }')
div_edge=$("$measure" edges start.txt --signal 'v(clk_div)' --level "$level" | awk 'NR == 1 { print $3 }')
[ -n "$tref_edge" ] && [ -n "$div_edge" ] || fail "no reference or divider edge in the start run"
tref=$(awk -v t0=300e-12 -v r="$tref_edge" -v d="$div_edge" -v e="$phase_error" \
    'BEGIN { printf "%.6gp", (t0 + d + e - r) * 1e12 }')

# ---- lock run ----------------------------------------------------------------
write_deck lock "$tref" 1 "$tstop" "v(clk_ref) v(clk_div) v(xdut.vctrl) v(clk_i) i(vdd)" 50
run_deck lock

awk 'NR == 1 { for (i = 1; i <= NF; i++) col[$i] = i; print "time vctrl ref div"; next }
     { print $1, $col["v(xdut.vctrl)"], $col["v(clk_ref)"], $col["v(clk_div)"] }' lock.txt > loop_wave.txt ||
    fail "cannot write loop_wave.txt"

# ---- figures -----------------------------------------------------------------
lock_out=$("$measure" lock lock.txt --ref 'v(clk_ref)' --div 'v(clk_div)' --level "$level" --period 4n --cycles 10) ||
    fail "lock measure failed"
spur_out=$("$measure" spur lock.txt --signal 'v(clk_i)' --level "$level" --fref 250meg --cycles 10) ||
    fail "spur measure failed"
power_out=$("$measure" power lock.txt --current 'i(vdd)' --vdd "$vdd" --period 4n --cycles 10) ||
    fail "power measure failed"
start_error=$( { "$measure" edges lock.txt --signal 'v(clk_ref)' --level "$level" | awk 'NR == 1 { print "ref", $3 }'
                 "$measure" edges lock.txt --signal 'v(clk_div)' --level "$level" | awk '{ print "div", $3 }'; } |
    awk '$1 == "ref" { r = $2; next } $2 <= r { d = $2 } END { if (d == "") exit 1; printf "%.2f", (r - d) * 1e12 }') ||
    fail "no divider edge before the first reference edge"
vctrl_final=$(tail -n 1 loop_wave.txt | awk '{ print $2 }')
cpu=$(cat ring/*/log.* start.log lock.log 2>/dev/null |
    awk '/Total analysis time \(seconds\)/ { s += $NF } END { printf "%.1f", s }')

echo "$lock_out"
echo "$spur_out"
echo "$power_out"
echo "band_used = $band"
echo "trim_used = $trim"
echo "kvco_ghz_per_v = $(awk -v k="$kvco" 'BEGIN { printf "%.4g", k / 1e9 }')"
echo "start_error_ps = $start_error"
echo "vctrl_final_v = $vctrl_final"
echo "cpu_s = $cpu"
