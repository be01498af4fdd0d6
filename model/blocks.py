"""Block simulations that give the model its parameters, at one corner and mismatch sample."""

import dataclasses
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import dc
import ngspice
import noise_spectra
import rotation
import zamtherm_model

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = dc.SUPPLIES
TEMPERATURES = (0.0, 37.0, 70.0)
SWEEP_STEP = 1.0
SUPPLY_STEP = 0.02
VCM = 0.6

# INTEGRATOR LEAKAGE
# The integrator alone with its summing node and output held at 0.6 V and reset off, biased at
# the part's C copy: what it draws from the summing node.
LEAKAGE_CIRCUIT = """\
Xintegrator vdda 0 vcm sum vint ota_bias 0 integrator_ota
Vdda vdda 0 {vdd}
Vsum sum 0 0.6
Vvint vint 0 0.6
Vvcm vcm 0 0.6
Ibias 0 ota_bias {bias}
"""

def sweeps(start, low, high, vdd, write, temperature=37.0):
    """Temperature from start down to low and up to high in 1 C steps, then the supply from vdd down
    to the range's low end and up to its high end at temperature."""
    lines = []
    for end, step, part in ((low, -SWEEP_STEP, "down"), (high, SWEEP_STEP, "up")):
        # Stop half a step past the end: ngspice drops an end point that its sum of steps overshoots.
        lines += [f"option temp={start:g}", f"dc temp {start:g} {end + step / 2:g} {step:g}",
                  *write(f"temperature_{part}")]
    for end, step, part in ((SUPPLIES[0], -SUPPLY_STEP, "down"), (SUPPLIES[-1], SUPPLY_STEP, "up")):
        lines += [f"option temp={temperature:g}", f"dc vdda {vdd:g} {end + step / 2:g} {step:g}",
                  *write(f"supply_{part}")]
    return lines


def leakage_control(start, low, high, vdd):
    return sweeps(start, low, high, vdd, lambda part: ["let leakage = -i(vsum)", f"wrdata leakage_{part}.txt leakage"])


# EDGE BREAKPOINTS
# As in the conversion deck: zero-volt sources tied to nothing put a breakpoint every 0.25 ns through
# both edges of every clock period. Without them 3 of 20 samples at tt stopped with the time step too
# small at node pc, 1.5 ns after an edge, in the switching runs, and fast_hot sample 19 at the
# comparator's clock, 1.4 ns after the edge, in the offset runs.
EDGE_BREAKPOINTS = "* EDGE BREAKPOINTS\n" + "".join(
    f"Vedge{k} edge{k} 0 pulse(0 0 {1000.125 + 0.5 * (k - 1):.3f}n 0.25n 0.25n 499.75n 1u)\n"
    for k in range(1, 11))


# SWITCHING CIRCUIT
# The switches, the integrator and a clocked comparator, with P, the sink's input and the OTA's bias
# fed at the part's DC currents. decide sets bs at the rising edges of 1 to 8 us to off, on, off,
# off, on, on, off, off. Window A (1.8 to 4.8 us) holds one packet and window B (4.8 to 8.8 us) two,
# each with one on and off pair, so B less A is one packet at the switches' own sink current.
# int_reset falls just after the first edge, as the control releases it. en holds the latch off
# for the operating point: left to itself the latch sat half way, and the half-on switches left
# the sink's cascode in triode and its gates 50 mV off for microseconds.
SWITCHING_CIRCUIT = """\
Xswitches vdda 0 pc bs bs_b switch_sum vcm packet_switches
Xintegrator vdda 0 vcm sum vint ota_bias int_reset integrator_ota
Xcomparator vdda 0 clk en decide vcm bs bs_b comparator
Vswitch sum switch_sum 0
Iptat 0 sum {ptat}
Isink 0 pc {sink}
Ibias 0 ota_bias {bias}

* SUPPLY, CLOCK AND COMMON MODE
Vdda vdda 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 1u 5n 5n 495n 1u)
Rclk clk_source clk 1k
Vvcm vcm_source 0 0.6
Rvcm vcm_source vcm 10k
Vdecide decide 0 pwl(0 0.65 1.5u 0.65 1.501u 0.55 2.5u 0.55 2.501u 0.65 4.5u 0.65 4.501u 0.55
+ 6.5u 0.55 6.501u 0.65)
Vint_reset int_reset 0 pwl(0 {vdd} 1.005u {vdd} 1.010u 0)
Ven en 0 pwl(0 0 0.5u 0 0.51u {vdd})

* WIRE LOADS OF THE MACRO
XCw_sum sum 0 cparasitic c=10f
XCw_vint vint 0 cparasitic c=10f
XCw_pc pc 0 cparasitic c=5f
XCw_bs bs 0 cparasitic c=10f
XCw_bs_b bs_b 0 cparasitic c=10f
XCw_reset int_reset 0 cparasitic c=10f

""" + EDGE_BREAKPOINTS

