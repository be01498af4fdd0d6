import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import pytest

import rotation
import rotation_states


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
        rotation.source_node("gc1", -1)


# NODES OF STATE 0
def test_group_nodes_move_back_by_the_state():
    assert rotation.source_node("xpair.xg2.q1_b", 3) == "xpair.xg9.q1_b"
    assert rotation.source_node("xpair.xg9.xq1.e", 3) == "xpair.xg6.xq1.e"
    assert rotation.source_node("gc2", 3) == "gc9"
    assert rotation.source_node("ge0", 1) == "ge9"
    assert rotation.source_node("xpair.xg2.g1", 0) == "xpair.xg2.g1"


def test_extracted_names_move_alike():
    assert rotation.source_node("xpair_xg2_q2_now", 3) == "xpair_xg9_q2_now"
    assert rotation.source_node("xpair_xmpa_a1", 1) == "xpair_xmpb_a1"
    assert rotation.source_node("xbias_xmp5b_a1", 3) == "xbias_xmp5a_a1"
    assert rotation.source_node("xpair_xmpa_a1", 4) == "xpair_xmpa_a1"


def test_hold_nodes_move_with_their_line():
    assert rotation.source_node("xpair.late4", 1) == "xpair.late3"
    assert rotation.source_node("xpair_sel0_b", 2) == "xpair_sel8_b"


def test_chopped_nodes_swap_in_odd_states_only():
    assert rotation.source_node("xpair.m1a", 1) == "xpair.m1b"
    assert rotation.source_node("xpair_m1b", 1) == "xpair_m1a"
    assert rotation.source_node("xbias.pa", 7) == "xbias.pb"
    assert rotation.source_node("xbias.xmp5a.a1", 5) == "xbias.xmp5b.a1"
    assert rotation.source_node("xpair.m1a", 2) == "xpair.m1a"
    assert rotation.source_node("vb", 1) == "vb"


@pytest.mark.parametrize("state, levels", [(0, (1.2, 0, 0, 1.2, 1.2, 1.2)), (2, (0, 1.2, 1.2, 0, 1.2, 1.2)),
                                           (5, (0, 1.2, 1.2, 1.2, 0, 1.2)), (9, (0, 1.2, 1.2, 1.2, 1.2, 0))])
def test_all_low_detector_follows_the_state(state, levels):
    names = ("state0", "sel0_n", "some", "none_a", "none_b", "none_c")
    assert tuple(rotation.all_low_level(f"xpair.{name}", state, 1.2) for name in names) == levels
    assert rotation.all_low_level("xpair_none_b", state, 1.2) == levels[4]
    with pytest.raises(ValueError):
        rotation.all_low_level("xpair.xa0.mid", state, 1.2)


# OPERATING POINT FILE
def test_reads_node_voltages_only(operating_point_files):
    values = rotation.read_operating_point(operating_point_files["good"])
    assert values["xcore.gc1"] == pytest.approx(0.45)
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


def state_zero(separator="."):
    """Group g's collector at 0.40 + g / 100 V, its delayed line at g / 10 V."""
    values = {f"xcore.gc{group}": 0.40 + group / 100 for group in range(10)}
    values.update({f"xcore.xpair{separator}late{group}": group / 10 for group in range(10)})
    values.update({f"xcore.xpair{separator}xg{group}{separator}g2": 0.7 * (group > 1) for group in range(10)})
    values.update({f"xcore.xpair{separator}m1a": 0.71, f"xcore.xpair{separator}m1b": 0.73, "xcore.chop_b": 1.2,
                   f"xcore.xpair{separator}state0": 1.2, f"xcore.xpair{separator}xa0{separator}mid": 0.04,
                   "xcore.x123.dt": 0.0, "pc": 0.65, "sel0": 1.2, "chop": 0})
    return values


@pytest.mark.parametrize("separator", "._")
def test_nodesets_of_state_one(separator):
    sets = nodeset_values(rotation.nodesets(state_zero(separator), 1, vdd=1.2))
    assert sets["xcore.gc1"] == pytest.approx(0.40)
    assert sets["xcore.gc0"] == pytest.approx(0.49)
    assert sets[f"xcore.xpair{separator}late3"] == pytest.approx(0.2)
    assert sets[f"xcore.xpair{separator}xg2{separator}g2"] == 0
    assert sets[f"xcore.xpair{separator}m1a"] == pytest.approx(0.73)
    assert sets[f"xcore.xpair{separator}m1b"] == pytest.approx(0.71)
    assert sets[f"xcore.xpair{separator}state0"] == 0
    assert sets["xcore.chop_b"] == 0
    assert sets["pc"] == pytest.approx(0.65)
    assert "sel0" not in sets and "chop" not in sets
    assert sets[f"xcore.xpair{separator}xa0{separator}mid"] == 0
    assert "xcore.x123.dt" not in sets


