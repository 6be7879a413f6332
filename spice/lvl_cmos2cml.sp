* ============================================================================
* lvl_cmos2cml.sp: CMOS to CML level converter, 1.25 Gb/s
* ============================================================================
.subckt lvl_cmos2cml a yp yn vdd vcc gnd nbias

* ---------------------------------------------------------------------------
* Local rails of the drives
* ---------------------------------------------------------------------------
* An inverter's output overshoots its own rail by up to 68 mV when its input
* switches (gate-drain coupling, ss MOS at 1.26 V and 110 C), so the drives
* run from vddl, 6.5 % under vdd, and no lv terminal pair passes 1.26 V at
* vdd = 1.26 V. The PMOS bulks sit on vddl in a well of their own. The first
* NMOS returns to gndl, because its gate takes the full-vdd input and any
* kick on ab below ground would put that gate-drain pair over 1.26 V.
xrdl    vdd  vddl gnd  rppd w=2u l=1u                                                          $ 165 ohm, drop of 82 mV at 1.26 V with xrbl and xrgl
xrbl    vddl gndl gnd  rppd w=1u l=8.75u                                                       $ 2.33 kohm, 0.5 mA bleed, same layer as xrdl so the ratio holds over the corners
xrgl    gndl gnd  gnd  rppd w=5u l=0.3u                                                        $ 30 ohm, lifts gndl 15 mV
xcdl    vddl gnd  cap_cmim w=45u l=45u                                                         $ 3 pF, vddl sags 25 mV at most while the drives switch
xcgl    gndl gnd  cap_cmim w=26u l=26u                                                         $ 1 pF, gndl rises 15 mV at most while ab falls

* ---------------------------------------------------------------------------
* True and complement drives
* ---------------------------------------------------------------------------
* The pass gate stands in for an inverter delay, so both pair gates switch together. The last
* inverters rise fast and fall slowly, so one gate is high before the other lets go. A low
* overlap would let the tail node collapse.
xmi0n   ab   a    gndl gnd  sg13_lv_nmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=4.68u  ps=4.68u  $ sole load on a, drives two inverters and a pass gate
xmi0p   ab   a    vddl vddl sg13_lv_pmos w=2.25u l=0.13u ad=0.77p  as=0.77p  pd=5.18u  ps=5.18u  $ 1.5x for equal rise and fall
xmtgn   ab   vddl abt  gnd  sg13_lv_nmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  $ always on, delay matched to one inverter
xmtgp   ab   gnd  abt  vddl sg13_lv_pmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  $ always on, delay matched to one inverter
xmi1n   ai   ab   gnd  gnd  sg13_lv_nmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  $ first of two inverters, drives the second
xmi1p   ai   ab   vddl vddl sg13_lv_pmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  $ 1.5x for equal rise and fall
xmipn   ap   abt  gnd  gnd  sg13_lv_nmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  $ weak pull-down, slow fall keeps the overlap high
xmipp   ap   abt  vddl vddl sg13_lv_pmos w=6u    l=0.13u ad=2.04p  as=2.04p  pd=12.68u ps=12.68u $ fast rise into the 20 um pair gate
xminn   an   ai   gnd  gnd  sg13_lv_nmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  $ as the true side
xminp   an   ai   vddl vddl sg13_lv_pmos w=6u    l=0.13u ad=2.04p  as=2.04p  pd=12.68u ps=12.68u $ as the true side
cwab    ab   gnd  1f                                                                            $ wire estimate
cwan    an   gnd  2f                                                                            $ wire estimate
cwap    ap   gnd  2f                                                                            $ wire estimate

* ---------------------------------------------------------------------------
* Switching pair and tail
* ---------------------------------------------------------------------------
xmpp    ep   ap   tail gnd  sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.4u ps=32u $ 50 uA/um needs VGS 0.66 V at VDS 0.6 V (lv_gmid.txt), tail node near 0.43 V under vddl
xmpn    en   an   tail gnd  sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=21.4u ps=32u $ as the other side
xmt     tail nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m=10 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 10 units, 103 uA each at 0.43 V VDS (lv_mirror.txt, typical), VDSsat 0.19 V (lv_gmid.txt)
* The off side's drain floats up through a long run and the next gate edge
* kicks it. The bleed keeps the off cascode at a higher current than the
* base diode, so the off drain stays under vdd.
xmkp    ep   vddl tail gnd  sg13_lv_nmos w=3.5u l=1u ad=1.19p as=1.19p pd=7.68u ps=7.68u     $ about 97 uA at VGS 0.70 V (typical), 9 % of the tail, gate on vddl to track the pair
xmkn    en   vddl tail gnd  sg13_lv_nmos w=3.5u l=1u ad=1.19p as=1.19p pd=7.68u ps=7.68u     $ as the other side
cwtail  tail gnd  2f                                                                            $ wire estimate
xcep    ep   gnd  cap_cmim w=9.9u l=9.9u                                                        $ 147 fF cuts the gate edge's kick on the drain to about 40 mV
xcen    en   gnd  cap_cmim w=9.9u l=9.9u                                                        $ as the other side

* ---------------------------------------------------------------------------
* Cascodes and loads
* ---------------------------------------------------------------------------
* The cascode base sits one low-current VBE above vdd, so the lv pair's drains
* stay at or under vdd in either state and every lv terminal pair is held
* under 1.26 V. The cascodes take the rest of vcc.
xqcp    yn   vb   ep   gnd  npn13G2 Nx=1                                                        $ Nx=1 at 1 mA, fT 371 GHz at VCE 1.2 V (npn13g2_ft.txt)
xqcn    yp   vb   en   gnd  npn13G2 Nx=1                                                        $ as the other side
* The loads hang 0.1 V below vcc, which holds the off cascode's VCE under
* 1.4 V at 2.625 V. The 1.25 GHz clock net is shifted 0.1 V further to keep
* the next latch's clock pair VCE.
xrsh    vcc  top  gnd  rppd w=2u l=0.5u                                                         $ 100 ohm, 0.1 V at the whole tail
xrlp    top  yp   gnd  rppd w=1u l=0.83u                                                        $ 285 ohm, 0.25 V at the 0.94 mA tail less both bleeds
xrln    top  yn   gnd  rppd w=1u l=0.83u                                                        $ as the other side
cwtop   top  gnd  2f                                                                            $ wire estimate
cwyp    yp   gnd  5f                                                                            $ wire estimate
cwyn    yn   gnd  5f                                                                            $ wire estimate

* ---------------------------------------------------------------------------
* Cascode base at vdd plus one VBE
* ---------------------------------------------------------------------------
* The diode runs at 2.5 uA an emitter against about 97 uA in an off cascode,
* so the off drain sits about 95 mV under vdd (typical), and a gate edge's
* kick through the pair's Cgd still leaves it under 1.26 V.
xrbt    vcc  vb   gnd  rppd w=0.5u l=58u                                                        $ 30 kohm, about 20 uA from vcc less vb
xqb     vb   vb   vdd  gnd  npn13G2 Nx=8                                                        $ 2.5 uA an emitter, 3.7 VT under an off cascode's VBE
xcb     vb   gnd  cap_cmim w=7u l=7u                                                            $ 74 fF, smallest cell, holds vb while the bases swap charge
cwvb    vb   gnd  2f                                                                            $ wire estimate
.ends lvl_cmos2cml
