* ============================================================================
* tx_driver.sp
* Six-tap segmented current-mode line driver
* ============================================================================

* ----------------------------------------------------------------------------
* Tail unit and binary groups
* ----------------------------------------------------------------------------

* Every unit is its own instance, so the kit draws an area and resistor error
* for each one and the MSB meets the sum of the lower bits as built.
.subckt tail_unit c nb s gnd rw=1u rl=3.73u
xq  c nb u gnd  npn13G2 Nx=1                     $ smallest device, one unit current (set per tap below)
xr  u s gnd  rppd w={rw} l={rl}                  $ emitter degeneration, 0.2 V at the unit current (set per tap below)
.ends tail_unit

.subckt tail_2 c nb s gnd rw=1u rl=3.73u
xa  c nb s gnd  tail_unit rw={rw} rl={rl}
xb  c nb s gnd  tail_unit rw={rw} rl={rl}
.ends tail_2

.subckt tail_4 c nb s gnd rw=1u rl=3.73u
xa  c nb s gnd  tail_2 rw={rw} rl={rl}
xb  c nb s gnd  tail_2 rw={rw} rl={rl}
.ends tail_4

.subckt tail_8 c nb s gnd rw=1u rl=3.73u
xa  c nb s gnd  tail_4 rw={rw} rl={rl}
xb  c nb s gnd  tail_4 rw={rw} rl={rl}
.ends tail_8

.subckt tail_16 c nb s gnd rw=1u rl=3.73u
xa  c nb s gnd  tail_8 rw={rw} rl={rl}
xb  c nb s gnd  tail_8 rw={rw} rl={rl}
.ends tail_16

* ----------------------------------------------------------------------------
* Tail reference, one per unit current
* ----------------------------------------------------------------------------

* A 1 mA NMOS mirror from nbias feeds 31 hv PMOS units, and the output side
* copies units/31 of it into a replica of one tail unit. The helper follower
* sets the base line so that the replica carries exactly that copy.
.subckt tail_ref nb ncg vcc vdd gnd nbias units=6 rcw=0.5u rcl=7.17u rw=1u rl=3.73u sww=3u
xmr  nr nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m=10
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ 1 mA, ten bias units, discharges the PMOS gates within 3 ns of power-up
xmc  kr ncg nr gnd  sg13_lv_nmos w=10u l=0.5u m=10
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ cascode, as the mirror
xrn  kr dr gnd  rppd w=1u l=1.9u                 $ 500 ohm, keeps the cascode VDS under 1.2 V
xpd  dr dr vcc vcc  sg13_hv_pmos w=8u l=1u m=31
+    ad=2.72p as=2.72p pd=16.68u ps=16.68u        $ 31 units at 1 mA, so the copy ratio sets the LSB
xpo  nc dr vcc vcc  sg13_hv_pmos w=8u l=1u m={units}
+    ad=2.72p as=2.72p pd=16.68u ps=16.68u        $ units/31 of 1 mA, one tail unit
xrc  nc cr gnd  rppd w={rcw} l={rcl}             $ drops the reference VCE to the tail level (set per tap below)
xur  cr nb sr gnd  tail_unit rw={rw} rl={rl}     $ replica of one tail unit
xsr  sr vdd gnd gnd  sg13_lv_nmos w={sww} l=0.13u
+    ad={sww*0.34u} as={sww*0.34u} pd={2*(sww+0.34u)} ps={2*(sww+0.34u)}
+                                                $ replica of the closed unit switch
xqh  ch nc nb gnd  npn13G2 Nx=1                  $ base-current helper, 0.1 mA
xrh  vcc ch gnd  rppd w=0.5u l=7.5u              $ 4 kohm, holds the helper VCE near 0.9 V
xmh  nb nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ helper load, one bias unit
xcb  nb gnd  cap_cmim w=20u l=20u                $ 0.6 pF, holds the tail bases against emitter kicks
.ends tail_ref

* ----------------------------------------------------------------------------
* 6 mA tap, 0.194 mA unit
* ----------------------------------------------------------------------------

