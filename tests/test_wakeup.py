import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wakeup  # noqa: E402


def test_includes_are_read_in_with_the_root_set(tmp_path):
    (tmp_path / "inner").mkdir()
    (tmp_path / "top.sp").write_text("* top\n.include inner/middle.sp\nr1 a b 1k\n")
    (tmp_path / "inner" / "middle.sp").write_text(".model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n"
                                                  ".INCLUDE ../leaf.sp \n")
    (tmp_path / "leaf.sp").write_text("c1 a 0 1p\n")
    text = wakeup.inlined(tmp_path / "top.sp")
    lines = [line for line in text.split("\n") if line]
    assert lines == ["* top", f".model m d_cosim sim_args=[\"{wakeup.ROOT}/build/x.vvp\"]", "c1 a 0 1p", "r1 a b 1k"]


def test_the_whole_modulator_deck_reads_in(tmp_path):
    text = wakeup.inlined(ROOT / "benches" / "modulator_body.sp")
    assert ".include" not in text.lower()
    assert "$ROOT" not in text
    assert f"{ROOT}/build/sequencer_cosim.vvp" in text
    assert ".subckt gotfir " in text and ".subckt sequencer " in text
