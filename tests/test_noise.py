import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise_spectra as noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SLOPE = 0.0015


def log_grid(low, high, points):
    return np.geomspace(low, high, round(np.log10(high / low) * points) + 1)


def white(level, low=1.0, high=1e6, points=100):
    frequency = log_grid(low, high, points)
    return frequency, np.full_like(frequency, level)


def results(core_white, integrator_white, sink=2e-7, admittance=1e-9):
    """Synthetic runs: a white core and a white OTA whose mu-referred density is integrator_white."""
    frequency = log_grid(1.0, 1e6, 100)
    input_noise = integrator_white * sink**2 / admittance**2
    return noise.Results(
        temperature=27.0,
        ptat=1e-7,
        sink=sink,
        bias=9e-8,
        mu_by_temperature={26.0: 0.5 - SLOPE, 27.0: 0.5, 28.0: 0.5 + SLOPE},
        mu_noise=white(core_white),
        mu_noise_check=white(core_white, points=50),
        sum_admittance=(frequency, np.full(len(frequency), admittance + 0j)),
        ota_input_noise=white(input_noise, high=1e8),
        ota_output_noise=white(1e-12, high=1e8),
    )


def band_variance(level):
    """White density through sinc^2 from 1 Hz up: S/(2T) less about S times the first hertz."""
    return level * (1 / (2 * noise.CONVERSION) - noise.LOW_FREQUENCY)


# CONVERSION FILTER
def test_white_density_gives_s_over_2t():
    level = 4e-12
    variance = noise.filtered_variance(*white(level, low=1e-3), low=1e-3)
    assert variance == pytest.approx(level / (2 * noise.CONVERSION), rel=1e-3)


def test_white_density_from_1_hz():
    level = 4e-12
    assert noise.filtered_variance(*white(level)) == pytest.approx(band_variance(level), rel=1e-3)


@pytest.mark.parametrize("cycles, weight", [(1.0, 0.0), (1.5, 1 / (1.5 * np.pi) ** 2), (0.5, 4 / np.pi**2)])
def test_narrow_line_weighted_by_the_sinc(cycles, weight):
    centre = cycles / noise.CONVERSION
    frequency = np.linspace(1.0, 1e6, 2_000_001)
    line = np.exp(-0.5 * ((frequency - centre) / 3.0) ** 2) + 1e-30
    power = np.sqrt(2 * np.pi) * 3.0
    assert noise.filtered_variance(frequency, line) == pytest.approx(weight * power, rel=0.03, abs=3e-3 * power)


def test_spectrum_must_cover_the_band():
    with pytest.raises(ValueError):
        noise.filtered_variance(*white(1e-12, low=10.0))
    with pytest.raises(ValueError):
        noise.filtered_variance(*white(1e-12, high=1e5))


# WHITE FLOOR
@pytest.mark.parametrize("exponent", [1.0, 0.8])
def test_white_floor_under_flicker(exponent):
    frequency = log_grid(1.0, 1e6, 100)
    density = 4e-12 + 2e-9 * frequency**-exponent
    assert noise.white_floor(frequency, density) == pytest.approx(4e-12, rel=0.01)


def test_white_floor_of_a_bent_density_fails():
    frequency = log_grid(1.0, 1e6, 100)
    density = 4e-12 * (1 + (frequency > 200) * 2.0)
    with pytest.raises(ValueError):
        noise.white_floor(frequency, density)


def test_cycle_draw_of_white_density():
    # sqrt(2e-12 / (2 * 1 us)) = 1e-3 of a packet; N draws then hold S/(2 T_conv) of variance
    figures = noise.cycle_noise(results(2e-12, 1e-14))
    assert figures["sigma_q_per_cycle"] == pytest.approx(1e-3, rel=1e-3)
    assert figures["sigma_q_per_cycle"] ** 2 / noise.CYCLES == pytest.approx(2e-12 / (2 * noise.CONVERSION))
    assert figures["vint_rms"] == pytest.approx(np.sqrt(1e-12 * (1e8 - 1)), rel=1e-3)


