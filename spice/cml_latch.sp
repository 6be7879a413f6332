* ============================================================================
* cml_latch.sp
* HBT CML latch with rppd loads
* ============================================================================

* The clock pins take a net that its driver has already shifted 0.65 V below
* vcc (cml_clkdrv), so the clock pair sits one level under the data pair
* without followers of its own.
.subckt cml_latch dp dn ckp ckn qp qn vcc gnd nbias itail=1m swing=0.25 nx=1

.param units  = {max(1, floor(itail/120u + 0.5))}
.param rload  = {swing/(units*120u)}
.param wload  = {max(1u, itail*1u/1m)}
.param lload  = {(rload - 70e-6/wload)*(wload + 6n)/260}
.param ldegen = {(0.15/(units*120u) - 4.5)*2.01u/7}
.param lbleed = {(0.65/(0.03*units*120u) - 300)*0.5u/1360}

* loads
xrlp vcc qp gnd  rppd w={wload} l={lload}         $ swing / (units x 120 uA), rppd holds the swing within its own 9 % spread
xrln vcc qn gnd  rppd w={wload} l={lload}

* data pair
xq1  qn dp ed gnd  npn13G2 Nx={nx}                $ Nx=1 at 1 mA, Nx=2 at 1.5 and 2.3 mA: 1.25 mA an emitter at fast, under the 1.43 mA peak at its 0.44 V VCE floor (npn13g2_peak.txt)
xq2  qp dn ed gnd  npn13G2 Nx={nx}

* hold pair
xq3  qn qp eh gnd  npn13G2 Nx={nx}                $ as the data pair
xq4  qp qn eh gnd  npn13G2 Nx={nx}

* clock pair
xq5  ed ckp et gnd  npn13G2 Nx={nx}               $ full tail, as the data pair, VCE near the 0.65 V clock shift
xq6  eh ckn et gnd  npn13G2 Nx={nx}

* Idle pair bleed. The unselected pair's emitter floats up toward its bases,
* which takes its low-side VCE under 0.4 V and makes the clock pair discharge
* it at the next edge. The bleed is held to 3 % of the tail because a held
* state against opposite data moves the swing by twice the bleed.
xrbd ed et gnd  rhigh w=0.5u l={lbleed}           $ 3 % of the tail at the 0.65 V clock shift
xrbh eh et gnd  rhigh w=0.5u l={lbleed}

* Tail. The degeneration resistor keeps the mirror's drain capacitance off
* the clock pair's emitters, which dip by half the clock swing at each edge.
xrt  et etn gnd  rsil w=2u l={ldegen}             $ 0.15 V at the tail current
xmt  etn nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={units}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror units, 115 to 119 uA each at 0.7 to 0.82 V VDS (lv_mirror.txt, typical)

* wire estimates
cwqp qp  gnd  3f                                  $ wire estimate, output
cwqn qn  gnd  3f                                  $ wire estimate, output
cwed ed  gnd  1f                                  $ wire estimate
cweh eh  gnd  1f                                  $ wire estimate
cwet et  gnd  1f                                  $ wire estimate
cwen etn gnd  2f                                  $ wire estimate

.ends cml_latch
