"""Block simulations that give the model its parameters, at one corner and mismatch sample."""

import dataclasses
import math
import os
from dataclasses import dataclass
from pathlib import Path

import ngspice
import noise_spectra
import rotation
import trim
import zamtherm_model

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = (1.14, 1.32)
TEMPERATURES = (0.0, 37.0, 70.0)
SWEEP_STEP = 1.0
SUPPLY_STEP = 0.02
VCM = 0.6
SUMMING_NODE = 0.6

# DC CIRCUIT
# Every DC deck of the core holds this same circuit, so that a sample's seed gives each the same
# mismatch. The summing node sits at 0.6 V, the packet state and trim code are set by sources, and
# vptat and vswitch measure P and the switch's current. vsum takes what Cint would, less the
# integrator's own leakage, which a deck of its own gives: with the integrator on this node, ngspice
# found no operating point at ss, 0 C.
DC_CIRCUIT = """\
Xcore vdda 0 vdda trim3 trim2 trim1 trim0 ip_int pc pc copy current_core
Xswitches vdda 0 pc bs bs_b switch_sum dump packet_switches

* SUPPLY
Vdda vdda 0 {vdd}

* TRIM PINS
* vwalk walks the codes 8, 9 ... 15, 7, 6 ... 0 in one sweep, because cold operating points of
* single codes failed on the drawn core.
Vwalk walk 0 0
Bcode code 0 V = v(walk) < 7.5 ? v(walk) + 8 : 15 - v(walk)
Btrim3 trim3 0 V = v(vdda) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Btrim2 trim2 0 V = v(vdda) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Btrim1 trim1 0 V = v(vdda) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Btrim0 trim0 0 V = v(vdda) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Bread_code read_code 0 V = (8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(vdda)

* PACKET STATE
Vpacket packet 0 0
Bbs bs 0 V = v(packet) > 0.5 ? v(vdda) : 0
Bbs_b bs_b 0 V = v(packet) > 0.5 ? 0 : v(vdda)

* HELD NODES
Vptat ip_int sum 0
Vswitch sum switch_sum 0
Vsum sum 0 0.6
Vdump dump 0 0.6
Vcopy copy 0 0.3
"""

# ROTATING CORE
# The same circuit with the core of rotating npn groups, whose sel lines and chop each state's
# sources drive. Every deck of a state carries node sets taken from one operating point of state 0
# (simulate_start), since a state started from the junctions' defaults often found none.
ROTATING_DC_CIRCUIT = DC_CIRCUIT.replace("pc pc copy current_core\n",
                                         f"pc pc copy {rotation.SEL_PINS} current_core_rotating\n")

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

DC_VECTORS = ("read_code", "ptat", "net", "switch", "dump", "copy")
DC_SAVE = "save v(read_code) i(vptat) i(vsum) i(vswitch) i(vdump) i(vcopy) v(vdda)"
DC_LETS = (
    "let ptat = i(vptat)",
    "let net = i(vsum)",
    "let switch = i(vswitch)",
    "let dump = i(vdump)",
    "let copy = i(vcopy)",
)


def walk_step(code):
    """Where vwalk sets a code."""
    if code not in trim.CODES:
        raise ValueError(f"trim code {code} outside {trim.CODES[0]} to {trim.CODES[-1]}")
    return code - trim.NOMINAL_CODE if code >= trim.NOMINAL_CODE else trim.CODES[-1] - code


def dc_write(name):
    return [*DC_LETS, f"wrdata {name} {' '.join(DC_VECTORS)}"]


def codes_control(temperature, name="codes"):
    """Every code at one temperature, each packet state in one walk."""
    lines = [f"option temp={temperature:g}"]
    for packet in (0, 1):
        lines += [f"alter vpacket dc={packet}", f"dc vwalk 0 {len(trim.CODES) - 1} 1",
                  *dc_write(f"{name}_packet{packet}.txt")]
    return lines


