#!/usr/bin/env bash
# =============================================================================
# logic.sh    Reset test and self-checking bench of the logic
# =============================================================================

set -u

bench_name=logic
source "$(dirname "${BASH_SOURCE[0]}")/common.sh"

# BOBRIQ_MODEL_DIR names another build of model/, for a private run.
model=${BOBRIQ_MODEL_DIR:-$bench_root/build/model}/bobriq-model
characterisation=$bench_root/tests/cases/model_tt.char
run_dir=${SIGNOFF_DIR:-$bench_root/build/logic}

# ---- environment -------------------------------------------------------------
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -x "$model" ] || fail "missing $model (make model first)"
require_files "$characterisation" "$bench_root/tb/reset_tb.sv" "$bench_root/tb/seq_tb.sv" "$bench_root/tb/arith_tb.sv" \
    "$bench_root/tb/calib_rules_pkg.sv" "$bench_root/rtl/bobriq_pkg.sv" "$bench_root/rtl/bobriq_ctrl.sv"
mkdir -p "$run_dir" || fail "cannot make $run_dir"
cd "$run_dir" || fail "cannot enter $run_dir"

# ---- sources -----------------------------------------------------------------
# Icarus needs a package ahead of its users, and a testbench ahead of the
# logic so that its timescale covers it.
package=$bench_root/rtl/bobriq_pkg.sv
rules=$bench_root/tb/calib_rules_pkg.sv
rtl=("$package")
for file in "$bench_root"/rtl/*.sv; do
    [ "$file" = "$package" ] || rtl+=("$file")
done

# figure NAME FILE   the number printed as "NAME = number" in FILE
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { v = $3 } END { print v }' "$2")
    [[ $value =~ ^[0-9]+$ ]] || fail "no $1 in $2"
    echo "$value"
}

# ---- reset test in Icarus ----------------------------------------------------
iverilog -g2012 -Wall -o reset.vvp -s reset_tb "$bench_root/tb/reset_tb.sv" "${rtl[@]}" \
    > iverilog.log 2>&1 || { cat iverilog.log >&2; fail "iverilog failed"; }
vvp -n reset.vvp > reset.log 2>&1 || { cat reset.log >&2; fail "reset test crashed"; }
grep -q '\$finish called' reset.log || fail "reset test did not finish"
reset_unknowns=$(figure reset_unknowns reset.log)

# ---- sequencer against an open-loop ring, in Icarus ---------------------------
iverilog -g2012 -o sequencer.vvp -s seq_tb "$package" "$rules" "$bench_root/tb/seq_tb.sv" "${rtl[@]:1}" \
    > iverilog_sequencer.log 2>&1 || { cat iverilog_sequencer.log >&2; fail "iverilog failed on the sequencer testbench"; }
vvp -n sequencer.vvp > sequencer.log 2>&1 || { cat sequencer.log >&2; fail "sequencer testbench crashed"; }
grep -q '\$finish called' sequencer.log || fail "sequencer testbench did not finish"
sequencer_failures=$(figure seq_failures sequencer.log)
sequencer_cases=$(grep -c '^case ' sequencer.log)

# ---- serial arithmetic against its formulas, in Icarus -----------------------
iverilog -g2012 -o arith.vvp -s arith_tb "$package" "$rules" "$bench_root/tb/arith_tb.sv" "$bench_root/rtl/trim_calc.sv" \
    "$bench_root/rtl/preset_calc.sv" "$bench_root/rtl/slope_scale.sv" \
    > iverilog_arith.log 2>&1 || { cat iverilog_arith.log >&2; fail "iverilog failed on the arithmetic testbench"; }
vvp -n arith.vvp > arith.log 2>&1 || { cat arith.log >&2; fail "arithmetic testbench crashed"; }
grep -q '\$finish called' arith.log || fail "arithmetic testbench did not finish"
arith_failures=$(figure arith_failures arith.log)
arith_checks=$(figure arith_checks arith.log)
[ "$arith_checks" -gt 0 ] || fail "arithmetic testbench made no check"
arith_cases=$(grep -c '^case ' arith.log)

# ---- bench cases around the model --------------------------------------------
"$model" logic "$characterisation" > bench.log 2>&1 || { tail -20 bench.log >&2; fail "bobriq-model logic failed"; }
failures=$(figure failures bench.log)
cases=$(figure cases bench.log)
counted=$(grep -c '^case ' bench.log)
[ "$counted" -eq "$cases" ] || fail "bench.log lists $counted cases but reports $cases"
awk '/^case / { name = $0 } /FAIL/ { if (name != shown) print name; shown = name; print }' sequencer.log arith.log bench.log >&2

# ---- figures -----------------------------------------------------------------
# No ngspice runs here, so cpu_s is the CPU time of Icarus and the model,
# taken from the shell's own count of its finished children.
times > times.log
cpu_s=$(tail -1 times.log | awk '
    { n = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); sub("s", "", part[2]); n += part[1] * 60 + part[2] } }
    END { if (NR == 0) exit 1; printf "%.1f", n }') || fail "cannot read times.log"

# The Icarus testbenches' checks and cases count with the model's.
echo "reset_unknowns = $reset_unknowns"
echo "model_failures = $failures"
echo "sequencer_failures = $sequencer_failures"
echo "arith_failures = $arith_failures"
echo "arith_checks = $arith_checks"
echo "failures = $((failures + sequencer_failures + arith_failures))"
echo "cases = $((cases + sequencer_cases + arith_cases))"
echo "cpu_s = $cpu_s"
