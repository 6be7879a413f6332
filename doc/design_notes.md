# glowtap design notes

Each note records a design failure met while the first-cut blocks and the lane were built, with its cause and its fix. Figures name the bench and corner that gave them.

## 1 CML latch, mux and clock buffer

**Idle pair emitter floats up.** The upper pair that is not selected carries almost no current, so its emitter rose toward its bases and left the low-side HBT under 0.4 V of VCE. The next clock edge then had to discharge that node. An rhigh bleed of about 90 uA from each upper emitter to the clock pair's emitter holds it.

**Output glitch at each clock edge.** At a clock or select edge the common emitter drops by half the clock swing, and the tail's drain capacitance took most of the tail current for about 10 ps. A 1 mA latch holding its state fell to within 0.136 V of the crossing. A 0.15 V rsil step above the NMOS tail and the larger bleed raised the margin to 0.196 V (latch unit bench, typical). The remaining dip is printed by the unit benches as edge margin.

**lv NMOS above 1.2 V.** Follower sinks and the clock buffer's tail would have sat near vcc less one VBE. A 0.55 V rppd drop in each follower leg holds the sinks at 1.02 V or less (typical).

**Clock buffer too fast to serve as a delay.** One buffer gave only 3 to 10 ps (cml_delay.txt), so each output carries the smallest cap_cmim cell (73.5 fF). One copy at 1 mA and 0.4 V gives about 25 ps.

**Clock buffer level shift ran away in the lane's operating point.** The buffer first dropped one VBE through a diode-connected HBT in its tail. In the whole-lane deck the operating point failed with a NaN in that device's thermal node. The diode was replaced by an rppd drop of 0.6 V at the tail current.

**Mirror gain.** A tail at 0.6 to 0.8 V of VDS carries 1.05 to 1.15 times the reference, because the reference diode sits at 0.42 V. This is not corrected yet and is one reason why the latches draw more than their budget (1.53 mA for a 1 mA latch, typical).

## 2 CMOS serialiser and level converter

**Mux delay.** The first cut gave up to 217 ps from ck to y (typical). Larger clock inverters and output stage brought it to 121 ps typical and 165 ps slow. An output inverter after a small tri-state node made it worse and was removed.

**Level converter tail collapse.** Driving the NMOS pair from a and its inverted copy left both gates low for one inverter delay. The tail fell to 0.05 V and the pair VDS rose to 1.78 V. A delay-matched pass gate on the other side, with output inverters that rise fast and fall slowly, keeps the gates overlapping high.

**Level converter drain float.** The off side's drain floated to about 1.57 V and the next edge kicked it higher. A 1 um NMOS bleed to the tail node holds VDS at 1.36 V or less.

**Level converter cascode VCE at fast.** With the cascode base at 0.775 vcc the VCE reached 1.43 V at the fast corner. The base now sits at 0.81 vcc.

**Converter swing tracks rsil (open).** The tail current is set by the mirror, so the swing follows rsil over process and temperature: 413 mV at slow and 250 mV at fast.

## 3 Predriver, driver and offset DAC

**Tail reference 29 % high.** The NMOS mirror's drain sat at 1.34 V against 0.42 V on the bias diode, and the lv unit gains about 4 % per 100 mV of VDS. An lv cascode gated from a two-VGS stack holds the error to -2.6 % and +2.4 % over the corners.

**hv cascode starved.** An hv NMOS cascode with its gate at vdd went into triode, because the hv threshold with body effect is about 1 V. The same was met in the duty corrector's tail.

**Predriver tail switch drop.** A 40 um switch dropped 0.19 V. It is 100 um wide now and drops 80 mV.

**Offset DAC unit too small.** A 1.1 um unit gave 7.5 uA instead of 10.8 uA (narrow-width effect). The unit is 1.65 um wide.

