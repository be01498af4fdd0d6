"""Temperature noise of one 8192-cycle conversion, an estimate from .noise of the core, sink and integrator."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise_spectra as noise  # noqa: E402
import ngspice  # noqa: E402


def main():
    try:
        results = noise.simulate(noise.read_environment())
        figures = noise.estimate(results)
        cycle = noise.cycle_noise(results)
    except (OSError, ValueError, ngspice.SimulationError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(noise.NOTE, file=sys.stderr)
    figures["sigma_q_per_cycle"] = cycle["sigma_q_per_cycle"]
    figures["vint_rms_uv"] = 1e6 * cycle["vint_rms"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
