* ============================================================================
* predriver.sp
* Tap sign selector and level shift into the driver
* ============================================================================

.subckt predriver inp inn sign outp outn vcc vdd gnd nbias itail=6m nx=2 shift=0.32
.param ipair = {itail*2/3}
.param ifollow = {itail/6}
.param ibleed = 100u
.param scale = {itail/6m}

* The tail is set per instance at about 1 mA for each driver base a side, so
* the load resistance falls as the base count rises and the output time
* constant stays near that of 6 bases on 75 ohm. nx holds the selector and
* cascode pairs near 2 mA per Nx, and every width below scales with the tail.
* shift sets the high level below vcc at typical. Its rsil part grows hot, so
* the level sits about 0.43 V under vcc at the slow corner, which keeps every
* on driver segment at VCE 0.4 V or more, while the largest driver VCE stays
* under 1.4 V at ff MOS, wcs and 2.625 V.

* sign decode
* The sign switches' gates are kicked 10 to 25 mV past their levels through
* the drain capacitance, as the selector emitters move with the data. They are
* therefore driven between ground and a local rail 5 % under vdd, from
* sg13_hv inverters, so that neither the lv switches nor the drives see more
* than vdd. The sign pin drives one hv gate.
xrlt vdd vddl gnd  rppd w=0.5u l={(3000-140)*0.506u/260}
+                                                   $ 3 kohm over 57 kohm, vddl 0.95 vdd at 20 uA
xrlb vddl gnd gnd  rppd w=0.5u l={(57000-140)*0.506u/260}
+                                                   $ 57 kohm, divider foot
xcrl vddl gnd  cap_cmim w=14u l=14u                 $ 0.3 pF, holds the rail while a sign change charges a switch gate
xmsp signb sign vddl vddl  sg13_hv_pmos w={4u*scale} l=0.45u
+    ad={1.36p*scale} as={1.36p*scale} pd={8u*scale+0.68u} ps={8u*scale+0.68u}
+                                                   $ 4 um a 6 mA tail holds xmsa's gate within 8 mV of 0.95 vdd on average under the kick (fast)
xmsn signb sign gnd gnd  sg13_hv_nmos w={2u*scale} l=0.45u
+    ad={0.68p*scale} as={0.68p*scale} pd={4u*scale+0.68u} ps={4u*scale+0.68u}
+                                                   $ half of xmsp, static
xmtp signt signb vddl vddl  sg13_hv_pmos w={4u*scale} l=0.45u
+    ad={1.36p*scale} as={1.36p*scale} pd={8u*scale+0.68u} ps={8u*scale+0.68u}
+                                                   $ as xmsp, drives xmsb so the sign pin sees one hv gate
xmtn signt signb gnd gnd  sg13_hv_nmos w={2u*scale} l=0.45u
+    ad={0.68p*scale} as={0.68p*scale} pd={4u*scale+0.68u} ps={4u*scale+0.68u}
+                                                   $ as xmsn
cwsg signb gnd 2f                                   $ wire estimate
cwst signt gnd 2f                                   $ wire estimate

* input followers
cwip inp gnd 5f                                     $ wire estimate, route from the tap mux
cwin inn gnd 5f                                     $ wire estimate, route from the tap mux
xqfp vcc inp efp gnd  npn13G2 Nx=1                  $ 1 to 2 mA, fT 367 GHz at 1 mA (npn13g2_ft.txt), under the 2.28 mA peak, VCE = VBE
xqfn vcc inn efn gnd  npn13G2 Nx=1                  $ as xqfp
xrxp efp bp gnd  rppd w={2u*scale} l={(0.1/ifollow-35/scale)*(2u*scale+0.006u)/260}
+                                                   $ 100 ohm at 1 mA, extra 0.1 V shift gives the pair and cascode VCE room
xrxn efn bn gnd  rppd w={2u*scale} l={(0.1/ifollow-35/scale)*(2u*scale+0.006u)/260}
+                                                   $ as xrxp
xrep bp tfp gnd  rppd w={2u*scale} l={(0.8/ifollow-35/scale)*(2u*scale+0.006u)/260}
+                                                   $ 800 ohm at 1 mA, mirror drain near 0.65 V, under 1.2 V at every corner
xren bn tfn gnd  rppd w={2u*scale} l={(0.8/ifollow-35/scale)*(2u*scale+0.006u)/260}
+                                                   $ as xrep
xmfp tfp nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={ifollow/100u}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u            $ follower tail, bias unit per 100 uA
xmfn tfn nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={ifollow/100u}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u            $ follower tail, bias unit per 100 uA
cwbp bp gnd 3f                                      $ wire estimate
cwbn bn gnd 3f                                      $ wire estimate

