#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# duty.sh: even/odd UI difference before and after the duty trim
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
bin=$root/build/bin
bench=duty
source "$root/benches/bench_lib.sh"

: "${SIGNOFF_DUTY:?}" "${SIGNOFF_VDD:?}"
signoff_inputs
need_tools trim_search decision_threshold clockduty
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# With the argument drift the bench runs at the cold corner and measures its
# trimmed code again at the slow corner's 110 C, which shares its process
# and supplies.
mode=${1:-}
case $mode in
    '') ;;
    drift) [ "${SIGNOFF_CORNER:-}" = cold ] ||
               { echo "duty: the drift point runs at the cold corner, not '${SIGNOFF_CORNER:-}'" >&2; exit 1; } ;;
    *) echo "duty: unknown argument '$mode'" >&2; exit 1 ;;
esac

duty=$SIGNOFF_DUTY
awk -v d="$duty" 'BEGIN { exit !(d + 0 == d && d > 30 && d < 70) }' ||
    { echo "duty: bench duty '$duty' is not a number between 30 and 70" >&2; exit 1; }

cd "$SIGNOFF_DIR"
write_spiceinit

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

# The kit draws mismatch for each instance in netlist order, so every deck of
# one sample starts with the bias and the replica in this order. The
# detector deck adds the rest of the sense path after them and the clock
# deck the clock path, so each device has one draw in every deck it is in.
cat > sense_head.sp <<'DECK'
* bias and duty replica
xbias iref nbias vdd 0  bias
xrep  selp seln chop rp rn vcc vdd 0 nbias  duty_replica
DECK

# The same instances with the replica's outputs off the filter
sed 's/ rp rn / rep_p rep_n /' sense_head.sp > sense_head_idle.sp

cat > sense_tail.sp <<'DECK'
* filter, preamplifier, followers and comparator, each decision loaded by a
* synchroniser flop
xflt  rp rn fp fn 0  sense_filter
xpre  fp fn ap an vcc 0 nbias  preamp
xsh   ap an sap san vcc 0 nbias  sense_shift
xsa   sap san saclk cmp vld vdd 0  strongarm
xfcmp cmpq cklo cmp hi vdd 0  sg13g2_dfrbpq_1
xfvld vldq cklo vld hi vdd 0  sg13g2_dfrbpq_1
DECK

# The main tap's mux passes a static 1 on its even input and a static 0 on
# its odd input, so its output toggles every UI and its high time is the even
# UI. The other five pass 1 on both inputs and load the select net alone.
# The replica's outputs carry its own loads only in this deck, because the
# 1.5 kohm filter input does not reach back to the select net.
cat > clock_path.sp <<'DECK'
* clock path, tap muxes and the main tap's predriver
xclk  k1p k1n k2p k2n ck5gp ck5gn c1p c1n c2p c2n selp seln chp chn
+     b6 b5 b4 b3 b2 b1 b0 vcc vdd 0 nbias  clocks
xtm1  e1p e1n o1p o1n seln selp t1p t1n vcc 0 nbias  cml_mux2 itail=4m swing=0.25 nx=3
xpd1  t1p t1n lo y1p y1n vcc vdd 0 nbias  predriver itail=12m nx=4 shift=0.30
xtm0  hp hn hp hn seln selp t0p t0n vcc 0 nbias  cml_mux2 itail=4m swing=0.25 nx=3
xtm2  hp hn hp hn seln selp t2p t2n vcc 0 nbias  cml_mux2 itail=4m swing=0.25 nx=3
xtm3  hp hn hp hn seln selp t3p t3n vcc 0 nbias  cml_mux2 itail=4m swing=0.25 nx=3
xtm4  hp hn hp hn seln selp t4p t4n vcc 0 nbias  cml_mux2 itail=4m swing=0.25 nx=3
xtm5  hp hn hp hn seln selp t5p t5n vcc 0 nbias  cml_mux2 itail=4m swing=0.25 nx=3

