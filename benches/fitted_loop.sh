# =============================================================================
# fitted_loop.sh    Ring fit, calibration and decks of the fitted loop
# =============================================================================
# Sourced after common.sh. The caller sets vdd, ratio, band, trim and
# target_ghz, and enters its run folder.

dut=$bench_here/loop_dut.sp
settle_deck=$bench_here/loop/settle.sp
step_deck=$bench_here/loop/step.sp
require_files "$dut" "$settle_deck" "$step_deck" "$bench_here/loop_fitted.sp" \
    "$bench_here/behavioural/ring_div_model.sp"
write_corner_include .

# ---- settings ----------------------------------------------------------------
# Every transistor ring run and every ring point of the fit uses this maximum
# step, because the ring's frequency depends on it (0.09 % between 2 and 4 ps,
# which is 3.6 ps of edge error a reference cycle).
max_step=4p

level=$(awk -v v="$vdd" 'BEGIN { printf "%.4g", v / 2 }')
fit_vctrls=$(awk -v v="$vdd" 'BEGIN { for (k = 2; k <= 6; k++) printf "%.4g ", v * k / 8 }')
read -r vlow vmid vhigh < <(echo "$fit_vctrls" | awk '{ print $1, $3, $5 }')

# ---- helpers -----------------------------------------------------------------
progress() { echo "$bench_name: $*" | tee -a progress.log >&2; }

check_log() {
    local log=$1 err
    err=$(log_error "$log")
    [ -z "$err" ] || fail "$log: $err"
}

bits() { local code=$1 name=$2 k; for k in 3 2 1 0; do printf '.param %s%d=%d\n' "$name" "$k" $(((code >> k) & 1)); done; }

# reference_pwl FIRST COUNT STEP_AT STEP_PS   PWL clock, edges of 20 ps
# Edge k (from 1) rises at FIRST + (k - 1) * 4 ns, and from edge STEP_AT on
# every edge comes STEP_PS later. Before FIRST the reference is held low.
reference_pwl() {
    awk -v first="$1" -v count="$2" -v at="$3" -v shift="$4" -v v="$vdd" 'BEGIN {
        printf "Vref ref_src 0 PWL(0 0"
        for (k = 1; k <= count; k++) {
            t = first + (k - 1) * 4000 + (k >= at ? shift : 0)
            printf "\n+ %.3fp 0 %.3fp %s %.3fp %s %.3fp 0", t, t + 20, v, t + 2000, v, t + 2020
        }
        print ")"
    }'
}

edges() { "$measure" edges "$1" --signal "$2" --level "$level" | awk '{ print $3 }'; }

# cycle_errors FILE   "k div-ref" in ps for every reference edge with a DIV edge near it
cycle_errors() {
    local file=$1
    { edges "$file" 'v(clk_ref)' | awk '{ print "r", $1 }'
      edges "$file" 'v(clk_div)' | awk '{ print "d", $1 }'; } |
    awk '$1 == "r" { r[++nr] = $2 } $1 == "d" { d[++nd] = $2 }
         END {
             for (k = 1; k <= nr; k++) {
                 best = ""
                 for (j = 1; j <= nd; j++)
                     if (best == "" || (d[j] - r[k]) ^ 2 < (best - r[k]) ^ 2) best = d[j]
                 if (best != "" && (best - r[k]) ^ 2 < 1e-18) printf "%d %.4f\n", k, (best - r[k]) * 1e12
             }
         }'
}

# ---- ring points -------------------------------------------------------------
# ring_point and ring_points (benches/ring/point.sh) run the ring of the loop
# with the top's wire loads and the loop runs' options, because without the
# wire loads the ring ran 0.8 % fast and with xmu=0.4 a further 1.0 %, both
# against the ring inside the whole loop at tt.
source "$bench_here/ring/point.sh"

