import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("arguments, words", [
    (["VIN=abc"], "is not a number"),
    (["VIN=0.1x"], "is not a number"),
    (["VIN=1.5"], "outside -1 to +1"),
    (["VIN=-2"], "outside -1 to +1"),
    (["VIN=0.25", "PD=2"], "must be 0 or 1"),
])
def test_bad_arguments_stop_before_any_run(arguments, words):
    done = subprocess.run(["make", "-C", ROOT, "typ-arguments", *arguments], capture_output=True, text=True)
    assert done.returncode != 0
    assert words in done.stdout


@pytest.mark.parametrize("arguments", [["VIN=0.25", "PD=0"], ["VIN=-1", "PD=1"], ["VIN=.5e0"]])
def test_good_arguments_pass(arguments):
    done = subprocess.run(["make", "-C", ROOT, "typ-arguments", *arguments], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout


def test_datasheet_without_a_run_says_so():
    done = subprocess.run(["make", "-C", ROOT, "datasheet", "DATASHEET_RUN=build/signoff/nothing"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "build/signoff/nothing/report.json is missing" in done.stderr


def need(*words, **environment):
    return subprocess.run([ROOT / "scripts" / "need.sh", *words], capture_output=True, text=True,
                          env={**os.environ, **environment})


def test_need_passes_on_this_machine():
    done = need("kit", "tclsh", "python:numpy")
    assert done.returncode == 0, done.stdout


@pytest.mark.parametrize("words, environment, message", [
    (["kit"], {"PDK_ROOT": ""}, "PDK_ROOT is not set"),
    (["kit"], {"PDK_ROOT": "/tmp/nokit"}, "PDK_ROOT=/tmp/nokit holds no ihp-sg13g2 kit"),
    (["tclsh", "no-such-tool"], {}, "no-such-tool is not on the PATH"),
    (["python:numpy", "python:no_such_module"], {}, "cannot import no_such_module"),
    (["flow"], {"FLOW_HOME": "/tmp/noflow"}, "FLOW_HOME=/tmp/noflow does not hold the OpenROAD flow"),
])
def test_need_names_what_is_missing(words, environment, message):
    done = need(*words, **environment)
    assert done.returncode != 0
    assert message in done.stdout


def test_make_without_the_kit_stops_with_a_message():
    done = subprocess.run(["make", "-C", ROOT, "netlist"], capture_output=True, text=True,
                          env={**os.environ, "PDK_ROOT": ""})
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stdout


def test_help_lists_the_designer_targets():
    done = subprocess.run(["make", "-C", ROOT, "-s", "help"], capture_output=True, text=True)
    assert done.returncode == 0
    for target in ("make typ VIN=0.25 PD=0", "make layout", "make model", "make check", "make datasheet"):
        assert target in done.stdout


def test_fresh_clone_rewrites_no_tracked_file(tmp_path):
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", ROOT, clone], check=True)
    # checkout times are arbitrary, so put every generator after its output
    for generator in ("scripts/taps.py", "scripts/clock.py", "scripts/mksch.tcl"):
        os.utime(clone / generator)
    outputs = ["cells/taps.tcl", "spice/taps.spice", "benches/clock.sp", "xschem/tap_array.sch",
               "xschem/comp_sum.sch", "xschem/int_cap.sch"]
    before = {name: (clone / name).stat().st_mtime_ns for name in outputs}
    done = subprocess.run(["make", "-C", clone, "taps", "benches/clock.sp", "xschem/tap_array.sch",
                           "xschem/comp_sum.sch", "xschem/int_cap.sch"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    status = subprocess.run(["git", "-C", clone, "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True, check=True)
    assert status.stdout == ""
    assert "updated" not in done.stdout
    assert {name: (clone / name).stat().st_mtime_ns for name in outputs} == before
