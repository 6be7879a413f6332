# glowtap trim benches

## 1 Design

The duty and offset rows are judged on mismatch samples at the typical corner. The chain delay loop, the third trim loop, is closed around the model plant by the logic bench and around the block runs of the model bench, and it has no mismatch bench. Each sample's trim code is found by the real control logic, Verilated from `rtl/`, running its whole bring-up against a plant built from short transistor runs of that sample. One transistor run at the code that the logic returns then gives the row's figure. Simulating the searches themselves on transistors would cost about 120 CPU minutes more per CI run.

The kit draws the mismatch of each instance when ngspice expands the netlist, in netlist order. Two decks therefore give a device the same draw only when every instance ahead of it is the same and in the same order. Every deck of one sample starts with the same head (the bias block and the sense blocks ahead of the comparator), and each deck adds its own part after that head. The comparator deck adds the comparator, and the clock or driver deck adds the blocks that carry the signal. Each device thus has one draw in every deck that holds it.

Both loops follow the contract of the control logic (control logic datasheet, Section 6). The residual r rises with the code, and the detector decides 1 when r plus its offset is above zero with `chop` = 0, and when its offset less r is above zero with `chop` = 1. The detector passes its check when its decision reverses with `chop` at one end code at least. A search that ends at an end code sets the loop's at-limit flag in STATUS, and the loop keeps its mean code and the bring-up goes on. Only a detector error or a time-out stops it, so a trim bench's error code is 0 for a loop at limit, and `trim_search` prints the flag beside it. The mapping of the circuits onto that contract is listed below.

| loop | residual r | rises with the code because | detector wiring |
|---|---|---|---|
| duty | odd UI minus even UI at the main tap mux output (ps) | each code step steers one more DAC unit to the dcc's s1n side, which lengthens the high time of the select net, and the tap mux passes the even input while seln is high | replica outp, filter inp, follower inp, StrongARM inp in a straight line, so `chop` = 0 decides 1 when selp is high for longer |
| offset | mean of v(txp) - v(txn) over whole 1100 periods (mV) | each code step moves one more offset DAC unit from txp to txn | txp to the filter's inp, chopper direct with `chop` = 0, follower and StrongARM inp in a straight line |
| chain delay | delay of the tap mux input change after the select edge, less 50 ps (ps) | each code step adds delay to the chain's clock, so the chain latches and the tap mux inputs change later | detector outp, selection's b side, filter inp, follower and StrongARM inp in a straight line, so `chop` = 0 decides 1 when the change lies later than mid-way (chain sense path bench) |

The chain delay loop reads the chain detector through the duty sense path, selected by `sense_sel`, and decides on `duty_cmp`. The detector is a chain-clocked two-latch toggle whose two outputs an XOR combines into a 5 GHz square that changes where the tap mux inputs change. A second XOR with the select net then has a duty of τ / 100 ps for a change τ after the select edge, 50 % mid-way. The swap exchanges the inputs of the second XOR, so the detector's own skew lies inside it, together with the filter, followers and StrongARM. The toggle latches against the chain latches lie outside it, and so does the difference between the two XOR cores, which leaves -3.9 ps of threshold that keeps its sign through the swap at typical (design notes, Section 26).

## 2 Duty bench

The duty bench (`benches/duty.sh`, command bench `duty`) simulates the 5 GHz clock path of the lane (`spice/lane/clocks.sp`, which holds the ck5g receiver, the dcc, the select driver and the chain delay), the six tap muxes on the select net, the main tap's predriver and the duty detector (duty_replica on the select net, sense_filter, preamp, sense_shift and strongarm with a synchroniser flop on each output). The bench clock ck5g arrives through 50 Ω with 20 ps edges at the bench duty that signoff passes in `SIGNOFF_DUTY`. The main tap mux passes a static 1 on its even input and a static 0 on its odd input through 50 Ω, so its output toggles every UI. The other five muxes pass a 1 on both inputs and load the select net.