* Pair fT is read from npn13g2_ft.txt at the pair's current per Nx, at VCE
* 0.8 V (on, main tap alone, typical) and 0.4 V (floor of the design range).
* The keep-alive sink holds an off segment's emitters defined at about 1 uA.
.subckt tap_6ma dp dn m0 m1 m2 m3 m4 txp txn nb gnd nbias
.param unitw = 1u  unitl = 3.73u                 $ 1033 ohm, 0.2 V or 7.7 VT at 0.194 mA

* bit 0, 0.194 mA
xq0p txn dp e0 gnd  npn13G2 Nx=1                 $ Nx = 1 floor, 0.194 mA, below peak density: 177 GHz at 0.8 V, 168 GHz at 0.4 V
xq0n txp dn e0 gnd  npn13G2 Nx=1                 $ as xq0p
xt0  e0 nb s0 gnd  tail_unit rw={unitw} rl={unitl}   $ 1 unit
xs0  s0 m0 gnd gnd  sg13_lv_nmos w=3u l=0.13u m=1
+    ad=1.02p as=1.02p pd=6.68u ps=6.68u          $ emitter-leg switch, 3 um per unit, so every bit drops the same
xk0  s0 nbias gnd gnd  sg13_lv_nmos w=0.3u l=2u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ keep-alive, about 1 uA

* bit 1, 0.387 mA
xq1p txn dp e1 gnd  npn13G2 Nx=1                 $ Nx = 1 floor, 0.387 mA, below peak density: 261 GHz at 0.8 V, 240 GHz at 0.4 V
xq1n txp dn e1 gnd  npn13G2 Nx=1                 $ as xq1p
xt1  e1 nb s1 gnd  tail_2 rw={unitw} rl={unitl}  $ 2 units
xs1  s1 m1 gnd gnd  sg13_lv_nmos w=3u l=0.13u m=2
+    ad=1.02p as=1.02p pd=6.68u ps=6.68u          $ emitter-leg switch, 3 um per unit, so every bit drops the same
xk1  s1 nbias gnd gnd  sg13_lv_nmos w=0.3u l=2u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ keep-alive, about 1 uA

* bit 2, 0.774 mA
xq2p txn dp e2 gnd  npn13G2 Nx=1                 $ Nx = 1, 0.774 mA: 338 GHz at 0.8 V, 298 GHz at 0.4 V
xq2n txp dn e2 gnd  npn13G2 Nx=1                 $ as xq2p
xt2  e2 nb s2 gnd  tail_4 rw={unitw} rl={unitl}  $ 4 units
xs2  s2 m2 gnd gnd  sg13_lv_nmos w=3u l=0.13u m=4
+    ad=1.02p as=1.02p pd=6.68u ps=6.68u          $ emitter-leg switch, 3 um per unit, so every bit drops the same
xk2  s2 nbias gnd gnd  sg13_lv_nmos w=0.3u l=2u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ keep-alive, about 1 uA

* bit 3, 1.548 mA
xq3p txn dp e3 gnd  npn13G2 Nx=1                 $ Nx = 1, 1.55 mA: 386 GHz at 0.8 V, past the 0.4 V peak (1.36 mA), 317 GHz
xq3n txp dn e3 gnd  npn13G2 Nx=1                 $ as xq3p
xt3  e3 nb s3 gnd  tail_8 rw={unitw} rl={unitl}  $ 8 units
xs3  s3 m3 gnd gnd  sg13_lv_nmos w=3u l=0.13u m=8
+    ad=1.02p as=1.02p pd=6.68u ps=6.68u          $ emitter-leg switch, 3 um per unit, so every bit drops the same
xk3  s3 nbias gnd gnd  sg13_lv_nmos w=0.3u l=2u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ keep-alive, about 1 uA

* bit 4, 3.097 mA
xq4p txn dp e4 gnd  npn13G2 Nx=1 m=2             $ two Nx = 1 cells, 1.55 mA each: 387 GHz at 0.8 V, past the 0.4 V peak (1.40 mA), 317 GHz
xq4n txp dn e4 gnd  npn13G2 Nx=1 m=2             $ as xq4p
xt4  e4 nb s4 gnd  tail_16 rw={unitw} rl={unitl} $ 16 units
xs4  s4 m4 gnd gnd  sg13_lv_nmos w=3u l=0.13u m=16
+    ad=1.02p as=1.02p pd=6.68u ps=6.68u          $ emitter-leg switch, 3 um per unit, so every bit drops the same
xk4  s4 nbias gnd gnd  sg13_lv_nmos w=0.3u l=2u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ keep-alive, about 1 uA
.ends tap_6ma

