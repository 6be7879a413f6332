# glowtap

glowtap is a 10 Gb/s NRZ transmit slice for a line-card port of a network switch or retimer, in IHP SG13G2. It takes a 64-bit word at 156.25 MHz, serialises it through a CMOS and then an HBT CML mux tree, and drives the line through a six-tap current-mode feed-forward equaliser (one pre-cursor, the main cursor and four post-cursors). The fast path is npn13G2 CML on vcc (2.5 V). Bias, control and the serialiser up to 1.25 Gb/s are sg13_lv CMOS on vdd (1.2 V). One slice drives a short (4 dB at 5 GHz) and a long (15 dB at 5 GHz) channel through two presets.

Each tap is segmented into five binary-weighted HBT pairs, each with its own switched tail and each sized for peak-fT density at its own current, so a tap keeps its speed and input capacitance at every weight.

## 1 Block diagram

```
d32[31:0] 312.5 Mb/s  (launch register: 32 kit flip-flops in the testbench)
  -> cmos_mux2r x16 (clk312) -> cmos_mux2r x8 (clk625)          CMOS, vdd
  -> lvl_cmos2cml x8
  -> retimed CML muxes x4 (ck1g25) -> x2 (ck2g5)                 CML, vcc
  -> even and odd 5 Gb/s streams
  -> cml_latch chain: retime (1 latch on even, 2 on odd) + 5 one-UI shifts
  -> 6 tap muxes (cml_mux2, ck5g select) -> 6 predrivers (sign XOR, level shift)
  -> tx_driver (6 taps x 5 segmented pairs) + offset_dac -> tx_pad x2 -> channel
ck5g -> cml_clkbuf -> dcc -> cml_clkbuf -> tap mux selects
                          -> cml_clkbuf x3 (delay) -> latch chain
bias: iref (100 uA) -> nbias for every CML tail
```

Leaf blocks are one SPICE subcircuit each in `spice/`. The levels above them (serialiser, tree, clocks, chain and taps, and the top level `tx_lane`) are in `spice/lane/`.

## 2 Results

The tables below list every figure measured so far. Each names the run that made it and whether it comes from the schematic (transistors with junction areas and estimated wire loads), a model or an extracted layout. No layout is drawn yet, and the C++ link model, the logic and the trim loops are not built yet. Every row that is not met or not built stands in `signoff/pending`.

The lane figures come from the `signoff run` of `make check` on this revision's schematics (every data-path block as transistors), at the four corners of the locked limits: typical (tt, 27 C), slow (ss, wcs, -5 %, 110 C), fast (ff, bcs, +5 %, 0 C) and cold (ss, wcs, -5 %, 0 C). Each lane run sends 256 PRBS7 bits from 32 kit flip-flops through the whole transistor lane, the long channel and the far-end load, and checks the 232 bits inside its window. The long preset is the one in `channel/preset_long.txt`, and the trim codes sit at mid-scale.

| figure | typical | slow | fast | cold | limit | source |
|---|---|---|---|---|---|---|
| bits checked | 232 | 232 | 232 | 232 | at least 127 | schematic, lane bench |
| bit errors | 0 | 0 | 0 | 0 | 0 | schematic, lane bench |
| far-end eye height, long channel (mV) | 205.9 | 196.4 | 202.8 | 185.1 | at least 50 | schematic, lane bench |
| far-end eye width (UI) | 0.872 | 0.863 | 0.859 | 0.866 | at least 0.40 (0.5 stretch) | schematic, lane bench |
| lane energy (pJ/bit), clock buffers included | 64.7 | 54.3 | 77.1 | 53.2 | at most 90, typical | schematic, lane bench |
| tap mux input to select edge (ps) | 47.6 | 29.4 | 36.0 | 43.1 | at least 40 (project row) | schematic, lane bench |
| retime setup (ps) | 107.9 | 99.7 | 109.8 | 108.7 | at least 90 (project row) | schematic, lane bench |
| retime hold (ps) | 89.3 | 97.1 | 87.8 | 88.0 | at least 50 (project row) | schematic, lane bench |
| launch swing, FFE off (mVppd) | 1060.3 | 1134.9 | 1029.9 | 967.6 | at least 800 | schematic, launch bench |
| largest HBT VCE, FFE off and all tails off (V) | 1.367 | 1.329 | 1.382 | 1.368 | at most 1.6 | schematic, launch bench |