Every npn13G2 in the kit heats through one thermal pole of about 5 ns, and each pair's share of power follows the temperatures of the stages ahead of it. From an operating point taken with the clock at rest, one device of each pair starts some 23 K warmer than the other, and the UI difference then settles with a time constant of about 11 ns, moving by some 15 ps. Each measuring run therefore starts from settled device temperatures. A settling pass runs 0.8 ns with 5 ps steps, and the settled temperature of each device is its mean over the last two clock periods plus 5 ns times its slope there, which holds for a single pole whose power is periodic. Each pass starts from the temperatures of the pass before, the passes close in on the fixed point by a constant ratio (about 0.55 a pass), and the limit is taken from the last three. Fine runs (1 ps steps) start from those temperatures as initial conditions and measure two whole periods after 0.2 ns. A step of 5 ps moves the UI difference by 0.47 ps against a 1 ps step, so only fine runs are measured.

The steps of one run are listed below.

| step | deck | what it gives |
|---|---|---|
| settle at code 64 | clock deck, four passes from the operating point | device temperatures |
| codes 32, 64 and 96 | clock deck, 0.6 ns each, fine | residual curve, select net to mux output difference m, select levels, untrimmed figure at code 64 |
| replica | head deck, select net from the bench at ±10 ps, both chop states | replica gain and mean level in each chop state |
| comparator | comparator deck, filter input ramped from -50 mV to +50 mV over 16 sa_clk periods and back | level at the filter input where the decision changes |
| search | `trim_search` around the Verilated logic | first duty code |
| settle at the first code | clock deck, three passes from the code-64 temperatures | device temperatures |
| first code | clock deck, 0.8 ns, fine | settled residual at the first code |
| search again | `trim_search` on the curve moved onto that residual, thresholds moved by m at the first code | duty code and error code |
| settle at a new code | clock deck, two passes from the first code's temperatures, only when the code changed | device temperatures |
| trimmed | clock deck, 0.8 ns, fine, only when the code changed | trimmed figure |

The curve points are taken at the temperatures of code 64, and the settled residual at another code differs from them by up to some 3 ps. The settled residual at the first code therefore moves the curve, by a share that grows in proportion to the distance from code 64 (or by a constant within 8 codes of it), and the logic searches again on the moved curve. The figure is taken at the code of the second search. The difference m moves with the select's duty (in sample 1 of Section 6, 0.73 ps at code 64 and 1.63 ps at the first code with a 45 % bench duty), so the second search moves the thresholds by m measured at the first code.

The curve is extended from codes 32 and 96 to codes 0 and 127 in a straight line, because the logic's check decisions need a residual at the end codes. The detector reads the select net, while the row is taken at the mux output, so each threshold is moved onto the residual by m at code 64. The comparator's threshold enters both chop states alike and drops out of the mean of the two searches, so its coarse ramp does not limit the trimmed code.

The bench prints the figures below.

| figure | meaning |
|---|---|
| `ui_diff_ps` | magnitude of the even minus odd UI at the main tap mux output at the trimmed code |
| `ui_diff_untrimmed_ps` | the same at code 64 |
| `even_minus_odd_ps`, `even_minus_odd_untrimmed_ps` | the same with their signs |
| `duty_code`, `duty_error_code` | code and error code from the logic |
| `detector_offset_direct_ps`, `detector_offset_swapped_ps` | detector offsets in the residual's unit, `chop` = 0 and 1 |
| `select_to_mux_ps`, `select_to_mux_first_ps` | m, the mux output's UI difference less the select net's, at code 64 and at the first code |
| `replica_gain_mv_per_ps`, `comparator_threshold_mv` | replica gain with `chop` = 0 and the comparator's level at the filter input |
| `dcc_lsb_ps` | mean step of the curve from code 32 to 96 |
| `duty_code_first` | code of the first search |
| `settling_drift_ps_per_ns` | change of the UI difference from 0.2 to 0.5 ns and from 0.5 to 0.8 ns of the trimmed run, per ns |
| `cpu_s` | CPU time of all ngspice runs of the bench |

