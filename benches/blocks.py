#!/usr/bin/env python3
"""Figures of the loop's blocks at one corner, from transistor runs, for the real-number model."""

import contextlib
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "scripts")]

import cm_loop  # noqa: E402
import psrr  # noqa: E402
import taps  # noqa: E402

TAPS = 8
DECK_SECONDS = 300
TAP_STEP = 0.1
SUM_STEP = 0.05
CAP_FREQUENCY = 1e6
PERIOD = 100e-9
DECISIONS = 8
# taps and summing weights are ratios of resistors of one kind, so corners move them little
# A weight is held only to what a resistive divider can give, so that a block built wrong reaches
# the model's figure instead of stopping the run.
WEIGHT_RANGE = (1e-4, 1.0)
# no wire reaches sa from outp or sb from outn, so any coupling there means a changed netlist
CROSS_LIMIT = 1e-3
CENTRED_MV = 1.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|transient op|\bnan\b|"
                     r"no such vector|undefined parameter|unable to open|out of interval|meas\b.*failed|"
                     r"not available or has zero length", re.I | re.M)

FIGURES = (["ota_gain_db", "ota_ugb_mhz", "ota_pm_deg", "ota_offset_mv", "psrr_db", "comp_delay_ns"]
           + [f"tap_{side}{i}" for side in "pn" for i in range(TAPS)]
           + ["rin_kohm", "rff_kohm", "cint_pf", "sum_out_p", "sum_out_n", "sum_ff_p", "sum_ff_n"]
           + [f"sum_c_{side}{i}" for side in "pn" for i in range(TAPS)])


class DeckError(ValueError):
    def __init__(self, deck, log, reason):
        super().__init__(f"{deck}: {reason} (log {log})")


def corner(header):
    """vdd, vref, vcm and temp from the .param and .temp lines of a signoff header."""
    found = {}
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            found.update((name.lower(), value) for name, value in re.findall(rf"(\w+)\s*=\s*({NUMBER})\b", line))
        elif len(words) == 2 and words[0].lower() == ".temp":
            found["temp"] = words[1]
    missing = [name for name in ("vdd", "vref", "vcm", "temp") if name not in found]
    if missing:
        raise ValueError(f"{header} sets no {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in ("vdd", "vref", "vcm", "temp")}
    except ValueError:
        raise ValueError(f"{header} sets a corner value that is not a number") from None


def figures(log, names, deck="deck", path="log"):
    """The last value printed as 'name = number' for each name; a failed run, a missing name or a value that is not a finite number raises DeckError."""
    failed = FAILURE.search(log)
    if failed:
        raise DeckError(deck, path, f"ngspice reports '{failed.group(0).strip()}'")
    found = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)} = (.*?)\s*$", log, re.M)
        if not lines:
            raise DeckError(deck, path, f"no {name} in the log")
        if not re.fullmatch(NUMBER, lines[-1]):
            raise DeckError(deck, path, f"{name} = {lines[-1]!r} is not a number")
        value = float(lines[-1])
        if not math.isfinite(value):
            raise DeckError(deck, path, f"{name} is not finite")
        found[name] = value
    return found


def check(values, ranges, deck, path):
    for name, (low, high) in ranges.items():
        if not low <= values[name] <= high:
            raise DeckError(deck, path, f"{name} = {values[name]:.6g} lies outside {low:.6g} to {high:.6g}")


def run(folder, name, text):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=DECK_SECONDS)
    except subprocess.TimeoutExpired:
        raise DeckError(name, log, f"ngspice ran over {DECK_SECONDS} s") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise DeckError(name, log, f"ngspice exited with {done.returncode}")
    return output, log


def opening(title, header, netlist, levels=()):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'spice' / level}" for level in levels]
    return "\n".join(lines + [".options method=gear reltol=1e-4", ""])


# A zero optran step makes a failed operating point stop the run. ngspice's transient fallback
# would leave the servo of the OTA unsettled and the NOR latch metastable.
CONTROL = ".control\noptran 1 1 1 0 1u 0\nset numdgt=10\n"

# ota

