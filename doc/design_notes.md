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

## 7 Internal CML on rppd loads

The latches, muxes, clock buffers, level converters and the duty corrector's output now have rppd loads and tails from the bias mirror, and every clock and select net is shifted once, in the cml_clkdrv that drives it. Figures below come from the headroom bench (`make headroom CORNER=c`) unless another run is named.

**Data pair VCE at the slow corner.** A stage whose input is high at vcc leaves its conducting data HBT at VCE = VBE - swing, and VBE is near 0.71 V at 110 C. With a 0.3 V swing that HBT fell under 0.4 V at the slow corner. The internal swing is 0.25 V, which keeps the smallest CML VCE at 0.41 V at slow.

**Per-cell followers.** Each latch and mux carried its own clock or select follower pair. The level shift is now made once per net by cml_clkdrv, a buffer whose loads hang from a common rppd that drops 0.65 V at the whole tail, with small input followers that keep its own pair out of saturation. Its net drives the pairs directly, with both edges from a resistive load.

**Chain delay stages did not settle.** Two 1 mA delay buffers with 73.5 fF each did not reach their swing within the 100 ps half period, and the chain driver inherited their slow edges. Three 1.7 mA stages with 84 fF settle within the half period and give about the same lag.

**Level converter base node at power-up.** The cascode base was fed through 30 kohm into 150 fF. After power-up it sat under 1 V for several ns, the lv pair's drains went to ground and a cascode saw well over 2 V. The base capacitor is now the smallest cell (74 fF).

**Level converter drain kick.** With the cascode base one VBE over vdd, the off drain sat just under vdd and each rising gate edge kicked it through the pair's Cgd above 1.26 V. The base diode is now Nx = 8 at 20 uA, so it runs 3 VT below an off cascode's 50 uA bleed and the off drain sits 75 to 90 mV under vdd, and a 147 fF capacitor on each drain takes most of the kick.

**Level converter cascode VCE at 2.625 V.** An off cascode sees vcc less vdd, over 1.4 V at the fast corner. The loads hang 0.1 V below vcc from a common rppd, which leaves 1.39 V at fast.

**Inverter overshoot above vdd (open).** Each rising input of a CMOS inverter kicks its output above vdd through the gate-drain capacitance before the output falls. At the fast corner vdd is 1.26 V, so the level converter's input inverters reach 1.316 V across their NMOS. A 147 fF capacitor on each pair gate halved that gate's kick but left the inverters before it, and was taken out. Every CMOS gate of the slice does the same at 1.26 V, so this is a question for the 1.26 V bound itself rather than for one cell.

**Clock pair of the first tree latches.** Those latches take data 0.1 V below vcc from the level converters, which takes 0.1 V from their clock pair's VCE. At ss MOS with bcs passives, 1.14 V, 2.375 V and 0 C it fell under 0.4 V. The 1.25 GHz net now shifts 0.75 V.

**No operating point for the bench.** As on the lane, every operating-point method failed on the combined clock, tree and chain deck, so the path deck of the headroom bench starts from power-up. The predrivers and the driver are in a deck of their own, which converges.

**Slow bias settling.** After the bias start-up lets go at about 0.40 V, nbias approaches its 0.427 V (typical, lv_mirror.txt) with a time constant of several ns, set by the tail gates against the 20-unit diode. Swings read 3.7 ns after power-up came out 15 to 20 % low. The path deck therefore waits 16 ns, which costs about half of the bench's CPU time. A start-up that lets go nearer the final value would let the clocks start within a few ns.

**Time step too small at the fast corner.** With a 10 ps step limit the path deck stopped at 16.25 ns on a driver tail HBT, and without the driver on a predriver cascode, at the first select edges. The path deck runs with a 5 ps limit.

**Duty error from self-heating.** With the bench clocks held in one state before they start, the select net's two half periods differed by about 10 ps at the cold corner, because one side of every clock pair had heated for 16 ns. The bench clocks now wait at their mid level. The lane bench holds its clocks in one state and has the same hazard.

**Swing at the crossed corners (open).** The bias block's unit current at its own VDS moves with MOS process and vdd, from 95.9 uA (cold) to 110.5 uA (fast) against 103.2 uA at typical (lv_mirror.txt), while rppd moves by -9 and +9 %. The locked corners pair ss MOS with wcs passives, so the two cancel, but the crossed corners add them and take the internal swings outside ±15 %. The fix belongs in the bias block, whose mirrors run at unequal VDS.

**Tap mux margin over the corners (open).** The chain lag is now three rppd and cap_cmim stages, with the select and chain nets on drivers of one design. The lag still moves by about ±20 % with rppd and cap_cmim together, and the latch is a few ps slower at slow than at fast, so the data changes spread over about 20 ps between the fast and slow corners. That is the whole window that a 40 ps margin leaves in a 100 ps half period. The lane bench with the long channel gives 47.03 ps at typical, 38.02 ps at slow, 38.82 ps at fast and 41.0 ps at cold (`make lane CORNER=c CHANNEL=long`), so the delay is centred and the spread alone misses. The first lane's rsil delay buffers gave 29.4 ps at slow and 36.0 ps at fast. The next step is the third trim search on the chain delay.
