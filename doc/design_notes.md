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

**Level converter inverters over 1.26 V.** A CMOS inverter's output is kicked past its own rail through the gate-drain capacitance whenever its input switches, before the opposite device takes over. Every drive of the converter ran from vdd and ground, so at vdd = 1.26 V any such overshoot put one of its lv devices over 1.26 V. The headroom bench read 1.3165 V at fast (xmi1n, drain to source, ai at 17.30 ns of the path deck), with the pair gates at up to 1.3151 V, and 1.2595 V at typical. A slower edge or more capacitance on a node shrinks the overshoot but cannot remove it, and at 1.26 V nothing may remain. An sg13_hv pair would need a VGS of about 1 V, which a 1.14 V supply cannot give. The drives therefore run between local rails. vddl comes from vdd through 165 ohm of rppd into a 0.5 mA rppd bleed and 3 pF, so it sits 6.5 % under vdd at every corner, and the PMOS wells sit on it. The first inverter's NMOS returns to gndl, 15 mV over ground, because its gate takes the full-vdd input and even a 0.1 mV kick on ab below ground put that pair over 1.26 V. The bleed transistors' gates moved to vddl as well, since with their gates on vdd they drew more of the tail as the tail node fell. The attempts are listed below. The largest lv voltage is taken over the converter's devices, leaving out the input pin against ground (1.2600 V wherever vdd is 1.26 V). The lv voltage and swing come from `make headroom CORNER=fast`, and the delay from `make block NAME=lvl_cmos2cml` at typical and cold.

| change | largest lv voltage at fast (V) | lvl swing at fast (V) | delay, typical and cold (ps) |
|---|---|---|---|
| none (first cut) | 1.3165 | 0.2645 | 171.8, 225.1 |
| vddl 7 % under vdd (328 ohm, 3 pF), bleed gates on vdd | 1.2601 | 0.2274 | not run |
| as above, bleed gates on vddl, first NMOS on a 28 mV gndl | 1.2304 | 0.2576 | 199.9, 274.8 |
| vddl 5.5 % under vdd (165 ohm), gndl 15 mV | 1.2435 | 0.2595 | 191.8, 259.6 |
| vddl 6.5 % under vdd (165 ohm), gndl 15 mV | 1.2444 | 0.2586 | 195.6, 266.3 |

The 5.5 % rail left only 2 mV at ss MOS with bcs passives, 1.26 V, 2.625 V and 110 C (1.2579 V, ab overshooting vddl by 68 mV, `signoff sim signoff/crossed.toml headroom --corner ssmos_bcs_high_hot`), so the rail sits 6.5 % under vdd, which gives 1.2460 V there. Stages two and three made 1.15 times wider did not shorten the delay in a scratch run of the block deck, so their sizes stay. The cost of the local rails, from the block bench at the four corners, is 24 ps of delay at typical, 34 ps at slow, 16 ps at fast and 41 ps at cold (195.6, 267.0, 146.6 and 266.3 ps), a duty distortion of 19.7 ps at typical and 32.7 ps at cold (14.1 and 22.3 ps before), and 0.47 mA more from vdd a converter at typical, about 0.45 pJ/bit for the eight. The tail node sits about 55 mV lower, so the swing falls 2 to 5 %. The headroom bench gives a smallest lvl swing of 0.2552 V at typical, 0.2457 V at slow, 0.2586 V at fast and 0.2282 V at cold (0.2601, 0.2537, 0.2645 and 0.2408 V before), and 0.2003 V at ss MOS with bcs passives, 1.14 V, 2.375 V and 0 C (0.2101 V before), where the row was already missed. The first tree latches take the converters' outputs, and the lane bench still checks 136 bits without error at typical and cold with the slower converter, with 49.74 pJ/bit at typical and an eye of 207.1 mV at typical and 182.8 mV at cold (`make lane CORNER=typical` and `make lane CORNER=cold`).

The table below gives the headroom bench's lv figure on the final netlists (`make headroom CORNER=c` at the locked corners, `signoff sim signoff/crossed.toml headroom --corner c` at the crossings), the device that sets it, and the largest lv voltage inside each of the two blocks. The figure is now set outside them, by the predrivers' sign inverters, whose gate is kicked past the rails by the 100 um sign switch.

| corner | lv_v_max_v (V) | set by | level converter, input pin left out (V) | offset DAC (V) |
|---|---|---|---|---|
| typical | 1.2204 | xpd2.xmsp, drain to gate | 1.1870 | 0.4274 |
| slow | 1.1552 | xpd2.xmsp, drain to gate | 1.1399 | 0.4478 |
| fast | 1.2828 | xpd5.xmsp, drain to gate | 1.2444 | 0.5171 |
| cold | 1.1609 | xpd2.xmsp, drain to gate | 1.1457 | 0.4750 |
| ssmos_bcs_high_hot | 1.2711 | xpd0.xmsp, drain to gate | 1.2460 | 0.4535 |
| ffmos_wcs_high_cold | 1.2817 | xpd2.xmsp, drain to gate | 1.2456 | 0.5250 |
| ssmos_bcs_low_cold | 1.1611 | xpd4.xmsp, drain to gate | 1.1435 | 0.4750 |

## 3 Predriver, driver and offset DAC

**Tail reference 29 % high.** The NMOS mirror's drain sat at 1.34 V against 0.42 V on the bias diode, and the lv unit gains about 4 % per 100 mV of VDS. An lv cascode gated from a two-VGS stack holds the error to -2.6 % and +2.4 % over the corners.

**hv cascode starved.** An hv NMOS cascode with its gate at vdd went into triode, because the hv threshold with body effect is about 1 V. The same was met in the duty corrector's tail.

**Predriver tail switch drop.** A 40 um switch dropped 0.19 V. At 100 um it dropped 80 mV, and it became 130 um wide when its gate moved to a lower rail (see the sign inverter below).

**Offset DAC unit too small.** A 1.1 um unit gave 7.5 uA instead of 10.8 uA (narrow-width effect). The unit is 1.65 um wide.

**Offset DAC bit inverters kicked past the rails.** Each bit's hv switch pair has its drains on the pads, and the pads' 10 Gb/s swing reaches the switch gates through the gate capacitance. The static lv inverter on each complement gate was kicked up to 85 mV past its rail, so the headroom bench read 1.3448 V at fast (xi4p, drain to gate, c4b at 0.55 ns of the drive deck), 1.2867 V at typical, 1.2287 V at slow and 1.2202 V at cold. A 74 fF cap_cmim on each complement node left 1.2955 V at fast (xi5, c5b under ground, `make headroom CORNER=fast`), and no capacitor can bring the kick to zero at vdd = 1.26 V. The code is static, so each bit is now driven by two sg13_hv inverters, one for each switch, and the thick oxide takes the kick. The true switch no longer hangs on the register output, which now drives one hv gate. The DAC's lv devices are then only its current units, at 0.5250 V or less (headroom bench, table in Section 2). Its step did not move. The offset bench without mismatch gives an LSB of 0.5828 mV before and after (`signoff sim signoff/glowtap.toml offset --corner typical --samples 0 -j 1`), and the untrimmed offset at code 32 went from 0.037 to 0.053 mV.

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

The drop is now 0.27 V across 32 ohm of rsil and 32 ohm of rppd in series, which also set the cascode bases, and the last row holds at all 17 corners on the launch bench and at all 13 crossings on the headroom bench (`make crossed`). The rsil half rises by 3100 ppm/K, so the drop grows hot, where the tail unit needs it and the pair's VBE is lower. The cascodes gained about 0.15 V of VCE from the move of their bases. Launch swing and edges did not move (970 mVppd at cold, 24.3 ps rise at typical, launch bench). That drop left the driver's on segments under 0.4 V of VCE at slow, and Section 22 gives the shift that replaced it.

**Open sign switch over 1.26 V.** The selector pair of the unused sign carries no current, so its common emitter floated up to within some 0.3 V of its bases and the open lv sign switch below it saw 1.49 V at ss MOS with bcs passives, 2.625 V and 110 C (headroom bench). Each selector emitter now carries a 100 uA bleed from one bias unit, which holds the idle pair a VBE under its bases and the open switch at 1.27 V or less. The idle pair steers its bleed against the active one, so the drop resistors carry 4.2 mA while the differential current stays 4 mA.

**Sign inverter kicked past vdd.** The sign switches xmsa and xmsb carry the selector pairs' common emitters on their drains, and those move with the data. Each switch gate is therefore kicked past its static level through the switch's own capacitance, by up to about 13 mV above vdd and 23 mV under ground at the fast corner. In the first cut the static lv inverter on the complement gate saw up to 1.2828 V at fast (xpd5.xmsp, drain to gate), 1.2817 V at ff MOS with wcs passives, 1.26 V, 2.625 V and 0 C, and 1.2711 V at ss MOS with bcs passives, 1.26 V, 2.625 V and 110 C (headroom bench). The same fast run gave 1.2730 V between xmsa's own gate and its bulk, so thick-oxide inverters alone would not have been enough, because the lv switch's own gate must stay under vdd by more than the kick. Both switch gates are now driven by sg13_hv inverters from a local rail vddl, set to 0.95 vdd by an rppd divider of 3 and 57 kohm (20 uA) with 0.3 pF, and the sign pin drives one hv gate, as the register outputs of the offset DAC do. At that gate level a 100 um switch dropped 0.130 V on average at fast against 0.095 V before, which takes tail VDS and so tail current. The switches are therefore 130 um wide, and the drop is 0.103 V at fast. The kick pulls the high gate's mean under the rail, by 12 mV with 1 um hv PMOS drives and by 8 mV with 4 um drives (mean gate level against 0.95 vdd). Each of these levels was read from the waveforms of the drive deck of `make headroom CORNER=fast`. The attempts are listed below, with the largest voltage across a predriver lv device, the on switch's mean drop in the drive deck and the largest predriver swing, each from `make headroom CORNER=fast`.

| change | largest predriver lv voltage (V) | on switch drop, mean (V) | predriver_swing_max_v (V) |
|---|---|---|---|
| first cut, lv inverter on vdd, 100 um switches | 1.2828 | 0.095 | 0.3519 |
| hv drives of 1 um and 0.5 um on vddl, 100 um switches | 1.2032 | 0.130 | 0.3426 |
| as above, 130 um switches | not read | 0.106 | 0.3479 |
| as above, hv drives of 4 um and 2 um | 1.2075 | 0.103 | 0.3486 |

The predriver's swing at fast stays 1 % under the first cut's, and its row was already missed (0.345 V). The dividers of the six predrivers add 0.14 mA to vdd at fast (launch bench idd, 4.685 against 4.542 mA). The launch bench at the four crossings of its crossed rows gives swings of 866.9, 1162.0, 1336.9 and 1121.5 mVppd and a largest HBT VCE of 1.1808, 1.3644, 1.3782 and 1.3692 V at ssmos_bcs_low_cold, ffmos_wcs_high_cold, ffmos_wcs_high_hot and ssmos_bcs_high_hot (`signoff sim signoff/crossed.toml launch --corner c`), every crossed launch row met. At the locked corners it gives a swing of 1033.4 mVppd at fast and 1135.7 mVppd at slow (1033.5 and 1135.6 mVppd with the first cut), a largest HBT VCE of 1.2715 and 1.2395 V (1.2707 and 1.2423 V), and 20-80 % edges of 20.8 and 20.7 ps at fast and 31.5 and 31.1 ps at slow (20.8 and 20.5 ps, 31.5 and 31.1 ps), from `make driver CHANNEL=none` at each corner. The short channel at the slow corner gives an eye of 765.79 mV and 0.9548 UI, with 137 bits checked and no error (766.01 mV and 0.9547 UI with the first cut, `make driver CHANNEL=short CORNER=slow`). The predriver's block bench at typical gives a delay of 12.38 ps and a swing of 301.7 mV (12.41 ps and 302.2 mV, `make block NAME=predriver CORNER=typical`). The whole lane at typical with the long channel checks 136 bits without error, with an eye of 214.38 mV and 0.8796 UI and 50.466 pJ/bit, against 207.11 mV, 0.8766 UI and 49.741 pJ/bit with the first-cut predriver and duty corrector (`make lane CORNER=typical`, both). The dividers take about 0.15 mW of the 7.25 mW difference, and the rest was not traced in the lane. The drive deck of the headroom bench starts from its operating point and gives the same nbias with either predriver (0.3941 V mean at fast), while in the decks that start from power-up nbias is still settling in the window (Section 6). In the headroom bench's path deck its level there moved by 1 to 2 mV between predriver versions, and at about 1.5 % of tail current per mV that is enough for a change of this size.

The table below gives the headroom bench's lv figure on the final netlists (`make headroom CORNER=c` at the locked corners, `signoff sim signoff/crossed.toml headroom --corner c` at the three crossings of the crossed_lv_max row), the device that sets it, and the largest lv voltage inside the predrivers and inside the duty corrector (Section 4).

| corner | lv_v_max_v (V) | set by | predrivers (V) | duty corrector (V) |
|---|---|---|---|---|
| typical | 1.2009 | xbias.xmin, drain to source | 1.1496 | 0.7673 |
| slow | 1.1408 | xbias.xmin, drain to source | 1.0916 | 0.7518 |
| fast | 1.2610 | xbias.xmin, drain to source | 1.2075 | 0.8283 |
| cold | 1.1457 | xtree.xlv6.xmi0n, drain to bulk | 1.0912 | 0.6899 |
| ffmos_wcs_high_cold | 1.2608 | xbias.xmin, drain to source | 1.2057 | 0.8291 |
| ssmos_bcs_high_hot | 1.2608 | xbias.xmin, drain to source | 1.2074 | 1.0072 |
| ssmos_bcs_low_cold | 1.1435 | xtree.xlv0.xmi0n, drain to bulk | 1.0922 | 0.6871 |

The figure is now set in the bias block, whose xmin sees 1.2610 V at fast and 1.2608 V at the two high-supply crossings. Leaving that device out, the largest lv voltage at those three corners is the level converter's input pin against ground, 1.2600 V.

**Zero-weight tap pairs near saturation.** A pair whose tap weight is zero carries only its 1 uA keep-alive current, so its emitter hangs a small VBE under the predriver's high level. When the main tap pulls a pad down, that pair's VCE falls to about 0.2 V at ss MOS with bcs passives, 2.625 V and 110 C (launch bench, launch_vce.txt). Such a pair carries no signal current and its base-collector junction stays under 0.5 V forward, so this is recorded and not corrected. Its base-collector bias is now held by a row of the headroom bench (Section 22).

**Driver netlist by hand.** The driver was first written by a generator script, which hid the unit structure and its size reasons in code. It is now one hand-written file with a tail-unit subcircuit (one npn13G2 and its rppd degeneration), binary groups of 2, 4, 8 and 16 units built from it, one subcircuit for each tap size (6, 12 and 20 mA) and one tail reference subcircuit used three times. Every unit is still its own instance, so the kit draws its own area and resistor error for each. The devices, sizes, wire estimates, keep-alive sinks and references are those of the generated netlist, and the launch bench gives the same figures to its last printed digit at the typical corner (swing 1060.3 mVppd, largest HBT VCE 1.3669 V, 300 HBTs probed, `signoff sim signoff/glowtap.toml launch --corner typical` before and after). The launch bench's HBT probe now walks the subcircuit hierarchy, because it found the HBTs only at the driver's top level and failed on the nested units.

**Tap current cannot be read at the driver's ground.** A port named gnd is ngspice's global ground, so a 0 V source in series with the driver's ground pin carried no current and the first tap DAC sweep read 0 A at every code. The tap DAC bench now feeds the driver, its pads and the far-end load from a vcc source of their own (vccd), whose current changes with the code by the tail current of the tap under test (its pairs' collector current plus the tail units' own base current, which the reference helper draws from vccd). The predrivers stay on the other vcc source, so the pairs' base currents are not counted.

**Tap DAC sweep falls back to gmin stepping at every point (open).** ngspice's DC sweep does not converge from one operating point to the next on the tap DAC bench, even when the swept source does not change, and each of the 192 states is solved again from scratch by dynamic gmin stepping. This happens with the typical models and with the mismatch models. A reduced deck (bias block, cascode stack and one tail reference) shows it under the mismatch models only, and there it goes away when self-heating is turned off in either of its two HBTs. What stops the continuation on the whole bench with the typical models was not found. A sweep of an unconnected source, which changes nothing, also falls back at every point on a deck of one predriver alone, and continues there once the idle crossed selector pair (xqb1, xqb2) is taken out, so that pair is the trigger. The cause inside the HBT model was not found. The following were tried on that reduced deck and did not restore the continuation: tolerances from reltol 1e-7 to 5e-2 and vntol up to 10 mV, itl2 up to 2000, the sparse and KLU solvers, pivtol and pivrel, rshunt, gear integration, noopiter, and a short transient ahead of the sweep (which gave a wrong operating point). Operating points started from .nodeset values of a solved point converged directly on the reduced deck, but two of three such points on the whole bench still fell back to gmin stepping. A mismatch sample run by hand with the header that signoff writes for typical sample 1 solved 102 of the 192 states in 56 minutes of single-thread run time before it was stopped, with later states taking 40 to 46 s each, so one sample costs about two CPU hours and ten samples cannot run in CI. The whole sweep with the typical models, run by hand with signoff's typical header (no mismatch), took 50 CPU minutes and 190274 Newton iterations. It gave a largest DNL of 0.0089 LSB (main tap, code 16), a largest INL of 0.0096 LSB, every tap monotonic, and LSBs of 196.5, 654.0 and 392.8 uA for the 6, 20 and 12 mA taps (1.4 to 1.5 % above their full scales). The bench was therefore given its own configuration and make target.

**Tap DAC bench as one stepped transient.** The bench now solves one operating point and then steps the code bits through every state in one transient. Each code bit comes from a PWL source with 20 ps edges through 100 ohm, and each state is read at its end. The taps are measured in pairs. Static data inputs through 50 ohm at the CML levels steer pre, post1 and post3 to txp and main, post2 and post4 to txn, so the drop from vccd to each pad is one tap's current times the output resistance, and 3 pairs of 32 codes take 96 states. DNL and INL are ratios of drops, so the output resistance cancels. The LSB in uA is the drop's LSB divided by that resistance, which is the full-scale drop of both pads over the full-scale change of the vccd current (26.14 ohm at the typical corner). Code 0 of each pair is read like any other state and holds the keep-alive and all-off level.

The first hold of 400 ps gave a largest DNL of 0.75 LSB at the typical corner without mismatch. Two effects were found in a step deck run by hand. The tail reference's base line rings near 1 GHz for about 4 ns after a large code change (nba moved by 15 to 25 mV when 16 units of post4 switched on). A tail unit switched on also starts cold, and its current changes as the HBT heats. The kit's thermal time constant (rth times cth) is about 4.9 ns for an npn13G2 of any Nx, and the main tap's DNL settled with about 12 ns. The runs below were made at the typical corner without mismatch with `signoff sim benches/tapdac.toml tapdac --corner typical --samples 0`, with the hold, the step limit and the read changed in the script.

| hold | step limit | read | largest DNL (LSB) | largest INL (LSB) | CPU s |
|---|---|---|---|---|---|
| 0.4 ns | 20 ps | mean of the last 0.1 ns | 0.751 | 0.478 | 66.7 |
| 20 ns | 0.25 ns | mean of the last 1 ns | 0.067 | 0.060 | 193.2 |
| 30 ns | 0.25 ns | mean of the last 1 ns | 0.034 | 0.025 | 265.0 |
| 40 ns | 20 ns | value at the end | 0.425 | 0.238 | 71.6 |
| 60 ns | 20 ns | value at the end | 0.206 | 0.201 | 75.6 |
| 40 ns | 20 ns, reltol 1e-5 | value at the end | 0.018 | 0.019 | 219.9 |
| 40 ns | 1 ns | value at the end | 0.025 | 0.016 | 143.6 |

With long steps the default reltol leaves errors of a few mV at pads that sit near 2.3 V, against an LSB drop of about 5 mV for a 6 mA tap, so the step limit stays at 1 ns. A mean over the last part of a state needs time points inside it, and with 20 ns steps it found none, so the level is read at the state's end, where the PWL corner of the next state leaves a time point. The bench keeps the last row, a 40 ns hold with a 1 ns step limit. Its figures lie up to 0.016 LSB above the DC sweep's 0.0089 LSB DNL and 0.0096 LSB INL, and its LSBs are 196.8, 655.7 and 393.5 uA for the pre, main and post1 taps (DC sweep 196.5, 654.0 and 392.8 uA). In the 30 ns run, post3 and post4, which share the nba reference and step together, read a DNL within 0.0013 LSB of pre and post2, which do not, and an INL of 0.0044 LSB against -0.0050 and -0.0045 LSB, so the paired reading adds less than 0.01 LSB.

The ten mismatch samples of the rows were run once with this bench (`signoff sim benches/tapdac.toml tapdac --corner typical -j 2`). Both rows were met on the schematic in every sample, with a largest DNL of 0.103 to 0.206 LSB (0.031 LSB sigma, worst in sample 5), a largest INL of 0.062 to 0.109 LSB, and every tap monotonic. The LSBs of the four 6 mA taps spread from 188.6 to 204.7 uA over the samples, the main tap's from 619.2 to 684.0 uA and post1's from 381.5 to 403.0 uA. A sample cost 140 to 171 CPU s with mismatch and 144 CPU s without, against about 7200 s for the DC sweep but above the 30 CPU s a sample that the bench's 5 CPU minutes allow.

**Gear steps settle the thermal nodes.** The long steps of the table above failed because the trapezoidal rule rings on each HBT's thermal node when the step is much longer than its 4.9 ns time constant, and the error dies out slowly. Gear integration damps that node within a few steps instead. The bench now uses gear with a 20 ns step limit and KLU, and keeps the 40 ns hold, the 20 ps edges and the read at the end of each state. Longer edges would save time points after each edge but stop the run. An edge of 2 ns stopped on a time step too small at 3.2 us (state 80, sample 1), and edges of 500 ps, which cut the Newton iterations by 8 %, stopped the same way 15 ps into an edge in 5 of the 10 samples (`signoff sim signoff/glowtap.toml tapdac --corner typical --samples 10 -j 1` with edge_ps set to 500), so the edges stay at 20 ps. Against the 1 ns trapezoidal bench (revision e3d99ab, `signoff sim benches/tapdac.toml tapdac --corner typical --samples 2 -j 1`, 56.3 CPU s in sample 1) the levels of samples 1 and 2 agree within 0.016 LSB at every state and the steps within 0.023 LSB. The largest DNL moves from 0.1483 to 0.1448 LSB in sample 1 and from 0.1443 to 0.1339 LSB in sample 2, and every tap stays monotonic. The ten samples (`signoff sim signoff/glowtap.toml tapdac --corner typical --samples 10 -j 2`, revision d7aefb5) meet both rows with a largest DNL of 0.102 to 0.209 LSB (0.031 LSB sigma, worst in sample 5, post1 at code 16), a largest INL of 0.060 to 0.107 LSB, and every tap monotonic. A sample costs 21.2 to 23.9 CPU s in ngspice and the whole command 224.9 CPU s, so the bench runs in signoff/glowtap.toml with the other rows. The old bench cost 56.3 CPU s in sample 1 on the same machine on the same day, against the 140 to 171 CPU s recorded above, so these figures grow by a similar ratio when every core is busy, as in CI.

