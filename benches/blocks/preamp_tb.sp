preamp unit testbench
* ============================================================================
* preamp_tb.sp
* Gain, offset, levels and headroom of preamp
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
* Inputs behind the pad filter at three pad levels
* ----------------------------------------------------------------------------
* Instance 1 sits at the pads' level with the long preset (0.31 V under
* vcc), instance 2 at 0.15 V under vcc, as with a preset near 13 mA, and
* instance 3 at vcc, as with no preset current. Each difference is a plain
* source on the p side, stepped between operating points. Controlled
* sources on the inputs kept the operating point from converging under
* mismatch.
vcm1  s1n 0  {vcc-0.31}
vcm2  s2n 0  {vcc-0.15}
vcm3  s3n 0  {vcc}
vdif1 s1p s1n  0
vdif2 s2p s2n  0
vdif3 s3p s3n  0
xs1   s1p s1n i1p i1n 0  sense_filter
xs2   s2p s2n i2p i2n 0  sense_filter
xs3   s3p s3n i3p i3n 0  sense_filter

* ----------------------------------------------------------------------------
* Devices under test, each loaded by followers and a comparator at 625 MHz
* ----------------------------------------------------------------------------
vck   sck 0  pulse(0 {vdd} 0.4n 40p 40p 0.76n 1.6n)
rck   sck ck 50

xd1   i1p i1n a1p a1n vcc1 0 nbias  preamp
xd2   i2p i2n a2p a2n vcc  0 nbias  preamp
xd3   i3p i3n a3p a3n vcc  0 nbias  preamp
xf1   a1p a1n o1p o1n vcc  0 nbias  sense_shift
xf2   a2p a2n o2p o2n vcc  0 nbias  sense_shift
xf3   a3p a3n o3p o3n vcc  0 nbias  sense_shift
xc1   o1p o1n ck q1 v1 vdd 0  strongarm
xc2   o2p o2n ck q2 v2 vdd 0  strongarm
xc3   o3p o3n ck q3 v3 vdd 0  strongarm

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
save all
set fails = 0

* Gain and input offset from operating points at -4, 0 and +4 mV at the
* pads, comparators in precharge. The offset is the pad difference that
* nulls the output, from a straight line through the three points, and the
* path figures are taken at the comparator input. A DC sweep lost
* convergence between points at the slow corner, so each point is an
* operating point of its own.
alter vdif1 dc=-4m
alter vdif2 dc=-4m
alter vdif3 dc=-4m
op
foreach n 1 2 3
  let aout = v(a{$n}p)-v(a{$n}n)
  let bout = v(o{$n}p)-v(o{$n}n)
  set am{$n} = $&aout
  set bm{$n} = $&bout
end
alter vdif1 dc=0
alter vdif2 dc=0
alter vdif3 dc=0
op
foreach n 1 2 3
  let aout = v(a{$n}p)-v(a{$n}n)
  let bout = v(o{$n}p)-v(o{$n}n)
  set az{$n} = $&aout
  set bz{$n} = $&bout
end
alter vdif1 dc=4m
alter vdif2 dc=4m
alter vdif3 dc=4m
op
foreach n 1 2 3
  let aout = v(a{$n}p)-v(a{$n}n)
  let bout = v(o{$n}p)-v(o{$n}n)
  set ap{$n} = $&aout
  set bp{$n} = $&bout
end

let gain1 = ($ap1 - $am1)/8m
let path1 = ($bp1 - $bm1)/8m
let offset1 = -1e3*($am1 + $az1 + $ap1)/3/gain1
let pathofs1 = -1e3*($bm1 + $bz1 + $bp1)/3/path1
let gain2 = ($ap2 - $am2)/8m
let path2 = ($bp2 - $bm2)/8m
let offset2 = -1e3*($am2 + $az2 + $ap2)/3/gain2
let pathofs2 = -1e3*($bm2 + $bz2 + $bp2)/3/path2
let gain3 = ($ap3 - $am3)/8m
let path3 = ($bp3 - $bm3)/8m
let offset3 = -1e3*($am3 + $az3 + $ap3)/3/gain3
let pathofs3 = -1e3*($bm3 + $bz3 + $bp3)/3/path3
let gainmin = min(gain1, min(gain2, gain3))
echo preamp_gain = $&gain1
echo preamp_offset_mv = $&offset1
echo preamp_path_gain = $&path1
echo preamp_path_offset_mv = $&pathofs1
echo preamp_gain_light_preset = $&gain2
echo preamp_offset_light_preset_mv = $&offset2
echo preamp_gain_no_preset = $&gain3
echo preamp_offset_no_preset_mv = $&offset3
if gainmin < 5
  set fails = 1
end

* levels and headroom with the comparators clocked, kickback included
alter vdif1 dc=0
alter vdif2 dc=0
alter vdif3 dc=0
tran 5p 8.4n 0 20p
foreach n 1 3
  let acm{$n} = (v(a{$n}p)+v(a{$n}n))/2
  meas tran cm{$n} avg acm{$n} from=2n to=8.4n
end
let drop1 = v(vcc)[0] - cm1
let drop3 = v(vcc)[0] - cm3
echo preamp_output_drop_v = $&drop1
echo preamp_output_drop_no_preset_v = $&drop3

* comparator input level and its peak over the three pad levels
let sapk = 0
foreach n 1 2 3
  foreach side p n
    let pk = vecmax(v(o{$n}{$side}))
    if pk > sapk
      let sapk = pk
    end
  end
end
let ocm1 = (v(o1p)+v(o1n))/2
meas tran cmp1 avg ocm1 from=2n to=8.4n
echo preamp_comparator_cm_v = $&cmp1
echo preamp_comparator_peak_v = $&sapk

* Pair VCE and tail VDS. With no preset current the bases sit at vcc and
* the pair's VCE falls to about 0.26 V at the slow corner, where it still
* holds its gain.
let vcemin = 10
let vcemax = -10
let vdsmin = 10
let vdsmax = 0
foreach n 1 2 3
  foreach side p n
    let vce = v(a{$n}{$side}) - v(xd{$n}.e)
    if vecmin(vce) < vcemin
      let vcemin = vecmin(vce)
    end
    if vecmax(vce) > vcemax
      let vcemax = vecmax(vce)
    end
  end
  let vds = v(xd{$n}.t)
  if vecmin(vds) < vdsmin
    let vdsmin = vecmin(vds)
  end
  if vecmax(vds) > vdsmax
    let vdsmax = vecmax(vds)
  end
end
echo preamp_vce_min_v = $&vcemin
echo preamp_vce_max_v = $&vcemax
echo preamp_tail_vds_min_v = $&vdsmin
echo preamp_tail_vds_max_v = $&vdsmax

meas tran icc avg i(vcc1) from=2n to=8.4n
let icc_ua = -1e6*icc
echo preamp_supply_ua = $&icc_ua

if vdsmax > 1.26 | sapk > 1.26 | vcemin < 0.2 | vcemax > 1.4
  set fails = 1
end

if $fails = 1
  echo preamp_bench_failed = 1
  quit 1
end
.endc
.end
