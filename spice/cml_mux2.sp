* ============================================================================
* cml_mux2.sp
* HBT CML 2:1 selector with select level-shift followers
* ============================================================================

.subckt cml_mux2 ap an bp bn selp seln yp yn vcc gnd nbias itail=1m

.param nx     = {max(1, floor(itail/2.5m+0.5))}
.param rload  = {0.3/(itail-45u)}
.param lload  = {(rload-6)*1.01u/7}
.param ifol   = {itail/5}
.param lshift = {(0.55/ifol-45)*1u/260}
.param ldegen = {(0.15/itail-4.5)*2.01u/7}

* loads
* Half the idle pair's bleed current reaches each load. RL is sized for the
* tail less half the bleed, so the swing is near 0.3 V with the idle VCE above 0.4 V.
xrlp vcc yp gnd  rsil w=1u l={lload}              $ 0.3 V / (itail - 45 uA)
xrln vcc yn gnd  rsil w=1u l={lload}

* a pair
xq1  yn ap ea gnd  npn13G2 Nx={nx}                $ Nx=1 at 1 and 1.5 mA (367, 397 GHz), Nx=2 at 4 mA (414 GHz), peak 2.3 mA per emitter (npn13g2_ft.txt, npn13g2_peak.txt)
xq2  yp an ea gnd  npn13G2 Nx={nx}

* b pair
xq3  yn bp eb gnd  npn13G2 Nx={nx}                $ as the a pair
xq4  yp bn eb gnd  npn13G2 Nx={nx}

* select pair
xq5  ea sels et gnd  npn13G2 Nx={nx}              $ full itail, as the a pair
xq6  eb selr et gnd  npn13G2 Nx={nx}

* Idle pair bleed. The unselected pair's emitter floats up toward its bases,
* which takes its low-side VCE under 0.4 V and makes the select pair discharge
* it at the next edge; about 90 uA holds it near its active level.
xrba ea et gnd  rhigh w=0.5u l=3u                 $ 9 kohm, 90 uA at 0.85 V
xrbb eb et gnd  rhigh w=0.5u l=3u

* select followers
xq7  vcc selp sels gnd  npn13G2 Nx=1              $ smallest device, 181 to 346 GHz at itail/5 (npn13g2_ft.txt)
xq8  vcc seln selr gnd  npn13G2 Nx=1
xrsp sels fsp gnd  rppd w=1u l={lshift}           $ drops 0.55 V to hold the sink's VDS under 1.2 V
xrsn selr fsn gnd  rppd w=1u l={lshift}
xmfp fsp nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={ifol/100u}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror unit, itail/5 per follower, VDSsat 0.186 V (lv_gmid.txt)
xmfn fsn nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={ifol/100u}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u

* Tail. The degeneration resistor keeps the mirror's drain capacitance off
* the select pair's emitters, which dip by half the select swing at each edge.
xrt  et etn gnd  rsil w=2u l={ldegen}             $ 0.15 V at itail
xmt  etn nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={itail/100u}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror unit, itail, VDSsat 0.186 V (lv_gmid.txt)

* wire estimates
cwyp yp   gnd  3f                                 $ wire estimate, output
cwyn yn   gnd  3f                                 $ wire estimate, output
cwea ea   gnd  1f                                 $ wire estimate
cweb eb   gnd  1f                                 $ wire estimate
cwet et   gnd  1f                                 $ wire estimate
cwen etn  gnd  2f                                 $ wire estimate
cwss sels gnd  2f                                 $ wire estimate
cwsr selr gnd  2f                                 $ wire estimate

.ends cml_mux2
