* ============================================================================
* lvl_cmos2cml.sp: CMOS to CML level converter, 1.25 Gb/s
* ============================================================================
.subckt lvl_cmos2cml a yp yn vdd vcc gnd nbias

* ---------------------------------------------------------------------------
* True and complement drives
* ---------------------------------------------------------------------------
* The pass gate stands in for an inverter delay, so both pair gates switch together. The last
* inverters rise fast and fall slowly, so one gate is high before the other lets go. A low
* overlap would let the tail node collapse.
xmi0n   ab   a    gnd  gnd  sg13_lv_nmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=4.68u ps=4.68u   $ sole load on a, drives two inverters and a pass gate
xmi0p   ab   a    vdd  vdd  sg13_lv_pmos w=2.25u l=0.13u ad=0.77p  as=0.77p  pd=5.18u ps=5.18u   $ 1.5x for equal rise and fall
xmtgn   ab   vdd  abt  gnd  sg13_lv_nmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ always on, delay matched to one inverter
xmtgp   ab   gnd  abt  vdd  sg13_lv_pmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u   $ always on, delay matched to one inverter
xmi1n   ai   ab   gnd  gnd  sg13_lv_nmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ first of two inverters, drives the second
xmi1p   ai   ab   vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u ps=3.68u   $ 1.5x for equal rise and fall
xmipn   ap   abt  gnd  gnd  sg13_lv_nmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ weak pull-down, slow fall keeps the overlap high
xmipp   ap   abt  vdd  vdd  sg13_lv_pmos w=6u    l=0.13u ad=2.04p  as=2.04p  pd=12.68u ps=12.68u $ fast rise into the 20 um pair gate
xminn   an   ai   gnd  gnd  sg13_lv_nmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ as the true side
xminp   an   ai   vdd  vdd  sg13_lv_pmos w=6u    l=0.13u ad=2.04p  as=2.04p  pd=12.68u ps=12.68u $ as the true side
cwab    ab   gnd  1f                                                                            $ wire estimate
cwan    an   gnd  2f                                                                            $ wire estimate
cwap    ap   gnd  2f                                                                            $ wire estimate

* ---------------------------------------------------------------------------
* Switching pair and tail
* ---------------------------------------------------------------------------
xmpp    ep   ap   tail gnd  sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.4u ps=32u $ 50 uA/um needs VGS 0.66 V (tables/lv_gmid.txt), tail node near 0.5 V
xmpn    en   an   tail gnd  sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.4u ps=32u $ as the other side
xmt     tail nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m=10 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 10 bias units, 1 mA, VDSsat 0.19 V (tables/lv_gmid.txt)
* The off side's drain floats up through a long run and the next gate edge kicks it further.
* A small bleed holds it near 1.2 V, which keeps the pair VDS under 1.5 V and the cascode VCE over 0.4 V.
xmkp    ep   vdd  tail gnd  sg13_lv_nmos w=1u   l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ about 15 uA, costs 4 % of the swing
xmkn    en   vdd  tail gnd  sg13_lv_nmos w=1u   l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ as the other side
cwtail  tail gnd  2f                                                                            $ wire estimate

* ---------------------------------------------------------------------------
* Cascodes and loads
* ---------------------------------------------------------------------------
* The cascodes hold the lv pair's drains near 1.1 V and their own VCE inside 0.4 to 1.4 V
xqcp    yn   vb   ep   gnd  npn13G2 Nx=1                                                        $ Nx=1 at 1 mA, fT 367 GHz and VBE 0.88 V (tables/npn13g2_ft.txt)
xqcn    yp   vb   en   gnd  npn13G2 Nx=1                                                        $ as the other side
xrlp    vcc  yp   gnd  rsil w=1u l=43.9u                                                        $ 316 ohm, 0.3 V at the 0.95 mA left after the bleed
xrln    vcc  yn   gnd  rsil w=1u l=43.9u                                                        $ as the other side
cwyp    yp   gnd  5f                                                                            $ wire estimate
cwyn    yn   gnd  5f                                                                            $ wire estimate

* ---------------------------------------------------------------------------
* Cascode base at 0.81 vcc
* ---------------------------------------------------------------------------
xrbt    vcc  vb   gnd  rppd w=0.5u l=17.5u                                                      $ 9.5 k, 50 uA divider
xrbb    vb   gnd  gnd  rppd w=0.5u l=78.6u                                                      $ 40.5 k, the ratio tracks vcc
xcb     vb   gnd  cap_cmim w=10u l=10u                                                          $ 150 fF holds vb while the bases swap charge
.ends lvl_cmos2cml
