import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import pytest

import agreement
import blocks
import dc
import model as model_bench
import ngspice
import noise_spectra
import rotation
import rotation_states
import trim
import zamtherm_model as model

CASES = Path(__file__).resolve().parent / "cases"
SINK = 200e-9
PACKET = SINK * model.PERIOD


def part(mu=0.5, leakage=0.0, pair_charge=0.0, threshold=0.0, decision_noise=0.0, sink=SINK):
    return model.Part(ptat=mu * sink + leakage, sink=sink, leakage=leakage, pair_charge=pair_charge,
                      threshold=threshold, decision_noise=decision_noise)


# CONVERSION
def test_half_and_quarter_give_their_counts():
    assert abs(model.convert(part(0.5)) - 4096) <= 1
    assert abs(model.convert(part(0.25)) - 2048) <= 1


def test_count_follows_mu_to_within_one():
    for mu in (0.1234, 0.4567, 0.5555, 0.9012):
        assert abs(model.convert(part(mu)) - 8192 * mu) <= 1


def test_leakage_lowers_the_count():
    # P is raised by the leakage, so only its loss can bring the count back to 4096
    assert abs(model.convert(part(0.5, leakage=20e-9)) - 4096) <= 1
    leaky = model.Part(ptat=0.5 * SINK, sink=SINK, leakage=20e-9, pair_charge=0.0, threshold=0.0, decision_noise=0.0)
    assert abs(model.convert(leaky) - 8192 * 0.4) <= 1


def test_pair_charge_counts_once_a_pair():
    # mu 0.5 alone gives isolated packets; a pair charge of one packet doubles each one, so the
    # packets stay isolated and the count halves
    assert abs(model.convert(part(0.5, pair_charge=PACKET)) - 2048) <= 1
    # charge given back instead of taken lowers the packets' weight and raises the count
    assert model.convert(part(0.5, pair_charge=-0.1 * PACKET)) > 4096 + 100


def test_back_to_back_packets_carry_no_pair():
    # mu 0.75 runs as 1110 and mu 0.25 as 1000: one pair every four cycles either way, so a pair
    # charge of 1% of a packet takes 8192 / 4 x 1% = 20.5 counts from both, not 61 from the first
    for mu in (0.75, 0.25):
        shift = model.convert(part(mu)) - model.convert(part(mu, pair_charge=0.01 * PACKET))
        assert abs(shift - 20.5) <= 1.5


def test_count_saturates():
    assert model.convert(part(0.99999)) == model.COUNT_MAX
    assert model.convert(part(0.99999), cycles=8192) != 8192


def test_first_decision_follows_the_threshold():
    # the threshold is Cint (v_reset - offset): vint left below the comparator's trip calls a packet
    assert model.convert(part(0.5, threshold=-1e-15), cycles=1) == 1
    assert model.convert(part(0.5, threshold=+1e-15), cycles=1) == 0


def test_short_conversion_counts_its_own_cycles():
    assert abs(model.convert(part(0.5), cycles=256) - 128) <= 1


def test_noise_draws_are_seeded():
    noisy = part(0.4321, decision_noise=0.2 * PACKET)
    assert model.convert(noisy, seed=[3, 1]) == model.convert(noisy, seed=[3, 1])
    counts = {model.convert(noisy, seed=[3, draw]) for draw in range(8)}
    assert all(abs(count - 8192 * 0.4321) <= 2 for count in counts)


@pytest.mark.parametrize("field, value", [("ptat", float("nan")), ("sink", -1e-9), ("threshold", "0"),
                                          ("decision_noise", -1e-16), ("leakage", float("inf"))])
def test_garbled_parameter_fails(field, value):
    values = dict(ptat=1e-7, sink=2e-7, leakage=0.0, pair_charge=0.0, threshold=0.0, decision_noise=0.0)
    values[field] = value
    with pytest.raises(ValueError):
        model.Part(**values)


def test_a_part_that_cannot_balance_fails():
    with pytest.raises(ValueError):
        model.Part(ptat=3e-7, sink=2e-7, leakage=0.0, pair_charge=0.0, threshold=0.0, decision_noise=0.0)


