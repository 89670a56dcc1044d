import math

import numpy as np
import pytest

import spectrum
from spectrum import COEFFICIENTS

POINTS, RATE = 262144, 10e6


def tone(amplitude, cycles, noise_rms=0.0, seed=3):
    samples = amplitude * np.sin(2 * np.pi * cycles * np.arange(POINTS) / POINTS)
    return samples + np.random.default_rng(seed).normal(0, noise_rms, POINTS)


def expected_db(amplitude, noise_rms):
    return 10 * math.log10(amplitude ** 2 / 2 / noise_rms ** 2)


@pytest.mark.parametrize("cycles", [27, 27.5])
def test_white_noise_known_answer_on_and_off_a_bin(cycles):
    # a tone half a bin off leaks 52 dB down with a Hann window and 12 dB down with none
    noise = 0.5 / math.sqrt(2) * 1e-3
    result = spectrum.sndr(tone(0.5, cycles, noise), RATE, RATE / 2, 27)
    assert result["sndr_db"] == pytest.approx(expected_db(0.5, noise), abs=0.1)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_amplitude_doubled_moves_both_figures_by_6_db():
    noise = 1e-4
    small = spectrum.sndr(tone(0.25, 27, noise), RATE, RATE / 2, 27)
    large = spectrum.sndr(tone(0.5, 27, noise), RATE, RATE / 2, 27)
    assert large["signal_dbfs"] - small["signal_dbfs"] == pytest.approx(6.02, abs=0.01)
    assert large["sndr_db"] - small["sndr_db"] == pytest.approx(6.02, abs=0.1)


def test_band_counts_only_noise_inside_it():
    # a tone above the band is no noise in it
    clean = tone(0.5, 27, 1e-5)
    spur = clean + 0.1 * np.sin(2 * np.pi * 1001 * np.arange(POINTS) / POINTS)
    narrow = spectrum.sndr(spur, RATE, 10e3, 27)["sndr_db"]
    wide = spectrum.sndr(spur, RATE, 50e3, 27)["sndr_db"]
    assert narrow > wide + 30


def test_coherent_bin_is_odd_and_nearest():
    assert spectrum.coherent_bin(1e3, RATE, POINTS) == 27
    assert spectrum.coherent_bin(1e3, RATE, 65536) % 2 == 1


@pytest.mark.parametrize("record", [np.zeros(100), np.full(POINTS, np.nan), np.zeros(POINTS)])
def test_short_missing_or_empty_records_fail(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(record, RATE, 10e3, 27)


def test_tone_outside_the_band_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(tone(0.5, 27, 1e-4), RATE, 10e3, 300)


def test_flat_noise_reads_its_full_band_power():
    # An impulse at the middle of the record, where the window is exactly 1, has a flat spectrum
    # with the same power in every bin, and it adds nothing to the tone's lobe.
    amplitude, height, edge = 0.5, 0.02, 262
    record = tone(amplitude, 27)
    record[POINTS // 2] += height
    mean_square = COEFFICIENTS[0] ** 2 + sum(value ** 2 for value in COEFFICIENTS[1:]) / 2
    per_bin = 2 * height ** 2 / (POINTS ** 2 * mean_square)
    expected = 10 * math.log10((amplitude ** 2 / 2 + 11 * per_bin) / (edge * per_bin))
    result = spectrum.sndr(record, RATE, 10e3, 27)
    assert result["band_bins"] == edge and result["counted_bins"] == 246
    assert result["sndr_db"] == pytest.approx(expected, abs=0.01)


def test_lowest_bin_lies_outside_the_dc_lobe():
    assert spectrum.lowest_bin() == spectrum.LOBE + 1
    assert spectrum.lowest_bin() * RATE / POINTS == pytest.approx(228.88, abs=0.01)
