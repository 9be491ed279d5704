# ------------------------------------------------------------------------------
# test_spice.py            batch runs against a stand-in simulator
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice                                          # noqa: E402

# A shell script named ngspice that spins for a while, prints what it is
# told and exits with the code it is told, so no kit is needed.
STAND_IN = """#!/bin/sh
i=0
while [ $i -lt 20000 ]; do i=$((i + 1)); done
cat "$SPIN_PRINT"
exit "$SPIN_STATUS"
"""


@pytest.fixture
def simulator(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(STAND_IN)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setattr(spice, "spiceinit", lambda: "set num_threads=1\n")

    def run(printed, status=0):
        (tmp_path / "printed.txt").write_text(printed)
        monkeypatch.setenv("SPIN_PRINT", str(tmp_path / "printed.txt"))
        monkeypatch.setenv("SPIN_STATUS", str(status))
        return spice.run("deck", "* stand-in\n.end\n", tmp_path / "run")

    return run


def test_values_and_own_cpu_time(simulator):
    result = simulator("delay = 1.5e-10\n")
    assert result["delay"] == pytest.approx(1.5e-10)
    assert result.cpu_s > 0
    assert (result.folder / "deck.log").read_text() == "delay = 1.5e-10\n"


def test_non_zero_exit_raises(simulator):
    with pytest.raises(spice.BenchError, match="ngspice exited with 3"):
        simulator("delay = 1.5e-10\n", status=3)


def test_error_line_raises(simulator):
    with pytest.raises(spice.BenchError, match="Timestep too small"):
        simulator("doAnalyses: TRAN:  Timestep too small\n")