The same script with the argument `drift` is the command bench `dutydrift`, which runs at the cold corner alone. After the trim at 0 °C it settles the device temperatures again at the trimmed code with the junction at 110 °C, the slow corner's temperature, and measures the UI difference there (`ui_diff_drift_ps`, signed as `even_minus_odd_drift_ps`). The cold and slow corners share their process, passives and supplies, so only the temperature changes between the trim and the measurement. The project's own row `duty_drift` holds this figure to the 3 ps of the trimmed row at both bench duties.

## 3 Offset bench

The offset bench (`benches/offset.sh`, command bench `offset`) simulates the six predrivers, tx_driver with the long preset of `channel/preset_long.txt`, offset_dac, both tx_pad cells, the far-end load (50 Ω to vcc and 200 fF per side) and the offset detector (sense_filter on the pads, chopper, preamp, sense_shift and strongarm with its two flops). The driver carries its real current while it is trimmed. Tap k receives the 1100 pattern delayed by k UI through 50 Ω at CML levels with 20 ps edges. Every tap input starts at its middle level, so that each pair starts with both devices equally warm, as the balanced pattern keeps them.

The steps of one run are listed below.

| step | deck | what it gives |
|---|---|---|
| static curve | driver deck, operating points at codes 0, 32 and 63 with every tap input at 1 and at 0 | offset against code, pad common level |
| untrimmed | driver deck, 2.85 ns of 1100 with 5 ps steps, mean over the two periods after 2.05 ns | untrimmed figure, anchor of the curve |
| detector | comparator deck, four operating points and one ramp of the pads from -50 mV to +50 mV with `chop` = 0 | offset and gain ahead of the swap in both chop states, offset after the swap |
| search | `trim_search` around the Verilated logic | offset code and error code |
| trimmed | driver deck, 2.85 ns of 1100 at the code | trimmed figure |

The static curve is the mean of the outputs with all inputs at 1 and at 0. The pattern's mean differs from it by the difference of the rising and falling edges (1 ps of edge difference moves the mean by 1.25 mV at 1 Vppd), so the curve is moved onto the pattern's mean at code 32. Ahead of the swap the path is passive, and four operating points give its offset and gain in each chop state. After the swap the followers and comparator add one offset to both states, taken from the ramp. The trimmed code depends on the part ahead of the swap alone, so the ramp can be coarse.

The bench prints the figures below.

| figure | meaning |
|---|---|
| `offset_mv` | magnitude of the mean of v(txp) - v(txn) over two 1100 periods at the trimmed code |
| `offset_untrimmed_mv` | the same at code 32 |
| `offset_signed_mv`, `offset_untrimmed_signed_mv` | the same with their signs |
| `offset_code`, `offset_error_code` | code and error code from the logic |
| `detector_offset_direct_mv`, `detector_offset_swapped_mv` | detector offsets at the pads, `chop` = 0 and 1 |
| `offset_ahead_of_swap_mv`, `offset_after_swap_mv` | the two parts of the detector offset |
| `offset_lsb_mv` | mean step of the static curve from code 0 to 63 |
| `period_to_period_mv` | mean of the second measured period less the first |
| `cpu_s` | CPU time of all ngspice runs of the bench |

## 4 Tools

The tools below are built by `make cpp` and tested by `make unit` (`build/tests/trim_test`, 49 checks, 0.04 s of CPU).

| tool | function |
|---|---|
| `trim_search` | runs `glowtap_ctrl` from reset with `bias_ok` high and a StrongARM that resolves as `sa_clk` rises, one loop against the measured plant and the other loop and the chain delay loop against ideal ones, and prints the code, the error code, the loop's at-limit flag from STATUS, the clocks to ready and the decisions |
| `decision_threshold` | threshold, polarity and lag of a clocked comparator from an up and a down ramp of its input |
| `clockduty` | mean high minus mean low half-period of a differential waveform between its zero crossings |

