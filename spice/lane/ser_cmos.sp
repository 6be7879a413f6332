* ----------------------------------------------------------------------------
* ser_cmos.sp: 32:8 CMOS serialiser levels at clk312 and clk625
* ----------------------------------------------------------------------------

.subckt ser_cmos d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 clk312 clk625 l0 l1 l2 l3 l4 l5 l6 l7 vdd gnd

* 32 to 16 lanes, 625 Mb/s
xm1_0  d0 d16 clk312 s0 vdd gnd cmos_mux2r
xm1_1  d1 d17 clk312 s1 vdd gnd cmos_mux2r
xm1_2  d2 d18 clk312 s2 vdd gnd cmos_mux2r
xm1_3  d3 d19 clk312 s3 vdd gnd cmos_mux2r
xm1_4  d4 d20 clk312 s4 vdd gnd cmos_mux2r
xm1_5  d5 d21 clk312 s5 vdd gnd cmos_mux2r
xm1_6  d6 d22 clk312 s6 vdd gnd cmos_mux2r
xm1_7  d7 d23 clk312 s7 vdd gnd cmos_mux2r
xm1_8  d8 d24 clk312 s8 vdd gnd cmos_mux2r
xm1_9  d9 d25 clk312 s9 vdd gnd cmos_mux2r
xm1_10 d10 d26 clk312 s10 vdd gnd cmos_mux2r
xm1_11 d11 d27 clk312 s11 vdd gnd cmos_mux2r
xm1_12 d12 d28 clk312 s12 vdd gnd cmos_mux2r
xm1_13 d13 d29 clk312 s13 vdd gnd cmos_mux2r
xm1_14 d14 d30 clk312 s14 vdd gnd cmos_mux2r
xm1_15 d15 d31 clk312 s15 vdd gnd cmos_mux2r

* 16 to 8 lanes, 1.25 Gb/s
xm2_0 s0 s8 clk625 l0 vdd gnd cmos_mux2r
xm2_1 s1 s9 clk625 l1 vdd gnd cmos_mux2r
xm2_2 s2 s10 clk625 l2 vdd gnd cmos_mux2r
xm2_3 s3 s11 clk625 l3 vdd gnd cmos_mux2r
xm2_4 s4 s12 clk625 l4 vdd gnd cmos_mux2r
xm2_5 s5 s13 clk625 l5 vdd gnd cmos_mux2r
xm2_6 s6 s14 clk625 l6 vdd gnd cmos_mux2r
xm2_7 s7 s15 clk625 l7 vdd gnd cmos_mux2r

* wire estimates
cw_s0  s0 gnd 10f
cw_s1  s1 gnd 10f
cw_s2  s2 gnd 10f
cw_s3  s3 gnd 10f
cw_s4  s4 gnd 10f
cw_s5  s5 gnd 10f
cw_s6  s6 gnd 10f
cw_s7  s7 gnd 10f
cw_s8  s8 gnd 10f
cw_s9  s9 gnd 10f
cw_s10 s10 gnd 10f
cw_s11 s11 gnd 10f
cw_s12 s12 gnd 10f
cw_s13 s13 gnd 10f
cw_s14 s14 gnd 10f
cw_s15 s15 gnd 10f
cw_l0 l0 gnd 20f
cw_l1 l1 gnd 20f
cw_l2 l2 gnd 20f
cw_l3 l3 gnd 20f
cw_l4 l4 gnd 20f
cw_l5 l5 gnd 20f
cw_l6 l6 gnd 20f
cw_l7 l7 gnd 20f
cw_clk312 clk312 gnd 60f
cw_clk625 clk625 gnd 40f
.ends ser_cmos
