duty sense path testbench
* ============================================================================
* duty_sense_tb.sp
* Duty detector gain and threshold, select net to decision
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvcc  vcc  0  {vcc}
vvdd  vdd  0  {vdd}
vccs  vccs 0  {vcc}
vdds  vdds 0  {vdd}
iref  0 iref  100u
xbias iref nbias vdd 0  bias
vch0  c0 0  0
vch1  c1 0  {vdd}

* ----------------------------------------------------------------------------
* Select net at 5 GHz through 50 ohm, 20 ps edges
* ----------------------------------------------------------------------------
* The select net swings 0.6 to 0.9 V below vcc. Each clock starts at its
* middle level with a half-length first low half, so that the filter starts
* from zero average. A difference d makes selp high for 100 + d/2 ps.
.param hi  = {vcc-0.6}
.param lo  = {vcc-0.9}
.param mid = {vcc-0.75}
.param step = 10p

.subckt selclk sp sn d=0
vp  ap xp  pulse({lo} {hi} 240p 20p 20p {80p+d/2} 200p)
vcp xp 0   pulse(0.15 0 195p 10p 10p 1 2)
vn  an xn  pulse({hi} {lo} 240p 20p 20p {80p+d/2} 200p)
vcn xn 0   pulse(-0.15 0 195p 10p 10p 1 2)
rp  ap sp 50
rn  an sn 50
.ends selclk

* ----------------------------------------------------------------------------
* sa_clk from the logic, 40 ps edges through 50 ohm, high from 20 ns
* ----------------------------------------------------------------------------
vck   sck 0  pulse(0 {vdd} 20n 40p 40p 1.56n 3.2n)
rck   sck ck 50

* ----------------------------------------------------------------------------
* Four paths: -d and +d, each with chop 0 and chop 1
* ----------------------------------------------------------------------------
* Each path is its own instance. The corner figures are exact, but under
* mismatch the chop 0 and chop 1 figures come from different devices.
.subckt path sp sn chop cmp vld vcc vdd gnd nbias ck
xrep sp sn chop rp rn vcc vdd gnd nbias  duty_replica
xflt rp rn fp fn gnd  sense_filter
xpre fp fn bp bn vcc gnd nbias  preamp
xshf bp bn ap an vcc gnd nbias  sense_shift
xcmp ap an ck cmp vld vdd gnd  strongarm
.ends path

xs1   s1p s1n  selclk d={-step}
xs2   s2p s2n  selclk d={step}
xs3   s3p s3n  selclk d={-step}
xs4   s4p s4n  selclk d={step}
xp1   s1p s1n c0 q1 v1 vccs vdds 0 nbias ck  path
xp2   s2p s2n c0 q2 v2 vcc  vdd  0 nbias ck  path
xp3   s3p s3n c1 q3 v3 vcc  vdd  0 nbias ck  path
xp4   s4p s4n c1 q4 v4 vcc  vdd  0 nbias ck  path

* logic inputs on the decisions
.subckt flopin in vdd gnd
xp  o in vdd vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn  o in gnd gnd  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends flopin
xl1   q1 vdd 0  flopin
xl2   q2 vdd 0  flopin
xl3   q3 vdd 0  flopin
xl4   q4 vdd 0  flopin

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
save all
tran 2p 24.4n 0 4p
set fails = 0
let half = 0.5*mean(v(vdd))

* comparator input levels over one clock period, kickback included, and
* the decisions held in the low half and made in the next high half
foreach n 1 2 3 4
  let din{$n} = v(xp{$n}.ap)-v(xp{$n}.an)
  meas tran lev{$n} avg din{$n} from=20n to=23.2n
  meas tran q{$n}a find v(q{$n}) at=22.5n
  meas tran q{$n}b find v(q{$n}) at=24.3n
  meas tran v{$n}a find v(v{$n}) at=21.5n
end
let gain0 = 1e3*(lev2 - lev1)/(2*10)
let gain1 = 1e3*(lev4 - lev3)/(2*10)
let thr0 = -1e3*(lev1 + lev2)/2/gain0
let thr1 = -1e3*(lev3 + lev4)/2/gain1
let cm = mean(v(xp2.ap))
echo duty_sense_gain_chop0_mv_per_ps = $&gain0
echo duty_sense_gain_chop1_mv_per_ps = $&gain1
echo duty_sense_threshold_chop0_ps = $&thr0
echo duty_sense_threshold_chop1_ps = $&thr1
echo duty_sense_comparator_cm_v = $&cm

* With chop = 0 a longer selp high half decides 1, with chop = 1 it
* decides 0, and cmp_vld is high at the end of each evaluation.
let wrong = 0
if q1a > half | q1b > half | q2a < half | q2b < half
  let wrong = wrong + 1
end
if q3a < half | q3b < half | q4a > half | q4b > half
  let wrong = wrong + 1
end
if v1a < half | v2a < half | v3a < half | v4a < half
  let wrong = wrong + 1
end
echo duty_sense_wrong_decisions = $&wrong

meas tran icc avg i(vccs) from=18n to=24.4n
meas tran idd avg i(vdds) from=18n to=24.4n
let icc_ma = -1e3*icc
let idd_ua = -1e6*idd
echo duty_sense_supply_vcc_ma = $&icc_ma
echo duty_sense_supply_vdd_ua = $&idd_ua

if gain0 < 0.5 | gain1 > -0.5 | wrong > 0
  set fails = 1
end

if $fails = 1
  echo duty_sense_bench_failed = 1
  quit 1
end
.endc
.end
