"""DC currents of the current core and sink in each rotation state, for the trim and the model.

Each state's circuit stays loaded in an ngspice session of its own, so that one draw parses it
once whatever it asks for. Every session holds the same circuit, so a sample's seed gives each the
same mismatch.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import ngspice
import rotation
import trim

SUPPLIES = (1.14, 1.32)
TRIM_TEMPERATURE = trim.TRIM_TEMPERATURE

# reltol 1e-6: with the project's 1e-4, sweep points at slow_cold stopped up to 3e-5 short in mu
# (0.02 C), which a full operating point at the same temperature did not
RELTOL = 1e-6

# DC CIRCUIT
# The summing node sits at 0.6 V, and vptat and vswitch measure P and the switch's current. vsum
# takes what Cint would, less the integrator's own leakage, which a deck of its own gives: with the
# integrator on this node, ngspice found no operating point at ss, 0 C.
CIRCUIT = """\
Xcore vdda 0 vdda trim3 trim2 trim1 trim0 ip_int pc pc copy {sel_pins} current_core
Xswitches vdda 0 pc bs bs_b switch_sum dump packet_switches

* SUPPLY
* vsupply 0 is the corner's level, 1 and 2 the ends of the range
Vsupply supply 0 0
Bvdda vdda 0 V = v(supply) < 0.5 ? {vdd:g} : (v(supply) < 1.5 ? {low:g} : {high:g})

