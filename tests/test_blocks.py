import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402


def made_up_log(gain="6.5730930000e+01", extra=""):
    return f"""Circuit: gotfir ota open-loop gain, loop gain and offset in the closed integrator
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ota_offset_mv = -1.2500000000e+00
output_offset_mv = 5.1803006329e-10
gain_db             =  6.573093e+01
ota_gain_db = {gain}
{extra}ota_ugb_mhz = 4.5967500000e+01
ota_pm_deg = 6.8540500000e+01
Note: Simulation executed from .control section
"""


NAMES = ["ota_gain_db", "ota_ugb_mhz", "ota_pm_deg", "ota_offset_mv"]


def test_known_answer():
    values = blocks.figures(made_up_log(), NAMES, "ota", "ota.log")
    assert values == {"ota_gain_db": pytest.approx(65.73093), "ota_ugb_mhz": pytest.approx(45.9675),
                      "ota_pm_deg": pytest.approx(68.5405), "ota_offset_mv": pytest.approx(-1.25)}


def test_last_value_is_taken():
    values = blocks.figures(made_up_log(extra="ota_gain_db = 70\n"), NAMES)
    assert values["ota_gain_db"] == 70


def test_missing_figure():
    with pytest.raises(blocks.DeckError, match="ota: no ota_cint_pf in the log.*ota.log"):
        blocks.figures(made_up_log(), NAMES + ["ota_cint_pf"], "ota", "ota.log")


@pytest.mark.parametrize("garbled", ["6.57.3e+01", "", "4.5967500000e+01,1.0e+00", "inf", "65 dB"])
def test_garbled_number(garbled):
    with pytest.raises(blocks.DeckError, match="ota_gain_db"):
        blocks.figures(made_up_log(gain=garbled), NAMES, "ota", "ota.log")


@pytest.mark.parametrize("failure", [
    "Error: measure  ugb  (WHEN) : out of interval\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-21: trouble with node \"xdut.x1.n\"\n",
    "Note: Transient op started\n",
    "Warning from checkvalid: vector gain_db is not available or has zero length.\n",
    "ota_gain_db = nan\n",
])
def test_simulation_error(failure):
    with pytest.raises(blocks.DeckError, match="ota: ngspice reports .*ota.log"):
        blocks.figures(made_up_log(extra=failure), NAMES, "ota", "ota.log")


def test_out_of_range():
    with pytest.raises(blocks.DeckError, match="ota_pm_deg = 10 lies outside 20 to 120"):
        blocks.check({"ota_pm_deg": 10.0}, {"ota_pm_deg": (20, 120)}, "ota", "ota.log")


def test_corner_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1 rshunt=1e12\n.temp -40\n.param vdd=1.08\n.param vref=0.8\n.param vcm=0.4\n")
    assert blocks.corner(header) == {"vdd": 1.08, "vref": 0.8, "vcm": 0.4, "temp": -40}
    header.write_text(".temp 27\n.param vdd=1.2\n")
    with pytest.raises(ValueError, match="vref, vcm"):
        blocks.corner(header)


def waveforms(decisions, delay=0.8e-9, vdd=1.2, step=0.1e-9, lost=None):
    """A wrdata table of a gated clock rising every 100 ns from 100 ns, an input that changes sign 50 ns after
    each edge, and a latch that takes the sign delay after each edge, except at decision lost."""
    lines = ["time v(gclk) v(q) v(qb) v(inp) v(inn)"]
    for index in range(int((100e-9 + decisions * 100e-9) / step)):
        time = index * step
        positive = int((time - 50e-9) // 100e-9) % 2 == 0
        clock = vdd if time >= 100e-9 and (time - 100e-9) % 100e-9 < 50e-9 else 0
        decided = int((time - 100e-9 - delay) // 100e-9)
        if decided == lost:
            decided -= 1
        q = vdd if decided >= 0 and decided % 2 == 0 else 0
        source = (0.4005, 0.3995) if positive else (0.3995, 0.4005)
        lines.append(f"{time:.6e} {clock:g} {q:g} {vdd - q:g} {source[0]:g} {source[1]:g}")
    return "\n".join(lines) + "\n"


def test_decision_delays():
    delays = blocks.decision_delays(blocks.waveforms(waveforms(6)), 0.6)
    assert [round(edge * 1e9) for edge, _ in delays] == [300, 400, 500, 600]
    assert all(delay == pytest.approx(0.8e-9, abs=0.15e-9) for _, delay in delays)


def test_lost_decision():
    with pytest.raises(ValueError, match="decision at 399.95 ns did not set q low"):
        blocks.decision_delays(blocks.waveforms(waveforms(6, lost=3)), 0.6)


def test_garbled_data():
    with pytest.raises(ValueError, match="garbled"):
        blocks.waveforms("time v(gclk) v(q) v(qb) v(inp) v(inn)\n0 0 0 1.2 0.4 nan\n")
