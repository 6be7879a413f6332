#!/usr/bin/env python3
# ============================================================================
# dcc_drift.py
# Temperature drift of a 20 ps dcc correction
# ============================================================================
"""Compare the dcc_tb code sweeps of two runs (cold first, then slow).

The code whose correction is nearest +20 ps in the first run is looked up in
the second run, and the change is printed, in ps, as dcc_drift20. The same is
done for -20 ps. A log without a full sweep is an error.
"""

import re
import sys

SWEEP = re.compile(r"^dcc_sweep_code(\d+)\s*=\s*(\S+)\s*$")


def read_sweep(path):
    values = {}
    with open(path) as log:
        for line in log:
            match = SWEEP.match(line)
            if match:
                values[int(match.group(1))] = float(match.group(2))
    if sorted(values) != list(range(128)):
        sys.exit(f"{path}: code sweep incomplete ({len(values)} of 128 codes)")
    return [values[code] - values[64] for code in range(128)]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: dcc_drift.py COLD_LOG SLOW_LOG")
    cold = read_sweep(sys.argv[1])
    slow = read_sweep(sys.argv[2])

    for name, target in (("dcc_drift20", 20.0), ("dcc_drift20_neg", -20.0)):
        code = min(range(128), key=lambda k: abs(cold[k] - target))
        print(f"{name}_code = {code}")
        print(f"{name}_cold = {cold[code]:.3f}")
        print(f"{name}_slow = {slow[code]:.3f}")
        print(f"{name} = {slow[code] - cold[code]:.3f}")


if __name__ == "__main__":
    main()
