#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# tapdac.sh: each tap's current over its 32 codes, stepped
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
bin=$root/build/bin
bench=tapdac
source "$root/benches/bench_lib.sh"
table=$root/channel/taps.txt
codes=32
state_ps=400000
step_ps=100000
edge_ps=20
settle_lsb=0.005

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

need_tools tapdac
need_files "$table"
signoff_inputs

taps=$(awk '{ sub(/#.*/, "") } NF { n++ } END { print n + 0 }' "$table")
[ "$taps" -eq 6 ] || { echo "tapdac: $table holds $taps taps, the driver has 6" >&2; exit 1; }
pairs=$((taps / 2))
states=$((pairs * codes))

cd "$SIGNOFF_DIR"
write_spiceinit 'set numdgt=10'

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

# Taps 2p and 2p + 1 form pair p. The even tap's data steers its current out
# of txp and the odd tap's out of txn, so both are read in one state. State
# p * 32 + c holds pair p at code c and every other tap at code 0.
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

* static data through 50 ohm at the CML levels
vsh   sh 0 {vcc}
vsl   sl 0 {vcc-0.3}
DECK
    for t in $(seq 0 $((taps - 1))); do
        if [ $((t % 2)) -eq 0 ]; then
            echo "rs${t}p sl i${t}p 50"
            echo "rs${t}n sh i${t}n 50"
        else
            echo "rs${t}p sh i${t}p 50"
            echo "rs${t}n sl i${t}n 50"
        fi
    done
    echo
    echo "* predrivers, sign 0"
    for t in $(seq 0 $((taps - 1))); do
        echo "xpd$t i${t}p i${t}n lo d${t}p d${t}n vcc vdd 0 nbias  predriver ${predriver_sizes[$t]}"
    done
    echo
    echo "* code bits, each from a register output of 100 ohm"
    for t in $(seq 0 $((taps - 1))); do
        for b in 0 1 2 3 4; do
            awk -v t=$t -v b=$b -v pair=$((t / 2)) -v codes=$codes -v states=$states \
                -v period=$state_ps -v edge=$edge_ps '
                function bit(s) { return (int(s / codes) == pair) ? int((s % codes) / 2 ^ b) % 2 : 0 }
                BEGIN {
                    line = sprintf("vm%d_%d sm%d_%d 0 pwl(0 %s", t, b, t, b, bit(0) ? "{vdd}" : "0")
                    for (s = 1; s < states; s++) {
                        if (bit(s) == bit(s - 1))
                            continue
                        line = line sprintf(" %dp %s %dp %s", s * period, bit(s - 1) ? "{vdd}" : "0",
                                            s * period + edge, bit(s) ? "{vdd}" : "0")
                    }
                    print line ")"
                    printf "rm%d_%d sm%d_%d m%d_%d 100\n", t, b, t, b, t, b
                }'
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

# One transient steps through the states from a single operating point, and
# each state ends on its own operating point. Backward Euler (gear of order
# 1) with trtol at 1000 doubles the step at every point after an edge up to
# the 100 ns limit, and those last steps, some twenty times the 4.9 ns
# thermal time constant of an npn13G2, damp every thermal node, so the level
# at the end of a 400 ns state is the static one. Each state is also read at three
# quarters of its hold, and a level that moved by more than settle_lsb over
# that last quarter stops the bench. A DC sweep would read the same levels,
# but ngspice's sweep falls back to gmin stepping at every point on this
# circuit. The code edges stay at 20 ps, because a code change taken in
# longer steps (a 2 ns edge, or a step change with 20 ns steps) stopped
# sample 1 on a time step too small after the HBT self-heating took a NaN.
# KLU costs about a quarter less an iteration than the sparse solver.
# The drop at txp is tap 2p's current times the output resistance and the
# drop at txn is tap 2p + 1's. DNL and INL are ratios of drops, so that
# resistance cancels, and the supply current of vccd only scales the LSB
# to amperes.
{
    echo "* tap DAC bench"
    echo ".include tapdac_circuit.sp"
    echo ".options method=gear maxord=1 trtol=1000 klu"
    echo ".control"
    echo "tran 10p $((states * state_ps + state_ps / 100))e-12 0 ${step_ps}e-12"
    echo "let droppos = v(vccd) - v(txp)"
    echo "let dropneg = v(vccd) - v(txn)"
    echo "let supply = -i(vvccd)"
    for s in $(seq 0 $((states - 1))); do
        at=$(((s + 1) * state_ps))
        early=$((s * state_ps + 3 * state_ps / 4))
        echo "meas tran pos$s find droppos at=${at}e-12"
        echo "meas tran neg$s find dropneg at=${at}e-12"
        echo "meas tran sup$s find supply at=${at}e-12"
        echo "meas tran early_pos$s find droppos at=${early}e-12"
        echo "meas tran early_neg$s find dropneg at=${early}e-12"
        echo "echo TAPDAC $s \$&pos$s \$&neg$s \$&sup$s \$&early_pos$s \$&early_neg$s"
    done
    echo "rusage totiter"
    echo ".endc"
    echo ".end"
} > tapdac.sp

# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------

# The levels are echoed to stdout alone, because ngspice's notes on stderr
# would otherwise break the echoed lines.
rm -f tapdac_pos.txt tapdac_neg.txt tapdac_supply.txt
if ! ngspice -b tapdac.sp > tapdac.log 2> tapdac.err; then
    tail -20 tapdac.err >&2
    echo "tapdac: ngspice failed, see $SIGNOFF_DIR/tapdac.err" >&2
    exit 1
fi
times > times.txt
cpu=$(awk 'NR == 2 { split($1, usr, /[ms]/); split($2, sys, /[ms]/); printf "%.1f", usr[1] * 60 + usr[2] + sys[1] * 60 + sys[2] }' times.txt)
iterations=$(awk '/Total iterations/ { print $NF }' tapdac.log)

awk '$1 == "TAPDAC" { print $2, $3 > "tapdac_pos.txt"; print $2, $4 > "tapdac_neg.txt"; print $2, $5 > "tapdac_supply.txt" }' tapdac.log

# Settling over the last quarter of each state, in LSB of the pair's own
# end-point step at that pad
awk -v states=$states -v codes=$codes -v limit=$settle_lsb '
    function number(x) { return x ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ }
    $1 == "TAPDAC" {
        if (NF != 7 || !number($3) || !number($4) || !number($6) || !number($7)) {
            print "tapdac: unreadable level line: " $0 > "/dev/stderr"; exit 1
        }
        state = $2; pos[state] = $3; neg[state] = $4; early_pos[state] = $6; early_neg[state] = $7; count++
    }
    END {
        if (count != states) { print "tapdac: " count + 0 " levels in tapdac.log, " states " states" > "/dev/stderr"; exit 1 }
        worst = 0
        for (s = 0; s < states; s++) {
            low = int(s / codes) * codes
            step_pos = (pos[low + codes - 1] - pos[low]) / (codes - 1)
            step_neg = (neg[low + codes - 1] - neg[low]) / (codes - 1)
            if (step_pos == 0 || step_neg == 0) { print "tapdac: a pair has no step" > "/dev/stderr"; exit 1 }
            moved = (pos[s] - early_pos[s]) / step_pos; if (moved < 0) moved = -moved
            if (moved > worst) { worst = moved; at = s }
            moved = (neg[s] - early_neg[s]) / step_neg; if (moved < 0) moved = -moved
            if (moved > worst) { worst = moved; at = s }
        }
        printf "largest move over the last quarter of a state: %.5f LSB, state %d\n", worst, at > "tapdac_settle.txt"
        if (worst > limit) {
            printf "tapdac: state %d moved %.5f LSB over the last quarter of its hold, more than %s\n", at, worst, limit > "/dev/stderr"
            exit 1
        }
    }' tapdac.log
"$bin/tapdac" --taps "$table" --codes $codes \
    --positive tapdac_pos.txt --negative tapdac_neg.txt --supply tapdac_supply.txt
echo "states = $states"
echo "newton_iterations = ${iterations:?no iteration count in tapdac.log}"
echo "cpu_s = $cpu"
