sense_shift unit testbench
* ============================================================================
* sense_shift_tb.sp
* Gain, offset, output level, current and headroom of sense_shift
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvcc  vcc  0  {vcc}
vvdd  vdd  0  {vdd}
vcc1  vcc1 0  {vcc}
iref  0 iref  100u
xbias iref nbias vdd 0  bias

* ----------------------------------------------------------------------------
* Inputs behind the pad filter, +8 and -8 mV at two levels
* ----------------------------------------------------------------------------
* Instances 1 and 2 take the pads' level with the long preset (0.31 V under
* vcc), instance 3 a level 0.15 V under vcc, as with a light preset.
.subckt source outp outn gnd cm=2.2 dv=8m
vp  ap gnd  {cm+dv/2}
vn  an gnd  {cm-dv/2}
rp  ap pp   26.2
rn  an pn   26.2
xf  pp pn outp outn gnd  sense_filter
.ends source

xs1   i1p i1n 0  source cm={vcc-0.31} dv=8m
xs2   i2p i2n 0  source cm={vcc-0.31} dv=-8m
xs3   i3p i3n 0  source cm={vcc-0.15} dv=8m

* ----------------------------------------------------------------------------
* Devices under test, each loaded by a comparator at 625 MHz
* ----------------------------------------------------------------------------
vck   sck 0  pulse(0 {vdd} 0.4n 40p 40p 0.76n 1.6n)
rck   sck ck 50

xd1   i1p i1n o1p o1n vcc1 0 nbias  sense_shift
xd2   i2p i2n o2p o2n vcc  0 nbias  sense_shift
xd3   i3p i3n o3p o3n vcc  0 nbias  sense_shift
xc1   o1p o1n ck q1 v1 vdd 0  strongarm
xc2   o2p o2n ck q2 v2 vdd 0  strongarm
xc3   o3p o3n ck q3 v3 vdd 0  strongarm

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
save all
tran 5p 8.4n 0 20p
set fails = 0

* levels averaged over four sa_clk periods, kickback included
foreach n 1 2 3
  let din{$n}  = v(i{$n}p)-v(i{$n}n)
  let dout{$n} = v(o{$n}p)-v(o{$n}n)
  let cm{$n}   = (v(o{$n}p)+v(o{$n}n))/2
  meas tran in{$n}  avg din{$n}  from=2n to=8.4n
  meas tran out{$n} avg dout{$n} from=2n to=8.4n
  meas tran lev{$n} avg cm{$n}   from=2n to=8.4n
end
let gain = (out1 - out2)/(in1 - in2)
let offset = 1e3*((out1 + out2)/2 - gain*(in1 + in2)/2)
let gain_hi = out3/in3
echo sense_shift_gain = $&gain
echo sense_shift_offset_mv = $&offset
echo sense_shift_gain_light_preset = $&gain_hi
echo sense_shift_output_cm_v = $&lev1
echo sense_shift_output_cm_light_preset_v = $&lev3

meas tran icc avg i(vcc1) from=2n to=8.4n
let icc_ua = -1e6*icc
echo sense_shift_supply_ua = $&icc_ua

* follower VCE and sink VDS over the run
let vcemin = 10
let vcemax = -10
let vdsmax = 0
foreach n 1 2 3
  foreach side p n
    let vce = v(vcc) - v(xd{$n}.e{$side})
    if vecmin(vce) < vcemin
      let vcemin = vecmin(vce)
    end
    if vecmax(vce) > vcemax
      let vcemax = vecmax(vce)
    end
    let vds = vecmax(v(o{$n}{$side}))
    if vds > vdsmax
      let vdsmax = vds
    end
  end
end
echo sense_shift_vce_min_v = $&vcemin
echo sense_shift_vce_max_v = $&vcemax
echo sense_shift_sink_vds_max_v = $&vdsmax

if gain < 0.8 | vdsmax > 1.26 | icc_ua < 100
  set fails = 1
end

if $fails = 1
  echo sense_shift_bench_failed = 1
  quit 1
end
.endc
.end
