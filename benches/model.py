"""Temperature error, supply shift and body-range error of one part from the model, and the trim
procedure's figures from the same DC runs."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import dc  # noqa: E402
import ngspice  # noqa: E402
import trim  # noqa: E402
import zamtherm_model as model  # noqa: E402

CURVE = ROOT / "model" / "nominal_curve.csv"
ERRORS = "errors.csv"
SPAN = (0.0, 70.0)
BODY = (32.0, 42.0)
STEP = 1.0

# The core's currents are swept at these temperatures, down and up from 37 C, and the model takes
# them in between from the polynomial through the five (blocks.interpolate_points). Steps of 35 C
# stalled one state at slow_cold for minutes.
SWEPT = (0.0, 18.5, 37.0, 53.5, 70.0)

# The readings of a swept code at 37 C, from the code walk and from its sweeps, must agree, or the
# sessions did not settle to one solution.
SAME_POINT = 1e-5

# Each conversion takes every state's DC currents from its first cycle. The core settles within
# 100 us of a step, and over that time each step left 29 fC on the integrator beyond the DC
# currents on average (rotation_states at 37 C, tt, sample 1, drawn core with its zero-bias dummy
# units left out): 1.3 counts, 0.11 C, a conversion, which the one-point trim takes out at 37 C.

# noise draws of the code search and the supply ends
CODE_DRAWS = 100
SUPPLY_DRAWS = 200


def write_errors(path, code, counts, errors):
    """The trimmed part's count and reading error at each temperature, for the datasheet's plots."""
    lines = [f"# model, trim code {code}", "temp_c,count,error_c"]
    lines += [f"{point:g},{counts[point]},{errors[point]:.4f}" for point in sorted(errors)]
    path.write_text("\n".join(lines) + "\n")


def trim_figures(curve, mu_by_code, mu_by_temperature, code):
    """The trim procedure's figures from the DC currents: the untrimmed reading at code 8, the code
    nearest the nominal curve at 37 C, and that code's errors at the check temperatures."""
    result = {
        "trim_untrimmed_error_degc": trim.untrimmed_error(curve, mu_by_code),
        "trim_code": code,
        "trim_reach_used_pct": trim.reach_used_pct(code),
        "trim_trimmed_error_degc": trim.worst_error(curve, mu_by_temperature),
    }
    errors = trim.errors(curve, mu_by_temperature)
    for temperature, error in errors.items():
        result[f"trim_trimmed_error_{temperature:.0f}c_degc"] = error
    # the error at each end less the error at 37 C: what a trim without steps would leave
    for temperature in (min(errors), max(errors)):
        result[f"trim_residual_{temperature:.0f}c_degc"] = errors[temperature] - errors[trim.TRIM_TEMPERATURE]
    return result


def check_same_point(code, from_codes, from_sweep):
    if abs(from_codes - from_sweep) > SAME_POINT:
        raise ValueError(f"code {code} at {trim.TRIM_TEMPERATURE:g} C gives mu {from_codes:.6f} in the code walk "
                         f"but {from_sweep:.6f} in a sweep")


def dc_trim(curve, mu_by_code, code, sweep):
    """Trim figures of the DC trim code from its sweep, which must read the code walk's 37 C point."""
    mu_by_temperature = {temperature: dc.state_mean_mu(sweep.by_temperature[temperature])
                         for temperature in trim.CHECK_TEMPERATURES}
    check_same_point(code, mu_by_code[code], mu_by_temperature[trim.TRIM_TEMPERATURE])
    return trim_figures(curve, mu_by_code, mu_by_temperature, code)


def trim_only(curve, environment):
    """The trim procedure's figures alone, for the mismatch budget."""
    with dc.States(environment) as states:
        codes = states.codes()
        mu_by_code = {code: dc.state_mean_mu(points) for code, points in codes.items()}
        code = trim.pick_code(curve, mu_by_code)
        sweep = states.sweeps(code, SWEPT, supplies=False)
        gmin_stepping = states.gmin_stepping
    result = dc_trim(curve, mu_by_code, code, sweep)
    result["dc_gmin_stepping"] = gmin_stepping
    return result


def over_temperature(sweep, leakage, temperatures):
    """StateCurrents of one code at each temperature, between the swept ones from their polynomial."""
    points = blocks.interpolate_points(sweep.by_temperature, temperatures)
    return {temperature: blocks.StateCurrents.from_points(points[temperature], leakage[temperature])
            for temperature in temperatures}


