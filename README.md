# glowtap

glowtap is a 10 Gb/s NRZ transmit slice for a line-card port of a network switch or retimer, in IHP SG13G2. It takes a 64-bit word at 156.25 MHz, serialises it through a CMOS and then an HBT CML mux tree, and drives the line through a six-tap current-mode feed-forward equaliser (one pre-cursor, the main cursor and four post-cursors). The fast path is npn13G2 CML on vcc (2.5 V). Bias, control and the serialiser up to 1.25 Gb/s are sg13_lv CMOS on vdd (1.2 V). One slice drives a short (4 dB at 5 GHz) and a long (15 dB at 5 GHz) channel through two presets.

Each tap is segmented into five binary-weighted HBT pairs, each with its own switched tail and each sized for peak-fT density at its own current, so a tap keeps its speed and input capacitance at every weight.

The slice trains itself. The SystemVerilog logic in `rtl/` runs bring-up, loads the preset and runs the trim loops, duty correction and then output offset, each through a filtered replica, a chopper swap and a StrongARM. A third loop for the chain clock's delay runs between them in the logic and the model, on block runs of the chain delay trim and its detector. The transistor lane does not hold either yet, so with `tx_lane` as it stands the chain delay loop reads the duty replica that the duty loop has just nulled, and the bring-up can stop in error 8 before the offset loop (datasheet, Section 3.3). The C++ link model in `model/` runs bit by bit around the Verilated logic with parameters from block runs at the same corner, and the transistor lane runs with the codes that the logic found on the model. The logic is described in `doc/logic.md`, the model in `doc/link_model.md` and the trim benches in `doc/trim.md`.

## 1 Block diagram

```
word[63:0] 156.25 MHz -> rtl/glowtap_ctrl: registers, presets, sequencer, PRBS7, trim loops, 64:32 serialiser
d32[31:0] 312.5 Mb/s  (the logic's output register: 32 kit buffers in the lane testbench)
  -> cmos_mux2r x16 (clk312) -> cmos_mux2r x8 (clk625)          CMOS, vdd
  -> lvl_cmos2cml x8
  -> retimed CML muxes x4 (ck1g25) -> x2 (ck2g5)                 CML on rppd loads, vcc
  -> even and odd 5 Gb/s streams
  -> cml_latch chain: retime (1 latch on even, 2 on odd) + 5 one-UI shifts
  -> 6 tap muxes (cml_mux2, ck5g select) -> 6 predrivers (sign XOR, level shift)
  -> tx_driver (6 taps x 5 segmented pairs) + offset_dac -> tx_pad x2 -> channel
ck5g -> cml_clkrx -> dcc -> cml_clkdrv (select net) -> tap mux selects, duty_replica
                         -> cml_clkbuf x3 (rppd delay) -> cml_clkdrv -> latch chain
sense: select net -> duty_replica (chop) -> sense_filter -> preamp -> sense_shift -> strongarm -> duty_cmp
       pads -> sense_filter -> chopper (chop) -> preamp -> sense_shift -> strongarm -> ofs_cmp
bias: iref (100 uA) -> copy loop -> nbias for every CML tail
built, not yet in tx_lane: chain_delay (5-bit interpolating delay in place of the cml_clkbuf x3),
       chain_detect (two-latch toggle, cml_xor x2) -> sense_select -> duty sense path
```

Leaf blocks are one SPICE subcircuit each in `spice/`. The levels above them (serialiser, tree, clocks, chain and taps, and the top level `tx_lane`) are in `spice/lane/`. Every clock net is level-shifted once, in the `cml_clkdrv` that drives it, so the latches and muxes carry no followers of their own.

## 2 Results

The tables below list every figure measured so far. Each names the run that made it and whether it comes from the schematic (transistors with junction areas and estimated wire loads), the link model or an extracted layout. The line driver is the one drawn block, and every bench that holds it simulates its capacitance-only extracted netlist, with every other block as schematic (section 2.6). Every row that is not met or not built stands in `signoff/pending`.

Unless a table says otherwise, the figures come from the fresh-clone `.ci/run` of revision ea6f7e8 (section 5 gives its machine load), whose `signoff run` simulated each bench at its corners with `--samples` and `--at` as the configurations set them. Rows marked "extracted driver" simulate the driver's extracted netlist with the other blocks as schematic. The corners are those of the locked limits: typical (tt, 27 C), slow (ss, wcs, -5 %, 110 C), fast (ff, bcs, +5 %, 0 C) and cold (ss, wcs, -5 %, 0 C).

### 2.1 Whole lane

Each lane run first makes the block runs and runs the link model at its corner with a bench duty of 45 %, then sends 192 PRBS7 bits from 32 kit buffers through the whole transistor lane with the trim codes that the logic found on the model, the long channel and the far-end load, and checks the 148 bits inside its window. The window opens 36 bits after the first bit reaches the far end, because at cold the predriver tails and the sign-switch gates are still settling from power-up for the first 20 UIs of an earlier window (design notes, Section 25), which the chip never meets after its microseconds of bring-up. Its ck5g has the same 45 % duty, so the duty corrector works far from its mid code. `tx_lane` holds both sense paths (the duty replica on the select net, the offset filter on the pads, and their filters, chopper, preamplifiers, followers and StrongARMs) with chop and sa_clk static, so every block carries its next stage. The long preset is the one in `channel/preset_long.txt`. The slow column comes from `signoff sim -j 1 signoff/glowtap.toml lane --corner slow` on revision 7c74c4c in a fresh clone, because the slow lane of the whole run stopped in its model run (section 2.11).

