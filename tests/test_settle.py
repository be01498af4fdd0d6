import numpy as np
import pytest

import settle


def ramp_record(final, overshoot, settle_time):
    """100 nA-scale current that sits overshoot away from final until settle_time."""
    time = np.linspace(0, 400e-6, 4001)
    current = np.where(time < settle_time, final * (1 + overshoot), final)
    return time, current


def test_known_deviation():
    time, current = ramp_record(100e-9, 0.02, 250e-6)
    assert settle.settle_error_pct(time, current, 200e-6, 20e-6, 1e-9) == pytest.approx(2.0)


def test_settled_before_window():
    time, current = ramp_record(100e-9, 0.5, 150e-6)
    assert settle.settle_error_pct(time, current, 200e-6, 20e-6, 1e-9) == pytest.approx(0.0)


def test_deviation_below_final_counts_too():
    time, current = ramp_record(100e-9, -0.03, 250e-6)
    assert settle.settle_error_pct(time, current, 200e-6, 20e-6, 1e-9) == pytest.approx(3.0)


@pytest.mark.parametrize("order", [(0.02, 0.05), (0.05, 0.02)])
def test_worst_of_both_currents(tmp_path, order, capsys):
    time = np.linspace(0, 400e-6, 4001)
    columns = []
    for overshoot in order:
        _, current = ramp_record(100e-9, overshoot, 250e-6)
        columns += [time, current]
    path = tmp_path / "record"
    np.savetxt(path, np.column_stack(columns))
    settle.main([str(path)])
    assert capsys.readouterr().out.strip() == "settle_error_pct = 5"


def test_core_that_never_started_fails():
    time, current = ramp_record(1e-12, 0.0, 0.0)
    with pytest.raises(ValueError):
        settle.settle_error_pct(time, current, 200e-6, 20e-6, 1e-9)


def test_short_record_fails():
    time = np.linspace(0, 150e-6, 100)
    with pytest.raises(ValueError):
        settle.settle_error_pct(time, np.full_like(time, 1e-7), 200e-6, 20e-6, 1e-9)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record"
    path.write_text("0 1e-7 0\n1e-6 1e-7 1e-6\n")
    with pytest.raises(ValueError):
        settle.read_currents(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        settle.read_currents(tmp_path / "absent")
