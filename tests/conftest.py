import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))


# OPERATING POINT OF TWO GROUPS
# A hand-written operating point in ngspice's ASCII raw format, and two broken copies, for the
# readers of the core's start. They are written per test, so no raw file sits in the tree.
OPERATING_POINT = """\
Title: rotation: a hand-written operating point of two groups
Plotname: Operating Point
Flags: real
No. Variables: 10
No. Points: 1
Variables:
\t0\tv(xcore.gc0)\tvoltage
\t1\tv(xcore.gc1)\tvoltage
\t2\tv(xcore.xpair.late0)\tvoltage
\t3\tv(xcore.xpair.m1a)\tvoltage
\t4\tv(xcore.xpair.m1b)\tvoltage
\t5\tv(xcore.chop_b)\tvoltage
\t6\tv(sel0)\tvoltage
\t7\tv(n.xcore.xpair.xg0.xmc1.nsg13_lv_nmos#gp)\tvoltage
\t8\tv(pc)\tvoltage
\t9\ti(vdda)\tcurrent
Values:
 0\t4.1e-01
\t4.5e-01
\t1.2e+00
\t7.1e-01
\t7.3e-01
\t1.2e+00
\t1.2e+00
\t3.0e-01
\t6.5e-01
\t-9.0e-07
"""


@pytest.fixture
def operating_point_files(tmp_path):
    """The good operating point, one cut after two values, and one with a variable line short of its type."""
    values_at = OPERATING_POINT.index("Values:")
    texts = {
        "good": OPERATING_POINT,
        "truncated": OPERATING_POINT[:values_at] + "Values:\n 0\t4.1e-01\n\t4.5e-01\n",
        "garbled": OPERATING_POINT.replace("\t3\tv(xcore.xpair.m1a)\tvoltage", "\t3\tv(xcore.xpair.m1a)"),
    }
    paths = {}
    for name, text in texts.items():
        paths[name] = tmp_path / f"operating_point_{name}.txt"
        paths[name].write_text(text)
    return paths


# STAND-IN FOR NGSPICE IN PIPE MODE
# It reads the state from the deck's sel sources and answers the DC sweeps of model/dc.py with
# currents of a known mu: with the curve of tests/cases/trim_curve.csv, mu = 0.5 + (T - 37) / 1024,
# each state reads READING_OFFSET plus its own share, each code step READING_STEP, and the reading
# bends by BEND C per C squared away from 37 C. The sink is 200 nA, 0.1% more per volt of supply,
# and the off switches leak LEAK at 37 C, 5% more a degree.
FAKE_SESSION = r'''#!/usr/bin/env python3
import os
import re
import sys

OFFSET, STEP, BEND, LEAK = 3.3, 0.75, 2e-4, 1e-12
deck = open(sys.argv[2]).read()
high = [int(k) for k, level in re.findall(r"^Vsel(\d) sel\d 0 (\S+)$", deck, re.M) if float(level) > 0]
state = high[0] if high else 0
vdd = float(re.search(r"v\(supply\) < 0\.5 \? (\S+) :", deck)[1])
ends = [float(value) for value in re.search(r": \(v\(supply\) < 1\.5 \? (\S+) : (\S+)\)", deck).groups()]
values = {"walk": 0.0, "packet": 1.0, "supply": 0.0, "temp": 27.0}
fails = os.environ.get("FAKE_FAIL", "")
rows = []


def code_of(walk):
    return walk + 8 if walk < 7.5 else 15 - walk


def point(scale):
    walk, supply, temperature = values["walk"], values["supply"], values["temp"]
    code = code_of(walk)
    packet = 1 if values["packet"] > 0.5 else 0
    level = vdd if supply < 0.5 else (ends[0] if supply < 1.5 else ends[1])
    reading = temperature + OFFSET + STEP * (code - 8) + (state - 4.5) * 0.1 + BEND * (temperature - 37) ** 2
    sink = 200e-9 * (1 + 1e-3 * (level - vdd))
    ptat = (0.5 + (reading - 37) / 1024) * sink
    leak = LEAK * (1 + 0.05 * (temperature - 37))
    if packet:
        switch, dump = sink - leak, -leak
    else:
        switch, dump = leak, -(sink - leak)
    return [scale, code, packet, level, ptat, ptat - switch, switch, dump, 80e-9]


def sweep(name, start, stop, step):
    global rows
    rows = []
    saved = values[name]
    value = start
    while (value - stop) * (1 if step > 0 else -1) <= 1e-9:
        values[name] = value
        rows.append(point(value))
        value += step
    values[name] = saved


for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "quit":
        break
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "alter":
        name, value = words[1].removeprefix("v"), float(words[2].removeprefix("dc="))
        values[name] = value
    elif words[0] == "option" and words[1].startswith("temp="):
        values["temp"] = float(words[1][5:])
    elif words[0] == "op":
        if "gmin" in fails:
            print("Note: Starting dynamic gmin stepping")
    elif words[0] == "write":
        nodes = {"xcore.vb": 0.65, "pc": 0.49}
        nodes.update({f"xcore.gc{group}": 0.445 if group in (0, 1) else 0.506 for group in range(10)})
        names = list(nodes)
        text = ["Title: fake", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
                "No. Points: 1", "Variables:"]
        text += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
        text += ["Values:", " 0\t" + "\n\t".join(f"{nodes[name]:.6e}" for name in names)]
        open(words[1], "w").write("\n".join(text) + "\n")
    elif words[0] == "dc":
        name = "temp" if words[1] == "temp" else words[1].removeprefix("v")
        if name in fails or "always" in fails:
            print(f"Error: no convergence in the {name} sweep", flush=True)
            rows = []
            fails = fails if "always" in fails else fails.replace(name, "")
            continue
        sweep(name, *(float(word) for word in words[2:5]))
    elif words[0] == "wrdata":
        if rows:
            scale = "temp-sweep" if values.get("last") == "temp" else "v-sweep"
            lines = [" ".join(["scale", *words[2:]])] + [" ".join(f"{value:.12g}" for value in row) for row in rows]
            open(words[1], "w").write("\n".join(lines) + "\n")
'''


def install_ngspice(tmp_path, monkeypatch, script):
    """Puts a stand-in ngspice running script first on PATH."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


@pytest.fixture
def fake_session(tmp_path, monkeypatch):
    """A folder whose ngspice is the stand-in, and an environment of a run in it."""
    install_ngspice(tmp_path, monkeypatch, FAKE_SESSION)
    run = tmp_path / "run"
    run.mkdir()
    return {"header": str(tmp_path / "header.spice"), "netlist": str(tmp_path / "cells.spice"), "directory": str(run),
            "vdd": 1.2, "temperature": 27.0, "corner": "tt", "sample": "sample 3", "seed": 3}
