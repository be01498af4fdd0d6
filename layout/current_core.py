import argparse
import os
import pathlib

import gdstk

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
MIM = (36, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
PORT_PIN = (50, 2)
PORT_TEXT = (50, 25)
PORTS = ["vdda", "vssa", "en", "trim3", "trim2", "trim1", "trim0", "ip_int", "ip_sum", "ic_sum", "ic_ota"]
PORTS += [f"sel{k}" for k in range(9, -1, -1)] + ["chop"]
GROUPS = 10

# NPN ARRAY
NPN_GROUPS = [(f"G{g}", 8, f"gc{g}", "vb", f"ge{g}") for g in range(GROUPS)] + [  # name, units, c, b, e
    ("Q5", 1, "vcasp", "vb", "e5"),
    ("Qcd", 1, "vcasn_q", "vcasn_q", "vssa"),
]
NPN_CORE = (14, 6)  # columns, rows inside the dummy ring
# Dummy units tied to vssa. LVS drops shorted dummies, and so does the project's extraction
# (layout/extracted.py): such a unit carries nothing, and at zero bias the kit's npn13G2 stalled
# the solver. Biased from kd instead, they sent the OTA loop at slow_cold and draws of the model to
# gmin stepping and the transient start, naming a dummy unit.
NPN_DUMMY = ("dummy", 0, "vssa", "vssa", "vssa")

# RESISTOR ARRAYS
RES_UNIT = (0.5, 40.0)  # rhigh w, l in um
QUADS = [  # name, blocks in series, first net, last net
    ("R1", 4, "e2", "e2a"),
    ("Ra1", 4, "e1", "ecom"),
    ("Ra2", 4, "e2a", "ecom"),
    ("Ra4", 4, "e4", "ecom"),
]
RES_GROUPS = [  # name, units in series, first net, last net
    ("Rz", 10, "cz", "vb"),
    ("R2", 51, "vb", "t3"),
    ("Ra5", 4, "e5", "ecom"),
    ("Rcom", 1, "ecom", "vssa"),
]
TRIM_SEGMENT = 0.375  # of the unit length
TRIM_CHAIN = [  # name, segments in series, first net, last net
    ("Rt3", 8, "t3", "t2"),
    ("Rt2", 4, "t2", "t1"),
    ("Rt1", 2, "t1", "t0"),
    ("Rt0", 1, "t0", "ecom"),
]
TRIM_STACK = 2  # segments in one column
RES_DUMMIES = 2  # columns at each end

# MOS DEVICES
# Every gate of a series stack is its own entry, so a stack can be spread over a row; the
# nodes of a stack alternate between the top and the bottom of the row. A device marked "p_"
# or "n_" lies on its side, with its bottom net at the left end, because its gate is too long
# for a row.
MOS = {  # name: (type, w, l, gates, bottom net, gate net, top net)
    # loop mirror
    "MPa_1": ("p", 2.0, 10.0, 1, "vdda", "n1", "MPa_mid"),
    "MPa_2": ("p", 2.0, 10.0, 1, "m1a", "n1", "MPa_mid"),
    "MPb_1": ("p", 2.0, 10.0, 1, "vdda", "n1", "MPb_mid"),
    "MPb_2": ("p", 2.0, 10.0, 1, "m1b", "n1", "MPb_mid"),

    # vb driver and C copies
    "MP5a_1": ("p", 2.0, 10.0, 1, "vdda", "n2", "MP5a_mid"),
    "MP5a_2": ("p", 2.0, 10.0, 1, "m5a", "n2", "MP5a_mid"),
    "MP5b_1": ("p", 2.0, 10.0, 1, "vdda", "n2", "MP5b_mid"),
    "MP5b_2": ("p", 2.0, 10.0, 1, "m5b", "n2", "MP5b_mid"),
    "MCo_1": ("p", 2.0, 10.0, 1, "vdda", "n2", "MCo_mid"),
    "MCo_2": ("p", 2.0, 10.0, 1, "ic_ota", "n2", "MCo_mid"),

    # P copies and their cascodes
    "MPd_1": ("p", 4.0, 10.0, 1, "vdda", "n1b", "MPd_12"),
    "MPd_2": ("p", 4.0, 10.0, 1, "MPd_23", "n1b", "MPd_12"),
    "MPd_3": ("p", 4.0, 10.0, 1, "MPd_23", "n1b", "MPd_34"),
    "MPd_4": ("p", 4.0, 10.0, 1, "xd", "n1b", "MPd_34"),
    "MPi_1": ("p", 4.0, 10.0, 1, "vdda", "n1b", "MPi_12"),
    "MPi_2": ("p", 4.0, 10.0, 1, "MPi_23", "n1b", "MPi_12"),
    "MPi_3": ("p", 4.0, 10.0, 1, "MPi_23", "n1b", "MPi_34"),
    "MPi_4": ("p", 4.0, 10.0, 1, "xi", "n1b", "MPi_34"),
    "MPs_1": ("p", 4.0, 10.0, 1, "vdda", "n1b", "MPs_12"),
    "MPs_2": ("p", 4.0, 10.0, 1, "MPs_23", "n1b", "MPs_12"),
    "MPs_3": ("p", 4.0, 10.0, 1, "MPs_23", "n1b", "MPs_34"),
    "MPs_4": ("p", 4.0, 10.0, 1, "xs", "n1b", "MPs_34"),
    "MPdc": ("p", 4.0, 1.0, 1, "xd", "vcasp", "n1b"),
    "MPic": ("p", 4.0, 1.0, 1, "xi", "vcasp", "pa"),
    "MPsc": ("p", 4.0, 1.0, 1, "xs", "vcasp", "pb"),
    "MPbias": ("p_", 0.5, 60.0, 1, "vdda", "vcasp", "vcasp"),

    # cascode bias, start-up and power-down
    "MPcb_a": ("p", 0.5, 10.0, 1, "vdda", "n2", "MPcb_mid"),
    "MPcb_b": ("p", 0.5, 10.0, 1, "vcasn", "n2", "MPcb_mid"),
    "MNcd": ("n", 5.0, 1.0, 1, "vcasn_q", "vcasn", "vcasn"),
    "MPkd": ("p", 0.15, 10.0, 1, "vdda", "ka", "ka"),
    "MPk": ("p", 0.15, 10.0, 1, "ka", "vb", "kick"),
    "MPkc1": ("p", 0.3, 10.0, 1, "vdda", "n1", "kc1"),
    "MPkc2": ("p", 0.3, 10.0, 1, "kd", "n1", "kc1"),
    "MNkd": ("n", 0.5, 2.0, 1, "vssa", "kd", "kd"),
    "MNk": ("n", 0.5, 2.0, 1, "vssa", "kd", "kick"),
    "MNkoff": ("n", 0.3, 0.5, 1, "vssa", "en_b", "kick"),
    "MNs": ("n", 0.15, 0.13, 1, "e2", "kick", "n2"),
    "MPen1": ("p", 0.3, 0.3, 1, "vdda", "en", "n1"),
    "MPen2": ("p", 0.3, 0.3, 1, "vdda", "en", "n2"),
    "MNen": ("n", 0.15, 0.13, 1, "e1", "en_b", "vb"),

    # trim switches
    "Mt3": ("n", 4.0, 0.13, 1, "t2", "trim3_b", "t3"),
    "Mt2": ("n", 4.0, 0.13, 1, "t1", "trim2_b", "t2"),
    "Mt1": ("n", 4.0, 0.13, 1, "t0", "trim1_b", "t1"),
    "Mt0": ("n", 4.0, 0.13, 1, "ecom", "trim0_b", "t0"),
}
CHOPS = [  # name, a, b, out0, out1
    ("Sm", "m1a", "m1b", "n1", "n2"),
    ("S5", "m5a", "m5b", "vb", "ic_sum"),
    ("Sp", "pa", "pb", "ip_int", "ip_sum"),
]
for name, a, b, out0, out1 in CHOPS:
    MOS[f"{name}_a0"] = ("p", 1.0, 0.13, 1, a, "chop", out0)
    MOS[f"{name}_a1"] = ("p", 1.0, 0.13, 1, a, "chop_b", out1)
    MOS[f"{name}_b0"] = ("p", 1.0, 0.13, 1, b, "chop_b", out0)
    MOS[f"{name}_b1"] = ("p", 1.0, 0.13, 1, b, "chop", out1)
INVERTERS = [("Ien", "en"), ("Ichop", "chop"), ("It3", "trim3"), ("It2", "trim2"), ("It1", "trim1"),
             ("It0", "trim0")]
for name, signal in INVERTERS:
    MOS[f"{name}_p"] = ("p", 0.3, 0.13, 1, "vdda", signal, f"{signal}_b")
    MOS[f"{name}_n"] = ("n", 0.15, 0.13, 1, "vssa", signal, f"{signal}_b")


def inverter(name, signal, out, width=0.3, length=0.13, high="vdda"):
    return {f"{name}_p": ("p", width, length, 1, out, signal, high),
            f"{name}_n": ("n", 0.15, length, 1, out, signal, "vssa")}


def nor(name, a, b, out):
    middle = f"{name}_mid"
    return {f"{name}_pa": ("p", 0.6, 0.13, 1, "vdda", a, middle),
            f"{name}_pb": ("p", 0.6, 0.13, 1, out, b, middle),
            f"{name}_na": ("n", 0.15, 0.13, 1, out, a, "vssa"),
            f"{name}_nb": ("n", 0.15, 0.13, 1, out, b, "vssa")}


def nor3(name, a, b, c, out):
    return {f"{name}_pa": ("p", 0.3, 0.13, 1, "vdda", a, f"{name}_m1"),
            f"{name}_pb": ("p", 0.3, 0.13, 1, f"{name}_m2", b, f"{name}_m1"),
            f"{name}_pc": ("p", 0.3, 0.13, 1, f"{name}_m2", c, out),
            f"{name}_na": ("n", 0.15, 0.13, 1, out, a, "vssa"),
            f"{name}_nb": ("n", 0.15, 0.13, 1, out, b, "vssa"),
            f"{name}_nc": ("n", 0.15, 0.13, 1, out, c, "vssa")}


def nand(name, inputs, out):
    """NAND of two or three inputs: PMOS in parallel, NMOS in series from out down."""
    mos = {f"{name}_p{k}": ("p", 0.3, 0.13, 1, out, signal, "vdda") for k, signal in enumerate(inputs)}
    nodes = [out] + [f"{name}_m{k}" for k in range(1, len(inputs))] + ["vssa"]
    for k, signal in enumerate(inputs):
        low, high = (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
        mos[f"{name}_n{k}"] = ("n", 0.15, 0.13, 1, low, signal, high)
    return mos


# ALL LINES LOW
# group 0 takes the Q1 role while no sel line is high
FIRST = {}
FIRST.update(nor3("Na", "sel1", "sel2", "sel3", "none_a"))
FIRST.update(nor3("Nb", "sel4", "sel5", "sel6", "none_b"))
FIRST.update(nor3("Nc", "sel7", "sel8", "sel9", "none_c"))
FIRST.update(nand("An", ["none_a", "none_b", "none_c"], "some"))
FIRST.update(inverter("I0", "sel0", "sel0_n"))
FIRST.update(nand("A0", ["sel0_n", "some"], "state0"))
MOS.update(FIRST)


def group_sel(g):
    return "state0" if g == 0 else f"sel{g}"


def npn_group(g):
    """One group's devices, and its PMOS, NMOS and cascode driver runs in row order."""
    prefix = f"G{g}_"
    collector, emitter = f"gc{g}", f"ge{g}"
    sel, late = group_sel(g), f"late{g}"
    sel_prev, late_prev = group_sel((g - 1) % GROUPS), f"late{(g - 1) % GROUPS}"
    mos = {}

    # role hold and role logic
    mos.update(inverter(prefix + "Ha", sel, prefix + "sel_b", width=0.15, length=4.0))
    mos.update(inverter(prefix + "Hb", prefix + "sel_b", late, width=0.15, length=4.0))
    mos.update(nor(prefix + "Nq1", sel, late, prefix + "q1_b"))
    mos.update(inverter(prefix + "Iq1", prefix + "q1_b", prefix + "q1"))
    mos.update(nor(prefix + "Nrep", sel_prev, late_prev, prefix + "rep_b"))
    mos.update(inverter(prefix + "Irep", prefix + "rep_b", prefix + "rep"))
    mos.update(nor(prefix + "Nnow", sel, sel_prev, prefix + "q2_now"))
    mos.update(nor(prefix + "Nlate", late, late_prev, prefix + "q2_late"))
    mos.update(nor(prefix + "Nq2", prefix + "q2_now", prefix + "q2_late", prefix + "q2_b"))
    mos.update(inverter(prefix + "Iq2", prefix + "q2_b", prefix + "q2"))

    # switches and cascode drivers
    for role, drive, node, role_emitter in (("1", "q1", "n1", "e1"), ("4", "rep", "n1b", "e4"),
                                            ("2", "q2", "n2", "e2")):
        mos[prefix + "ME" + role] = ("n", 0.3, 0.13, 1, emitter, prefix + drive, role_emitter)
        mos[prefix + "MC" + role] = ("n", 1.0, 1.0, 1, collector, prefix + "g" + role, node)
        mos.update(inverter(prefix + "D" + role, prefix + drive + "_b", prefix + "g" + role, high="vcasn"))

    logic = ["Ha", "Hb", "Nq1", "Iq1", "Nrep", "Irep", "Nnow", "Nlate", "Nq2", "Iq2"]
    pmos = [name for part in logic for name in mos if name.startswith(prefix + part + "_p")]
    nmos = [name for part in logic for name in mos if name.startswith(prefix + part + "_n")]
    nmos += [prefix + kind + role for kind in ("ME", "MC") for role in "142"]
    nmos += [prefix + "D" + role + "_n" for role in "142"]
    drivers = [prefix + "D" + role + "_p" for role in "142"]
    return mos, pmos, nmos, drivers


def halves(run):
    middle = len(run) // 2
    return run[:middle] + ["tap"] + run[middle:]


def group_rows():
    """Two groups a row, mirrored about their shared cascode driver well; long runs get a
    second tie halfway."""
    rows = []
    for first in range(0, GROUPS, 2):
        left = npn_group(first)
        right = npn_group(first + 1)
        for part in (left, right):
            MOS.update(part[0])
        row = ["tap"] + halves(left[1]) + ["tap"] + halves(left[2]) + ["tap:vcasn"] + left[3] + right[3][::-1]
        row += ["tap"] + halves(right[2][::-1]) + ["tap"] + halves(right[1][::-1]) + ["tap"]
        rows.append(row)
    return rows


GROUP_ROWS = group_rows()
FIRST_PMOS = [name for name in FIRST if MOS[name][0] == "p"]
FIRST_NMOS = [name for name in FIRST if MOS[name][0] == "n"]
MOS_ROWS = [  # bottom row first; "tap" is a well or substrate tie
    ["tap", "MPa_1", "MPb_1", "MPb_2", "MPa_2", "Sm_a0", "Sm_a1", "Sm_b0", "Sm_b1", "tap",
     "MP5a_1", "MCo_1", "MP5b_1", "MP5b_2", "MCo_2", "MP5a_2", "S5_a0", "S5_a1", "S5_b0", "S5_b1", "tap",
     "MPdc", "MPic", "MPsc", "Sp_a0", "Sp_a1", "Sp_b0", "Sp_b1", "tap",
     "MPcb_a", "MPcb_b", "MPkd", "MPk", "MPkc1", "MPkc2", "MPen1", "MPen2", "tap"]
    + [f"{name}_p" for name, _ in INVERTERS] + ["tap"],
    ["tap", "Mt3", "Mt2", "Mt1", "Mt0", "tap", "MNcd", "tap", "MNkd", "MNk", "MNkoff", "MNs", "MNen"]
    + [f"{name}_n" for name, _ in INVERTERS] + ["tap"] + FIRST_NMOS + ["tap"],
    ["tap", "MPi_1", "MPd_1", "MPs_1", "MPs_2", "MPd_2", "MPi_2", "tap",
     "MPi_3", "MPd_3", "MPs_3", "MPs_4", "MPd_4", "MPi_4", "tap"] + FIRST_PMOS + ["tap"],
    ["tap", "MPbias", "tap"],
]
CAP_ROW = 1  # the rows from this one up sit right of the Miller capacitor

# CAPACITORS
MILLER = (60.0, 60.0, "n2", "cz")  # w, l, top plate, bottom plate
DECOUPLING = (30.0, 30.0, "vcasn", "vssa")


# ROUTING
GRID = 0.005
TRACK_PITCH = 0.55
TRACK_WIDTH = 0.26
STUB_WIDTH = 0.29  # as wide as the via pads, so no notch forms between them
PAD = 0.29  # metal around a via, 0.05 on every side
TRUNK_PITCH = 0.7
TRUNK_WIDTH = 0.3

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, low, high, long_pads=False):
    """Vias from metal low to metal high, with pads; inner pads long enough for the area rule."""
    for level in range(low, high + 1):
        if long_pads and low < level < high:
            rect(cell, METAL[level], x - 0.26, y - PAD / 2, x + 0.26, y + PAD / 2)
        else:
            square(cell, METAL[level], x, y, PAD)
    for level in range(low, high):
        square(cell, VIA[level], x, y, 0.19)


# CHANNELS
class Channel:
    """Horizontal tracks on one metal, reached by vertical stubs on the metal below."""

    def __init__(self, key, track_level, first_y, direction):
        self.key = key
        self.track_level = track_level
        self.first_y = first_y
        self.direction = direction
        self.pins = []
        self.track_y = {}
        self.spans = {}

    def add(self, net, x, y):
        self.pins.append((net, snap(x), snap(y)))

    def nets(self):
        return {pin[0] for pin in self.pins}

    def tracks(self):
        return len(set(self.track_y.values()))

    def assign(self, global_nets):
        """Left-edge packing: local nets share a track where they do not overlap."""
        for net, x, _ in self.pins:
            low, high = self.spans.get(net, (x, x))
            self.spans[net] = (min(low, x), max(high, x))
        order = sorted(self.spans, key=lambda net: (net in global_nets, self.spans[net][0], net))
        ends = []
        for net in order:
            low, high = self.spans[net]
            if net in global_nets:
                high = float("inf")
            for index, end in enumerate(ends):
                if end + 1.0 < low:
                    ends[index] = high
                    break
            else:
                index = len(ends)
                ends.append(high)
            self.track_y[net] = snap(self.first_y + self.direction * index * TRACK_PITCH)

    def draw(self, cell, trunks):
        stub = METAL[self.track_level - 1]
        track = METAL[self.track_level]
        for net, x, y in self.pins:
            ty = self.track_y[net]
            if ty != y:
                rect(cell, stub, x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, ty)
            via_stack(cell, x, ty, self.track_level - 1, self.track_level)
        for net, (low, high) in self.spans.items():
            ty = self.track_y[net]
            if net in trunks:
                high = trunks[net].x
                trunks[net].reach(ty)
                via_stack(cell, high, ty, self.track_level, 4, long_pads=True)
            if high > low:
                rect(cell, track, low, ty - TRACK_WIDTH / 2, high, ty + TRACK_WIDTH / 2)


class Trunk:
    """A vertical Metal4 line at the right of the blocks that joins one net's tracks."""

    def __init__(self, net):
        self.net = net
        self.x = None
        self.low = None
        self.high = None

    def reach(self, y):
        self.low = y if self.low is None else min(self.low, y)
        self.high = y if self.high is None else max(self.high, y)

    def draw(self, cell):
        high = max(self.high, self.low + 1.0)
        rect(cell, METAL[4], self.x - TRUNK_WIDTH / 2, self.low - PAD / 2,
             self.x + TRUNK_WIDTH / 2, high + PAD / 2)


def room(tracks, key, nets):
    """Depth of a channel: its track count from the first pass, at most one track a net."""
    return tracks.get(key, len(nets)) * TRACK_PITCH


def place_trunks(trunks, spans, first_x):
    """Trunks whose spans do not overlap share a column; columns go right from first_x."""
    columns = []
    for net in sorted(spans, key=lambda n: (spans[n][0], n)):
        low, high = spans[net]
        high = max(high, low + 1.0)  # as Trunk.draw makes it
        for index, end in enumerate(columns):
            if end + 1.0 < low:
                columns[index] = high
                break
        else:
            index = len(columns)
            columns.append(high)
        trunks[net].x = snap(first_x + index * TRUNK_PITCH)
    return first_x + (len(columns) - 1) * TRUNK_PITCH


# KIT CELLS
def kit_cells(library):
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    path = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    if not path.is_file():
        raise SystemExit(f"kit cells not found: {path}")
    kit = gdstk.read_gds(str(path))
    wanted = {"npn13G2", "ptap1", "ntap1"}
    cells = {}
    names = set()
    for cell in kit.cells:
        if cell.name in wanted:
            for part in [cell] + cell.dependencies(True):
                if part.name not in names:
                    library.add(part)
                    names.add(part.name)
            cells[cell.name] = cell
    missing = wanted - set(cells)
    if missing:
        raise SystemExit(f"kit cells missing from {path}: {sorted(missing)}")
    return cells


# NPN ARRAY
NPN_PITCH_X = 6.7
NPN_HEIGHT = 7.11


def npn_orbits(columns, rows):
    """Orbits of four positions mirrored about both axes, nearest the centre first."""
    if columns % 2 or rows % 2:
        raise SystemExit("the npn core needs an even number of columns and rows")
    quarter = [(i, j) for i in range(columns // 2) for j in range(rows // 2)]
    quarter.sort(key=lambda p: (((p[0] + 0.5) * NPN_PITCH_X) ** 2 + ((p[1] + 0.5) * NPN_HEIGHT) ** 2, p))
    orbits = []
    for i, j in quarter:
        left, right = columns // 2 - 1 - i, columns // 2 + i
        low, high = rows // 2 - 1 - j, rows // 2 + j
        orbits.append([(left, low), (right, high), (right, low), (left, high)])
    return orbits




def npn_placement(groups, size):
    """Groups of eight take one orbit near the centre and its partner as far out; single units
    and spare places fill the orbits left over."""
    columns, rows = size
    orbits = npn_orbits(columns, rows)
    eights = [group for group in groups if group[1] == 8]
    singles = [group for group in groups if group[1] != 8 for _ in range(group[1])]
    if 2 * len(eights) > len(orbits) or 8 * len(eights) + len(singles) > columns * rows:
        raise SystemExit(f"the npn groups do not fit a {columns} x {rows} core")
    placement = {}
    last = 2 * len(eights) - 1
    for k, group in enumerate(eights):
        for position in orbits[k] + orbits[last - k]:
            placement[position] = group
    spare = [position for orbit in orbits[last + 1:] for position in orbit]
    singles += [NPN_DUMMY] * (len(spare) - len(singles))
    for position, group in zip(spare, singles):
        placement[position] = group
    return placement




def npn_array(top, cells, base_y):
    columns, rows = NPN_CORE
    placement = npn_placement(NPN_GROUPS, NPN_CORE)
    grid = {}
    for c in range(columns + 2):
        for r in range(rows + 2):
            grid[(c, r)] = placement.get((c - 1, r - 1), NPN_DUMMY)

    # each row of units has its collector tracks over its upper half and the others below
    upper = max(len({grid[(c, r)][2] for c in range(columns + 2)}) for r in range(rows + 2))
    lower = max(len({n for c in range(columns + 2) for n in grid[(c, r)][3:5]}) for r in range(rows + 2))
    pitch = snap(max(NPN_HEIGHT + 0.6, 3.2 + (upper + lower - 1) * TRACK_PITCH + 0.5))
    first = snap(base_y + 1.6 + (lower - 1) * TRACK_PITCH + 0.5)
    x0 = NPN_PITCH_X / 2 + 1.0
    channels = []
    for r in range(rows + 2):
        y = snap(first + r * pitch)
        above = Channel(f"npn{r}_above", 3, y + 1.6, 1)
        below = Channel(f"npn{r}_below", 3, y - 1.6, -1)
        for c in range(columns + 2):
            x = snap(x0 + c * NPN_PITCH_X)
            top.add(gdstk.Reference(cells["npn13G2"], (x, y)))
            _, _, collector, base, emitter = grid[(c, r)]

            # collector and base strips are Metal1: up to Metal2 at x + 0.6
            square(top, VIA[1], x + 0.6, y + 1.13, 0.19)
            rect(top, METAL[2], x + 0.6 - PAD / 2, y + 1.03, x + 0.6 + PAD / 2, y + 1.275)
            above.add(collector, x + 0.6, y + 1.03)
            square(top, VIA[1], x + 0.6, y - 1.14, 0.19)
            rect(top, METAL[2], x + 0.6 - PAD / 2, y - 1.285, x + 0.6 + PAD / 2, y - 1.04)
            below.add(base, x + 0.6, y - 1.04)
            below.add(emitter, x - 0.5, y - 0.7)
        channels += [below, above]
    right = x0 + (columns + 1) * NPN_PITCH_X + NPN_PITCH_X / 2
    height = first + (rows + 1) * pitch + 1.6 + (upper - 1) * TRACK_PITCH + 0.5
    return channels, right, height




# RESISTOR ARRAY
def resistor_columns(groups, chain):
    """Interdigitated order of the unit columns and the stacked trim columns."""
    entries = []
    for index, (name, units, _, _) in enumerate(groups):
        for k in range(units):
            entries.append(((k + 0.5) / units, index, name))
    segments = sum(link[1] for link in chain)
    trim_columns = -(-segments // TRIM_STACK)
    for k in range(trim_columns):
        entries.append(((k + 0.5) / trim_columns, len(groups), "trim"))
    entries.sort()
    dummies = ["dummy"] * RES_DUMMIES
    return dummies + [name for _, _, name in entries] + dummies


def rhigh_unit(top, x, y, w, length):
    """One rhigh body and its heads; implants and EXTBlock cover the whole array."""
    rect(top, GATPOLY, x, y - 0.43, x + w, y)
    rect(top, GATPOLY, x, y + length, x + w, y + length + 0.43)
    rect(top, POLYRES, x, y, x + w, y + length)
    rect(top, SALBLOCK, x - 0.2, y, x + w + 0.2, y + length)
    for head in (y - 0.28, y + length + 0.28):
        rect(top, CONT, x + 0.07, head - 0.08, x + w - 0.07, head + 0.08)
        rect(top, METAL[1], x + 0.02, head - 0.13, x + w - 0.02, head + 0.13)
    return y - 0.15, y + length + 0.15


def resistor_pins(columns, groups, chain):
    """(column, side, net) of every column end, and the trim stack's inner nodes."""
    pins = []
    for name, units, first, last in groups:
        members = [i for i, column in enumerate(columns) if column == name]
        nodes = [first] + [f"{name}_{k}" for k in range(1, units)] + [last]
        for k, i in enumerate(members):
            ends = (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
            pins += [(i, "bottom", ends[0]), (i, "top", ends[1])]

    # the trim chain runs up the first stack, down the next and so on
    nodes = [chain[0][2]]
    for name, count, _, last in chain:
        nodes += [f"{name}_{k}" for k in range(1, count)] + [last]
    stacks = {}
    for k, i in enumerate(i for i, column in enumerate(columns) if column == "trim"):
        joints = []
        for position in range(TRIM_STACK + 1):
            n = min(k * TRIM_STACK + position, len(nodes) - 1)
            joints.append(nodes[n])
        if k % 2:
            joints.reverse()
        stacks[i] = joints
        pins += [(i, "bottom", joints[0]), (i, "top", joints[-1])]
    for i, column in enumerate(columns):
        if column == "dummy":
            pins += [(i, "bottom", "vssa"), (i, "top", "vssa")]
    return pins, stacks


def quad_columns(quads):
    """Columns of blocks of two units in series, twice in parallel. Each repeat of the mirrored
    pattern gives every resistor two columns about the same centre; a block takes two repeats,
    its midpoints on top and its ends below."""
    names = [quad[0] for quad in quads]
    pattern = names + names[::-1]
    repeats = 2 * quads[0][1]
    if any(quad[1] != quads[0][1] for quad in quads):
        raise SystemExit("interdigitated blocks need equal counts")
    dummies = ["dummy"] * RES_DUMMIES
    columns = dummies + pattern * repeats + dummies
    pins = []
    for index, (name, count, first, last) in enumerate(quads):
        nodes = [first] + [f"{name}_{k}" for k in range(1, count)] + [last]
        for k in range(count):
            for half in range(2):
                start = RES_DUMMIES + (2 * k + half) * len(pattern)
                middle = f"{name}_{k + 1}m{half + 1}"
                near, far = start + index, start + len(pattern) - 1 - index
                pins += [(near, "bottom", nodes[k]), (near, "top", middle),
                         (far, "top", middle), (far, "bottom", nodes[k + 1])]
    for i, column in enumerate(columns):
        if column == "dummy":
            pins += [(i, "bottom", "vssa"), (i, "top", "vssa")]
    return columns, pins, {}


def resistor_array(top, base_y, tracks, columns, pins, stacks, chain, key="res"):
    w, length = RES_UNIT
    pitch = snap(w + 0.9)
    segment = snap(length * TRIM_SEGMENT)
    gap = 1.1
    x0 = 1.0

    bottom_nets = {net for _, side, net in pins if side == "bottom"}
    y0 = snap(base_y + room(tracks, f"{key}_bottom", bottom_nets) + 1.5)
    stack_height = TRIM_STACK * segment + (TRIM_STACK - 1) * gap
    body_top = y0 + max(length, stack_height)
    bottom = Channel(f"{key}_bottom", 2, y0 - 1.1, -1)
    upper = Channel(f"{key}_top", 2, body_top + 1.1, 1)
    taps = []

    heads = {}
    for i, column in enumerate(columns):
        x = snap(x0 + i * pitch)
        if column != "trim":
            heads[i] = [rhigh_unit(top, x, y0, w, length)]
            continue
        heads[i] = [rhigh_unit(top, x, snap(y0 + s * (segment + gap)), w, segment) for s in range(TRIM_STACK)]
        joints = stacks[i]
        for s in range(TRIM_STACK - 1):
            rect(top, METAL[1], x + 0.02, heads[i][s][1] - 0.13, x + w - 0.02, heads[i][s + 1][0] + 0.13)
        for s in range(TRIM_STACK):
            if joints[s] == joints[s + 1]:
                # a segment past the end of the chain is shorted, so it stays a dummy
                rect(top, METAL[1], x + 0.02, heads[i][s][0], x + w - 0.02, heads[i][s][1])
        for s in range(1, TRIM_STACK):
            net = joints[s]
            inner = net.startswith(tuple(link[0] + "_" for link in chain))
            if not inner and net not in (joints[0], joints[-1]):
                channel = Channel(f"{key}_tap{i}_{s}", 2, snap((heads[i][s - 1][1] + heads[i][s][0]) / 2), 1)
                channel.add(net, x + w / 2, channel.first_y)
                taps.append(channel)

    x_end = x0 + (len(columns) - 1) * pitch + w
    for layer in (PSD, NSD, EXTBLOCK):
        rect(top, layer, x0 - 0.2, y0 - 0.61, x_end + 0.2, body_top + 0.61)

    for i, side, net in pins:
        x = snap(x0 + i * pitch + w / 2)
        if side == "bottom":
            bottom.add(net, x, heads[i][0][0])
        else:
            upper.add(net, x, heads[i][-1][1])
    top_nets = {net for _, side, net in pins if side == "top"}
    height = body_top + 1.1 + room(tracks, f"{key}_top", top_nets) + 0.5
    return [bottom, upper] + taps, x_end, height


# MOS DEVICES
def mos_extent(w, l, gates):
    """Left edge of the gate bar, right edge and height, from the Activ's lower left corner."""
    left = min(0.0, (w - 0.3) / 2)
    right = max(w + 0.18, left + 0.3)
    height = 0.74 + gates * l + (gates - 1) * 0.3
    return left - 0.5, right, height


def mos_unit(top, x, y, w, l, gates, side=False):
    """A MOS with its channel up the row, or along it when on its side; returns its bottom, gate
    and top pin points."""
    def draw(layer, a0, b0, a1, b1):
        if side:
            rect(top, layer, x + b0, y + a0, x + b1, y + a1)
        else:
            rect(top, layer, x + a0, y + b0, x + a1, y + b1)

    def point(a, b):
        return (x + b, y + a) if side else (x + a, y + b)

    left = min(0.0, (w - 0.3) / 2)
    span = max(w, 0.3)
    _, _, height = mos_extent(w, l, gates)
    draw(ACTIV, 0, 0, w, height)
    if w < 0.3:
        draw(ACTIV, left, 0, left + 0.3, 0.3)
        draw(ACTIV, left, height - 0.3, left + 0.3, height)

    # gates joined by a poly bar at one side, contacted at the first gate
    bar = (left - 0.5, left - 0.2)
    gate_low, gate_high = 0.37, height - 0.37
    for g in range(gates):
        g0 = gate_low + g * (l + 0.3)
        draw(GATPOLY, bar[0], g0, w + 0.18, g0 + l)
    if side:
        contact = gate_low + l / 2
    else:
        contact = gate_low + (0.15 if l >= 0.3 else l / 2)
    draw(GATPOLY, bar[0], min(gate_low, contact - 0.15), bar[1], max(gate_high, contact + 0.15))
    middle = (bar[0] + bar[1]) / 2
    draw(CONT, middle - 0.08, contact - 0.08, middle + 0.08, contact + 0.08)
    draw(METAL[1], middle - 0.13, contact - 0.13, middle + 0.13, contact + 0.13)

    # source and drain contact rows
    count = max(1, int((span - 0.14 + 0.2) // 0.36))
    first = left + (span - (count * 0.16 + (count - 1) * 0.2)) / 2
    for row in (0.15, height - 0.15):
        for k in range(count):
            draw(CONT, first + k * 0.36, row - 0.08, first + k * 0.36 + 0.16, row + 0.08)
        draw(METAL[1], first - 0.05, row - 0.13, first + count * 0.36 - 0.15, row + 0.13)
    centre = left + span / 2
    return point(centre, 0.15), point(middle, contact), point(centre, height - 0.15)


def tap_column(top, cells, kind, x, y, height):
    """Well or substrate ties stacked up the row, joined on Metal1; returns the pin point."""
    cell = cells["ntap1" if kind == "p" else "ptap1"]
    count = max(1, int((height - 0.78) // 6.0) + 1)
    step = (height - 0.78) / max(1, count - 1)
    for k in range(count):
        top.add(gdstk.Reference(cell, (x, snap(y + k * step))))
    rect(top, METAL[1], x + 0.14, y + 0.09, x + 0.64, y + (count - 1) * step + 0.69)
    return x + 0.39, y + 0.39


def mos_footprint(mos, name):
    """Width along the row, height, device origin in the slot, and the top of its Activ."""
    kind, w, l, gates = mos[name][:4]
    bar_left, right, height = mos_extent(w, l, gates)
    if kind.endswith("_"):
        activ_top = -bar_left + max(w, min(0.0, (w - 0.3) / 2) + 0.3)
        return height + 0.6, right - bar_left + 1.0 + 0.78, (0.3, -bar_left), activ_top
    return right - bar_left, height, (-bar_left, 0.0), height


def side_ties(top, cells, kind, x, y, length):
    """Ties along the far side of a device that lies on its side, at most 15 um apart."""
    count = max(2, int(length // 15.0) + 2)
    step = (length - 3.0) / (count - 1)
    cell = cells["ntap1" if kind == "p" else "ptap1"]
    pins = []
    for k in range(count):
        tie_x = snap(x + 1.0 + k * step)
        top.add(gdstk.Reference(cell, (tie_x, y)))
        pins.append((tie_x + 0.39, y + 0.39))
    return pins


def row_ties(mos, row):
    """Type and net of the run that each tie opens; a tie with no device after it closes the run
    before it."""
    ties = []
    current = None
    for index, name in enumerate(row):
        if not name.startswith("tap"):
            continue
        if index + 1 < len(row) and not row[index + 1].startswith("tap"):
            kind = mos[row[index + 1]][0][0]
            current = (kind, name.partition(":")[2] or ("vdda" if kind == "p" else "vssa"))
        ties.append(current)
    return ties


def mos_rows(top, cells, base_y, tracks, beside_x, mos, rows, cap_row, key="mos"):
    """Rows from base_y up, those from cap_row on starting at beside_x. A row of one type sits in
    one well; a row of both, or with a well on another net, gets a well for each run."""
    channels = []
    y = base_y
    right = 0
    cap_y = None
    for number, row in enumerate(rows):
        devices = [name for name in row if not name.startswith("tap")]
        ties = row_ties(mos, row)
        islands = len(set(ties)) > 1
        height = max(mos_footprint(mos, name)[1] for name in devices)
        supplies = {net for _, net in ties}
        bottom_nets = supplies | {net for name in devices for net in mos[name][4:6]}
        top_nets = {mos[name][6] for name in devices} | supplies
        beside = cap_row is not None and number >= cap_row
        if cap_row is not None and number == cap_row:
            cap_y = snap(y + 1.0)
        base_x = beside_x if beside else 1.0
        row_y = snap(y + room(tracks, f"{key}{number}_bottom", bottom_nets) + 1.3)
        bottom = Channel(f"{key}{number}_bottom", 2, row_y - 0.8, -1)
        upper = Channel(f"{key}{number}_top", 2, row_y + height + 0.8, 1)

        # devices between ties; pSD covers each run of PMOS between two ties
        x = base_x
        well = base_x
        run = None
        tie = None
        opened = iter(ties)
        for name in row:
            if name.startswith("tap"):
                following = next(opened)
                if run is not None and tie[0] == "p":
                    rect(top, PSD, run[0] - 0.1, row_y - 0.18, x, row_y + run[1] + 0.3)
                run = None
                if islands and tie is not None and following != tie:
                    if tie[0] == "p":
                        rect(top, NWELL, well - 0.5, row_y - 0.6, x + 0.3, row_y + height + 0.6)
                    x += 2.0
                    well = x
                tie = following
                x += 0.7
                pin = tap_column(top, cells, tie[0], x, row_y, height)
                bottom.add(tie[1], *pin)
                x += 0.78 + 1.0
                continue
            kind_name, w, l, gates, low_net, gate_net, high_net = mos[name]
            if tie is None or kind_name[0] != tie[0]:
                raise SystemExit(f"{name} is not in a run of its own type: {row}")
            width, _, (dx, dy), activ_top = mos_footprint(mos, name)
            run = (x if run is None else run[0], max(activ_top, 0 if run is None else run[1]))
            side = kind_name.endswith("_")
            low, gate, high = mos_unit(top, snap(x + dx), snap(row_y + dy), w, l, gates, side=side)
            bottom.add(low_net, *low)
            bottom.add(gate_net, *gate)
            upper.add(high_net, *high)
            if side:
                for pin in side_ties(top, cells, tie[0], x + dx, snap(row_y + activ_top + 1.0), width - 0.6):
                    upper.add(tie[1], *pin)
            x = snap(x + width + 0.3)
        if run is not None:
            raise SystemExit(f"a MOS row must end with a tie: {row}")
        if tie[0] == "p":
            rect(top, NWELL, well - 0.5, row_y - 0.6, x + 0.3, row_y + height + 0.6)
        right = max(right, x)
        channels += [bottom, upper]
        y = row_y + height + 0.8 + room(tracks, f"{key}{number}_top", top_nets) + 0.7
    return channels, right, y, cap_y


# CAPACITORS
def mim_cap(top, x, y, w, l):
    """cap_cmim as the kit draws it: Metal5 bottom plate, TopMetal1 top plate on Vmim."""
    rect(top, MIM, x, y, x + w, y + l)
    rect(top, METAL[5], x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)
    rect(top, TOPMETAL1, x + 0.43, y + 0.43, x + w - 0.43, y + l - 0.43)
    via_x = 0.85
    while via_x + 0.42 <= w - 0.85 + 1e-6:
        via_y = 0.85
        while via_y + 0.42 <= l - 0.85 + 1e-6:
            rect(top, VMIM, x + via_x, y + via_y, x + via_x + 0.42, y + via_y + 0.42)
            via_y += 1.26
        via_x += 1.26


def place_cap(top, trunks, spans, x, y, cap):
    """A capacitor and the straps of its plates to their trunks, the bottom plate's on Metal5
    and the top plate's on TopMetal1, each at its own height."""
    w, l, top_net, bottom_net = cap
    mim_cap(top, x, y, w, l)
    bottom_y = snap(y + 3.0)
    top_y = snap(y + l - 3.0)
    for net, ty in ((bottom_net, bottom_y), (top_net, top_y)):
        low, high = spans.get(net, (ty, ty))
        spans[net] = (min(low, ty), max(high, ty))
    return lambda: cap_straps(top, trunks, x, w, bottom_y, top_y, top_net, bottom_net)


def cap_straps(top, trunks, x, w, bottom_y, top_y, top_net, bottom_net):
    bottom_x = trunks[bottom_net].x
    rect(top, METAL[5], x + w, bottom_y - 0.5, bottom_x + PAD / 2, bottom_y + 0.5)
    via_stack(top, bottom_x, bottom_y, 4, 5)
    trunks[bottom_net].reach(bottom_y)
    top_x = trunks[top_net].x
    rect(top, TOPMETAL1, x + w - 1.0, top_y - 0.82, top_x + 0.82, top_y + 0.82)
    rect(top, TOPVIA1, top_x - 0.21, top_y - 0.21, top_x + 0.21, top_y + 0.21)
    square(top, METAL[5], top_x, top_y, 0.62)
    via_stack(top, top_x, top_y, 4, 5)
    trunks[top_net].reach(top_y)


BLOCKS = [("npn", "npn"), ("mos", "group", GROUP_ROWS, None), ("quads", "quad", QUADS),
          ("resistors", "res", RES_GROUPS, TRIM_CHAIN), ("mos", "mos", MOS_ROWS, CAP_ROW)]


def draw(tracks):
    library = gdstk.Library("current_core", unit=1e-6, precision=1e-9)
    top = library.new_cell("current_core")
    cells = kit_cells(library)

    # BLOCKS
    # stacked from the bottom in the core's order, the Miller capacitor with the MOS rows from
    # CAP_ROW up at its right; every track runs right to the trunks
    miller_x = 1.6
    channels = []
    extents = {}
    miller_y = None
    y = -1.0
    for kind, key, *data in BLOCKS:
        base = y + 1.0
        if kind == "npn":
            block_channels, right, y = npn_array(top, cells, base)
        elif kind == "resistors":
            groups, chain = data
            columns = resistor_columns(groups, chain)
            pins, stacks = resistor_pins(columns, groups, chain)
            block_channels, right, y = resistor_array(top, base, tracks, columns, pins, stacks, chain, key)
        elif kind == "quads":
            columns, pins, stacks = quad_columns(data[0])
            block_channels, right, y = resistor_array(top, base, tracks, columns, pins, stacks, [], key)
        else:
            rows, cap_row = data
            block_channels, right, y, row_cap_y = mos_rows(top, cells, base, tracks,
                                                           snap(miller_x + MILLER[0] + 4.0), MOS, rows, cap_row, key)
            miller_y = row_cap_y if row_cap_y is not None else miller_y
        channels += block_channels
        extents[key] = (base, y, right)
    trunk_x = snap(max(right for _, _, right in extents.values()) + 2.0)

    # NETS THAT LEAVE THEIR CHANNEL
    seen = {}
    for channel in channels:
        for net in channel.nets():
            seen[net] = seen.get(net, 0) + 1
    global_nets = {net for net, count in seen.items() if count > 1} | set(PORTS)
    global_nets |= {MILLER[2], MILLER[3], DECOUPLING[2], DECOUPLING[3]}
    for channel in channels:
        channel.assign(global_nets)
    trunks = {net: Trunk(net) for net in global_nets}

    spans = {}
    for channel in channels:
        for net, ty in channel.track_y.items():
            if net in trunks:
                low, high = spans.get(net, (ty, ty))
                spans[net] = (min(low, ty), max(high, ty))

    # CAPACITORS
    # the decoupling capacitor sits beside the quad array, over the tracks that run to the trunks
    straps = [place_cap(top, trunks, spans, miller_x, miller_y, MILLER)]
    quad_bottom, quad_top, _ = extents["quad"]
    decoupling_y = snap((quad_bottom + quad_top - DECOUPLING[1]) / 2)
    beside = [right for bottom, high, right in extents.values()
              if bottom < decoupling_y + DECOUPLING[1] + 1.0 and high > decoupling_y - 1.0]
    decoupling_x = snap(max(beside) + 3.0)
    if decoupling_x + DECOUPLING[0] + 3.0 > trunk_x:
        raise SystemExit("no room for the decoupling capacitor beside the quad array")
    straps.append(place_cap(top, trunks, spans, decoupling_x, decoupling_y, DECOUPLING))
    for net in PORTS:
        if net not in spans:
            raise SystemExit(f"port {net} reaches no device")
    place_trunks(trunks, spans, trunk_x)
    for strap in straps:
        strap()

    # ROUTING
    for channel in channels:
        channel.draw(top, trunks)
    for trunk in trunks.values():
        trunk.draw(top)

    # PORTS
    for net in PORTS:
        trunk = trunks[net]
        rect(top, PORT_PIN, trunk.x - TRUNK_WIDTH / 2, trunk.low, trunk.x + TRUNK_WIDTH / 2, trunk.low + 0.5)
        top.add(gdstk.Label(net, (trunk.x, trunk.low + 0.25), layer=PORT_PIN[0], texttype=PORT_PIN[1]))
        top.add(gdstk.Label(net, (trunk.x, trunk.low + 0.25), layer=PORT_TEXT[0], texttype=PORT_TEXT[1]))

    return library, top, {channel.key: channel.tracks() for channel in channels}


def build(path):
    # the first pass only counts the tracks of each channel, the second packs the blocks to them
    _, _, tracks = draw({})
    library, top, _ = draw(tracks)
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"current_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, written to {path}")


def main():
    parser = argparse.ArgumentParser(description="Writes the layout of the current core as GDS.")
    parser.add_argument("output")
    args = parser.parse_args()
    build(args.output)


if __name__ == "__main__":
    main()
