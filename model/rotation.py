"""States of the rotating npn groups, and the start of each state's operating point.

In state k, group k is Q1, group k + 1 the replica and every other group Q2, and chop is high in
the odd states. The core is the same circuit in every state but for which group holds which role,
so state k's operating point is state 0's with the groups' nodes moved on by k and, in the odd
states, the chopped devices' nodes swapped. Newton finds a state from that start in a few
iterations, while a state started from the junctions' defaults fell to gmin stepping and often
failed.

Node names differ between the schematic, which joins the levels of a name with "." (xpair.xg3.q1),
and the extracted netlist, which joins them with "_" (xpair_xg3_q1); both are read.
"""

import math
import re

STATES = 10
SEL_PINS = " ".join(f"sel{group}" for group in reversed(range(STATES))) + " chop"

# nodes inside the core instance
GROUP = re.compile(r"^(xpair[._])xg(\d+)([._])")
PORT = re.compile(r"^g([ce])(\d+)$")
HOLD = re.compile(r"^(xpair[._])(sel|late)(\d+)(_b)?$")
# the detector of a pattern with no line high, whose nodes follow the state, not a group
ALL_LOW = re.compile(r"^xpair[._](state0|sel0_n|none_[abc]|some)$")
ALL_LOW_INSIDE = re.compile(r"^xpair[._]x(a0|an|na|nb|nc)[._](mid\d?)$")
# its gates: kind and inputs, the first input's device nearest the output (NAND) or the supply (NOR)
# an extracted device's own nodes (x123.t): the netlist does not say which group the device sits in
DEVICE = re.compile(r"^x\d+[._]")
# kd, the start-up detector's node, sits about 0.15 V above ground at fast_hot. When it also
# biased the dummy npn units, a node set on it failed Newton at so low a bias and sent every state
# into gmin stepping (fast_hot, drawn core: 40 s a state, state 4 stopped with "Timestep too small"
# after 412 s); left to Newton, the state solved in 4.4 s. The dummies are now tied to vssa and left
# out of the extraction; kd stays free, as it needs no node set.
FREE = re.compile(r"^xpair[._]kd$")
ALL_LOW_GATES = {"na": ("nor", ("sel1", "sel2", "sel3")), "nb": ("nor", ("sel4", "sel5", "sel6")),
                 "nc": ("nor", ("sel7", "sel8", "sel9")), "an": ("nand", ("none_a", "none_b", "none_c")),
                 "a0": ("nand", ("sel0_n", "some"))}

# chopped devices, a and b: drain nodes and the series stacks' inner nodes
CHOPPED = tuple((f"{block}{separator}{a}", f"{block}{separator}{b}")
                for separator in "._"
                for block, a, b in (("xpair", "m1a", "m1b"), ("xbias", "m5a", "m5b"), ("xbias", "pa", "pb")))
CHOPPED_INSIDE = tuple((f"{block}{separator}{a}{separator}", f"{block}{separator}{b}{separator}")
                       for separator in "._"
                       for block, a, b in (("xpair", "xmpa", "xmpb"), ("xbias", "xmp5a", "xmp5b")))


def check_state(state):
    if state not in range(STATES):
        raise ValueError(f"rotation state {state} outside 0 to {STATES - 1}")


def sources(state, vdd):
    """Voltage sources for the sel lines and chop of one state."""
    check_state(state)
    lines = [f"Vsel{group} sel{group} 0 {vdd if group == state else 0:g}" for group in range(STATES)]
    return lines + [f"Vchop chop 0 {vdd if state % 2 else 0:g}"]


def all_low_level(node, state, vdd):
    """The detector's output in a state: state0 stands in for sel0."""
    match = ALL_LOW.match(node)
    if not match:
        raise ValueError(f"{node} is no output of the all-low detector")
    high = {
        "state0": state == 0,
        "sel0_n": state != 0,
        "some": state != 0,
        "none_a": state not in (1, 2, 3),
        "none_b": state not in (4, 5, 6),
        "none_c": state not in (7, 8, 9),
    }[match[1]]
    return vdd if high else 0.0


# A low level passed through an on PMOS stops near its threshold: 0.19 V at tt (drawn core, nominal
# draw); a node set 90 mV off there took Newton ten more iterations.
PASSED_LOW = 0.19


def gate_level(name, state):
    """Whether an input of the detector is high in a state."""
    if name.startswith("sel") and name[3:].isdigit():
        return int(name[3:]) == state
    return all_low_level(f"xpair.{name}", state, 1.0) > 0


