"""The rotating core stepped through its ten states in one transient, against each state's DC currents."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import ngspice  # noqa: E402
import rotation  # noqa: E402
import trim  # noqa: E402
import trim_search  # noqa: E402

DWELL = 100e-6
SETTLED = 20e-6
EDGE = 1e-9


def state_sources(vdd, dwell=DWELL):
    """PWL sel lines and chop that hold state k from k dwell to (k + 1) dwell, as the control steps them."""
    lines = []
    for line in [f"sel{group}" for group in range(rotation.STATES)] + ["chop"]:
        def level(state):
            high = state % 2 == 1 if line == "chop" else line == f"sel{state}"
            return vdd if high else 0.0
        points = [f"0 {level(0):g}"]
        for state in range(1, rotation.STATES):
            start = state * dwell
            points.append(f"{start:.9g} {level(state - 1):g} {start + EDGE:.9g} {level(state):g}")
        name = "Vchop" if line == "chop" else f"V{line}"
        lines.append(f"{name} {line} 0 pwl({' '.join(points)})")
    return lines


def transient_control(dwell, results):
    lines = ["option reltol=1e-4 abstol=1e-14", f"option temp={trim.TRIM_TEMPERATURE:g}",
             f"tran 20n {rotation.STATES * dwell:.9g} 0 100n"]
    names = []
    for state in range(rotation.STATES):
        end = (state + 1) * dwell
        for part, vector in (("ptat", "i(vint)"), ("sum", "i(vsum)"), ("dump", "i(vdump)")):
            lines.append(f"meas tran whole{state}_{part} avg {vector} from={state * dwell:.9g} to={end:.9g}")
            lines.append(f"meas tran settled{state}_{part} avg {vector} from={end - SETTLED:.9g} to={end:.9g}")
            names += [f"whole{state}_{part}", f"settled{state}_{part}"]
    return lines + [f"print {' '.join(names)} > {results}"]


def dc_control(results):
    return [f"option temp={trim.TRIM_TEMPERATURE:g}", "op", "let ptat = i(vint)", "let sink = -(i(vsum) + i(vdump))",
            f"print ptat sink > {results}"]


def mu_of(values, prefix, state):
    """mu of one state from its P into the summing node and the sink through both switches."""
    keys = [f"{prefix}{state}_{part}" for part in ("ptat", "sum", "dump")]
    missing = [key for key in keys if key not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    ptat, held_sum, held_dump = (values[key] for key in keys)
    sink = -(held_sum + held_dump)
    if ptat <= 0 or sink <= ptat:
        raise ValueError(f"state {state}: P {ptat:.4g} A against a sink of {sink:.4g} A")
    return ptat / sink


def figures(transient, dc_mus):
    """Worst settled state against its DC mu, and the mean over whole states against the DC mean, in ppm."""
    if len(dc_mus) != rotation.STATES:
        raise ValueError(f"{len(dc_mus)} DC states, not {rotation.STATES}")
    settled = [mu_of(transient, "settled", state) for state in range(rotation.STATES)]
    whole = [mu_of(transient, "whole", state) for state in range(rotation.STATES)]
    dc_mean = sum(dc_mus) / len(dc_mus)
    return {
        "mu": dc_mean,
        "settled_error_ppm": max((abs(mu / dc - 1) * 1e6 for mu, dc in zip(settled, dc_mus))),
        "dwell_error_ppm": (sum(whole) / len(whole) / dc_mean - 1) * 1e6,
    }


def simulate(environment):
    directory = environment["directory"]
    start = trim_search.simulate_start(directory, environment)

    dc_mus = []
    for state in range(rotation.STATES):
        name = f"dc_state{state}"
        results = trim_search.run(directory, name, dc_control(f"{name}.txt"), environment,
                                  trim_search.state_lines(state, start, environment))
        values = ngspice.read_assignments(results)
        if set(values) != {"ptat", "sink"}:
            raise ValueError(f"{results}: expected ptat and sink, read {sorted(values)}")
        if values["ptat"] <= 0 or values["sink"] <= values["ptat"]:
            raise ValueError(f"{results}: P {values['ptat']:.4g} A against a sink of {values['sink']:.4g} A")
        dc_mus.append(values["ptat"] / values["sink"])

    lines = state_sources(environment["vdd"]) + rotation.nodesets(start, 0, vdd=environment["vdd"])
    results = trim_search.run(directory, "states", transient_control(DWELL, "states.txt"), environment, lines)
    return figures(ngspice.read_assignments(results), dc_mus)


def main():
    try:
        result = simulate(trim_search.read_environment())
    except (OSError, ValueError, ngspice.SimulationError) as error:
        print(f"rotation_states: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