# fit_ring SHIFT_HZ   prints the coefficients, lock voltage, local slope, load
# and the frequencies at 0.25 and 0.75 of vdd (Hz)
fit_ring() {
    awk -v shift="$1" -v v0="$vmid" -v t="$target_ghz" -v lo="$vlow" -v hi="$vhigh" -v vdd="$vdd" '
    function f(x) { return p[0] + p[1] * x + p[2] * x ^ 2 + p[3] * x ^ 3 + p[4] * x ^ 4 - t * 1e9 }
    { x[NR] = $1 - v0; y[NR] = $2 * 1e9 + shift; c[NR] = $3 }
    END {
        n = NR
        if (n != 5) { print "nan"; exit }
        for (r = 0; r < n; r++) {
            for (s = 0; s < n; s++) a[r, s] = x[r + 1] ^ s
            b[r] = y[r + 1]
        }
        for (q = 0; q < n; q++)
            for (r = q + 1; r < n; r++) {
                m = a[r, q] / a[q, q]
                for (s = q; s < n; s++) a[r, s] -= m * a[q, s]
                b[r] -= m * b[q]
            }
        for (r = n - 1; r >= 0; r--) {
            s = b[r]; for (k = r + 1; k < n; k++) s -= a[r, k] * p[k]
            p[r] = s / a[r, r]
        }
        # lock voltage by bisection inside the window
        xl = lo - v0; xh = hi - v0; fl = f(xl)
        if (fl * f(xh) > 0) { print "nan"; exit }
        for (k = 0; k < 60; k++) {
            xm = (xl + xh) / 2
            if (f(xm) * fl > 0) { xl = xm; fl = f(xm) } else xh = xm
        }
        xm = (xl + xh) / 2
        g = p[1] + 2 * p[2] * xm + 3 * p[3] * xm ^ 2 + 4 * p[4] * xm ^ 3
        # load on vctrl, interpolated between the nearest points
        for (k = 1; k < n - 1 && x[k + 1] < xm; k++) ;
        w = (xm - x[k]) / (x[k + 1] - x[k]); if (w < 0) w = 0; if (w > 1) w = 1
        printf "%.9g %.9g %.9g %.9g %.9g %.6f %.6g %.4g %.9g %.9g\n", p[0], p[1], p[2], p[3], p[4], xm + v0, g,
            c[k] + w * (c[k + 1] - c[k]), f(vdd / 4 - v0) + t * 1e9, f(3 * vdd / 4 - v0) + t * 1e9
    }' fit_points.txt
}

