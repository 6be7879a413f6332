* ============================================================================
* dcc.sp
* 5 GHz CML duty-cycle corrector, 7-bit code
* ============================================================================

.subckt dcc inp inn outp outn k6 k5 k4 k3 k2 k1 k0 vcc vdd gnd nbias

* The correction is a differential current into the shaping loads, set
* against the shaping tail as a ratio of mirror currents. The crossing shift
* is that ratio times the load time constant, which is rppd and cap_cmim
* (170 and 4 ppm/K) rather than rsil, so that a code found at reset holds
* over temperature. The pair's switching window widens with VT as the tail
* (two VBE under the input) gains current through its VDS, and the two
* nearly cancel.

* ----------------------------------------------------------------------------
* Shaping stage
* ----------------------------------------------------------------------------
xr1p vcc s1p gnd  rppd w=4u l=2.8u                $ 200 ohm, 0.23 V swing at 1.15 mA holds the pair VCE over 0.4 V
xr1n vcc s1n gnd  rppd w=4u l=2.8u                $ as xr1p
xc1p s1p vcc  cap_cmim w=9.9u l=9.9u              $ 147 fF, about 35 ps with rppd and the parasitics
xc1n s1n vcc  cap_cmim w=9.9u l=9.9u              $ as xc1p

xq1  s1n inp e1 gnd  npn13G2 Nx=1                 $ 1.15 mA, under the 1.36 mA peak at VCE 0.4 V (npn13g2_peak.txt), smallest device
xq2  s1p inn e1 gnd  npn13G2 Nx=1                 $ as xq1
xq3  e1 e1 t1 gnd  npn13G2 Nx=1                   $ diode drop holds the sink's VDS at 0.4 to 0.8 V
xmt1 t1 nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m=10
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ 10 units, 115 uA each near 0.7 V VDS (lv_mirror.txt, typical), 1.15 mA shaping tail

* ----------------------------------------------------------------------------
* Correction injectors
* ----------------------------------------------------------------------------
xrbt vcc vb gnd  rppd w=0.5u l=15u                $ 8 kohm over 42 kohm puts vb 0.4 V under vcc
xrbb vb gnd gnd  rppd w=0.5u l=80u                $ 42 kohm, divider foot
xcb  vb vcc  cap_cmim w=7u l=7u                   $ 74 fF, holds vb against collector feedthrough

xq8  s1p vb sp gnd  npn13G2 Nx=1                  $ smallest device, 9 to 410 uA of static current
xq9  s1n vb sn gnd  npn13G2 Nx=1                  $ as xq8

* ----------------------------------------------------------------------------
* LSB reference
* ----------------------------------------------------------------------------
* One 100 uA unit is mirrored into 32 parallel units, so one DAC unit
* carries 3.125 uA and the code current stays a ratio of the shaping tail.
* The DAC devices are 4 um long because a 0.5 um unit in weak inversion
* moved the ratio by 13 % over temperature through its drain voltage.
xmr1 pr nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror unit, 100 uA
xmp1 pr pr vdd vdd  sg13_lv_pmos w=10u l=0.5u m=2
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ 100 uA at a low overdrive, drain level close to xmp2
xmp2 nl pr vdd vdd  sg13_lv_pmos w=10u l=0.5u m=2
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ copy of xmp1
xmr2 nl nl gnd gnd  sg13_lv_nmos w=1u l=4u m=32
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ 32 DAC units, one unit is 1/32 of 100 uA
xcnl nl gnd  cap_cmim w=10u l=10u                 $ 150 fF, filters the DAC gate line

* ----------------------------------------------------------------------------
* Code DAC
* ----------------------------------------------------------------------------
* Bit k steers 2^k units to sn when set and to sp when clear. One more unit
* always on sp makes code 64 exactly zero. Every unit has its own 1u hv
* switch, so all unit drains sit at the same voltage.