* selector pairs, direct (sign = 0) and crossed (sign = 1)
xqa1 cen bp ea gnd  npn13G2 Nx={nx}                 $ ipair, 1.9 to 2 mA per Nx near the 2.28 mA peak (npn13g2_peak.txt)
xqa2 cep bn ea gnd  npn13G2 Nx={nx}                 $ as xqa1
xqb1 cep bp eb gnd  npn13G2 Nx={nx}                 $ as xqa1
xqb2 cen bn eb gnd  npn13G2 Nx={nx}                 $ as xqa1
cwea ea gnd 2f                                      $ wire estimate
cweb eb gnd 2f                                      $ wire estimate

* tail and sign switches
xmsa ea signb tail gnd  sg13_lv_nmos w={130u*scale} l=0.13u
+    ad={44.2p*scale} as={44.2p*scale} pd={260u*scale+0.68u} ps={260u*scale+0.68u}
+                                                   $ 130 um a 6 mA tail, 0.10 V at 4.7 mA (fast, 40 units at 0.55 V in lv_mirror.txt), gate on vddl
xmsb eb signt tail gnd  sg13_lv_nmos w={130u*scale} l=0.13u
+    ad={44.2p*scale} as={44.2p*scale} pd={260u*scale+0.68u} ps={260u*scale+0.68u}
+                                                   $ as xmsa
xmt  tail nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={ipair/100u}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u            $ selector tail, bias unit per 100 uA
xmba ea nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u            $ 100 uA bleed, holds the idle pair's emitter a VBE under its bases
xmbb eb nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u            $ as xmba
cwtl tail gnd 3f                                    $ wire estimate

* cascodes
xqcp outp cc cep gnd  npn13G2 Nx={nx}               $ ipair as the selector pairs, takes half their VCE
xqcn outn cc cen gnd  npn13G2 Nx={nx}               $ as xqcp
cwcp cep gnd 3f                                     $ wire estimate
cwcn cen gnd 3f                                     $ wire estimate

* loads and level shift
xrsa vcc cc gnd  rsil w={10u*scale} l={(shift*2/3/(ipair+2*ibleed)-0.9/scale)*10u*scale/7}
+                                                   $ 51 ohm at 6 mA, two thirds of the shift, +3100 ppm/K raises it hot
xrsb cc cb gnd  rppd w={10u*scale} l={(shift/3/(ipair+2*ibleed)-7/scale)*(10u*scale+0.006u)/260}
+                                                   $ 25 ohm at 6 mA, cascode bases a third of the shift above the high level
cwcc cc gnd 3f                                      $ wire estimate
xrlp cb outp gnd  rppd w={6u*scale} l={(0.3/ipair-70/6/scale)*(6u*scale+0.006u)/260}
+                                                   $ 75 ohm at 6 mA, 0.3 V swing
xrln cb outn gnd  rppd w={6u*scale} l={(0.3/ipair-70/6/scale)*(6u*scale+0.006u)/260}
+                                                   $ as xrlp
cwcb cb gnd 5f                                      $ wire estimate
cwop outp gnd {3f*itail/1m}                         $ wire estimate, 3 fF for each base along the tap
cwon outn gnd {3f*itail/1m}                         $ wire estimate, as cwop

.ends predriver