def sweeps(start, low, high, vdd, write, temperature=37.0):
    """Temperature from start down to low and up to high in 1 C steps, then the supply from vdd down
    to the range's low end and up to its high end at temperature. Each sweep starts from a full
    operating point and goes on from the last solution: a fresh operating point at 1.14 V and tt
    failed on the drawn core, at one of its dummy HBTs."""
    lines = []
    for end, step, part in ((low, -SWEEP_STEP, "down"), (high, SWEEP_STEP, "up")):
        # Stop half a step past the end: ngspice drops an end point that its sum of steps overshoots.
        lines += [f"option temp={start:g}", f"dc temp {start:g} {end + step / 2:g} {step:g}",
                  *write(f"temperature_{part}")]
    for end, step, part in ((SUPPLIES[0], -SUPPLY_STEP, "down"), (SUPPLIES[-1], SUPPLY_STEP, "up")):
        lines += [f"option temp={temperature:g}", f"dc vdda {vdd:g} {end + step / 2:g} {step:g}",
                  *write(f"supply_{part}")]
    return lines


def sweep_control(code, start, low, high, vdd, prefix=""):
    """One code over temperature and supply, each packet state."""
    lines = [f"alter vwalk dc={walk_step(code)}"]
    for packet in (0, 1):
        lines += [f"alter vpacket dc={packet}",
                  *sweeps(start, low, high, vdd, lambda part: dc_write(f"{prefix}{part}_packet{packet}.txt"))]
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
    keys = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "directory": "SIGNOFF_DIR",
            "vdd": "SIGNOFF_VDD", "temperature": "SIGNOFF_TEMP", "corner": "SIGNOFF_CORNER"}
    missing = [key for key in keys.values() if not environ.get(key)]
    if missing:
        raise ValueError(f"not run by signoff: {', '.join(missing)} unset")
    environment = {name: environ[key] for name, key in keys.items()}
    environment["vdd"] = float(environment["vdd"])
    environment["temperature"] = float(environment["temperature"])
    seed = environ.get("SIGNOFF_SEED", "")
    environment["seed"] = int(seed) if seed else 0
    environment["sample"] = f"sample {seed}" if seed else "no mismatch"
    return environment


def deck(title, environment, circuit, control, reltol, start=True):
    """start: the core's operating-point help, none, or the lines of one rotation state."""
    if start is True:
        start = [f".include {ROOT / 'benches' / 'core_start.inc'}"]
    return "\n".join([
        title,
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        circuit,
        *(start or [""]),
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option reltol={reltol:g}",
        *control,
        ".endc",
        ".end",
        "",
    ])


def run(environment, name, circuit, control, outputs, reltol=1e-4, start=True, retry=False):
    """One ngspice run in the bench's folder; a DC deck is retried once (ngspice.run)."""
    title = f"{name}: zamtherm blocks at {environment['corner']}, {environment['sample']}"
    return ngspice.run(environment["directory"], name,
                       lambda first: deck(title, environment, circuit, [*first, *control], reltol, start),
                       outputs, retry)


# READERS
def read_table(path, names):
    """Columns of a wrdata file with its sweep's scale first and the vector names on the first line."""
    with open(path) as text:
        lines = [line.split() for line in text if line.strip()]
    if not lines or len(lines[0]) < 1 or lines[0][1:] != list(names):
        raise ValueError(f"{path}: expected the columns scale {' '.join(names)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names) + 1:
            raise ValueError(f"{path}:{number}: expected {len(names) + 1} values")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: not finite")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no points")
    return {name: [row[index] for row in rows] for index, name in enumerate(("scale", *names))}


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
    sink_input: float = 0.0  # into the sink's diode
    bias: float = 0.0  # the C copy that biases the OTA

    def __post_init__(self):
        if not self.net_on < 0 < self.net_off <= self.ptat * 1.01:
            raise ValueError(f"summing node currents out of order: P {self.ptat:.4g} A, "
                             f"{self.net_off:.4g} A off and {self.net_on:.4g} A on")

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


def currents_from_tables(off, on, index):
    # the held dump source gives the dump switch its current, so its reading is negative
    sink_input = on["switch"][index] - on["dump"][index]
    return Currents(off["ptat"][index], off["net"][index], on["net"][index], sink_input, off["copy"][index])


