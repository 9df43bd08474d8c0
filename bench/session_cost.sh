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

# Run one deck in the scratch folder and print its wall seconds
run_session() {
    local deck=$1 points=$2 log=$3
    local start end last
    start=$EPOCHREALTIME
    if ! (cd "$scratch" && OMP_NUM_THREADS=1 stdbuf -oL -eL ngspice -b "$deck" > "$log" 2>&1); then
        echo "session_cost: ngspice failed on $deck; log in $scratch/$log" >&2
        return 1
    fi
    end=$EPOCHREALTIME

    last=$(grep '^@@' "$scratch/$log" | tail -n 1 || true)
    if [ "$last" != "@@done $points" ]; then
        echo "session_cost: $scratch/$log ends with '$last', not '@@done $points'" >&2
        return 1
    fi
    arithmetic "$end - $start"
}

# Append the runs of the second deck to the first.
# The deck command runs every (T, V) pair, so we render each standby corner alone and join them into the
# session that characterise runs.
join_decks() {
    awk '
        NR == FNR {
            if ($1 == "compose") { tail[$2] = ""; for (i = 4; i <= NF; i++) tail[$2] = tail[$2] " " $i }
            if ($1 == "let" && ($2 == "runs" || $2 == "point_limit")) extra[$2] = $4
            next
        }
        $1 == "compose" {
            line = $1 " " $2 " " $3
            for (i = 4; i < NF; i++) line = line " " $i
            print line tail[$2]
            next
        }
        $1 == "let" && ($2 == "runs" || $2 == "point_limit") { print "let " $2 " = " $4 + extra[$2]; next }
        { print }
    ' "$2" "$1"
}

# Decks
states=$(seq -s ' ' 0 31)
build/idle-nadir deck --cell "$cell" --process "$process" --state 0 --temperature 125 --voltage 1.60 > "$scratch/one_point.sp"
build/idle-nadir deck --cell "$cell" --process "$process" --state $states --temperature 125 --voltage 1.60 > "$scratch/hot.sp"
build/idle-nadir deck --cell "$cell" --process "$process" --state $states --temperature -40 --voltage 1.95 > "$scratch/cold.sp"
join_decks "$scratch/hot.sp" "$scratch/cold.sp" > "$scratch/standby_corners.sp"
grep -q '^let point_limit = 64$' "$scratch/standby_corners.sp" || { echo "session_cost: the joined deck does not hold 64 points" >&2; exit 1; }

echo "scratch $scratch"
echo "started $(date -u '+%Y-%m-%d %H:%M:%S UTC'), nproc $(nproc), $(ngspice --version | sed -n 2p | sed 's/^\** *//'), load $(cut -d ' ' -f 1-3 /proc/loadavg)"

# Single sessions
one_point=()
standby_corners=()
for repeat in $(seq 1 $repeats); do
    one_point+=("$(run_session one_point.sp 1 "one_point_$repeat.log")")
    standby_corners+=("$(run_session standby_corners.sp 64 "standby_corners_$repeat.log")")
    echo "repeat $repeat: 1 point ${one_point[-1]} s, 64 points ${standby_corners[-1]} s"
done
one_point_median=$(median "${one_point[@]}")
standby_corners_median=$(median "${standby_corners[@]}")

# Model load and cost per point
per_point=$(arithmetic "($standby_corners_median - $one_point_median) / 63")
model_load=$(arithmetic "$one_point_median - $per_point")

# Characterise wall time
characterise_wall=()
for run in $(seq 1 $characterise_runs); do
    start=$EPOCHREALTIME
    if ! (cd "$root" && build/idle-nadir characterise > "$scratch/characterise_$run.log" 2>&1); then
        echo "session_cost: characterise failed; log in $scratch/characterise_$run.log" >&2
        exit 1
    fi
    end=$EPOCHREALTIME
    characterise_wall+=("$(arithmetic "$end - $start")")
    echo "characterise $run: $(grep '^characterised' "$scratch/characterise_$run.log")"
done

# Floor
floor=$(arithmetic "($standby_sessions * $model_load + $standby_points * $per_point) / $workers")

echo "finished $(date -u '+%Y-%m-%d %H:%M:%S UTC'), load $(cut -d ' ' -f 1-3 /proc/loadavg)"
echo
printf '%-40s %10s\n' "quantity" "seconds"
printf '%-40s %10s\n' "session of 1 point, median of $repeats" "$one_point_median"
printf '%-40s %10s\n' "session of 64 points, median of $repeats" "$standby_corners_median"
printf '%-40s %10s\n' "model load" "$model_load"
printf '%-40s %10s\n' "one point (two ops)" "$per_point"
printf '%-40s %10s\n' "floor of characterise on $workers workers" "$floor"
for run in $(seq 1 $characterise_runs); do
    wall=${characterise_wall[$((run - 1))]}
    printf '%-40s %10s   %s x floor\n' "characterise run $run" "$wall" "$(arithmetic "$wall / $floor")"
done
echo
echo "model_load_s $model_load"
echo "per_point_s $per_point"
