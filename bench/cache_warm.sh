#!/usr/bin/env bash
# Characterisation with a cold result cache, then a warm one
set -euo pipefail

usage="usage: bench/cache_warm.sh [CHARACTERISE_OPTION...]   (passed on to idle-nadir characterise)"

if [ "${1:-}" = "-h" ] || [ "${1:-}" = "--help" ]; then
    echo "$usage"
    exit 0
fi
if [ ! -x build/idle-nadir ] || [ ! -f templates/leakage.sp ]; then
    echo "cache_warm: run from the project root after the build" >&2
    exit 2
fi
scratch=$(mktemp -d "${TMPDIR:-/tmp}/cache-warm.XXXXXX")

# Run characterise and leave its output in NAME.log
run_characterise() {
    local name=$1
    shift
    echo "== $name: build/idle-nadir characterise $*"
    build/idle-nadir characterise "$@" | tee "$scratch/$name.log"
    if ! grep -q '^pool: ' "$scratch/$name.log"; then
        echo "cache_warm: no pool line in $scratch/$name.log" >&2
        exit 1
    fi
}

# Wall seconds over every pool line, "pool: ... 0 removed, 1.8 s", since characterise runs its sessions and then
# the model's refinement on a pool each
pool_seconds() {
    grep '^pool: ' "$1" | awk '{ total += $(NF - 1) } END { print total }'
}

pool_line() {
    grep '^pool: ' "$1" | paste -sd ';' -
}

# Cold
rm -rf build/cache build/store
run_characterise cold "$@"
cp -r build/store "$scratch/cold-store"

# Warm
run_characterise warm "$@"

# The warm store must match the cold one but for the time each file was written
if ! diff -r -I '"finished_utc"' "$scratch/cold-store" build/store > "$scratch/store.diff"; then
    echo "cache_warm: the warm store differs from the cold one, see $scratch/store.diff" >&2
    exit 1
fi

cold=$(pool_seconds "$scratch/cold.log")
warm=$(pool_seconds "$scratch/warm.log")
echo
echo "cold  $(pool_line "$scratch/cold.log")"
echo "warm  $(pool_line "$scratch/warm.log")"
awk -v cold="$cold" -v warm="$warm" 'BEGIN {
    if (warm > 0) printf "cold over warm  %.2f s / %.2f s = %.0f\n", cold, warm, cold / warm
    else printf "cold over warm  %.2f s / %.2f s, the warm pool took under 0.005 s\n", cold, warm
}'
echo "the warm store matches the cold one; logs in $scratch"
