import subprocess
import sys
from pathlib import Path

import pytest

import mismatch_budget as budget

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "mismatch_budget.py"
CASES = Path(__file__).resolve().parent / "cases"
CELLS = CASES / "mismatch_budget_cells.spice"

# Lines of the case netlist (from 1) that get mm_ok=0 for each class. An instance on several lines
# takes it on its last; the nmos with an inline comment takes it before the comment.
SWITCHED_OFF = {
    "all": set(),
    "npn": {4, 5, 10, 19, 20, 26, 29, 30},
    "mos": {10, 17, 20, 30},
    "rhigh": {4, 5, 17, 19, 20, 26, 29},
    "mos_core": {10, 17, 20, 26, 29, 30},
    "mos_switches": {4, 5, 10, 17, 19, 20, 30},
}


def changed_lines(name):
    before = CELLS.read_text().splitlines()
    after, kept, off = budget.rewrite(CELLS.read_text(), name)
    after = after.splitlines()
    assert len(after) == len(before)
    return {number for number, (old, new) in enumerate(zip(before, after), 1) if old != new}, after, kept, off


# NETLIST REWRITE
@pytest.mark.parametrize("name", sorted(SWITCHED_OFF))
def test_rewrite_switches_off_every_kit_device_outside_the_class(name):
    changed, after, kept, off = changed_lines(name)
    assert changed == SWITCHED_OFF[name]
    assert off == len(SWITCHED_OFF[name])
    assert kept + off == 9
    for number in changed:
        assert after[number - 1].split(";")[0].rstrip().endswith(" mm_ok=0")


def test_rewrite_puts_the_parameter_where_ngspice_reads_it():
    _, after, _, _ = changed_lines("mos")
    assert after[9] == "+ w=0.5u l=40u mm_ok=0"
    assert after[8] == "XR1 a b vssa rhigh"
    assert after[16] == "+ selft=0 mm_ok=0"
    assert after[15] == "* self-heating off"

    _, after, _, _ = changed_lines("npn")
    assert after[18] == "XMNen vb en_b vssa vssa SG13_LV_NMOS w=0.15u l=0.13u mm_ok=0 ; enable"
    assert after[25] == "XMDC pc pc vssa vssa sg13_lv_nmos w=10u l=10u mm_ok=0"
    assert after[26:29] == ["XMSUM tail pc sum", "+ tail sg13_lv_pmos", "+ w=0.5u l=0.13u mm_ok=0"]


def test_rewrite_leaves_project_cells_and_plain_kit_devices_alone():
    _, after, _, _ = changed_lines("rhigh")
    assert after[13] == "XIen vdda vssa en en_b current_core_inv"
    assert after[17] == "XRe e vssa vssa current_core_runit"
    assert after[20] == "XCw vb vssa cparasitic c=5f"


def test_class_without_a_device_fails():
    netlist = ".subckt current_core vdda vssa vb\nXQ1 vdda vb vssa vssa npn13G2\n.ends current_core\n"
    with pytest.raises(budget.BudgetError, match="no device"):
        budget.rewrite(netlist, "mos_switches")


def test_unknown_kit_device_fails():
    netlist = ".subckt packet_switches a b\nXD a b sg13_lv_nmos_x w=1u l=1u\n.ends packet_switches\n"
    with pytest.raises(budget.BudgetError, match="sg13_lv_nmos_x"):
        budget.rewrite(netlist, "all")


def test_unknown_class_fails():
    with pytest.raises(budget.BudgetError, match="no class"):
        budget.rewrite(CELLS.read_text(), "hbt")


