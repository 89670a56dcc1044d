#!/usr/bin/env python3
"""Compile and run the real-number model in Icarus, and read the record it writes."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import estimator  # noqa: E402
import taps  # noqa: E402

SOURCES = ["model/parameters.svh", "rtl/sequencer.sv", "model/input_network.sv", "model/integrator.sv",
           "model/summer.sv", "model/quantizer.sv", "model/fir_dac.sv", "model/clock_path.sv",
           "model/gotfir_model.sv", "model/model_tb.sv"]
PERIOD = 100e-9
RATE = 1 / PERIOD
RECORD_POINTS = 262144
BAND_HZ = 10e3
RELEASE_NS = 205
WINDOW = 256
# noise values written beyond the decisions, for the wake-up ahead of valid
NOISE_MARGIN = 1024
SOURCE_OHM = 50
FAILURE = re.compile(r"^(ERROR|FATAL|error|sorry)|\$fatal|FATAL", re.M)

# figures of the blocks that pass to the model unchanged
DIRECT = ("rin_kohm", "rff_kohm", "cint_pf", "ota_gain_db", "ota_ugb_mhz", "ota_offset_mv", "psrr_db",
          "comp_delay_ns")


class ModelError(RuntimeError):
    """A model run that failed or wrote a record that can't be read."""


def compile_model(folder):
    image = Path(folder) / "model.vvp"
    image.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *[str(ROOT / source) for source in SOURCES]],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def design_parameters(vref=0.8, source_ohm=0.0):
    """An ideal OTA and comparator with the design weights."""
    design = taps.design()
    values = {"source_ohm": source_ohm, "rin_kohm": taps.RIN * 1e-3, "rff_kohm": taps.RS / (4 * design["k"]) * 1e-3,
              "cint_pf": taps.CINT * 1e12, "ota_gain_db": 1000.0, "ota_ugb_mhz": 1e9, "ota_offset_mv": 0.0,
              "psrr_db": 1000.0, "comp_delay_ns": 0.0, "vref": vref}
    values.update(tap_parameters(design["realized"], [design["k"] * c for c in design["compensation"]]))
    return values


def tap_parameters(main, compensation, feedforward=None):
    """Main and compensation weights; the feedforward cancels the compensation path's DC."""
    values = {f"main_tap{i}": weight for i, weight in enumerate(main)}
    values.update({f"comp_tap{i}": weight for i, weight in enumerate(compensation)})
    values["feedforward"] = sum(compensation) if feedforward is None else feedforward
    return values


def block_parameters(blocks, vref, source_ohm=SOURCE_OHM):
    """Model parameters from the block figures: each weight is the mean of both sides, and the
    summing weights are taken over the weight of the integrator output."""
    values = {name: float(blocks[name]) for name in DIRECT}
    values.update(source_ohm=source_ohm, vref=vref)
    main = [(blocks[f"tap_p{i}"] + blocks[f"tap_n{i}"]) / 2 for i in range(taps.TAPS)]
    compensation = [(blocks[f"sum_c_p{i}"] / blocks["sum_out_p"] + blocks[f"sum_c_n{i}"] / blocks["sum_out_n"]) / 2
                    for i in range(taps.TAPS)]
    feedforward = (blocks["sum_ff_p"] / blocks["sum_out_p"] + blocks["sum_ff_n"] / blocks["sum_out_n"]) / 2
    values.update(tap_parameters(main, compensation, feedforward))
    return values


def nrz_parameters(values):
    """The same model with one NRZ tap of the same full scale and the compensation that its loop needs."""
    gain = PERIOD / (values["rin_kohm"] * values["cint_pf"] * 1e-9)
    scale = sum(values[f"main_tap{i}"] for i in range(taps.TAPS))
    single = [scale] + [0.0] * (taps.TAPS - 1)
    result = dict(values)
    result.update(tap_parameters(single, [gain * c for c in taps.compensation_taps(single)]))
    return result


STIMULUS = ("dc_fs", "amplitude_fs", "frequency_hz", "jitter_ns", "supply_noise_mv", "supply_offset_mv",
            "vref_noise_nv", "noise_white_nv", "noise_corner_hz", "cycles", "seed")


def dc_stimulus(level):
    """A DC input with a clean clock, supply and reference and no circuit noise, over the estimator's window."""
    return {"dc_fs": level, "amplitude_fs": 0, "frequency_hz": 0, "jitter_ns": 0, "supply_noise_mv": 0,
            "supply_offset_mv": 0, "vref_noise_nv": 0, "noise_white_nv": 0, "noise_corner_hz": 0,
            "cycles": WINDOW + 1, "seed": 1}


