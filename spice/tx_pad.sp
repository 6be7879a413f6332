* ============================================================================
* tx_pad.sp
* Transmit pad with ESD diodes, 200 fF in all
* ============================================================================

.subckt tx_pad pad vcc gnd

* ESD clamps
xdp  vcc pad gnd  diodevdd_2kv                    $ kit 2 kV clamp to vcc, 48.4 fF with the lower clamp at vcc - 0.27 V
xdn  vcc pad gnd  diodevss_2kv                    $ kit 2 kV clamp to gnd

* pad capacitance
xcp  pad gnd  cap_cmim w=10u l=10u                $ 151.6 fF, brings the pad to 200 fF with the clamps

.ends tx_pad
