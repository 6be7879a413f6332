chain sense path testbench
* ============================================================================
* chain_sense_tb.sp
* Chain detector gain and threshold, select and chain nets to decision
* ============================================================================

* At slow with the start-up cascode in the bias, the transient's operating
* point took a NaN in an HBT's thermal limiter at the default 1 pS of gmin,
* so every junction carries 100 pS, as in the trim and launch decks.
.options gmin=1e-10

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
* Select and chain nets at 5 GHz through 50 ohm, 20 ps edges
* ----------------------------------------------------------------------------
* Both nets swing 0.6 to 0.9 V below vcc, as their drivers set them. The
* chain net lags the select net by lag, so that the toggle changes about
* mid-way between the select edges, and each path moves it by step.
.param hi   = {vcc-0.6}
.param lo   = {vcc-0.9}
.param lag  = 36p
.param step = 8p

.subckt nets sp sn cp cn d=0
vsp  asp 0  pulse({lo} {hi} 200p 20p 20p 80p 200p)
vsn  asn 0  pulse({hi} {lo} 200p 20p 20p 80p 200p)
vcp  acp 0  pulse({lo} {hi} {200p+lag+d} 20p 20p 80p 200p)
vcn  acn 0  pulse({hi} {lo} {200p+lag+d} 20p 20p 80p 200p)
rsp  asp sp 50
rsn  asn sn 50
rcp  acp cp 50
rcn  acn cn 50
.ends nets

* ----------------------------------------------------------------------------
* sa_clk from the logic, 40 ps edges through 50 ohm, high from 20 ns
* ----------------------------------------------------------------------------
vck   sck 0  pulse(0 {vdd} 20n 40p 40p 1.56n 3.2n)
rck   sck ck 50

* ----------------------------------------------------------------------------
* Four paths: -step and +step, each with chop 0 and chop 1
* ----------------------------------------------------------------------------
* Each path is its own instance, with the sense selection set to the chain
* detector. The selection's other side, the duty replica in the lane, is
* held at vcc here.
.subckt path sp sn cp cn chop cmp vld vcc vdd gnd nbias ck
xdet sp sn cp cn chop dp dn vcc vdd gnd nbias  chain_detect
xsel vcc vcc dp dn vdd fi_p fi_n vcc vdd gnd  sense_select
xflt fi_p fi_n fp fn gnd  sense_filter
xpre fp fn bp bn vcc gnd nbias  preamp
xshf bp bn ap an vcc gnd nbias  sense_shift
xcmp ap an ck cmp vld vdd gnd  strongarm
.ends path

xn1   s1p s1n h1p h1n  nets d={-step}
xn2   s2p s2n h2p h2n  nets d={step}
xn3   s3p s3n h3p h3n  nets d={-step}
xn4   s4p s4n h4p h4n  nets d={step}
xp1   s1p s1n h1p h1n c0 q1 v1 vccs vdds 0 nbias ck  path
xp2   s2p s2n h2p h2n c0 q2 v2 vcc  vdd  0 nbias ck  path
xp3   s3p s3n h3p h3n c1 q3 v3 vcc  vdd  0 nbias ck  path
xp4   s4p s4n h4p h4n c1 q4 v4 vcc  vdd  0 nbias ck  path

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

* The change of each path's toggle after the select edge before it, read
* from its own waveforms, and the comparator input level over one clock
* period, kickback included
foreach n 1 2 3 4
  let s{$n} = v(s{$n}p)-v(s{$n}n)
  let qa{$n} = v(xp{$n}.xdet.qap)-v(xp{$n}.xdet.qan)
  let qb{$n} = v(xp{$n}.xdet.qbp)-v(xp{$n}.xdet.qbn)
  meas tran ta{$n} when qa{$n}=0 cross=1 td=19n
  meas tran tb{$n} when qb{$n}=0 cross=1 td=19n
  let fa = ta{$n} - 100p
  let fb = tb{$n} - 100p
  let ea = ta{$n}
  let eb = tb{$n}
  meas tran sa{$n} when s{$n}=0 cross=last from=$&fa to=$&ea
  meas tran sb{$n} when s{$n}=0 cross=last from=$&fb to=$&eb
  let tau{$n} = 1e12*((ta{$n} - sa{$n}) + (tb{$n} - sb{$n}))/2
  let din{$n} = v(xp{$n}.ap)-v(xp{$n}.an)
  meas tran lev{$n} avg din{$n} from=20n to=23.2n
  meas tran q{$n}a find v(q{$n}) at=22.5n
  meas tran q{$n}b find v(q{$n}) at=24.3n
  meas tran v{$n}a find v(v{$n}) at=21.5n
end
let gain0 = 1e3*(lev2 - lev1)/(tau2 - tau1)
let gain1 = 1e3*(lev4 - lev3)/(tau4 - tau3)
let thr0 = (tau1 + tau2)/2 - 50 - 1e3*(lev1 + lev2)/2/gain0
let thr1 = (tau3 + tau4)/2 - 50 - 1e3*(lev3 + lev4)/2/gain1
let mid = (tau1 + tau2 + tau3 + tau4)/4
let cm = mean(v(xp2.ap))
echo chain_sense_gain_chop0_mv_per_ps = $&gain0
echo chain_sense_gain_chop1_mv_per_ps = $&gain1
echo chain_sense_threshold_chop0_ps = $&thr0
echo chain_sense_threshold_chop1_ps = $&thr1
echo chain_sense_change_mid_ps = $&mid
echo chain_sense_comparator_cm_v = $&cm

* With chop = 0 a later change decides 1, with chop = 1 it decides 0, and
* cmp_vld is high at the end of each evaluation.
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
echo chain_sense_wrong_decisions = $&wrong

meas tran icc avg i(vccs) from=18n to=24.4n
meas tran idd avg i(vdds) from=18n to=24.4n
let icc_ma = -1e3*icc
let idd_ua = -1e6*idd
echo chain_sense_supply_vcc_ma = $&icc_ma
echo chain_sense_supply_vdd_ua = $&idd_ua

if gain0 < 0.5 | gain1 > -0.5 | wrong > 0
  set fails = 1
end

if $fails = 1
  echo chain_sense_bench_failed = 1
  quit 1
end
.endc
.end
