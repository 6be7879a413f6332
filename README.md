# glowtap

glowtap is a 10 Gb/s NRZ transmit slice for a line-card port of a network switch or retimer, in IHP SG13G2. It takes a 64-bit word at 156.25 MHz, serialises it through a CMOS and then an HBT CML mux tree, and drives the line through a six-tap current-mode feed-forward equaliser (one pre-cursor, the main cursor and four post-cursors). The fast path is npn13G2 CML on vcc (2.5 V). Bias, control and the serialiser up to 1.25 Gb/s are sg13_lv CMOS on vdd (1.2 V). One slice drives a short (4 dB at 5 GHz) and a long (15 dB at 5 GHz) channel through two presets.

Each tap is segmented into five binary-weighted HBT pairs, each with its own switched tail and each sized for peak-fT density at its own current, so a tap keeps its speed and input capacitance at every weight.

The slice trains itself. The SystemVerilog logic in `rtl/` runs bring-up, loads the preset and runs two trim loops, duty correction and then output offset, each through a filtered replica, a chopper swap and a StrongARM. The C++ link model in `model/` runs bit by bit around the Verilated logic with parameters from block runs at the same corner, and the transistor lane runs with the codes that the logic found on the model. The logic is described in `doc/logic.md`, the model in `doc/link_model.md` and the trim benches in `doc/trim.md`.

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

The tables below list every figure measured so far. Each names the run that made it and whether it comes from the schematic (transistors with junction areas and estimated wire loads), the link model or an extracted layout. No layout is drawn yet. Every row that is not met or not built stands in `signoff/pending`.

Unless a table says otherwise, the figures come from `signoff sim` runs of each bench at its corner (`signoff sim signoff/glowtap.toml BENCH --corner CORNER`, with `--samples` and `--at` as the configuration sets them) on the netlists of revision 7d1f157. The fresh-clone `.ci/run` of revision 6681a68, whose netlists and benches are the same, gave the same worst figure for every row. The corners are those of the locked limits: typical (tt, 27 C), slow (ss, wcs, -5 %, 110 C), fast (ff, bcs, +5 %, 0 C) and cold (ss, wcs, -5 %, 0 C).

### 2.1 Whole lane

Each lane run first makes the block runs and runs the link model at its corner, then sends 160 PRBS7 bits from 32 kit buffers through the whole transistor lane with the trim codes that the logic found on the model, the long channel and the far-end load, and checks the 136 bits inside its window. The long preset is the one in `channel/preset_long.txt`.

| figure | typical | slow | fast | cold | limit | source |
|---|---|---|---|---|---|---|
| bits checked | 136 | 136 | 136 | 136 | at least 127 | schematic |
| bit errors | 0 | 0 | 0 | 0 | 0 | schematic |
| far-end eye height, long channel (mV) | 212.2 | 225.8 | 198.7 | 203.9 | at least 50 | schematic |
| far-end eye width (UI) | 0.878 | 0.874 | 0.882 | 0.877 | at least 0.40 (0.5 stretch) | schematic |
| model eye height (mV) | 235.6 | 249.1 | 221.8 | 223.3 | | link model |
| model against transistors (%) | 11.0 | 10.3 | 11.6 | 9.5 | at most 20 | both |
| trim codes from the logic (duty, offset) | 63, 31 | 63, 31 | 63, 31 | 63, 31 | | link model |
| lane energy (pJ/bit), clock buffers included | 53.4 | 47.7 | 60.0 | 46.9 | at most 90, typical | schematic |
| tap mux input to select edge (ps) | 47.3 | 40.0 | 39.2 (miss) | 42.8 | at least 40 (project row) | schematic |
| retime setup (ps) | 127.4 | 133.1 | 122.8 | 131.5 | at least 90 (project row) | schematic |
| retime hold (ps) | 71.3 | 64.4 | 76.3 | 67.1 | at least 50 (project row) | schematic |
| Newton iterations of the lane run | 29732 | 26442 | 36835 | 33654 | | |
| lane CPU s per launched bit, alone | 2.15 | 1.83 | 2.47 | 2.35 | at most 3 (plan) | |
| lane CPU s per launched bit, CI run of 6681a68 | 2.57 | 2.34 | 3.15 | 2.91 | at most 3 (plan) | |

