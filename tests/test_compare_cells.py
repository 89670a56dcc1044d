import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def compare(new, old="compare_pair.spice", cell="pair"):
    done = subprocess.run([ROOT / "scripts" / "compare_cells.sh", CASES / old, CASES / new, cell],
                          capture_output=True, text=True)
    return done.returncode, done.stdout


def test_same_circuit_in_another_order_matches():
    code, out = compare("compare_pair_reordered.spice")
    assert code == 0, out
    assert "pair: netgen: Circuits match uniquely." in out
    assert "Circuit 1 contains 5 devices, Circuit 2 contains 5 devices." in out
    assert "pair: 6 instance lines identical" in out
    assert out.rstrip().endswith("pair: match")


@pytest.mark.parametrize("new, words", [
    ("compare_pair_swapped.spice", "Netlists do not match"),
    ("compare_pair_width.spice", "Property errors were found"),
    ("compare_pair_load.spice", "XW1 tail vss cparasitic C=10f"),
    ("compare_pair_ports.spice", "ports differ"),
])
def test_each_difference_fails(new, words):
    code, out = compare(new)
    assert code == 1, out
    assert words in out
    assert "MISMATCH" in out


def test_difference_fails_in_both_orders():
    code, out = compare("compare_pair.spice", old="compare_pair_width.spice")
    assert code == 1, out
    assert "Property errors were found" in out


def test_wire_load_alone_is_caught_though_netgen_ignores_it():
    code, out = compare("compare_pair_load.spice")
    assert "pair: netgen: Circuits match uniquely." in out
    assert code == 1


@pytest.mark.parametrize("new, words", [
    ("compare_pair_garbled.spice", "no subcircuit pair"),
    ("missing.spice", "cannot read"),
])
def test_missing_or_garbled_input_fails(new, words):
    code, out = compare(new)
    assert code == 1
    assert words in out


def test_wrong_cell_name_fails():
    code, out = compare("compare_pair_reordered.spice", cell="ota")
    assert code == 1
    assert "no subcircuit ota" in out
