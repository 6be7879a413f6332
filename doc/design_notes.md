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

## 8 Link model and logic bench

**Operating points of the driver are dear.** The first model bench found the offset trim curve and the untrimmed offset from ten separate operating points of the driver, channel and far-end load, each after `alterparam` and `reset`. Every point fell back to dynamic gmin stepping, and the ten with the transient's own operating point cost 172 CPU s at the typical corner (that first step deck with its transient cut short, run by hand), against a budget of 180 CPU s for the whole bench. `alter` in place of `reset` did not help, and neither did higher iteration limits. The bench now takes the static levels from points that it needs anyway: one two-source DC sweep gives offset codes 0, 31, 32 and 63 at data 0 from the data sources' DC values, and the step transient's own operating point gives data 1 at code 32, because its sources start from their time-0 values.

**Empty figures read as zero.** `echo $&pad[0]` in an ngspice control block prints nothing, and the first parser turned the empty field into 0 mV. Each element is now copied into a scalar with `let` before it is echoed, and the parser refuses any field that is not a number.

**Channel step still rising at 14 ns.** The untrimmed pad offset was first built from the pad steps of the tap transient, spliced onto the channel run's pad shape. The long channel's skin-effect tail leaves the channel step about 8 % under its DC level at 14 ns, so the spliced pad swing came out 2.9 % high. The untrimmed offset then read 19 mV and sent the offset loop to its limit. Static levels now come from DC solutions alone, and the far-end to pad ratio that scales the pad offset to the far end comes from the transient's operating point. The far-end tap steps keep the 14 ns span. The missing tail shifts a long run of equal bits only, which PRBS7 does not contain.

**Register writes lost after reset.** The first short-preset case wrote CTRL in the first clock after rst_n rose, while the logic's reset synchroniser still held the register file in reset, so the long preset stayed selected. The model and the logic bench now wait four clocks after rst_n before the first write.

**Trim tolerance under comparator noise.** The logic bench first held every trimmed residual to one LSB of its curve. With 0.3 mV rms of StrongARM noise, half an offset LSB, a preset change left -0.85 mV (1.4 LSB) after the offset loop. The tolerance is now one LSB plus three sigma of the comparator noise referred to the residual.

**Offset beyond range reported as a detector fault.** With 30 mV of untrimmed offset against the offset DAC's 19 mV, the first logic revision reported a detector error, because its four check decisions asked the residual to change sign across the range. The logic now tells a decision that follows the swap but not the code (residual beyond the range) from one that follows neither, and the case ends at limit (logic bench, newer logic).

**A case posed outside the design's range.** The first offset-loop cases with a 3-sigma detector offset (11.1 mV) carried 8 mV of untrimmed offset, which left 0.3 mV of the DAC's 19.4 mV reach for the check decision at code 0. With StrongARM noise the check then failed as a detector fault. The architecture sizes the range for the untrimmed error plus 4 sigma of comparator offset, so those cases now carry 4 mV of untrimmed offset.

**Model bench over its CPU budget (open).** The model bench costs 215.3 CPU s at the typical corner (`make model CHANNEL=long SEED=3`) and 280.0 CPU s at the slow corner (`signoff sim signoff/glowtap.toml model --corner slow`), against 3 CPU minutes a corner. At the slow corner the duty and offset sense path benches take 160 CPU s of it, and the tap-step deck 96 CPU s. In a run of that deck by hand at the typical corner, the four points of the offset DC sweep took about half of it. The tap spacing was cut from 1.0 to 0.5 ns and the transient now ends one spacing after the last tap's arrival, which shortens it from 7.4 to 4.4 ns of simulated time at the long channel.

## 9 Sense path

**Replica pairs over the select net.** The select net now carries the level shift, 0.6 to 0.9 V below vcc. A replica with HBT cascodes under loads at vcc was set aside on a hand calculation, before it was simulated: its cascodes would sit at VBE less the 0.33 V swing, about 0.39 V at the slow corner. Without cascodes and with a 0.2 V common drop above 520 ohm loads, the outputs sit near vcc - 0.35 V, close to the pads, so both paths use one follower design.

**Replica tail switch too narrow.** The tails are switched in the emitter leg by sg13_hv NMOS devices gated at vcc levels, because an idle pair's emitter floats toward the select level and would take an lv tail past 1.26 V. A 4 um switch dropped 0.46 V at 0.5 mA, left the mirror at 0.39 V of VDS and the gain at 1.37 mV/ps (duty replica bench, typical). The switch is 20 um wide and drops about 0.1 V.

**Replica gain read before the filter had charged.** The first replica bench averaged the replica's outputs over 2 ns after the clock started. The filter behind it was still charging, and the current it drew through the loads made the gain read 10 % low and left a 0.67 ps offset from the clock's first half period (duty replica bench, typical). The bench now starts the clock with a half-length first half and reads the level at the filter's output after 20 ns.

**PWL repeat glitch.** Select and pad stimuli first used PWL sources with a repeat point. ngspice dropped the select net to 0.7 V for one time point at 11.76 ns in a fast-corner run, which showed up as a false HBT VCE of 1.385 V (duty replica bench). The stimuli are pulse sources now, with a one-time step source for the half-length start.

