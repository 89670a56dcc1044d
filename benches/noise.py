#!/usr/bin/env python3
"""Input-referred circuit noise of the held integrator at its centre, an estimate from .noise.

ngspice's devices are silent in transient and it has no periodic noise analysis. The noise is
referred to the differential source behind the 50 ohm resistors, because in the held state the
integrator output reaches the pins through Rs and Rff of comp_sum, so at low frequency the pins
move more than the source and a figure referred to them would read low.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "scripts")]

import model_run  # noqa: E402
import psrr  # noqa: E402
import spectrum  # noqa: E402

START_HZ = 10.0
STOP_HZ = model_run.BAND_HZ
PER_DECADE = 20
# the lowest bin that the SNDR counts as noise
LOWEST_HZ = spectrum.lowest_bin() * model_run.RATE / model_run.RECORD_POINTS
DENSITIES_HZ = {"density_10hz_nv": 10.0, "density_1khz_nv": 1e3, "density_10khz_nv": 10e3}
COLUMNS = ("frequency", "inoise_spectrum", "onoise_spectrum")
# the fitted white level and 1/f corner must give the integrated noise to within this share
FIT_TOLERANCE = 0.1


class NoiseError(ValueError):
    """A noise run that failed or wrote a spectrum that can't be read."""


def deck(header, netlist, vcm, centre, offset, guess):
    # KLU returns no noise vectors, so Sparse is named after the header's options.
    lines = f"""alter voffset dc = {offset:.9g}
op
let out = v(outp) - v(outn)
let pins = v(inp) - v(inn)
echo residual_v = $&out
echo pin_input_v = $&pins
alter voffset acmag = 1
noise v(outp, outn) voffset dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
let points = length(frequency)
echo noise_points = $&points"""
    text = psrr.circuit(header, netlist, vcm, guess.items())
    return text + ".options sparse\n" + psrr.control(vcm, centre, lines.split("\n"))


def read_spectrum(text):
    """Frequency and input-referred density in V/rtHz from a wrdata file with one scale and names."""
    lines = [line for line in text.split("\n") if line.strip()]
    if not lines or lines[0].split() != list(COLUMNS):
        raise NoiseError(f"the noise file holds {lines[0].split() if lines else 'nothing'}, not {list(COLUMNS)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise NoiseError("the noise file has a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(COLUMNS) or len(table) < 2:
        raise NoiseError("the noise file holds no spectrum")
    frequency, density = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table)) and np.all(density > 0) and np.all(np.diff(frequency) > 0)):
        raise NoiseError("the spectrum holds a density that is not positive or a frequency out of order")
    return frequency, density


def density_at(frequency, density, at):
    """Density at one frequency, interpolated in log-log."""
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"{at:g} Hz lies outside the spectrum, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return math.exp(np.interp(math.log(at), np.log(frequency), np.log(density)))


def integrated(frequency, density, low, high):
    """rms in V of a density in V/rtHz from low to high, each step taken as a power law."""
    if not low < high:
        raise NoiseError(f"the band {low:g} to {high:g} Hz is empty")
    inside = frequency[(frequency > low) & (frequency < high)]
    edges = np.concatenate(([low], inside, [high]))
    power = np.array([density_at(frequency, density, at) ** 2 for at in edges])
    total = 0.0
    for f1, f2, s1, s2 in zip(edges, edges[1:], power, power[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def fit(frequency, density, low, high):
    """White level in V/rtHz and 1/f corner in Hz of white^2 (1 + corner / f), fitted to the
    power density from low to high with every point's error taken relative to it."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise NoiseError(f"the spectrum holds fewer than two points from {low:g} to {high:g} Hz")
    power = density[inside] ** 2
    terms = np.column_stack((1 / power, 1 / (frequency[inside] * power)))
    (white, flicker), *_ = np.linalg.lstsq(terms, np.ones(inside.sum()), rcond=None)
    if flicker < 0:
        white, flicker = np.sum(1 / power) / np.sum(1 / power ** 2), 0.0
    if white <= 0 or flicker > 1e3 * high * white:
        raise NoiseError("the spectrum shows no white floor that the fit can take")
    return math.sqrt(white), flicker / white


def figures(log, data):
    """Noise figures from the log of the noise deck and the text of its noise file."""
    failed = psrr.FAILURE.search(log)
    if failed:
        raise NoiseError(f"ngspice failed: {failed.group(0).strip()}")
    if re.search(r"Using KLU", log) or not re.search(r"Using SPARSE", log):
        raise NoiseError("the noise run did not use the Sparse solver")
    found = {}
    for name in ("residual_v", "pin_input_v", "noise_points"):
        values = re.findall(rf"^{name} = ({psrr.NUMBER})\s*$", log, re.M)
        if not values:
            raise NoiseError(f"the log has no {name}")
        found[name] = float(values[-1])
    if abs(found["residual_v"]) > psrr.TOLERANCE:
        raise NoiseError(f"the held integrator was not centred: {found['residual_v']:g} V at its output")
    frequency, density = read_spectrum(data)
    if len(frequency) != found["noise_points"]:
        raise NoiseError(f"the noise file holds {len(frequency)} points, the run {found['noise_points']:g}")
    if frequency[0] > START_HZ * (1 + 1e-9) or frequency[-1] < STOP_HZ * (1 - 1e-9):
        raise NoiseError(f"the spectrum runs from {frequency[0]:g} to {frequency[-1]:g} Hz")
    values = {"input_noise_uv": integrated(frequency, density, LOWEST_HZ, STOP_HZ) * 1e6}
    values.update({name: density_at(frequency, density, at) * 1e9 for name, at in DENSITIES_HZ.items()})
    white, corner = fit(frequency, density, LOWEST_HZ, STOP_HZ)
    fitted = math.sqrt(white ** 2 * ((STOP_HZ - LOWEST_HZ) + corner * math.log(STOP_HZ / LOWEST_HZ)))
    values.update(white_nv=white * 1e9, corner_hz=corner, fit_noise_uv=fitted * 1e6)
    if abs(fitted * 1e6 / values["input_noise_uv"] - 1) > FIT_TOLERANCE:
        raise NoiseError(f"the fitted density gives {fitted * 1e6:.3g} uV rms against "
                         f"{values['input_noise_uv']:.3g} uV rms from the spectrum")
    return values


def measure(header, netlist, folder, vcm, vref, temperature):
    """Noise figures of the held integrator at the corner of header, from runs in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _, offset, guess, centre = psrr.search(folder, header, netlist, vcm, vref, temperature)
    log, _ = psrr.run(folder, "noise", deck(header, netlist, vcm, centre, offset, guess), strict=False)
    path = folder / "noise.dat"
    return figures(log, path.read_text() if path.exists() else "")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vcm, vref = float(os.environ["SIGNOFF_VCM"]), float(os.environ["SIGNOFF_VREF"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        sys.exit(f"noise: the corner's environment is incomplete ({error})")
    try:
        values = measure(header, netlist, folder, vcm, vref, temperature)
    except ValueError as error:
        sys.exit(f"noise: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
