# ------------------------------------------------------------------------------
# test_modulator.py        modulator RTL testbench in Icarus
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "modulator.sv", ROOT / "tests" / "modulator_tb.sv"]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def test_modulator_testbench(tmp_path):
    image = tmp_path / "modulator_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr

    figures = dict(re.findall(r"^(checks|failures) = (\d+)$", run.stdout, re.MULTILINE))
    assert set(figures) == {"checks", "failures"}, run.stdout[-2000:]
    assert int(figures["checks"]) > 10000
    assert int(figures["failures"]) == 0, run.stdout[-2000:]
