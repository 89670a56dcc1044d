#!/usr/bin/env python3
"""Main and compensation taps of the FIR feedback DAC, and the resistors that realize them.

The main taps are an 8-point Dolph-Chebyshev window with 25 dB sidelobes scaled to unit sum
("Delta-Sigma Modulator Design Using a Memristive FIR DAC", section II.B). The compensation
taps follow from the sampled loop equations of the architecture (section Loop coefficients):
c(i) = 1 - (H(i) + H(i-1)) / 2, with H the running sum of the realized main weights.
"""

import argparse
import cmath
import math
import sys
from pathlib import Path

TAPS = 8
SIDELOBE_DB = 25.0
PERIOD = 100e-9
RIN = 25e3
CINT = 20e-12
RS = 20e3

# kit resistor bodies: head resistance over width plus sheet resistance over the effective width
RPPD_SHEET, RPPD_HEAD, RPPD_WIDTH_DELTA = 260.0, 70e-6, 6e-9
RHIGH_SHEET, RHIGH_HEAD, RHIGH_WIDTH_DELTA = 1360.0, 1.6e-4, -0.04e-6
RPPD_WIDTH = 2e-6
RHIGH_WIDTH = 0.5e-6
# segments of each tap, even so that the drawn array can place half of them on each side of its
# centre, and chosen so that every segment is near 24 kOhm and the drawn columns are near one height
TAP_SEGMENTS = (16, 10, 8, 6, 6, 8, 10, 16)
# Rin as parallel strings of equal series segments. Two strings of two segments of about
# 192.6 um fill one column each and give four times the area of one 25 kOhm string, which
# halves the mismatch of Rin that sets the sum of the tap weights.
RIN_STRINGS = 2
RIN_SEGMENTS = 2
GRID = 5e-9
# rppd lengths on 10 nm, so that a segment drawn about its centre keeps both ends on the 5 nm grid
RPPD_GRID = 10e-9


def chebyshev(order, x):
    if abs(x) <= 1:
        return math.cos(order * math.acos(x))
    sign = 1 if x > 0 or order % 2 == 0 else -1
    return sign * math.cosh(order * math.acosh(abs(x)))


def chebyshev_window(points=TAPS, sidelobe_db=SIDELOBE_DB):
    """Dolph-Chebyshev window, peak 1, by the inverse DFT of its Chebyshev-polynomial spectrum."""
    if points < 2 or sidelobe_db <= 0:
        raise ValueError("the window needs two or more points and a positive sidelobe level")
    order = points - 1
    beta = math.cosh(math.acosh(10 ** (sidelobe_db / 20)) / order)
    spectrum = [chebyshev(order, beta * math.cos(math.pi * k / points)) for k in range(points)]
    if points % 2 == 0:
        spectrum = [value * cmath.exp(1j * math.pi * k / points) for k, value in enumerate(spectrum)]
    time = [sum(value * cmath.exp(-2j * math.pi * k * n / points) for k, value in enumerate(spectrum)).real
            for n in range(points)]
    if points % 2:
        half = (points + 1) // 2
        window = time[half - 1:0:-1] + time[:half]
    else:
        half = points // 2 + 1
        window = time[half - 1:0:-1] + time[1:half]
    peak = max(window)
    return [value / peak for value in window]


def main_taps(points=TAPS, sidelobe_db=SIDELOBE_DB):
    window = chebyshev_window(points, sidelobe_db)
    total = sum(window)
    return [value / total for value in window]


def compensation_taps(weights):
    """c(i) = 1 - (H(i) + H(i-1)) / 2 for the realized main weights."""
    if not weights or any(not math.isfinite(weight) for weight in weights):
        raise ValueError("compensation taps need finite main weights")
    running, taps, previous = 0.0, [], 0.0
    for weight in weights:
        running += weight
        taps.append(1 - (running + previous) / 2)
        previous = running
    return taps


def loop_gain():
    """k = T / tau, with tau = Rin C."""
    return PERIOD / (RIN * CINT)


def rppd_ohms(length, width=RPPD_WIDTH):
    return RPPD_HEAD / width + RPPD_SHEET * length / (width + RPPD_WIDTH_DELTA)


def rhigh_ohms(length, width=RHIGH_WIDTH):
    return RHIGH_HEAD / width + RHIGH_SHEET * length / (width + RHIGH_WIDTH_DELTA)


def segment_length(ohms, segments, model):
    """Length on the drawing grid of one of `segments` equal series segments that make `ohms`."""
    sheet, head, delta, width, grid = {
        "rppd": (RPPD_SHEET, RPPD_HEAD, RPPD_WIDTH_DELTA, RPPD_WIDTH, RPPD_GRID),
        "rhigh": (RHIGH_SHEET, RHIGH_HEAD, RHIGH_WIDTH_DELTA, RHIGH_WIDTH, GRID),
    }[model]
    body = ohms / segments - head / width
    if body <= 0:
        raise ValueError(f"{ohms:g} ohm in {segments} segments is below the head resistance")
    return round(body * (width + delta) / sheet / grid) * grid


