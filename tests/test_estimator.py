import subprocess
import sys
from pathlib import Path

import pytest

import estimator
import taps

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "estimator.py"
CASES = Path(__file__).resolve().parent / "cases"


def loop_record(u, cycles=256, lead=64):
    """Decisions with their history, and the integrator change, from the sampled loop."""
    weights = taps.main_taps()
    bits, _, states = taps.simulate(u, weights, taps.compensation_taps(weights), 0.2, lead + cycles)
    history = [-1] * len(weights) + bits
    return history[lead:lead + cycles + len(weights)], states[lead + cycles] - states[lead]


@pytest.mark.parametrize("u", [0.8, -0.6123, 0.3127])
def test_known_answer(u):
    bits, delta_x = loop_record(u)
    assert estimator.recover(bits, delta_x, taps.main_taps(), 0.2) == pytest.approx(u, abs=1e-12)


def test_factor_of_two_swapped_sign_and_edge_are_caught():
    bits, delta_x = loop_record(0.8)
    weights = taps.main_taps()
    assert abs(estimator.recover(bits, delta_x, weights, 0.4) - 0.8) > 5e-4
    assert abs(estimator.recover(bits, -delta_x, weights, 0.2) - 0.8) > 1e-3
    assert abs(estimator.recover([-bit for bit in bits], delta_x, weights, 0.2) + 0.8) < 1e-2
    # a record taken one edge late pairs the integrator change with the wrong decisions
    late, _ = loop_record(0.8, lead=65)
    assert abs(estimator.recover(late, delta_x, weights, 0.2) - 0.8) > 1e-4


def test_tap_weighted_bitstream():
    assert estimator.tap_weighted([1, 1, -1], [0.5, 0.25]) == [0.75, -0.25]
    assert estimator.tap_weighted([-1, 1, 1], [0.5, 0.25]) == [0.25, 0.75]


def test_record_file_gives_the_answer():
    fields = estimator.read_record((CASES / "record_plus_half.txt").read_text())
    assert estimator.recover_record(fields, taps.design()["realized"]) == pytest.approx(0.5, abs=1e-3)
    done = subprocess.run([sys.executable, SCRIPT, CASES / "record_plus_half.txt"], capture_output=True, text=True)
    assert done.returncode == 0
    assert float(done.stdout.split("=")[1]) == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("text, words", [
    ("", "lacks"),
    ("window 4\nperiod 1e-7\ntau 5e-7\nfull_scale 0.8\nx_start 0\nx_end 0\nbits 1 0 2\n", "0 and 1"),
    ("window 4\nperiod 1e-7\ntau 5e-7\nfull_scale 0.8\nx_start 0\nbits 1 0\n", "x_end"),
    ("window 4\nperiod fast\n", "not a number"),
    ("window 4\nperiod 1e-7\ntau 5e-7\nfull_scale 0\nx_start 0\nx_end 0\nbits 1 0\n", "positive"),
    ("garbage line here\n", "can't read"),
])
def test_garbled_record_fails(text, words):
    with pytest.raises(estimator.RecordError, match=words):
        estimator.read_record(text)


def test_short_record_fails():
    fields = estimator.read_record("window 4\nperiod 1e-7\ntau 5e-7\nfull_scale 0.8\nx_start 0\nx_end 0\nbits 1 0 1\n")
    with pytest.raises(estimator.RecordError, match="needs 12"):
        estimator.recover_record(fields, taps.main_taps())


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.txt"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "estimator:" in done.stderr