# WORST AND TRIM
def test_worst_keeps_the_sign_in_both_orders():
    assert model.worst([-1.5, 1.0]) == -1.5
    assert model.worst([1.0, -1.5]) == -1.5
    assert model.worst([0.2, 0.7]) == 0.7
    assert model.worst([0.7, 0.2]) == 0.7
    with pytest.raises(ValueError):
        model.worst([])


@pytest.fixture
def curve():
    return trim.read_curve(CASES / "trim_curve.csv")


def counts_reading(readings):
    """Counts whose readings on the test curve, mu = 0.5 + (T - 37) / 1024, are as given."""
    return {code: round(8192 * (0.5 + (reading - 37) / 1024)) for code, reading in readings.items()}


def test_trim_picks_the_nearest_of_unequal_neighbours(curve):
    readings = {code: 37 + 1.25 * (code - 6) - 0.25 for code in trim.CODES}
    assert model.trim_code(curve, counts_reading(readings)) == 6
    readings = {code: 37 + 1.25 * (code - 6) + 0.5 for code in trim.CODES}
    assert model.trim_code(curve, counts_reading(readings)) == 6
    readings = {code: 37 + 1.25 * (code - 6) + 0.75 for code in trim.CODES}
    assert model.trim_code(curve, counts_reading(readings)) == 5


def test_reading_of_a_count(curve):
    assert model.reading(curve, 4096) == pytest.approx(37.0)
    assert model.reading(curve, 4096 + 8) == pytest.approx(38.0)
    assert model.reading(curve, 2048, cycles=4096) == pytest.approx(37.0)


# BLOCK RESULTS
def test_currents_give_leakage_and_sink():
    currents = blocks.Currents(ptat=100e-9, net_off=99e-9, net_on=-101e-9)
    assert currents.leakage == pytest.approx(1e-9)
    assert currents.sink == pytest.approx(200e-9)
    with pytest.raises(ValueError):
        blocks.Currents(ptat=100e-9, net_off=-101e-9, net_on=99e-9)


def test_currents_from_a_dc_point():
    point = dc.Point(ptat=100e-9, net_on=-99e-9, sink_input=200e-9, bias=80e-9, dump_leakage=2e-12)
    currents = blocks.Currents.from_point(point)
    assert currents.leakage == pytest.approx(2e-12)
    assert currents.sink == pytest.approx(199e-9 - 2e-12)
    assert currents.less(1e-9).leakage == pytest.approx(1e-9 + 2e-12)
    assert currents.bias == 80e-9 and currents.sink_input == 200e-9


def test_switching_from_known_windows():
    period, off, sink, pair, ptat = 1e-6, 2e-12, 180e-9, -0.7e-15, 100e-9
    values = {
        "window_a": 3 * off * period + sink * period + pair,
        "window_b": 4 * off * period + 2 * sink * period + pair,
        "off": off,
        "v_reset": -1e-4,
        # with the packet off, vint falls (P - off) 0.6 us / 2.4 pF
        "slope_start": 0.6,
        "slope_end": 0.6 - (ptat - off) * 0.6e-6 / 2.4e-12,
    }
    switching = blocks.Switching.from_values(values, ptat)
    assert switching.pair_charge == pytest.approx(pair, abs=1e-20)
    assert switching.cint == pytest.approx(2.4e-12)
    assert switching.v_reset == -1e-4
    swapped = dict(values, window_a=values["window_b"], window_b=values["window_a"])
    with pytest.raises(ValueError):
        blocks.Switching.from_values(swapped, ptat)


def test_interpolate_between_and_beyond():
    runs = {0.0: {"pair_charge": 1.0}, 37.0: {"pair_charge": 2.0}, 70.0: {"pair_charge": 4.0}}
    assert blocks.interpolate(runs, 18.5)["pair_charge"] == pytest.approx(1.5)
    assert blocks.interpolate(runs, 53.5)["pair_charge"] == pytest.approx(3.0)
    assert blocks.interpolate(runs, -5.0)["pair_charge"] == 1.0
    assert blocks.interpolate(runs, 75.0)["pair_charge"] == 4.0


