* ============================================================================
* preamp.sp
* Resistively loaded HBT preamplifier of the sense paths
* ============================================================================

.subckt preamp inp inn outp outn vcc gnd nbias

* The inputs arrive near vcc - 0.3 V from the filter or the swap, and the
* outputs sit 0.3 V under vcc whatever the pad level, so the followers and
* the comparator behind them see one common mode at every preset. A rise
* of inp pulls outn down.

* pair
* The kit draws a 10 % area error for every instance, 2.6 mV of VBE, so four
* instances a side give about 1.8 mV of offset (sigma) across the pair.
xqp1 outn inp e gnd  npn13G2 Nx=1                  $ 13 uA each, gm near IC/VT, VCE 0.7 V
xqp2 outn inp e gnd  npn13G2 Nx=1                  $ as xqp1
xqp3 outn inp e gnd  npn13G2 Nx=1                  $ as xqp1
xqp4 outn inp e gnd  npn13G2 Nx=1                  $ as xqp1
xqn1 outp inn e gnd  npn13G2 Nx=1                  $ as xqp1
xqn2 outp inn e gnd  npn13G2 Nx=1                  $ as xqp1
xqn3 outp inn e gnd  npn13G2 Nx=1                  $ as xqp1
xqn4 outp inn e gnd  npn13G2 Nx=1                  $ as xqp1

* loads
xrlp vcc outp gnd  rppd w=2u l=44u                 $ 5.8 kohm, 0.3 V at 52 uA, gain about 11 with 2 mS
xrln vcc outn gnd  rppd w=2u l=44u                 $ as xrlp

* Tail. The common emitter sits some 1.45 V above gnd, past the lv limit,
* so a resistor takes 0.85 V before the mirror unit.
xrt  e t gnd  rppd w=1u l=30.5u                    $ 8 kohm, 0.85 V at 105 uA, leaves 0.4 to 0.9 V of VDS
xmt  t nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u           $ mirror unit, 104 to 111 uA at 0.45 to 0.6 V of VDS

* wire estimates
cwip inp  gnd  3f                                  $ wire estimate
cwin inn  gnd  3f                                  $ wire estimate
cwe  e    gnd  2f                                  $ wire estimate
cwt  t    gnd  1f                                  $ wire estimate
cwop outp gnd  3f                                  $ wire estimate, route to the followers
cwon outn gnd  3f                                  $ wire estimate, route to the followers

.ends preamp
