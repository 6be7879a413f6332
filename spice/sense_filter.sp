* ============================================================================
* sense_filter.sp
* Three-pole differential RC filter of the sense paths
* ============================================================================

.subckt sense_filter inp inn outp outn gnd

* Each stage has three times the resistance and a third of the capacitance
* of the one before, so the stages barely load each other and the poles sit
* at 0.6, 1.0 and 3.0 ns. The first resistor is 1.5 kohm so that the filter
* takes under 2 % of the pad's 26 ohm at the line rate.

* first pole
xr1p inp m1p gnd  rppd w=1u l=5.6u                 $ 1.5 kohm, 1.7 % of the pad load at 5 GHz
xr1n inn m1n gnd  rppd w=1u l=5.6u                 $ as xr1p
xc1p m1p gnd  cap_cmim w=22.5u l=22.5u             $ 0.8 pF, 1.2 ns with xr1p
xc1n m1n gnd  cap_cmim w=22.5u l=22.5u             $ as xc1p

* second pole
xr2p m1p m2p gnd  rppd w=1u l=17.2u                $ 4.5 kohm, three times xr1p
xr2n m1n m2n gnd  rppd w=1u l=17.2u                $ as xr2p
xc2p m2p gnd  cap_cmim w=12.9u l=12.9u             $ 0.27 pF, a third of xc1p
xc2n m2n gnd  cap_cmim w=12.9u l=12.9u             $ as xc2p

* third pole
xr3p m2p outp gnd  rppd w=1u l=51.8u               $ 13.5 kohm, 2 mV of drop at the followers' 0.13 uA base current
xr3n m2n outn gnd  rppd w=1u l=51.8u               $ as xr3p
xc3p outp gnd  cap_cmim w=7u l=7u                  $ 74 fF, smallest MIM cell, with the load's 15 fF a ninth of xc1p
xc3n outn gnd  cap_cmim w=7u l=7u                  $ as xc3p

* wire estimates
cwip inp  gnd  5f                                  $ wire estimate, route from the pad or replica
cwin inn  gnd  5f                                  $ wire estimate, route from the pad or replica
cwop outp gnd  3f                                  $ wire estimate
cwon outn gnd  3f                                  $ wire estimate

.ends sense_filter
