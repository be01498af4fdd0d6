import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import numpy as np
import pytest
from conftest import install_ngspice

import model as model_bench
import ngspice
import nominal_curve
import trim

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
        nominal_curve.simulate(dict(environ, SIGNOFF_TEMP="27"))


# TRIM FIGURES FROM THE DC CURRENTS
def test_trim_figures_known_answer(curve):
    mu_by_code = codes_reading(40.5, 0.75)
    mu_by_temperature = {0.0: mu_at(0.5), 37.0: mu_by_code[3], 70.0: mu_at(69.0)}
    result = model_bench.trim_figures(curve, mu_by_code, mu_by_temperature, trim.pick_code(curve, mu_by_code))
    assert result["trim_untrimmed_error_degc"] == pytest.approx(3.5)
    assert result["trim_code"] == 3
    assert result["trim_reach_used_pct"] == pytest.approx(62.5)
    assert result["trim_trimmed_error_degc"] == pytest.approx(1.0)
    assert result["trim_trimmed_error_0c_degc"] == pytest.approx(0.5)
    assert result["trim_trimmed_error_37c_degc"] == pytest.approx(-0.25)
    assert result["trim_trimmed_error_70c_degc"] == pytest.approx(-1.0)
    assert result["trim_residual_0c_degc"] == pytest.approx(0.75)
    assert result["trim_residual_70c_degc"] == pytest.approx(-0.75)


def test_trim_figures_of_a_low_reading(curve):
    mu_by_code = codes_reading(33.5, 0.75)
    mu_by_temperature = {0.0: mu_at(-1.5), 37.0: mu_by_code[13], 70.0: mu_at(70.25)}
    result = model_bench.trim_figures(curve, mu_by_code, mu_by_temperature, trim.pick_code(curve, mu_by_code))
    assert result["trim_untrimmed_error_degc"] == pytest.approx(-3.5)
    assert result["trim_code"] == 13
    assert result["trim_trimmed_error_degc"] == pytest.approx(1.5)
    assert result["trim_trimmed_error_0c_degc"] == pytest.approx(-1.5)


def test_two_readings_of_one_point_must_agree():
    model_bench.check_same_point(5, 0.5, 0.5 + 0.5 * model_bench.SAME_POINT)
    with pytest.raises(ValueError):
        model_bench.check_same_point(5, 0.5, 0.5 + 2 * model_bench.SAME_POINT)
    with pytest.raises(ValueError):
        model_bench.check_same_point(5, 0.5 + 2 * model_bench.SAME_POINT, 0.5)


# LOGS AND RETRY
@pytest.mark.parametrize("name", ["trim_log_failed_op.txt", "trim_log_transient_op.txt", "trim_log_clipped_index.txt"])
def test_failed_operating_point_fails(name):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(CASES / name)


def test_clean_log_passes():
    ngspice.check_log(CASES / "trim_log_clean.txt")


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
    install_ngspice(tmp_path, monkeypatch, FAKE_NGSPICE)


def deck(first):
    return "\n".join(["title", ".control", *first, "dc temp 37 37 1", ".endc", ".end", ""])


def test_failed_deck_is_retried_with_more_iterations(tmp_path, fake_ngspice):
    (results,) = ngspice.run(tmp_path, "temperatures", deck, ["temperatures.txt"], retry=True)
    assert results == tmp_path / "temperatures.txt" and results.is_file()
    assert "itl1" not in (tmp_path / "temperatures.sp").read_text()
    assert "option itl1=500 itl2=500" in (tmp_path / "temperatures_retry.sp").read_text()
    assert "gmin" not in (tmp_path / "temperatures_retry.sp").read_text()
    assert "timestep too small" in (tmp_path / "temperatures.log").read_text()


def test_deck_that_fails_twice_fails(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_ALWAYS", "1")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path, "temperatures", deck, ["temperatures.txt"], retry=True)


def test_deck_without_retry_fails_at_once(tmp_path, fake_ngspice):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path, "temperatures", deck, ["temperatures.txt"])
    assert not (tmp_path / "temperatures_retry.sp").exists()
