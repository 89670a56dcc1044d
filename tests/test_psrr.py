import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import psrr  # noqa: E402


def made_up_log(gain_input="31.6228", gain_vdd="0.00316228", residual="-0.0012", centre="0.802553", pins="0.796",
                extra=""):
    return f"""Circuit: gotfir closed-integrator supply rejection, dac held at a full code
Note: Dynamic gmin stepping completed
{extra}centre_input_v = {centre}
pin_input_v = {pins}
residual_v = {residual}
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_vdd = {gain_vdd}
gain_input = {gain_input}
"""


def test_known_answer():
    values = psrr.figures(made_up_log(), 0.8)
    assert values["psrr_db"] == pytest.approx(80.0, abs=1e-3)
    assert values["centre_input_v"] == pytest.approx(0.802553)
    assert values["pin_input_v"] == pytest.approx(0.796)
    # 4 mV short of the 0.8 V rail is 0.5% of full scale, not 1% or 0.25%
    assert values["centre_error_pct_fs"] == pytest.approx(0.5, rel=1e-9)


def test_centre_error_is_a_magnitude_on_either_side():
    below = psrr.figures(made_up_log(pins="0.796"), 0.8)["centre_error_pct_fs"]
    above = psrr.figures(made_up_log(pins="0.806"), 0.8)["centre_error_pct_fs"]
    assert below == pytest.approx(0.5) and above == pytest.approx(0.75)


def test_centre_error_follows_the_sign_of_the_code():
    assert psrr.figures(made_up_log(pins="-0.804"), -0.8)["centre_error_pct_fs"] == pytest.approx(0.5)
    # a centre on the wrong side of zero is a full two rails off
    assert psrr.figures(made_up_log(pins="0.804"), -0.8)["centre_error_pct_fs"] == pytest.approx(200.5)
    assert psrr.figures(made_up_log(pins="-0.796"), 0.8)["centre_error_pct_fs"] == pytest.approx(199.5)


def test_ratio_in_both_orders():
    # a supply gain twice the input gain must read -6 dB, not +6 dB
    assert psrr.figures(made_up_log(gain_input="0.5", gain_vdd="1"), 0.8)["psrr_db"] == pytest.approx(-20 * math.log10(2))
    assert psrr.figures(made_up_log(gain_input="1", gain_vdd="0.5"), 0.8)["psrr_db"] == pytest.approx(20 * math.log10(2))


def test_last_value_counts():
    log = made_up_log(gain_vdd="1") + "gain_vdd = 0.001\n"
    assert psrr.figures(log, 0.8)["psrr_db"] == pytest.approx(20 * math.log10(31.6228 / 0.001))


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
    made_up_log(extra="Note: Transient op started\n"),
    made_up_log(extra="outp = (  4.0100000000e-01\t-nan\t)\n"),
    made_up_log()[:120],
    made_up_log().replace("pin_input_v", "pin_input"),
    made_up_log(pins="0.79.6"),
    made_up_log(pins="nan"),
])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(ValueError):
        psrr.figures(log, 0.8)


def test_zero_full_scale_fails():
    with pytest.raises(ValueError):
        psrr.figures(made_up_log(), 0)


@pytest.mark.parametrize("text, code", [("1.0", 1), ("1", 1), ("0.0", 0), ("0", 0)])
def test_held_code(text, code):
    assert psrr.held_code(text) == code


@pytest.mark.parametrize("text", ["0.5", "2", "-1", "ones", ""])
def test_held_code_out_of_range_fails(text):
    with pytest.raises(ValueError):
        psrr.held_code(text)


def test_all_zeros_swaps_the_sides():
    assert psrr.held_gates(1) == " ".join(["vdd"] * 8 + ["0"] * 8)
    assert psrr.held_gates(0) == " ".join(["0"] * 8 + ["vdd"] * 8)
    deck = psrr.first_guess("header.spice", "cells.spice", 0.4, -0.8, code=0)
    assert "xtaps inp inn vgp vgn " + " ".join(["0"] * 8 + ["vdd"] * 8) + " vref 0 tap_array" in deck
    assert "alter vinp dc = 0\n" in deck and "alter vinn dc = 0.8\n" in deck


def test_measure_saves_the_pins():
    deck = psrr.measure("header.spice", "cells.spice", 0.4, 0.8, 1e-3, {"outp": 0.4, "outn": 0.4})
    assert "save v(inp)\n" in deck and "save v(inn)\n" in deck
    assert "echo pin_input_v = $&pins" in deck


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


def test_unknown_held_code_exits_nonzero(tmp_path, monkeypatch):
    for name, value in {"DIR": tmp_path, "HEADER": "header.spice", "NETLIST": "cells.spice", "VCM": 0.4, "VREF": 0.8,
                        "DAC": 0.5}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    with pytest.raises(SystemExit) as stopped:
        psrr.main()
    assert stopped.value.code not in (0, None)
    assert not list(tmp_path.glob("*.sp"))