def figures(curve, environment):
    vdd = environment["vdd"]
    temperatures = [SPAN[0] + STEP * index for index in range(int(round((SPAN[1] - SPAN[0]) / STEP)) + 1)]
    with dc.States(environment) as states:
        # CODES AT 37 C
        codes = states.codes()
        mu_by_code = {code: dc.state_mean_mu(points) for code, points in codes.items()}
        dc_code = trim.pick_code(curve, mu_by_code)

        # INTEGRATOR LEAKAGE AT THE C COPY OF CODE 8
        bias = sum(point.bias for point in codes[trim.NOMINAL_CODE]) / len(codes[trim.NOMINAL_CODE])
        leak_temperature, leak_supply = blocks.simulate_leakage(environment, bias, trim.TRIM_TEMPERATURE, *SPAN)
        currents_by_code = {code: blocks.StateCurrents.from_points(points, leak_temperature[trim.TRIM_TEMPERATURE])
                            for code, points in codes.items()}

        # TRIM
        # the switching runs are fed at the mean of the states
        conditions = [(vdd, point) for point in blocks.TEMPERATURES]
        conditions += [(supply, trim.TRIM_TEMPERATURE) for supply in dc.SUPPLIES if abs(supply - vdd) > 1e-9]
        converter = blocks.Converter(environment, blocks.average(currents_by_code[trim.NOMINAL_CODE]), conditions)
        count_by_code = {code: converter.count(currents_by_code[code], vdd, trim.TRIM_TEMPERATURE, CODE_DRAWS + code)
                         for code in trim.CODES}
        code = model.trim_code(curve, count_by_code)

        # TRIMMED PART OVER TEMPERATURE AND SUPPLY
        # The production trim reads counts and the DC trim reads mu, so they can pick neighbouring
        # codes; each is swept then.
        sweeps = {swept: states.sweeps(swept, SWEPT, supplies=swept == code) for swept in sorted({code, dc_code})}
        gmin_stepping = states.gmin_stepping

    sweep = sweeps[code]
    check_same_point(code, mu_by_code[code], dc.state_mean_mu(sweep.by_supply[vdd]))
    currents = over_temperature(sweep, leak_temperature, temperatures)
    counts = {point: converter.count(currents[point], vdd, point, index) for index, point in enumerate(temperatures)}
    errors = {point: model.reading(curve, count) - point for point, count in counts.items()}
    write_errors(Path(environment["directory"]) / ERRORS, code, counts, errors)
    readings = []
    for draw, supply in enumerate(dc.SUPPLIES):
        at_supply = blocks.StateCurrents.from_points(sweep.by_supply[supply], leak_supply[supply])
        count = converter.count(at_supply, supply, trim.TRIM_TEMPERATURE, SUPPLY_DRAWS + draw)
        readings.append(model.reading(curve, count))

    result = {
        "trimmed_error_degc": abs(model.worst(errors.values())),
        "supply_shift_degc": abs(readings[0] - readings[-1]),
        "body_error_degc": abs(model.worst(e for point, e in errors.items() if BODY[0] <= point <= BODY[1])),
        "untrimmed_error_degc": model.reading(curve, count_by_code[trim.NOMINAL_CODE]) - trim.TRIM_TEMPERATURE,
        "code": code,
        "offset_mv": converter.offset * 1e3,
        "decision_noise_uv": converter.decision_noise * 1e6,
    }
    result.update(dc_trim(curve, mu_by_code, dc_code, sweeps[dc_code]))
    result["dc_gmin_stepping"] = gmin_stepping
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curve", default=str(CURVE))
    parser.add_argument("--gmin", type=float, help="ngspice's gmin in S for every deck, for the check of junction leakage")
    parser.add_argument("--trim-only", action="store_true", help="the trim procedure's figures alone")
    args = parser.parse_args(argv)

    try:
        curve = trim.read_curve(args.curve)
        environment = blocks.read_environment()
        if args.gmin is not None:
            if not 0 < args.gmin <= 1e-9:
                raise ValueError(f"gmin {args.gmin:g} S outside 0 to 1e-9 S")
            environment["options"] = [f"option gmin={args.gmin:g}"]
        result = (trim_only if args.trim_only else figures)(curve, environment)
    except (OSError, ValueError, ngspice.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
