"""Noise of one conversion from ngspice .noise runs of the current core, the sink and the integrator OTA."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import dc  # noqa: E402
import ngspice  # noqa: E402
import rotation  # noqa: E402
import trim  # noqa: E402

CYCLE = 1e-6
CYCLES = 8192
CONVERSION = CYCLES * CYCLE
LOW_FREQUENCY = 1.0                  # flicker makes the variance depend on it
NYQUIST = 0.5 / CYCLE
POINTS_PER_DECADE = 100
CHECK_POINTS_PER_DECADE = 50
GRID_AGREEMENT = 0.01
CORE_SWEEP_END = 1e6                 # a dec sweep to 500 kHz stops at 490 kHz
OTA_SWEEP_END = 100e6                # past the OTA's unity-gain band
WHITE_FIT_END = 5e3
WHITE_FIT_TOLERANCE = 0.05
TEMPERATURE_STEP = 1.0
SAME_POINT = 1e-6
VCM = 0.6
VCM_TOLERANCE = 0.01

NOTE = (
    "noise: an estimate from .noise at the operating point, since ngspice has no periodic noise analysis; "
    "the switching of the sink and the comparator's decision noise are not in it"
)

# mu = P/S. Its small-signal gain at the noise run's own operating point is dP/S0 - P0 dS/S0^2, so
# one run keeps the correlation of P and S, which share the PTAT part. The 1 nA floor keeps the
# division finite while ngspice searches the operating point. The packet is on, so S is the
# switch's current and the dump switch's leakage.
MU_SOURCE = "Bmu mu_out 0 V = i(Vptat) / max(i(Vswitch) - i(Vdump), 1n)"

# The core runs in rotation state 0. The states differ by the npn groups' mismatch, a percent or
# so of P, and the noise comes from the mirrors, which no state changes.
NOISE_STATE = 0

# The bias is the C copy's current from the core run, from an ideal source, so the copy's noise is
# not in the OTA's.
OTA_CIRCUIT = """\
Xota vdda 0 vcm sum vint ibias vdda integrator_ota

