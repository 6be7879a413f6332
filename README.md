# glowtap

glowtap is a 10 Gb/s NRZ transmit slice for a line-card port of a network switch or retimer, in IHP SG13G2. It takes a 64-bit word at 156.25 MHz, serialises it through a CMOS and then an HBT CML mux tree, and drives the line through a six-tap current-mode feed-forward equaliser (one pre-cursor, the main cursor and four post-cursors). The fast path is npn13G2 CML on vcc (2.5 V). Bias, control and the serialiser up to 1.25 Gb/s are sg13_lv CMOS on vdd (1.2 V). One slice drives a short (4 dB at 5 GHz) and a long (15 dB at 5 GHz) channel through two presets.

Each tap is segmented into five binary-weighted HBT pairs, each with its own switched tail and each sized for peak-fT density at its own current, so a tap keeps its speed and input capacitance at every weight.

The slice trains itself. The SystemVerilog logic in `rtl/` runs bring-up, loads the preset and runs the trim loops, duty correction and then output offset, each through a filtered replica, a chopper swap and a StrongARM. A third loop for the chain clock's delay runs between them in the logic and the model, and its circuit is not built yet. The C++ link model in `model/` runs bit by bit around the Verilated logic with parameters from block runs at the same corner, and the transistor lane runs with the codes that the logic found on the model. The logic is described in `doc/logic.md`, the model in `doc/link_model.md` and the trim benches in `doc/trim.md`.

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
```

Leaf blocks are one SPICE subcircuit each in `spice/`. The levels above them (serialiser, tree, clocks, chain and taps, and the top level `tx_lane`) are in `spice/lane/`. Every clock net is level-shifted once, in the `cml_clkdrv` that drives it, so the latches and muxes carry no followers of their own.

## 2 Results

The tables below list every figure measured so far. Each names the run that made it and whether it comes from the schematic (transistors with junction areas and estimated wire loads), the link model or an extracted layout. The line driver is the one drawn block, and every bench that holds it simulates its extracted netlist, with every other block as schematic (section 2.6). Every row that is not met or not built stands in `signoff/pending`.

Unless a table says otherwise, the figures come from the fresh-clone `.ci/run` of revision f75be4f, the first with the drawn driver, whose `signoff run` simulated each bench at its corners with `--samples` and `--at` as the configuration sets them. The fresh-clone run of a2bf4fd gave the same figure for every row, and also the offset rows, which the run of f75be4f could not judge (section 2.6). Figures of benches without the driver are the same as in the earlier runs of revisions 7d1f157 and 6681a68. The whole `signoff run --release` of revision 4fd38ca in a fresh clone (section 2.11) gave the same figure again for every row of sections 2.1 to 2.6, and made the figures of sections 2.7 to 2.9. Rows marked "extracted driver" simulate the driver's extracted netlist with the other blocks as schematic. The corners are those of the locked limits: typical (tt, 27 C), slow (ss, wcs, -5 %, 110 C), fast (ff, bcs, +5 %, 0 C) and cold (ss, wcs, -5 %, 0 C).

### 2.1 Whole lane

Each lane run first makes the block runs and runs the link model at its corner, then sends 160 PRBS7 bits from 32 kit buffers through the whole transistor lane with the trim codes that the logic found on the model, the long channel and the far-end load, and checks the 136 bits inside its window. The long preset is the one in `channel/preset_long.txt`.

| figure | typical | slow | fast | cold | limit | source |
|---|---|---|---|---|---|---|
| bits checked | 136 | 136 | 136 | 136 | at least 127 | extracted driver |
| bit errors | 0 | 0 | 0 | 0 | 0 | extracted driver |
| far-end eye height, long channel (mV) | 206.7 | 217.4 | 195.1 | 199.2 | at least 50 | extracted driver |
| far-end eye width (UI) | 0.870 | 0.867 | 0.876 | 0.875 | at least 0.40 (0.5 stretch) | extracted driver |
| model eye height (mV) | 230.0 | 239.4 | 219.8 | 218.7 | | link model |
| model against transistors (%) | 11.3 | 10.1 | 12.7 | 9.8 | at most 20 | both |
| trim codes from the logic (duty, offset) | 63, 31 | 63, 31 | 63, 31 | 63, 31 | | link model |
| lane energy (pJ/bit), clock buffers included | 53.4 | 47.7 | 60.0 | 46.9 | at most 90, typical | extracted driver |
| tap mux input to select edge (ps) | 47.4 | 40.0 | 39.2 (miss) | 42.8 | at least 40 (project row) | extracted driver |
| retime setup (ps) | 127.5 | 133.1 | 122.8 | 131.5 | at least 90 (project row) | extracted driver |
| retime hold (ps) | 71.3 | 64.4 | 76.4 | 67.1 | at least 50 (project row) | extracted driver |
| Newton iterations of the lane run | 28421 | 26202 | 35645 | 32631 | | |
| lane CPU s per launched bit, schematic driver alone (7d1f157) | 2.15 | 1.83 | 2.47 | 2.35 | at most 3 (plan) | |
| lane CPU s per launched bit, extracted driver, CI run of f75be4f | 3.30 | 3.09 | 4.10 | 3.80 | at most 3 (plan) | |
| lane CPU s per launched bit, extracted driver, CI run of a2bf4fd | 3.12 | 2.93 | 3.77 | 3.48 | at most 3 (plan) | |

The energy counts both supplies of `tx_lane` and the driver current that returns through the far-end termination, and leaves out the testbench's launch buffers. It rose from 49.3 pJ/bit at typical with the copy-loop bias (some 9 mA more from vdd) and the 5 Gb/s retimed muxes at 2.6 mA, which hold the CML VCE floor at 110 C, against the 53 pJ/bit that the plan aims at. A short transistor run proves no low error rate, and ngspice's devices are silent in transient, so the zero error counts above are 136 simulated bits at each corner and nothing more. The tap mux margin misses 40 ps at the fast corner after three recorded attempts (design notes, Section 6), and stands in `signoff/pending` with the third trim search on the chain delay as the next step. The same run costs more CPU time when every core is busy, as in CI, and more again on the extracted driver, whose 5441 capacitors add about a third to each Newton iteration: every corner passes 3 CPU s a bit in CI. That stands in the pending list.

### 2.2 Driver, launch and headroom

The driver bench sends 144 PRBS7 bits through the predrivers, the driver, the pads and the short channel with the short preset and checks 137. The launch bench holds the main tap at full scale with the FFE off, and also holds a point with every tail off. The headroom bench runs the CML stages of the lane in their own loads and reads every HBT and every sg13_lv device.

| figure | typical | slow | fast | cold | limit | source |
|---|---|---|---|---|---|---|
| short-channel eye height (mV) | 727.0 | 779.5 | 676.1 | 697.4 | at least 250 | extracted driver |
| short-channel eye width (UI) | 0.962 | 0.954 | 0.959 | 0.958 | at least 0.65 | extracted driver |
| short-channel bit errors, 137 bits | 0 | 0 | 0 | 0 | | extracted driver |
| launch swing, FFE off (mVppd) | 1060.7 | 1184.8 | 978.6 | 1021.0 | at least 800 | extracted driver |
| largest predriver or driver HBT VCE (V) | 1.263 | 1.287 | 1.300 | 1.274 | at most 1.6 (1.4 project row) | extracted driver |
| smallest CML HBT VCE (V) | 0.472 | 0.413 | 0.489 | 0.504 | at least 0.4 (project row) | extracted driver |
| largest HBT VCE in the headroom runs (V) | 1.334 | 1.303 | 1.390 | 1.297 | at most 1.4 (project row) | extracted driver |
| largest predriver swing (V) | 0.333 | 0.328 | 0.330 | 0.328 | at most 0.345 (project row) | extracted driver |
| largest voltage across an sg13_lv device (V) | 1.201 | 1.141 | 1.261 (miss) | 1.146 | at most 1.26 (project row) | extracted driver |

Every internal CML swing holds within 15 % of its design value at the four locked corners. The sg13_lv figure misses at fast by 0.9 mV, in the bias start-up inverter, whose drain the chargers' gate capacitance kicks past vdd as the tails start to switch. Three attempts are recorded in the design notes (Section 13), and the row stands in `signoff/pending`.

### 2.3 Link model and logic

The model figures come from the `model` bench, each a bring-up from reset and 65,536 bits of PRBS7 around the Verilated logic. The error-rate estimate assumes 1 mV rms of Gaussian noise and 0.5 ps rms of jitter at the far end.

| figure | typical | slow | fast | cold | limit | source |
|---|---|---|---|---|---|---|
| reset to ready (us) | 2.362 | 2.362 | 2.362 | 2.362 | at most 20 | link model |
| duty corrector range, smaller side (ps) | 49.33 | 56.60 | 40.95 | 58.30 | at least 30 | schematic block run |
| eye height, long channel (mV) | 230.0 | 239.4 | 219.8 | 218.7 | | link model |
| log10 of the error-rate estimate | -1737 | -1846 | -1640 | -1630 | | link model, estimate |

The logic bench closes 18 cases around the model (bring-up at each preset, a calibration that cannot succeed, a stuck decision, a stuck swap, a time-out in each phase, an illegal preset, a preset change while ready, and the duty loop at +30 and -30 ps with a 3-sigma detector offset in both signs) with 98 checks and 0 failures (`signoff sim signoff/glowtap.toml logic`). Its plant carries the sense gains of the path benches with the preamplifier (14.19 mV/ps and 9.83 at typical). The Icarus reset test leaves 0 outputs unknown. `make rtl-lint` maps the logic to 2611 Yosys cells.

### 2.4 Trims and tap weights under mismatch

These runs are at the typical corner with the kit's mismatch drawn per sample by fixed seeds (the duty point trimmed cold runs at the cold corner without mismatch). In each sample the Verilated logic trims against a plant built from short transistor block runs of that sample, and one transistor transient at the code that the logic returns gives the figure. The tap DAC bench steps each tap through its 32 codes with gear integration and holds each state long enough for the tail units' self-heating to settle.

| figure | worst over the samples | range over the samples | limit | source |
|---|---|---|---|---|
| even/odd UI difference after trim, bench duty 45 and 55 %, 12 runs (ps) | 2.80 | 0.42 to 2.80 | at most 3 | schematic |
| even/odd UI difference before trim (ps) | 33.5 | 13.8 to 33.5 | printed | schematic |
| duty code trimmed at 0 C, measured at 110 C, 45 and 55 % (ps) | 0.51 | 0.50 to 0.51 | at most 3 (project row) | schematic |
| output offset after trim, 8 samples (mV) | 0.52 | 0.02 to 0.52 | at most 4 | extracted driver |
| output offset before trim (mV) | 3.86 | 1.25 to 3.86 | printed | extracted driver |
| largest DNL of a tap's 5-bit weight, 10 samples (LSB) | 0.219 | 0.073 to 0.219 | at most 0.5 | extracted driver |
| every tap monotonic, 10 samples | 1 | 1 | 1 | extracted driver |

Every offset sample ends its loop with error code 0: the preamplifier ahead of the comparator divides the comparator's own offset by its gain of about 11, so the offset behind the swap stays inside the offset DAC's range. The duty loop's detector offset, -4.4 to 9.7 ps before the preamplifier, now lies between -5.8 and 2.9 ps. The tap DAC bench runs in `make check`, at 83 to 96 CPU s a sample on the extracted driver in CI. The offset figures come from the fresh-clone `.ci/run` of a2bf4fd, whose offset bench finds every sample's operating point (the run of f75be4f lost two samples there, section 2.6), and `signoff sim signoff/glowtap.toml offset --corner typical --samples 8` on the same bench gave the same figures. The mismatch draws of the extracted netlist follow its own device order, so its samples are not those of the schematic.

### 2.5 Crossed corners

Crossed corners are the crossings of the specification's ranges that the locked corners leave out: MOS process against the passives and HBT spread, and each supply against temperature. Both tables below come from schematic netlists, the driver's among them, from before the driver was drawn. The first comes from one run of `make crossed` on revision 4b3b445, which ran the launch, headroom and duty corrector benches at all 13 crossings (corner names give MOS process and passives, supplies low or high, and temperature). A miss is marked.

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

The launch swing, the driver's HBT VCE and the duty corrector's range held at every crossing of that run. Since then the bias block holds the tail unit current within 3.6 % by a copy loop, the offset DAC, predriver sign and duty code drives are sg13_hv and the level converters' drives run on local rails, and the 5 Gb/s tree muxes run at 2.6 mA. `signoff/crossed.toml` holds the launch, headroom and duty corrector rows at the crossings named at the design review and the worst ones. The headroom bench at those crossings gives the figures below (`signoff sim signoff/crossed.toml headroom --corner CORNER`, netlists of revision 7d1f157).

| crossing | CML swing against design (%) | smallest CML HBT VCE (V) | largest path HBT VCE (V) | largest sg13_lv voltage (V) |
|---|---|---|---|---|
| ssmos_bcs_low_cold | -15.3 to -5.8 (miss) | 0.451 | 1.300 | 1.144 |
| ffmos_wcs_high_cold | +5.4 to +17.4 (miss) | 0.462 | 1.379 | 1.261 (miss) |
| ssmos_bcs_high_hot | -11.9 to -1.2 | 0.413 | 1.432 (miss) | 1.261 (miss) |
| ffmos_wcs_high_hot | +2.6 to +21.4 (miss) | 0.333 (miss) | 1.425 (miss) | 1.2604 (miss) |

The CML swing passes its 15 % band by up to 2.4 % at the first two crossings, and the level converter's by 6.4 % at the last, where rppd's own spread and the unit current's residual pull the same way. The 1.25 GHz net driver's input pair falls to 0.333 V of VCE at ff MOS with wcs passives, 2.625 V and 110 C, a level converter cascode passes 1.4 V at the hot, high-supply crossings, and the bias start-up inverter passes 1.26 V by up to 0.8 mV at the high-supply crossings, as at the locked fast corner. The misses of the rows and the crossings without rows stand in `signoff/pending`. At ffmos_wcs_high_hot only the CML VCE is a row. In the fresh-clone `.ci/run` of a2bf4fd, with the extracted driver, every row of `signoff/crossed.toml` gave the figure that `signoff/pending` lists for it, and the launch rows held.


### 2.6 Drawn driver

The line driver is drawn by `layout/tx_driver.py` in gdstk with the kit's npn13G2 cell and PCells (`make layout`, plot in `doc/tx_driver_layout.png`). It measures 509.1 um by 161.9 um, 82,430 um² of drawn area. The six taps sit in two rows of three around the txp and txn collector lines, each with its 4 by 8 common-centroid array of tail units, and the termination, decoupling and tail references sit at the ends (design notes, Section 14). In the fresh-clone `.ci/run` of f75be4f, `signoff run signoff/tx_driver.toml` passed KLayout DRC, LVS by Magic and netgen, the extraction, its layout fault (one tail unit's emitter left open) and the driver-alone swing, and ended in SIGNOFF PASS. The table below sets the figures of the benches that hold the driver, on its schematic (fresh-clone run of 6681a68, 20 fF estimated on each collector line) and on its extracted netlist (run of f75be4f, 101.6 fF on txp, 33.3 fF of it to txn).

| figure | driver netlist | typical | slow | fast | cold | limit |
|---|---|---|---|---|---|---|
| launch swing, FFE off (mVppd) | schematic | 1063.3 | 1185.3 | 978.6 | 1022.0 | at least 800 |
| launch swing, FFE off (mVppd) | extracted | 1060.7 | 1184.8 | 978.6 | 1021.0 | at least 800 |
| far-end eye height, long channel (mV) | schematic | 212.2 | 225.8 | 198.7 | 203.9 | at least 50 |
| far-end eye height, long channel (mV) | extracted | 206.7 | 217.4 | 195.1 | 199.2 | at least 50 |
| far-end eye width, long channel (UI) | schematic | 0.878 | 0.874 | 0.882 | 0.877 | at least 0.40 |
| far-end eye width, long channel (UI) | extracted | 0.870 | 0.867 | 0.876 | 0.875 | at least 0.40 |
| lane energy (pJ/bit) | schematic | 53.4 | 47.7 | 60.0 | 46.9 | at most 90, typical |
| lane energy (pJ/bit) | extracted | 53.4 | 47.7 | 60.0 | 46.9 | at most 90, typical |
| short-channel eye height (mV) | schematic | 729.3 | 800.1 | 677.7 | 699.6 | at least 250 |
| short-channel eye height (mV) | extracted | 727.0 | 779.5 | 676.1 | 697.4 | at least 250 |
| driver alone, swing into the far-end load (mVppd) | extracted | 1059.1 | 1190.8 | 971.8 | 1026.0 | at least 800 |

The extracted loads take 2 to 9 mV off the long-channel eye, and the slow corner, the binding case, keeps 217.4 mV against 50 mV. The pairs that the schematic gave several emitters are now that many Nx = 1 cells, the kit's fixed cell, so the schematic figures above come from the earlier netlist. The extracted driver made the sparse solver spend most of each run factoring, so the launch, driver, offset, headroom and driver-alone benches now use KLU, as the lane, model and tap DAC benches did. In the run of f75be4f two of the eight offset samples found no operating point with KLU alone and the row could not be judged. The offset bench now gives every node 1 Tohm to ground, the extraction's floating nets among them, and its eight samples then ran through (section 2.4).

### 2.7 Supply droop

The droop bench runs the predrivers, the extracted driver, the offset DAC, the pads, the long channel and the far-end load with the long preset and PRBS7, with vcc fed through 1 nH and 0.3 ohm of package and a 151.6 fF supply pad (design notes, Section 15). The droop is the largest drop of the on-chip vcc below the board supply over one whole PRBS7 period. The figures below come from the `signoff run --release` of 4fd38ca.

| figure | typical | slow | fast | cold | limit | source |
|---|---|---|---|---|---|---|
| supply droop (mV) | 20.19 | 18.52 | 22.11 | 18.77 | at most 60 (stretch) | extracted driver |

The CML stages steer fixed tail currents, so most of the droop is the package resistance's IR drop. The bench holds the predrivers and the driver alone. The rest of the slice draws some 150 mA more from vcc (an estimate from the energy budget, not a run), which through the same package would drop about 45 mV more, so the other blocks need supply pins of their own.

### 2.8 Logic implementation

`make flow` takes the logic through the kit's stock OpenROAD flow with the project's own settings and constraints (doc/logic.md, Section 10), then times the routed design at the slow and fast Liberty corners with a 5 % derate, one corner an OpenROAD run, and runs the kit's KLayout DRC deck (main rule set) on its GDS. The flow's own `make lvs` fails as installed and is not run. The figures below come from the flow bench of the `signoff run --release` of 4fd38ca.

| figure | value | limit |
|---|---|---|
| setup slack, worse of slow and fast (ns) | 0.1881 (slow) | at least 0 |
| hold slack, worse of slow and fast (ns) | 0.0656 (fast) | at least 0 |
| violations of the detailed router and the DRC deck | 0 | 0 |
| core area (um²) | 83,288 | |
| standard cells, fill left out | 3436 | |
| power at typical, activity of doc/logic.md Section 10 (mW) | 7.64 | |
| CPU time of the flow bench (s) | 1380.8 | |

### 2.9 Planted faults

Each configuration carries planted faults, each a patch on a copy of the project whose first lines say that it is a deliberate test bug. signoff reruns the row that each must fail at every corner and requires the row to fail. The faults are listed below with the design notes' figures (Section 16, per-fault runs of 869f8ec).

| fault | slip | row that catches it | clean | with the fault |
|---|---|---|---|---|
| dac_diode_units | the duty corrector's DAC reference diode built of 64 units in place of 32 | dcc_range (model) | 40.95 ps at fast | 19.68 ps at fast |
| sign_swapped | the gates of the predriver's two sign switches swapped | launch_swing | 978.6 mVppd at fast | -978.6 mVppd at fast |
| mean_carry | the mean of the two trim searches taken without its carry | logic_bench | 0 failures | 8 failures |
| open_emitter (tx_driver.toml) | one tail unit's emitter left open in the drawn driver | lvs | match | no match |

In the `signoff run --release` of 4fd38ca every fault was caught: `PASS faults 3 of 3 items passed` in `glowtap.toml` and `PASS faults 1 of 1 items passed` in `tx_driver.toml`.

### 2.10 Sweeps

`make sweep` runs the long sweeps that CI does not, and records each in `sweeps/` as a CSV and a plot, failed points included. The table in `sweeps/README.md` gives every result. The records were made on this machine in parts (points chosen with SWEEP_POINTS and merged with SWEEP_RESUME=1) on revisions whose circuits and benches are those of 4fd38ca apart from the model bench's solver settings, which give the same printed figures (design notes, Section 8). In short, the lane at typical made no bit error in 136 bits at any ck2g5-to-ck5g skew from -50 to +50 ps, while the retime rows hold only from about -37 to +21 ps. The trimmed even/odd difference stays at 0.05 to 0.78 ps for bench duties of 40 to 60 % (no mismatch). The long preset's post1 code of 16 gives the largest model eye that the 24 mA rule allows. The launch swing and the short-channel eye stay at 1036.7 to 1078.4 mVppd and 710.1 to 739.5 mV over ±5 % of vdd and vcc. The model's error-rate estimates over 10^6 bits lie between 10^-1630 and 10^-1846 at the four corners, with 1 mV rms of noise and 0.5 ps rms of jitter assumed.

### 2.11 Release state and datasheet

`signoff run --release` was run once on each configuration, on revision 4fd38ca in a fresh clone with the specification's locked limits beside it. Its last lines were:

```
SIGNOFF FAIL glowtap (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF FAIL crossed (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
SIGNOFF PASS tx_driver: 6 passed; not applicable: lef, rebuilt, goals
```

A release allows no open row. Every row of the specification's limits is met (43 of the 45 rows of `glowtap.toml` passed), and the rows that fail are the project's own mux_margin (39.19 ps at fast against 40 ps) and lv_voltage_max (1.2609 V at fast against 1.26 V), and the crossed rows listed in `signoff/pending`. Their attempts are in the design notes, Section 19.

`make datasheet` builds `doc/datasheet.md` and its plots (far-end eyes, bathtub, training trace) from the sign-off runs in `build/signoff/`. The committed datasheet was built from the `signoff run --release` runs of 4fd38ca above.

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
| `make block NAME=n CORNER=c` | the unit testbench `benches/blocks/n_tb.sp` through signoff |
| `make crossed` | the short benches at every crossed corner, with a table in `build/crossed/` |
| `make tables` | device tables (npn13G2 fT and peak current against VCE, sg13_lv gm/ID against VDS, the tail mirror, CML delay) in `tables/` |
| `make channel` | channel netlists, presets and the loss plot |
| `make cpp`, `make unit` | measurement library, tools and model, and their unit tests |
| `make flow` | the logic through the kit's stock OpenROAD flow, then its timing at the slow and fast corners and the kit's DRC deck (doc/logic.md, Section 10) |
| `make droop CORNER=c` | predrivers, driver, pads and long channel behind a 1 nH package with the long preset and PRBS7 |
| `make datasheet` | the plots and `doc/datasheet.md` from the last sign-off runs in `build/signoff/` (each missing run is made first) |
| `make sweep` | the long sweeps into `sweeps/` (SWEEP=skew, duty, post1, supply or model selects one) |

## 5 Simulation cost

Every bench is budgeted from its own measured CPU time. The table below lists the CPU time of each bench in the `signoff run --release` of revision 4fd38ca (section 2.11), beside the fresh-clone `.ci/run` of f75be4f. Each lane of the later run took the same Newton iterations as in the earlier one (32631 at cold, 35645 at fast), yet every bench cost about twice the CPU time, so the machine gave about half the work per CPU second during that run.

| bench | runs in CI | CPU s a run, 4fd38ca | CPU minutes, 4fd38ca | CPU s a run, f75be4f |
|---|---|---|---|---|
| lane, block runs and model first | 4 corners | 983 to 1328 | 76.3 | 494 to 656 |
| model | 4 corners | 325 to 348 | 22.4 | 220 to 260 |
| duty | 12 (6 samples, 2 bench duties) | 145 to 208 | 34.7 | 58 to 85 |
| dutydrift | 2 | 179 to 185 | 6.1 | 79 to 81 |
| offset | 8 samples | 164 to 213 | 25.4 | 77 to 93 |
| tapdac | 10 samples | 208 to 220 | 35.7 | 83 to 96 |
| headroom | 4 corners | 143 to 156 | 10.0 | 62 to 68 |
| driver | 4 corners | 173 to 225 | 12.6 | 80 to 106 |
| droop | 4 corners | 179 to 264 | 14.8 | not built |
| flow | 1 | 1381 | 23.0 | not built |
| faults of glowtap.toml | model at 4 corners, launch at 4, logic | about 382 a model run | 24.4 for the model, launch not printed | not built |
| launch | 4 corners | not printed | | not printed |

The sign-off runs of 4fd38ca took 320.8 CPU minutes and 59.5 minutes for `glowtap.toml`, 16.8 CPU minutes for `crossed.toml` and 3.2 for `tx_driver.toml`, 340.8 in all, against 134.6 CPU minutes and 18.2 minutes for the whole `.ci/run` of f75be4f on an idle machine. Half of 340.8 is about 170 CPU minutes, under the budget of 180 only if the machine gives its idle rate, and that estimate is not a run. The flow starts only after the benches of every locked row ahead of it, and on two threads it ends the run, so the run took 59.5 minutes against the 30 that CI aims at. Both stand in `signoff/pending` (ci_budget). On two cores the sign-off runs would take at least 170 CPU minutes over two cores, about 85 minutes at the idle rate, an estimate and not a run.