def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" temp-sweep read_code ptat\n 37 8 1e-7\n 36 8 0.99e-7\n")
    table = blocks.read_table(path, ("read_code", "ptat"))
    assert table["scale"] == [37.0, 36.0]
    assert table["ptat"] == [1e-7, 0.99e-7]
    with pytest.raises(ValueError):
        blocks.read_table(path, ("ptat", "read_code"))
    path.write_text(" temp-sweep read_code ptat\n 37 8\n")
    with pytest.raises(ValueError):
        blocks.read_table(path, ("read_code", "ptat"))
    path.write_text(" temp-sweep read_code ptat\n 37 8 nan\n")
    with pytest.raises(ValueError):
        blocks.read_table(path, ("read_code", "ptat"))


def test_read_values(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("condition 1.2 37\nlow 1\nhigh 2\ncondition 1.32 37\nlow 3\nhigh 4\n")
    found = blocks.read_values(path, ("low", "high"))
    assert found == [{"condition": (1.2, 37.0), "low": 1.0, "high": 2.0},
                     {"condition": (1.32, 37.0), "low": 3.0, "high": 4.0}]
    # a failed measure leaves an empty value
    path.write_text("condition 1.2 37\nlow \nhigh 2\n")
    with pytest.raises(ValueError):
        blocks.read_values(path, ("low", "high"))
    path.write_text("condition 1.2 37\nlow 1\nlow 1\nhigh 2\n")
    with pytest.raises(ValueError):
        blocks.read_values(path, ("low", "high"))
    path.write_text("")
    with pytest.raises(ValueError):
        blocks.read_values(path, ("low", "high"))


def test_simulation_log_with_an_error_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: fine\nError: measure  v_reset  find(AT) : out of interval\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(path)
    path.write_text("Note: fine\n")
    ngspice.check_log(path)


# DC POINTS
def test_walk_reaches_every_code_once():
    assert sorted(dc.walk_step(code) for code in trim.CODES) == list(range(16))
    assert [dc.walk_step(code) for code in (8, 9, 15, 7, 0)] == [0, 1, 7, 8, 15]
    with pytest.raises(ValueError):
        dc.walk_step(16)


def test_dc_table_and_its_checks():
    rows = dc.read_table(CASES / "dc_codes.txt")
    assert len(rows) == 2
    point = dc.Point.from_row(dc.check_point(rows[0], "row 0", code=8, packet=1, supply=1.2))
    assert point.ptat == pytest.approx(110e-9) and point.sink_input == pytest.approx(200e-9)
    assert point.mu == pytest.approx(0.55)
    assert point.dump_leakage == pytest.approx(1e-12)

    with pytest.raises(ValueError):
        dc.check_point(rows[1], "row 1", code=8)
    with pytest.raises(ValueError):
        dc.check_point(rows[0], "row 0", packet=0)
    with pytest.raises(ValueError):
        dc.check_point(rows[0], "row 0", supply=1.14)
    with pytest.raises(ValueError):
        dc.check_point(rows[0], "row 0", temperature=38.0)


@pytest.mark.parametrize("name", ["dc_codes_garbled.txt", "dc_codes_columns.txt", "dc_codes_empty.txt"])
def test_garbled_dc_table_fails(name):
    with pytest.raises(ValueError):
        dc.read_table(CASES / name)


def test_a_point_with_the_sink_below_p_fails():
    with pytest.raises(ValueError):
        dc.Point(ptat=210e-9, net_on=10e-9, sink_input=200e-9, bias=80e-9)
    with pytest.raises(ValueError):
        dc.Point(ptat=110e-9, net_on=-90e-9, sink_input=200e-9, bias=0.0)


def test_temperature_parts_from_37():
    assert dc.temperature_parts([0.0, 18.5, 37.0, 53.5, 70.0]) == [([37.0, 18.5, 0.0], -18.5), ([37.0, 53.5, 70.0], 16.5)]
    assert dc.temperature_parts([0.0, 70.0]) == [([37.0, 0.0], -37.0), ([37.0, 70.0], 33.0)]
    parts = dc.temperature_parts(range(-20, 95, 5), 35)
    assert parts[0][0][-1] == -20 and parts[0][1] == -5 and parts[1][0][-1] == 90
    with pytest.raises(ValueError):
        dc.temperature_parts([0.0, 10.0, 37.0])
    with pytest.raises(ValueError):
        dc.temperature_parts([37.0])


def test_state_mean_mu():
    points = [dc.Point(ptat=(0.5 + state / 1000) * 200e-9, net_on=-1e-7, sink_input=200e-9, bias=8e-8)
              for state in range(rotation.STATES)]
    assert dc.state_mean_mu(points) == pytest.approx(0.5045)
    with pytest.raises(ValueError):
        dc.state_mean_mu(points[:9])


# INTERPOLATION OVER TEMPERATURE
def test_polynomial_through_five_points_is_exact_for_a_quartic():
    swept = [0.0, 18.5, 37.0, 53.5, 70.0]
    quartic = lambda t: 1e-7 * (1 + 3e-3 * t - 2e-5 * t**2 + 1e-7 * t**3 - 4e-10 * t**4)  # noqa: E731
    found = blocks.polynomial(swept, [quartic(t) for t in swept], [5.0, 44.0, 69.0])
    assert list(found) == pytest.approx([quartic(5.0), quartic(44.0), quartic(69.0)], rel=1e-9)


def test_interpolated_points_follow_each_state():
    swept = [0.0, 18.5, 37.0, 53.5, 70.0]

    def point(state, temperature):
        ptat = 100e-9 * (1 + 3e-3 * (temperature - 37)) * (1 + 0.01 * state)
        return dc.Point(ptat=ptat, net_on=ptat - 200e-9, sink_input=200e-9 + 1e-10 * temperature, bias=80e-9,
                        dump_leakage=1e-12 * (1 + 0.05 * temperature))

    by_temperature = {t: tuple(point(state, t) for state in range(3)) for t in swept}
    found = blocks.interpolate_points(by_temperature, [12.0, 60.0])
    assert found[60.0][2].ptat == pytest.approx(point(2, 60.0).ptat, rel=1e-12)
    assert found[12.0][0].sink_input == pytest.approx(point(0, 12.0).sink_input, rel=1e-12)
    assert found[60.0][1].dump_leakage == pytest.approx(4e-12, rel=1e-12)
    with pytest.raises(ValueError):
        blocks.interpolate_points(by_temperature, [-1.0])


def test_model_interpolates_each_state():
    def point(temperature, state):
        ptat = 100e-9 * (1 + 3e-3 * (temperature - 37) + 1e-6 * (temperature - 37) ** 2) * (1 + 0.01 * state)
        return dc.Point(ptat=ptat, net_on=ptat - 200e-9, sink_input=200e-9, bias=80e-9, dump_leakage=1e-12)

    sweep = dc.Sweep({t: tuple(point(t, s) for s in range(rotation.STATES)) for t in model_bench.SWEPT}, {})
    leakage = {float(t): 2e-12 for t in range(71)}
    currents = model_bench.over_temperature(sweep, leakage, [20.0, 37.0, 44.0])
    assert currents[37.0][3].ptat == pytest.approx(point(37.0, 3).ptat, rel=1e-12)
    assert currents[20.0][9].ptat == pytest.approx(point(20.0, 9).ptat, rel=1e-12)
    assert currents[44.0][0].leakage == pytest.approx(3e-12, rel=1e-9)


# ROTATION SCHEDULE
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
    assert all(length in (cycles // 10, -(-cycles // 10)) for _, length in model.rotation_schedule(cycles))


def test_schedule_of_the_agreement_conversion():
    assert [length for _, length in model.rotation_schedule(256)] == [26, 26, 25, 26, 25, 26, 26, 25, 26, 25]


@pytest.mark.parametrize("cycles", [9, 0, -8192, 8192.0, "8192", None])
def test_schedule_of_a_garbled_length_fails(cycles):
    with pytest.raises(ValueError):
        model.rotation_schedule(cycles)


# CONVERSION THROUGH THE STATES
def test_equal_states_count_as_one_part():
    noisy = part(0.4321, decision_noise=0.2 * PACKET)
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


def state_currents(offset=0.0):
    return blocks.StateCurrents(
        blocks.Currents(ptat=100e-9 + state * 1e-9 + offset, net_off=100e-9 + state * 1e-9 + offset - 1e-9,
                        net_on=-101e-9 + state * 1e-9 + offset, sink_input=150e-9, bias=80e-9)
        for state in range(rotation.STATES))


def test_state_currents_mean_and_leakage():
    states = state_currents()
    mean = states.mean()
    assert mean.ptat == pytest.approx(104.5e-9, rel=1e-12)
    assert mean.sink == pytest.approx(200e-9, rel=1e-12)
    assert mean.leakage == pytest.approx(1e-9, rel=1e-9)
    leaky = states.less(2e-9)
    assert isinstance(leaky, blocks.StateCurrents)
    assert [state.leakage for state in leaky] == pytest.approx([3e-9] * rotation.STATES, rel=1e-9)
    assert blocks.average(states).ptat == mean.ptat
    assert blocks.average(states[3]) is states[3]


def test_state_currents_from_points():
    points = [dc.Point(ptat=100e-9 + state * 1e-9, net_on=-100e-9, sink_input=200e-9, bias=80e-9, dump_leakage=1e-12)
              for state in range(rotation.STATES)]
    states = blocks.StateCurrents.from_points(points, 3e-12)
    assert states[4].ptat == pytest.approx(104e-9)
    assert states[4].leakage == pytest.approx(4e-12)
    assert states[4].sink == pytest.approx(204e-9 - 1e-12)
    with pytest.raises(ValueError):
        blocks.StateCurrents.from_points(points[:9])


def test_state_currents_need_every_state():
    with pytest.raises(ValueError):
        blocks.StateCurrents(list(state_currents())[:9])
    with pytest.raises(ValueError):
        blocks.StateCurrents(list(state_currents())[:9] + [100e-9])


def converter():
    """A converter with switching runs that add nothing, made without simulations."""
    made = object.__new__(blocks.Converter)
    made.environment = {"vdd": 1.2, "seed": 0}
    made.switching = {(1.2, 37.0): blocks.Switching(pair_charge=0.0, v_reset=0.0, cint=2e-12)}
    made.offset = 0.0
    made.decision_noise = 0.0
    return made


def test_converter_counts_through_the_states():
    states = state_currents()
    mus = [(state.ptat - state.leakage) / state.sink for state in states]
    expected = sum(mus[state] * length for state, length in model.rotation_schedule())
    assert abs(converter().count(states, 1.2, 37.0, 0) - expected) <= 1
    expected = sum(mus[state] * length for state, length in model.rotation_schedule(256))
    assert abs(converter().count(states, 1.2, 37.0, 0, cycles=256) - expected) <= 1
    with pytest.raises(ValueError):
        converter().count(states, 1.14, 37.0, 0)


# DC SESSIONS, WITH A STAND-IN FOR NGSPICE
# The stand-in (conftest.py) reads 37 + 3.3 C at code 8, 0.75 C more a code step and 2e-4 C per C
# squared more away from 37 C; each state adds its own tenth of a degree around the mean.
def stand_in_reading(temperature, code):
    return temperature + 3.3 + 0.75 * (code - 8) + 2e-4 * (temperature - 37) ** 2


def test_states_read_every_code(fake_session, curve):
    with dc.States(fake_session) as states:
        codes = states.codes()
        assert len(states.sessions) == rotation.STATES
    run = Path(fake_session["directory"])
    assert "Vsel3 sel3 0 1.2" in (run / "state3.sp").read_text()
    assert ".nodeset v(xcore.gc3)=0.445" in (run / "state3.sp").read_text()
    assert ".nodeset v(xcore.gc0)=0.506" in (run / "state3.sp").read_text()
    assert codes[8][5].dump_leakage == pytest.approx(1e-12)
    for code in (0, 8, 15):
        assert trim.reading(curve, dc.state_mean_mu(codes[code])) == pytest.approx(stand_in_reading(37, code))
    assert trim.reading(curve, codes[8][9].mu) - trim.reading(curve, codes[8][0].mu) == pytest.approx(0.9)


def test_states_read_code_8_alone(fake_session, curve):
    with dc.States(fake_session) as states:
        codes = states.codes(20.0, every=False)
    assert list(codes) == [8]
    assert trim.reading(curve, dc.state_mean_mu(codes[8])) == pytest.approx(stand_in_reading(20, 8))


def test_sweep_over_temperature_and_supply(fake_session, curve):
    with dc.States(fake_session) as states:
        sweep = states.sweeps(5, model_bench.SWEPT)
    assert sorted(sweep.by_temperature) == list(model_bench.SWEPT)
    for temperature in model_bench.SWEPT:
        mu = dc.state_mean_mu(sweep.by_temperature[temperature])
        assert trim.reading(curve, mu) == pytest.approx(stand_in_reading(temperature, 5))
    assert sweep.by_supply[1.32][0].sink_input / sweep.by_supply[1.2][0].sink_input == pytest.approx(1 + 0.12e-3)
    assert sweep.by_supply[1.14][0].sink_input < sweep.by_supply[1.2][0].sink_input
    assert sweep.by_temperature[70.0][3].dump_leakage == pytest.approx(1e-12 * (1 + 0.05 * 33))
    assert sweep.by_supply[1.14][0].dump_leakage == pytest.approx(1e-12)


def test_sweep_at_a_corner_on_the_supply_range_end(fake_session, curve):
    with dc.States(dict(fake_session, vdd=1.14)) as states:
        sweep = states.sweeps(8, [35.0, 37.0, 70.0])
    assert sorted(sweep.by_supply) == [1.14, 1.32]
    assert all(len(points) == rotation.STATES for points in sweep.by_supply.values())
    assert trim.reading(curve, dc.state_mean_mu(sweep.by_temperature[35.0])) == pytest.approx(stand_in_reading(35, 8))


def test_trim_only_known_answer(fake_session, curve, monkeypatch):
    result = model_bench.trim_only(curve, fake_session)
    assert result["trim_untrimmed_error_degc"] == pytest.approx(3.3)
    assert result["trim_code"] == 4
    assert result["trim_reach_used_pct"] == pytest.approx(50)
    assert result["trim_trimmed_error_37c_degc"] == pytest.approx(0.3)
    assert result["trim_trimmed_error_0c_degc"] == pytest.approx(0.3 + 2e-4 * 37**2)
    assert result["trim_trimmed_error_70c_degc"] == pytest.approx(0.3 + 2e-4 * 33**2)
    assert result["trim_trimmed_error_degc"] == pytest.approx(0.3 + 2e-4 * 37**2)
    assert result["dc_gmin_stepping"] == 0


def test_failed_sweep_is_retried_and_gmin_stepping_counted(fake_session, monkeypatch):
    monkeypatch.setenv("FAKE_FAIL", "temp gmin")
    with dc.States(fake_session) as states:
        sweep = states.sweeps(8, [0.0, 37.0, 74.0], supplies=False)
        assert states.gmin_stepping == 1
    assert len(sweep.by_temperature[0.0]) == rotation.STATES
    log = (Path(fake_session["directory"]) / "state0.log").read_text()
    assert "no convergence in the temp sweep" in log and ngspice.RETRY in log


def test_a_sweep_that_fails_twice_fails(fake_session, monkeypatch):
    monkeypatch.setenv("FAKE_FAIL", "always")
    with pytest.raises(ngspice.SimulationError):
        with dc.States(fake_session) as states:
            states.codes()


def test_start_from_a_garbled_operating_point_fails(fake_session, monkeypatch, operating_point_files):
    read = rotation.read_operating_point
    monkeypatch.setattr(dc.rotation, "read_operating_point", lambda path: read(operating_point_files["garbled"]))
    with pytest.raises(ValueError):
        dc.States(fake_session)


# DECK TEMPLATES
# Every deck that a bench writes, from a test environment: no field of a Python template may be
# left, and every brace expression may name only parameters that the deck or the kit's header
# defines.
BUILT_IN = {"pi", "e", "time", "temper", "hertz"}


def defined_parameters(text):
    """Names that a brace expression may use: .param names, the arguments of .func, ngspice's own."""
    names = set(BUILT_IN)
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            names.update(name.lower() for name in re.findall(r"([A-Za-z_]\w*)\s*=", line))
        elif line.lower().startswith(".func"):
            arguments = re.match(r"\.func\s+\w+\s*\(([^)]*)\)", line, re.IGNORECASE)
            if arguments:
                names.update(name.strip().lower() for name in arguments[1].split(","))
    return names


def unfilled(text, header_text):
    defined = defined_parameters(text) | defined_parameters(header_text)
    found = set()
    for expression in re.findall(r"\{([^{}]*)\}", text):
        for match in re.finditer(r"(?<![\w.])[A-Za-z_]\w*", expression):
            called = expression[match.end():].lstrip().startswith("(")
            if not called and match[0].lower() not in defined:
                found.add(match[0])
    return found


@pytest.fixture
def environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n")
    return {"header": str(header), "netlist": str(tmp_path / "cells.spice"), "directory": str(tmp_path),
            "vdd": 1.2, "temperature": 27.0, "corner": "tt", "sample": "sample 1", "seed": 1}


def test_unfilled_fields_are_found(environment):
    header = Path(environment["header"]).read_text()
    assert unfilled("V1 a 0 {core}\n", header) == {"core"}
    assert unfilled("V1 a 0 {vdd/2}\n.param width=2\nV2 b 0 {width*max(1, vdd)}\n", header) == set()


def test_no_deck_keeps_an_unfilled_field(environment):
    header = Path(environment["header"]).read_text()
    start = {"xcore.vb": 0.65, "pc": 0.49, **{f"xcore.gc{group}": 0.5 for group in range(rotation.STATES)}}
    decks = {
        "state": dc.deck("state3", environment, 3, rotation.nodesets(start, 3, vdd=1.2)),
        "start": dc.deck("start", environment, 0, rotation.start_nodesets(1.2)),
        "leakage": blocks.deck("leakage", environment, blocks.LEAKAGE_CIRCUIT.replace("{bias}", "8e-08"),
                               blocks.leakage_control(37.0, 0.0, 70.0, 1.2), 1e-6),
        "switching": blocks.deck("switching", environment,
                                 blocks.SWITCHING_PARAMETERS + "\n" + blocks.SWITCHING_CIRCUIT,
                                 blocks.switching_control([(1.2, 37.0)], blocks.Currents(1e-7, 0.9e-7, -1e-7, 2e-7, 8e-8),
                                                          "switching.txt"), 1e-4),
        "offset": blocks.deck("offset", environment, blocks.COMPARATOR_CIRCUIT,
                              blocks.comparator_control("offset.txt"), 1e-4),
        "core_noise": noise_spectra.core_deck(environment),
        "ota_noise": noise_spectra.ota_deck(environment, 8e-8),
        "states": rotation_states.transient_deck(environment, start, [25.6e-6] * rotation.STATES, 27.0),
    }
    for name, text in decks.items():
        assert unfilled(text, header) == set(), name
        assert "{{" not in text and "}}" not in text, name


def test_conversion_deck_keeps_no_unfilled_field(environment, tmp_path):
    # the conversion deck with a stand-in for its compiled control, which make rtl builds
    build = tmp_path / "build" / "rtl"
    build.mkdir(parents=True)
    (build / "zamtherm_control_256").write_text("compiled control\n")
    text = agreement.transistor_deck(environment, Path(environment["directory"]), root=tmp_path)
    assert unfilled(text, Path(environment["header"]).read_text()) == set()


# AGREEMENT
def test_transistor_deck_carries_the_run_in_front(tmp_path):
    deck = tmp_path / "conversion.sp"
    deck.write_text("title line\n.model control d_cosim sim_args=[\"$ROOT/Build/control_256\"]\n.end\n")
    (tmp_path / "Build").mkdir()
    (tmp_path / "Build" / "control_256").write_text("compiled control\n")
    run = tmp_path / "run"
    run.mkdir()
    text = agreement.transistor_deck({"header": "/run/header.spice", "netlist": "/run/cells.spice"}, run, deck, tmp_path)
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3] == '.model control d_cosim sim_args=["./control0"]'
    assert (run / "control0").read_text() == "compiled control\n"
    deck.write_text("title line\n.model control d_cosim sim_args=[\"$ROOT/build/none\"]\n.end\n")
    with pytest.raises(FileNotFoundError):
        agreement.transistor_deck({"header": "h", "netlist": "n"}, run, deck, tmp_path)
    deck.write_text("title line\n.end\n")
    with pytest.raises(ValueError):
        agreement.transistor_deck({"header": "h", "netlist": "n"}, run, deck, tmp_path)
