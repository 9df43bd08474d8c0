#!/usr/bin/env bash
# One long session of mux4_1 with and without destroy all
set -euo pipefail

usage="usage: bench/destroy_all.sh [MODEL_LOAD_S PER_POINT_S]   (both from bench/session_cost.sh)"
cell=sky130_fd_sc_hd__mux4_1
process=tt
points=3072
points_per_temperature=384
temperatures=(-40 -15 10 25 50 75 100 125)
voltages=(1.40 1.50 1.60 1.70 1.80 1.95)
sample_seconds=1

if [ $# -ne 0 ] && [ $# -ne 2 ]; then
    echo "$usage" >&2
    exit 2
fi
model_load=${1:-}
per_point=${2:-}
if [ ! -x build/idle-nadir ]; then
    echo "destroy_all: run from the project root after the build" >&2
    exit 2
fi
scratch=$(mktemp -d "${TMPDIR:-/tmp}/destroy-all.XXXXXX")
cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" "$scratch/.spiceinit"

arithmetic() {
    awk "BEGIN { printf \"%.4f\", $1 }"
}

# Run one deck and leave in NAME.result its wall seconds and exit code
run_session() {
    local name=$1
    local start end status pid
    cd "$scratch"
    start=$EPOCHREALTIME
    OMP_NUM_THREADS=1 stdbuf -oL -eL ngspice -b "$name.sp" > "$name.log" 2>&1 &
    pid=$!

    # Stamp each point as its @@end line reaches the log, and sample the memory now and then.
    # stdbuf execs ngspice, so the pid is the simulator's own.
    tail -n +1 -F --pid="$pid" "$name.log" 2> /dev/null | grep --line-buffered '^@@end' |
        while read -r _ point; do echo "$EPOCHREALTIME $point"; done > "$name.points" &
    while kill -0 "$pid" 2> /dev/null; do
        echo "$EPOCHREALTIME $(awk '/^VmRSS/ { print $2 }' "/proc/$pid/status" 2> /dev/null || true)"
        sleep $sample_seconds
    done > "$name.memory" &

    status=0
    wait "$pid" || status=$?
    end=$EPOCHREALTIME
    wait
    echo "$start $end $(arithmetic "$end - $start") $status" > "$name.result"
}

# Seconds per point in each temperature block, from the stamps of the @@end lines.
# The first block is timed from the end of point 0, so the model load stays out of it.
block_costs() {
    awk -v block=$points_per_temperature -v total=$points '
        { stamp[$2] = $1 }
        END {
            for (first = 0; first < total; first += block) {
                last = first + block - 1
                low = (first == 0) ? 0 : first - 1
                if (!(low in stamp) || !(last in stamp)) print "-"
                else printf "%.5f\n", (stamp[last] - stamp[low]) / (last - low)
            }
        }
    ' "$1"
}

# Decks
build/idle-nadir deck --cell "$cell" --process "$process" --state $(seq -s ' ' 0 63) \
    --temperature "${temperatures[@]}" --voltage "${voltages[@]}" > "$scratch/destroy.sp"
grep -v '^[[:space:]]*destroy all[[:space:]]*$' "$scratch/destroy.sp" > "$scratch/keep.sp"
removed=$(( $(wc -l < "$scratch/destroy.sp") - $(wc -l < "$scratch/keep.sp") ))
if [ "$removed" -eq 0 ] || ! grep -q "^let point_limit = $points\$" "$scratch/destroy.sp"; then
    echo "destroy_all: the deck is not the expected one, see $scratch/destroy.sp" >&2
    exit 1
fi

echo "scratch $scratch"
echo "started $(date -u '+%Y-%m-%d %H:%M:%S UTC'), nproc $(nproc), $(ngspice --version | sed -n 2p | sed 's/^\** *//'), load $(cut -d ' ' -f 1-3 /proc/loadavg)"
echo "removed $removed destroy all line(s) for keep.sp"

# Both sessions side by side, one thread each.
# Wait for both without a timeout, because the run without destroy all takes most of an hour.
run_session destroy &
destroy_job=$!
run_session keep &
keep_job=$!
wait $destroy_job $keep_job || true
echo "finished $(date -u '+%Y-%m-%d %H:%M:%S UTC'), load $(cut -d ' ' -f 1-3 /proc/loadavg)"

# Summary
failed=0
echo
printf '%-10s %10s %16s %16s %6s %10s %14s %16s\n' "session" "wall (s)" "to point 0 (s)" "after last (s)" "exit" "points/s" "@@done $points" "peak RSS (MiB)"
for name in destroy keep; do
    read -r start end wall status < "$scratch/$name.result"
    first_stamp=$(awk '$2 == 0 { print $1 }' "$scratch/$name.points")
    last_stamp=$(awk -v last=$((points - 1)) '$2 == last { print $1 }' "$scratch/$name.points")
    to_first=$( [ -n "$first_stamp" ] && arithmetic "$first_stamp - $start" || echo -)
    after_last=$( [ -n "$last_stamp" ] && arithmetic "$end - $last_stamp" || echo -)
    last=$(grep '^@@' "$scratch/$name.log" | tail -n 1 || true)
    if [ "$last" = "@@done $points" ] && [ "$status" -eq 0 ]; then done_line=yes; else done_line="no ($last)"; failed=1; fi
    peak=$(awk '$2 > peak { peak = $2 } END { printf "%.0f", peak / 1024 }' "$scratch/$name.memory")
    printf '%-10s %10s %16s %16s %6s %10s %14s %16s\n' "$name" "$wall" "$to_first" "$after_last" "$status" \
        "$(arithmetic "$points / $wall")" "$done_line" "$peak"
done

echo
echo "seconds per point at each temperature, in the order the deck runs them"
printf '%-12s %12s %12s\n' "temperature" "destroy" "keep"
paste -d ' ' <(printf '%s\n' "${temperatures[@]}") <(block_costs "$scratch/destroy.points") <(block_costs "$scratch/keep.points") |
    while read -r temperature destroy keep; do printf '%-12s %12s %12s\n' "$temperature C" "$destroy" "$keep"; done

if [ -n "$model_load" ]; then
    floor=$(arithmetic "$model_load + $points * $per_point")
    read -r _ _ wall status < "$scratch/destroy.result"
    echo
    echo "floor of the destroy session: $model_load + $points x $per_point = $floor s, measured $(arithmetic "$wall / $floor") x floor"
fi
exit $failed
