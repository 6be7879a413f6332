#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_loss.py
# Channel insertion loss plot from ngspice AC
# ------------------------------------------------------------------
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gen_channel import CHANNELS, target_loss_db  # noqa: E402

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRATCH = os.path.join(ROOT, "build", "channel_plot")
FIGURE  = os.path.join(ROOT, "doc", "channel_loss.png")

DECK = """channel_{name} insertion loss
.include {netlist}
vp    sp    0  dc 0 ac  0.5
vn    sn    0  dc 0 ac -0.5
rsp   sp    inp   50
rsn   sn    inn   50
xch   inp   inn   outp outn 0 channel_{name}
rlp   outp  0     50
rln   outn  0     50
.control
set num_threads=1
set wr_singlescale
option numdgt=10
ac lin 200 50meg 10g
let s21 = 2*(v(outp)-v(outn))
wrdata {name}_loss.txt s21
quit
.endc
.end
"""


def simulate(name):
    deck_path = os.path.join(SCRATCH, f"{name}_loss.sp")
    output = os.path.join(SCRATCH, f"{name}_loss.txt")
    with open(deck_path, "w") as handle:
        handle.write(DECK.format(name=name, netlist=os.path.join(ROOT, "channel", f"channel_{name}.sp")))
    if os.path.exists(output):
        os.remove(output)
    with open(os.path.join(SCRATCH, f"{name}_loss.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=SCRATCH,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not os.path.exists(output):
        sys.exit(f"plot_loss.py: ngspice failed on channel_{name}")
    data = np.loadtxt(output, ndmin=2)
    return data[:, 0], -20 * np.log10(np.hypot(data[:, 1], data[:, 2]))


def main():
    os.makedirs(SCRATCH, exist_ok=True)
    os.makedirs(os.path.dirname(FIGURE), exist_ok=True)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for (name, spec), colour in zip(CHANNELS.items(), ("tab:red", "tab:blue")):
        frequency, loss = simulate(name)
        axes.plot(frequency / 1e9, loss, color=colour, label=f"{name}, ngspice AC")
        axes.plot(frequency / 1e9, target_loss_db(frequency, spec["loss_db"]), color=colour,
                  linestyle="--", linewidth=1, label=f"{name}, target")
    axes.axvline(5, color="grey", linewidth=0.5)
    axes.set_xlim(0, 10)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_title("channel_long and channel_short, plot_loss.py", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(FIGURE)
    print(f"wrote {os.path.relpath(FIGURE, ROOT)}")


if __name__ == "__main__":
    main()
