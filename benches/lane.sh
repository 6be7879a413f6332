#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# lane.sh: whole transistor lane, PRBS7 through pads and channel
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
channel=${LANE_CHANNEL:-long}
bits=${LANE_BITS:-192}
step_ps=${LANE_STEP_PS:-4}
duty=${LANE_DUTY:-45}
bin=$root/build/bin
bench=lane
source "$root/benches/bench_lib.sh"

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

need_tools prbs_words lanecheck edgemargin setuphold
preset=$root/channel/preset_$channel.txt
need_files "$preset"
: "${SIGNOFF_VDD:?}" "${SIGNOFF_VCC:?}"
signoff_inputs
[[ $bits =~ ^[0-9]+$ ]] && [ "$bits" -ge 64 ] && [ $(( bits % 32 )) -eq 0 ] ||
    { echo "lane: LANE_BITS='$bits' is not a multiple of 32 from 64 up" >&2; exit 1; }
[[ $step_ps =~ ^[0-9]+([.][0-9]+)?$ ]] && awk -v s="$step_ps" 'BEGIN { exit !(s >= 1 && s <= 25) }' ||
    { echo "lane: LANE_STEP_PS='$step_ps' is not a step limit of 1 to 25 ps" >&2; exit 1; }
awk -v d="$duty" 'BEGIN { exit !(d + 0 == d && d >= 40 && d <= 60) }' ||
    { echo "lane: LANE_DUTY='$duty' is not a bench duty of 40 to 60 %" >&2; exit 1; }

cd "$SIGNOFF_DIR"
write_spiceinit

# ----------------------------------------------------------------------------
# Power-up and stimulus timing
# ----------------------------------------------------------------------------

# vdd rises in 0.5 ns and vcc in 1 ns, each on a raised-cosine ramp, so that
# the pads and the channel see no step. The clocks start at 2 ns, once nbias
# has settled, and the pipeline fills while the driver's tail references
# settle. Bits reach the far end about 5 ns after the first clk312 edge, and
# the window opens 36 bits later.
ramp_vdd=0.5e-9
ramp_vcc=1.0e-9
start=2.0e-9
start_cml=$(awk -v s="$start" 'BEGIN { printf "%.6g", s + 10e-12 }')

# LANE_SKEW_PS delays the ck5g sources against ck2g5 for the skew sweep
skew_ps=${LANE_SKEW_PS:-0}
[[ $skew_ps =~ ^-?[0-9]+([.][0-9]+)?$ ]] && awk -v k="$skew_ps" 'BEGIN { exit !(k >= -200 && k <= 200) }' ||
    { echo "lane: LANE_SKEW_PS='$skew_ps' is not a skew of -200 to 200 ps" >&2; exit 1; }
start_ck5=$(awk -v s="$start_cml" -v k="$skew_ps" 'BEGIN { printf "%.6g", s + k * 1e-12 }')

# ck5g runs at the bench duty (45 % unless LANE_DUTY says otherwise), its
# high time at the crossing, so that the duty loop has an error to trim. The
# model runs with the same duty.
ck5_width=$(awk -v d="$duty" 'BEGIN { printf "%.4gp", 2 * d - 20 }')

# The bus stands for the launch register's outputs, so each beat changes
# 60 ps after a clk312 rising edge and is buffered by a kit cell.
t0=$(awk -v s="$start" 'BEGIN { printf "%.6g", s + 60e-12 }')
mkdir -p prbs
"$bin/prbs_words" --bits "$bits" --ui 100e-12 --t0 "$t0" --edge 40e-12 --vdd "$SIGNOFF_VDD" --out prbs >/dev/null

# ramp NAME NODE LEVEL SECONDS: supply source with a raised-cosine rise
ramp() {
    awk -v name="$1" -v node="$2" -v level="$3" -v span="$4" 'BEGIN {
        pi = atan2(0, -1)
        printf "%s %s 0 pwl(0 0", name, node
        for (k = 1; k <= 8; k++)
            printf " %.6g {%s*%.6f}", span * k / 8, level, (1 - cos(pi * k / 8)) / 2
        printf ")\n"
    }'
}

