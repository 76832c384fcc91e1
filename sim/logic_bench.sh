#!/bin/bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$out"

# build both benches first, so that a compile error stops the run before any figure is printed
iverilog -g2012 -o "$out/logic_tb.vvp" sim/lemwell_logic_tb.sv rtl/lemwell_logic.sv
iverilog -g2012 -o "$out/reset_tb.vvp" sim/lemwell_reset_tb.sv rtl/lemwell_logic.sv

run() {
    local bench=$1 figure=$2
    vvp -n "$out/$bench.vvp" > "$out/$bench.log"
    grep -v "^$figure = " "$out/$bench.log" >&2 || true
    if [ "$(grep -c -E "^$figure = [0-9]+$" "$out/$bench.log")" != 1 ]; then
        echo "$bench printed no single line '$figure = N'" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+$" "$out/$bench.log"
}

run logic_tb failures
run reset_tb reset_unknowns
