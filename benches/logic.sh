#!/usr/bin/env bash
# Icarus runs of the logic's self-checking testbench and reset test
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
rtl=rtl/hensta_logic.sv

# run NAME FIGURE: compile and run benches/logic/NAME.sv, then print its one figure
run() {
    local name=$1 figure=$2 line
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$name.vvp" "benches/logic/$name.sv" "$rtl" \
        > "$work/$name.compile.log" 2>&1 || { cat "$work/$name.compile.log" >&2; echo "logic: $name does not compile" >&2; exit 1; }
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || { cat "$work/$name.log" >&2; echo "logic: $name failed" >&2; exit 1; }
    grep -E '^(MISMATCH|UNKNOWN)' "$work/$name.log" >&2 || true
    line=$(grep -E "^$figure = [0-9]+\$" "$work/$name.log") || { echo "logic: $name printed no $figure" >&2; exit 1; }
    echo "$line"
}

run hensta_logic_tb failures
run hensta_logic_reset_tb unknown_outputs
