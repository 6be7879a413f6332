#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_trace.py
# Trim loop decisions of the link model's bring-up
# ------------------------------------------------------------------
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runs import ROOT, Runs, save_figure  # noqa: E402

LOOPS = {"duty":   ("duty loop, dcc_code", "dcc_code", "even_minus_odd_ps", "ps even minus odd UI"),
         "chain":  ("chain delay loop, chain_code", "chain_code", "chain_from_mid_way_ps", "ps from mid-way"),
         "offset": ("offset loop, ofs_code", "ofs_code", "pad_offset_mv", "mV pad offset")}


def read_trace(path):
    decisions = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            if line.startswith("#"):
                continue
            words = line.split()
            if len(words) != 6 or words[1] not in LOOPS or words[2] not in "01" or words[4] not in "01":
                raise ValueError(f"{path}:{number}: expected time_us, loop, chop, code, decision and error")
            decisions.append((float(words[0]), words[1], int(words[2]), int(words[3]), int(words[4]), float(words[5])))
    if not decisions:
        raise ValueError(f"{path}: no decisions")
    return decisions


def main():
    parser = argparse.ArgumentParser(description="trim decisions of the model's bring-up")
    parser.add_argument("--runs", nargs="+", required=True, help="run folders of signoff/glowtap.toml")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "trim_trace.png"))
    parser.add_argument("--draft", action="store_true", help="draw an empty plot marked missing when the run lacks the trace")
    args = parser.parse_args()

    runs = Runs("signoff/glowtap.toml", args.runs)
    path = runs.bench_file("model", args.corner, "trim_trace.txt")
    figures = runs.printed("model", args.corner)
    figure, axes = plt.subplots(len(LOOPS), 1, figsize=(7, 7), dpi=90)
    for (loop, (title, code_name, residual_name, unit)), panel in zip(LOOPS.items(), axes):
        panel.set_ylabel("code")
        panel.grid(True, linewidth=0.3)
        if not path:
            panel.set_title(title, fontsize=8)
            panel.text(0.5, 0.5, f"missing: no model run at {args.corner}", transform=panel.transAxes, ha="center")
            continue
        steps = [step for step in read_trace(path) if step[1] == loop]
        for chop, colour in ((0, "tab:blue"), (1, "tab:orange")):
            for decision, marker in ((1, "^"), (0, "v")):
                chosen = [step for step in steps if step[2] == chop and step[4] == decision]
                panel.scatter([step[0] for step in chosen], [step[3] for step in chosen], s=22, marker=marker,
                              color=colour, label=f"chop {chop}, decision {decision}")
        panel.step([step[0] for step in steps], [step[3] for step in steps], where="post", color="grey", linewidth=0.6)
        final, residual = figures.get(code_name), figures.get(residual_name)
        if final is None or residual is None:
            panel.set_title(f"{title}: {len(steps)} decisions, no final code printed", fontsize=8)
        else:
            panel.set_title(f"{title}: {len(steps)} decisions, final code {final:.0f} ({residual:+.2f} {unit})",
                            fontsize=8)
        panel.legend(fontsize=6, loc="upper right", ncol=2)
    axes[-1].set_xlabel("time from the release of rst_n (us)")
    figure.suptitle(f"Bring-up trim decisions, link model at {args.corner}", fontsize=10)
    figure.text(0.01, 0.01, "Run: " + runs.describe(), fontsize=6, wrap=True)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    if not path:
        print(f"missing: no model run at {args.corner} in {runs.describe()}", file=sys.stderr)
        if not args.draft:
            sys.exit(f"plot_trace.py: {os.path.relpath(args.out, ROOT)} was not written")
    size = save_figure(figure, args.out)
    print(f"wrote {os.path.relpath(args.out, ROOT)}, {size} bytes")


if __name__ == "__main__":
    main()
