"""States of the rotating npn groups, and the start of each state's operating point from state 0's.

In state k, group k is Q1, group k + 1 the replica and every other group Q2, and chop is high in
the odd states. The core is the same circuit in every state but for which group holds which role,
so state k's operating point is state 0's with the groups' nodes moved on by k and, in the odd
states, the chopped devices' nodes swapped. Newton finds a state from that start in a few
iterations, while a state started from the junctions' defaults fell to gmin stepping and often
failed.
"""

import math
import re

import ngspice

STATES = 10
SEL_PINS = " ".join(f"sel{group}" for group in reversed(range(STATES))) + " chop"

# chopped devices: drain nodes and the series stack's inner node, of device a and device b; the
# extracted netlist joins the levels of a name with "_" where the schematic's has "."
CHOPPED = (("m1a", "m1b"), ("m5a", "m5b"), ("pa", "pb"), ("xmpa.", "xmpb."), ("xmp5a.", "xmp5b."),
           ("xmpa_", "xmpb_"), ("xmp5a_", "xmp5b_"))

GROUP = re.compile(r"^xg(\d+)([._])")
HOLD = re.compile(r"^(sel|late)(\d+)(_b)?$")


# State 0's start tries these in turn, each in a deck of its own with its log kept. The first
# failed for 6 of 20 draws at tt and 9 of 20 at slow_cold in the trim search, and the later ones
# found those, the fifth one draw at slow_cold; for one draw of the model's circuit at tt only the
# last found it. Each state's deck solves again at reltol 1e-6 from the start.
START_OPTIONS = (
    ("option reltol=1e-4",),
    ("option reltol=1e-4", ngspice.RETRY),
    ("option reltol=1e-4", "option pivrel=1e-6"),
    ("option reltol=1e-6", "option pivrel=1e-6"),
    ("option reltol=1e-6",),
    ("option reltol=1e-3",),
)


def solve_start(directory, deck):
    """State 0's operating point, by the first of START_OPTIONS that finds it.

    deck(name, options) gives the text of a deck that writes NAME.raw; it runs in directory.
    """
    failures = []
    for attempt, options in enumerate(START_OPTIONS, 1):
        name = "start" if attempt == 1 else f"start_{attempt}"
        try:
            (path,) = ngspice.run(directory, name, lambda first: deck(name, [*first, *options]), [f"{name}.raw"])
        except ngspice.SimulationError as error:
            failures.append(str(error))
            continue
        return read_operating_point(path)
    raise ngspice.SimulationError("no start of state 0: " + "; ".join(failures))


def check_state(state):
    if state not in range(STATES):
        raise ValueError(f"rotation state {state} outside 0 to {STATES - 1}")


def sources(state, vdd):
    """Voltage sources for the sel lines and chop of one state."""
    check_state(state)
    lines = [f"Vsel{group} sel{group} 0 {vdd if group == state else 0:g}" for group in range(STATES)]
    return lines + [f"Vchop chop 0 {vdd if state % 2 else 0:g}"]


def source_node(node, state):
    """The node of state 0 whose voltage node has in state k, both inside the core instance."""
    check_state(state)
    group = GROUP.match(node)
    if group:
        return f"xg{(int(group.group(1)) - state) % STATES}{group.group(2)}" + node[group.end():]
    hold = HOLD.match(node)
    if hold:
        return f"{hold.group(1)}{(int(hold.group(2)) - state) % STATES}{hold.group(3) or ''}"
    if state % 2:
        for first, second in CHOPPED:
            for this, other in ((first, second), (second, first)):
                if node == this or (this.endswith((".", "_")) and node.startswith(this)):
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
    one of skip. Internal nodes of the kit's device models are left to Newton.
    """
    check_state(state)
    prefix = f"{instance}."
    lines = []
    for name, value in values.items():
        if "#" in name or HOLD.match(name) or name in ("chop",) or name.startswith(tuple(skip)):
            continue
        if name.startswith(prefix):
            node = name[len(prefix):]
            source = prefix + source_node(node, state)
            if source not in values:
                raise ValueError(f"state {state}: {name} has no counterpart {source} in state 0")
            value = values[source]
            if node == "chop_b":
                if vdd is None:
                    raise ValueError("chop_b needs the supply")
                value = 0.0 if state % 2 else vdd
        lines.append(f".nodeset v({name})={value:.9g}")
    if not any(line.startswith(f".nodeset v({prefix}") for line in lines):
        raise ValueError(f"no node of {instance} in the operating point")
    return lines
