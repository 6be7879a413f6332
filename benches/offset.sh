#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# offset.sh: differential output offset before and after the offset trim
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
bin=$root/build/bin
bench=offset
source "$root/benches/bench_lib.sh"

: "${SIGNOFF_VDD:?}" "${SIGNOFF_VCC:?}"
signoff_inputs
need_tools trim_search decision_threshold
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
preset=$root/channel/preset_long.txt
[ -f "$preset" ] || { echo "offset: $preset is missing" >&2; exit 1; }

cd "$SIGNOFF_DIR"
write_spiceinit

# ----------------------------------------------------------------------------
# Preset
# ----------------------------------------------------------------------------

# Signs and codes in the tap table's order, by name from the preset
read_preset "$root/channel/taps.txt" "$preset"

level() { if [ "$1" -ne 0 ]; then echo hi; else echo 0; fi; }
mag_nodes=""
for tap in 0 1 2 3 4 5; do
    for b in 0 1 2 3 4; do
        mag_nodes+=" $(level $(( (codes[$tap] >> b) & 1 )))"
    done
done

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

# The kit draws mismatch for each instance in netlist order, so every deck of
# one sample starts with the bias and the sense path ahead of the comparator,
# in this order. The comparator deck adds the comparator after them and the
# driver deck the driver, so each device has one draw in every deck it is in.
cat > sense_head.sp <<'DECK'
* bias, filter on the pads, swap, preamplifier and followers
xbias iref nbias vdd 0  bias
xflt  txp txn fp fn 0  sense_filter
xchp  fp fn chop cp cn vcc vdd 0  chopper
xpre  cp cn ap an vcc 0 nbias  preamp
xsh   ap an sap san vcc 0 nbias  sense_shift
DECK

cat > sense_tail.sp <<'DECK'
* comparator, each decision loaded by a synchroniser flop
xsa   sap san saclk cmp vld vdd 0  strongarm
xfcmp cmpq cklo cmp hi vdd 0  sg13g2_dfrbpq_1
xfvld vldq cklo vld hi vdd 0  sg13g2_dfrbpq_1
DECK

{
    echo "* predrivers, driver with the long preset, offset trim, pads and far-end load"
    for tap in 0 1 2 3 4 5; do
        echo "xpd$tap i${tap}p i${tap}n $(level "${signs[$tap]}") d${tap}p d${tap}n vcc vdd 0 nbias  predriver ${predriver_sizes[$tap]}"
    done
    echo "xdrv  d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n"
    echo "+    $mag_nodes"
    echo "+     txp txn vcc vdd 0 nbias  tx_driver"
    echo "xdac  txp txn c5 c4 c3 c2 c1 c0 vcc vdd 0 nbias  offset_dac"
    echo "xpadp txp vcc 0  tx_pad"
    echo "xpadn txn vcc 0  tx_pad"
    echo "rfp   txp vcc  50"
    echo "rfn   txn vcc  50"
    echo "cfp   txp 0  200f"
    echo "cfn   txn 0  200f"
} > driver_path.sp

# Every junction carries a gmin of 100 pS. With the default 1 pS the
# operating point of some draws failed every way that ngspice tries, after
# the HBT thermal limiter took a NaN in the first Newton steps. At 0.1 nA a
# volt it moves no printed figure. A deck that still fails runs once more
# at 1 nS (simulate).
cat > supplies.sp <<'DECK'
* supplies, bias reference and static logic levels
.option gmin=1e-10
vvcc  vcc  0  {vcc}
vvdd  vdd  0  {vdd}
vhi   hi   0  {vdd}
vcklo cklo 0  0
iiref 0 iref  100u
DECK
sed 's/^\.option gmin=1e-10$/.option gmin=1e-9/' supplies.sp > supplies_floor.sp
floor_deck=supplies.sp

# Offset code and chop, static logic levels
cat > code_sources.sp <<'DECK'
* offset code, detector held in precharge
vc5   c5 0  0
vc4   c4 0  0
vc3   c3 0  0
vc2   c2 0  0
vc1   c1 0  0
vc0   c0 0  0
vchop chop 0  0
DECK

set_code() {
    local code=$1 bit
    for bit in 5 4 3 2 1 0; do
        if (( (code >> bit) & 1 )); then
            echo "alter vc$bit dc=$SIGNOFF_VDD"
        else
            echo "alter vc$bit dc=0"
        fi
    done
}

