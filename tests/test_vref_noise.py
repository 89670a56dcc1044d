import math

import pytest

import vref_noise


def made_up_sndr(quantization, share):
    """SNDR of a 0.5 FS tone against noise power quantization + share D^2."""
    return lambda density: 10 * math.log10(0.125 / (quantization + share * density ** 2))


def made_up_log(parameters="+rin_kohm=25.02 +vref=0.8 +main_tap0=0.0673", white="46.3", corner="15763"):
    return f"""block ota_gain_db = 70.1
model parameters: {parameters}
noise input_noise_uv = 12.2
noise white_nv = {white}
noise corner_hz = {corner}
sndr_db = 70.4
"""


@pytest.mark.parametrize("share", [1e-15, 4e-15])
def test_density_that_costs_one_db(share):
    quantization = 1.25e-8
    found = vref_noise.search(made_up_sndr(quantization, share))
    # a quarter more noise power, 0.259 of the baseline, costs 1 dB
    expected = math.sqrt(quantization * (10 ** 0.1 - 1) / share)
    assert found["vref_noise_nv"] == pytest.approx(expected, rel=1e-6)
    assert found["baseline_db"] - found["sndr_db"] == pytest.approx(1.0, abs=1e-6)


def test_other_loss():
    found = vref_noise.search(made_up_sndr(1.25e-8, 1e-15), loss_db=3.0)
    assert found["vref_noise_nv"] == pytest.approx(math.sqrt(1.25e-8 * (10 ** 0.3 - 1) / 1e-15), rel=1e-6)


def test_spread_of_a_seeded_record_moves_the_density_little():
    exact = made_up_sndr(1.25e-8, 1e-15)
    spread = {}

    def scattered(density):
        spread.setdefault(density, 0.4 if len(spread) % 2 else -0.4)
        return exact(density) + (0.0 if density == 0 else spread[density])
    found = vref_noise.search(scattered)
    assert found["vref_noise_nv"] == pytest.approx(math.sqrt(1.25e-8 * (10 ** 0.1 - 1) / 1e-15), rel=0.15)


def test_noise_that_never_costs_fails():
    with pytest.raises(vref_noise.SearchError):
        vref_noise.search(lambda density: 70.0)


def test_bench_log_known_answer():
    parameters, noise = vref_noise.read_bench(made_up_log())
    assert parameters == {"rin_kohm": 25.02, "vref": 0.8, "main_tap0": 0.0673}
    assert noise == (46.3, 15763.0)


@pytest.mark.parametrize("log", [
    "",
    made_up_log().replace("model parameters", "model figures"),
    made_up_log(parameters="+rin_kohm=25.0.2 +vref=0.8"),
    made_up_log(parameters="rin_kohm=25.02"),
    made_up_log().replace("noise white_nv", "noise white"),
    made_up_log(corner="nan"),
])
def test_missing_or_garbled_bench_log_fails(log):
    with pytest.raises(vref_noise.SearchError):
        vref_noise.read_bench(log)
