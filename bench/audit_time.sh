#!/usr/bin/env bash
# The audit on two workers with an empty result cache, then with the warm one
set -euo pipefail

if [ ! -x build/idle-nadir ] || [ ! -d build/store ]; then
    echo "audit_time: run from the project root after make standby" >&2
    exit 2
fi
scratch=$(mktemp -d "${TMPDIR:-/tmp}/audit-time.XXXXXX")

# Keep the characterisation's entries aside, so that only the audit's own sessions start cold
kept=build/cache.kept-by-audit-time
[ ! -e "$kept" ] || { echo "audit_time: $kept is left from an earlier run" >&2; exit 2; }
[ -d build/cache ] && mv build/cache "$kept"
restore() {
    rm -rf build/cache
    [ -d "$kept" ] && mv "$kept" build/cache
    return 0
}
trap restore EXIT

for name in cold warm; do
    echo "== $name: build/idle-nadir audit"
    start=$(date +%s.%N)
    build/idle-nadir audit > "$scratch/$name.log"
    end=$(date +%s.%N)
    grep -E '^(pool|audit): ' "$scratch/$name.log" || { echo "audit_time: no pool line in $scratch/$name.log" >&2; exit 1; }
    awk -v name="$name" -v start="$start" -v end="$end" 'BEGIN { printf "%s command: %.2f s\n", name, end - start }'
done
