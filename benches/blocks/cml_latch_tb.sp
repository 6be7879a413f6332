cml_latch unit testbench
* ============================================================================
* cml_latch_tb.sp
* Delay, swing, current, VCE and toggle of cml_latch
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvcc      vcc       0  {vcc}
vvdd      vdd       0  {vdd}
vcc_1ma   vcc_1ma   0  {vcc}
vcc_1p5ma vcc_1p5ma 0  {vcc}
vcc_2p3ma vcc_2p3ma 0  {vcc}
iref      0 iref       100u
xbias     iref nbias vdd 0  bias

* ----------------------------------------------------------------------------
* Stimulus through 50 ohm, 20 ps edges, clocks at the levels of a
* cml_clkdrv net (0.65 V below vcc, 0.3 V swing)
* ----------------------------------------------------------------------------
.param vhi  = {vcc}
.param vlo  = {vcc-0.25}
.param ckhi = {vcc-0.65}
.param cklo = {vcc-0.95}

.subckt drive in out
rs in out 50
.ends drive

* 2.5 GHz clock, transparent from 110 ps every 400 ps
vckp  sckp 0  pulse({cklo} {ckhi} 100p 20p 20p 180p 400p)
vckn  sckn 0  pulse({ckhi} {cklo} 100p 20p 20p 180p 400p)

* Data crosses at 1200 ps (hold), 1400 ps and 1800 ps (transparent) and
* 2000 ps (hold), so the clock edges at 1310 ps and 2110 ps give clock-to-q.
* The edges at 910 ps and 1110 ps find q low on both sides and give the
* edge margin, the smallest differential output left at a clock edge.
vdp   sdp 0  pwl(0 {vlo} 1190p {vlo} 1210p {vhi} 1390p {vhi} 1410p {vlo}
+               1790p {vlo} 1810p {vhi} 1990p {vhi} 2010p {vlo})
vdn   sdn 0  pwl(0 {vhi} 1190p {vhi} 1210p {vlo} 1390p {vlo} 1410p {vhi}
+               1790p {vhi} 1810p {vlo} 1990p {vlo} 2010p {vhi})

* toggle clocks
vt5p  st5p 0  pulse({cklo} {ckhi} 90p 20p 20p 80p 200p)
vt5n  st5n 0  pulse({ckhi} {cklo} 90p 20p 20p 80p 200p)
vt2p  st2p 0  pulse({cklo} {ckhi} 190p 20p 20p 180p 400p)
vt2n  st2n 0  pulse({ckhi} {cklo} 190p 20p 20p 180p 400p)

* ----------------------------------------------------------------------------
* Delay at 1, 1.5 and 2.3 mA, each loaded by a copy of itself
* ----------------------------------------------------------------------------
xdp_1ma   sdp  dp_1ma   drive
xdn_1ma   sdn  dn_1ma   drive
xckp_1ma  sckp ckp_1ma  drive
xckn_1ma  sckn ckn_1ma  drive
xa_1ma    dp_1ma dn_1ma ckp_1ma ckn_1ma qp_1ma qn_1ma vcc_1ma 0 nbias  cml_latch itail=1m nx=1
xl_1ma    qp_1ma qn_1ma ckp_1ma ckn_1ma lp_1ma ln_1ma vcc 0 nbias      cml_latch itail=1m nx=1

xdp_1p5ma  sdp  dp_1p5ma  drive
xdn_1p5ma  sdn  dn_1p5ma  drive
xckp_1p5ma sckp ckp_1p5ma drive
xckn_1p5ma sckn ckn_1p5ma drive
xa_1p5ma   dp_1p5ma dn_1p5ma ckp_1p5ma ckn_1p5ma qp_1p5ma qn_1p5ma vcc_1p5ma 0 nbias  cml_latch itail=1.5m nx=2
xl_1p5ma   qp_1p5ma qn_1p5ma ckp_1p5ma ckn_1p5ma lp_1p5ma ln_1p5ma vcc 0 nbias        cml_latch itail=1.5m nx=2