**StrongARM too slow for its clock.** With 12 um by 1 um input devices and weak output inverters, a decision at 8 mV took 620 ps to reach cmp_vld, and two decisions near the threshold changed after the read point at 625 MHz (strongarm bench, typical). The input pair is 12 um by 0.5 um, the output inverters and latch are sized up, and a decision takes 420 to 580 ps.

**Chopper shorted the filter outputs.** One level shifter drove both switch sets directly. Its falling output leads its rising one by about 0.3 ns, so both sets conducted at each chop edge and pulled the filter's 8 mV down to 4.3 mV. The switch gates now come through hv inverters, so the set that turns off goes first. What remains is the follower bases sharing their charge with the filter's last pole, about 1.9 mV of an 8 mV level, restored to within 0.1 mV in 6.4 ns (chopper bench, typical), well inside a 38.4 ns loop step.

**Follower gain 0.85.** A 0.5 um mirror unit has about 30 kohm of output resistance, and the 5.2 kohm shift resistor turns its current change into output change. Sinks of 20 um by 2 um (75 kohm) raise the gain to 0.92 (follower bench, typical).

**Comparator kickback over 1.26 V.** Each precharge lifts the comparator's inputs, and the follower can only pull them down at its sink current. With 74 fF bypass capacitors the follower output reached 1.274 V at a light preset's pad level (typical), over the lv limit. Bypass and ground capacitors of 150 fF each hold the peak to 1.08 V.

**Replica pairs outside the swap.** The swap reverses the clock by powering the other pair, so the two pairs' own errors are not cancelled, and the trim ends on their mean. A mismatch run of the duty replica bench (six samples, typical) read each instance in both chop states. With two Nx = 1 instances a side this residual was 0.68 ps (sigma), against the 0.6 ps of the tap mux's own select pair that the budget carries outside the swap. With four instances a side it fell to 0.45 ps, as the kit's per-instance area error predicts, so the replica carries four. Each select side now carries eight small HBTs (four of them idle), an estimated 15 fF more on the select net than with two instances, which was not simulated with the select driver. The same runs gave 2 mV (sigma) inside the swap, mostly the load resistors, which the interleaved searches cancel. An earlier mismatch run read chop 0 and chop 1 on different instances, which mixes the two, and its figures were discarded.

**Systematic replica offset.** With no mismatch the replica reads a select clock of exactly 50 % as -0.02 to 0.07 ps of even/odd difference over the four corners (duty replica bench), the same in both chop states, so the swap leaves it. It is small against the 1.2 ps LSB and is not corrected.

**Comparator common mode over the corners.** The follower output tracks vcc, VBE and rppd, so the comparator's input sits at 0.60 V at the cold corner and 0.95 V at the fast corner with the long preset loaded, and about 0.15 V higher at a pad level 0.15 V below vcc (follower bench). The comparator was checked from 0.58 to 1.1 V. At that level and the fast corner the input peaks at 1.23 V with the kickback, 30 mV under the lv limit. Pads closer to vcc, which a preset summing under about 13 mA would give (both standard presets are near 24 mA), were not run and would take the input past 1.26 V. This bounds the offset loop to presets above that sum until the shift is made to track the pad level.

**Comparator offset too large for the loop ranges (open).** A mismatch run of the comparator bench (six samples, typical) found its offset far above the input pair's own 2.3 mV, because the latch devices' mismatch reaches the input through a small integration gain, least of all at a high common mode. Three attempts are recorded below, each with the same six seeds.

| attempt | latch devices | offset at 0.58 V common mode (mV) | offset at 1.1 V common mode (mV) |
|---|---|---|---|
| 1 | 2 um by 0.13 um | 3, 4, -6.75, 1.5, -7.5, -7.5 | three of six beyond the 8 mV ramp, 5.5, -3, -1 |
| 2 | 6 um by 0.5 um | 2, 4, -5, 0, -7, -5 | beyond the 16 mV ramp, 9, -6, -1, -1, -13 |
| 3 | 8 um by 1 um | no decision returned to 0 on the falling ramp in any sample | as at 0.58 V |

The comparator carries attempt 2. The interleaved searches cancel an offset inside the swap only while both searches stay inside the trim range, and the detector range case asks the range to cover the untrimmed error plus four sigma of detector offset. About 5 mV (sigma) at the comparator, with the followers' 1.9 mV, is about 5.8 mV at the pads, so four sigma (23 mV) exceeds the offset loop's 16 mV on its own, and in the duty loop (1.33 mV/ps at the comparator) it takes 16 ps of the 30 ps range. A resistively loaded preamplifier ahead of the comparator, which divides the latch's offset by its gain, is the next step.

**Long latch slows the comparator.** With the 6 um by 0.5 um latch, decisions within about 1 mV of the threshold took up to 1.18 ns to resolve at the cold corner, and at a 312.5 MHz sa_clk two to three of them changed after the read point at the slow and cold corners (comparator bench). The bench now clocks at the logic's 156.25 MHz, where every decision holds through the low half at every corner.
