#!/usr/bin/env bash
# =============================================================================
# crossings.sh    Block benches at the corner crossings
# =============================================================================

set -u -o pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/.." && pwd)
config=signoff/bobriq.toml
jobs=${CROSS_JOBS:-2}
out=$root/build/crossings

die() { echo "crossings: $*" >&2; exit 1; }

cd "$root" || die "cannot enter $root"
command -v signoff > /dev/null || die "signoff not found"
command -v python3 > /dev/null || die "python3 not found"
[[ $jobs =~ ^[1-9]$ ]] || die "CROSS_JOBS must be 1 to 9"

# ---- crossings ---------------------------------------------------------------
# The ss corner is already at 0.665 V, and each corner keeps its own rscale
# and cscale unless the crossing sets them.
crossings=(
    "ss_cold      --corner ss --at temp=-40"
    "ff_hot_lowv  --corner ff --at temp=125 --at vdd=0.665"
    "ss_rc_low    --corner ss --at rscale=0.8 --at cscale=0.8"
    "ff_rc_high   --corner ff --at rscale=1.2 --at cscale=1.2"
)
benches=(ring model divider pump preset)

rm -rf "$out"
mkdir -p "$out"

# ---- runs --------------------------------------------------------------------
# run_bench CROSSING BENCH ARGS...   one signoff sim in its own folder
# signoff sim exits 1 on a missed row as well as on a failed bench, so the
# exit status is only recorded, and the table tells the two apart.
run_bench() {
    local name=$1 bench=$2 status
    shift 2
    mkdir -p "$out/$name"
    signoff sim "$config" "$bench" "$@" --out "$out/$name/$bench" > "$out/$name/$bench.out" 2>&1
    status=$?
    echo "$status" > "$out/$name/$bench.status"
    # signoff shortens a long figure line, so cpu_s is read from the bench's log,
    # command.log of a command bench or run.log of a deck
    echo "$bench at $name: exit $status, cpu_s $(cat "$out/$name/$bench"/spec/"$bench"/*/{command,run}.log 2>/dev/null |
        awk '$1 == "cpu_s" && $2 == "=" { value = $3 } END { print value }')"
}

# Each run holds as many slots as it keeps simulations going. The ring bench
# runs its vctrl load deck beside its pool of RING_JOBS, so it takes one slot
# more than its pool, except with CROSS_JOBS=1, where the load deck still
# overlaps the first point for about 20 s.
ring_jobs=$(( jobs > 1 ? jobs - 1 : 1 ))
slots() {
    local weight
    case $1 in
        ring) weight=$(( ring_jobs + 1 )) ;;
        *)    weight=1 ;;
    esac
    echo $(( weight > jobs ? jobs : weight ))
}

declare -A held=()
used=0
release_one() {
    local pid
    wait -n -p pid "${!held[@]}"
    used=$(( used - held[$pid] ))
    unset "held[$pid]"
}

# Every ring run goes first, since each is the longest and the widest.
for bench in "${benches[@]}"; do
    for entry in "${crossings[@]}"; do
        read -r name args <<< "$entry"
        weight=$(slots "$bench")
        while [ $(( used + weight )) -gt "$jobs" ]; do release_one; done
        RING_JOBS=$ring_jobs MODEL_JOBS=1 run_bench "$name" "$bench" $args &
        held[$!]=$weight
        used=$(( used + weight ))
    done
done
for count in $(seq 1 ${#held[@]}); do release_one; done

# ---- table -------------------------------------------------------------------
names=()
for entry in "${crossings[@]}"; do
    read -r name args <<< "$entry"
    names+=("$name=$args")
done
python3 "$here/crossings_table.py" "$config" "$out" "${benches[*]}" "${names[@]}" > "$out/table.md" ||
    die "the table could not be made"
cat "$out/table.md"
grep -q '^Misses: 0\. Bench runs failed or incomplete: 0\.$' "$out/table.md" ||
    die "rows were missed or not measured, see $out/table.md"