The energy counts both supplies of `tx_lane` and the driver current that returns through the far-end termination, and leaves out the testbench's launch buffers. It rose from 49.3 pJ/bit at typical with the copy-loop bias (some 9 mA more from vdd) and the 5 Gb/s retimed muxes at 2.6 mA, which hold the CML VCE floor at 110 C, against the 53 pJ/bit that the plan aims at. A short transistor run proves no low error rate, and ngspice's devices are silent in transient, so the zero error counts above are 136 simulated bits at each corner and nothing more. The tap mux margin misses 40 ps at the fast corner after three recorded attempts (design notes, Section 6), and stands in `signoff/pending` with the third trim search on the chain delay as the next step. The same run costs more CPU time when every core is busy, as in CI, where the fast corner passes 3 CPU s a bit. That stands in the pending list.

### 2.2 Driver, launch and headroom

The driver bench sends 144 PRBS7 bits through the predrivers, the driver, the pads and the short channel with the short preset and checks 137. The launch bench holds the main tap at full scale with the FFE off, and also holds a point with every tail off. The headroom bench runs the CML stages of the lane in their own loads and reads every HBT and every sg13_lv device.

| figure | typical | slow | fast | cold | limit | source |
|---|---|---|---|---|---|---|
| short-channel eye height (mV) | 729.3 | 800.1 | 677.7 | 699.6 | at least 250 | schematic |
| short-channel eye width (UI) | 0.956 | 0.955 | 0.956 | 0.958 | at least 0.65 | schematic |
| short-channel bit errors, 137 bits | 0 | 0 | 0 | 0 | | schematic |
| launch swing, FFE off (mVppd) | 1063.3 | 1185.3 | 978.6 | 1022.0 | at least 800 | schematic |
| largest predriver or driver HBT VCE (V) | 1.235 | 1.261 | 1.300 | 1.262 | at most 1.6 (1.4 project row) | schematic |
| smallest CML HBT VCE (V) | 0.472 | 0.413 | 0.489 | 0.504 | at least 0.4 (project row) | schematic |
| largest HBT VCE in the headroom runs (V) | 1.334 | 1.303 | 1.390 | 1.283 | at most 1.4 (project row) | schematic |
| largest predriver swing (V) | 0.336 | 0.329 | 0.332 | 0.332 | at most 0.345 (project row) | schematic |
| largest voltage across an sg13_lv device (V) | 1.201 | 1.141 | 1.261 (miss) | 1.146 | at most 1.26 (project row) | schematic |

Every internal CML swing holds within 15 % of its design value at the four locked corners. The sg13_lv figure misses at fast by 0.9 mV, in the bias start-up inverter, whose drain the chargers' gate capacitance kicks past vdd as the tails start to switch. Three attempts are recorded in the design notes (Section 13), and the row stands in `signoff/pending`.

### 2.3 Link model and logic

The model figures come from the `model` bench, each a bring-up from reset and 65,536 bits of PRBS7 around the Verilated logic. The error-rate estimate assumes 1 mV rms of Gaussian noise and 0.5 ps rms of jitter at the far end.

| figure | typical | slow | fast | cold | limit | source |
|---|---|---|---|---|---|---|
| reset to ready (us) | 2.362 | 2.362 | 2.362 | 2.362 | at most 20 | link model |
| duty corrector range, smaller side (ps) | 49.33 | 56.60 | 40.95 | 58.30 | at least 30 | schematic block run |
| eye height, long channel (mV) | 235.6 | 249.1 | 221.8 | 223.3 | | link model |
| log10 of the error-rate estimate | -1786 | -1903 | -1667 | -1673 | | link model, estimate |

