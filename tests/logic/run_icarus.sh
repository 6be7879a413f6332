#!/usr/bin/env bash
# ============================================================================
# run_icarus.sh
# Icarus tests of the control logic
# ============================================================================
set -euo pipefail

usage="usage: run_icarus.sh reset|unit OUTDIR"
if [ $# -ne 2 ]; then
    echo "$usage" >&2
    exit 2
fi
test=$1
out=$2
case $test in
    reset|unit) ;;
    *) echo "$usage" >&2; exit 2 ;;
esac
root=$(cd "$(dirname "$0")/../.." && pwd)
log=$out/$test.log

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "run_icarus.sh: $tool not found" >&2
        exit 1
    fi
done

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -s "${test}_tb" -o "$out/${test}_tb.vvp" \
    "$root"/rtl/*.sv "$root/tests/logic/${test}_tb.sv" 2> "$out/compile.log" || {
    cat "$out/compile.log" >&2
    echo "run_icarus.sh: $test: compile failed" >&2
    exit 1
}
vvp -n "$out/${test}_tb.vvp" > "$log" 2>&1 || {
    cat "$log" >&2
    echo "run_icarus.sh: $test: simulation failed" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

# reset: exactly one result line, or the run did not finish
if [ "$test" = reset ]; then
    count=$(grep -cE '^reset_unknowns = [0-9]+$' "$log" || true)
    if [ "$count" != 1 ]; then
        cat "$log" >&2
        echo "run_icarus.sh: no single reset_unknowns line in $log" >&2
        exit 1
    fi
    grep '^unknown after reset' "$log" >&2 || true
    grep -E '^reset_unknowns = [0-9]+$' "$log"
    exit 0
fi

# unit: the closing tally must be there and show no failure
cat "$log"
tally=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" || true)
if [ -z "$tally" ]; then
    echo "run_icarus.sh: no closing tally in $log" >&2
    exit 1
fi
[ "${tally##*passed, }" = "0 failed" ]
