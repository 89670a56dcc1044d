#!/usr/bin/env python3
"""Whole modulator from power-down release on transistors, then the model at the same corner and
input, both recovered by the same estimator."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import model_run as model  # noqa: E402
import recover  # noqa: E402

VIN_FS = 0.5
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|transient op|"
                     r"no such vector|undefined parameter|unable to open|could not find", re.I | re.M)


def transistors(header, netlist, folder, vin_fs):
    deck = folder / "run.sp"
    deck.write_text("\n".join([f"gotfir wake-up at {vin_fs:+g} FS", f".include {header}", f".include {netlist}",
                               f".param vin_fs={vin_fs:.9g}", f".include {ROOT / 'benches' / 'modulator_body.sp'}",
                               ".end", ""]))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failed = FAILURE.search(log)
    if done.returncode != 0 or failed:
        raise RuntimeError(f"the transistor run failed ({failed.group(0) if failed else done.returncode}), see {folder / 'run.log'}")
    return recover.read_wave(folder / "wave.txt")


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
        vin_fs = float(os.environ.get("SIGNOFF_VIN_FS", VIN_FS))
    except (KeyError, ValueError) as error:
        sys.exit(f"wakeup: the corner's environment is incomplete ({error})")
    try:
        wave = transistors(header, netlist, folder, vin_fs)
        record, values = recover.figures(wave, vdd, vref, vin_fs)
        recover.write_record(record, folder / "record.txt")
        for name, value in values.items():
            print(f"{name} = {value:.6g}")

        figures = blocks.measure(header, netlist, folder / "blocks")
        parameters = model.block_parameters(figures, vref)
        print("model parameters: " + " ".join(f"+{name}={value:.9g}" for name, value in parameters.items()))
        image = model.compile_model(folder)
        run = model.run(image, parameters, model.dc_stimulus(vin_fs), folder / "model.txt")
        recovered = model.recover(run, vref)
        model_run_length = recover.longest_run(model.decisions(run, recover.WINDOW))
        model_peak = model.integrator_peak(run, recover.WINDOW) * vref / 2
    except (OSError, ValueError, RuntimeError, model.ModelError) as error:
        sys.exit(f"wakeup: {error}")
    print(f"model_recovered_fs = {recovered:.6g}")
    print(f"model_gap_pct_fs = {abs(recovered - values['recovered_fs']) * 100:.6g}")
    print(f"model_longest_run = {model_run_length}")
    print(f"model_x_edge_peak_v = {model_peak:.6g}")
    print(f"run_margin = {model_run_length + 1 - values['longest_run']}")


if __name__ == "__main__":
    main()
