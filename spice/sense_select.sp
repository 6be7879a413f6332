* ============================================================================
* sense_select.sp
* Duty sense path input, duty replica or chain detector
* ============================================================================

.subckt sense_select ap an bp bn sel outp outn vcc vdd gnd

* sel decode
xicp selb sel vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ static inverter, one shifter gate
xicn selb sel gnd gnd  sg13_lv_nmos w=0.5u l=0.13u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ static inverter

* Level shifter to vcc. The switches pass about 2.2 V, so their gates must
* swing from gnd to vcc. ld is low while sel = 1, ls while sel = 0.
xnsd ld sel gnd gnd  sg13_hv_nmos w=2u l=0.45u
+    ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ 0.45 V of drive at 1.14 V overcomes xpsd four times
xnss ls selb gnd gnd  sg13_hv_nmos w=2u l=0.45u
+    ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ as xnsd
xpsd ld ls vcc vcc  sg13_hv_pmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ weak cross-coupled pull-up, no static current
xpss ls ld vcc vcc  sg13_hv_pmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ as xpsd

* Gate drivers. In the shifter the falling output leads the rising one by
* some 0.3 ns, so the switches take their gates through inverters: the set
* that turns off goes first, and the two sources are never shorted.
xidp gd ld vcc vcc  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ two switch gates, static in use
xidn gd ld gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ as xidp
xisp gs ls vcc vcc  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xidp
xisn gs ls gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ as xidp

* Input switches, the duty replica while gd is low and the chain detector
* while gs is low. They carry no DC current into the filter, and at 10 um
* they add under half of the filter's first 1.5 kohm.
xswap outp gd ap vcc  sg13_hv_pmos w=10u l=0.45u
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u           $ 0.7 kohm at 2.2 V of VSG
xswan outn gd an vcc  sg13_hv_pmos w=10u l=0.45u
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u           $ as xswap
xswbp outp gs bp vcc  sg13_hv_pmos w=10u l=0.45u
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u           $ as xswap
xswbn outn gs bn vcc  sg13_hv_pmos w=10u l=0.45u
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u           $ as xswap

* wire estimates
cwld ld    gnd  1f                                 $ wire estimate
cwls ls    gnd  1f                                 $ wire estimate
cwgd gd    gnd  2f                                 $ wire estimate
cwgs gs    gnd  2f                                 $ wire estimate
cwcb selb  gnd  1f                                 $ wire estimate
cwop outp  gnd  2f                                 $ wire estimate
cwon outn  gnd  2f                                 $ wire estimate

.ends sense_select
