"""Trim search of the current core at one corner and mismatch sample, from its DC currents."""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import ngspice  # noqa: E402
import rotation  # noqa: E402
import trim  # noqa: E402

CURVE = ROOT / "model" / "nominal_curve.csv"

# The two runs must agree at the chosen code and 37 C, which holds only when ngspice drew the same
# mismatch twice. A different draw moves mu by about 0.008 at tt.
SAME_DRAW = 1e-5
SAME_POINT = 1e-6
TEMPERATURE_MAX_STEP = 2.5

# Every deck holds the same circuit, so that a sample's seed gives every run the same mismatch.
# Each trim pin is one bit of the code at a full logic level. Cold operating points of single codes
# failed on the extracted core, so the code search is one sweep of vwalk, which walks the codes
# 8, 9 ... 15, 7, 6 ... 0 and flips one bit at the turn. One operating point at code 8 starts it.
CIRCUIT = """\
{core}
Xswitches vdda 0 pc vdda 0 sum dump packet_switches

* SUPPLY
Vdda vdda 0 {vdd}

* TRIM PINS
Vwalk walk 0 0
Bcode code 0 V = v(walk) < 7.5 ? v(walk) + 8 : 15 - v(walk)
Btrim3 trim3 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Btrim2 trim2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Btrim1 trim1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Btrim0 trim0 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))

* HELD NODES
Vint ip_int 0 0.6
Vsum sum 0 0.6
Vdump dump 0 0.6
Vota ic_ota 0 0.3
"""
CORE = "Xcore vdda 0 vdda trim3 trim2 trim1 trim0 ip_int pc pc ic_ota current_core"
ROTATING_CORE = f"Xcore vdda 0 vdda trim3 trim2 trim1 trim0 ip_int pc pc ic_ota {rotation.SEL_PINS} current_core_rotating"


def walk_step(code):
    """Where vwalk sets a code."""
    if code not in trim.CODES:
        raise ValueError(f"trim code {code} outside {trim.CODES[0]} to {trim.CODES[-1]}")
    return code - trim.NOMINAL_CODE if code >= trim.NOMINAL_CODE else trim.CODES[-1] - code


def read_sweep(vdd, temperature_swept):
    lines = ['let sweep_temp = "temp-sweep"'] if temperature_swept else []
    return lines + [
        f"let sweep_code = (8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / {vdd:g}",
        "let sweep_ptat = i(vint)",
        "let sweep_sink = -(i(vsum) + i(vdump))",
    ]


def read_point(index, step, parts, results):
    lines = [f"let point{index}_{part} = sweep_{part}[{step}]" for part in parts]
    return lines + [f"print {' '.join(f'point{index}_{part}' for part in parts)} >> {results}"]


def code_search_control(temperature, vdd, results):
    """Every code at one temperature, in one walk."""
    lines = [f"option temp={temperature:g}", f"dc vwalk 0 {len(trim.CODES) - 1} 1", *read_sweep(vdd, False)]
    for code in trim.CODES:
        lines += read_point(code, walk_step(code), ("code", "ptat", "sink"), results)
    return lines


def temperature_steps(start, end, targets):
    """Equal steps of at most 2.5 C from start to end that land on every target between them."""
    span = end - start
    inside = [t for t in targets if min(start, end) <= t <= max(start, end)]
    for count in range(max(1, math.ceil(abs(span) / TEMPERATURE_MAX_STEP - 1e-9)), 1000):
        step = span / count
        if all(abs((t - start) / step - round((t - start) / step)) < 1e-9 for t in inside):
            return step, count
    raise ValueError(f"no steps from {start:g} to {end:g} C land on {inside}")


def temperature_control(code, temperatures, start, vdd, results):
    """One code at each temperature, in sweeps outward from start.

    Each sweep starts from a full operating point at start and goes on from the last solution. At
    ss, 1.14 V and 0 C a full operating point of the core found no solution, and on the extracted
    core at fast_hot one sample lost its way in a step of 4.6 C.
    """
    lines = [f"alter vwalk dc={walk_step(code)}"]
    taken = set()
    for end in sorted({min(temperatures), max(temperatures)} - {start}):
        step, _ = temperature_steps(start, end, temperatures)
        # Stop half a step past the end: ngspice adds the steps up and drops an end point that the
        # sum overshoots, then reads the index past it as the last point with only a warning.
        lines += [f"dc temp {start:.17g} {end + step / 2:.17g} {step:.17g}", *read_sweep(vdd, True)]
        for index, temperature in enumerate(temperatures):
            if index in taken or not min(start, end) <= temperature <= max(start, end):
                continue
            lines += read_point(index, round((temperature - start) / step), ("code", "temp", "ptat", "sink"), results)
            taken.add(index)
    missed = [temperature for index, temperature in enumerate(temperatures) if index not in taken]
    if missed:
        raise ValueError(f"no sweep from {start:g} C reaches {missed}")
    return lines


