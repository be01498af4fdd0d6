"""Datasheet plots from the runs of one signoff run: error after trim, count and supply current
against temperature."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import conversion  # noqa: E402
import trim  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
CYCLES = 8192


def read_errors(path):
    with open(path) as text:
        rows = list(csv.DictReader(line for line in text if not line.startswith("#")))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return ([float(row["temp_c"]) for row in rows], [int(row["count"]) for row in rows],
            [float(row["error_c"]) for row in rows])


def model_runs(spec, corner):
    """The model's runs at one corner: its samples, then the run without mismatch."""
    samples = sorted((spec / "model").glob(f"{corner}_sample_*/errors.csv"))
    nominal = spec / "model" / corner / "errors.csv"
    if not samples or not nominal.is_file():
        raise ValueError(f"{spec}: no model runs at {corner}")
    return samples, nominal


def error_plot(spec, output):
    figure, axes = plt.subplots(figsize=(6.5, 3.8))
    for corner in CORNERS:
        samples, _ = model_runs(spec, corner)
        for index, path in enumerate(samples):
            temperature, _, error = read_errors(path)
            axes.plot(temperature, error, color=COLOURS[corner], linewidth=0.7, alpha=0.6,
                      label=f"{corner}, {len(samples)} samples" if index == 0 else None)
    for limit in (-2, 2):
        axes.axhline(limit, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("reading error after trim (C)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def transfer_plot(spec, output):
    curve = trim.read_curve(ROOT / "model" / "nominal_curve.csv")
    figure, axes = plt.subplots(figsize=(6.5, 3.8))
    axes.plot(curve.temperature, CYCLES * curve.mu, color="black", label="nominal curve, 8192 mu")
    for corner in CORNERS:
        _, nominal = model_runs(spec, corner)
        temperature, count, _ = read_errors(nominal)
        axes.plot(temperature, count, ".", markersize=3, color=COLOURS[corner], label=f"model, {corner}, trimmed")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("count of 8192 cycles")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def supply_points(folders):
    """(temperature, supply current in uA, label) of each conversion run folder."""
    points = []
    for folder in folders:
        deck = (folder / "run.sp").read_text()
        found = re.search(r"^\.temp\s+(\S+)", deck, re.M)
        if not found:
            raise ValueError(f"{folder}/run.sp: no .temp line")
        values = conversion.figures(conversion.read_raw(folder / "conversion_raw"))
        points.append((float(found[1]), values["supply_ua"], folder.name))
    return points


def supply_plot(folders, output):
    points = supply_points(folders)
    figure, axes = plt.subplots(figsize=(6.5, 3.4))
    for temperature, supply, label in points:
        corner = next((name for name in CORNERS if label == name or label.startswith(name + "_")), None)
        axes.plot(temperature, supply, "o", color=COLOURS.get(corner, "tab:grey"))
        axes.annotate(label, (temperature, supply), textcoords="offset points", xytext=(5, 4), fontsize=7)
    axes.axhline(3.0, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vdda current while converting (uA)")
    axes.set_ylim(0, 3.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run, which holds model/")
    parser.add_argument("--conversions", type=Path, nargs="+", required=True,
                        help="conversion run folders, each with run.sp and conversion_raw")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    error_plot(args.spec, args.out / "trimmed_error.png")
    transfer_plot(args.spec, args.out / "transfer_curve.png")
    supply_plot(args.conversions, args.out / "supply_current.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