def test_nodesets_of_state_zero_are_its_own():
    sets = nodeset_values(rotation.nodesets(state_zero(), 0, vdd=1.2))
    assert sets["xcore.gc0"] == pytest.approx(0.40)
    assert sets["xcore.xpair.m1a"] == pytest.approx(0.71)
    assert sets["xcore.chop_b"] == pytest.approx(1.2)
    assert sets["xcore.xpair.state0"] == pytest.approx(1.2)
    # both inputs of the NAND are low in state 0, so its series node floats and gets no node set
    assert "xcore.xpair.xa0.mid" not in sets


@pytest.mark.parametrize("node, state, level", [
    ("xpair.xna.mid1", 0, 1.2), ("xpair.xna.mid2", 0, 1.2),
    ("xpair.xna.mid1", 2, 1.2), ("xpair_xna_mid2", 2, rotation.PASSED_LOW),
    ("xpair.xna.mid1", 1, rotation.PASSED_LOW), ("xpair.xnc.mid2", 9, 1.2),
    ("xpair.xan.mid1", 0, 0.0), ("xpair.xan.mid2", 5, 0.0), ("xpair_xan_mid1", 5, 1.2 - rotation.PASSED_LOW),
    ("xpair.xa0.mid", 4, 0.0), ("xpair.xa0.mid", 0, None),
])
def test_series_nodes_of_the_all_low_detector(node, state, level):
    found = rotation.all_low_inside_level(node, state, 1.2)
    assert found == (None if level is None else pytest.approx(level))


def test_a_node_outside_the_detector_has_no_series_level():
    with pytest.raises(ValueError):
        rotation.all_low_inside_level("xpair.xg0.xnq1_mid", 0, 1.2)


def test_nodesets_skip_model_nodes(operating_point_files):
    values = rotation.read_operating_point(operating_point_files["good"])
    sets = nodeset_values(rotation.nodesets(values, 0, vdd=1.2))
    assert not any("#" in name for name in sets)
    assert sets["xcore.gc1"] == pytest.approx(0.45)


def test_nodesets_need_every_counterpart():
    values = state_zero()
    del values["xcore.gc7"]
    with pytest.raises(ValueError):
        rotation.nodesets(values, 5, vdd=1.2)


def test_nodesets_need_the_instance():
    with pytest.raises(ValueError):
        rotation.nodesets({"pc": 0.65}, 1, vdd=1.2)


def test_nodesets_skip_what_is_asked():
    values = state_zero()
    values.update({"xswitches.gate_sum": 1.2, "xswitches.sum_mid": 1.2, "xswitches.sink_top": 0.33})
    sets = nodeset_values(rotation.nodesets(values, 2, vdd=1.2, skip=("xswitches.gate_", "xswitches.sum_mid")))
    assert "xswitches.gate_sum" not in sets and "xswitches.sum_mid" not in sets
    assert sets["xswitches.sink_top"] == pytest.approx(0.33)
    assert sets["xcore.gc2"] == pytest.approx(0.40)


@pytest.mark.parametrize("separator", "._")
def test_nodesets_leave_the_dummies_bias_free(separator):
    values = state_zero(separator)
    values.update({f"xcore.xpair{separator}kd": 0.15, f"xcore.xpair{separator}ka": 1.0,
                   f"xcore.xpair{separator}kdx": 0.3})
    for state in (0, 3):
        sets = nodeset_values(rotation.nodesets(values, state, vdd=1.2))
        assert f"xcore.xpair{separator}kd" not in sets
        # only kd itself: the other start-up nodes and a longer name keep theirs
        assert sets[f"xcore.xpair{separator}ka"] == pytest.approx(1.0)
        assert sets[f"xcore.xpair{separator}kdx"] == pytest.approx(0.3)


