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


INCLUDE = re.compile(r"(?im)^\.include\s+(\S+)[ \t]*$")
SEQUENCER_CYCLES = 8


def inlined(path):
    """A deck file with the project's includes read in and $ROOT set, as signoff reads a bench deck."""
    text = path.read_text().replace("$ROOT", str(ROOT))
    return INCLUDE.sub(lambda match: inlined((path.parent / match[1]).resolve()), text)


def ngspice(deck, folder, log):
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    failed = FAILURE.search(text)
    if done.returncode != 0 or failed:
        raise RuntimeError(f"{deck.name} failed ({failed.group(0) if failed else done.returncode}), see {folder / log}")


def sequencer_current(header, netlist, folder):
    """Mean vdd current of the routed sequencer's core on transistors, over whole cycles after valid.

    The core runs in Icarus in the whole-modulator run, so its own run here takes it through the
    same clock and release, and its current is added to that run's."""
    body = (ROOT / "benches" / "modulator_body.sp").read_text()
    timing = re.search(r"(?m)^\.param period=.*$", body)[0]
    stop = 5.2e-6
    deck = folder / "sequencer.sp"
    deck.write_text("\n".join([
        "gotfir sequencer core on transistors through the wake-up sequence",
        f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'clocking.spice'}",
        f".include {ROOT / 'build' / 'sequencer_core.spice'}",
        ".options method=gear reltol=1e-3 klu", timing,
        "vdd vdd 0 {vdd}", "vcore vcore 0 {vdd}",
        f".include {ROOT / 'benches' / 'clock.sp'}", "rclk clk_s clk 100",
        "vpd pd_s 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)", "rpd pd_s pd 100",
        "xclocking clk pd run seq_clk gclk chain_clk vdd 0 clocking",
        "xcore seq_clk pd bias_en_q int_rst_q run_q valid_q vcore 0 sequencer_core",
        *(f"x{port} {port} {port}_q vdd 0 sg13g2_buf_1" for port in ("bias_en", "int_rst", "run", "valid")),
        f".tran 0.5n {stop:.6g} 0 10n",
        ".save v(clk) v(valid) i(vcore)",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata sequencer.txt v(clk) v(valid) i(vcore)", "rusage all", ".endc", ".end", ""]))
    ngspice(deck, folder, "sequencer.log")
    wave = recover.read_wave(folder / "sequencer.txt")
    time = wave["time"]
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    valid = recover.crossings(time, wave["v(valid)"], half, True)
    edges = recover.crossings(time, wave["v(clk)"], half, True)
    if len(valid) != 1:
        raise RuntimeError(f"valid rose {len(valid)} times in the sequencer's own run, not once")
    after = edges[edges > valid[0]]
    if len(after) < SEQUENCER_CYCLES + 1:
        raise RuntimeError("the sequencer's own run ends too soon after valid")
    return recover.average(time, wave["i(vcore)"], after[0], after[SEQUENCER_CYCLES]), valid[0]


def transistors(header, netlist, folder, vin_fs):
    # ngspice only warns when d_cosim finds no image, and the outputs then stay low
    image = ROOT / "build" / "sequencer_cosim.vvp"
    if not image.is_file():
        raise RuntimeError(f"{image} is missing (make netlist builds it)")
    deck = folder / "run.sp"
    deck.write_text("\n".join([f"gotfir wake-up at {vin_fs:+g} FS", f".include {header}", f".include {netlist}",
                               f".param vin_fs={vin_fs:.9g}", inlined(ROOT / "benches" / "modulator_body.sp"),
                               ".control", "rusage all", ".endc", ".end", ""]))
    ngspice(deck, folder, "run.log")
    wave = recover.read_wave(folder / "wave.txt")

    current, valid = sequencer_current(header, netlist, folder)
    cosimulated = recover.crossings(wave["time"], wave["v(valid)"], float(os.environ["SIGNOFF_VDD"]) / 2, True)
    if len(cosimulated) < 1:
        raise RuntimeError("valid never rose in the whole-modulator run")
    if abs(cosimulated[0] - valid) > recover.PERIOD / 4:
        raise RuntimeError(f"valid rose at {valid:.6g} s with the core on transistors and at {cosimulated[0]:.6g} s co-simulated")
    print(f"sequencer_ua = {-current * 1e6:.6g}")

    # The core's mean current is added at every point, and the figures average only whole cycles
    # after valid, where it holds.
    wave["i(vdd)"] = wave["i(vdd)"] + current
    return wave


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
