import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

FINISH = """{
\t"finish__timing__setup__tns": 0,
\t"finish__timing__hold__tns": -0.01,
\t"finish__timing__setup__ws": 88.7229,
\t"finish__timing__hold__ws": -0.0125153,
\t"finish__timing__fmax": 8.86752e+07
}
"""
ROUTE = """{
\t"detailedroute__route__drc_errors__iter:0": 44,
\t"detailedroute__route__drc_errors": 3,
\t"detailedroute__antenna__violating__nets": 0
}
"""


def read(folder):
    return subprocess.run(["tclsh", ROOT / "scripts/sequencer_flow.tcl", "--read", folder],
                          capture_output=True, text=True)


def write_run(folder, finish=FINISH, route=ROUTE):
    logs = folder / "logs/ihp-sg13g2/sequencer/base"
    logs.mkdir(parents=True)
    if finish is not None:
        (logs / "6_report.json").write_text(finish)
    if route is not None:
        (logs / "5_2_route.json").write_text(route)


def test_known_figures_are_read(tmp_path):
    write_run(tmp_path)
    done = read(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "setup_slack_ns = 88.7229",
        "hold_slack_ns = -0.0125",
        "route_violations = 3",
    ]


@pytest.mark.parametrize("finish, route", [
    (None, ROUTE),
    (FINISH, None),
    (FINISH.replace("-0.0125153", '"nan"'), ROUTE),
    (FINISH.replace('"finish__timing__hold__ws"', '"finish__timing__hold__tns_2"'), ROUTE),
    (FINISH.replace("88.7229", "1e+30"), ROUTE),
    (FINISH, ROUTE.replace(": 3,", ": 2.5,")),
    (FINISH[:60], ROUTE),
])
def test_missing_or_garbled_reports_fail(tmp_path, finish, route):
    write_run(tmp_path, finish, route)
    done = read(tmp_path)
    assert done.returncode != 0
    assert "_ns =" not in done.stdout
