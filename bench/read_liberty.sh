#!/usr/bin/env bash
# Reading one of the kit's hd Liberty files, our reader against OpenSTA's
set -euo pipefail

usage="usage: bench/read_liberty.sh [FILE]   (a file name in the kit's hd lib folder, or a path)"
default_file=sky130_fd_sc_hd__tt_025C_1v80.lib
repeats=3

if [ $# -gt 1 ]; then
    echo "$usage" >&2
    exit 2
fi
if [ ! -x build/read-liberty-bench ]; then
    echo "read_liberty: run from the project root after the build" >&2
    exit 2
fi
library=${1:-$default_file}
if [ ! -f "$library" ]; then
    library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/$library
fi
if [ ! -f "$library" ]; then
    echo "read_liberty: $library is not a file" >&2
    exit 2
fi
library=$(realpath "$library")
root=$PWD
scratch=$(mktemp -d "${TMPDIR:-/tmp}/read-liberty.XXXXXX")

# OpenSTA scripts
printf 'read_liberty {%s}\n' "$library" > "$scratch/read.tcl"
printf 'read_liberty {%s}\nputs "cells [llength [get_lib_cells */*]]"\n' "$library" > "$scratch/count.tcl"
: > "$scratch/empty.tcl"

arithmetic() {
    awk "BEGIN { printf \"%.4f\", $1 }"
}

median() {
    printf '%s\n' "$@" | sort -g | awk '{ value[NR] = $1 } END { print (NR % 2) ? value[(NR + 1) / 2] : (value[NR / 2] + value[NR / 2 + 1]) / 2 }'
}

# Run a command with its output in LOG and print its wall seconds
timed() {
    local log=$1
    shift
    local start end status=0
    start=$EPOCHREALTIME
    "$@" > "$log" 2>&1 || status=$?
    end=$EPOCHREALTIME
    if [ $status -ne 0 ]; then
        echo "read_liberty: '$*' exited with $status, log in $log" >&2
        return 1
    fi
    arithmetic "$end - $start"
}

# A warning of OpenSTA would mean that it read the file otherwise than we think, so its log must be clean
sta_timed() {
    local log=$1 script=$2 seconds
    seconds=$(cd "$scratch" && timed "$log" sta -no_init -no_splash -exit "$script") || return 1
    if grep -q -i -E 'error|warning' "$log"; then
        echo "read_liberty: OpenSTA complained, log in $log" >&2
        return 1
    fi
    echo "$seconds"
}

echo "scratch $scratch"
echo "file $library, $(awk -v bytes="$(stat -c %s "$library")" 'BEGIN { printf "%.1f", bytes / 1e6 }') MB"
echo "started $(date -u '+%Y-%m-%d %H:%M:%S UTC'), nproc $(nproc), OpenSTA $(sta -version), load $(cut -d ' ' -f 1-3 /proc/loadavg)"

# Both readers must see the same cells
timed "$scratch/ours_check.log" build/read-liberty-bench "$library" > /dev/null
sta_timed "$scratch/sta_check.log" count.tcl > /dev/null
ours_cells=$(awk '$1 == "cells" { print $2 }' "$scratch/ours_check.log")
sta_cells=$(awk '$1 == "cells" { print $2 }' "$scratch/sta_check.log")
groups=$(awk '$1 == "groups" { print $2 }' "$scratch/ours_check.log")
if [ -z "$ours_cells" ] || [ "$ours_cells" != "$sta_cells" ]; then
    echo "read_liberty: our reader finds '$ours_cells' cells, OpenSTA '$sta_cells', logs in $scratch" >&2
    exit 1
fi
echo "cells $ours_cells in both, $groups groups in our tree"

# Side by side
ours=()
ours_read=()
sta=()
sta_start=()
for repeat in $(seq 1 $repeats); do
    ours+=("$(timed "$scratch/ours_$repeat.log" "$root/build/read-liberty-bench" "$library")")
    ours_read+=("$(awk '$1 == "read_seconds" { print $2 }' "$scratch/ours_$repeat.log")")
    sta+=("$(sta_timed "$scratch/sta_$repeat.log" read.tcl)")
    sta_start+=("$(sta_timed "$scratch/sta_empty_$repeat.log" empty.tcl)")
    echo "repeat $repeat: ours ${ours[-1]} s (read ${ours_read[-1]} s), OpenSTA ${sta[-1]} s, OpenSTA without a read ${sta_start[-1]} s"
done

echo "finished $(date -u '+%Y-%m-%d %H:%M:%S UTC'), load $(cut -d ' ' -f 1-3 /proc/loadavg)"
echo
printf '%-52s %10s\n' "quantity, median of $repeats" "seconds"
printf '%-52s %10s\n' "read-liberty-bench, whole process" "$(median "${ours[@]}")"
printf '%-52s %10s\n' "read-liberty-bench, read_liberty call alone" "$(median "${ours_read[@]}")"
printf '%-52s %10s\n' "sta -exit with read_liberty, whole process" "$(median "${sta[@]}")"
printf '%-52s %10s\n' "sta -exit with an empty script" "$(median "${sta_start[@]}")"
