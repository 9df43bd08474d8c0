#!/usr/bin/env bash
# Cost of one ngspice session, and how close characterise comes to it
set -euo pipefail

cell=sky130_fd_sc_hd__a2111oi_1
process=tt
repeats=3
characterise_runs=2
standby_sessions=6
standby_points=384
workers=2

if [ ! -x build/idle-nadir ] || [ ! -f templates/leakage.sp ]; then
    echo "session_cost: run from the project root after the build" >&2
    exit 2
fi
root=$PWD
scratch=$(mktemp -d "${TMPDIR:-/tmp}/session-cost.XXXXXX")
cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" "$scratch/.spiceinit"

arithmetic() {
    awk "BEGIN { printf \"%.4f\", $1 }"
}

median() {
    printf '%s\n' "$@" | sort -g | awk '{ value[NR] = $1 } END { print (NR % 2) ? value[(NR + 1) / 2] : (value[NR / 2] + value[NR / 2 + 1]) / 2 }'
}

# Run one deck in the scratch folder and print its wall seconds.
# We also stamp each @@end line as it reaches the log, because the model load varies by more than a
# whole 64-point session costs on top of it.
run_session() {
    local deck=$1 points=$2 log=$3
    local start end last pid status=0
    cd "$scratch"
    start=$EPOCHREALTIME
    OMP_NUM_THREADS=1 stdbuf -oL -eL ngspice -b "$deck" > "$log" 2>&1 &
    pid=$!
    tail -n +1 -F --pid="$pid" "$log" 2> /dev/null | grep --line-buffered '^@@end' |
        while read -r _ point; do echo "$EPOCHREALTIME $point"; done > "${log%.log}.points" &
    wait "$pid" || status=$?
    end=$EPOCHREALTIME
    wait
    cd "$root"

    if [ $status -ne 0 ]; then
        echo "session_cost: ngspice exited with $status on $deck, log in $scratch/$log" >&2
        return 1
    fi
    last=$(grep '^@@' "$scratch/$log" | tail -n 1 || true)
    if [ "$last" != "@@done $points" ]; then
        echo "session_cost: $scratch/$log ends with '$last', not '@@done $points'" >&2
        return 1
    fi
    arithmetic "$end - $start"
}

# Seconds per point between the first and the last @@end line of a session
stamped_cost() {
    awk 'NR == 1 { first = $1; low = $2 } { last = $1; high = $2 } END { printf "%.5f", (last - first) / (high - low) }' "$1"
}

# Decks
build/idle-nadir deck --cell "$cell" --process "$process" --state 0 --temperature 125 --voltage 1.60 > "$scratch/one_point.sp"
build/idle-nadir deck --cell "$cell" --process "$process" --corners signoff/standby.limits.toml > "$scratch/standby_corners.sp"
grep -q '^let point_limit = 64$' "$scratch/standby_corners.sp" || { echo "session_cost: the standby deck does not hold 64 points" >&2; exit 1; }

echo "scratch $scratch"
echo "started $(date -u '+%Y-%m-%d %H:%M:%S UTC'), nproc $(nproc), $(ngspice --version | sed -n 2p | sed 's/^\** *//'), load $(cut -d ' ' -f 1-3 /proc/loadavg)"

# Single sessions
one_point=()
standby_corners=()
stamped=()
for repeat in $(seq 1 $repeats); do
    one_point+=("$(run_session one_point.sp 1 "one_point_$repeat.log")")
    standby_corners+=("$(run_session standby_corners.sp 64 "standby_corners_$repeat.log")")
    stamped+=("$(stamped_cost "$scratch/standby_corners_$repeat.points")")
    echo "repeat $repeat: 1 point ${one_point[-1]} s, 64 points ${standby_corners[-1]} s, ${stamped[-1]} s a point between the @@end stamps"
done
one_point_median=$(median "${one_point[@]}")
standby_corners_median=$(median "${standby_corners[@]}")
stamped_median=$(median "${stamped[@]}")

# Model load and cost per point
per_point=$(arithmetic "($standby_corners_median - $one_point_median) / 63")
model_load=$(arithmetic "$one_point_median - $per_point")
stamped_load=$(arithmetic "$one_point_median - $stamped_median")

# Characterise wall time
characterise_wall=()
for run in $(seq 1 $characterise_runs); do
    start=$EPOCHREALTIME
    if ! build/idle-nadir characterise > "$scratch/characterise_$run.log" 2>&1; then
        echo "session_cost: characterise failed, log in $scratch/characterise_$run.log" >&2
        exit 1
    fi
    end=$EPOCHREALTIME
    characterise_wall+=("$(arithmetic "$end - $start")")
    echo "characterise $run: $(grep '^characterised' "$scratch/characterise_$run.log")"
done

# Floor
floor=$(arithmetic "($standby_sessions * $model_load + $standby_points * $per_point) / $workers")
stamped_floor=$(arithmetic "($standby_sessions * $stamped_load + $standby_points * $stamped_median) / $workers")

echo "finished $(date -u '+%Y-%m-%d %H:%M:%S UTC'), load $(cut -d ' ' -f 1-3 /proc/loadavg)"
echo
printf '%-52s %10s %10s\n' "quantity" "medians" "stamps"
printf '%-52s %10s\n' "session of 1 point, median of $repeats" "$one_point_median"
printf '%-52s %10s\n' "session of 64 points, median of $repeats" "$standby_corners_median"
printf '%-52s %10s %10s\n' "model load (s)" "$model_load" "$stamped_load"
printf '%-52s %10s %10s\n' "one point, two ops (s)" "$per_point" "$stamped_median"
printf '%-52s %10s %10s\n' "floor of characterise on $workers workers (s)" "$floor" "$stamped_floor"
for run in $(seq 1 $characterise_runs); do
    wall=${characterise_wall[$((run - 1))]}
    printf '%-52s %10s\n' "characterise run $run (s)" "$wall"
    printf '%-52s %10s %10s\n' "characterise run $run over the floor" "$(arithmetic "$wall / $floor")" "$(arithmetic "$wall / $stamped_floor")"
done
echo
echo "model_load_s $model_load $stamped_load"
echo "per_point_s $per_point $stamped_median"
