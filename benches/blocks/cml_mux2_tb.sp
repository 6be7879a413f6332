cml_mux2 unit testbench
* ============================================================================
* cml_mux2_tb.sp
* Delay, swing, current and VCE of cml_mux2
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvcc      vcc       0  {vcc}
vvdd      vdd       0  {vdd}
vcc_1ma   vcc_1ma   0  {vcc}
vcc_1p5ma vcc_1p5ma 0  {vcc}
vcc_4ma   vcc_4ma   0  {vcc}
iref      0 iref       100u
xbias     iref nbias vdd 0  bias

* ----------------------------------------------------------------------------
* Stimulus through 50 ohm, 20 ps edges, selects at the levels of a
* cml_clkdrv net (0.65 V below vcc, 0.3 V swing)
* ----------------------------------------------------------------------------
.param vhi  = {vcc}
.param vlo  = {vcc-0.25}
.param shi  = {vcc-0.65}
.param slo  = {vcc-0.95}

.subckt drive in out
rs in out 50
.ends drive

* 2.5 GHz select, a selected from 110 ps every 400 ps
vsp   ssp 0  pulse({slo} {shi} 100p 20p 20p 180p 400p)
vsn   ssn 0  pulse({shi} {slo} 100p 20p 20p 180p 400p)

* Select edges at 1110 ps and 1310 ps give select-to-y, a falling at 1400 ps
* and b rising at 1600 ps give data-to-y. At the select edge at 1510 ps both
* inputs are low, which gives the edge margin.
vap   sap 0  pwl(0 {vhi} 1390p {vhi} 1410p {vlo})
van   san 0  pwl(0 {vlo} 1390p {vlo} 1410p {vhi})
vbp   sbp 0  pwl(0 {vlo} 1590p {vlo} 1610p {vhi})
vbn   sbn 0  pwl(0 {vhi} 1590p {vhi} 1610p {vlo})

* 5 GHz select for the tap mux. Each input changes in the middle of its
* deselected half-period, a as 1100 and b as 0101 from 1.11 ns, so the
* output carries 1 0 1 1 0 0 0 1 repeated at 10 Gb/s.
vs5p  ss5p 0  pulse({slo} {shi} 100p 20p 20p 80p 200p)
vs5n  ss5n 0  pulse({shi} {slo} 100p 20p 20p 80p 200p)
va5p  sa5p 0  pulse({vlo} {vhi} 250p 20p 20p 380p 800p)
va5n  sa5n 0  pulse({vhi} {vlo} 250p 20p 20p 380p 800p)
vb5p  sb5p 0  pulse({vlo} {vhi} 150p 20p 20p 180p 400p)
vb5n  sb5n 0  pulse({vhi} {vlo} 150p 20p 20p 180p 400p)

* ----------------------------------------------------------------------------
* Delay at 1, 1.5 and 4 mA, each loaded by the block that follows it
* ----------------------------------------------------------------------------
xap_1ma  sap ap_1ma drive
xan_1ma  san an_1ma drive
xbp_1ma  sbp bp_1ma drive
xbn_1ma  sbn bn_1ma drive
xsp_1ma  ssp sp_1ma drive
xsn_1ma  ssn sn_1ma drive
xa_1ma   ap_1ma an_1ma bp_1ma bn_1ma sp_1ma sn_1ma yp_1ma yn_1ma vcc_1ma 0 nbias  cml_mux2 itail=1m nx=1
xl_1ma   yp_1ma yn_1ma sp_1ma sn_1ma lp_1ma ln_1ma vcc 0 nbias                   cml_latch itail=1.5m nx=2

xap_1p5ma  sap ap_1p5ma drive
xan_1p5ma  san an_1p5ma drive
xbp_1p5ma  sbp bp_1p5ma drive
xbn_1p5ma  sbn bn_1p5ma drive
xsp_1p5ma  ssp sp_1p5ma drive
xsn_1p5ma  ssn sn_1p5ma drive
xa_1p5ma   ap_1p5ma an_1p5ma bp_1p5ma bn_1p5ma sp_1p5ma sn_1p5ma yp_1p5ma yn_1p5ma vcc_1p5ma 0 nbias  cml_mux2 itail=1.5m nx=2
xl_1p5ma   yp_1p5ma yn_1p5ma sp_1p5ma sn_1p5ma lp_1p5ma ln_1p5ma vcc 0 nbias                       cml_latch itail=2.3m nx=2

* predriver input, about 30 fF a side
xap_4ma  sap ap_4ma drive
xan_4ma  san an_4ma drive
xbp_4ma  sbp bp_4ma drive
xbn_4ma  sbn bn_4ma drive
xsp_4ma  ssp sp_4ma drive
xsn_4ma  ssn sn_4ma drive
xa_4ma   ap_4ma an_4ma bp_4ma bn_4ma sp_4ma sn_4ma yp_4ma yn_4ma vcc_4ma 0 nbias  cml_mux2 itail=4m nx=3
cwlp_4ma yp_4ma 0  30f                            $ wire and predriver input estimate
cwln_4ma yn_4ma 0  30f                            $ wire and predriver input estimate

