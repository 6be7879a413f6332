* ============================================================================
* duty_replica.sp
* Tap mux select replica with chopped input pairs
* ============================================================================

.subckt duty_replica selp seln chop outp outn vcc vdd gnd nbias

* Both pairs take the select net itself, 0.6 to 0.9 V below vcc. Pair a
* pulls outn while selp is high and pair b pulls outp, so chop reverses the
* clock at the replica's input and the loads, filter, followers and
* comparator sit inside the swap. The two pairs' own VBE errors do not.
* The outputs sit near vcc - 0.35 V, close to the pads, so that both paths
* share one follower design.

* loads
xrc  vcc top gnd  rppd w=4u l=5.15u                $ 345 ohm, 0.2 V common drop holds the idle side's VCE under 1.4 V at cold
xrlp top outp gnd  rppd w=2u l=3.7u                $ 520 ohm, 0.3 V at 0.58 mA, 1.5 mV per ps of even/odd difference
xrln top outn gnd  rppd w=2u l=3.7u                $ as xrlp

* pair a, selp high pulls outn
* Four instances a side cut the kit's 10 % area error, which the swap
* between two pairs cannot cancel. The trim ends on the mean of the two
* pairs' errors, 0.45 ps (sigma) here against 0.68 ps with two instances.
xqa1 outn selp ea gnd  npn13G2 Nx=1                $ 0.145 mA each, 142 GHz at VCE 1 V (npn13g2_ft.txt)
xqa2 outn selp ea gnd  npn13G2 Nx=1                $ as xqa1
xqa3 outn selp ea gnd  npn13G2 Nx=1                $ as xqa1
xqa4 outn selp ea gnd  npn13G2 Nx=1                $ as xqa1
xqa5 outp seln ea gnd  npn13G2 Nx=1                $ as xqa1
xqa6 outp seln ea gnd  npn13G2 Nx=1                $ as xqa1
xqa7 outp seln ea gnd  npn13G2 Nx=1                $ as xqa1
xqa8 outp seln ea gnd  npn13G2 Nx=1                $ as xqa1

* pair b, selp high pulls outp
xqb1 outn seln eb gnd  npn13G2 Nx=1                $ as xqa1
xqb2 outn seln eb gnd  npn13G2 Nx=1                $ as xqa1
xqb3 outn seln eb gnd  npn13G2 Nx=1                $ as xqa1
xqb4 outn seln eb gnd  npn13G2 Nx=1                $ as xqa1
xqb5 outp selp eb gnd  npn13G2 Nx=1                $ as xqa1
xqb6 outp selp eb gnd  npn13G2 Nx=1                $ as xqa1
xqb7 outp selp eb gnd  npn13G2 Nx=1                $ as xqa1
xqb8 outp selp eb gnd  npn13G2 Nx=1                $ as xqa1

* Idle pair bleed. Without it the unpowered pair's emitter floats up to the
* select level, and its VCE under the live pair's collectors falls below 0.4 V.
xrka ea gnd gnd  rhigh w=0.5u l=44u                $ 120 kohm, 10 uA at 1.2 V, 2 % of the tail
xrkb eb gnd gnd  rhigh w=0.5u l=44u                $ as xrka

* Tail switches. The emitters sit up to 1.3 V at the fast corner, and an
* idle one floats higher, so hv switches gated at vcc levels take that
* voltage and the lv mirrors below them stay biased.
xswa ea ga sa gnd  sg13_hv_nmos w=20u l=0.45u
+    ad=6.8p as=6.8p pd=40.68u ps=40.68u           $ 1.5 V of gate drive, 0.12 V at 0.58 mA
xswb eb gb sb gnd  sg13_hv_nmos w=20u l=0.45u
+    ad=6.8p as=6.8p pd=40.68u ps=40.68u           $ as xswa
xrda sa ta gnd  rppd w=2u l=3u                     $ 400 ohm, 0.23 V keeps the mirror under 0.85 V of VDS
xrdb sb tb gnd  rppd w=2u l=3u                     $ as xrda

* tails
xmta ta nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m=5
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u           $ mirror unit, 5 x 100 uA, 0.58 mA at 0.7 V of VDS
xmtb tb nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m=5
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u           $ as xmta

* chop decode
xicp chopb chop vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ static inverter, one shifter gate
xicn chopb chop gnd gnd  sg13_lv_nmos w=0.5u l=0.13u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ static inverter

* level shifter to vcc, ga high while chop = 0
xnsa gb chopb gnd gnd  sg13_hv_nmos w=2u l=0.45u
+    ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ 0.45 V of drive at 1.14 V overcomes xpsa four times
xnsb ga chop gnd gnd  sg13_hv_nmos w=2u l=0.45u
+    ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ as xnsa
xpsa ga gb vcc vcc  sg13_hv_pmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ weak cross-coupled pull-up, no static current
xpsb gb ga vcc vcc  sg13_hv_pmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ as xpsa

* wire estimates
cwsp selp  gnd  4f                                 $ wire estimate, tap from the select net
cwsn seln  gnd  4f                                 $ wire estimate, tap from the select net
cwtp top   gnd  2f                                 $ wire estimate
cwop outp  gnd  3f                                 $ wire estimate, output to the filter
cwon outn  gnd  3f                                 $ wire estimate, output to the filter
cwea ea    gnd  2f                                 $ wire estimate
cweb eb    gnd  2f                                 $ wire estimate
cwga ga    gnd  1f                                 $ wire estimate
cwgb gb    gnd  1f                                 $ wire estimate
cwcb chopb gnd  1f                                 $ wire estimate

.ends duty_replica