**Each state ends on its operating point.** The gear bench cost 207 to 225 CPU s a sample in the fresh-clone `.ci/run` of bc2fee5 (35.9 CPU minutes for the ten samples), and about 158 Newton iterations a state in the runs below. Its level was still moving when it was read 40 ns after an edge, by 0.017 LSB between 30 and 40 ns in state 16 at typical. The bench now takes each state with backward Euler (gear of order 1) and trtol at 1000, so the step doubles at every point after the 20 ps edge up to a 100 ns limit, and the last steps of a 400 ns state, about twenty times the 4.9 ns thermal time constant, damp every thermal node. Each state thus ends on its DC solution, reached from the solution of the state before, which is the continuation that ngspice's DC sweep does not make on this circuit. Each state is read at three quarters of its hold and at its end, and the bench stops when a level moved by more than 0.005 LSB between the two. The table below compares the two benches at the typical corner without mismatch (the bench script run by hand with signoff's header of sample 1 less its mismatch sections) and in sample 1 (`signoff sim -j 1 signoff/glowtap.toml tapdac --corner typical`, stopped after sample 1 for the gear bench). The gear bench's run at typical also read each state at 20, 30 and 39.6 ns.

| figure | gear bench, typical | operating-point states, typical | gear bench, sample 1 | operating-point states, sample 1 |
|---|---|---|---|---|
| largest DNL (LSB), tap and code | 0.0131, pre, 16 | 0.0100, pre, 16 | 0.0918, post2, 16 | 0.0884, post2, 16 |
| largest INL (LSB) | 0.0092 | 0.0091 | 0.0877 | 0.0893 |
| every tap monotonic | 1 | 1 | 1 | 1 |
| LSB of the pre, main and post1 taps (uA) | 196.683, 651.291, 393.380 | 196.685, 651.293, 393.378 | 194.229, 661.283, 387.508 | 194.229, 661.284, 387.506 |
| output resistance (ohm) | 26.143 | 26.143 | 26.147 | 26.147 |
| largest move of a level over the last quarter of a state (LSB) | 0.0174 | 0.0002 | not read | 0.0002 |
| Newton iterations | 15226 | 10073 | 15197 | 10011 |
| CPU s | 229.0 | 144.9 | 198.7 | 140.7 |

The largest DNL and INL move by at most 0.0034 LSB, each step's DNL by at most 0.0045 and 0.0049 LSB and the INL at each code by at most 0.0047 and 0.0051 LSB (typical and sample 1), inside the 0.016 LSB by which the gear bench and the trapezoidal bench before it differed, and the LSBs by at most 0.002 uA. Operating points of states 16, 31 and 80 at typical and of states 16 and 80 in sample 1, each solved afresh by ngspice's op (dynamic gmin stepping, 907 to 1159 Newton iterations) with the code sources held at the state's code, agree with the new bench's levels at both pads to the 0.1 uV to which the levels are printed, under 0.0001 LSB. The gear bench read state 16 at typical 0.0048 LSB under its operating point at txn. The ten samples of the rows (`signoff sim -j 1 signoff/glowtap.toml tapdac --corner typical`, revision adc88b5) meet both rows with a largest DNL of 0.0860 to 0.1906 LSB (worst in sample 9) and every tap monotonic, against 0.0895 to 0.1899 LSB in the fresh-clone `.ci/run` of bc2fee5. A sample took 9673 to 10041 Newton iterations and 106.2 to 137.9 CPU s, and the command 1197.6 CPU s (20.0 CPU minutes), against 207 to 225 CPU s a sample in that run. No level moved by more than 0.00023 LSB over the last quarter of its state.

The cost is now set by the steps after each edge, some 23 time points a state (186 in the first eight states of sample 1), most of them while the step grows from a few ps back to the limit. Two ways to cut them stopped in sample 1 and are not adopted. Code bits from behavioural sources without breakpoints took each state in about five steps and cost 50.2 CPU s (3316 Newton iterations) at typical with the same figures as the table's, but in sample 1 their operating point failed when the state was a node of its own, and with the state taken from the time in each source the transient stopped on a time step too small at the first code change with 250 ns steps and at code 16 with 20 ns steps, each time after the HBT self-heating took a NaN. A 2 ns edge with the steps of the present bench stopped the same way in sample 1, 0.6 ns into the edge of state 8. The last two stops, like the gear bench's 2 ns edge above, came near 3.2 us of simulated time at different states, which was not traced.

**Driver pairs past peak density at the VCE floor (open).** The pair sizes were chosen against the fT table at VCE = 1 V, where the peak-fT current is 2.28 mA per Nx. Read at the design floor of 0.4 V, the peak falls to 1.36 to 1.41 mA per Nx, so the pairs at 1.55, 1.72 and 2.06 mA per Nx run past it there (259 to 331 GHz, against 386 to 411 GHz at 0.8 V). An on pair comes near that floor only with most of the 24 mA on one side at the slow corner. The short-channel eye is met at every corner with these sizes (driver bench, `signoff sim signoff/glowtap.toml driver` at each locked corner), and the sizes are kept until the Nx rule of the architecture is applied to the driver as a whole.

## 4 Duty corrector

**Offset at the mid code.** The bench clock sat in one state at the operating point, so the self-heating HBTs started unequal and left -3.7 ps at code 64. The bench clock now starts at its mid level.

**Temperature drift of the correction.** With 0.5 um DAC units in weak inversion a 20 ps code moved by 3.2 ps between cold and slow. The DAC units are 4 um long, and the correction is a ratio of currents times an rppd and cap_cmim time constant. The same code now moves by 0.32 ps (duty corrector unit bench, cold and slow).

**Fast-corner range.** After the drift fix the fast-corner range fell to 28.5 ps. The shaping capacitance was raised from 106 to 147 fF, which gives 39.7 ps at fast.

**Code inverters kicked past the rails.** Each code bit's complement came from a static lv inverter driving the hv switches of its 2^k units, whose drains sit on the injector emitters sp and sn, and those move with the shaping nodes. Bit 6's complement, low at the mid code, was kicked 0.3 mV under ground as the clocks started, so xip6 and xin6 saw 1.2603 V from drain to gate at fast (headroom bench, path deck at 16.03 ns). Each bit now has two sg13_hv inverters, as in the offset DAC, one for the complement switch and one for the true switch, so the register output drives one hv gate and no lv device of the corrector touches a code line. The largest lv voltage in the corrector is then the LSB reference mirror's 0.83 V at fast and its tail's 1.0072 V at ss MOS with bcs passives, 1.26 V, 2.625 V and 110 C (table in Section 3). The code's levels are unchanged. The block bench gives a range of -57.157 to +56.188 ps at slow and -41.701 to +40.968 ps at fast, with a largest LSB of 1.0046 and 0.7683 ps and no non-monotonic step (-57.158 to +56.181 ps and -41.706 to +40.958 ps, 1.0042 and 0.7684 ps, with the lv inverters), from `make block NAME=dcc` at each corner.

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

**Launch register cost.** The 32 kit flip-flops that stood for the logic's output register held 1024 of the deck's 2405 MOSFETs and cost about a quarter of each Newton iteration. The lane bench now drives the d32 bus through 50 ohm into 32 kit buffers (sg13g2_buf_1), and each beat changes 60 ps after a clk312 rising edge, where the register's outputs would change. The serialiser still sees kit-cell edges and loads.

**Bias start-up held off by the vdd ramp.** The start-up inverter drove the charger gates from a 1 um NMOS, and the vdd ramp dragged those gates up through their own gate-source capacitance. The charger therefore began only after about 0.8 ns, and nbias was 0.34 V 1.5 ns after power-up (lane power-up run with the clocks held, typical, outside the make targets). The inverter is now 8 um and 12 um and the charger twice as wide, which brings nbias to 0.42 V at 1.5 ns in the same run.

**Stops at a 10 ps step limit.** With the step limit raised from 4 to 10 ps the lane stopped on a time step too small at 10.77 ns at the typical corner, right after the VBIC thermal limiter received a NaN (make lane, typical, long channel, 172e3f1 with the limit set to 10 ps). The device that ngspice names, xdrv.xt5_4_15, is the last npn13G2 of the netlist and so the first that it checks. A NaN in the solution fails every device, so the name does not locate the fault. With gmin raised from 1 pS to 0.1 nS across every junction the typical run completed, and its figures agree with the 4 ps run within 6 mV of eye height. The slow corner still stopped at 11.0 ns and the fast corner at 6.59 ns in the same way (make lane STEP_PS=10, b97ad7f), and the typical deck with Gear integration stopped at 6.90 ns. The sparse solver in place of KLU stopped at the same 6.593 ns time point at the fast corner, so the NaN comes from a device evaluation after a long step rather than from the factorisation. The bench therefore keeps the 4 ps step limit by default, and the 10 ps limit stays open.

**Start and step limit over the corners.** The long-channel lane was run at every corner at both step limits, and the short channel with its preset at typical, each through `make lane` on the bench of b97ad7f (the default limit aside). It was run again on the benches of e3d99ab and a9e5d91 through the command of `make lane` with a folder of its own for each run, so that two could run at once (`signoff sim signoff/glowtap.toml lane --corner X --out ...` with LANE_STEP_PS set), and its deck was run at other step limits outside the make targets. The table below gives the outcome and the figures of each run that completed. CPU times depend on the load on the machine (see the cost notes below).

| bench | corner, channel | step limit | outcome | bits checked, errors | eye height (mV) | eye width (UI) | mux margin (ps) | retime setup, hold (ps) | energy (pJ/bit) | CPU s, per bit |
|---|---|---|---|---|---|---|---|---|---|---|
| b97ad7f | typical, long | 4 ps | completed | 136, 0 | 205.31 | 0.8776 | 48.09 | 109.58, 89.30 | 63.939 | 876.6, 5.48 |
| b97ad7f | slow, long | 4 ps | completed | 136, 0 | 178.47 | 0.8721 | 30.23 | 101.40, 96.96 | 50.977 | 779.8, 4.87 |
| b97ad7f | fast, long | 4 ps | completed | 136, 0 | 215.66 | 0.8769 | 36.52 | 111.15, 87.89 | 78.444 | 1026.9, 6.42 |
| b97ad7f | cold, long | 4 ps | completed | 136, 0 | 181.28 | 0.8737 | 45.21 | 110.80, 87.81 | 51.972 | 985.6, 6.16 |
| b97ad7f | typical, long | 10 ps | completed | 136, 0 | 211.17 | 0.8726 | 48.09 | 109.10, 88.20 | 63.936 | 692.1, 4.33 |
| b97ad7f | slow, long | 10 ps | stopped at 11.0 ns | | | | | | | |
| b97ad7f | fast, long | 10 ps | stopped at 6.59 ns | | | | | | | |
| b97ad7f | cold, long | 10 ps | completed | 136, 0 | 188.44 | 0.8651 | 44.68 | 110.29, 87.08 | 51.970 | 755.0, 4.72 |
| b97ad7f | typical, short | 4 ps | completed | 134, 0 | 721.22 | 0.9807 | 48.13 | 109.53, 89.21 | 63.886 | 738.8, 4.62 |
| b97ad7f | typical, short | 10 ps | completed | 134, 0 | 717.13 | 0.9520 | 48.09 | 108.78, 88.41 | 63.883 | 610.4, 3.81 |
| e3d99ab | typical, long | 4 ps | completed | 136, 0 | 208.66 | 0.8759 | 47.27 | 125.70, 73.24 | 49.337 | 272.3, 1.70 |
| e3d99ab | fast, long | 10 ps | stopped at 3.99 ns | | | | | | | |
| a9e5d91 | typical, long | 4 ps | completed | 136, 0 | 208.66 | 0.8759 | 47.27 | 125.70, 73.24 | 49.337 | 451.7, 2.82 |
| a9e5d91 | slow, long | 4 ps | completed | 136, 0 | 182.53 | 0.8629 | 39.05 | 131.16, 66.85 | 40.378 | 393.1, 2.46 |
| a9e5d91 | fast, long | 4 ps | completed | 136, 0 | 216.68 | 0.8792 | 38.91 | 121.27, 78.06 | 59.432 | 546.6, 3.42 |
| a9e5d91 | cold, long | 4 ps | completed | 136, 0 | 184.13 | 0.8705 | 42.63 | 129.66, 69.41 | 40.730 | 504.2, 3.15 |
| a9e5d91 | typical, long | 6 ps | completed | 136, 0 | 212.33 | 0.8769 | 47.30 | 125.27, 72.96 | 49.337 | 389.1, 2.43 |
| a9e5d91 | slow, long | 6 ps | completed | 136, 0 | 186.16 | 0.8636 | 38.86 | 131.15, 66.80 | 40.378 | 274.6, 1.72 |
| a9e5d91 | fast, long | 6 ps | completed | 136, 0 | 222.22 | 0.8815 | 38.86 | 120.48, 77.66 | 59.431 | 438.9, 2.74 |
| a9e5d91 | cold, long | 6 ps | completed | 136, 0 | 187.50 | 0.8692 | 42.25 | 129.40, 69.31 | 40.730 | 425.0, 2.66 |
| a9e5d91 | fast, short | 4 ps | completed | 134, 0 | 745.76 | 0.9818 | 38.98 | 121.21, 78.10 | 59.345 | 381.8, 2.39 |
| a9e5d91 | fast, short | 6 ps | completed | 134, 0 | 735.48 | 0.9708 | 39.08 | 120.53, 77.65 | 59.344 | 351.3, 2.20 |
| lane deck of e3d99ab, outside make | slow, long | 8 ps | completed | | | | | | | |
| lane deck of e3d99ab, outside make | fast, long | 8 ps | stopped at 14.27 ns | | | | | | | |
| lane deck of e3d99ab, outside make | slow, long | 6 ps | completed | | | | | | | |
| lane deck of e3d99ab, outside make | fast, long | 6 ps | completed | | | | | | | |
| e3d99ab, sine clocks | slow, long | 8 ps | stopped at 2.02 ns | | | | | | | |
| e3d99ab, sine clocks | fast, long | 8 ps | completed | | | | | | | |

The start ran with the long and the short channel at 4 ps, and at 10 ps it fails at the slow and fast corners. On the bench of a9e5d91 it ran at every corner at 4 ps, with figures equal to those of the fresh-clone CI run of 24ef5ad to the last digit printed there, and at 8 ps the fast corner stopped inside the window, so the stops are not a fault of the start alone (see the cause below). The rows marked "sine clocks" used the clock sources of the breakpoint note below, which were not committed. The channel netlist that stopped the earlier bench at 1.10 and 1.24 ns is not in the project, so that case was not rerun, and the extracted driver does not exist yet. The tap mux margin misses 40 ps at the slow and fast corners, as with the earlier bench. The slow-corner eye height and energy read low because the bias is still settling in the window (below).

