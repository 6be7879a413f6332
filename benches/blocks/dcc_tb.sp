dcc unit testbench
* ============================================================================
* dcc_tb.sp
* Correction range, LSB, delay and current of dcc
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, bias and code
* ----------------------------------------------------------------------------
vvcc  vcc  0  {vcc}
vvdd  vdd  0  {vdd}
vcca  vcca 0  {vcc}
vdda  vdda 0  {vdd}
iref  0 iref  100u
xbias iref nbias vdd 0  bias

.param code = 64
vk0   k0 0  {vdd*(floor(code/1)  - 2*floor(code/2))}
vk1   k1 0  {vdd*(floor(code/2)  - 2*floor(code/4))}
vk2   k2 0  {vdd*(floor(code/4)  - 2*floor(code/8))}
vk3   k3 0  {vdd*(floor(code/8)  - 2*floor(code/16))}
vk4   k4 0  {vdd*(floor(code/16) - 2*floor(code/32))}
vk5   k5 0  {vdd*(floor(code/32) - 2*floor(code/64))}
vk6   k6 0  {vdd*(floor(code/64) - 2*floor(code/128))}

* ----------------------------------------------------------------------------
* 5 GHz clocks through 50 ohm, 20 ps edges, 50 % and 45 % duty
* ----------------------------------------------------------------------------
* The clocks start from the midlevel so that both sides of every pair start
* at the same self-heating. A clock held in one state at the operating point
* leaves a thermal VBE offset that lasts far beyond the run. A skew of 10 ps
* makes the high half-period 90 ps (45 % duty).
.param hi   = {vcc}
.param lo   = {vcc-0.3}
.param mid  = {vcc-0.15}
.param skew = 0
vcp   scp 0  pwl(0 {mid} 50p {mid} 60p {hi} {140p-skew} {hi} {160p-skew} {lo}
+                240p {lo} 260p {hi} {340p-skew} {hi}) r={140p-skew}
vcn   scn 0  pwl(0 {mid} 50p {mid} 60p {lo} {140p-skew} {lo} {160p-skew} {hi}
+                240p {hi} 260p {lo} {340p-skew} {lo}) r={140p-skew}
rcp   scp cp  50
rcn   scn cn  50

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut  cp cn yp yn k6 k5 k4 k3 k2 k1 k0 vcca vdda 0 nbias  dcc

* ----------------------------------------------------------------------------
* Loads: the input pair of a clock buffer and its wire
* ----------------------------------------------------------------------------
.subckt pairload ip in vcc nbias
xrp  vcc cp 0  rsil w=1u l=7.6u
xrn  vcc cn 0  rsil w=1u l=7.6u
xqp  cn ip e 0  npn13G2 Nx=1
xqn  cp in e 0  npn13G2 Nx=1
xqd  e e t 0  npn13G2 Nx=1
xmt  t nbias 0 0  sg13_lv_nmos w=10u l=0.5u m=5
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u
cwp  ip 0  10f                                    $ wire estimate
cwn  in 0  10f                                    $ wire estimate
.ends pairload
xload yp yn vcc nbias  pairload

.options method=gear reltol=1e-4
.tran 1p 0.85n

* ----------------------------------------------------------------------------
* Code sweep at 50 % duty
* ----------------------------------------------------------------------------
.control
* Results live in the const plot, written by index, because each run's own
* plot is destroyed after its measures.
setplot const
let eo     = 0*vector(128)
let icc    = 0*vector(128)
let idd    = 0*vector(128)
let vcemin  = 10
let vcemax  = 0
let delay   = 0
let swing   = 0
let eo45raw = 0
let eo45    = 0
let failed  = 0
let cc      = 0

* Sentinels: a failed measure leaves its name on these negative values.
let r1  = -1
let f1  = -1
let r2  = -1
let ti1 = -1
let to1 = -1

