#!/usr/bin/env python3
"""Closed-integrator supply rejection at 10 kHz and the centred input, with the DAC held at a full code."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 10e3

# A cold operating point at -40 C fails in about one slow_cold sample in six, so the first point
# is solved at room temperature and carried to the corner by a temperature sweep.
ROOM = 27
TEMPERATURE_STEPS = 10

# All ones balances near inp - inn = +vref, so the search starts there and brackets the
# offsets that mismatch and the driver resistances can add. All zeros mirrors both.
BRACKET = (-0.015, 0.025)
COARSE_STEP = 0.25e-3
COARSE_POINTS = 24
FINE_POINTS = 12
SWEEPS = 12
ROUNDS = 6
TOLERANCE = 4e-3
# The operating point is solved to reltol, which the open-loop gain lifts to a few mV
# at the output, so the search stops there.
RESIDUAL_LIMIT = 10e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|transient op|\bnan\b|"
                     r"no such vector|undefined parameter|unable to open", re.I | re.M)


def held_gates(code):
    """Driver gates of the p and n sides for a DAC held at all ones (1) or all zeros (0)."""
    if code not in (0, 1):
        raise ValueError(f"the held code must be 0 or 1, not {code}")
    high, low = (["vdd"] * 8, ["0"] * 8) if code == 1 else (["0"] * 8, ["vdd"] * 8)
    return " ".join(high + low)


def circuit(header, netlist, vcm, nodesets=(), code=1):
    gates = held_gates(code)
    guesses = "".join(f".nodeset v({node})={volts:.10g}\n" for node, volts in nodesets)
    return f"""gotfir closed-integrator supply rejection, dac held at a full code
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'integrator.spice'}
.options method=gear reltol=1e-4

vdd vdd 0 dc {{vdd}} ac 0
vrefsrc vref 0 {{vref}}
vcmsrc cm 0 {{vcm}}
xbias vdd 0 ibias vdd 0 bias

* differential input around vcm from 50 ohm each side, moved off the centre by voffset
vinp inpdc 0 dc {vcm} ac 0
vinn inndc 0 dc {vcm} ac 0
voffset offset 0 dc 0
einp inpsrc inpdc offset 0 0.5
einn innsrc inndc offset 0 -0.5
rinp inpsrc inp 50
rinn innsrc inn 50

* at all ones every p-side tap to vss and every n-side tap to vref, gates from vdd as in the modulator
xtaps inp inn vgp vgn {gates} vref 0 tap_array
xdut vgp vgn outp outn cm ibias vdd 0 0 vdd vdd 0 integrator
xsum outp outn inp inn sa sb {gates} vref 0 comp_sum
{guesses}"""


def control(vcm, centre, lines, stepping=(0, 0), saved=()):
    # A zero optran step makes a failed operating point stop the run, because ngspice's transient
    # fallback returns an integrator that is still ramping. Past the first point Newton starts from a
    # solved neighbour, without gmin or source stepping.
    gmin, source = stepping
    return "\n".join([".control", f"optran 1 {gmin} {source} 0 1u 0", "set numdgt=10",
                      f"alter vinp dc = {vcm + centre / 2:.9g}", f"alter vinn dc = {vcm - centre / 2:.9g}",
                      *[f"save v({node})" for node in saved], *lines, ".endc", ".end", ""])


def first_guess(header, netlist, vcm, centre, temperature=ROOM, stepping=(0, 1), code=1):
    """A deck that solves the centre at room temperature and follows it to the corner temperature."""
    step = (temperature - ROOM) / TEMPERATURE_STEPS or 1
    return circuit(header, netlist, vcm, code=code) + control(
        vcm, centre, [f"dc temp {ROOM} {temperature:.9g} {step:.9g}", "print line all"], stepping)


def sweep(header, netlist, vcm, centre, start, stop, step, code=1):
    """A deck that follows the input offset in even steps from a solved point."""
    offset, _, solution = start
    return circuit(header, netlist, vcm, solution.items(), code) + control(
        vcm, centre, [f"dc voffset {offset:.9g} {stop:.9g} {step:.9g}", "print line all"], saved=solution)


def measure(header, netlist, vcm, centre, offset, solution, frequency=FREQUENCY, code=1):
    """A deck that solves one offset, and runs the two ac analyses there if the output is centred."""
    saved = list(solution) + [node for node in ("inp", "inn") if node not in solution]
    return circuit(header, netlist, vcm, solution.items(), code) + control(vcm, centre, f"""alter voffset dc = {offset:.9g}
