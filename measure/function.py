# Settled error over gray-level steps

import argparse

import numpy as np

from waveform import MeasureError, figure, input_file, log, read_wrdata, run

LEVEL_TOLERANCE = 1e-3
MIN_PLATEAU = 50e-9
ERROR_WINDOW = 0.2e-6
EDGE_GUARD = 20e-9


def plateaus(t, vsrc):
    """Index ranges over which vsrc stays within 1 mV of the range's first sample."""
    runs = []
    start = 0
    for index in range(1, len(vsrc)):
        if abs(vsrc[index] - vsrc[start]) > LEVEL_TOLERANCE:
            runs.append((start, index - 1))
            start = index
    runs.append((start, len(vsrc) - 1))

    # Drop the settling level and the samples on the edges
    return [(first, last) for first, last in runs[1:] if t[last] - t[first] >= MIN_PLATEAU]


def main():
    parser = argparse.ArgumentParser(description="Settled error over gray-level steps")
    parser.add_argument("path", nargs="?", help="wrdata file or run folder (default: $SIGNOFF_DIR/function.txt)")
    parser.add_argument("--steps", type=int, default=8, help="number of gray levels after the first edge (default 8)")
    arguments = parser.parse_args()
    if arguments.steps < 1:
        parser.error("--steps must be at least 1")

    data = read_wrdata(input_file(arguments.path, "function.txt"), ["time", "vsrc", "vin", "vout"])
    t, vsrc, vin, vout = data["time"], data["vsrc"], data["vin"], data["vout"]

    # Find the gray levels
    levels = plateaus(t, vsrc)
    if len(levels) != arguments.steps:
        raise MeasureError(f"found {len(levels)} plateaus of vsrc after the first edge, expected {arguments.steps}")

    # Take the error at the end of each level
    # Stop short of the next edge, where the input has begun to move and the output not yet.
    worst = 0.0
    for number, (first, last) in enumerate(levels, start=1):
        stop = t[last] - EDGE_GUARD
        start = stop - ERROR_WINDOW
        if start < t[first]:
            raise MeasureError(f"plateau {number} lasts {(stop - t[first]) * 1e6:.3f} us, shorter than 0.2 us")
        window = (t >= start) & (t <= stop)
        error = np.max(np.abs(vout[window] - vin[window])) * 1e3
        log(f"plateau {number}: vsrc {np.mean(vsrc[first:last + 1]):.4f} V, "
            f"{t[first] * 1e6:.3f} us to {stop * 1e6:.3f} us, error {error:.3f} mV")
        worst = max(worst, error)
    figure("error_mv", worst)


if __name__ == "__main__":
    run(main)