# START BY ROLE
def test_start_leaves_the_start_up_nodes_free():
    sets = nodeset_values(rotation.start_nodesets(1.32))
    for name in ("ka", "kc1", "kd", "kick"):
        for separator in "._":
            assert f"xcore.xpair{separator}{name}" not in sets
    assert sets["xcore.vb"] == pytest.approx(0.65)


@pytest.mark.parametrize("separator", "._")
def test_start_gives_each_group_its_role(separator):
    sets = nodeset_values(rotation.start_nodesets(1.2, state=3))
    path = lambda *parts: "xcore." + separator.join(parts)  # noqa: E731
    assert sets["xcore.gc3"] == pytest.approx(0.445) and sets["xcore.ge3"] == pytest.approx(0.117)
    assert sets["xcore.gc4"] == pytest.approx(0.445) and sets["xcore.gc5"] == pytest.approx(0.506)
    assert sets[path("xpair", "xg3", "q1")] == 1.2 and sets[path("xpair", "xg3", "q1_b")] == 0
    assert sets[path("xpair", "xg4", "rep")] == 1.2 and sets[path("xpair", "xg4", "q2")] == 0
    assert sets[path("xpair", "xg7", "q2")] == 1.2 and sets[path("xpair", "xg7", "g2")] == pytest.approx(0.71)
    assert sets[path("xpair", "xg7", "g1")] == 0
    assert sets[path("xpair", "late3")] == 1.2 and sets[path("xpair", "late4")] == 0
    assert sets[path("xpair", "none_a")] == 0 and sets[path("xpair", "some")] == 1.2
    # chop is high in state 3, so the chopped pairs trade places
    assert sets[path("xbias", "m5a")] == pytest.approx(0.50) and sets[path("xbias", "m5b")] == pytest.approx(0.65)
    assert sets[path("xpair", "m1a")] == pytest.approx(1.2 - 0.47)
    assert sets["xcore.n1"] == pytest.approx(1.2 - 0.49) and sets["xcore.chop_b"] == 0


def test_start_sets_the_steering_pair_by_packet():
    on = nodeset_values(rotation.start_nodesets(1.14, packet=True))
    off = nodeset_values(rotation.start_nodesets(1.14, packet=False))
    assert on["xswitches.gate_sum"] == 0 and on["xswitches.gate_dump"] == pytest.approx(1.14)
    assert off["xswitches.gate_sum"] == pytest.approx(1.14) and off["xswitches.gate_dump"] == 0
    assert on["xcore.chop_b"] == pytest.approx(1.14)


# STATES IN ONE TRANSIENT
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
    lines = {line.split()[0]: line for line in rotation_states.state_sources(1.2, [100e-6] * 10)}
    assert pwl_level(lines["Vsel0"], 50e-6) == 1.2 and pwl_level(lines["Vsel0"], 150e-6) == 0
    assert pwl_level(lines["Vsel3"], 350e-6) == 1.2 and pwl_level(lines["Vsel3"], 250e-6) == 0
    assert pwl_level(lines["Vsel9"], 950e-6) == 1.2
    assert pwl_level(lines["Vchop"], 50e-6) == 0 and pwl_level(lines["Vchop"], 150e-6) == 1.2
    assert pwl_level(lines["Vchop"], 550e-6) == 1.2 and pwl_level(lines["Vchop"], 450e-6) == 0
    for time in (50e-6, 450e-6, 999e-6):
        assert sum(pwl_level(lines[f"Vsel{group}"], time) for group in range(10)) == pytest.approx(1.2)


SINK = 200e-9


def test_state_sources_follow_unequal_dwells():
    dwells = [26e-6, 26e-6, 25e-6, 26e-6, 25e-6, 26e-6, 26e-6, 25e-6, 26e-6, 25e-6]
    assert rotation_states.starts_of(dwells)[3] == pytest.approx(77e-6)
    assert rotation_states.starts_of(dwells)[-1] == pytest.approx(256e-6)
    lines = {line.split()[0]: line for line in rotation_states.state_sources(1.2, dwells)}
    assert pwl_level(lines["Vsel2"], 76.5e-6) == 1.2 and pwl_level(lines["Vsel3"], 77.5e-6) == 1.2
    assert pwl_level(lines["Vsel2"], 77.5e-6) == 0
    with pytest.raises(ValueError):
        rotation_states.starts_of(dwells[:9])
    with pytest.raises(ValueError):
        rotation_states.starts_of([25e-6] * 9 + [0.0])


