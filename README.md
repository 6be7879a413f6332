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

The table below lists every figure measured so far. Each names the run that made it and whether it comes from the schematic (transistors with junction areas and estimated wire loads), the model or an extracted layout. No layout is drawn yet, and the C++ link model is not built yet. The full list of rows that are not met or not built stands in `signoff/pending`.

RESULTS_TABLE

A short transistor run proves no low error rate, and ngspice's devices are silent in transient. The lane figures above count the bits that were simulated.

## 3 Tools

The project needs:

- `signoff`, the sign-off command on this machine. It runs every bench of `signoff/glowtap.toml` at the corners of the locked limits and judges each figure. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`.
- g++ (C++17) and GNU make for the measurement library and its tools.
- python3 with numpy for the channel generator and the channel test, and matplotlib for the channel plot.

## 4 Use

On a fresh machine two commands do all the set-up and the checks:

```
make lane CORNER=typical CHANNEL=long   # the whole transistor lane at one corner, with the bit check
make check                              # unit tests, channel test, signoff run, then the pending list
```

`.ci/run` installs the packages that the project uses and runs `make check`. The other targets are listed below.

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

COST_TABLE
