"""benches/clock_phases.sh: a deck that runs is reported as reached, one that fails as failed,
and a folder or deck it cannot read fails the script."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "clock_phases.sh"
CASES = ROOT / "tests" / "cases"


def assembled(tmp_path):
    """A folder laid out as signoff sim leaves a conversion run: run.sp, cells.spice, spice/."""
    run = tmp_path / "out" / "spec" / "conversion" / "tt"
    run.mkdir(parents=True)
    (tmp_path / "out" / "spice").mkdir()
    (tmp_path / "out" / "spice" / ".spiceinit").write_text("* nothing to load\n")
    (run / "cells.spice").write_text("* no cells\n")
    (run / "run.sp").write_text("* run at tt\n.temp 27\n.model rzam r\n.model zamtherm_control_rtl r\n")
    return run


def phases(run, deck, out, count=3):
    return subprocess.run(["sh", str(SCRIPT), str(run), str(deck), str(out), str(count), "3u"],
                          capture_output=True, text=True)


def test_running_deck_reaches_the_stop(tmp_path):
    result = phases(assembled(tmp_path), CASES / "phases_rc.sp", tmp_path / "p")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:3] == ["phase 0 (+0 ns): reached 3u", "phase 1 (+7 ns): reached 3u",
                         "phase 2 (+14 ns): reached 3u"]
    assert lines[-1] == "failed 0 of 3"
    # the clock moved by 7 ns a phase and the stop came down to 3 us
    deck = (tmp_path / "p" / "phase_2" / "run.sp").read_text()
    assert ".param clock_start={1u+14n}" in deck and "tran 20n 3u 0 50n" in deck


def test_failing_deck_is_counted(tmp_path):
    result = phases(assembled(tmp_path), CASES / "phases_broken.sp", tmp_path / "p", count=2)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "failed 2 of 2"
    assert "FAILED" in result.stdout.splitlines()[0]


def test_folder_that_is_not_a_run_fails(tmp_path):
    result = phases(tmp_path, CASES / "phases_rc.sp", tmp_path / "p")
    assert result.returncode == 2 and "not an assembled conversion run" in result.stderr


def test_deck_without_control_model_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("plain\nR1 a 0 1k\n.end\n")
    result = phases(assembled(tmp_path), deck, tmp_path / "p")
    assert result.returncode == 2 and "no model of the control" in result.stderr


def test_deck_whose_clock_cannot_be_shifted_fails(tmp_path):
    deck = tmp_path / "fixed_clock.sp"
    deck.write_text((CASES / "phases_rc.sp").read_text().replace(".param clock_start=1u", ".param clock_start=2u"))
    result = phases(assembled(tmp_path), deck, tmp_path / "p")
    assert result.returncode == 2 and "no clock starting at 1u" in result.stderr
