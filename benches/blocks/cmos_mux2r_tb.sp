cmos_mux2r_tb: two-level CMOS serialiser chain, clk312 then clk625
* ============================================================================
* cmos_mux2r_tb.sp: cmos_mux2r chain bench, 4 lanes to 1.25 Gb/s
* ============================================================================

.param tck312 = 3.2n
.param tck625 = 1.6n
.param tedge  = 40p

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vvdd1   vdd1  0  {vdd}
vvdd2   vdd2  0  {vdd}
vvdd    vdd   0  {vdd}
vvcc    vcc   0  {vcc}
iiref   vdd   iref  100u
xbias   iref  nbias vdd 0 bias

* ---------------------------------------------------------------------------
* Clocks through 50 ohm, both rising at t = 0
* ---------------------------------------------------------------------------
vck312  ck312s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tck312/2-tedge} {tck312})
rck312  ck312s ck312 50
vck625  ck625s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tck625/2-tedge} {tck625})
rck625  ck625s ck625 50

* ---------------------------------------------------------------------------
* Data lanes, 312.5 Mb/s, launched 0.2 ns after each clk312 rising edge
* ---------------------------------------------------------------------------
* Serial pattern 11011110110001101001011101110011001010101111 (PRBS7, seed 0x5a).
* Lane j carries serial bits 4k+j, word k launched at k*tck312 + 0.2 ns.
vd0     d0s 0 pwl(0 0 0.20n 0 0.24n {vdd} 9.80n {vdd} 9.84n 0 13.00n 0 13.04n {vdd} 16.20n {vdd} 16.24n 0 29.00n 0 29.04n {vdd})
vd1     d1s 0 pwl(0 0 0.20n 0 0.24n {vdd} 13.00n {vdd} 13.04n 0 16.20n 0 16.24n {vdd} 22.60n {vdd} 22.64n 0 32.20n 0 32.24n {vdd})
vd2     d2s 0 pwl(0 0 3.40n 0 3.44n {vdd} 6.60n {vdd} 6.64n 0 9.80n 0 9.84n {vdd} 13.00n {vdd} 13.04n 0 16.20n 0 16.24n {vdd})
vd3     d3s 0 pwl(0 0 0.20n 0 0.24n {vdd} 3.40n {vdd} 3.44n 0 13.00n 0 13.04n {vdd} 25.80n {vdd} 25.84n 0 32.20n 0 32.24n {vdd})
rd0     d0s d0 50
rd1     d1s d1 50
rd2     d2s d2 50
rd3     d3s d3 50

* ---------------------------------------------------------------------------
* Chain under test
* ---------------------------------------------------------------------------
xmuxa   d0 d2 ck312 ya vdd1 0 cmos_mux2r
xmuxb   d1 d3 ck312 yb vdd1 0 cmos_mux2r
cwya    ya 0 10f                                  $ wire estimate, level 1 to level 2
cwyb    yb 0 10f                                  $ wire estimate, level 1 to level 2
xmuxc   ya yb ck625 y vdd2 0 cmos_mux2r
cwy     y  0 10f                                  $ wire estimate, mux to level converter
xlvl    y lp ln vdd vcc 0 nbias lvl_cmos2cml

* ---------------------------------------------------------------------------
* Clock fan-out, 16 blocks on clk312 and 8 on clk625
* ---------------------------------------------------------------------------
* Idle copies in parallel (m) load each clock as the lane does at a fraction of the run time
xfa     0 0 ck312 fa vdd 0 cmos_mux2r m=14
xfb     0 0 ck625 fb vdd 0 cmos_mux2r m=7
cwck312 ck312 0 20f                               $ wire estimate, clk312 distribution
cwck625 ck625 0 15f                               $ wire estimate, clk625 distribution

.control
tran 2p 38n
let tend = time[length(time)-1]
if tend lt 37.9e-9
  echo "error: transient stopped early"
  quit 1
end
let vth = 0.5*v(vdd)[0]

* ---------------------------------------------------------------------------
* Bit check, serial bit n centred at 2.8 ns + n*0.8 ns plus the mux delay
* ---------------------------------------------------------------------------
compose expect values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1
let nbit = length(expect)
let errors = 0
let n = 0
while n lt nbit
  let tc = 2.9e-9 + 0.8e-9*n
  let vbit = -1
  meas tran vbit find v(y) at=$&tc
  let got = vbit gt vth
  if got ne expect[n]
    let errors = errors + 1
  end
  let n = n + 1
end
echo "bit_errors = $&errors"
echo "bits_checked = $&nbit"

* ---------------------------------------------------------------------------
* Clock to output delay, every output edge
* ---------------------------------------------------------------------------
let nedge = 0
let k = 0
while k lt nbit - 1
  if expect[k] ne expect[k+1]
    let nedge = nedge + 1
  end
  let k = k + 1