def printed(vectors):
    # ngspice's print line puts three values on a line
    text = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nNo. of Data Rows : 4\n"
    for name, values in vectors.items():
        words = [f"{value:.10e}" for value in values]
        lines = ["\t".join(words[start:start + 3]) for start in range(0, len(words), 3)]
        text += f"{name} = (  " + "\n\t".join(lines) + "\t)\n"
    return text


def test_print_line_listing_reads_across_lines():
    log = printed({"v-sweep": [0, 2.5e-4, 5e-4, 7.5e-4], "outp": [0.8, 0.79, -0.2, -0.78]}) + "residual_v = 1.5e-06\n"
    found = psrr.vectors(log)
    assert found["v-sweep"] == pytest.approx([0, 2.5e-4, 5e-4, 7.5e-4])
    assert found["outp"] == pytest.approx([0.8, 0.79, -0.2, -0.78])
    assert found["residual_v"] == [1.5e-06]
    assert "Doing" not in found


def test_nodesets_take_the_last_point_without_the_sweep():
    log = printed({"temp-sweep": [27, -40], "outp": [0.4, 0.41], "vinp#branch": [1e-5, 2e-5]})
    assert psrr.nodesets(log) == [("outp", pytest.approx(0.41))]


def test_points_end_before_a_value_that_is_not_a_number():
    log = printed({"v-sweep": [0, 1e-3, 2e-3], "outp": [0.8, 0.6, 0.5], "outn": [0.1, 0.2, 0.3]})
    log = log.replace("5.0000000000e-01", "nan")
    found = psrr.points(log, ["outp", "outn"], "v-sweep")
    assert [offset for offset, _, _ in found] == pytest.approx([0, 1e-3])
    assert [output for _, output, _ in found] == pytest.approx([0.7, 0.4])
    assert psrr.points(log, ["outp", "sa"], "v-sweep") == []


def test_no_deck_falls_back_to_a_transient_operating_point():
    start = (0.0, 0.8, {"outp": 0.8, "outn": 0.0})
    decks = [psrr.first_guess("header.spice", "cells.spice", 0.4, 0.8, -40),
             psrr.sweep("header.spice", "cells.spice", 0.4, 0.8, start, 2e-3, 2.5e-4),
             psrr.measure("header.spice", "cells.spice", 0.4, 0.8, 1e-3, start[2])]
    for deck in decks:
        assert re.search(r"^optran 1 [01] [01] 0 ", deck, re.M)
    assert "dc temp 27 -40 -6.7\n" in decks[0]
    assert ".nodeset v(outp)=0.8\n" in decks[1]


def sigmoid(offset):
    return -0.8 * math.tanh((offset - 2.1e-3) / 1e-4)


def fake_sweeps(monkeypatch, stall=None):
    """Sweeps of a made-up output that crosses zero at 2.1 mV; a step over 0.1 mV stalls at offset stall."""
    calls = []

    def run(folder, name, deck, strict=True):
        first, stop, step = deck
        calls.append(deck)
        offsets = [first + step * index for index in range(round((stop - first) / step) + 1)]
        failed = stall is not None and abs(step) > 1e-4 and offsets[-1] >= stall
        if failed:
            offsets = [offset for offset in offsets if offset < stall]
        outputs = [sigmoid(offset) for offset in offsets]
        log = printed({"v-sweep": offsets, "outp": [0.4 + output / 2 for output in outputs],
                       "outn": [0.4 - output / 2 for output in outputs]})
        return log, failed

    monkeypatch.setattr(psrr, "run", run)
    return calls


def start_point():
    return (0.0, sigmoid(0), {"outp": 0.4 + sigmoid(0) / 2, "outn": 0.4 - sigmoid(0) / 2})


def test_sweep_finds_the_sign_change(monkeypatch):
    calls = fake_sweeps(monkeypatch)
    before, after = psrr.track(None, lambda start, stop, step: (start[0], stop, step), "bracket",
                               start_point(), 25e-3, 2.5e-4, 24)
    assert before[0] == pytest.approx(2.0e-3) and after[0] == pytest.approx(2.25e-3)
    assert before[1] > 0 > after[1]
    assert len(calls) == 1


def test_stalled_sweep_resumes_from_its_last_point_with_a_quarter_step(monkeypatch):
    calls = fake_sweeps(monkeypatch, stall=2.05e-3)
    before, after = psrr.track(None, lambda start, stop, step: (start[0], stop, step), "bracket",
                               start_point(), 25e-3, 2.5e-4, 24)
    assert calls[1][0] == pytest.approx(2.0e-3)
    assert calls[1][2] == pytest.approx(2.5e-4 / 4)
    assert before[0] < 2.1e-3 < after[0]
    assert after[0] - before[0] == pytest.approx(2.5e-4 / 4)


def test_output_that_keeps_its_sign_fails(monkeypatch):
    fake_sweeps(monkeypatch)
    with pytest.raises(ValueError):
        psrr.track(None, lambda start, stop, step: (start[0], stop, step), "bracket",
                   start_point(), 1.5e-3, 2.5e-4, 24)
