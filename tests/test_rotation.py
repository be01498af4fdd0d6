import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import pytest

import rotation
import trim_search



# STATE SOURCES
def test_sources_of_an_odd_state():
    lines = rotation.sources(3, 1.2)
    assert "Vsel3 sel3 0 1.2" in lines
    assert "Vsel4 sel4 0 0" in lines and "Vsel2 sel2 0 0" in lines
    assert sum(line.endswith(" 1.2") for line in lines) == 2
    assert lines[-1] == "Vchop chop 0 1.2"


def test_sources_of_an_even_state():
    lines = rotation.sources(4, 1.14)
    assert "Vsel4 sel4 0 1.14" in lines
    assert lines[-1] == "Vchop chop 0 0"


def test_no_state_past_the_last():
    with pytest.raises(ValueError):
        rotation.sources(10, 1.2)
    with pytest.raises(ValueError):
        rotation.source_node("xg1.c", -1)


# NODES OF STATE 0
def test_group_nodes_move_back_by_the_state():
    assert rotation.source_node("xg2.c", 3) == "xg9.c"
    assert rotation.source_node("xg9.xq1.e", 3) == "xg6.xq1.e"
    assert rotation.source_node("xg2.c", 0) == "xg2.c"


def test_extracted_names_move_alike():
    assert rotation.source_node("xg2_q2_now", 3) == "xg9_q2_now"
    assert rotation.source_node("xmpa_a1", 1) == "xmpb_a1"
    assert rotation.source_node("xmp5b_a1", 3) == "xmp5a_a1"
    assert rotation.source_node("xmpa_a1", 4) == "xmpa_a1"


def test_hold_nodes_move_with_their_line():
    assert rotation.source_node("late4", 1) == "late3"
    assert rotation.source_node("sel0_b", 2) == "sel8_b"


def test_chopped_nodes_swap_in_odd_states_only():
    assert rotation.source_node("m1a", 1) == "m1b"
    assert rotation.source_node("m1b", 1) == "m1a"
    assert rotation.source_node("xmp5a.a1", 5) == "xmp5b.a1"
    assert rotation.source_node("m1a", 2) == "m1a"
    assert rotation.source_node("vb", 1) == "vb"


# OPERATING POINT FILE
def test_reads_node_voltages_only(operating_point_files):
    values = rotation.read_operating_point(operating_point_files["good"])
    assert values["xcore.xg1.c"] == pytest.approx(0.45)
    assert values["pc"] == pytest.approx(0.65)
    assert "i(vdda)" not in values and "vdda" not in values
    assert len(values) == 9


@pytest.mark.parametrize("name", ["truncated", "garbled"])
def test_broken_operating_point_fails(name, operating_point_files):
    with pytest.raises(ValueError):
        rotation.read_operating_point(operating_point_files[name])


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(OSError):
        rotation.read_operating_point(tmp_path / "missing.txt")


def test_two_points_are_no_operating_point(tmp_path, operating_point_files):
    text = operating_point_files["good"].read_text().replace("No. Points: 1", "No. Points: 2")
    (tmp_path / "two.raw").write_text(text)
    with pytest.raises(ValueError):
        rotation.read_operating_point(tmp_path / "two.raw")


# NODE SETS
def nodeset_values(lines):
    values = {}
    for line in lines:
        name, value = line.removeprefix(".nodeset v(").split(")=")
        values[name] = float(value)
    return values


def state_zero():
    """Group g's collector at 0.40 + g / 100 V, its delayed line at g / 10 V."""
    values = {f"xcore.xg{group}.c": 0.40 + group / 100 for group in range(10)}
    values.update({f"xcore.late{group}": group / 10 for group in range(10)})
    values.update({"xcore.m1a": 0.71, "xcore.m1b": 0.73, "xcore.chop_b": 1.2, "pc": 0.65, "sel0": 1.2, "chop": 0})
    return values