* load estimates: the main tap's twelve bases on the predriver, a predriver
* input on each static mux output
cy1p  y1p 0  190f
cy1n  y1n 0  190f
ct0p  t0p 0  10f
ct0n  t0n 0  10f
ct2p  t2p 0  10f
ct2n  t2n 0  10f
ct3p  t3p 0  10f
ct3n  t3n 0  10f
ct4p  t4p 0  10f
ct4n  t4n 0  10f
ct5p  t5p 0  10f
ct5n  t5n 0  10f
DECK

# The operating point goes straight to gmin stepping (noopiter): the direct
# Newton attempt ended in NaN on the bias nodes in one mismatch sample.
# Every junction carries a gmin of 100 pS. With the default 1 pS the first
# settling pass of some draws found no operating point, after the HBT
# thermal limiter took a NaN, and 0.1 nA a volt moves no printed figure. A
# deck that still fails runs once more at 1 nS (simulate).
cat > supplies.sp <<'DECK'
* supplies, bias reference and static logic levels
.options noopiter gmin=1e-10
vvcc  vcc  0  {vcc}
vvdd  vdd  0  {vdd}
vhi   hi   0  {vdd}
vlo   lo   0  0
vcklo cklo 0  0
iiref 0 iref  100u
DECK
sed 's/^\.options noopiter gmin=1e-10$/.options noopiter gmin=1e-9/' supplies.sp > supplies_floor.sp
floor_deck=supplies.sp

# ck5g through 50 ohm with 20 ps edges; the high time at the crossing is the
# bench duty of the 200 ps period. ck1g25 and ck2g5 are held still.
pulse_width=$(awk -v d="$duty" 'BEGIN { printf "%.4gp", d * 2 - 20 }')
cat > clock_sources.sp <<DECK
* bench clocks
vk5p  k5ps 0  pulse({vcc-0.4} {vcc} 0 20p 20p $pulse_width 200p)
vk5n  k5ns 0  pulse({vcc} {vcc-0.4} 0 20p 20p $pulse_width 200p)
rk5p  k5ps ck5gp  50
rk5n  k5ns ck5gn  50
vk1p  k1ps 0  {vcc}
vk1n  k1ns 0  {vcc-0.4}
rk1p  k1ps k1p  50
rk1n  k1ns k1n  50
vk2p  k2ps 0  {vcc}
vk2n  k2ns 0  {vcc-0.4}
rk2p  k2ps k2p  50
rk2n  k2ns k2n  50

* tap data through 50 ohm at the chain latch levels
vdh   dh 0  {vcc}
vdl   dl 0  {vcc-0.3}
re1p  dh e1p  50
re1n  dl e1n  50
ro1p  dl o1p  50
ro1n  dh o1n  50
rhp   dh hp   25
rhn   dl hn   25

* duty code and chop, static logic levels
vb6   b6 0  0
vb5   b5 0  0
vb4   b4 0  0
vb3   b3 0  0
vb2   b2 0  0
vb1   b1 0  0
vb0   b0 0  0
vchop chop 0  0
DECK

python3 "$root/benches/trim/hbt_nodes.py" "$netlist" "$root/spice/lane/clocks.sp" \
    sense_head.sp clock_path.sp > thermal_nodes.txt

# Writes the control lines that set the duty code
set_code() {
    local code=$1 bit
    for bit in 6 5 4 3 2 1 0; do
        if (( (code >> bit) & 1 )); then
            echo "alter vb$bit dc=$SIGNOFF_VDD"
        else
            echo "alter vb$bit dc=0"
        fi
    done
}

