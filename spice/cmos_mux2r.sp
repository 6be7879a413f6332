* ============================================================================
* cmos_mux2r.sp: retimed static CMOS 2:1 mux
* ============================================================================
* Sizes use tables/lv_gmid.txt: Cgg about 1.9 fF/um (nmos) and 1.6 fF/um (pmos) at
* L = 0.13 um, and 428 against 165 uA/um of drive at full gate voltage.
.subckt cmos_mux2r a b ck y vdd gnd

* ---------------------------------------------------------------------------
* Local clock phases
* ---------------------------------------------------------------------------
xmckbn  ckb  ck   gnd  gnd  sg13_lv_nmos w=4.5u  l=0.13u ad=1.53p  as=1.53p  pd=9.68u  ps=9.68u   $ sole ck load, 19 fF, 16 blocks behind 50 ohm give 16 ps
xmckbp  ckb  ck   vdd  vdd  sg13_lv_pmos w=6.75u l=0.13u ad=2.30p  as=2.30p  pd=14.18u ps=14.18u  $ 1.5x nmos
xmckdn  ckd  ckb  gnd  gnd  sg13_lv_nmos w=4.5u  l=0.13u ad=1.53p  as=1.53p  pd=9.68u  ps=9.68u   $ fan-out 1.4 into 26 fF of mux and latch gates
xmckdp  ckd  ckb  vdd  vdd  sg13_lv_pmos w=6.75u l=0.13u ad=2.30p  as=2.30p  pd=14.18u ps=14.18u  $ 1.5x nmos
cwckb   ckb  gnd  2f                                                                              $ wire estimate
cwckd   ckd  gnd  2f                                                                              $ wire estimate

* ---------------------------------------------------------------------------
* Lane a latch, transparent while ck high
* ---------------------------------------------------------------------------
xmatn   a    ckd  xa   gnd  sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   $ input gate, drives one inverter
xmatp   a    ckb  xa   vdd  sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   $ input gate, drives one inverter
xmain   qan  xa   gnd  gnd  sg13_lv_nmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ fan-out 5 into the mux input, 1.4 ns to settle
xmaip   qan  xa   vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u   $ 1.5x nmos
xmafn1  xa   ckb  xan  gnd  sg13_lv_nmos w=0.3u  l=0.13u ad=0.10p  as=0.10p  pd=1.28u  ps=1.28u   $ weak keeper, loses to the input gate
xmafn2  xan  qan  gnd  gnd  sg13_lv_nmos w=0.3u  l=0.13u ad=0.10p  as=0.10p  pd=1.28u  ps=1.28u   $ weak keeper
xmafp1  xa   ckd  xap  vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.10p  as=0.10p  pd=1.28u  ps=1.28u   $ weak keeper
xmafp2  xap  qan  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.10p  as=0.10p  pd=1.28u  ps=1.28u   $ weak keeper

* ---------------------------------------------------------------------------
* Lane b master latch, transparent while ck high
* ---------------------------------------------------------------------------
xmbtn   b    ckd  xb   gnd  sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   $ input gate, drives one inverter
xmbtp   b    ckb  xb   vdd  sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   $ input gate, drives one inverter
xmbin   bmn  xb   gnd  gnd  sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   $ drives the slave input gate only
xmbip   bmn  xb   vdd  vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.26p  as=0.26p  pd=2.18u  ps=2.18u   $ 1.5x nmos
xmbfn1  xb   ckb  xbn  gnd  sg13_lv_nmos w=0.3u  l=0.13u ad=0.10p  as=0.10p  pd=1.28u  ps=1.28u   $ weak keeper
xmbfn2  xbn  bmn  gnd  gnd  sg13_lv_nmos w=0.3u  l=0.13u ad=0.10p  as=0.10p  pd=1.28u  ps=1.28u   $ weak keeper
xmbfp1  xb   ckd  xbp  vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.10p  as=0.10p  pd=1.28u  ps=1.28u   $ weak keeper
xmbfp2  xbp  bmn  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.10p  as=0.10p  pd=1.28u  ps=1.28u   $ weak keeper

