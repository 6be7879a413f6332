#!/usr/bin/env bash
# ============================================================================
# run_reset.sh
# Icarus reset test of the control logic
# ============================================================================
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: run_reset.sh OUTDIR" >&2
    exit 2
fi
out=$1
root=$(cd "$(dirname "$0")/../.." && pwd)

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "run_reset.sh: $tool not found" >&2
        exit 1
    fi
done

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -s reset_tb -o "$out/reset_tb.vvp" \
    "$root"/rtl/*.sv "$root/tests/logic/reset_tb.sv" 2> "$out/compile.log" || {
    cat "$out/compile.log" >&2
    echo "run_reset.sh: compile failed" >&2
    exit 1
}
vvp -n "$out/reset_tb.vvp" > "$out/reset.log" 2>&1 || {
    cat "$out/reset.log" >&2
    echo "run_reset.sh: simulation failed" >&2
    exit 1
}

# Exactly one result line, or the run did not finish
count=$(grep -cE '^reset_unknowns = [0-9]+$' "$out/reset.log" || true)
if [ "$count" != 1 ]; then
    cat "$out/reset.log" >&2
    echo "run_reset.sh: no single reset_unknowns line in $out/reset.log" >&2
    exit 1
fi
grep '^unknown after reset' "$out/reset.log" >&2 || true
grep -E '^reset_unknowns = [0-9]+$' "$out/reset.log"