# BENCH COMMAND
def bench(tmp_path, name, netlist):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run([sys.executable, str(SCRIPT), name], capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("name, netlist, message", [
    ("npn", "missing.spice", "cannot read the netlist"),
    ("hbt", CELLS, "no class 'hbt'"),
])
def test_bench_fails_before_the_search(tmp_path, name, netlist, message):
    result = bench(tmp_path, name, tmp_path / netlist)
    assert result.returncode != 0
    assert message in result.stderr
    assert not list(tmp_path.glob("*.spice"))


def test_bench_runs_the_trim_on_the_copy(tmp_path, monkeypatch, capfd):
    model = tmp_path / "model.py"
    model.write_text("import os, sys\n"
                     "text = open(os.environ['SIGNOFF_NETLIST']).read()\n"
                     "print('trim_untrimmed_error_degc =', text.count('mm_ok=0'), *sys.argv[1:])\n"
                     "sys.exit(3)\n")
    monkeypatch.setattr(budget, "MODEL", model)
    environment = {"SIGNOFF_NETLIST": str(CELLS), "SIGNOFF_DIR": str(tmp_path)}
    assert budget.run_class("mos_core", environment, ["--curve", "c.csv"]) == 3
    assert capfd.readouterr().out == "trim_untrimmed_error_degc = 6 --trim-only --curve c.csv\n"
    assert (tmp_path / "cells_mos_core.spice").is_file()


# SUMMARY
def runs_of(tmp_path, logs):
    """A folder laid out as make budget leaves it: CLASS/spec/budget_CLASS/tt_sample_N/command.log."""
    clean = (CASES / "mismatch_budget_log_clean.txt").read_text()
    for name, texts in logs.items():
        for number, text in enumerate(texts, 1):
            if isinstance(text, float):
                text = clean.replace("trim_untrimmed_error_degc = 1.84216", f"trim_untrimmed_error_degc = {text:g}")
            sample = tmp_path / name / "spec" / f"budget_{name}" / f"tt_sample_{number}"
            sample.mkdir(parents=True)
            (sample / "command.log").write_text(text)
    return tmp_path


def test_sigma_of_known_values():
    assert budget.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.29099, abs=1e-5)


def test_summary_gives_one_line_per_class(tmp_path):
    runs = runs_of(tmp_path, {"npn": [1.0, 2.0, 3.0, 4.0], "rhigh": [0.5, 0.5, 0.5, 0.5]})
    assert budget.summary(runs, ["npn", "rhigh"], 4) == [
        "npn           sigma 1.2910 C  4 samples",
        "rhigh         sigma 0.0000 C  4 samples",
    ]


def test_samples_are_read_in_order(tmp_path):
    runs = runs_of(tmp_path, {"npn": [float(number) for number in range(1, 12)]})
    logs = budget.sample_logs(runs, "npn")
    assert [log.parent.name for log in logs[:3]] == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]
    assert budget.read_figure(logs[10]) == 11.0


@pytest.mark.parametrize("case, message", [
    ("mismatch_budget_log_garbled.txt", "is no number"),
    ("mismatch_budget_log_failed.txt", "no trim_untrimmed_error_degc"),
])
def test_sample_without_a_figure_fails(tmp_path, case, message):
    runs = runs_of(tmp_path, {"npn": [1.0, 2.0, (CASES / case).read_text()]})
    with pytest.raises(budget.BudgetError, match=message):
        budget.summary(runs, ["npn"], 3)


def test_figure_printed_twice_fails(tmp_path):
    clean = (CASES / "mismatch_budget_log_clean.txt").read_text()
    runs = runs_of(tmp_path, {"npn": [1.0, clean + "trim_untrimmed_error_degc = 2\n"]})
    with pytest.raises(budget.BudgetError, match="2 times"):
        budget.summary(runs, ["npn"], 2)


def test_missing_class_fails(tmp_path):
    runs = runs_of(tmp_path, {"npn": [1.0, 2.0]})
    with pytest.raises(budget.BudgetError, match="no run of class mos"):
        budget.summary(runs, ["npn", "mos"], 2)


def test_missing_sample_fails(tmp_path):
    runs = runs_of(tmp_path, {"npn": [1.0, 2.0, 3.0]})
    with pytest.raises(budget.BudgetError, match="3 samples, not 20"):
        budget.summary(runs, ["npn"], 20)


def test_summary_command_fails_on_an_unknown_class(tmp_path):
    runs = runs_of(tmp_path, {"npn": [1.0, 2.0]})
    result = subprocess.run([sys.executable, str(SCRIPT), "summary", str(runs), "npn", "hbt"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no class 'hbt'" in result.stderr and not result.stdout


def test_summary_command_prints_the_classes_asked_for(tmp_path):
    runs = runs_of(tmp_path, {"npn": [1.0, 2.0, 3.0, 4.0], "mos": [2.0, 2.0, 2.0, 2.0]})
    result = subprocess.run([sys.executable, str(SCRIPT), "summary", str(runs), "--samples", "4", "npn", "mos"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["npn           sigma 1.2910 C  4 samples",
                                          "mos           sigma 0.0000 C  4 samples"]