def deck(title, header, netlist, control, state_lines=None):
    """The search's deck; state_lines (sources and node sets of one rotation state) make it the
    rotating core's."""
    if state_lines is None:
        # two of the 60 draws of the CI run of 28eb989 (fast_hot samples 13 and 15) found no
        # operating point at code 8 without it
        circuit = [CIRCUIT.replace("{core}", CORE), f".include {ROOT / 'benches' / 'core_start.inc'}"]
    else:
        circuit = [CIRCUIT.replace("{core}", ROTATING_CORE), *state_lines]
    # reltol 1e-6: with the project's 1e-4, sweep points at slow_cold stopped up to 3e-5 short in
    # mu (0.02 C), which a full operating point at the same temperature did not
    return "\n".join(
        [
            title,
            f".include {header}",
            f".include {netlist}",
            *circuit,
            ".control",
            "set num_threads=1",
            "set numdgt=10",
            "option reltol=1e-6",
            "save i(vint) i(vsum) i(vdump) v(trim3) v(trim2) v(trim1) v(trim0)",
            *control,
            ".endc",
            ".end",
            "",
        ]
    )


def read_results(path, points, temperature_swept=False):
    """mu at each (code, temperature) from the deck's results file of "pointN_ptat = value" lines.

    The code that the trim pins carried must be the one asked for, and so must the temperature
    where it was swept.
    """
    values = ngspice.read_assignments(path)

    parts = ("code", "temp", "ptat", "sink") if temperature_swept else ("code", "ptat", "sink")
    expected = {f"point{index}_{part}" for index in range(len(points)) for part in parts}
    unknown = sorted(set(values) - expected)
    if unknown:
        raise ValueError(f"{path}: unknown names {unknown}")

    mus = []
    for index, (code, temperature) in enumerate(points):
        where = f"code {code} at {temperature:g} C"
        point = {part: values.get(f"point{index}_{part}") for part in parts}
        if None in point.values():
            raise ValueError(f"{path}: no result for {where}")
        if abs(point["code"] - code) > SAME_POINT:
            raise ValueError(f"{path}: {where} was read with the trim pins at code {point['code']:g}")
        if temperature_swept and abs(point["temp"] - temperature) > SAME_POINT:
            raise ValueError(f"{path}: {where} was read at {point['temp']:g} C")
        # the held sources take P in and give the sink current out
        if point["ptat"] <= 0 or point["sink"] <= point["ptat"]:
            raise ValueError(f"{path}: {where} gives P {point['ptat']:.4g} A against a sink of {point['sink']:.4g} A")
        mus.append(point["ptat"] / point["sink"])
    return mus


def run(directory, name, control, environment, state_lines=None, output=None):
    """One ngspice run of the trim search's deck, retried once with more iterations if it fails."""
    title = f"{name}: current core and sink at {environment['corner']}, {environment['sample']}"
    control = [*environment.get("options", []), *control]
    (results,) = ngspice.run(directory, name, lambda first: deck(title, environment["header"], environment["netlist"],
                                                                 [*first, *control], state_lines),
                             [output or f"{name}.txt"], retry=True)
    return results


def state_lines(state, start, environment):
    """Sources and node sets of one rotation state, or None for the core that does not rotate."""
    if start is None:
        return None
    return rotation.sources(state, environment["vdd"]) + rotation.nodesets(start, state, vdd=environment["vdd"])


def simulate_start(directory, environment):
    """State 0's operating point at code 8 and 37 C, the start of every state's decks, which
    solve again at reltol 1e-6 from it."""
    lines = rotation.sources(0, environment["vdd"]) + [f".include {ROOT / 'benches' / 'core_start_rotating.inc'}"]

    def start_deck(name, options):
        control = [*environment.get("options", []), "set filetype=ascii", "save all", *options,
                   f"option temp={trim.TRIM_TEMPERATURE:g}", "op", f"write {name}.raw all"]
        title = f"{name}: current core and sink at {environment['corner']}, {environment['sample']}"
        return deck(title, environment["header"], environment["netlist"], control, lines)

    return rotation.solve_start(directory, start_deck)


def simulate_codes(directory, name, temperature, environment, state=0, start=None):
    """mu of every code at one temperature."""
    control = code_search_control(temperature, environment["vdd"], f"{name}.txt")
    results = run(directory, name, control, environment, state_lines(state, start, environment))
    return read_results(results, [(code, temperature) for code in trim.CODES])


def simulate_temperatures(directory, name, code, temperatures, start, environment, state=0, operating_point=None):
    """mu of one code at each temperature."""
    control = temperature_control(code, temperatures, start, environment["vdd"], f"{name}.txt")
    results = run(directory, name, control, environment, state_lines(state, operating_point, environment))
    return read_results(results, [(code, temperature) for temperature in temperatures], temperature_swept=True)


