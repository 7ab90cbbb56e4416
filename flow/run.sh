#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, then timed one corner at a time
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
config=$root/flow/config.mk
cores=$(nproc)
if (( cores > 2 )); then cores=2; fi

fail() {
    echo "flow: $*" >&2
    exit 1
}

# a variable of flow/config.mk, as the flow sees it
setting() {
    make --no-print-directory -s -f "$config" -f - DESIGN_CONFIG="$config" print <<EOF
print:
	@echo \$($1)
EOF
}

# place and route
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
        WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed; its log is $work/flow.log"
fi

results=$work/results/sky130hd/cw_sequencer/base
logs=$work/logs/sky130hd/cw_sequencer/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [[ -s $file ]] || fail "missing $file"
done

# static timing and power, one Liberty file in each session
sta() {
    local task=$1 liberty=$2 out=$3
    [[ -s $liberty ]] || fail "missing Liberty $liberty"
    if ! RESULTS=$results LIBERTY=$liberty OUT=$out STA_TASK=$task \
            CRESTWAKE_SDC=$root/flow/constraint.sdc \
            openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > "$out.log" 2>&1; then
        tail -n 20 "$out.log" >&2
        fail "OpenSTA failed on $liberty; its log is $out.log"
    fi
}

sta timing "$(setting SLOW_LIB_FILES)" "$work/slow"
sta timing "$(setting FAST_LIB_FILES)" "$work/fast"
sta power "$(setting TYPICAL_LIB_FILES)" "$work/typical"

# the figures
number='^-?[0-9]+([.][0-9]+)?([eE][-+]?[0-9]+)?$'
read_figure() {
    local file=$1 key=$2 value
    value=$(awk -v key="$key" '$1 == key { print $2 }' "$file")
    [[ $value =~ $number ]] || fail "no $key in $file"
    echo "$value"
}

setup_slow=$(read_figure "$work/slow" setup_ns)
setup_fast=$(read_figure "$work/fast" setup_ns)
hold_slow=$(read_figure "$work/slow" hold_ns)
hold_fast=$(read_figure "$work/fast" hold_ns)
antennas=$(read_figure "$work/slow" antenna_nets)

drc=$(awk '/DRT-0199/ { count = $NF; sub(/[.]$/, "", count) } END { print count }' "$logs/5_2_route.log")
[[ $drc =~ ^[0-9]+$ ]] || fail "no detailed-route violation count in $logs/5_2_route.log"

power=$(awk '$1 == "Total" && NF == 6 { print $5; exit }' "$work/typical.power.rpt")
[[ $power =~ $number ]] || fail "no total in $work/typical.power.rpt"

awk -v setup_slow="$setup_slow" -v setup_fast="$setup_fast" \
    -v hold_slow="$hold_slow" -v hold_fast="$hold_fast" \
    -v violations=$((drc + antennas)) -v power="$power" 'BEGIN {
    printf "setup_slack_ns = %.3f\n", (setup_slow < setup_fast) ? setup_slow : setup_fast
    printf "hold_slack_ns = %.3f\n", (hold_slow < hold_fast) ? hold_slow : hold_fast
    printf "route_violations = %d\n", violations
    printf "power_nw = %.1f\n", power * 1e9
}'
