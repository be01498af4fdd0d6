"""The committed node sets by role are the generator's, one block for each corner's supply."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import core_roles  # noqa: E402


def test_committed_file_is_generated():
    assert core_roles.OUTPUT.read_text() == core_roles.text()


def block(vdd):
    text = core_roles.text()
    start = text.index(f"(abs(vdd - {vdd:g}) < 0.005)")
    end = min(text.index(keyword, start) for keyword in (".elseif", ".else\n") if keyword in text[start:])
    return dict(re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", text[start:end], re.M))


@pytest.mark.parametrize("vdd", core_roles.SUPPLIES)
def test_logic_high_is_the_supply(vdd):
    sets = block(vdd)
    # group 0 holds Q1 in state 0, so its late line is high and its sel_b line low
    assert float(sets["xcore.xpair_late0"]) == pytest.approx(vdd)
    assert float(sets["xcore.xpair.late0"]) == pytest.approx(vdd)
    assert float(sets["xcore.xpair_sel0_b"]) == 0
    assert float(sets["xcore.xpair_sel1_b"]) == pytest.approx(vdd)
    assert float(sets["xcore.n1"]) == pytest.approx(vdd - 0.49)


def test_numbers_only_and_no_sink():
    text = core_roles.text()
    assert "{" not in text
    assert "xswitches" not in text and "v(pc)" not in text
    assert text.count(".if ") == 1 and text.count(".elseif ") == 2 and ".endif" in text
