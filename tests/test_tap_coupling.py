import subprocess
import sys
from pathlib import Path

import pytest

import tap_coupling

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "tap_coupling.py"
PORTS = "inp inn vgp vgn gp0 gp1 gn0 gn1 vref vss"


def chain(side, index):
    middle = f"net_{side}{index}"
    return [f"X{side}{index}a d{side}{index} {middle} vss rppd l=10u w=2u",
            f"X{side}{index}b {middle} vg{side} vss rppd l=10u w=2u"]


def netlist(capacitors, extra=()):
    lines = [".subckt tap_array " + PORTS]
    for side in "pn":
        for index in (0, 1):
            lines += chain(side, index)
    lines += [f"C{number} {first} {second} {farads}" for number, (first, second, farads) in enumerate(capacitors)]
    lines += list(extra)
    lines += [".ends tap_array"]
    return "\n".join(lines) + "\n"


def write(tmp_path, text, name="tap_array.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def figures(path):
    total, indices = tap_coupling.coupling(tap_coupling.read(path))
    return {key: farads * 1e15 for key, farads in total.items()}, indices


def worst(path):
    total, indices = tap_coupling.coupling(tap_coupling.read(path))
    return tap_coupling.worst(tap_coupling.mirrors(total, indices))


# known answer

def test_known_coupling(tmp_path):
    path = write(tmp_path, netlist([("net_p0", "vgp", "2f"), ("dp0", "vgn", "0.5f"), ("vgp", "dp0", "1e-15"),
                                    ("net_n0", "vgn", "2.4f"), ("dn0", "vgp", "0.25f"),
                                    ("net_p1", "vss", "9f"), ("vgp", "vgn", "9f")]))
    total, indices = figures(path)
    assert indices == [0, 1]
    assert total[("p", 0, "vgp")] == pytest.approx(3.0)
    assert total[("p", 0, "vgn")] == pytest.approx(0.5)
    assert total[("n", 0, "vgn")] == pytest.approx(2.4)
    assert total[("n", 0, "vgp")] == pytest.approx(0.25)
    assert total[("p", 1, "vgp")] == 0.0
    high = worst(path)
    assert (high.index, high.kind) == (0, "own")
    assert high.difference * 1e15 == pytest.approx(0.6)


def test_split_nodes_of_a_resistance_extraction_add_up(tmp_path):
    extra = ["Rw0 dp0 dp0__a_100_n200t0 1.5", "Rw1 vgp vgp__label2xn3 0.2", "Rw2 net_p0 net_p0x 3.0"]
    path = write(tmp_path, netlist([("dp0__a_100_n200t0", "vgp__label2xn3", "1f"), ("net_p0x", "vgp", "2f"),
                                    ("dp0", "vgp__label2xn3", "0.5f")], extra))
    total, _ = figures(path)
    assert total[("p", 0, "vgp")] == pytest.approx(3.5)
    assert total[("n", 0, "vgn")] == 0.0


# the worst pair, in both orders

@pytest.mark.parametrize("larger, smaller", [("p", "n"), ("n", "p")])
def test_worst_in_both_orders_of_a_pair(tmp_path, larger, smaller):
    path = write(tmp_path, netlist([(f"net_{larger}1", f"vg{larger}", "1.7f"),
                                    (f"net_{smaller}1", f"vg{smaller}", "0.2f")]))
    high = worst(path)
    assert (high.index, high.kind) == (1, "own")
    assert high.difference * 1e15 == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_worst_in_both_orders_of_taps(tmp_path, first, second):
    path = write(tmp_path, netlist([(f"dp{first}", "vgn", "1.2f"), (f"dn{second}", "vgn", "0.7f")]))
    high = worst(path)
    assert (high.index, high.kind) == (first, "cross")
    assert high.difference * 1e15 == pytest.approx(1.2)


# missing or garbled netlists

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(tap_coupling.NetlistError, match="no such netlist"):
        tap_coupling.read(tmp_path / "absent.spice")


@pytest.mark.parametrize("text, message", [
    (netlist([("dp0", "vgp", "one")]), "not a value"),
    (netlist([("dp0", "vgp", "1f")]).replace(".ends tap_array\n", ""), "no .ends"),
    ("C1 dp0 vgp 1f\n", "outside the subcircuit"),
    (netlist([], ["Q1 a b c npn"]), "unknown line"),
    (netlist([], ["C9 dp0 vgp"]), "not 'C a b value'"),
    ("", "no .subckt"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(tap_coupling.NetlistError, match=message):
        figures(write(tmp_path, text))


def test_tap_ending_on_the_other_ground_fails(tmp_path):
    text = netlist([]).replace("Xn1b net_n1 vgn", "Xn1b net_n1 vgp")
    with pytest.raises(tap_coupling.NetlistError, match="tap n1 ends on vgp"):
        figures(write(tmp_path, text))


def test_missing_mirror_driver_fails(tmp_path):
    text = netlist([]).replace("dn1", "dx1")
    with pytest.raises(tap_coupling.NetlistError, match="no driver node dn1"):
        figures(write(tmp_path, text))


# command line

def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True)


def test_command_prints_and_judges(tmp_path):
    path = write(tmp_path, netlist([("net_p1", "vgp", "1.7f"), ("net_n1", "vgn", "0.2f")]))
    done = run(path)
    assert done.returncode == 0, done.stderr
    assert "coupling_mirror_ff=1.500 (tap 1, own)" in done.stdout
    assert run(path, "--max-ff", 2).returncode == 0
    assert run(path, "--max-ff", 1).returncode == 1


def test_command_fails_on_garbled_netlist(tmp_path):
    done = run(write(tmp_path, "garbage\n"))
    assert done.returncode == 2
    assert "tap_coupling:" in done.stderr