def read_environment(environ=os.environ):
    keys = {
        "header": "SIGNOFF_HEADER",
        "netlist": "SIGNOFF_NETLIST",
        "directory": "SIGNOFF_DIR",
        "vdd": "SIGNOFF_VDD",
        "corner": "SIGNOFF_CORNER",
    }
    missing = [key for key in keys.values() if not environ.get(key)]
    if missing:
        raise ValueError(f"not run by signoff: {', '.join(missing)} unset")
    environment = {name: environ[key] for name, key in keys.items()}
    environment["vdd"] = float(environment["vdd"])
    seed = environ.get("SIGNOFF_SEED", "")
    environment["sample"] = f"sample {seed}" if seed else "no mismatch"
    return environment


def figures(curve, mu_by_code, mu_by_temperature, code):
    """Figures of one sample from its code search and its run at the check temperatures."""
    if abs(mu_by_temperature[trim.TRIM_TEMPERATURE] - mu_by_code[code]) > SAME_DRAW:
        raise ValueError(
            f"code {code} at {trim.TRIM_TEMPERATURE:g} C gives mu {mu_by_code[code]:.6f} in the search "
            f"but {mu_by_temperature[trim.TRIM_TEMPERATURE]:.6f} in the temperature run: not the same draw"
        )
    result = {
        "untrimmed_error_degc": trim.untrimmed_error(curve, mu_by_code),
        "code": code,
        "reach_used_pct": trim.reach_used_pct(code),
        "trimmed_error_degc": trim.worst_error(curve, mu_by_temperature),
    }
    for temperature, error in trim.errors(curve, mu_by_temperature).items():
        result[f"trimmed_error_{temperature:.0f}c_degc"] = error
    return result


def state_average(runs):
    """mu of the rotating core at each point: the mean of the states' mu. Each state lasts a tenth of
    the conversion and the loop balances within it, so each adds its own share of packets."""
    if len(runs) != rotation.STATES:
        raise ValueError(f"{len(runs)} states run, not {rotation.STATES}")
    return [sum(mus) / len(mus) for mus in zip(*runs)]


def check_states(by_code, by_temperature, code):
    """Each state's temperature run must read its code search's mu at the chosen code and 37 C."""
    at_trim = trim.CHECK_TEMPERATURES.index(trim.TRIM_TEMPERATURE)
    for state, (codes, temperatures) in enumerate(zip(by_code, by_temperature)):
        if abs(temperatures[at_trim] - codes[trim.CODES.index(code)]) > SAME_DRAW:
            raise ValueError(f"state {state}: code {code} at {trim.TRIM_TEMPERATURE:g} C gives mu "
                             f"{codes[trim.CODES.index(code)]:.6f} in the search but {temperatures[at_trim]:.6f} "
                             "in the temperature run: not the same draw")


def search_rotating(curve, environment):
    directory = environment["directory"]
    start = simulate_start(directory, environment)

    # CODE SEARCH AT 37 C
    runs = [simulate_codes(directory, f"codes_state{state}", trim.TRIM_TEMPERATURE, environment, state, start)
            for state in range(rotation.STATES)]
    mu_by_code = dict(zip(trim.CODES, state_average(runs)))
    code = trim.pick_code(curve, mu_by_code)

    # CHOSEN CODE OVER TEMPERATURE
    swept = [simulate_temperatures(directory, f"temperatures_state{state}", code, trim.CHECK_TEMPERATURES,
                                   trim.TRIM_TEMPERATURE, environment, state, start)
             for state in range(rotation.STATES)]
    check_states(runs, swept, code)
    mu_by_temperature = dict(zip(trim.CHECK_TEMPERATURES, state_average(swept)))

    return figures(curve, mu_by_code, mu_by_temperature, code)


def search(curve, environment):
    directory = environment["directory"]

    # CODE SEARCH AT 37 C
    mus = simulate_codes(directory, "codes", trim.TRIM_TEMPERATURE, environment)
    mu_by_code = dict(zip(trim.CODES, mus))
    code = trim.pick_code(curve, mu_by_code)

    # CHOSEN CODE OVER TEMPERATURE
    mus = simulate_temperatures(
        directory, "temperatures", code, trim.CHECK_TEMPERATURES, trim.TRIM_TEMPERATURE, environment
    )
    mu_by_temperature = dict(zip(trim.CHECK_TEMPERATURES, mus))

    return figures(curve, mu_by_code, mu_by_temperature, code)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curve", default=str(CURVE))
    parser.add_argument("--rotating", action="store_true", help="the core of rotating npn groups")
    parser.add_argument("--gmin", type=float, help="ngspice's gmin in S, for the check of junction leakage")
    args = parser.parse_args(argv)

    try:
        curve = trim.read_curve(args.curve)
        environment = read_environment()
        if args.gmin is not None:
            if not 0 < args.gmin <= 1e-9:
                raise ValueError(f"gmin {args.gmin:g} S outside 0 to 1e-9 S")
            environment["options"] = [f"option gmin={args.gmin:g}"]
        result = (search_rotating if args.rotating else search)(curve, environment)
    except (OSError, ValueError, ngspice.SimulationError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
