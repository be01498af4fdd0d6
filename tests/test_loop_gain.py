import subprocess
from pathlib import Path

import numpy as np
import pytest

import loop_gain

CASES = Path(__file__).parent / "cases"


def probe_runs(gm, load, source):
    """Both Tian runs of a unilateral loop: gm from the load node into the source node."""
    v1 = source / (load + gm + source)
    i1 = -load * v1
    v2 = 1.0 / (load + source + gm)
    i2 = (source + gm) * v2
    return (v1, i1), (v2, i2)


def two_pole(frequency, gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def write_probe(path, frequency, voltage, current):
    columns = [frequency, voltage.real, voltage.imag, frequency, current.real, current.imag]
    np.savetxt(path, np.column_stack(columns))


def test_return_ratio_of_unilateral_loop():
    gm, load, source = 2.0 + 0.3j, 0.1 + 0.5j, 0.2 - 0.1j
    assert loop_gain.loop_gain(*probe_runs(gm, load, source)) == pytest.approx(gm / (load + source))


def test_two_pole_margin():
    frequency = np.logspace(0, 7, 701)
    gain = two_pole(frequency, 1e4, 1.0, 1e4)
    margin, crossover = loop_gain.phase_margin(frequency, gain)
    # analytic: |T| = 1 near 7.86 kHz, phase -128.2 deg
    assert margin == pytest.approx(51.8, abs=0.3)
    assert crossover == pytest.approx(7.86e3, rel=0.02)


def test_inverted_loop_is_not_a_margin():
    frequency = np.logspace(0, 7, 701)
    margin, _ = loop_gain.phase_margin(frequency, -two_pole(frequency, 1e4, 1.0, 1e4))
    assert margin < 0 or margin > 180


def crossing_loop(first_phase, later_phase):
    """Magnitude 10, 0.5, 2, 0.1 over four decades: crossings near 31.6, 316 and 3160 Hz."""
    frequency = np.logspace(1, 4, 301)
    magnitude = np.interp(np.log10(frequency), [1, 2, 3, 4], [10, 0.5, 2, 0.1])
    phase = np.where(frequency < 100, first_phase, later_phase)
    return frequency, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, later", [(-150.0, -100.0), (-100.0, -150.0)])
def test_worst_crossing_in_either_order(first, later):
    frequency, gain = crossing_loop(first, later)
    margin, _ = loop_gain.phase_margin(frequency, gain)
    assert margin == pytest.approx(30.0)


def test_no_crossing_fails():
    frequency = np.logspace(0, 7, 101)
    with pytest.raises(ValueError):
        loop_gain.phase_margin(frequency, two_pole(frequency, 0.5, 1.0, 1e4))


def test_garbled_probe_file_fails(tmp_path):
    path = tmp_path / "probe"
    path.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(ValueError):
        loop_gain.read_probe(path)


def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(OSError):
        loop_gain.read_probe(tmp_path / "absent")


def test_known_loop_through_ngspice(tmp_path):
    deck = CASES / "known_loop.sp"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    result = subprocess.run(
        ["python3", str(Path(loop_gain.__file__)), "loop_voltage_injection", "loop_current_injection"],
        cwd=tmp_path, check=True, capture_output=True, text=True,
    )
    margin = float(result.stdout.split("phase_margin_deg =")[1])
    # analytic: 1e4 / ((1 + s/1 Hz)(1 + s/9.41 kHz)), 50.61 deg at 7.73 kHz
    assert margin == pytest.approx(50.61, abs=0.2)


@pytest.mark.parametrize("order", [(30.0, 60.0), (60.0, 30.0)])
def test_worst_of_probed_states(tmp_path, capsys, order):
    frequency = np.logspace(0, 7, 701)
    files = []
    for index, margin in enumerate(order):
        # a loop with the wanted margin: gain 1e3 / (s/w0) with a delay-free extra phase
        gain = 1e3 / (1j * frequency) * np.exp(-1j * np.radians(90.0 - margin))
        source, load = 1.0, 0.5
        gm = gain * (load + source)
        (v1, i1), (v2, i2) = probe_runs(gm, load, source)
        voltage_file, current_file = tmp_path / f"v{index}", tmp_path / f"i{index}"
        write_probe(voltage_file, frequency, v1, i1)
        write_probe(current_file, frequency, v2, i2)
        files += [str(voltage_file), str(current_file)]
    loop_gain.main(files)
    out = capsys.readouterr().out
    assert "phase_margin_deg = 30.00" in out
    assert "unity_gain_khz = 1" in out


def test_odd_probe_files_fail(tmp_path):
    with pytest.raises(SystemExit):
        loop_gain.main([str(tmp_path / "only_one")])


@pytest.mark.parametrize("order", [(1e4, 3.0), (3.0, 1e4)])
def test_state_without_working_gain_fails(tmp_path, order):
    """A state whose loop gain at the lowest frequency is 3 (9.5 dB) fails a 60 dB floor, in
    either order, and the floor passes the 1e4 (80 dB) state alone."""
    frequency = np.logspace(1, 8, 701)
    files = []
    for index, dc in enumerate(order):
        gain = two_pole(frequency, dc, 10.0 if dc > 100 else 1e6, 1e7)
        source, load = 1.0, 0.5
        (v1, i1), (v2, i2) = probe_runs(gain * (load + source), load, source)
        voltage_file, current_file = tmp_path / f"v{index}", tmp_path / f"i{index}"
        write_probe(voltage_file, frequency, v1, i1)
        write_probe(current_file, frequency, v2, i2)
        files.append((str(voltage_file), str(current_file), dc))
    with pytest.raises(ValueError, match="below 60 dB"):
        loop_gain.main([name for v, i, _ in files for name in (v, i)] + ["--least-gain-db", "60"])
    working = [name for v, i, dc in files if dc > 100 for name in (v, i)]
    loop_gain.main(working + ["--least-gain-db", "60"])
