#!/usr/bin/env python3
"""SNDR of the real-number model with block figures from transistor runs at this corner."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import model_run as model  # noqa: E402
import noise as circuit_noise  # noqa: E402
import spectrum  # noqa: E402

POINTS = model.RECORD_POINTS
TONE_HZ = 1e3
AMPLITUDE_FS = 0.5
BAND_HZ = model.BAND_HZ
JITTER_NS = 2.0
SEED = 1

# digital neighbours: white supply noise, drawn once a cycle
SUPPLY_NOISE_MV = 10.0


def stimulus(jitter_ns=JITTER_NS, points=POINTS, noise=None, vref_noise_nv=0.0):
    """The tone with jitter and supply noise, and circuit noise of noise = (white_nv, corner_hz) at the source."""
    tone = spectrum.coherent_bin(TONE_HZ, model.RATE, points)
    white_nv, corner_hz = noise or (0.0, 0.0)
    return tone, {"dc_fs": 0.0, "amplitude_fs": AMPLITUDE_FS, "frequency_hz": tone * model.RATE / points,
                  "jitter_ns": jitter_ns, "supply_noise_mv": SUPPLY_NOISE_MV, "supply_offset_mv": 0.0,
                  "vref_noise_nv": vref_noise_nv, "noise_white_nv": white_nv, "noise_corner_hz": corner_hz,
                  "cycles": points + 1, "seed": SEED}


def conversion(image, parameters, folder, name, jitter_ns=JITTER_NS, points=POINTS, noise=None, vref_noise_nv=0.0):
    """SNDR and tone level of one run, and its decisions."""
    tone, settings = stimulus(jitter_ns, points, noise, vref_noise_nv)
    record = model.run(image, parameters, settings, Path(folder) / f"{name}.txt")
    bits = model.decisions(record, points)
    return spectrum.sndr(bits, model.RATE, BAND_HZ, tone), bits


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vref = float(os.environ["SIGNOFF_VREF"])
    except (KeyError, ValueError) as error:
        sys.exit(f"model: the corner's environment is incomplete ({error})")
    try:
        figures = blocks.measure(header, netlist, folder / "blocks")
        for name, value in figures.items():
            print(f"block {name} = {value:.7g}")
        parameters = model.block_parameters(figures, vref)
        print("model parameters: " + " ".join(f"+{name}={value:.9g}" for name, value in parameters.items()))

        # circuit noise at the source, an estimate from .noise of the held integrator
        settings = blocks.corner(header)
        found = circuit_noise.measure(header, netlist, folder / "noise", settings["vcm"], settings["vref"],
                                      settings["temp"])
        for name, value in found.items():
            print(f"noise {name} = {value:.6g}")
        noise = (found["white_nv"], found["corner_hz"])

        image = model.compile_model(folder)
        fir, _ = conversion(image, parameters, folder, "fir", noise=noise)
        nrz, _ = conversion(image, model.nrz_parameters(parameters), folder, "nrz", noise=noise)
    except (OSError, ValueError, model.ModelError, spectrum.SpectrumError) as error:
        sys.exit(f"model: {error}")
    print(f"tone_bin = {fir['tone_bin']}")
    print(f"signal_dbfs = {fir['signal_dbfs']:.4f}")
    print(f"sndr_db = {fir['sndr_db']:.3f}")
    print(f"sndr_nrz_db = {nrz['sndr_db']:.3f}")


if __name__ == "__main__":
    main()