**Off tails left floating after power-up.** In the compressed start of the lane bench the driver's tail bases (nba and its two siblings) reach their value about 2 ns after vcc, when the predriver levels are already in place. The rise couples every off tail's pair emitter upward through the collector-base capacitance of its tail units, and only the 1 uA keep-alive pulls the node back, at some 20 mV/ns. The MSB of c(+4) sat 0.4 V above its DC level at 3 ns with its pair cut off (the bench's lane deck run to 6 ns, typical, outside the make targets). A driver copy with keep-alives ten times larger stopped at 8.89 ns at the slow corner with a 10 ps limit, so these floating emitters do not explain the stops. They are a defect of the start all the same, because a bit that is switched on later starts from the wrong level.

**Supply sequencing for the start.** Four power-up schemes were tried to have nba settle before the predriver levels, each in a lane power-up run to 8 ns at typical with the clocks held. Raising vdd first and vcc from 1.5 to 3.0 ns coupled nbias up by 70 mV through the drain-gate capacitance of every CML tail, which the 2 mA bias diode removes with a time constant of about 3.6 ns. A 4 ns vcc ramp from power-up did the same (nbias 0.49 V against 0.427 V). A bias diode and mirror of four times the current made nbias approach its value from below, which leaves the predriver levels falling and the off emitters floating again. A vcc ramp that holds at 76 % for 2 ns did not let nba settle before the final step and pushed nbias to 0.46 V. None was adopted. Off emitters that start at their level need either an nba that settles within the vcc ramp or a larger keep-alive, which belongs to the tail section of the driver.

**Bias still settling inside the window.** With the clocks started 2 ns after power-up, the window opens at 8.6 ns, and nbias has not settled by then at the slow corner. The mean far-end level at the eye centre over the four quarters of the window rose from 106.7 to 116.7, 122.3 and 127.9 mV at the slow corner, and from 122.0 to 127.4 mV at typical (make lane STEP_PS=4, b97ad7f). The slow run therefore gave 178.5 mV of eye height and 50.98 pJ/bit, against 196.4 mV and 54.3 pJ/bit from the earlier bench whose window opened at 16.2 ns, and typical gave 63.94 pJ/bit against 64.7. In a deck of the bias block alone with 1500 tail units on nbias, nbias reached 0.4238 V at 8 ns against 0.4272 V at typical, and 0.4333 V at 8 ns against 0.4475 V at slow, where it approaches with a time constant of about 5 ns. A four-times mirror into nbias, a pull-down on the PMOS mirror gates during start-up and a larger iref charger were each tried in that deck, and none brought the slow corner within 1 % by 8 ns. Because a tail carries about 1.5 % more current per mV of nbias, the lane's slow-corner eye and energy read low until the bias settles within the first 2 ns. This is not fixed.

**Simulation cost of the lane.** The levers of the plan were measured on the whole lane at the typical corner with the long channel. The table below lists the runs that gave the figures.

| run | launch register | step limit | bits sent | simulated | CPU time | CPU s per bit | time points | iterations |
|---|---|---|---|---|---|---|---|---|
| first lane bench, `signoff run` | 32 flip-flops | 4 ps | 256 | 39.8 ns | 1911 s | 7.46 | | |
| `make lane STEP_PS=4`, 172e3f1 | 32 buffers | 4 ps | 160 | 22.6 ns | 1077.9 s | 6.74 | 7680 | 31211 |
| `make lane`, b97ad7f | 32 buffers | 10 ps | 160 | 22.6 ns | 692.1 s | 4.33 | 5484 | 24148 |
| `make lane STEP_PS=4`, b97ad7f | 32 buffers | 4 ps | 160 | 22.6 ns | 876.6 s | 5.48 | 7680 | 31212 |
| `signoff sim` of the lane, e3d99ab, load average about 3 | 32 buffers | 4 ps | 160 | 22.6 ns | 272.3 s | 1.70 | 7635, rejected included | 29902 |
| the same, a9e5d91, load average 5 to 7 | 32 buffers | 4 ps | 160 | 22.6 ns | 451.7 s | 2.82 | 7294 and 341 rejected | 29902 |

The two 4 ps runs took the same 7680 time points, and their CPU times differ by 19 % with the load on the machine, so a CPU figure is good to about a fifth. The simulated time fell from 39.8 to 22.6 ns because the lane sends 160 bits and its clocks start 2 ns after power-up, so that the pipeline fills while the driver's tail references settle, which leaves the bias still settling in the window (see above). The 10 ps limit cut the time points by 29 % and the iterations by 23 % against 4 ps, and the step then averages 4.1 ps over the run, because once the clocks run it is mostly set by truncation error. Each time point takes about 4.4 Newton iterations of about 29 ms. Two more levers were tried on the lane deck run to 11.5 ns at 10 ps, outside the make targets. A truncation tolerance (trtol) of 20 in place of 7 cut the time points by 18 % but the CPU time by only 7 %, and moved the far-end waveform by up to 8.5 mV, so it was not adopted. Newton tolerances of 1 nA and 10 uV stopped the run at 2.53 ns at an HBT of the 2.5 GHz clock receiver. The lane therefore costs 5.48 CPU s per launched bit with the default 4 ps limit and 4.33 s at 10 ps, which stops at the slow and fast corners, against the 3 s of the plan. This stays open.

**CPU time and the load on the machine.** The same work costs up to three times more CPU time when the machine is busy. The typical-corner lane at 4 ps took 29902 Newton iterations on the bench of e3d99ab and again on that of a9e5d91, whose deck is the same, and cost 272.3 s with a load average of about 3 and 451.7 s with a load average of 5 to 7 (9.1 and 15.1 ms an iteration). The fresh-clone CI run of 24ef5ad, with every core busy, gave 761 s for the same deck, and the run of b97ad7f took 876.6 s for 31212 iterations (28 ms each). The load on the eight shared cores therefore sets the CPU figure more than any lever below. Why a busy machine slows each iteration was not measured. The bench now also prints the accepted time points, the rejected steps and the Newton iterations, which do not move with the load, and the levers below are compared by those counts.

**Where the time goes.** At the typical corner with the 4 ps limit, 550 of the 7293 stored time points fall in the 2 ns of power-up, 2130 in the pipeline fill before the window and 4613 in the window. 4320 steps run at the limit, and 1738 steps are shorter than 2 ps. Most of these short steps follow the corners of the pulse clock sources, where ngspice cuts the step to a tenth and the integration order to one, about every 44 ps once the clocks run. With the sine clock sources of the note below, only 147 of the 4105 stored steps of the fast-corner run at 8 ps were shorter than 2 ps. The iteration costs about 9 ms with a load average of about 3, and in a 0.3 ns run at the fast corner three quarters of the analysis time was device evaluation (1444 PSP MOSFETs, 618 VBIC HBTs and 540 r3_cmc resistors), 8 % factorisation and 3 % solution of the 19847 equations, of which the long channel's ladder holds 5542 (`rusage all` and `inventory`, lane deck outside the make targets). ngspice does not report which device sets a step that the truncation error limits.

**Cause of the stops above 4 ps.** In the fast-corner stop at 10 ps (the lane deck of the e3d99ab run, rerun outside the make targets with the debug output of ngspice), KLU first reported a singular matrix at an internal node, the VBIC thermal limiter then received a NaN, and every node held NaN from then on, so each retry failed and the step fell to 1e-23 s at 3.99 ns. With the sine clock sources of the next note the same deck stopped at 4.01 ns, and the sparse solver in place of KLU reached the NaN at the same time point without any singular pivot, so the singular pivot is a symptom of a NaN in the matrix. The slow-corner deck with the sine clocks and an 8 ps limit, which stops at 2.02 ns, ran through that edge with three rejected steps once self-heating was switched off in every HBT (selft = 0, in a diagnostic copy of the kit's HBT library outside the project). The NaN therefore comes from the HBT self-heating in a Newton iteration that fails on a long step, and ngspice cannot recover from it because a retry starts from the last iterate. Options that leave the models alone did not remove the stop. On the fast-corner deck at 10 ps, rshunt of 1 Tohm stopped at the same time point, rshunt of 1 Gohm at 2.29 ns, and trapezoidal damping (xmu) of 0.4 and 0.3 at 2.67 and 2.96 ns. With the sine clocks, an iteration limit (itl4) of 4 or 6 in place of 10 stopped at the same 4.02 ns, and on the slow deck an itl4 of 3 stopped at 1.97 ns. The stop is not tied to the start either, since it came at 14.27 ns, inside the window, at the fast corner with an 8 ps limit.

**Clock sources without breakpoints.** Clock sources that follow a limited sine, tanh(k sin(2 pi f t)), with the same 10 % to 90 % edges as the pulse ramps and a first edge at the same time, have no breakpoints. To 8 ns at the typical corner and 4 ps they cut the time points, rejected ones included, from 2524 to 2140 and the Newton iterations from 9563 to 8530, 11 % (lane deck outside the make targets). With an 8 ps limit, the whole fast-corner lane completed with 5115 time points, rejected ones included, and 27512 iterations, 26 % fewer than the 37384 of the pulse sources at 4 ps on the bench of a9e5d91, but the slow corner stopped on the NaN at 2.02 ns, at the first clock edge, which the pulse sources reach with a short step (`signoff sim` of the lane with LANE_STEP_PS=8 and these sources, not committed). Because they save a tenth of the work and weaken the start at the larger limit, the pulse sources stay.

**Step limits of 6 and 8 ps.** The lane decks of the slow and fast corners were first run whole with the pulse clocks at 6 and 8 ps (outside the make targets). At 8 ps the slow corner completed with 4393 time points, 139 rejected steps and 18114 iterations, and the fast corner stopped on the NaN at 14.27 ns. The bench of a9e5d91 was then run at 4 and at 6 ps at every corner, and the table below compares the work. The 6 ps runs of the slow and fast corners took exactly the iterations of the deck runs before them.

| corner | 4 ps: time points, rejected, iterations | 6 ps: time points, rejected, iterations | iterations saved | eye height, 4 and 6 ps (mV) |
|---|---|---|---|---|
| typical | 7294, 341, 29902 | 5740, 502, 26239 | 12 % | 208.66, 212.33 |
| slow | 7091, 26, 25647 | 5246, 111, 20623 | 20 % | 182.53, 186.16 |
| fast | 7467, 495, 37384 | 6053, 687, 33395 | 11 % | 216.68, 222.22 |
| cold | 7227, 242, 34495 | 5628, 448, 28808 | 16 % | 184.13, 187.50 |

The start survives at 4 and 6 ps at every corner with the long channel, and at the fast corner with the short channel and its preset (37250 and 33882 iterations). A longer step takes more iterations and more of them are rejected, so the work falls far less than the time points. With the long channel the 6 ps runs read the eye 3.4 to 5.5 mV higher than the 4 ps runs, a difference of up to 2.6 % that comes from the integration alone, and with the short channel 10.3 mV lower (1.4 %). In the runs of this table, made with a load average of 5 to 8, the lane cost 2.46 to 3.42 CPU s per launched bit at 4 ps and 1.72 to 2.74 s at 6 ps. The bench keeps 4 ps by default, because 8 ps already stops inside the window at the fast corner, which leaves 6 ps with little margin, and because 6 ps moves the eye by up to 2.6 %. The 3 s of the plan is therefore met at 6 ps in these runs, and at 4 ps only at the typical and slow corners, while the fresh-clone CI run, with every core busy, gave 4.07 to 6.11 s at 4 ps for the same work.

**Tap mux margin, third attempt.** The second attempt, three rppd and cap_cmim buffers behind the select driver's twin, gave 47.27 ps at typical, 39.05 ps at slow, 38.91 ps at fast and 42.63 ps at cold (CI run of 24ef5ad). At slow a tap mux input changed too late, near the select edge that selects it, and at fast too early, near the edge that deselects it. A scratch deck of the 5 GHz clock path, the chain delay, the chain driver and the chain with its tap muxes and predrivers, run outside the make targets, showed the cause. The select driver, each delay buffer, the chain driver and the chain latch each move by about a fifth between the fast and slow corners, and the stages without cap_cmim move slightly more than those with it. rppd, cap_cmim and the HBT parameters each take about a quarter of the spread, and temperature most of the rest at slow. A lag of about 48 ps built from these stages therefore spreads the data changes over some 20 ps, whatever its stage count, tail or loads.

The select driver now takes its input through an rsil filter, 160 ohm into 74 fF of cap_cmim on each side, driven by a 4 mA buffer of its own. The filter's rsil moves by 3100 ppm/K on top of the spread that every stage shares, so at the hot slow corner the select path gains more delay than the chain path, and the data change moves back toward the middle of the half period. The chain delay has four buffers with 7.95 um of cap_cmim in place of three with 7.5 um, which centres the lag between the fast and cold corners, where process alone sets the spread. The two 2.5 GHz stages carry 9.6 um of cap_cmim in place of 7 um, so that the tree data follows the later chain clock. The table below gives the lane at revision 03d2e9a, each corner run with the command of `make lane` and an output folder of its own (`LANE_CHANNEL=long LANE_STEP_PS=4 signoff sim -j 1 signoff/glowtap.toml lane --corner CORNER --out build/lane3/CORNER`). The limiting inputs were read from the run's own tap mux input and select waveforms.

| corner | mux margin (ps) | limiting inputs | retime setup, hold (ps) | eye height (mV) | energy (pJ/bit) |
|---|---|---|---|---|---|
| typical | 48.62 | odd position 5, early | 123.42, 75.35 | 208.38 | 50.700 |
| slow | 41.17 | even position 4, late | 129.77, 66.44 | 180.51 | 41.380 |
| fast | 41.12 | odd position 5, early | 118.57, 80.44 | 216.39 | 61.164 |
| cold | 40.64 | even position 4, late | 127.36, 71.29 | 183.32 | 41.841 |

Over the four corners the data changes now lie between 41.1 ps after a select edge (fast) and 40.6 ps before the next one (cold), about 18 ps of the half period, against some 22 ps before. Position 5 of each stream drives a tap mux alone and changes about 1 ps ahead of the others. The row holds by only 0.64 ps at cold, so a mismatch draw or a change of the lane's start can still take it under 40 ps, and the third trim search on the chain delay remains the way to a margin that does not follow the corner spread. The buffer and the fourth delay stage add 5.7 mA, 1.4 pJ/bit at typical. It was not adopted. Merged with the copy-loop bias (Section 13) and the 5 Gb/s retimed muxes at 2.6 mA, the lane at slow took one bit error (eye height -29.8 mV, latency 70 UI, `signoff sim signoff/glowtap.toml lane --corner slow`), while typical, fast and cold gave 48.58, 41.48 and 40.98 ps of margin. The duty bench on the same netlist (`make duty SAMPLES=6 JOBS=2`) ended 5 of its 12 runs over 3 ps (3.54 ps worst), with the select net to mux output difference at 2.65 ps (sigma) against the slower select edges. The clocks are back at the second attempt, and with the merged bias and tree the lane gives 40.01 ps at slow and 39.18 ps at fast (same command). The row stays listed after three attempts, and the third trim search on the chain delay is the next step.

**Select path filter on the duty corrector's output.** The first form of the filter, 100 ohm into 122 fF straight on the duty corrector's output, with three delay buffers of 9.3 um, met the row at every corner: 48.40, 41.78, 41.02 and 40.72 ps at typical, slow, fast and cold (revision 5a3203f, same command). It loaded the corrector's output stage, though, and at slow the select net peaked at 0.207 V differential, with about half the slope at its crossings, against 0.272 V from the earlier clocks (read from each run's select waveform). The slow eye fell to 176.09 mV against 182.53 mV from the earlier clocks, rerun at e3d99ab with the same command, which equals the CI run. The filter now has its own buffer, and the select net at slow peaks at 0.263 V with 88 % of the earlier slope. The slow eye still reads 2.0 mV under the earlier clocks, which moves the model agreement there from 32.59 to 34.07 %.

**Retime hold after the select path filter.** With the first form of the filter and the 2.5 GHz path unchanged, the chain clock moved 28.3 ps later at slow and 22.8 ps later at fast against the tree data, and the retime hold fell to 38.62 ps at slow against 50 ps (same command, revision 2cbdf25, setup 159.36 ps). The 9.6 um of cap_cmim on the two 2.5 GHz stages moves the tree data by about as much, and the setup and hold stay within 2.8 ps of the CI run of 24ef5ad at every corner (table above).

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

**Model bench over its CPU budget.** The model bench costs 215.3 CPU s at the typical corner (`make model CHANNEL=long SEED=3`) and 280.0 CPU s at the slow corner (`signoff sim signoff/glowtap.toml model --corner slow`), against 3 CPU minutes a corner. At the slow corner the duty and offset sense path benches take 160 CPU s of it, and the tap-step deck 96 CPU s. In a run of that deck by hand at the typical corner, the four points of the offset DC sweep took about half of it. The tap spacing was cut from 1.0 to 0.5 ns and the transient now ends one spacing after the last tap's arrival, which shortens it from 7.4 to 4.4 ns of simulated time at the long channel. In the fresh-clone `.ci/run` of revision 6681a68 the model bench cost 112 to 138 CPU s a corner, inside its budget.

**Solver settings of the model bench's decks (open).** At the slow corner the duty sense path deck takes about half of the bench, the tap-step deck 30 %, and the offset sense path, the dcc curve and the channel step the rest. The duty sense deck spends its time in 8181 time points (typical corner) across four complete sense paths, whose StrongARMs alone hold 188 PSP devices, and three quarters of it in device evaluation. Its 4 ps step limit stays, because 8 ps moved both thresholds by 0.32 ps at the typical corner. The tap-step deck spends two thirds (typical) to three quarters (slow) of its Newton iterations in its five operating points (the four DC sweep points and the transient's own), each solved by dynamic gmin stepping after a direct attempt that never converges. The sense path decks and the dcc curve now use KLU, and every deck skips the direct attempt (noopiter). In the duty sense deck at the typical corner KLU cuts the factor and solve time from 8.7 to 3.1 s of 43.5 s, and noopiter drops 9 % of the tap-step deck's iterations. KLU gains nothing on the small dcc curve matrix and made the tap-step deck's operating points dearer, so that deck keeps the sparse solver. The model's figures are unchanged at all four corners, except that the pad offsets print -0.000 in place of 0.000 at the typical corner. Runs of each revision taken in turn on the loaded machine scatter too widely to show a cut of that size: two at the slow corner (`signoff sim signoff/glowtap.toml model --corner slow -j 1`) cost 146.4 and 140.1 CPU s before (revision dffa16c) and 108.5 and 117.4 CPU s after (revision 0b1cce8), and one pair at the typical corner with seed 3 cost 110.9 and 109.5 CPU s. The cut that does not depend on the load is about a tenth of the bench. The same bench cost 90.9 to 105.0 CPU s a corner on revision dffa16c with the machine less loaded, against 210 to 275 in the fresh-clone CI run, so its CI figure scales with the load and stays over the 180 CPU s budget.

**Solver options on the duty corrector curve.** With KLU and noopiter on the duty corrector's curve deck of the model bench, the transient at code 127 failed at the slow corner with NaN on every bias node after the duty corrector's code drives became sg13_hv inverters (`signoff sim signoff/glowtap.toml model --corner slow`), so the lane at slow stopped before its transistor run. That deck gained nothing from KLU, and it runs again with the sparse solver and the direct Newton attempt, which gives 56.6 ps of range at slow. The sense decks keep both options.

**Operating points and solver of the tap-step deck.** The tap-step deck's four offset points were one nested DC sweep, in which every point took as many iterations as a fresh operating point (4141 for the four at the typical corner), and the sparse solver's factor time averaged 29 ms an iteration over the sweep against 6 ms for one point on a fresh circuit. Each point is now an `op` on a circuit rebuilt by `reset` after `alterparam` sets the code, which takes the same 1036 iterations a point at the typical corner (670 at slow) and gives the same pad levels to the printed digit. The transient runs with KLU, switched on after the last `reset`. KLU needs 1841 iterations for the transient's operating point where the sparse solver needs 1036 (2035 against 670 at slow), but its factor time over the 1640 transient iterations is 3.8 s against 68.2 s in reruns at the typical corner, for the same 524 time points and step waveforms within 0.1 µV. The deck's iterations therefore rise while its CPU time halves. The dcc curve and the sense path decks are unchanged, and the duty sense deck's cost is in its time points, whose step limit stays as the note above gives.

The table below gives the tap-step deck at both corners before (revision b0e8401) and after (revision d1b27ec). The CPU times are those that the bench printed in `signoff sim -j 1 signoff/glowtap.toml model --corner CORNER`, run for both corners side by side. The iterations after come from the deck's own `rusage` lines and those before from `rusage` in reruns of the same decks. The machine's load average was 3.3 to 6.1 during the runs before and 6.9 to 7.1 during those after.

| corner | revision | operating point iterations | transient iterations (time points) | deck CPU (s) | bench CPU (s) |
|---|---|---|---|---|---|
| typical | b0e8401 | 4141 + 1036 | 1640 (524) | 314.7 | 521.2 |
| typical | d1b27ec | 4 x 1036 + 1841 | 1640 (524) | 161.8 | 405.8 |
| slow | b0e8401 | 2684 + 670 | 1537 (494) | 308.4 | 529.0 |
| slow | d1b27ec | 4 x 670 + 2035 | 1537 (494) | 157.1 | 404.7 |

Run side by side under one load (load average 5.6 to 6.4), the slow corner's deck cost 311.8 CPU s before and 149.8 after. Every figure that the bench prints, and the step times, pad levels, dcc curve and sense files, are the same at both corners. The bathtub file, whose figures the bench does not print, differs in one row in the sixth digit (-875.323 against -875.322 at typical, -9.79677 against -9.79678 at slow). The deck is simulated twelve times in CI (the model and lane benches and the planted fault on the dcc DAC, each at four corners), so at this load the change takes about 30 CPU minutes off CI.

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

**Comparator common mode over the corners.** The follower output tracks vcc, VBE and rppd, so the comparator's input sits at 0.60 V at the cold corner and 0.95 V at the fast corner with the long preset loaded, and about 0.15 V higher at a pad level 0.15 V below vcc (follower bench). The comparator was checked from 0.58 to 1.1 V. At that level and the fast corner the input peaks at 1.23 V with the kickback, 30 mV under the lv limit. Pads closer to vcc, which a preset summing under about 13 mA would give (both standard presets are near 24 mA), were not run and would take the input past 1.26 V. This bounded the offset loop to presets above that sum until the preamplifier below fixed the followers' input level.

**Comparator offset too large for the loop ranges.** A mismatch run of the comparator bench (six samples, typical) found its offset far above the input pair's own 2.3 mV, because the latch devices' mismatch reaches the input through a small integration gain, least of all at a high common mode. Three attempts are recorded below, each with the same six seeds.

| attempt | latch devices | offset at 0.58 V common mode (mV) | offset at 1.1 V common mode (mV) |
|---|---|---|---|
| 1 | 2 um by 0.13 um | 3, 4, -6.75, 1.5, -7.5, -7.5 | three of six beyond the 8 mV ramp, 5.5, -3, -1 |
| 2 | 6 um by 0.5 um | 2, 4, -5, 0, -7, -5 | beyond the 16 mV ramp, 9, -6, -1, -1, -13 |
| 3 | 8 um by 1 um | no decision returned to 0 on the falling ramp in any sample | as at 0.58 V |

The comparator carries attempt 2. The interleaved searches cancel an offset inside the swap only while both searches stay inside the trim range, and the detector range case asks the range to cover the untrimmed error plus four sigma of detector offset. About 5 mV (sigma) at the comparator, with the followers' 1.9 mV, is about 5.8 mV at the pads, so four sigma (23 mV) exceeds the offset loop's 16 mV on its own, and in the duty loop (1.33 mV/ps at the comparator) it takes 16 ps of the 30 ps range. A resistively loaded preamplifier ahead of the comparator, which divides the latch's offset by its gain, was the fourth attempt and is described below.

**Long latch slows the comparator.** With the 6 um by 0.5 um latch, decisions within about 1 mV of the threshold took up to 1.18 ns to resolve at the cold corner, and at a 312.5 MHz sa_clk two to three of them changed after the read point at the slow and cold corners (comparator bench). The bench now clocks at the logic's 156.25 MHz, where every decision holds through the low half at every corner.

**Preamplifier ahead of the followers.** The fourth attempt at the comparator offset puts a resistively loaded preamplifier (preamp) between the swap and the followers in the offset path, and between the filter and the followers in the duty path. It is an npn13G2 pair of four Nx = 1 instances a side at about 6 uA each, on 13 kohm rppd loads from vcc, with a tail of half a mirror unit under an 18 kohm rppd drop that keeps the device's VDS under 0.98 V. The gain is close to the load drop over VT, about 12, whatever the current. Four more instances a side, with base and emitter tied, neutralise the pair's collector-base capacitance (see the note on the chop edge below). Ahead of the followers it divides the offset of both the followers and the comparator by its gain. Its outputs sit 0.30 to 0.35 V under vcc whatever the pad level, so the followers and the comparator see one level at every preset. An lv MOS pair after the followers was set aside, because its gates would still follow the pad level. The preamplifier bench gives the figures below, with the inputs behind the sense filter at the long preset's pad level (0.31 V under vcc). The comparator peak is taken over that level, 0.15 V under vcc and vcc itself, with the comparator clocked at 625 MHz.

| corner | gain from the pads | gain to the comparator input | output drop under vcc (V) | comparator level (V) | comparator peak (V) | smallest pair VCE (V) | tail VDS (V) | supply (uA) |
|---|---|---|---|---|---|---|---|---|
| typical | 11.15 | 10.20 | 0.307 | 0.849 | 0.922 | 0.373 | 0.63 to 0.88 | 47.5 |
| slow | 8.70 | 8.06 | 0.321 | 0.832 | 0.897 | 0.263 | 0.57 to 0.82 | 44.5 |
| fast | 12.57 | 11.57 | 0.309 | 0.961 | 1.064 | 0.401 | 0.72 to 0.97 | 53.3 |
| cold | 11.29 | 9.98 | 0.286 | 0.636 | 0.674 | 0.433 | 0.53 to 0.77 | 40.5 |

The figures come from `make block NAME=preamp CORNER=<corner>`. The systematic offset is under 2 uV at every corner (9 uV with no preset current at the slow corner), and the gain at the other two pad levels is 4 to 12 % higher. The gain from the pads includes the loading of the filter's 19.5 kohm by the pair's input resistance. With no preset current the bases sit at vcc and the pair's VCE falls to 0.26 V at the slow corner, where the gain still reaches 9.8. A mismatch run of the same bench (`make block NAME=preamp CORNER=typical SAMPLES=8`) gave -2.19 to 2.17 mV of offset at the long preset's level (1.41 mV sigma), 1.57 and 1.85 mV sigma for the instances at the other two levels, and -2.05 to 1.88 mV (1.41 mV sigma) with the followers included, referred to the pads. The kit's 10 % area error predicts about 1.8 mV for four instances a side. The comparator's 5 mV (sigma) adds about 0.5 mV at the pads.

**Operating points under mismatch.** The first preamplifier bench drove its inputs from controlled sources and swept their difference in a DC analysis. Under mismatch the first point did not converge (dynamic and true gmin stepping and source stepping all failed at an npn13G2 of the pair, typical, sample 1), and at the slow corner the sweep lost convergence between two points 0.5 mV apart. The inputs are now plain sources, and each of the three points (-4, 0 and +4 mV) is an operating point of its own.

**Preamplifier input held the swap's charge.** The first preamplifier had no neutralisation. Its input capacitance, mostly the pair's collector-base capacitance multiplied by the gain, shares its charge with the filter's last pole at each chop edge. The chopper bench, with the preamplifier and followers as its load, read a kick of 4.22 mV on an 8 mV level (1.95 mV with the followers alone) and a swapped gain of -0.944 over 18 to 20 ns against 0.982 direct, past its bound of 0.95 (typical). The comparator decides 19.2 ns after the edge, and the shortfall follows the previous step's level, so it would have moved the searches' decisions. An npn13G2 with base and emitter tied beside each pair device, from the input to the output in phase, cancels the multiplied part, which gave 2.89 mV, -0.980 against 0.982 and 7.6 ns to settle within 0.1 mV (typical).

**Preamplifier input resistance.** With the tail at one mirror unit (110 uA, 5.8 kohm loads) the pair's input resistance took 5 % of the level across the swap's 7 kohm switches at the slow corner, where the chopper bench read 0.949 and -0.945 against its bound of 0.95. Half a mirror unit with loads of twice the value keeps the gain and doubles the input resistance. The chopper bench (`make block NAME=chopper CORNER=<corner>`) now reads the figures below.

| corner | gain, chop 0 | gain, chop 1 | kick at the chop edge (mV of 8) | settling within 0.1 mV (ns) |
|---|---|---|---|---|
| typical | 0.992 | -0.990 | 3.02 | 7.70 |
| slow | 0.977 | -0.972 | 2.54 | 8.02 |
| fast | 0.997 | -0.996 | 3.28 | 7.27 |
| cold | 0.987 | -0.983 | 2.79 | 7.97 |

**Offset loop with the preamplifier.** In `make offset SAMPLES=8 JOBS=2` (typical, 8 samples) every sample ended with error code 0, the offset after the swap lay between -7.18 and 4.98 mV, and the trimmed offset was 0.001 to 0.508 mV. `signoff sim -j 2 signoff/glowtap.toml offset --corner typical --samples 8` on the revision before the preamplifier (e3d99ab) gave -19.8 to 23.6 mV after the swap, error 5 in samples 2 and 7 and 3.16 mV worst. The after-swap figure is read on the bench's coarse ramp (6.25 mV a decision at the pads), so it takes only a few values. The preamplifier enters the head of every deck, so the kit's mismatch draws of the driver, which follows it, changed, and the untrimmed offsets are a new set of eight (-2.36 to 6.40 mV). The first preamplifier, without neutralisation and at the full tail current, had also ended every sample with error code 0 (0.31 mV worst), because the bench holds chop still in each run and does not see the chop edge.

**Duty loop with the preamplifier.** In `make duty SAMPLES=6 JOBS=2` (typical, 6 samples at bench duties of 45 and 55 %) every run ended with error code 0 and the trimmed UI difference was 0.23 to 2.36 ps. The detector offsets that the searches saw were -3.74 to 3.46 ps with chop = 0 and -2.49 to 2.29 ps with chop = 1, against -4.42 to 9.68 ps and -3.44 to 6.62 ps in `signoff sim -j 2 signoff/glowtap.toml duty --corner typical --samples 6 --at duty=45,55` on e3d99ab. The comparator's offset drops out of the mean of the two searches while both stay inside the range, so 11 of the 12 runs ended on the same code as on e3d99ab. In sample 5 at 55 % the loop now ends one code higher (code 40 and 1.34 ps, against code 39 and 0.45 ps). The duty path's draws are unchanged, since the preamplifier sits behind the replica in the comparator deck alone.

**Sense path gain over the corners.** The path benches now read the gain from the pads or the select net to the comparator input through the preamplifier. Their thresholds stay within 0.06 ps and 0.02 mV, and every decision is right.

| corner | offset path gain | duty path gain (mV/ps) | comparator input, one side, offset path (V) | comparator input, one side, duty path (V) |
|---|---|---|---|---|
| typical | 9.83 | 14.19 | 0.866 | 0.904 |
| slow | 7.63 | 11.00 | 0.847 | 0.874 |
| fast | 11.25 | 16.40 | 0.978 | 1.026 |
| cold | 9.58 | 13.16 | 0.655 | 0.685 |

The figures come from `make block NAME=ofs_sense CORNER=<corner>` and `make block NAME=duty_sense CORNER=<corner>`. Before the preamplifier the gains were 0.92 and 1.33 mV/ps at typical.

**Cost of the trim benches.** The CPU time of each run below is the user time of the whole command (signoff and every child), on a machine shared with other runs at a load of six to seven on eight cores.

