import shutil
from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases"


def slack_report(tmp_path, setup, hold, liberty="sg13g2_stdcell_slow_1p08V_125C.lib"):
    path = tmp_path / "slack.rpt"
    path.write_text(f"liberty = {liberty}\nsetup_paths = 111\nsetup_slack = {setup}\n"
                    f"hold_paths = 62\nhold_slack = {hold}\n")
    return path


# ROUTING VIOLATIONS
def test_drc_markers_counted():
    assert flow.read_drc_markers(CASES / "flow_drc_three.rpt") == 3


def test_clean_route_has_empty_report(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow.route_violations(report, CASES / "flow_route_clean.log") == 0


def test_route_log_takes_last_iteration():
    assert flow.read_route_log_violations(CASES / "flow_route_three.log") == 3
    assert flow.read_route_log_violations(CASES / "flow_route_clean.log") == 0


def test_report_and_log_agree():
    assert flow.route_violations(CASES / "flow_drc_three.rpt", CASES / "flow_route_three.log") == 3


def test_report_that_disagrees_with_log_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(ValueError):
        flow.route_violations(report, CASES / "flow_route_three.log")


def test_garbled_drc_report_fails():
    with pytest.raises(ValueError):
        flow.read_drc_markers(CASES / "flow_drc_garbled.rpt")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(OSError):
        flow.route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_clean.log")


def test_route_log_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(ValueError):
        flow.read_route_log_violations(log)


# SLACK
def test_known_slack_per_corner():
    assert flow.read_slack_report(CASES / "flow_slack_slow.rpt", "slow") == pytest.approx((8.251840, 0.331761))
    assert flow.corner_slack_ns(CASES / "flow_slack_slow.rpt", "slow") == pytest.approx(0.331761)
    assert flow.corner_slack_ns(CASES / "flow_slack_fast.rpt", "fast") == pytest.approx(0.109010)


def test_units_read_as_ns():
    assert flow.read_slack_report(CASES / "flow_slack_units.rpt", "slow") == pytest.approx((0.3, 0.4))


@pytest.mark.parametrize("setup, hold", [("0.2 ns", "0.5 ns"), ("0.5 ns", "0.2 ns")])
def test_worse_of_setup_and_hold(tmp_path, setup, hold):
    assert flow.corner_slack_ns(slack_report(tmp_path, setup, hold), "slow") == pytest.approx(0.2)


def test_negative_slack_is_the_worse(tmp_path):
    assert flow.corner_slack_ns(slack_report(tmp_path, "-0.05 ns", "0.3 ns"), "slow") == pytest.approx(-0.05)


def test_report_without_paths_fails():
    with pytest.raises(ValueError):
        flow.read_slack_report(CASES / "flow_slack_no_paths.rpt", "fast")


def test_zero_path_count_fails(tmp_path):
    path = tmp_path / "slack.rpt"
    path.write_text((CASES / "flow_slack_slow.rpt").read_text().replace("hold_paths = 62", "hold_paths = 0"))
    with pytest.raises(ValueError):
        flow.read_slack_report(path, "slow")


def test_slack_without_unit_fails():
    with pytest.raises(ValueError):
        flow.read_slack_report(CASES / "flow_slack_no_unit.rpt", "slow")


def test_other_corner_liberty_fails():
    with pytest.raises(ValueError):
        flow.read_slack_report(CASES / "flow_slack_slow.rpt", "fast")


def test_truncated_slack_report_fails(tmp_path):
    path = tmp_path / "slack.rpt"
    path.write_text("".join((CASES / "flow_slack_slow.rpt").read_text().splitlines(keepends=True)[:3]))
    with pytest.raises(ValueError):
        flow.read_slack_report(path, "slow")


def test_unknown_slack_line_fails(tmp_path):
    path = slack_report(tmp_path, "0.2 ns", "0.5 ns")
    path.write_text(path.read_text() + "Error: STA-0423 unknown clock\n")
    with pytest.raises(ValueError):
        flow.read_slack_report(path, "slow")


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(OSError):
        flow.read_slack_report(tmp_path / "slack_slow.rpt", "slow")


# WHOLE BENCH
def fake_project(tmp_path, exit_code):
    """A project whose flow/run.sh puts the known reports into the work folder."""
    root = tmp_path / "project"
    (root / "flow").mkdir(parents=True)
    for name in ("flow_drc_three.rpt", "flow_route_three.log", "flow_slack_slow.rpt", "flow_slack_fast.rpt"):
        shutil.copy(CASES / name, root / name)
    script = root / "flow" / "run.sh"
    script.write_text(
        "#!/bin/sh\n"
        'mkdir -p "$1/reports/ihp-sg13g2/zamtherm_control/base" "$1/logs/ihp-sg13g2/zamtherm_control/base"\n'
        'cp flow_drc_three.rpt "$1/reports/ihp-sg13g2/zamtherm_control/base/5_route_drc.rpt"\n'
        'cp flow_route_three.log "$1/logs/ihp-sg13g2/zamtherm_control/base/5_2_route.log"\n'
        'cp flow_slack_slow.rpt "$1/slack_slow.rpt"\n'
        'cp flow_slack_fast.rpt "$1/slack_fast.rpt"\n'
        "echo 'setup_slack = 8.251840 ns'\n"
        f"exit {exit_code}\n")
    script.chmod(0o755)
    return root


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "ROOT", fake_project(tmp_path, 0))
    assert flow.main(["--dir", str(tmp_path / "work")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 3", "slack_slow_ns = 0.3318", "slack_fast_ns = 0.109"]


def test_failed_flow_fails_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "ROOT", fake_project(tmp_path, 1))
    assert flow.main(["--dir", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().out == ""


def test_bench_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        flow.main([])
