"""Temperature error, supply shift and body-range error of one part, from the model."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import ngspice  # noqa: E402
import trim  # noqa: E402
import zamtherm_model as model  # noqa: E402

CURVE = ROOT / "model" / "nominal_curve.csv"
ERRORS = "errors.csv"
SPAN = (0.0, 70.0)
BODY = (32.0, 42.0)

# noise draws of the code search and the supply ends
CODE_DRAWS = 100
SUPPLY_DRAWS = 200


def write_errors(path, code, counts, errors):
    """The trimmed part's count and reading error at each temperature, for the datasheet's plots."""
    lines = [f"# model, trim code {code}", "temp_c,count,error_c"]
    lines += [f"{point:g},{counts[point]},{errors[point]:.4f}" for point in sorted(errors)]
    path.write_text("\n".join(lines) + "\n")


def figures(curve, environment, rotating=False):
    vdd = environment["vdd"]
    operating_point = blocks.simulate_start(environment) if rotating else None

    # CODES AT 37 C, AND THE INTEGRATOR'S LEAKAGE AT THE C COPY OF CODE 8
    codes = blocks.simulate_codes(environment, trim.TRIM_TEMPERATURE, operating_point)
    bias = blocks.average(codes[trim.NOMINAL_CODE]).bias
    leakage = blocks.simulate_leakage(environment, bias, trim.TRIM_TEMPERATURE, *SPAN)
    codes = {code: currents.less(leakage[0][trim.TRIM_TEMPERATURE]) for code, currents in codes.items()}

    # TRIM
    # a rotating core's switching runs are fed at the mean of its states
    conditions = [(vdd, point) for point in blocks.TEMPERATURES]
    conditions += [(supply, trim.TRIM_TEMPERATURE) for supply in blocks.SUPPLIES if abs(supply - vdd) > 1e-9]
    converter = blocks.Converter(environment, blocks.average(codes[trim.NOMINAL_CODE]), conditions)
    count_by_code = {code: converter.count(codes[code], vdd, trim.TRIM_TEMPERATURE, CODE_DRAWS + code)
                     for code in trim.CODES}
    code = model.trim_code(curve, count_by_code)

    # TRIMMED PART OVER TEMPERATURE AND SUPPLY
    by_temperature, by_supply = blocks.simulate_sweep(environment, code, leakage, trim.TRIM_TEMPERATURE, *SPAN,
                                                      operating_point=operating_point)
    counts = {point: converter.count(currents, vdd, point, index)
              for index, (point, currents) in enumerate(sorted(by_temperature.items()))}
    errors = {point: model.reading(curve, count) - point for point, count in counts.items()}
    write_errors(Path(environment["directory"]) / ERRORS, code, counts, errors)
    readings = [model.reading(curve, converter.count(by_supply[supply], supply, trim.TRIM_TEMPERATURE, SUPPLY_DRAWS + n))
                for n, supply in enumerate(blocks.SUPPLIES)]

    return {
        "trimmed_error_degc": abs(model.worst(errors.values())),
        "supply_shift_degc": abs(readings[0] - readings[-1]),
        "body_error_degc": abs(model.worst(e for point, e in errors.items() if BODY[0] <= point <= BODY[1])),
        "untrimmed_error_degc": model.reading(curve, count_by_code[trim.NOMINAL_CODE]) - trim.TRIM_TEMPERATURE,
        "code": code,
        "offset_mv": converter.offset * 1e3,
        "decision_noise_uv": converter.decision_noise * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curve", default=str(CURVE))
    parser.add_argument("--rotating", action="store_true", help="the core of rotating npn groups")
    args = parser.parse_args(argv)

    try:
        curve = trim.read_curve(args.curve)
        result = figures(curve, blocks.read_environment(), args.rotating)
    except (OSError, ValueError, ngspice.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
