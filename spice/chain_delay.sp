* ============================================================================
* chain_delay.sp
* Chain clock delay, 5-bit interpolating trim
* ============================================================================

* The output edge is interpolated between an early copy of the input and a
* late copy three rppd delay stages behind it. Code k steers k of 31 tail
* units to the late pair, so the delay rises with the code. The output pole
* is about as long as the early-to-late spacing, which keeps the steps even
* where the two input edges no longer overlap.
.subckt chain_delay inp inn outp outn q4 q3 q2 q1 q0 vcc vdd gnd nbias

.param cout   = 9u
.param rload  = {0.25/(33*48u)}
.param wload  = 1.6u
.param lload  = {(rload - 70e-6/wload)*(wload + 6n)/260}

* ----------------------------------------------------------------------------
* Early and late copies
* ----------------------------------------------------------------------------
xbe  inp inn ep en vcc gnd nbias  cml_clkrx  itail=1.7m swing=0.25 nx=2
xdl1 ep en l1p l1n vcc gnd nbias  cml_clkbuf itail=1.7m swing=0.25 nx=2 cside=7u
xdl2 l1p l1n l2p l2n vcc gnd nbias cml_clkbuf itail=1.7m swing=0.25 nx=2 cside=7u
xdl3 l2p l2n lp ln vcc gnd nbias  cml_clkbuf itail=1.7m swing=0.25 nx=2 cside=7u

* ----------------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------------
xrlp vcc outp gnd  rppd w={wload} l={lload}       $ 0.25 V at the 33 units' current
xrln vcc outn gnd  rppd w={wload} l={lload}
xcop outp gnd  cap_cmim w={cout} l={cout}         $ output pole near the early-to-late spacing
xcon outn gnd  cap_cmim w={cout} l={cout}

xqe1 outn ep ee gnd  npn13G2 Nx=2                 $ up to the whole 1.6 mA, 0.8 mA an emitter, under the 1.36 mA peak at VCE 0.4 V (npn13g2_peak.txt)
xqe2 outp en ee gnd  npn13G2 Nx=2
xql1 outn lp el gnd  npn13G2 Nx=2                 $ as xqe1
xql2 outp ln el gnd  npn13G2 Nx=2

* Diode shift. Its drop barely moves with the pair's share of the tail,
* where a resistor's would, so the unit drains stay near 0.5 V at every code.
xqde ee ee te gnd  npn13G2 Nx=2                   $ up to 1.7 mA, 0.85 mA an emitter
xqdl el el tl gnd  npn13G2 Nx=2                   $ as xqde

* ----------------------------------------------------------------------------
* Tail units, 2^k on the late side while bit k is set
* ----------------------------------------------------------------------------
xib0 b0 q0 vdd vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static complement
xin0 b0 q0 gnd gnd  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xib0
xib1 b1 q1 vdd vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xib0
xin1 b1 q1 gnd gnd  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xin0
xib2 b2 q2 vdd vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xib0
xin2 b2 q2 gnd gnd  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xin0
xib3 b3 q3 vdd vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xib0
xin3 b3 q3 gnd gnd  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xin0
xib4 b4 q4 vdd vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xib0
xin4 b4 q4 gnd gnd  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xin0

xme0 te nbias se0 gnd  sg13_lv_nmos w=5u l=0.5u m=1  ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ half a mirror unit, 53 uA near 0.5 V VDS (lv_mirror.txt, typical)
xse0 se0 b0 gnd gnd    sg13_lv_nmos w=4u l=0.13u m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ switch, its drop small against the unit's VDS
xml0 tl nbias sl0 gnd  sg13_lv_nmos w=5u l=0.5u m=1  ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ as xme0
xsl0 sl0 q0 gnd gnd    sg13_lv_nmos w=4u l=0.13u m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ as xse0
xme1 te nbias se1 gnd  sg13_lv_nmos w=5u l=0.5u m=2  ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ 2^k units
xse1 se1 b1 gnd gnd    sg13_lv_nmos w=4u l=0.13u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ one switch a unit
xml1 tl nbias sl1 gnd  sg13_lv_nmos w=5u l=0.5u m=2  ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ 2^k units
xsl1 sl1 q1 gnd gnd    sg13_lv_nmos w=4u l=0.13u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ one switch a unit
xme2 te nbias se2 gnd  sg13_lv_nmos w=5u l=0.5u m=4  ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ 2^k units
xse2 se2 b2 gnd gnd    sg13_lv_nmos w=4u l=0.13u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ one switch a unit
xml2 tl nbias sl2 gnd  sg13_lv_nmos w=5u l=0.5u m=4  ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ 2^k units
xsl2 sl2 q2 gnd gnd    sg13_lv_nmos w=4u l=0.13u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ one switch a unit
xme3 te nbias se3 gnd  sg13_lv_nmos w=5u l=0.5u m=8  ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ 2^k units
xse3 se3 b3 gnd gnd    sg13_lv_nmos w=4u l=0.13u m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ one switch a unit
xml3 tl nbias sl3 gnd  sg13_lv_nmos w=5u l=0.5u m=8  ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ 2^k units
xsl3 sl3 q3 gnd gnd    sg13_lv_nmos w=4u l=0.13u m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ one switch a unit
xme4 te nbias se4 gnd  sg13_lv_nmos w=5u l=0.5u m=16 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ 2^k units
xse4 se4 b4 gnd gnd    sg13_lv_nmos w=4u l=0.13u m=16 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ one switch a unit
xml4 tl nbias sl4 gnd  sg13_lv_nmos w=5u l=0.5u m=16 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ 2^k units
xsl4 sl4 q4 gnd gnd    sg13_lv_nmos w=4u l=0.13u m=16 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ one switch a unit

* Bleed units. One unit stays on each side, so that the idle pair and its
* diode keep their levels at the end codes.
xmbe te nbias sbe gnd  sg13_lv_nmos w=5u l=0.5u m=1  ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ as xme0
xsbe sbe vdd gnd gnd   sg13_lv_nmos w=4u l=0.13u m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ always on, as a switch
xmbl tl nbias sbl gnd  sg13_lv_nmos w=5u l=0.5u m=1  ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ as xme0
xsbl sbl vdd gnd gnd   sg13_lv_nmos w=4u l=0.13u m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ always on, as a switch

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
cwop outp gnd  5f                                 $ wire estimate, output to the chain driver
cwon outn gnd  5f                                 $ wire estimate, output to the chain driver
cwep ep   gnd  5f                                 $ wire estimate
cwen en   gnd  5f                                 $ wire estimate
cwlp lp   gnd  5f                                 $ wire estimate
cwln ln   gnd  5f                                 $ wire estimate
cwl1 l1p  gnd  5f                                 $ wire estimate
cwm1 l1n  gnd  5f                                 $ wire estimate
cwl2 l2p  gnd  5f                                 $ wire estimate
cwm2 l2n  gnd  5f                                 $ wire estimate
cwee ee   gnd  1f                                 $ wire estimate
cwel el   gnd  1f                                 $ wire estimate
cwte te   gnd  5f                                 $ wire estimate, unit drains
cwtl tl   gnd  5f                                 $ wire estimate, unit drains

.ends chain_delay
