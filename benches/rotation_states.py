"""The current core stepped through its ten rotation states in one transient, against each state's DC currents."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import dc  # noqa: E402
import ngspice  # noqa: E402
import rotation  # noqa: E402
import trim  # noqa: E402

# A 256-cycle conversion gives each state 25.6 periods of 1 us, the 8192-cycle one 819.2.
DWELL = 25.6e-6
SETTLED = 20e-6
EDGE = 1e-9
PERIOD = 1e-6


def starts_of(dwells):
    """When each state begins, and when the last one ends."""
    if len(dwells) != rotation.STATES or any(dwell <= 0 for dwell in dwells):
        raise ValueError(f"expected a positive dwell for each of the {rotation.STATES} states, got {list(dwells)}")
    starts = [0.0]
    for dwell in dwells:
        starts.append(starts[-1] + dwell)
    return starts


def state_sources(vdd, dwells=(DWELL,) * rotation.STATES):
    """PWL sel lines and chop that hold state k for dwells[k], as the control steps them."""
    starts = starts_of(dwells)
    lines = []
    for line in [f"sel{group}" for group in range(rotation.STATES)] + ["chop"]:
        def level(state):
            high = state % 2 == 1 if line == "chop" else line == f"sel{state}"
            return vdd if high else 0.0
        points = [f"0 {level(0):g}"]
        for state in range(1, rotation.STATES):
            points.append(f"{starts[state]:.9g} {level(state - 1):g} {starts[state] + EDGE:.9g} {level(state):g}")
        name = "Vchop" if line == "chop" else f"V{line}"
        lines.append(f"{name} {line} 0 pwl({' '.join(points)})")
    return lines


def transient_control(dwells, temperature, results):
    starts = starts_of(dwells)
    lines = ["option reltol=1e-4 abstol=1e-14", f"option temp={temperature:g}", f"tran 20n {starts[-1]:.9g} 0 100n"]
    names = []
    for state in range(rotation.STATES):
        begin, end = starts[state], starts[state + 1]
        settled = max(begin, end - SETTLED)
        for part, vector in (("ptat", "i(vptat)"), ("switch", "i(vswitch)"), ("dump", "i(vdump)")):
            lines.append(f"meas tran whole{state}_{part} avg {vector} from={begin:.9g} to={end:.9g}")
            lines.append(f"meas tran settled{state}_{part} avg {vector} from={settled:.9g} to={end:.9g}")
            names += [f"whole{state}_{part}", f"settled{state}_{part}"]
    return lines + [f"print {' '.join(names)} > {results}"]


def transient_deck(environment, start, dwells=(DWELL,) * rotation.STATES, temperature=trim.TRIM_TEMPERATURE):
    """The core and sink through the ten states with the packet on, started from state 0's
    operating point."""
    vdd = environment["vdd"]
    title = f"states: current core and sink at {environment['corner']}, {environment['sample']}"
    return "\n".join([title, f".include {environment['header']}", f".include {environment['netlist']}",
                      dc.circuit(vdd, sources=state_sources(vdd, dwells)), "* START",
                      *rotation.nodesets(start, 0, vdd=vdd), ".control", "set num_threads=1", "set numdgt=10",
                      "save i(vptat) i(vswitch) i(vdump)", *environment.get("options", []),
                      *transient_control(dwells, temperature, "states.txt"), ".endc", ".end", ""])


def currents_of(values, prefix, state):
    """P into the summing node, the switch's current and the dump switch's, with the packet on."""
    keys = [f"{prefix}{state}_{part}" for part in ("ptat", "switch", "dump")]
    missing = [key for key in keys if key not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    ptat, switch, dump = (values[key] for key in keys)
    # the held dump source gives the dump switch its leakage, so its reading is negative
    if ptat <= 0 or switch - dump <= ptat:
        raise ValueError(f"state {state}: P {ptat:.4g} A against a sink of {switch - dump:.4g} A")
    return ptat, switch, dump


def state_points(values, biases):
    """Each state's DC point as the transient delivers it, averaged over the state's whole dwell."""
    points = []
    for state, bias in enumerate(biases):
        ptat, switch, dump = currents_of(values, "whole", state)
        points.append(dc.Point(ptat=ptat, net_on=ptat - switch, sink_input=switch - dump, bias=bias,
                               dump_leakage=-dump))
    return points


def run_transient(environment, start, dwells, temperature):
    text = transient_deck(environment, start, dwells, temperature)
    (results,) = ngspice.run(Path(environment["directory"]), "states", lambda first: text, ["states.txt"])
    return ngspice.read_assignments(results)


def figures(transient, dc_points, dwell=DWELL):
    """Each state against its DC point: the worst settled state and the mean over whole states in
    ppm of mu, and the charge that each step leaves on the integrator beyond the DC currents', as a
    mean over the nine steps and in counts over one conversion of ten dwells."""
    if len(dc_points) != rotation.STATES:
        raise ValueError(f"{len(dc_points)} DC states, not {rotation.STATES}")
    dc_mus = [ptat / sink for ptat, sink in dc_points]
    settled, whole = [], []
    for state in range(rotation.STATES):
        for prefix, found in (("settled", settled), ("whole", whole)):
            ptat, switch, dump = currents_of(transient, prefix, state)
            found.append((ptat, switch - dump))
    dc_mean = sum(dc_mus) / len(dc_mus)
    whole_mean = sum(ptat / sink for ptat, sink in whole) / len(whole)
    # charge on Cint over a state beyond what its DC currents balance: P in, mu_dc of the sink out
    charges = [dwell * (ptat - mu * sink) for (ptat, sink), mu in zip(whole, dc_mus)]
    steps = charges[1:]
    sink = sum(point[1] for point in dc_points) / len(dc_points)
    return {
        "mu": dc_mean,
        "settled_error_ppm": max(abs(ptat / sink_ / dc - 1) * 1e6 for (ptat, sink_), dc in zip(settled, dc_mus)),
        "dwell_error_ppm": (whole_mean / dc_mean - 1) * 1e6,
        "step_charge_fc": sum(steps) / len(steps) * 1e15,
        "step_charge_worst_fc": max(steps, key=abs) * 1e15,
        "step_count_error": sum(steps) / (sink * PERIOD),
    }


def simulate(environment, dwell=DWELL):
    with dc.States(environment) as states:
        codes = states.codes(trim.TRIM_TEMPERATURE, every=False)
        start = states.start
    dc_points = [(point.ptat, point.sink_input) for point in codes[trim.NOMINAL_CODE]]
    transient = run_transient(environment, start, (dwell,) * rotation.STATES, trim.TRIM_TEMPERATURE)
    return figures(transient, dc_points, dwell)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dwell", type=float, default=DWELL, help="time in each state, s")
    args = parser.parse_args(argv)
    try:
        if not SETTLED <= args.dwell <= 1e-3:
            raise ValueError(f"a dwell of {args.dwell:g} s outside {SETTLED:g} s to 1 ms")
        result = simulate(blocks.read_environment(), args.dwell)
    except (OSError, ValueError, ngspice.SimulationError) as error:
        print(f"rotation_states: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