* bit drives
* Each bit drives its two hv switches from two sg13_hv inverters, one for
* each switch, because the summing lines kick the switch gates past the
* rails and the thick oxide takes that kick. The register output then sees
* one hv gate.
xip0 kb0 k0  vdd vdd  sg13_hv_pmos w=1u l=0.45u   ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ static complement
xin0 kb0 k0  gnd gnd  sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xip0
xtp0 kt0 kb0 vdd vdd  sg13_hv_pmos w=1u l=0.45u   ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ true drive, keeps the kick off the register output
xtn0 kt0 kb0 gnd gnd  sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xtp0
xip1 kb1 k1  vdd vdd  sg13_hv_pmos w=1u l=0.45u   ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xip0
xin1 kb1 k1  gnd gnd  sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xin0
xtp1 kt1 kb1 vdd vdd  sg13_hv_pmos w=1u l=0.45u   ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xtp0
xtn1 kt1 kb1 gnd gnd  sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xtn0
xip2 kb2 k2  vdd vdd  sg13_hv_pmos w=1u l=0.45u   ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xip0
xin2 kb2 k2  gnd gnd  sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xin0
xtp2 kt2 kb2 vdd vdd  sg13_hv_pmos w=1u l=0.45u   ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xtp0
xtn2 kt2 kb2 gnd gnd  sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xtn0
xip3 kb3 k3  vdd vdd  sg13_hv_pmos w=1u l=0.45u   ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xip0
xin3 kb3 k3  gnd gnd  sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xin0
xtp3 kt3 kb3 vdd vdd  sg13_hv_pmos w=1u l=0.45u   ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xtp0
xtn3 kt3 kb3 gnd gnd  sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xtn0
xip4 kb4 k4  vdd vdd  sg13_hv_pmos w=1u l=0.45u   ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xip0
xin4 kb4 k4  gnd gnd  sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xin0
xtp4 kt4 kb4 vdd vdd  sg13_hv_pmos w=1u l=0.45u   ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xtp0
xtn4 kt4 kb4 gnd gnd  sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xtn0
xip5 kb5 k5  vdd vdd  sg13_hv_pmos w=1u l=0.45u   ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xip0
xin5 kb5 k5  gnd gnd  sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xin0
xtp5 kt5 kb5 vdd vdd  sg13_hv_pmos w=1u l=0.45u   ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xtp0
xtn5 kt5 kb5 gnd gnd  sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xtn0
xip6 kb6 k6  vdd vdd  sg13_hv_pmos w=1u l=0.45u   ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xip0
xin6 kb6 k6  gnd gnd  sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xin0
xtp6 kt6 kb6 vdd vdd  sg13_hv_pmos w=1u l=0.45u   ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xtp0
xtn6 kt6 kb6 gnd gnd  sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as xtn0

* unit sources
xmu0 d0 nl gnd gnd  sg13_lv_nmos w=1u l=4u m=1
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ DAC unit, 3.125 uA, 2^k units for bit k
xmu1 d1 nl gnd gnd  sg13_lv_nmos w=1u l=4u m=2
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ 2^k DAC units
xmu2 d2 nl gnd gnd  sg13_lv_nmos w=1u l=4u m=4
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ 2^k DAC units
xmu3 d3 nl gnd gnd  sg13_lv_nmos w=1u l=4u m=8
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ 2^k DAC units
xmu4 d4 nl gnd gnd  sg13_lv_nmos w=1u l=4u m=16
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ 2^k DAC units
xmu5 d5 nl gnd gnd  sg13_lv_nmos w=1u l=4u m=32
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ 2^k DAC units
xmu6 d6 nl gnd gnd  sg13_lv_nmos w=1u l=4u m=64
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ 2^k DAC units
xmux dx nl gnd gnd  sg13_lv_nmos w=1u l=4u m=1
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ zero-code unit
xmub db nl gnd gnd  sg13_lv_nmos w=1u l=4u m=4
+    ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ bleed, keeps both injectors on at the end codes

