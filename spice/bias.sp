* ============================================================================
* bias.sp
* Tail reference for the CML blocks from iref
* ============================================================================

.subckt bias iref nbias vdd gnd

* pad protection
xdp  vdd iref gnd  diodevdd_2kv                   $ iref enters from a bench pin
xdn  vdd iref gnd  diodevss_2kv

* reference unit
xmr  iref iref gnd gnd  sg13_lv_nmos w=10u l=0.5u
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror unit at 100 uA, VGS about 0.43 V (lv_gmid.txt)

* Copy loop. The pair compares the copy diode q with the reference, and its
* output e sets every PMOS source of the block. Both pair devices sit at the
* PMOS diode voltage when the loop is balanced, so q equals the reference
* voltage and xmq carries 8 x iref to within the pair's matching. A plain
* NMOS-to-PMOS mirror carries the reference at VDS = VGS and the copy at
* vdd - VSG, which moved the tail current from -8.5 % to +8.8 % over the
* locked corners.
xs1  e  iref gnd gnd  sg13_lv_nmos w=10u l=0.5u m=8
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ 8 units at 100 uA, gm/ID about 10 /V at 0.43 V (lv_gmid.txt)
xs2  l2 q gnd gnd  sg13_lv_nmos w=10u l=0.5u m=8
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ as xs1
xl2  l2 l2 vdd vdd  sg13_lv_pmos w=10u l=0.5u m=8
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ 100 uA a unit at VSG 0.72 V (lv_gmid.txt), VDSsat 0.29 V
xl1  e  l2 vdd vdd  sg13_lv_pmos w=10u l=0.5u m=8
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ as xl2
xpq  q  e vdd vdd  sg13_lv_pmos w=10u l=0.5u m=8
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ 800 uA, same density as xl2, so e sits near l2
xmq  q  q gnd gnd  sg13_lv_nmos w=10u l=0.5u m=8
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ copy diode, 8 units at the reference density

* Output. xpo sees the same VSD as xpq because nbias and q are diodes at
* nearly the same density. The 3 % ratio keeps nbias at 0.427 V at the
* typical corner, the value the tail sizes of every cell were read at.
* The 100-unit diode settles the tail gates, about 100 pF, with a time
* constant of about 1 ns.
xpo  nbias e vdd vdd  sg13_lv_pmos w=10u l=0.5u m=103
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ 10.3 mA, 103 units against the 100 of xmd
xmd  nbias nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m=100
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ 103 uA a unit, gm/ID about 10 /V, some 100 mS on nbias (lv_gmid.txt)

* Start-up. While nbias is low, xt1 cannot hold ns down against xl4, which
* carries 1.4 units of the loop current, so nsb stays low and the PMOS
* chargers pull nbias and iref up from vdd. They let go when the unit
* current on nbias reaches some 70 % of the copy diode's, which tracks the
* corner, and the output diode closes the rest. xmpu holds ns up before
* the loop has set e. The chargers' gate-drain capacitance kicks nsb past
* vdd as the tails start to switch, so a thick-oxide cascode takes that
* kick off the thin-oxide xmin.
xt1  ns nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m=2
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ two units against xl4
xl4  ns e vdd vdd  sg13_lv_pmos w=14u l=0.5u
+    ad=4.76p as=4.76p pd=28.68u ps=28.68u        $ 1.4 units of xpq's density, 140 uA
xmpu ns gnd vdd vdd  sg13_lv_pmos w=0.5u l=0.5u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u          $ about 25 uA (lv_gmid.txt)
xmin nsc ns gnd gnd  sg13_lv_nmos w=8u l=0.13u
+    ad=2.72p as=2.72p pd=16.68u ps=16.68u        $ 3.4 mA, holds the charger gates low against their drag by the vdd ramp
xmcn nsb vdd nsc gnd  sg13_hv_nmos w=24u l=0.45u
+    ad=8.16p as=8.16p pd=48.68u ps=48.68u        $ thick oxide, xmin's drain a threshold under vdd; nbias settles by 3.6 ns at fast (bias block bench)
xmip nsb ns vdd vdd  sg13_lv_pmos w=12u l=0.13u
+    ad=4.08p as=4.08p pd=24.68u ps=24.68u        $ 2 mA, turns the chargers off within 0.15 ns
xpch nbias nsb vdd vdd  sg13_lv_pmos w=20u l=0.13u m=8
+    ad=6.8p as=6.8p pd=40.68u ps=40.68u          $ about 26 mA (165 uA/um) into the tail gates while nsb is low
xpci iref nsb vdd vdd  sg13_lv_pmos w=0.3u l=0.5u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ some 15 uA beside iref into the 9 reference gates, small to limit overshoot
cwns ns    gnd  2f                                $ wire estimate
cwnsb nsb  gnd  5f                                $ wire estimate

* decoupling and wire
xcd  nbias gnd  cap_cmim w=20u l=20u              $ 0.6 pF, local charge for tail switching kicks
cwnb nbias gnd  20f                               $ wire estimate, nbias distribution
cwe  e     gnd  5f                                $ wire estimate, PMOS gates
cwq  q     gnd  2f                                $ wire estimate
cwl2 l2    gnd  2f                                $ wire estimate

.ends bias