SWITCHING_RESULTS = ("v_reset", "window_a", "window_b", "off", "slope_start", "slope_end")
SWITCHING_PARAMETERS = ".param ptat=100n sink=200n bias=80n"


def switching_control(conditions, currents, results):
    """A packet and a pair of packets at each (supply, temperature), fed at currents."""
    lines = []
    for supply, temperature in conditions:
        lines += [
            f"alterparam vdd={supply:g}",
            f"alterparam ptat={currents.ptat:.6e}",
            f"alterparam sink={currents.sink_input:.6e}",
            f"alterparam bias={currents.bias:.6e}",
            "reset",
            f"option temp={temperature:g}",
            "tran 2n 8.8u 0 10n",
            "let across = v(vint) - v(vcm)",
            "meas tran v_reset find across at=0.99u",
            "meas tran window_a integ i(vswitch) from=1.8u to=4.8u",
            "meas tran window_b integ i(vswitch) from=4.8u to=8.8u",
            "meas tran off avg i(vswitch) from=4.3u to=4.8u",
            "meas tran slope_start find v(vint) at=1.3u",
            "meas tran slope_end find v(vint) at=1.9u",
            f"echo \"condition {supply:g} {temperature:g}\" >> {results}",
            *[f"echo \"{name} $&{name}\" >> {results}" for name in SWITCHING_RESULTS],
        ]
    return lines


# COMPARATOR OFFSET
# The comparator alone decides once per run on decide = vcm + offset. Twelve halvings of 60 mV
# leave 15 uV, well inside its noise.
COMPARATOR_CIRCUIT = """\
Xcomparator vdda 0 clk vdda decide vcm bs bs_b comparator

* SUPPLY, CLOCK AND INPUTS
Vdda vdda 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 1u 5n 5n 495n 1u)
Rclk clk_source clk 1k
Vvcm vcm 0 0.6
Vdecide decide 0 0.6
XCvint decide 0 cparasitic c=10f

""" + EDGE_BREAKPOINTS

OFFSET_SPAN = 0.03
OFFSET_HALVINGS = 12


def comparator_control(results):
    return [
        f"let low = {-OFFSET_SPAN:g}",
        f"let high = {OFFSET_SPAN:g}",
        "let halving = 0",
        f"while halving < {OFFSET_HALVINGS}",
        "  let middle = (low + high) / 2",
        f"  let level = {VCM:g} + middle",
        "  alter vdecide dc = $&level",
        "  tran 2n 1.3u",
        "  let decision = v(bs)[length(v(bs)) - 1] - v(bs_b)[length(v(bs_b)) - 1]",
        # a packet is called while decide sits below vcm plus the offset
        "  if decision > 0",
        "    let low = middle",
        "  else",
        "    let high = middle",
        "  end",
        "  let halving = halving + 1",
        "end",
        "let offset = (low + high) / 2",
        f"echo \"offset $&offset\" > {results}",
        f"echo \"span_low $&low\" >> {results}",
        f"echo \"span_high $&high\" >> {results}",
    ]


# RUNS
def read_environment(environ=os.environ):
    environment = noise_spectra.read_environment(environ)
    seed = environ.get("SIGNOFF_SEED", "")
    environment["seed"] = int(seed) if seed else 0
    return environment


def deck(title, environment, circuit, control, reltol):
    return "\n".join([
        title,
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        circuit,
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option reltol={reltol:g}",
        *environment.get("options", []),
        *control,
        ".endc",
        ".end",
        "",
    ])


def run(environment, name, circuit, control, outputs, reltol=1e-4):
    """One ngspice run in the bench's folder."""
    title = f"{name}: zamtherm blocks at {environment['corner']}, {environment['sample']}"
    return ngspice.run(environment["directory"], name,
                       lambda first: deck(title, environment, circuit, [*first, *control], reltol), outputs)


