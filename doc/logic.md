# glowtap control logic

## 1 Design

The control logic `glowtap_ctrl` is synthesisable SystemVerilog in `rtl/`. It runs on the 156.25 MHz word clock `clk`, except for the output register of the 64:32 serialiser, which runs on the 312.5 MHz clock `clk312`. The two clocks are related, and `clk312` rises with every rising edge of `clk` and once halfway between. The logic holds the APB register file, two double-buffered tap presets, the bring-up sequencer with its time-outs, the line pattern source (mission word, PRBS7, 1100 and 1010), the duty, chain delay and offset trim loops and the serialiser.

The blocks are listed below, one module a file.

| module | function |
|---|---|
| `glowtap_ctrl` | top level, resets, input synchronisers |
| `apb_regs` | APB decode, CTRL, STATUS, DCC_CODE, OFS_CODE, CHAIN_CODE, preset access |
| `preset_bank` | shadow and active presets, 24 mA rule, tap register |
| `bringup_sequencer` | states, time-outs, error codes, sense enables |
| `trim_loop` | check decisions and two interleaved binary searches, one instance a loop |
| `pattern_source` | PRBS7 generator and the line word register |
| `serialiser` | 64:32 serialiser into `clk312` |
| `sync2` | two-flop synchroniser of one asynchronous input |
| `reset_sync` | asynchronous assertion and synchronous release of reset, one a clock |

`rst_n` is asserted asynchronously and released through `reset_sync` in each clock domain. `duty_cmp`, `ofs_cmp`, `cmp_vld` and `bias_ok` each pass their own `sync2` on `clk` before any logic reads them. Every output is driven by a register, apart from `prdata` and `pslverr`, which follow the APB address in the access phase, the constant `pready`, and `chop` and `sa_clk`, each the OR of one register per loop, of which only one is ever active.

## 2 Ports

The ports of `glowtap_ctrl` are listed below. Synchronous signals belong to `clk` unless the table says otherwise.

| port | direction | width | function |
|---|---|---|---|
| `clk` | in | 1 | 156.25 MHz word clock |
| `clk312` | in | 1 | 312.5 MHz serialiser clock, related to `clk` |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `psel`, `penable`, `pwrite` | in | 1 each | APB control |
| `paddr` | in | 8 | APB byte address |
| `pwdata` | in | 32 | APB write data |
| `prdata` | out | 32 | APB read data, 0 outside a read |
| `pready` | out | 1 | always 1 |
| `pslverr` | out | 1 | 1 in the access phase of an unmapped address |
| `word` | in | 64 | mission word, bit 0 first on the line |
| `d32` | out | 32 | serialiser output on `clk312`, `word[31:0]` then `word[63:32]` |
| `tap_sign` | out | 6 | 1 inverts tap k (0 pre, 1 main, 2 to 5 post1 to post4) |
| `tap_mag` | out | 30 | magnitude of tap k in bits 5k+4 to 5k, 0 in reset |
| `dcc_code` | out | 7 | duty code, offset binary, 64 is no correction |
| `chain_code` | out | 5 | chain delay code, binary, the delay rises with the code |
| `ofs_code` | out | 6 | offset code, offset binary, 32 is no correction |
| `sense_en` | out | 2 | bit 0 powers the duty sense path, bit 1 the offset sense path |
| `sense_sel` | out | 1 | input of the duty sense path, 0 duty replica, 1 chain detector |
| `chop` | out | 1 | input swap of the detector in use |
| `sa_clk` | out | 1 | StrongARM clock, evaluates while high |
| `duty_cmp`, `ofs_cmp` | in | 1 each | SR-latch decisions of the duty and offset sense paths, asynchronous |
| `cmp_vld` | in | 1 | StrongARM of the powered sense path has resolved since `sa_clk` rose, asynchronous |
| `bias_ok` | in | 1 | bias reference settled, asynchronous |
| `ready` | out | 1 | trims done and preset loaded |
| `error_code` | out | 4 | error of Section 7 |

## 3 Registers

The registers are 32 bits wide at the byte addresses below. Unused bits read 0 and writes to them are ignored. An access to any other address, or to an address that is not a multiple of 4, asserts `pslverr`.