| figure | typical | slow | fast | cold | limit | source |
|---|---|---|---|---|---|---|
| bits checked | 148 | 148 | 148 | 148 | at least 127 | extracted driver |
| bit errors | 0 | 0 | 0 | 0 | 0 | extracted driver |
| far-end eye height, long channel (mV) | 209.7 | 222.7 | 197.1 | 200.4 | at least 50 | extracted driver |
| far-end eye width (UI) | 0.884 | 0.880 | 0.889 | 0.880 | at least 0.40 (0.5 stretch) | extracted driver |
| model eye height (mV) | 227.1 | 238.0 | 213.3 | 213.3 | | link model |
| model against transistors (%) | 8.3 | 6.8 | 8.2 | 6.5 | at most 20 | both |
| trim codes from the logic (duty, offset) | 91, 31 | 87, 31 | 96, 31 | 86, 31 | | link model |
| untrimmed even/odd UI difference in the model (ps) | -19.97 | -19.96 | -19.97 | -19.96 | | link model |
| even/odd UI difference on the select net at the logic's code (ps) | 0.17 | 0.77 | 0.83 | 1.76 | at most 3 (project row) | extracted driver |
| differential offset at the pads at the logic's code (mV) | 0.34 | 0.36 | 0.33 | 0.23 | at most 4 (project row) | extracted driver |
| lane energy (pJ/bit), clock buffers included | 56.0 | 50.1 | 62.8 | 49.1 | at most 90, typical | extracted driver |
| tap mux input to select edge (ps) | 45.98 | 41.57 | 37.92 (miss) | 43.98 | at least 40 (project row) | extracted driver |
| retime setup (ps) | 123.0 | 128.3 | 118.4 | 126.5 | at least 90 (project row) | extracted driver |
| retime hold (ps) | 75.8 | 68.8 | 80.6 | 71.4 | at least 50 (project row) | extracted driver |
| Newton iterations of the lane run | 32515 | 29874 | 41922 | 38727 | | |
| lane CPU s per launched bit | 6.39 | 5.10 | 8.14 | 7.64 | at most 3 (plan) | |

The energy counts both supplies of `tx_lane` and the driver current that returns through the far-end termination, and leaves out the testbench's launch buffers. A short transistor run proves no low error rate, and ngspice's devices are silent in transient, so the zero error counts above are 148 simulated bits at each corner and nothing more. The corners carry no mismatch, so the model's untrimmed offset is 0 mV, below the offset DAC's 0.58 mV step, and the offset code stays at its mid value 31 at every corner, while the duty code moves well off 64 against the 45 % bench duty. The link model's step run carries the offset sense filter that loads the pads in the lane, and with the later window its eye agrees with the lane's within 20 % at every corner. The tap mux margin misses 40 ps at the fast corner (37.92 ps) after three recorded attempts (design notes, Section 29.1), and the duty replica on the select net took it from 39.19 to about 38 ps there. The chain delay trim and its detector are built and the model closes the third loop on their block runs (section 2.3), but the lane still holds the fixed chain delay, so the chain code reaches no transistor run yet (chain_delay_trim in `signoff/pending`). The lane costs 5.1 to 8.1 CPU s a launched bit in this run against the plan's 3. That stands in the pending list (lane_cost).

### 2.2 Driver, launch and headroom

The driver bench sends 144 PRBS7 bits through the predrivers, the driver, the pads and the short channel with the short preset and checks 137. The launch bench holds the main tap at full scale with the FFE off, a point with every tail off, and a point with the long preset whose taps all toggle, and its VCE figure is the largest over the three. The headroom bench runs the CML stages of the lane in their own loads and reads every HBT and every sg13_lv device, and with the long preset it reads the driver's segments, on (VCE) and off (base-collector bias). Each tap's predriver is sized for the bases that it drives (12, 8.4 and 6 mA for the main tap, the first post-cursor and the others) with a level shift of 0.30 or 0.32 V (design notes, Section 22).