Vdda vdda 0 {{vdd}}
Vvcm vcm 0 {vcm}
Ibias vdda ibias {bias:.10g}
"""


@dataclass
class Results:
    temperature: float
    ptat: float                      # P0, A
    sink: float                      # S0, A
    bias: float                      # C copy into ic_ota, A
    mu_by_temperature: dict
    mu_noise: tuple                  # frequency, 1/Hz
    mu_noise_check: tuple            # the same on the coarser grid
    sum_admittance: tuple            # frequency, S (complex)
    ota_input_noise: tuple           # frequency, V^2/Hz
    ota_output_noise: tuple          # frequency, V^2/Hz at vint


# DECKS
def deck(title, environment, circuit, control):
    lines = [title, f".include {environment['header']}", f".include {environment['netlist']}", circuit]
    lines += [".control", "set num_threads=1", "set numdgt=10", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def noise_sweep(output, source, points, end, files):
    """ngspice leaves the integrated plot current after noise, so the spectra are one plot back."""
    lines = [f"noise {output} {source} dec {points} {LOW_FREQUENCY:g} {end:g}", "setplot previous"]
    return lines + [f"wrdata {name} {vector}" for name, vector in files.items()]


def temperatures(temperature):
    return [temperature - TEMPERATURE_STEP, temperature, temperature + TEMPERATURE_STEP]


def core_control(temperature):
    lines = [
        "option reltol=1e-6",
        f"option temp={temperature:g}",
        "alter vwalk dc=0",
        "alter vpacket dc=1",
        "op",
        "let op_ptat = i(vptat)",
        "let op_sink = i(vswitch) - i(vdump)",
        "let op_bias = i(vcopy)",
        "let op_mu = v(mu_out)",
        "print op_ptat op_sink op_bias op_mu >> core_op.txt",
        # noise needs an input source with an AC value, and only its output spectrum is used; ip_int
        # and the switch's side are one node in the converter, and vsum holds both
        "alter @vsum[acmag]=1",
        *noise_sweep("v(mu_out)", "vsum", POINTS_PER_DECADE, CORE_SWEEP_END, {"mu_noise": "onoise_spectrum"}),
        *noise_sweep(
            "v(mu_out)", "vsum", CHECK_POINTS_PER_DECADE, CORE_SWEEP_END, {"mu_noise_check": "onoise_spectrum"}
        ),
        f"ac dec {POINTS_PER_DECADE} {LOW_FREQUENCY:g} {CORE_SWEEP_END:g}",
        "let sum_admittance = -i(vsum)",
        "wrdata sum_admittance sum_admittance",
        "alter @vsum[acmag]=0",
        # the slope of mu, from a sweep through the temperatures around the operating point
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc temp {temperature - TEMPERATURE_STEP:g} {temperature + 1.5 * TEMPERATURE_STEP:g} {TEMPERATURE_STEP:g}",
        *dc.LETS,
        f"wrdata core_temperatures.txt {' '.join(dc.COLUMNS)}",
    ]
    return lines


def core_deck(environment):
    title = f"core_noise: current core and sink at {environment['corner']}, {environment['sample']}"
    circuit = "\n".join([dc.circuit(environment["vdd"], NOISE_STATE), "* MU", MU_SOURCE, "* START",
                         *rotation.start_nodesets(environment["vdd"], NOISE_STATE), ""])
    return deck(title, environment, circuit, core_control(environment["temperature"]))


def ota_deck(environment, bias):
    title = f"ota_noise: integrator OTA in reset at {environment['corner']}, {environment['sample']}"
    control = [
        "op",
        "let op_vint = v(vint)",
        "print op_vint >> ota_op.txt",
        "alter @vvcm[acmag]=1",
        *noise_sweep(
            "v(vint)",
            "vvcm",
            POINTS_PER_DECADE,
            OTA_SWEEP_END,
            {"ota_input_noise": "inoise_spectrum", "ota_output_noise": "onoise_spectrum"},
        ),
    ]
    return deck(title, environment, OTA_CIRCUIT.format(vcm=VCM, bias=bias), control)


# READING
def read_values(path, names):
    """Lines of "name = value", each of the names exactly once."""
    values = ngspice.read_assignments(path)
    unexpected = sorted(set(values) - set(names))
    if unexpected:
        raise ValueError(f"{path}: unexpected {', '.join(unexpected)}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_columns(path, count):
    rows = []
    with open(path) as text:
        for number, line in enumerate(text, 1):
            fields = line.split()
            if len(fields) != count:
                raise ValueError(f"{path}:{number}: expected {count} columns: {line.strip()!r}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    table = np.array(rows)
    if len(rows) < 10 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: fewer than 10 rows, or values that are not finite")
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies not positive and rising")
    return frequency, table[:, 1:]


def read_spectrum(path):
    """A wrdata noise spectrum, squared into a density per hertz (ngspice writes it per root hertz)."""
    frequency, values = read_columns(path, 2)
    density = values[:, 0]
    if np.any(density <= 0):
        raise ValueError(f"{path}: a noise density that is zero or negative")
    return frequency, density**2


def read_admittance(path):
    frequency, values = read_columns(path, 3)
    return frequency, values[:, 0] + 1j * values[:, 1]


def read_op(path):
    values = read_values(path, ("op_ptat", "op_sink", "op_bias", "op_mu"))
    ptat, sink, mu = values["op_ptat"], values["op_sink"], values["op_mu"]
    if ptat <= 0 or sink <= ptat or values["op_bias"] <= 0:
        raise ValueError(f"{path}: P {ptat:.4g} A, S {sink:.4g} A, bias {values['op_bias']:.4g} A")
    if abs(mu - ptat / sink) > SAME_POINT:
        raise ValueError(f"{path}: mu_out {mu:.8f} is not P/S = {ptat / sink:.8f}")
    return values


# SIMULATION
def read_environment(environ=os.environ):
    keys = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "directory": "SIGNOFF_DIR",
            "vdd": "SIGNOFF_VDD", "temperature": "SIGNOFF_TEMP", "corner": "SIGNOFF_CORNER"}
    missing = [key for key in keys.values() if not environ.get(key)]
    if missing:
        raise ValueError(f"not run by signoff: {', '.join(missing)} unset")
    environment = {name: environ[key] for name, key in keys.items()}
    environment["vdd"] = float(environment["vdd"])
    environment["temperature"] = float(environment["temperature"])
    seed = environ.get("SIGNOFF_SEED", "")
    environment["sample"] = f"sample {seed}" if seed else "no mismatch"
    return environment


def read_temperatures(path, temperatures):
    """mu at each temperature of the core's sweep, checked against what was asked for."""
    rows = dc.read_table(path)
    if len(rows) != len(temperatures):
        raise ValueError(f"{path}: {len(rows)} points, not {len(temperatures)}")
    mus = []
    for temperature, row in zip(temperatures, rows):
        where = f"{path} at {temperature:g} C"
        dc.check_point(row, where, code=trim.NOMINAL_CODE, packet=1, temperature=temperature)
        mus.append(dc.Point.from_row(row).mu)
    return mus