| address | name | access | content |
|---|---|---|---|
| 0x00 | CTRL | rw | control bits below |
| 0x04 | STATUS | ro | status bits below |
| 0x08 | DCC_CODE | rw | [6:0] reads the duty code on `dcc_code`, a write sets the code used while bypassed (reset 64) |
| 0x0C | OFS_CODE | rw | [5:0] reads the offset code on `ofs_code`, a write sets the code used while bypassed (reset 32) |
| 0x10 + 4k | PRESET0_TAPk | rw | [5] sign, [4:0] magnitude of tap k of preset 0 (short channel), k = 0 to 5 |
| 0x30 + 4k | PRESET1_TAPk | rw | the same for preset 1 (long channel) |
| 0x48 | CHAIN_CODE | rw | [4:0] reads the chain delay code on `chain_code`, a write sets the code used while bypassed (reset 16) |

The CTRL bits are listed below. Bits 0, 5 and 6 act on a write of 1 and read 0.

| bit | name | reset | function |
|---|---|---|---|
| 0 | start | 0 | reruns the whole bring-up from BIAS |
| 1 | preset_sel | 1 | preset on the taps, 0 short, 1 long |
| 3:2 | pattern | 0 | line pattern in READY: 0 word, 1 PRBS7, 2 1100, 3 1010 |
| 4 | loop_bypass | 0 | codes from DCC_CODE, CHAIN_CODE and OFS_CODE, loops skipped |
| 5 | commit | 0 | checks both shadow presets and loads the legal ones |
| 6 | clear_error | 0 | clears preset_error and error_code |

The STATUS bits are listed below.

| bit | name | content |
|---|---|---|
| 3:0 | state | sequencer state of Section 5 |
| 4 | ready | as the `ready` port |
| 11:8 | error_code | as the `error_code` port |
| 12 | preset_error | a commit refused a preset, held until clear_error |
| 13 | duty_at_limit | a search of the last duty loop ended at an end code |
| 14 | chain_at_limit | a search of the last chain delay loop ended at an end code |
| 15 | ofs_at_limit | a search of the last offset loop ended at an end code |

Bits 15:13 hold one at-limit flag for each of the three loops, in the order in which they run. A flag reports that a search of its loop reached an end code, and it stops nothing.

When the same CTRL write sets clear_error and commit, the error is cleared first, so a refusal by that commit stays flagged. An error raised by the sequencer in the same clock as clear_error also stays.

## 4 Presets

Each preset holds a sign and a 5-bit magnitude for each of the six taps. Writes go to a shadow copy, and reads return the shadow. A commit loads each shadow preset into its active copy only when it meets the 24 mA rule below, in which the magnitudes are codes and the factors are the tap full scales in mA.

20·|c0| + 6·|c-1| + 12·|c1| + 6·(|c2| + |c3| + |c4|) ≤ 744

A preset that breaks the rule is refused, its active copy keeps the previous preset, and preset_error is set. Every factor is even, so no preset sums to 745, and 746 is the smallest sum that is refused. The reset values of both copies are listed below as sign and magnitude.

| preset | pre | main | post1 | post2 | post3 | post4 | sum |
|---|---|---|---|---|---|---|---|
| 0, short channel | 1, 2 | 0, 31 | 1, 6 | 1, 2 | 1, 1 | 1, 1 | 728 |
| 1, long channel | 1, 11 | 0, 23 | 1, 16 | 0, 0 | 1, 1 | 1, 2 | 736 |

`tap_sign` and `tap_mag` are one register, which reset clears so that every tail is off. From the LOAD state on it follows the active copy of the preset that preset_sel selects, and every tap bit changes on the same clock edge.

## 5 Bring-up sequence

The sequence starts by itself when reset is released and again on every write of CTRL.start. The states are listed below in the order in which they run, with the outputs that they drive. CHAIN has code 7 so that the codes of the earlier states stay as they were. `sense_en` is given as its two bits, bit 1 first. Times are in `clk` periods of 6.4 ns.