| figure | typical | slow | fast | cold | limit | source |
|---|---|---|---|---|---|---|
| short-channel eye height (mV) | 711.0 | 762.5 | 668.7 | 678.3 | at least 250 | extracted driver |
| short-channel eye width (UI) | 0.962 | 0.955 | 0.955 | 0.958 | at least 0.65 | extracted driver |
| short-channel bit errors, 137 bits | 0 | 0 | 0 | 0 | | extracted driver |
| launch swing, FFE off (mVppd) | 1054.6 | 1175.7 | 973.0 | 1013.0 | at least 800 | extracted driver |
| largest predriver or driver HBT VCE, three points (V) | 1.255 | 1.298 | 1.278 | 1.275 | at most 1.6 (1.4 project row) | extracted driver |
| smallest VCE of an on driver segment (V) | 0.5231 | 0.4736 | 0.5500 | 0.5630 | at least 0.4 (project row) | extracted driver |
| largest base-collector bias of an off driver segment (V) | 0.3100 | 0.2971 | 0.3020 | 0.3046 | at most 0.715 (project row) | extracted driver |
| smallest CML HBT VCE (V) | 0.472 | 0.410 | 0.489 | 0.503 | at least 0.4 (project row) | extracted driver |
| largest HBT VCE in the headroom runs (V) | 1.334 | 1.303 | 1.390 | 1.285 | at most 1.4 (project row) | extracted driver |
| predriver swing, smallest and largest (V) | 0.311 to 0.333 | 0.309 to 0.329 | 0.311 to 0.330 | 0.300 to 0.328 | 0.255 to 0.345 (project rows) | extracted driver |
| largest voltage across an sg13_lv device (V) | 1.2000 | 1.1400 | 1.2600 | 1.1457 | at most 1.26 (project row) | extracted driver |

The base-collector bound is the bias at which the kit's model passes 1 uA through one Nx = 1 cell's junction at 110 C, 0.7153 V (`make block NAME=hbt_bc CORNER=slow`). Every internal CML swing holds within 15 % of its design value at the four locked corners. The sg13_lv row is met at fast with a thick-oxide cascode under the bias start-up inverter's NMOS, which holds its drain a threshold under vdd as the chargers' gate capacitance kicks it (design notes, Section 23). It was set aside earlier because one sample of the duty bench then found no operating point. The duty, offset and launch decks now set 100 pS of gmin across every junction, and a duty or offset deck that still misses its operating point runs once more at 1 nS (Section 27), which leaves the figures of the decks that started before unchanged to the last printed digit. The 1.25 GHz net driver runs at Nx = 4 with a diode that clamps its level shift when hot, which keeps its pair above 0.4 V at every crossing (Section 23). The predriver's high level sits 0.33 V under vcc at typical and 0.43 V at slow rather than 0.4 V at every corner, because a larger shift takes the driver's largest VCE past 1.4 V (Section 22).

### 2.3 Link model and logic

The model figures come from the `model` bench, each a bring-up from reset and 65,536 bits of PRBS7 around the Verilated logic. The error-rate estimate assumes 1 mV rms of Gaussian noise and 0.5 ps rms of jitter at the far end. The slow column comes from `signoff sim -j 1 signoff/glowtap.toml model --corner slow` on revision 7c74c4c in a fresh clone (section 2.11).

| figure | typical | slow | fast | cold | limit | source |
|---|---|---|---|---|---|---|
| reset to ready (us) | 2.912 | 2.912 | 2.912 | 2.912 | at most 20 | link model |
| duty corrector range, smaller side (ps) | 49.33 | 56.60 | 40.95 | 58.30 | at least 30 | schematic block run |
| chain delay code from the logic | 12 | 6 | 18 | 7 | | link model |
| tap mux input change after the select edge at that code, mid-way at 50 (ps) | 46.61 | 44.87 | 46.51 | 44.73 | | schematic block run |
| largest chain delay step, mean of a four-code span (ps) | 1.64 | 1.89 | 1.41 | 1.90 | | schematic block run |
| eye height, long channel (mV) | 225.4 | 236.4 | 213.3 | 213.0 | | link model |

The bring-up runs three loops, duty correction, the chain delay and output offset. The model takes the chain delay's curve (every fourth code and the top one) and its detector's gain and threshold in both swap states from block runs at the same corner, as it does for the duty corrector and the two sense paths. The chain code reaches no transistor run yet, because the lane still holds the fixed chain delay (chain_delay_trim in `signoff/pending`). The logic bench closes 35 cases around the model with 287 checks and 0 failures: bring-up at each preset, a calibration that cannot succeed, stuck decisions and swaps, a time-out in each phase, an illegal preset, preset changes from all-ones and all-zeros traffic with the model's 3.6 ns pipeline from `d32` to the pads, offsets of -15 mV and duty errors of -47 and -51 ps with 3-sigma detector offsets, the chain delay loop normal, stuck, timed out and at both ends. The Icarus reset test leaves 0 outputs unknown, and `make rtl-lint` maps the logic to 2956 Yosys cells (design notes, Sections 19 and 20).

### 2.4 Trims and tap weights under mismatch

These runs are at the typical corner with the kit's mismatch drawn per sample by fixed seeds (the duty point trimmed cold runs at the cold corner without mismatch). In each sample the Verilated logic trims against a plant built from short transistor block runs of that sample, and one transistor transient at the code that the logic returns gives the figure. The tap DAC bench steps each tap through its 32 codes in one transient with backward Euler and 400 ns states, so each state ends on its operating point with the tail units' self-heating settled, and it fails if a state moves more than 0.005 LSB over its last quarter (design notes, Section 3).