# ---- transistor decks --------------------------------------------------------
# whole_deck NAME VSTART PUMP STOP REFERENCE VECTORS [CHUNK]
# The whole transistor loop. A run longer than CHUNK ns writes its waveform
# every CHUNK ns, so a run cut short still leaves its record. Set,
# whole_next_ratio and whole_ratio_at (with its unit, as 41.2n) change N
# during the run, and whole_next_trim and whole_trim_at the trim; unset, both
# are held past the run's end.
whole_deck() {
    local name=$1 vstart=$2 pump=$3 stop=$4 reference=$5 vectors=$6 chunk=${7:-0} t
    {
        echo "Whole loop at N = $ratio, band $band, trim $trim"
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        bits "$band" band
        bits "$trim" trim
        bits $((ratio - 16)) ratio
        bits "${whole_next_trim:-$trim}" next_trim
        bits $((${whole_next_ratio:-$ratio} - 16)) next_ratio
        echo ".param trim_at=${whole_trim_at:-1} ratio_at=${whole_ratio_at:-1}"
        echo ".param pump=$pump vstart=$vstart"
        echo "$reference"
        echo ".include \"$dut\""
        # The PFD's dynamic nodes leave the operating point singular at ff
        # without the shunts, which hold a 1 fF node for about 10 us.
        echo ".options method=trap rshunt=1e10"
        echo ".tran 1p ${stop}n 0 $max_step"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "save $vectors"
        if [ "$chunk" -gt 0 ]; then
            for ((t = chunk; t < stop; t += chunk)); do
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

# ---- fitted decks ------------------------------------------------------------
# The committed decks in benches/loop read the run's values from NAME.param,
# written here, and write NAME.txt.

# fit_params   the fitted ring and divider
fit_params() {
    echo ".param fit_a0=$fit_a0 fit_a1=$fit_a1 fit_a2=$fit_a2 fit_a3=$fit_a3 fit_a4=$fit_a4 fit_v0=$vmid"
    echo ".param fit_delay=${div_delay}p fit_cload=$cload"
}

# run_deck NAME [DECK]   runs DECK (NAME.sp by default) into NAME.log and NAME.txt
run_deck() {
    local name=$1 deck=${2:-$1.sp}
    rm -f "$name.txt" "$name"_*.txt
    ngspice -b "$deck" > "$name.log" 2>&1 || fail "ngspice exit status $? on $name (see $name.log)"
    check_log "$name.log"
    [ -s "$name.txt" ] || fail "$name wrote no waveform"
    progress "$name done, $(analysis_seconds "$name.log") s of analysis"
}

# ---- calibration run ---------------------------------------------------------
quiet_ref='Vref ref_src 0 0'

# calibrate_fit   shifts the fit to the ring inside the loop and sets div_delay
# The whole loop with its pump off runs at the fitted lock voltage. vctrl dips
# by about 25 mV as the ring starts, since the varactors take charge, and
# recovers through R3 in about 2 ns. The ring's frequency from 4 to 9 ns at the
# mean vctrl there shifts the fit, so that the fitted ring passes through the
# transistor ring inside the loop, and gives the divider's delay.
calibrate_fit() {
    v_fit=$v_lock
    whole_deck calibrate "$v_fit" 0 9 "$quiet_ref" "v(clk_i) v(clk_div) v(xdut.vctrl)"
    run_deck calibrate
    read -r f_loop v_loop < <(
        { edges calibrate.txt 'v(clk_i)' | awk '{ print "e", $1 }'
          awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(xdut.vctrl)") c = i; next } { print "w", $1, $c }' calibrate.txt; } |
        awk '$1 == "e" && $2 > 4e-9 { e[++n] = $2 } $1 == "w" && $2 > 4e-9 { if (m++) { s += ($2 - t) * (v + $3) / 2; d += $2 - t } t = $2; v = $3 }
             END { if (n < 10 || d <= 0) exit 1; printf "%.9g %.6f\n", (n - 1) / (e[n] - e[1]), s / d }') ||
        fail "too few ring edges in the calibration run"
    shift_hz=$(awk -v f="$f_loop" -v v="$v_loop" -v v0="$vmid" -v a0="$fit_a0" -v a1="$fit_a1" -v a2="$fit_a2" -v a3="$fit_a3" -v a4="$fit_a4" \
        'BEGIN { x = v - v0; printf "%.6g\n", f - (a0 + x * (a1 + x * (a2 + x * (a3 + x * a4)))) }')
    read -r fit_a0 fit_a1 fit_a2 fit_a3 fit_a4 v_lock slope cload f_quarter f_three < <(fit_ring "$shift_hz")
    [ -n "${v_lock:-}" ] && [ "$v_lock" != nan ] || fail "target $target_ghz GHz is outside band $band's window after the calibration"
    div_delay=$({ edges calibrate.txt 'v(clk_div)' | awk '{ print "d", $1 }'; edges calibrate.txt 'v(clk_i)' | awk '{ print "i", $1 }'; } |
        sort -k2,2g | awk '$2 > 4e-9 && $1 == "i" { t = $2 } $2 > 4e-9 && $1 == "d" && t != "" { printf "%.3f\n", ($2 - t) * 1e12; exit }')
    [ -n "$div_delay" ] || fail "no divider edge after a ring edge in the calibration run"
    progress "calibration: ring at $(awk -v f="$f_loop" 'BEGIN { printf "%.5g", f / 1e9 }') GHz at $v_loop V, fit shifted by $(awk -v s="$shift_hz" 'BEGIN { printf "%.3g", s / 1e6 }') MHz, lock at $v_lock V"
}