| bench | e3d99ab, CPU s | with the preamplifier, CPU s | bench's own figure a run (cpu_s), with the preamplifier |
|---|---|---|---|
| offset, 8 samples | 414.7 | 464.3 | 49.0 to 71.2 |
| duty, 12 runs | 1026.7 | 977.7 | 63.0 to 116.0 |

The offset bench stays at about 7.7 CPU minutes against its 15. The duty bench took 16.3 CPU minutes against its 15, as it did before the preamplifier (17.1).

**Preamplifier pair under the VCE floor (open).** The preamplifier's pair runs at about 6 uA an emitter on 13 kohm loads, so its collectors sit some 0.31 V under vcc while its bases follow the sense filter. Its block bench reads 0.374 V of smallest VCE at typical (`make block NAME=preamp CORNER=typical`), and with no preset current, when the bases sit at vcc, about 0.26 V at slow, under the 0.4 V floor that Architecture, Section 5, sets for every HBT. The bench bounds it at 0.2 V only. The gain holds there (12.0 at typical with no preset), because at 6 uA the base-collector junction's forward bias of some 0.45 V injects little, but the floor is not met. A smaller load drop with a larger tail, or a level shift ahead of the pair, would restore it. The case stands in signoff/pending.

**Operating point NaN in a duty sample.** After the clocks went back to the three delay buffers, sample 5 of the duty bench at 45 % stopped in its second settling pass: the operating point with the thermal nodes held ended in NaN on every node of the bias block (`signoff sim -j 4 signoff/glowtap.toml duty --corner typical --samples 6 --at duty=45,55`). Run by hand, the same deck converged with noopiter or with KLU, and failed with gear integration. Every deck of the duty bench now finds its operating point by gmin stepping (`.options noopiter` in its supplies), and all 12 runs end with error code 0 (2.80 ps worst).

## 10 Testbenches

**Block testbenches ran only inside signoff.** The unit testbenches in benches/blocks included header.spice and cells.spice, which signoff writes into its own run folder, so no target could run them from the tree. signoff supplies the models and cells of a deck bench itself and stops on an include that it cannot find. The includes were dropped, and glowtap.toml carries one deck bench, block, whose deck is chosen with `-D block=NAME` (`make block NAME=dcc CORNER=slow`). signoff run leaves out a bench that no row names and notes it as not run, so the block bench costs CI nothing.

**Crossed corners.** The locked corners move MOS process, passives and HBT spread together and hold both supplies at the same end. `make crossed` runs the launch, headroom and duty corrector benches at the 13 crossings that they leave out, and signoff/crossed.toml holds the cases below as rows. The figures come from `signoff run signoff/crossed.toml`.

**Internal CML swing at the crossings (open).** The rppd-loaded CML stages swing 0.197 to 0.211 V at ss MOS with bcs passives, 1.14 V, 2.375 V and 0 C, against 0.2125 V (0.25 V less 15 %), and up to 0.301 V at ff MOS with wcs passives, 2.625 V and 0 C, against 0.2875 V. The clock driver swings 0.235 to 0.368 V against 0.255 to 0.345 V. Their tails come from the nbias mirror, which carries some 8 % less at ss and cold and 10 to 17 % more at ff (lv_mirror.txt), while rppd moves 10 % either way, and the two multiply. At the ss crossing the smallest CML VCE is also 0.338 V. This is not fixed yet.

**Level converter cascode and offset DAC at the hot crossings (open).** At ss MOS with bcs passives, 2.625 V and 110 C a level converter cascode reaches 1.438 V of VCE, and the offset DAC's bit inverters saw 1.35 V across their terminals. The offset DAC's part is mended (Section 3). The cascode still reaches 1.4335 V there after the converter's drives moved to their local rails (`signoff sim signoff/crossed.toml headroom --corner ssmos_bcs_high_hot`), and is not fixed yet.

## 11 Internal CML on rppd loads

The latches, muxes, clock buffers, level converters and the duty corrector's output now have rppd loads and tails from the bias mirror, and every clock and select net is shifted once, in the cml_clkdrv that drives it. Figures below come from the headroom bench (`make headroom CORNER=c`) unless another run is named.

**Data pair VCE at the slow corner.** A stage whose input is high at vcc leaves its conducting data HBT at VCE = VBE - swing, and VBE is near 0.71 V at 110 C. With a 0.3 V swing that HBT fell under 0.4 V at the slow corner. The internal swing is 0.25 V, which keeps the smallest CML VCE at 0.41 V at slow.

**Per-cell followers.** Each latch and mux carried its own clock or select follower pair. The level shift is now made once per net by cml_clkdrv, a buffer whose loads hang from a common rppd that drops 0.65 V at the whole tail, with small input followers that keep its own pair out of saturation. Its net drives the pairs directly, with both edges from a resistive load.

**Chain delay stages did not settle.** Two 1 mA delay buffers with 73.5 fF each did not reach their swing within the 100 ps half period, and the chain driver inherited their slow edges. Three 1.7 mA stages with 84 fF settle within the half period and give about the same lag.

**Level converter base node at power-up.** The cascode base was fed through 30 kohm into 150 fF. After power-up it sat under 1 V for several ns, the lv pair's drains went to ground and a cascode saw well over 2 V. The base capacitor is now the smallest cell (74 fF).

**Level converter drain kick.** With the cascode base one VBE over vdd, the off drain sat just under vdd and each rising gate edge kicked it through the pair's Cgd above 1.26 V. The base diode is now Nx = 8 at 20 uA, so it runs 3 VT below an off cascode's 50 uA bleed and the off drain sits 75 to 90 mV under vdd, and a 147 fF capacitor on each drain takes most of the kick.

**Level converter cascode VCE at 2.625 V.** An off cascode sees vcc less vdd, over 1.4 V at the fast corner. The loads hang 0.1 V below vcc from a common rppd, which leaves 1.39 V at fast.

**Inverter overshoot above vdd.** Each rising input of a CMOS inverter kicks its output above vdd through the gate-drain capacitance before the output falls. At the fast corner vdd is 1.26 V, so the level converter's input inverters reached 1.316 V across their NMOS. A 147 fF capacitor on each pair gate halved that gate's kick but left the inverters before it, and was taken out. The converter's drives now run between local rails inside 1.26 V (Section 2). Any other CMOS gate whose output is kicked past vdd or ground at 1.26 V passes the bound in the same way.

**Clock pair of the first tree latches.** Those latches take data 0.1 V below vcc from the level converters, which takes 0.1 V from their clock pair's VCE. At ss MOS with bcs passives, 1.14 V, 2.375 V and 0 C it fell under 0.4 V. The 1.25 GHz net now shifts 0.75 V.

**No operating point for the bench.** As on the lane, every operating-point method failed on the combined clock, tree and chain deck, so the path deck of the headroom bench starts from power-up. The predrivers and the driver are in a deck of their own, which converges.

**Slow bias settling.** After the bias start-up lets go at about 0.40 V, nbias approaches its 0.427 V (typical, lv_mirror.txt) with a time constant of several ns, set by the tail gates against the 20-unit diode. Swings read 3.7 ns after power-up came out 15 to 20 % low. The path deck therefore waits 16 ns, which costs about half of the bench's CPU time. A start-up that lets go nearer the final value would let the clocks start within a few ns.

**Time step too small at the fast corner.** With a 10 ps step limit the path deck stopped at 16.25 ns on a driver tail HBT, and without the driver on a predriver cascode, at the first select edges. The path deck runs with a 5 ps limit.

**Duty error from self-heating.** With the bench clocks held in one state before they start, the select net's two half periods differed by about 10 ps at the cold corner, because one side of every clock pair had heated for 16 ns. The bench clocks now wait at their mid level. The lane bench holds its clocks in one state and has the same hazard.

**Swing at the crossed corners.** The bias block's unit current at its own VDS moves with MOS process and vdd, from 95.9 uA (cold) to 110.5 uA (fast) against 103.2 uA at typical (lv_mirror.txt), while rppd moves by -9 and +9 %. The locked corners pair ss MOS with wcs passives, so the two cancel, but the crossed corners add them and take the internal swings outside ±15 %. The fix belongs in the bias block, whose mirrors run at unequal VDS. The copy-loop bias of Section 13 takes the unit current within 3.6 % of its typical value, and the swings that still leave the band at the crossings are listed in signoff/pending.

**Tap mux margin over the corners.** The chain lag is now three rppd and cap_cmim stages, with the select and chain nets on drivers of one design. The lag still moves by about ±20 % with rppd and cap_cmim together, and the latch is a few ps slower at slow than at fast, so the data changes spread over about 20 ps between the fast and slow corners. That is the whole window that a 40 ps margin leaves in a 100 ps half period. The lane bench with the long channel gives 47.03 ps at typical, 38.02 ps at slow, 38.82 ps at fast and 41.0 ps at cold (`make lane CORNER=c CHANNEL=long`), so the delay is centred and the spread alone misses. The first lane's rsil delay buffers gave 29.4 ps at slow and 36.0 ps at fast. The next step is the third trim search on the chain delay. The third attempt is in Section 6, and the row stays listed at 39.18 ps at fast.

**Tap mux margin on the extracted driver.** With the driver drawn and extracted the margin is 47.35, 40.01, 39.19 and 42.75 ps at typical, slow, fast and cold (fresh-clone `.ci/run` of f75be4f), against 39.18 ps at fast on the schematic driver, so the row stays listed with the three attempts recorded above.

**A capacitor of no area under mismatch.** The 5 GHz receiver was a cml_clkbuf with its delay capacitor side set to zero. The nominal runs passed, but every mismatch run of the duty bench stopped before its first time point, because the kit's cap_cmim mismatch scales with the inverse of the area and gave an infinite scale (duty bench, typical, sample 1). The receiver is now its own cell, cml_clkrx, without the capacitors, and cml_clkbuf always carries them.

## 12 Trim benches

**Mismatch draws follow netlist order.** A block run and the verifying run of one sample must see the same devices. A scratch test with two cml_mux2 instances showed that the kit draws each instance's mismatch in netlist order: the first mux gave the same output offset alone and ahead of a second mux, and a different one behind it (23.9 mV against -4.1 mV, typical, seed 1). Every deck of a sample now starts with the same head of instances, and each deck adds its own part after it.

**Duty figure drifts after the operating point.** The first duty runs started from an operating point with the clock at rest, which leaves one device of every pair some 23 K warmer than the other through self-heating. The UI difference at the mux output then moved by 2 ps/ns at 1 ns and was still moving by 0.4 ps/ns after 12 ns (code 86, 45 % duty, typical, sample 1), about 15 ps in all, with a time constant of about 11 ns where each device alone has 5 ns. Each pair's share of power follows the temperatures of the stages ahead of it, which slows the settling.

**Settling by long runs left 0.6 ps.** The next version settled the temperatures in a coarse 10 ns run at code 64 and a 6 ns run at the trimmed code. A 20 ns run in place of the 6 ns one moved the trimmed figure from -2.71 ps to -3.32 ps (45 % duty, typical, sample 2, code 93), and the coarse run was still drifting by 0.05 ps/ns at its end. The temperature estimate from one window, its mean plus 5 ns times its slope, is exact for a single pole with fixed power, so it was iterated instead. Short passes of 0.8 ns, each starting from the estimate of the one before, closed in on the fixed point by a ratio of about 0.55 a pass (dcc output pair: -1.49, -0.37, 0.24, 0.58, 0.76, 0.86, 0.92, 0.95 K), which a limit taken from three passes reaches at once (0.98 K). The bench now uses four passes at code 64, three at the first code and two at a new code.

**Curve at the wrong temperatures.** The curve points are taken at the temperatures of code 64, and at the first code found from them the settled residual differed by 1.9 ps (45 % duty, typical, sample 2, code 91). The settled residual there now moves the curve and the logic searches again, which gave code 89 and 0.23 ps in the same sample.

**Coarse steps move the UI difference.** A run with 5 ps steps gave a UI difference 0.47 ps larger than the same run with 1 ps steps. Only runs with 1 ps steps are measured, and the coarse runs serve the temperatures alone.

**Detector ramp on the whole sense path too slow.** Ramping the select's duty through the replica, filter, followers and comparator at 5 GHz cost 371 CPU s for both chop states. The replica is now measured on its own at two duties in each chop state (2.6 CPU s), and the comparator with its filter and followers on a ramp of the filter input with no 5 GHz clock (about 25 CPU s).

**Comparator threshold beyond the ramp.** With a ramp of ±12 mV at the filter input, sample 2 never changed its decision on the up ramp, because its threshold with the filter's lag lay near +10 mV. The ramp now spans ±50 mV. Its threshold enters both chop states alike and drops out of the trimmed code, so the coarser step costs no accuracy.

**Offset detector beyond the offset DAC's range.** With the first sense cells, the level at the StrongARM input in the offset bench's sample 2 differed by 18.3 mV with the pads equal, of which the followers' emitters gave 0.7 mV and the 5.2 kohm shift resistors and 100 uA sinks of sense_shift the rest. That offset sits after the swap and cancels in the mean of the searches, but together with the driver's own offset it exceeded the offset DAC's range of about ±18 mV at code 0, so the logic reported a detector error (error 5) and kept code 32: 4.50 and 7.08 mV in 2 of 8 samples (offset bench, typical, 8 samples). With the sense cells of this revision (longer follower sinks, longer comparator latch devices) the offset after the swap is about -1.2 mV in most samples but -19.8 and +23.6 mV in samples 2 and 7 of 8, which still stop the loop with error 5. Those two samples meet 4 mV only because their untrimmed offsets are 3.53 and 0.12 mV. The offset after the swap must be held well under the DAC's range, for example by a preamplifier ahead of the comparator. The preamplifier of Section 9 divides the comparator's offset by its gain, and every one of the eight samples now ends with error code 0.

**Mux output against select net (open).** The detector reads the select net, but the row is taken at the main tap mux output, whose select followers, select pair and loads sit outside the swap. With the first sense cells the difference m between the two was -2.3 ps and +1.0 ps in samples 1 and 2 at code 64 with a 45 % bench duty, and -0.6 ps on the nominal sample (duty bench, typical). It also moves with the select's duty (sample 1: -2.3 ps at 45 % and -1.1 ps at 55 %, code 64). The loop nulls the select net, so m stays in the trimmed figure. A first version of the bench moved the thresholds by m at code 64 for both searches, which picked a code nearer the mux output's own null by chance (sample 1, 55 %: code 31 and 1.27 ps), while m at the code the loop reaches gives the code that the loop on the chip would find (code 29 and 2.89 ps). The bench now uses m at the first code for the second search. With the sense cells of this revision m at the first code spans -3.3 to +1.6 ps over six samples at both bench duties, and three of the twelve runs miss 3 ps (3.51, 3.11 and 4.49 ps, each with m of -2.6 to -3.3 ps). A replica of the whole tap mux in the detector, or a smaller spread of the mux's select path, would take m out of the figure.

**Offset pattern measured too early.** The first offset bench measured the pattern's mean over the two periods after 0.45 ns and gave 0.71 mV untrimmed on the nominal sample. A 6.45 ns run of the same deck showed 1.41, 0.25 and -0.16 mV over the second to fourth periods, ringing within ±0.2 mV up to 3.2 ns and 0.00 mV after that. The bench now measures the two periods after 2.05 ns (-0.036 mV on the same run), with 5 ps steps, which give the same mean as 2 ps steps and cost 25 CPU s for the 2.85 ns run.

**Offset pattern mean and edge timing.** The mean of the 1100 pattern includes the difference of the rising and falling edges at the pads, 1.25 mV per ps at 1 Vppd, which a DC curve does not hold. The offset curve is therefore the DC curve moved onto the pattern's mean at code 32.

**Comparator ramp too fast.** Shortening the comparator's ramp from 16 to 8 sa_clk periods to save CPU time left the filter's lag at about 36 mV, so the up ramp never reached a threshold above zero and 10 of 12 duty runs stopped (typical, six samples). The ramp is back at 16 periods, with a lag of about 18 mV.

## 13 Bias

The bias block sinks the 100 uA reference iref in one tail unit and drives nbias, the gate line of every CML tail, the predriver tails and the driver's tail references. A copy loop holds its scale-up mirror at equal drain voltages, and a 100-unit diode drives nbias. Block figures come from the block testbench (`make block NAME=bias CORNER=c` at the locked corners, `signoff sim signoff/crossed.toml block -D block=bias --corner c` at the crossed ones). It loads nbias with 2400 tail units (about 100 pF) whose drains rise with vcc, and prints the unit current at six tail VDS values against the typical column of the tail mirror table, and the time from the start of the vdd ramp to the last time point outside a 1 % band. Figures of the first block come from the same benches run on the bias block of e3d99ab.

**rppd spread.** The kit's rppd has a sheet resistance of 234, 260 and 286 ohm/sq at bcs, typical and wcs, with a first-order coefficient of 170 ppm/K and a second-order one of 0.4 ppm/K² about 27 C. Its body therefore moves from -10.4 % (bcs, 0 C) to +11.9 % (wcs, 110 C), and the head resistance moves less. That is inside the ±15 % band of the internal swings, so a tail current that holds its design value at every corner is the fix, and a current that follows 1/rppd is not needed. It leaves 3 to 4.6 % of the band for the current and for everything else.

**Mirror spread (bias_mirror_spread).** The first block copied iref from a diode at VDS = VGS into a 20-unit NMOS whose drain sat on the PMOS mirror's diode, at vdd less one PMOS VSG. That drain sat below the reference's at ss MOS and some 0.2 V above it at ff MOS, so the unit current at 0.7 V of VDS came out -7.3 % at slow, +8.8 % at fast, -8.5 % at cold and +8.2 % at ff MOS, wcs, 2.625 V and 110 C against typical. An NMOS cascode on that drain would need the PMOS diode some 0.2 V higher than ss MOS allows at 1.14 V. A pseudo-differential pair now compares a copy diode q with the reference and sets the gates of every PMOS source. At balance both pair devices sit at the PMOS diode voltage, so q equals the reference voltage to within the pair's matching, and the output PMOS, whose drain nbias sits within 3 mV of q, copies it exactly. The unit current at 0.7 V now stays within -2.8 % and +2.8 % of its typical value over the locked and crossed corners, and within -3.6 % and +3.6 % over all six tail VDS values from 0.42 to 0.95 V. The rest is the unit's own gain from VGS to the tails' VDS, which moves with threshold voltage.

**Internal swings with the copy loop.** The table below gives the headroom bench (`make headroom CORNER=c`) with the first bias block and with the copy loop.

| corner | latch swing (V) | mux swing (V) | clock driver swing (V) | predriver swing max (V) | CML VCE min (V) |
|---|---|---|---|---|---|
| typical, first block | 0.2411 to 0.2611 | 0.2446 to 0.2606 | 0.2958 to 0.3146 | 0.3378 | 0.4394 |
| typical, copy loop | 0.2402 to 0.2599 | 0.2435 to 0.2598 | 0.2948 to 0.3124 | 0.3387 | 0.4471 |
| slow, first block | 0.2192 to 0.2422 | 0.2178 to 0.2411 | 0.2688 to 0.2775 | 0.3174 | 0.4057 |
| slow, copy loop | 0.2325 to 0.2582 | 0.2323 to 0.2570 | 0.2934 to 0.3065 | 0.3308 | 0.3910 |
| fast, first block | 0.2566 to 0.2732 | 0.2615 to 0.2764 | 0.3138 to 0.3370 | 0.3521 | 0.4384 |
| fast, copy loop | 0.2430 to 0.2576 | 0.2476 to 0.2610 | 0.2928 to 0.3127 | 0.3356 | 0.4612 |
| cold, first block | 0.2291 to 0.2531 | 0.2311 to 0.2537 | 0.2707 to 0.2853 | 0.3156 | 0.4868 |
| cold, copy loop | 0.2382 to 0.2641 | 0.2407 to 0.2639 | 0.2851 to 0.3039 | 0.3340 | 0.4662 |

The predriver now swings at most 0.3356 V at fast against 0.345 V. The swings at slow and cold read low with the first block although rppd is 9 to 11 % high there, because the wcs passives also slow every stage and the swing is read over 100 ps bits. The level converter swings 0.2454 to 0.2776 V and the duty corrector 0.2465 to 0.2557 V over the four corners. lv_voltage_max is unchanged (1.2868 V at typical, 1.3402 V at fast). The launch bench still meets its swing, with 1186.6 mVppd at slow and 978.7 mVppd at fast (`make driver CHANNEL=none CORNER=c`).

**Tree mux VCE at hot corners.** With the tail current at its design value when hot, the select HBT of the first 2.5 GHz tree mux (xtree.xr2_0.xsel.xq2) falls to 0.391 V of VCE at slow and 0.392 V at ss MOS, bcs, 2.625 V and 110 C, against 0.4 V, where the first block's current, about 7 % low at ss MOS and 110 C, had left 0.4057 and 0.405 V (headroom bench, slow and crossed). The larger swing of the latches ahead of it lowers the mux's data levels, and VBE is near 0.71 V at 110 C. The other 110 C crossings show the same stage: 0.3802 V at ff MOS, wcs, 1.14 V, 0.3615 V at ss MOS, wcs, 2.625 V, 0.3979 V at ff MOS, bcs, 1.14 V and 0.3795 V at ff MOS, bcs, 2.625 V (the hold pairs of the 2.5 GHz tree latches there), and 0.3328 V at ff MOS, wcs, 2.625 V. The fix belongs to the tree's level plan, a larger shift of the 2.5 GHz clock and select nets or a smaller tree swing, and not to the bias. The least VCE there belongs to the data pairs of the 5 Gb/s retimed muxes (xr2_0 and xr2_1), which ran at 0.75 mA an emitter (1.5 mA on Nx = 2), where VBE less the swing is smallest. They now run at 2.6 mA, 1.3 mA an emitter, under the 1.36 mA peak-fT current at VCE = 0.4 V (npn13g2_peak.txt), which lifts VBE by some 18 mV. The smallest CML VCE is then 0.4129 V at slow, in the chain latches, and 0.4128 V at ss MOS, bcs, 2.625 V and 110 C (`make headroom CORNER=slow`, `signoff sim signoff/crossed.toml headroom --corner ssmos_bcs_high_hot`). The other 110 C crossings were not rerun.

**Swings at the crossed corners (open).** `signoff sim signoff/crossed.toml headroom --corner c` gives the figures below. At ss MOS with bcs passives, 1.14 V and 0 C every swing now meets its band (latch 0.2201 V, mux 0.2178 V, clock driver 0.2564 V, level converter 0.2219 V, duty corrector 0.2168 V, against 0.2115, 0.2093, 0.2432, 0.2101 and 0.2050 V with the first block). At ff MOS with wcs passives and 2.625 V the swings stay up to 2 % over the band: latch 0.2934 V, mux 0.2920 V, clock driver 0.3508 V and duty corrector 0.2876 V at 0 C (0.3093, 0.3067, 0.3765 and 0.3084 V with the first block), and clock driver 0.3478 V, level converter 0.3095 V and duty corrector 0.2909 V at 110 C. At ss MOS with bcs passives, 1.14 V and 110 C the mux swings 0.2037 V against 0.2125 V. Those corners pair rppd 9 to 12 % off with the unit's residual 2.3 to 2.8 % in the same direction, and with the tails' VDS, which follows vcc and VBE and not the bias. The clock driver spans 0.2564 to 0.3508 V between the two 0 C crossings, more than the 30 % band, so only a smaller residual can bring both within it. At the crossings that the crossed swing rows leave out, the level converter reaches 0.2978 V at ff MOS, wcs, 1.14 V and 110 C and 0.2914 V at ss MOS, wcs, 2.625 V and 110 C, and the predriver, which has no row at the crossings, swings up to 0.3783 V at ff MOS, wcs, 2.625 V and 0 C against 0.345 V.