def ota_deck(header, netlist):
    return opening("gotfir ota open-loop gain, loop gain and offset in the closed integrator", header, netlist) + """
vdd vdd 0 {vdd}
vsupply vddota 0 {vdd}
vrefsrc vref 0 {vref}
vcmsrc cm 0 {vcm}
xbias vdd 0 ibias vdd 0 bias

rinp cm inp 50
rinn cm inn 50
xtaps inp inn vgp vgn vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vref 0 tap_array

* ota inputs cut from the virtual grounds
vinjp otainjp vgn dc 0 ac 0
vinjn otainjn vgp dc 0 ac 0
iinjp 0 vgn dc 0 ac 0
iinjn 0 vgp dc 0 ac 0

* The servo centres the outputs of an integrator without dc feedback, and crosses unity below
* 1 mHz. The offset is read between the ota's own inputs, after the servo.
eservo servo 0 outp outn 1
rservo servo servolp 1g
cservo servolp 0 1m
.nodeset v(outp)={vcm} v(outn)={vcm} v(servo)=0 v(servolp)=0
eservop otainp otainjp servolp 0 -0.5
eservon otainn otainjn servolp 0 0.5

xota otainp otainn outp outn cm ibias vdd 0 vddota 0 ota
xcap vgp vgn outp outn 0 vdd vdd 0 int_cap
xsum outp outn inp inn sa sb vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vref 0 comp_sum
xcomp 0 sa sb latchp latchn vdd 0 strongarm

""" + CONTROL + """save v(vgp) v(vgn) v(otainjp) v(otainjn) v(otainp) v(otainn) v(outp) v(outn) i(vinjp) i(vinjn)
op
let ota_offset_mv = (v(otainp) - v(otainn)) * 1e3
let output_offset_mv = (v(outp) - v(outn)) * 1e3
print ota_offset_mv output_offset_mv

* voltage injection
alter vinjp acmag = 0.5
alter vinjn acmag = 0.5
alter vinjn acphase = 180
ac dec 50 1k 1g
let tv = -(v(vgn) - v(vgp)) / (v(otainjp) - v(otainjn))
let open_db = db((v(outp) - v(outn)) / (v(otainp) - v(otainn)))
meas ac gain_db find open_db at = 1k
let ota_gain_db = gain_db
print ota_gain_db

* current injection
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
alter iinjn acphase = 180
ac dec 50 1k 1g
""" + cm_loop.loop_lines("i(vinjn) - i(vinjp)", "ota_") + """.endc
.end
"""


def ota(header, netlist, folder):
    log, path = run(folder, "ota", ota_deck(header, netlist))
    names = ["ota_gain_db", "ota_ugb_mhz", "ota_pm_deg", "ota_offset_mv"]
    values = figures(log, names + ["output_offset_mv"], "ota", path)
    check(values, {"ota_gain_db": (40, 140), "ota_ugb_mhz": (5, 500), "ota_pm_deg": (20, 120),
                   "ota_offset_mv": (-20, 20), "output_offset_mv": (-CENTRED_MV, CENTRED_MV)}, "ota", path)
    return {name: values[name] for name in names}

# supply rejection

def supply_rejection(header, netlist, folder, settings):
    """psrr_db from psrr.py's own search, run in a folder of its own.

    psrr.py keeps its search in main(), which reads the corner from the environment and stops with
    sys.exit, so the environment is set for the call and restored after it."""
    place = folder / "psrr"
    place.mkdir(exist_ok=True)
    environment = {"SIGNOFF_DIR": str(place), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_VCM": repr(settings["vcm"]), "SIGNOFF_VREF": repr(settings["vref"]),
                   "SIGNOFF_TEMP": repr(settings["temp"]), "SIGNOFF_DAC": "1"}
    saved = {name: os.environ.get(name) for name in environment}
    printed = io.StringIO()
    try:
        os.environ.update(environment)
        with contextlib.redirect_stdout(printed):
            psrr.main()
    except SystemExit as stop:
        raise DeckError("psrr", place / "psrr.log", str(stop.code)) from None
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
    values = figures(printed.getvalue(), ["psrr_db"], "psrr", place / "psrr.log")
    check(values, {"psrr_db": (20, 160)}, "psrr", place / "psrr.log")
    return values

# quantizer