def simulate_start(environment):
    """State 0's operating point of the rotating core's DC circuit at code 8, 37 C and the packet
    off, by node name: the start of every state's decks, which solve again at reltol 1e-6 from it."""
    lines = [*rotation.sources(0, environment["vdd"]), f".include {ROOT / 'benches' / 'core_start_rotating.inc'}"]

    def start_deck(name, options):
        control = ["set filetype=ascii", "save all", *options, f"option temp={trim.TRIM_TEMPERATURE:g}",
                   f"alter vwalk dc={walk_step(trim.NOMINAL_CODE)}", "alter vpacket dc=0", "op",
                   f"write {name}.raw all"]
        title = f"{name}: zamtherm blocks at {environment['corner']}, {environment['sample']}"
        return deck(title, environment, ROTATING_DC_CIRCUIT, control, 1e-4, lines)

    return rotation.solve_start(environment["directory"], start_deck)


# The drivers of the steering pair flip with the packet state, which each deck sweeps both ways, so
# state 0's start (packet off) gives them no node sets. With them, the packet-on sweeps at
# slow_cold started from the wrong gates and two of six draws found no operating point.
PACKET_NODES = ("xswitches.gate_", "xswitches.sum_mid", "xswitches.dump_mid")


def state_lines(environment, operating_point, state):
    """Sources and node sets of one rotation state, from state 0's operating point."""
    vdd = environment["vdd"]
    return [*rotation.sources(state, vdd), *rotation.nodesets(operating_point, state, vdd=vdd, skip=PACKET_NODES)]


def read_codes(off, on):
    result = {}
    for code in trim.CODES:
        index = walk_step(code)
        for table in (off, on):
            if abs(table["read_code"][index] - code) > 1e-6:
                raise ValueError(f"code {code} was read with the trim pins at {table['read_code'][index]:g}")
        result[code] = currents_from_tables(off, on, index)
    return result


def simulate_codes(environment, temperature, operating_point=None):
    """Currents of every code at one temperature, from the corner's supply. Given state 0's
    operating point, the rotating core's: one deck for each state, and StateCurrents for each code."""
    if operating_point is None:
        outputs = [f"codes_packet{packet}.txt" for packet in (0, 1)]
        off, on = (read_table(path, DC_VECTORS) for path in
                   run(environment, "codes", DC_CIRCUIT, [DC_SAVE, *codes_control(temperature)], outputs,
                       reltol=1e-6, retry=True))
        return read_codes(off, on)

    states = []
    for state in range(rotation.STATES):
        name = f"codes_state{state}"
        outputs = [f"{name}_packet{packet}.txt" for packet in (0, 1)]
        paths = run(environment, name, ROTATING_DC_CIRCUIT, [DC_SAVE, *codes_control(temperature, name)], outputs,
                    reltol=1e-6, start=state_lines(environment, operating_point, state), retry=True)
        states.append(read_codes(*(read_table(path, DC_VECTORS) for path in paths)))
    return {code: StateCurrents(found[code] for found in states) for code in trim.CODES}


def points_of(tables, low, high, code=None):
    """Rows of the down and up sweeps by temperature, and of the supply sweep by supply, checked
    against what was asked for."""
    by_temperature = {}
    for part in ("temperature_down", "temperature_up"):
        table = tables[part]
        for index, point in enumerate(table[0]["scale"]):
            for state in table:
                if abs(state["scale"][index] - point) > 1e-9:
                    raise ValueError(f"{part}: the runs were swept over different temperatures")
                if code is not None and abs(state["read_code"][index] - code) > 1e-6:
                    raise ValueError(f"{part} at {point:g} C ran with the trim pins at {state['read_code'][index]:g}")
            by_temperature[round(point, 6)] = index, part
    wanted = [round(low + step * SWEEP_STEP, 6) for step in range(int(round((high - low) / SWEEP_STEP)) + 1)]
    missing = [point for point in wanted if point not in by_temperature]
    if missing:
        raise ValueError(f"the sweep missed {missing} C")
    by_supply = {}
    for supply, part in ((SUPPLIES[0], "supply_down"), (SUPPLIES[-1], "supply_up")):
        scale = tables[part][0]["scale"]
        index = min(range(len(scale)), key=lambda i: abs(scale[i] - supply))
        if any(abs(state["scale"][index] - supply) > 1e-6 for state in tables[part]):
            raise ValueError(f"the supply sweep missed {supply:g} V")
        by_supply[supply] = index, part
    return {point: by_temperature[point] for point in wanted}, by_supply


SWEEP_PARTS = ("temperature_down", "temperature_up", "supply_down", "supply_up")