**Bias settling (bias_settling).** After the start-up let go near 0.40 V, the 20-unit diode brought nbias in with a time constant of several ns, and nbias entered its 1 % band only 3.96, 9.55, 12.0 and 13.3 ns after the vdd ramp began at slow, cold, typical and fast. The output diode is now 100 units at 10.3 mA, some 100 mS against about 100 pF. The start-up charger compares two units on nbias with 1.4 units of the loop's own PMOS current, so it lets go at some 70 % of the final unit current at every corner, where the old threshold was an absolute 0.40 V. nbias now enters its 1 % band after 2.53, 2.53, 3.00 and 3.20 ns at typical, slow, fast and cold, and after 4.42 ns at most over the crossed corners (ff MOS, 1.14 V, 110 C). The unit current at 0.7 V enters its own 1 % band after 3.13, 6.41, 4.39 and 4.15 ns, the slow corner last because the copy loop's PMOS gate line settles with about 1.5 ns. The block draws 12.7 to 13.1 mA from vdd against 3.9 to 4.5 mA before. The lane at the slow corner now gives 225.67 mV of eye height against 253.48 mV from the model, 12.32 % apart against 32.59 % before, and 45.54 pJ/bit (`make lane CORNER=slow`).

**Other benches with the copy loop.** The lane at typical gives 213.40 mV of eye height against 237.59 mV from the model (11.34 %), 47.26 ps of tap mux margin and 50.94 pJ/bit (`make lane CORNER=typical`), and at slow 40.44 ps of margin. The short-channel driver bench keeps 804.67 and 683.03 mV of eye at slow and fast (`signoff sim signoff/glowtap.toml driver --corner c`), the model bench at slow gives 56.59 ps of duty range and 2.362 us of bring-up, the crossed launch bench gives 918.1 to 1267 mVppd at its four crossings, and the crossed duty corrector range is 35.7 ps or more at all 13 crossings. The duty, offset and duty drift benches were not run.

**Start-up inverter drain past vdd (open).** With every other lv device mended, the largest lv voltage at the fast corner is the start-up inverter's NMOS xmin, drain to source, 1.2609 V against 1.26 V, at 16.04 ns of the headroom bench's path deck, when the clocks start and the tails begin to switch: the chargers' gate-drain capacitance kicks nsb about 1 mV past vdd (`make headroom CORNER=fast`). Three attempts were run, each with the headroom bench at fast and the bias block bench (`make block NAME=bias`) at fast and slow. A 0.22 pF cap_cmim from nsb to ground left 1.2606 V. Thick-oxide devices for xmin and xmip (24 um and 36 um, l = 0.45 um) clear the lv rule but slow the start-up, and nbias entered its 1 % band after 5.44 ns at fast and 7.27 ns at slow, against 3.00 and 2.53 ns. A local rail 5 % under vdd for xmip (3 kohm over 57 kohm with 0.6 pF) gave 5.55 and 6.57 ns. None is adopted, and lv_voltage_max stays listed with 1.2609 V.

**Variants not adopted.** A replica tail at about 0.7 V of VDS in the iref branch, with a source follower from its drain onto nbias and a diode of 40 to 120 units under it, held the unit current at the replica's VDS but not at the tails', because the follower's VGS moved the replica's drain with process and temperature by about as much as the first block's error. It also settled no faster than the 20-unit diode, because the loop integrates the replica's 1 mS on the iref node and the vdd ramp coupled the follower's gate far above its final value. A replica held at a divided vdd by the same pseudo-differential pair left an offset of several mV between the pair's gates, because the pair then runs at a density unrelated to its PMOS loads, and the resistor that sets the replica's node turned it into a current error of several %. Both were run in the block testbench's deck outside the make targets and dropped. A replica at the tails' VDS without those offsets would remove the residual, for example one whose drain an NMOS cascode holds from a bias taken off vcc, which the block has no pin for.

## 14 Drawn driver