The plant interpolates its curve in straight lines between measured codes and holds it flat beyond them. The tests check known codes for straight and bent curves, detector offsets outside the swap in both orders, a residual beyond the range in each loop and one smaller than the detector offset at the top code (each ready with its at-limit flag), a falling curve (detector error), thresholds with and without lag in both polarities, a decision that toggles near its threshold, and garbled or missing inputs.

## 5 Make targets

The targets below run the benches through `signoff sim` from a fresh clone. Each first builds the tools with `make cpp`.

| target | runs |
|---|---|
| `make duty` | duty bench at the typical corner without mismatch, bench duties 45 and 55 % |
| `make duty-drift` | drift point at the cold corner, bench duties 45 and 55 % |
| `make offset` | offset bench at the typical corner without mismatch |
| `make trim-unit` (part of `make unit`) | tests of the trim tools |

## 6 Results

Every figure below is from the schematics (transistors with junction areas and estimated wire loads) and names its run. The duty and offset figures come from `signoff sim` of their benches at the typical corner with the sample count given, and the drift figures from `signoff sim signoff/glowtap.toml dutydrift --corner cold`. All were run on this revision's cells.

The duty bench gave the figures below (`signoff sim -j 2 signoff/glowtap.toml duty --corner typical --samples 6`, and `make duty` for the nominal rows).

| run | bench duty | trimmed (ps) | untrimmed (ps) | code (first search) | m at code 64, at the first code (ps) |
|---|---|---|---|---|---|
| nominal | 45 % | 0.45 | 23.38 | 93 (93) | -0.63, 0.24 |
| nominal | 55 % | 0.40 | 23.43 | 35 (34) | 0.61, -0.27 |
| sample 1 | 45 % | 1.45 | 24.52 | 95 (95) | 0.73, 1.63 |
| sample 2 | 45 % | 0.39 | 31.75 | 101 (103) | -1.24, -0.03 |
| sample 3 | 45 % | 0.43 | 26.36 | 96 (97) | -0.31, 0.59 |
| sample 4 | 45 % | 0.03 | 24.49 | 93 (93) | -0.92, 0.03 |
| sample 5 | 45 % | 2.64 | 32.05 | 99 (100) | -3.17, -2.00 |
| sample 6 | 45 % | 3.51 | 26.11 | 92 (93) | -3.52, -2.66 |
| sample 1 | 55 % | 1.39 | 22.28 | 39 (38) | 1.90, 1.20 |
| sample 2 | 55 % | 0.62 | 15.40 | 45 (45) | -0.01, -0.59 |
| sample 3 | 55 % | 0.41 | 20.46 | 38 (37) | 0.83, 0.11 |
| sample 4 | 55 % | 0.66 | 23.10 | 36 (35) | 0.42, -0.54 |
| sample 5 | 55 % | 3.11 | 14.88 | 43 (43) | -1.85, -2.57 |
| sample 6 | 55 % | 4.49 | 21.26 | 32 (32) | -2.19, -3.27 |

Three of the twelve runs miss the 3 ps of the specification (3.51, 3.11 and 4.49 ps). In each, m at the first code is -2.6 to -3.3 ps. The loop nulls the select net that the replica reads, so m, which lies outside the swap in the tap mux's select followers, select pair and loads, stays in the figure, together with the part of the replica's pair mismatch that the swap between its two pairs does not cancel.

The drift point gave the figures below (nominal, cold corner).

| bench duty | trimmed at 0 °C (ps) | same code at 110 °C (ps) | code |
|---|---|---|---|
| 45 % | 0.27 | 0.24 | 89 |
| 55 % | 0.72 | 0.82 | 38 |

