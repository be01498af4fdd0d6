"""Count error and supply current of a transistor conversion from the deck's raw measures."""

import argparse
import math
import sys

BITS = 13
REQUIRED = ("cycles", "vdd", "t_start", "t_valid", "idd", "ip_ref", "isum_ref", "idump_ref")
CLOCK_PERIOD = 1e-6


def read_raw(path):
    values = {}
    with open(path) as raw:
        for number, line in enumerate(raw, 1):
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected a name and a value: {line.strip()!r}")
            name, text = fields
            if name in values:
                raise ValueError(f"{path}:{number}: {name} given twice")
            value = float(text)
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is not finite")
            values[name] = value
    missing = [name for name in REQUIRED + bit_names() if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def bit_names():
    return tuple(f"count{k}" for k in range(BITS))


def decode_count(values):
    """Count from the output bit voltages, read against half the logic supply."""
    threshold = values["vdd"] / 2
    count = 0
    for k in range(BITS):
        level = values[f"count{k}"]
        if abs(level - threshold) < 0.25 * values["vdd"]:
            raise ValueError(f"count{k} sits at {level:.3f} V, neither low nor high")
        count += (level > threshold) << k
    return count


def figures(values):
    cycles = int(values["cycles"])
    window = values["t_valid"] - values["t_start"]
    if abs(window - cycles * CLOCK_PERIOD) > 0.5 * CLOCK_PERIOD:
        raise ValueError(f"conversion window {window * 1e6:.2f} us does not hold {cycles} cycles")

    # the sources hold the reference nodes: P flows into its source, the sink pulls out of its two
    ptat = values["ip_ref"]
    sink = -(values["isum_ref"] + values["idump_ref"])
    if ptat <= 0 or sink <= 0:
        raise ValueError(f"reference currents have the wrong sign: P {ptat:.3g} A, sink {sink:.3g} A")
    mu = ptat / sink

    supply = -values["idd"]
    if supply <= 0:
        raise ValueError(f"supply current has the wrong sign: {supply:.3g} A")

    count = decode_count(values)
    return {
        "count": count,
        "mu": mu,
        "count_error": abs(count - cycles * mu),
        "supply_ua": supply * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    args = parser.parse_args(argv)

    result = figures(read_raw(args.raw))
    print(f"count = {result['count']}")
    print(f"mu = {result['mu']:.6f}")
    print(f"count_error = {result['count_error']:.4f}")
    print(f"supply_ua = {result['supply_ua']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
