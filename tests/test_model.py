import math
import re

import numpy as np
import pytest

import model_run
import spectrum


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_run.compile_model(tmp_path_factory.mktemp("model"))


def dc_run(image, folder, level, parameters=None):
    return model_run.run(image, parameters or model_run.design_parameters(), model_run.dc_stimulus(level),
                         folder / "dc.txt")


@pytest.mark.parametrize("level", [0.5, -0.3])
def test_ideal_model_recovers_dc_exactly(image, tmp_path, level):
    record = dc_run(image, tmp_path, level)
    assert model_run.recover(record) == pytest.approx(level, abs=1e-6)


def test_source_resistance_lowers_the_recovered_input(image, tmp_path):
    parameters = model_run.design_parameters(source_ohm=50)
    recovered = model_run.recover(dc_run(image, tmp_path, 0.5, parameters))
    # 50 ohm against Rin in parallel with Rff, 12.5 kOhm
    assert recovered == pytest.approx(0.5 * 12500 / 12550, abs=2e-4)


def test_offset_moves_the_input_by_twice_its_share_of_full_scale(image, tmp_path):
    parameters = dict(model_run.design_parameters(), ota_offset_mv=4.0)
    recovered = model_run.recover(dc_run(image, tmp_path, 0.25, parameters))
    assert recovered == pytest.approx(0.25 + 2 * 4e-3 / 0.8, abs=2e-4)


@pytest.mark.parametrize("supply_mv", [80.0, -80.0])
def test_held_supply_moves_the_input_by_its_share_through_the_rejection(image, tmp_path, supply_mv):
    # psrr_db is already referred to the input: 80 mV at 20 dB is 8 mV, 0.01 of a 0.8 V full scale
    parameters = dict(model_run.design_parameters(), psrr_db=20.0)
    stimulus = dict(model_run.dc_stimulus(0.25), supply_offset_mv=supply_mv)
    record = model_run.run(image, parameters, stimulus, tmp_path / "dc.txt")
    assert model_run.recover(record) == pytest.approx(0.25 + math.copysign(0.01, supply_mv), abs=2e-4)


def test_input_noise_enters_at_the_source_one_value_a_period(image, tmp_path):
    # The ideal loop recovers the mean input over the window exactly, so the recovered input is the
    # level plus the mean of the noise values that the window holds, in full-scale units.
    stimulus = dict(model_run.dc_stimulus(0.25), noise_white_nv=5e3, seed=7)
    record = model_run.run(image, model_run.design_parameters(), stimulus, tmp_path / "dc.txt")
    values = np.loadtxt(tmp_path / "dc.noise")
    # row 0 is the rising edge at 300 ns, the first after release, which ends period 2
    start = record["first"] + 3
    expected = 0.25 + values[start:start + model_run.WINDOW].mean()
    shifted = 0.25 + values[start + 1:start + 1 + model_run.WINDOW].mean()
    assert abs(expected - 0.25) > 3e-4 and abs(expected - shifted) > 1e-6
    assert model_run.recover(record) == pytest.approx(expected, abs=1e-8)


@pytest.mark.parametrize("corner_hz", [0.0, 2e3])
def test_noise_sequence_density(corner_hz):
    white_nv, count = 100.0, 1 << 18
    values = model_run.noise_sequence(white_nv, corner_hz, count, seed=3)
    frequency = np.fft.rfftfreq(count, model_run.PERIOD)
    density = np.abs(np.fft.rfft(values)) ** 2 * 2 * model_run.PERIOD / count
    for low, high in ((200, 1e3), (1e4, 1e5)):
        band = (frequency >= low) & (frequency < high)
        expected = (white_nv * 1e-9) ** 2 * (1 + corner_hz / frequency[band])
        assert density[band].mean() == pytest.approx(expected.mean(), rel=0.15)
    assert values.std() == pytest.approx(white_nv * 1e-9 / math.sqrt(2 * model_run.PERIOD), rel=0.02 + corner_hz)


def test_negative_noise_fails():
    with pytest.raises(model_run.ModelError):
        model_run.noise_sequence(-1.0, 0.0, 1024, seed=1)


def test_reference_noise_known_answer(image, tmp_path):
    # White noise on vref scales the feedback v, so it enters as white noise of density
    # D^2 mean(v^2) / vref^2 in full-scale units. In 40 kHz it lies 20 dB above the quantization noise.
    points, amplitude, density_nv, band_hz = 131072, 0.5, 4e4, 40e3
    tone = spectrum.coherent_bin(2e3, model_run.RATE, points)
    stimulus = dict(model_run.dc_stimulus(0.0), amplitude_fs=amplitude, frequency_hz=tone * model_run.RATE / points,
                    vref_noise_nv=density_nv, cycles=points + 1)
    parameters = model_run.design_parameters()
    record = model_run.run(image, parameters, stimulus, tmp_path / "tone.txt")
    bits = model_run.decisions(record, points)
    weights = np.array([parameters[f"main_tap{i}"] for i in range(8)])
    feedback = np.convolve(bits, weights)[:points]
    band = int(band_hz * points / model_run.RATE) * model_run.RATE / points
    noise = (density_nv * 1e-9) ** 2 * np.mean(feedback ** 2) / parameters["vref"] ** 2 * band
    expected = 10 * math.log10(amplitude ** 2 / 2 / noise)
    assert spectrum.sndr(bits, model_run.RATE, band_hz, tone)["sndr_db"] == pytest.approx(expected, abs=1.0)


def test_missing_parameter_fails(image, tmp_path):
    parameters = model_run.design_parameters()
    del parameters["comp_tap3"]
    with pytest.raises(model_run.ModelError):
        dc_run(image, tmp_path, 0.5, parameters)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.read_run(tmp_path / "none.txt", 10)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("# valid dout integrator\n0 0 0.0\n1 1 x\n")
    with pytest.raises(model_run.ModelError):
        model_run.read_run(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0.0\n1 1 0.1\n1 0 0.2\n")
    with pytest.raises(model_run.ModelError):
        model_run.read_run(short, 5)
    level = tmp_path / "level.txt"
    level.write_text("0 0 0.0\n1 2 0.1\n")
    with pytest.raises(model_run.ModelError):
        model_run.read_run(level, 1)


def test_plusargs_name_every_figure_that_the_blocks_require(capsys):
    required = set()
    for source in (model_run.ROOT / "model").glob("*.sv"):
        if source.name != "model_tb.sv":
            required.update(re.findall(r'`REQUIRED\("(\w+)"', source.read_text()))
    required.update(f"{prefix}{i}" for prefix in ("main_tap", "comp_tap") for i in range(8))
    assert model_run.main(["--plusargs"]) == 0
    printed = {word[1:].split("=")[0] for word in capsys.readouterr().out.split()}
    assert required <= printed


def test_integrator_peak_takes_the_largest_magnitude_after_valid():
    record = {"first": 2, "integrator": np.array([0.9, -0.9, 0.1, -0.3, 0.2, 0.25, -0.7])}
    assert model_run.integrator_peak(record, 3) == pytest.approx(0.3)
    assert model_run.integrator_peak({"first": 2, "integrator": -record["integrator"]}, 3) == pytest.approx(0.3)
    assert model_run.integrator_peak(record, 4) == pytest.approx(0.7)
    with pytest.raises(model_run.ModelError):
        model_run.integrator_peak(record, 5)
