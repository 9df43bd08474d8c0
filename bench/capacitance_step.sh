#!/usr/bin/env bash
# Capacitance sessions at 5, 10, 20 and 40 ps against 5 ps, for the tt standby corners
set -euo pipefail

usage="usage: bench/capacitance_step.sh [BENCH_OPTION...]   (--cell CELL, --netlist NAME, passed on)"

if [ "${1:-}" = "-h" ] || [ "${1:-}" = "--help" ]; then
    echo "$usage"
    exit 0
fi
if [ ! -x build/idle-nadir ] || [ ! -x build/capacitance-step-bench ] || [ ! -f templates/capacitance.sp ]; then
    echo "capacitance_step: run from the project root after the build" >&2
    exit 2
fi
out=build/bench/capacitance_step
mkdir -p "$out"

machine() {
    echo "date -u: $(date -u)"
    echo "nproc: $(nproc)"
    echo "uptime: $(uptime)"
}

# Extracted netlists
echo "== build/idle-nadir extract"
build/idle-nadir extract

echo "== started"
before=$(machine)
echo "$before"

status=0
build/capacitance-step-bench "$@" || status=$?

echo "== finished"
after=$(machine)
echo "$after"
{
    printf '\n## Machine\n\nBefore the runs:\n\n```\n%s\n```\n\nAfter them:\n\n```\n%s\n```\n' "$before" "$after"
} >> "$out/report.md"
echo "report in $out/report.md"
exit $status