def simulate(environment):
    directory = Path(environment["directory"])
    temperature = environment["temperature"]

    # CORE AND SINK
    outputs = ("core_op.txt", "mu_noise", "mu_noise_check", "sum_admittance", "core_temperatures.txt")
    ngspice.run(directory, "core_noise", lambda first: core_deck(environment), outputs)
    op = read_op(directory / "core_op.txt")
    mus = read_temperatures(directory / "core_temperatures.txt", temperatures(temperature))
    if abs(mus[1] - op["op_mu"]) > SAME_POINT:
        raise ValueError(f"mu {op['op_mu']:.8f} at the operating point, {mus[1]:.8f} at {temperature:g} C in the sweep")

    # INTEGRATOR OTA
    outputs = ("ota_op.txt", "ota_input_noise", "ota_output_noise")
    ngspice.run(directory, "ota_noise", lambda first: ota_deck(environment, op["op_bias"]), outputs)
    vint = read_values(directory / "ota_op.txt", ("op_vint",))["op_vint"]
    if abs(vint - VCM) > VCM_TOLERANCE:
        raise ValueError(f"vint {vint:.4f} V in reset, not at vcm: the OTA is not in unity feedback")

    return Results(
        temperature=temperature,
        ptat=op["op_ptat"],
        sink=op["op_sink"],
        bias=op["op_bias"],
        mu_by_temperature=dict(zip(temperatures(temperature), mus)),
        mu_noise=read_spectrum(directory / "mu_noise"),
        mu_noise_check=read_spectrum(directory / "mu_noise_check"),
        sum_admittance=read_admittance(directory / "sum_admittance"),
        ota_input_noise=read_spectrum(directory / "ota_input_noise"),
        ota_output_noise=read_spectrum(directory / "ota_output_noise"),
    )


# ARITHMETIC
def fine_grid(low, high, conversion):
    """Log steps of 0.05% where they are shorter than 1/32 of the sinc's null spacing, linear steps above."""
    step = 1 / (32 * conversion)
    ratio = 1.0005
    corner = min(max(step / (ratio - 1), low), high)
    logarithmic = np.geomspace(low, corner, max(2, math.ceil(math.log(corner / low) / math.log(ratio)) + 1))
    linear = np.linspace(corner, high, max(2, math.ceil((high - corner) / step) + 1))
    return np.concatenate([logarithmic, linear[1:]])