# KLU factors the extracted driver ten times faster than the sparse solver.
# It missed the operating point at some samples until every node, the
# extraction's floating nets among them, got 1 Tohm to ground.
driver_deck() {
    echo "glowtap offset bench, $1"
    echo ".include $header"
    echo ".option klu rshunt=1e12"
    echo ".include $netlist"
    echo ".include sense_head.sp"
    echo ".include driver_path.sp"
    echo ".include supplies.sp"
    echo ".include code_sources.sp"
    cat "$2"
    echo ".control"
    cat
    echo ".endc"
    echo ".end"
}

# ----------------------------------------------------------------------------
# Trim curve: DC offset against code
# ----------------------------------------------------------------------------

# Every tap input held at 1 and then at 0 through 50 ohm at CML levels; the
# mean of the two outputs is the offset that a balanced pattern sees, less
# the difference of its rising and falling edges.
cat > static_data.sp <<'DECK'
* tap inputs, static
vdp   dps 0  {vcc}
vdn   dns 0  {vcc-0.3}
DECK
for tap in 0 1 2 3 4 5; do
    echo "rs${tap}p dps i${tap}p  50" >> static_data.sp
    echo "rs${tap}n dns i${tap}n  50" >> static_data.sp
done

codes="0 32 63"
data_high=$SIGNOFF_VCC
data_low=$(awk -v v="$SIGNOFF_VCC" 'BEGIN { print v - 0.3 }')
{
    for code in $codes; do
        set_code "$code"
        for data in 1 0; do
            if [ "$data" = 1 ]; then
                echo "alter vdp dc=$data_high"
                echo "alter vdn dc=$data_low"
            else
                echo "alter vdp dc=$data_low"
                echo "alter vdn dc=$data_high"
            fi
            echo "op"
            echo "let out = v(txp) - v(txn)"
            echo "let common = (v(txp) + v(txn)) / 2"
            echo "echo STATIC $code $data \$&out \$&common"
        done
    done
} | driver_deck "static curve" static_data.sp > static.sp
simulate static

awk -v codes="$codes" '
    $1 == "STATIC" { out[$2 "," $3] = $4 * 1e3; common += $5; n++ }
    END {
        count = split(codes, list, " ")
        if (n != 2 * count) exit 1
        for (i = 1; i <= count; i++) {
            c = list[i]
            if (!((c ",1") in out) || !((c ",0") in out)) exit 1
            printf "%d %.4f\n", c, (out[c ",1"] + out[c ",0"]) / 2
        }
        printf "%.5f\n", common / n > "pad_common.txt"
    }' static.log > static_curve.txt ||
    { echo "offset: missing operating points in static.log" >&2; exit 1; }
awk 'NR > 1 && !($2 > last) { exit 1 } { last = $2 }' static_curve.txt ||
    { echo "offset: the offset does not rise with the code, see $SIGNOFF_DIR/static_curve.txt" >&2; exit 1; }
pad_common=$(cat pad_common.txt)

# ----------------------------------------------------------------------------
# Pattern runs
# ----------------------------------------------------------------------------

# Tap k carries 1100 delayed by k UI, through 50 ohm at CML levels with 20 ps
# edges. Every input starts at the middle level, so each pair starts with
# its devices equally warm, as the balanced pattern keeps them. All taps
# start together at their own phase. The driver's references and the pads
# ring for some 2 ns after the start (1.4 mV in the second period, under
# 0.15 mV from the sixth, nominal sample), so five periods are left to settle
# and the next two are measured. Steps of 5 ps give the same mean as 2 ps
# within 0.001 mV.
python3 - "$SIGNOFF_VCC" > pattern_data.sp <<'PY'
import sys

vcc = float(sys.argv[1])
high, low, middle = vcc, vcc - 0.3, vcc - 0.15
ui, edge, start, stop = 100e-12, 20e-12, 50e-12, 3.0e-9


def bit(tap, index):
    return 1 if (index - tap) % 4 in (0, 1) else 0


print("* tap inputs, 1100 delayed by one UI a tap")
for tap in range(6):
    points = [(0.0, middle), (start, middle)]
    index, value = 0, middle
    while start + index * ui < stop:
        target = high if bit(tap, index) else low
        t = start + index * ui
        if target != value:
            points += [(t, value), (t + edge, target)]
            value = target
        index += 1
    for side, sign in (("p", 1), ("n", -1)):
        values = " ".join(f"{time:.4e} {middle + sign * (v - middle):.5f}" for time, v in points)
        print(f"vd{tap}{side} d{tap}{side}s 0 pwl({values})")
        print(f"rd{tap}{side} d{tap}{side}s i{tap}{side} 50")
PY

