import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import pytest

import agreement
import blocks
import ngspice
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


def test_walk_reaches_every_code_once():
    assert sorted(blocks.walk_step(code) for code in trim.CODES) == list(range(16))
    with pytest.raises(ValueError):
        blocks.walk_step(16)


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