def test_nodesets_of_state_one():
    sets = nodeset_values(rotation.nodesets(state_zero(), 1, vdd=1.2))
    assert sets["xcore.xg1.c"] == pytest.approx(0.40)
    assert sets["xcore.xg0.c"] == pytest.approx(0.49)
    assert sets["xcore.late3"] == pytest.approx(0.2)
    assert sets["xcore.m1a"] == pytest.approx(0.73)
    assert sets["xcore.m1b"] == pytest.approx(0.71)
    assert sets["xcore.chop_b"] == 0
    assert sets["pc"] == pytest.approx(0.65)
    assert "sel0" not in sets and "chop" not in sets


def test_nodesets_of_state_zero_are_its_own():
    sets = nodeset_values(rotation.nodesets(state_zero(), 0, vdd=1.2))
    assert sets["xcore.xg0.c"] == pytest.approx(0.40)
    assert sets["xcore.m1a"] == pytest.approx(0.71)
    assert sets["xcore.chop_b"] == pytest.approx(1.2)


def test_nodesets_skip_model_nodes(operating_point_files):
    values = rotation.read_operating_point(operating_point_files["good"])
    sets = nodeset_values(rotation.nodesets(values, 0, vdd=1.2))
    assert not any("#" in name for name in sets)
    assert sets["xcore.xg1.c"] == pytest.approx(0.45)


def test_nodesets_need_every_counterpart():
    values = state_zero()
    del values["xcore.xg7.c"]
    with pytest.raises(ValueError):
        rotation.nodesets(values, 5, vdd=1.2)


def test_nodesets_need_the_instance():
    with pytest.raises(ValueError):
        rotation.nodesets({"pc": 0.65}, 1, vdd=1.2)


# STATE AVERAGE
def test_state_average_is_the_mean_of_the_states():
    runs = [[0.5 + state / 1000, 0.6 - state / 1000] for state in range(10)]
    assert trim_search.state_average(runs) == pytest.approx([0.5045, 0.5955], abs=1e-12)


def test_state_average_needs_every_state():
    with pytest.raises(ValueError):
        trim_search.state_average([[0.5]] * 9)


# STATES IN ONE TRANSIENT
import rotation_states  # noqa: E402