# Clock deck: title, starting temperatures (a file or none), control lines
clock_deck() {
    echo "glowtap duty bench, $1"
    echo ".include $header"
    [ -z "${deck_temp:-}" ] || echo ".temp $deck_temp"
    echo ".include $netlist"
    echo ".include $root/spice/lane/clocks.sp"
    echo ".include sense_head.sp"
    echo ".include clock_path.sp"
    echo ".include supplies.sp"
    echo ".include clock_sources.sp"
    [ -z "$2" ] || echo ".include $2"
    echo ".control"
    cat
    echo ".endc"
    echo ".end"
}

# ----------------------------------------------------------------------------
# Thermal settling
# ----------------------------------------------------------------------------

# Every npn13G2 self-heats through a 5 ns pole, and each pair's share of
# power follows the temperatures of the stages ahead of it, so from an
# operating point with the clock at rest the UI difference settles with
# about 11 ns and moves by some 15 ps. Each settling pass runs 0.8 ns with
# 5 ps steps from the temperatures of the pass before, and takes the settled
# temperature of each device from its last two periods. The passes close in
# by a constant ratio, and the limit is taken from the last three. A new
# code near a settled one needs two passes.
settle() {
    local name=$1 code=$2 start=$3 passes=$4 pass previous
    for (( pass = 1; pass <= passes; pass++ )); do
        previous=$start
        [ "$pass" = 1 ] || previous=${name}_pass$((pass - 1))_ic.sp
        {
            set_code "$code"
            echo "tran 5p 0.8e-9 0 5p"
            printf 'wrdata %s_pass%d_thermal.txt' "$name" "$pass"
            while read -r node; do printf ' v(%s)' "$node"; done < thermal_nodes.txt
            echo
        } | clock_deck "settling at code $code, pass $pass" "$previous" > "${name}_pass$pass.sp"
        simulate "${name}_pass$pass"
        python3 "$root/benches/trim/thermal_ic.py" thermal_nodes.txt "${name}_pass${pass}_thermal.txt" \
            0.4e-9 0.8e-9 > "${name}_pass${pass}_ic.sp" ||
            { echo "duty: no settled temperatures from ${name}_pass$pass" >&2; exit 1; }
    done
    if (( passes >= 3 )); then
        python3 "$root/benches/trim/thermal_extrapolate.py" "${name}_pass$((passes - 2))_ic.sp" \
            "${name}_pass$((passes - 1))_ic.sp" "${name}_pass${passes}_ic.sp" > "${name}_ic.sp" ||
            { echo "duty: no settled temperatures from $name" >&2; exit 1; }
    else
        cp "${name}_pass${passes}_ic.sp" "${name}_ic.sp"
    fi
}

# Fine run at a code from settled temperatures; 0.2 ns to settle, then two
# whole periods measured. A run of 0.8 ns also gives the change from the
# first 0.3 ns after that to the next.
window_from=0.2e-9
window_to=0.6e-9
fine() {
    local name=$1 code=$2 start=$3 length=${4:-0.6e-9}
    {
        set_code "$code"
        echo "tran 1p $length 0 1p"
        echo "let dsel = v(selp) - v(seln)"
        echo "let dmux = v(t1p) - v(t1n)"
        echo "wrdata ${name}_sel.txt dsel"
        echo "wrdata ${name}_mux.txt dmux"
        echo "meas tran sel_high max v(selp) from=$window_from to=$window_to"
        echo "meas tran sel_low min v(selp) from=$window_from to=$window_to"
        echo "echo LEVELS \$&sel_high \$&sel_low"
    } | clock_deck "code $code" "$start" > "$name.sp"
    simulate "$name"
    for wave in sel mux; do
        [ -s "${name}_$wave.txt" ] || { echo "duty: no $wave waveform from $name" >&2; exit 1; }
        "$bin/clockduty" --wave "${name}_$wave.txt" --from $window_from --to $window_to > "${name}_$wave.fig"
    done
    if [ "$length" = 0.8e-9 ]; then
        "$bin/clockduty" --wave "${name}_mux.txt" --from 0.2e-9 --to 0.5e-9 > "${name}_early.fig"
        "$bin/clockduty" --wave "${name}_mux.txt" --from 0.5e-9 --to 0.8e-9 > "${name}_late.fig"
    fi
}

