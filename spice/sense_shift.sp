* ============================================================================
* sense_shift.sp
* HBT follower level shift into the StrongARM
* ============================================================================

.subckt sense_shift inp inn outp outn vcc gnd nbias

* Both paths bring their inputs in near vcc - 0.3 V. One VBE and 0.52 V
* below that, the output sits between 0.7 and 1.1 V at every corner, the
* common-mode range of the comparator's NMOS pair.

* followers
* Four instances a side cut the kit's 10 % area error between the sides to
* 1.9 mV. The swap ahead of them cancels it, but it still takes loop range.
xqp1 vcc inp ep gnd  npn13G2 Nx=1                  $ 25 uA each, VBE 0.75 V, VCE = vcc - input + VBE
xqp2 vcc inp ep gnd  npn13G2 Nx=1                  $ as xqp1
xqp3 vcc inp ep gnd  npn13G2 Nx=1                  $ as xqp1
xqp4 vcc inp ep gnd  npn13G2 Nx=1                  $ as xqp1
xqn1 vcc inn en gnd  npn13G2 Nx=1                  $ as xqp1
xqn2 vcc inn en gnd  npn13G2 Nx=1                  $ as xqp1
xqn3 vcc inn en gnd  npn13G2 Nx=1                  $ as xqp1
xqn4 vcc inn en gnd  npn13G2 Nx=1                  $ as xqp1

* level shift
xrsp ep outp gnd  rppd w=1u l=19.85u               $ 5.2 kohm, 0.52 V at 100 uA
xrsn en outn gnd  rppd w=1u l=19.85u               $ as xrsp

* Kickback capacitors. Each precharge of the comparator lifts its inputs by
* some 30 fC, which the follower cannot pull down faster than its sink
* current allows. The bypass and ground capacitors hold that kick to about
* 0.1 V, so the output stays under 1.26 V.
xcbp ep outp  cap_cmim w=10u l=10u                 $ 150 fF, returns the kick through the follower's 260 ohm
xcbn en outn  cap_cmim w=10u l=10u                 $ as xcbp
xcgp outp gnd  cap_cmim w=10u l=10u                $ 150 fF, halves the kick again
xcgn outn gnd  cap_cmim w=10u l=10u                $ as xcgp

* Sinks. The output moves the sink's VDS, and every 10 uA of current it
* costs moves the output by 52 mV through the shift resistor, so the sinks
* are 2 um long: 75 kohm of output resistance against 30 kohm for the
* 0.5 um mirror unit, for a gain near 0.9 instead of 0.85.
xmsp outp nbias gnd gnd  sg13_lv_nmos w=20u l=2u
+    ad=6.8p as=6.8p pd=40.68u ps=40.68u           $ 105 uA at nbias, 75 kohm at 0.8 V
xmsn outn nbias gnd gnd  sg13_lv_nmos w=20u l=2u
+    ad=6.8p as=6.8p pd=40.68u ps=40.68u           $ as xmsp

* wire estimates
cwip inp  gnd  3f                                  $ wire estimate
cwin inn  gnd  3f                                  $ wire estimate
cwep ep   gnd  2f                                  $ wire estimate
cwen en   gnd  2f                                  $ wire estimate
cwop outp gnd  5f                                  $ wire estimate, route to the comparator
cwon outn gnd  5f                                  $ wire estimate, route to the comparator

.ends sense_shift
