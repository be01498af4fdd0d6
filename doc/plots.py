"""Plots for the README from the waveform that the conversion bench writes."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_wave(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 8:
        raise ValueError(f"{path}: expected vint, sum, bs and int_reset with their time columns")
    time = data[:, 0]
    return time, data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def conversion_plot(path, output, start, stop):
    time, vint, summing, bs, int_reset = read_wave(path)
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise ValueError(f"{path}: nothing between {start} and {stop} s")
    t = time[window] * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), height_ratios=[3, 1])
    top.plot(t, vint[window], label="vint")
    top.plot(t, summing[window], label="sum")
    top.axhline(0.6, color="grey", linewidth=0.8, linestyle="--", label="vcm")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(t, bs[window], color="tab:red", label="bs")
    bottom.plot(t, int_reset[window], color="tab:green", label="int_reset")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave")
    parser.add_argument("output")
    parser.add_argument("--start", type=float, default=110e-6)
    parser.add_argument("--stop", type=float, default=130e-6)
    args = parser.parse_args(argv)
    conversion_plot(args.wave, args.output, args.start, args.stop)
    return 0


if __name__ == "__main__":
    sys.exit(main())
