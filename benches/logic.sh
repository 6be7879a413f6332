#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh: logic bench around the model plant, then the reset test
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
bench=$root/build/bin/logic_bench
reset_test=$root/tests/logic/run_icarus.sh

: "${SIGNOFF_DIR:?}"
[ -x "$bench" ] || { echo "logic: $bench is missing, run make model-build" >&2; exit 1; }
cd "$SIGNOFF_DIR"
start_cpu=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)

# ----------------------------------------------------------------------------
# Cases around the model plant
# ----------------------------------------------------------------------------

# Each check's line goes to logic_bench.log, and the misses to stderr too.
if ! "$bench" "$root/tests/cases/logic" "$root/channel/taps.txt" > logic_bench.log; then
    tail -20 logic_bench.log >&2
    echo "logic: the logic bench did not run to its end" >&2
    exit 1
fi
grep '^MISS' logic_bench.log >&2 || true
failures=$(awk '$1 == "failures" && $2 == "=" { print $3 }' logic_bench.log)
[[ "$failures" =~ ^[0-9]+$ ]] || { echo "logic: no failure count in logic_bench.log" >&2; exit 1; }
grep -E '^(cases|checks|failures) = ' logic_bench.log

# ----------------------------------------------------------------------------
# Reset test in Icarus
# ----------------------------------------------------------------------------

[ -f "$reset_test" ] || { echo "logic: the reset test $reset_test is missing" >&2; exit 1; }
mkdir -p reset
if ! (cd "$root" && bash "$reset_test" reset "$SIGNOFF_DIR/reset") > reset.log 2>&1; then
    tail -20 reset.log >&2
    echo "logic: the reset test failed to run" >&2
    exit 1
fi
unknowns=$(awk '$1 == "reset_unknowns" && $2 == "=" { print $3 }' reset.log)
[[ "$unknowns" =~ ^[0-9]+$ ]] || { echo "logic: no reset_unknowns in reset.log" >&2; exit 1; }
echo "reset_unknowns = $unknowns"

end_cpu=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
awk -v a="$start_cpu" -v b="$end_cpu" -v t="$(getconf CLK_TCK)" 'BEGIN { printf "cpu_s = %.1f\n", (b - a) / t }'