measure_from=2.05e-9
measure_to=2.85e-9
pattern_run() {
    local name=$1 code=$2
    {
        set_code "$code"
        echo "tran 5p 2.85n 0 5p"
        echo "let out = v(txp) - v(txn)"
        echo "meas tran mean_out avg out from=$measure_from to=$measure_to"
        echo "meas tran mean_first avg out from=$measure_from to=2.45e-9"
        echo "meas tran mean_second avg out from=2.45e-9 to=$measure_to"
        echo "meas tran swing_high max out from=$measure_from to=$measure_to"
        echo "echo PATTERN \$&mean_out \$&mean_first \$&mean_second \$&swing_high"
    } | driver_deck "pattern at code $code" pattern_data.sp > "$name.sp"
    simulate "$name"
    awk '$1 == "PATTERN" && NF == 5 { printf "mean_mv = %.4f\nfirst_mv = %.4f\nsecond_mv = %.4f\nhigh_mv = %.2f\n",
         $2 * 1e3, $3 * 1e3, $4 * 1e3, $5 * 1e3; found = 1 }
         END { if (!found) exit 1 }' "$name.log" > "$name.fig" ||
        { echo "offset: no pattern figures in $name.log" >&2; exit 1; }
}

pattern_run untrimmed 32
untrimmed=$(figure untrimmed.fig mean_mv)

# The curve is the DC curve moved onto the pattern's mean at code 32
static32=$(awk '$1 == 32 { print $2 }' static_curve.txt)
awk -v u="$untrimmed" -v s="$static32" '{ printf "%d %.4f\n", $1, $2 - s + u }' static_curve.txt > curve_measured.txt
awk '{ line[NR] = $0; c[NR] = $1; r[NR] = $2 }
     END {
         if (c[1] != 0 || c[NR] != 63) exit 1
         for (i = 1; i <= NR; i++) print line[i]
     }' curve_measured.txt > curve.txt ||
    { echo "offset: the curve does not cover codes 0 to 63" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Detector threshold in both chop states
# ----------------------------------------------------------------------------

# Up to the swap the path is the filter and the swap itself, both passive,
# whose offset and gain in each chop state four operating points give. The
# preamplifier, followers and comparator after the swap add one offset to
# both states, which a coarse ramp of the pads with chop = 0 gives. The
# trimmed code depends on the part ahead of the swap alone.
span=200e-3
step=10e-3
lead=3
steps=16
ramp_period=1.6e-9
read -r up_from up_to down_from down_to tstop < <(awk -v p=$ramp_period -v l=$lead -v s=$steps 'BEGIN {
    printf "%.6e %.6e %.6e %.6e %.6e\n", l * p, (l + s) * p - 1e-12, (l + s) * p, (l + 2 * s) * p - 1e-12,
        (l + 2 * s) * p + 0.4e-9 }')
ramp_points() {
    awk -v c="$pad_common" -v h="$span" -v sign="$1" -v u="$up_from" -v m="$down_from" -v e="$tstop" 'BEGIN {
        printf "0 %.6f 0.2n %.6f %.6e %.6f %.6e %.6f %.6e %.6f", c, c - sign * h / 4, u, c - sign * h / 4,
            m, c + sign * h / 4, e, c - sign * h / 4 }'
}
{
    echo "glowtap offset bench, detector"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $stdcells"
    echo ".include sense_head.sp"
    echo ".include sense_tail.sp"
    echo ".include supplies.sp"
    echo "vpp   pps 0  pwl($(ramp_points 1))"
    echo "vpn   pns 0  pwl($(ramp_points -1))"
    echo "vdp   pps ppd  0"
    echo "vdn   pns pnd  0"
    echo "rpp   ppd txp  50"
    echo "rpn   pnd txn  50"
    echo "vchop chop 0  0"
    echo "vsa   sas 0  pulse(0 {vdd} 0.4n 40p 40p 0.76n $ramp_period)"
    echo "rsa   sas saclk  50"
    echo ".control"
    for chop in 0 1; do
        echo "alter vchop dc=$( [ "$chop" = 0 ] && echo 0 || echo "$SIGNOFF_VDD")"
        for pads in 0 1; do
            half=$(awk -v s="$step" -v p="$pads" 'BEGIN { print p * s / 2 }')
            echo "alter vdp dc=$half"
            echo "alter vdn dc=-$half"
            echo "op"
            echo "let pads = v(txp) - v(txn)"
            echo "let swap = v(cp) - v(cn)"
            echo "echo SWAP $chop $pads \$&pads \$&swap"
        done
    done
    echo "alter vdp dc=0"
    echo "alter vdn dc=0"
    echo "alter vchop dc=0"
    echo "tran 5p $tstop 0 20p"
    echo "let input = 1000 * (v(txp) - v(txn))"
    echo "wrdata detector.txt input v(saclk) v(cmp)"
    echo ".endc"
    echo ".end"
} > detector.sp
simulate detector

