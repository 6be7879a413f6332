#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# paths.sh: current path figures of the drawn driver
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
bench=paths
source "$root/benches/bench_lib.sh"
signoff_inputs
figures=$root/build/layout/tx_driver_paths.txt
gds=$root/build/layout/tx_driver.gds

# The layout script writes the figures just after the GDS, from the same run
need_files "$figures" "$gds"
[ ! "$gds" -nt "$figures" ] || { echo "paths: $figures is older than $gds" >&2; exit 1; }
awk '$2 != "=" || $3 + 0 != $3 || NF != 3 { bad = 1; print "paths: unparsed line: " $0 > "/dev/stderr" }
     END { exit bad }' "$figures"
grep -q '^largest_drop_mv = ' "$figures" || { echo "paths: no largest_drop_mv in $figures" >&2; exit 1; }

# The extracted netlist must hold the switch shares that the script drew
drawn=$(figure "$figures" switch_width_um)
extracted=$(awk '$6 == "sg13_lv_nmos" && ($2 ~ /_s[0-4]$/ || $4 ~ /_s[0-4]$/) {
        w = ""; l = ""
        for (i = 7; i <= NF; i++) { if ($i ~ /^w=/) w = substr($i, 3); if ($i ~ /^l=/) l = substr($i, 3) }
        if (l == "0.13u" && w ~ /u$/) total += substr(w, 1, length(w) - 1)
    }
    END { printf "%.2f", total }' "$netlist")
awk -v d="$drawn" -v e="$extracted" 'BEGIN { exit !(d > 0 && (d - e) ^ 2 < 1e-4) }' ||
    { echo "paths: the netlist holds $extracted um of switch shares, the script drew $drawn" >&2; exit 1; }
cat "$figures"
echo "switch_width_extracted_um = $extracted"
