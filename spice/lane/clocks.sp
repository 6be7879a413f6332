* ----------------------------------------------------------------------------
* clocks.sp: clock receivers, duty corrector, chain delay and net drivers
* ----------------------------------------------------------------------------

* The chain clock lags the tap mux select by about 45 ps, so every chain
* latch output, one latch delay after its clock, changes in the middle of its
* deselected half. The select and chain nets have drivers of one design, so
* the lag is the three delay buffers, whose rppd loads and cap_cmim set it.
* The 2.5 GHz clock is delayed so that the even and odd streams settle just
* before the chain's retime latches open.
.subckt clocks ck1g25p ck1g25n ck2g5p ck2g5n ck5gp ck5gn c1p c1n c2p c2n selp seln chp chn
+ k6 k5 k4 k3 k2 k1 k0 vcc vdd gnd nbias

* 1.25 GHz net driver, straight from the bench clock. Its net shifts 0.75 V,
* because the first latches on it take data from the level converters,
* whose high level sits 0.1 V below vcc.
xrx1 ck1g25p ck1g25n c1p c1n vcc gnd nbias cml_clkdrv_clamp itail=4m nx=4 ifollow=0.5m shift=0.75

* 2.5 GHz receiver, delay and net driver
xrx2 ck2g5p  ck2g5n  h1p h1n vcc gnd nbias cml_clkbuf itail=1m swing=0.25 nx=1 cside=7u
xdh2 h1p h1n h2p h2n vcc gnd nbias cml_clkbuf itail=1m swing=0.25 nx=1 cside=7u
xb2  h2p h2n c2p c2n vcc gnd nbias cml_clkdrv itail=3m nx=2 ifollow=0.5m

* 5 GHz receiver, duty corrector and select driver
xrx5 ck5gp   ck5gn   f0p f0n vcc gnd nbias cml_clkrx  itail=2m swing=0.25 nx=2
xdcc f0p f0n f1p f1n k6 k5 k4 k3 k2 k1 k0 vcc vdd gnd nbias dcc
xsel f1p f1n selp seln vcc gnd nbias cml_clkdrv itail=6m nx=4 ifollow=1m

* Chain delay and driver. Three limiting stages of 146 ohm and 84 fF settle
* to their full swing within a 5 GHz half period.
xdl1 f1p f1n g1p g1n vcc gnd nbias cml_clkbuf itail=1.7m swing=0.25 nx=2 cside=7.5u
xdl2 g1p g1n g2p g2n vcc gnd nbias cml_clkbuf itail=1.7m swing=0.25 nx=2 cside=7.5u
xdl3 g2p g2n g3p g3n vcc gnd nbias cml_clkbuf itail=1.7m swing=0.25 nx=2 cside=7.5u
xchb g3p g3n chp chn vcc gnd nbias cml_clkdrv itail=8m nx=5 ifollow=1m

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
cw_g3p  g3p  gnd 5f
cw_g3n  g3n  gnd 5f
cw_h1p  h1p  gnd 5f
cw_h1n  h1n  gnd 5f
cw_h2p  h2p  gnd 5f
cw_h2n  h2n  gnd 5f
cw_selp selp gnd 40f
cw_seln seln gnd 40f
cw_chp  chp  gnd 60f
cw_chn  chn  gnd 60f
.ends clocks
