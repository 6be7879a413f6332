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

* Bypass capacitors. The comparator's kickback then returns through the
* follower's 260 ohm instead of the shift resistor.
xcbp ep outp  cap_cmim w=7u l=7u                   $ 74 fF, smallest MIM cell
xcbn en outn  cap_cmim w=7u l=7u                   $ as xcbp

* sinks
xmsp outp nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u           $ mirror unit, 100 uA (lv_gmid.txt)
xmsn outn nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u           $ as xmsp

* wire estimates
cwip inp  gnd  3f                                  $ wire estimate
cwin inn  gnd  3f                                  $ wire estimate
cwep ep   gnd  2f                                  $ wire estimate
cwen en   gnd  2f                                  $ wire estimate
cwop outp gnd  5f                                  $ wire estimate, route to the comparator
cwon outn gnd  5f                                  $ wire estimate, route to the comparator

.ends sense_shift
