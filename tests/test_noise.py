import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise  # noqa: E402

FREQUENCY = np.logspace(1, 4, 61)


def made_up_data(density, frequency=FREQUENCY):
    lines = [" frequency         inoise_spectrum   onoise_spectrum  "]
    lines += [f" {f:.10e}  {d:.10e}  {d * 30:.10e} " for f, d in zip(frequency, density)]
    return "\n".join(lines) + "\n"


def made_up_log(residual="0.0012", points="61", extra=""):
    return f"""Circuit: gotfir closed-integrator supply rejection, dac held at a full code
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
{extra}residual_v = {residual}
pin_input_v = 0.79804
Using SPARSE 1.3 as Direct Linear Solver
noise_points = {points}
"""


def flicker(white, corner, frequency=FREQUENCY):
    return white * np.sqrt(1 + corner / frequency)


def test_white_noise_integrates_to_its_band():
    density = np.full(len(FREQUENCY), 50e-9)
    assert noise.integrated(FREQUENCY, density, 300, 10e3) == pytest.approx(50e-9 * math.sqrt(9700), rel=1e-9)


def test_flicker_noise_integrates_to_its_logarithm():
    # 1/f power gives K ln(f2 / f1), not K (f2 - f1)
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert noise.integrated(FREQUENCY, density, 228.88, 10e3) == pytest.approx(
        1e-6 * math.sqrt(math.log(10e3 / 228.88)), rel=1e-9)


def test_band_starts_at_the_lowest_counted_bin():
    assert noise.LOWEST_HZ == pytest.approx(6 * 10e6 / 262144)
    density = flicker(40e-9, 15e3)
    expected = 40e-9 * math.sqrt((10e3 - noise.LOWEST_HZ) + 15e3 * math.log(10e3 / noise.LOWEST_HZ))
    values = noise.figures(made_up_log(), made_up_data(density))
    assert values["input_noise_uv"] == pytest.approx(expected * 1e6, rel=1e-3)


def test_densities_at_their_frequencies():
    values = noise.figures(made_up_log(), made_up_data(flicker(40e-9, 15e3)))
    for name, frequency in (("density_10hz_nv", 10), ("density_1khz_nv", 1e3), ("density_10khz_nv", 1e4)):
        assert values[name] == pytest.approx(40 * math.sqrt(1 + 15e3 / frequency), rel=1e-6)


@pytest.mark.parametrize("white, corner", [(40e-9, 15e3), (60e-9, 500.0), (45e-9, 0.0)])
def test_fit_recovers_white_level_and_corner(white, corner):
    fitted_white, fitted_corner = noise.fit(FREQUENCY, flicker(white, corner), noise.LOWEST_HZ, 10e3)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_corner == pytest.approx(corner, rel=1e-6, abs=1e-6)


def test_fit_of_a_rising_spectrum_keeps_no_negative_corner():
    density = 40e-9 * np.sqrt(1 + FREQUENCY / 1e4)
    white, corner = noise.fit(FREQUENCY, density, noise.LOWEST_HZ, 10e3)
    assert corner == 0 and 40e-9 < white < 40e-9 * math.sqrt(2)


def test_spectrum_without_a_white_floor_fails():
    with pytest.raises(noise.NoiseError, match="white"):
        noise.fit(FREQUENCY, 1e-6 / np.sqrt(FREQUENCY), noise.LOWEST_HZ, 10e3)


def test_spectrum_that_the_fit_misses_fails():
    density = np.where(FREQUENCY < 2e3, 40e-9, 400e-9)
    with pytest.raises(noise.NoiseError, match="fitted"):
        noise.figures(made_up_log(), made_up_data(density))


@pytest.mark.parametrize("log", [
    "",
    made_up_log(extra="Error: no such vector inoise_spectrum\n"),
    made_up_log(extra="noise simulation(s) aborted\n"),
    made_up_log().replace("Using SPARSE 1.3", "Using KLU"),
    made_up_log().replace("residual_v", "residual"),
    made_up_log(residual="0.02"),
    made_up_log(residual="nan"),
    made_up_log(points="60"),
])
def test_failed_or_garbled_log_fails(log):
    with pytest.raises(noise.NoiseError):
        noise.figures(log, made_up_data(flicker(40e-9, 15e3)))


@pytest.mark.parametrize("data", [
    "",
    made_up_data(flicker(40e-9, 15e3)).replace("inoise_spectrum", "onoise_spectrum", 1),
    made_up_data(flicker(40e-9, 15e3)).replace("e-08", "e-0x", 1),
    made_up_data(np.where(FREQUENCY > 1e3, 0.0, 40e-9)),
    made_up_data(flicker(40e-9, 15e3), FREQUENCY[::-1]),
    made_up_data(flicker(40e-9, 15e3, np.logspace(1, 3, 61)), np.logspace(1, 3, 61)),
    made_up_data(flicker(40e-9, 15e3))[:200],
])
def test_missing_or_garbled_spectrum_fails(data):
    with pytest.raises(noise.NoiseError):
        noise.figures(made_up_log(), data)


def test_density_outside_the_spectrum_fails():
    with pytest.raises(noise.NoiseError):
        noise.density_at(FREQUENCY, flicker(40e-9, 15e3), 20e3)
