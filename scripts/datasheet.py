#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from the last signoff run of signoff/gotfir.toml."""

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import model_run  # noqa: E402
import noise as circuit_noise  # noqa: E402
import spectrum  # noqa: E402
import vref_noise  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
JITTERS_NS = (0.0, 1.0, 2.0, 3.0, 4.0, 5.0)
SOURCES = {"sndr": "model", "sndr_stretch": "model", "tap_weight_error": "extracted array",
           "tap_sum_error": "extracted array", "sequencer_bench": "RTL and gates in Icarus",
           "sequencer_unknowns": "RTL and gates in Icarus", "sequencer_setup": "routed sequencer",
           "sequencer_hold": "routed sequencer", "sequencer_routing": "routed sequencer",
           "input_noise": "{netlists}, .noise estimate"}
# rows judged at typical alone whose bench also ran at these corners for other rows
UNJUDGED_CORNERS = {"active_power": ("slow_cold", "fast_hot")}
PORTS = """| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | analog and logic supply |
| vref | supply | 0.8 V | reference rail of every tap driver, and the differential full scale |
| vcm | input | 0.4 V | common mode of the input and of the integrator |
| inp, inn | input | vcm +- 0.4 V | differential input, about 12.5 kOhm to the macro on each side |
| clk | input | vdd logic | 10 MHz clock, 50% duty |
| pd | input | vdd logic | power-down, active high, asynchronous, high while vdd ramps |
| dout | output | vdd logic | bitstream, changes on the falling edge of clk |
| valid | output | vdd logic | data valid, rises once the wake-up sequence has ended |
"""


class DatasheetError(RuntimeError):
    """A run that lacks what the datasheet needs."""


def need(path):
    if not Path(path).exists():
        raise DatasheetError(f"{path} is missing; run signoff run signoff/gotfir.toml first")
    return Path(path)


