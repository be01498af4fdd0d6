import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import numpy as np
import pytest

import ngspice
import nominal_curve
import trim
import trim_search

CASES = Path(__file__).resolve().parent / "cases"


# The synthetic curve is mu = 0.5 + (T - 37) / 1024, exact in binary, so ties stay ties.
def mu_at(temperature):
    return 0.5 + (temperature - 37) / 1024


def codes_reading(untrimmed, step):
    """mu of every code when code 8 reads untrimmed at 37 C and a code step moves the reading by step."""
    return {code: mu_at(untrimmed + step * (code - 8)) for code in trim.CODES}


@pytest.fixture
def curve():
    return trim.read_curve(CASES / "trim_curve.csv")


# READING
def test_reading_on_and_between_points(curve):
    assert trim.reading(curve, mu_at(35)) == pytest.approx(35.0, abs=1e-9)
    assert trim.reading(curve, mu_at(41.3)) == pytest.approx(41.3, abs=1e-9)
    assert trim.reading(curve, mu_at(-7.5)) == pytest.approx(-7.5, abs=1e-9)


def test_reading_interpolates_a_bent_curve():
    temperature = np.arange(-5.0, 80.0, 5.0)
    rises = [0.005 if k % 2 == 0 else 0.01 for k in range(len(temperature) - 1)]
    bent = trim.check_curve(trim.Curve(temperature, 0.40 + np.concatenate([[0.0], np.cumsum(rises)])))
    assert trim.reading(bent, 0.4025) == pytest.approx(-2.5)
    assert trim.reading(bent, 0.41) == pytest.approx(2.5)
    assert trim.reading(bent, 0.4125) == pytest.approx(3.75)


@pytest.mark.parametrize("mu", [mu_at(-10.5), mu_at(80.5), float("nan")])
def test_reading_off_the_curve_fails(curve, mu):
    with pytest.raises(ValueError):
        trim.reading(curve, mu)


# CODE PICK
def test_reading_high_picks_a_lower_code(curve):
    mu_by_code = codes_reading(40.5, 0.75)
    assert trim.untrimmed_error(curve, mu_by_code) == pytest.approx(3.5)
    code = trim.pick_code(curve, mu_by_code)
    assert code == 3
    assert trim.reach_used_pct(code) == pytest.approx(62.5)


def test_reading_low_picks_a_higher_code(curve):
    mu_by_code = codes_reading(33.5, 0.75)
    assert trim.untrimmed_error(curve, mu_by_code) == pytest.approx(-3.5)
    code = trim.pick_code(curve, mu_by_code)
    assert code == 13
    assert trim.reach_used_pct(code) == pytest.approx(100 * 5 / 7)


@pytest.mark.parametrize("readings, expected", [((37.2, 36.7), 5), ((36.7, 37.2), 6)])
def test_nearest_of_two_codes_in_both_orders(curve, readings, expected):
    mu_by_code = {code: mu_at(60 if code > 8 else 20) for code in trim.CODES}
    mu_by_code[5], mu_by_code[6] = (mu_at(reading) for reading in readings)
    assert trim.pick_code(curve, mu_by_code) == expected


@pytest.mark.parametrize("untrimmed, expected", [(34.5, 10), (39.5, 6)])
def test_tie_goes_to_the_code_nearer_nominal(curve, untrimmed, expected):
    assert trim.pick_code(curve, codes_reading(untrimmed, 1.0)) == expected


def test_missing_code_fails(curve):
    mu_by_code = codes_reading(37.0, 0.75)
    del mu_by_code[11]
    with pytest.raises(ValueError):
        trim.pick_code(curve, mu_by_code)


def test_unknown_code_fails(curve):
    mu_by_code = codes_reading(37.0, 0.75)
    mu_by_code[16] = mu_at(50)
    with pytest.raises(ValueError):
        trim.pick_code(curve, mu_by_code)


