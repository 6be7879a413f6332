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
* swing from gnd to vcc. gd is low while chop = 0, gs while chop = 1.
xnsd gs chop gnd gnd  sg13_hv_nmos w=2u l=0.45u
+    ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ 0.45 V of drive at 1.14 V overcomes xpsd four times
xnss gd chopb gnd gnd  sg13_hv_nmos w=2u l=0.45u
+    ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ as xnsd
xpsd gs gd vcc vcc  sg13_hv_pmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ weak cross-coupled pull-up, no static current
xpss gd gs vcc vcc  sg13_hv_pmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ as xpsd

* Swap switches. Small devices keep the charge they inject at a chop edge
* under 1 fC, which the filter's last pole and the follower base absorb.
xswpp outp gd inp vcc  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ 7 kohm at 2.2 V of VSG, 2 ps with the follower base
xswnn outn gd inn vcc  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xswpp
xswpn outn gs inp vcc  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xswpp
xswnp outp gs inn vcc  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xswpp

* wire estimates
cwgd gd    gnd  2f                                 $ wire estimate
cwgs gs    gnd  2f                                 $ wire estimate
cwcb chopb gnd  1f                                 $ wire estimate
cwop outp  gnd  2f                                 $ wire estimate
cwon outn  gnd  2f                                 $ wire estimate

.ends chopper
