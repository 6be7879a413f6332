duty_replica unit testbench
* ============================================================================
* duty_replica_tb.sp
* Gain, offset, current and headroom of duty_replica
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvcc  vcc  0  {vcc}
vvdd  vdd  0  {vdd}
vccd  vccd 0  {vcc}
vddd  vddd 0  {vdd}
iref  0 iref  100u
xbias iref nbias vdd 0  bias


* ----------------------------------------------------------------------------
* Select net at 5 GHz through 50 ohm, 20 ps edges
* ----------------------------------------------------------------------------
* The select net swings 0.6 to 0.9 V below vcc. Each clock starts at its
* middle level so that both sides of every pair start at the same
* self-heating, and its first low half is half as long, so that the filter
* behind the replica starts from zero average. A difference d makes selp
* high for 100 + d/2 ps of every 200 ps.
.param hi  = {vcc-0.6}
.param lo  = {vcc-0.9}
.param mid = {vcc-0.75}

.subckt selclk sp sn d=0
vp  ap xp  pulse({lo} {hi} 240p 20p 20p {80p+d/2} 200p)
vcp xp 0   pulse(0.15 0 195p 10p 10p 1 2)
vn  an xn  pulse({hi} {lo} 240p 20p 20p {80p+d/2} 200p)
vcn xn 0   pulse(-0.15 0 195p 10p 10p 1 2)
rp  ap sp 50
rn  an sn 50
.ends selclk

xs1 s1p s1n  selclk d=0
xs2 s2p s2n  selclk d=20p
xs3 s3p s3n  selclk d=-20p

* ----------------------------------------------------------------------------
* Devices under test, chop 0 until 20 ns and chop 1 after, filter loads
* ----------------------------------------------------------------------------
* Each instance is read in both chop states, so that a mismatch run
* separates the offset that the swap cancels from the one that it does not.
vch   sch 0  pwl(0 0 20.4n 0 20.44n {vdd})
rch   sch ch 50

xd1 s1p s1n ch o1p o1n vccd vddd 0 nbias  duty_replica
xd2 s2p s2n ch o2p o2n vcc  vdd  0 nbias  duty_replica
xd3 s3p s3n ch o3p o3n vcc  vdd  0 nbias  duty_replica

xf1 o1p o1n f1p f1n 0  sense_filter
xf2 o2p o2n f2p f2n 0  sense_filter
xf3 o3p o3n f3p f3n 0  sense_filter

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
save all
tran 2p 44.4n 0 4p
set fails = 0

* The level is read at the filter's output 18 and 22 ns into the chop states.
* Read at the replica's output before the filter has charged, it comes out
* 10 % low.
foreach n 1 2 3
  let diff{$n} = v(f{$n}p)-v(f{$n}n)
  meas tran a{$n} avg diff{$n} from=18.4n to=20.4n
  meas tran b{$n} avg diff{$n} from=42.4n to=44.4n
end

let gain0 = 1e3*(a2 - a3)/40
let gain1 = 1e3*(b2 - b3)/40
let ofs0 = 1e3*a1
let ofs1 = 1e3*b1
let ofs0_ps = ofs0/gain0
let ofs1_ps = ofs1/gain1

* The swap cancels what keeps its sign in mV and leaves what keeps its
* sign in ps: the two pairs' own errors, which the loop ends on.
let inside = (ofs0 + ofs1)/2
let outside = (ofs0_ps + ofs1_ps)/2
echo duty_replica_gain_chop0_mv_per_ps = $&gain0
echo duty_replica_gain_chop1_mv_per_ps = $&gain1
echo duty_replica_offset_chop0_mv = $&ofs0
echo duty_replica_offset_chop1_mv = $&ofs1
echo duty_replica_offset_inside_swap_mv = $&inside
echo duty_replica_offset_outside_swap_ps = $&outside
if gain0 < 0.5 | gain1 > -0.5
  set fails = 1
end

meas tran icc avg i(vccd) from=18.4n to=20.4n
meas tran idd avg i(vddd) from=18.4n to=20.4n
let icc_ma = -1e3*icc
let idd_ua = -1e6*idd
echo duty_replica_supply_vcc_ma = $&icc_ma
echo duty_replica_supply_vdd_ua = $&idd_ua

* HBT VCE over the run, powered and idle pairs of every instance
let vcemin = 10
let vcemax = -10
foreach n 1 2 3
  foreach pair a b
    foreach side p n
      let vce = v(o{$n}{$side}) - v(xd{$n}.e{$pair})
      if vecmin(vce) < vcemin
        let vcemin = vecmin(vce)
      end
      if vecmax(vce) > vcemax
        let vcemax = vecmax(vce)
      end
    end
  end
end
echo duty_replica_vce_min_v = $&vcemin
echo duty_replica_vce_max_v = $&vcemax

* lv mirror VDS and hv switch voltages
let lvmax = 0
let hvmax = 0
foreach n 1 2 3
  foreach pair a b
    let vds = vecmax(v(xd{$n}.t{$pair}))
    if vds > lvmax
      let lvmax = vds
    end
    let hvds = vecmax(v(xd{$n}.e{$pair}) - v(xd{$n}.s{$pair}))
    let hvgs = vecmax(v(xd{$n}.g{$pair}) - v(xd{$n}.s{$pair}))
    if hvds > hvmax
      let hvmax = hvds
    end
    if hvgs > hvmax
      let hvmax = hvgs
    end
  end
end
echo duty_replica_lv_vds_max_v = $&lvmax
echo duty_replica_hv_terminal_max_v = $&hvmax
if lvmax > 1.26 | vcemin < 0 | vcemax < 0
  set fails = 1
end

if $fails = 1
  echo duty_replica_bench_failed = 1
  quit 1
end
.endc
.end
