* ============================================================================
* offset_dac.sp
* Six-bit output offset trim, offset binary
* ============================================================================

.subckt offset_dac txp txn c5 c4 c3 c2 c1 c0 vcc vdd gnd nbias

* bit 0, 1 unit
xi0p c0b c0 vdd vdd  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ static complement, thick oxide as the switch gate is kicked past the rails
xi0n c0b c0 gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ as xi0p
xt0p c0t c0b vdd vdd  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ true drive, keeps the kick off the register output
xt0n c0t c0b gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ as xt0p
xu0  x0 nbias gnd gnd  sg13_lv_nmos w=1.65u l=0.5u m=1
+    ad=0.561p as=0.561p pd=3.98u ps=3.98u          $ 10.8 uA unit, LSB 0.55 mV at the fast corner
xn0  txn c0t x0 gnd  sg13_hv_nmos w=1.25u l=0.45u m=1
+    ad=0.425p as=0.425p pd=3.18u ps=3.18u          $ thick oxide for the pad level, width per unit so every bit sits at one VDS
xp0  txp c0b x0 gnd  sg13_hv_nmos w=1.25u l=0.45u m=1
+    ad=0.425p as=0.425p pd=3.18u ps=3.18u          $ as xn0
cwx0 x0 gnd 1f                                   $ wire estimate

* bit 1, 2 units
xi1p c1b c1 vdd vdd  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ static complement, thick oxide as the switch gate is kicked past the rails
xi1n c1b c1 gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ as xi1p
xt1p c1t c1b vdd vdd  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ true drive, keeps the kick off the register output
xt1n c1t c1b gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ as xt1p
xu1  x1 nbias gnd gnd  sg13_lv_nmos w=1.65u l=0.5u m=2
+    ad=0.561p as=0.561p pd=3.98u ps=3.98u          $ 10.8 uA unit, LSB 0.55 mV at the fast corner
xn1  txn c1t x1 gnd  sg13_hv_nmos w=1.25u l=0.45u m=2
+    ad=0.425p as=0.425p pd=3.18u ps=3.18u          $ thick oxide for the pad level, width per unit so every bit sits at one VDS
xp1  txp c1b x1 gnd  sg13_hv_nmos w=1.25u l=0.45u m=2
+    ad=0.425p as=0.425p pd=3.18u ps=3.18u          $ as xn1
cwx1 x1 gnd 1f                                   $ wire estimate

* bit 2, 4 units
xi2p c2b c2 vdd vdd  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ static complement, thick oxide as the switch gate is kicked past the rails
xi2n c2b c2 gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ as xi2p
xt2p c2t c2b vdd vdd  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ true drive, keeps the kick off the register output
xt2n c2t c2b gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ as xt2p
xu2  x2 nbias gnd gnd  sg13_lv_nmos w=1.65u l=0.5u m=4
+    ad=0.561p as=0.561p pd=3.98u ps=3.98u          $ 10.8 uA unit, LSB 0.55 mV at the fast corner
xn2  txn c2t x2 gnd  sg13_hv_nmos w=1.25u l=0.45u m=4
+    ad=0.425p as=0.425p pd=3.18u ps=3.18u          $ thick oxide for the pad level, width per unit so every bit sits at one VDS
xp2  txp c2b x2 gnd  sg13_hv_nmos w=1.25u l=0.45u m=4
+    ad=0.425p as=0.425p pd=3.18u ps=3.18u          $ as xn2
cwx2 x2 gnd 1f                                   $ wire estimate

* bit 3, 8 units
xi3p c3b c3 vdd vdd  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ static complement, thick oxide as the switch gate is kicked past the rails
xi3n c3b c3 gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ as xi3p
xt3p c3t c3b vdd vdd  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ true drive, keeps the kick off the register output
xt3n c3t c3b gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ as xt3p
xu3  x3 nbias gnd gnd  sg13_lv_nmos w=1.65u l=0.5u m=8
+    ad=0.561p as=0.561p pd=3.98u ps=3.98u          $ 10.8 uA unit, LSB 0.55 mV at the fast corner
xn3  txn c3t x3 gnd  sg13_hv_nmos w=1.25u l=0.45u m=8
+    ad=0.425p as=0.425p pd=3.18u ps=3.18u          $ thick oxide for the pad level, width per unit so every bit sits at one VDS
xp3  txp c3b x3 gnd  sg13_hv_nmos w=1.25u l=0.45u m=8
+    ad=0.425p as=0.425p pd=3.18u ps=3.18u          $ as xn3
cwx3 x3 gnd 1f                                   $ wire estimate

* bit 4, 16 units
xi4p c4b c4 vdd vdd  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ static complement, thick oxide as the switch gate is kicked past the rails
xi4n c4b c4 gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ as xi4p
xt4p c4t c4b vdd vdd  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ true drive, keeps the kick off the register output
xt4n c4t c4b gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ as xt4p
xu4  x4 nbias gnd gnd  sg13_lv_nmos w=1.65u l=0.5u m=16
+    ad=0.561p as=0.561p pd=3.98u ps=3.98u          $ 10.8 uA unit, LSB 0.55 mV at the fast corner
xn4  txn c4t x4 gnd  sg13_hv_nmos w=1.25u l=0.45u m=16
+    ad=0.425p as=0.425p pd=3.18u ps=3.18u          $ thick oxide for the pad level, width per unit so every bit sits at one VDS
xp4  txp c4b x4 gnd  sg13_hv_nmos w=1.25u l=0.45u m=16
+    ad=0.425p as=0.425p pd=3.18u ps=3.18u          $ as xn4
cwx4 x4 gnd 1f                                   $ wire estimate

* bit 5, 32 units
xi5p c5b c5 vdd vdd  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ static complement, thick oxide as the switch gate is kicked past the rails
xi5n c5b c5 gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ as xi5p
xt5p c5t c5b vdd vdd  sg13_hv_pmos w=1u l=0.45u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ true drive, keeps the kick off the register output
xt5n c5t c5b gnd gnd  sg13_hv_nmos w=0.5u l=0.45u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u            $ as xt5p
xu5  x5 nbias gnd gnd  sg13_lv_nmos w=1.65u l=0.5u m=32
+    ad=0.561p as=0.561p pd=3.98u ps=3.98u          $ 10.8 uA unit, LSB 0.55 mV at the fast corner
xn5  txn c5t x5 gnd  sg13_hv_nmos w=1.25u l=0.45u m=32
+    ad=0.425p as=0.425p pd=3.18u ps=3.18u          $ thick oxide for the pad level, width per unit so every bit sits at one VDS
xp5  txp c5b x5 gnd  sg13_hv_nmos w=1.25u l=0.45u m=32
+    ad=0.425p as=0.425p pd=3.18u ps=3.18u          $ as xn5
cwx5 x5 gnd 1f                                   $ wire estimate

* offset unit, so code 32 is zero
xu6  x6 nbias gnd gnd  sg13_lv_nmos w=1.65u l=0.5u
+    ad=0.561p as=0.561p pd=3.98u ps=3.98u          $ one unit, always into txp
xp6  txp vdd x6 gnd  sg13_hv_nmos w=1.25u l=0.45u
+    ad=0.425p as=0.425p pd=3.18u ps=3.18u          $ as the bit switches, always closed
cwdp txp gnd 5f                                      $ wire estimate
cwdn txn gnd 5f                                      $ wire estimate

.ends offset_dac