| code | state | action | `sense_en`, `sense_sel` | line pattern |
|---|---|---|---|---|
| 0 | RESET | one clock after reset | 00, 0 | 1100 |
| 1 | BIAS | waits 157 clocks (1 µs), then for `bias_ok`, with error 1 if it is not seen within 625 clocks (4 µs) | 00, 0 | 1100 |
| 2 | LOAD | the selected preset reaches the taps at the end of this clock | 00, 0 | 1100 |
| 3 | DUTY | duty loop, time-out 313 clocks (2 µs) from its start | 01, 0 | 1100 |
| 7 | CHAIN | chain delay loop, time-out 313 clocks from its start | 01, 1 | 1100 |
| 4 | OFFSET | offset loop, time-out 313 clocks from its start, which a rerun from READY delays by 5 clocks | 10, 0 | 1100 |
| 5 | READY | `ready` = 1 | 00, 0 | CTRL.pattern |
| 6 | ERROR | holds until CTRL.start | 00, 0 | 1100 |

The chain delay loop runs after the duty loop because its detector compares the chain's toggle with the select net, whose duty must be trimmed first.

With loop_bypass set, LOAD goes straight to READY, and `dcc_code`, `chain_code` and `ofs_code` take the DCC_CODE, CHAIN_CODE and OFS_CODE values whenever their loop is idle. After loop_bypass is cleared the codes stay as they are until the next loop runs. While one loop runs, the codes of the other two hold their values.

A preset change in READY, either a change of preset_sel or a commit that changes the active copy of the selected preset, loads every tap bit in one clock, clears `ready`, reruns the offset loop with the 1100 pattern and sets `ready` again. The duty and chain delay codes are kept. The line turns to 1100 at `d32` 1.5 clocks after the change, and the typical lane needs 3.6 ns more to bring the last bit of the earlier traffic out at the pads. The sense filter holds the traffic's level until then. The rerun therefore starts the offset loop 5 clocks after the change, so its first check decision comes 8 clocks (51.2 ns) after the change and 38 ns after the traffic has left the pads, against the 25 ns that the filter needs to settle. A preset change during that wait starts the wait again. A preset change during the offset loop restarts that loop at once, also in the clock in which the loop ends, because the line already carries 1100. With loop_bypass set, a preset change in READY only loads the taps and `ready` stays high.

CTRL.start from any state goes to BIAS and clears error_code and every at-limit bit. The taps keep the loaded preset, a loop that is running is stopped and its code goes back to the value it held before the loop, and every trimmed code is kept as the start value of the next run. On an ideal detector that resolves at once, `ready` rises 455 clocks (2.91 µs) after the release of `rst_n`, against 369 clocks before the chain delay loop was added (Icarus unit checks of Section 9). The logic bench gives the same 2.912 µs on its typical plant (`signoff sim -j 1 signoff/glowtap.toml logic`).

## 6 Trim loops

The duty loop (7-bit code), the chain delay loop (5-bit code) and the offset loop (6-bit code) are three instances of one design. Each loop takes four check decisions and then runs two binary searches interleaved step by step, search A with `chop` = 0 and search B with `chop` = 1. The duty loop thus takes 18 steps, the chain delay loop 14 and the offset loop 16.

The width of the chain delay code is the parameter `CHAIN_WIDTH` of `glowtap_ctrl`, 5 bits. The chain delay must cover the spread of the tap mux input change over the locked and crossed corners with margin, at least 25 ps, in steps of at most 2 ps. Five bits at 1.5 to 2 ps a code span 46 to 62 ps. Four bits would need the whole 2 ps a step at every corner to reach 30 ps, with no room for the step's own spread. The chain delay loop reads the chain detector through the duty sense path (`sense_sel` = 1) and takes its decision from `duty_cmp`, as the duty loop does. Its residual is the delay of the tap mux input change after the select edge less 50 ps, which rises with the code. The detector's duty is that delay over 100 ps, so its filtered level is zero when the change lies mid-way between the select edges.

Every step has the timing below, counted from the clock edge that sets the step's code and `chop`.

| clock edge | action |
|---|---|
| 0 | code and `chop` set |
| 3 | `sa_clk` rises after three clocks of filter settling |
| 4 | `sa_clk` falls, and the first synchroniser flop samples `cmp_vld` and the decision |
| 6 or later | the first edge at which the synchronised `cmp_vld` is high takes the synchronised decision and sets the next step |