| figure | worst over the samples | range over the samples | limit | source |
|---|---|---|---|---|
| even/odd UI difference after trim, bench duty 45 and 55 %, 12 runs (ps) | 1.62 | 0.04 to 1.62 | at most 3 | schematic |
| even/odd UI difference before trim (ps) | 35.4 | 11.9 to 35.4 | printed | schematic |
| duty code trimmed at 0 C, measured at 110 C, 45 and 55 % (ps) | 0.52 | 0.50 to 0.52 | at most 3 (project row) | schematic |
| output offset after trim, 8 samples (mV) | 0.82 | 0.00 to 0.82 | at most 4 | extracted driver |
| output offset before trim (mV) | 9.13 | 0.12 to 9.13 | printed | extracted driver |
| largest DNL of a tap's 5-bit weight, 10 samples (LSB) | 0.203 | 0.080 to 0.203 | at most 0.5 | extracted driver |
| every tap monotonic, 10 samples | 1 | 1 to 1 | 1 | extracted driver |

The preamplifier ahead of each comparator divides the comparator's own offset by its gain of about 11, so the offset behind the swap stays inside the offset DAC's range. The mismatch draws of the extracted netlist follow its own device order, so its samples are not those of the schematic, and a change to any block in a bench's deck draws every later device anew.

### 2.5 Crossed corners

Crossed corners are the crossings of the specification's ranges that the locked corners leave out: MOS process against the passives and HBT spread, and each supply against temperature. The first table below comes from schematic netlists, the driver's among them, from before the driver was drawn. It comes from one run of `make crossed` on revision 4b3b445, which ran the launch, headroom and duty corrector benches at all 13 crossings (corner names give MOS process and passives, supplies low or high, and temperature). A miss is marked.

| crossing | launch swing (mVppd) | largest driver HBT VCE, launch (V) | smallest and largest CML swing against design (%) | smallest CML HBT VCE (V) | largest path HBT VCE (V) | largest sg13_lv voltage (V) | smaller dcc range side (ps) |
|---|---|---|---|---|---|---|---|
| ssmos_bcs_low_cold | 867.2 | 1.181 | -18.9 to -9.8 (miss) | 0.432 | 1.323 | 1.216 | 35.6 |
| ssmos_bcs_low_hot | 1040.6 | 1.152 | -23.2 to -10.8 (miss) | 0.425 | 1.311 | 1.226 | 35.5 |
| ssmos_bcs_high_cold | 943.5 | 1.328 | -6.7 to +0.3 | 0.470 | 1.397 | 1.340 (miss) | 36.4 |
| ssmos_bcs_high_hot | 1122.0 | 1.367 | -12.6 to -1.8 | 0.405 | 1.436 (miss) | 1.351 (miss) | 36.6 |
| ffmos_wcs_high_cold | 1162.0 | 1.365 | +10.3 to +25.5 (miss) | 0.433 | 1.397 | 1.349 (miss) | 64.8 |
| ffmos_wcs_high_hot | 1336.9 | 1.380 | +4.8 to +27.1 (miss) | 0.332 (miss) | 1.425 (miss) | 1.354 (miss) | 63.3 |
| ffmos_wcs_low_cold | 1063.2 | 1.286 | +0.0 to +12.2 | 0.467 | 1.314 | 1.223 | 65.2 |
| ffmos_wcs_low_hot | 1243.4 | 1.301 | -4.9 to +16.7 (miss) | 0.379 (miss) | 1.319 | 1.229 | 63.0 |
| ss_wcs_high_cold | 1062.1 | 1.302 | +1.8 to +12.7 | 0.448 | 1.386 | 1.345 (miss) | 58.1 |
| ss_wcs_high_hot | 1228.8 | 1.306 | -3.0 to +13.1 | 0.372 (miss) | 1.433 (miss) | 1.354 (miss) | 57.6 |
| ff_bcs_low_cold | 954.7 | 1.191 | -7.7 to +0.2 | 0.472 | 1.272 | 1.220 | 40.7 |
| ff_bcs_low_hot | 1143.0 | 1.172 | -12.0 to +1.3 | 0.407 | 1.308 | 1.228 | 40.0 |
| ff_bcs_high_hot | 1223.7 | 1.305 | -3.7 to +9.3 | 0.367 (miss) | 1.431 (miss) | 1.353 (miss) | 40.5 |

The launch swing, the driver's HBT VCE and the duty corrector's range held at every crossing of that run. Since then the bias block holds the tail unit current within 3.6 % by a copy loop, the offset DAC, predriver sign and duty code drives are sg13_hv, the level converters' drives run on local rails, the 5 Gb/s tree muxes run at 2.6 mA, the predrivers are sized for the bases they drive, the bias start-up inverter has a thick-oxide cascode, and the 1.25 GHz net driver runs at Nx = 4 with a clamp on its level shift. `signoff/crossed.toml` holds the launch rows at four crossings, and every headroom row, the driver segment and predriver swing rows among them, at the four crossings that the headroom bench runs: the two named at the design review, the one with the largest VCE and lv voltage and the one with the smallest CML VCE. The table below gives those runs of the `.ci/run` of ea6f7e8 (schematic blocks, extracted driver).

