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
# but the two loads of one bench run one after the other.
run_bench() {
    local bench=$1 label=$2 status
    shift 2
    signoff sim "$config" "$bench" --corner "$corner" "$@" > "$out/$label.$bench.out" 2>&1
    status=$?
    mkdir -p "$out/$label"
    cp "build/signoff/bobriq.sim.$bench/spec/values.csv" "$out/$label/$bench.csv" 2>/dev/null ||
        : > "$out/$label/$bench.csv"
    echo "$bench at $label: exit $status, cpu_s $(awk '$1 == "cpu_s" { v = $3 } END { print v }' "$out/$label.$bench.out")"
    return "$status"
}

run_both() {
    local bench=$1 status=0
    if [ -z "$base_csv" ]; then run_bench "$bench" base || status=1; fi
    run_bench "$bench" doubled --at "cwire=$doubled" || status=1
    return "$status"
}

pids=()
failed=0
for bench in $benches; do
    if [ "${#pids[@]}" -ge "$jobs" ]; then
        wait "${pids[0]}" || failed=1
        pids=("${pids[@]:1}")
    fi
    run_both "$bench" &
    pids+=($!)
done
for pid in "${pids[@]}"; do wait "$pid" || failed=1; done

# ---- table -------------------------------------------------------------------
if [ -n "$base_csv" ]; then
    [ -f "$base_csv" ] || die "missing $base_csv"
    base_files=("$base_csv")
else
    base_files=("$out"/base/*.csv)
fi
python3 "$here/wireload_table.py" "$config" "$corner" "$doubled" "$out/doubled" "${base_files[@]}" |
    tee "$out/table.md" || die "the table could not be made"
[ "$failed" -eq 0 ] || die "a bench failed, see $out/*.out"