A step therefore takes 6 clocks (38.4 ns) when `cmp_vld` is high at edge 4. `cmp_vld` must still be high at the edge that ends the high clock of `sa_clk`, because it can fall as soon as the StrongARM precharges. A `cmp_vld` sample taken before `sa_clk` rose is never used, so a `cmp_vld` that stays high from the previous step cannot pass a stale decision.

The residual r(code) of a loop rises with its code. With `chop` = 0 the detector decides 1 when r plus its offset is above zero, and with `chop` = 1 it decides 1 when the offset minus r is above zero. Search A keeps a trial bit on a decision of 0 and search B on a decision of 1. Each is an MSB-first binary search over the whole code range, and the final code is the mean of the two results, with a half rounded up.

The check decisions are taken at code 0 with `chop` = 0 and 1, then at the top code with `chop` = 0 and 1. A working detector well inside its range gives 0, 1, 1, 0. The detector passes when its decision reverses with `chop` at one end code at least. Where the residual at an end code is smaller than the detector's own offset, the decision does not reverse there although the residual lies inside the range, so a reversal at both end codes is not required. A stuck detector or one deaf to `chop` never reverses and stops the loop with its detector error. When the decision reverses at both end codes and shows the residual above zero at code 0 and below zero at the top code, the residual falls with the code, and that is a detector error too. A residual beyond the range reverses at the other end code, and the searches end at the end code beyond which it lies.

A loop is at limit when either search ends at code 0 or at the top code. The loop then sets its at-limit flag in STATUS, keeps the mean code on its output, and the sequence goes on. This happens both for a residual beyond the range and for a residual inside the range whose zero lies closer to an end code than the detector offset, in which case the mean code is still trimmed. Only a detector error or a time-out stops the sequence, and either puts back the code that the loop held before it started. A failed chain delay loop therefore keeps the trimmed duty code, a failed offset loop keeps the trimmed duty and chain delay codes, and a detector error or time-out in a rerun keeps the codes of the run before.

## 7 Error codes

The error codes are listed below. Each stops the sequence in ERROR until CTRL.start. CTRL.clear_error sets the code to 0 but leaves the state in ERROR.

| code | error | raised when |
|---|---|---|
| 0 | none | |
| 1 | bias time-out | `bias_ok` not seen within 625 clocks of BIAS |
| 2 | duty detector | duty check decisions fail (Section 6) |
| 4 | duty time-out | duty loop not done within 313 clocks |
| 5 | offset detector | offset check decisions fail |
| 7 | offset time-out | offset loop not done within 313 clocks |
| 8 | chain delay detector | chain delay check decisions fail |
| 10 | chain delay time-out | chain delay loop not done within 313 clocks |

Codes 3, 6 and 9 are not raised. A loop at limit sets its STATUS flag instead (Section 3).

## 8 Line word and serialiser

The line word register takes the mission word, the PRBS7 word or a fixed pattern on every `clk` edge. Bit 0 of the line word is sent first, so 1100 is 0x3333_3333_3333_3333 and 1010 is 0x5555_5555_5555_5555. PRBS7 follows x^7 + x^6 + 1 and produces 64 bits a clock in line order. Each new bit is state bit 6 XOR state bit 5, shifted in at bit 0, from the state 1111111 at reset. The generator runs from reset, so the phase of the stream is not fixed when READY is reached.

The serialiser sends `word[31:0]` on the `clk312` edge halfway through the `clk` period that follows the capture of the word, and `word[63:32]` on the next edge, which coincides with the next `clk` edge. Lane j of `d32` thus carries bit j of each half word. A toggle register on `clk` marks every new word, and the `clk312` side compares it with its own copy from the previous edge to tell the two halves apart, so the halves align by themselves after reset.

The `clk` to `clk312` paths have no synchroniser. They are timed as synchronous paths, at half a `clk` period for the low half and as a same-edge hold check at the coinciding edge for the high half. The timing constraints must define both clocks with rising edges at time zero and must not declare them asynchronous.

## 9 Verification

