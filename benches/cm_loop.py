#!/usr/bin/env python3
"""Common-mode loop gain of the closed integrator, broken at the gate of the common-mode pair."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

# The common-mode loop closes inside the ota cell, from the output sense node to the gate of the
# common-mode pair, and no port of the cell lies on it. The bench therefore writes a copy of the
# ota from the netlist under test with that gate on a port of its own, and cuts the loop there.
SENSE = "sense"
GATE = "sense_gate"
MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$", re.I)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|\bnan\b|no such vector|"
                     r"undefined parameter|unable to open|out of interval|^\s*meas\b.*failed", re.I | re.M)

HALF_CODE = " ".join(["vdd", "0"] * 8)


def logical_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def devices(line):
    """(nodes, model) of an instance line, or None for a comment, a control line or another element."""
    words = line.split()
    if not words or words[0][0].lower() not in "xm":
        return None
    names = [word for word in words if "=" not in word]
    if words[0][0].lower() == "m":
        return [node.lower() for node in names[1:5]], names[5] if len(names) > 5 else ""
    return [node.lower() for node in names[1:-1]], names[-1]


def broken_ota(netlist):
    """The ota subcircuit of a netlist as ota_cm_break, with the sense node and the gates on it on two more ports.

    Returns the subcircuit text and the number of gates moved. The netlist must hold the ota with a
    node sense and at least one MOS gate on it, otherwise ValueError."""
    lines = logical_lines(netlist)
    starts = [index for index, line in enumerate(lines) if re.match(r"^\.subckt\s+ota\s", line, re.I)]
    if len(starts) != 1:
        raise ValueError(f"the netlist holds {len(starts)} subcircuits ota, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"^\.ends\b", lines[index], re.I)]
    if not ends:
        raise ValueError("the ota subcircuit has no .ends")
    header = lines[start].split()[2:]
    ports = [word for word in header if "=" not in word]
    parameters = [word for word in header if "=" in word]
    if SENSE in (port.lower() for port in ports) or GATE in (port.lower() for port in ports):
        raise ValueError(f"{SENSE} or {GATE} is already a port of the ota")

    body, moved, seen = [], 0, False
    for line in lines[start + 1:ends[0]]:
        if re.match(r"^\.subckt\b", line, re.I):
            raise ValueError("the ota subcircuit has no .ends of its own")
        found = devices(line)
        if found:
            nodes, model = found
            if GATE in nodes:
                raise ValueError(f"the ota already has a node {GATE}")
            seen = seen or SENSE in nodes
            if MOS.match(model) and len(nodes) == 4 and nodes[1] == SENSE:
                words = line.split()
                gate = 2 if words[0][0].lower() == "m" else [i for i, w in enumerate(words) if "=" not in w][2]
                words[gate] = GATE
                line = " ".join(words)
                moved += 1
        body.append(line)
    if not seen:
        raise ValueError(f"the ota has no node {SENSE}")
    if not moved:
        raise ValueError(f"no MOS gate of the ota lies on {SENSE}")
    head = " ".join([".subckt", "ota_cm_break", *ports, SENSE, GATE, *parameters])
    return "\n".join([head, *body, ".ends ota_cm_break"]) + "\n", moved


def loop_control(load, driver, source, injection):
    """Control lines that take the loop gain at a cut, by voltage then current injection, and print ugb_mhz and pm_deg.

    source is the voltage source in the cut, positive on the load side, and injection the current
    source that feeds the driver side."""
    return f"""alter {source} acmag = 1
ac dec 50 1k 1g
let tv = -v({driver}) / v({load})

alter {source} acmag = 0
alter {injection} acmag = 1
ac dec 50 1k 1g
""" + loop_lines(f"-i({source})")


def loop_lines(forward, prefix=""):
    """Lines that join the voltage ratio ac1.tv and the current ratio `forward` into the loop gain, and
    print {prefix}ugb_mhz and {prefix}pm_deg."""
    return f"""let forward = {forward}
let ti = (1 - forward) / forward
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let loop_deg = loop_deg - 360 * floor((loop_deg[0] + 180) / 360)
meas ac ugb when loop_db = 0 fall = last
meas ac crossing_deg find loop_deg at = ugb
let {prefix}ugb_mhz = ugb / 1e6
let {prefix}pm_deg = 180 + crossing_deg
print {prefix}ugb_mhz {prefix}pm_deg
"""


def deck(header, netlist, subckt):
    return f"""gotfir ota common-mode loop gain, broken at the gate of the common-mode pair
.include {header}
.include {netlist}
{subckt}
.options method=gear reltol=1e-4

vdd vdd 0 {{vdd}}
vrefsrc vref 0 {{vref}}
vcmsrc cm 0 {{vcm}}
xbias vdd 0 ibias vdd 0 bias

* input at vcm from 50 ohm, taps half at vref and half at vss so vgp and vgn sit at vcm
rinp cm inp 50
rinn cm inn 50
xtaps inp inn vgp vgn {HALF_CODE} vref 0 tap_array

* The integrator has no dc feedback here, so an offset from mismatch would rail the outputs.
* This differential servo centres them, and its own loop crosses unity below 1 mHz.
eservo servo 0 outp outn 1
rservo servo servolp 1g
cservo servolp 0 1m
eservop otainp vgn servolp 0 -0.5
eservon otainn vgp servolp 0 0.5

* common-mode loop cut between the sense node and the gate of the common-mode pair
vinj cmgate cmsense dc 0 ac 0
iinj 0 cmsense dc 0 ac 0

xota otainp otainn outp outn cm ibias vdd 0 vdd 0 cmsense cmgate ota_cm_break
xcap vgp vgn outp outn 0 vdd vdd 0 int_cap
xsum outp outn inp inn sa sb {HALF_CODE} vref 0 comp_sum
xcomp 0 sa sb latchp latchn vdd 0 strongarm

.control
set numdgt=10
save v(cmsense) v(cmgate) i(vinj) v(outp) v(outn)
op
let output_cm_v = (v(outp) + v(outn)) / 2
let output_offset_mv = (v(outp) - v(outn)) * 1e3
print output_cm_v output_offset_mv

{loop_control("cmgate", "cmsense", "vinj", "iinj")}.endc
.end
"""


def figures(log):
    """ugb_mhz, pm_deg and the output operating point from an ngspice log; a failed run raises ValueError."""
    failed = FAILURE.search(log)
    if failed:
        raise ValueError(f"ngspice failed: {failed.group(0).strip()}")
    found = {}
    for name in ("output_cm_v", "output_offset_mv", "ugb_mhz", "pm_deg"):
        values = re.findall(rf"^{name} = ({NUMBER})\s*$", log, re.M)
        if not values:
            raise ValueError(f"the log has no {name}")
        found[name] = float(values[-1])
    if not all(math.isfinite(value) for value in found.values()):
        raise ValueError("a figure is not a number")
    if found["ugb_mhz"] <= 0:
        raise ValueError("the loop has no unity-gain crossing")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        subckt, _ = broken_ota(Path(netlist).read_text())
        path = folder / "cm_loop.sp"
        path.write_text(deck(header, netlist, subckt))
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "cm_loop.log").write_text(log)
        if done.returncode != 0:
            raise ValueError(f"ngspice exited with {done.returncode} on {path}")
        values = figures(log)
    except (OSError, ValueError) as error:
        sys.exit(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