* ---------------------------------------------------------------------------
* Lane b slave latch, transparent while ck low
* ---------------------------------------------------------------------------
xmstn   bmn  ckb  xs   gnd  sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   $ input gate, drives one inverter
xmstp   bmn  ckd  xs   vdd  sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   $ input gate, drives one inverter
xmsin   bs   xs   gnd  gnd  sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   $ drives one small inverter
xmsip   bs   xs   vdd  vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.26p  as=0.26p  pd=2.18u  ps=2.18u   $ 1.5x nmos
xmsfn1  xs   ckd  xsn  gnd  sg13_lv_nmos w=0.3u  l=0.13u ad=0.10p  as=0.10p  pd=1.28u  ps=1.28u   $ weak keeper
xmsfn2  xsn  bs   gnd  gnd  sg13_lv_nmos w=0.3u  l=0.13u ad=0.10p  as=0.10p  pd=1.28u  ps=1.28u   $ weak keeper
xmsfp1  xs   ckb  xsp  vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.10p  as=0.10p  pd=1.28u  ps=1.28u   $ weak keeper
xmsfp2  xsp  bs   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.10p  as=0.10p  pd=1.28u  ps=1.28u   $ weak keeper

* The extra inverter delays the slave's new bit past the mux deselect at the falling edge
xmbon   qbn  bs   gnd  gnd  sg13_lv_nmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ fan-out 5 into the mux input, 0.6 ns to settle
xmbop   qbn  bs   vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u   $ 1.5x nmos

* ---------------------------------------------------------------------------
* Output selector, lane a while ck low, lane b while ck high
* ---------------------------------------------------------------------------
* The clock devices sit at the output, so each select edge only has to switch them
xmyan1  y    ckb  yan  gnd  sg13_lv_nmos w=5u    l=0.13u ng=2 ad=0.85p as=1.70p pd=6.68u  ps=11.36u  $ stack drives 25 fF, 10 fF wire and the next input
xmyan2  yan  qan  gnd  gnd  sg13_lv_nmos w=5u    l=0.13u ng=2 ad=0.85p as=1.70p pd=6.68u  ps=11.36u  $ as the clock device
xmyap1  y    ckd  yap  vdd  sg13_lv_pmos w=7.5u  l=0.13u ng=2 ad=1.28p as=2.55p pd=8.18u  ps=16.36u  $ 1.5x nmos
xmyap2  yap  qan  vdd  vdd  sg13_lv_pmos w=7.5u  l=0.13u ng=2 ad=1.28p as=2.55p pd=8.18u  ps=16.36u  $ 1.5x nmos
xmybn1  y    ckd  ybn  gnd  sg13_lv_nmos w=5u    l=0.13u ng=2 ad=0.85p as=1.70p pd=6.68u  ps=11.36u  $ as lane a
xmybn2  ybn  qbn  gnd  gnd  sg13_lv_nmos w=5u    l=0.13u ng=2 ad=0.85p as=1.70p pd=6.68u  ps=11.36u  $ as lane a
xmybp1  y    ckb  ybp  vdd  sg13_lv_pmos w=7.5u  l=0.13u ng=2 ad=1.28p as=2.55p pd=8.18u  ps=16.36u  $ as lane a
xmybp2  ybp  qbn  vdd  vdd  sg13_lv_pmos w=7.5u  l=0.13u ng=2 ad=1.28p as=2.55p pd=8.18u  ps=16.36u  $ as lane a
cwqan   qan  gnd  1f                                                                              $ wire estimate
cwqbn   qbn  gnd  1f                                                                              $ wire estimate
cwy     y    gnd  2f                                                                              $ wire estimate, cell internal
.ends cmos_mux2r