def all_low_inside_level(node, state, vdd):
    """A series node inside one of the detector's gates, or None where it floats between two off
    devices. A node that an on device joins to the output sits a threshold off its level, and the
    NOR's output is low whenever such a node is not at the supply."""
    match = ALL_LOW_INSIDE.match(node)
    if not match:
        raise ValueError(f"{node} is not inside the all-low detector")
    kind, inputs = ALL_LOW_GATES[match[1]]
    high = [gate_level(name, state) for name in inputs]
    index = int(match[2][3:] or 1)
    if kind == "nor":
        if not any(high[:index]):
            return vdd
        return PASSED_LOW if not any(high[index:]) else None
    if all(high[index:]):
        return 0.0
    return vdd - PASSED_LOW if all(high[:index]) else None


def source_node(node, state):
    """The node of state 0 whose voltage node has in state k, both inside the core instance."""
    check_state(state)
    group = GROUP.match(node)
    if group:
        return f"{group[1]}xg{(int(group[2]) - state) % STATES}{group[3]}" + node[group.end():]
    port = PORT.match(node)
    if port:
        return f"g{port[1]}{(int(port[2]) - state) % STATES}"
    hold = HOLD.match(node)
    if hold:
        return f"{hold[1]}{hold[2]}{(int(hold[3]) - state) % STATES}{hold[4] or ''}"
    if state % 2:
        for first, second in CHOPPED:
            if node in (first, second):
                return second if node == first else first
        for first, second in CHOPPED_INSIDE:
            for this, other in ((first, second), (second, first)):
                if node.startswith(this):
                    return other + node[len(this):]
    return node


def read_operating_point(path):
    """Node voltages of an ngspice ASCII raw file of one operating point, by node name."""
    with open(path) as raw:
        lines = raw.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise ValueError(f"{path}: not an ASCII raw file of ngspice") from error
    if points != 1:
        raise ValueError(f"{path}: {points} points, not one operating point")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1 or fields[0] != "0":
        raise ValueError(f"{path}: {len(fields) - 1} values for {count} variables")
    values = {}
    for name, field in zip(names, fields[1:]):
        value = float(field)
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is not finite")
        if name.startswith("v(") and name.endswith(")"):
            values[name[2:-1]] = value
    return values


def nodesets(values, state, instance="xcore", vdd=None, skip=()):
    """.nodeset lines for state k from state 0's node voltages.

    Nodes inside instance move with the state, the deck's other nodes keep state 0's voltage, and
    the sel lines and chop, which the state's sources drive, get none, nor do nodes that start with
    one of skip. Internal nodes of the kit's device models and an extracted device's own nodes
    (x123.t) are left to Newton, and so is kd (FREE): set from state 0 on the drawn core, whose
    dummy npn units sit biased just above zero, they sent every state into gmin stepping.
    """
    check_state(state)
    prefix = f"{instance}."
    lines = []
    for name, value in values.items():
        if "#" in name or re.fullmatch(r"sel\d+|chop", name) or name.startswith(tuple(skip)):
            continue
        if name.startswith(prefix):
            node = name[len(prefix):]
            if DEVICE.match(node) or FREE.match(node):
                continue
            if ALL_LOW_INSIDE.match(node):
                if vdd is None:
                    raise ValueError(f"{name} needs the supply")
                value = all_low_inside_level(node, state, vdd)
                if value is None:
                    continue
            elif ALL_LOW.match(node):
                if vdd is None:
                    raise ValueError(f"{name} needs the supply")
                value = all_low_level(node, state, vdd)
            elif node == "chop_b":
                if vdd is None:
                    raise ValueError("chop_b needs the supply")
                value = 0.0 if state % 2 else vdd
            else:
                source = prefix + source_node(node, state)
                if source not in values:
                    raise ValueError(f"state {state}: {name} has no counterpart {source} in state 0")
                value = values[source]
        lines.append(f".nodeset v({name})={value:.9g}")
    if not any(line.startswith(f".nodeset v({prefix}") for line in lines):
        raise ValueError(f"no node of {instance} in the operating point")
    return lines


# START OF STATE 0
# Node voltages of the core near its working point at 37 C and code 8, by role, for the first
# operating point of a draw. The logic levels matter most: with every analog node at its solved
# value but the groups' logic left free, Newton failed on the drawn core (its zero-bias dummy units
# left out) and gmin stepping took over.
CORE_START = {"vb": 0.65, "cz": 0.65, "n1": -0.49, "n2": -0.47, "n1b": -0.49, "e1": 0.117, "e2": 0.175,
              "e4": 0.117, "ecom": 0.06, "vcasn": 0.71, "en_b": 0.0}