xdp_2p3ma   sdp  dp_2p3ma   drive
xdn_2p3ma   sdn  dn_2p3ma   drive
xckp_2p3ma  sckp ckp_2p3ma  drive
xckn_2p3ma  sckn ckn_2p3ma  drive
xa_2p3ma    dp_2p3ma dn_2p3ma ckp_2p3ma ckn_2p3ma qp_2p3ma qn_2p3ma vcc_2p3ma 0 nbias  cml_latch itail=2.3m nx=2
xl_2p3ma    qp_2p3ma qn_2p3ma ckp_2p3ma ckn_2p3ma lp_2p3ma ln_2p3ma vcc 0 nbias        cml_latch itail=2.3m nx=2

* ----------------------------------------------------------------------------
* Toggle dividers, 5 GHz at 2.3 mA and 2.5 GHz at 1 mA, fanout of two
* ----------------------------------------------------------------------------
xt5p  st5p t5p drive
xt5n  st5n t5n drive
xm5   s5n s5p t5p t5n m5p m5n vcc 0 nbias  cml_latch itail=2.3m nx=2
xs5   m5p m5n t5n t5p s5p s5n vcc 0 nbias  cml_latch itail=2.3m nx=2
xfm5  m5p m5n t5p t5n f5p f5n vcc 0 nbias  cml_latch itail=2.3m nx=2
xfs5  s5p s5n t5n t5p g5p g5n vcc 0 nbias  cml_latch itail=2.3m nx=2

xt2p  st2p t2p drive
xt2n  st2n t2n drive
xm2   s2n s2p t2p t2n m2p m2n vcc 0 nbias  cml_latch itail=1m nx=1
xs2   m2p m2n t2n t2p s2p s2n vcc 0 nbias  cml_latch itail=1m nx=1
xfm2  m2p m2n t2p t2n f2p f2n vcc 0 nbias  cml_latch itail=1m nx=1
xfs2  s2p s2n t2n t2p g2p g2n vcc 0 nbias  cml_latch itail=1m nx=1

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
* instances with their output and supply nets, for the VCE scan
set latches = ( xa_1ma    xl_1ma xa_1p5ma  xl_1p5ma xa_2p3ma  xl_2p3ma xm5 xs5 xfm5 xfs5 xm2 xs2 xfm2 xfs2 )
set qps     = ( qp_1ma    lp_1ma qp_1p5ma  lp_1p5ma qp_2p3ma  lp_2p3ma m5p s5p f5p  g5p  m2p s2p f2p  g2p  )
set qns     = ( qn_1ma    ln_1ma qn_1p5ma  ln_1p5ma qn_2p3ma  ln_2p3ma m5n s5n f5n  g5n  m2n s2n f2n  g2n  )
set vccs    = ( vcc_1ma   vcc    vcc_1p5ma vcc      vcc_2p3ma vcc    vcc vcc vcc  vcc  vcc vcc vcc  vcc  )

save all
foreach x xa_1ma xa_1p5ma xa_2p3ma xm5 xm2
  save @n.{$x}.xmt.nsg13_lv_nmos[vds] @n.{$x}.xmt.nsg13_lv_nmos[vdss]
end

tran 0.5p 6n
set fails = 0

* delays between differential crossings at the pins
foreach lab 1ma 1p5ma 2p3ma
  let ck = v(ckp_{$lab})-v(ckn_{$lab})
  let d = v(dp_{$lab})-v(dn_{$lab})
  let q = v(qp_{$lab})-v(qn_{$lab})
  let ckq_r = -1
  let ckq_f = -1
  let dq_r = -1
  let dq_f = -1
  let qmax = -1
  let qmin = -1
  let isup = 1
  meas tran ckq_r trig ck val=0 rise=1 td=1.25n targ q val=0 rise=1 td=1.25n
  meas tran ckq_f trig ck val=0 rise=1 td=2.05n targ q val=0 fall=1 td=2.05n
  meas tran dq_f trig d val=0 fall=1 td=1.35n targ q val=0 fall=1 td=1.35n
  meas tran dq_r trig d val=0 rise=1 td=1.75n targ q val=0 rise=1 td=1.75n
  meas tran qmax find v(qp_{$lab}) at=1.39n
  meas tran qmin find v(qp_{$lab}) at=1.79n
  meas tran isup avg i(vcc_{$lab}) from=0.8n to=2.4n
  let qedge = 10
  meas tran qedge max q from=0.89n to=1.18n
  if ckq_r < 0 | ckq_f < 0 | dq_r < 0 | dq_f < 0 | qmin < 0 | isup > 0 | qedge > 5
    set fails = 1
  end
  let ckq = 1e12*(ckq_r+ckq_f)/2
  let dq = 1e12*(dq_r+dq_f)/2
  let sw = qmax-qmin
  let isup = -1e3*isup
  let edge = -qedge
  echo latch_ck_to_q_{$lab}_ps = $&ckq
  echo latch_d_to_q_{$lab}_ps = $&dq
  echo latch_swing_{$lab}_v = $&sw
  echo latch_supply_{$lab}_ma = $&isup
  echo latch_edge_margin_{$lab}_v = $&edge