def design():
    """Every weight and resistor of both tap sets, from the realized segment lengths."""
    weights = main_taps()
    rin_length = segment_length(RIN * RIN_STRINGS, RIN_SEGMENTS, "rppd")
    rin = RIN_SEGMENTS * rppd_ohms(rin_length) / RIN_STRINGS
    tap_lengths = [segment_length(RIN / weight, segments, "rppd") for weight, segments in zip(weights, TAP_SEGMENTS)]
    taps = [segments * rppd_ohms(length) for length, segments in zip(tap_lengths, TAP_SEGMENTS)]
    realized = [rin / ohms for ohms in taps]
    gain = loop_gain()
    compensation = compensation_taps(realized)
    rs_length = segment_length(RS, 1, "rhigh")
    rs = rhigh_ohms(rs_length)
    rff_length = segment_length(RS / (4 * gain), 1, "rhigh")
    rc_lengths = [segment_length(RS / (gain * weight), 1, "rhigh") for weight in compensation]
    return {
        "window": weights, "realized": realized, "compensation": compensation, "k": gain,
        "rin_length": rin_length, "rin": rin, "tap_lengths": tap_lengths, "taps": taps,
        "rs_length": rs_length, "rs": rs, "rff_length": rff_length, "rff": rhigh_ohms(rff_length),
        "rc_lengths": rc_lengths, "rc": [rhigh_ohms(length) for length in rc_lengths],
    }


def simulate(u, weights, compensation, gain, cycles, jitter=None, start=None):
    """The sampled loop of the architecture: x, then v, q and y for `cycles` decisions.

    Returns (bits y, main DAC values v, integrator states x). jitter gives d(n), the falling-edge
    error over T, for each cycle.
    """
    history = [-1] * len(weights)
    x = 0.0 if start is None else start
    previous_v = sum(weight * bit for weight, bit in zip(weights, history))
    bits, values, states = [], [], [x]
    for n in range(cycles):
        q = x + 4 * gain * u - gain * sum(c * bit for c, bit in zip(compensation, history))
        y = 1 if q >= 0 else -1
        history = [y] + history[:-1]
        v = sum(weight * bit for weight, bit in zip(weights, history))
        d = jitter[n] if jitter is not None else 0.0
        x = x + gain * ((u - previous_v) * (0.5 + d) + (u - v) * (0.5 - d))
        previous_v = v
        bits.append(y)
        values.append(v)
        states.append(x)
    return bits, values, states


def write_tcl(values, path):
    lines = ["# generated by scripts/taps.py; do not edit",
             f"set rppd_width {RPPD_WIDTH * 1e6:g}u",
             f"set rhigh_width {RHIGH_WIDTH * 1e6:g}u",
             f"set rin_strings {RIN_STRINGS}",
             f"set rin_segments {RIN_SEGMENTS}",
             "set tap_segments {" + " ".join(str(segments) for segments in TAP_SEGMENTS) + "}",
             f"set dummy_length {max(values['tap_lengths']) * 1e6:.3f}u",
             f"set rin_length {values['rin_length'] * 1e6:.3f}u",
             "set tap_length {" + " ".join(f"{length * 1e6:.3f}u" for length in values["tap_lengths"]) + "}",
             "set tap_ohms {" + " ".join(f"{ohms / 1e3:.2f}k" for ohms in values["taps"]) + "}",
             f"set rs_length {values['rs_length'] * 1e6:.3f}u",
             f"set rff_length {values['rff_length'] * 1e6:.3f}u",
             "set rc_length {" + " ".join(f"{length * 1e6:.3f}u" for length in values["rc_lengths"]) + "}",
             "set rc_ohms {" + " ".join(f"{ohms / 1e3:.1f}k" for ohms in values["rc"]) + "}"]
    Path(path).write_text("\n".join(lines) + "\n")


def write_spice(values, path):
    lines = ["* generated by scripts/taps.py; do not edit",
             f".param tap_k={values['k']:.6g} tap_rin={values['rin']:.6g}"]
    lines += [f".param tap_h{i}={weight:.6g} tap_c{i}={comp:.6g} tap_r{i}={ohms:.6g}"
              for i, (weight, comp, ohms) in enumerate(zip(values["realized"], values["compensation"], values["taps"]))]
    names = ["tap_k", "tap_rin"] + [f"tap_{kind}{i}" for i in range(len(values["realized"])) for kind in "hcr"]
    lines += [".csparam " + " ".join(f"{name}={{{name}}}" for name in names[start:start + 6]) for start in range(0, len(names), 6)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--tcl", required=True, help="Tcl parameters for the leaf cells")
    parser.add_argument("--spice", required=True, help="SPICE parameters for the benches")
    args = parser.parse_args(argv)
    values = design()
    write_tcl(values, args.tcl)
    write_spice(values, args.spice)
    print("main taps " + " ".join(f"{weight:.5f}" for weight in values["realized"]))
    print("compensation taps " + " ".join(f"{weight:.4f}" for weight in values["compensation"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
