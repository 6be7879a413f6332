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
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror unit at 100 uA, VGS 0.424 V (lv_gmid.txt)

* Scale-up mirror. nbias carries the gates of every CML tail, some 70 pF, so
* it is driven from a 20-unit diode at 2 mA rather than from iref itself,
* which settles it in a few ns instead of some hundred.
xmm  pd iref gnd gnd  sg13_lv_nmos w=10u l=0.5u m=20
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ 20 units, 2 mA
xpd  pd pd vdd vdd  sg13_lv_pmos w=10u l=1u m=40
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ 50 uA a unit, long for output resistance
xpo  nbias pd vdd vdd  sg13_lv_pmos w=10u l=1u m=40
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ copy of xpd
xmd  nbias nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m=20
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ 20 units at 2 mA, same density as one unit at 100 uA

* Start-up. Until nbias nears 0.4 V the sense units cannot hold ns down
* against the pull-up, so nsb stays low and the PMOS chargers pull nbias
* and iref up from vdd. Without them iref's 100 uA and the 2 mA mirror take
* some 30 ns to charge about 100 pF of tail gates at power-up.
xmpu ns gnd vdd vdd  sg13_lv_pmos w=2u l=0.5u
+    ad=0.68p as=0.68p pd=4.68u ps=4.68u          $ pull-up, about 0.1 mA
xms  ns nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m=2
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ two units outrun the pull-up near 0.4 V
xmin nsb ns gnd gnd  sg13_lv_nmos w=8u l=0.13u
+    ad=2.72p as=2.72p pd=16.68u ps=16.68u        $ 3.4 mA, holds the charger gates low against their drag by the vdd ramp
xmip nsb ns vdd vdd  sg13_lv_pmos w=12u l=0.13u
+    ad=4.08p as=4.08p pd=24.68u ps=24.68u        $ 2 mA, turns the chargers off within 0.15 ns
xpch nbias nsb vdd vdd  sg13_lv_pmos w=20u l=0.13u m=8
+    ad=6.8p as=6.8p pd=40.68u ps=40.68u          $ about 26 mA (165 uA/um) into the tail gates while nsb is low
xpci iref nsb vdd vdd  sg13_lv_pmos w=1u l=0.5u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ charges the 21 mirror gates on iref, small to limit overshoot
cwns ns    gnd  2f                                $ wire estimate
cwnsb nsb  gnd  5f                                $ wire estimate

* decoupling and wire
xcd  nbias gnd  cap_cmim w=20u l=20u              $ 0.6 pF, local charge for tail switching kicks
cwnb nbias gnd  20f                               $ wire estimate, nbias distribution
cwpd pd    gnd  5f                                $ wire estimate

.ends bias