* ----------------------------------------------------------------------------
* 12 mA tap, 0.387 mA unit
* ----------------------------------------------------------------------------

.subckt tap_12ma dp dn m0 m1 m2 m3 m4 txp txn nb gnd nbias
.param unitw = 1u  unitl = 1.73u                 $ 517 ohm, 0.2 V or 7.7 VT at 0.387 mA

* bit 0, 0.387 mA
xq0p txn dp e0 gnd  npn13G2 Nx=1                 $ Nx = 1 floor, 0.387 mA, below peak density: 261 GHz at 0.8 V, 240 GHz at 0.4 V
xq0n txp dn e0 gnd  npn13G2 Nx=1                 $ as xq0p
xt0  e0 nb s0 gnd  tail_unit rw={unitw} rl={unitl}   $ 1 unit
xs0  s0 m0 gnd gnd  sg13_lv_nmos w=6u l=0.13u m=1
+    ad=2.04p as=2.04p pd=12.68u ps=12.68u        $ emitter-leg switch, 6 um per unit, so every bit drops the same
xk0  s0 nbias gnd gnd  sg13_lv_nmos w=0.3u l=2u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ keep-alive, about 1 uA

* bit 1, 0.774 mA
xq1p txn dp e1 gnd  npn13G2 Nx=1                 $ Nx = 1, 0.774 mA: 338 GHz at 0.8 V, 298 GHz at 0.4 V
xq1n txp dn e1 gnd  npn13G2 Nx=1                 $ as xq1p
xt1  e1 nb s1 gnd  tail_2 rw={unitw} rl={unitl}  $ 2 units
xs1  s1 m1 gnd gnd  sg13_lv_nmos w=6u l=0.13u m=2
+    ad=2.04p as=2.04p pd=12.68u ps=12.68u        $ emitter-leg switch, 6 um per unit, so every bit drops the same
xk1  s1 nbias gnd gnd  sg13_lv_nmos w=0.3u l=2u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ keep-alive, about 1 uA

* bit 2, 1.548 mA
xq2p txn dp e2 gnd  npn13G2 Nx=1                 $ Nx = 1, 1.55 mA: 386 GHz at 0.8 V, past the 0.4 V peak (1.36 mA), 317 GHz
xq2n txp dn e2 gnd  npn13G2 Nx=1                 $ as xq2p
xt2  e2 nb s2 gnd  tail_4 rw={unitw} rl={unitl}  $ 4 units
xs2  s2 m2 gnd gnd  sg13_lv_nmos w=6u l=0.13u m=4
+    ad=2.04p as=2.04p pd=12.68u ps=12.68u        $ emitter-leg switch, 6 um per unit, so every bit drops the same
xk2  s2 nbias gnd gnd  sg13_lv_nmos w=0.3u l=2u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ keep-alive, about 1 uA

* bit 3, 3.097 mA
xq3p txn dp e3 gnd  npn13G2 Nx=1 m=2             $ two Nx = 1 cells, 1.55 mA each: 387 GHz at 0.8 V, past the 0.4 V peak (1.40 mA), 317 GHz
xq3n txp dn e3 gnd  npn13G2 Nx=1 m=2             $ as xq3p
xt3  e3 nb s3 gnd  tail_8 rw={unitw} rl={unitl}  $ 8 units
xs3  s3 m3 gnd gnd  sg13_lv_nmos w=6u l=0.13u m=8
+    ad=2.04p as=2.04p pd=12.68u ps=12.68u        $ emitter-leg switch, 6 um per unit, so every bit drops the same
xk3  s3 nbias gnd gnd  sg13_lv_nmos w=0.3u l=2u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ keep-alive, about 1 uA