# ----------------------------------------------------------------------------
# Trim curve: UI difference against code on the transistors
# ----------------------------------------------------------------------------

settle settle64 64 "" 4
for code in 32 64 96; do
    fine "code$code" "$code" settle64_ic.sp
done

# The tap mux passes the even input while seln is high, so the even UI is
# the high time of its output. The loop's residual is odd minus even, which
# rises with the code as the select net's high time does. Codes 0 and 127
# are extended in a straight line from 32 and 96.
: > curve_measured.txt
: > offsets.txt
for code in 32 64 96; do
    even_minus_odd=$(figure "code${code}_mux.fig" high_minus_low_ps)
    select=$(figure "code${code}_sel.fig" high_minus_low_ps)
    awk -v c="$code" -v m="$even_minus_odd" 'BEGIN { printf "%d %.4f\n", c, -m }' >> curve_measured.txt
    awk -v c="$code" -v m="$even_minus_odd" -v s="$select" 'BEGIN { printf "%d %.4f\n", c, -m - s }' >> offsets.txt
done
awk 'NR == 1 { c1 = $1; r1 = $2 } NR == 3 { c3 = $1; r3 = $2 } { line[NR] = $0 }
     END {
         if (NR != 3) exit 1
         slope = (r3 - r1) / (c3 - c1)
         if (!(slope > 0)) exit 1
         printf "0 %.4f\n", r1 - slope * c1
         for (i = 1; i <= NR; i++) print line[i]
         printf "127 %.4f\n", r3 + slope * (127 - c3)
     }' curve_measured.txt > curve.txt ||
    { echo "duty: the residual does not rise with the code, see $SIGNOFF_DIR/curve_measured.txt" >&2; exit 1; }

