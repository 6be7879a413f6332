* ----------------------------------------------------------------------------
* tx_lane.sp: transistor top level of the transmit slice
* ----------------------------------------------------------------------------

.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ clk312 clk625 ck1g25p ck1g25n ck2g5p ck2g5n ck5gp ck5gn
+ sign0 sign1 sign2 sign3 sign4 sign5
+ mag0 mag1 mag2 mag3 mag4 mag5 mag6 mag7 mag8 mag9 mag10 mag11 mag12 mag13 mag14 mag15 mag16 mag17 mag18 mag19 mag20 mag21 mag22 mag23 mag24 mag25 mag26 mag27 mag28 mag29
+ dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0
+ sa_clk chop sense_en duty_cmp ofs_cmp
+ iref txp txn vcc vdd gnd

* bias
xbias iref nbias vdd gnd bias

* CMOS serialiser
xser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 clk312 clk625 l0 l1 l2 l3 l4 l5 l6 l7 vdd gnd ser_cmos

* clocks
xclk ck1g25p ck1g25n ck2g5p ck2g5n ck5gp ck5gn c1p c1n c2p c2n selp seln chp chn
+ dcc6 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 vcc vdd gnd nbias clocks

* CML tree, the 2.5 Gb/s level captures on the rising and the 5 Gb/s level
* on the falling bench edge
xtree l0 l1 l2 l3 l4 l5 l6 l7 c1p c1n c2n c2p ep en op on vcc vdd gnd nbias tree_cml

* chain, taps and predrivers
xtaps ep en op on chp chn selp seln sign0 sign1 sign2 sign3 sign4 sign5 y0p y0n y1p y1n y2p y2n y3p y3n y4p y4n y5p y5n vcc vdd gnd nbias chain_taps

* driver, offset trim and pads
xdrv y0p y0n y1p y1n y2p y2n y3p y3n y4p y4n y5p y5n mag0 mag1 mag2 mag3 mag4 mag5 mag6 mag7 mag8 mag9 mag10 mag11 mag12 mag13 mag14 mag15 mag16 mag17 mag18 mag19 mag20 mag21 mag22 mag23 mag24 mag25 mag26 mag27 mag28 mag29 txp txn vcc vdd gnd nbias tx_driver
xofs txp txn ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 vcc vdd gnd nbias offset_dac
xpadp txp vcc gnd tx_pad
xpadn txn vcc gnd tx_pad

* duty sense path, the replica on the select net after its last buffer
xdrep selp seln chop dr_p dr_n vcc vdd gnd nbias duty_replica
xdflt dr_p dr_n df_p df_n gnd sense_filter
xdpre df_p df_n da_p da_n vcc gnd nbias preamp
xdsh  da_p da_n ds_p ds_n vcc gnd nbias sense_shift
xdsa  ds_p ds_n sa_on duty_cmp duty_vld vdd gnd strongarm

* offset sense path, the filter on the pads
xoflt txp txn of_p of_n gnd sense_filter
xochp of_p of_n chop oc_p oc_n vcc vdd gnd chopper
xopre oc_p oc_n oa_p oa_n vcc gnd nbias preamp
xosh  oa_p oa_n os_p os_n vcc gnd nbias sense_shift
xosa  os_p os_n sa_on ofs_cmp ofs_vld vdd gnd strongarm

* sense_en low holds both comparators in precharge
xsaen sa_on sa_clk sense_en vdd gnd sg13g2_and2_1

* wire estimates
cw_y0p y0p gnd 15f
cw_y0n y0n gnd 15f
cw_y1p y1p gnd 15f
cw_y1n y1n gnd 15f
cw_y2p y2p gnd 15f
cw_y2n y2n gnd 15f
cw_y3p y3p gnd 15f
cw_y3n y3n gnd 15f
cw_y4p y4p gnd 15f
cw_y4n y4n gnd 15f
cw_y5p y5p gnd 15f
cw_y5n y5n gnd 15f
cw_txp txp gnd 20f
cw_txn txn gnd 20f
.ends tx_lane