while cc < 128
  alterparam code = $&cc
  reset
  run
  meas tran r1 when v(yp)=v(yn) rise=1 td=0.45n
  meas tran f1 when v(yp)=v(yn) fall=1 td=$&r1
  meas tran r2 when v(yp)=v(yn) rise=2 td=0.45n
  meas tran iav avg i(vcca) from=0.45n to=0.85n
  meas tran idv avg i(vdda) from=0.45n to=0.85n
  if (r1 < 0) | (f1 < 0) | (r2 < 0)
    let failed[0] = failed + 1
  end
  let eo[cc]  = 2*(f1-r1) - (r2-r1)
  let icc[cc] = -iav
  let idd[cc] = -idv

  if cc = 64
    meas tran ti1 when v(cp)=v(cn) rise=1 td=0.45n
    meas tran to1 when v(yp)=v(yn) rise=1 td=$&ti1
    meas tran vhi max v(yp) from=0.45n to=0.85n
    meas tran vlo min v(yp) from=0.45n to=0.85n
    if (ti1 < 0) | (to1 < 0)
      let failed[0] = failed + 1
    end
    let delay[0] = to1 - ti1
    let swing[0] = vhi - vlo
  end

  if (cc = 0) | (cc = 64) | (cc = 127)
    let vq = v(xdut.s1n)-v(xdut.e1)
    let low = vecmin(vq)
    let high = vecmax(vq)
    if low < vcemin
      let vcemin[0] = low
    end
    if high > vcemax
      let vcemax[0] = high
    end
    let vq = v(xdut.s1p)-v(xdut.e1)
    let low = vecmin(vq)
    let high = vecmax(vq)
    if low < vcemin
      let vcemin[0] = low
    end
    if high > vcemax
      let vcemax[0] = high
    end
    let vq = v(xdut.e1)-v(xdut.t1)
    let low = vecmin(vq)
    let high = vecmax(vq)
    if low < vcemin
      let vcemin[0] = low
    end
    if high > vcemax
      let vcemax[0] = high
    end
    let vq = v(yn)-v(xdut.e2)
    let low = vecmin(vq)
    let high = vecmax(vq)
    if low < vcemin
      let vcemin[0] = low
    end
    if high > vcemax
      let vcemax[0] = high
    end
    let vq = v(yp)-v(xdut.e2)
    let low = vecmin(vq)
    let high = vecmax(vq)
    if low < vcemin
      let vcemin[0] = low
    end
    if high > vcemax
      let vcemax[0] = high
    end
    let vq = v(xdut.e2)-v(xdut.t2)
    let low = vecmin(vq)
    let high = vecmax(vq)
    if low < vcemin
      let vcemin[0] = low
    end
    if high > vcemax
      let vcemax[0] = high
    end
    let vq = v(xdut.s1p)-v(xdut.sp)
    let low = vecmin(vq)
    let high = vecmax(vq)
    if low < vcemin
      let vcemin[0] = low
    end
    if high > vcemax
      let vcemax[0] = high
    end
    let vq = v(xdut.s1n)-v(xdut.sn)
    let low = vecmin(vq)
    let high = vecmax(vq)
    if low < vcemin
      let vcemin[0] = low
    end
    if high > vcemax
      let vcemax[0] = high
    end
  end
  destroy all
  let cc = cc + 1
end

* ----------------------------------------------------------------------------
* 45 % clock at code 64 and at the code that nulls it
* ----------------------------------------------------------------------------
alterparam skew = 10p
alterparam code = 64
reset
run
meas tran r1 when v(yp)=v(yn) rise=1 td=0.45n
meas tran f1 when v(yp)=v(yn) fall=1 td=$&r1
meas tran r2 when v(yp)=v(yn) rise=2 td=0.45n
if (r1 < 0) | (f1 < 0) | (r2 < 0)
  let failed[0] = failed + 1
end
let eo45raw[0] = 2*(f1-r1) - (r2-r1)
destroy all

let best = 0
let bestv = 1
let cc = 0
while cc < 128
  let miss = abs(eo[cc] - eo[64] + eo45raw)
  if miss < bestv
    let bestv = miss
    let best = cc
  end
  let cc = cc + 1
end

alterparam code = $&best
reset
run
meas tran r1 when v(yp)=v(yn) rise=1 td=0.45n
meas tran f1 when v(yp)=v(yn) fall=1 td=$&r1
meas tran r2 when v(yp)=v(yn) rise=2 td=0.45n
if (r1 < 0) | (f1 < 0) | (r2 < 0)
  let failed[0] = failed + 1
end
let eo45[0] = 2*(f1-r1) - (r2-r1)
destroy all

* ----------------------------------------------------------------------------
* Figures (ps, V, mA)
* ----------------------------------------------------------------------------
let steps  = eo[1,127] - eo[0,126]
let rneg   = 1e12*(eo[64] - eo[0])
let rpos   = 1e12*(eo[127] - eo[64])
let lsbmax = 1e12*vecmax(abs(steps))
let lsbmin = 1e12*vecmin(steps)
let nonmono = 0
let ii = 0
while ii < 127
  if steps[ii] <= 0
    let nonmono = nonmono + 1
  end
  let ii = ii + 1
end
let eops  = 1e12*eo
let e45a  = 1e12*eo45raw
let e45b  = 1e12*eo45
let dps   = 1e12*delay
let icca  = 1e3*icc[64]
let idda  = 1e3*idd[64]
let itot  = icca + idda

let eo0   = eops[0]
let eo32  = eops[32]
let eo64  = eops[64]
let eo96  = eops[96]
let eo127 = eops[127]

echo "dcc_eo_code0 = $&eo0"
echo "dcc_eo_code32 = $&eo32"
echo "dcc_eo_code64 = $&eo64"
echo "dcc_eo_code96 = $&eo96"
echo "dcc_eo_code127 = $&eo127"
echo "dcc_range_neg = $&rneg"
echo "dcc_range_pos = $&rpos"
echo "dcc_lsb_max = $&lsbmax"
echo "dcc_lsb_min = $&lsbmin"
echo "dcc_nonmonotonic_steps = $&nonmono"
echo "dcc_eo45_code64 = $&e45a"
echo "dcc_eo45_best_code = $&best"
echo "dcc_eo45_best = $&e45b"
echo "dcc_delay = $&dps"
echo "dcc_swing = $&swing"
echo "dcc_icc = $&icca"
echo "dcc_idd = $&idda"
echo "dcc_current = $&itot"
echo "dcc_vce_min = $&vcemin"
echo "dcc_vce_max = $&vcemax"
let ii = 0
while ii < 128
  let eoi = eops[ii]
  echo "dcc_sweep_code$&ii = $&eoi"
  let ii = ii + 1
end

echo "dcc_failed_measures = $&failed"
if failed > 0
  quit 1
end
.endc

.end
