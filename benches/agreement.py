"""The model's 256-cycle count from reset against a transistor conversion at the same corner."""

import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import conversion  # noqa: E402
import dc  # noqa: E402
import ngspice  # noqa: E402
import rotation_states  # noqa: E402
import trim  # noqa: E402
import zamtherm_model as model  # noqa: E402

DECK = ROOT / "benches" / "conversion.sp"
CYCLES = 256
MODEL_DRAW = 300


def transistor_deck(environment, directory, deck=DECK, root=ROOT):
    """The conversion bench's own deck, with the kit and cells of this run in front of it.

    Each compiled control that d_cosim loads is copied into the run folder and named from there,
    as signoff does for the conversion bench: ngspice lowercases the path once an init file has
    run, so a build under a folder with a capital letter would not be found.
    """
    title, _, body = deck.read_text().partition("\n")
    if "$ROOT" not in body:
        raise ValueError(f"{deck}: no $ROOT to place the control's build")
    body = body.replace("$ROOT", str(root))
    builds = re.findall(r'sim_args=\["([^"]+)"\]', body)
    for index, build in enumerate(builds):
        # d_cosim runs a missing build with no ports and no message, so the deck would only fail
        # later at its measures
        if not Path(build).is_file():
            raise FileNotFoundError(f"{build}: the compiled control is missing (make rtl)")
        shutil.copyfile(build, Path(directory) / f"control{index}")
        body = body.replace(f'sim_args=["{build}"]', f'sim_args=["./control{index}"]')
    return "\n".join([title, f".include {environment['header']}", f".include {environment['netlist']}", body])


def transistor_count(environment):
    directory = Path(environment["directory"])
    text = transistor_deck(environment, directory)
    (raw,) = ngspice.run(directory, "conversion", lambda first: text, ["conversion_raw"])
    values = conversion.read_raw(raw)
    if int(values["cycles"]) != CYCLES:
        raise ValueError(f"the conversion deck ran {values['cycles']:g} cycles, not {CYCLES}")
    return conversion.figures(values)["count"]


def model_count(environment):
    """The same corner's blocks at trim code 8, the code the conversion deck sets, stepped through the
    rotation states as the control steps them in a conversion of CYCLES: the model's count from the
    states' currents as a transient of the core through the same steps gives them, and from their
    DC currents.

    The core settles for tens of microseconds after each step, longer than a state lasts here, and
    each step left 27 fC on the integrator beyond the states' DC currents on average (rotation_states,
    tt, sample 1, drawn core with its zero-bias dummy units left out), 1.2 counts in this conversion.
    """
    supply, temperature = environment["vdd"], environment["temperature"]
    with dc.States(environment, temperature) as states:
        points = states.codes(temperature, every=False)[trim.NOMINAL_CODE]
        start = states.start
    biases = [point.bias for point in points]
    leakage, _ = blocks.simulate_leakage(environment, sum(biases) / len(biases), temperature, temperature,
                                         temperature)
    leakage = leakage[round(temperature, 6)]
    currents = blocks.StateCurrents.from_points(points, leakage)
    converter = blocks.Converter(environment, currents.mean(), [(supply, temperature)])
    dc_count = converter.count(currents, supply, temperature, MODEL_DRAW, cycles=CYCLES)

    # STEPS
    dwells = [length * model.PERIOD for _, length in model.rotation_schedule(CYCLES)]
    transient = rotation_states.run_transient(environment, start, dwells, temperature)
    stepped = blocks.StateCurrents.from_points(rotation_states.state_points(transient, biases), leakage)
    return converter.count(stepped, supply, temperature, MODEL_DRAW, cycles=CYCLES), dc_count


def main():
    try:
        environment = blocks.read_environment()
        modelled, modelled_dc = model_count(environment)
        simulated = transistor_count(environment)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"model_count = {modelled}")
    print(f"model_dc_count = {modelled_dc}")
    print(f"transistor_count = {simulated}")
    print(f"count_delta = {abs(modelled - simulated)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