# ----------------------------------------------------------------------------
# Preset
# ----------------------------------------------------------------------------

# Signs and codes in the tap table's order, by name from the preset
read_preset "$root/channel/taps.txt" "$preset"

level() { if [ "$1" -ne 0 ]; then echo hi; else echo 0; fi; }
sign_nodes=""
mag_nodes=""
for tap in 0 1 2 3 4 5; do
    sign_nodes+=" $(level "${signs[$tap]}")"
    for b in 0 1 2 3 4; do
        mag_nodes+=" $(level $(( (codes[$tap] >> b) & 1 )))"
    done
done

# ----------------------------------------------------------------------------
# Trim codes
# ----------------------------------------------------------------------------

# The block runs and the link model come first at the same corner, and the
# lane runs with the codes that the logic found on the model. The model's
# own figures stay in its folder, so that none of them is judged as the
# lane's.
children_ticks() { awk '{ print $16 + $17 }' /proc/$$/stat; }
model_dir=$SIGNOFF_DIR/model
mkdir -p "$model_dir"
model_start=$(children_ticks)
( cd "$root" && SIGNOFF_DIR=$model_dir LANE_CHANNEL=$channel MODEL_DUTY=$duty bash benches/model.sh ) > "$model_dir/model.out" 2>&1 ||
    { tail -20 "$model_dir/model.out" >&2; echo "lane: the block runs or the link model failed" >&2; exit 1; }
model_cpu=$(awk -v a="$model_start" -v b="$(children_ticks)" -v t="$(getconf CLK_TCK)" 'BEGIN { printf "%.1f", (b - a) / t }')
dcc_code=$(awk '$1 == "dcc_code" { print $2 }' "$model_dir/model_codes.txt")
ofs_code=$(awk '$1 == "ofs_code" { print $2 }' "$model_dir/model_codes.txt")
model_eye=$(awk '$1 == "eye_height_mv" { print $2 }' "$model_dir/model_eye.txt")

# The model's own duty and offset before and at the codes
for name in even_minus_odd_ps pad_offset_untrimmed_mv pad_offset_mv; do
    awk -v n="$name" '$1 == n && $2 == "=" && $3 + 0 == $3 { found = 1 } END { exit !found }' "$model_dir/model.out" ||
        { echo "lane: the model printed no $name" >&2; exit 1; }