The energy counts both supplies of `tx_lane` and the driver current that returns through the far-end termination, and leaves out the testbench's launch register. The tap mux margin misses the project's own 40 ps at the slow and fast corners and stands in `signoff/pending`. A short transistor run proves no low error rate, and ngspice's devices are silent in transient, so the zero error counts above are 232 simulated bits at each corner and nothing more.

The figures below come from block runs and models rather than the lane.

| figure | value | source and run |
|---|---|---|
| duty corrector range, each side (ps) | 49.4 typical, 39.7 fast, 56.7 slow, 58.1 cold | schematic, `benches/blocks/dcc_tb.sp` at each corner, run before the bias block gained its start-up circuit |
| duty corrector largest LSB step (ps) | 0.91 typical, 1.05 cold | schematic, `benches/blocks/dcc_tb.sp` |
| drift of a 20 ps duty code from cold to slow (ps) | 0.32 | schematic, `benches/blocks/dcc_tb.sp` at cold and slow, `benches/blocks/dcc_drift.py` |
| channel loss at 5 GHz (dB) | 15.00 long, 4.00 short | channel model, `tests/test_channel.py` |
| predicted long-preset eye height (mV) | 219.4 | linear pulse-response model, `channel/gen_presets.py` |
| npn13G2 peak fT, Nx = 1 | 407 GHz at 2.28 mA | kit model, `make tables` |


## 3 Tools

The project needs:

- `signoff`, the sign-off command on this machine. It runs every bench of `signoff/glowtap.toml` at the corners of the locked limits and judges each figure. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`.
- g++ (C++17) and GNU make for the measurement library and its tools.
- python3 with numpy for the channel generator and the channel test, and matplotlib for the channel plot.

## 4 Use

On a fresh machine two commands do all the set-up and the work:

```
bash .ci/run                             # installs the packages, builds, then make check: unit tests, channel test, signoff run, pending list
make lane CORNER=typical CHANNEL=long    # the whole transistor lane at one corner, with the bit check
```

`make check` is the test command. The other targets are listed below.

| target | what it does |
|---|---|
| `make lane CORNER=c CHANNEL=long` | whole lane in ngspice at corner c, PRBS7 through pads and channel, bit check |
| `make driver CHANNEL=none` | launch bench: predrivers and driver into the far-end load, FFE off |
| `make tables` | device tables (npn13G2 fT, sg13_lv gm/ID, CML delay) in `tables/` |
| `make channel` | channel netlists, presets and the loss plot |
| `make cpp`, `make unit` | measurement library and tools, and their unit tests |
| `make check` | unit tests, channel test, `signoff run`, pending list |

## 5 Simulation cost

Every later bench is budgeted from the CPU time per simulated ns measured on these two benches.

| bench | simulated | CPU time of one run | CPU s per simulated ns |
|---|---|---|---|
| lane, typical | 39.8 ns (9.6 ns of power-up settling, then 256 bits) | 1911 s | 48 |
| launch, typical | 5 ns, plus two operating points | 34.5 s | 6.9 |

Both were measured as the user CPU time of one `signoff sim` run of the bench at the typical corner, model loading included. The lane bench prints its own `cpu_s` and `cpu_s_per_ns`. A lane run costs about 32 CPU minutes a corner, four times the plan's budget of 8, so the four corners of `signoff run` take about 35 minutes on eight cores and `.ci/run` about 40, above the aim of 30 minutes.