The offset bench gave the figures below (`signoff sim signoff/glowtap.toml offset --corner typical --samples 8`, and `make offset` for the nominal row). The offset after the swap is quantised by the 6.25 mV step of the coarse ramp.

| run | trimmed (mV) | untrimmed (mV) | code | error code | offset ahead of, after the swap (mV) |
|---|---|---|---|---|---|
| nominal | 0.04 | 0.04 | 32 | 0 | 0.000, -1.2 |
| sample 1 | 0.51 | 2.29 | 35 | 0 | 0.021, -1.2 |
| sample 2 | 3.53 | 3.53 | 32 | 5 | -0.006, -19.8 |
| sample 3 | 0.50 | 0.32 | 31 | 0 | -0.001, -1.2 |
| sample 4 | 0.39 | 10.01 | 14 | 0 | -0.013, -1.2 |
| sample 5 | 0.09 | 6.43 | 43 | 0 | -0.018, -1.2 |
| sample 6 | 0.05 | 2.03 | 28 | 0 | -0.005, -1.2 |
| sample 7 | 0.12 | 0.12 | 32 | 5 | 0.020, 23.6 |
| sample 8 | 0.08 | 4.15 | 39 | 0 | 0.012, 5.0 |

Every sample meets 4 mV, but in samples 2 and 7 the loop did not trim. There the offset after the swap (the followers' level shift and the comparator) is -19.8 and +23.6 mV, which together with the driver's own offset lies beyond the offset DAC's range of about ±18 mV at code 0 or 63, so the decision does not reverse with `chop` at that end. The logic then stops with the offset detector error (error 5) and keeps code 32, and the figure is the untrimmed offset, which happened to be small in those two samples. On the chip such a sample would then have ended its bring-up with error 5. These runs were made with the earlier check, which asked for a reversal at both end codes. Read with a range of about ±18 mV, sample 2 leaves some 22 mV at code 63, more than its 19.8 mV, so under the present check its decision reverses there, the swapped search ends at code 0, and the loop ends with its at-limit flag set and the bring-up goes on. Sample 7's 23.6 mV exceeds the residual at both end codes, so it still gives error 5. The offset bench has not been run again under the present check. The offset ahead of the swap stayed within ±0.03 mV in all eight samples.

## 7 Simulation cost

The CPU time of each run is printed by the bench as `cpu_s`, the user and system time of all its ngspice runs, model loading included. The figures below were read from the runs of Section 6 on the shared machine, so they include its load.

| bench | CPU s a run | runs in CI | CPU minutes in CI | plan |
|---|---|---|---|---|
| duty | 101 to 171 | 12 (6 samples, 2 duties) | 28.3 (sum of the twelve runs above) | 15 |
| dutydrift | 158 to 168 | 2 (cold, 2 duties) | about 5 | none |
| offset | 87 to 128 | 8 | about 14 | 15 |

The duty bench exceeds its plan because each measuring run must start from settled device temperatures, which costs some 60 CPU s of settling passes a run, and because the second search needs its own settling and fine run when the code changes. The trim tools and their tests take under a second.

## 8 Open items

The items below are not met or not done on this revision.

| item | state |
|---|---|
| offset loop range | in 2 of 8 samples the offset after the swap (-19.8 and +23.6 mV) puts the detector beyond the offset DAC's range, the loop stopped with error 5 under the earlier check at both end codes and the figure is the untrimmed offset; under the check at one end code sample 2 would end at limit and sample 7 still in error 5, which the bench has not been run to show |
| duty after trim | 3 of 12 runs miss 3 ps (worst 4.49 ps, sample 6 at 55 %) because of m, the tap mux's own difference from the select net, outside the swap |
| duty bench cost | 28.3 CPU minutes in CI against the plan's 15 |
| curve end codes | codes 0 and 127 are extended in a straight line from codes 32 and 96, not simulated |
| comparator threshold | found on a coarse ramp (6.25 mV steps), which serves because it drops out of the trimmed code |
