* ============================================================================
* cml_clkbuf.sp
* HBT CML clock buffer with settable delay
* ============================================================================

.subckt cml_clkbuf inp inn outp outn vcc gnd nbias itail=2m swing=0.3

.param nx     = {max(1, floor(itail/2.5m+0.5))}
.param rload  = {swing/itail}
.param lload  = {(rload-6)*1.01u/7}
.param wshift = {max(1u, itail*1u/1m)}
.param lshift = {(0.6/itail-90e-6/wshift)*wshift/260}

* loads
xrlp vcc outp gnd  rsil w=1u l={lload}            $ swing / itail sets the delay
xrln vcc outn gnd  rsil w=1u l={lload}

* input pair
xq1  outn inp ep gnd  npn13G2 Nx={nx}             $ one emitter per 2.5 mA, near the 2.3 mA peak-fT current (npn13g2_peak.txt)
xq2  outp inn ep gnd  npn13G2 Nx={nx}

* Level shift resistor. It drops 0.6 V so that the mirror's VDS stays under
* 1.2 V while the pair's emitter sits one VBE below vcc. A diode-connected
* HBT here ran away thermally in the operating-point iterations of the lane.
xrsh ep et gnd  rppd w={wshift} l={lshift}        $ 0.6 V / itail, 1 um per mA

* tail
xmt  et nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={itail/100u}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror unit, itail, VDSsat 0.186 V (lv_gmid.txt)

* Delay capacitors. Without them a copy gives only 3 to 10 ps (cml_delay.txt).
* With them 1 mA at 0.4 V gives about 25 ps; keep swing + 0.4 V under VBE
* at itail so that the on-side VCE stays above 0.4 V.
xcdp outp gnd  cap_cmim w=7u l=7u                 $ 73.5 fF, smallest MIM cell
xcdn outn gnd  cap_cmim w=7u l=7u

* wire estimates
cwop outp gnd  5f                                 $ wire estimate, output
cwon outn gnd  5f                                 $ wire estimate, output
cwep ep   gnd  1f                                 $ wire estimate
cwet et   gnd  2f                                 $ wire estimate

.ends cml_clkbuf
