#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pad_offset.py: differential pad offset under PRBS7 traffic
# ----------------------------------------------------------------------------
import sys

import numpy

# bits before and after the main cursor that the fit holds
PRECURSORS = 3
POSTCURSORS = 8
GRID = 1e-12


USAGE = "usage: pad_offset.py WAVE BITS T0 UI FROM TO"


# Each UI between FROM and TO is averaged, and the averages are fitted as a
# constant plus a weight for each nearby bit taken as +1 or -1. The constant
# is the offset, so the one-bit surplus of ones of PRBS7 reads as none. An
# even/odd UI difference lets each UI's mean take in a share of its
# neighbour that alternates with the UI's parity, so every term has a twin
# whose sign alternates with the parity.
def main(argv):
    if len(argv) != 7:
        sys.exit(USAGE)
    wave_path, bits_path = argv[1], argv[2]
    t0, ui, start, stop = (float(value) for value in argv[3:7])
    data = numpy.loadtxt(wave_path)
    if data.ndim != 2 or data.shape[1] < 2 or data[-1, 0] < stop or not stop > start:
        sys.exit(f"pad_offset: {wave_path} does not cover {start} to {stop} s")
    with open(bits_path) as handle:
        text = handle.read().split()
    bits = numpy.array([int(c) for c in "".join(text)], dtype=float)
    if bits.size < 64 or not set(numpy.unique(bits)) <= {0.0, 1.0}:
        sys.exit(f"pad_offset: {bits_path} holds no bit stream")
    symbols = 2 * bits - 1

    # waveform and bit stream on one grid
    per_ui = int(round(ui / GRID))
    times = numpy.arange(start, stop, GRID)
    values = numpy.interp(times, data[:, 0], data[:, 1])
    values -= values.mean()
    first = int(round((start - t0) / GRID))
    length = first + times.size + per_ui
    stream = numpy.zeros(length)
    stream[: symbols.size * per_ui] = numpy.repeat(symbols, per_ui)[:length]

    # Latency from the launch register to the pads: the shift of the stream
    # that best matches the waveform, no later than the window's start
    match = numpy.correlate(stream, values, mode="valid")[: first + 1]
    delay = (first - int(numpy.argmax(match))) * GRID

    # one mean a UI, each bit n from t0 + delay + n ui
    rows, means = [], []
    n_first = int(numpy.ceil((start - t0 - delay) / ui))
    n = n_first
    while t0 + delay + (n + 1) * ui <= stop:
        if n - POSTCURSORS >= 0 and n + PRECURSORS < symbols.size:
            grid = t0 + delay + n * ui + (numpy.arange(per_ui) + 0.5) * GRID
            means.append(numpy.interp(grid, data[:, 0], data[:, 1]).mean())
            row = [1.0] + [symbols[n - k] for k in range(-PRECURSORS, POSTCURSORS + 1)]
            parity = 1.0 if n % 2 == 0 else -1.0
            rows.append(row + [parity * value for value in row])
        n += 1
    unknowns = 2 * (2 + PRECURSORS + POSTCURSORS)
    if len(means) < 4 * unknowns:
        sys.exit(f"pad_offset: {len(means)} bits between {start} and {stop} s are too few for the fit")
    matrix, means = numpy.array(rows), numpy.array(means)
    fit, _, rank, _ = numpy.linalg.lstsq(matrix, means, rcond=None)
    if rank != unknowns:
        sys.exit("pad_offset: the bits in the window do not separate the taps")
    residual = means - matrix @ fit

    print(f"offset_mv = {fit[0] * 1e3:.4f}")
    print(f"dc_level_mv = {fit[1:unknowns // 2].sum() * 1e3:.2f}")
    print(f"mean_mv = {means.mean() * 1e3:.4f}")
    print(f"latency_ps = {delay * 1e12:.0f}")
    print(f"fit_residual_mv = {numpy.sqrt(numpy.mean(residual ** 2)) * 1e3:.4f}")
    print(f"bits_fitted = {len(means)}")


if __name__ == "__main__":
    main(sys.argv)
