cml_clkbuf unit testbench
* ============================================================================
* cml_clkbuf_tb.sp
* Delay, swing, current and VCE of cml_clkbuf at 5 GHz
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvcc         vcc         0  {vcc}
vvdd         vdd         0  {vdd}
vcc_i2ma_s0v3  vcc_i2ma_s0v3 0  {vcc}
vcc_i4ma_s0v3  vcc_i4ma_s0v3 0  {vcc}
vcc_i8ma_s0v3  vcc_i8ma_s0v3 0  {vcc}
vcc_i1ma_s0v3  vcc_i1ma_s0v3 0  {vcc}
vcc_i1ma_s0v4  vcc_i1ma_s0v4 0  {vcc}
vcc_i0ma5_s0v35 vcc_i0ma5_s0v35 0 {vcc}
iref         0 iref         100u
xbias        iref nbias vdd 0  bias

* ----------------------------------------------------------------------------
* 5 GHz bench clock, 0.4 V swing through 50 ohm, 20 ps edges
* ----------------------------------------------------------------------------
.param ckhi = {vcc}
.param cklo = {vcc-0.4}

.subckt drive in out
rs in out 50
.ends drive

vckp  sckp 0  pulse({cklo} {ckhi} 90p 20p 20p 80p 200p)
vckn  sckn 0  pulse({ckhi} {cklo} 90p 20p 20p 80p 200p)

* ----------------------------------------------------------------------------
* Receiver copy, buffer under test and load copy for each setting
* ----------------------------------------------------------------------------
.subckt chain sckp sckp2 ip in op on vccdut vcc nbias itail=2m swing=0.3
xrp  sckp ckp drive
xrn  sckp2 ckn drive
xrx  ckp ckn ip in vcc 0 nbias        cml_clkbuf itail={itail} swing={swing}
xdut ip in op on vccdut 0 nbias       cml_clkbuf itail={itail} swing={swing}
xld  op on lp ln vcc 0 nbias          cml_clkbuf itail={itail} swing={swing}
.ends chain

xc_i2ma_s0v3  sckp sckn i_i2ma_s0v3p  i_i2ma_s0v3n  o_i2ma_s0v3p  o_i2ma_s0v3n  vcc_i2ma_s0v3  vcc nbias  chain itail=2m   swing=0.3
xc_i4ma_s0v3  sckp sckn i_i4ma_s0v3p  i_i4ma_s0v3n  o_i4ma_s0v3p  o_i4ma_s0v3n  vcc_i4ma_s0v3  vcc nbias  chain itail=4m   swing=0.3
xc_i8ma_s0v3  sckp sckn i_i8ma_s0v3p  i_i8ma_s0v3n  o_i8ma_s0v3p  o_i8ma_s0v3n  vcc_i8ma_s0v3  vcc nbias  chain itail=8m   swing=0.3
xc_i1ma_s0v3  sckp sckn i_i1ma_s0v3p  i_i1ma_s0v3n  o_i1ma_s0v3p  o_i1ma_s0v3n  vcc_i1ma_s0v3  vcc nbias  chain itail=1m   swing=0.3
xc_i1ma_s0v4  sckp sckn i_i1ma_s0v4p  i_i1ma_s0v4n  o_i1ma_s0v4p  o_i1ma_s0v4n  vcc_i1ma_s0v4  vcc nbias  chain itail=1m   swing=0.4
xc_i0ma5_s0v35 sckp sckn i_i0ma5_s0v35p i_i0ma5_s0v35n o_i0ma5_s0v35p o_i0ma5_s0v35n vcc_i0ma5_s0v35 vcc nbias  chain itail=0.5m swing=0.35

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
set labels = ( i2ma_s0v3 i4ma_s0v3 i8ma_s0v3 i1ma_s0v3 i1ma_s0v4 i0ma5_s0v35 )
set stages = ( xrx xdut xld )
save all
foreach lab $labels
  save @n.xc_{$lab}.xdut.xmt.nsg13_lv_nmos[vds] @n.xc_{$lab}.xdut.xmt.nsg13_lv_nmos[vdss]
