* ============================================================================
* cml_clkrx.sp
* HBT CML clock receiver with rppd loads
* ============================================================================

.subckt cml_clkrx inp inn outp outn vcc gnd nbias itail=2m swing=0.25 nx=1

.param units  = {max(1, floor(itail/122u + 0.5))}
.param rload  = {swing/(units*122u)}
.param wload  = {max(1u, itail*1u/1m)}
.param lload  = {(rload - 70e-6/wload)*(wload + 6n)/260}
.param wshift = {max(1u, itail*1u/1m)}
.param lshift = {(0.65/(units*122u) - 70e-6/wshift)*(wshift + 6n)/260}

* loads
xrlp vcc outp gnd  rppd w={wload} l={lload}       $ swing / tail
xrln vcc outn gnd  rppd w={wload} l={lload}

* input pair
xq1  outn inp ep gnd  npn13G2 Nx={nx}             $ at most 1.1 mA an emitter at fast, under the 1.36 mA peak at VCE 0.4 V (npn13g2_peak.txt)
xq2  outp inn ep gnd  npn13G2 Nx={nx}

* Level shift resistor. It drops 0.65 V so that the mirror's VDS stays under
* 1.2 V while the pair's emitter sits one VBE below vcc. A diode-connected
* HBT here ran away thermally in the operating-point iterations of the lane.
xrsh ep et gnd  rppd w={wshift} l={lshift}        $ 0.65 V at the tail current, 1 um per mA

* tail
xmt  et nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={units}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror units, 122 uA each near 0.95 V VDS (lv_mirror.txt, typical)

* wire estimates
cwop outp gnd  5f                                 $ wire estimate, output
cwon outn gnd  5f                                 $ wire estimate, output
cwep ep   gnd  1f                                 $ wire estimate
cwet et   gnd  2f                                 $ wire estimate

.ends cml_clkrx
