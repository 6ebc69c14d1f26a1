#!/usr/bin/env bash
# =============================================================================
# divider.sh    Divider speed margin over the visited bands
# =============================================================================

set -u

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/.." && pwd)
measure=$root/build/model/bobriq-measure
template=$here/divider_fmax.sp

fail() { echo "divider: $*" >&2; exit 1; }

# ---- environment -------------------------------------------------------------
for var in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD; do
    [ -n "${!var:-}" ] || fail "$var is not set"
done
[ -f "$SIGNOFF_HEADER" ]     || fail "missing header $SIGNOFF_HEADER"
[ -f "$SIGNOFF_NETLIST" ]    || fail "missing netlist $SIGNOFF_NETLIST"
[ -f "$template" ]           || fail "missing $template"
[ -f "$here/ring_table.sh" ] || fail "missing $here/ring_table.sh"
[ -x "$measure" ]            || fail "missing $measure (build model/ first)"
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
' "$SIGNOFF_NETLIST" > cells_once.sp || fail "netlist check failed on $SIGNOFF_NETLIST"
export SIGNOFF_NETLIST=$SIGNOFF_DIR/cells_once.sp

vdd=$SIGNOFF_VDD
read -r vmid vtop level < <(awk -v v="$vdd" 'BEGIN { printf "%.4g %.4g %.4g\n", v / 2, v - 0.15, v / 2 }')
ratios="16 17 18 19 20"
targets="4.0 4.25 4.5 4.75 5.0"
export RING_JOBS=2

above() { awk -v a="$1" -v b="$2" 'BEGIN { exit !(a > b) }'; }
calc()  { awk "BEGIN { printf \"%.4f\", $1 }"; }