# READERS
def read_table(path, names):
    """Columns of a wrdata file with its sweep's scale first and the vector names on the first line."""
    rows = dc.read_table(path, names)
    if not rows:
        raise ValueError(f"{path}: no points")
    return {name: [row[name] for row in rows] for name in ("scale", *names)}


def read_values(path, names):
    """'name value' lines, each name once, for each condition line that starts a block."""
    blocks = []
    with open(path) as text:
        for number, line in enumerate(text, 1):
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "condition" and len(fields) == 3:
                blocks.append({"condition": (float(fields[1]), float(fields[2]))})
                continue
            if len(fields) != 2 or fields[0] not in names:
                raise ValueError(f"{path}:{number}: unexpected line {line.strip()!r}")
            if not blocks:
                blocks.append({})
            if fields[0] in blocks[-1]:
                raise ValueError(f"{path}:{number}: {fields[0]} given twice")
            value = float(fields[1])
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {fields[0]} is not finite")
            blocks[-1][fields[0]] = value
    for block in blocks:
        missing = [name for name in names if name not in block]
        if missing:
            raise ValueError(f"{path}: {block.get('condition', 'a block')} lacks {', '.join(missing)}")
    if not blocks:
        raise ValueError(f"{path}: no values")
    return blocks


# PARAMETERS
@dataclass(frozen=True)
class Currents:
    """DC currents at the summing node, in A: P, and what Cint takes with the packet off and on."""

    ptat: float
    net_off: float
    net_on: float
    sink_input: float = 0.0  # into the sink, both switches
    bias: float = 0.0  # the C copy that biases the OTA

    def __post_init__(self):
        if not self.net_on < 0 < self.net_off <= self.ptat * 1.01:
            raise ValueError(f"summing node currents out of order: P {self.ptat:.4g} A, "
                             f"{self.net_off:.4g} A off and {self.net_on:.4g} A on")

    @classmethod
    def from_point(cls, point):
        """A state's point with the packet on; the summing node's switch leaks with the packet off
        what the dump switch does with it on (dc.py)."""
        return cls(point.ptat, point.ptat - point.dump_leakage, point.net_on, point.sink_input, point.bias)

    @property
    def leakage(self):
        return self.ptat - self.net_off

    def less(self, leakage):
        """The same point with a further leakage drawn from the summing node."""
        return Currents(self.ptat, self.net_off - leakage, self.net_on - leakage, self.sink_input, self.bias)

    @property
    def sink(self):
        return self.net_off - self.net_on


class StateCurrents(tuple):
    """Currents of each rotation state, state 0 first."""

    def __new__(cls, states):
        states = tuple(states)
        if len(states) != rotation.STATES or not all(isinstance(state, Currents) for state in states):
            raise ValueError(f"expected currents for each of the {rotation.STATES} rotation states, got {len(states)}")
        return super().__new__(cls, states)

    @classmethod
    def from_points(cls, points, leakage=0.0):
        """The states' points, and the integrator's leakage."""
        return cls(Currents.from_point(point).less(leakage) for point in points)

    def less(self, leakage):
        return StateCurrents(state.less(leakage) for state in self)

    def mean(self):
        return Currents(**{field.name: sum(getattr(state, field.name) for state in self) / len(self)
                           for field in dataclasses.fields(Currents)})


def average(currents):
    """One set of currents for a part: its own, or the mean over its rotation states."""
    return currents.mean() if isinstance(currents, StateCurrents) else currents


@dataclass(frozen=True)
class Switching:
    """Packets with the real integrator, at one supply and temperature."""

    pair_charge: float  # C taken out beyond the sink for one on and off pair
    v_reset: float  # vint less vcm at the end of reset, V
    cint: float  # F, from vint's slope with the packet off

    @classmethod
    def from_values(cls, values, ptat, period=1e-6):
        # A = 3 off + packet + pair and B = 4 off + 2 packets + pair
        pair_charge = 2 * values["window_a"] - values["window_b"] - 2 * period * values["off"]
        packet = values["window_b"] - values["window_a"] - period * values["off"]
        fall = values["slope_start"] - values["slope_end"]
        if fall <= 0 or packet <= 0:
            raise ValueError(f"switching run out of order: vint falls {fall:.4g} V with the packet off, "
                             f"and a packet takes {packet:.4g} C")
        return cls(pair_charge, values["v_reset"], (ptat - values["off"]) * 0.6 * period / fall)