* steering switches
* hv devices because an off switch holds the injector emitter (up to 1.4 V)
xsn0 sn kt0 d0 gnd  sg13_hv_nmos w=1u l=0.45u m=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1u per unit
xsp0 sp kb0 d0 gnd  sg13_hv_nmos w=1u l=0.45u m=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1u per unit
xsn1 sn kt1 d1 gnd  sg13_hv_nmos w=1u l=0.45u m=2  ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1u per unit
xsp1 sp kb1 d1 gnd  sg13_hv_nmos w=1u l=0.45u m=2  ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1u per unit
xsn2 sn kt2 d2 gnd  sg13_hv_nmos w=1u l=0.45u m=4  ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1u per unit
xsp2 sp kb2 d2 gnd  sg13_hv_nmos w=1u l=0.45u m=4  ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1u per unit
xsn3 sn kt3 d3 gnd  sg13_hv_nmos w=1u l=0.45u m=8  ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1u per unit
xsp3 sp kb3 d3 gnd  sg13_hv_nmos w=1u l=0.45u m=8  ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1u per unit
xsn4 sn kt4 d4 gnd  sg13_hv_nmos w=1u l=0.45u m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1u per unit
xsp4 sp kb4 d4 gnd  sg13_hv_nmos w=1u l=0.45u m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1u per unit
xsn5 sn kt5 d5 gnd  sg13_hv_nmos w=1u l=0.45u m=32 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1u per unit
xsp5 sp kb5 d5 gnd  sg13_hv_nmos w=1u l=0.45u m=32 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1u per unit
xsn6 sn kt6 d6 gnd  sg13_hv_nmos w=1u l=0.45u m=64 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1u per unit
xsp6 sp kb6 d6 gnd  sg13_hv_nmos w=1u l=0.45u m=64 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 1u per unit
xspx sp vdd dx gnd  sg13_hv_nmos w=1u l=0.45u m=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ always on, as a switch
xsbp sp vdd db gnd  sg13_hv_nmos w=1u l=0.45u m=2  ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ bleed path, as a switch
xsbn sn vdd db gnd  sg13_hv_nmos w=1u l=0.45u m=2  ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ bleed path, as a switch

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
xr2p vcc outp gnd  rppd w=4u l=2.3u               $ 167 ohm, 0.24 V swing at 1.45 mA holds the next pair's VCE over 0.4 V hot
xr2n vcc outn gnd  rppd w=4u l=2.3u               $ as xr2p

xq5  outn s1p e2 gnd  npn13G2 Nx=1                $ 1.45 mA, 1.6 mA at fast, under the 1.66 mA peak at its 0.64 V VCE floor (npn13g2_peak.txt)
xq6  outp s1n e2 gnd  npn13G2 Nx=1                $ as xq5
xq7  e2 e2 t2 gnd  npn13G2 Nx=1                   $ diode drop holds the sink's VDS at 0.4 to 0.8 V
xmt2 t2 nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m=13
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ 13 units, 112 uA each near 0.63 V VDS (lv_mirror.txt, typical), 1.45 mA

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
cws1p s1p  gnd  3f                                $ wire estimate, shaping node
cws1n s1n  gnd  3f                                $ wire estimate, shaping node
cwop  outp gnd  5f                                $ wire estimate, output to the next buffer
cwon  outn gnd  5f                                $ wire estimate, output to the next buffer
cwsp  sp   gnd  10f                               $ wire estimate, DAC summing line
cwsn  sn   gnd  10f                               $ wire estimate, DAC summing line
cwe1  e1   gnd  1f                                $ wire estimate
cwe2  e2   gnd  1f                                $ wire estimate
cwvb  vb   gnd  2f                                $ wire estimate
cwnl  nl   gnd  10f                               $ wire estimate, DAC gate line

.ends dcc