The make targets below run from a fresh clone. Each fails when its tool is missing, when a tool fails or when its result line is absent.

| target | runs | result on this revision | CPU time |
|---|---|---|---|
| `make rtl-lint` | Verilator `--lint-only -Wall`, then Yosys `read_slang`, `hierarchy -check`, `proc`, `check -assert`, a latch search, `synth` and `check -assert` | no warning, no latch, 2956 generic cells | 5.7 s |
| `make reset` | `tests/logic/run_icarus.sh reset`, the Icarus reset test | `reset_unknowns = 0` | 0.7 s |
| `make logic-unit` | `tests/logic/run_icarus.sh unit`, directed Icarus checks | 51 passed, 0 failed | 3.2 s |
| `make flow` | `flow/run_flow.sh`, the stock ORFS flow, timing at the slow and fast corners, power at typical and the kit's DRC deck (Section 10) | setup 0.217 ns and hold 0.065 ns of slack, 0 violations, 0 DRC markers in the fresh-clone `.ci/run` of ea6f7e8 (Section 10.2) | 15.0 min |

The reset test holds `rst_n` low for 16 `clk` periods with both clocks running and with `word`, the detector inputs, `bias_ok`, `paddr` and `pwdata` unknown, releases it, and runs 200 more `clk` periods with those inputs still unknown. It samples every output bit 100 ps after `rst_n` falls, before any clock edge, and then on every falling `clk312` edge, and prints the number of output bits that were ever unknown or floating.

