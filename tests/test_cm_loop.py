import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cm_loop  # noqa: E402

OTA = """** sch_path: /work/xschem/ota.sch
**.subckt ota inp inn outp outn vcm vdd vss
.subckt ota inp inn outp outn vcm vdd vss
XM0 tail ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=6
XRSP outp sense vss rhigh w=0.5u l=190u m=1 b=0
XRSN outn sense vss rhigh w=0.5u l=190u m=1 b=0
XMC1 cmfb sense cmtail cmtail sg13_lv_pmos w=10u l=0.5u ng=2
+ m=1
XMC2 cmref vcm cmtail cmtail sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XMD5 sense en_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XW6 sense vss cparasitic C=5f
.ends
.subckt other a b
XM1 a sense b b sg13_lv_nmos w=1u l=1u
.ends
"""


def test_gate_on_sense_moves_to_its_own_port():
    subckt, moved = cm_loop.broken_ota(OTA)
    lines = subckt.splitlines()
    assert moved == 1
    assert lines[0] == ".subckt ota_cm_break inp inn outp outn vcm vdd vss sense sense_gate"
    assert "XMC1 cmfb sense_gate cmtail cmtail sg13_lv_pmos w=10u l=0.5u ng=2 m=1" in lines
    # the drain of the power-down clamp, the sense resistors and the reference side stay
    assert "XMD5 sense en_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1" in lines
    assert "XRSP outp sense vss rhigh w=0.5u l=190u m=1 b=0" in lines
    assert "XMC2 cmref vcm cmtail cmtail sg13_lv_pmos w=10u l=0.5u ng=2 m=1" in lines
    assert lines[-1] == ".ends ota_cm_break"
    assert "other" not in subckt


def test_device_lines_keep_their_count():
    subckt, _ = cm_loop.broken_ota(OTA)
    assert sum(line.startswith("X") for line in subckt.splitlines()) == 7


@pytest.mark.parametrize("netlist", [
    "",
    OTA.replace(".subckt ota ", ".subckt ota2 "),
    OTA.replace(".ends\n.subckt other", ".subckt other"),
    OTA.replace("sense", "cmsense"),
    OTA.replace("XMC1 cmfb sense", "XMC1 cmfb vcm"),
    OTA.replace("XMC2 cmref vcm", "XMC2 cmref sense_gate"),
    OTA.replace("vcm vdd vss\nXM0", "vcm vdd vss sense\nXM0"),
    OTA + OTA,
])
def test_netlist_without_a_gate_to_cut_fails(netlist):
    with pytest.raises(ValueError):
        cm_loop.broken_ota(netlist)


def made_up_log(ugb="5.0691", pm="73.3", cm="0.4012", offset="0.021", extra=""):
    return f"""Circuit: gotfir ota common-mode loop gain
{extra}output_cm_v = {cm}
output_offset_mv = {offset}
ugb                 =  5.069100e+06
ugb_mhz = {ugb}
pm_deg = {pm}
"""


def test_figures_known_answer():
    assert cm_loop.figures(made_up_log()) == pytest.approx(
        {"output_cm_v": 0.4012, "output_offset_mv": 0.021, "ugb_mhz": 5.0691, "pm_deg": 73.3})


@pytest.mark.parametrize("log", [
    "",
    made_up_log().replace("pm_deg", "pm"),
    made_up_log(pm="nan"),
    made_up_log(ugb="0"),
    made_up_log(ugb="5.0.1"),
    made_up_log(extra="Error: no such vector ugb\n"),
    made_up_log(extra="meas ac ugb failed!\n"),
    made_up_log(extra="Error: measure  ugb  (WHEN) : out of interval\n"),
    made_up_log()[:60],
])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(ValueError):
        cm_loop.figures(log)


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def expected(gain, first, second):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, gain, first, second)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(two_pole(low, gain, first, second)))


def test_loop_gain_of_a_known_loop(tmp_path):
    # Return ratio 1 mS * (100k || 100k) = 50 with poles at 10 kHz and 1 MHz. Equal impedances on both
    # sides of the cut make either injection alone read wrong, and a sign slip moves the margin by tens of degrees.
    deck = f"""known two-pole loop
vinj x y dc 0 ac 0
iinj 0 y dc 0 ac 0
rload x 0 100k
rdriver y 0 100k
e1 a 0 x 0 1
r1 a b 1k
c1 b 0 {1 / (2 * math.pi * 1e4 * 1e3):.9g}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {1 / (2 * math.pi * 1e6 * 1e3):.9g}
g1 y 0 d 0 1m
.control
set numdgt=10
op
{cm_loop.loop_control("x", "y", "vinj", "iinj")}.endc
.end
"""
    (tmp_path / "known.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    found = {name: float(value) for name, value in
             (line.split(" = ") for line in log.splitlines() if line.startswith(("ugb_mhz = ", "pm_deg = ")))}
    crossing, margin = expected(50, 1e4, 1e6)
    assert found["ugb_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.3)


def test_failing_ngspice_exits_nonzero(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: ota_cm_break'\nexit 1\n")
    fake.chmod(0o755)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(OTA)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")
    for name, value in {"DIR": tmp_path, "HEADER": "header.spice", "NETLIST": netlist}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    with pytest.raises(SystemExit) as stopped:
        cm_loop.main()
    assert stopped.value.code not in (0, None)


def test_missing_netlist_exits_nonzero(tmp_path, monkeypatch):
    for name, value in {"DIR": tmp_path, "HEADER": "header.spice", "NETLIST": tmp_path / "none.spice"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    with pytest.raises(SystemExit) as stopped:
        cm_loop.main()
    assert stopped.value.code not in (0, None)