def quantizer_deck(header, netlist, stop):
    return opening("gotfir quantizer decision time, +-1 mV alternating each cycle", header, netlist,
                   ["quantizer.spice"]) + f"""
.param period={PERIOD:g}
.param swing=0.5m
.param rsource=9k
""" + """
vdd vdd 0 {vdd}
vq vddq 0 {vdd}
vcmsrc cm 0 {vcm}

* clock pin, first rising edge at 100 ns, through the modulator's gating with pd low and run high
vclk clkpin 0 pulse(0 {vdd} 100n 0.2n 0.2n {period/2-0.2n} {period})
rclk clkpin clk 100
xpdinv clkbar clk vdd 0 sg13g2_inv_1
xpdgate clkon clkbar 0 vdd 0 sg13g2_nor2_1
xgate gclk clkon vdd vdd 0 sg13g2_lgcp_1
xchain cclk gclk vdd 0 sg13g2_inv_2
xwclk gclk 0 cparasitic c=5f
xwchain cclk 0 cparasitic c=15f

* input sign flips 1 ns after each falling edge like the taps
vinp inpsrc 0 pulse({vcm+swing} {vcm-swing} 151n 0.3n 0.3n {period-0.3n} {2*period})
vinn innsrc 0 pulse({vcm-swing} {vcm+swing} 151n 0.3n 0.3n {period-0.3n} {2*period})
rinp inpsrc inp {rsource}
rinn innsrc inn {rsource}

xdut gclk inp inn q qb vddq 0 quantizer
xwq q 0 cparasitic c=3f

* first chain stage, its taps and the rest of the chain on cclk
xff1 ffq ffqb cclk q vdd vdd 0 sg13g2_dfrbp_1
xtap1 tapp ffq vdd vdd 0 sg13g2_nand2_1
xtap2 tapn ffqb vdd vdd 0 sg13g2_nand2_1
xff2 ff2 ff2b cclk ffq vdd vdd 0 sg13g2_dfrbp_1
xff3 ff3 ff3b cclk ff2 vdd vdd 0 sg13g2_dfrbp_1
xff4 ff4 ff4b cclk ff3 vdd vdd 0 sg13g2_dfrbp_1
xff5 ff5 ff5b cclk ff4 vdd vdd 0 sg13g2_dfrbp_1
xff6 ff6 ff6b cclk ff5 vdd vdd 0 sg13g2_dfrbp_1
xff7 ff7 ff7b cclk ff6 vdd vdd 0 sg13g2_dfrbp_1
xff8 ff8 ff8b cclk ff7 vdd vdd 0 sg13g2_dfrbp_1

""" + CONTROL + f"""save v(gclk) v(q) v(qb) v(inp) v(inn)
* a step of 0.2 ns stopped with timestep too small at a clock edge, 1 ns runs clean
tran 1n {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata quantizer.dat v(gclk) v(q) v(qb) v(inp) v(inn)
let samples = length(time)
print samples
.endc
.end
"""


def waveforms(text, columns=("time", "v(gclk)", "v(q)", "v(qb)", "v(inp)", "v(inn)")):
    """Columns of a wrdata file written with one scale and vector names."""
    lines = text.split("\n")
    if lines[0].split() != list(columns):
        raise ValueError(f"the data file holds {lines[0].split()}, not {list(columns)}")
    rows = []
    for line in lines[1:]:
        if line.strip():
            words = line.split()
            if len(words) != len(columns) or not all(re.fullmatch(NUMBER, word) for word in words):
                raise ValueError(f"the data file has a garbled line: {line.strip()!r}")
            rows.append([float(word) for word in words])
    if not rows:
        raise ValueError("the data file holds no points")
    return {name: [row[index] for row in rows] for index, name in enumerate(columns)}


def crossings(time, values, level, start, stop):
    """Times in (start, stop) at which values cross level, linearly interpolated, with their direction."""
    found = []
    for index in range(len(time) - 1):
        before, after = values[index] - level, values[index + 1] - level
        if (before < 0) != (after < 0) and time[index + 1] > start and time[index] < stop:
            moment = time[index] + (time[index + 1] - time[index]) * before / (before - after)
            if start < moment < stop:
                found.append((moment, after > before))
    return found


def decision_delays(data, half, period=PERIOD):
    """(edge time, delay) of every decision after the second; a decision that fails to toggle q and qb the right way raises ValueError.

    The operating point leaves the NOR latch balanced, and the first decision can resolve it against
    the input, so the second need not toggle. Both are left out. The input is read 5 ns before each
    edge, ahead of the kickback of the strongarm."""
    time = data["time"]
    edges = [moment for moment, rising in crossings(time, data["v(gclk)"], half, 0, time[-1]) if rising]
    if len(edges) < 4:
        raise ValueError(f"the gated clock rose {len(edges)} times")
    delays = []
    for edge in edges[2:]:
        if edge + period / 2 > time[-1]:
            break
        here = max(index for index, moment in enumerate(time) if moment <= edge - 5e-9)
        positive = data["v(inp)"][here] > data["v(inn)"][here]
        q = crossings(time, data["v(q)"], half, edge, edge + period)
        qb = crossings(time, data["v(qb)"], half, edge, edge + period)
        if len(q) != 1 or len(qb) != 1 or q[0][1] != positive or qb[0][1] == positive:
            raise ValueError(f"the decision at {edge * 1e9:.2f} ns did not set q {'high' if positive else 'low'} "
                             f"cleanly ({len(q)} crossings of q, {len(qb)} of qb)")
        delays.append((edge, max(q[0][0], qb[0][0]) - edge))
    if len(delays) < 2:
        raise ValueError(f"only {len(delays)} decisions were timed")
    return delays


