#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# model.sh: block runs at one corner, then the link model
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
channel=${LANE_CHANNEL:-${CHANNEL:-long}}
seed=${MODEL_SEED:-${SIGNOFF_SEED:-1}}
bits=${MODEL_BITS:-65536}
duty=${MODEL_DUTY:-50}
model=$root/build/bin/glowtap_model
bench=model
source "$root/benches/bench_lib.sh"

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

: "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
signoff_inputs
[ -x "$model" ] || { echo "model: $model is missing, run make model-build" >&2; exit 1; }
[ -f "$root/channel/channel_$channel.sp" ] || { echo "model: channel '$channel' has no netlist" >&2; exit 1; }
[ -f "$root/channel/taps.txt" ] || { echo "model: channel/taps.txt is missing" >&2; exit 1; }
awk -v d="$duty" 'BEGIN { exit !(d + 0 == d && d > 30 && d < 70) }' ||
    { echo "model: bench duty '$duty' is not a number between 30 and 70" >&2; exit 1; }

# The sense paths give the detectors' gain and offset. Without them the
# model has no detector to close its loops on, so the bench stops here.
for part in spice/duty_replica.sp spice/sense_filter.sp spice/chopper.sp \
            spice/sense_shift.sp spice/strongarm.sp \
            spice/chain_detect.sp spice/cml_xor.sp spice/sense_select.sp \
            benches/blocks/duty_sense_tb.sp benches/blocks/ofs_sense_tb.sp benches/blocks/chain_sense_tb.sp; do
    [ -f "$root/$part" ] || { echo "model: sense part $part is missing, so the detectors have no gain or offset" >&2; exit 1; }
done

start_cpu=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)

cd "$SIGNOFF_DIR"
write_spiceinit
mkdir -p blocks

# Each deck's CPU time is the growth of this shell's children counters
children_cpu() { awk '{ print $16 + $17 }' /proc/$$/stat; }
deck_cpu=""
run_deck() {
    local name=$1 before
    before=$(children_cpu)
    if ! ngspice -b "$name.sp" > "$name.log" 2> "$name.err"; then
        tail -20 "$name.log" >&2
        echo "model: ngspice failed on $name, see $SIGNOFF_DIR/$name.err" >&2
        exit 1
    fi
    deck_cpu+="$name $(( $(children_cpu) - before )) "
}

# ----------------------------------------------------------------------------
# 1 Channel step
# ----------------------------------------------------------------------------

# The transistor run below holds each tap's step for one spacing past its
# arrival at the far end. The rest of the tail is the channel's own, so it
# is taken from a linear run of the channel behind the 55 ohm
# back-termination and 200 fF pad, which costs a few seconds where the
# transistors would cost minutes. The run also gives the arrival time that
# sets the length of the transistor run.
cat > channel_step.sp <<DECK
channel step behind the back-termination, $channel channel
.include $root/channel/channel_$channel.sp
vrail rail 0 2.5
ip    0 padp  pwl(0 0 100p 0 120p 0.5m)
in    0 padn  pwl(0 0 100p 0 120p -0.5m)
rbp   padp rail 55
rbn   padn rail 55
cpp   padp 0 200f
cpn   padn 0 200f
xch   padp padn farp farn 0 channel_$channel
rlp   farp rail 50
rln   farn rail 50
clp   farp 0 200f
cln   farn 0 200f
.control
tran 10p 14n
wrdata blocks/channel_step.txt v(farp)-v(farn) v(padp)-v(padn)
quit
.endc
.end
DECK
run_deck channel_step

