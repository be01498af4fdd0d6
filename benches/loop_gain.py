"""Phase margin from a Tian double-injection probe written by an ngspice deck."""

import argparse
import sys

import numpy as np


def read_probe(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6:
        raise ValueError(f"{path}: expected frequency, v(re, im), frequency, i(re, im) columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    frequency = data[:, 0]
    voltage = data[:, 1] + 1j * data[:, 2]
    current = data[:, 4] + 1j * data[:, 5]
    return frequency, voltage, current


def loop_gain(voltage_run, current_run):
    """Return ratio from the voltage-injection and current-injection runs.

    Each run gives the node voltage at the load side of the probe source and the
    current through it.
    """
    v1, i1 = voltage_run
    v2, i2 = current_run
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(frequency, gain):
    """Smallest phase margin over every unity-gain crossing, and where it falls."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise ValueError("loop gain is below unity at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)

    above = magnitude > 1.0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise ValueError("loop gain never crosses unity")

    margins = []
    for k in crossings:
        # interpolate on log magnitude against log frequency
        m0, m1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
        x = m0 / (m0 - m1)
        f = np.exp(np.log(frequency[k]) + x * (np.log(frequency[k + 1]) - np.log(frequency[k])))
        p = phase[k] + x * (phase[k + 1] - phase[k])
        margins.append((180.0 + p, f))
    return min(margins)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="voltage-injection and current-injection files, in pairs")
    parser.add_argument("--name", default="phase_margin_deg")
    parser.add_argument("--least-gain-db", type=float, default=None,
                        help="fail a state whose loop gain at the lowest frequency is below this: "
                             "its operating point is not the working one")
    args = parser.parse_args(argv)
    if len(args.runs) % 2:
        parser.error("probe files come in pairs")

    # the worst of every probed state
    worst = None
    for voltage_file, current_file in zip(args.runs[::2], args.runs[1::2]):
        f1, v1, i1 = read_probe(voltage_file)
        f2, v2, i2 = read_probe(current_file)
        if f1.shape != f2.shape or not np.allclose(f1, f2):
            raise ValueError(f"{voltage_file} and {current_file} have different frequency points")
        gain = loop_gain((v1, i1), (v2, i2))
        low = 20.0 * np.log10(np.abs(gain[0]))
        if args.least_gain_db is not None and low < args.least_gain_db:
            raise ValueError(f"{voltage_file}: loop gain {low:.1f} dB at {f1[0]:g} Hz, below "
                             f"{args.least_gain_db:g} dB: the operating point is not the working one")
        result = phase_margin(f1, gain)
        worst = result if worst is None else min(worst, result)

    margin, crossover = worst
    print(f"unity_gain_khz = {crossover / 1e3:.4g}")
    print(f"{args.name} = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