# The start-up nodes ka, kc1, kd and kick get none: at fast_hot with kd alone left free, the start
# still fell to gmin stepping (24 s), and with all four free it solved by Newton in 3.7 s, as it
# did at tt and slow_cold (3.7 and 4.5 s, sample 1).
BIAS_START = {"e5": 0.084, "vcasn_p": -0.043, "vcasn_q": 0.55, "vcasp": -0.68, "xd": -0.33, "xi": -0.33, "xs": -0.33}
CHOPPED_START = {("xpair", "m1a", "m1b"): (-0.49, -0.47), ("xbias", "m5a", "m5b"): (0.65, 0.50),
                 ("xbias", "pa", "pb"): (0.60, 0.50)}
ROLE_START = {"q1": (0.445, 0.117), "rep": (0.445, 0.117), "q2": (0.506, 0.175)}  # collector, emitter
CASCODE_GATES = {"q1": "g1", "q2": "g2", "rep": "g4"}
SWITCHES_START = {"pc": 0.49, "xswitches.diode_top": 0.31, "xswitches.sink_top": 0.31, "xswitches.replica": 0.31,
                  "xswitches.tail": 0.6}
STACK_START = (0.119, 0.091, 0.072, 0.057, 0.045, 0.034, 0.024, 0.016, 0.0075)  # diode1 to diode9, sink alike


def role(group, state):
    if group == state:
        return "q1"
    if group == (state + 1) % STATES:
        return "rep"
    return "q2"


def start_nodesets(vdd, state=0, packet=True, instance="xcore"):
    """.nodeset lines of a state from the role table, named both ways; ngspice warns of those that
    the netlist lacks and leaves them out. Negative values are below vdd."""
    level = lambda value: vdd + value if value < 0 else value  # noqa: E731
    high = lambda on: vdd if on else 0.0  # noqa: E731
    nodes = {}

    def both(path, value):
        for separator in "._":
            nodes[f"{instance}." + separator.join(path)] = value

    for name, value in CORE_START.items():
        nodes[f"{instance}.{name}"] = level(value)
    nodes[f"{instance}.chop_b"] = high(state % 2 == 0)
    for name, value in BIAS_START.items():
        both(("xbias", name), level(value))
    for (block, a, b), values in CHOPPED_START.items():
        first, second = values if state % 2 == 0 else values[::-1]
        both((block, a), level(first))
        both((block, b), level(second))
    for name in ("state0", "sel0_n", "some", "none_a", "none_b", "none_c"):
        both(("xpair", name), all_low_level(f"xpair_{name}", state, vdd))
    for gate, (_, inputs) in ALL_LOW_GATES.items():
        for mid in (["mid"] if len(inputs) == 2 else ["mid1", "mid2"]):
            value = all_low_inside_level(f"xpair_x{gate}_{mid}", state, vdd)
            if value is not None:
                both(("xpair", f"x{gate}", mid), value)

    for group in range(STATES):
        held = role(group, state)
        collector, emitter = ROLE_START[held]
        nodes[f"{instance}.gc{group}"] = collector
        nodes[f"{instance}.ge{group}"] = emitter
        both(("xpair", f"late{group}"), high(held == "q1"))
        both(("xpair", f"sel{group}_b"), high(held != "q1"))
        for name in ("q1", "rep", "q2"):
            both(("xpair", f"xg{group}", name), high(held == name))
            both(("xpair", f"xg{group}", f"{name}_b"), high(held != name))
            both(("xpair", f"xg{group}", CASCODE_GATES[name]), CORE_START["vcasn"] if held == name else 0.0)
        both(("xpair", f"xg{group}", "q2_now"), high(held == "q2"))
        both(("xpair", f"xg{group}", "q2_late"), high(held == "q2"))
        # NOR mid nodes: at the supply while the first input is low, near the output when only
        # the first is high, and a little under the supply when both are
        for name, first, second in (("xnq1_mid", held == "q1", held == "q1"), ("xnrep_mid", held == "rep", held == "rep"),
                                    ("xnnow_mid", held == "q1", held == "rep"), ("xnlate_mid", held == "q1", held == "rep"),
                                    ("xnq2_mid", held == "q2", held == "q2")):
            both(("xpair", f"xg{group}", name), vdd if not first else (vdd - 0.05 if second else 0.1))

    nodes.update(SWITCHES_START)
    for index, value in enumerate(STACK_START, 1):
        nodes[f"xswitches.diode{index}"] = value
        nodes[f"xswitches.sink{index}"] = value
    gates = {"gate_sum": not packet, "gate_sum_b": packet, "gate_sum_late": not packet,
             "gate_dump": packet, "gate_dump_b": not packet, "gate_dump_late": packet}
    for name, on in gates.items():
        nodes[f"xswitches.{name}"] = high(on)
    return [f".nodeset v({name})={value:.6g}" for name, value in nodes.items()]
