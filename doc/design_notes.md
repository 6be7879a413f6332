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

## 7 Control logic

**Out-of-range residual reported as a broken detector.** The first check rule expected exactly 0, 1, 1, 0 from the four check decisions and called anything else a detector error. A residual beyond the range then failed the checks at the top code and stopped with error 5, the same code as a stuck decision (directed check "offset beyond range stops with error 6", offset loop with its zero at code 70). The rule now asks that the decision reverses with chop at both end codes and that the residual rises from code 0 to the top. A wrong sign at one end alone lets the searches run to that end code, which reports at limit (error 6 in the same check). A residual beyond the range by less than the detector offset still reports a detector error, because the decision does not reverse at that end.

**Preset change lost at the end of the offset loop.** The preset change flag lasts one clock, because the tap register follows the preset on the next edge. In the offset state the sequencer tested the loop's done flag first, so a change of preset_sel that landed in the same clock as done went to READY with the offset code trimmed for the old preset (directed check "preset switch as the offset loop ends still reruns it": 34 decisions instead of 50, ready high with preset 0 on the taps). A preset change now outranks done and restarts the offset loop.

**Icarus and multi-dimensional packed arrays.** Icarus 13 refused a packed-array parameter for the tap full scales and a variable index into the outer dimension of the packed preset arrays ("Array index expressions must be constant here"), so the reset test could not compile. The presets are now flat vectors with a slot number (6p + k), and the 24 mA rule is written out term by term.

**Unused rounding bit.** Verilator -Wall flagged the low bit of the sum a + b + 1, of which the mean uses only the upper bits. The mean is now (a >> 1) + (b >> 1) + (a[0] | b[0]), which is the same value without a carry bit.

**Rounding left untested.** With detector offsets of 5.2 and -4.7 LSB both pairs of search results summed to an even number, so a mean rounded down instead of up passed every directed check (found by editing a copy of the loop). The offset detector's offset in the directed checks is now -4.5 LSB, whose searches end at 25 and 16, and the same edit fails the offset-code check.

## 8 Trim benches

**Mismatch draws follow netlist order.** A block run and the verifying run of one sample must see the same devices. A scratch test with two cml_mux2 instances showed that the kit draws each instance's mismatch in netlist order: the first mux gave the same output offset alone and ahead of a second mux, and a different one behind it (23.9 mV against -4.1 mV, typical, seed 1). Every deck of a sample now starts with the same head of instances, and each deck adds its own part after it.

**Duty figure drifts after the operating point.** The first duty runs started from an operating point with the clock at rest, which leaves one device of every pair some 23 K warmer than the other through self-heating. The UI difference at the mux output then moved by 2 ps/ns at 1 ns and was still moving by 0.4 ps/ns after 12 ns (code 86, 45 % duty, typical, sample 1), about 15 ps in all, with a time constant of about 11 ns where each device alone has 5 ns. Each pair's share of power follows the temperatures of the stages ahead of it, which slows the settling.

**Settling by long runs left 0.6 ps.** The next version settled the temperatures in a coarse 10 ns run at code 64 and a 6 ns run at the trimmed code. A 20 ns run in place of the 6 ns one moved the trimmed figure from -2.71 ps to -3.32 ps (45 % duty, typical, sample 2, code 93), and the coarse run was still drifting by 0.05 ps/ns at its end. The temperature estimate from one window, its mean plus 5 ns times its slope, is exact for a single pole with fixed power, so it was iterated instead. Short passes of 0.8 ns, each starting from the estimate of the one before, closed in on the fixed point by a ratio of about 0.55 a pass (dcc output pair: -1.49, -0.37, 0.24, 0.58, 0.76, 0.86, 0.92, 0.95 K), which a limit taken from three passes reaches at once (0.98 K). The bench now uses four passes at code 64, three at the first code and two at a new code.

**Curve at the wrong temperatures.** The curve points are taken at the temperatures of code 64, and at the first code found from them the settled residual differed by 1.9 ps (45 % duty, typical, sample 2, code 91). The settled residual there now moves the curve and the logic searches again, which gave code 89 and 0.23 ps in the same sample.

