#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# thermal_extrapolate.py: settled temperatures from three successive passes
# ----------------------------------------------------------------------------
import re
import sys

# Each pass starts from the temperatures that the last one settled to, and a
# pair whose power follows its own temperature closes in on its fixed point
# by a constant ratio a pass. Where three passes show that ratio, the limit
# is taken; elsewhere the last pass stands.
SMALLEST_STEP = 1e-3
LARGEST_RATIO = 0.9


def read(path):
    values = {}
    for number, line in enumerate(open(path), 1):
        match = re.fullmatch(r"\.ic v\((\S+)\)=(\S+)", line.strip())
        if not match:
            sys.exit(f"thermal_extrapolate: {path}:{number}: not an .ic line")
        values[match.group(1)] = float(match.group(2))
    if not values:
        sys.exit(f"thermal_extrapolate: {path}: no temperatures")
    return values


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: thermal_extrapolate.py FIRST SECOND THIRD")
    first, second, third = (read(path) for path in sys.argv[1:])
    if not first.keys() == second.keys() == third.keys():
        sys.exit("thermal_extrapolate: the passes hold different nodes")

    for node, last in third.items():
        step_one = second[node] - first[node]
        step_two = last - second[node]
        settled = last
        if abs(step_one) > SMALLEST_STEP:
            ratio = step_two / step_one
            if 0.0 < ratio < LARGEST_RATIO:
                settled = last + step_two * ratio / (1.0 - ratio)
        print(f".ic v({node})={settled:.4f}")


main()