def simulate_leakage(environment, bias, start, low, high):
    """What the integrator draws from its summing node, over the same points as simulate_sweep."""
    circuit = LEAKAGE_CIRCUIT.replace("{bias}", f"{bias:.6e}")
    outputs = [f"leakage_{part}.txt" for part in SWEEP_PARTS]
    paths = run(environment, "leakage", circuit, ["save i(vsum)", *leakage_control(start, low, high, environment["vdd"])],
                outputs, reltol=1e-6, start=False)
    tables = {part: [read_table(path, ("leakage",))] for part, path in zip(SWEEP_PARTS, paths)}
    by_temperature, by_supply = points_of(tables, low, high)
    take = lambda where: tables[where[1]][0]["leakage"][where[0]]  # noqa: E731
    return ({point: take(where) for point, where in by_temperature.items()},
            {supply: take(where) for supply, where in by_supply.items()})


def sweep_currents(environment, name, circuit, code, start, low, high, initial=True, prefix=""):
    """Currents of one code over the sweeps of one deck, by temperature and by supply."""
    outputs = [f"{prefix}{part}_packet{packet}.txt" for packet in (0, 1) for part in SWEEP_PARTS]
    control = [DC_SAVE, *sweep_control(code, start, low, high, environment["vdd"], prefix)]
    paths = run(environment, name, circuit, control, outputs, reltol=1e-6, start=initial, retry=True)
    found = dict(zip(outputs, (read_table(path, DC_VECTORS) for path in paths)))
    tables = {part: [found[f"{prefix}{part}_packet0.txt"], found[f"{prefix}{part}_packet1.txt"]]
              for part in SWEEP_PARTS}
    by_temperature, by_supply = points_of(tables, low, high, code)
    take = lambda where: currents_from_tables(*tables[where[1]], where[0])  # noqa: E731
    return ({point: take(where) for point, where in by_temperature.items()},
            {supply: take(where) for supply, where in by_supply.items()})


def simulate_sweep(environment, code, leakage, start, low, high, operating_point=None):
    """Currents of one code from low to high in 1 C steps at the corner's supply, and at 37 C at
    each end of the supply range, with the integrator's leakage (from simulate_leakage over the
    same points) taken off. Given state 0's operating point, the rotating core's: one deck for each
    state, and StateCurrents at each point."""
    if operating_point is None:
        by_temperature, by_supply = sweep_currents(environment, "sweep", DC_CIRCUIT, code, start, low, high)
    else:
        states = [sweep_currents(environment, f"sweep_state{state}", ROTATING_DC_CIRCUIT, code, start, low, high,
                                 state_lines(environment, operating_point, state), f"state{state}_")
                  for state in range(rotation.STATES)]
        by_temperature, by_supply = ({point: StateCurrents(found[index][point] for found in states)
                                      for point in states[0][index]} for index in (0, 1))
    leak_temperature, leak_supply = leakage
    return ({point: currents.less(leak_temperature[point]) for point, currents in by_temperature.items()},
            {supply: currents.less(leak_supply[supply]) for supply, currents in by_supply.items()})


def simulate_switching(environment, conditions, currents):
    """Switching at each (supply, temperature), fed at one set of DC currents."""
    results = "switching.txt"
    control = ["save v(vint) v(vcm) i(vswitch)", *switching_control(conditions, currents, results)]
    (path,) = run(environment, "switching", SWITCHING_PARAMETERS + "\n" + SWITCHING_CIRCUIT, control, [results],
                  start=False)
    blocks = read_values(path, SWITCHING_RESULTS)
    found = [block.get("condition") for block in blocks]
    if found != [(float(s), float(t)) for s, t in conditions]:
        raise ValueError(f"{path}: conditions {found}, expected {conditions}")
    return {block["condition"]: Switching.from_values(block, currents.ptat) for block in blocks}


def simulate_offset(environment):
    """The comparator's offset: the level of vint above vcm below which it calls for a packet."""
    results = "offset.txt"
    (path,) = run(environment, "offset", COMPARATOR_CIRCUIT, ["save v(bs) v(bs_b)", *comparator_control(results)],
                  [results], start=False)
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
        """Count of one conversion, stepping through the rotation states if currents are
        StateCurrents. Between the switching runs' temperatures their results are interpolated at
        the corner's supply; at the other supply a run must exist."""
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
