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
