# =============================================================================
# point.sh    Ring points of the loop's ring deck
# =============================================================================
# Sourced after common.sh. The caller sets vdd and jobs, and max_step when
# the points must run at another step than the loop's 4 ps.

ring_point_deck=$bench_here/ring/point.sp
require_files "$ring_point_deck" "$bench_here/ring_dut.sp"
declare -F progress > /dev/null || progress() { echo "$bench_name: $*" | tee -a progress.log >&2; }

# ring_window BAND   hold and ramp (ps) of a point in BAND
# About ten cycles of hold and at least 1.2 ns of ramp, from a period estimate
# that grows with the band code and is scaled by the process corner.
ring_window() {
    awk -v b="$1" -v p="${SIGNOFF_PROCESS:-tt}" 'BEGIN {
        s = p == "ss" ? 0.6 : p == "ff" ? 1.45 : 1.0
        t = 111 * (1 + 0.19 * b) / s
        r = 5 * t < 1200 ? 1200 : 5 * t
        printf "%.0f %.0f\n", 400 + 11 * t, r }'
}

# ring_point BAND VCTRL DIR   prints "f_ghz cload_f"
# The ring runs at vctrl for about ten cycles, then vctrl ramps by 30 mV. The
# frequency is taken over whole cycles of the hold, and the ring's load on
# vctrl from the mean current of whole cycles of the ramp less that of the
# hold (bobriq-measure ringpoint).
ring_point() {
    local band=$1 vctrl=$2 dir=$3 hold ramp level
    read -r hold ramp < <(ring_window "$band")
    level=$(awk -v v="$vdd" 'BEGIN { printf "%.4g", v / 2 }')
    mkdir -p "$dir" && write_spiceinit "$dir" && write_corner_include "$dir" || fail "cannot set up $dir"
    printf '.param band=%d vctrl=%s hold=%sp ramp=%sp swing=0.03 tmax=%s\n' \
        "$band" "$vctrl" "$hold" "$ramp" "${max_step:-4p}" > "$dir/point.param" || fail "cannot write $dir/point.param"

    (cd "$dir" && rm -f ring.dat && ngspice -b "$ring_point_deck" > log 2>&1) || fail "ngspice exit status $? in $dir"
    local err
    err=$(log_error "$dir/log")
    [ -z "$err" ] || fail "$dir/log: $err"
    [ -s "$dir/ring.dat" ] || fail "$dir wrote no waveform"

    "$measure" ringpoint "$dir/ring.dat" --signal 'v(clk_i)' --current 'i(vctrl)' --level "$level" \
        --start 0.4n --hold "${hold}p" --ramp "${ramp}p" --swing 0.03 > "$dir/point.txt" 2> "$dir/measure.err" ||
        fail "ring point band $band vctrl $vctrl: $(cat "$dir/measure.err")"
    awk '/^f_ghz = / { f = $3 } /^cload_f = / { c = $3 }
         END { if (f == "" || c == "") exit 1; printf "%.6f %.4g\n", f, c }' "$dir/point.txt" ||
        fail "ring point band $band vctrl $vctrl: no figures in $dir/point.txt"
}

# ring_pairs "BAND:VCTRL ..."   prints "band vctrl f_ghz cload_f", every point
# side by side, jobs at a time, in ring/bBAND_vVCTRL
ring_pairs() {
    local pair band vctrl running=0 status=0
    mkdir -p ring || fail "cannot make ring"
    for pair in $1; do
        band=${pair%%:*} vctrl=${pair#*:}
        ( ring_point "$band" "$vctrl" "ring/b${band}_v$vctrl" > "ring/b${band}_v$vctrl.result" &&
          progress "ring point band $band vctrl $vctrl: $(cat "ring/b${band}_v$vctrl.result")" ) &
        running=$((running + 1))
        if [ "$running" -ge "$jobs" ]; then wait -n || status=1; running=$((running - 1)); fi
    done
    while [ "$running" -gt 0 ]; do wait -n || status=1; running=$((running - 1)); done
    [ "$status" -eq 0 ] || fail "ring points failed among $1"
    for pair in $1; do
        band=${pair%%:*} vctrl=${pair#*:}
        echo "$band $vctrl $(cat "ring/b${band}_v$vctrl.result")"
    done
}

# ring_grid "BANDS" "VCTRLS"   ring_pairs over every band and vctrl
ring_grid() {
    local band vctrl pairs=()
    for band in $1; do
        for vctrl in $2; do pairs+=("$band:$vctrl"); done
    done
    ring_pairs "${pairs[*]}"
}

# ring_points BAND "VCTRLS"   prints "vctrl f_ghz cload_f"
ring_points() {
    local grid
    grid=$(ring_grid "$1" "$2") || fail "ring points of band $1 failed"
    awk '{ print $2, $3, $4 }' <<< "$grid"
}