| crossing | launch swing (mVppd) | largest driver HBT VCE, launch (V) | smallest CML HBT VCE (V) | largest path HBT VCE (V) | largest sg13_lv voltage (V) | driver on VCE, smallest (V) | driver off base-collector bias, largest (V) | predriver swing, largest (V) | level converter swing, largest (V) |
|---|---|---|---|---|---|---|---|---|---|
| ssmos_bcs_low_cold | 907.8 | 1.2175 | 0.4542 | 1.2999 | 1.1435 | 0.5419 | 0.3113 | 0.2890 | 0.2180 |
| ffmos_wcs_high_cold | 1094.0 | 1.3417 | 0.4708 | 1.3787 | 1.2600 | 0.5717 | 0.3009 | 0.3738 | 0.2807 |
| ssmos_bcs_high_hot | 1119.4 | 1.3151 | 0.4133 | 1.4316 | 1.2600 | 0.4165 | 0.3297 | 0.3022 | 0.2473 |
| ffmos_wcs_high_hot | 1259.3 | 1.3698 | 0.3720 | 1.4251 | 1.2600 | 0.4823 | 0.2935 | 0.3630 | 0.3036 |

The CML swings pass their 15 % band by up to 2.4 % at the first two crossings, and the level converter's, the duty corrector's and the predriver's at the high-supply ff MOS crossings, where rppd's own spread and the unit current's residual pull the same way. With the clamp on its shift the 1.25 GHz net driver's pair keeps 0.44 V at ffmos_wcs_high_hot, and the smallest CML VCE there moves to the hold pairs of the first tree latches, under 0.4 V. A level converter cascode passes 1.4 V at the hot, high-supply crossings (design notes, Section 29.2). The start-up cascode keeps every sg13_lv device within 1.26 V at every crossing. Each miss stands in `signoff/pending` under its row, and the crossings without rows under crossed_unlisted_misses.

### 2.6 Drawn driver

The line driver is drawn by `layout/tx_driver.py` in gdstk with the kit's npn13G2 cell and PCells (`make layout`, plot in `doc/tx_driver_layout.png`). It measures 573.0 um by 269.3 um, 154,320 um² of drawn area. The six taps sit in two rows of three around the txp and txn collector lines on TopMetal1, each with its 4 by 8 common-centroid array of tail units. Every tail unit carries its own share of its bit's switch, cut straight into a Metal2 ground plane that runs to a Metal2 rail under a TopMetal1 rail and a 28 um Metal5 strap, and the termination, decoupling and tail references sit at the ends, with the vcc port on a strap beside the termination (design notes, Sections 14 and 21). The plane's slits are 0.6 um, the Mn.f space beside a line wider than 10 um over a run of more than 10 um. The kit's deck measures Mn.f between separate shapes only, and a slit is a notch of one shape, so signoff's DRC does not check the slits against that rule. In the fresh-clone `.ci/run` of 16151c1, `signoff run signoff/tx_driver.toml` passed KLayout DRC, LVS by Magic and netgen, the extraction, its layout fault (one tail unit's emitter left open), the driver-alone swing and the current path rows, and ended in SIGNOFF PASS.

The layout script sizes every path from its current in one place, by the kit's current rules (technology LEF: 0.4 mA a Via1 to Via4 cut, 1.4 mA a TopVia1 cut, 1, 2 and 15 mA/um of Metal1, Metal2 to Metal5 and TopMetal1) and by a drop of at most 4 mV from a tail unit to the gnd rail at the high-end resistances of the kit's Magic extraction rules. It writes each path class's figures, and the paths bench holds the largest of them with rows of the project's own. The table gives the figures of the paths and txdrv benches in the `.ci/run` of 16151c1.

| figure | value | limit |
|---|---|---|
| largest current a Via1 to Via4 cut (mA) | 0.378 | 0.4 |
| largest current a TopVia1 cut (mA) | 1.135 | 1.4 |
| largest current density, Metal1 (mA/um) | 0.887 | 1 |
| largest current density, Metal2 to Metal5 (mA/um) | 1.999 | 2 |
| largest current density, TopMetal1 (mA/um) | 8.800 | 15 |
| largest drop from a tail unit to the gnd rail (mV) | 1.709 | 4 |
| driver alone, swing into the far-end load, typical, slow, fast, cold (mVppd) | 1051.0, 1179.8, 965.2, 1016.7 | at least 800 |

The sign-off extraction is capacitance only. `make driver-rc` extracts the driver alone once with resistance, outside CI, and runs the driver-alone swing and the tap DAC bench on both netlists. The first drawing swung 211.2 mVppd with resistance against 1059.1 at typical and its main tap was not monotonic. Once the references' own 1 mA paths were sized it swung 2.6 and 2.9 % low at typical and slow, because the copy's source sat 8.6 mV under the diode's, the mirror's source strips passed one cut each and the replica's emitter path dropped 11.4 mV. With those paths balanced, `make driver-rc` on revision c80ec28 gives 1059.9 and 1180.2 mVppd with resistance against 1051.0 and 1179.8 with capacitance only at typical and slow (+0.85 and +0.03 %), and the main tap's 31 steps lie between 0.983 and 1.012 LSB, monotonic (design notes, Sections 21 and 26). The layout script is 1063 lines long against the 600 set for it, which stands in `signoff/pending` (driver_script_length).

### 2.7 Supply droop