The driver is drawn by layout/tx_driver.py with gdstk (`make layout`). The npn13G2 devices are the kit's fixed cell from sg13g2_pr.gds, and every resistor, capacitor and MOS device is a kit PCell made in KLayout by layout/devices.py. The six taps sit in two rows of three, the top row turned over, so that both rows of pairs face the two collector lines between them (txn above, txp below, TopMetal1, 3 um wide and 3.5 um apart). Each pair reaches its line on a Metal4 stub and a Metal5 and TopVia1 stack, the stubs to txn 0.75 um right of the pair and those to txp 0.75 um left, so that stubs of the two rows that meet in the channel are on the same net. The top row holds the pre-cursor, main and first post-cursor taps, and its near line is txn, while the bottom row holds the other post-cursors with txp near. Each tap has its pairs in one row at a 6.3 um pitch (neighbours share one side of the substrate ring), the input and emitter lines below them on Metal3, and the 4 by 8 array of tail units. Every tail unit carries its own share of its bit's switch (its tap's 3, 6 or 10 um per unit) beside its resistor, with the resistor's far end joined to the share's drains on Metal1 and the share's sources cut straight into a Metal2 ground plane that covers the array and runs down to the tap's edge. The s lines of each bit then carry only the keep-alive current and the units' mismatch, and the unit's current never leaves the unit before the plane. Bit 4 takes the even squares of the array, and bits 3, 2 and 1 take pairs of odd squares turned 180 degrees about the centre, so all share the array's centroid. Bit 0 and the dummy unit take the pair nearest the centre, which moves the centroid of bits 0 to 3 by 1/15 of the dummy's offset. Below each row of taps a Metal2 rail takes the planes, and a TopMetal1 rail of two 25 um bands over it carries their current to a 28 um Metal5 strap at the left end, where the gnd port is. The termination resistors sit at the right end of the lines, the decoupling capacitors and the references of the 12 and 20 mA taps with the cascode stack at the left end (the 20 mA reference turned over, its gnd rail facing the top rail), and the 6 mA reference beside the bottom row. The vcc port is placed on a 5 um TopMetal1 strap beyond the ends of the lines, which joins the two vcc bands beside the termination. The drawn area is 573.0 um by 269.3 um, 154,320 um² (tx_driver.area_um2 of `signoff run signoff/tx_driver.toml --only drc,lvs,pex -j 1` on revision c80ec28), against 82,430 um² for the first drawing. Section 21 gives the current paths.

**Pairs of Nx = 1 cells.** The kit's fixed npn13G2 cell has one emitter, so the pairs that the netlist gave Nx = 2, 3 or 5 are now that many Nx = 1 cells in parallel (m in the netlist), each at the same current as before per emitter. Their fT figures are read from the Nx = 1 rows of npn13g2_ft.txt.

**Extracted loads.** Magic gives txp 101.6 fF, 48.4 fF of it to ground and 33.3 fF to txn, against the 20 fF wire estimate of the schematic. With the lines 1.5 um apart the coupling to txn was 39.4 fF. The main tap's input d1p carries 37.4 fF, and its emitter nodes couple mostly to each other (84.6 fF from bit 4 to bit 3), which move together. These figures come from the netlist of the first drawing (revision f75be4f) that `signoff extract signoff/tx_driver.toml tx_driver` wrote, and the collector lines have since moved to TopMetal1.

**Benches on the extracted driver.** The lane at the slow corner, the binding case of the long-channel eye, gives 0 errors in 136 bits, 217.41 mV and 0.8665 UI of eye, 47.72 pJ/bit and 10.1 % between model and transistors on the extracted driver, against 225.8 mV and 0.874 UI on the schematic (`make lane CORNER=slow`). The short-channel eye at fast is 676.14 mV (677.7 mV on the schematic, `make driver CHANNEL=short CORNER=fast`), the launch swing at slow 1184.8 mVppd (`make driver CHANNEL=none CORNER=slow`), and the driver alone swings 1190.8 mVppd at slow (`make txdrv CORNER=slow`).

**Solver for the extracted driver.** The extracted driver holds 5441 capacitors, and the sparse solver spent most of each run factoring. The short-channel driver bench at fast took 404.8 CPU s on it and 68.0 CPU s with KLU, with the same eye to the last digit (`make driver CHANNEL=short CORNER=fast`). The launch, driver, offset, headroom and txdrv benches now select KLU, as the lane, model and tap DAC benches did already. With KLU alone, two of the eight offset samples in the fresh-clone `.ci/run` of f75be4f found no operating point (sample 1 at its trimmed code, sample 8 at its first static point). gmin at 1e-10, as in the lane, mended those two and lost sample 3. The offset bench now gives every node 1 Tohm to ground (rshunt), which ties the extraction's floating nets, and all eight samples ran through with 0.52 mV of offset after trim at worst (`signoff sim signoff/glowtap.toml offset --corner typical --samples 8`).

**Layout failures met while drawing.** Each was found by `signoff run signoff/tx_driver.toml --only drc,lvs` or by the same checks on one tap or one reference alone.

| failure | cause | fix |
|---|---|---|
| pSD.b between rows of tail units | rows at a 7.2 um pitch left 0.09 um between the pSD rings of the npn13G2 cells | rows at 7.11 um, so the pSD edges abut, with the row tracks at a 0.58 um pitch |
| Cnt.g and M1.d at the switch gates | the poly bar under a one-finger switch was only 0.13 um wide | the bar runs 0.15 um past the outer finger centres, its Metal1 0.2 and 0.6 um |
| M2.d at one tail unit | the collector stub of a bit 0 unit ended 0.255 um long | stubs are at least 0.5 um long |
| LVS short of m0 to gnd | on a one-finger switch the source riser and the gate riser overlapped on Metal2 | the gate riser sits 0.45 um right of the last finger |
| m ports on the wrong nets | the port labels were placed at the tap's own x, not the driver's | the tap's offset is added |
| LVS short of txp to txn | far-line stubs of a top and a bottom pair at the same x met in the channel | tap widths are multiples of the pair pitch, so all pairs share one grid, and far stubs step 0.5 um left in the top row and right in the bottom row |
| V4.a on the collector lines | 2 by 2 via arrays of the two rows overlapped into cuts that are not square | one column of three cuts |
| LVS size of the termination (W = 8.85 um, L = 83.9 um) | the wider taps then reached under the termination resistors | the resistors sit 4 um right of the longer row |
| LU.a in the tail references | the middle of the 43 um PMOS diode lay over 20 um from an n-well tie | ties at both ends and a third between the PMOS rows |
| M2.b and M2.d in the tail references | a resistor riser ended 0.2 um above the mirror's drain bar, and one riser was 0.37 um long | the low trunks moved up 0.1 um, and the riser is 0.57 um long |

## 15 Supply droop

The droop bench (`make droop CORNER=c`) runs the predrivers, the extracted driver, the offset DAC, the pads, the long channel and the far-end load with the long preset and PRBS7. vcc of the predrivers, driver, offset DAC and pads is one on-chip net fed from the board supply through the package model below. The far-end load sits on the receiver's own supply at the board's level, and vdd and the ground return are ideal, so the figure holds the vcc path alone. The package elements are listed below.

| element | value | reason |
|---|---|---|
| series inductance | 1 nH | the row's package, about 1 mm of bond wire with its lead |
| series resistance | 0.3 Ω | high end for 1 nH of wire and lead (a 25 µm gold wire has about 0.05 Ω/mm at DC and 0.14 Ω/mm at 1.1 GHz), because the droop grows with it |
| supply pad capacitance | 151.6 fF, cap_cmim 10 by 10 µm | pad metal, as in tx_pad |
| supply pad ESD | kit diodevss_2kv from gnd | reverse biased in traffic |
| on-chip decoupling | 16.8 pF, two cap_cmim 75 by 75 µm | the driver's own, unchanged |

The droop is the largest drop of the on-chip vcc below the board supply over one whole PRBS7 period (127 bits on the main tap), which opens 16 bits after the data starts. The run starts from the operating point at the preset, so no power-up or preset load falls in it. The figures below come from `signoff sim -j 1 signoff/glowtap.toml droop --corner C` with the extracted driver and the other blocks as schematic. The CPU times were taken with the machine's load average at 7 to 9 on its eight cores.

| figure | typical | slow | fast | cold | limit |
|---|---|---|---|---|---|
| droop (mV) | 20.19 | 18.52 | 22.11 | 18.77 | at most 60 (stretch) |
| mean drop (mV) | 16.98 | 15.63 | 18.47 | 15.47 | |
| vcc ripple (mVpp) | 6.42 | 5.74 | 7.51 | 6.50 | |
| supply current through the package (mA) | 56.58 | 52.06 | 61.55 | 51.52 | |
| Newton iterations | 11293 | 9128 | 13546 | 11500 | |
| CPU s | 154.6 | 164.3 | 239.6 | 259.4 | |

The CML stages steer fixed tail currents, so the supply current moves by under 1 mA peak-to-peak with the data, and the droop is mostly the IR drop of the package resistance. The ripple on top has two parts of similar size: the package resonance and the bit-rate current that the on-chip capacitance supplies. An AC run of the bench's deck at typical, with the transient replaced by a 1 A AC current into the on-chip vcc (run once in a scratch copy, not a make target), gives 0.21 Ω at 10 MHz, a peak of 22.0 Ω at 1.11 GHz with its -3 dB points at 0.94 and 1.39 GHz (Q of 2.4), and 0.88 Ω at 10 GHz. The terminations, not the package resistance, damp the resonance. The typical deck with 24 settling bits and the resistor edited in a scratch copy gave 8.92 mV of droop and 6.43 mVpp of ripple at 0.1 Ω, and 14.57 mV and 6.37 mVpp at 0.2 Ω. The row holds with 38 mV to spare at fast, so no decoupling is added.

The bench holds the predrivers and the driver alone. The rest of the slice draws roughly 150 mA more from vcc (an estimate from the energy budget of the glowtap architecture, Section 8, which the lane's 53.4 pJ/bit at typical matches within 2 %, not a run). Through the same 0.3 Ω that current would drop about 45 mV more, so those blocks need supply pins of their own for the row to hold.

## 16 Planted faults

Four planted faults stand in the sign-off configurations, each a patch in tests/faults that signoff applies to a copy of the project. The layout fault (open_emitter, one tail unit's emitter left open) is in signoff/tx_driver.toml, where LVS catches it. The three below are in signoff/glowtap.toml, and the table gives the slip that each represents, the row that catches it and the figure it moved at the four locked corners.

| fault | slip | row | clean | with the fault |
|---|---|---|---|---|
| dac_diode_units | the duty corrector's DAC reference diode (xmr2) built of 64 units in place of 32, so every DAC unit mirrors half its current | dcc_range (model bench) | 49.33, 56.60, 40.95 and 58.30 ps | 23.98, 28.31, 19.68 and 28.35 ps |
| sign_swapped | the gates of the predriver's two sign switches swapped, so sign 0 selects the crossed pair and every tap drives the line inverted | launch_swing | 1060.7, 1184.8, 978.6 and 1021.0 mVppd | -1060.6, -1184.9, -978.6 and -1020.9 mVppd |
| mean_carry | the mean of the trim loop's two searches written as one WIDTH-bit sum shifted right, which loses the sum's carry, so two codes that add up to the top code or more give a mean near zero | logic_bench | 0 failed checks of 98 | 8 failed checks of 98 |

The corners are in the order typical, slow, fast and cold. The figures come from one scratch configuration for each fault, holding its bench, its row and its [[fault]] entry alone, run by `signoff run CONFIG --only spec,faults` on revision 869f8ec, which simulated the clean project and the faulted copy at every corner. Every fault was caught at every corner. The faults check of glowtap.toml run alone reruns every row of the configuration on the clean project first, which is why the scratch configurations were used. With the mean_carry patch the offset loop ends at code 0 (-19.4 mV left) and a duty case at -47.6 ps.

Every row of the model is printed by the link model at the end of the model bench, after the driver's tap step run that costs most of the bench, so no slip reaches a model row through a cheaper bench. dac_diode_units therefore costs the model bench at four corners in CI, about 16 CPU minutes at the idle cost of 220 to 260 CPU s a corner (498 to 537 CPU s a corner in the scratch run, on a loaded machine, where the clean runs took 424 to 471). sign_swapped reruns the launch bench at four corners, 226 s of one core in the scratch run (about 4 CPU minutes on a loaded machine), and mean_carry rebuilds the Verilated logic and reruns the logic bench, about 0.5 CPU minutes. The three add about 20 CPU minutes to CI.

## 17 Logic through the stock flow

**APB read path over its budget.** With 2.0 ns of input and output delay on the APB ports, the combinational read path from `paddr` to `prdata` (decode, a mux4, a mux2 and an and-or tree) missed setup at the slow corner by 0.43 ns after the clock tree, and repair_timing left -0.15 ns after the tree and -0.33 ns after global routing (`flow/run_flow.sh`, 40 % utilisation). The APB budgets are now 1.5 ns on each side, a register's clock-to-output and about 1 ns of wire and buffers, which leaves 3.3 ns to the path.

**Cost of the detailed router.** The detailed router takes most of the flow's CPU time, 18.0 CPU minutes of the bench's 29.5 on two threads, in five iterations from 1250 violations (Metal2 shorts and spacing) to 0, and each of the first three iterations takes some 5 to 6 CPU minutes on 3437 instances (`signoff sim signoff/glowtap.toml flow --corner typical`, revision b38f1ad). Pin access alone takes 2.6 to 2.9 CPU minutes, and runs twice, in global and in detailed routing. A core at 40 % instead of 60 % utilisation left the first iteration at 5.0 CPU minutes, and a layer adjustment of 0.5 on Metal2 alone, which moved some vertical wiring to Metal4, left it at 5.6 CPU minutes with 1006 violations. Neither is adopted, and the bench's cost stands in `signoff/pending`.

**Cost of the kit's DRC deck.** The deck's own driver (`run_drc.py`) with two processes runs every rule table in its own KLayout run in deep mode, 405 s on two processes (12.4 CPU minutes) on the routed GDS. One flat run of the main rule set takes 96 s, and the extra rules 279 s more. The bench runs the main rule set flat. Both sets together found no marker on the GDS of the run with 60 % utilisation (`run_drc.py --mp=1 --run_mode=flat --no_density`).

**Unannotated drivers.** The first corner script asked OpenSTA for `sta::parasitics_unannotated_nets`, which this OpenROAD does not have, and stopped. `report_parasitic_annotation -report_unannotated` lists 35 drivers without parasitics, the 25 unused `pwdata` bits and the 10 dummy loads of the clock tree, none of which drives a wire. The report is kept beside each corner's timing and not judged.

**Merged DRC report missing.** The deck's driver merges its reports into one only when more than one rule set has run. With the main set alone it wrote no merged report, and the first bench run stopped on that after a clean DRC (`signoff sim signoff/glowtap.toml flow --corner typical`). The script now reads the main set's own report and asks for the deck's line that the set completed.

**Where the flow's CPU goes.** One run of the ORFS steps on one thread (`FLOW_CORES=1 bash flow/run_flow.sh`, revision b0e8401, machine load 5 to 6 on 8 cores) took 27.4 CPU minutes. The detailed router took 21.4 of them, 2.5 in pin access and 5.3, 5.3, 5.5 and 2.5 in iterations 0 to 3, which left 1250, 412, 432 and 30 violations. Global routing took 3.2, of which its own pin access took 2.6, and every step ahead of it 1.5 together. Iteration 0 lays almost all of the 101 mm of wire on Metal2 (50 mm) and Metal3 (47 mm), and 410 of the 412 markers left after iteration 1 are on Metal2 (172 shorts, 80 spacing markers between two nets and 160 within one net). A profile of pin access showed half of its time in the C library's `malloc` and `free`, and a profile of the iterations showed the maze search on top.

**Cost cut.** Four changes are adopted. Every tool of the flow runs with jemalloc preloaded (Debian package libjemalloc2), which took pin access alone on the same database from 157 s to 94 s. The detailed router reads the access points that global routing's pin access stored in the database (`-no_pin_access` in `DETAILED_ROUTE_ARGS`), and on the same database it left the same 1250 violations after iteration 0. Detailed placement keeps one free site beside every cell (`CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1`), so that pin access treats every cell on its own, which took global routing's pin access from 120 s to 34 s in runs side by side. The flow runs on one thread, since the detailed router on one thread (21.4 CPU minutes) showed no saving against two (18.0 in the earlier run, at another load), and one thread leaves a core to the rest of CI. The bench's default went back to two threads afterwards, because signoff starts the flow only once the benches of every row ahead of it are under way, and on one thread its 23 minutes would end after the 30 minutes that the CI run aims at. The bench then cost 22.4 CPU minutes in 22.5 minutes (the run with padding below), against 24.3 without the padding, still over the aim of 10 because the router's iterations are unchanged.

**Attempts not adopted.** Via-in-pin on Metal1 alone (`-via_in_pin_bottom_layer Metal1 -via_in_pin_top_layer Metal1`) stopped pin access with DRT-0073, no access point for pin A of sg13g2_nand4_1. With the platform's own tracks, pin access met more than 3000 distinct pins against 488 and was stopped. Pin access without the power grid's wires took 137 s against 157 s, so the grid is not its cost. Padding leaves 1317, 400 and 421 violations after iterations 0 to 2, at about the same cost an iteration as before (6.5, 4.4 and 3.8 CPU minutes). Earlier, a core at 40 % utilisation and a layer adjustment of 0.5 on Metal2 had not shortened the iterations either.

**Routing capacity and pin edges.** With a layer adjustment of 0.3 on every layer the global router used 45 and 35 % of Metal2 and Metal3 and only 4 and 2 % of Metal4 and Metal5, so the detailed router laid 126 of its 138 mm of wire on Metal2 and Metal3 and started from 1352 violations, most of them on Metal2. The global router now keeps a quarter of Metal2's tracks and 30 % of Metal3's (adjustments of 0.75 and 0.70, with 0.30 on Metal4 and Metal5, in `flow/fastroute.tcl`) and moves the longer wires up. The router's first iteration then ends at about 800 violations in 2.9 CPU minutes against 7.2. The run with that change alone still spent iterations 3 to 11 on one or two markers, as the run with the old settings had spent iterations 4 to 19 on one (about 4.4 CPU minutes). That marker was a Metal3 spacing between VDD and the clk pin on the left edge. On the left and right edges every Metal1 rail runs out to the ring and climbs to TopMetal1 through a via stack, and the clk pin sat beside the Metal3 of one. place_pins now leaves the left and right edges free (`PLACE_PINS_ARGS`), and the router reaches 0 violations in its fourth iteration. The table below gives three runs of the flow bench on the same logic, with two threads and the router's own default seed (`signoff sim signoff/glowtap.toml flow --out build/scratch/NAME`). The core area is unchanged, and the longer wires to the pins on the top and bottom edges add 9 % to the wire length.

| figure | settings of bc2fee5 | Metal2 and Metal3 capacity | and pins on the top and bottom edges (adopted) |
|---|---|---|---|
| synthesis to clock tree (CPU s) | 97.2 | 121.7 | 129.4 |
| global routing with its pin access (CPU s) | 87.2 | 77.1 | 83.1 |
| detailed routing (CPU s) | 1457.7 | 755.8 | 509.1 |
| first iteration of the detailed router (CPU s) | 431 | 173 | 170 |
| violations after iterations 0, 1, 2 and 3 | 1352, 448, 415, 1 | 802, 112, 83, 2 | 775, 111, 83, 0 |
| iteration that reached 0 violations | 19 | 11 | 3 |
| fill, GDS merge and reports (CPU s) | 34.0 | 28.8 | 27.1 |
| timing at three corners and the DRC deck (CPU s) | 209.2 | 200.8 | 190.6 |
| flow bench, cpu_s | 1885.3 | 1184.2 | 939.3 |
| wire on Metal2, Metal3, Metal4 and Metal5 (mm) | 63.1, 62.8, 8.6, 3.9 | 38.6, 46.3, 30.6, 18.6 | 39.6, 46.3, 43.5, 21.2 |
| setup slack, worse of slow and fast (ns) | 0.1588 | 0.2040 | 0.2173 |
| hold slack, worse of slow and fast (ns) | 0.0723 | 0.0487 | 0.0650 |
| router violations and DRC deck markers | 0 | 0 | 0 |
| core area (um²) | 90,446 | 90,446 | 90,446 |
| standard cells, fill left out | 3917 | 3877 | 3907 |
| power at typical (mW) | 9.99 | 9.68 | 9.98 |

Cutting Metal2 and Metal3 further, to 15 and 20 % of their tracks with the pins on the top and bottom edges, gave 843, 65, 46 and 0 violations after iterations 0 to 3, 522.5 CPU s of detailed routing and 972.8 CPU s for the bench, no better, and is not adopted. The flow bench cost 898.6 CPU s in the fresh-clone `.ci/run` of ea6f7e8, over the 10 CPU minutes planned for it, and 381.6 CPU s, inside them, in that of b296abe, on a machine that gave about twice the work per CPU second.

## 18 Retime window against clock skew

The lane bench was run at typical on the long channel with the bench's ck5g sources delayed against ck2g5 by -50 to +50 ps (`make sweep SWEEP=skew`, 7 points, extracted driver). Every point checked 136 bits with 0 errors and an eye of 206.1 to 207.4 mV, so the single-edge capture of R1 holds the data over the whole range. The retime margins move one for one with the skew, setup from 77.2 ps at -50 ps to 177.5 ps at +50 ps and hold from 121.4 ps to 21.3 ps, and their sum stays at 198.6 to 198.7 ps. The project rows of at least 90 ps of setup and 50 ps of hold both hold only from about -37 to +21 ps of skew, read from that straight line. The hold row is missed at +35 and +50 ps and the setup row at -50 ps, where the tap mux margin also falls to 30.0 ps against 40 ps (47.2 to 47.4 ps at every other point). The cause of that fall was not traced. Each row is judged at the bench's own zero skew, where setup is 127.5 ps and hold 71.3 ps, so nothing in sign-off changes. A clock distribution that can hold the ck2g5-to-ck5g skew inside about -37 to +21 ps keeps both rows, and centring the window (a ck5g delay of about -8 ps at typical) would leave 29 ps on each side.

## 19 Trim loops at a preset change and at the range ends

**Offset rerun decided on the traffic's level.** A preset change in READY started the offset loop in the clock of the change, while the line turns to 1100 at `d32` only 1.5 clocks later and the pads carry the earlier traffic for a pipeline delay more. The first check decision came 3 clocks after the change, while the sense filter still held the traffic's level. The model put no delay between `d32` and the filter, and the logic bench sent a mission word of 0. With the model's pipeline at 3.6 ns and all-ones traffic ahead of the change, the logic of revision 66df80e ended the logic bench case preset_change_from_ones (4 mV untrimmed) in error 5. The rerun now starts its loop 5 clocks after the change, so the first decision comes 51.2 ns after the change and 38.0 ns after the last traffic bit has left the pads at typical, and the logic bench checks that gap against 25 ns in every preset change case. With the loop started at once the gap is 6.0 ns and the cases at -15 mV with all-ones traffic still end in error 5 under the check at one end code. A wait of 2 clocks leaves 18.8 ns and misses the 25 ns check, and 3 clocks leave 25.2 ns (logic bench on scratch copies of the sequencer).

**Pipeline delay from d32 to the pads.** The model now carries 3.6 ns from a `d32` word to the pads, in line order one UI a bit. It was read from the finished typical lane run of the present netlist (long channel, extracted driver). The bench bus changes at 2.06 to 2.10 ns (`prbs/d32_*.pwl`), so bit 0 is on `d32` from 2.08 ns. lanecheck found bit 0 at the far end at 69 UI plus 58.8 ps (`check.txt`), that is 6.959 ns. The channel step of the same run's model folder (`blocks/channel_step.txt`) crosses half its pad step at 117 ps and peaks as a 100 ps pulse at the far end at 1388 ps, 1.271 ns later, which puts bit 0 at the pads at 5.688 ns, 3.61 ns after `d32`. The main tap mux waveforms (`e1.txt`, `o1.txt`) with the select net (`sel.txt`) give a cross-check with 0 errors in 160 bits: bit 0 passes the main tap mux from the select edge at 5.564 ns, and the predriver and driver add 31.5 ps in the model's tap-step run (`blocks/step_run.txt`), 3.52 ns in all before the mux's own select-to-output delay, which no waveform holds.

**Detector check at both end codes too strict.** The check asked that the decision reverse with chop at both end codes. Where the residual at an end code is smaller than the detector's own offset it does not reverse there, although the residual lies inside the range. With a 3-sigma detector offset (50.7 mV at the StrongARM) an untrimmed offset of -15 mV, which leaves +3.8 mV at code 63 against 5.2 mV of detector offset at the pads, ended in error 5, and a bench duty error of -47 ps, which leaves +2.4 ps at code 127, in error 2 (logic bench, revision 66df80e). The detector now passes when its decision reverses at one end code at least. Both cases end ready and trimmed, -0.451 mV at offset code 56 and -0.171 ps at duty code 124, with the at-limit flag of the loop set because one search reached the end code. The stuck-decision and stuck-swap cases still end in errors 2 and 5.

**At-limit stopped the bring-up.** A bench duty error of -51 ps leaves -1.58 ps at code 127, inside the 3 ps row, yet the sequencer stopped in error 3 and the offset loop never ran. At-limit is now a flag in STATUS (bits 15:13 for the duty, chain delay and offset loops), the loop keeps its mean code, and only a detector error or a time-out stops the sequence. The case ends ready at code 127 with the duty flag set and 3 mV of untrimmed offset trimmed to -0.031 mV.

## 20 Chain delay loop in the logic

**sense_sel had two meanings.** The logic drove `sense_sel` = 1 for the offset detector and 0 for the duty detector, and the model harness, the trim tools and the unit checks clocked and read the StrongARM that it named. The chain delay loop reads its detector through the duty sense path, and the port list of `tx_lane` gives `sense_sel` to that choice (duty replica or chain detector), so one bit could not carry both. `sense_en` is now two bits, bit 0 powering the duty sense path and bit 1 the offset sense path, `cmp_vld` comes from the StrongARM of the powered path, and `sense_sel` is 1 in the CHAIN state alone. The reset test, the unit checks, the model harness, the trim tools and the flow constraints follow the new ports.

**Ready time.** The chain delay loop adds 14 steps of 6 clocks and 2 clocks of hand-over, so `ready` moves from 369 to 455 clocks (2.36 to 2.91 µs) after the release of `rst_n` on an ideal detector (`make logic-unit`), and the logic bench reaches ready at 2.912 µs on its typical plant (`signoff sim -j 1 signoff/glowtap.toml logic`), against 20 µs. The model bench's `bringup_us` should move by the same 86 clocks, and the model bench has not been run on this revision.

## 21 Current paths of the drawn driver

The first drawing passed each bit's tail current through single cuts and 0.3 um tracks, 10.3 mA through one cut on bit 4 of the main tap, and each tap's current through one cut a level of its ground stack. The capacitance-only extraction of the sign-off runs cannot show such a drop. `make driver-rc` therefore extracts the driver alone once with resistance, outside CI: it writes two scratch copies of signoff/tx_driver.toml under build/driver_rc, one with `parasitics = "rc"` on the driver, and runs the txdrv bench at typical and slow and the tap DAC bench at typical without mismatch on each (benches/driver_rc.py). The table below gives those runs on three drawings. The main tap's 32 codes are read from the tap DAC bench, and its steps are in LSB of its own end points. The largest DNL is the step furthest from 1 LSB, less 1 LSB, at the code it steps to.

| drawing | netlist | swing, typical (mVppd) | swing, slow (mVppd) | main tap, largest DNL (LSB) at code | main tap monotonic |
|---|---|---|---|---|---|
| first drawing, revision 66df80e | capacitance | 1059.1 | 1190.8 | -0.014 at 16 | yes |
| first drawing | resistance | 211.2 | 277.5 | -7.255 at 16 | no |
| switch shares and ground plane, 163a2bd | capacitance | 1052.3 | 1181.5 | -0.012 at 16 | yes |
| switch shares and ground plane | resistance | 724.8 | 871.0 | 0.183 at 1 | yes |
| with the gnd rails, ced1b0b | capacitance | 1052.2 | 1181.5 | -0.012 at 16 | yes |
| with the gnd rails | resistance | 1053.7 | 1162.9 | -0.017 at 30 | yes |
| references' paths sized, 2ce38e4 | capacitance | 1052.1 | 1181.6 | -0.012 at 16 | yes |
| references' paths sized | resistance | 1024.7 | 1147.6 | -0.016 at 30 | yes |
| references' paths balanced, c80ec28 | capacitance | 1051.0 | 1179.8 | -0.012 at 16 | yes |
| references' paths balanced | resistance | 1059.9 | 1180.2 | -0.017 at 30 | yes |

With resistance the drawing of ced1b0b swung 0.14 % above its capacitance-only figure at typical and 1.57 % below it at slow, within the 2 % set for this check. The drawing of 2ce38e4, with the references' paths sized, swung 2.60 % and 2.88 % below it (`make driver-rc` on revision 2ce38e4, 1204.6 CPU s), because the references' own paths lowered the tail current by about 6 % (Section 26). The present drawing, with those paths balanced, swings 0.85 % above its capacitance-only figure at typical and 0.03 % above it at slow, within the 2 %, and the main tap stays monotonic with its 31 steps between 0.983 and 1.012 LSB (`make driver-rc` on revision c80ec28, 1105.6 CPU s). The sign-off extraction stays capacitance only. One `make driver-rc` costs 16 to 22 CPU minutes (960 CPU s on the first drawing, 997 on the second, 1191 and 1340 in two runs on that of ced1b0b, 1204.6 on that of 2ce38e4 and 1105.6 on the present one, on the shared machine). It now runs its two txdrv corners one after the other, on one core.

**Sizing.** layout/tx_driver.py sizes every path of the taps, the rails, the collector lines, the termination, the tail references and the cascode gate stack from its current in one place, and writes the cuts and widths it drew, the current per cut and per um and the drop of each path class to build/layout/tx_driver_paths.txt. The currents are the units' typical currents plus 10 %. The tails run at most about 5 % above typical, at the fast corner (the first drawing's driver alone swings 971.8 mVppd there, into about 43 ohm of termination against 50 ohm). The collector lines carry the largest legal preset sum, 24 mA, on one line, and the termination its part of that against the 50 ohm far end with rsil at its lowest. The current rules are the kit's technology LEF figures (0.4 mA a cut of Via1 to Via4, 1.4 mA a TopVia1 cut, 1 mA/um of Metal1, 2 mA/um of Metal2 to Metal5 and 15 mA/um of TopMetal1), and the resistances those of the high-end corner in the kit's Magic extraction rules (20 ohm a cut of Via1 to Via4, 4 ohm a TopVia1 cut, 0.135 ohm/sq of Metal1 and 0.103 ohm/sq of Metal2 to Metal5). The table below lists the main tap's paths and the shared ones as drawn.

| path | drawn | current (mA) | figure | drop (mV) |
|---|---|---|---|---|
| pair collector, Via1 to Via4 | 8 cuts a level | 2.27 | 0.284 mA a cut | |
| pair collector, TopVia1 | 2 cuts | 2.27 | 1.135 mA a cut | |
| pair emitter riser, Metal2 | 1.30 um | 2.27 | 1.740 mA/um | |
| pair emitter, Via2 | 6 cuts | 2.27 | 0.378 mA a cut | |
| emitter line and bus of bit 4, Metal3 and Metal4 | 5.68 um | 11.35 | 1.999 mA/um | |
| emitter line of bit 4 in a row, Metal3 | 1.42 um | 2.84 | 1.999 mA/um | |
| unit collector, Via1 and Via2 | 4 and 2 cuts | 0.71 | 0.355 mA a cut | |
| unit emitter to resistor, Metal1 | 1.61 um | 0.71 | 0.441 mA/um | 0.226 |
| resistor to switch share, Metal1 | 0.80 um | 0.71 | 0.887 mA/um | 0.295 |
| switch share into the plane, Via1 | 22 cuts | 0.71 | 0.032 mA a cut | 0.645 |
| ground plane to the tap's edge, Metal2 | plane with 0.6 um slits | 22.0 | | 0.543 |
| tail unit to the gnd rail | | 0.71 | | 1.709 |
| gnd rail, Metal2 | 14 um | 26.4 | 1.886 mA/um | |
| gnd rail, TopMetal1 | 2 bands of 25 um | 26.4 | 0.528 mA/um | |
| Metal2 rail to TopMetal1 under the main tap | 4180 cuts a level, 1210 TopVia1 | 22.0 | 0.005 and 0.018 mA a cut | |
| gnd strap, Metal5 | 28 um | 26.4 | 0.943 mA/um | |
| collector line, TopMetal1 | 3 um | 26.4 | 8.8 mA/um | |
| vcc bands and port strap, TopMetal1 | 5 um | 20.5 | 4.101 mA/um | |
| termination head, Via1 to Via4 and TopVia1 | 46 and 20 cuts | 14.19 | 0.309 and 0.710 mA a cut | |
| termination head, Metal1 beside the head | 9.31 um | 7.10 | 0.762 mA/um | |

The drop adds the emitter strap, the resistor's joint to the switch share, the share's source cuts and the plane from the top row of units to the tap's edge, where the rail is. The plane's part is summed over 0.25 um slices, each at its drawn width and carrying the current of the units above it. The paths bench of signoff/tx_driver.toml (`signoff sim signoff/tx_driver.toml paths`, under 0.1 CPU s) prints that file after checking that the extracted netlist holds the 868 um of switch shares that the script drew, and six project rows hold its largest figures: 0.378 mA a cut (at most 0.4), 1.135 mA a TopVia1 cut (1.4), 0.887 mA/um of Metal1 (1), 1.999 mA/um of Metal2 to Metal5 (2), 8.8 mA/um of TopMetal1 (15) and 1.709 mV of drop (4).

**Ground of the references.** With the switch shares and the plane alone the resistance run still lost 31 % of the swing at typical. An operating point of that netlist at typical put the sources of the 20 mA reference's mirror 16 to 48 mV above the gnd port and its switch replica's 51 mV, one source of the 12 mA reference's mirror 37 mV and the main tap's switch shares 25 mV, and nbc fell to 1.027 V against 1.098 V with capacitance only. Each mirror source reached the reference's 0.4 um Metal1 rail through one cut, the rail met a 1 um Metal5 strap through 2 by 2 cuts, and the main tap's 20 mA reached the port, then on the bottom rail, along 250 um of the 14 um Metal2 rail and down the strap. Because the mirror's current follows its source at about its gm/ID, tens of millivolts there cost a third of the tail current. Five of the six source strips of each reference's mirror (the sixth lies under its gate riser) and the sources of its helper load and switch replica now reach a 1 um Metal1 rail through two cuts each, with a Metal4 bar along the rail, which joins the 28 um Metal5 strap through 134 Via4 cuts in the 12 and 20 mA references and the bottom rail through 40 cuts a level in the 6 mA one. The 20 mA reference is turned over, so that its rail lies 20 um from the top rail, a TopMetal1 rail of two 25 um bands runs over each Metal2 rail, and the gnd port sits on the strap where the top rail meets it.

**Paths of the references.** Each reference carries 1 mA through its mirror, its cascode, the 500 ohm resistor and the PMOS diode, units/31 of it through the copy, the drop resistor, the replica unit and the switch replica, and 0.1 mA through the base helper, and the cascode gate stack carries 0.5 mA. The first drawing passed these currents through single cuts and 0.3 um tracks. They are now sized from those currents plus 10 %, as the taps are, and the table below lists the largest figure of each path in the 20 mA reference (the 6 and 12 mA references carry less on their copy side) and of the stack, from build/layout/tx_driver_paths.txt of `make gds`.

| path | drawn | current (mA) | figure |
|---|---|---|---|
| mirror drain to cascode source, Metal2 bars and gap riser | 0.7 um bars, 0.6 um riser | 1.10 | 1.833 mA/um |
| cascode drain to the 500 ohm resistor, Metal2 and Via1 | 0.6 um, 2 by 2 cuts | 1.10 | 1.833 mA/um, 0.275 mA a cut |
| 500 ohm resistor to the PMOS diode's drain bar, Metal4 column | 0.6 um, 2 by 2 and 3 cuts a level | 1.10 | 1.833 mA/um, 0.367 mA a cut |
| PMOS diode's source bar into the vcc plate, Via2 | 16 cuts | 1.10 | 0.069 mA a cut |
| vcc plate, Metal3 | 3.2 um | 1.92 | 0.600 mA/um |
| vcc feed from the TopMetal1 strap, Via3, Via4 and TopVia1 | 6 cuts a level | 1.92 | 0.320 mA a cut |
| copy source into a plate of its own, Via2 | one cut a strip, 11 strips | 0.71 | 0.065 mA a cut |
| copy plate to the vcc plate, Metal3 columns | five of 1.6 um | 0.71 | 0.089 mA/um |
| copy drain, Metal4 column | 0.4 um, 2 cuts a level | 0.71 | 1.774 mA/um, 0.355 mA a cut |
| nc, cr and sr trunks, Metal3 | 0.9 and 1.1 um | 0.71 | 0.789 mA/um |
| drop resistor, Metal2 risers | 0.4 um, 2 cuts each head | 0.71 | 1.774 mA/um, 0.355 mA a cut |
| replica emitter to sr, head cuts, Metal2 riser and Via2 | 6 head cuts, 0.8 um, 4 cuts | 0.71 | 0.887 mA/um, 0.177 mA a cut |
| replica collector, Via1 and Metal2 riser | 4 cuts, 0.7 um | 0.71 | 0.177 mA a cut, 1.014 mA/um |
| switch replica, cuts along each strip and Metal2 over them | 22 cuts a strip, 0.57 um | 0.71 | 0.032 mA a cut, 1.245 mA/um |
| switch replica to the rail and to sr | 2 by 2 cuts a level, 3 cuts | 0.71 | 0.177 and 0.237 mA a cut |
| mirror source strips, Via1 along each strip | 21 cuts a strip, 2 fingers | 0.22 | 0.010 mA a cut |
| mirror source risers into the rail | 0.6 um, 2 by 2 cuts a level | 0.22 | 0.367 mA/um, 0.055 mA a cut |
| cascode strips, Via1 | 1 cut a strip, 2 fingers | 0.22 | 0.220 mA a cut |
| cascode gate stack, resistor heads, drain and source | 2 cuts a level, 0.3 um | 0.55 | 0.275 mA a cut, 1.833 mA/um |

The 500 ohm resistor now reaches the diode's drain bar on its own Metal4 column, and the dr trunk joins only the diode's gate. The copy's drain comes down a Metal4 column to nc_low, beside the drop resistor, so the thin nc_high trunk carries only the helper's base current. Every one of these paths is printed with the other path classes, so the paths bench's rows hold them too, and the largest figures of those rows are unchanged (0.378 mA a cut on the main tap's pair emitter, 1.999 mA/um on its bit 4 emitter line). The layout script draws the references from tables of their trunks, device rows and terminal ties, and the stack with the same tie and column functions. It is 1062 lines long on revision 37ea085, against the 600 set for it, because every path class of the taps and the driver is still drawn by its own code, and `signoff run signoff/tx_driver.toml -j 1` on that revision, whose drawing is the same as the 1077-line script's (every layer's XOR empty, path figures unchanged), ended in SIGNOFF PASS.

**Failures met while drawing.** Each but the last was found by `signoff run signoff/tx_driver.toml --only drc,lvs`. The last was found by a Metal2 space check that counts notches, which the kit's deck leaves out.

| failure | cause | fix |
|---|---|---|
| M1.a at every tail unit | the emitter strap met the resistor's head along a 0.11 um edge | a 0.4 um Metal1 joint overlaps both |
| M3.d and M4.d | lone via pads of 0.087 um² on the switch and gate risers and on the s lines' stacks | pads 0.5 um long along the track |
| Slt.c.M2 | the ground plane had parts wider than 30 um beside the buses | slits at every second column and every 20 um over the buses |
| M2.a, M2.b and Metal2 off grid | plane vertices off the 5 nm grid, 0.3 um risers ending inside 0.29 um pads, and 0.2 um between neighbouring taps' planes | vertices snapped, those risers 0.29 um, each gnd column at its tap's left edge |
| M2.b and M2.f under a row of taps | the taps of a row end at different depths, and the rail met only the deepest | every plane of a row runs down to that row's deepest edge |
| LVS short of txp to txn | 1.2 um stubs of a top and a bottom pair at the same x overlapped | stubs to txn 0.75 um right of the pair and to txp 0.75 um left, in both rows |
| LVS, emitters of bits 0 and 1 open | the pair channel lines ended at the buses, short of the last pairs | the lines run to the last pair |
| LVS, 6 mA reference without vcc | the termination resistors lay over the 6 mA reference once the bottom row grew | the resistors sit right of that reference |
| LVS short of vcc to gnd | the rail stacks of the bottom row, whose taps end higher, met the vcc plate on TopMetal1, and so did the turned-over reference's capacitor | the Metal2 rail reaches down to the TopMetal1 band and the stacks sit there, and the reference moved 18.5 um down |
| LVS short of sr to nr in every reference | the replica emitter's 2 by 2 Via2 array on the widened sr trunk reached down onto the mirror's 0.7 um drain bar | one row of two cuts in the upper part of the trunk, with the riser starting above the bar |
| M3.d in the 6 mA reference | one-cut stacks on the copy's source and drain, sized for 0.21 mA, left Metal3 pads of 0.084 um² | at least two cuts there |
| V2.b in every reference | the copy's first source strip got a Via2 cut of its own beside the two cuts of its Metal4 column | that strip keeps the column's cuts alone |
| M2.f at the plane's slits, which the kit's deck does not report | 0.4 um slits between plane strips wider than 10 um over runs of 14 to 69 um; the deck measures Mn.f between separate shapes, and a slit is a notch of one shape, so only a space check that includes notches shows it | slits of 0.6 um, the Mn.f space |

## 22 Driver segments on and off

**On segments under the VCE floor and off segments forward biased.** With the predriver's high level 0.27 V under vcc, the long preset at slow left the on segments of the pre-cursor and post3 pairs at 0.388 and 0.390 V of VCE, and the off bit-4 segments of post3 and post4 at 0.138 and 0.159 V with their base-collector junctions about 0.4 V forward. No row read either. An off segment shares its tap's bases and collectors, and its emitter floats up on the 1 uA keep-alive, so it sits about VT·ln(I_on/I_keep) (some 0.25 V) under its on neighbours whatever the shift. The headroom bench now reads both in its drive deck. Every driver pair HBT is found by its collector on a pad and its base on a predriver output, and its emitter net names the tap and bit (xmain_e4 in the extraction, xmain.e4 in the schematic). A bit that the long preset sets is an on segment, whose smallest VCE is driver_vce_on_min_v. Every other bit is an off segment, whose largest base-collector forward bias is driver_vbc_off_max_v.

