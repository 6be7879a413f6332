# glowtap link model

## 1 Design

The link model runs the control logic, Verilated from `rtl/`, clock by clock around an analog plant whose parameters come from block runs at one corner. It takes the slice from reset to ready through the three trim loops, then sends PRBS7 from the logic's own serialiser and builds the far-end waveform bit by bit from each tap's step response. Every figure that it prints is a model figure.

The logic sees the plant through its own ports. Half a clk312 period (1.6 ns) is one model step. clk and clk312 rise together on every clk edge, and clk312 rises once more halfway between. Each d32 word that leaves the logic on a clk312 edge is 32 line bits, bit 0 first.

## 2 Block runs

The model bench (`benches/model.sh`) makes the runs below at the corner that signoff gives it and writes their results into one folder, which the model reads with `--blocks`.

| file | run | content |
|---|---|---|
| `step_run.txt` | predrivers, tx_driver, offset_dac, tx_pad, channel, far-end load, transient | far end and pad while each tap steps from data 1 to 0, one tap every 0.5 ns |
| `step_times.txt` | written by the bench | spacing, step times and the magnitude of each tap in the run |
| `channel_step.txt` | channel behind 55 Ω and 200 fF per side, linear transient to 14 ns | far end and pad for a current step, the shape of each tap's tail |
| `pad_levels.txt` | DC sweep of the same circuit as `step_run.txt` | differential pad level at data 0 and offset codes 0, 31, 32 and 63 |
| `dcc_curve.txt` | dcc with its unit bench's clock and load, nine transients | even minus odd UI at codes 0, 16 to 112 and 127 |
| `sense.txt` | the duty and offset sense path benches (`duty_sense_tb.sp`, `ofs_sense_tb.sp`) | gain and threshold of each path in both swap states |
| `taps.txt` | copied from `channel/taps.txt` | tap names, full scales and delays |

The tap run carries the long preset with post2 at 1 (742 of the 744 that the 24 mA rule allows), so the driver carries its real current. Each tap is taken from the run for one spacing past its arrival at the far end, with the taps that stepped before it subtracted. Its tail beyond that point is the channel run's shape, scaled to the tap and aligned at its half-way crossing. The long channel's step is still about 8 % under its DC level at 14 ns (skin effect; channel run against the DC far-end to pad ratio of the tap run, typical corner), so a run of equal bits longer than about 140 UI is not modelled. PRBS7 has none.

## 3 Far-end waveform

Tap k carries bit m in line slot m + d(k), with d = -1 for the pre-cursor and 1 to 4 for the post-cursors. Its weight is its sign times its magnitude from the logic, over its magnitude in the tap run. On a level of +1 or -1 each bit adds half of the tap's step at the start of its slot less half of the step at the end of the slot. An even slot lasts one UI plus half the even/odd difference, and an odd slot one UI less half of it. The far end is the sum over taps and bits, sampled 16 times a UI, plus the trimmed pad offset times the far-end to pad ratio of the DC solution.