done
model_duty_untrimmed=$(awk -v d="$duty" '$1 == 64 { printf "%.3f", 4 * d - 200 + $2; found = 1 }
    END { exit !found }' "$model_dir/blocks/dcc_curve.txt") ||
    { echo "lane: the model's duty curve has no code 64" >&2; exit 1; }
[[ $model_eye =~ ^[0-9]+([.][0-9]+)?$ ]] ||
    { echo "lane: the model wrote no eye height" >&2; exit 1; }
[[ $dcc_code =~ ^[0-9]+$ ]] && [ "$dcc_code" -le 127 ] ||
    { echo "lane: the model's duty code '$dcc_code' is not a 7-bit code" >&2; exit 1; }
[[ $ofs_code =~ ^[0-9]+$ ]] && [ "$ofs_code" -le 63 ] ||
    { echo "lane: the model's offset code '$ofs_code' is not a 6-bit code" >&2; exit 1; }
dcc_nodes=""
for b in 6 5 4 3 2 1 0; do dcc_nodes+=" $(level $(( (dcc_code >> b) & 1 )))"; done
ofs_nodes=""
for b in 5 4 3 2 1 0; do ofs_nodes+=" $(level $(( (ofs_code >> b) & 1 )))"; done

# ----------------------------------------------------------------------------
# Duty corrector's DAC line
# ----------------------------------------------------------------------------

# The duty corrector's DAC gate line (164 units 4 um long) charges from its
# 100 uA reference and is still 10 % low 18 ns after power-up (typical), so
# the code's correction would drift over the whole window, where bring-up
# gives bias 1 us. The lane therefore holds the line at its operating point
# at this corner until 7 ns, when nbias is within 0.3 % of its final level,
# and then lets it go. Released earlier, the line follows nbias's own
# settling and is still up to 1 % off at 18 ns.
{
    echo "glowtap lane, duty corrector DAC line, corner ${SIGNOFF_CORNER:-unknown}"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    cat <<DECK
vvcc  vcc  0  {vcc}
vvdd  vdd  0  {vdd}
vhi   hi   0  {vdd}
iiref 0 iref  100u
xbias iref nbias vdd 0  bias
vcp   cp 0  {vcc-0.15}
vcn   cn 0  {vcc-0.15}
xdcc  cp cn yp yn$dcc_nodes vcc vdd 0 nbias  dcc
.control
op
let line = v(xdcc.nl)
echo "dac_line = \$&line"
quit
.endc
.end
DECK
} > dac_line.sp
ngspice -b dac_line.sp > dac_line.log 2>&1 || { tail -20 dac_line.log >&2; echo "lane: ngspice failed on dac_line.sp" >&2; exit 1; }
dac_line=$(awk '$1 == "dac_line" && $2 == "=" && $3 + 0 == $3 && $3 > 0 { print $3 }' dac_line.log)
[ -n "$dac_line" ] || { echo "lane: no DAC line level in dac_line.log" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The window skips 36 bits of pipeline fill and settling, and ends 8 bits
# before the last one sent. At the cold corner the predrivers' sign switch
# gates and nbias still settle 9 ns after power-up, and with 16 bits the
# first 2 ns of the window saw the pads' swing 1 to 8 % low and the far end
# still carrying the fill. Bring-up gives the chip microseconds.
first=$(awk -v s="$start" 'BEGIN { printf "%.6g", s + 5.0e-9 }')
from=$(awk -v f="$first" 'BEGIN { printf "%.6g", f + 3.6e-9 }')
to=$(awk -v f="$first" -v b="$bits" 'BEGIN { printf "%.6g", f + (b - 8) * 100e-12 }')
tstop=$(awk -v t="$to" 'BEGIN { printf "%.6g", t + 0.4e-9 }')

# The select net's duty is read over the window's last 4 ns, because the
# HBTs' self-heating (5 ns poles) moves it by several ps while the lane
# warms up.
late=$(awk -v t="$to" -v f="$from" 'BEGIN { l = t - 4e-9; printf "%.6g", (l > f ? l : f) }')
{
    echo "glowtap lane, $channel channel, corner ${SIGNOFF_CORNER:-unknown}"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    for f in ser_cmos tree_cml clocks chain_taps tx_lane; do
        echo ".include $root/spice/lane/$f.sp"
    done
    echo ".include $root/channel/channel_$channel.sp"
    echo
    echo "* Supplies. The run starts from power-up with uic, because the HBT"
    echo "* self-heating models stop every operating-point method of ngspice on this"
    echo "* deck. The receiver termination and the CML clock sources ride on rails"
    echo "* of their own that rise with vcc, so that no clock base sits above vcc."
    ramp vvcc vcc vcc "$ramp_vcc"
    ramp vrx  vrx vcc "$ramp_vcc"
    ramp vck  vck vcc "$ramp_vcc"
    ramp vvdd vdd vdd "$ramp_vdd"
    ramp vreg vreg vdd "$ramp_vdd"
    ramp vhi  hi  vdd "$ramp_vdd"
    cat <<DECK
iref vreg iref 100u

* CMOS clocks through 50 ohm, 40 ps edges
vc312 c312s 0 pulse(0 {vdd} $start 40p 40p 1.56n 3.2n)
rc312 c312s clk312 50
vc625 c625s 0 pulse(0 {vdd} $start 40p 40p 0.76n 1.6n)
rc625 c625s clk625 50

* CML clocks through 50 ohm, 0.4 V below vcc, 20 ps edges, crossing with the CMOS ones;
* ck5g at the bench duty
vk1p k1ps vck pulse(-0.4 0 $start_cml 20p 20p 380p 800p)
vk1n k1ns vck pulse(0 -0.4 $start_cml 20p 20p 380p 800p)
vk2p k2ps vck pulse(-0.4 0 $start_cml 20p 20p 180p 400p)
vk2n k2ns vck pulse(0 -0.4 $start_cml 20p 20p 180p 400p)
vk5p k5ps vck pulse(-0.4 0 $start_ck5 20p 20p $ck5_width 200p)
vk5n k5ns vck pulse(0 -0.4 $start_ck5 20p 20p $ck5_width 200p)
rk1p k1ps ck1g25p 50
rk1n k1ns ck1g25n 50
rk2p k2ps ck2g5p 50
rk2n k2ns ck2g5n 50
rk5p k5ps ck5gp 50
rk5n k5ns ck5gn 50

DECK
    echo "* launch register outputs, timed bus through 50 ohm into kit buffers"
    for j in $(seq 0 31); do
        echo "vd$j ds$j 0 pwl("
        sed 's/^/+ /' "prbs/d32_$j.pwl"
        echo "+ )"
        echo "rd$j ds$j dd$j 50"
        echo "xbuf$j d$j dd$j vreg 0 sg13g2_buf_1"
    done
    echo
    echo "* lane"
    echo "xlane $(for j in $(seq 0 31); do printf 'd%d ' "$j"; done)"
    echo "+ clk312 clk625 ck1g25p ck1g25n ck2g5p ck2g5n ck5gp ck5gn"
    echo "+$sign_nodes"
    echo "+$mag_nodes"
    echo "+$dcc_nodes$ofs_nodes"
    echo "+ 0 0 hi duty_cmp ofs_cmp"
    echo "+ iref txp txn vcc vdd 0 tx_lane"
    cat <<DECK

* duty corrector's DAC line held at its operating point until 7 ns
vline dac_line 0 $dac_line
vhold hold 0 pwl(0 1 7n 1 7.02n 0)
shold xlane.xclk.xdcc.nl dac_line hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* Sense path held still: sa_clk and chop low, sense_en high. Each decision
* is loaded by a synchroniser flop of the logic.
xfduty duty_q 0 duty_cmp hi vreg 0 sg13g2_dfrbpq_1
xfofs  ofs_q  0 ofs_cmp  hi vreg 0 sg13g2_dfrbpq_1

* channel and far-end receiver load
xch txp txn rxp rxn 0 channel_$channel
rrxp rxp vrx 50
rrxn rxn vrx 50
crxp rxp 0 200f
crxn rxn 0 200f

* Junction gmin is 0.1 nS rather than 1 pS. With the default and a 10 ps
* step limit, a NaN reached the VBIC thermal limiter at the typical corner.
.option klu gmin=1e-10
.control
save v(rxp) v(rxn) i(vvcc) i(vvdd) i(vrx) v(xlane.selp) v(xlane.seln) v(txp) v(txn)
save v(xlane.df_p) v(xlane.df_n) v(xlane.of_p) v(xlane.of_n)
save v(xlane.chp) v(xlane.chn) v(xlane.ep) v(xlane.en) v(xlane.op) v(xlane.on)
DECK
    for k in 0 1 2 3 4 5; do
        echo "save v(xlane.xtaps.e${k}p) v(xlane.xtaps.e${k}n) v(xlane.xtaps.o${k}p) v(xlane.xtaps.o${k}n)"
    done
    cat <<DECK
tran 1p $tstop 0 ${step_ps}p uic
rusage traniter accept rejected trantime
wrdata far.txt v(rxp)-v(rxn)
wrdata pads.txt v(txp)-v(txn)
wrdata sel.txt v(xlane.selp)-v(xlane.seln)
wrdata chain.txt v(xlane.chp)-v(xlane.chn)
wrdata even.txt v(xlane.ep)-v(xlane.en)
wrdata odd.txt v(xlane.op)-v(xlane.on)
DECK
    for k in 0 1 2 3 4 5; do
        echo "wrdata e$k.txt v(xlane.xtaps.e${k}p)-v(xlane.xtaps.e${k}n)"
        echo "wrdata o$k.txt v(xlane.xtaps.o${k}p)-v(xlane.xtaps.o${k}n)"
    done
    cat <<DECK
meas tran icc avg i(vvcc) from=$from to=$to
meas tran idd avg i(vvdd) from=$from to=$to
meas tran irx avg i(vrx) from=$from to=$to
echo "supply_currents = \$&icc \$&idd \$&irx"
let duty_sense = v(xlane.df_p) - v(xlane.df_n)
let offset_sense = v(xlane.of_p) - v(xlane.of_n)
meas tran duty_filter avg duty_sense from=$late to=$to
meas tran offset_filter avg offset_sense from=$late to=$to
echo "sense_filters = \$&duty_filter \$&offset_filter"
quit
.endc
.end
DECK
} > lane.sp

# ----------------------------------------------------------------------------
# Run and measure
# ----------------------------------------------------------------------------

ngspice -b lane.sp > lane.log 2>&1 || { tail -20 lane.log >&2; echo "lane: ngspice failed" >&2; exit 1; }

# A transient that stops early still lets the control block run on.
if grep -qi -e 'timestep too small' -e 'simulation(s) aborted' -e 'tran simulation(s) aborted' lane.log; then
    grep -i -m 3 -e 'timestep too small' -e 'aborted' lane.log >&2
    echo "lane: transient stopped before $tstop s" >&2
    exit 1
fi
grep -q '^supply_currents' lane.log || { tail -20 lane.log >&2; echo "lane: no supply measure" >&2; exit 1; }
[ -s far.txt ] || { echo "lane: no far-end waveform" >&2; exit 1; }
awk -v t="$tstop" 'END { exit !($1 >= t * 0.9999) }' far.txt ||
    { echo "lane: far-end waveform ends before $tstop s" >&2; exit 1; }
# CPU seconds of the finished ngspice child, from the shell's own counters
cpu=$(awk -v a="$model_start" -v m="$model_cpu" -v b="$(children_ticks)" -v t="$(getconf CLK_TCK)" 'BEGIN { printf "%.1f", (b - a) / t - m }')

"$bin/lanecheck" --wave far.txt --bits prbs/sent_bits.txt --ui 100e-12 --from "$from" --to "$to" --max-latency 300 > check.txt
cat check.txt
write_eye_window far.txt "$from" "$to" eye_window.txt
lane_eye=$(awk '$1 == "eye_height_mv" && $2 == "=" { print $3 }' check.txt)
[[ $lane_eye =~ ^-?[0-9]+([.][0-9]+)?$ ]] || { echo "lane: no eye height from lanecheck" >&2; exit 1; }
echo "lane_dcc_code = $dcc_code"
echo "lane_ofs_code = $ofs_code"
echo "bench_duty_pct = $duty"
echo "dac_line_v = $dac_line"
echo "model_eye_height_mv = $model_eye"
awk -v m="$model_eye" -v l="$lane_eye" 'BEGIN {
    if (l <= 0) { print "lane: no open eye to compare the model with" > "/dev/stderr"; exit 1 }
    d = m - l; if (d < 0) d = -d
    printf "agreement_pct = %.2f\n", 100 * d / l }'
edge_args=""
for k in 0 1 2 3 4 5; do edge_args+=" --data e$k.txt --data o$k.txt"; done
"$bin/edgemargin" --clock sel.txt $edge_args --from "$from" --to "$to"
"$bin/setuphold" --clock chain.txt --data even.txt --data odd.txt --edge fall --from "$from" --to "$to"

# ----------------------------------------------------------------------------
# Trims on the transistors
# ----------------------------------------------------------------------------

# Even/odd UI difference on the select net, as the duty loop senses it
"$bin/clockduty" --wave sel.txt --from "$late" --to "$to" > select_late.fig
"$bin/clockduty" --wave sel.txt --from "$from" --to "$late" > select_early.fig
select_late=$(figure select_late.fig high_minus_low_ps)
select_early=$(figure select_early.fig high_minus_low_ps)

# Pad offset under the PRBS7 traffic, with the traffic's own mean taken out
OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 python3 "$root/benches/trim/pad_offset.py" \
    pads.txt prbs/sent_bits.txt "$t0" 100e-12 "$from" "$to" > pads.fig ||
    { echo "lane: no pad offset from pads.txt" >&2; exit 1; }
pad_offset=$(figure pads.fig offset_mv)

read -r duty_filter offset_filter < <(awk '/^sense_filters/ { print $3, $4 }' lane.log)
[[ ${offset_filter:-} =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || { echo "lane: no sense filter levels in lane.log" >&2; exit 1; }
awk -v s="$select_late" -v e="$select_early" -v o="$pad_offset" -v dc="$(figure pads.fig dc_level_mv)" \
    -v r="$(figure pads.fig fit_residual_mv)" -v df="$duty_filter" -v of="$offset_filter" 'BEGIN {
        printf "lane_duty_diff_ps = %.3f\n", (s < 0 ? -s : s)
        printf "lane_duty_signed_ps = %.3f\n", s
        printf "lane_duty_early_signed_ps = %.3f\n", e
        printf "lane_offset_mv = %.3f\n", (o < 0 ? -o : o)
        printf "lane_offset_signed_mv = %.3f\n", o
        printf "lane_pad_dc_level_mv = %.2f\n", dc
        printf "lane_offset_fit_residual_mv = %.3f\n", r
        printf "lane_duty_filter_mv = %.3f\n", df * 1e3
        printf "lane_offset_filter_mv = %.3f\n", of * 1e3
    }'
echo "model_duty_untrimmed_ps = $model_duty_untrimmed"
awk '$2 == "=" && $1 == "even_minus_odd_ps" { print "model_duty_trimmed_ps = " $3 }
     $2 == "=" && $1 == "pad_offset_untrimmed_mv" { print "model_offset_untrimmed_mv = " $3 }
     $2 == "=" && $1 == "pad_offset_mv" { print "model_offset_trimmed_mv = " $3 }' "$model_dir/model.out"

# The lane's power is both supplies plus the driver current that returns
# through the receiver termination at vcc.
awk -v vcc="$SIGNOFF_VCC" -v vdd="$SIGNOFF_VDD" '/^supply_currents/ {
    power = -(vcc * $3 + vdd * $4 + vcc * $5)
    printf "power_mw = %.2f\n", power * 1e3
    printf "energy_pj_bit = %.3f\n", power * 100e-12 * 1e12
}' lane.log
echo "bits_launched = $bits"
echo "max_step_ps = $step_ps"
echo "simulated_ns = $(awk -v t="$tstop" 'BEGIN { printf "%.2f", t * 1e9 }')"
echo "cpu_s = $cpu"
echo "model_cpu_s = $model_cpu"
awk -v c="$cpu" -v t="$tstop" 'BEGIN { printf "cpu_s_per_ns = %.1f\n", c / (t * 1e9) }'
awk -v c="$cpu" -v b="$bits" 'BEGIN { printf "cpu_s_per_bit = %.2f\n", c / b }'

# Work done by the simulator, which unlike the CPU time does not move with
# the load on the machine
awk '/^Transient iterations =/ { it = $4 } /^Accepted timepoints =/ { ok = $4 }
     /^Rejected timepoints =/ { no = $4 }
     END {
        if (it == "" || ok == "" || no == "") { print "lane: no simulator statistics in lane.log" > "/dev/stderr"; exit 1 }
        printf "time_points = %d\nrejected_steps = %d\nnewton_iterations = %d\n", ok, no, it
        printf "iterations_per_point = %.2f\n", it / (ok + no)
     }' lane.log
