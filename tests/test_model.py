import re

import numpy as np
import pytest

import model_run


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