def quantizer(header, netlist, folder, settings):
    stop = 100e-9 + DECISIONS * PERIOD - PERIOD / 3
    log, path = run(folder, "quantizer", quantizer_deck(header, netlist, stop))
    figures(log, ["samples"], "quantizer", path)
    try:
        data = waveforms((folder / "quantizer.dat").read_text())
        delays = decision_delays(data, settings["vdd"] / 2)
    except (OSError, ValueError) as error:
        raise DeckError("quantizer", path, str(error)) from None
    values = {"comp_delay_ns": max(delay for _, delay in delays) * 1e9}
    check(values, {"comp_delay_ns": (0.01, 1e9 * PERIOD / 2)}, "quantizer", path)
    return values

# tap array

def gate_sources(prefix, first, count=TAPS):
    """Gate sources that pull gate i low at step first + i and hold it at vdd otherwise."""
    return "\n".join(f"b{prefix}{i} {prefix}{i} 0 v = abs(v(step) - {first + i}) < 0.5 ? 0 : {{vdd}}"
                     for i in range(count))


def tap_deck(header, netlist):
    return opening("gotfir tap weights, dc conductance of every tap against rin", header, netlist) + f"""
* step 0 is the base, step 1 raises both inputs by {TAP_STEP:g} V, step 2 + i turns on tap i of both sides
vstep step 0 0
vref vref 0 {{vref}}
binp inp 0 v = {{vcm}} + (abs(v(step) - 1) < 0.5 ? {TAP_STEP:g} : 0)
binn inn 0 v = {{vcm}} + (abs(v(step) - 1) < 0.5 ? {TAP_STEP:g} : 0)
vvgp vgp 0 {{vcm}}
vvgn vgn 0 {{vcm}}
{gate_sources("gp", 2)}
{gate_sources("gn", 2)}
xdut inp inn vgp vgn {" ".join(f"gp{i}" for i in range(TAPS))} {" ".join(f"gn{i}" for i in range(TAPS))} vref 0 tap_array

""" + CONTROL + f"""dc vstep 0 {TAPS + 1} 1
let ip = i(vvgp)
let in = i(vvgn)
let gin_p = (ip[1] - ip[0]) / {TAP_STEP:g}
let gin_n = (in[1] - in[0]) / {TAP_STEP:g}
foreach tap {" ".join(str(i) for i in range(TAPS))}
  let tap_p$tap = (ip[$tap + 2] - ip[0]) / v(vref)[0] / gin_p
  let tap_n$tap = (in[$tap + 2] - in[0]) / v(vref)[0] / gin_n
  print tap_p$tap tap_n$tap
end
let rin_kohm = 1e-3 / gin_p
print rin_kohm
.endc
.end
"""


def tap_array(header, netlist, folder):
    log, path = run(folder, "taps", tap_deck(header, netlist))
    names = [f"tap_{side}{i}" for side in "pn" for i in range(TAPS)] + ["rin_kohm"]
    values = figures(log, names, "taps", path)
    design = taps.design()
    ranges = {f"tap_{side}{i}": WEIGHT_RANGE for side in "pn" for i in range(TAPS)}
    ranges["rin_kohm"] = (0.75 * design["rin"] / 1e3, 1.25 * design["rin"] / 1e3)
    check(values, ranges, "taps", path)
    return values

# summing network

