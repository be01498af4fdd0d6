"""Worst settling error of the core's output currents after a supply ramp."""

import argparse
import sys

import numpy as np


def read_currents(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[1] % 2:
        raise ValueError(f"{path}: expected time and value column pairs")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    time = data[:, 0]
    currents = [data[:, k + 1] for k in range(0, data.shape[1], 2)]
    return time, currents


def settle_error_pct(time, current, start, final_span, least):
    """Largest deviation from the final value after start, in percent of it.

    The final value is the mean over the last final_span of the record.
    """
    if time[-1] - final_span <= start:
        raise ValueError("record ends before the settling window and the final span")
    final = np.mean(current[time >= time[-1] - final_span])
    if abs(final) < least:
        raise ValueError(f"final current {final:.3g} A is below {least:.3g} A: the core did not start")
    window = current[time >= start]
    return 100.0 * np.max(np.abs(window - final)) / abs(final)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--start", type=float, default=200e-6)
    parser.add_argument("--final-span", type=float, default=20e-6)
    parser.add_argument("--least", type=float, default=1e-9)
    args = parser.parse_args(argv)

    time, currents = read_currents(args.record)
    worst = max(settle_error_pct(time, c, args.start, args.final_span, args.least) for c in currents)
    print(f"settle_error_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