* TRIM PINS AND PACKET STATE
* vwalk walks the codes 8, 9 ... 15, 7, 6 ... 0 in one sweep, because cold operating points of
* single codes failed on the drawn core.
Vwalk walk 0 0
Vpacket packet 0 1
Bcode code 0 V = v(walk) < 7.5 ? v(walk) + 8 : 15 - v(walk)
Btrim3 trim3 0 V = v(vdda) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Btrim2 trim2 0 V = v(vdda) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Btrim1 trim1 0 V = v(vdda) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Btrim0 trim0 0 V = v(vdda) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Bread_code read_code 0 V = (8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(vdda)
Bbs bs 0 V = v(packet) > 0.5 ? v(vdda) : 0
Bbs_b bs_b 0 V = v(packet) > 0.5 ? 0 : v(vdda)
Bread_packet read_packet 0 V = v(bs) / v(vdda)

* HELD NODES
Vptat ip_int sum 0
Vswitch sum switch_sum 0
Vsum sum 0 0.6
Vdump dump 0 0.6
Vcopy copy 0 0.3
"""
WALK_END = 15

COLUMNS = ("read_code", "read_packet", "supply", "ptat", "net", "switch", "dump", "copy")
SAVE = "save v(read_code) v(read_packet) v(vdda) i(vptat) i(vsum) i(vswitch) i(vdump) i(vcopy)"
LETS = ("let supply = v(vdda)", "let ptat = i(vptat)", "let net = i(vsum)", "let switch = i(vswitch)",
        "let dump = i(vdump)", "let copy = i(vcopy)")

# OFF SWITCH
# Every sweep runs with the packet on, because the steering pair's drivers are a latch that the
# states' node sets hold in that state: restarted without them, a state took 30 iterations of Newton
# instead of 8 to 10 (tt, drawn core with its zero-bias dummy units left out), and flipped to the
# packet off within a sweep, it fell to gmin stepping in one draw. The summing node's switch, off
# while the packet is, is taken to leak what the dump switch does while the packet is on: same
# size, same tail and node voltages. Read both ways at 37 C, the two differed by 0.6 pA at tt and
# fast_hot, 5e-6 of P.


def walk_step(code):
    """Where vwalk sets a code."""
    if code not in trim.CODES:
        raise ValueError(f"trim code {code} outside {trim.CODES[0]} to {trim.CODES[-1]}")
    return code - trim.NOMINAL_CODE if code >= trim.NOMINAL_CODE else trim.CODES[-1] - code


def circuit(vdd, state=0, sources=None):
    """The DC circuit in one rotation state, or with sources of the sel lines and chop of its own."""
    return "\n".join([CIRCUIT.format(sel_pins=rotation.SEL_PINS, vdd=vdd, low=SUPPLIES[0], high=SUPPLIES[-1]),
                      "* ROTATION STATE", *(sources or rotation.sources(state, vdd)), ""])


def deck(title, environment, state, start_lines):
    return "\n".join([title, f".include {environment['header']}", f".include {environment['netlist']}",
                      circuit(environment["vdd"], state), "* START", *start_lines, ".end", ""])


def settings(environment, temperature):
    return [f"option reltol={RELTOL:g}", *environment.get("options", []), f"option temp={temperature:g}", SAVE,
            "set wr_singlescale", "set wr_vecnames"]


def write(name):
    return [*LETS, f"wrdata {name} {' '.join(COLUMNS)}"]


# READING
def read_table(path, names=COLUMNS):
    """Columns of a wrdata file with its sweep's scale first and the vector names on the first line."""
    with open(path) as text:
        lines = [line.split() for line in text if line.strip()]
    if not lines or lines[0][1:] != list(names):
        raise ValueError(f"{path}: expected the columns scale {' '.join(names)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names) + 1:
            raise ValueError(f"{path}:{number}: expected {len(names) + 1} values")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: not finite")
        rows.append(dict(zip(("scale", *names), values)))
    if not rows:
        raise ValueError(f"{path}: no points")
    return rows


def check_point(row, where, code=None, packet=None, supply=None, temperature=None):
    """A row must hold the code, packet state, supply and temperature that it was asked for."""
    if code is not None and abs(row["read_code"] - code) > 1e-6:
        raise ValueError(f"{where}: read with the trim pins at code {row['read_code']:g}, not {code}")
    if packet is not None and abs(row["read_packet"] - packet) > 1e-6:
        raise ValueError(f"{where}: read with the packet {'on' if row['read_packet'] > 0.5 else 'off'}")
    if supply is not None and abs(row["supply"] - supply) > 1e-6:
        raise ValueError(f"{where}: read at {row['supply']:g} V, not {supply:g} V")
    if temperature is not None and abs(row["scale"] - temperature) > 1e-6:
        raise ValueError(f"{where}: read at {row['scale']:g} C, not {temperature:g} C")
    return row


# POINTS
@dataclass(frozen=True)
class Point:
    """DC currents of one state at one code, supply and temperature with the packet on, in A."""

    ptat: float  # P into the summing node
    net_on: float  # what Cint takes with the packet on
    sink_input: float  # into the sink, both switches
    bias: float  # the C copy that biases the OTA
    dump_leakage: float = 0.0  # through the off dump switch

    def __post_init__(self):
        if not 0 < self.ptat < self.sink_input or self.net_on >= 0 or self.bias <= 0:
            raise ValueError(f"currents out of order: P {self.ptat:.4g} A, sink {self.sink_input:.4g} A, "
                             f"{self.net_on:.4g} A into the summing node with the packet on, bias {self.bias:.4g} A")

    @classmethod
    def from_row(cls, row):
        # the held dump source gives the dump switch its current, so its reading is negative
        return cls(row["ptat"], row["net"], row["switch"] - row["dump"], row["copy"], -row["dump"])

    @property
    def mu(self):
        """P over the sink current, as the trim procedure reads it."""
        return self.ptat / self.sink_input


# SESSIONS
class States:
    """The ten states of one draw, each in its own session, started from state 0's operating point
    at code 8 and the temperature given, where every state's node sets then hold."""

    def __init__(self, environment, temperature=TRIM_TEMPERATURE):
        self.environment = environment
        self.directory = Path(environment["directory"])
        self.sessions = []
        try:
            self.start = start = self.solve_start(temperature)
            for state in range(rotation.STATES):
                lines = rotation.nodesets(start, state, vdd=environment["vdd"])
                self.sessions.append(ngspice.Session(self.directory, f"state{state}",
                                                     deck(self.title(f"state{state}"), environment, state, lines)))
        except BaseException:
            self.close()
            raise

    def title(self, name):
        return f"{name}: current core and sink at {self.environment['corner']}, {self.environment['sample']}"

    def solve_start(self, temperature):
        """State 0's operating point at code 8 and the packet on, by node name."""
        environment = self.environment
        lines = rotation.start_nodesets(environment["vdd"])
        with ngspice.Session(self.directory, "start", deck(self.title("start"), environment, 0, lines)) as session:
            self.start_gmin_stepping = 0
            (raw,) = session.analyse([*settings(environment, temperature), "save all", "set filetype=ascii",
                                      "op", "write start.raw all"], ["start.raw"])
            self.start_gmin_stepping = session.gmin_stepping
        return rotation.read_operating_point(raw)

    @property
    def gmin_stepping(self):
        """Analyses that fell back to gmin stepping, the start's and every state's."""
        return self.start_gmin_stepping + sum(session.gmin_stepping for session in self.sessions)

    def close(self):
        for session in self.sessions:
            session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def codes(self, temperature=TRIM_TEMPERATURE, every=True):
        """Points of every code, or of code 8 alone, at one temperature and the corner's supply,
        state by state."""
        vdd = self.environment["vdd"]
        codes = trim.CODES if every else (trim.NOMINAL_CODE,)
        end = WALK_END if every else 0
        by_state = []
        for state, session in enumerate(self.sessions):
            name = f"codes{state}.txt"
            (path,) = session.analyse([*settings(self.environment, temperature), "alter vsupply dc=0",
                                       "alter vpacket dc=1", f"dc vwalk 0 {end} 1", *write(name)], [name])
            rows = read_table(path)
            if len(rows) != end + 1:
                raise ValueError(f"{path}: {len(rows)} points, not {end + 1}")
            by_state.append({code: Point.from_row(check_point(rows[walk_step(code)], f"{path}, code {code}", code=code,
                                                              packet=1, supply=vdd))
                             for code in codes})
        return {code: tuple(found[code] for found in by_state) for code in codes}

    def sweeps(self, code, temperatures, supplies=True, start=TRIM_TEMPERATURE):
        """Points of one code at temperatures, at the corner's supply, and, with supplies, at 37 C
        and the supply range's ends, state by state.

        The temperatures are swept from start down and up in equal steps on either side, each sweep
        from a full operating point at start, near 37 C where the states' node sets hold: started
        from them at 70 C, the drawn core fell to gmin stepping in every state (tt, sample 1), and
        at 0 C even with its dummy npn units left out.
        """
        parts = temperature_parts(temperatures, start)
        vdd = self.environment["vdd"]
        levels = (vdd, *SUPPLIES) if supplies else ()
        by_temperature = {temperature: [] for temperature in temperatures}
        by_supply = {supply: [] for supply in levels}
        for state, session in enumerate(self.sessions):
            names, lines = [], [f"alter vwalk dc={walk_step(code)}", "alter vpacket dc=1",
                                *settings(self.environment, TRIM_TEMPERATURE), "alter vsupply dc=0"]
            if supplies:
                names.append(f"supplies{state}_code{code}.txt")
                lines += ["dc vsupply 0 2 1", *write(names[-1]), "alter vsupply dc=0"]
            for index, (part, step) in enumerate(parts):
                names.append(f"temperatures{state}_code{code}_{index}.txt")
                # Stop half a step past the end: ngspice drops an end point that its sum of steps
                # overshoots.
                lines += [f"dc temp {part[0]:.9g} {part[-1] + step / 2:.9g} {step:.9g}", *write(names[-1])]
            paths = session.analyse(lines, names)
            if supplies:
                rows = read_table(paths[0])
                if len(rows) != len(levels):
                    raise ValueError(f"{paths[0]}: {len(rows)} points, not {len(levels)}")
                for supply, row in zip(levels, rows):
                    check_point(row, f"{paths[0]} at {supply:g} V", code=code, packet=1, supply=supply)
                    # at slow_cold and fast_hot the corner's supply is one of the ends
                    if len(by_supply[supply]) == state:
                        by_supply[supply].append(Point.from_row(row))
            for (part, _), path in zip(parts, paths[len(paths) - len(parts):]):
                rows = read_table(path)
                if len(rows) != len(part):
                    raise ValueError(f"{path}: {len(rows)} points, not {len(part)}")
                for temperature, row in zip(part, rows):
                    check_point(row, f"{path} at {temperature:g} C", code=code, packet=1, supply=vdd,
                                temperature=temperature)
                    # the start lies in both parts
                    if temperature in by_temperature and len(by_temperature[temperature]) == state:
                        by_temperature[temperature].append(Point.from_row(row))
        return Sweep({temperature: tuple(points) for temperature, points in by_temperature.items()},
                     {supply: tuple(points) for supply, points in by_supply.items()})


@dataclass(frozen=True)
class Sweep:
    """One code's points by temperature and by supply, each a tuple of states."""

    by_temperature: dict
    by_supply: dict


def temperature_parts(temperatures, start=TRIM_TEMPERATURE):
    """The sweeps from start down to the lowest of temperatures and up to the highest, each in equal
    steps through the temperatures on its side, as (temperatures, step)."""
    temperatures = sorted(set(temperatures) | {start})
    parts = []
    for side in (temperatures[:temperatures.index(start) + 1][::-1], temperatures[temperatures.index(start):]):
        if len(side) < 2:
            continue
        step = (side[-1] - side[0]) / (len(side) - 1)
        if any(abs(t - (side[0] + k * step)) > 1e-9 for k, t in enumerate(side)):
            raise ValueError(f"temperatures {side} do not step equally from {start:g} C")
        parts.append((side, step))
    if not parts:
        raise ValueError(f"no temperature apart from {start:g} C to sweep")
    return parts


def state_mean_mu(points):
    """mu of the rotating core as the trim reads it: the mean of the states' mu, since each state
    lasts a tenth of the conversion and the loop balances within it."""
    if len(points) != rotation.STATES:
        raise ValueError(f"{len(points)} states, not {rotation.STATES}")
    return sum(point.mu for point in points) / len(points)