* bit 4, 6.194 mA
xq4p txn dp e4 gnd  npn13G2 Nx=1 m=3             $ three Nx = 1 cells, 2.06 mA each: 392 GHz at 0.8 V, past the 0.4 V peak (1.40 mA), 237 GHz
xq4n txp dn e4 gnd  npn13G2 Nx=1 m=3             $ as xq4p
xt4  e4 nb s4 gnd  tail_16 rw={unitw} rl={unitl} $ 16 units
xs4  s4 m4 gnd gnd  sg13_lv_nmos w=6u l=0.13u m=16
+    ad=2.04p as=2.04p pd=12.68u ps=12.68u        $ emitter-leg switch, 6 um per unit, so every bit drops the same
xk4  s4 nbias gnd gnd  sg13_lv_nmos w=0.3u l=2u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ keep-alive, about 1 uA
.ends tap_12ma

* ----------------------------------------------------------------------------
* 20 mA tap, 0.645 mA unit
* ----------------------------------------------------------------------------

.subckt tap_20ma dp dn m0 m1 m2 m3 m4 txp txn nb gnd nbias
.param unitw = 2u  unitl = 2.12u                 $ 310 ohm, 0.2 V or 7.7 VT at 0.645 mA

* bit 0, 0.645 mA
xq0p txn dp e0 gnd  npn13G2 Nx=1                 $ Nx = 1 floor, 0.645 mA: 319 GHz at 0.8 V, 285 GHz at 0.4 V
xq0n txp dn e0 gnd  npn13G2 Nx=1                 $ as xq0p
xt0  e0 nb s0 gnd  tail_unit rw={unitw} rl={unitl}   $ 1 unit
xs0  s0 m0 gnd gnd  sg13_lv_nmos w=10u l=0.13u m=1
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ emitter-leg switch, 10 um per unit, so every bit drops the same
xk0  s0 nbias gnd gnd  sg13_lv_nmos w=0.3u l=2u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ keep-alive, about 1 uA

* bit 1, 1.290 mA
xq1p txn dp e1 gnd  npn13G2 Nx=1                 $ Nx = 1, 1.29 mA: 377 GHz at 0.8 V, 319 GHz at 0.4 V
xq1n txp dn e1 gnd  npn13G2 Nx=1                 $ as xq1p
xt1  e1 nb s1 gnd  tail_2 rw={unitw} rl={unitl}  $ 2 units
xs1  s1 m1 gnd gnd  sg13_lv_nmos w=10u l=0.13u m=2
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ emitter-leg switch, 10 um per unit, so every bit drops the same
xk1  s1 nbias gnd gnd  sg13_lv_nmos w=0.3u l=2u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ keep-alive, about 1 uA

* bit 2, 2.581 mA
xq2p txn dp e2 gnd  npn13G2 Nx=1 m=2             $ two Nx = 1 cells, 1.29 mA each: 377 GHz at 0.8 V, 319 GHz at 0.4 V
xq2n txp dn e2 gnd  npn13G2 Nx=1 m=2             $ as xq2p
xt2  e2 nb s2 gnd  tail_4 rw={unitw} rl={unitl}  $ 4 units
xs2  s2 m2 gnd gnd  sg13_lv_nmos w=10u l=0.13u m=4
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ emitter-leg switch, 10 um per unit, so every bit drops the same
xk2  s2 nbias gnd gnd  sg13_lv_nmos w=0.3u l=2u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ keep-alive, about 1 uA

* bit 3, 5.161 mA
xq3p txn dp e3 gnd  npn13G2 Nx=1 m=3             $ three Nx = 1 cells, 1.72 mA each: 391 GHz at 0.8 V, past the 0.4 V peak (1.40 mA), 306 GHz
xq3n txp dn e3 gnd  npn13G2 Nx=1 m=3             $ as xq3p
xt3  e3 nb s3 gnd  tail_8 rw={unitw} rl={unitl}  $ 8 units
xs3  s3 m3 gnd gnd  sg13_lv_nmos w=10u l=0.13u m=8
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ emitter-leg switch, 10 um per unit, so every bit drops the same
xk3  s3 nbias gnd gnd  sg13_lv_nmos w=0.3u l=2u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ keep-alive, about 1 uA

