import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sequencer_core  # noqa: E402

CASE = (ROOT / "tests/cases/sequencer_routed.v").read_text()


def test_output_buffers_leave_the_core():
    core, taps = sequencer_core.split(sequencer_core.read(CASE))
    assert taps == {"bias_en": "net2", "int_rst": "net3", "run": "net4", "valid": "net5"}
    assert len(core) == 7
    assert not any(name.startswith("output") for _, name, _ in core)
    assert ("sg13g2_dfrbpq_1", "state_0___DFF_PP0_",
            {"RESET_B": "net1", "D": "state_next_0_", "Q": "net2", "CLK": "clknet_0_clk"}) in core


def test_wrapper_bits_follow_the_bridge_order():
    wrapper = sequencer_core.write_wrapper()
    assert "`timescale" in wrapper
    assert "input [0:1] in, output [0:3] out" in wrapper
    assert ".clk(in[0]), .pd(in[1]), .bias_en_q(out[0]), .int_rst_q(out[1]), .run_q(out[2]), .valid_q(out[3])" in wrapper


def test_core_converts_and_compiles(tmp_path):
    core, taps = sequencer_core.split(sequencer_core.read(CASE))
    (tmp_path / "core.v").write_text(sequencer_core.write_core(core, taps))
    done = subprocess.run(["tclsh", ROOT / "scripts/spice_netlist.tcl", tmp_path / "core.v", tmp_path / "core.spice"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    spice = (tmp_path / "core.spice").read_text()
    assert ".subckt sequencer_core clk pd bias_en_q int_rst_q run_q valid_q vdd vss" in spice
    assert "sg13g2_buf_1" not in spice


@pytest.mark.parametrize("old, new, words", [
    ("sg13g2_buf_1 output5 (.A(net4),\n    .X(run));", "", "not driven by a buffer"),
    ("sg13g2_buf_1 output5", "sg13g2_inv_1 output5", "not driven by a buffer"),
    (".Q(net3),", ".Q(net3),\n    .Q(net3),", "connected twice"),
    ("module sequencer (bias_en,", "module sequencer (bias_en, extra,", "not those of the sequencer"),
    (".D(net4),", ".D(net4),, junk", "cannot read"),
    ("endmodule", "", "one module"),
])
def test_a_netlist_that_does_not_fit_fails(old, new, words):
    text = CASE.replace(old, new)
    assert text != CASE
    with pytest.raises(sequencer_core.NetlistError) as error:
        sequencer_core.split(sequencer_core.read(text))
    assert words in str(error.value)


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "scripts/sequencer_core.py", tmp_path / "none.v",
                           tmp_path / "core.v", tmp_path / "wrapper.v"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "sequencer_core:" in done.stderr
