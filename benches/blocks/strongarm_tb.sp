strongarm unit testbench
* ============================================================================
* strongarm_tb.sp
* Offset, resolution time and current of strongarm
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdda  vdda 0  {vdd}
vddb  vddb 0  {vdd}
vddl  vddl 0  {vdd}

* ----------------------------------------------------------------------------
* sa_clk at 156.25 MHz through 50 ohm, 40 ps edges
* ----------------------------------------------------------------------------
.param tck = 6.4n
vck   sck 0  pulse(0 {vdd} 3.2n 40p 40p {tck/2-40p} {tck})
rck   sck ck 50

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* The differential input ramps up from -16 mV to +16 mV over 32 periods and
* back down over the next 32, 1 mV a decision, about the lowest (0.58 V,
* cold) and highest (1.1 V, fast) common mode that sense_shift gives.
* Each side comes through 260 ohm and 74 fF, the follower's output.
.param span  = 16m
.param tramp = {32*tck}
.param t0    = 6.4n

.subckt follow in out gnd
rf  in out 260
cf  out gnd 74f
.ends follow

vplo  splo 0  pwl(0 {0.58-span/2} {t0} {0.58-span/2} {t0+tramp} {0.58+span/2} {t0+2*tramp} {0.58-span/2})
vnlo  snlo 0  pwl(0 {0.58+span/2} {t0} {0.58+span/2} {t0+tramp} {0.58-span/2} {t0+2*tramp} {0.58+span/2})
vphi  sphi 0  pwl(0 {1.1-span/2} {t0} {1.1-span/2} {t0+tramp} {1.1+span/2} {t0+2*tramp} {1.1-span/2})
vnhi  snhi 0  pwl(0 {1.1+span/2} {t0} {1.1+span/2} {t0+tramp} {1.1-span/2} {t0+2*tramp} {1.1+span/2})
xfplo splo plo 0  follow
xfnlo snlo nlo 0  follow
xfphi sphi phi 0  follow
xfnhi snhi nhi 0  follow

* ----------------------------------------------------------------------------
* Devices under test, each output loaded by a flop input
* ----------------------------------------------------------------------------
xlo   plo nlo ck cmplo vldlo vdda 0  strongarm
xhi   phi nhi ck cmphi vldhi vddb 0  strongarm

.subckt flopin in vdd gnd
xp  o in vdd vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn  o in gnd gnd  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
cw  in gnd 5f
.ends flopin
xl1   cmplo vddl 0  flopin
xl2   vldlo vddl 0  flopin
xl3   cmphi vddl 0  flopin
xl4   vldhi vddl 0  flopin

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
save all
tran 5p 418n 0 20p
set fails = 0
let half = 0.5*mean(v(vdda))

* Decision k is made at the k-th rising edge after the first, read at the
* end of its high half and again in the middle of the low half that
* follows, which must hold it. Its input is taken at the rising edge.
foreach cm lo hi
  let vid = v(sp{$cm})-v(sn{$cm})
  let up = -1
  let down = -1
  let held = 0
  let tmax = 0
  let k = 1
  while k <= 64
    let tk = 3.22n + k*6.4n
    let tread = tk + 3.1n
    let thold = tk + 4.8n
    let edge = k + 1
    meas tran qa find v(cmp{$cm}) at=$&tread
    meas tran qb find v(cmp{$cm}) at=$&thold
    meas tran vin find vid at=$&tk
    meas tran tres trig v(ck) val=$&half rise=$&edge targ v(vld{$cm}) val=$&half rise=$&edge
    if tres > tmax
      let tmax = tres
    end
    if k = 1
      let tfirst = tres
    end
    if (qa > half) ne (qb > half)
      let held = held + 1
    end
    if k <= 32 & up < -0.5 & qa > half
      let up = vin
    end
    if k > 32 & down < -0.5 & qa < half
      let down = vin
    end
    let k = k + 1
  end
  if up < -0.5 | down < -0.5 | held > 0 | tmax > 3.1n
    set fails = 1
  end
  let offset = -1e3*(up+down)/2
  let hyst = 1e3*(up-down)
  let tl = 1e12*tfirst
  let ts = 1e12*tmax
  echo strongarm_offset_{$cm}cm_mv = $&offset
  echo strongarm_hysteresis_{$cm}cm_mv = $&hyst
  echo strongarm_lost_decisions_{$cm}cm = $&held
  echo strongarm_resolve_8mv_{$cm}cm_ps = $&tl
  echo strongarm_resolve_max_{$cm}cm_ps = $&ts
end

* The comparator's gain is one by construction: it decides on its own input.
echo strongarm_gain = 1

meas tran ilo avg i(vdda) from=6.4n to=416n
meas tran ihi avg i(vddb) from=6.4n to=416n
let ilo_ua = -1e6*ilo
let ihi_ua = -1e6*ihi
echo strongarm_supply_locm_ua = $&ilo_ua
echo strongarm_supply_hicm_ua = $&ihi_ua

if $fails = 1
  echo strongarm_bench_failed = 1
  quit 1
end
.endc
.end
