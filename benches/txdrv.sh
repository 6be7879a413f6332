#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# txdrv.sh: swing of the line driver alone, FFE off
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
bench=txdrv
source "$root/benches/bench_lib.sh"
predriver=$root/spice/predriver.sp

: "${SIGNOFF_CORNER:?}"
need_files "$predriver"
signoff_inputs

cd "$SIGNOFF_DIR"
write_spiceinit

# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

# nbias as the bias block drives it: 10.3 mA into its 100-unit output diode,
# 103 uA a unit, which sets nbias to 0.427 V at typical.
cat > txdrv_bias.sp <<DECK
* supplies and bias
vvcc  vcc 0 {vcc}
vvdd  vdd 0 {vdd}
inb   0 nbias 10.3m
xmd   nbias nbias 0 0  sg13_lv_nmos w=10u l=0.5u m=100
+     ad=3.4p as=3.4p pd=20.68u ps=20.68u
vzero lo 0 0
DECK

# ----------------------------------------------------------------------------
# Predriver levels
# ----------------------------------------------------------------------------

# The driver's inputs swing between the output levels of a predriver at this
# corner, read from the operating point of one predriver alone (sign 0, its
# inputs at vcc and vcc - 0.3 V as in the launch bench). No driver loads it
# there. The main tap's base current, 0.04 mA at typical and 0.11 mA at slow,
# would drop 3 to 8 mV on the predriver's 75 ohm loads, and drops 2 to 5 mV
# on the 50 ohm here.
{
    echo "* txdrv predriver levels"
    echo ".include $header"
    echo ".include $predriver"
    echo ".include txdrv_bias.sp"
    cat <<'DECK'
vip   ip 0 {vcc}
vin   in 0 {vcc-0.3}
xpd   ip in lo outp outn vcc vdd 0 nbias  predriver
.control
op
let high = v(outp)
let low = v(outn)
let bias = v(nbias)
echo "high = $&high"
echo "low = $&low"
echo "nbias = $&bias"
.endc
.end
DECK
} > levels.sp
simulate levels

high=$(figure levels.log high)
low=$(figure levels.log low)
awk -v h="$high" -v l="$low" 'BEGIN { exit !(h - l > 0.1) }' ||
    { echo "txdrv: predriver levels $high and $low V are not a CML swing" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The main tap carries runs of 8 ones and 8 zeros at 10 Gb/s from t = 0.2 ns,
# so txp is high over [0.2 + 1.6k, 1.0 + 1.6k] ns. The first run is left to
# settle, and the swing is the mean of the last bit of the five runs after it,
# as in the launch bench.
{
    echo "* txdrv bench"
    echo ".include $header"
    echo ".option klu"                  # the extracted driver factors ten times faster than with sparse
    echo ".include $netlist"
    echo ".include txdrv_bias.sp"
    cat <<DECK

* main tap data through 50 ohm
vs1p  s1p 0 pulse($low $high 0.2n 20p 20p 0.78n 1.6n)
vs1n  s1n 0 pulse($high $low 0.2n 20p 20p 0.78n 1.6n)
rs1p  s1p d1p 50
rs1n  s1n d1n 50

* other taps, static through 50 ohm
vsh   sh 0 $high
vsl   sl 0 $low
rs0p  sh d0p 50
rs0n  sl d0n 50
rs2p  sh d2p 50
rs2n  sl d2n 50
rs3p  sh d3p 50
rs3n  sl d3n 50
rs4p  sh d4p 50
rs4n  sl d4n 50
rs5p  sh d5p 50
rs5n  sl d5n 50

* codes: main tap 31, every other tap 0
vm1   m1 0 {vdd}

* driver
xdrv  d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n
+     lo lo lo lo lo  m1 m1 m1 m1 m1  lo lo lo lo lo
+     lo lo lo lo lo  lo lo lo lo lo  lo lo lo lo lo
+     txp txn vcc vdd 0 nbias  tx_driver

* far-end load
rfp   txp vcc 50
rfn   txn vcc 50
cfp   txp 0 200f
cfn   txn 0 200f

.control
tran 10p 5n
let vdiff = v(txp) - v(txn)
meas tran hi1 avg vdiff from=2.5n to=2.6n
meas tran hi2 avg vdiff from=4.1n to=4.2n
meas tran lo1 avg vdiff from=1.7n to=1.8n
meas tran lo2 avg vdiff from=3.3n to=3.4n
meas tran lo3 avg vdiff from=4.9n to=5.0n
meas tran icc avg i(vvcc) from=1.0n to=5.0n
let swing = (hi1 + hi2) / 2 - (lo1 + lo2 + lo3) / 3
echo "swing = \$&swing"
echo "icc = \$&icc"
.endc
.end
DECK
} > txdrv.sp

# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------

# ngspice names a failed measure in the log and carries on
simulate txdrv
if grep -q -E '^ *meas .* failed' txdrv.log; then
    echo "txdrv: a measure failed, see $SIGNOFF_DIR/txdrv.log" >&2
    exit 1
fi

swing=$(figure txdrv.log swing)
icc=$(figure txdrv.log icc)

# icc is the vcc source's current, which also feeds the far-end load
awk -v s="$swing" -v i="$icc" -v h="$high" -v l="$low" 'BEGIN {
    printf "swing_mvppd = %.1f\n", s * 1e3
    printf "icc_ma = %.2f\n", -i * 1e3
    printf "input_high_v = %.4f\n", h
    printf "input_low_v = %.4f\n", l
}'
