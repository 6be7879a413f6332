#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# thermal_ic.py: settled HBT temperatures from a transient's last window
# ----------------------------------------------------------------------------
import math
import sys

# Each npn13G2 heats through one thermal pole, rth times cth, which is
# 4.9 to 5.2 ns for Nx = 1 to 4 in the kit's model.
TAU = 5.0e-9


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: thermal_ic.py NODES WRDATA FROM TO")
    nodes = [line.strip() for line in open(sys.argv[1]) if line.strip()]
    start, stop = float(sys.argv[3]), float(sys.argv[4])

    rows = []
    for number, line in enumerate(open(sys.argv[2]), 1):
        if not line.strip():
            continue
        try:
            fields = [float(word) for word in line.split()]
        except ValueError:
            sys.exit(f"thermal_ic: {sys.argv[2]}:{number}: not a number")
        if len(fields) != 2 * len(nodes) or not all(math.isfinite(f) for f in fields):
            sys.exit(f"thermal_ic: {sys.argv[2]}:{number}: expected {2 * len(nodes)} finite columns")
        rows.append(fields)

    # With P periodic in the window, cth dT/dt = P - T/rth gives the settled
    # temperature rth * mean(P) = mean(T) + tau * (T(end) - T(start)) / window.
    for index, node in enumerate(nodes):
        points = [(row[2 * index], row[2 * index + 1]) for row in rows
                  if start <= row[2 * index] <= stop]
        if len(points) < 3 or points[-1][0] - points[0][0] < 0.9 * (stop - start):
            sys.exit(f"thermal_ic: too few points of {node} inside the window")
        span = points[-1][0] - points[0][0]
        area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
        settled = area / span + TAU * (points[-1][1] - points[0][1]) / span
        print(f".ic v({node})={settled:.4f}")


main()