def noise_sequence(white_nv, corner_hz, count, seed, period=PERIOD):
    """count values in V, one a period, of seeded noise whose one-sided density is
    white^2 (1 + corner / f), shaped in the frequency domain. DC is left out."""
    if white_nv < 0 or corner_hz < 0 or not math.isfinite(white_nv + corner_hz):
        raise ModelError(f"noise of {white_nv:g} nV/rtHz with a corner at {corner_hz:g} Hz can't be drawn")
    points = 1 << max(count - 1, 1).bit_length()
    frequency = np.fft.rfftfreq(points, period)
    density = np.zeros(len(frequency))
    density[1:] = (white_nv * 1e-9) ** 2 * (1 + corner_hz / frequency[1:])
    # a value held for one period has the density 2 sigma^2 T below the band edge
    shaped = np.fft.rfft(np.random.default_rng(seed).standard_normal(points)) * np.sqrt(density / (2 * period))
    return np.fft.irfft(shaped, points)[:count]


def plusargs(arguments):
    return [f"+{name}={float(value):.12g}" for name, value in arguments.items()]


def run(image, parameters, stimulus, output):
    """Run the model; stimulus holds every name of STIMULUS. Circuit noise of noise_white_nv and
    noise_corner_hz at the differential source is written beside output and read by the model."""
    arguments = {**parameters, "release_ns": RELEASE_NS, **stimulus}
    missing = [name for name in STIMULUS if name not in arguments]
    if missing:
        raise ModelError(f"the stimulus lacks {', '.join(missing)}")
    if not all(math.isfinite(float(value)) for value in arguments.values()):
        raise ModelError("every model parameter must be a finite number")
    noise = Path(output).with_suffix(".noise")
    noise.unlink(missing_ok=True)
    if stimulus["noise_white_nv"] > 0:
        values = noise_sequence(stimulus["noise_white_nv"], stimulus["noise_corner_hz"],
                                int(stimulus["cycles"]) + NOISE_MARGIN, int(stimulus["seed"]))
        np.savetxt(noise, values / parameters["vref"], fmt="%.6e")
    command = ["vvp", "-n", str(image), *plusargs(arguments), f"+output={output}",
               f"+input_noise={noise if noise.exists() else 'none'}"]
    Path(output).unlink(missing_ok=True)
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or FAILURE.search(log):
        raise ModelError(f"the model run failed:\n{log}")
    return read_run(output, int(stimulus["cycles"]))


def read_run(path, cycles):
    """Lines of valid, dout and the integrator output, one at each rising edge after pd release."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"no model record: {error}") from None
    lines = [line for line in text.splitlines() if line and not line.startswith("#")]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines])
    except ValueError:
        raise ModelError(f"{path}: a line is not three numbers") from None
    if table.ndim != 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: the record is not rows of valid, dout and the integrator output")
    valid, dout = table[:, 0], table[:, 1]
    if not (np.isin(valid, (0, 1)).all() and np.isin(dout, (0, 1)).all()):
        raise ModelError(f"{path}: valid and dout must be 0 or 1")
    rows = np.flatnonzero(valid == 1)
    if len(rows) < cycles or rows[0] + cycles != len(valid) or not (valid[rows[0]:] == 1).all():
        raise ModelError(f"{path}: {len(rows)} rows after valid, not {cycles} in one run to the end")
    return {"valid": valid.astype(int), "dout": dout.astype(int), "integrator": table[:, 2], "first": int(rows[0])}


def decisions(record, count):
    """The decisions taken at the first `count` edges from the first edge with valid high, as +-1.
    dout on a row is the decision of the edge before."""
    start = record["first"] + 1
    bits = record["dout"][start:start + count]
    if len(bits) != count:
        raise ModelError(f"the record holds {len(bits)} decisions after valid, not {count}")
    return 2 * bits - 1


def integrator_peak(record, count):
    """Largest magnitude of the integrator output, in full scale, at the `count` + 1 edges from
    the first edge with valid high."""
    first = record["first"]
    values = record["integrator"][first:first + count + 1]
    if len(values) != count + 1:
        raise ModelError(f"the record holds {len(values)} integrator samples after valid, not {count + 1}")
    return float(np.max(np.abs(values)))


def recover(record, vref=1.0):
    """The estimator on the 256 cycles from the first edge with valid high, as on transistors."""
    history = taps.TAPS
    first = record["first"]
    if first < history or first + WINDOW + 1 > len(record["dout"]):
        raise ModelError("the record is too short for the window and its history")
    bits = record["dout"][first - history + 1:first + WINDOW + 1]
    fields = {"window": WINDOW, "period": PERIOD, "tau": taps.RIN * taps.CINT, "full_scale": vref,
              "x_start": record["integrator"][first] * vref, "x_end": record["integrator"][first + WINDOW] * vref,
              "bits": [1 if bit else -1 for bit in bits]}
    return estimator.recover_record(fields, taps.design()["realized"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the model with the design weights and an ideal OTA")
    parser.add_argument("--folder", default="build/model")
    parser.add_argument("--dc", type=float, default=0.5, help="DC input in full-scale units")
    parser.add_argument("--plusargs", action="store_true", help="print the design parameters as plusargs and stop")
    args = parser.parse_args(argv)
    if args.plusargs:
        print(" ".join(plusargs(design_parameters())))
        return 0
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        image = compile_model(folder)
        record = run(image, design_parameters(), dc_stimulus(args.dc), folder / "dc.txt")
        print(f"recovered_fs = {recover(record):.6f}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