# ---- band table --------------------------------------------------------------
# Only the bands that the search asks for are run, each once, so the table
# costs about half of a full 16-band sweep.
declare -A fmid
table() {
    local todo=() band freq vctrl
    for band in "$@"; do
        [ -n "${fmid[$band]:-}" ] || todo+=("$band")
    done
    [ ${#todo[@]} -gt 0 ] || return 0
    todo=($(printf '%s\n' "${todo[@]}" | sort -un))
    bash "$here/ring_table.sh" "$SIGNOFF_DIR/table" "${todo[*]}" "$vmid" > table.new ||
        fail "ring table failed for bands ${todo[*]} (see $SIGNOFF_DIR/table)"
    while read -r band vctrl freq; do
        fmid[$band]=$freq
    done < table.new
    cat table.new >> table.txt
    for band in "${todo[@]}"; do
        [ -n "${fmid[$band]:-}" ] || fail "no frequency for band $band"
    done
}

# ---- band search -------------------------------------------------------------
# The targets are searched side by side so that each step's bands run together.
# Above the target means too fast, so the bit stays set.
declare -A code visited
for target in $targets; do code[$target]=0; done
: > table.txt

for bit in 8 4 2 1; do
    trial=()
    for target in $targets; do trial+=($((code[$target] | bit))); done
    table "${trial[@]}"
    for target in $targets; do
        band=$((code[$target] | bit))
        visited[$band]=1
        if above "${fmid[$band]}" "$target"; then code[$target]=$band; fi
    done
done

final=()
for target in $targets; do final+=("${code[$target]}"); done
table "${final[@]}"
across=()
for target in $targets; do
    band=${code[$target]}
    visited[$band]=1
    if above "${fmid[$band]}" "$target"; then other=$((band + 1)); else other=$((band - 1)); fi
    if [ "$other" -ge 0 ] && [ "$other" -le 15 ]; then across+=("$other"); fi
done
[ ${#across[@]} -eq 0 ] || table "${across[@]}"
for band in "${across[@]}"; do visited[$band]=1; done

list=$(printf '%s\n' "${!visited[@]}" | sort -n | tr '\n' ' ')
fastest=$(echo "$list" | awk '{ print $1 }')
slower=$(echo "$list" | awk '{ print ($2 == "" ? $1 : $2) }')
echo "visited bands: $list"

# ---- settings ----------------------------------------------------------------
# Setting 1 is the fastest visited band at the window top, which defines f_req.
# Settings 2 to 6 run band 0 with vctrl tied to the ring supply, raised in
# 50 mV steps. Their frequencies are estimates until measured, extrapolated
# from the band table with 7% for each supply step.
names=(); bands=(); vrings=(); vctrls=(); guesses=()
add_setting() { names+=("$1"); bands+=("$2"); vrings+=("$3"); vctrls+=("$4"); guesses+=("$5"); }

if [ "$slower" -gt "$fastest" ]; then
    band_step=$(calc "(${fmid[$fastest]} / ${fmid[$slower]}) ^ (1 / ($slower - $fastest))")
else
    band_step=1.12
fi
add_setting "b${slower}_top"  "$slower"  "$vdd" "$vtop" "$(calc "${fmid[$slower]} * 1.07")"
add_setting "b${fastest}_top" "$fastest" "$vdd" "$vtop" "$(calc "${fmid[$fastest]} * 1.07")"
for step in 0 1 2 3 4; do
    vring=$(awk -v v="$vdd" -v k=$step 'BEGIN { printf "%.4g", v + 0.05 * k }')
    add_setting "b0_ring$vring" 0 "$vring" "$vring" \
        "$(calc "${fmid[$fastest]} * 1.08 * $band_step ^ $fastest * (1 + 0.07 * $step)")"
done
last=$((${#names[@]} - 1))

# ---- one ratio at one setting ------------------------------------------------
log_error() {
    grep -E -m1 'Timestep too small|[Ee]rror|aborted|fatal|not found|cannot' "$1"
}

# The cells start from the state set in div23, which puts the first output
# edge 14 input cycles in, so 2N + 20 cycles hold two whole output periods
# with six to spare. A run that shows fewer is repeated once with 3N + 10
# cycles, and one whose step exceeds 1/50 of the measured cycle is repeated
# at that frequency. An estimated frequency is given a spread of 8%, so the
# window is sized for the low end and the step for the high end. At ff the
# bias node can stop converging on the full step, so a run that ends on a
# timestep error is repeated with the step cut by 1.5.
run_ratio() {
    local index=$1 ratio=$2 guess=$3 spread=$4 shrink=$5
    local dir="$SIGNOFF_DIR/fmax_${names[$index]}_n$ratio" band=${bands[$index]}
    local p=$((ratio - 16)) period tstop tmax attempt err freq divide ok periods
    local cycles=$((2 * ratio + 20)) longest=$((3 * ratio + 10))
    local bits=() k
    for k in 3 2 1 0; do
        if (( (band >> k) & 1 )); then bits+=("{vdd}"); else bits+=("0"); fi
    done
    for k in 3 2 1 0; do
        if (( (p >> k) & 1 )); then bits+=("{vdd}"); else bits+=("0"); fi
    done
    rm -rf "$dir"; mkdir -p "$dir"
    cp .spiceinit "$dir/"

    for attempt in 1 2 3 4; do
        period=$(awk -v f="$guess" 'BEGIN { printf "%.3f", 1000 / f }')
        tstop=$(awk -v t="$period" -v c="$cycles" -v s="$spread" 'BEGIN { printf "%.0fp", 150 + c * t * s }')
        tmax=$(awk -v t="$period" -v s="$spread" -v k="$shrink" 'BEGIN { printf "%.3fp", t / s / k / 51.5 }')
        sed -e "s|@HEADER@|$SIGNOFF_HEADER|; s|@NETLIST@|$SIGNOFF_NETLIST|" \
            -e "s|@BAND@|$band|; s|@RATIO@|$ratio|g; s|@VRING@|${vrings[$index]}|g" \
            -e "s|@VCTRL@|${vctrls[$index]}|; s|@TSTOP@|$tstop|; s|@TMAX@|$tmax|" \
            -e "s|@B3@|${bits[0]}|; s|@B2@|${bits[1]}|; s|@B1@|${bits[2]}|; s|@B0@|${bits[3]}|" \
            -e "s|@P3@|${bits[4]}|; s|@P2@|${bits[5]}|; s|@P1@|${bits[6]}|; s|@P0@|${bits[7]}|" \
            "$template" > "$dir/deck.sp"
        rm -f "$dir/divider.dat"
        (cd "$dir" && ngspice -b deck.sp > "log.$attempt" 2>&1) ||
            echo "error: ngspice exit status $?" >> "$dir/log.$attempt"
        err=$(log_error "$dir/log.$attempt")
        if grep -q 'Timestep too small' "$dir/log.$attempt" && [ "$attempt" -lt 4 ]; then
            shrink=$(calc "$shrink * 1.5")
            continue
        fi
        if [ -n "$err" ] || [ ! -s "$dir/divider.dat" ]; then
            echo "divider: ${names[$index]} ratio $ratio failed: ${err:-no waveform}" >&2
            return 1
        fi

        freq=$("$measure" freq "$dir/divider.dat" --signal 'v(div_in)' --level "$level" --skip 3 |
            awk '$1 == "f_ghz" { print $3 }')
        [ -n "$freq" ] || { echo "divider: no frequency in $dir" >&2; return 1; }
        if above "$freq" "$(calc "$guess * $spread * 1.03")"; then
            guess=$freq; spread=1
            continue
        fi

        # A divider that gives no output edges at all is a failed divide.
        divide=$("$measure" divide "$dir/divider.dat" --in 'v(div_in)' --out 'v(div_out)' \
            --level "$level" --ratio "$ratio" --skip 0 2> "$dir/divide.err") || divide=""
        ok=$(echo "$divide" | awk '$1 == "divide_ok" { print $3 }')
        periods=$(echo "$divide" | awk '$1 == "out_periods" { print $3 }')
        if [ "${periods:-0}" -lt 2 ] && [ "$cycles" -lt "$longest" ]; then
            cycles=$longest
            above "$freq" "$(calc "$guess / $spread")" || { guess=$freq; spread=1; }
            continue
        fi
        if [ "${ok:-0}" = 1 ] && [ "${periods:-0}" -ge 2 ]; then ok=1; else ok=0; fi
        echo "$freq $ok ${periods:-0} $shrink" > "$dir/result"
        return 0
    done
    echo "divider: ${names[$index]} ratio $ratio found no fitting window in 4 runs" >&2
    return 1
}

# ---- one setting at every ratio ----------------------------------------------
# Ratio 16 runs first and its frequency and step size the other runs, which go
# in pairs.
# No pair starts once a ratio has failed. Each pair is waited for by process
# id, because wait -n can miss a run that ended during another wait and then
# reports no children. Prints "f_min all_ok f16".
declare -A tried_f tried_ok
result_of() { cat "$SIGNOFF_DIR/fmax_${names[$1]}_n$2/result" 2>/dev/null; }

run_setting() {
    local index=$1 ratio f ok periods status=0 failed=0 fmin="" first shrink pair pid pids
    for ratio in $ratios; do rm -f "$SIGNOFF_DIR/fmax_${names[$index]}_n$ratio/result"; done
    run_ratio "$index" 16 "${guesses[$index]}" 1.08 1 || return 1
    read -r first ok periods shrink <<< "$(result_of "$index" 16)"
    [ "$ok" = 1 ] || failed=1

    for pair in "17 18" "19 20"; do
        [ "$failed" = 0 ] || break
        pids=()
        for ratio in $pair; do
            run_ratio "$index" "$ratio" "$first" 1 "$shrink" &
            pids+=($!)
        done
        for pid in "${pids[@]}"; do wait "$pid" || status=1; done
        [ "$status" -eq 0 ] || return 1
        for ratio in $pair; do
            read -r f ok periods _ <<< "$(result_of "$index" "$ratio")"
            [ "$ok" = 1 ] || failed=1
        done
    done

    local all=1
    for ratio in $ratios; do
        if ! read -r f ok periods _ <<< "$(result_of "$index" "$ratio")" || [ -z "$f" ]; then
            all=0
            continue
        fi
        [ "$ok" = 1 ] || all=0
        if [ -z "$fmin" ] || above "$fmin" "$f"; then fmin=$f; fi
        echo "${names[$index]} ratio $ratio f_ghz $f divide_ok $ok out_periods $periods" >> settings.txt
    done
    echo "$fmin $all $first"
}

# A measured raised setting rescales the guesses of the others.
regress() {
    local index=$1 step k
    step=$((index - 2))
    for k in 2 3 4 5 6; do
        guesses[$k]=$(calc "$2 * (1 + 0.07 * ($k - 2)) / (1 + 0.07 * $step)")
    done
}

try() {
    local index=$1 result first
    result=$(run_setting "$index") || fail "setting ${names[$index]} did not run"
    read -r tried_f[$index] tried_ok[$index] first <<< "$result"
    [ -n "${tried_f[$index]}" ] || fail "setting ${names[$index]} gave no frequency"
    [ "$index" -lt 2 ] || regress "$index" "$first"
    echo "setting ${names[$index]}: $(calc "${tried_f[$index]}") GHz, every ratio divides: $([ "${tried_ok[$index]}" = 1 ] && echo yes || echo no)"
}

# ---- fmax search -------------------------------------------------------------
# The window top of the fastest visited band comes first, then the highest ring
# setting. If that fails, the raised settings between are bisected.
: > settings.txt
try 1
f_req=$(awk '$1 == "'"${names[1]}"'" && $3 == 16 { print $5 }' settings.txt)
[ -n "$f_req" ] || fail "no frequency at ${names[1]}"
fmax=0; bound=0
if [ "${tried_ok[1]}" = 1 ]; then
    low=1
    try "$last"
    if [ "${tried_ok[$last]}" = 1 ]; then
        low=$last; bound=1
    else
        high=$last
        for count in 1 2 3; do
            [ $((high - low)) -gt 1 ] || break
            middle=$(((low + high + 1) / 2))
            try "$middle"
            if [ "${tried_ok[$middle]}" = 1 ]; then low=$middle; else high=$middle; fi
        done
    fi
    fmax=${tried_f[$low]}
else
    try 0
    [ "${tried_ok[0]}" = 1 ] && fmax=${tried_f[0]}
fi

# ---- figures -----------------------------------------------------------------
cpu=$(find "$SIGNOFF_DIR" -name 'log.*' -exec grep -h 'Total analysis time' {} + |
    awk '{ s += $NF; n++ } END { if (n == 0) exit 1; printf "%.1f", s }') || fail "no CPU time in the logs"

echo "fastest visited band $fastest, band below it $slower"
[ "$bound" = 1 ] && echo "fmax is a lower bound: the highest ring setting divides at every ratio"
[ "$fmax" = 0 ] && echo "no setting divides at every ratio"
awk -v fmax="$fmax" -v freq="$f_req" -v cpu="$cpu" 'BEGIN {
    printf "f_req_ghz = %.4f\n", freq
    printf "fmax_ghz = %.4f\n", fmax
    printf "fmax_ratio = %.4f\n", fmax / freq
    printf "cpu_s = %s\n", cpu
}'
