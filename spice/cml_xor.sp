* ============================================================================
* cml_xor.sp
* HBT CML XOR core with input followers and a gated tail
* ============================================================================

* The a input takes the upper quad at vcc level. The b input is shifted one
* VBE down by followers onto the lower pair, so both inputs come from
* stages with rppd loads at vcc. The collectors are the outputs and their
* loads sit outside, so two cores can share one pair of loads and en picks
* the core that steers them.
.subckt cml_xor ap an bp bn en outp outn vcc vdd gnd nbias

* input followers on b
xqfp vcc bp fp gnd  npn13G2 Nx=1                  $ smallest device, 0.36 mA at VCE near 1 V
xqfn vcc bn fn gnd  npn13G2 Nx=1                  $ as xqfp
xrdp fp  sp gnd  rppd w=1u l=7u                   $ 0.65 V drop at 0.35 mA holds the sink's VDS under 1.2 V
xrdn fn  sn gnd  rppd w=1u l=7u                   $ as xrdp
xmfp sp nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m=3
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror units, 119 uA each near 0.82 V VDS (lv_mirror.txt, typical)
xmfn sn nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u m=3
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ as xmfp

* upper quad on a
xq1  outn ap ea gnd  npn13G2 Nx=1                 $ up to 1.2 mA at fast, under the 1.36 mA peak at VCE 0.4 V (npn13g2_peak.txt)
xq2  outp an ea gnd  npn13G2 Nx=1                 $ as xq1
xq3  outp ap eb gnd  npn13G2 Nx=1                 $ as xq1
xq4  outn an eb gnd  npn13G2 Nx=1                 $ as xq1

* lower pair on b, shifted
xq5  ea fp et gnd  npn13G2 Nx=1                   $ whole tail, as xq1, VCE near one VBE
xq6  eb fn et gnd  npn13G2 Nx=1                   $ as xq5

* Tail with its enable in the source leg, so that an idle core leaves its
* mirror at its own gate bias and turns on at its copy current.
xmt  et nbias st gnd  sg13_lv_nmos w=10u l=0.5u m=10
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ mirror units, 10 near 0.7 V VDS, about 1.1 mA (lv_mirror.txt, typical)
xmen st en gnd gnd  sg13_lv_nmos w=10u l=0.13u m=10
+    ad=3.4p as=3.4p pd=20.68u ps=20.68u          $ enable, one switch a unit, its drop small against the unit's VDS

* wire estimates
cwfp fp  gnd  3f                                  $ wire estimate
cwfn fn  gnd  3f                                  $ wire estimate
cwea ea  gnd  1f                                  $ wire estimate
cweb eb  gnd  1f                                  $ wire estimate
cwet et  gnd  2f                                  $ wire estimate
cwst st  gnd  2f                                  $ wire estimate

.ends cml_xor