**Bound on an off segment.** An off segment is held by its base-collector bias, under the bias at which the kit's model puts 1 uA through that junction. The block bench `benches/blocks/hbt_bc_tb.sp` sweeps the base of one Nx = 1 cell with its collector grounded and its emitter open, so the base current is the junction's own. The figures below come from `make block NAME=hbt_bc CORNER=c` and, at the crossings, `signoff sim -j 1 signoff/crossed.toml block -D block=hbt_bc --corner c` (about 2 CPU s each).

| corner | temperature (C) | bias at 100 nA (V) | bias at 1 uA (V) |
|---|---|---|---|
| typical | 27 | 0.7523 | 0.8190 |
| slow | 110 | 0.6297 | 0.7153 |
| fast | 0 | 0.7938 | 0.8545 |
| cold | 0 | 0.7854 | 0.8455 |
| ssmos_bcs_high_hot | 110 | 0.6374 | 0.7239 |
| ffmos_wcs_high_hot | 110 | 0.6297 | 0.7153 |

The rows driver_vbc_off_max and crossed_driver_vbc_off_max hold 0.715 V, the figure at 110 C with wcs HBTs, at every corner, since the colder corners' figures are higher.

**Predriver high level.** The window between the floor and the bound is narrow. Each segment's VCE moves by the pad's excursion, about 0.72 V at slow, and the cells that run at 1.55 to 2.06 mA (bit 3 and bit 4 of the 6 mA taps, bit 4 of main and post1) sit some 0.1 V above the 0.194 mA cells, so on a single shift the smallest on segment and the largest driver VCE leave only about 0.1 V between 0.4 and 1.4 V at each corner. A high level 0.4 V under vcc at typical rises to 0.52 V at slow, because rsil gains 26 % at 110 C and both resistors are high at wcs. The attempts are listed below, each from the drive deck of the headroom bench run by hand with that predriver in place (the deck of `make headroom CORNER=slow` with each corner's header, outside the make targets), as the smallest on segment VCE and the largest driver VCE in volts.

| predriver | typical | slow | fast | cold | ssmos_bcs_high_hot | ffmos_wcs_high_hot | ffmos_wcs_high_cold |
|---|---|---|---|---|---|---|---|
| 0.27 V, half in rsil, 6 mA each (before) | | 0.388, 1.284 (off bias 0.356) | | | | | |
| 0.4 V, half in rsil, 6 mA each | 0.610, 1.419 | 0.558, 1.455 | | | | | |
| 0.33 V, half in rsil, tails per tap | 0.537, 1.312 | 0.467, 1.338 | 0.571, 1.293 | 0.578, 1.326 | 0.417, 1.342 | 0.478, 1.425 | 0.589, 1.423 |
| 0.33 V and 0.30 V on main and post1, two thirds in rsil, cascode tap | 0.537, 1.294 | 0.484, 1.327 | 0.564, 1.300 | 0.574, 1.306 | 0.426, 1.333 | 0.496, 1.407 | 0.585, 1.386 |

In the third row the predriver's own selector pair fell to 0.273 V of VCE at ffmos_wcs_high_hot and 0.318 V at slow, because the larger shift lowers the cascode emitters while the selector emitters stay a follower VBE and 0.1 V under the mux levels. The cascode bases were therefore moved to a tap a third of the shift above the high level, which gives the selector that third back and takes it from the cascode, where VCE was 0.55 V at slow. The last row's largest driver VCE at ffmos_wcs_high_hot is the pre-cursor's bit 3, so the 6 mA taps take 0.32 V. The spread of the shift over the corners (0.28 to 0.51 V on the same 0.33 V design value, from the lv tail's current and the resistors' process and temperature) is wider than that window allows at the hot, high-supply crossings, which bound it from both sides.

The adopted predriver gives the figures below. Headroom figures come from `signoff sim -j 1 signoff/glowtap.toml headroom --corner c` at the locked corners and `signoff sim -j 1 signoff/crossed.toml headroom --corner c` at the crossings, and launch figures from the launch bench in the same way, all on the extracted driver. The largest driver VCE is that of the headroom bench's drive deck, predrivers and driver only. The drive deck found no operating point at ffmos_wcs_high_cold until it was given 1 Tohm on every node. The headroom runs at the other corners were made before that change, and their drive decks rerun by hand with it gave the same four figures to the last digit.

| corner | smallest on segment VCE (V) | largest off segment base-collector bias (V) | largest driver VCE, drive deck (V) | largest launch VCE, three points (V) | launch swing (mVppd) |
|---|---|---|---|---|---|
| typical | 0.5262 | 0.3123 | 1.2839 | 1.2556 | 1061.3 |
| slow | 0.4704 | 0.3002 | 1.3143 | 1.3013 | 1185.0 |
| fast | 0.5546 | 0.2966 | 1.3088 | 1.3213 | 978.0 |
| cold | 0.5642 | 0.3075 | 1.2958 | 1.2761 | 1021.5 |
| ssmos_bcs_low_cold | 0.5448 | 0.2984 | 1.1874 | 1.2175 | 916.9 |
| ffmos_wcs_high_cold | 0.5731 | 0.3023 | 1.3856 | 1.3578 | 1098.6 |
| ssmos_bcs_high_hot | 0.4154 | 0.3326 | 1.3439 | 1.3534 | 1127.2 |
| ffmos_wcs_high_hot | 0.4808 | 0.2949 | 1.3987 | 1.3889 | 1264.2 |

The smallest on segment is the pre-cursor's bit 0 (post3's at fast), and the largest off segment bias sits on main's bit 3 (post1's at ffmos_wcs_high_hot). The largest driver VCE at ssmos_bcs_high_hot is still post2's tail, 1.3439 V against the 1.4058 V of the earlier predriver, since the larger shift lowers the off tap's emitters. The predrivers' own selector and cascode pairs keep 0.4291 V of VCE or more at the locked corners, and 0.3915 V at ffmos_wcs_high_hot, where the shift is largest. The predriver swing stays between 0.3003 and 0.3326 V at the locked corners.

The high level below vcc, read from the same drive decks as the 99th percentile of each output, is given below for the 6 mA taps and for main (post1 is within 4 mV of main).

| corner | 6 mA taps (V) | main (V) |
|---|---|---|
| typical | 0.330 to 0.344 | 0.317 |
| slow | 0.424 to 0.435 | 0.406 |
| fast | 0.294 to 0.308 | 0.279 |
| cold | 0.309 to 0.327 | 0.299 |
| ssmos_bcs_low_cold | 0.244 to 0.265 | 0.235 |
| ffmos_wcs_high_cold | 0.373 to 0.380 | 0.352 |
| ssmos_bcs_high_hot | 0.353 to 0.361 | 0.338 |
| ffmos_wcs_high_hot | 0.484 to 0.491 | 0.461 |

**Predriver size.** Every predriver had the same 6 mA tail and 75 ohm loads, and its wire estimate counted five bases, while main drives 12 Nx = 1 bases a side, post1 8 and the other taps 6. The tail is now set per instance at about 1 mA a base, 12 mA for main (Nx = 4, 37.5 ohm), 8.4 mA for post1 (Nx = 3, 53.6 ohm) and 6 mA for the four others, and every width scales with it, so each output keeps the time constant of six bases on 75 ohm. The two larger predrivers add 8.4 mA to vcc, about 21 mW or 2.1 pJ/bit at 10 Gb/s. The lane gives 55.62 pJ/bit at typical and 49.69 at slow against 53.4 and 47.7 before (`signoff sim -j 1 signoff/glowtap.toml lane --corner c`), with 136 bits checked and no error at either corner, far-end eyes of 209.0 mV and 0.874 UI at typical and 223.5 mV and 0.872 UI at slow, and tap mux margins of 47.30 and 40.02 ps. The duty bench now holds the main tap's 12 mA predriver with its twelve bases (190 fF a side), and its twelve runs give a trimmed even/odd difference of 0.415 to 2.873 ps (`signoff sim -j 1 signoff/glowtap.toml duty --corner typical --samples 6`) against 0.42 to 2.80 ps before.

**No all-off operating point at slow.** With the new predriver the launch bench's all-off operating point failed at slow with a NaN, and with 1 Tohm on every node for the whole deck the transient's start failed at ff MOS, wcs, 2.625 V and 110 C instead. The bench sets rshunt only ahead of the all-off point, and both then converge.

**Launch bench with toggling taps.** The design review recorded 1.4058 V on the tail HBT of an off tap whose inputs still toggle at ssmos_bcs_high_hot with the earlier predriver (xpost2_xt0_xq), where the launch bench's static all-off point gave 1.3652 V and its row passed. The launch bench now adds the long preset with every tap's inputs toggling (bits 24 to 47 of PRBS7, each tap delayed by its own UI), and hbt_vce_max_v is the largest VCE over its three points.

## 23 Bias start-up cascode and the 1.25 GHz net driver

**Start-up cascode.** The NMOS of the bias start-up inverter (xmin) saw 1.2609 V from drain to source at fast (attempts below). A thick-oxide cascode between xmin and the chargers' gate line (sg13_hv_nmos, 24 um, l = 0.45 um, gate on vdd) holds xmin's drain a threshold under vdd while xmin and xmip keep their thin oxide and speed. In the first trial the headroom bench gave 1.2600 V with it at fast and at most 1.26 V at the four headroom crossings, and nbias entered its 1 % band after 3.36, 3.41, 3.59 and 3.73 ns at typical, slow, fast and cold against 2.53 to 3.20 ns before (`make block NAME=bias`), well before the lane opens its window at 8.6 ns. The lane at slow gave 0 errors, 218.47 mV of eye and 9.56 % of model agreement (`signoff sim -j 1 signoff/glowtap.toml lane --corner slow`).

**1.25 GHz net driver.** Its pair (xclk.xrx1) fell to 0.3327 V of VCE at ffmos_wcs_high_hot. Nx = 4 alone took it to 0.2887 V, because VBE falls with the current density, and a smaller shift can give it at most 0.05 V before the first tree latches' clock pairs fall under 0.4 V at ssmos_bcs_low_cold. Nx = 4 with a diode (npn13G2, Nx = 2) across the net's shift resistor, which holds the shift near 0.77 V when hot, kept the pair at 0.4403 V there. crossed_cml_vce_min then moved to the hold pairs of the first tree latches at 0.3720 V.

**Adoption.** Each change moves the order of the mismatch draws of the duty bench, and in the first trial a sample of that bench then found no operating point in its first settling pass (transient op, timestep too small at the duty replica's xqa1): sample 4 with the cascode and both net driver changes, and sample 3 with the net driver changes alone (`signoff sim -j 4 signoff/glowtap.toml duty --corner typical --samples 4 --at duty=45`). 1 Tohm on every node, the direct Newton step back in place of noopiter, and KLU did not help sample 4. The decks now start every draw with a gmin floor across every junction (Section 27), and both changes are adopted. The cascode is xmcn in `spice/bias.sp`. The 1.25 GHz net driver is `cml_clkdrv_clamp`, the net driver with the diode across its shift resistor, at Nx = 4, and the headroom bench reads it as a net driver. The 2.5 GHz net driver keeps Nx = 2. The trial's netlist, which also had Nx = 3 on the 2.5 GHz net, was not kept. On the adopted netlist the duty bench at 45 % started samples 1 to 4 before the gmin floor was added as well, so the floor was not tried on the trial's failing sample.

The table below gives the runs of the adopted netlist (revision a7ff065), schematic blocks with the extracted driver.

| run | figures |
|---|---|
| `signoff sim -j 1 signoff/glowtap.toml headroom --corner fast` | largest lv voltage 1.2600 V (a gate at vdd), xmin 0.696 V from drain to source, smallest CML VCE 0.4891 V, 1.25 GHz net pair 0.5629 V |
| `signoff sim -j 1 signoff/glowtap.toml headroom --corner slow` | largest lv voltage 1.14 V, smallest CML VCE 0.4100 V, 1.25 GHz net pair 0.4713 V |
| `signoff sim -j 1 signoff/crossed.toml headroom --corner c` at the four headroom crossings | largest lv voltage 1.1435 to 1.2600 V, 1.25 GHz net pair 0.6609, 0.5335, 0.4517 and 0.4403 V at ssmos_bcs_low_cold, ffmos_wcs_high_cold, ssmos_bcs_high_hot and ffmos_wcs_high_hot, smallest CML VCE 0.3720 V at ffmos_wcs_high_hot (xtree.xr1_3.xlb2.xq3, a latch of a 1.25 GHz retimed mux) |
| `make block NAME=bias CORNER=fast` and `CORNER=slow` | nbias in its 1 % band after 3.59 and 3.40 ns, the unit current after 5.11 and 4.02 ns, unit current within +3.07 and -3.59 % |
| `signoff sim -j 1 signoff/crossed.toml launch --corner ffmos_wcs_high_hot` | 1259.2 mVppd, largest HBT VCE 1.3698 V |
| `signoff sim -j 2 signoff/glowtap.toml duty --corner typical` | 12 runs (6 samples at 45 and 55 % duty), trimmed UI difference 0.041 to 1.617 ps, untrimmed 11.905 to 35.381 ps, 133.1 to 180.2 CPU s a run, 31.8 CPU minutes |
| `signoff sim -j 2 signoff/glowtap.toml offset --corner typical` | 8 of 8 samples, trimmed offset 0.001 to 0.824 mV, untrimmed 0.116 to 9.129 mV, sample 8's trimmed pattern run found at 1 nS, 144.3 to 204.9 CPU s a run, 22.4 CPU minutes (revision 709d726) |
| `signoff sim -j 1 signoff/glowtap.toml lane --corner slow` | 136 bits, 0 errors, eye 203.49 mV and 0.8333 UI, model 241.33 mV, agreement 18.60 %, mux margin 40.11 ps, 50.08 pJ/bit, 26021 Newton iterations, 955.5 CPU s and 298.8 more for the block runs and model |

Against the lv start-up inverter, nbias now settles 0.6 ns later at fast and 0.9 ns later at slow, and the unit current 0.7 ns later at fast and 2.4 ns sooner at slow, all well before the lane opens its window at 8.6 ns. The smallest CML VCE at ffmos_wcs_high_hot rose from 0.3327 to 0.3720 V and now lies in the 1.25 GHz retimed muxes under the clamped net, so crossed_cml_vce_min stays in `signoff/pending`.

**Attempts on lv_voltage_max.** The row asks that no pair of terminals of an sg13_lv device see more than 1.26 V. The attempts are listed below, each with the headroom bench at fast and the bias block bench at fast and slow. Attempt 4 is adopted.

| attempt | change | largest lv voltage at fast (V) | nbias in its 1 % band, fast and slow (ns) |
|---|---|---|---|
| 0 | lv start-up inverter on vdd | 1.2609 | 3.00, 2.53 |
| 1 | 0.22 pF cap_cmim from nsb to ground | 1.2606 | not changed |
| 2 | thick-oxide xmin and xmip (24 um and 36 um, l = 0.45 um) | under 1.26, the inverter no longer lv | 5.44, 7.27 |
| 3 | local rail 5 % under vdd for xmip (3 kohm over 57 kohm, 0.6 pF) | not recorded | 5.55, 6.57 |
| 4 (adopted) | thick-oxide cascode under xmin, gate on vdd | 1.2600 | 3.59, 3.40 |

## 24 Sense path and trims in the lane

**Select net and pads without their sense loads.** `tx_lane` held no sense block, so the select net drove the six tap muxes alone and the pads carried no filter. `tx_lane` now contains both sense paths as the duty and offset benches build them. The duty replica sits on the select net after the select driver and feeds its filter, preamplifier, followers and StrongARM. The offset path's filter sits on the pads and feeds the chopper, preamplifier, followers and StrongARM. A kit AND cell passes `sa_clk` to both StrongARMs while `sense_en` is high. The lane bench holds `sa_clk` and `chop` low and `sense_en` high, so the comparators stay in precharge, and loads each decision with a kit flop. The lane at typical took 28053 Newton iterations and 35827 at fast, against 28421 and 35645 without the sense path (fresh-clone `.ci/run` of f75be4f), so the added blocks cost almost no iterations, and the CPU time of each run is given with its figures below.

**The lane trimmed nothing.** The lane's ck5g had 50 % duty, its model ran without a bench duty error and the locked corners carry no mismatch, so the logic returned codes 63 and 31 at every corner. The lane bench now drives ck5g at 45 % duty (90 ps high at the crossing) and runs the model with the same error (-20 ps of high minus low, `--bench-duty-ps`), and the logic's duty code moved to 91 at typical and 96 at fast. The model's untrimmed offset is 0.000 mV at typical and fast, because the corners carry no mismatch, which is under the offset DAC's 0.58 mV step, so the offset code stays at 31 and the lane cannot show the offset loop at work. The model gives -0.607 mV at code 31 at typical.

**Duty corrector's DAC line still charging.** The first lane run at 45 % duty (typical, code 91) left -15.41 ps of high minus low on the select net from 8.6 to 18.2 ns and -7.34 ps in the window's last 4 ns. In 2 ns windows the difference sat at -22.3 to -23.4 ps from 3 to 9 ns and then rose by about 1.3 ps a ns, to -7.5 ps at 19 to 21 ns. That run's eye was 158.8 mV (agreement 45.68 %) and its mux margin 41.52 ps, with 0 errors in 136 bits. The duty corrector's DAC gate line carries 164 units 4 um long and charges from its 100 uA reference. Bias and duty corrector alone, started from the lane's supply ramps, gave 0.306 V on that line at 8.6 ns, 0.449 V at 18.6 ns and 0.503 V at its operating point (typical), so the code's correction was still growing across the whole window. The chip gives bias 1 us before the duty loop. The lane bench now holds the line at its operating point at the corner, from a one-point run of the bias and the duty corrector, and lets it go at 7 ns. Let go at 3 or 4 ns, the line followed nbias's own settling (0.414 V at 4 ns against 0.427 V) and was still 2.5 to 4.3 mV high at 18 ns. Let go at 7 ns, it stayed within 0.1 mV of its operating point.

**Pad offset under PRBS7.** The pad offset is read from the pads' differential waveform in the lane's window. Each UI's mean is fitted as a constant plus a weight for each of the 3 bits ahead and 8 behind, each taken as +1 or -1, so the constant is the offset and PRBS7's one surplus one in 127 reads as none. In the first run the fit left 25.2 mV rms of residual, because the UIs alternated in length with the uncorrected duty and each UI's mean took in an alternating share of its neighbour. Every term now has a twin whose sign alternates with the UI's parity, which cut the residual to 9.3 mV in that run, where the duty still drifted.

**Lane figures with the sense path and the trims.** The table below gives the lane's figures from `signoff sim -j 1 signoff/glowtap.toml lane --corner c` on this revision, with the extracted driver, beside those of the fresh-clone `.ci/run` of f75be4f (50 % duty, codes 63 and 31, no sense path). The CPU times were taken with other work on the machine (load average about 8), so they are not comparable with the idle CI run's 494 to 656 CPU s for the whole bench, model included, and the Newton iterations are the measure of the work done.

| figure | typical | typical, f75be4f | fast | fast, f75be4f |
|---|---|---|---|---|
| bits checked, bit errors | 136, 0 | 136, 0 | 136, 0 | 136, 0 |
| far-end eye height (mV) | 204.12 | 206.7 | 192.957 | 195.1 |
| far-end eye width (UI) | 0.8755 | 0.870 | 0.8857 | 0.876 |
| model eye height (mV) | 231.34 | 230.0 | 219.716 | 219.8 |
| model against transistors (%) | 13.33 | 11.3 | 13.87 | 12.7 |
| tap mux input to select edge (ps) | 45.91 | 47.35 | 38.04 | 39.19 |
| retime setup, hold (ps) | 122.96, 75.84 | 127.5, 71.3 | 118.35, 80.63 | 122.8, 76.4 |
| lane energy (pJ/bit) | 53.787 | 53.4 | 60.334 | 60.0 |
| duty and offset codes from the logic | 91, 31 | 63, 31 | 96, 31 | 63, 31 |
| even/odd difference on the select net, window's last 4 ns (ps) | 0.13 | not printed | 0.737 | not printed |
| the same over the window's first 9.6 ns (ps) | 0.094 | | 0.659 | |
| pad offset under PRBS7 (mV) | -1.095 | not printed | -0.770 | not printed |
| fit residual of the pad offset (mV rms) | 3.88 | | 3.593 | |
| model's even/odd difference, code 64 and the logic's code (ps) | -19.967, -0.045 | | -19.973, -0.597 | |
| model's pad offset, code 32 and the logic's code (mV) | 0.000, -0.607 | | 0.000, -0.596 | |
| Newton iterations of the lane | 28053 | 28421 | 35827 | 35645 |
| lane CPU s, CPU s per launched bit | 1215.6, 7.60 | 3.30 a bit | 1462.7, 9.14 | 4.10 a bit |
| model and block runs inside the lane (CPU s) | 410.3 | | 347.4 | |

Against the run of f75be4f the eye lost 2.6 mV at typical and 2.1 mV at fast, and the mux margin 1.44 ps at typical and 1.15 ps at fast, where it stays unmet (Section 29.1). Every row that the lane met before, and lane_duty and lane_offset, were met at typical and fast. The slow and cold corners were not run with the sense path.

## 25 Misses of the first whole run after the driver and lane repairs

The fresh-clone `.ci/run` of revision bc2fee5 was the first whole run with the sized predrivers (Section 22), the redrawn driver with the references' paths sized (Section 21) and the sense path in the lane at 45 % duty (Section 24) together. Every row that the earlier runs met held again but three, each of which stood in `signoff/pending` with its figure. The model agreement at cold was traced by runs that change one thing at a time and is met with the lane bench's later window (below). The causes of the other two were not traced that way, and the deck starts of Section 27 mend them.

**Model agreement at cold.** The lane at cold gave 177.7 mV of eye against the model's 216.6 mV, 21.85 % against the 20 % row, where the run of f75be4f gave 199.2 mV and 9.8 %. The other corners lost 0.2 to 14 mV (typical 206.5, slow 203.9, fast 193.5 mV). The loss was split by one change at a time on the lane of revision 3e51ab2 at cold, each run made with `signoff sim -j 1 signoff/glowtap.toml lane --corner cold` on a scratch copy of the tree with the change named, and the 50 % duty run on revision b37beb6. The table below gives each run with 136 bits checked and no bit error in every one. CPU times are those that the bench printed for the transient and for its block runs and model, on a machine shared with other runs.

| run | lane eye (mV) | model eye (mV) | agreement (%) | Newton iterations | CPU s, transient and model |
|---|---|---|---|---|---|
| as built | 177.74 | 216.57 | 21.85 | 33240 | 1302.3, 314.2 |
| ck5g at 50 % duty (`LANE_DUTY=50`, b37beb6, duty code 63) | 184.3 | 216.3 | 17.39 | | |
| sense path fed through ideal unity-gain buffers, no load on the select net or the pads | 179.93 | 216.57 | 20.36 | 33517 | 1372.2, 318.6 |
| every predriver at 6 mA and Nx = 2, in the lane and in the model's step deck | 173.53 | 217.20 | 25.17 | 33055 | 1321.4, 352.4 |
| schematic driver (`--schematic`) | 187.65 | 226.69 | 20.81 | 34316 | 1064.5, 269.5 |
| typical corner, as built | 206.48 | 231.06 | 11.90 | 28289 | 1156.9, 354.3 |

No single change brings the lane back. The drawing takes about 10 mV from the lane and the model alike, the sized predrivers gain the lane 4.2 mV, and the sense loads take 2.2 mV, nearly all of it at the pads, where the lane's pad pulse peaks 1.7 % lower with the offset filter on them (370.4 against 376.6 mV, least-squares fit of the pads' waveform on the bits after 12 ns).