**Driver netlist by hand.** The driver was first written by a generator script, which hid the unit structure and its size reasons in code. It is now one hand-written file with a tail-unit subcircuit (one npn13G2 and its rppd degeneration), binary groups of 2, 4, 8 and 16 units built from it, one subcircuit for each tap size (6, 12 and 20 mA) and one tail reference subcircuit used three times. Every unit is still its own instance, so the kit draws its own area and resistor error for each. The devices, sizes, wire estimates, keep-alive sinks and references are those of the generated netlist, and the launch bench gives the same figures to its last printed digit at the typical corner (swing 1060.3 mVppd, largest HBT VCE 1.3669 V, 300 HBTs probed, `signoff sim signoff/glowtap.toml launch --corner typical` before and after). The launch bench's HBT probe now walks the subcircuit hierarchy, because it found the HBTs only at the driver's top level and failed on the nested units.

**Tap current cannot be read at the driver's ground.** A port named gnd is ngspice's global ground, so a 0 V source in series with the driver's ground pin carried no current and the first tap DAC sweep read 0 A at every code. The tap DAC bench now feeds the driver, its pads and the far-end load from a vcc source of their own (vccd), whose current changes with the code by the tail current of the tap under test (its pairs' collector current plus the tail units' own base current, which the reference helper draws from vccd). The predrivers stay on the other vcc source, so the pairs' base currents are not counted.

**Tap DAC sweep falls back to gmin stepping at every point (open).** ngspice's DC sweep does not converge from one operating point to the next on the tap DAC bench, even when the swept source does not change, and each of the 192 states is solved again from scratch by dynamic gmin stepping. This happens with the typical models and with the mismatch models. A reduced deck (bias block, cascode stack and one tail reference) shows it under the mismatch models only, and there it goes away when self-heating is turned off in either of its two HBTs. What stops the continuation on the whole bench with the typical models was not found. The following were tried on that reduced deck and did not restore the continuation: tolerances from reltol 1e-7 to 5e-2 and vntol up to 10 mV, itl2 up to 2000, the sparse and KLU solvers, pivtol and pivrel, rshunt, gear integration, noopiter, and a short transient ahead of the sweep (which gave a wrong operating point). Operating points started from .nodeset values of a solved point converged directly on the reduced deck, but two of three such points on the whole bench still fell back to gmin stepping. A mismatch sample run by hand with the header that signoff writes for typical sample 1 solved 102 of the 192 states in 56 minutes of single-thread run time before it was stopped, with later states taking 40 to 46 s each, so one sample costs about two CPU hours and ten samples cannot run in CI. The whole sweep with the typical models, run by hand with signoff's typical header (no mismatch), took 50 CPU minutes and 190274 Newton iterations. It gave a largest DNL of 0.0089 LSB (main tap, code 16), a largest INL of 0.0096 LSB, every tap monotonic, and LSBs of 196.5, 654.0 and 392.8 uA for the 6, 20 and 12 mA taps (1.4 to 1.5 % above their full scales). The bench therefore has its own configuration and make target, and the tap_dnl and tap_monotonic rows are not judged in CI until the sweep converges by continuation.

**Driver pairs past peak density at the VCE floor (open).** The pair sizes were chosen against the fT table at VCE = 1 V, where the peak-fT current is 2.28 mA per Nx. Read at the design floor of 0.4 V, the peak falls to 1.36 to 1.41 mA per Nx, so the pairs at 1.55, 1.72 and 2.06 mA per Nx run past it there (259 to 331 GHz, against 386 to 411 GHz at 0.8 V). An on pair comes near that floor only with most of the 24 mA on one side at the slow corner. The short-channel eye is met at every corner with these sizes (driver bench, `signoff sim signoff/glowtap.toml driver` at each locked corner), and the sizes are kept until the Nx rule of the architecture is applied to the driver as a whole.

## 4 Duty corrector

**Offset at the mid code.** The bench clock sat in one state at the operating point, so the self-heating HBTs started unequal and left -3.7 ps at code 64. The bench clock now starts at its mid level.

