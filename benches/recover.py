#!/usr/bin/env python3
"""Figures of a whole-modulator run: wake-up time, recovered input, density and power."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import estimator  # noqa: E402
import taps  # noqa: E402

WINDOW = 256
PERIOD = 100e-9


def crossings(time, values, level, rising):
    above = values > level
    found = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - values[found]) / (values[found + 1] - values[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def average(time, values, start, end):
    """Mean of a sampled waveform over [start, end], exact for piecewise-linear samples."""
    integral = np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))])

    def up_to(moment):
        index = min(max(int(np.searchsorted(time, moment)) - 1, 0), len(time) - 2)
        level = np.interp(moment, time, values)
        return integral[index] + (moment - time[index]) * (values[index] + level) / 2

    return float((up_to(end) - up_to(start)) / (end - start))


def longest_run(decisions):
    """Length of the longest run of equal decisions."""
    values = np.asarray(decisions)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no decisions to count runs in")
    ends = np.concatenate([[-1], np.flatnonzero(values[1:] != values[:-1]), [values.size - 1]])
    return int(np.max(np.diff(ends)))


def figures(wave, vdd, vref, expected):
    time = wave["time"]
    half = vdd / 2
    release = crossings(time, wave["v(pd)"], half, False)
    valid = crossings(time, wave["v(valid)"], half, True)
    if len(release) != 1:
        raise ValueError(f"pd fell {len(release)} times, not once")
    if len(valid) < 1:
        raise ValueError("valid never rose")
    edges = crossings(time, wave["v(clk)"], half, True)
    after = np.flatnonzero(edges > valid[0])
    if len(after) < WINDOW + 1:
        raise ValueError(f"the run ends {len(after)} clock edges after valid, short of {WINDOW + 1}")
    first = after[0]
    history = len(taps.main_taps())
    if first < history:
        raise ValueError("valid rose before the chain had a history")
    window_edges = edges[first - history:first + WINDOW]
    bits = np.interp(window_edges + 0.75 * PERIOD, time, wave["v(dout)"])
    if np.any(np.abs(bits - half) < 0.25 * vdd):
        raise ValueError("dout is between levels where it is sampled")
    x_edges = np.interp(edges[first:first + WINDOW + 1], time, wave["v(xdut.outn)"] - wave["v(xdut.outp)"])
    x = x_edges[[0, -1]]
    record = {"window": WINDOW, "period": PERIOD, "tau": taps.RIN * taps.CINT, "full_scale": vref,
              "x_start": x[0], "x_end": x[1], "bits": [1 if bit > half else -1 for bit in bits]}
    recovered = estimator.recover_record(record, taps.design()["realized"])
    start, end = edges[first], edges[first + WINDOW]
    inside = (time >= start) & (time <= end)
    current_vdd = -average(time, wave["i(vdd)"], start, end)
    current_vref = -average(time, wave["i(vref)"], start, end)
    ones = sum(bit > half for bit in bits[history:])
    return record, {
        "valid_us": (valid[0] - release[0]) * 1e6,
        "recovered_fs": recovered,
        "error_pct_fs": abs(recovered - expected) * 100,
        "density": ones / WINDOW,
        "supply_ua": current_vdd * 1e6,
        "vref_ua": current_vref * 1e6,
        "power_mw": (current_vdd * vdd + current_vref * vref) * 1e3,
        "x_peak_v": float(np.max(np.abs(wave["v(xdut.outn)"] - wave["v(xdut.outp)"])[inside])) / 2,
        "x_edge_peak_v": float(np.max(np.abs(x_edges))) / 2,
        "longest_run": longest_run(record["bits"][history:]),
    }


def read_wave(path):
    with open(path) as stream:
        names = stream.readline().split()
        data = np.loadtxt(stream, ndmin=2)
    if data.shape[1] != len(names) or len(data) < 100:
        raise ValueError(f"{path} holds {data.shape} values under {len(names)} names")
    return dict(zip(names, data.T))


def write_record(record, path):
    lines = [f"{key} {record[key]:.9g}" for key in estimator.KEYS]
    lines.append("bits " + " ".join("1" if bit > 0 else "0" for bit in record["bits"]))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text()
    applied = re.findall(r"(?m)^vin_fs\s*=\s*(\S+)", log)
    if len(applied) != 1:
        raise SystemExit("recover: the run log does not state vin_fs once")
    record, values = figures(read_wave(folder / "wave.txt"), float(os.environ["SIGNOFF_VDD"]),
                             float(os.environ["SIGNOFF_VREF"]), float(applied[0]))
    write_record(record, folder / "record.txt")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