def figure(log, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise DatasheetError(f"the run log prints no {name}")
    return float(found[-1])


def rows(run, config):
    limits = tomllib.loads(need(ROOT / "signoff/gotfir.limits.toml").read_text())
    table = {}
    with open(need(run / "spec/values.csv")) as stream:
        for entry in csv.DictReader(stream):
            corner = entry["where"].split()[0]
            table.setdefault(entry["row"], []).append((corner, float(entry["value"]), entry["unit"]))
    return [spec for spec in limits["spec"] + config.get("spec", [])], table


def configuration():
    return tomllib.loads(need(ROOT / "signoff/gotfir.toml").read_text())


def drawn_cells(config):
    """The cells that signoff/gotfir.toml simulates from their extracted layouts."""
    cells = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if not cells:
        raise DatasheetError("signoff/gotfir.toml names no drawn cell")
    return cells


def cornerless_benches(config):
    """Benches that simulate no corner of the specification (Icarus and the flow)."""
    return {bench["name"] for bench in config.get("bench", []) if bench.get("no_corners")}


def in_words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def netlists(drawn):
    return f"extracted {in_words(drawn)}, other cells schematic"


def margin(spec, worst):
    if "min" in spec:
        return worst - spec["min"]
    return spec["max"] - worst


def short_name(spec):
    return re.split(r",| \(", spec["about"])[0]


def bench_of(spec):
    return spec["figure"].split(".")[0]


def unjudged(run, specs):
    """Figures of a typical-only row's bench at the corners where the row is not judged."""
    found = {}
    for spec in specs:
        bench, name = spec["figure"].split(".")
        for corner in UNJUDGED_CORNERS.get(spec["name"], ()):
            folder = run / "spec" / bench / corner
            logs = [folder / log for log in ("command.log", "run.log") if (folder / log).exists()]
            if not logs:
                raise DatasheetError(f"{folder} holds no log of bench {bench}")
            found.setdefault(spec["name"], {})[corner] = figure(logs[0].read_text(), name)
    return found


def judged(spec, values, cornerless):
    """How a row was judged: one run without a corner, one figure at one corner, samples at one corner, or
    over the corners; and that one corner, where there is one."""
    corners = list(dict.fromkeys(corner for corner, _, _ in values))
    if len(values) == 1 and bench_of(spec) in cornerless:
        return "run", None
    if len(values) == 1:
        return "figure", corners[0]
    if len(corners) == 1:
        return "samples", corners[0]
    return "corners", None


def columns(spec, values, cornerless):
    """Minimum, typical and maximum cells. A single figure is printed once, never as a minimum or maximum."""
    numbers = [value for _, value, _ in values]
    typical = [value for corner, value, _ in values if corner == "typical"]
    middle = f"{max(typical) if 'max' in spec else min(typical):.4g}" if typical else "not run"
    kind, corner = judged(spec, values, cornerless)
    if kind == "run":
        return "one run", f"{numbers[0]:.4g}", "one run"
    if kind == "figure":
        shown = middle if corner == "typical" else f"{numbers[0]:.4g} at {corner}"
        return f"{corner} only", shown, f"{corner} only"
    if kind == "samples":
        return f"{min(numbers):.4g} at {corner}", middle, f"{max(numbers):.4g} at {corner}"
    return f"{min(numbers):.4g}", middle, f"{max(numbers):.4g}"


def spec_table(specs, table, drawn, cornerless=(), others=None):
    others = others or {}
    lines = ["| Row | Limit | Minimum | Typical | Maximum | Margin | Unit | From |",
             "|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        values = table.get(spec["name"])
        unit = spec.get("unit", "")
        limit = f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"
        if spec.get("stretch"):
            limit += " (stretch)"
        if not values:
            lines.append(f"| {spec['about']} | {limit} | not measured | | | | {unit} | |")
            continue
        numbers = [value for _, value, _ in values]
        worst = min(numbers) if "min" in spec else max(numbers)
        source = SOURCES.get(spec["name"], "{netlists}").format(netlists=netlists(drawn))
        least, middle, greatest = columns(spec, values, cornerless)
        lines.append(f"| {spec['about']} | {limit} | {least} | {middle} | {greatest} | {margin(spec, worst):.4g} | "
                     f"{unit} | {source} |")
        if spec["name"] in others:
            figures = in_words([f"{value:.4g} {unit} at {corner}" for corner, value in others[spec["name"]].items()])
            lines.append(f"| {short_name(spec)}, the same {bench_of(spec)} runs at the other corners: {figures}, "
                         f"no limit | none | | | | | {unit} | {source} |")
    return "\n".join(lines)


def alone(specs, table, cornerless):
    """The sentences that name the rows judged at one corner or at none."""
    by_corner, sampled, runs = {}, [], []
    for spec in specs:
        values = table.get(spec["name"])
        if not values:
            continue
        kind, corner = judged(spec, values, cornerless)
        if kind == "run":
            runs.append(SOURCES.get(spec["name"], bench_of(spec)))
        elif kind == "figure":
            by_corner.setdefault(corner, []).append(short_name(spec))
        elif kind == "samples":
            sampled.append(f"The row of {short_name(spec)}, worst of {len(values)} mismatch samples, is judged at "
                           f"{corner} alone, and its minimum and maximum are over those samples.")
    sentences = []
    for corner, names in by_corner.items():
        listed = in_words([names[0]] + ["of " + name for name in names[1:]])
        subject = f"The row of {listed} is judged" if len(names) == 1 else f"The rows of {listed} are judged"
        shown = "its figure under Typical" + " with the corner named" * (corner != "typical")
        sentences.append(f'{subject} at {corner} alone, so {"it" if len(names) == 1 else "each"} shows {shown} and '
                         f'"{corner} only" under Minimum and Maximum.')
    sentences += sampled
    if runs:
        sentences.append("Rows of benches that simulate no corner of the specification "
                         f'({", ".join(dict.fromkeys(runs))}) show their one figure under Typical and "one run" under '
                         "Minimum and Maximum.")
    return sentences


def run_minutes(run):
    """Wall minutes of each bench's runs, first file to last, which bound their CPU time."""
    totals = {}
    for folder in sorted((run / "spec").glob("*/*")):
        # links lead to build products made before the run, so only the run's own files count
        times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
        if folder.is_dir() and times:
            bench = folder.parent.name
            spent = (max(times) - min(times)) / 60
            runs, total, longest = totals.get(bench, (0, 0.0, 0.0))
            totals[bench] = (runs + 1, total + spent, max(longest, spent))
    return totals


def jitter_point(arguments):
    image, parameters, noise, folder, nrz, jitter = arguments
    import model as bench
    values = model_run.nrz_parameters(parameters) if nrz else parameters
    name = f"{'nrz' if nrz else 'fir'}_{jitter:g}"
    result, _ = bench.conversion(Path(image), values, folder, name, jitter, noise=noise)
    return nrz, jitter, result["sndr_db"]


def noise_plot(run, output):
    """Input-referred density of the noise bench at every corner, and its in-band figures."""
    figures = {}
    figure_, axes = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        folder = need(run / "spec/noise" / corner)
        frequency, density = circuit_noise.read_spectrum(need(folder / "noise.dat").read_text())
        log = need(folder / "command.log").read_text()
        figures[corner] = {name: figure(log, name) for name in ("input_noise_uv", "density_1khz_nv", "white_nv",
                                                               "corner_hz")}
        axes.loglog(frequency, density * 1e9, label=f"{corner}, {figures[corner]['input_noise_uv']:.1f} uV rms")
    axes.axvline(circuit_noise.LOWEST_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set(xlabel="frequency (Hz)", ylabel="nV/rtHz, differential",
             title="input-referred noise, .noise estimate of the held integrator")
    axes.legend()
    figure_.tight_layout()
    figure_.savefig(output / "datasheet_noise.png")
    plot.close(figure_)
    return figures


def least(values):
    """The corner of the least first figure."""
    return min(CORNERS, key=lambda corner: values[corner][0])


def quiet_point(arguments):
    image, log, folder = arguments
    parameters, _ = vref_noise.read_bench(log)
    return vref_noise.without_circuit_noise(Path(image), parameters, Path(folder))


def reference_noise(run, scratch, jobs):
    """sndr_db of the model bench and the model's SNDR without circuit noise at every corner, and
    the vref noise that costs 1 dB at the corner of least SNDR."""
    logs = {corner: need(run / "spec/model" / corner / "command.log").read_text() for corner in CORNERS}
    folder = scratch / "vref"
    folder.mkdir(parents=True, exist_ok=True)
    image = model_run.compile_model(folder)
    tasks = [(str(image), logs[corner], folder / corner) for corner in CORNERS]
    for corner in CORNERS:
        (folder / corner).mkdir(exist_ok=True)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        quiet = list(pool.map(quiet_point, tasks))
    sndr = {corner: (figure(logs[corner], "sndr_db"), value) for corner, value in zip(CORNERS, quiet)}
    worst = least(sndr)
    parameters, noise = vref_noise.read_bench(logs[worst])
    found = vref_noise.search(vref_noise.model_sndr(image, parameters, noise, folder))
    return worst, sndr, found


def plots(run, output, scratch, jobs):
    import model as bench
    model_folder = need(run / "spec/model/typical")
    log = need(model_folder / "command.log").read_text()
    parameters, noise = vref_noise.read_bench(log)

    # spectrum of the sign-off run
    record = model_run.read_run(need(model_folder / "fir.txt"), bench.POINTS + 1)
    bits = model_run.decisions(record, bench.POINTS)
    frequency, level = spectrum.density(bits, model_run.RATE)
    result = spectrum.sndr(bits, model_run.RATE, bench.BAND_HZ)
    figure_, axes = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.4)
    axes.axvline(bench.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set(xlabel="frequency (Hz)", ylabel="power per bin (dBFS)",
             title=f"model at typical, -6 dBFS, 2 ns rms jitter: SNDR {result['sndr_db']:.1f} dB in 10 kHz")
    figure_.tight_layout()
    figure_.savefig(output / "datasheet_spectrum.png")
    plot.close(figure_)

    # sndr against jitter, FIR and NRZ on the same model
    scratch.mkdir(parents=True, exist_ok=True)
    image = model_run.compile_model(scratch)
    tasks = [(str(image), parameters, noise, scratch, nrz, jitter) for nrz in (False, True) for jitter in JITTERS_NS]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        points = list(pool.map(jitter_point, tasks))
    figure_, axes = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    for nrz, label in ((False, "8-tap FIR DAC"), (True, "one NRZ tap")):
        axes.plot(JITTERS_NS, [sndr for kind, _, sndr in points if kind == nrz], "o-", label=label)
    axes.axhline(56, color="grey", linestyle="--", linewidth=0.8)
    axes.set(xlabel="rms clock-edge jitter (ns)", ylabel="SNDR in 10 kHz (dB)",
             title="model at typical, -6 dBFS, block figures of the sign-off run")
    axes.legend()
    figure_.tight_layout()
    figure_.savefig(output / "datasheet_jitter.png")
    plot.close(figure_)

    # wake-up waveform on transistors
    import recover
    wave = recover.read_wave(need(run / "spec/wakeup/typical/wave.txt"))
    figure_, axes = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    time = wave["time"] * 1e6
    axes.plot(time, wave["v(pd)"], label="pd", linewidth=0.8)
    axes.plot(time, wave["v(valid)"], label="valid", linewidth=0.8)
    axes.plot(time, (wave["v(xdut.outn)"] - wave["v(xdut.outp)"]) * 5, label="integrator, outn - outp, x5",
              linewidth=0.4)
    axes.set(xlabel="time (us)", ylabel="V", title="wake-up at +0.5 FS, typical (transistors)")
    axes.legend(loc="center right")
    figure_.tight_layout()
    figure_.savefig(output / "datasheet_wakeup.png")
    plot.close(figure_)
    return points, result


def layout_pictures(output, drawn):
    lines = []
    for cell in drawn:
        picture = f"{cell}_layout.png"
        if not (output / picture).exists():
            raise DatasheetError(f"{output / picture} is missing; make figures draws it")
        lines += [f"![{cell.replace('_', ' ')} layout]({picture})", ""]
    return lines


def commit_of(run):
    root = run.resolve().parent.parent.parent
    done = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def write(run, output, scratch, jobs):
    report = json.loads(need(run / "report.json").read_text())
    config = configuration()
    specs, table = rows(run, config)
    drawn = drawn_cells(config)
    cornerless = cornerless_benches(config)
    others = unjudged(run, specs)
    points, result = plots(run, output, scratch, jobs)
    noise = noise_plot(run, output)
    worst, sndr, reference = reference_noise(run, scratch, jobs)
    powerdown = need(run / "spec/powerdown/fast_hot_temp_85/run.log").read_text()
    minutes = run_minutes(run)
    commit = commit_of(run)
    verdict = report["verdict"]
    jitter = {(nrz, value): sndr for nrz, value, sndr in points}
    lines = [
        "<!-- generated by scripts/datasheet.py (make datasheet) from the signoff run named below; do not edit -->",
        "",
        "# gotfir datasheet",
        "",
        "gotfir is a hard macro on IHP SG13G2: a first-order, single-bit, fully differential "
        "continuous-time delta-sigma modulator that converts a 10 kHz band to a 10 MHz bitstream. Its "
        "feedback DAC is an 8-tap FIR filter on a flip-flop chain, so a timing error of a clock edge "
        "integrates a small step instead of a full-scale one, and a compensation tap set restores the "
        "first-order noise transfer function. A power-down pin stops the clock and every bias, and a "
        "wake-up sequencer raises valid once the loop has settled.",
        "",
        f"Every figure below is from `signoff run signoff/gotfir.toml` on commit {commit}, which ended in "
        f"SIGNOFF {verdict}, at typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and "
        f"fast_hot (ff, 1.32 V, 85 C, bcs passives). Transistor figures hold {in_words(drawn)} "
        "from their extracted layouts (capacitance only) and every other cell from its schematic. The SNDR "
        "rows come from the real-number model, fed by block runs on the same netlists at the same corner.",
        "",
        "## Block diagram",
        "",
        "```",
        " inp/inn --> tap_array (Rin, 16 main taps and drivers) --> integrator (Miller OTA, 2 x 20 pF)",
        "                 ^                                              |",
        "                 |                                comp_sum (Rs, Rff, 16 compensation taps)",
        "                 |                                              |",
        "           fir_dac (8 flip-flops on the falling edge) <-- quantizer (StrongARM, SR latch) --> dout",
        " clk, pd --> clocking (clock stopped by pd, gated by run) --> sequencer --> valid",
        "             bias (self-biased reference with start-up and power-down)",
        "```",
        "",
        "## Ports",
        "",
        PORTS,
        "## Specification",
        "",
        " ".join(["Where a row is judged at the three corners, minimum and maximum are over them and, where it "
                  "holds 50 mismatch samples, over every sample. Typical is the typical corner, its worst sample "
                  "where there are samples. The margin is that of the worst figure.",
                  *alone(specs, table, cornerless)]),
        "",
        spec_table(specs, table, drawn, cornerless, others),
        "",
        "## Conditions",
        "",
        "The recovered input is taken with each input driven from a 50 ohm source with 1 pF at the pin. "
        f"In power-down each input draws {figure(powerdown, 'input_ua'):.1f} uA at fast_hot and 85 C from "
        "its source, through the parked taps and the feedforward resistors. That current is not a supply "
        "current and is not in the power-down row.",
        "",
        "The SNDR runs hold 0.5 FS at the source at 1029.97 Hz (bin 27 of 262144), 2 ns rms of white "
        "jitter on every clock edge, 10 mV rms of white supply noise and the circuit noise of the noise "
        "bench at the same corner (see Noise), and the spectrum is taken with a four-term Blackman-Harris "
        "window.",
        "",
        "## Curves",
        "",
        "![spectrum](datasheet_spectrum.png)",
        "",
        f"The FIR DAC holds {jitter[(False, 2.0)]:.1f} dB at 2 ns and {jitter[(False, 5.0)]:.1f} dB at "
        f"5 ns of rms jitter, where one NRZ tap gives {jitter[(True, 2.0)]:.1f} dB and "
        f"{jitter[(True, 5.0)]:.1f} dB (model at typical, block figures of the same run).",
        "",
        "![sndr against jitter](datasheet_jitter.png)",
        "",
        "![wake-up](datasheet_wakeup.png)",
        "",
        *layout_pictures(output, drawn),
        "## Noise",
        "",
        "ngspice's devices are silent in transient and it has no periodic noise analysis, so the circuit "
        "noise is an estimate from .noise of the integrator held at its centre with the DAC at all ones, "
        "its tap array, drivers, summing network, OTA and bias around it. It is referred to the "
        "differential source behind the two 50 ohm resistors and integrated from the lowest bin that the "
        f"SNDR counts ({circuit_noise.LOWEST_HZ:.0f} Hz) to 10 kHz. The model adds a seeded sequence of "
        "the fitted density at its source, so the SNDR rows include it.",
        "",
        "| Corner | In band, uV rms | At 1 kHz, nV/rtHz | White, nV/rtHz | 1/f corner, kHz | SNDR | SNDR without circuit noise |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += [f"| {corner} | {noise[corner]['input_noise_uv']:.1f} | {noise[corner]['density_1khz_nv']:.0f} | "
              f"{noise[corner]['white_nv']:.0f} | {noise[corner]['corner_hz'] / 1e3:.1f} | {sndr[corner][0]:.2f} dB | "
              f"{sndr[corner][1]:.2f} dB |" for corner in CORNERS]
    lines += [
        "",
        "![input-referred noise](datasheet_noise.png)",
        "",
        f"White noise on vref of {reference['vref_noise_nv']:.0f} nV/rtHz "
        f"({reference['vref_noise_nv'] * 0.1:.0f} uV rms in 10 kHz) costs 1 dB of SNDR at {worst}, against "
        f"{reference['baseline_db']:.2f} dB without it. The figure is taken from the noise power of model "
        "runs that lose 4 dB or more, because one seeded record reads its SNDR only to a few tenths of a dB "
        "(scripts/vref_noise.py on the model bench of the same run).",
        "",
        "## CPU time",
        "",
        "Wall minutes of each bench's single-threaded runs, first file to last, which bound their CPU time.",
        "",
        "| Bench | Runs | Minutes in all | Longest run, minutes |",
        "|---|---|---|---|",
    ]
    lines += [f"| {bench} | {runs} | {total:.1f} | {longest:.1f} |"
              for bench, (runs, total, longest) in sorted(minutes.items(), key=lambda item: -item[1][1])]
    lines.append("")
    (output / "datasheet.md").write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/gotfir", help="the signoff run folder")
    parser.add_argument("--output", default="doc")
    parser.add_argument("--scratch", default="build/datasheet")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        write(Path(args.run), Path(args.output), Path(args.scratch), args.jobs)
    except (DatasheetError, model_run.ModelError, spectrum.SpectrumError, vref_noise.SearchError, OSError, KeyError,
            ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
