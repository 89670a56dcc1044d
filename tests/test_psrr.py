import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import psrr  # noqa: E402


def made_up_log(gain_input="31.6228", gain_vdd="0.00316228", residual="-0.0012", centre="0.802553", extra=""):
    return f"""Circuit: gotfir closed-integrator supply rejection, dac held at all ones
Note: Dynamic gmin stepping completed
{extra}centre_input_v = {centre}
residual_v = {residual}
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_vdd = {gain_vdd}
gain_input = {gain_input}
"""


def test_known_answer():
    values = psrr.figures(made_up_log())
    assert values["psrr_db"] == pytest.approx(80.0, abs=1e-3)
    assert values["centre_input_v"] == pytest.approx(0.802553)


def test_ratio_in_both_orders():
    # a supply gain twice the input gain must read -6 dB, not +6 dB
    assert psrr.figures(made_up_log(gain_input="0.5", gain_vdd="1"))["psrr_db"] == pytest.approx(-20 * math.log10(2))
    assert psrr.figures(made_up_log(gain_input="1", gain_vdd="0.5"))["psrr_db"] == pytest.approx(20 * math.log10(2))


def test_last_value_counts():
    log = made_up_log(gain_vdd="1") + "gain_vdd = 0.001\n"
    assert psrr.figures(log)["psrr_db"] == pytest.approx(20 * math.log10(31.6228 / 0.001))


@pytest.mark.parametrize("log", [
    "",
    made_up_log().replace("gain_input", "gain_in"),
    made_up_log().replace("residual_v", "residual"),
    made_up_log(gain_vdd="nan"),
    made_up_log(gain_vdd="0"),
    made_up_log(gain_input="3.1.4"),
    made_up_log(residual="0.05"),
    made_up_log(extra="Error: no such vector v(outp)\n"),
    made_up_log(extra="doAnalyses: TRAN:  Timestep too small\n"),
    made_up_log()[:120],
])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(ValueError):
        psrr.figures(log)


def test_nodesets_skip_internal_nodes():
    log = "outp = 4.01e-01\nxdut.x1.stage1p = 3.7e-01\nvinp#branch = -1.6e-05\nn.xdut.x1.xm1.nsg13_lv_pmos#gp = 0.1\n"
    assert psrr.nodesets(log) == [("outp", 0.401), ("xdut.x1.stage1p", 0.37)]
    with pytest.raises(ValueError):
        psrr.nodesets("vinp#branch = -1.6e-05\n")


def test_first_guess_drives_the_centre_differentially():
    deck = psrr.first_guess("header.spice", "cells.spice", 0.4, 0.8)
    assert "alter vinp dc = 0.8\n" in deck
    assert "alter vinn dc = 0\n" in deck


def test_failing_ngspice_exits_nonzero(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: xdut'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")
    for name, value in {"DIR": tmp_path, "HEADER": "header.spice", "NETLIST": "cells.spice", "VCM": 0.4, "VREF": 0.8}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    with pytest.raises(SystemExit) as stopped:
        psrr.main()
    assert stopped.value.code not in (0, None)
