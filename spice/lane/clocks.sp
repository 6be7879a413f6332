* ----------------------------------------------------------------------------
* clocks.sp: clock receivers, duty corrector and chain delay
* ----------------------------------------------------------------------------

* The chain clock lags the tap mux select by about 45 ps, so every chain
* latch output, one latch delay after its clock, changes in the middle of its
* deselected half. The 2.5 GHz clock is delayed by about 50 ps so that the
* even and odd streams settle just before the chain's retime latches open.
.subckt clocks ck1g25p ck1g25n ck2g5p ck2g5n ck5gp ck5gn c1p c1n c2p c2n selp seln chp chn
+ k6 k5 k4 k3 k2 k1 k0 vcc vdd gnd nbias

* receivers
xrx1 ck1g25p ck1g25n c1p c1n vcc gnd nbias cml_clkbuf itail=4m swing=0.3
xrx2 ck2g5p  ck2g5n  h1p h1n vcc gnd nbias cml_clkbuf itail=1m swing=0.4
xdl2 h1p h1n h2p h2n vcc gnd nbias cml_clkbuf itail=1m swing=0.4
xb2  h2p h2n c2p c2n vcc gnd nbias cml_clkbuf itail=3m swing=0.3
xrx5 ck5gp   ck5gn   f0p f0n vcc gnd nbias cml_clkbuf itail=4m swing=0.3

* duty corrector and select driver
xdcc f0p f0n f1p f1n k6 k5 k4 k3 k2 k1 k0 vcc vdd gnd nbias dcc
xsel f1p f1n selp seln vcc gnd nbias cml_clkbuf itail=8m swing=0.3

* chain delay and driver
xdl1 f1p f1n g1p g1n vcc gnd nbias cml_clkbuf itail=1m swing=0.4
xdl3 g1p g1n g2p g2n vcc gnd nbias cml_clkbuf itail=2m swing=0.3
xchb g2p g2n chp chn vcc gnd nbias cml_clkbuf itail=8m swing=0.3

* wire estimates
cw_c1p  c1p  gnd 40f
cw_c1n  c1n  gnd 40f
cw_c2p  c2p  gnd 25f
cw_c2n  c2n  gnd 25f
cw_f0p  f0p  gnd 5f
cw_f0n  f0n  gnd 5f
cw_f1p  f1p  gnd 8f
cw_f1n  f1n  gnd 8f
cw_g1p  g1p  gnd 5f
cw_g1n  g1n  gnd 5f
cw_g2p  g2p  gnd 5f
cw_g2n  g2n  gnd 5f
cw_h1p  h1p  gnd 5f
cw_h1n  h1n  gnd 5f
cw_h2p  h2p  gnd 5f
cw_h2n  h2n  gnd 5f
cw_selp selp gnd 40f
cw_seln seln gnd 40f
cw_chp  chp  gnd 60f
cw_chn  chn  gnd 60f
.ends clocks