The directed checks run the whole device with ideal detectors whose residual is the code minus a target in LSB. They cover the bring-up with detector offsets of 5.2, 2.3 and -4.5 LSB in the duty, chain delay and offset loops (codes equal to the ideal two-search mean, 18, 14 and 16 decisions, 6 clocks a step, the held codes of the idle loops, 1100 during the offset loop, ready within 480 clocks), the serialiser order, PRBS7 in line order with its period of 127, the 24 mA rule at 744 and 746, a preset switch in READY (its first decision 8 clocks after the switch, the duty and chain delay codes kept) and in the clock that ends the offset loop, CHAIN_CODE (the trimmed code on read, a write without bypass that moves nothing, the low 5 bits of a write on `chain_code` under bypass, a write while bypassed that moves `chain_code` at once), bypass of all three loops, a stuck duty decision and a stuck chain delay decision (errors 2 and 8, every other code kept), a detector deaf to `chop`, a chain delay loop without `cmp_vld` (error 10), an offset zero 2 LSB inside the top code with a 4.5 LSB detector offset, an offset beyond the range by less and by more than the detector offset, a duty target beyond the top code, a chain delay target beyond the top code and below code 0 (each of these six ends ready with its loop's at-limit flag alone and the later loops run), a missing `cmp_vld`, a late `cmp_vld` held high between strobes, a missing `bias_ok` and an unmapped address. The self-checking bench that closes the loops around the link model is a separate bench.

## 10 Physical implementation

The logic is taken to a routed GDS by the stock OpenROAD flow of the kit (ORFS, platform ihp-sg13g2) with `make flow`, which runs `flow/run_flow.sh` with the design settings in `flow/config.mk` and the constraints in `flow/glowtap_ctrl.sdc`. Yosys reads the SystemVerilog through its built-in slang frontend (`SYNTH_HDL_FRONTEND = slang`). The flow's `make lvs` fails as installed and is not run, so the routed layout has no LVS of its own.

The flow settings that differ from the platform's defaults are listed below.

| setting | value | reason |
|---|---|---|
| `CORNERS` | slow, fast | repair at sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C together |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 0.05 ns each | margin over the flow's own timing |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 60 %, 0.70 | a core of 83,288 um², with shorter wires than at 40 % |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | Liberty's fanout limit of 8 holds on the clock tree too |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | the SDC is read again once the tree exists, then timing is repaired |
| `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` | 1 | no two cells abut, which cuts the time of pin access to a third |
| `MAKE_TRACKS` | `flow/make_tracks.tcl` | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | layer adjustment 0.3 on Metal2 to Metal5 |
| `DETAILED_ROUTE_ARGS` | `-no_pin_access` added | the detailed router reads global routing's access points |
| `FILL_CELLS` | sg13g2_fill_1, 2, 4 and 8 | decap cells break M1.b beside the cells |

### 10.1 Constraints

`clk` is defined at 6.4 ns and `clk312` at 3.2 ns on their ports, both rising at time zero and not in clock groups. The line word into the serialiser is therefore timed at half a `clk` period for setup and at the coinciding edge for hold, as Section 8 requires. Every clock carries 0.1 ns of setup and 0.05 ns of hold uncertainty, and every cell and net a derate of 0.95 early and 1.05 late (`set_timing_derate`).

The port delays count from the mean clock arrival at the block's registers, so that the APB bridge and the word source, whose registers sit on the same tree, are timed as their neighbours. Every input is driven by sg13g2_buf_4 and every output carries 10 fF. The delays are listed below.

| ports | clock | input or output delay, max and min (ns) |
|---|---|---|
| `psel`, `penable`, `pwrite`, `paddr`, `pwdata`, `word` | `clk` | input 1.5 and 0.2 |
| `prdata`, `pready`, `pslverr` and the outputs to the analog blocks | `clk` | output 1.5 and 0.0 |
| `d32` | `clk312` | output 1.0 and 0.0 |
| `rst_n`, `duty_cmp`, `ofs_cmp`, `cmp_vld`, `bias_ok` | none | at most 3.2 ns to the first register, no hold check |

The asynchronous inputs reach only `reset_sync` and `sync2` registers. Each carries a bound of one `clk312` period (`set_max_delay -ignore_clock_latency`) and no hold check (`set_false_path -hold`). The 1.5 ns budgets leave 3.3 ns to the read path from `paddr` to `prdata`.

### 10.2 Sign-off timing and results

After the flow, the script times the routed design one corner at a time, each in its own OpenROAD run with that corner's Liberty alone. Parasitics are extracted by OpenRCX with the platform's rules and scaled by 1.11 at the slow corner and by 0.89 at the fast corner. The SDC is read after the tree is built and its derate applies. The router's violation count is read from its last iteration, and the kit's KLayout deck (`run_drc.py`, the main rule set, flat, density rules off since the block has no metal fill) runs on the final GDS. The extra rules of the deck, which the kit marks as not yet verified, take three times as long and are left out of the bench.

The figures of the routed logic are listed below. They come from the flow bench of the fresh-clone `.ci/run` of revision ea6f7e8, whose logic holds the three trim loops, the rerun wait, the check at one end code, the at-limit flags, the CHAIN_CODE register and the two-bit `sense_en`. The global router keeps a quarter of Metal2's and 30 % of Metal3's capacity, and the pins sit on the top and bottom edges. The constraints name `chain_code` and both bits of `sense_en` among the outputs to the analog blocks. Power is OpenROAD's `report_power` at the typical Liberty (1.2 V, 25 C) on the extracted design with both clocks running, every `word` bit toggling in half the `clk` cycles and every other input once in 100 `clk` cycles.

| figure | value |
|---|---|
| worst setup slack, slow and fast corners (ns) | 0.217, at slow (1.645 at fast) |
| worst hold slack, slow and fast corners (ns) | 0.065, at fast (0.225 at slow) |
| detailed router violations | 0 |
| KLayout DRC markers, main rule set | 0 |
| core area (um²) | 90,446 |
| standard cells, fill left out | 3907 |
| cell area (um²) | 61,408 |
| power at typical (mW) | 9.98 |

The worst setup and hold paths named here are those of the run of revision c0b38ba, before the chain delay loop: the recovery of a `d32` register of the serialiser after the `clk312` reset synchroniser at the slow corner, and the removal of the serialiser's `word_phase` register after the `clk` reset synchroniser at the fast corner. In that run no slew, capacitance or fanout limit was broken at any of the three corners, and OpenSTA's `check_setup` reports nothing unconstrained. The run cost 15.0 CPU minutes on two threads, against 33.1 with the router's default capacities and pins on every edge (run of bc2fee5). A run of the logic before the chain delay loop cost 22.6 CPU minutes on one thread, of which the detailed router took about 16. The flow runs every tool with jemalloc preloaded, whose allocator speeds up pin access.
