import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402


def write_corner(run, corner, rms):
    folder = run / "spec" / "noise" / corner
    folder.mkdir(parents=True)
    frequency = np.logspace(1, 4, 61)
    lines = [" frequency         inoise_spectrum   onoise_spectrum  "]
    lines += [f" {f:.10e}  {40e-9 * np.sqrt(1 + 15e3 / f):.10e}  {1e-6:.10e} " for f in frequency]
    (folder / "noise.dat").write_text("\n".join(lines) + "\n")
    (folder / "command.log").write_text(f"input_noise_uv = {rms}\ndensity_1khz_nv = 160\nwhite_nv = 40\n"
                                        f"corner_hz = 15000\n")


def test_noise_figures_of_every_corner(tmp_path):
    for corner, rms in zip(datasheet.CORNERS, (12.2, 11.0, 12.9)):
        write_corner(tmp_path, corner, rms)
    figures = datasheet.noise_plot(tmp_path, tmp_path)
    assert [figures[corner]["input_noise_uv"] for corner in datasheet.CORNERS] == [12.2, 11.0, 12.9]
    assert (tmp_path / "datasheet_noise.png").stat().st_size > 0


def test_missing_noise_run_fails(tmp_path):
    write_corner(tmp_path, "typical", 12.2)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.noise_plot(tmp_path, tmp_path)


def test_least_corner_in_both_orders():
    assert datasheet.least({"typical": (73.5,), "slow_cold": (70.3,), "fast_hot": (71.2,)}) == "slow_cold"
    assert datasheet.least({"typical": (70.3,), "slow_cold": (73.5,), "fast_hot": (71.2,)}) == "typical"
