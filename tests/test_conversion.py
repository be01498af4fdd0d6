import pytest

import conversion

VDD = 1.2


def raw_text(count=130, ptat=88e-9, sink=180e-9, supply=1.5e-6, start=8e-6, valid=264e-6, extra=""):
    lines = [
        "cycles 256",
        f"vdd {VDD}",
        f"t_start {start}",
        f"t_valid {valid}",
        f"idd {-supply}",
        f"ip_ref {ptat}",
        f"isum_ref {-0.25 * sink}",
        f"idump_ref {-0.75 * sink}",
    ]
    lines += [f"count{k} {VDD if count >> k & 1 else 0.0}" for k in range(13)]
    return "\n".join(lines) + "\n" + extra


def figures_of(tmp_path, text):
    path = tmp_path / "conversion_raw"
    path.write_text(text)
    return conversion.figures(conversion.read_raw(path))


def test_known_conversion(tmp_path):
    result = figures_of(tmp_path, raw_text(count=130, ptat=90e-9, sink=180e-9, supply=1.5e-6))
    assert result["count"] == 130
    assert result["mu"] == pytest.approx(0.5)
    assert result["count_error"] == pytest.approx(2.0)
    assert result["supply_ua"] == pytest.approx(1.5)


def test_count_below_reference(tmp_path):
    result = figures_of(tmp_path, raw_text(count=125, ptat=90e-9, sink=180e-9))
    assert result["count_error"] == pytest.approx(3.0)


def test_high_bit_weight(tmp_path):
    assert figures_of(tmp_path, raw_text(count=4097))["count"] == 4097


def test_swapped_reference_sign_fails(tmp_path):
    with pytest.raises(ValueError):
        figures_of(tmp_path, raw_text(ptat=-90e-9))


def test_swapped_supply_sign_fails(tmp_path):
    with pytest.raises(ValueError):
        figures_of(tmp_path, raw_text(supply=-1.5e-6))


def test_window_of_wrong_length_fails(tmp_path):
    with pytest.raises(ValueError):
        figures_of(tmp_path, raw_text(start=8e-6, valid=136e-6))


def test_bit_between_levels_fails(tmp_path):
    text = raw_text().replace("count0 0.0", f"count0 {VDD / 2}")
    with pytest.raises(ValueError):
        figures_of(tmp_path, text)


def test_missing_line_fails(tmp_path):
    text = "\n".join(line for line in raw_text().splitlines() if not line.startswith("ip_ref"))
    with pytest.raises(ValueError):
        figures_of(tmp_path, text)


def test_garbled_line_fails(tmp_path):
    with pytest.raises(ValueError):
        figures_of(tmp_path, raw_text(extra="t_valid\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        conversion.read_raw(tmp_path / "absent")