**Coarse steps move the UI difference.** A run with 5 ps steps gave a UI difference 0.47 ps larger than the same run with 1 ps steps. Only runs with 1 ps steps are measured, and the coarse runs serve the temperatures alone.

**Detector ramp on the whole sense path too slow.** Ramping the select's duty through the replica, filter, followers and comparator at 5 GHz cost 371 CPU s for both chop states. The replica is now measured on its own at two duties in each chop state (2.6 CPU s), and the comparator with its filter and followers on a ramp of the filter input with no 5 GHz clock (about 25 CPU s).

**Comparator threshold beyond the ramp.** With a ramp of ±12 mV at the filter input, sample 2 never changed its decision on the up ramp, because its threshold with the filter's lag lay near +10 mV. The ramp now spans ±50 mV. Its threshold enters both chop states alike and drops out of the trimmed code, so the coarser step costs no accuracy.

**Offset detector beyond the offset DAC's range (open).** With the first sense cells, the level at the StrongARM input in the offset bench's sample 2 differed by 18.3 mV with the pads equal, of which the followers' emitters gave 0.7 mV and the 5.2 kohm shift resistors and 100 uA sinks of sense_shift the rest. That offset sits after the swap and cancels in the mean of the searches, but together with the driver's own offset it exceeded the offset DAC's range of about ±18 mV at code 0, so the logic reported a detector error (error 5) and kept code 32: 4.50 and 7.08 mV in 2 of 8 samples (offset bench, typical, 8 samples). With the sense cells of this revision (longer follower sinks, longer comparator latch devices) the offset after the swap is about -1.2 mV in most samples but -19.8 and +23.6 mV in samples 2 and 7 of 8, which still stop the loop with error 5. Those two samples meet 4 mV only because their untrimmed offsets are 3.53 and 0.12 mV. The offset after the swap must be held well under the DAC's range, for example by a preamplifier ahead of the comparator.

**Mux output against select net (open).** The detector reads the select net, but the row is taken at the main tap mux output, whose select followers, select pair and loads sit outside the swap. With the first sense cells the difference m between the two was -2.3 ps and +1.0 ps in samples 1 and 2 at code 64 with a 45 % bench duty, and -0.6 ps on the nominal sample (duty bench, typical). It also moves with the select's duty (sample 1: -2.3 ps at 45 % and -1.1 ps at 55 %, code 64). The loop nulls the select net, so m stays in the trimmed figure. A first version of the bench moved the thresholds by m at code 64 for both searches, which picked a code nearer the mux output's own null by chance (sample 1, 55 %: code 31 and 1.27 ps), while m at the code the loop reaches gives the code that the loop on the chip would find (code 29 and 2.89 ps). The bench now uses m at the first code for the second search. With the sense cells of this revision m at the first code spans -3.3 to +1.6 ps over six samples at both bench duties, and three of the twelve runs miss 3 ps (3.51, 3.11 and 4.49 ps, each with m of -2.6 to -3.3 ps). A replica of the whole tap mux in the detector, or a smaller spread of the mux's select path, would take m out of the figure.

**Offset pattern measured too early.** The first offset bench measured the pattern's mean over the two periods after 0.45 ns and gave 0.71 mV untrimmed on the nominal sample. A 6.45 ns run of the same deck showed 1.41, 0.25 and -0.16 mV over the second to fourth periods, ringing within ±0.2 mV up to 3.2 ns and 0.00 mV after that. The bench now measures the two periods after 2.05 ns (-0.036 mV on the same run), with 5 ps steps, which give the same mean as 2 ps steps and cost 25 CPU s for the 2.85 ns run.

**Offset pattern mean and edge timing.** The mean of the 1100 pattern includes the difference of the rising and falling edges at the pads, 1.25 mV per ps at 1 Vppd, which a DC curve does not hold. The offset curve is therefore the DC curve moved onto the pattern's mean at code 32.

**Comparator ramp too fast.** Shortening the comparator's ramp from 16 to 8 sa_clk periods to save CPU time left the filter's lag at about 36 mV, so the up ramp never reached a threshold above zero and 10 of 12 duty runs stopped (typical, six samples). The ramp is back at 16 periods, with a lag of about 18 mV.
