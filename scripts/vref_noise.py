#!/usr/bin/env python3
"""SNDR without circuit noise, and the white noise on vref that costs a given loss of SNDR, from the model
with the figures of one model bench run."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "scripts"), str(ROOT / "benches")]

import model_run  # noqa: E402

LOSS_DB = 1.0
# One seeded record reads its SNDR to a few tenths of a dB, which is a large share of a 1 dB loss,
# so the noise power per density squared is taken from probes that lose 4 dB or more.
PROBE_DB = 4.0
PROBES = 2
ROUNDS = 8
FIRST_NV = 1000.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SearchError(RuntimeError):
    """A bench log that lacks the model's figures, or a search that does not close."""


def read_bench(log):
    """Model parameters and the circuit noise (white_nv, corner_hz) that a model bench printed."""
    line = re.search(r"(?m)^model parameters: (.*)$", log)
    if not line:
        raise SearchError("the model bench printed no parameters")
    parameters = {}
    for word in line.group(1).split():
        found = re.fullmatch(rf"\+(\w+)=({NUMBER})", word)
        if not found:
            raise SearchError(f"the model parameter {word!r} is garbled")
        parameters[found.group(1)] = float(found.group(2))
    noise = []
    for name in ("white_nv", "corner_hz"):
        values = re.findall(rf"(?m)^noise {name} = ({NUMBER})\s*$", log)
        if not values:
            raise SearchError(f"the model bench printed no noise {name}")
        noise.append(float(values[-1]))
    return parameters, tuple(noise)


def search(sndr, loss_db=LOSS_DB, first_nv=FIRST_NV):
    """The vref density in nV/rtHz that costs loss_db of sndr(0), with the added noise power taken
    as c D^2 against the noise of sndr(0), and the SNDR of one run at that density."""
    baseline = sndr(0.0)
    density, probes, shares = first_nv, [], []
    for _ in range(ROUNDS):
        value = sndr(density)
        probes.append((density, value))
        added = 10 ** ((baseline - value) / 10) - 1
        if baseline - value >= PROBE_DB:
            shares.append(added / density ** 2)
            if len(shares) == PROBES:
                break
            density *= 1.5
        elif added > 0.05:
            density *= math.sqrt((10 ** ((PROBE_DB + 2) / 10) - 1) / added)
        else:
            density *= 4
    else:
        raise SearchError(f"no {PROBES} runs lost {PROBE_DB} dB or more in {ROUNDS}: {probes}")
    found = math.sqrt((10 ** (loss_db / 10) - 1) / (sum(shares) / len(shares)))
    return {"baseline_db": baseline, "vref_noise_nv": found, "sndr_db": sndr(found), "probes": probes}


def model_sndr(image, parameters, noise, folder):
    import model as bench

    def sndr(density):
        result, _ = bench.conversion(image, parameters, folder, f"vref_{density:.6g}", noise=noise,
                                     vref_noise_nv=density)
        return result["sndr_db"]
    return sndr


def without_circuit_noise(image, parameters, folder):
    return model_sndr(image, parameters, None, folder)(0.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the folder of one model bench run, which holds its command.log")
    parser.add_argument("--folder", default="build/vref_noise")
    parser.add_argument("--loss", type=float, default=LOSS_DB, help="loss of SNDR in dB")
    parser.add_argument("--no-search", action="store_true", help="print only the SNDR without circuit noise")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        parameters, noise = read_bench((Path(args.run) / "command.log").read_text())
        image = model_run.compile_model(folder)
        print(f"without_circuit_noise_db = {without_circuit_noise(image, parameters, folder):.3f}")
        if args.no_search:
            return 0
        found = search(model_sndr(image, parameters, noise, folder), args.loss)
    except (OSError, ValueError, SearchError, model_run.ModelError) as error:
        print(f"vref_noise: {error}", file=sys.stderr)
        return 1
    for density, value in found["probes"]:
        print(f"probe {density:.4g} nV/rtHz: {value:.3f} dB")
    print(f"baseline_db = {found['baseline_db']:.3f}")
    print(f"vref_noise_nv = {found['vref_noise_nv']:.4g}")
    print(f"vref_noise_uv = {found['vref_noise_nv'] * math.sqrt(model_run.BAND_HZ) * 1e-3:.4g}")
    print(f"sndr_db = {found['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
