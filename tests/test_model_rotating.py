import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import pytest

import blocks
import rotation
import trim
import zamtherm_model as model

SINK = 200e-9
VDD = 1.2


def part(mu=0.5, decision_noise=0.0, threshold=0.0):
    return model.Part(ptat=mu * SINK, sink=SINK, leakage=0.0, pair_charge=0.0, threshold=threshold,
                      decision_noise=decision_noise)


def control_pointer(cycles):
    """The pointer in each period of one conversion, stepped as the control's registers step it."""
    dwell, pointer, found = 0, 0, []
    for timer in range(cycles):
        found.append(pointer)
        # the last period of a conversion does not rotate
        if timer != cycles - 1:
            if dwell + rotation.STATES >= cycles:
                pointer = (pointer + 1) % rotation.STATES
                dwell += rotation.STATES - cycles
            else:
                dwell += rotation.STATES
    return found


# ROTATION SCHEDULE
def test_schedule_of_a_full_conversion():
    assert model.rotation_schedule(8192) == [(0, 820), (1, 819), (2, 819), (3, 819), (4, 819), (5, 820), (6, 819),
                                             (7, 819), (8, 819), (9, 819)]


@pytest.mark.parametrize("cycles", [8192, 8191, 256, 1000, 15, 10, 12345])
def test_schedule_follows_the_control(cycles):
    pointer = control_pointer(cycles)
    steps = [index for index in range(1, cycles) if pointer[index] != pointer[index - 1]]
    assert len(steps) == rotation.STATES - 1
    expected = [(state, pointer.count(state)) for state in range(rotation.STATES)]
    assert model.rotation_schedule(cycles) == expected
    assert [state for state, _ in model.rotation_schedule(cycles)] == list(range(rotation.STATES))
    assert all(length in (cycles // 10, -(-cycles // 10)) for _, length in model.rotation_schedule(cycles))


@pytest.mark.parametrize("cycles", [9, 0, -8192, 8192.0, "8192", None])
def test_schedule_of_a_garbled_length_fails(cycles):
    with pytest.raises(ValueError):
        model.rotation_schedule(cycles)


# CONVERSION THROUGH THE STATES
def test_equal_states_count_as_one_part():
    noisy = part(0.4321, decision_noise=0.2 * SINK * model.PERIOD)
    assert model.convert([noisy] * rotation.STATES, seed=[3, 1]) == model.convert(noisy, seed=[3, 1])
    assert model.convert([part(0.6)] * rotation.STATES, cycles=256) == model.convert(part(0.6), cycles=256)


def test_count_is_the_states_mu_weighted_by_their_dwell():
    mus = [0.3 + 0.04 * state for state in range(rotation.STATES)]
    expected = sum(mus[state] * length for state, length in model.rotation_schedule(8192))
    assert abs(model.convert([part(mu) for mu in mus]) - expected) <= 1


def test_each_state_gets_its_own_dwell():
    # over 15 cycles the even states dwell 2 cycles and the odd ones 1, so even states at 0.9 and
    # odd at 0.1 give 9.5 packets, and the states swapped would give 5.5
    mus = [0.9 if state % 2 == 0 else 0.1 for state in range(rotation.STATES)]
    assert abs(model.convert([part(mu) for mu in mus], cycles=15) - 9.5) <= 0.5


def test_states_of_a_garbled_part_fail():
    with pytest.raises(ValueError):
        model.convert([part()] * (rotation.STATES - 1))
    with pytest.raises(ValueError):
        model.convert([part()] * (rotation.STATES - 1) + [0.5])
    with pytest.raises(ValueError):
        model.convert([part()] * (rotation.STATES - 1) + [part(decision_noise=1e-16)])
    with pytest.raises(ValueError):
        model.convert([part()] * rotation.STATES, cycles=5)


# STATE CURRENTS
def currents(ptat):
    return blocks.Currents(ptat=ptat, net_off=ptat - 1e-9, net_on=ptat - 201e-9, sink_input=150e-9, bias=80e-9)


def state_currents():
    return blocks.StateCurrents(currents(100e-9 + state * 1e-9) for state in range(rotation.STATES))


def test_state_currents_mean_and_leakage():
    states = state_currents()
    mean = states.mean()
    assert mean.ptat == pytest.approx(104.5e-9, rel=1e-12)
    assert mean.sink == pytest.approx(200e-9, rel=1e-12)
    assert mean.leakage == pytest.approx(1e-9, rel=1e-9)
    leaky = states.less(2e-9)
    assert isinstance(leaky, blocks.StateCurrents)
    assert [state.leakage for state in leaky] == pytest.approx([3e-9] * rotation.STATES, rel=1e-9)
    assert leaky[7].ptat == pytest.approx(107e-9, rel=1e-12)
    assert blocks.average(states).ptat == mean.ptat
    single = currents(100e-9)
    assert blocks.average(single) is single


def test_state_currents_need_every_state():
    with pytest.raises(ValueError):
        blocks.StateCurrents(currents(100e-9) for _ in range(rotation.STATES - 1))
    with pytest.raises(ValueError):
        blocks.StateCurrents([currents(100e-9)] * (rotation.STATES - 1) + [100e-9])


def converter():
    """A converter with switching runs that add nothing, made without simulations."""
    made = object.__new__(blocks.Converter)
    made.environment = {"vdd": VDD, "seed": 0}
    made.switching = {(VDD, 37.0): blocks.Switching(pair_charge=0.0, v_reset=0.0, cint=2e-12)}
    made.offset = 0.0
    made.decision_noise = 0.0
    return made


def test_converter_counts_through_the_states():
    states = state_currents()
    mus = [(state.ptat - state.leakage) / state.sink for state in states]
    expected = sum(mus[state] * length for state, length in model.rotation_schedule())
    assert abs(converter().count(states, VDD, 37.0, 0) - expected) <= 1
    same = blocks.StateCurrents([currents(120e-9)] * rotation.STATES)
    assert converter().count(same, VDD, 37.0, 0) == converter().count(currents(120e-9), VDD, 37.0, 0)


# DECKS
def test_rotating_circuit_differs_only_in_the_core():
    old = blocks.DC_CIRCUIT.splitlines()
    new = blocks.ROTATING_DC_CIRCUIT.splitlines()
    assert len(old) == len(new)
    changed = [(before, after) for before, after in zip(old, new) if before != after]
    assert changed == [("Xcore vdda 0 vdda trim3 trim2 trim1 trim0 ip_int pc pc copy current_core",
                        "Xcore vdda 0 vdda trim3 trim2 trim1 trim0 ip_int pc pc copy sel9 sel8 sel7 sel6 sel5 "
                        "sel4 sel3 sel2 sel1 sel0 chop current_core_rotating")]


def operating_point():
    values = {f"xcore.xg{group}.c": 0.40 + group / 100 for group in range(rotation.STATES)}
    values.update({"xcore.m1a": 0.71, "xcore.m1b": 0.73, "xcore.chop_b": VDD, "pc": 0.49})
    return values


def test_state_lines_drive_and_start_the_state():
    lines = blocks.state_lines({"vdd": VDD}, operating_point(), 3)
    assert "Vsel3 sel3 0 1.2" in lines and "Vsel0 sel0 0 0" in lines and "Vchop chop 0 1.2" in lines
    assert ".nodeset v(xcore.xg3.c)=0.4" in lines
    assert ".nodeset v(xcore.xg0.c)=0.47" in lines
    assert ".nodeset v(xcore.m1a)=0.73" in lines
    assert ".nodeset v(xcore.chop_b)=0" in lines
    with pytest.raises(ValueError):
        blocks.state_lines({"vdd": VDD}, {"pc": 0.49}, 3)
    with pytest.raises(ValueError):
        blocks.state_lines({"vdd": VDD}, operating_point(), rotation.STATES)


def test_deck_takes_a_state_in_place_of_the_core_start():
    environment = {"header": "header.spice", "netlist": "cells.spice"}
    lines = blocks.deck("title", environment, "circuit", ["op"], 1e-6, ["Vsel0 sel0 0 1.2", ".nodeset v(pc)=0.49"])
    assert "Vsel0 sel0 0 1.2\n.nodeset v(pc)=0.49\n.control" in lines
    assert "core_start" not in lines
    assert f".include {ROOT / 'benches' / 'core_start.inc'}\n.control" in blocks.deck("t", environment, "c", [], 1e-6)
    assert "circuit\n\n.control" in blocks.deck("title", environment, "circuit", [], 1e-6, start=False)


# STATE DECKS, WITH A STAND-IN FOR NGSPICE
def deck_state(start):
    high = [line.split()[0] for line in start if line.startswith("Vsel") and not line.endswith(" 0")]
    assert len(high) == 1
    return int(high[0].removeprefix("Vsel"))


def write_table(path, rows, state, packet):
    """(scale, code) rows whose currents mark the state and packet: P is 100 nA plus the state in
    nA, and the packet takes 200 nA."""
    lines = [" ".join(["scale", *blocks.DC_VECTORS])]
    for point, code in rows:
        ptat = 100e-9 + state * 1e-9
        net = ptat - 1e-9 - 200e-9 * packet
        lines.append(f"{point:.6g} {code} {ptat:.6e} {net:.6e} {-150e-9 * packet:.6e} 0 {-80e-9:.6e}")
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    decks = []

    def run(environment, name, circuit, control, outputs, reltol=1e-4, start=True, retry=False):
        state = deck_state(start)
        decks.append((name, state, circuit))
        paths = []
        for output in outputs:
            path = tmp_path / output
            packet = int(output.split("_packet")[1][0])
            if name.startswith("codes"):
                walk = sorted((blocks.walk_step(code), code) for code in trim.CODES)
                write_table(path, walk, state, packet)
            else:
                part = output.removeprefix(f"state{state}_").split("_packet")[0]
                scale = {"temperature_down": [37 - step for step in range(38)],
                         "temperature_up": [37 + step for step in range(34)],
                         "supply_down": [1.2, 1.18, 1.16, 1.14], "supply_up": [1.2 + 0.02 * n for n in range(7)]}[part]
                write_table(path, [(point, 5) for point in scale], state, packet)
            paths.append(path)
        return paths

    monkeypatch.setattr(blocks, "run", run)
    return decks


def test_codes_take_each_state_from_its_own_deck(stand_in):
    codes = blocks.simulate_codes({"vdd": VDD}, 37.0, operating_point())
    assert [(name, state) for name, state, _ in stand_in] == [(f"codes_state{k}", k) for k in range(rotation.STATES)]
    assert all("current_core_rotating" in circuit for _, _, circuit in stand_in)
    assert isinstance(codes[8], blocks.StateCurrents)
    assert [state.ptat for state in codes[11]] == pytest.approx([100e-9 + k * 1e-9 for k in range(10)], rel=1e-9)
    assert codes[0][4].sink == pytest.approx(200e-9, rel=1e-9)


def test_sweep_takes_each_state_and_its_leakage(stand_in):
    points = {point: 2e-9 for point in range(71)}
    by_temperature, by_supply = blocks.simulate_sweep({"vdd": VDD}, 5, (points, {1.14: 3e-9, 1.32: 4e-9}), 37.0,
                                                      0.0, 70.0, operating_point=operating_point())
    assert len(stand_in) == rotation.STATES
    assert sorted(by_temperature) == [float(point) for point in range(71)]
    assert [state.ptat for state in by_temperature[0.0]] == pytest.approx([100e-9 + k * 1e-9 for k in range(10)])
    assert by_temperature[70.0][9].leakage == pytest.approx(3e-9, rel=1e-6)
    assert by_supply[1.32][2].leakage == pytest.approx(5e-9, rel=1e-6)


def test_a_state_deck_that_wrote_nothing_fails(stand_in, monkeypatch):
    run = blocks.run

    def losing(environment, name, circuit, control, outputs, **options):
        paths = run(environment, name, circuit, control, outputs, **options)
        if name == "codes_state6":
            paths[1].unlink()
        return paths

    monkeypatch.setattr(blocks, "run", losing)
    with pytest.raises(OSError):
        blocks.simulate_codes({"vdd": VDD}, 37.0, operating_point())


def test_a_state_deck_at_the_wrong_code_fails(stand_in):
    with pytest.raises(ValueError):
        blocks.simulate_sweep({"vdd": VDD}, 6, ({point: 0.0 for point in range(71)}, {1.14: 0.0, 1.32: 0.0}), 37.0,
                              0.0, 70.0, operating_point=operating_point())


def test_start_from_a_garbled_operating_point_fails(tmp_path, monkeypatch, operating_point_files):
    def run(directory, name, deck, outputs, retry=False):
        text = deck([])
        assert name == "start" and "current_core_rotating" in text and "Vsel0 sel0 0 1.2" in text
        path = tmp_path / outputs[0]
        path.write_bytes(operating_point_files["garbled"].read_bytes())
        return [path]

    monkeypatch.setattr(rotation.ngspice, "run", run)
    environment = {"vdd": VDD, "directory": tmp_path, "header": "header.spice", "netlist": "cells.spice",
                   "corner": "tt", "sample": "no mismatch"}
    with pytest.raises(ValueError):
        blocks.simulate_start(environment)