#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# tapdac.sh: each tap's current over its 32 codes, DC
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
bin=$root/build/bin
table=$root/channel/taps.txt
codes=32

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

[ -x "$bin/tapdac" ] || { echo "tapdac: $bin/tapdac is missing, run make cpp" >&2; exit 1; }
[ -f "$table" ] || { echo "tapdac: $table is missing" >&2; exit 1; }
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${PDK_ROOT:?}"
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -f "$file" ] || { echo "tapdac: $file is missing" >&2; exit 1; }
done
header=$(realpath "$SIGNOFF_HEADER")
netlist=$(realpath "$SIGNOFF_NETLIST")

taps=$(awk '{ sub(/#.*/, "") } NF { n++ } END { print n + 0 }' "$table")
[ "$taps" -eq 6 ] || { echo "tapdac: $table holds $taps taps, the driver has 6" >&2; exit 1; }
states=$((taps * codes))

cd "$SIGNOFF_DIR"
cat > .spiceinit <<INIT
set num_threads=1
set ngbehavior=hsa
set numdgt=10
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
INIT

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

# State t * 32 + c sets tap t to code c and every other tap to 0. The tap
# current is what the driver draws from its own vcc source, which also feeds
# the pads and the far-end load, so every collector current is counted and
# the predriver currents are not.
{
    echo "* tap DAC bench circuit"
    echo ".include $header"
    echo ".include $netlist"
    cat <<DECK

* supplies and bias
vvcc  vcc 0 {vcc}
vvccd vccd 0 {vcc}
vvdd  vdd 0 {vdd}
vhi   hi 0 {vdd}
vzero lo 0 0
iiref 0 iref 100u
xbias iref nbias vdd 0  bias

* every tap's data high through 50 ohm at the CML levels
vsh   sh 0 {vcc}
vsl   sl 0 {vcc-0.3}
DECK
    for t in $(seq 0 $((taps - 1))); do
        echo "rs${t}p sh i${t}p 50"
        echo "rs${t}n sl i${t}n 50"
    done
    echo
    echo "* predrivers, sign 0"
    for t in $(seq 0 $((taps - 1))); do
        echo "xpd$t i${t}p i${t}n lo d${t}p d${t}n vcc vdd 0 nbias  predriver"
    done
    echo
    echo "* code bits of the state, vdd when set"
    echo "vstate state 0 0"
    for t in $(seq 0 $((taps - 1))); do
        for b in 0 1 2 3 4; do
            weight=$((1 << b))
            echo "bm${t}_$b m${t}_$b 0 v = v(hi) * u(v(state) - $((t * codes)) + 0.5) * u($((t * codes + codes - 1)) + 0.5 - v(state))"
            echo "+ * (floor((v(state) - $((t * codes)) + 0.5) / $weight) - 2 * floor((v(state) - $((t * codes)) + 0.5) / $((2 * weight))))"
        done
    done
    echo
    echo "* driver, offset trim at mid code, pads"
    echo "xdrv d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n"
    for t in $(seq 0 $((taps - 1))); do
        echo "+    m${t}_0 m${t}_1 m${t}_2 m${t}_3 m${t}_4"
    done
    cat <<DECK
+    txp txn vccd vdd 0 nbias  tx_driver
xdac txp txn hi lo lo lo lo lo vcc vdd 0 nbias  offset_dac
xpadp txp vccd 0  tx_pad
xpadn txn vccd 0  tx_pad

* far-end load
rfp   txp vccd 50
rfn   txn vccd 50
cfp   txp 0 200f
cfn   txn 0 200f

DECK
} > tapdac_circuit.sp

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# One DC sweep steps the state source through every tap and code, so each
# state is an operating point. ngspice's continuation from one point to the
# next does not converge on this deck, so each point falls back to gmin
# stepping from scratch, at 5 to 45 CPU s a point.
cat > tapdac.sp <<DECK
* tap DAC bench
.include tapdac_circuit.sp
.control
dc vstate 0 $((states - 1)) 1
let tapcur = -i(vvccd)
wrdata tapdac_sweep.txt tapcur
rusage totiter
.endc
.end
DECK

# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------

rm -f tapdac_sweep.txt
if ! ngspice -b tapdac.sp > tapdac.log 2>&1; then
    tail -20 tapdac.log >&2
    echo "tapdac: ngspice failed, see $SIGNOFF_DIR/tapdac.log" >&2
    exit 1
fi
[ -s tapdac_sweep.txt ] || { tail -20 tapdac.log >&2; echo "tapdac: no sweep written" >&2; exit 1; }
times > times.txt
cpu=$(awk 'NR == 2 { split($1, usr, /[ms]/); split($2, sys, /[ms]/); printf "%.1f", usr[1] * 60 + usr[2] + sys[1] * 60 + sys[2] }' times.txt)
iterations=$(awk '/Total iterations/ { print $NF }' tapdac.log)

"$bin/tapdac" --taps "$table" --sweep tapdac_sweep.txt --codes $codes
echo "states = $states"
echo "newton_iterations = ${iterations:?no iteration count in tapdac.log}"
echo "cpu_s = $cpu"
