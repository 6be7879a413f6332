* ----------------------------------------------------------------------------
* chain_taps.sp: 5 GHz latch chain, tap muxes and predrivers
* ----------------------------------------------------------------------------

* Phase A is chp high. Even positions change in phase A and odd positions in
* phase B. Each tap mux passes the even stream while sel is low, so that the
* even stream is held while it is selected.
.subckt chain_taps ep en op on chp chn selp seln s0 s1 s2 s3 s4 s5 y0p y0n y1p y1n y2p y2n y3p y3n y4p y4n y5p y5n vcc vdd gnd nbias

* retime, one latch on even and two on odd
xre  ep en chp chn e0p e0n vcc gnd nbias cml_latch itail=2.3m swing=0.25 nx=2
xro1 op on chp chn r0p r0n vcc gnd nbias cml_latch itail=2.3m swing=0.25 nx=2
xro2 r0p r0n chn chp o0p o0n vcc gnd nbias cml_latch itail=2.3m swing=0.25 nx=2

* one-UI shifts, the streams swap at each position
xse1 o0p o0n chp chn e1p e1n vcc gnd nbias cml_latch itail=2.3m swing=0.25 nx=2
xso1 e0p e0n chn chp o1p o1n vcc gnd nbias cml_latch itail=2.3m swing=0.25 nx=2
xse2 o1p o1n chp chn e2p e2n vcc gnd nbias cml_latch itail=2.3m swing=0.25 nx=2
xso2 e1p e1n chn chp o2p o2n vcc gnd nbias cml_latch itail=2.3m swing=0.25 nx=2
xse3 o2p o2n chp chn e3p e3n vcc gnd nbias cml_latch itail=2.3m swing=0.25 nx=2
xso3 e2p e2n chn chp o3p o3n vcc gnd nbias cml_latch itail=2.3m swing=0.25 nx=2
xse4 o3p o3n chp chn e4p e4n vcc gnd nbias cml_latch itail=2.3m swing=0.25 nx=2
xso4 e3p e3n chn chp o4p o4n vcc gnd nbias cml_latch itail=2.3m swing=0.25 nx=2
xse5 o4p o4n chp chn e5p e5n vcc gnd nbias cml_latch itail=2.3m swing=0.25 nx=2
xso5 e4p e4n chn chp o5p o5n vcc gnd nbias cml_latch itail=2.3m swing=0.25 nx=2

* tap muxes, position k feeds tap k
xtm0 e0p e0n o0p o0n seln selp t0p t0n vcc gnd nbias cml_mux2 itail=4m swing=0.25 nx=3
xtm1 e1p e1n o1p o1n seln selp t1p t1n vcc gnd nbias cml_mux2 itail=4m swing=0.25 nx=3
xtm2 e2p e2n o2p o2n seln selp t2p t2n vcc gnd nbias cml_mux2 itail=4m swing=0.25 nx=3
xtm3 e3p e3n o3p o3n seln selp t3p t3n vcc gnd nbias cml_mux2 itail=4m swing=0.25 nx=3
xtm4 e4p e4n o4p o4n seln selp t4p t4n vcc gnd nbias cml_mux2 itail=4m swing=0.25 nx=3
xtm5 e5p e5n o5p o5n seln selp t5p t5n vcc gnd nbias cml_mux2 itail=4m swing=0.25 nx=3

* predrivers, sign XOR and level shift, tails at about 1 mA a driver base
xpd0 t0p t0n s0 y0p y0n vcc vdd gnd nbias predriver itail=6m nx=2                $ pre-cursor, 6 bases a side
xpd1 t1p t1n s1 y1p y1n vcc vdd gnd nbias predriver itail=12m nx=4 shift=0.30    $ main, 12 bases a side, lower shift for its 2.06 mA cells
xpd2 t2p t2n s2 y2p y2n vcc vdd gnd nbias predriver itail=8.4m nx=3 shift=0.30   $ post1, 8 bases a side, lower shift for its 2.06 mA cells
xpd3 t3p t3n s3 y3p y3n vcc vdd gnd nbias predriver itail=6m nx=2                $ post2, 6 bases a side
xpd4 t4p t4n s4 y4p y4n vcc vdd gnd nbias predriver itail=6m nx=2                $ post3, 6 bases a side
xpd5 t5p t5n s5 y5p y5n vcc vdd gnd nbias predriver itail=6m nx=2                $ post4, 6 bases a side

* wire estimates
cw_e0p e0p gnd 6f
cw_e0n e0n gnd 6f
cw_o0p o0p gnd 6f
cw_o0n o0n gnd 6f
cw_e1p e1p gnd 6f
cw_e1n e1n gnd 6f
cw_o1p o1p gnd 6f
cw_o1n o1n gnd 6f
cw_e2p e2p gnd 6f
cw_e2n e2n gnd 6f
cw_o2p o2p gnd 6f
cw_o2n o2n gnd 6f
cw_e3p e3p gnd 6f
cw_e3n e3n gnd 6f
cw_o3p o3p gnd 6f
cw_o3n o3n gnd 6f
cw_e4p e4p gnd 6f
cw_e4n e4n gnd 6f
cw_o4p o4p gnd 6f
cw_o4n o4n gnd 6f
cw_e5p e5p gnd 6f
cw_e5n e5n gnd 6f
cw_o5p o5p gnd 6f
cw_o5n o5n gnd 6f
cw_t0p t0p gnd 10f
cw_t0n t0n gnd 10f
cw_t1p t1p gnd 10f
cw_t1n t1n gnd 10f
cw_t2p t2p gnd 10f
cw_t2n t2n gnd 10f
cw_t3p t3p gnd 10f
cw_t3n t3n gnd 10f
cw_t4p t4p gnd 10f
cw_t4n t4n gnd 10f
cw_t5p t5p gnd 10f
cw_t5n t5n gnd 10f
cw_r0p r0p gnd 4f
cw_r0n r0n gnd 4f
.ends chain_taps