The loss sits at the start of the window. The far-end eye over blocks of 20 UIs of the window, read from the run's waveform, is 182.5 mV in the first block and 215.9 to 224.1 mV in every later one at cold, against 226.9 mV and 226.2 to 233.8 mV at typical. In the first 10 UIs the lane's ones sit 22 mV under the model's waveform for the same bits and its zeros 12 mV over it. The pads' swing, fitted UI by UI against its own fit after 12 ns, reaches 0.767, 0.922 and 0.987 of its final value at 6.8, 7.8 and 8.8 ns at cold, against 0.977, 0.992 and 0.991 at typical, and the far end, 1.2 ns behind the pads, still carries that shortfall through the channel's long tail. Two scratch decks outside the make targets traced it. The lane deck rerun to 11.6 ns with the bias and predriver nodes saved gave nbias 0.4228 V at 3 ns, 0.4763 V at 7 ns and 0.481 V from 9 ns, and the main tap's predriver swing 0.13 V at 7 ns, 0.26 V at 9 ns and 0.29 V at 11 ns. In a deck of the predrivers, driver, offset DAC and pads with nbias held at 0.4806 V from power-up, the main tap's on sign switch gate reached 0.58, 0.73 and 0.88 V at 7, 9 and 11 ns, and the pre-cursor's 0.66, 0.87 and 0.99 V, against a vddl of 1.0 V. The hv inverter on vddl charges that gate at 60 to 100 mV/ns at ss MOS and 0 C, so the predriver's tail is starved while the window opens. The sign is static and bring-up gives the chip microseconds, so this is a start of the bench and not of the link. The model, whose step deck starts from an operating point, does not see it.

Holding each predriver's sign switch gates at their levels until 7 ns, as the bench holds the duty corrector's DAC line, gave 176.01 mV and 23.04 % (same command, scratch copy), because the pads' swing then still reached only 0.927, 0.957 and 0.977 at 6.8, 7.8 and 8.8 ns behind nbias and the driver's references, and the far end took a 10 to 17 mV shift from the fill in its first 10 UIs. That hold is not adopted. The lane bench now opens its window 36 bits after the first bit reaches the far end, at 10.6 ns in place of 8.6 ns, and sends 192 bits in place of 160, so that it still checks 148 bits. In the run as built the eye over the window from 10.6 ns was 210.4 mV at cold and 218.5 mV at typical by the same block reading. The lane's simulated time grows from 22.6 to 25.8 ns, about 14 %, some 3 CPU minutes a corner and 12 CPU minutes of `make check` at the load of the runs above.

The model's step deck now carries the offset sense path's filter on the pads, as `tx_lane` does, which lowers the model's eye by 1.5 % (216.57 to 213.34 mV at cold, and 241.3 mV in the fresh-clone CI run of bc2fee5 to 237.62 mV at slow) and leaves the offset levels, whose DC points the filter does not load, as they were. With both changes the lane gives the figures below (`signoff sim -j 1 signoff/glowtap.toml lane --corner c` on this revision).

| corner | bits checked, errors | lane eye (mV) | model eye (mV) | agreement (%) | mux margin (ps) | Newton iterations | CPU s, transient and model |
|---|---|---|---|---|---|---|---|
| cold | 148, 0 | 200.30 | 213.34 | 6.51 | 43.98 | 38291 | 1390.1, 319.0 |
| slow | 148, 0 | 222.87 | 237.62 | 6.62 | 41.58 | 29801 | 1083.1, 370.6 |

Every other row of the lane was met in both runs (retime setup and hold 126.47 and 71.44 ps at cold, 128.31 and 68.79 ps at slow, select net even/odd difference 1.774 and 0.766 ps, pad offset 0.235 and 0.32 mV, 49.06 and 50.05 pJ/bit). The typical and fast corners were not run with the new window and model deck. The 45 % duty's share of the loss was measured with the 16-bit window only.

**Offset bench sample 1.** The static deck of sample 1 found no DC solution, so the offset rows had seven figures of eight. The draw of each sample follows the device order of the deck, which the sized predrivers and the redrawn driver both changed. With the deck start of Section 27 the same sample gives 0.146 mV trimmed and 0.686 mV untrimmed on that netlist.

**Launch deck at ffmos_wcs_high_hot.** The launch bench's main deck found no operating point at that crossing (dynamic and true gmin stepping failed), so the three crossed launch rows had no figure there. On the drawing before the references' own paths were sized the same crossing gave 1264.2 mVppd and 1.3889 V. With the deck start of Section 27 it gives 1259.2 mVppd and 1.3698 V on the adopted netlist (`signoff sim -j 1 signoff/crossed.toml launch --corner ffmos_wcs_high_hot`).

## 26 Driver swing with resistance extracted

`make driver-rc` on the drawing of 2ce38e4 swung 2.6 and 2.9 % below the capacitance-only netlist at typical and slow, against the 2 % set for that check. The suspected cause was the copy's source path alone. An operating point of both netlists at typical settled it, with the main tap at code 31 and its inputs held at the predriver's levels (a scratch copy of the txdrv deck run by `signoff sim` with the two scratch configurations of `make driver-rc`, on revision 3e51ab2, device currents read from ngspice's operating-point vectors). The table below gives the 20 mA reference and the main tap, and the last column the same point on the drawing of a84b3fa, which later revisions keep unchanged.

| quantity at typical | capacitance | resistance, 3e51ab2 | resistance, a84b3fa |
|---|---|---|---|
| reference current, diode and mirror (mA) | 1.025 | 0.970 | 0.992 |
| copy current over diode current | 0.638 | 0.607 | 0.637 |
| copy source against diode source (mV) | 0 | -8.6 | +0.1 |
| mirror sources over the gnd port (mV) | 0 | 4.3 to 5.8 | 2.9 to 3.2 |
| replica unit current (mA) | 0.654 | 0.589 | 0.633 |
| main tap's 31 units (mA) | 20.19 | 18.98 | 19.96 |
| termination seen from txn, rsil and wiring (ohm) | 55.2 | 58.6 | 57.5 |

Four paths set the resistance run apart. The copy's source met the vcc plate through its Metal4 column 8.6 mV under the diode's, which took 4.9 % off the copy ratio. The mirror's sources passed one Via1 cut a strip, 0.2 mA each, and sat 4 to 6 mV over the gnd port, which took 5.3 % off the reference current at the mirror's gm/ID of about 12 /V. The replica's emitter dropped 11.4 mV between its resistor and the switch replica against about 2 mV in a tail unit, so the units ran 4.5 % over the replica and won part of that back. The termination saw 3.4 ohm of wiring, 2.9 ohm of it along the TopMetal1 vcc band from the vcc port at the left end, which raised the swing by about 2 % and so hid part of the current loss in the swing figure.

The copy's sources now enter a Metal3 plate of their own through one Via2 cut a strip, as the diode's do, and five Metal3 columns join that plate to the vcc plate across the diode row. The mirror's source strips carry 21 Via1 cuts each under a Metal2 strip, and their risers reach the rail through 2 by 2 cuts. The replica's emitter reaches sr through six head cuts, a 0.8 um riser and four cuts, and the switch replica reaches sr and the rail through three and four cuts. The vcc port sits on a strap beside the termination that joins both vcc bands. The reference current stays 3.2 % low, because the references' rail still sits about 1.7 mV over the gnd port, and the main tap's units 1.1 % low, while the termination keeps 2.3 ohm of wiring. The swing with resistance is then 0.85 % and 0.03 % above capacitance only at typical and slow (`make driver-rc` on revision c80ec28, Section 21).

## 27 Operating points of the trim and launch decks

**Cause.** Sample 1 of the offset bench on the netlist of bc2fee5 found no operating point in its static deck, the launch bench's main deck found none at ffmos_wcs_high_hot, and in the first trial of Section 23 the first settling pass of a duty bench sample found none. In the offset deck the first Newton steps from ngspice's starting guess put a NaN into the HBT thermal limiter, and dynamic and true gmin stepping, source stepping and the transient operating point then failed at the preamplifier's xpre.xqp1. The launch deck failed the same ways with NaN on the bias nodes, and the duty deck's transient operating point stopped on a time step too small at the duty replica's xqa1. In the offset and launch decks the direct Newton step already stops on a singular matrix inside an extracted rppd, so every operating point there is found by gmin stepping, which took 1030 Newton iterations for one point of the static deck of offset sample 2. Which draw fails follows the device order of each deck, so a change anywhere in the netlist can move the failure to another sample or crossing.

**Starts tried.** The table below gives the starts tried on the static deck of offset sample 1, whose six operating points are codes 0, 32 and 63 with the tap data at 1 and at 0. Each was run by hand on that sample's deck, header and netlist.

| start | operating points found | CPU s |
|---|---|---|
| as in the bench (1 Tohm on every node, gmin 1 pS) | 4 of 6 | 97.1 |
| 1 Gohm on every node | 4 of 6 | 116.8 |
| transient from zero with every source ramped in 0.5 ns (ngspice optran), KLU | none, NaN at xpre.xqp1 at the start | 5.0 |
| the same with the sparse solver | none | 648.7 |
| .nodeset of every node from the operating point of the draw-free circuit | 6 of 6, each after gmin stepping | 12.5 and 710.6 |
| gmin of 100 pS across every junction | 6 of 6 | 84.1 |

**Fix.** Every deck of the duty, offset and launch benches sets gmin to 1e-10, 100 pS across every junction in place of 1 pS, and nothing else in the decks changes. On the adopted netlist the trimmed pattern run of offset sample 8 still found no operating point at 100 pS (transient operating point, time step too small at xpre.xqp1) and found it at 1 nS in 44.9 CPU s, so a duty or offset deck that fails runs once more with its floor at 1 nS, and the bench fails if that run fails too. ngspice solves each operating point afresh, so the floor cannot be dropped after the start and stays on through the measured part. At 0.1 nA a volt against junction currents of microamps it moves no printed figure, as the runs below on cases that started before show.

| case | figure | gmin 1 pS | gmin 100 pS |
|---|---|---|---|
| offset sample 2, netlist of bc2fee5 | trimmed and untrimmed offset (mV), code | 0.440, 0.143, 31 | 0.440, 0.143, 31 |
| offset sample 2, netlist of bc2fee5 | largest change of a static point (uV) | | 1 differential, 10 common |
| launch at typical, adopted netlist | swing (mVppd), largest HBT VCE (V) | 1054.58, 1.2546 | 1054.57, 1.2546 |
| duty bench at 45 %, samples 1 to 4, adopted netlist | trimmed UI difference (ps) and every other printed figure | 1.617, 0.299, 1.389, 0.391 | the same to the last printed digit |

The offset rows come from `signoff sim -j 1 signoff/glowtap.toml offset --corner typical --samples 2` on bc2fee5's bench (gmin 1 pS) and the bench of this section run by hand on the same sample's files. The launch rows come from `signoff sim -j 1 signoff/glowtap.toml launch --corner typical` and the same decks rerun with gmin at 1 pS. The duty rows come from `signoff sim -j 2 signoff/glowtap.toml duty --corner typical --samples 4 --at duty=45` before the floor and the bench's whole run at typical after it. With the floor, sample 1 of the netlist of bc2fee5 gives 0.146 mV trimmed and 0.686 mV untrimmed, and the launch bench at ffmos_wcs_high_hot gives 1259.2 mVppd there (main deck run by hand).

**Cost.** The floor adds no simulated time to a deck that starts. The static deck of offset sample 2 took 73.4 CPU s against 63.8 and its untrimmed pattern run 52.9 against 50.7, and the whole sample 208.9 against 191.9 CPU s. The launch bench at typical took 89.5 CPU s against 103.9 for the decks rerun at 1 pS. The same four duty runs took 163.4, 136.9, 180.2 and 173.2 CPU s against 187.3, 152.3, 184.5 and 201.2. The two runs of each pair were made at different times of a shared machine (load average about 8), and the benches' logs give no Newton iteration counts, which were not read by another run, so the CPU differences of either sign lie within the load's spread and no saving or cost is claimed for the floor. A deck run again at 1 nS adds its failed attempt, 26.7 CPU s for the trimmed pattern run of offset sample 8.

## 28 Chain delay trim

**Circuit.** `chain_delay` is built to take the place of the chain clock's fixed delay of three rppd delay stages. It is an interpolating stage whose output edge lies between an early copy of the corrected ck5g, one stage without a delay capacitor behind the duty corrector, and a late copy three rppd and cap_cmim stages behind that one. Both pairs steer one pair of rppd loads with a 122 fF cap_cmim on each output, and the stage drives the chain net driver as the last delay stage did. The 5-bit code moves 2^k half mirror units of bit k from the early pair's tail to the late pair's, with one unit always on each side, so 33 units carry the tail at every code. Each unit is switched in its source leg by an sg13_lv NMOS driven from the code at vdd levels, and each pair reaches its units through a diode-connected HBT, whose drop barely moves with the pair's share, so the unit drains stay near 0.5 V at every code. Every stage of the chain clock is an rppd-loaded limiting stage like those of the select path, so the two paths still track over process and temperature.

**Detector.** `chain_detect` holds a two-latch toggle on the chain net, one `cml_latch` for each phase as in the chain, whose outputs a `cml_xor` combines into a 5 GHz square that changes where the tap mux inputs change. A pair on the select net gives a vcc-level copy of the select clock, and a second XOR of the square and that copy is high for tau / 100 ps of each half period. The swap picks one of two second-XOR cores on shared loads. Core a takes the square on its upper quad and the select copy through its followers on its lower pair, core b the select copy above and the inverted square below, so the output's sign turns with chop and so does the cores' upper-to-lower skew. `sense_select`, four sg13_hv PMOS switches of 10 um behind a level shifter, passes either the duty replica or the detector into the duty sense path's filter on `sense_sel`.

**Figures.** The table below gives the chain delay's block bench at the four locked corners (`make block NAME=chain_delay CORNER=c`, every code, schematic). The delay runs from the duty corrector's output to the chain net, and the change is the mean over both phases of the toggle's output change after the select edge before it, with the chain's latches and the six tap muxes on the two nets.

| figure | typical | slow | fast | cold |
|---|---|---|---|---|
| delay, code 0 and 31 (ps) | 36.69, 72.42 | 46.36, 88.96 | 29.97, 59.77 | 42.62, 83.99 |
| range (ps) | 35.73 | 42.60 | 29.80 | 41.37 |
| mean, largest and smallest step (ps) | 1.153, 1.71, 0.543 | 1.374, 2.00, 0.146 | 0.961, 1.50, 0.50 | 1.335, 1.98, 0.516 |
| monotonic | 1 | 1 | 1 | 1 |
| change after the select edge, codes 0, 16 and 31 (ps) | 30.45, 52.81, 66.48 | 37.27, 62.80, 80.65 | 25.40, 44.44, 55.34 | 35.09, 60.89, 76.86 |

The change reaches mid-way (50 ps) near code 14 at typical, 24 at fast and 6 or 7 at slow and cold, so the locked corners use codes 6 to 24. The top code leaves 5.3 ps above mid-way at fast, and code 0 leaves 12.7 ps below it at slow. No crossed corner was run on the chain delay. The chain sense path at typical, run inside the model bench (`signoff sim -j 1 signoff/glowtap.toml model --corner typical`), gives 37.13 and -42.33 mV/ps at the StrongARM input and thresholds of -1.48 and -6.10 ps with chop 0 and 1. The part of the threshold that keeps its sign through the swap is -3.94 ps, so the loop sets the toggle's change 3.9 ps ahead of mid-way, and the logic chose code 12 there, 46.61 ps on the curve of the model bench's block run. The two cores differ in gain by 13 %, because the square and the select copy reach the lower pair through followers of different load.

**Chain sense deck at slow.** In the fresh-clone `.ci/run` of revision ea6f7e8 the chain sense path deck found no operating point at slow, inside the model bench and the lane's own model run (a NaN from an HBT's thermal limiter in the detector's toggle latch, then dynamic and true gmin stepping and source stepping failed), so the slow lane and model gave no figures. The same deck had started at slow on the bias without the start-up cascode. With 100 pS of gmin across every junction, as in the trim and launch decks of Section 27, the same deck of that run started and gave 34.46 and -34.20 mV/ps and thresholds of -0.54 and -7.71 ps with chop 0 and 1 (ngspice on the run's own deck, header and cells). The chain sense bench now sets that floor. The decks of that run at typical, fast and cold, run again with the floor, gave gains within 0.02 mV/ps and thresholds within 0.01 ps of the run's own figures, so the model's chain codes there do not move.

**Lane not yet on the code.** The lane still holds the fixed delay, and its model run finds a chain code that the lane does not use. The first lane runs with `chain_delay` in the clocks and `chain_code` and `sense_sel` pins on `tx_lane` gave 67 bit errors in 136 at fast and no open eye at fast and slow. With 106 pins on `tx_lane` the netlist that ngspice expanded carried the literal `{vdd}` in place of the vdd pin, the 105th, so no tail had bias, nbias sat at 0.21 to 0.26 V and the vdd supply gave no current. With the 101 pins of the present `tx_lane` the same deck biased normally (nbias 0.388 V at 7.9 ns). Putting vcc, vdd and gnd first in the port list gave a netlist listing with vdd on the bias devices, but no lane has run with that order, so the lane's use of the code, mux_margin on it and the short crossed bench are still to be built.

**No operating point for the delay bench.** With thirteen latches and six tap muxes on the nets, every operating-point method of ngspice failed on the first delay bench (a NaN from the HBT thermal limiter, then dynamic and true gmin stepping and source stepping). The same deck without the load latches solved. The bench now starts from power-up with uic and steps the code every 2 ns in one transient.

**Code read too soon.** Read 0.5 ns into 1 ns windows, every fourth code at typical with the late stages' capacitors at 7.5 um, the step from code 12 to 16 came out 3.1 ps and the next one 9.4 ps, because the interpolator pairs' self-heating had not settled after the code moved their currents. Read 1.5 ns into 2 ns windows the same steps are 7.2 and 5.6 ps. The bench reads each code 1.5 ns into its window.

**Steps at the limit.** With the late stages' capacitors at 7.5 um, as in the fixed delay, the range was 39.3 ps at typical and the largest step exactly 2.00 ps, in the middle codes where the output crossing moves fastest (the same deck, outside the make targets). At 7 um the range is 35.73 ps at typical and the largest step 1.71 ps.

**Logic and top level not matched.** The datasheet gave the ports of `tx_lane` and `glowtap_ctrl` in two tables and nothing on how they meet. Wired from them, the logic waits on a `cmp_vld` and a `bias_ok` that nothing in the slice drives, and on `tx_lane` its chain delay loop reads the nulled duty replica, because the lane has no `sense_sel` or chain detector. The datasheet's pin section now gives each connection, with the StrongARM and bias block runs behind the tied inputs.

## 29 Rows left unmet

Each row below stands in `signoff/pending` with its best figure. Its attempts are gathered here under the row's name, with the figure that each gave and the reason the limit has not been reached with the present circuit. The rows of the specification's own limits file are all met, so every row here is one of the project's own.

### 29.1 mux_margin

The row asks that every tap mux input change lie at least 40 ps from either select edge. The attempts are listed below.

| attempt | change | typical (ps) | slow (ps) | fast (ps) | cold (ps) | run |
|---|---|---|---|---|---|---|
| 1 | two rsil-loaded delay buffers on the chain clock | | 29.4 | 36.0 | | first lane, `make lane CORNER=c` |
| 2 | three rppd and cap_cmim delay stages behind a twin of the select driver | 47.27 | 39.05 | 38.91 | 42.63 | CI run of 24ef5ad |
| 3 | a buffer ahead of the select path filter and a fourth delay stage | 48.58 | one bit error | 41.48 | 40.98 | `signoff sim signoff/glowtap.toml lane --corner c`, merged netlist, not adopted |

The adopted circuit is attempt 2, which gives 47.35, 40.01, 39.19 and 42.75 ps at typical, slow, fast and cold on the extracted driver (fresh-clone `.ci/run` of f75be4f). Its best figure at the binding corner is 39.19 ps at fast. With the sense path in the lane and ck5g at 45 % duty (Section 20) the same circuit gives 45.91 ps at typical and 38.04 ps at fast (`signoff sim -j 1 signoff/glowtap.toml lane --corner c`), and the slow and cold corners were not run with it. The select driver, each delay stage, the chain driver and the chain latch each move by about a fifth between the fast and slow corners, and rppd, cap_cmim, the HBT parameters and temperature each take a share of the spread (Section 6). Over the locked corners the input change therefore spans 39.2 ps after the deselecting edge (fast) to 40.0 ps before the selecting edge (slow), 20.8 ps against the 20 ps window that the 40 ps row leaves in a 100 ps half period, whatever the stage count, tail or loads. No fixed delay can meet the row. A chain delay with a binary code, set at bring-up by a third trim search, removes process and supply and leaves about 3 ps of temperature drift, and that circuit is the way to the row.

In the fresh-clone `.ci/run` of ea6f7e8, with the lane's later window (Section 25), the fixed delay gave 45.98, 37.92 and 43.98 ps at typical, fast and cold, and 41.57 ps at slow (`signoff sim -j 1 signoff/glowtap.toml lane --corner slow` on 7c74c4c). The chain delay trim and its detector are built (Section 28), and the model's third loop finds codes 12, 6, 18 and 7 at typical, slow, fast and cold, which put the change 44.7 to 46.6 ps after the select edge on the block runs' curves. The lane does not take the code yet, so the row stays unmet with the fixed delay's figure.

### 29.2 Crossed rows

The rows of `signoff/crossed.toml` that miss are listed in `signoff/pending` with their figures. Two causes account for them. The internal CML swings leave their ±15 % band by up to 2.4 % at ss MOS with bcs passives and 2.375 V, and at ff MOS with wcs passives and 2.625 V, where rppd's own spread of -10.4 to +11.9 % and the bias unit current's residual of up to ±2.8 % pull the same way. The attempts are the first bias block (swings from -23.2 to +27.1 % against their design values, `make crossed` on revision 4b3b445), the copy-loop bias (Section 13, up to 2.4 % outside the band), and the replica tail and divided-vdd replica variants (Section 13, not adopted, no better than the first block). Only a replica held at the tails' VDS, which needs a bias taken from vcc, removes the rest. The headroom misses at the hot, high-supply crossings were the 1.25 GHz net driver's input pair at 0.333 V of VCE, a level converter cascode at 1.432 V and the start-up inverter at 1.2608 V. The net driver's clamp and the start-up cascode of Section 23 mend the first and the last, which leaves a latch of the 1.25 GHz retimed muxes at 0.3720 V of VCE at ffmos_wcs_high_hot. The level converter cascode has a recorded fix that is not built yet, a level plan with less cascode drop.
