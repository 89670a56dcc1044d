import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import recover  # noqa: E402
import taps  # noqa: E402

VDD, VREF, PERIOD = 1.2, 0.8, 100e-9


def synthetic(u, release=205e-9, valid_cycle=42, cycles=320, swap=False):
    """A made-up run of the ideal loop: clock, pd, valid, dout, integrator outputs and supply currents."""
    weights = taps.design()["realized"]
    bits, _, states = taps.simulate(u, weights, taps.compensation_taps(weights), 0.2, cycles)
    step = PERIOD / 400
    # samples half a step off the edges, so that an interpolated crossing falls on the edge itself
    time = np.arange(0, (cycles + 1) * PERIOD, step) + step / 2
    cycle = np.floor(time / PERIOD).astype(int)
    phase = time / PERIOD - cycle
    clock = np.where(phase < 0.5, VDD, 0.0)
    pd = np.where(time < release, VDD, 0.0)
    valid = np.where(time > valid_cycle * PERIOD + 10e-9, VDD, 0.0)
    # decision n is made at edge n and reaches dout at the next falling edge
    held = np.where(phase >= 0.5, cycle, cycle - 1)
    dout = np.array([VDD if n >= 0 and bits[min(n, cycles - 1)] > 0 else 0.0 for n in held])
    x = np.interp(time, np.arange(cycles + 1) * PERIOD, states) * VREF
    outp, outn = 0.4 - x / 2, 0.4 + x / 2
    if swap:
        outp, outn = outn, outp
    return {"time": time, "v(clk)": clock, "v(pd)": pd, "v(dout)": dout, "v(valid)": valid,
            "v(xdut.outp)": outp, "v(xdut.outn)": outn,
            "i(vdd)": np.full_like(time, -100e-6), "i(vref)": np.full_like(time, -20e-6)}


@pytest.mark.parametrize("u", [0.5, -0.25, 0.8])
def test_known_answer(u):
    _, values = recover.figures(synthetic(u), VDD, VREF, u)
    assert values["error_pct_fs"] < 1e-4
    assert values["valid_us"] == pytest.approx(42 * 0.1 + 0.01 - 0.205, abs=1e-3)
    assert values["power_mw"] == pytest.approx(100e-6 * 1.2e3 + 20e-6 * 0.8e3, rel=1e-6)
    assert values["supply_ua"] == pytest.approx(100, rel=1e-6)


def test_density_follows_the_input():
    _, values = recover.figures(synthetic(0.5), VDD, VREF, 0.5)
    assert values["density"] == pytest.approx(0.75, abs=0.01)


def test_swapped_outputs_are_caught():
    _, values = recover.figures(synthetic(0.8, swap=True), VDD, VREF, 0.8)
    assert values["error_pct_fs"] > 0.1


def test_factor_of_two_in_full_scale_is_caught():
    _, values = recover.figures(synthetic(0.8), VDD, 2 * VREF, 0.8)
    assert values["error_pct_fs"] > 0.05


def test_sampling_on_the_wrong_edge_is_caught():
    wave = synthetic(0.8)
    wave["v(clk)"] = VDD - wave["v(clk)"]
    _, values = recover.figures(wave, VDD, VREF, 0.8)
    assert values["error_pct_fs"] > 0.01


def test_valid_that_never_rises_fails():
    wave = synthetic(0.5)
    wave["v(valid)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError, match="valid never rose"):
        recover.figures(wave, VDD, VREF, 0.5)


def test_short_run_fails():
    with pytest.raises(ValueError, match="short of 257"):
        recover.figures(synthetic(0.5, cycles=200), VDD, VREF, 0.5)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(clk)\n0 1 2\n")
    with pytest.raises(ValueError):
        recover.read_wave(path)


def test_average_is_exact_for_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    assert recover.average(time, 3 * time, 0.5, 3.0) == pytest.approx(3 * 1.75)


@pytest.mark.parametrize("decisions, expected", [
    ([1, 1, 1, -1, 1, 1, 1, 1, -1], 4),
    ([-1, 1, 1, 1, 1, -1, 1, 1, 1], 4),
    ([1, -1, 1, -1], 1),
    ([-1, -1, -1, -1, -1], 5),
    ([1, 1, -1, -1, -1], 3),
    ([-1, -1, -1, 1, 1], 3),
])
def test_longest_run(decisions, expected):
    assert recover.longest_run(decisions) == expected


def test_longest_run_needs_decisions():
    with pytest.raises(ValueError):
        recover.longest_run([])


def test_longest_run_of_a_synthetic_run():
    # at +0.5 FS the ideal loop repeats three ones and a zero, at -0.5 FS three zeros and a one
    for level, run in ((0.5, 3), (-0.5, 3), (0.25, 2), (0.8, 9)):
        _, values = recover.figures(synthetic(level), VDD, VREF, level)
        assert values["longest_run"] == run


def test_edge_peak_is_half_the_largest_differential_output_at_the_edges():
    wave = synthetic(0.5)
    _, values = recover.figures(wave, VDD, VREF, 0.5)
    weights = taps.design()["realized"]
    _, _, states = taps.simulate(0.5, weights, taps.compensation_taps(weights), 0.2, 320)
    assert values["x_edge_peak_v"] <= values["x_peak_v"] + 1e-12
    assert values["x_edge_peak_v"] == pytest.approx(np.max(np.abs(states[42:]) * VREF) / 2, rel=0.2)
    _, swapped = recover.figures(synthetic(0.5, swap=True), VDD, VREF, 0.5)
    assert swapped["x_edge_peak_v"] == pytest.approx(values["x_edge_peak_v"])