op
print line all
let out = v(outp) - v(outn)
let centre = {centre} + ({offset:.9g})
let pins = v(inp) - v(inn)
echo centre_input_v = $&centre
echo pin_input_v = $&pins
echo residual_v = $&out
if abs(out) lt {TOLERANCE}
  alter vdd acmag = 1
  ac lin 1 {frequency:g} {frequency:g}
  let from_vdd = mag(v(outp) - v(outn))
  echo gain_vdd = $&from_vdd

  alter vdd acmag = 0
  alter vinp acmag = 0.5
  alter vinn acmag = 0.5
  alter vinn acphase = 180
  ac lin 1 {frequency:g} {frequency:g}
  let from_input = mag(v(outp) - v(outn))
  echo gain_input = $&from_input
end""".split("\n"), saved=saved)


def vectors(log):
    """Every vector that a log prints, as 'name = value' or as print line's 'name = ( values )' over several lines."""
    found = {}
    for name, single, listed in re.findall(rf"^(\S+) = (?:({NUMBER})\s*$|\(([^)]*)\))", log, re.M):
        found[name] = [float(single)] if single else [float(word) for word in listed.split()]
    return found


def nodesets(log):
    """Node voltages at the last point of a log, without the devices' own internal nodes, the branch currents and the sweep."""
    found = [(name, values[-1]) for name, values in vectors(log).items()
             if "#" not in name and not name.startswith("i(") and not name.endswith("-sweep")]
    if not any(name == "outp" for name, _ in found):
        raise ValueError("the log holds no node voltages")
    return found


def figures(log, full_scale):
    """psrr_db, the centred input and its error against full_scale from an ngspice log.

    full_scale is the input in volts that ideal devices centre at for the held code (+vref at all
    ones, -vref at all zeros). The error is taken at the pins, after the 50 ohm source, in percent
    of the differential reference rail. A failed run or an uncentred output raises ValueError."""
    failed = FAILURE.search(log)
    if failed:
        raise ValueError(f"ngspice failed: {failed.group(0).strip()}")
    if not full_scale:
        raise ValueError("the full-scale code is zero")
    found = {}
    for name in ("centre_input_v", "pin_input_v", "residual_v", "gain_vdd", "gain_input"):
        values = re.findall(rf"^{name} = ({NUMBER})\s*$", log, re.M)
        if not values:
            raise ValueError(f"the log has no {name}")
        found[name] = float(values[-1])
    if not all(math.isfinite(value) for value in found.values()):
        raise ValueError("a figure is not a number")
    if abs(found["residual_v"]) > RESIDUAL_LIMIT:
        raise ValueError(f"the output was not centred: {found['residual_v']:g} V left at the end of the search")
    if found["gain_vdd"] <= 0 or found["gain_input"] <= 0:
        raise ValueError("a gain is zero")
    return {"psrr_db": 20 * math.log10(found["gain_input"] / found["gain_vdd"]),
            "centre_input_v": found["centre_input_v"],
            "pin_input_v": found["pin_input_v"],
            "centre_error_pct_fs": 100 * abs(found["pin_input_v"] - full_scale) / abs(full_scale)}