* bit 4, 10.32 mA
xq4p txn dp e4 gnd  npn13G2 Nx=1 m=5             $ five Nx = 1 cells, 2.06 mA each: 392 GHz at 0.8 V, past the 0.4 V peak (1.40 mA), 237 GHz
xq4n txp dn e4 gnd  npn13G2 Nx=1 m=5             $ as xq4p
xt4  e4 nb s4 gnd  tail_16 rw={unitw} rl={unitl} $ 16 units
xs4  s4 m4 gnd gnd  sg13_lv_nmos w=10u l=0.13u m=16
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ emitter-leg switch, 10 um per unit, so every bit drops the same
xk4  s4 nbias gnd gnd  sg13_lv_nmos w=0.3u l=2u
+    ad=0.1p as=0.1p pd=1.28u ps=1.28u            $ keep-alive, about 1 uA
.ends tap_20ma

* ----------------------------------------------------------------------------
* Driver
* ----------------------------------------------------------------------------

.subckt tx_driver d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n
+ m0_0 m0_1 m0_2 m0_3 m0_4 m1_0 m1_1 m1_2 m1_3 m1_4
+ m2_0 m2_1 m2_2 m2_3 m2_4 m3_0 m3_1 m3_2 m3_3 m3_4
+ m4_0 m4_1 m4_2 m4_3 m4_4 m5_0 m5_1 m5_2 m5_3 m5_4
+ txp txn vcc vdd gnd nbias

* back-termination and decoupling
xrtp vcc txp gnd  rsil w=10u l=77.36u            $ 55 ohm with 0.9 ohm of heads, 10 um for 30 mA
xrtn vcc txn gnd  rsil w=10u l=77.36u            $ as xrtp
xcd1 vcc gnd  cap_cmim w=75u l=75u               $ 8.4 pF, largest cell, holds vcc at the driver
xcd2 vcc gnd  cap_cmim w=75u l=75u               $ 8.4 pF, as xcd1

* cascode gate stack of the tail references
* The lv unit gains about 4 % per 100 mV of VDS, so each reference mirror is
* cascoded from a gate two VGS up, which holds its drain at the bias diode's VDS.
xrcg vcc ncg gnd  rppd w=0.5u l=6.1u             $ 3.2 kohm, 0.5 mA into the stack, settles the cascode gates in 4 ns
xmg1 ncg ncg ncm gnd  sg13_lv_nmos w=10u l=0.5u m=5
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ five bias units at 0.5 mA, as the cascodes
xmg0 ncm ncm gnd gnd  sg13_lv_nmos w=10u l=0.5u m=5
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ five bias units at 0.5 mA, as the bias diode

* tail references
xrefa nba ncg vcc vdd gnd nbias  tail_ref units=6 rcw=0.5u rcl=7.17u rw=1u rl=3.73u sww=3u
+                                                $ 0.194 mA unit, 3.82 kohm drop
xrefb nbb ncg vcc vdd gnd nbias  tail_ref units=12 rcw=1u rcl=7.13u rw=1u rl=1.73u sww=6u
+                                                $ 0.387 mA unit, 1.91 kohm drop
xrefc nbc ncg vcc vdd gnd nbias  tail_ref units=20 rcw=1u rcl=4.17u rw=2u rl=2.12u sww=10u
+                                                $ 0.645 mA unit, 1.15 kohm drop

* taps, c(-1), c0 and c(+1) to c(+4)
xpre   d0p d0n m0_0 m0_1 m0_2 m0_3 m0_4 txp txn nba gnd nbias  tap_6ma
xmain  d1p d1n m1_0 m1_1 m1_2 m1_3 m1_4 txp txn nbc gnd nbias  tap_20ma
xpost1 d2p d2n m2_0 m2_1 m2_2 m2_3 m2_4 txp txn nbb gnd nbias  tap_12ma
xpost2 d3p d3n m3_0 m3_1 m3_2 m3_3 m3_4 txp txn nba gnd nbias  tap_6ma
xpost3 d4p d4n m4_0 m4_1 m4_2 m4_3 m4_4 txp txn nba gnd nbias  tap_6ma
xpost4 d5p d5n m5_0 m5_1 m5_2 m5_3 m5_4 txp txn nba gnd nbias  tap_6ma

.ends tx_driver
