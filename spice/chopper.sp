* ============================================================================
* chopper.sp
* sg13_hv PMOS input swap of the offset path
* ============================================================================

.subckt chopper inp inn chop outp outn vcc vdd gnd

* chop decode
xicp chopb chop vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ static inverter, one shifter gate
xicn chopb chop gnd gnd  sg13_lv_nmos w=0.5u l=0.13u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ static inverter

* Level shifter to vcc. The switches pass about 2.2 V, so their gates must
* swing from gnd to vcc. ld is low while chop = 1, ls while chop = 0.
xnsd ld chop gnd gnd  sg13_hv_nmos w=2u l=0.45u
+    ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ 0.45 V of drive at 1.14 V overcomes xpsd four times
xnss ls chopb gnd gnd  sg13_hv_nmos w=2u l=0.45u
+    ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ as xnsd
xpsd ld ls vcc vcc  sg13_hv_pmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ weak cross-coupled pull-up, no static current
xpss ls ld vcc vcc  sg13_hv_pmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ as xpsd

* Gate drivers. In the shifter the falling output leads the rising one by
* some 0.3 ns, so the switches take their gates through inverters: the set
* that turns off goes first, and the filter outputs are never shorted.
xidp gd ld vcc vcc  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ two switch gates, under 0.1 ns
xidn gd ld gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ as xidp
xisp gs ls vcc vcc  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xidp
xisn gs ls gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ as xidp

* Swap switches, direct while gd is low and swapped while gs is low. Small
* devices keep the charge they inject at a chop edge under 1 fC.
xswpp outp gd inp vcc  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ 7 kohm at 2.2 V of VSG, 2 ps with the follower base
xswnn outn gd inn vcc  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xswpp
xswpn outn gs inp vcc  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xswpp
xswnp outp gs inn vcc  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xswpp

* wire estimates
cwld ld    gnd  1f                                 $ wire estimate
cwls ls    gnd  1f                                 $ wire estimate
cwgd gd    gnd  2f                                 $ wire estimate
cwgs gs    gnd  2f                                 $ wire estimate
cwcb chopb gnd  1f                                 $ wire estimate
cwop outp  gnd  2f                                 $ wire estimate
cwon outn  gnd  2f                                 $ wire estimate

.ends chopper