The droop bench runs the predrivers, the extracted driver, the offset DAC, the pads, the long channel and the far-end load with the long preset and PRBS7, with vcc fed through 1 nH and 0.3 ohm of package and a 151.6 fF supply pad (design notes, Section 15). The droop is the largest drop of the on-chip vcc below the board supply over one whole PRBS7 period.

| figure | typical | slow | fast | cold | limit | source |
|---|---|---|---|---|---|---|
| supply droop (mV) | 24.30 | 22.70 | 26.46 | 22.83 | at most 60 (stretch) | extracted driver |

The CML stages steer fixed tail currents, so most of the droop is the package resistance's IR drop. The bench holds the predrivers and the driver alone. The rest of the slice draws some 150 mA more from vcc (an estimate from the energy budget, not a run), which through the same package would drop about 45 mV more, so the other blocks need supply pins of their own.

### 2.8 Logic implementation

`make flow` takes the logic through the kit's stock OpenROAD flow with the project's own settings and constraints (doc/logic.md, Section 10), then times the routed design at the slow and fast Liberty corners with a 5 % derate, one corner an OpenROAD run, and runs the kit's KLayout DRC deck (main rule set) on its GDS. The flow's own `make lvs` fails as installed and is not run. The global router keeps a quarter of Metal2's and 30 % of Metal3's capacity, so the longer wires go up to Metal4 and Metal5, and the pins sit on the top and bottom edges, away from the rails' via stacks at the ring, which halves the detailed router's work (design notes, Section 17). The figures below come from the flow bench of the `.ci/run` of ea6f7e8, whose logic holds the three trim loops.

| figure | value | limit |
|---|---|---|
| setup slack, worse of slow and fast (ns) | 0.2173 | at least 0 |
| hold slack, worse of slow and fast (ns) | 0.0650 | at least 0 |
| violations of the detailed router and the DRC deck | 0 | 0 |
| core area (um²) | 90446.0256 | |
| standard cells, fill left out | 3907.0000 | |
| power at typical, activity of doc/logic.md Section 10 (mW) | 9.9800 | |
| CPU time of the flow bench (s) | 898.6 | |

### 2.9 Planted faults

Each configuration carries planted faults, each a patch on a copy of the project whose first lines say that it is a deliberate test bug. signoff reruns the row that each must fail at every corner and requires the row to fail. The faults are listed below with the figures of the `.ci/run` of ea6f7e8 at fast, and its clean runs. The sign-swap, trim-mean and open-emitter patches were remade for the sized predriver, the trim logic and the redrawn driver, with the same slips.

| fault | slip | row that catches it | clean | with the fault |
|---|---|---|---|---|
| dac_diode_units | the duty corrector's DAC reference diode built of 64 units in place of 32 | dcc_range (model) | 40.95 ps at fast | 19.68 ps at fast |
| sign_swapped | the gates of the predriver's two sign switches swapped | launch_swing | 973.0 mVppd at fast | -973.0 mVppd at fast |
| mean_carry | the mean of the two trim searches taken without its carry | logic_bench | 0 failures | 51 failures of 287 checks |
| open_emitter (tx_driver.toml) | one tail unit's emitter left open in the drawn driver | lvs | match | no match |

In that run `sign_swapped`, `mean_carry` and `open_emitter` were caught (`PASS faults 1 of 1 items passed` in `tx_driver.toml`). `dac_diode_units` was not judged (`FAIL faults 2 of 3 items passed` in `glowtap.toml`), because the clean model bench at slow gave no dcc_range figure, the chain sense deck having found no operating point there (section 2.11), so signoff could not show that the row passes without the fault. Its row fell from 40.95 to 19.68 ps at fast with the fault, below the 30 ps limit. In the fresh-clone `.ci/run` of b296abe all four faults were caught (section 2.11).

### 2.10 Sweeps

`make sweep` runs the long sweeps that CI does not, and records each in `sweeps/` as a CSV and a plot, failed points included. The table in `sweeps/README.md` gives every result. The records were made on this machine in parts (points chosen with SWEEP_POINTS and merged with SWEEP_RESUME=1) on revisions whose circuits and benches are those of 4fd38ca apart from the model bench's solver settings. They were not made again after the predrivers were sized, the driver redrawn, the sense path placed in the lane and the lane's ck5g set to 45 % duty, so they describe that earlier netlist. In short, the lane at typical made no bit error in 136 bits at any ck2g5-to-ck5g skew from -50 to +50 ps, while the retime rows hold only from about -37 to +21 ps. The trimmed even/odd difference stays at 0.05 to 0.78 ps for bench duties of 40 to 60 % (no mismatch). The long preset's post1 code of 16 gives the largest model eye that the 24 mA rule allows. The launch swing and the short-channel eye stay at 1036.7 to 1078.4 mVppd and 710.1 to 739.5 mV over ±5 % of vdd and vcc. The model's error-rate estimates over 10^6 bits lie between 10^-1630 and 10^-1846 at the four corners, with 1 mV rms of noise and 0.5 ps rms of jitter assumed.

### 2.11 Release state and datasheet

`signoff run --release` was last run on each configuration on revision 4fd38ca in a fresh clone with the specification's locked limits beside it, and was not run again since. Its last lines were:

```
SIGNOFF FAIL glowtap (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF FAIL crossed (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
SIGNOFF PASS tx_driver: 6 passed; not applicable: lef, rebuilt, goals
```

A release allows no open row. In the `.ci/run` of ea6f7e8 the last lines were:

```
SIGNOFF FAIL glowtap (not signed off): 1 passed; failed: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF OPEN crossed (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
SIGNOFF PASS tx_driver: 6 passed; not applicable: lef, rebuilt, goals
```

The glowtap FAIL comes from one deck. The chain sense path deck, which the model bench and each lane's model run make at their corner, found no operating point at slow (a NaN from an HBT's thermal limiter in the detector's toggle latch, design notes, Section 28), so every lane and model row had no figure at slow and the fault dac_diode_units could not be judged. Every row with figures at the other three corners was met but mux_margin, which stands in `signoff/pending`. Revision 7c74c4c sets 100 pS of gmin across every junction in that deck, as the trim and launch decks do, and the lane and the model bench at slow were then run alone in a fresh clone of it (`signoff sim -j 1 signoff/glowtap.toml lane --corner slow` and `model --corner slow`). Their figures are the slow columns of sections 2.1 and 2.3. No whole `.ci/run` of 7c74c4c has ended. The crossed rows that miss and the other unmet rows are listed in `signoff/pending`, and the attempts of the unmet rows are in the design notes, Section 29.

The fresh-clone `.ci/run` of b296abe, whose circuits, benches and logic are those of 7c74c4c, ended with the last lines below.

```
SIGNOFF OPEN glowtap (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF OPEN crossed (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
SIGNOFF PASS tx_driver: 6 passed; not applicable: lef, rebuilt, goals
```

In that run the chain sense deck found its operating point at every corner, and the lane and model figures at slow equal the slow columns of sections 2.1 and 2.3. mux_margin (37.92 ps at fast) was the one glowtap row open, and the three glowtap faults were caught (`PASS faults 3 of 3 items passed`), dac_diode_units at 19.68 ps at fast among them. The fresh-clone `.ci/run` of 0e5c267 ended with the same three lines, with mux_margin at 37.94 ps at fast the one glowtap row open.

`make datasheet` builds `doc/datasheet.md` and its plots (far-end eyes, bathtub, training trace) from the sign-off runs in `build/signoff/`. The committed datasheet is a draft (DATASHEET_DRAFT=1), built from the sign-off runs of the `.ci/run` of ea6f7e8 with the lane and model runs at slow of 7c74c4c. Seven locked figures are missing from it (lane_bits, lane_errors, lane_eye_height, lane_eye_width, model_agreement, bringup_time and dcc_range at typical, fast and cold), because that run's values table holds no row whose slow run gave no value, although the benches printed those figures at the other three corners and section 2 quotes them.

## 3 Tools

The project needs:

- `signoff`, the sign-off command on this machine. It runs every bench of the configurations in `signoff/` (`glowtap.toml`, `crossed.toml` and `tx_driver.toml`) at their corners and judges each figure. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`.
- g++ (C++17) and GNU make for the measurement library, the tools and the link model.
- Verilator for the lint of the logic and the Verilated logic in the model, the trim tools and the logic bench, Icarus Verilog for the reset test and the logic's unit checks, and Yosys with its built-in slang reader for the synthesis read.
- python3 with numpy for the channel generator, the channel test, the bench scripts and the sweeps, and matplotlib with pillow for the channel plot, the datasheet's plots and the sweep plots.
- python3 with gdstk 1.0.2 for the layout script in `layout/`, and KLayout with the kit's PCell library for the devices it places and for the layout plot. signoff runs the kit's KLayout DRC deck, Magic and netgen on the drawn driver.
- GNU time, which `make check` uses to print the CPU time of each sign-off run.
- The kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform ihp-sg13g2) with OpenROAD and Yosys for `make flow`, and jemalloc (Debian package libjemalloc2), which the flow script preloads into every tool of the flow. The flow's own `make lvs` fails as installed, so the script does not call it and the routed logic has no LVS of its own.

## 4 Use

On a fresh machine two commands do all the set-up and the work:

```
bash .ci/run                             # installs the packages, builds, then make check
make lane CORNER=typical CHANNEL=long    # block runs, link model and the whole transistor lane at one corner
```

`make check` is the test command. It runs the unit tests, the channel test, the logic's lint and unit checks, then `signoff run` on the three configurations side by side, and prints the CPU minutes of each run and the pending list. `.ci/run` also prints its elapsed time. The other targets are listed below.

| target | what it does |
|---|---|
| `make lane CORNER=c CHANNEL=long` | block runs and link model, then the whole lane in ngspice at corner c with the logic's codes, PRBS7 through pads and channel, bit check (CHANNEL=short takes the short preset; LANE_DUTY sets ck5g's duty, 45 % unless set) |
| `make driver CHANNEL=short` | predrivers, driver, pads and short channel with the short preset at CORNER (CHANNEL=none is the launch bench) |
| `make model CHANNEL=long SEED=3` | block runs at CORNER and the link model around the Verilated logic |
| `make logic` | the self-checking logic bench around the model and the Icarus reset test |
| `make rtl-lint`, `make reset`, `make logic-unit` | Verilator lint and Yosys read of `rtl/`, the reset test, the logic's directed checks |
| `make duty`, `make offset`, `make duty-drift` | trim benches at the typical corner without mismatch, and the duty point trimmed cold and measured hot |
| `make tapdac` | the tap DAC bench over its 10 mismatch samples at the typical corner |
| `make gds` | draws the line driver into `build/layout/tx_driver.gds` |
| `make layout` | draws the driver, runs DRC, LVS and extraction through signoff, writes `build/extracted/tx_driver.spice` and `doc/tx_driver_layout.png` |
| `make txdrv CORNER=c` | the extracted driver alone into the far-end load |
| `make driver-rc` | one resistance extraction of the driver alone, with the driver-alone swing and the tap DAC steps on it and on the capacitance-only netlist (outside CI, 16 to 22 CPU minutes) |
| `make headroom CORNER=c` | swing, HBT VCE and sg13_lv voltages of the CML stages |
| `make block NAME=n CORNER=c` | the unit testbench `benches/blocks/n_tb.sp` through signoff (chain_delay prints the chain delay against its code) |
| `make crossed` | the short benches at every crossed corner, with a table in `build/crossed/` |
| `make tables` | device tables (npn13G2 fT and peak current against VCE, sg13_lv gm/ID against VDS, the tail mirror, CML delay) in `tables/` |
| `make channel` | channel netlists, presets and the loss plot |
| `make cpp`, `make unit` | measurement library, tools and model, and their unit tests |
| `make flow` | the logic through the kit's stock OpenROAD flow, then its timing at the slow and fast corners and the kit's DRC deck (doc/logic.md, Section 10) |
| `make droop CORNER=c` | predrivers, driver, pads and long channel behind a 1 nH package with the long preset and PRBS7 |
| `make datasheet` | the plots and `doc/datasheet.md` from the last sign-off runs in `build/signoff/` (each missing run is made first) |
| `make sweep` | the long sweeps into `sweeps/` (SWEEP=skew, duty, post1, supply or model selects one) |

## 5 Simulation cost

Every bench is budgeted from its own measured CPU time, and each bench's time-out is at least three times the largest CPU time of one of its runs. The table below lists the CPU time that each bench printed for its runs in the fresh-clone `.ci/run` of b296abe, which had the eight-core machine to itself. Its lane runs took the same Newton iterations at every corner as those that Section 2.1 quotes, in about half the CPU time, so this machine gave about twice the work per CPU second. The lane's own block runs and model are listed apart from its transient.

| configuration | bench | runs | CPU s a run | CPU minutes |
|---|---|---|---|---|
| glowtap | lane, transient | 4 | 598.7 to 786.3 | 46.3 |
| glowtap | lane, block runs and model | 4 | 302.2 to 341.5 | 21.5 |
| glowtap | model | 4 | 282.5 to 324.3 | 20.2 |
| glowtap | duty | 12 | 57.3 to 93.6 | 15.4 |
| glowtap | dutydrift | 2 | 71.4 to 72.5 | 2.4 |
| glowtap | offset | 8 | 76.6 to 103.0 | 11.6 |
| glowtap | tapdac | 10 | 54.2 to 58.9 | 9.3 |
| glowtap | headroom | 4 | 55.4 to 61.3 | 3.9 |
| glowtap | launch | 4 | 33.3 to 45.1 | 2.7 |
| glowtap | driver | 4 | 76.1 to 110.2 | 6.1 |
| glowtap | droop | 4 | 75.0 to 109.2 | 6.4 |
| glowtap | flow | 1 | 381.6 | 6.4 |
| glowtap | logic | 1 | 0.2 | 0.0 |
| crossed | headroom | 4 | 72.1 to 76.8 | 5.0 |
| crossed | launch | 4 | 43.7 to 47.4 | 3.0 |

`glowtap.toml` took 174.5 CPU minutes and 31.2 minutes, its fault reruns included (573 s of the run). The three sign-off runs start together, and `crossed.toml` took 9.4 CPU minutes and 2.8 minutes, and `tx_driver.toml` 2.0 CPU minutes and 1.3 minutes. The whole `.ci/run` took 32.3 minutes against the 30 that CI aims at and 185.9 CPU minutes of sign-off against 180, which stands in `signoff/pending` (ci_budget). The lane's transient and the model bench, whose chain delay curve and chain sense decks take about half of each model run, cost most. On two cores the sign-off runs would take at least 93 minutes on this machine, an estimate and not a run, against CI's hard limit of 120. The run of ea6f7e8, on a machine that gave half the work per CPU second, took 71.9 minutes and 380.8 CPU minutes.

The fresh-clone `.ci/run` of 0e5c267, whose drawn driver has the wider plane slits (section 2.6), took 38.9 minutes and 226.7 CPU minutes of sign-off (212.5 glowtap, 11.9 crossed, 2.3 tx_driver). Its lane runs took the same Newton iterations as those of b296abe within 0.1 %, in 3.51 to 4.90 CPU s a launched bit against 3.12 to 4.10, so the machine gave some 15 % less work per CPU second. At that run's CPU time two cores would take at least 113 minutes, an estimate and not a run.