read -r sel_high sel_low < <(awk '$1 == "LEVELS" { print $2, $3 }' code64.log)
[ -n "${sel_low:-}" ] || { echo "duty: no select levels in code64.log" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Detector threshold in both chop states
# ----------------------------------------------------------------------------

# The replica turns the select net's high minus low time into a level, and
# everything after it is linear up to the comparator, which sees that level
# through the filter. So the threshold is found in two parts: the replica's
# mean output at two select duties in each chop state, and the level at the
# filter input where the comparator changes its decision.

# Replica: the select net from the bench through 50 ohm at its own levels
# and 20 ps edges, both sides starting at the middle level so that the
# replica's pairs start balanced. Four periods, the last two measured.
replica_span=10
python3 - "$sel_high" "$sel_low" "$replica_span" > replica_clocks.txt <<'PY'
import sys

high, low, span = float(sys.argv[1]), float(sys.argv[2]), float(sys.argv[3])
period, edge = 200e-12, 20e-12
middle = (high + low) / 2
for difference in (-span, span):
    points_p, points_n = [(0.0, middle)], [(0.0, middle)]
    for k in range(4):
        start = k * period
        high_time = period / 2 + difference * 1e-12 / 2
        corners = ((start, 0), (start + edge, 1), (start + high_time, 1), (start + high_time + edge, 0))
        for t, v in corners[1:] if k == 0 else corners:
            points_p.append((t, low + (high - low) * v))
            points_n.append((t, high - (high - low) * v))
    print(' '.join(f"{t:.4e} {v:.5f}" for t, v in points_p))
    print(' '.join(f"{t:.4e} {v:.5f}" for t, v in points_n))
PY

for side in 1 2; do
    {
        echo "glowtap duty bench, replica"
        echo ".include $header"
        echo ".include $netlist"
        echo ".include sense_head.sp"
        echo ".include supplies.sp"
        echo "vsp   sps 0  pwl($(sed -n "$((2 * side - 1))p" replica_clocks.txt))"
        echo "vsn   sns 0  pwl($(sed -n "$((2 * side))p" replica_clocks.txt))"
        echo "rsp   sps selp  50"
        echo "rsn   sns seln  50"
        echo "vchop chop 0  0"
        echo ".control"
        for chop in 0 1; do
            [ "$chop" = 0 ] || echo "alter vchop dc=$SIGNOFF_VDD"
            echo "tran 1p 0.8n 0 2p"
            echo "let diff = v(rp) - v(rn)"
            echo "let common = (v(rp) + v(rn)) / 2"
            echo "meas tran mean_diff avg diff from=0.4n to=0.8n"
            echo "meas tran mean_common avg common from=0.4n to=0.8n"
            echo "echo REPLICA $chop $side \$&mean_diff \$&mean_common"
        done
        echo ".endc"
        echo ".end"
    } > "replica$side.sp"
    simulate "replica$side"
done
cat replica1.log replica2.log > replica.log

# Mean replica output in mV against the select's high minus low in ps
replica_fit() {
    awk -v c="$1" -v s="$replica_span" '
        $1 == "REPLICA" && $2 == c && $3 == 1 { low = $4 * 1e3; n++ }
        $1 == "REPLICA" && $2 == c && $3 == 2 { high = $4 * 1e3; n++ }
        END {
            if (n != 2) exit 1
            printf "%.6f %.6f\n", (high - low) / (2 * s), (high + low) / 2
        }' replica.log
}
read -r gain_direct level_direct < <(replica_fit 0) ||
    { echo "duty: no replica levels with chop = 0 in replica.log" >&2; exit 1; }
read -r gain_swapped level_swapped < <(replica_fit 1) ||
    { echo "duty: no replica levels with chop = 1 in replica.log" >&2; exit 1; }
common=$(awk '$1 == "REPLICA" { s += $5; n++ } END { if (n == 4) printf "%.5f", s / n }' replica.log)
[ -n "$common" ] || { echo "duty: no replica common level in replica.log" >&2; exit 1; }

# Comparator: the filter input from the bench through 50 ohm at the
# replica's common level, the difference ramped from -50 mV up to +50 mV
# over 16 sa_clk periods of 1.6 ns and back. The replica is in the deck for
# its mismatch draw only, with its select inputs still. Its threshold
# enters both chop states alike and drops out of the trimmed code, so a
# coarse ramp serves.
chain_span=50e-3
lead=3
steps=16
ramp_period=1.6e-9
read -r up_from up_to down_from down_to tstop < <(awk -v p=$ramp_period -v l=$lead -v s=$steps 'BEGIN {
    printf "%.6e %.6e %.6e %.6e %.6e\n", l * p, (l + s) * p - 1e-12, (l + s) * p, (l + 2 * s) * p - 1e-12,
        (l + 2 * s) * p + 0.4e-9 }')
ramp_points() {
    awk -v c="$common" -v h="$chain_span" -v sign="$1" -v u="$up_from" -v m="$down_from" -v e="$tstop" 'BEGIN {
        printf "0 %.6f %.6e %.6f %.6e %.6f %.6e %.6f", c - sign * h / 2, u, c - sign * h / 2, m, c + sign * h / 2,
            e, c - sign * h / 2 }'
}
{
    echo "glowtap duty bench, comparator"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $stdcells"
    echo ".include sense_head_idle.sp"
    echo ".include sense_tail.sp"
    echo ".include supplies.sp"
    echo "vsel  sel 0  {vcc-0.15}"
    echo "rsp   sel selp  50"
    echo "rsn   sel seln  50"
    echo "vchop chop 0  0"
    echo "vfp   fps 0  pwl($(ramp_points 1))"
    echo "vfn   fns 0  pwl($(ramp_points -1))"
    echo "rfp   fps rp  50"
    echo "rfn   fns rn  50"
    echo "vsa   sas 0  pulse(0 {vdd} 0.4n 40p 40p 0.76n $ramp_period)"
    echo "rsa   sas saclk  50"
    echo ".control"
    echo "tran 5p $tstop 0 20p"
    echo "let input = 1000 * (v(rp) - v(rn))"
    echo "wrdata comparator.txt input v(saclk) v(cmp)"
    echo ".endc"
    echo ".end"
} > comparator.sp
simulate comparator

