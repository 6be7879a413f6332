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
vcc_rx5      vcc_rx5      0  {vcc}
vcc_rx2      vcc_rx2      0  {vcc}
vcc_delay    vcc_delay    0  {vcc}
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
.subckt chain sckp sckp2 ip in op on vccdut vcc nbias itail=2m nx=1 cside=0
xrp  sckp ckp drive
xrn  sckp2 ckn drive
xrx  ckp ckn ip in vcc 0 nbias        cml_clkbuf itail={itail} swing=0.25 nx={nx} cside={cside}
xdut ip in op on vccdut 0 nbias       cml_clkbuf itail={itail} swing=0.25 nx={nx} cside={cside}
xld  op on lp ln vcc 0 nbias          cml_clkbuf itail={itail} swing=0.25 nx={nx} cside={cside}
.ends chain

* the receiver of ck5g, the 2.5 GHz delay buffers and the chain delay buffers
xc_rx5   sckp sckn i_rx5p   i_rx5n   o_rx5p   o_rx5n   vcc_rx5   vcc nbias  chain itail=2m   nx=2 cside=0
xc_rx2   sckp sckn i_rx2p   i_rx2n   o_rx2p   o_rx2n   vcc_rx2   vcc nbias  chain itail=1m   nx=1 cside=7u
xc_delay sckp sckn i_delayp i_delayn o_delayp o_delayn vcc_delay vcc nbias  chain itail=1.7m nx=2 cside=7.5u

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
set labels = ( rx5 rx2 delay )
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
    let lo = vecmin(colp-ep)
    if vecmin(coln-ep) < lo
      let lo = vecmin(coln-ep)
    end
    let hi = vecmax(colp-ep)
    if vecmax(coln-ep) > hi
      let hi = vecmax(coln-ep)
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