end
meas tran tck2 when v(ck625)=$&vth rise=1
meas tran tck1 when v(ck312)=$&vth rise=1
let dmax2 = 0
let dmin2 = 1
let ncross = 0
let k = 1
while k le nedge + 4
  let tyc = -1
  meas tran tyc when v(y)=$&vth cross=$&k from=2.9n
  if tyc gt 0
    let ncross = ncross + 1
    let tedge = tck2 + floor((tyc - tck2)/0.8e-9)*0.8e-9
    let d = tyc - tedge
    if d gt dmax2
      let dmax2 = d
    end
    if d lt dmin2
      let dmin2 = d
    end
  end
  let k = k + 1
end
if ncross eq 0
  echo "error: no output edge found"
  quit 1
end
let glitch = ncross - nedge
let dmax1 = 0
let k = 1
while k le 12
  let tyc = -1
  meas tran tyc when v(ya)=$&vth cross=$&k from=1.7n
  if tyc gt 0
    let tedge = tck1 + floor((tyc - tck1)/1.6e-9)*1.6e-9
    let d = tyc - tedge
    if d gt dmax1
      let dmax1 = d
    end
  end
  let k = k + 1
end
let ck_to_y_ps = dmax2*1e12
let ck_to_y_min_ps = dmin2*1e12
let ck_to_y_l1_ps = dmax1*1e12
echo "ck_to_y_ps = $&ck_to_y_ps"
echo "ck_to_y_min_ps = $&ck_to_y_min_ps"
echo "ck_to_y_l1_ps = $&ck_to_y_l1_ps"
echo "y_extra_crossings = $&glitch"

* ---------------------------------------------------------------------------
* Sampling position in the incoming eye, every input edge
* ---------------------------------------------------------------------------
meas tran ts1 when v(xmuxa.ckd)=$&vth fall=1
meas tran ts2 when v(xmuxc.ckd)=$&vth fall=1
let pmin1 = 1
let pmax1 = 0
let k = 1
while k le 6
  let td = -1
  meas tran td when v(d0)=$&vth cross=$&k
  if td gt 0
    let ts = ts1 + ceil((td - ts1)/3.2e-9)*3.2e-9
    let p = (ts - td)/3.2e-9
    if p lt pmin1
      let pmin1 = p
    end
    if p gt pmax1
      let pmax1 = p
    end
  end
  let td = -1
  meas tran td when v(d2)=$&vth cross=$&k
  if td gt 0
    let ts = ts1 + ceil((td - ts1)/3.2e-9)*3.2e-9
    let p = (ts - td)/3.2e-9
    if p lt pmin1
      let pmin1 = p
    end
    if p gt pmax1
      let pmax1 = p
    end
  end
  let k = k + 1
end
let pmin2 = 1
let pmax2 = 0
let k = 1
while k le 14
  let td = -1
  meas tran td when v(ya)=$&vth cross=$&k
  if td gt 0
    let ts = ts2 + ceil((td - ts2)/1.6e-9)*1.6e-9
    let p = (ts - td)/1.6e-9
    if p lt pmin2
      let pmin2 = p
    end
    if p gt pmax2
      let pmax2 = p
    end
  end
  let td = -1
  meas tran td when v(yb)=$&vth cross=$&k
  if td gt 0
    let ts = ts2 + ceil((td - ts2)/1.6e-9)*1.6e-9
    let p = (ts - td)/1.6e-9
    if p lt pmin2
      let pmin2 = p
    end
    if p gt pmax2
      let pmax2 = p
    end
  end
  let k = k + 1
end
if pmax1 eq 0
  echo "error: no level 1 input edge found"
  quit 1
end
if pmax2 eq 0
  echo "error: no level 2 input edge found"
  quit 1
end
echo "sample_pos_l1_min = $&pmin1"
echo "sample_pos_l1_max = $&pmax1"
echo "sample_pos_l2_min = $&pmin2"
echo "sample_pos_l2_max = $&pmax2"

* ---------------------------------------------------------------------------
* Supply current, whole clk312 periods
* ---------------------------------------------------------------------------
meas tran i1 avg i(vvdd1) from=6.4n to=35.2n
meas tran i2 avg i(vvdd2) from=6.4n to=35.2n
let idd_l1_ua = -0.5e6*i1
let idd_l2_ua = -1e6*i2
let p_serialiser_mw = (16*idd_l1_ua + 8*idd_l2_ua)*1e-3*v(vdd)[0]
echo "idd_l1_ua = $&idd_l1_ua"
echo "idd_l2_ua = $&idd_l2_ua"
echo "p_serialiser_mw = $&p_serialiser_mw"
.endc
.end
