chopper unit testbench
* ============================================================================
* chopper_tb.sp
* Gain, offset, chop transient and ratings of chopper
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvcc  vcc  0  {vcc}
vvdd  vdd  0  {vdd}
vccc  vccc 0  {vcc}
vddc  vddc 0  {vdd}
iref  0 iref  100u
xbias iref nbias vdd 0  bias

* ----------------------------------------------------------------------------
* Pads with +8 mV of offset, behind the pad filter
* ----------------------------------------------------------------------------
* The pads sit 0.31 V below vcc behind 26.2 ohm and 200 fF, as with the
* long preset loaded. The pattern is left out because the filter removes it.
.param cm  = {vcc-0.31}
.param ofs = 8m
vpp   ap 0  {cm+ofs/2}
vpn   an 0  {cm-ofs/2}
rpp   ap pp 26.2
rpn   an pn 26.2
cpp   pp 0  200f
cpn   pn 0  200f
xflt  pp pn fp fn 0  sense_filter

* ----------------------------------------------------------------------------
* chop from the logic, 40 ps edges through 50 ohm: 0, then 1 from 10 ns
* ----------------------------------------------------------------------------
vch   sch 0  pwl(0 0 10n 0 10.04n {vdd})
rch   sch chop 50

* ----------------------------------------------------------------------------
* Device under test and its load, the preamplifier and followers
* ----------------------------------------------------------------------------
xdut  fp fn chop cp cn vccc vddc 0  chopper
xpre  cp cn bp bn vcc 0 nbias  preamp
xshf  bp bn sp sn vcc 0 nbias  sense_shift

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
save all
tran 5p 20n 0 20p
set fails = 0

let vin  = v(fp)-v(fn)
let vout = v(cp)-v(cn)
meas tran in0  avg vin  from=8n to=10n
meas tran out0 avg vout from=8n to=10n
meas tran in1  avg vin  from=18n to=20n
meas tran out1 avg vout from=18n to=20n
let gain0 = out0/in0
let gain1 = out1/in1
let offset = 1e3*((out0 - in0) + (out1 + in1))/2
echo chopper_gain_chop0 = $&gain0
echo chopper_gain_chop1 = $&gain1
echo chopper_offset_mv = $&offset

* chop edge: the preamplifier's inputs share their charge with the filter's
* last pole, which takes part of the filter's level, and the filter restores it
let loss = abs(vin - in1)
let dev = abs(vout - out1)
meas tran kick max loss from=10n to=20n
meas tran tsettle when dev=0.1m fall=last from=10n to=20n
let kick = 1e3*kick
let tsettle = 1e9*(tsettle - 10n)
echo chopper_filter_kick_mv = $&kick
echo chopper_settle_0p1mv_ns = $&tsettle

* supply charge, static and at the chop edge
meas tran icc avg i(vccc) from=0.1n to=20n
meas tran idd avg i(vddc) from=0.1n to=20n
let icc_ua = -1e6*icc
let idd_ua = -1e6*idd
echo chopper_supply_vcc_ua = $&icc_ua
echo chopper_supply_vdd_ua = $&idd_ua

* hv ratings: gate to source and drain to source of the switches and shifter
let gd = v(xdut.gd)
let gs = v(xdut.gs)
let hvmax = 0
foreach gate gd gs
  foreach node fp fn cp cn
    let x = vecmax(abs(v(xdut.{$gate}) - v({$node})))
    if x > hvmax
      let hvmax = x
    end
  end
end
let x = vecmax(abs(v(fp) - v(cn)))
if x > hvmax
  let hvmax = x
end
let gdlo = vecmin(gd)
let gdhi = vecmax(gd)
echo chopper_hv_terminal_max_v = $&hvmax
echo chopper_gate_low_v = $&gdlo
echo chopper_gate_high_v = $&gdhi

if gain0 < 0.95 | gain1 > -0.95 | tsettle > 20
  set fails = 1
end

if $fails = 1
  echo chopper_bench_failed = 1
  quit 1
end
.endc
.end