# Swap output u = gain * (pads - offset) in mV, in each chop state
swap_fit() {
    awk -v c="$1" '
        $1 == "SWAP" && $2 == c && $3 == 0 { p0 = $4 * 1e3; u0 = $5 * 1e3; n++ }
        $1 == "SWAP" && $2 == c && $3 == 1 { p1 = $4 * 1e3; u1 = $5 * 1e3; n++ }
        END {
            if (n != 2 || p1 == p0) exit 1
            g = (u1 - u0) / (p1 - p0)
            if (g == 0) exit 1
            printf "%.6f %.6f\n", g, p0 - u0 / g
        }' detector.log
}
read -r gain_direct ahead_direct < <(swap_fit 0) ||
    { echo "offset: no swap operating points with chop = 0 in detector.log" >&2; exit 1; }
read -r gain_swapped ahead_swapped < <(swap_fit 1) ||
    { echo "offset: no swap operating points with chop = 1 in detector.log" >&2; exit 1; }
awk -v a="$gain_direct" -v b="$gain_swapped" 'BEGIN { exit !(a > 0.5 && b < -0.5) }' ||
    { echo "offset: the swap does not reverse the pads (gains $gain_direct, $gain_swapped)" >&2; exit 1; }

level=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
"$bin/decision_threshold" --wave detector.txt --level "$level" \
    --up-from "$up_from" --up-to "$up_to" --down-from "$down_from" --down-to "$down_to" \
    > detector.fig || { echo "offset: no detector threshold with chop = 0" >&2; exit 1; }
[ "$(figure detector.fig polarity)" = 1 ] ||
    { echo "offset: the detector decides against the pads with chop = 0" >&2; exit 1; }

# After the swap: w = -gain_direct * (threshold_direct - ahead_direct), so
# chop = 1 decides 1 below ahead_swapped - w / gain_swapped
threshold_direct=$(figure detector.fig threshold)
read -r offset_direct offset_swapped after_swap < <(awk -v t="$threshold_direct" \
    -v g0="$gain_direct" -v o0="$ahead_direct" -v g1="$gain_swapped" -v o1="$ahead_swapped" 'BEGIN {
        w = -g0 * (t - o0)
        printf "%.4f %.4f %.4f\n", -t, o1 - w / g1, w }')

# ----------------------------------------------------------------------------
# Search under the logic, then the code on the transistors
# ----------------------------------------------------------------------------

"$bin/trim_search" --loop offset --curve curve.txt \
    --offset-direct "$offset_direct" --offset-swapped "$offset_swapped" > search.fig || true
code=$(figure search.fig code)
error_code=$(figure search.fig error_code)

pattern_run trimmed "$code"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

trimmed=$(figure trimmed.fig mean_mv)
awk -v t="$trimmed" -v u="$untrimmed" -v c="$code" -v e="$error_code" \
    -v d="$offset_direct" -v s="$offset_swapped" -v a0="$ahead_direct" -v a1="$ahead_swapped" -v w="$after_swap" \
    -v first="$(figure trimmed.fig first_mv)" -v second="$(figure trimmed.fig second_mv)" \
    -v lo="$(awk '$1 == 0 { print $2 }' curve.txt)" -v hi="$(awk '$1 == 63 { print $2 }' curve.txt)" \
    -v cpu="$cpu_total" 'BEGIN {
        printf "offset_mv = %.3f\n", (t < 0 ? -t : t)
        printf "offset_untrimmed_mv = %.3f\n", (u < 0 ? -u : u)
        printf "offset_signed_mv = %.3f\n", t
        printf "offset_untrimmed_signed_mv = %.3f\n", u
        printf "offset_code = %d\n", c
        printf "offset_error_code = %d\n", e
        printf "detector_offset_direct_mv = %.3f\n", d
        printf "detector_offset_swapped_mv = %.3f\n", s
        printf "offset_ahead_of_swap_mv = %.3f\n", (a0 + a1) / 2
        printf "offset_after_swap_mv = %.3f\n", w
        printf "offset_lsb_mv = %.4f\n", (hi - lo) / 63
        printf "period_to_period_mv = %.3f\n", second - first
        printf "cpu_s = %.1f\n", cpu
    }'