# TRIMMED ERROR AND REACH
@pytest.mark.parametrize(
    "readings, worst",
    [
        ((0.25, 36.75, 70.5), 0.5),
        ((0.5, 36.75, 70.25), 0.5),
        ((-0.75, 37.25, 70.5), 0.75),
        ((0.75, 37.25, 69.5), 0.75),
    ],
)
def test_worst_trimmed_error(curve, readings, worst):
    mu_by_temperature = dict(zip(trim.CHECK_TEMPERATURES, (mu_at(reading) for reading in readings)))
    assert trim.worst_error(curve, mu_by_temperature) == pytest.approx(worst)


def test_signed_errors(curve):
    mu_by_temperature = dict(zip(trim.CHECK_TEMPERATURES, (mu_at(t) for t in (-0.75, 37.25, 70.5))))
    errors = trim.errors(curve, mu_by_temperature)
    assert errors == pytest.approx({0.0: -0.75, 37.0: 0.25, 70.0: 0.5})


def test_missing_temperature_fails(curve):
    with pytest.raises(ValueError):
        trim.worst_error(curve, {0.0: mu_at(0), 37.0: mu_at(37)})


@pytest.mark.parametrize("code, share", [(0, 100), (4, 50), (7, 12.5), (8, 0), (9, 100 / 7), (12, 400 / 7), (15, 100)])
def test_reach_used(code, share):
    assert trim.reach_used_pct(code) == pytest.approx(share)


@pytest.mark.parametrize("code", [-1, 16])
def test_reach_of_unknown_code_fails(code):
    with pytest.raises(ValueError):
        trim.reach_used_pct(code)


# NOMINAL CURVE FILE
@pytest.mark.parametrize(
    "name", ["trim_curve_falling.csv", "trim_curve_garbled.csv", "trim_curve_narrow.csv"]
)
def test_bad_curve_fails(name):
    with pytest.raises(ValueError):
        trim.read_curve(CASES / name)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(OSError):
        trim.read_curve(tmp_path / "absent.csv")


