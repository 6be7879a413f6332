#!/usr/bin/env bash
# ============================================================================
# run_unit.sh
# Directed Icarus checks of the control logic
# ============================================================================
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: run_unit.sh OUTDIR" >&2
    exit 2
fi
out=$1
root=$(cd "$(dirname "$0")/../.." && pwd)

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "run_unit.sh: $tool not found" >&2
        exit 1
    fi
done

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -s unit_tb -o "$out/unit_tb.vvp" \
    "$root"/rtl/*.sv "$root/tests/logic/unit_tb.sv" 2> "$out/compile.log" || {
    cat "$out/compile.log" >&2
    echo "run_unit.sh: compile failed" >&2
    exit 1
}
vvp -n "$out/unit_tb.vvp" > "$out/unit.log" 2>&1 || {
    cat "$out/unit.log" >&2
    echo "run_unit.sh: simulation failed" >&2
    exit 1
}
cat "$out/unit.log"

# The closing tally must be there and show no failure
tally=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/unit.log" || true)
if [ -z "$tally" ]; then
    echo "run_unit.sh: no closing tally in $out/unit.log" >&2
    exit 1
fi
[ "${tally##*passed, }" = "0 failed" ]
