* ============================================================================
* strongarm.sp
* StrongARM comparator with SR latch and resolved flag
* ============================================================================

.subckt strongarm inp inn sa_clk cmp cmp_vld vdd gnd

* ----------------------------------------------------------------------------
* Comparator, evaluates while sa_clk is high
* ----------------------------------------------------------------------------
* xp falls when inp is above inn, so cmp = 1 means inp > inn.

xmt  tl sa_clk gnd gnd  sg13_lv_nmos w=8u l=0.13u
+    ad=2.72p as=2.72p pd=16.68u ps=16.68u         $ tail switch, about 0.1 V under the pair at 1 mA
xm1  dp inp tl gnd  sg13_lv_nmos w=12u l=0.5u
+    ad=4.08p as=4.08p pd=24.68u ps=24.68u         $ 6 um2, 2.3 mV of VT mismatch (sigma) across the pair
xm2  dn inn tl gnd  sg13_lv_nmos w=12u l=0.5u
+    ad=4.08p as=4.08p pd=24.68u ps=24.68u         $ as xm1

* Latch devices are long for matching. At 2 um by 0.13 um they gave about
* 6 mV of offset (sigma) in a mismatch run, against 2.3 mV for the pair alone.
xm3  xp xn dp gnd  sg13_lv_nmos w=6u l=0.5u
+    ad=2.04p as=2.04p pd=12.68u ps=12.68u         $ NMOS latch, 3 um2, 2.3 mV across the pair before the input's gain
xm4  xn xp dn gnd  sg13_lv_nmos w=6u l=0.5u
+    ad=2.04p as=2.04p pd=12.68u ps=12.68u         $ as xm3
xm5  xp xn vdd vdd  sg13_lv_pmos w=6u l=0.5u
+    ad=2.04p as=2.04p pd=12.68u ps=12.68u         $ PMOS latch, 1.3 mV across the pair, restores the winning side
xm6  xn xp vdd vdd  sg13_lv_pmos w=6u l=0.5u
+    ad=2.04p as=2.04p pd=12.68u ps=12.68u         $ as xm5

* precharge
xpc1 xp sa_clk vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ resets xp within the low half of sa_clk
xpc2 xn sa_clk vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xpc1
xpc3 dp sa_clk vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ clears the pair's drain, no memory of the last decision
xpc4 dn sa_clk vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xpc3

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* Both outputs fall together before the latch splits them. The inverters
* switch near 0.45 V so that only the losing side's full fall sets s or r.
xisp s xp vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ pull-up of a third the usual ratio, low threshold
xisn s xp gnd gnd  sg13_lv_nmos w=1.5u l=0.13u
+    ad=0.51p as=0.51p pd=3.68u ps=3.68u           $ strong pull-down, low threshold
xirp r xn vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xisp
xirn r xn gnd gnd  sg13_lv_nmos w=1.5u l=0.13u
+    ad=0.51p as=0.51p pd=3.68u ps=3.68u           $ as xisn

* SR latch, q = NOR(r, qb), qb = NOR(s, q)
xlq1 q1 r  vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ NOR series pull-up, light load on s and r
xlq2 q  qb q1  vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xlq1
xlq3 q  r  gnd gnd  sg13_lv_nmos w=0.5u l=0.13u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ minimum logic device
xlq4 q  qb gnd gnd  sg13_lv_nmos w=0.5u l=0.13u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ as xlq3
xlb1 b1 s  vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xlq1
xlb2 qb q  b1  vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xlq1
xlb3 qb s  gnd gnd  sg13_lv_nmos w=0.5u l=0.13u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ as xlq3
xlb4 qb q  gnd gnd  sg13_lv_nmos w=0.5u l=0.13u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ as xlq3

* resolved flag, s XOR r from four NAND gates
xna1 na s  vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ minimum logic device
xna2 na r  vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xna1
xna3 na s  ja  gnd  sg13_lv_nmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ NAND series pull-down, twice the minimum
xna4 ja r  gnd gnd  sg13_lv_nmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xna3
xnb1 nb s  vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xna1
xnb2 nb na vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xna1
xnb3 nb s  jb  gnd  sg13_lv_nmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xna3
xnb4 jb na gnd gnd  sg13_lv_nmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xna3
xnc1 nc r  vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xna1
xnc2 nc na vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xna1
xnc3 nc r  jc  gnd  sg13_lv_nmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xna3
xnc4 jc na gnd gnd  sg13_lv_nmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xna3
xnd1 vx nb vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xna1
xnd2 vx nc vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xna1
xnd3 vx nb jd  gnd  sg13_lv_nmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xna3
xnd4 jd nc gnd gnd  sg13_lv_nmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xna3

* output buffers
xoq1 qx  q   vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ first stage, light load on the latch
xoq2 qx  q   gnd gnd  sg13_lv_nmos w=0.5u l=0.13u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ as xoq1
xoq3 cmp qx  vdd vdd  sg13_lv_pmos w=2u l=0.13u
+    ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ drives a synchroniser flop and its route
xoq4 cmp qx  gnd gnd  sg13_lv_nmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xoq3
xov1 vy  vx  vdd vdd  sg13_lv_pmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xoq1
xov2 vy  vx  gnd gnd  sg13_lv_nmos w=0.5u l=0.13u
+    ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ as xoq1
xov3 cmp_vld vy vdd vdd  sg13_lv_pmos w=2u l=0.13u
+    ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ as xoq3
xov4 cmp_vld vy gnd gnd  sg13_lv_nmos w=1u l=0.13u
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ as xoq3

* wire estimates
cwip inp gnd  3f                                   $ wire estimate
cwin inn gnd  3f                                   $ wire estimate
cwtl tl  gnd  1f                                   $ wire estimate
cwdp dp  gnd  1f                                   $ wire estimate
cwdn dn  gnd  1f                                   $ wire estimate
cwxp xp  gnd  1f                                   $ wire estimate
cwxn xn  gnd  1f                                   $ wire estimate
cws  s   gnd  1f                                   $ wire estimate
cwr  r   gnd  1f                                   $ wire estimate
cwq  q   gnd  1f                                   $ wire estimate
cwqb qb  gnd  1f                                   $ wire estimate
cwck sa_clk gnd 5f                                 $ wire estimate, clock route
cwoq cmp gnd  5f                                   $ wire estimate, route to the logic
cwov cmp_vld gnd 5f                                $ wire estimate, route to the logic

.ends strongarm