def interpolate(frequency, density, grid):
    """Power law between the simulated points."""
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"spectrum of {frequency[0]:g} to {frequency[-1]:g} Hz misses {grid[0]:g} to {grid[-1]:g} Hz")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def trapezoid(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def filtered_variance(frequency, density, conversion=CONVERSION, low=LOW_FREQUENCY, high=NYQUIST):
    """Variance of the mean over one conversion, from a one-sided density: integral of S(f) sinc^2(pi f T) df.

    The sinc is evaluated on a fine grid, because 100 simulated points a decade are wider than its
    nulls above a few kHz, while the density is smooth and is interpolated.
    """
    grid = fine_grid(low, high, conversion)
    return trapezoid(grid, interpolate(frequency, density, grid) * np.sinc(grid * conversion) ** 2)


def band_power(frequency, density, low, high):
    grid = np.geomspace(low, high, max(2, math.ceil(math.log10(high / low) * 2000) + 1))
    return trapezoid(grid, interpolate(frequency, density, grid))


def white_floor(frequency, density, low=LOW_FREQUENCY, high=WHITE_FIT_END):
    """White level W of a fit W + K / f^a to the density from low to high, by relative error."""
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 10:
        raise ValueError(f"fewer than 10 points from {low:g} to {high:g} Hz for the white fit")
    frequency, density = frequency[band], density[band]
    best = None
    for exponent in np.arange(0.5, 2.0 + 1e-9, 0.01):
        basis = np.column_stack([np.ones_like(frequency), frequency**-exponent]) / density[:, None]
        coefficients = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)[0]
        error = np.max(np.abs(basis @ coefficients - 1))
        if best is None or error < best[0]:
            best = (error, coefficients, exponent)
    error, (white, flicker), exponent = best
    # a white density fits with a flicker term of either sign around zero
    negative = flicker * frequency[0] ** -exponent < -WHITE_FIT_TOLERANCE * white
    if white <= 0 or negative or error > WHITE_FIT_TOLERANCE:
        raise ValueError(f"no white floor: best fit W {white:.3g}, K {flicker:.3g}, off by up to {100 * error:.1f}%")
    return float(white)


def mu_slope(mu_by_temperature):
    """Central difference of mu over the outer two temperatures."""
    low, high = min(mu_by_temperature), max(mu_by_temperature)
    slope = (mu_by_temperature[high] - mu_by_temperature[low]) / (high - low)
    if slope <= 0:
        raise ValueError(f"mu falls with temperature ({slope:.4g} per C), so no reading can be referred")
    return slope


def integrator_density(results):
    """The OTA's input noise at the summing node drives current through the node's admittance, as mu per hertz."""
    frequency, admittance = results.sum_admittance
    noise = interpolate(*results.ota_input_noise, frequency)
    return frequency, noise * np.abs(admittance) ** 2 / results.sink**2


def estimate(results):
    """Temperature noise of one conversion: the core and sink, and the integrator OTA."""
    slope = mu_slope(results.mu_by_temperature)

    core = filtered_variance(*results.mu_noise)
    check = filtered_variance(*results.mu_noise_check)
    change = abs(check / core - 1)
    if change > GRID_AGREEMENT:
        raise ValueError(f"{CHECK_POINTS_PER_DECADE} points a decade change the core variance by {100 * change:.2f}%")

    integrator = filtered_variance(*integrator_density(results))
    frequency = results.mu_noise[0]
    white = filtered_variance(frequency, np.full_like(frequency, white_floor(*results.mu_noise)))

    return {
        "temperature_rms_degc": math.sqrt(core + integrator) / slope,
        "core_rms_degc": math.sqrt(core) / slope,
        "integrator_rms_degc": math.sqrt(integrator) / slope,
        "white_rms_degc": math.sqrt(white) / slope,
        "mu_rms": math.sqrt(core + integrator),
        "dmu_dt_per_c": slope,
        "grid_change_pct": 100 * change,
    }


def cycle_noise(results):
    """Standard deviations of the model's seeded draws, one a clock cycle.

    vint is taken in reset, at unity gain, over the whole simulated band, which the comparator samples.
    """
    white = white_floor(*results.mu_noise)
    frequency = results.ota_output_noise[0]
    return {
        # a cycle's charge in packets is the mean of mu over T = 1 us, and white noise of one-sided
        # density W averaged over T has variance W / (2 T)
        "sigma_q_per_cycle": math.sqrt(white / (2 * CYCLE)),
        "vint_rms": math.sqrt(band_power(*results.ota_output_noise, frequency[0], frequency[-1])),
    }