def pwl_level(line, time):
    """Level of a PWL source line at a time inside a flat part."""
    values = [float(field) for field in line[line.index("pwl(") + 4:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    level = points[0][1]
    for start, value in points:
        if start <= time:
            level = value
    return level


def test_state_sources_hold_one_state_a_dwell():
    lines = {line.split()[0]: line for line in rotation_states.state_sources(1.2, dwell=100e-6)}
    assert pwl_level(lines["Vsel0"], 50e-6) == 1.2 and pwl_level(lines["Vsel0"], 150e-6) == 0
    assert pwl_level(lines["Vsel3"], 350e-6) == 1.2 and pwl_level(lines["Vsel3"], 250e-6) == 0
    assert pwl_level(lines["Vsel9"], 950e-6) == 1.2
    assert pwl_level(lines["Vchop"], 50e-6) == 0 and pwl_level(lines["Vchop"], 150e-6) == 1.2
    assert pwl_level(lines["Vchop"], 550e-6) == 1.2 and pwl_level(lines["Vchop"], 450e-6) == 0
    for time in (50e-6, 450e-6, 999e-6):
        assert sum(pwl_level(lines[f"Vsel{group}"], time) for group in range(10)) == pytest.approx(1.2)


def transient_values(mus, settled_mus=None):
    """Held-source currents that give each state a sink of 200 nA and the mu asked for."""
    values = {}
    for state, mu in enumerate(mus):
        for prefix, value in (("whole", mu), ("settled", (settled_mus or mus)[state])):
            values[f"{prefix}{state}_ptat"] = value * 200e-9
            values[f"{prefix}{state}_sum"] = -150e-9
            values[f"{prefix}{state}_dump"] = -50e-9
    return values


def test_figures_of_a_settled_transient():
    dc = [0.55 + state / 1000 for state in range(10)]
    settled = list(dc)
    settled[4] = dc[4] * (1 + 30e-6)
    settled[7] = dc[7] * (1 - 10e-6)
    whole = [mu * (1 - 400e-6) for mu in dc]
    result = rotation_states.figures(transient_values(whole, settled), dc)
    assert result["mu"] == pytest.approx(0.5545)
    assert result["settled_error_ppm"] == pytest.approx(30, abs=1e-6)
    assert result["dwell_error_ppm"] == pytest.approx(-400, abs=1e-6)


def test_figures_pick_the_worst_state_in_either_order():
    dc = [0.56] * 10
    settled = list(dc)
    settled[1] = 0.56 * (1 - 50e-6)
    settled[8] = 0.56 * (1 + 20e-6)
    assert rotation_states.figures(transient_values(dc, settled), dc)["settled_error_ppm"] == pytest.approx(50, abs=1e-6)
    settled[1], settled[8] = settled[8], settled[1]
    assert rotation_states.figures(transient_values(dc, settled), dc)["settled_error_ppm"] == pytest.approx(50, abs=1e-6)


def test_figures_need_every_state():
    dc = [0.56] * 10
    values = transient_values(dc)
    del values["settled6_dump"]
    with pytest.raises(ValueError):
        rotation_states.figures(values, dc)
    with pytest.raises(ValueError):
        rotation_states.figures(transient_values(dc), dc[:9])


def test_figures_refuse_a_sink_below_p():
    dc = [0.56] * 10
    values = transient_values(dc)
    values["whole2_ptat"] = 300e-9
    with pytest.raises(ValueError):
        rotation_states.figures(values, dc)


# SAME DRAW IN EVERY STATE
def test_states_of_one_draw_pass():
    by_code = [[0.5 + state / 100 + code / 1000 for code in range(16)] for state in range(10)]
    by_temperature = [[0.4, codes[9], 0.7] for codes in by_code]
    trim_search.check_states(by_code, by_temperature, 9)


def test_a_state_of_another_draw_fails():
    by_code = [[0.5 + state / 100 + code / 1000 for code in range(16)] for state in range(10)]
    by_temperature = [[0.4, codes[9], 0.7] for codes in by_code]
    by_temperature[6][1] += 1e-4
    with pytest.raises(ValueError, match="state 6"):
        trim_search.check_states(by_code, by_temperature, 9)
    by_temperature[6][1] -= 1e-4
    with pytest.raises(ValueError):
        trim_search.check_states(by_code, by_temperature, 8)


# START OF STATE 0
def test_start_takes_the_first_option_set_that_solves(tmp_path, monkeypatch, operating_point_files):
    tried = []

    def run(directory, name, deck, outputs, retry=False):
        tried.append((name, deck([])))
        if len(tried) < 3:
            raise rotation.ngspice.SimulationError(f"{name}: Transient op started")
        path = tmp_path / outputs[0]
        path.write_bytes(operating_point_files["good"].read_bytes())
        return [path]

    monkeypatch.setattr(rotation.ngspice, "run", run)
    values = rotation.solve_start(tmp_path, lambda name, options: f"{name}: " + " / ".join(options))
    assert [name for name, _ in tried] == ["start", "start_2", "start_3"]
    assert "pivrel=1e-6" in tried[2][1] and "itl1=500" in tried[1][1] and "pivrel" not in tried[0][1]
    assert values["xcore.xg1.c"] == pytest.approx(0.45)


def test_start_fails_when_no_option_set_solves(tmp_path, monkeypatch):
    def run(directory, name, deck, outputs, retry=False):
        raise rotation.ngspice.SimulationError(f"{name} failed")

    monkeypatch.setattr(rotation.ngspice, "run", run)
    with pytest.raises(rotation.ngspice.SimulationError, match="start_6 failed"):
        rotation.solve_start(tmp_path, lambda name, options: name)


def test_nodesets_skip_what_is_asked():
    values = state_zero()
    values.update({"xswitches.gate_sum": 1.2, "xswitches.sum_mid": 1.2, "xswitches.sink_top": 0.33})
    sets = nodeset_values(rotation.nodesets(values, 2, vdd=1.2, skip=("xswitches.gate_", "xswitches.sum_mid")))
    assert "xswitches.gate_sum" not in sets and "xswitches.sum_mid" not in sets
    assert sets["xswitches.sink_top"] == pytest.approx(0.33)
    assert sets["xcore.xg2.c"] == pytest.approx(0.40)