def transient_values(mus, settled_mus=None):
    """Held-source currents that give each state a sink of 200 nA and the mu asked for: 150 nA
    through the switch and 50 nA of dump leakage."""
    values = {}
    for state, mu in enumerate(mus):
        for prefix, value in (("whole", mu), ("settled", (settled_mus or mus)[state])):
            values[f"{prefix}{state}_ptat"] = value * SINK
            values[f"{prefix}{state}_switch"] = 150e-9
            values[f"{prefix}{state}_dump"] = -50e-9
    return values


def dc_points(mus):
    return [(mu * SINK, SINK) for mu in mus]


def test_figures_of_a_settled_transient():
    dc = [0.55 + state / 1000 for state in range(10)]
    settled = list(dc)
    settled[4] = dc[4] * (1 + 30e-6)
    settled[7] = dc[7] * (1 - 10e-6)
    whole = [mu * (1 - 400e-6) for mu in dc]
    result = rotation_states.figures(transient_values(whole, settled), dc_points(dc), dwell=100e-6)
    assert result["mu"] == pytest.approx(0.5545)
    assert result["settled_error_ppm"] == pytest.approx(30, abs=1e-6)
    assert result["dwell_error_ppm"] == pytest.approx(-400, abs=1e-6)


def test_step_charge_of_a_known_shortfall():
    # each state after the first leaves 0.1% of P less than its DC balance for a dwell of 25.6 us
    dc = [0.55] * 10
    whole = [0.55] + [0.55 * (1 - 1e-3)] * 9
    result = rotation_states.figures(transient_values(whole), dc_points(dc), dwell=25.6e-6)
    charge = -1e-3 * 0.55 * SINK * 25.6e-6
    assert result["step_charge_fc"] == pytest.approx(charge * 1e15, rel=1e-9)
    assert result["step_charge_worst_fc"] == pytest.approx(charge * 1e15, rel=1e-9)
    assert result["step_count_error"] == pytest.approx(9 * charge / (SINK * 1e-6), rel=1e-9)


def test_worst_step_keeps_its_sign_in_either_order():
    dc = [0.55] * 10
    whole = [0.55] * 10
    whole[2], whole[6] = 0.55 * (1 + 2e-3), 0.55 * (1 - 1e-3)
    worst = rotation_states.figures(transient_values(whole), dc_points(dc))["step_charge_worst_fc"]
    whole[2], whole[6] = whole[6], whole[2]
    assert rotation_states.figures(transient_values(whole), dc_points(dc))["step_charge_worst_fc"] == pytest.approx(worst)
    assert worst > 0


def test_figures_pick_the_worst_state_in_either_order():
    dc = [0.56] * 10
    settled = list(dc)
    settled[1] = 0.56 * (1 - 50e-6)
    settled[8] = 0.56 * (1 + 20e-6)
    assert rotation_states.figures(transient_values(dc, settled), dc_points(dc))["settled_error_ppm"] == \
        pytest.approx(50, abs=1e-6)
    settled[1], settled[8] = settled[8], settled[1]
    assert rotation_states.figures(transient_values(dc, settled), dc_points(dc))["settled_error_ppm"] == \
        pytest.approx(50, abs=1e-6)


def test_figures_need_every_state():
    dc = [0.56] * 10
    values = transient_values(dc)
    del values["settled6_dump"]
    with pytest.raises(ValueError):
        rotation_states.figures(values, dc_points(dc))
    with pytest.raises(ValueError):
        rotation_states.figures(transient_values(dc), dc_points(dc)[:9])


def test_state_points_carry_the_transient_averages():
    values = transient_values([0.5 + state / 100 for state in range(10)])
    points = rotation_states.state_points(values, [80e-9] * 10)
    assert points[3].ptat == pytest.approx(0.53 * SINK)
    assert points[3].sink_input == pytest.approx(SINK)
    assert points[3].dump_leakage == pytest.approx(50e-9)
    assert points[3].net_on == pytest.approx(0.53 * SINK - 150e-9)


def test_figures_refuse_a_sink_below_p():
    dc = [0.56] * 10
    values = transient_values(dc)
    values["whole2_ptat"] = 300e-9
    with pytest.raises(ValueError):
        rotation_states.figures(values, dc_points(dc))


def test_dwell_outside_its_range_fails(capsys):
    assert rotation_states.main(["--dwell", "1e-6"]) == 1
    assert "dwell" in capsys.readouterr().err