The logic bench closes 18 cases around the model (bring-up at each preset, a calibration that cannot succeed, a stuck decision, a stuck swap, a time-out in each phase, an illegal preset, a preset change while ready, and the duty loop at +30 and -30 ps with a 3-sigma detector offset in both signs) with 98 checks and 0 failures (`signoff sim signoff/glowtap.toml logic`). Its plant carries the sense gains of the path benches with the preamplifier (14.19 mV/ps and 9.83 at typical). The Icarus reset test leaves 0 outputs unknown. `make rtl-lint` maps the logic to 2611 Yosys cells.

### 2.4 Trims and tap weights under mismatch

These runs are at the typical corner with the kit's mismatch drawn per sample by fixed seeds (the duty point trimmed cold runs at the cold corner without mismatch). In each sample the Verilated logic trims against a plant built from short transistor block runs of that sample, and one transistor transient at the code that the logic returns gives the figure. The tap DAC bench steps each tap through its 32 codes with gear integration and holds each state long enough for the tail units' self-heating to settle.

| figure | worst over the samples | range over the samples | limit | source |
|---|---|---|---|---|
| even/odd UI difference after trim, bench duty 45 and 55 %, 12 runs (ps) | 2.80 | 0.42 to 2.80 | at most 3 | schematic |
| even/odd UI difference before trim (ps) | 33.5 | 13.8 to 33.5 | printed | schematic |
| duty code trimmed at 0 C, measured at 110 C, 45 and 55 % (ps) | 0.51 | 0.50 to 0.51 | at most 3 (project row) | schematic |
| output offset after trim, 8 samples (mV) | 0.43 | 0.06 to 0.43 | at most 4 | schematic |
| output offset before trim (mV) | 4.52 | 0.35 to 4.52 | printed | schematic |
| largest DNL of a tap's 5-bit weight, 10 samples (LSB) | 0.309 | 0.094 to 0.309 | at most 0.5 | schematic |
| every tap monotonic, 10 samples | 1 | 1 | 1 | schematic |

Every offset sample ends its loop with error code 0: the preamplifier ahead of the comparator divides the comparator's own offset by its gain of about 11, so the offset behind the swap stays inside the offset DAC's range. The duty loop's detector offset, -4.4 to 9.7 ps before the preamplifier, now lies between -5.8 and 2.9 ps. The tap DAC bench runs in `make check`, at 21 to 24 CPU s a sample alone (revision d7aefb5).

### 2.5 Crossed corners

Crossed corners are the crossings of the specification's ranges that the locked corners leave out: MOS process against the passives and HBT spread, and each supply against temperature. The table below comes from one run of `make crossed` on revision 4b3b445, which ran the launch, headroom and duty corrector benches at all 13 crossings (corner names give MOS process and passives, supplies low or high, and temperature). A miss is marked.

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

The CML swing passes its 15 % band by up to 2.4 % at the first two crossings, and the level converter's by 6.4 % at the last, where rppd's own spread and the unit current's residual pull the same way. The 1.25 GHz net driver's input pair falls to 0.333 V of VCE at ff MOS with wcs passives, 2.625 V and 110 C, a level converter cascode passes 1.4 V at the hot, high-supply crossings, and the bias start-up inverter passes 1.26 V by up to 0.8 mV at the high-supply crossings, as at the locked fast corner. The misses of the rows and the crossings without rows stand in `signoff/pending`. At ffmos_wcs_high_hot only the CML VCE is a row.


## 3 Tools

The project needs:

- `signoff`, the sign-off command on this machine. It runs every bench of the configurations in `signoff/` (`glowtap.toml`, `crossed.toml` and `tx_driver.toml`) at their corners and judges each figure. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`.
- g++ (C++17) and GNU make for the measurement library, the tools and the link model.
- Verilator for the lint of the logic and the Verilated logic in the model, the trim tools and the logic bench, Icarus Verilog for the reset test and the logic's unit checks, and Yosys with its built-in slang reader for the synthesis read.
- python3 with numpy for the channel generator, the channel test and the bench scripts, and matplotlib for the channel plot.
- GNU time, which `make check` uses to print the CPU time of each sign-off run.

## 4 Use

On a fresh machine two commands do all the set-up and the work:

```
bash .ci/run                             # installs the packages, builds, then make check
make lane CORNER=typical CHANNEL=long    # block runs, link model and the whole transistor lane at one corner
```

`make check` is the test command. It runs the unit tests, the channel test, the logic's lint and unit checks, then `signoff run` on the three configurations side by side, and prints the CPU minutes of each run and the pending list. `.ci/run` also prints its elapsed time. The other targets are listed below.

| target | what it does |
|---|---|
| `make lane CORNER=c CHANNEL=long` | block runs and link model, then the whole lane in ngspice at corner c with the logic's codes, PRBS7 through pads and channel, bit check (CHANNEL=short takes the short preset) |
| `make driver CHANNEL=short` | predrivers, driver, pads and short channel with the short preset at CORNER (CHANNEL=none is the launch bench) |
| `make model CHANNEL=long SEED=3` | block runs at CORNER and the link model around the Verilated logic |
| `make logic` | the self-checking logic bench around the model and the Icarus reset test |
| `make rtl-lint`, `make reset`, `make logic-unit` | Verilator lint and Yosys read of `rtl/`, the reset test, the logic's directed checks |
| `make duty`, `make offset`, `make duty-drift` | trim benches at the typical corner without mismatch, and the duty point trimmed cold and measured hot |
| `make tapdac` | the tap DAC bench over its 10 mismatch samples at the typical corner |
| `make headroom CORNER=c` | swing, HBT VCE and sg13_lv voltages of the CML stages |
| `make block NAME=n CORNER=c` | the unit testbench `benches/blocks/n_tb.sp` through signoff |
| `make crossed` | the short benches at every crossed corner, with a table in `build/crossed/` |
| `make tables` | device tables (npn13G2 fT and peak current against VCE, sg13_lv gm/ID against VDS, the tail mirror, CML delay) in `tables/` |
| `make channel` | channel netlists, presets and the loss plot |
| `make cpp`, `make unit` | measurement library, tools and model, and their unit tests |

## 5 Simulation cost

Every bench is budgeted from its own measured CPU time. The table below lists the CPU time of each bench in the fresh-clone `.ci/run` of revision 6681a68.

| bench | runs in CI | CPU s a run | CPU minutes in CI |
|---|---|---|---|
| lane, block runs and model first | 4 corners | 375 to 504, and 107 to 135 of model | 37 |
| model | 4 corners | 112 to 138 | 8 |
| duty | 12 (6 samples, 2 bench duties) | 59 to 88 | 14 |
| dutydrift | 2 | 77 to 79 | 3 |
| offset | 8 samples | 55 to 61 | 8 |
| tapdac | 10 samples | 26 to 32 | 5 |
| headroom | 4 corners | 61 | 4 |
| driver | 4 corners | 49 to 62 | 4 |
| launch | 4 corners | not printed (13 s alone at typical) | under 1 |
| crossed.toml | launch, headroom and dcc at their crossings | | 6 |

The sign-off runs of that CI run took 83.4 CPU minutes for `glowtap.toml`, 6.2 for `crossed.toml` and none for `tx_driver.toml`, 89.6 in all against the budget of 180, and the whole `.ci/run` took 12.7 minutes on eight cores. The two fresh-clone runs before it (revisions 24ef5ad and 9bcd4f2, without the tap DAC bench and with the earlier model bench settings) took 175.1 and 182.2 CPU minutes and 25.3 and 26.7 minutes. On two cores the sign-off runs of 6681a68 would take about 45 minutes (89.6 CPU minutes over two cores), an estimate from this run and not a run of its own.