end

tran 0.5p 2.4n
set fails = 0

let vcemin = 10
let vcemax = -10
let vdsmargin = 10
foreach lab $labels
  let ck = v(xc_{$lab}.ckp)-v(xc_{$lab}.ckn)
  let i = v(i_{$lab}p)-v(i_{$lab}n)
  let o = v(o_{$lab}p)-v(o_{$lab}n)
  let rx_r = -1
  let rx_f = -1
  let dl_r = -1
  let dl_f = -1
  let ohi = -1
  let olo = -1
  let isup = 1
  meas tran rx_r trig ck val=0 rise=1 td=1.2n targ i val=0 rise=1 td=1.2n
  meas tran rx_f trig ck val=0 fall=1 td=1.2n targ i val=0 fall=1 td=1.2n
  meas tran dl_r trig i val=0 rise=1 td=1.2n targ o val=0 rise=1 td=1.2n
  meas tran dl_f trig i val=0 fall=1 td=1.2n targ o val=0 fall=1 td=1.2n
  meas tran ohi max v(o_{$lab}p) from=1.2n to=2.4n
  meas tran olo min v(o_{$lab}p) from=1.2n to=2.4n
  meas tran isup avg i(vcc_{$lab}) from=1.2n to=2.4n
  if rx_r < 0 | rx_f < 0 | dl_r < 0 | dl_f < 0 | olo < 0 | isup > 0
    set fails = 1
  end
  let rx = 1e12*(rx_r+rx_f)/2
  let dl = 1e12*(dl_r+dl_f)/2
  let sw = ohi-olo
  let isup = -1e3*isup
  echo clkbuf_rx_delay_{$lab}_ps = $&rx
  echo clkbuf_delay_{$lab}_ps = $&dl
  echo clkbuf_swing_{$lab}_v = $&sw
  echo clkbuf_supply_{$lab}_ma = $&isup

* HBT VCE over the run at terminal voltages, mirror VDS above VDSsat
  foreach n 1 2 3
    set st = $stages[$n]
    let colp = -100
    let coln = -100
    if $n = 1
      let colp = v(i_{$lab}p)
      let coln = v(i_{$lab}n)
    end
    if $n = 2
      let colp = v(o_{$lab}p)
      let coln = v(o_{$lab}n)
    end
    if $n = 3
      let colp = v(xc_{$lab}.lp)
      let coln = v(xc_{$lab}.ln)
    end
    let ep = v(xc_{$lab}.{$st}.ep)
    let et = v(xc_{$lab}.{$st}.et)
    let lo = vecmin(colp-ep)
    if vecmin(coln-ep) < lo
      let lo = vecmin(coln-ep)
    end
    if vecmin(ep-et) < lo
      let lo = vecmin(ep-et)
    end
    let hi = vecmax(colp-ep)
    if vecmax(coln-ep) > hi
      let hi = vecmax(coln-ep)
    end
    if vecmax(ep-et) > hi
      let hi = vecmax(ep-et)
    end
    if lo < vcemin
      let vcemin = lo
    end
    if hi > vcemax
      let vcemax = hi
    end
  end
  let margin = vecmin(@n.xc_{$lab}.xdut.xmt.nsg13_lv_nmos[vds] - @n.xc_{$lab}.xdut.xmt.nsg13_lv_nmos[vdss])
  if margin < vdsmargin
    let vdsmargin = margin
  end
end
if vcemin < -50 | vcemax < 0
  set fails = 1
end
echo clkbuf_vce_min_v = $&vcemin
echo clkbuf_vce_max_v = $&vcemax
echo clkbuf_tail_vds_margin_min_v = $&vdsmargin
if vdsmargin < 0
  set fails = 1
end

if $fails = 1
  echo clkbuf_bench_failed = 1
  quit 1
end
.endc
.end
