#!/usr/bin/env bash
# =============================================================================
# wireload.sh    Every corner bench again with the wire loads doubled
# =============================================================================

set -u -o pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/.." && pwd)
config=signoff/bobriq.toml
corner=${1:?usage: wireload.sh CORNER [BASE_VALUES_CSV]}
base_csv=${2:-}
doubled=0.3e-15
jobs=${WIRE_JOBS:-2}
out=$root/build/wireload/$corner

die() { echo "wireload: $*" >&2; exit 1; }

cd "$root" || die "cannot enter $root"
command -v signoff > /dev/null || die "signoff not found"
command -v python3 > /dev/null || die "python3 not found"
[[ $jobs =~ ^[1-9]$ ]] || die "WIRE_JOBS must be 1 to 9"

# ---- benches -----------------------------------------------------------------
# Only benches with cells see the wire loads. A bench with no_corners runs no
# SPICE, so doubling cwire cannot move it.
benches=$(python3 - "$config" <<'EOF'
import sys, tomllib
with open(sys.argv[1], "rb") as f:
    config = tomllib.load(f)
print(" ".join(b["name"] for b in config.get("bench", []) if "cell" in b and "no_corners" not in b))
EOF
) || die "cannot read the benches of $config"
[ -n "$benches" ] || die "no corner bench in $config"

rm -rf "$out"
mkdir -p "$out"

# ---- runs --------------------------------------------------------------------
# run_bench BENCH LABEL [--at ...]   one signoff sim, its table kept under LABEL
# Each bench has its own sim folder, so different benches run side by side,
# but the two loads of one bench run one after the other. signoff sim exits 1
# on a missed row as well as on a failed bench, so the table, not the exit
# status, shows whether every row was measured.
run_bench() {
    local bench=$1 label=$2 status
    shift 2
    signoff sim "$config" "$bench" --corner "$corner" "$@" > "$out/$label.$bench.out" 2>&1
    status=$?
    mkdir -p "$out/$label"
    cp "build/signoff/bobriq.sim.$bench/spec/values.csv" "$out/$label/$bench.csv" 2>/dev/null ||
        : > "$out/$label/$bench.csv"
    echo "$bench at $label: exit $status, cpu_s $(grep -o 'cpu_s=[0-9.]*' "$out/$label.$bench.out" | tail -n 1 | cut -d= -f2)"
}

run_both() {
    if [ -z "$base_csv" ]; then run_bench "$1" base; fi
    run_bench "$1" doubled --at "cwire=$doubled"
}

pids=()
for bench in $benches; do
    if [ "${#pids[@]}" -ge "$jobs" ]; then
        wait "${pids[0]}"
        pids=("${pids[@]:1}")
    fi
    run_both "$bench" &
    pids+=($!)
done
for pid in "${pids[@]}"; do wait "$pid"; done

# ---- table -------------------------------------------------------------------
if [ -n "$base_csv" ]; then
    [ -f "$base_csv" ] || die "missing $base_csv"
    base_files=("$base_csv")
else
    base_files=("$out"/base/*.csv)
fi
python3 "$here/wireload_table.py" "$config" "$corner" "$doubled" "$out/doubled" "${base_files[@]}" > "$out/table.md" ||
    die "the table could not be made"
cat "$out/table.md"
! grep -q 'had no figure' "$out/table.md" || die "a row was not measured at one of the loads, see $out/*.out"
