* ----------------------------------------------------------------------------
* tree_cml.sp: 8:2 CML mux tree at ck1g25 and ck2g5
* ----------------------------------------------------------------------------

* Retimed 2:1 selector in the three-latch form. Both inputs are captured on
* the rising edge of ck, then y carries a while ck is high and b while ck is low.
.subckt retmux_cml ap an bp bn ckp ckn yp yn vcc gnd nbias itail=1m nx=1
xla  ap  an  ckn ckp ra_p ra_n vcc gnd nbias cml_latch itail={itail} swing=0.25 nx={nx}
xlb1 bp  bn  ckn ckp rb_p rb_n vcc gnd nbias cml_latch itail={itail} swing=0.25 nx={nx}
xlb2 rb_p rb_n ckp ckn sb_p sb_n vcc gnd nbias cml_latch itail={itail} swing=0.25 nx={nx}
xsel ra_p ra_n sb_p sb_n ckp ckn yp yn vcc gnd nbias cml_mux2 itail={itail} swing=0.25 nx={nx}

* wire estimates
cw_rap ra_p gnd 3f
cw_ran ra_n gnd 3f
cw_rbp rb_p gnd 3f
cw_rbn rb_n gnd 3f
cw_sbp sb_p gnd 3f
cw_sbn sb_n gnd 3f
.ends retmux_cml

* ----------------------------------------------------------------------------
* 8 lanes at 1.25 Gb/s to the even and odd 5 Gb/s streams
* ----------------------------------------------------------------------------

* The clock pins carry the sampling polarity of each level: the lane swaps
* p and n where a level must capture on the falling bench edge.
.subckt tree_cml l0 l1 l2 l3 l4 l5 l6 l7 c1p c1n c2p c2n ep en op on vcc vdd gnd nbias

* level converters
xlv0 l0 a0p a0n vdd vcc gnd nbias lvl_cmos2cml
xlv1 l1 a1p a1n vdd vcc gnd nbias lvl_cmos2cml
xlv2 l2 a2p a2n vdd vcc gnd nbias lvl_cmos2cml
xlv3 l3 a3p a3n vdd vcc gnd nbias lvl_cmos2cml
xlv4 l4 a4p a4n vdd vcc gnd nbias lvl_cmos2cml
xlv5 l5 a5p a5n vdd vcc gnd nbias lvl_cmos2cml
xlv6 l6 a6p a6n vdd vcc gnd nbias lvl_cmos2cml
xlv7 l7 a7p a7n vdd vcc gnd nbias lvl_cmos2cml

* 8 to 4 lanes, 2.5 Gb/s
xr1_0 a0p a0n a4p a4n c1p c1n b0p b0n vcc gnd nbias retmux_cml itail=1m nx=1
xr1_1 a1p a1n a5p a5n c1p c1n b1p b1n vcc gnd nbias retmux_cml itail=1m nx=1
xr1_2 a2p a2n a6p a6n c1p c1n b2p b2n vcc gnd nbias retmux_cml itail=1m nx=1
xr1_3 a3p a3n a7p a7n c1p c1n b3p b3n vcc gnd nbias retmux_cml itail=1m nx=1

* 4 to 2 lanes, 5 Gb/s. 1.3 mA an emitter, under the 1.36 mA peak at VCE
* 0.4 V (npn13g2_peak.txt); at 0.75 mA the data pairs' VBE less the swing
* left 0.391 V of VCE at the slow corner (headroom bench), 0.413 V now.
xr2_0 b0p b0n b2p b2n c2p c2n ep en vcc gnd nbias retmux_cml itail=2.6m nx=2
xr2_1 b1p b1n b3p b3n c2p c2n op on vcc gnd nbias retmux_cml itail=2.6m nx=2

* wire estimates
cw_a0p a0p gnd 10f
cw_a0n a0n gnd 10f
cw_a1p a1p gnd 10f
cw_a1n a1n gnd 10f
cw_a2p a2p gnd 10f
cw_a2n a2n gnd 10f
cw_a3p a3p gnd 10f
cw_a3n a3n gnd 10f
cw_a4p a4p gnd 10f
cw_a4n a4n gnd 10f
cw_a5p a5p gnd 10f
cw_a5n a5n gnd 10f
cw_a6p a6p gnd 10f
cw_a6n a6n gnd 10f
cw_a7p a7p gnd 10f
cw_a7n a7n gnd 10f
cw_b0p b0p gnd 8f
cw_b0n b0n gnd 8f
cw_b1p b1p gnd 8f
cw_b1n b1n gnd 8f
cw_b2p b2p gnd 8f
cw_b2n b2n gnd 8f
cw_b3p b3p gnd 8f
cw_b3n b3n gnd 8f
cw_ep  ep  gnd 8f
cw_en  en  gnd 8f
cw_op  op  gnd 8f
cw_on  on  gnd 8f
.ends tree_cml
