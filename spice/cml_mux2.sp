* ============================================================================
* cml_mux2.sp
* HBT CML 2:1 selector with rppd loads
* ============================================================================

* The select pins take a net that its driver has already shifted 0.65 V
* below vcc (cml_clkdrv), so the select pair needs no followers of its own.
.subckt cml_mux2 ap an bp bn selp seln yp yn vcc gnd nbias itail=1m swing=0.25 nx=1

.param units  = {max(1, floor(itail/120u + 0.5))}
.param rload  = {1.03*swing/(units*120u)}
.param wload  = {max(1u, itail*1u/1m)}
.param lload  = {(rload - 70e-6/wload)*(wload + 6n)/260}
.param ldegen = {(0.15/(units*120u) - 4.5)*2.01u/7}
.param lbleed = {(0.65/(0.03*units*120u) - 300)*0.5u/1360}

* loads
xrlp vcc yp gnd  rppd w={wload} l={lload}         $ swing / (units x 120 uA), 3 % up for the idle pair's bleed
xrln vcc yn gnd  rppd w={wload} l={lload}

* a pair
xq1  yn ap ea gnd  npn13G2 Nx={nx}                $ Nx=3 at 4 mA: 1.44 mA an emitter at fast, under the 1.49 mA peak at its 0.49 V VCE there (npn13g2_peak.txt)
xq2  yp an ea gnd  npn13G2 Nx={nx}

* b pair
xq3  yn bp eb gnd  npn13G2 Nx={nx}                $ as the a pair
xq4  yp bn eb gnd  npn13G2 Nx={nx}

* select pair
xq5  ea selp et gnd  npn13G2 Nx={nx}              $ full tail, as the a pair, VCE near the 0.65 V select shift
xq6  eb seln et gnd  npn13G2 Nx={nx}

* Idle pair bleed. The unselected pair's emitter floats up toward its bases,
* which takes its low-side VCE under 0.4 V and makes the select pair
* discharge it at the next edge. The bleed is held to 3 % of the tail because
* idle data against the selected data moves the swing by twice the bleed.
xrba ea et gnd  rhigh w=0.5u l={lbleed}           $ 3 % of the tail at the 0.65 V select shift
xrbb eb et gnd  rhigh w=0.5u l={lbleed}

* Tail. The degeneration resistor keeps the mirror's drain capacitance off
* the select pair's emitters, which dip by half the select swing at each edge.
xrt  et etn gnd  rsil w=2u l={ldegen}             $ 0.15 V at the tail current
xmt  etn nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={units}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror units, 115 to 119 uA each at 0.7 to 0.82 V VDS (lv_mirror.txt, typical)

* wire estimates
cwyp yp   gnd  3f                                 $ wire estimate, output
cwyn yn   gnd  3f                                 $ wire estimate, output
cwea ea   gnd  1f                                 $ wire estimate
cweb eb   gnd  1f                                 $ wire estimate
cwet et   gnd  1f                                 $ wire estimate
cwen etn  gnd  2f                                 $ wire estimate

.ends cml_mux2
