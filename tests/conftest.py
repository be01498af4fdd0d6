import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))


# OPERATING POINT OF TWO GROUPS
# A hand-written operating point in ngspice's ASCII raw format, and two broken copies, for the
# readers of the rotating core's start. They are written per test, so no raw file sits in the tree.
OPERATING_POINT = """\
Title: rotation: a hand-written operating point of two groups
Plotname: Operating Point
Flags: real
No. Variables: 10
No. Points: 1
Variables:
\t0\tv(xcore.xg0.c)\tvoltage
\t1\tv(xcore.xg1.c)\tvoltage
\t2\tv(xcore.late0)\tvoltage
\t3\tv(xcore.m1a)\tvoltage
\t4\tv(xcore.m1b)\tvoltage
\t5\tv(xcore.chop_b)\tvoltage
\t6\tv(sel0)\tvoltage
\t7\tv(n.xcore.xg0.xmc1.nsg13_lv_nmos#gp)\tvoltage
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
        "garbled": OPERATING_POINT.replace("\t3\tv(xcore.m1a)\tvoltage", "\t3\tv(xcore.m1a)"),
    }
    paths = {}
    for name, text in texts.items():
        paths[name] = tmp_path / f"operating_point_{name}.txt"
        paths[name].write_text(text)
    return paths