# TOTAL
@pytest.mark.parametrize("core_white, integrator_white", [(4e-12, 1e-13), (1e-13, 4e-12)])
def test_total_is_the_root_sum_of_squares(core_white, integrator_white):
    figures = noise.estimate(results(core_white, integrator_white))
    core = np.sqrt(band_variance(core_white)) / SLOPE
    integrator = np.sqrt(band_variance(integrator_white)) / SLOPE
    assert figures["core_rms_degc"] == pytest.approx(core, rel=1e-3)
    assert figures["integrator_rms_degc"] == pytest.approx(integrator, rel=1e-3)
    assert figures["temperature_rms_degc"] == pytest.approx(np.hypot(core, integrator), rel=1e-3)
    assert figures["white_rms_degc"] == pytest.approx(core, rel=1e-3)
    assert figures["mu_rms"] == pytest.approx(np.hypot(core, integrator) * SLOPE, rel=1e-3)
    assert figures["dmu_dt_per_c"] == pytest.approx(SLOPE)


def test_integrator_scales_with_admittance_over_sink():
    base = noise.estimate(results(4e-12, 1e-13))["integrator_rms_degc"]
    runs = results(4e-12, 1e-13)
    frequency, admittance = runs.sum_admittance
    runs.sum_admittance = (frequency, 2 * admittance)
    assert noise.estimate(runs)["integrator_rms_degc"] == pytest.approx(2 * base, rel=1e-6)
    runs.sink *= 4
    assert noise.estimate(runs)["integrator_rms_degc"] == pytest.approx(base / 2, rel=1e-6)


def test_coarse_grid_that_disagrees_fails():
    runs = results(4e-12, 1e-13)
    frequency, density = runs.mu_noise_check
    runs.mu_noise_check = (frequency, 1.05 * density)
    with pytest.raises(ValueError):
        noise.estimate(runs)


def test_falling_mu_fails():
    runs = results(4e-12, 1e-13)
    runs.mu_by_temperature = {26.0: 0.5 + SLOPE, 27.0: 0.5, 28.0: 0.5 - SLOPE}
    with pytest.raises(ValueError):
        noise.estimate(runs)


def test_slope_from_the_outer_points():
    assert noise.mu_slope({28.0: 0.503, 26.0: 0.5, 27.0: 0.9}) == pytest.approx(0.0015)