* ----------------------------------------------------------------------------
* Tap mux at 5 GHz select, 10 Gb/s out
* ----------------------------------------------------------------------------
xa5p  sa5p a5p drive
xa5n  sa5n a5n drive
xb5p  sb5p b5p drive
xb5n  sb5n b5n drive
xs5p  ss5p s5p drive
xs5n  ss5n s5n drive
xt5   a5p a5n b5p b5n s5p s5n y5p y5n vcc 0 nbias  cml_mux2 itail=4m nx=3
cwlp5 y5p 0  30f                                  $ wire and predriver input estimate
cwln5 y5n 0  30f                                  $ wire and predriver input estimate

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
* instances with their output and supply nets, for the VCE scan
set muxes = ( xa_1ma  xa_1p5ma  xa_4ma  xt5 )
set yps   = ( yp_1ma  yp_1p5ma  yp_4ma  y5p )
set yns   = ( yn_1ma  yn_1p5ma  yn_4ma  y5n )
set vccs  = ( vcc_1ma vcc_1p5ma vcc_4ma vcc )
set latches = ( xl_1ma  xl_1p5ma )
set qps     = ( lp_1ma  lp_1p5ma )
set qns     = ( ln_1ma  ln_1p5ma )

save all
foreach x xa_1ma xa_1p5ma xa_4ma xt5
  save @n.{$x}.xmt.nsg13_lv_nmos[vds] @n.{$x}.xmt.nsg13_lv_nmos[vdss]
end

tran 0.5p 4.8n
set fails = 0

* delays between differential crossings at the pins
foreach lab 1ma 1p5ma 4ma
  let s = v(sp_{$lab})-v(sn_{$lab})
  let a = v(ap_{$lab})-v(an_{$lab})
  let b = v(bp_{$lab})-v(bn_{$lab})
  let y = v(yp_{$lab})-v(yn_{$lab})
  let sy_f = -1
  let sy_r = -1
  let ay_f = -1
  let by_r = -1
  let yhi = -1
  let ylo = -1
  let isup = 1
  meas tran sy_f trig s val=0 fall=1 td=1.05n targ y val=0 fall=1 td=1.05n
  meas tran sy_r trig s val=0 rise=1 td=1.25n targ y val=0 rise=1 td=1.25n
  meas tran ay_f trig a val=0 fall=1 td=1.35n targ y val=0 fall=1 td=1.35n
  meas tran by_r trig b val=0 rise=1 td=1.55n targ y val=0 rise=1 td=1.55n
  meas tran yhi find v(yp_{$lab}) at=1.39n
  meas tran ylo find v(yp_{$lab}) at=1.29n
  meas tran isup avg i(vcc_{$lab}) from=0.8n to=2.4n
  let yedge = 10
  meas tran yedge max y from=1.45n to=1.58n
  if sy_f < 0 | sy_r < 0 | ay_f < 0 | by_r < 0 | ylo < 0 | isup > 0 | yedge > 5
    set fails = 1
  end
  let sy = 1e12*(sy_r+sy_f)/2
  let dy = 1e12*(ay_f+by_r)/2
  let sw = yhi-ylo
  let isup = -1e3*isup
  let edge = -yedge
  echo mux_sel_to_y_{$lab}_ps = $&sy
  echo mux_data_to_y_{$lab}_ps = $&dy
  echo mux_swing_{$lab}_v = $&sw
  echo mux_supply_{$lab}_ma = $&isup
  echo mux_edge_margin_{$lab}_v = $&edge
end

* tap mux bits, sampled 60 ps into each 100 ps bit
let y5 = v(y5p)-v(y5n)
let errors = 0
let eye = 10
let k = 0
while k < 24
  let tmid = 1.17n+k*100p
  let ybit = -10
  meas tran ybit find y5 at=$&tmid
  let phase = k-8*floor(k/8)
  let want = 1
  if phase = 1 | phase = 4 | phase = 5 | phase = 6
    let want = -1
  end
  if ybit*want < 0.1
    let errors = errors+1
  end
  if ybit*want < eye
    let eye = ybit*want
  end
  let k = k+1
end
echo mux_tap_10g_errors = $&errors
echo mux_tap_10g_mid_bit_min_v = $&eye
if errors > 0
  set fails = 1
end

* HBT VCE over the run, terminal voltages
let vcemin = 10
let vcemax = -10
let n = 1
while n <= 4
  set x = $muxes[$&n]
  set yp = $yps[$&n]
  set yn = $yns[$&n]
  set vc = $vccs[$&n]
  let ea = v({$x}.ea)
  let eb = v({$x}.eb)
  let et = v({$x}.et)
  foreach dev 1 2 3 4 5 6
    let vce = -100
    if $dev = 1
      let vce = v($yn)-ea
    end
    if $dev = 2
      let vce = v($yp)-ea
    end
    if $dev = 3
      let vce = v($yn)-eb
    end
    if $dev = 4
      let vce = v($yp)-eb
    end
    if $dev = 5
      let vce = ea-et
    end
    if $dev = 6
      let vce = eb-et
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
foreach x xa_1ma xa_1p5ma xa_4ma xt5
  let margin = vecmin(@n.{$x}.xmt.nsg13_lv_nmos[vds] - @n.{$x}.xmt.nsg13_lv_nmos[vdss])
  if margin < vdsmargin
    let vdsmargin = margin
  end
  let top = vecmax(@n.{$x}.xmt.nsg13_lv_nmos[vds])
  if top > vdsmax
    let vdsmax = top
  end
end
echo mux_tail_vds_margin_min_v = $&vdsmargin
echo mux_tail_vds_max_v = $&vdsmax
if vdsmargin < 0 | vdsmax < 0
  set fails = 1
end

if vcemin < -50 | vcemax < 0
  set fails = 1
end
echo mux_vce_min_v = $&vcemin
echo mux_vce_max_v = $&vcemax

if $fails = 1
  echo mux_bench_failed = 1
  quit 1
end
.endc
.end
