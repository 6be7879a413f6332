* ============================================================================
* chain_detect.sp
* Chain delay detector, toggle and chopped XOR
* ============================================================================

* A two-latch toggle on the chain clock, one latch for each phase as in the
* chain, changes where the tap mux inputs change. The XOR of its outputs is
* a 5 GHz square, and a second XOR with a vcc-level copy of the select net
* is high for the share tau / 100 ps of each half period, tau being the
* change after the select edge. chop picks one of two second-XOR cores on
* shared loads: core a takes the square on its upper quad and the select
* copy on its lower pair, core b the reverse with the square inverted. The
* output's sign then turns with chop, and the cores' upper-to-lower skew
* turns with it, inside the swap.
.subckt chain_detect selp seln chp chn chop outp outn vcc vdd gnd nbias

* ----------------------------------------------------------------------------
* Toggle
* ----------------------------------------------------------------------------
xta  qbn qbp chp chn qap qan vcc gnd nbias  cml_latch itail=2.3m swing=0.25 nx=2
xtb  qap qan chn chp qbp qbn vcc gnd nbias  cml_latch itail=2.3m swing=0.25 nx=2

* ----------------------------------------------------------------------------
* Square: XOR of the two latch outputs
* ----------------------------------------------------------------------------
xxs  qap qan qbp qbn vdd sqp sqn vcc vdd gnd nbias  cml_xor
xrsp vcc sqp gnd  rppd w=1.1u l=0.66u             $ 220 ohm, 0.25 V at the core's 1.14 mA
xrsn vcc sqn gnd  rppd w=1.1u l=0.66u             $ as xrsp

* ----------------------------------------------------------------------------
* Select copy at vcc level
* ----------------------------------------------------------------------------
xrcp vcc scp gnd  rppd w=1.1u l=0.66u             $ as xrsp
xrcn vcc scn gnd  rppd w=1.1u l=0.66u             $ as xrsp
xqc1 scn selp ec gnd  npn13G2 Nx=1                $ 1.1 mA, under the 1.36 mA peak at VCE 0.4 V (npn13g2_peak.txt)
xqc2 scp seln ec gnd  npn13G2 Nx=1                $ as xqc1
xrdc ec edc gnd  rsil w=2u l=34.6u                $ 0.15 V at the tail current keeps the mirror's VDS under 1.1 V at fast
xmtc edc nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m=10
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror units, 10 near 0.7 V VDS (lv_mirror.txt, typical)

* ----------------------------------------------------------------------------
* Second XOR, chopped
* ----------------------------------------------------------------------------
xicp chopb chop vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ static inverter, one enable gate
xicn chopb chop gnd gnd  sg13_lv_nmos w=0.5u l=0.13u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u          $ static inverter

xxa  sqp sqn scp scn chopb outp outn vcc vdd gnd nbias  cml_xor
xxb  scp scn sqn sqp chop  outp outn vcc vdd gnd nbias  cml_xor
xrop vcc outp gnd  rppd w=1.1u l=0.66u            $ as xrsp
xron vcc outn gnd  rppd w=1.1u l=0.66u            $ as xrsp

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
cwqa qap  gnd  6f                                 $ wire estimate, as a chain position
cwqb qan  gnd  6f                                 $ wire estimate, as a chain position
cwqc qbp  gnd  6f                                 $ wire estimate, as a chain position
cwqd qbn  gnd  6f                                 $ wire estimate, as a chain position
cwsp sqp  gnd  4f                                 $ wire estimate
cwsn sqn  gnd  4f                                 $ wire estimate
cwcp scp  gnd  4f                                 $ wire estimate
cwcn scn  gnd  4f                                 $ wire estimate
cwec ec   gnd  1f                                 $ wire estimate
cwop outp gnd  3f                                 $ wire estimate, output to the selection
cwon outn gnd  3f                                 $ wire estimate, output to the selection
cwsl selp gnd  4f                                 $ wire estimate, tap from the select net
cwsm seln gnd  4f                                 $ wire estimate, tap from the select net
cwcl chp  gnd  4f                                 $ wire estimate, tap from the chain net
cwcm chn  gnd  4f                                 $ wire estimate, tap from the chain net

.ends chain_detect
