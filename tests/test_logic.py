import sys
from pathlib import Path

import pytest

import logic

CASES = Path(__file__).resolve().parent / "cases"

# The recorded logs come from a testbench with fewer cases, so they are read with its floor.
RECORDED_CHECKS = 967000


def case(name):
    return (CASES / name).read_text()


# LOGIC TESTBENCH
def test_clean_run_has_no_failures():
    assert logic.parse_logic(case("logic_tb_clean.log"), RECORDED_CHECKS) == 0


def test_failures_of_a_faulted_run():
    assert logic.parse_logic(case("logic_tb_faulted.log"), RECORDED_CHECKS) == 45656


def test_run_stopped_by_the_watchdog_fails():
    text = case("logic_tb_stopped.log")
    assert "failures 0 checks 1729" in text
    with pytest.raises(logic.BenchError):
        logic.parse_logic(text)


def test_too_few_checks_fail():
    with pytest.raises(logic.BenchError):
        logic.parse_logic(f"failures 0 checks {logic.LEAST_CHECKS - 1}\n")
    with pytest.raises(logic.BenchError):
        logic.parse_logic(f"failures 0 checks {RECORDED_CHECKS}\n")
    with pytest.raises(logic.BenchError):
        logic.parse_logic("failures 0 checks 0\n", least_checks=0)
    with pytest.raises(logic.BenchError):
        logic.parse_reset("unknown_outputs 0 samples 0\n", least_samples=0)
    assert logic.parse_logic(f"failures 2 checks {logic.LEAST_CHECKS + 1}\n") == 2


@pytest.mark.parametrize(
    "text",
    [
        "",
        "failures checks 967000\n",
        "failures -1 checks 967000\n",
        "failures 0x3 checks 967000\n",
        "failures 3 checks 967000 conversions 12\n",
        "failures = 0\n",
        "failures 0 checks 967000\nfailures 4 checks 967000\n",
    ],
)
def test_garbled_logic_summary_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_logic(text, RECORDED_CHECKS)


# RESET TEST
def test_clean_reset_has_no_unknowns():
    assert logic.parse_reset(case("logic_reset_clean.log")) == 0


def test_unknowns_before_the_first_edge_are_counted():
    assert logic.parse_reset(case("logic_reset_unknown.log")) == 10


@pytest.mark.parametrize(
    "text",
    [
        "",
        "unknown_outputs 0 samples 169479\n",
        "unknown_outputs 0\n",
        "unknown_outputs x samples 169480\n",
        "unknown_outputs 0 samples 169480\nunknown_outputs 0 samples 169480\n",
    ],
)
def test_garbled_reset_summary_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


# BOTH FIGURES
def test_summaries_are_not_confused():
    with pytest.raises(logic.BenchError):
        logic.parse_logic(case("logic_reset_unknown.log"))
    with pytest.raises(logic.BenchError):
        logic.parse_reset(case("logic_tb_faulted.log"))
    for text in (
        case("logic_tb_faulted.log") + case("logic_reset_unknown.log"),
        case("logic_reset_unknown.log") + case("logic_tb_faulted.log"),
    ):
        assert logic.parse_logic(text, RECORDED_CHECKS) == 45656
        assert logic.parse_reset(text) == 10


@pytest.mark.parametrize("figures", [(7, 3), (3, 7)])
def test_printed_figures(monkeypatch, tmp_path, capsys, figures):
    failures, unknown = figures
    outputs = {
        "logic_tb": f"failures {failures} checks {logic.LEAST_CHECKS}\n",
        "reset_tb": f"unknown_outputs {unknown} samples {logic.LEAST_SAMPLES}\n",
    }
    folders = []

    def simulate(testbench, name, directory):
        folders.append(directory)
        return outputs[name]

    monkeypatch.setattr(logic, "simulate", simulate)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert logic.main(["--dir", str(tmp_path / "hand")]) == 0
    assert capsys.readouterr().out == f"failures = {failures}\nunknown_outputs = {unknown}\n"
    assert folders == [tmp_path / "signoff"] * 2


# RUNS THAT FAIL
def test_failing_command_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run([sys.executable, "-c", "print('failures 0 checks 967000'); raise SystemExit(3)"],
                  tmp_path / "run.log")


def test_missing_tool_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--dir", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_compile_error_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "RTL", CASES / "logic_broken.sv")
    assert logic.main(["--dir", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        logic.main([])
    assert stop.value.code != 0