def test_curve_without_heading_fails(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("".join(line for line in open(CASES / "trim_curve.csv") if not line.startswith("temp_c")))
    with pytest.raises(ValueError):
        trim.read_curve(path)


def test_curve_with_coarse_steps_fails(tmp_path):
    path = tmp_path / "curve.csv"
    rows = [line for line in open(CASES / "trim_curve.csv") if not line.startswith(("5,", "15,"))]
    path.write_text("".join(rows))
    with pytest.raises(ValueError):
        trim.read_curve(path)


def test_written_curve_reads_back(tmp_path, curve):
    path = tmp_path / "curve.csv"
    path.write_text(nominal_curve.FIRST_LINE.format(target="nominal", bench="nominal_curve") + "\n" + nominal_curve.table(curve, 1.2))
    again = trim.read_curve(path)
    assert list(again.temperature) == list(curve.temperature)
    assert list(again.mu) == pytest.approx(list(curve.mu), abs=1e-10)
    assert path.read_text().startswith("# Generated by model/nominal_curve.py")


def test_curve_names_its_netlists():
    sources = nominal_curve.netlists(CASES / "trim_cells.spice")
    assert sources == "current_core extracted by Magic, packet_switches schematic"


def test_nominal_curve_refuses_a_mismatch_sample(tmp_path):
    environ = {
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_HEADER": "header.spice",
        "SIGNOFF_NETLIST": "cells.spice",
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_VDD": "1.2",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_RES": "typ",
        "SIGNOFF_CAP": "typ",
        "SIGNOFF_HBT": "typ",
        "SIGNOFF_SEED": "3",
    }
    with pytest.raises(ValueError):
        nominal_curve.simulate(environ)


# DECK AND SIMULATION OUTPUT
def test_code_search_walks_every_code_from_8():
    control = trim_search.code_search_control(37.0, 1.2, "out.txt")
    assert control[:2] == ["option temp=37", "dc vwalk 0 15 1"]
    assert "let point8_code = sweep_code[0]" in control
    assert "let point15_ptat = sweep_ptat[7]" in control
    assert "let point7_sink = sweep_sink[8]" in control
    assert "let point0_ptat = sweep_ptat[15]" in control
    assert "let sweep_code = (8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / 1.2" in control
    assert sum(line.startswith("print point") for line in control) == 16


@pytest.mark.parametrize("code, step", [(8, 0), (9, 1), (15, 7), (7, 8), (0, 15)])
def test_walk_steps(code, step):
    assert trim_search.walk_step(code) == step


def test_temperature_sweeps_land_on_each_temperature():
    control = trim_search.temperature_control(3, [0.0, 37.0, 70.0], 37.0, 1.2, "out.txt")
    assert control[0] == "alter vwalk dc=12"
    down = control.index(f"dc temp 37 {-37 / 30:.17g} {-37 / 15:.17g}")
    up = control.index(f"dc temp 37 {70 + 33 / 28:.17g} {33 / 14:.17g}")
    assert down < control.index("let point0_temp = sweep_temp[15]") < up
    assert down < control.index("let point1_ptat = sweep_ptat[0]") < up
    assert up < control.index("let point2_sink = sweep_sink[14]")
    assert "print point1_code point1_temp point1_ptat point1_sink >> out.txt" in control
    assert sum(line.startswith("print point1_") for line in control) == 1


def test_temperature_sweeps_over_the_nominal_grid():
    temperatures = [float(t) for t in range(-20, 95, 5)]
    control = trim_search.temperature_control(8, temperatures, 35.0, 1.2, "out.txt")
    assert [line for line in control if line.startswith("dc ")] == ["dc temp 35 -21.25 -2.5", "dc temp 35 91.25 2.5"]
    assert "let point0_temp = sweep_temp[22]" in control
    assert "let point1_temp = sweep_temp[20]" in control
    assert "let point22_temp = sweep_temp[22]" in control
    assert "let point11_temp = sweep_temp[0]" in control


@pytest.mark.parametrize(
    "start, end, targets, step, count",
    [
        (37, 0, [0, 37, 70], -37 / 15, 15),
        (37, 70, [0, 37, 70], 33 / 14, 14),
        (35, 90, list(range(-20, 95, 5)), 2.5, 22),
    ],
)
def test_temperature_steps(start, end, targets, step, count):
    assert trim_search.temperature_steps(start, end, targets) == pytest.approx((step, count))


def test_temperature_steps_find_a_common_step():
    step, count = trim_search.temperature_steps(37.0, 0.0, [0.0, 12.0, 36.5])
    assert count == 74 and step == pytest.approx(-0.5)


def test_unknown_code_in_a_deck_fails():
    with pytest.raises(ValueError):
        trim_search.temperature_control(16, [0.0, 37.0, 70.0], 37.0, 1.2, "out.txt")


CODE_POINTS = [(7, 37.0), (8, 37.0), (9, 37.0)]
TEMPERATURE_POINTS = [(8, 0.0), (8, 37.0), (8, 70.0)]


def test_results_known_mu():
    mus = trim_search.read_results(CASES / "trim_results.txt", CODE_POINTS)
    assert mus == pytest.approx([93 / 188, 0.5, 93 / 184])


@pytest.mark.parametrize(
    "name",
    ["trim_results_missing.txt", "trim_results_garbled.txt", "trim_results_sign.txt", "trim_results_wrong_code.txt"],
)
def test_bad_results_fail(name):
    with pytest.raises(ValueError):
        trim_search.read_results(CASES / name, CODE_POINTS)


def test_results_with_an_extra_point_fail():
    with pytest.raises(ValueError):
        trim_search.read_results(CASES / "trim_results.txt", CODE_POINTS[:2])


def test_results_in_another_code_order_fail():
    with pytest.raises(ValueError):
        trim_search.read_results(CASES / "trim_results.txt", CODE_POINTS[::-1])


def test_swept_results_known_mu():
    mus = trim_search.read_results(CASES / "trim_results_swept.txt", TEMPERATURE_POINTS, temperature_swept=True)
    assert mus == pytest.approx([0.4625, 0.5, 0.56])


def test_swept_results_at_the_wrong_temperature_fail():
    with pytest.raises(ValueError):
        trim_search.read_results(CASES / "trim_results_swept_shifted.txt", TEMPERATURE_POINTS, temperature_swept=True)


def test_swept_results_without_temperatures_fail():
    with pytest.raises(ValueError):
        trim_search.read_results(CASES / "trim_results.txt", CODE_POINTS, temperature_swept=True)


def test_missing_results_fail(tmp_path):
    with pytest.raises(OSError):
        trim_search.read_results(tmp_path / "absent.txt", CODE_POINTS)


@pytest.mark.parametrize("name", ["trim_log_failed_op.txt", "trim_log_transient_op.txt", "trim_log_clipped_index.txt"])
def test_failed_operating_point_fails(name):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(CASES / name)


def test_clean_log_passes():
    ngspice.check_log(CASES / "trim_log_clean.txt")


def test_outside_signoff_fails():
    with pytest.raises(ValueError):
        trim_search.read_environment({"SIGNOFF_DIR": "/tmp"})


# WHOLE SEARCH
def fake_simulation(monkeypatch, mu_by_code, mu_by_temperature):
    def simulate_codes(directory, name, temperature, environment):
        assert temperature == 37.0
        return [mu_by_code[code] for code in trim.CODES]

    def simulate_temperatures(directory, name, code, temperatures, start, environment):
        return [mu_by_temperature[temperature] for temperature in temperatures]

    monkeypatch.setattr(trim_search, "simulate_codes", simulate_codes)
    monkeypatch.setattr(trim_search, "simulate_temperatures", simulate_temperatures)


def test_search_known_answer(monkeypatch, curve):
    mu_by_code = codes_reading(40.5, 0.75)
    mu_by_temperature = {0.0: mu_at(0.5), 37.0: mu_by_code[3], 70.0: mu_at(69.0)}
    fake_simulation(monkeypatch, mu_by_code, mu_by_temperature)
    result = trim_search.search(curve, {"directory": "."})
    assert result["untrimmed_error_degc"] == pytest.approx(3.5)
    assert result["code"] == 3
    assert result["reach_used_pct"] == pytest.approx(62.5)
    assert result["trimmed_error_degc"] == pytest.approx(1.0)
    assert result["trimmed_error_0c_degc"] == pytest.approx(0.5)
    assert result["trimmed_error_37c_degc"] == pytest.approx(-0.25)
    assert result["trimmed_error_70c_degc"] == pytest.approx(-1.0)


def test_search_with_another_draw_fails(monkeypatch, curve):
    mu_by_code = codes_reading(40.5, 0.75)
    mu_by_temperature = {0.0: mu_at(0.5), 37.0: mu_by_code[3] + 1e-4, 70.0: mu_at(69.0)}
    fake_simulation(monkeypatch, mu_by_code, mu_by_temperature)
    with pytest.raises(ValueError):
        trim_search.search(curve, {"directory": "."})


# RETRY
FAKE_NGSPICE = """#!/bin/sh
# a stand-in for ngspice that finds an operating point only with the retry's iteration limits
# called as ngspice -b DECK
if [ "$FAKE_ALWAYS" = 1 ]; then
  exit 1
fi
if grep -q "itl1=500 itl2=500" "$2"; then
  echo "point0_ptat = 0.5" > "$(basename "$2" .sp | sed 's/_retry$//').txt"
  exit 0
fi
echo "Error: Transient op failed, timestep too small"
exit 1
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return {"header": "h.spice", "netlist": "n.spice", "corner": "tt", "sample": "sample 9"}


def test_failed_deck_is_retried_with_more_iterations(tmp_path, fake_ngspice):
    results = trim_search.run(tmp_path, "temperatures", ["dc temp 37 37 1"], fake_ngspice)
    assert results == tmp_path / "temperatures.txt" and results.is_file()
    assert "itl1" not in (tmp_path / "temperatures.sp").read_text()
    assert "option itl1=500 itl2=500" in (tmp_path / "temperatures_retry.sp").read_text()
    assert "gmin" not in (tmp_path / "temperatures_retry.sp").read_text()
    assert "timestep too small" in (tmp_path / "temperatures.log").read_text()


def test_deck_that_fails_twice_fails(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_ALWAYS", "1")
    with pytest.raises(ngspice.SimulationError):
        trim_search.run(tmp_path, "temperatures", ["dc temp 37 37 1"], fake_ngspice)