level=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
"$bin/decision_threshold" --wave comparator.txt --level "$level" \
    --up-from "$up_from" --up-to "$up_to" --down-from "$down_from" --down-to "$down_to" \
    > comparator.fig || { echo "duty: no comparator threshold" >&2; exit 1; }
[ "$(figure comparator.fig polarity)" = 1 ] ||
    { echo "duty: the comparator decides against its input" >&2; exit 1; }
chain_mv=$(figure comparator.fig threshold)

# Select-net thresholds: chop = 0 decides 1 above, chop = 1 below
threshold_direct=$(awk -v t="$chain_mv" -v g="$gain_direct" -v l="$level_direct" \
    'BEGIN { if (!(g > 0)) exit 1; printf "%.4f", (t - l) / g }') ||
    { echo "duty: the replica does not follow the select with chop = 0" >&2; exit 1; }
threshold_swapped=$(awk -v t="$chain_mv" -v g="$gain_swapped" -v l="$level_swapped" \
    'BEGIN { if (!(g < 0)) exit 1; printf "%.4f", (t - l) / g }') ||
    { echo "duty: the replica does not reverse with chop = 1" >&2; exit 1; }

# The detector reads the select net, the row the tap mux output. Their
# difference at code 64 moves the thresholds onto the residual.
select_to_mux=$(awk '$1 == 64 { print $2 }' offsets.txt)
offset_direct=$(awk -v t="$threshold_direct" -v m="$select_to_mux" 'BEGIN { printf "%.4f", -t - m }')
offset_swapped=$(awk -v t="$threshold_swapped" -v m="$select_to_mux" 'BEGIN { printf "%.4f", t + m }')

# ----------------------------------------------------------------------------
# Search under the logic, then the code on the transistors
# ----------------------------------------------------------------------------

"$bin/trim_search" --loop duty --curve curve.txt \
    --offset-direct "$offset_direct" --offset-swapped "$offset_swapped" > search.fig || true
code=$(figure search.fig code)
error_code=$(figure search.fig error_code)

settle settle_first "$code" settle64_ic.sp 3
fine first "$code" settle_first_ic.sp 0.8e-9
first_code=$code

# The curve was taken at the temperatures of code 64. The settled residual
# at the first code moves the curve by a share that grows from nothing at
# code 64, or by a constant near code 64, and the logic searches again. A
# new code is settled from the first one's temperatures.
first_residual=$(awk -v m="$(figure first_mux.fig high_minus_low_ps)" 'BEGIN { printf "%.4f", -m }')
awk -v c="$code" -v r="$first_residual" '
    { code[NR] = $1; value[NR] = $2 }
    END {
        for (i = 2; i <= NR; i++)
            if (c <= code[i]) { predicted = value[i - 1] + (value[i] - value[i - 1]) * (c - code[i - 1]) / (code[i] - code[i - 1]); break }
        shift = r - predicted
        for (i = 1; i <= NR; i++) {
            share = (c - 64 >= 8 || c - 64 <= -8) ? (code[i] - 64) / (c - 64) : 1
            printf "%d %.4f\n", code[i], value[i] + shift * share
        }
    }' curve.txt > curve_settled.txt
awk 'NR > 1 && !($2 > last) { exit 1 } { last = $2 }' curve_settled.txt ||
    { echo "duty: the settled curve does not rise with the code, see $SIGNOFF_DIR/curve_settled.txt" >&2; exit 1; }
