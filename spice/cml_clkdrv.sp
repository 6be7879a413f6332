* ============================================================================
* cml_clkdrv.sp
* CML clock net driver with level shift
* ============================================================================

* Every latch and mux takes its clock or select about 0.65 V below vcc, so
* that its lower pair keeps VCE of about 0.65 V under the data pair. The
* shift is made once per net here, by a common rppd above the loads that
* carries the whole tail. The input followers keep this pair out of
* saturation, because its collectors sit a shift lower than those of the
* stage that drives it.
.subckt cml_clkdrv inp inn outp outn vcc gnd nbias itail=4m swing=0.3 nx=3 ifollow=1m shift=0.65

.param units  = {max(1, floor(itail/115u + 0.5))}
.param funits = {max(1, floor(ifollow/115u + 0.5))}
.param rload  = {0.95*swing/(units*115u)}
.param wload  = {max(1u, itail*1u/1m)}
.param lload  = {(rload - 70e-6/wload)*(wload + 6n)/260}
.param rshift = {shift/(units*115u)}
.param wshift = {max(2u, itail*2u/1m)}
.param lshift = {(rshift - 70e-6/wshift)*(wshift + 6n)/260}
.param wdrop  = {max(1u, ifollow*1u/1m)}
.param ldrop  = {(0.65/(funits*115u) - 70e-6/wdrop)*(wdrop + 6n)/260}

* input followers
xqfp vcc inp fp gnd  npn13G2 Nx=1                 $ smallest device, 1 mA at VCE = VBE near 0.9 V
xqfn vcc inn fn gnd  npn13G2 Nx=1
xrdp fp  sp gnd  rppd w={wdrop} l={ldrop}         $ 0.65 V drop holds the sink's VDS under 1.2 V
xrdn fn  sn gnd  rppd w={wdrop} l={ldrop}
xmfp sp nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={funits}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror units, 119 uA each near 0.82 V VDS (lv_mirror.txt, typical)
xmfn sn nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={funits}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u

* level shift and loads
xrsh vcc top gnd  rppd w={wshift} l={lshift}      $ shift at the whole tail, sets the net's high level
xrlp top outp gnd  rppd w={wload} l={lload}       $ swing / tail, 5 % down to center the swing seen on its net (headroom bench, typical)
xrln top outn gnd  rppd w={wload} l={lload}

* pair and tail
xq1  outn fp ep gnd  npn13G2 Nx={nx}              $ 1.5 to 1.6 mA an emitter; VCE 0.61 V or more at slow, under the 1.70 mA peak there,
*                                                   and 0.50 V on the 2.5 GHz net at ffmos_wcs_high_hot, where 1.63 mA passes its 1.54 mA (npn13g2_peak.txt)
xq2  outp fn ep gnd  npn13G2 Nx={nx}
xmt  ep nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={units}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror units, 115 uA each near 0.7 V VDS (lv_mirror.txt, typical)

* wire estimates
cwfp fp   gnd  3f                                 $ wire estimate
cwfn fn   gnd  3f                                 $ wire estimate
cwtp top  gnd  5f                                 $ wire estimate
cwep ep   gnd  2f                                 $ wire estimate

.ends cml_clkdrv
