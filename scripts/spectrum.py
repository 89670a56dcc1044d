#!/usr/bin/env python3
"""Signal-to-noise-and-distortion ratio of a record, from a windowed FFT.

The window is the four-term Blackman-Harris, whose sidelobes lie below -92 dB, so neither a
tone off its bin nor the shaped noise above the band leaks into it. Noise and distortion are
every bin of the band outside DC and the tone's main lobe. Their mean power is taken over the
bins that DC and the lobe leave, then counted for every bin of the band, so white noise reads its
full power (246 of 262 bins counted in 10 kHz of a 262144-point record at 10 MHz).
"""

import math

import numpy as np

COEFFICIENTS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 5


class SpectrumError(ValueError):
    """A record that can't give a spectrum."""


def window(points):
    phase = 2 * np.pi * np.arange(points) / points
    return sum((-1) ** order * value * np.cos(order * phase) for order, value in enumerate(COEFFICIENTS))


def sndr(samples, rate, band, tone_bin=None):
    """SNDR in dB and the tone in dBFS (0 dBFS is a sine of amplitude 1) over 0 to band."""
    values = np.asarray(samples, dtype=float)
    points = len(values)
    if values.ndim != 1 or points < 1024 or not np.all(np.isfinite(values)):
        raise SpectrumError(f"a record of {points} finite samples is needed, at least 1024")
    if not 0 < band <= rate / 2:
        raise SpectrumError(f"a band of {band:g} Hz does not fit a rate of {rate:g} Hz")
    edge = int(band * points / rate)
    if edge < 4 * LOBE:
        raise SpectrumError(f"a band of {edge} bins is too narrow for the window")
    first = lowest_bin()
    shape = window(points)
    power = np.abs(np.fft.rfft((values - values.mean()) * shape)) ** 2
    power *= 2 / (points * np.sum(shape ** 2))
    if tone_bin is None:
        tone_bin = first + int(np.argmax(power[first:edge + 1]))
    if not (LOBE < tone_bin - LOBE and tone_bin + LOBE <= edge):
        raise SpectrumError(f"the tone at bin {tone_bin} is not inside the band of {edge} bins")
    lobe = slice(tone_bin - LOBE, tone_bin + LOBE + 1)
    signal = power[lobe].sum()
    band_power = power[first:edge + 1].sum()
    counted = edge - first + 1 - (2 * LOBE + 1)
    noise = (band_power - signal) * edge / counted
    if signal <= 0 or noise <= 0:
        raise SpectrumError("the record holds no tone or no noise in the band")
    return {"sndr_db": 10 * math.log10(signal / noise), "signal_dbfs": 10 * math.log10(2 * signal),
            "tone_bin": tone_bin, "band_bins": edge, "counted_bins": counted}


def lowest_bin():
    """The first bin counted as noise, the first outside DC and its lobe."""
    return LOBE + 1


def coherent_bin(frequency, rate, points):
    """The odd bin nearest to frequency, so the tone holds a whole, coprime number of cycles."""
    nearest = frequency * points / rate
    candidates = [2 * math.floor(nearest / 2) + 1, 2 * math.floor(nearest / 2) - 1, 2 * math.floor(nearest / 2) + 3]
    return min((bin_ for bin_ in candidates if bin_ > 0), key=lambda bin_: abs(bin_ - nearest))


def density(spectrum_samples, rate):
    """One-sided power per bin in dBFS and the bin frequencies, for plots."""
    values = np.asarray(spectrum_samples, dtype=float)
    shape = window(len(values))
    power = np.abs(np.fft.rfft((values - values.mean()) * shape)) ** 2 * 2 / (len(values) * np.sum(shape ** 2))
    return np.arange(len(power)) * rate / len(values), 10 * np.log10(np.maximum(power, 1e-30))
