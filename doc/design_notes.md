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

**Level shift at the crossed corners.** The predriver's high level sat 0.4 V below vcc, dropped by its own 4 mA tail current across 100 ohm of rppd. That current comes from an lv mirror unit, whose current rises with VDS and most at ff, and rppd is 10 % high at wcs. At ff MOS with wcs passives, 1.26 V, 2.625 V and 0 C the main tap's off-side HBT therefore reached 1.514 V of VCE, over the 1.4 V design bound (launch bench). A cascode on the predriver tail does not fit, because the tail's VDS falls to about 0.34 V at the cold corner.

The drop has a floor as well as a ceiling. A pair that steers current sees the drop plus its VBE, which is largest cold. A tail unit of a zero-weight tap sees about vcc less the drop less its base line, which is largest hot at 2.625 V. The attempts are listed below, with the largest predriver or driver HBT VCE on the launch bench (FFE off) and on the headroom bench (long preset). The three crossings of the last columns are ff MOS with wcs passives at 2.625 V and 0 C, the same at 110 C, and ss MOS with bcs passives at 2.625 V and 110 C.

| drop | launch bench, largest VCE (V) | headroom bench at the three crossings (V) |
|---|---|---|
| 0.4 V in rppd (first cut) | 1.514, ff MOS wcs 0 C | not run |
| 0.27 V in rppd | 1.402, zero-weight tail unit, ss MOS bcs 110 C | not run |
| 0.29 V in rppd | 1.388, ff MOS wcs 0 C | 1.423, 1.359, 1.409 |
| 0.29 V, half in rsil | 1.403, ff MOS wcs 110 C (three crossings only) | 1.414, 1.415, 1.383 |
| 0.276 V, half in rsil, selector bleeds | 1.389, ff MOS wcs 110 C (three crossings only) | 1.404, 1.399, 1.389 |
| 0.27 V, half in rsil, selector bleeds | 1.380, ff MOS wcs 110 C | 1.397, 1.390, 1.395 |

The drop is now 0.27 V across 32 ohm of rsil and 32 ohm of rppd in series, which also set the cascode bases, and the last row holds at all 17 corners on the launch bench and at all 13 crossings on the headroom bench (`make crossed`). The rsil half rises by 3100 ppm/K, so the drop grows hot, where the tail unit needs it and the pair's VBE is lower. The cascodes gained about 0.15 V of VCE from the move of their bases. Launch swing and edges did not move (970 mVppd at cold, 24.3 ps rise at typical, launch bench).

**Open sign switch over 1.26 V.** The selector pair of the unused sign carries no current, so its common emitter floated up to within some 0.3 V of its bases and the open lv sign switch below it saw 1.49 V at ss MOS with bcs passives, 2.625 V and 110 C (headroom bench). Each selector emitter now carries a 100 uA bleed from one bias unit, which holds the idle pair a VBE under its bases and the open switch at 1.27 V or less. The idle pair steers its bleed against the active one, so the drop resistors carry 4.2 mA while the differential current stays 4 mA.

**Sign inverter kicked past vdd.** The sign inverter drives the gate of a 100 um switch whose drain moves with the data, and that gate is kicked 10 to 25 mV beyond the rails, so the inverter's terminals see up to 1.28 V at 1.26 V of vdd (headroom bench, ff MOS with wcs passives, 2.625 V and 0 C). This is not corrected yet.

**Zero-weight tap pairs near saturation.** A pair whose tap weight is zero carries only its 1 uA keep-alive current, so its emitter hangs a small VBE under the predriver's high level. When the main tap pulls a pad down, that pair's VCE falls to about 0.2 V at ss MOS with bcs passives, 2.625 V and 110 C (launch bench, launch_vce.txt). Such a pair carries no signal current and its base-collector junction stays under 0.5 V forward, so this is recorded and not corrected.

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

## 7 Testbenches

**Block testbenches ran only inside signoff.** The unit testbenches in benches/blocks included header.spice and cells.spice, which signoff writes into its own run folder, so no target could run them from the tree. signoff supplies the models and cells of a deck bench itself and stops on an include that it cannot find. The includes were dropped, and glowtap.toml carries one deck bench, block, whose deck is chosen with `-D block=NAME` (`make block NAME=dcc CORNER=slow`). signoff run leaves out a bench that no row names and notes it as not run, so the block bench costs CI nothing.

**Crossed corners.** The locked corners move MOS process, passives and HBT spread together and hold both supplies at the same end. `make crossed` runs the launch, headroom and duty corrector benches at the 13 crossings that they leave out, and signoff/crossed.toml holds the cases below as rows. The figures come from `signoff run signoff/crossed.toml`.

**Internal CML swing at the crossings (open).** The rppd-loaded CML stages swing 0.197 to 0.211 V at ss MOS with bcs passives, 1.14 V, 2.375 V and 0 C, against 0.2125 V (0.25 V less 15 %), and up to 0.301 V at ff MOS with wcs passives, 2.625 V and 0 C, against 0.2875 V. The clock driver swings 0.235 to 0.368 V against 0.255 to 0.345 V. Their tails come from the nbias mirror, which carries some 8 % less at ss and cold and 10 to 17 % more at ff (lv_mirror.txt), while rppd moves 10 % either way, and the two multiply. At the ss crossing the smallest CML VCE is also 0.338 V. This is not fixed yet.

**Level converter cascode and offset DAC at the hot crossings (open).** At ss MOS with bcs passives, 2.625 V and 110 C a level converter cascode reaches 1.438 V of VCE, and the offset DAC's lv units see 1.35 V across their terminals. This is not fixed yet.