def sum_deck(header, netlist):
    steps = {"outp": 1, "outn": 2, "inp": 3, "inn": 4}
    held = "\n".join(f"b{node} {node}drive 0 v = {{vcm}} + (abs(v(step) - {step}) < 0.5 ? {SUM_STEP:g} : 0)\n"
                     f"v{node} {node}drive {node} 0" for node, step in steps.items())
    return opening("gotfir summing network, dc weights at the comparator inputs", header, netlist) + f"""
* step 0 is the base, steps 1 to 4 raise outp, outn, inp and inn by {SUM_STEP:g} V,
* step 5 + i pulls ga_i low and step {5 + TAPS} + i pulls gb_i low
vstep step 0 0
vref vref 0 {{vref}}
{held}
{gate_sources("ga", 5)}
{gate_sources("gb", 5 + TAPS)}

* sa and sb unloaded, as at the gates of the strongarm. Rs joins outn to sa and outp to sb,
* so the output weight at sa is taken from outn and the one at sb from outp.
xdut outp outn inp inn sa sb {" ".join(f"ga{i}" for i in range(TAPS))} {" ".join(f"gb{i}" for i in range(TAPS))} vref 0 comp_sum

""" + CONTROL + f"""dc vstep 0 {4 + 2 * TAPS} 1
let sa = v(sa)
let sb = v(sb)
let sum_out_p = (sa[2] - sa[0]) / {SUM_STEP:g}
let sum_out_n = (sb[1] - sb[0]) / {SUM_STEP:g}
let cross_out_p = (sa[1] - sa[0]) / {SUM_STEP:g}
let cross_out_n = (sb[2] - sb[0]) / {SUM_STEP:g}
let sum_ff_p = (sa[3] - sa[0]) / {SUM_STEP:g}
let sum_ff_n = (sb[4] - sb[0]) / {SUM_STEP:g}
let rff_kohm = (v(inp)[0] - sa[0]) / i(vinp)[0] / 1e3
print sum_out_p sum_out_n cross_out_p cross_out_n sum_ff_p sum_ff_n rff_kohm
foreach tap {" ".join(str(i) for i in range(TAPS))}
  let sum_c_p$tap = (sa[$tap + 5] - sa[0]) / v(vref)[0]
  let sum_c_n$tap = (sb[$tap + {5 + TAPS}] - sb[0]) / v(vref)[0]
  print sum_c_p$tap sum_c_n$tap
end
.endc
.end
"""


def comp_sum(header, netlist, folder):
    log, path = run(folder, "comp_sum", sum_deck(header, netlist))
    names = (["rff_kohm", "sum_out_p", "sum_out_n", "sum_ff_p", "sum_ff_n"]
             + [f"sum_c_{side}{i}" for side in "pn" for i in range(TAPS)])
    values = figures(log, names + ["cross_out_p", "cross_out_n"], "comp_sum", path)

    # rhigh measures 59% above its drawn value at slow_cold, and only its ratios set a weight
    ranges = {"rff_kohm": (0.5 * taps.design()["rff"] / 1e3, 2 * taps.design()["rff"] / 1e3),
              "cross_out_p": (-CROSS_LIMIT, CROSS_LIMIT), "cross_out_n": (-CROSS_LIMIT, CROSS_LIMIT)}
    for side in "pn":
        ranges[f"sum_out_{side}"] = WEIGHT_RANGE
        ranges[f"sum_ff_{side}"] = WEIGHT_RANGE
        ranges.update({f"sum_c_{side}{i}": WEIGHT_RANGE for i in range(TAPS)})
    check(values, ranges, "comp_sum", path)
    return {name: values[name] for name in names}

# integrating capacitors

def cap_deck(header, netlist):
    return opening("gotfir integrating capacitance, reset switches open", header, netlist) + """
vdd vdd 0 {vdd}
vvgp vgp 0 dc {vcm} ac 1
vvgn vgn 0 dc {vcm} ac 1
voutp outp 0 {vcm}
voutn outn 0 {vcm}
xcap vgp vgn outp outn 0 vdd vdd 0 int_cap

""" + CONTROL + f"""save i(voutp) i(voutn)
ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
let cint_p_pf = imag(i(voutp)) / (2 * pi * {CAP_FREQUENCY:g}) * 1e12
let cint_n_pf = imag(i(voutn)) / (2 * pi * {CAP_FREQUENCY:g}) * 1e12
let cint_pf = (cint_p_pf + cint_n_pf) / 2
let cint_sides = cint_p_pf / cint_n_pf
print cint_p_pf cint_n_pf cint_pf cint_sides
.endc
.end
"""


def int_cap(header, netlist, folder):
    log, path = run(folder, "int_cap", cap_deck(header, netlist))
    values = figures(log, ["cint_pf", "cint_sides"], "int_cap", path)
    nominal = taps.CINT * 1e12
    check(values, {"cint_pf": (0.8 * nominal, 1.2 * nominal), "cint_sides": (0.99, 1.01)}, "int_cap", path)
    return {"cint_pf": values["cint_pf"]}


def measure(header, netlist, folder):
    """Every figure of FIGURES at the corner of header, from decks run in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = corner(header)
    values = {}
    values.update(ota(header, netlist, folder))
    values.update(supply_rejection(header, netlist, folder, settings))
    values.update(quantizer(header, netlist, folder, settings))
    values.update(tap_array(header, netlist, folder))
    values.update(comp_sum(header, netlist, folder))
    values.update(int_cap(header, netlist, folder))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)}")
    return {name: values[name] for name in FIGURES}


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        sys.exit(f"{missing.args[0]} is not set")
    try:
        values = measure(header, netlist, folder)
    except (OSError, ValueError) as error:
        sys.exit(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    main()