end

* toggle dividers: each output crossing one clock period after the last
foreach t 5 2
  let s = v(s{$t}p)-v(s{$t}n)
  if $t = 5
    let period = 200p
    let ncross = 24
  else
    let period = 400p
    let ncross = 12
  end
  let errors = 0
  let last = -1
  let k = 1
  while k <= ncross
    let tk = -1
    meas tran tk when s=0 cross=$&k td=1n
    if tk < 0
      let errors = errors+1
    else
      if last > 0
        if abs(tk-last-period) > 0.25*period
          let errors = errors+1
        end
      end
    end
    let last = tk
    let k = k+1
  end
  let smax = -1
  let smin = -1
  meas tran smax max v(s{$t}p) from=1n to=5.8n
  meas tran smin min v(s{$t}p) from=1n to=5.8n
  let sw = smax-smin
  echo latch_toggle_{$t}g_errors = $&errors
  echo latch_toggle_{$t}g_swing_v = $&sw
  if errors > 0 | sw < 0.2
    set fails = 1
  end
end

* HBT VCE over the run, terminal voltages
let vcemin = 10
let vcemax = -10
let n = 1
while n <= 14
  set x = $latches[$&n]
  set qp = $qps[$&n]
  set qn = $qns[$&n]
  set vc = $vccs[$&n]
  let ed = v({$x}.ed)
  let eh = v({$x}.eh)
  let et = v({$x}.et)
  foreach dev 1 2 3 4 5 6
    let vce = -100
    if $dev = 1
      let vce = v($qn)-ed
    end
    if $dev = 2
      let vce = v($qp)-ed
    end
    if $dev = 3
      let vce = v($qn)-eh
    end
    if $dev = 4
      let vce = v($qp)-eh
    end
    if $dev = 5
      let vce = ed-et
    end
    if $dev = 6
      let vce = eh-et
    end
    if vecmin(vce) < vcemin
      let vcemin = vecmin(vce)
    end
    if vecmax(vce) > vcemax
      let vcemax = vecmax(vce)
    end
  end
  let n = n+1
end
* tail mirror VDS above VDSsat, and its largest VDS
let vdsmargin = 10
let vdsmax = -10
foreach x xa_1ma xa_1p5ma xa_2p3ma xm5 xm2
  let margin = vecmin(@n.{$x}.xmt.nsg13_lv_nmos[vds] - @n.{$x}.xmt.nsg13_lv_nmos[vdss])
  if margin < vdsmargin
    let vdsmargin = margin
  end
  let top = vecmax(@n.{$x}.xmt.nsg13_lv_nmos[vds])
  if top > vdsmax
    let vdsmax = top
  end
end
echo latch_tail_vds_margin_min_v = $&vdsmargin
echo latch_tail_vds_max_v = $&vdsmax
if vdsmargin < 0 | vdsmax < 0
  set fails = 1
end

if vcemin < -50 | vcemax < 0
  set fails = 1
end
echo latch_vce_min_v = $&vcemin
echo latch_vce_max_v = $&vcemax

if $fails = 1
  echo latch_bench_failed = 1
  quit 1
end
.endc
.end
