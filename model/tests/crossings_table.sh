#!/usr/bin/env bash
# =============================================================================
# crossings_table.sh    Misses and failed runs in the crossings table
# =============================================================================

set -u

root=${1:?usage: crossings_table.sh ROOT}
cases=$root/tests/cases/crossings
cd "$root" || exit 1

# The cold crossing has a met row, a missed row, a failed model run and a ring
# row that only the log holds. The hot crossing was never run.
table=$(python3 benches/crossings_table.py signoff/bobriq.toml "$cases" "ring model divider" \
    "cold=--corner ss --at temp=-40" "hot=--corner ff --at temp=125") || { echo "FAIL: the table was not made"; exit 1; }

status=0
expect() {
    grep -qxF -- "$1" <<< "$table" || { echo "FAIL: no line '$1'"; status=1; }
}
expect "| cold | iq_spacing | at most 3 | 2.5 | deg | 0.5 | pass |"
expect "| cold | divider_margin | at least 1 | 0.5 |  | -0.5 | MISS |"
expect "| cold | jitter | at most 4 | none | ps | | MISS |"
expect "| cold | tuning_flatness | at most 10 | 4 | % | 6 | MISS, from the log of a failed run |"
expect "| cold | \`--corner ss --at temp=-40\` | model | 1 | 300.0 | bench failed |"
expect "| hot | range_low | at most 4 | none | GHz | | MISS |"
expect "| hot | divider | no status was written |"
expect "Misses: 21. Bench runs failed or incomplete: 5."

# A configuration that cannot be read stops the table.
if python3 benches/crossings_table.py signoff/missing.toml "$cases" "ring" "cold=--corner ss" > /dev/null 2>&1; then
    echo "FAIL: a missing configuration gave a table"; status=1
fi

[ "$status" -eq 0 ] && echo PASS
exit "$status"
