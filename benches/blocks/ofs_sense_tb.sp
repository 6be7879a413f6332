offset sense path testbench
* ============================================================================
* ofs_sense_tb.sp
* Offset detector gain and threshold, pads to decision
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
* Pads: 1100 at 10 Gb/s, 1 Vppd, with a differential offset
* ----------------------------------------------------------------------------
* Each pad is a 0.5 V source behind 26.2 ohm (55 ohm back-termination and
* the 50 ohm far-end load in parallel) with 200 fF, centred 0.31 V below
* vcc as with the long preset's 24 mA. The pattern starts at its middle
* level with a half-length first bit pair, so that the filters start from
* its average. Half the offset sits on each pad.
.param cm   = {vcc-0.31}
.param ofs  = 4m

.subckt pad out gnd sign=1 dc=0
vpat  c gnd  pulse({cm+dc-sign*0.25} {cm+dc+sign*0.25} 190p 20p 20p 180p 400p)
vcor  a c    pulse({sign*0.25} 0 90p 20p 20p 1 2)
rs    a out  26.2
cp    out gnd 200f
.ends pad

* ----------------------------------------------------------------------------
* sa_clk from the logic, 40 ps edges through 50 ohm, high from 12 ns
* ----------------------------------------------------------------------------
vck   sck 0  pulse(0 {vdd} 12n 40p 40p 1.56n 3.2n)
rck   sck ck 50

* ----------------------------------------------------------------------------
* Four paths: -ofs and +ofs, each with chop 0 and chop 1
* ----------------------------------------------------------------------------
* Each path is its own instance. The corner figures are exact, but under
* mismatch the chop 0 and chop 1 figures come from different devices.
.subckt path pp pn chop cmp vld vcc vdd gnd nbias ck
xflt pp pn fp fn gnd  sense_filter
xchp fp fn chop cp cn vcc vdd gnd  chopper
xpre cp cn bp bn vcc gnd nbias  preamp
xshf bp bn ap an vcc gnd nbias  sense_shift
xcmp ap an ck cmp vld vdd gnd  strongarm
.ends path

xa1p  p1p 0  pad sign=1  dc={-ofs/2}
xa1n  p1n 0  pad sign=-1 dc={ofs/2}
xa2p  p2p 0  pad sign=1  dc={ofs/2}
xa2n  p2n 0  pad sign=-1 dc={-ofs/2}
xa3p  p3p 0  pad sign=1  dc={-ofs/2}
xa3n  p3n 0  pad sign=-1 dc={ofs/2}
xa4p  p4p 0  pad sign=1  dc={ofs/2}
xa4n  p4n 0  pad sign=-1 dc={-ofs/2}
xp1   p1p p1n c0 q1 v1 vccs vdds 0 nbias ck  path
xp2   p2p p2n c0 q2 v2 vcc  vdd  0 nbias ck  path
xp3   p3p p3n c1 q3 v3 vcc  vdd  0 nbias ck  path
xp4   p4p p4n c1 q4 v4 vcc  vdd  0 nbias ck  path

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
tran 2p 16.4n 0 5p
set fails = 0
let half = 0.5*mean(v(vdd))

* comparator input levels over one clock period, kickback included, for
* pad offsets of -4 and +4 mV, and
* the decisions held in the low half and made in the next high half
foreach n 1 2 3 4
  let din{$n} = v(xp{$n}.ap)-v(xp{$n}.an)
  meas tran lev{$n} avg din{$n} from=12n to=15.2n
  meas tran q{$n}a find v(q{$n}) at=14.5n
  meas tran q{$n}b find v(q{$n}) at=16.3n
  meas tran v{$n}a find v(v{$n}) at=13.5n
end
let gain0 = (lev2 - lev1)/8m
let gain1 = (lev4 - lev3)/8m
let thr0 = -1e3*(lev1 + lev2)/2/gain0
let thr1 = -1e3*(lev3 + lev4)/2/gain1
let cm = mean(v(xp2.ap))
echo ofs_sense_gain_chop0 = $&gain0
echo ofs_sense_gain_chop1 = $&gain1
echo ofs_sense_threshold_chop0_mv = $&thr0
echo ofs_sense_threshold_chop1_mv = $&thr1
echo ofs_sense_comparator_cm_v = $&cm

* With chop = 0 txp above txn decides 1, with chop = 1 it decides 0, and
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
echo ofs_sense_wrong_decisions = $&wrong

meas tran icc avg i(vccs) from=12n to=16.4n
meas tran idd avg i(vdds) from=12n to=16.4n
let icc_ma = -1e3*icc
let idd_ua = -1e6*idd
echo ofs_sense_supply_vcc_ma = $&icc_ma
echo ofs_sense_supply_vdd_ua = $&idd_ua

if gain0 < 0.5 | gain1 > -0.5 | wrong > 0
  set fails = 1
end

if $fails = 1
  echo ofs_sense_bench_failed = 1
  quit 1
end
.endc
.end