# DC POINTS OVER TEMPERATURE
# The core's currents are swept at a few temperatures and taken between them from the polynomial
# through all of them. Against a sweep in 1 C steps on the nominal draw at tt (drawn core), the
# reading of the states' mean mu at code 8 differed by at most 0.0017 C from 0 to 70 C, and no
# state's current by more than 1.5e-5 of itself.
def polynomial(points, values, at):
    """The value at each of at of the polynomial through (points, values), centred for conditioning."""
    points = np.asarray(points, dtype=float)
    centre, scale = (points[0] + points[-1]) / 2, (points[-1] - points[0]) / 2 or 1.0
    coefficients = np.polyfit((points - centre) / scale, np.asarray(values, dtype=float), len(points) - 1)
    return np.polyval(coefficients, (np.asarray(at, dtype=float) - centre) / scale)


def interpolate_points(by_temperature, temperatures):
    """Points of each state at temperatures, from the points at the swept ones, which must span them."""
    swept = sorted(by_temperature)
    if len(swept) < 2 or min(temperatures) < swept[0] - 1e-9 or max(temperatures) > swept[-1] + 1e-9:
        raise ValueError(f"points at {swept} C do not span {min(temperatures):g} to {max(temperatures):g} C")
    states = len(by_temperature[swept[0]])
    if any(len(by_temperature[temperature]) != states for temperature in swept):
        raise ValueError("the swept temperatures hold different numbers of states")
    fields = [field.name for field in dataclasses.fields(dc.Point)]
    found = {temperature: [] for temperature in temperatures}
    for state in range(states):
        columns = {name: polynomial(swept, [getattr(by_temperature[t][state], name) for t in swept], temperatures)
                   for name in fields}
        for index, temperature in enumerate(temperatures):
            found[temperature].append(dc.Point(**{name: float(columns[name][index]) for name in fields}))
    return {temperature: tuple(points) for temperature, points in found.items()}


SWEEP_PARTS = ("temperature_down", "temperature_up", "supply_down", "supply_up")


def points_of(tables, low, high):
    """Rows of the down and up sweeps by temperature, and of the supply sweeps by supply, checked
    against what was asked for."""
    by_temperature = {}
    for part in ("temperature_down", "temperature_up"):
        for index, point in enumerate(tables[part]["scale"]):
            by_temperature[round(point, 6)] = index, part
    wanted = [round(low + step * SWEEP_STEP, 6) for step in range(int(round((high - low) / SWEEP_STEP)) + 1)]
    missing = [point for point in wanted if point not in by_temperature]
    if missing:
        raise ValueError(f"the sweep missed {missing} C")
    by_supply = {}
    for supply, part in ((SUPPLIES[0], "supply_down"), (SUPPLIES[-1], "supply_up")):
        scale = tables[part]["scale"]
        index = min(range(len(scale)), key=lambda i: abs(scale[i] - supply))
        if abs(scale[index] - supply) > 1e-6:
            raise ValueError(f"the supply sweep missed {supply:g} V")
        by_supply[supply] = index, part
    return {point: by_temperature[point] for point in wanted}, by_supply


def simulate_leakage(environment, bias, start, low, high):
    """What the integrator draws from its summing node from low to high in 1 C steps, and at 37 C
    at each end of the supply range."""
    circuit = LEAKAGE_CIRCUIT.replace("{bias}", f"{bias:.6e}")
    outputs = [f"leakage_{part}.txt" for part in SWEEP_PARTS]
    paths = run(environment, "leakage", circuit, ["save i(vsum)", *leakage_control(start, low, high, environment["vdd"])],
                outputs, reltol=1e-6)
    tables = {part: read_table(path, ("leakage",)) for part, path in zip(SWEEP_PARTS, paths)}
    by_temperature, by_supply = points_of(tables, low, high)
    take = lambda where: tables[where[1]]["leakage"][where[0]]  # noqa: E731
    return ({point: take(where) for point, where in by_temperature.items()},
            {supply: take(where) for supply, where in by_supply.items()})


