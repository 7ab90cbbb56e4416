#!/usr/bin/env bash
# Sequencer testbench and reset test in Icarus: tests/logic/run.sh [FOLDER]

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-${SIGNOFF_DIR:-$root/build/logic}}" && cd "${1:-${SIGNOFF_DIR:-$root/build/logic}}" && pwd)
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

stop() {
    echo "logic bench stopped: $*" >&2
    exit 1
}

for tool in iverilog vvp make sed; do
    command -v "$tool" > /dev/null || stop "$tool is not on PATH"
done
for file in primitives.v sky130_fd_sc_hd.v; do
    test -s "$cells/$file" || stop "the kit's Verilog model $cells/$file is missing"
done

# synthesised netlist, as make builds it for the macro
make -C "$root" rtl > "$out/make_rtl.log" 2>&1 || stop "make rtl failed, see $out/make_rtl.log"
netlist=$root/build/rtl/cw_sequencer.v
test -s "$netlist" || stop "make rtl left no $netlist"

# The kit's functional models delay only flops and latches. A copy with a
# unit delay on every gate as well shows hazards between CLK and the decodes.
sed -E 's/^(\s*)(and|or|nand|nor|xor|xnor|buf|not)(\s+)(\w+\s*\()/\1\2 #1\3\4/' \
    "$cells/sky130_fd_sc_hd.v" > "$out/cells_gate_delay.v"
grep -q '^\s*nand #1 ' "$out/cells_gate_delay.v" || stop "no gate took a delay in $out/cells_gate_delay.v"

declare -A design=(
    [rtl]="$cells/sky130_fd_sc_hd.v $root/rtl/cw_sequencer.sv"
    [gates]="$cells/sky130_fd_sc_hd.v $netlist"
    [gate_delay]="$out/cells_gate_delay.v $netlist"
)
views="rtl gates gate_delay"

simulate() {
    local name=$1 top=$2 view=$3 bench=$4
    # shellcheck disable=SC2086
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s "$top" -o "$out/$name" "$cells/primitives.v" ${design[$view]} \
        "$root/tests/logic/$bench" > "$out/$name.build.log" 2>&1 || stop "iverilog could not build $name, see $out/$name.build.log"
    vvp -n "$out/$name" > "$out/$name.log" 2>&1 || stop "$name exited with an error, see $out/$name.log"
}

figure() {
    local value
    value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$out/$1.log" | tail -n 1)
    test -n "$value" || stop "$1 printed no line '$2 = N', see $out/$1.log"
    echo "$value"
}

failures=0
unknown=0
for view in $views; do
    simulate "bench_$view" cw_sequencer_tb "$view" cw_sequencer_tb.sv
    simulate "reset_$view" cw_reset_tb "$view" cw_reset_tb.sv
    sed -n "s/^FAIL /FAIL ($view) /p" "$out/bench_$view.log"
    sed -n "s/^UNKNOWN /UNKNOWN ($view) /p" "$out/reset_$view.log"
    view_failures=$(figure "bench_$view" failures)
    view_unknown=$(figure "reset_$view" unknown_outputs)
    echo "${view}_failures = $view_failures"
    echo "${view}_unknown_outputs = $view_unknown"
    failures=$((failures + view_failures))
    unknown=$((unknown + view_unknown))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