arrival=$(awk 'NR == FNR { final = $2; next }
               $2 > 1e-3 * final { printf "%.6g", $1 - 110e-12; exit }' \
          blocks/channel_step.txt blocks/channel_step.txt)
[ -n "$arrival" ] || { echo "model: the channel step never arrives" >&2; exit 1; }

# ----------------------------------------------------------------------------
# 2 Tap steps and offset trim curve
# ----------------------------------------------------------------------------

# One transient steps each tap from data 1 to data 0 in turn, one spacing
# apart, from the smallest tap to the main cursor, so that the long tail of
# each step is a small part of the next one. The codes are the long preset
# with post2 at 1, legal under the 24 mA rule (742 of 744), so the driver
# carries its real current. Every sign is 0.
#
# Each operating point of the driver takes 700 to 1000 Newton iterations of
# gmin stepping, so the static levels come from the four points below and
# the transient's own (data 1, code 32). The direct Newton attempt ahead of
# gmin stepping never converges on the driver and only costs iterations, so
# noopiter leaves it out. The four points take every data source at its DC
# value (data 0) and the offset codes 0, 31, 32 and 63. Each is solved on a
# freshly built circuit (reset), because the sparse solver factors the
# points of a DC sweep after its first about five times slower than a fresh
# point, for the same iterations and the same solution. KLU needs more
# iterations than the sparse solver for an operating point but factors the
# transient's steps far faster, so it is switched on for the transient alone.
spacing=0.5e-9
first=0.1e-9
order="3 4 5 0 2 1"
declare -A codes=([0]=11 [1]=23 [2]=16 [3]=1 [4]=1 [5]=2)
vdd=$SIGNOFF_VDD
tstop=$(awk -v f="$first" -v s="$spacing" -v a="$arrival" 'BEGIN { printf "%.6g", f + 6 * s + a + 0.2e-9 }')

{
    echo "tap steps and offset trim curve, $channel channel, corner $SIGNOFF_CORNER"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/channel/channel_$channel.sp"
    cat <<'DECK'

* supplies and bias
vvcc  vcc 0 {vcc}
vvdd  vdd 0 {vdd}
vrx   vrx 0 {vcc}
iiref 0 iref 100u
xbias iref nbias vdd 0  bias
vzero lo 0 0
vhi   hi 0 {vdd}

* offset code 32 (top bit alone), stepped at DC
.param offset_top = {vdd}
.param offset_low = 0
vc5   c5 0 {offset_top}
vclow clow 0 {offset_low}

* tap data through 50 ohm, 20 ps edges
DECK
    index=0
    for tap in $order; do
        t=$(awk -v f="$first" -v s="$spacing" -v i="$index" 'BEGIN { printf "%.6g", f + i * s }')
        t2=$(awk -v t="$t" 'BEGIN { printf "%.6g", t + 20e-12 }')
        echo "vs${tap}p s${tap}p 0 dc {vcc-0.3} pwl(0 {vcc} $t {vcc} $t2 {vcc-0.3})"
        echo "vs${tap}n s${tap}n 0 dc {vcc} pwl(0 {vcc-0.3} $t {vcc-0.3} $t2 {vcc})"
        echo "rs${tap}p s${tap}p i${tap}p 50"
        echo "rs${tap}n s${tap}n i${tap}n 50"
        index=$((index + 1))
    done
    echo
    echo "* predrivers, driver, offset trim and pads"
    for tap in 0 1 2 3 4 5; do
        echo "xpd$tap i${tap}p i${tap}n lo d${tap}p d${tap}n vcc vdd 0 nbias  predriver ${predriver_sizes[$tap]}"
    done
    magnitudes=""
    for tap in 0 1 2 3 4 5; do
        for b in 0 1 2 3 4; do
            if (( (codes[$tap] >> b) & 1 )); then magnitudes+=" hi"; else magnitudes+=" lo"; fi
        done
    done
    echo "xdrv d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n"
    echo "+   $magnitudes"
    echo "+    txp txn vcc vdd 0 nbias  tx_driver"
    cat <<DECK
xdac  txp txn c5 clow clow clow clow clow vcc vdd 0 nbias  offset_dac
xpadp txp vcc 0  tx_pad
xpadn txn vcc 0  tx_pad

* the offset sense path's filter, which loads the pads by about 1.7 % at 5 GHz
xoflt txp txn ofp ofn 0  sense_filter

* channel and far-end load
xch   txp txn rxp rxn 0 channel_$channel
rfp   rxp vrx 50
rfn   rxn vrx 50
cfp   rxp 0 200f
cfn   rxn 0 200f

.options noopiter
.control
DECK
    for point in "0 0 0" "31 0 $vdd" "32 $vdd 0" "63 $vdd $vdd"; do
        read -r code top low <<< "$point"
        echo "alterparam offset_top = $top"
        echo "alterparam offset_low = $low"
        echo "reset"
        echo "op"
        echo "let pad = 1e3 * (v(txp) - v(txn))"
        echo "echo \"OFFSET $code \$&pad\""
        echo "rusage totiter time"
    done
    cat <<DECK
alterparam offset_top = $vdd
alterparam offset_low = 0
reset
option klu
tran 10p $tstop
rusage totiter traniter tranpoints time
wrdata blocks/step_run.txt v(rxp)-v(rxn) v(txp)-v(txn)
quit
.endc
.end
DECK
} > steps.sp
run_deck steps

{
    echo "spacing $spacing"
    echo "channel_start 110e-12"
    echo "edge falling"
    index=0
    for tap in $order; do
        awk -v tap="$tap" -v f="$first" -v s="$spacing" -v i="$index" -v c="${codes[$tap]}" \
            'BEGIN { printf "step %d %.6g %d\n", tap, f + i * s, c }'
        index=$((index + 1))
    done
} > blocks/step_times.txt

number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'
awk -v number="$number" '
     $1 == "OFFSET" && $3 !~ number { bad = 1 }
     $1 == "OFFSET" { print $2, $3; n++ }
     END { if (bad || n != 4) exit 1 }' steps.log > blocks/pad_levels.txt \
    || { echo "model: offset sweep missing from steps.log" >&2; exit 1; }

# ----------------------------------------------------------------------------
# 3 Duty corrector trim curve
# ----------------------------------------------------------------------------

# Even/odd difference at the dcc output against code, every 16 codes and
# both ends, with the clock and load of the duty corrector's unit bench.
{
    echo "dcc trim curve, corner $SIGNOFF_CORNER"
    echo ".include $header"
    echo ".include $netlist"
    cat <<'DECK'

vvcc  vcc  0  {vcc}
vvdd  vdd  0  {vdd}
iref  0 iref  100u
xbias iref nbias vdd 0  bias

.param code = 64
vk0   k0 0  {vdd*(floor(code/1)  - 2*floor(code/2))}
vk1   k1 0  {vdd*(floor(code/2)  - 2*floor(code/4))}
vk2   k2 0  {vdd*(floor(code/4)  - 2*floor(code/8))}
vk3   k3 0  {vdd*(floor(code/8)  - 2*floor(code/16))}
vk4   k4 0  {vdd*(floor(code/16) - 2*floor(code/32))}
vk5   k5 0  {vdd*(floor(code/32) - 2*floor(code/64))}
vk6   k6 0  {vdd*(floor(code/64) - 2*floor(code/128))}

* 5 GHz clock through 50 ohm, 20 ps edges, 50 % duty, started from its
* mid level so that both sides of every pair start at one self-heating
.param hi  = {vcc}
.param lo  = {vcc-0.3}
.param mid = {vcc-0.15}
vcp   scp 0  pwl(0 {mid} 50p {mid} 60p {hi} 140p {hi} 160p {lo}
+                240p {lo} 260p {hi} 340p {hi}) r=140p
vcn   scn 0  pwl(0 {mid} 50p {mid} 60p {lo} 140p {lo} 160p {hi}
+                240p {hi} 260p {lo} 340p {lo}) r=140p
rcp   scp cp  50
rcn   scn cn  50

xdut  cp cn yp yn k6 k5 k4 k3 k2 k1 k0 vcc vdd 0 nbias  dcc

* load: the input pair of a clock buffer and its wire
.subckt pairload ip in vcc nbias
xrp  vcc cp 0  rsil w=1u l=7.6u
xrn  vcc cn 0  rsil w=1u l=7.6u
xqp  cn ip e 0  npn13G2 Nx=1
xqn  cp in e 0  npn13G2 Nx=1
xqd  e e t 0  npn13G2 Nx=1
xmt  t nbias 0 0  sg13_lv_nmos w=10u l=0.5u m=5
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u
cwp  ip 0  10f
cwn  in 0  10f
.ends pairload
xload yp yn vcc nbias  pairload

.options method=gear reltol=1e-4
.tran 1p 0.85n

.control
DECK
    for code in 0 16 32 48 64 80 96 112 127; do
        echo "alterparam code = $code"
        echo "reset"
        echo "run"
        echo "meas tran r1 when v(yp)=v(yn) rise=1 td=0.45n"
        echo "meas tran f1 when v(yp)=v(yn) fall=1 td=\$&r1"
        echo "meas tran r2 when v(yp)=v(yn) rise=2 td=0.45n"
        echo "let eo = 1e12 * (2 * (f1 - r1) - (r2 - r1))"
        echo "echo \"DCC $code \$&eo\""
        echo "destroy all"
    done
    echo "quit"
    echo ".endc"
    echo ".end"
} > dcc_curve.sp
run_deck dcc_curve

awk 'BEGIN { print "# code  even_minus_odd_ps" } $1 == "DCC" { print $2, $3 }' dcc_curve.log > blocks/dcc_curve.txt
[ "$(grep -c '^[0-9]' blocks/dcc_curve.txt)" -eq 9 ] || { echo "model: dcc curve incomplete" >&2; exit 1; }

# ----------------------------------------------------------------------------
# 3b Chain delay curve
# ----------------------------------------------------------------------------

# The tap mux input change after the select edge against the chain delay
# code, every fourth code and the top one, from the chain delay's block
# bench: the 5 GHz clock path of the lane with the chain's latches and the
# tap muxes on its nets. The bench runs at stride 4 here, every code at
# stride 1 in make block.
awk -v header="$header" -v netlist="$netlist" '
    NR == 1 { print; print ".include " header; print ".include " netlist; next }
    /^\.include +(header|cells)\.spice/ { next }
    $0 == ".param stride = 1" { print ".param stride = 4"; n++; next }
    $0 == "let stride = 1"    { print "let stride = 4"; n++; next }
    $0 == "let count = 32"    { print "let count = 9"; n++; next }
    $0 == "set tstop = 67n"   { print "set tstop = 21n"; n++; next }
    { print }
    END { if (n != 4) exit 1 }' "$root/benches/blocks/chain_delay_tb.sp" > chain_curve.sp \
    || { echo "model: the chain delay bench no longer has its stride lines" >&2; exit 1; }
run_deck chain_curve

awk -v number="$number" 'BEGIN { print "# code  change_after_select_edge_ps" }
    $2 == "=" && $3 ~ number && $1 ~ /^chain_change_code_[0-9]+_ps$/ {
        code = $1; sub(/^chain_change_code_/, "", code); sub(/_ps$/, "", code); print code, $3 }' \
    chain_curve.log > blocks/chain_curve.txt
[ "$(grep -c '^[0-9]' blocks/chain_curve.txt)" -eq 9 ] || { echo "model: chain delay curve incomplete" >&2; exit 1; }

# ----------------------------------------------------------------------------
# 4 Sense paths
# ----------------------------------------------------------------------------

# Each path bench prints its gain and its threshold (the residual at which
# the StrongARM flips) in both swap states, and the model reads all four.
# The kit models and cells follow the title line, in place of any include
# of the files that signoff writes for a deck bench. KLU solves these decks
# in about three quarters of the sparse solver's time.
for path in duty ofs chain; do
    awk -v header="$header" -v netlist="$netlist" '
        NR == 1 { print; print ".include " header; print ".include " netlist; print ".options klu noopiter"; next }
        /^\.include +(header|cells)\.spice/ { next }
        { print }' "$root/benches/blocks/${path}_sense_tb.sp" > "${path}_sense.sp"
    run_deck "${path}_sense"
done
{
    awk -v number="$number" '$2 == "=" && $3 ~ number && $1 ~ /^duty_sense_(gain|threshold)_chop[01]/ {
        name = $1; sub(/^duty_sense_/, "duty_", name); sub(/_(mv_per_ps|ps)$/, "", name); print name, $3 }' duty_sense.log
    awk -v number="$number" '$2 == "=" && $3 ~ number && $1 ~ /^ofs_sense_(gain|threshold)_chop[01]/ {
        name = $1; sub(/^ofs_sense_/, "offset_", name); sub(/_mv$/, "", name); print name, $3 }' ofs_sense.log
    awk -v number="$number" '$2 == "=" && $3 ~ number && $1 ~ /^chain_sense_(gain|threshold)_chop[01]/ {
        name = $1; sub(/^chain_sense_/, "chain_", name); sub(/_(mv_per_ps|ps)$/, "", name); print name, $3 }' chain_sense.log
} > blocks/sense.txt
[ "$(wc -l < blocks/sense.txt)" -eq 12 ] \
    || { echo "model: the sense path benches did not print a gain and a threshold in both swap states" >&2; exit 1; }

# ----------------------------------------------------------------------------
# 5 Model
# ----------------------------------------------------------------------------

cp "$root/channel/taps.txt" blocks/taps.txt

# The bench clock's high minus low time over its 200 ps period
bench_duty_ps=$(awk -v d="$duty" 'BEGIN { printf "%.4g", 4 * d - 200 }')
"$model" --blocks blocks --channel "$channel" --seed "$seed" --bits "$bits" --bench-duty-ps "$bench_duty_ps" \
    --codes model_codes.txt --eye model_eye.txt --bathtub bathtub.txt --trace trim_trace.txt

end_cpu=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
ticks=$(getconf CLK_TCK)
awk -v a="$start_cpu" -v b="$end_cpu" -v t="$ticks" -v decks="$deck_cpu" 'BEGIN {
    count = split(decks, field, " ")
    for (i = 1; i < count; i += 2)
        printf "cpu_%s_s = %.1f\n", field[i], field[i + 1] / t
    printf "cpu_s = %.1f\n", (b - a) / t
}'