def simulate_switching(environment, conditions, currents):
    """Switching at each (supply, temperature), fed at one set of DC currents."""
    results = "switching.txt"
    control = ["save v(vint) v(vcm) i(vswitch)", *switching_control(conditions, currents, results)]
    (path,) = run(environment, "switching", SWITCHING_PARAMETERS + "\n" + SWITCHING_CIRCUIT, control, [results])
    blocks = read_values(path, SWITCHING_RESULTS)
    found = [block.get("condition") for block in blocks]
    if found != [(float(s), float(t)) for s, t in conditions]:
        raise ValueError(f"{path}: conditions {found}, expected {conditions}")
    return {block["condition"]: Switching.from_values(block, currents.ptat) for block in blocks}


def simulate_offset(environment):
    """The comparator's offset: the level of vint above vcm below which it calls for a packet."""
    results = "offset.txt"
    (path,) = run(environment, "offset", COMPARATOR_CIRCUIT, ["save v(bs) v(bs_b)", *comparator_control(results)],
                  [results])
    (values,) = read_values(path, ("offset", "span_low", "span_high"))
    edge = OFFSET_SPAN * (1 - 2 ** -OFFSET_HALVINGS)
    if not -edge < values["offset"] < edge:
        raise ValueError(f"comparator offset {values['offset'] * 1e3:.2f} mV at the end of the search span")
    return values["offset"]


def simulate_decision_noise(environment, bias):
    """rms noise at vint that each decision sees: the integrator OTA in reset, over its whole band.

    The comparator's own noise is not in it.
    """
    outputs = ("ota_op.txt", "ota_input_noise", "ota_output_noise")
    ngspice.run(environment["directory"], "ota_noise", lambda first: noise_spectra.ota_deck(environment, bias), outputs)
    frequency, density = noise_spectra.read_spectrum(Path(environment["directory"]) / "ota_output_noise")
    return math.sqrt(noise_spectra.band_power(frequency, density, frequency[0], frequency[-1]))


# PARTS
def interpolate(by_temperature, temperature):
    """Switching parameters, linear between the runs' temperatures and held beyond them."""
    points = sorted(by_temperature)
    if temperature <= points[0]:
        return by_temperature[points[0]]
    for low, high in zip(points, points[1:]):
        if temperature <= high:
            share = (temperature - low) / (high - low)
            return {name: (1 - share) * by_temperature[low][name] + share * by_temperature[high][name]
                    for name in by_temperature[low]}
    return by_temperature[points[-1]]


def switching_at(switching, supply):
    """The switching runs at one supply, by temperature."""
    found = {temperature: vars(run) for (run_supply, temperature), run in switching.items()
             if abs(run_supply - supply) < 1e-9}
    if not found:
        raise ValueError(f"no switching run at {supply:g} V")
    return found


def part(currents, switching, offset, decision_noise):
    return zamtherm_model.Part(
        ptat=currents.ptat,
        sink=currents.sink,
        leakage=currents.leakage,
        pair_charge=switching["pair_charge"],
        threshold=switching["cint"] * (switching["v_reset"] - offset),
        decision_noise=switching["cint"] * decision_noise,
    )


class Converter:
    """One part at one corner and sample: its switching, comparator and noise, then its conversions.

    The switching runs are fed at one set of the part's currents (code 8 at 37 C for the model).
    Their charges move little with the currents, and this keeps them apart from the trim that they
    help to pick.
    """

    def __init__(self, environment, feed, conditions):
        self.environment = environment
        self.switching = simulate_switching(environment, conditions, feed)
        self.offset = simulate_offset(environment)
        self.decision_noise = simulate_decision_noise(environment, feed.bias)

    def count(self, currents, supply, temperature, draw, cycles=zamtherm_model.CYCLES):
        """Count of one conversion, stepping through the rotation states as the control does.
        Between the switching runs' temperatures their results are interpolated at the corner's
        supply; at the other supply a run must exist."""
        at_supply = switching_at(self.switching, supply)
        if abs(supply - self.environment["vdd"]) < 1e-9:
            switching = interpolate(at_supply, temperature)
        elif temperature in at_supply:
            switching = at_supply[temperature]
        else:
            raise ValueError(f"no switching run at {supply:g} V and {temperature:g} C")
        if isinstance(currents, StateCurrents):
            parts = [part(state, switching, self.offset, self.decision_noise) for state in currents]
        else:
            parts = part(currents, switching, self.offset, self.decision_noise)
        return zamtherm_model.convert(parts, cycles, seed=[self.environment["seed"], draw])
