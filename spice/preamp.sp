* ============================================================================
* preamp.sp
* Resistively loaded HBT preamplifier of the sense paths
* ============================================================================

.subckt preamp inp inn outp outn vcc gnd nbias

* The inputs arrive near vcc - 0.3 V from the filter or the swap. The
* outputs sit 0.30 to 0.35 V under vcc whatever the pad level, so the
* followers and the comparator behind them see one common mode at every
* preset. A rise of inp pulls outn down.

* pair
* The kit draws a 10 % area error for every instance, 2.6 mV of VBE, so four
* instances a side give about 1.8 mV of offset (sigma) across the pair.
xqp1 outn inp e gnd  npn13G2 Nx=1                  $ 6 uA each, VCE 0.3 to 0.75 V, gm 0.9 IC/VT already at 50 uA (npn13g2_ft.txt)
xqp2 outn inp e gnd  npn13G2 Nx=1                  $ as xqp1
xqp3 outn inp e gnd  npn13G2 Nx=1                  $ as xqp1
xqp4 outn inp e gnd  npn13G2 Nx=1                  $ as xqp1
xqn1 outp inn e gnd  npn13G2 Nx=1                  $ as xqp1
xqn2 outp inn e gnd  npn13G2 Nx=1                  $ as xqp1
xqn3 outp inn e gnd  npn13G2 Nx=1                  $ as xqp1
xqn4 outp inn e gnd  npn13G2 Nx=1                  $ as xqp1

* Neutralisation. Each pair device's collector-base capacitance, multiplied
* by the gain, took 4.2 mV of the filter's 8 mV at a chop edge, and 8 to
* 10 ns later the swapped level was still 4 % short (chopper bench,
* typical). A junction of the same size from each input to the output in
* phase cancels the multiplied part.
xdp1 outp inp inp gnd  npn13G2 Nx=1                $ base and emitter tied, collector-base junction alone
xdp2 outp inp inp gnd  npn13G2 Nx=1                $ as xdp1
xdp3 outp inp inp gnd  npn13G2 Nx=1                $ as xdp1
xdp4 outp inp inp gnd  npn13G2 Nx=1                $ as xdp1
xdn1 outn inn inn gnd  npn13G2 Nx=1                $ as xdp1
xdn2 outn inn inn gnd  npn13G2 Nx=1                $ as xdp1
xdn3 outn inn inn gnd  npn13G2 Nx=1                $ as xdp1
xdn4 outn inn inn gnd  npn13G2 Nx=1                $ as xdp1

* loads
xrlp vcc outp gnd  rppd w=1u l=50u                 $ 13 kohm, 0.32 V at 25 uA, gain near 0.32 V / VT
xrln vcc outn gnd  rppd w=1u l=50u                 $ as xrlp

* Tail. The common emitter sits some 1.45 V above gnd, past the lv limit,
* so a resistor takes about 0.88 V before the mirror device. The pair's
* input resistance loads the swap's 7 kohm switches, so the tail is half a
* mirror unit: with a full unit the slow corner lost 5 % of the level
* across the switches (chopper bench).
xrt  e t gnd  rppd w=1u l=69u                      $ 18 kohm, 0.88 V at 49 uA
xmt  t nbias gnd gnd  sg13_lv_nmos w=5u l=0.5u
+    ad=1.7p as=1.7p pd=10.68u ps=10.68u           $ half a mirror unit, 49 uA where the full unit gives 109 to 111 uA (lv_mirror.txt, typical)

* wire estimates
cwip inp  gnd  3f                                  $ wire estimate
cwin inn  gnd  3f                                  $ wire estimate
cwe  e    gnd  2f                                  $ wire estimate
cwt  t    gnd  1f                                  $ wire estimate
cwop outp gnd  3f                                  $ wire estimate, route to the followers
cwon outn gnd  3f                                  $ wire estimate, route to the followers

.ends preamp
