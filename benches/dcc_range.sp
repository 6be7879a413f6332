dcc range testbench
* ============================================================================
* dcc_range.sp
* Duty corrector range at the end codes
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, bias and code
* ----------------------------------------------------------------------------
vvcc  vcc  0  {vcc}
vvdd  vdd  0  {vdd}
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
* 5 GHz clock through 50 ohm, 20 ps edges, 50 % duty
* ----------------------------------------------------------------------------
* The clock starts from its mid level so that both sides of every pair start
* at the same self-heating, as in the block's unit testbench.
.param hi  = {vcc}
.param lo  = {vcc-0.3}
.param mid = {vcc-0.15}
vcp   scp 0  pwl(0 {mid} 50p {mid} 60p {hi} 140p {hi} 160p {lo}
+                240p {lo} 260p {hi} 340p {hi}) r=140p
vcn   scn 0  pwl(0 {mid} 50p {mid} 60p {lo} 140p {lo} 160p {hi}
+                240p {hi} 260p {lo} 340p {lo}) r=140p
rcp   scp cp  50
rcn   scn cn  50

* ----------------------------------------------------------------------------
* Device under test and its load, a clock buffer input pair
* ----------------------------------------------------------------------------
xdut  cp cn yp yn k6 k5 k4 k3 k2 k1 k0 vcc vdd 0 nbias  dcc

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
* End codes and mid code
* ----------------------------------------------------------------------------
.control
setplot const
let eo     = 0*vector(3)
let codes  = vector(3)
let codes[0] = 0
let codes[1] = 64
let codes[2] = 127
let failed = 0

* A failed measure keeps its old value, so each one starts from a sentinel.
let ii = 0
while ii < 3
  let cc = codes[ii]
  alterparam code = $&cc
  reset
  let r1 = -1
  let f1 = -1
  let r2 = -1
  run
  meas tran r1 when v(yp)=v(yn) rise=1 td=0.45n
  meas tran f1 when v(yp)=v(yn) fall=1 td=$&r1
  meas tran r2 when v(yp)=v(yn) rise=2 td=0.45n
  if (r1 < 0) | (f1 < 0) | (r2 < 0)
    let failed[0] = failed + 1
  end
  let eo[ii] = 2*(f1-r1) - (r2-r1)
  destroy all
  let ii = ii + 1
end

* ----------------------------------------------------------------------------
* Figures (ps)
* ----------------------------------------------------------------------------
let rneg = 1e12*(eo[1] - eo[0])
let rpos = 1e12*(eo[2] - eo[1])
let mid  = 1e12*eo[1]
echo "dcc_range_neg_ps = $&rneg"
echo "dcc_range_pos_ps = $&rpos"
echo "dcc_eo_code64_ps = $&mid"
echo "dcc_failed_measures = $&failed"
if failed > 0
  quit 1
end
.endc

.end
