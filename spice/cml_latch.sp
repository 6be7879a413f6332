* ============================================================================
* cml_latch.sp
* HBT CML latch with clock level-shift followers
* ============================================================================

.subckt cml_latch dp dn ckp ckn qp qn vcc gnd nbias itail=1m

.param rload  = {0.3/itail}
.param lload  = {(rload-6)*1.01u/7}
.param ifol   = {itail/5}
.param lshift = {(0.55/ifol-45)*1u/260}
.param ldegen = {(0.15/itail-4.5)*2.01u/7}

* loads
xrlp vcc qp gnd  rsil w=1u l={lload}              $ 0.3 V / itail
xrln vcc qn gnd  rsil w=1u l={lload}

* data pair
xq1  qn dp ed gnd  npn13G2 Nx=1                   $ Nx=1: 367, 397 and 396 GHz at 1, 1.5 and 3 mA, peak 407 GHz at 2.3 mA (npn13g2_ft.txt, npn13g2_peak.txt)
xq2  qp dn ed gnd  npn13G2 Nx=1

* hold pair
xq3  qn qp eh gnd  npn13G2 Nx=1                   $ as the data pair
xq4  qp qn eh gnd  npn13G2 Nx=1

* clock pair
xq5  ed cks et gnd  npn13G2 Nx=1                  $ full itail, as the data pair
xq6  eh ckr et gnd  npn13G2 Nx=1

* Idle pair bleed. The unselected pair's emitter floats up toward its bases,
* which takes its low-side VCE under 0.4 V and makes the clock pair discharge
* it at the next edge; about 90 uA holds it near its active level.
xrbd ed et gnd  rhigh w=0.5u l=3u                 $ 9 kohm, 90 uA at 0.85 V
xrbh eh et gnd  rhigh w=0.5u l=3u

* clock followers
xq7  vcc ckp cks gnd  npn13G2 Nx=1                $ smallest device, 181 to 322 GHz at itail/5 (npn13g2_ft.txt)
xq8  vcc ckn ckr gnd  npn13G2 Nx=1
xrsp cks fsp gnd  rppd w=1u l={lshift}            $ drops 0.55 V to hold the sink's VDS under 1.2 V
xrsn ckr fsn gnd  rppd w=1u l={lshift}
xmfp fsp nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={ifol/100u}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror unit, itail/5 per follower, VDSsat 0.186 V (lv_gmid.txt)
xmfn fsn nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={ifol/100u}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u

* Tail. The degeneration resistor keeps the mirror's drain capacitance off
* the clock pair's emitters, which dip by half the clock swing at each edge.
xrt  et etn gnd  rsil w=2u l={ldegen}             $ 0.15 V at itail
xmt  etn nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={itail/100u}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror unit, itail, VDSsat 0.186 V (lv_gmid.txt)

* wire estimates
cwqp qp  gnd  3f                                  $ wire estimate, output
cwqn qn  gnd  3f                                  $ wire estimate, output
cwed ed  gnd  1f                                  $ wire estimate
cweh eh  gnd  1f                                  $ wire estimate
cwet et  gnd  1f                                  $ wire estimate
cwen etn gnd  2f                                  $ wire estimate
cwcs cks gnd  2f                                  $ wire estimate
cwcr ckr gnd  2f                                  $ wire estimate

.ends cml_latch