# The mux output's difference from the select net moves with the select's
# duty, so the thresholds are moved again by its value at the first code.
select_to_mux_first=$(awk -v r="$first_residual" -v s="$(figure first_sel.fig high_minus_low_ps)" \
    'BEGIN { printf "%.4f", r - s }')
offset_direct_first=$(awk -v t="$threshold_direct" -v m="$select_to_mux_first" 'BEGIN { printf "%.4f", -t - m }')
offset_swapped_first=$(awk -v t="$threshold_swapped" -v m="$select_to_mux_first" 'BEGIN { printf "%.4f", t + m }')
"$bin/trim_search" --loop duty --curve curve_settled.txt \
    --offset-direct "$offset_direct_first" --offset-swapped "$offset_swapped_first" > search_settled.fig || true
code=$(figure search_settled.fig code)
error_code=$(figure search_settled.fig error_code)

final=first
final_ic=settle_first_ic.sp
if [ "$code" != "$first_code" ]; then
    settle settle_trim "$code" settle_first_ic.sp 2
    fine trimmed "$code" settle_trim_ic.sp 0.8e-9
    final=trimmed
    final_ic=settle_trim_ic.sp
fi

# ----------------------------------------------------------------------------
# Drift point
# ----------------------------------------------------------------------------

# The code found cold, with the junction at 110 C
if [ "$mode" = drift ]; then
    deck_temp=110
    settle settle_hot "$code" "$final_ic" 3
    fine hot "$code" settle_hot_ic.sp
    deck_temp=""
    hot=$(figure hot_mux.fig high_minus_low_ps)
    awk -v h="$hot" 'BEGIN { printf "ui_diff_drift_ps = %.3f\neven_minus_odd_drift_ps = %.3f\n", (h < 0 ? -h : h), h }' \
        > drift.fig
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

trimmed=$(figure ${final}_mux.fig high_minus_low_ps)
untrimmed=$(figure code64_mux.fig high_minus_low_ps)
drift=$(awk -v a="$(figure ${final}_early.fig high_minus_low_ps)" -v b="$(figure ${final}_late.fig high_minus_low_ps)" \
    'BEGIN { d = (b - a) / 0.3; printf "%.3f", d < 0 ? -d : d }')
awk -v t="$trimmed" -v u="$untrimmed" -v c="$code" -v e="$error_code" \
    -v d="$offset_direct_first" -v s="$offset_swapped_first" -v m="$select_to_mux" -v mf="$select_to_mux_first" \
    -v lo="$(awk '$1 == 32 { print $2 }' curve.txt)" -v hi="$(awk '$1 == 96 { print $2 }' curve.txt)" \
    -v f="$first_code" -v g="$gain_direct" -v k="$chain_mv" -v cpu="$cpu_total" -v drift="$drift" 'BEGIN {
        printf "ui_diff_ps = %.3f\n", (t < 0 ? -t : t)
        printf "ui_diff_untrimmed_ps = %.3f\n", (u < 0 ? -u : u)
        printf "even_minus_odd_ps = %.3f\n", t
        printf "even_minus_odd_untrimmed_ps = %.3f\n", u
        printf "duty_code = %d\n", c
        printf "duty_code_first = %d\n", f
        printf "duty_error_code = %d\n", e
        printf "detector_offset_direct_ps = %.3f\n", d
        printf "detector_offset_swapped_ps = %.3f\n", s
        printf "select_to_mux_ps = %.3f\n", m
        printf "select_to_mux_first_ps = %.3f\n", mf
        printf "replica_gain_mv_per_ps = %.4f\n", g
        printf "comparator_threshold_mv = %.3f\n", k
        printf "dcc_lsb_ps = %.4f\n", (hi - lo) / 64
        printf "settling_drift_ps_per_ns = %.3f\n", drift
        printf "cpu_s = %.1f\n", cpu
    }'
[ "$mode" != drift ] || cat drift.fig
