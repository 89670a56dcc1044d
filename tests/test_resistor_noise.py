import math
import os
import re
import subprocess
from pathlib import Path

import pytest

BOLTZMANN = 1.380649e-23
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


@pytest.fixture
def folder(tmp_path):
    if not KIT.exists():
        pytest.fail(f"the kit's ngspice models are missing under {KIT}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
    (tmp_path / ".spiceinit").write_text("\n".join(lines) + "\n")
    return tmp_path


def deck(cell, width, length, temperature):
    # R from a 10 mV step, then the short-circuit noise current through hsense with no bias, where
    # the kit's flicker term is zero
    return f"""{cell} thermal noise against 4kTR
.lib {KIT / 'models' / 'cornerRES.lib'} res_typ
.options sparse
.temp {temperature}
vin in 0 dc 0 ac 0
xr in out 0 {cell} w={width} l={length}
vout out 0 0
hsense sense 0 vout 1
.control
dc vin 0.01 0.01 1
let resistance = 0.01 / i(vout)
echo resistance = $&resistance
alter vin dc = 0
noise v(sense) vin dec 1 1k 100k
setplot noise1
let current = mean(onoise_spectrum)
echo current = $&current
.endc
.end
"""


def run(folder, cell, temperature):
    path = folder / f"{cell}.sp"
    path.write_text(deck(cell, "2u", "20u", temperature))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error|aborted", log), log
    assert "Using SPARSE" in log, log
    values = dict(re.findall(r"(?m)^(resistance|current) = (\S+)\s*$", log))
    return float(values["resistance"]), float(values["current"])


@pytest.mark.parametrize("cell, sheet", [("rppd", 260), ("rhigh", 1360)])
@pytest.mark.parametrize("temperature", [27, 85])
def test_kit_resistor_makes_thermal_noise(folder, cell, sheet, temperature):
    resistance, current = run(folder, cell, temperature)
    assert 0.5 * sheet * 10 < resistance < 2 * sheet * 10
    expected = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance)
    assert current * resistance == pytest.approx(expected, rel=0.01)
