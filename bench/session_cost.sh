#!/usr/bin/env bash
# Floors of the standby job and of playback, and how close each step comes to its floor
set -euo pipefail

cell=sky130_fd_sc_hd__a2111oi_1
process=tt
repeats=3
workers=2

if [ ! -x build/idle-nadir ] || [ ! -f templates/leakage.sp ]; then
    echo "session_cost: run from the project root after the build" >&2
    exit 2
fi
if [ ! -d build/extracted ] || [ ! -d build/lib ]; then
    echo "session_cost: run build/idle-nadir standby once first, for the extracted netlists and the written files" >&2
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
    local start end last status=0
    cd "$scratch"
    start=$EPOCHREALTIME
    OMP_NUM_THREADS=1 stdbuf -oL -eL ngspice -b "$deck" > "$log" 2>&1 || status=$?
    end=$EPOCHREALTIME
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

# Every ngspice run that a step left in its run folders, one line each: kind, seconds, ops.
# A run lasts from its deck's write to its log's last write. Each op and each transient prints one
# "Doing analysis" line.
harvest() {
    local folder=$1 deck log kind seconds ops
    for deck in "$folder"/worker-*/*.sp; do
        log=${deck%.sp}.log
        [ -f "$log" ] || { echo "session_cost: $deck has no log" >&2; return 1; }
        if head -n 1 "$deck" | grep -q 'capacitance'; then kind=capacitance; else kind=leakage; fi
        seconds=$(arithmetic "$(stat -c %.9Y "$log") - $(stat -c %.9Y "$deck")")
        ops=$(grep -c '^Doing analysis at TEMP' "$log" || true)
        echo "$kind $seconds $ops"
    done
}

# Pool wall seconds and model loads from a step's pool line
pool_field() {
    local log=$1 field=$2
    local line
    # The first pool line is the step's sessions, since characterise prints its refinement's pool after it.
    line=$(grep '^pool: ' "$log" | head -n 1) || { echo "session_cost: $log has no pool line" >&2; return 1; }
    case $field in
        wall) echo "$line" | awk '{ print $(NF - 1) }' ;;
        loads) echo "$line" | sed -n 's/.* \([0-9]*\) model loads,.*/\1/p' ;;
    esac
}

# Decks
build/idle-nadir deck --cell "$cell" --process "$process" --state 0 --temperature 125 --voltage 1.60 > "$scratch/one_point.sp"
build/idle-nadir deck --cell "$cell" --process "$process" --corners signoff/standby.limits.toml > "$scratch/standby_corners.sp"
grep -q '^let point_limit = 64$' "$scratch/standby_corners.sp" || { echo "session_cost: the standby deck does not hold 64 points" >&2; exit 1; }

echo "scratch $scratch"
echo "started $(date -u '+%Y-%m-%d %H:%M:%S UTC'), nproc $(nproc), $(ngspice --version | sed -n 2p | sed 's/^\** *//'), load $(cut -d ' ' -f 1-3 /proc/loadavg)"

# Model load and cost of an op
one_point=()
standby_corners=()
for repeat in $(seq 1 $repeats); do
    one_point+=("$(run_session one_point.sp 1 "one_point_$repeat.log")")
    standby_corners+=("$(run_session standby_corners.sp 64 "standby_corners_$repeat.log")")
    echo "repeat $repeat: 1 point ${one_point[-1]} s, 64 points ${standby_corners[-1]} s"
done
one_point_median=$(median "${one_point[@]}")
standby_corners_median=$(median "${standby_corners[@]}")
# each point solves twice, at its gmin and at ten times that
op_cost=$(arithmetic "($standby_corners_median - $one_point_median) / 63 / 2")
model_load=$(arithmetic "$one_point_median - 2 * $op_cost")

# Both steps with a cold cache
step() {
    local name=$1 folder=$2
    shift 2
    rm -rf build/cache
    local start end
    start=$EPOCHREALTIME
    if ! "$@" > "$scratch/$name.log" 2>&1; then
        echo "session_cost: $name failed, log in $scratch/$name.log" >&2
        exit 1
    fi
    end=$EPOCHREALTIME
    harvest "$folder" > "$scratch/$name.runs"
    local runs loads
    runs=$(wc -l < "$scratch/$name.runs")
    loads=$(pool_field "$scratch/$name.log" loads)
    if [ "$runs" != "$loads" ]; then
        echo "session_cost: $name left $runs runs in $folder, and its pool line counts $loads model loads" >&2
        exit 1
    fi
    awk -v name="$name" -v load="$model_load" -v op="$op_cost" -v workers=$workers \
        -v pool="$(pool_field "$scratch/$name.log" wall)" -v whole="$(arithmetic "$end - $start")" '
        $1 == "leakage" { leakage += 1; ops += $3 }
        $1 == "capacitance" { capacitance += 1; transient += $2 - load }
        END {
            floor = ((leakage + capacitance) * load + ops * op + transient) / workers
            printf "%s %d %d %d %.2f %.2f %.2f %.2f %.3f %.3f\n", name, leakage, capacitance, ops, transient, floor,
                   pool, whole, pool / floor, whole / floor
        }' "$scratch/$name.runs" >> "$scratch/steps"
}
: > "$scratch/steps"
step standby build/runs build/idle-nadir characterise
step playback build/runs/playback build/idle-nadir playback

echo "finished $(date -u '+%Y-%m-%d %H:%M:%S UTC'), load $(cut -d ' ' -f 1-3 /proc/loadavg)"
echo
printf '%-46s %10s\n' "session of 1 point, median of $repeats (s)" "$one_point_median"
printf '%-46s %10s\n' "session of 64 points, median of $repeats (s)" "$standby_corners_median"
printf '%-46s %10s\n' "model load (s)" "$model_load"
printf '%-46s %10s\n' "one op (s)" "$op_cost"
echo
printf '%-9s %8s %12s %8s %11s %9s %9s %9s %11s %12s\n' step leakage capacitance ops transient floor pool command pool/floor command/floor
while read -r name leakage capacitance ops transient floor pool whole pool_ratio whole_ratio; do
    printf '%-9s %8s %12s %8s %11s %9s %9s %9s %11s %12s\n' "$name" "$leakage" "$capacitance" "$ops" "$transient" "$floor" \
        "$pool" "$whole" "$pool_ratio" "$whole_ratio"
done < "$scratch/steps"