# MU OUTPUT SIGN
def test_mu_output_rises_with_p_and_falls_with_s(tmp_path):
    deck = "\n".join(
        [
            "mu output sign",
            "Iptat 0 ip_int dc 100n",
            "Vptat ip_int 0 0.6",
            "Vsum sum 0 0.6",
            "Vswitch sum switch_sum 0",
            "Isum switch_sum 0 dc 150n",
            "Vdump dump 0 0.6",
            "Idump dump 0 dc 50n",
            noise.MU_SOURCE,
            ".control",
            "op",
            "let op_mu = v(mu_out)",
            "print op_mu >> gains.txt",
            *[
                line
                for source in ("iptat", "isum", "idump")
                for line in (
                    f"alter @{source}[acmag]=1",
                    "ac lin 1 1k 1k",
                    f"let {source}_gain = real(v(mu_out))",
                    f"print {source}_gain >> gains.txt",
                    f"alter @{source}[acmag]=0",
                )
            ],
            ".endc",
            ".end",
            "",
        ]
    )
    (tmp_path / "sign.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "sign.sp"], cwd=tmp_path, check=True, capture_output=True)
    gains = noise.read_values(tmp_path / "gains.txt", ("op_mu", "iptat_gain", "isum_gain", "idump_gain"))
    assert gains["op_mu"] == pytest.approx(0.5)
    assert gains["iptat_gain"] == pytest.approx(1 / 200e-9, rel=1e-6)
    assert gains["isum_gain"] == pytest.approx(-100e-9 / 200e-9**2, rel=1e-6)
    assert gains["idump_gain"] == pytest.approx(-100e-9 / 200e-9**2, rel=1e-6)


# READING
def test_spectrum_is_squared():
    frequency, density = noise.read_spectrum(CASES / "noise_spectrum.txt")
    assert len(frequency) == 61
    assert frequency[0] == pytest.approx(1.0) and frequency[-1] == pytest.approx(1e6)
    assert density == pytest.approx(np.full(61, 1e-12))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(OSError):
        noise.read_spectrum(tmp_path / "mu_noise")


def test_truncated_spectrum_fails():
    with pytest.raises(ValueError):
        noise.read_spectrum(CASES / "noise_spectrum_truncated.txt")


@pytest.mark.parametrize(
    "change",
    [
        lambda rows: rows[:5],
        lambda rows: [],
        lambda rows: rows[:10] + [" 1.2e+01  nan "] + rows[11:],
        lambda rows: rows[:10] + [" 1.2e+01  -1.0e-06 "] + rows[11:],
        lambda rows: rows[:10] + [" 1.2e+01  0.0e+00 "] + rows[11:],
        lambda rows: rows[:10] + [" 1.2e+01  1.0e-06  0.0e+00 "] + rows[11:],
        lambda rows: rows[:10] + ["Error: no such vector onoise_spectrum"] + rows[11:],
        lambda rows: rows[:10] + [rows[12], rows[11]] + rows[12:],
    ],
    ids=["short", "empty", "nan", "negative", "zero", "columns", "text", "falling"],
)
def test_garbled_spectrum_fails(tmp_path, change):
    rows = (CASES / "noise_spectrum.txt").read_text().splitlines()
    path = tmp_path / "mu_noise"
    path.write_text("\n".join(change(rows)) + "\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(path)


def test_temperatures_give_mu_of_each():
    mus = noise.read_temperatures(CASES / "noise_temperatures.txt", [26.0, 27.0, 28.0])
    assert mus == pytest.approx([0.54875, 0.55, 0.55125])
    assert noise.mu_slope(dict(zip([26.0, 27.0, 28.0], mus))) == pytest.approx(0.00125)


@pytest.mark.parametrize("temperatures", [[25.0, 26.0, 27.0], [26.0, 27.0], [26.0, 27.0, 28.0, 29.0]])
def test_temperatures_read_elsewhere_fail(temperatures):
    with pytest.raises(ValueError):
        noise.read_temperatures(CASES / "noise_temperatures.txt", temperatures)


def test_temperatures_at_another_code_fail(tmp_path):
    text = (CASES / "noise_temperatures.txt").read_text().replace(" 27 8 1 ", " 27 9 1 ")
    (tmp_path / "temperatures.txt").write_text(text)
    with pytest.raises(ValueError):
        noise.read_temperatures(tmp_path / "temperatures.txt", [26.0, 27.0, 28.0])


def test_operating_point():
    values = noise.read_op(CASES / "noise_op.txt")
    assert values["op_sink"] == pytest.approx(1.7952470969e-07)


@pytest.mark.parametrize(
    "old, new",
    [
        ("op_mu = 5.1297905259e-01", "op_mu = 5.1397905259e-01"),
        ("op_sink = 1.7952470969e-07", "op_sink = 8.0e-08"),
        ("op_bias = 8.7552532914e-08\n", ""),
        ("op_bias = 8.7552532914e-08", "op_bias = 8.7552532914e-08\nop_bias = 8.7552532914e-08"),
    ],
    ids=["mu", "sink", "missing", "repeated"],
)
def test_bad_operating_point_fails(tmp_path, old, new):
    text = (CASES / "noise_op.txt").read_text()
    assert old in text
    (tmp_path / "core_op.txt").write_text(text.replace(old, new))
    with pytest.raises(ValueError):
        noise.read_op(tmp_path / "core_op.txt")


def test_bench_fails_outside_signoff():
    bench = Path(__file__).resolve().parent.parent / "benches" / "noise.py"
    done = subprocess.run([sys.executable, str(bench)], env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode == 1
    assert "not run by signoff" in done.stderr
