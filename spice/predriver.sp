* ============================================================================
* predriver.sp
* Tap sign selector and level shift into the driver
* ============================================================================

.subckt predriver inp inn sign outp outn vcc vdd gnd nbias itail=6m
.param ipair = {itail*2/3}
.param ifollow = {itail/6}
.param ibleed = 100u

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
xmsp signb sign vddl vddl  sg13_hv_pmos w=4u l=0.45u
+    ad=1.36p as=1.36p pd=8.68u ps=8.68u            $ 4 um holds xmsa's gate within 8 mV of 0.95 vdd on average under the kick (fast)
xmsn signb sign gnd gnd  sg13_hv_nmos w=2u l=0.45u
+    ad=0.68p as=0.68p pd=4.68u ps=4.68u            $ half of xmsp, static
xmtp signt signb vddl vddl  sg13_hv_pmos w=4u l=0.45u
+    ad=1.36p as=1.36p pd=8.68u ps=8.68u            $ as xmsp, drives xmsb so the sign pin sees one hv gate
xmtn signt signb gnd gnd  sg13_hv_nmos w=2u l=0.45u
+    ad=0.68p as=0.68p pd=4.68u ps=4.68u            $ as xmsn
cwsg signb gnd 2f                                   $ wire estimate
cwst signt gnd 2f                                   $ wire estimate

* input followers
cwip inp gnd 5f                                     $ wire estimate, route from the tap mux
cwin inn gnd 5f                                     $ wire estimate, route from the tap mux
xqfp vcc inp efp gnd  npn13G2 Nx=1                  $ 1 mA, fT 367 GHz (npn13g2_ft.txt), VCE = VBE
xqfn vcc inn efn gnd  npn13G2 Nx=1                  $ 1 mA, as xqfp
xrxp efp bp gnd  rppd w=2u l=0.5u                   $ 100 ohm, extra 0.1 V shift gives the pair and cascode VCE room
xrxn efn bn gnd  rppd w=2u l=0.5u                   $ 100 ohm, as xrxp
xrep bp tfp gnd  rppd w=2u l={(0.8/ifollow-35)*2.006u/260}
+                                                   $ 800 ohm, mirror drain near 0.65 V, under 1.2 V at every corner
xren bn tfn gnd  rppd w=2u l={(0.8/ifollow-35)*2.006u/260}
+                                                   $ 800 ohm, as xrep
xmfp tfp nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={ifollow/100u}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u            $ follower tail, bias unit per 100 uA
xmfn tfn nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={ifollow/100u}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u            $ follower tail, bias unit per 100 uA
cwbp bp gnd 3f                                      $ wire estimate
cwbn bn gnd 3f                                      $ wire estimate

* selector pairs, direct (sign = 0) and crossed (sign = 1)
xqa1 cen bp ea gnd  npn13G2 Nx=2                    $ 4 mA, 2 mA per Nx near the 2.28 mA peak (npn13g2_peak.txt)
xqa2 cep bn ea gnd  npn13G2 Nx=2                    $ as xqa1
xqb1 cep bp eb gnd  npn13G2 Nx=2                    $ as xqa1
xqb2 cen bn eb gnd  npn13G2 Nx=2                    $ as xqa1
cwea ea gnd 2f                                      $ wire estimate
cweb eb gnd 2f                                      $ wire estimate

* tail and sign switches
xmsa ea signb tail gnd  sg13_lv_nmos w=130u l=0.13u
+    ad=44.2p as=44.2p pd=260.68u ps=260.68u        $ 0.10 V at 4.7 mA (fast, 40 units at 0.55 V in lv_mirror.txt), gate on vddl
xmsb eb signt tail gnd  sg13_lv_nmos w=130u l=0.13u
+    ad=44.2p as=44.2p pd=260.68u ps=260.68u        $ as xmsa
xmt  tail nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m={ipair/100u}
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u            $ selector tail, bias unit per 100 uA
xmba ea nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u            $ 100 uA bleed, holds the idle pair's emitter a VBE under its bases
xmbb eb nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u            $ as xmba
cwtl tail gnd 3f                                    $ wire estimate

* cascodes
xqcp outp cb cep gnd  npn13G2 Nx=2                  $ 4 mA as the selector pairs, takes half their VCE
xqcn outn cb cen gnd  npn13G2 Nx=2                  $ as xqcp
cwcp cep gnd 3f                                     $ wire estimate
cwcn cen gnd 3f                                     $ wire estimate

* loads and level shift
xrsa vcc sh gnd  rsil w=10u l={(0.135/(ipair+2*ibleed)-0.9)*10u/7}
+                                                   $ 32 ohm, half the shift, +3100 ppm/K raises it hot
xrsb sh cb gnd  rppd w=10u l={(0.135/(ipair+2*ibleed)-7)*10.006u/260}
+                                                   $ 32 ohm, high level and cascode bases 0.27 V below vcc
cwsh sh gnd 2f                                      $ wire estimate
xrlp cb outp gnd  rppd w=6u l={(0.3/ipair-70/6)*6.006u/260}
+                                                   $ 75 ohm, 0.3 V swing
xrln cb outn gnd  rppd w=6u l={(0.3/ipair-70/6)*6.006u/260}
+                                                   $ 75 ohm, as xrlp
cwcb cb gnd 5f                                      $ wire estimate
cwop outp gnd 15f                                   $ wire estimate, five bases along the tap
cwon outn gnd 15f                                   $ wire estimate, five bases along the tap

.ends predriver
