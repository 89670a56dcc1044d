#!/usr/bin/env python3
"""Closed-integrator supply rejection at 10 kHz with the DAC held at all ones."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 10e3

# The held code balances near inp - inn = +vref, so the search starts there and
# brackets the offsets that mismatch and the driver resistances can add.
BRACKET = (-0.015, 0.025)
STEPS = 16
LINEAR = 0.2
TOLERANCE = 4e-3
# The operating point is solved to reltol, which the open-loop gain lifts to a few mV
# at the output, so the search stops there.
RESIDUAL_LIMIT = 10e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"no such vector|undefined parameter|unable to open", re.I | re.M)


def solve(offset, result, vcm, centre):
    """Control lines that set the input to the centre plus an offset, find the operating point and keep the output."""
    return "\n".join([
        f"let drive = {vcm} + ({centre} + ({offset})) / 2",
        "alter vinp dc = $&drive",
        f"let drive = {vcm} - ({centre} + ({offset})) / 2",
        "alter vinn dc = $&drive",
        "op",
        "let out = v(outp) - v(outn)",
        f'set {result} = "$&out"',
    ])


def circuit(header, netlist, vcm, nodesets=()):
    gates = " ".join(["vdd"] * 8 + ["0"] * 8)
    guesses = "".join(f".nodeset v({node})={volts:.6g}\n" for node, volts in nodesets)
    return f"""gotfir closed-integrator supply rejection, dac held at all ones
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'integrator.spice'}
.options method=gear reltol=1e-4

vdd vdd 0 dc {{vdd}} ac 0
vrefsrc vref 0 {{vref}}
vcmsrc cm 0 {{vcm}}
xbias vdd 0 ibias vdd 0 bias

* differential input around vcm from 50 ohm each side
vinp inpsrc 0 dc {vcm} ac 0
vinn innsrc 0 dc {vcm} ac 0
rinp inpsrc inp 50
rinn innsrc inn 50

* every p-side tap to vss and every n-side tap to vref, gates from vdd as in the modulator
xtaps inp inn vgp vgn {gates} vref 0 tap_array
xdut vgp vgn outp outn cm ibias vdd 0 0 vdd vdd 0 integrator
xsum outp outn inp inn sa sb {gates} vref 0 comp_sum
{guesses}"""


def first_guess(header, netlist, vcm, centre):
    """A deck that solves the operating point at the centre guess and prints every node."""
    drive = "\n".join([f"alter vinp dc = {vcm + centre / 2:.9g}", f"alter vinn dc = {vcm - centre / 2:.9g}"])
    return circuit(header, netlist, vcm) + f"""
.control
{drive}
op
print all
.endc
.end
"""


def nodesets(log):
    """Node voltages from the first guess, without the devices' own internal nodes and the branch currents."""
    found = [(name, float(value)) for name, value in re.findall(rf"^(\S+) = ({NUMBER})\s*$", log, re.M)
             if "#" not in name and not name.startswith("i(")]
    if not any(name == "outp" for name, _ in found):
        raise ValueError("the first guess printed no node voltages")
    return found


def search(header, netlist, vcm, centre, nodesets, bracket=BRACKET, steps=STEPS, frequency=FREQUENCY):
    """The search for the centred output and the two ac runs, every operating point started from the nodesets."""
    low, high = bracket
    return circuit(header, netlist, vcm, nodesets) + f"""
.control
save v(outp) v(outn)

* op runs make new plots, so the search keeps its state in variables
* outp - outn falls as the input rises, and the ends start as if clipped
set low = {low}
set high = {high}
set out_low = 1
set out_high = -1

* bisection while an end is clipped, false position once both ends are linear
repeat {steps}
  if (abs($out_low) lt {LINEAR}) and (abs($out_high) lt {LINEAR})
    let middle = ($low) + (($high) - ($low)) * ($out_low) / (($out_low) - ($out_high))
  else
    let middle = (($low) + ($high)) / 2
  end
  set middle = "$&middle"
{solve('$middle', 'out_middle', vcm, centre)}
  if ($out_middle) gt 0
    set low = "$middle"
    set out_low = "$out_middle"
  else
    set high = "$middle"
    set out_high = "$out_middle"
  end
  if abs($out_middle) lt {TOLERANCE}
    break
  end
end
let centre = {centre} + ($middle)
echo centre_input_v = $&centre
echo residual_v = $out_middle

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
.endc
.end
"""


def figures(log):
    """psrr_db and the centred input from an ngspice log; a failed run or an uncentred output raises ValueError."""
    failed = FAILURE.search(log)
    if failed:
        raise ValueError(f"ngspice failed: {failed.group(0).strip()}")
    found = {}
    for name in ("centre_input_v", "residual_v", "gain_vdd", "gain_input"):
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
            "centre_input_v": found["centre_input_v"]}


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise ValueError(f"ngspice exited with {done.returncode} on {path}")
    failed = FAILURE.search(log)
    if failed:
        raise ValueError(f"ngspice failed on {path}: {failed.group(0).strip()}")
    return log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vcm, centre = float(os.environ["SIGNOFF_VCM"]), float(os.environ["SIGNOFF_VREF"])
    try:
        # every operating point of the search starts from the first one, which spares its gmin stepping
        guess = nodesets(run(folder, "guess", first_guess(header, netlist, vcm, centre)))
        values = figures(run(folder, "psrr", search(header, netlist, vcm, centre, guess)))
    except ValueError as error:
        sys.exit(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