The eye is measured with `cpp/measure` (`measure_eye` at the main cursor's peak, then a bit check at the eye centre). The error rate is an estimate: each bit at the eye centre contributes Q(margin / σ), with σ² = noise² + (slope × jitter)², and the mean over all bits is printed as its base-10 logarithm.

## 4 Trim plants and detectors

The duty plant's even/odd difference is the bench clock's own difference plus the dcc curve at the loop's code. The offset plant's pad offset is the untrimmed offset, half the sum of the pad levels at data 0 and data 1 at code 32, plus the offset curve at the loop's code. The logic needs a residual that rises with the code. Both curves rise at the typical corner, and a curve that falls is read with its sign turned, which in the lane corresponds to the detector's input pairs crossed.

The chain delay plant gives the delay of the tap mux input change after the select edge from a curve against the chain delay code, plus a shift of its own, and its residual is that delay less 50 ps. Its detector is a sense path of its own with the chain detector's gain and an offset behind the swap, and it decides at the duty StrongARM while `sense_sel` is 1. The model bench takes the curve from the chain delay's block bench at the same corner (every fourth code and the top one) and the detector's gain and thresholds in both swap states from the chain sense path bench, as it does for the duty corrector and the other two sense paths. The lane does not yet use the chain delay code, so the code the model finds reaches no transistor run.

Each sense path bench gives a gain and a threshold (the residual at which the StrongARM flips) in both swap states. The part of the threshold that keeps its sign through the swap is an offset ahead of the swap, which the loop cannot cancel, and the rest is an offset behind it, which the mean of the two searches cancels. In the model each path subtracts its input offset, swaps the residual's sign when chop is 1, filters it with three equal poles, adds its offset behind the swap and decides at the StrongARM with Gaussian noise. The offset path also sees the mean level of the last 64 line bits at the pads, so a wrong pattern in the offset loop shows. Each bit reaches the pads 3.6 ns after its `d32` word, one UI after the bit before it, which is the lane's pipeline through the serialiser, the tree, the chain and the driver. The StrongARM resolves in the half period after sa_clk rises, holds its decision in the SR latch and shows cmp_vld while sa_clk stays high. Neither path answers while its bit of sense_en is low (bit 0 for the duty path, bit 1 for the offset path). bias_ok rises 1 µs after power-up.

## 5 Figures

The model prints the figures below, one `name = number` a line.

| figure | meaning |
|---|---|
| `dcc_range_ps` | smaller side of the dcc curve from code 64 |
| `bringup_us` | rst_n released to ready |
| `dcc_code`, `ofs_code`, `error_code` | what the logic holds at the end of bring-up |
| `bits`, `bit_errors` | PRBS7 bits checked at the eye centre, and decisions that differ |
| `eye_height_mv`, `eye_width_ui` | far-end eye of the PRBS7 run |
| `ber_estimate_log10` | base-10 logarithm of the error-rate estimate |
| `noise_mv_rms`, `jitter_ps_rms` | the noise and jitter that the estimate assumes |
| `even_minus_odd_ps`, `pad_offset_untrimmed_mv`, `pad_offset_mv` | plant residuals at the trimmed codes |
| `bathtub_left_ps`, `bathtub_right_ps`, `bathtub_width_ui` | sampling phases either side of the eye centre where the error-rate estimate rises through 1e-12, and the width between them |

The bench also writes `model_codes.txt` (dcc_code, ofs_code) and `model_eye.txt` (eye height) in its run folder for the lane bench. `bathtub.txt` (`--bathtub`) holds the error-rate estimate at 101 sampling phases across one UI about the eye centre, with the same noise and jitter, and `trim_trace.txt` (`--trace`) holds every decision of both loops during bring-up (time from the release of rst_n, loop, chop, code, decision, and the plant's even/odd difference or pad offset at that code). The datasheet plots both.

## 6 Assumptions

The values below are stated by the model rather than measured by a block run. The noise and jitter are options of the model (`--noise-mv`, `--jitter-ps`).

| value | setting | reason |
|---|---|---|
| far-end noise | 1.0 mV rms | slicer noise of the bench receiver |
| sampling jitter | 0.5 ps rms | random jitter of the bench sampling clock |
| StrongARM input noise | 0.3 mV rms | seeded by `--seed` |
| sense filter poles | three of 1.2 ns | the architecture's filter, settled within the loop's three clocks |
| bias settling | 1 µs | the bring-up sequence's own bias wait |
| `d32` to the pads | 3.6 ns | read from the typical lane run (design notes, Section 19) and used at every corner |

A short PRBS7 run proves no low error rate, and the figure is an estimate for the stated noise and jitter alone.

## 7 Logic bench

The logic bench (`benches/logic.sh`) runs the Verilated logic around a typical-corner plant typed into `tests/cases/logic/` and checks each case below against its own expected end. It prints `failures` (failed checks), then runs the Icarus reset test from `tests/logic/` and prints its `reset_unknowns`. The sense gains of that plant are the sense path benches' figures at the typical corner. The plant carries the pipeline delay from `d32` to the pads of Section 6. The 3-sigma detector offset of the cases (50.7 mV at the StrongARM input) is built up in the case file from the preamplifier's mismatch samples, the architecture's budget for two sense followers and the StrongARM's own offset. Every case also checks the three at-limit flags of STATUS against the flag that it expects. The chain delay curve and the chain detector's gain of that plant are placeholders until the chain delay's block runs exist.

| case | expected end |
|---|---|
| normal bring-up at each preset, PRBS7 recurrence on the line | ready, every trim within one LSB plus three sigma of comparator noise |
| offset 30 mV, beyond the offset DAC's 19 mV (typical DC sweep of the model bench) | ready with the offset at-limit flag, offset code 0, duty trimmed |
| duty decision stuck at 1 | duty detector (2), duty code restored |
| duty or offset swap with no effect | detector (2 or 5), code restored |
| bias_ok never, cmp_vld never in the duty loop, cmp_vld never in the offset loop | time-outs 1, 4 and 7 |
| rerun from ready | ready again with the same codes |
| preset breaking the 24 mA rule | refused, previous preset kept, preset_error set, still ready |
| preset change while ready, from a mission word of 0, all zeros or all ones, with 4 mV and -15 mV of pad offset and 3-sigma detector offsets | offset loop rerun with 1100 on the line, its first decision at least 25 ns after the traffic has left the pads, ready again, duty and chain delay codes kept, offset trimmed |
| bench duty error of +30 and -30 ps with a 3-sigma detector offset of either sign | ready, duty trimmed |
| 4 mV of pad offset with a 3-sigma offset detector offset of either sign | ready, offset trimmed |
| -15 mV of pad offset and -47 ps of bench duty error, each with a 3-sigma detector offset of either sign | ready, trimmed, with that loop's at-limit flag |
| -51 ps of bench duty error, beyond the corrector's reach | ready at duty code 127 with the duty at-limit flag, offset trimmed |
| tap mux input change shifted by +12 and -12 ps, each with a 3-sigma chain detector offset of its own sign | ready, the change within one code plus three sigma of comparator noise of mid-way |
| chain delay decision stuck at 1 | chain delay detector (8), chain delay code restored, duty trimmed, offset loop not run |
| cmp_vld never in the chain delay loop | chain delay time-out (10), the same codes |
| change shifted by +35 and -35 ps, beyond code 0 and the top code | ready at that end code with the chain delay at-limit flag, offset trimmed |

## 8 Cost

The CPU times below were printed by the benches themselves in `signoff sim` runs on a shared machine (load average 7 to 11), one bench at a time, with the sense path benches at their latest revision. The fast and cold corners were not run.

| bench and corner | run | tap steps and DC sweep | duty sense path | offset sense path | dcc curve | channel step | whole bench |
|---|---|---|---|---|---|---|---|
| model, typical | `make model CHANNEL=long SEED=3` | 70.4 | 95.1 | 24.1 | 21.0 | 4.2 | 215.3 |
| model, slow | `signoff sim signoff/glowtap.toml model --corner slow` | 96.1 | 128.8 | 31.1 | 19.3 | 4.1 | 280.0 |
| logic | `signoff sim signoff/glowtap.toml logic --out build/scratch/logic -j 1` | | | | | | 0.5 |

The model bench is therefore over its budget of 3 CPU minutes a corner. The two sense path benches alone take 160 CPU s at the slow corner, and each operating point of the driver costs about 12 CPU s of gmin stepping.
