#!/usr/bin/env bash
# =============================================================================
# synth.sh    Generic Yosys synthesis of the logic, latch check
# =============================================================================

set -u

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/.." && pwd)
out=${1:-$root/build/synth}

fail() { echo "synth: $*" >&2; exit 1; }

command -v yosys >/dev/null || fail "yosys not found"
mkdir -p "$out" || fail "cannot make $out"

# ---- synthesis -----------------------------------------------------------------
yosys -q -l "$out/yosys.log" -p "
    read_slang $(ls "$root"/rtl/*.sv | tr '\n' ' ')
    synth -top bobriq_ctrl
    tee -o $out/stat.txt stat
    select -assert-none t:\$dlatch t:\$_DLATCH_*_ t:\$_DLATCHSR_*_ t:\$_SR_*_ t:\$sr
    write_verilog -noattr $out/bobriq_ctrl_synth.v
" >/dev/null || fail "yosys failed, see $out/yosys.log"

# ---- findings ------------------------------------------------------------------
# A latch, a logic loop, a net with two drivers or none, or any Yosys warning
# fails the run. ABC's note that a mapped network is combinational is not one.
bad=$(grep -E -i 'latch inferred|logic loop|multiple conflicting drivers|undriven|has no driver|found and reported [1-9]' "$out/yosys.log")
[ -z "$bad" ] || { echo "$bad" >&2; fail "synthesis findings above"; }
warnings=$(grep -i 'warning' "$out/yosys.log" | grep -v -c -E 'network is combinational|^Build succeeded|, 0 warnings')

cells=$(awk '$2 == "cells" { n = $1 } END { print n }' "$out/stat.txt")
[ -n "$cells" ] || fail "no cell count in $out/stat.txt"
latches=$(grep -c -E '\$_?(DLATCH|dlatch|SR_)' "$out/stat.txt")

echo "synth_cells = $cells"
echo "synth_latches = $latches"
echo "synth_warnings = $warnings"
[ "$latches" -eq 0 ] && [ "$warnings" -eq 0 ] || exit 1