def held_code(text):
    """The held code from the bench parameter dac, which signoff passes as a number."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"dac = {text!r} is not a number") from None
    if value not in (0, 1):
        raise ValueError(f"dac = {text} must be 1 (all ones) or 0 (all zeros)")
    return int(value)


def run(folder, name, text, strict=True):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = FAILURE.search(log)
    if strict and done.returncode != 0:
        raise ValueError(f"ngspice exited with {done.returncode} on {path}")
    if strict and failed:
        raise ValueError(f"ngspice failed on {path}: {failed.group(0).strip()}")
    return log, bool(failed or done.returncode)


def points(log, nodes, scale=None):
    """(scale, outp - outn, node voltages) for every point that a run printed before it ended or failed."""
    found = vectors(log)
    if not all(name in found for name in (nodes + [scale] if scale else nodes)):
        return []
    rows = [dict(zip(nodes, values)) for values in zip(*(found[node] for node in nodes))]
    solved = []
    for value, row in zip(found[scale] if scale else [None] * len(rows), rows):
        if not all(math.isfinite(volts) for volts in row.values()):
            break
        solved.append((value, row["outp"] - row["outn"], row))
    return solved


def crossing(found):
    """The first two neighbouring points whose outputs have opposite signs."""
    for before, after in zip(found, found[1:]):
        if (before[1] > 0) != (after[1] > 0):
            return before, after
    return None


def track(folder, deck, name, start, limit, step, count):
    """Sweep the offset from a solved point toward limit, count steps a run, until the output changes sign.

    A sweep that stops on a point where Newton fails is taken up again from its last solved point
    with a quarter of the step."""
    found, size = [start], step
    for attempt in range(SWEEPS):
        if crossing(found):
            return crossing(found)
        here = found[-1][0]
        if abs(limit - here) < abs(step) / 2:
            raise ValueError(f"the output keeps its sign from offset {start[0]:g} V to {limit:g} V")
        stop = min(here + size * count, limit) if step > 0 else max(here + size * count, limit)
        log, failed = run(folder, f"{name}{attempt}", deck(found[-1], stop, size), strict=False)
        more = points(log, list(start[2]), "v-sweep")
        if not more:
            raise ValueError(f"the {name} sweep could not start again from offset {here:g} V")
        found += more[1:]
        size = size / 4 if failed else step
    raise ValueError(f"the {name} sweep did not pass offset {found[-1][0]:g} V in {SWEEPS} runs")


def search(folder, header, netlist, vcm, vref, temperature, code=1):
    """Centre the held integrator: the last log, the offset at the source, the node voltages that
    solved it and the full-scale input of the code. A search that fails raises ValueError."""
    centre = vref if code == 1 else -vref
    bracket = BRACKET if code == 1 else (-BRACKET[1], -BRACKET[0])

    def deck(start, stop, step):
        return sweep(header, netlist, vcm, centre, start, stop, step, code)

    # centre guess at the corner temperature, with gmin stepping if source stepping fails
    for stepping in ((0, 1), (1, 0)):
        log, failed = run(folder, "guess", first_guess(header, netlist, vcm, centre, temperature, stepping, code),
                          strict=False)
        if not failed:
            break
    else:
        raise ValueError(f"ngspice found no operating point at the centre guess, see {folder / 'guess.log'}")
    nodes = [name for name, _ in nodesets(log)]
    reached, output, solution = points(log, nodes, "temp-sweep")[-1]
    if abs(reached - temperature) > 1e-6:
        raise ValueError(f"the temperature sweep ended at {reached:g} C")
    start = (0.0, output, solution)

    # coarse sweep toward the sign change, then a fine one across the step that crossed
    limit = bracket[1] if start[1] > 0 else bracket[0]
    before, after = track(folder, deck, "bracket", start, limit, math.copysign(COARSE_STEP, limit), COARSE_POINTS)
    before, after = track(folder, deck, "fine", before, after[0], (after[0] - before[0]) / FINE_POINTS, FINE_POINTS)

    # false position, each point started from the solution interpolated between its neighbours
    for attempt in range(ROUNDS):
        share = before[1] / (before[1] - after[1])
        offset = before[0] + (after[0] - before[0]) * share
        guess = {node: volts + (after[2][node] - volts) * share for node, volts in before[2].items()}
        log, _ = run(folder, "psrr", measure(header, netlist, vcm, centre, offset, guess, code=code), strict=False)
        found = points(log, nodes)
        if not found:
            # Newton missed from the interpolated solution, so the neighbours are solved closer first
            before, after = track(folder, deck, f"closer{attempt}", before, after[0],
                                  (after[0] - before[0]) / FINE_POINTS, FINE_POINTS)
            continue
        middle = (offset, *found[0][1:])
        if abs(middle[1]) < TOLERANCE:
            return log, offset, guess, centre
        if (middle[1] > 0) == (before[1] > 0):
            before = middle
        else:
            after = middle
    raise ValueError(f"the output was not centred after {ROUNDS} rounds of the search")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vcm, vref = float(os.environ["SIGNOFF_VCM"]), float(os.environ["SIGNOFF_VREF"])
    temperature = float(os.environ.get("SIGNOFF_TEMP", ROOM))

    try:
        code = held_code(os.environ.get("SIGNOFF_DAC", "1"))
        log, _, _, centre = search(folder, header, netlist, vcm, vref, temperature, code)
        values = figures(log, centre)
    except ValueError as error:
        sys.exit(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