**Temperature drift of the correction.** With 0.5 um DAC units in weak inversion a 20 ps code moved by 3.2 ps between cold and slow. The DAC units are 4 um long, and the correction is a ratio of currents times an rppd and cap_cmim time constant. The same code now moves by 0.32 ps (duty corrector unit bench, cold and slow).

**Fast-corner range.** After the drift fix the fast-corner range fell to 28.5 ps. The shaping capacitance was raised from 106 to 147 fF, which gives 39.7 ps at fast.

## 5 Channels

**Negative capacitance in the ladder.** With only 0.4 ns of the long channel's delay in the ladder, the dielectric branches took more than the section's capacitance and the shunt capacitor came out negative. Most of the delay now sits in the ladder, with 0.2 ns in the ideal line behind it.

**Skin branches in parallel.** The first netlist put the R-L branches side by side between the same nodes. They are a series chain of parallel R-L stages now.

## 6 Lane

**Bias settling.** nbias carries the gates of every CML tail, some 70 pF, and was first driven from the 100 uA diode through a 2 kohm filter. From power-up it took some hundred ns to settle. The bias block now scales iref up by 20 into a 20-unit diode.

**Operating point of the whole lane.** Every operating-point method of ngspice (direct Newton, gmin and source stepping, transient op) failed on the lane deck. The self-heating HBT models return a NaN from their thermal limiting in the first iterations. A transient op with fixed sources converged, but the transient that followed stopped at its first time point. The lane bench therefore starts from power-up, with the supplies ramped in 0.5 ns and `uic`.

**Driver settling from power-up.** Started from power-up, the driver's tail current took some 15 ns to reach its value. The vcc ramp drags the gates of each hv PMOS reference mirror (some 7 pF) up to 2.42 V, and the 0.2 mA reference then discharged them at 28 mV/ns. Bits sent in that time gave 24 errors in 180 on an early CML-only run, while the same run gave none and a 214 mV eye once the current had settled. Each reference now runs at 1 mA into 31 PMOS units with 6, 12 or 20 units on the output side, which also cuts the gate area by three, and the cascode gate stack runs at 0.5 mA. The driver now settles to 1 % within 8 ns of power-up (driver start-up scratch run, typical), and the lane bench holds its clocks still for the first 9.6 ns.

**Switched-off tail units.** Transient runs of the lane stopped on a time step too small at an HBT of a switched-off tail unit, whose emitter floats when its switch is open. Each bit's switch node now carries a 1 uA keep-alive sink from nbias, so an off tail's emitters stay defined, at about 0.03 % of a tap's full scale per off bit. That alone did not remove the stops, and neither did a 1 Gohm shunt on every node or Gear integration. They went away when the maximum time step was held at 4 ps through the whole run, as in the earlier runs that never stopped, instead of 25 ps.

**Tap mux select polarity and chain delay.** The first chain clock lagged the select by only 20 ps and the even stream was selected while its latch was transparent, so every even position changed 25 ps after a select edge while selected. The tap muxes now pass the even stream while the select clock is low, the chain clock runs 45 ps behind the select, and the 2.5 GHz clock is delayed by about 50 ps so that the even and odd streams settle before the retime latches open (CML-only lane run, typical: mux margin 48 ps, and about 105 ps of setup and 90 ps of hold read from its crossing times).

**Tap mux margin over the corners.** With the chain clock tuned at the typical corner, a tap mux input changes 47.6 ps from the nearest select edge there but only 29.4 ps away at the slow corner and 36.0 ps at the fast corner (lane bench, 40 ps required). The chain delay comes from clock buffers loaded with cap_cmim, whose RC moves with rsil over process and temperature, while the select path and the latch delay move differently. This is not fixed yet. The retime setup and hold hold at every corner (99.7 ps and 87.8 ps at their worst).
