# ------------------------------------------------------------------------------
# test_control.py          reset test and readers of the logic bench
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import control                                                  # noqa: E402


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def reset_count(rtl_folder, work):
    sources = sorted(rtl_folder.glob("*.sv")) + [ROOT / "tests" / "synth_ctrl_reset_tb.sv"]
    image = work / "reset.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "synth_ctrl_reset_tb", "-o",
                    str(image), *map(str, sources)], check=True, capture_output=True, text=True)
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=work, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stderr
    return control.reset_unknowns(run.stdout)


# ==============================================================================
# Reset test
# ==============================================================================

def test_reset_leaves_nothing_unknown(tmp_path):
    assert reset_count(ROOT / "rtl", tmp_path) == 0


def test_reset_counts_a_missing_reset(tmp_path):
    # swap, unknown without its reset, is also a bit of read_data
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    patch = ROOT / "tests" / "faults" / "logic_swap_reset.patch"
    subprocess.run([tool("patch"), "-p1", "-i", str(patch)], cwd=tmp_path, check=True,
                   capture_output=True)
    assert reset_count(copy, tmp_path) == 2


# ==============================================================================
# Readers
# ==============================================================================

def test_reset_figure():
    assert control.reset_unknowns("x\nreset_unknowns = 3\n") == 3
    for garbled in ("", "reset_unknowns = x\n", "reset_unknowns = 1\nreset_unknowns = 1\n"):
        with pytest.raises(control.BenchError):
            control.reset_unknowns(garbled)


def test_case_results():
    text = "MISS a: one\ncase a: ...\nMISS b: two\nchecks = 10\nfailures = 2\n"
    assert control.case_results(text) == (10, 2, ["a: one", "b: two"])
    for garbled in ("MISS a: one\nchecks = 10\nfailures = 2\n",
                    "checks = 10\n",
                    "checks = 1\nfailures = 2\nMISS a\nMISS b\n",
                    "checks = 0\nfailures = 0\n"):
        with pytest.raises(control.BenchError):
            control.case_results(garbled)


def test_last_status():
    line = ("synth_ctrl cycle={} lock={} calibration_fail=0 lock_lost={} word_refused=0 "
            "band={} trim=8 swap=1 gain=2464 state=9")
    text = line.format(10, 0, 0, 16) + "\n Reference value : 1e-6" + line.format(900, 1, 1, 13)
    state = control.last_status(text)
    assert (state["cycle"], state["lock"], state["lock_lost"], state["band"]) == (900, 1, 1, 13)
    assert state["swap"] == 1 and state["state"] == 9
    with pytest.raises(control.BenchError):
        control.last_status("synth_ctrl cycle=1 lock=x")


def test_tuning_known_answer():
    # band 14 at 1.25 V, one band step and Kv at the lock point
    assert control.frequency(14, 1.25) == pytest.approx(3.7796e9, rel=1e-9)
    assert control.frequency(15, 1.25) - control.frequency(14, 1.25) == pytest.approx(-28.5e6, rel=0.02)
    slope = (control.frequency(14, 1.26) - control.frequency(14, 1.24)) / 0.02
    assert slope == pytest.approx(70.3e6, rel=0.01)
    assert control.nearest_band(3.7796e9) == 14
    assert control.nearest_band(3.7796e9 - 28.5e6) == 15


def test_reference_edges_known_answer():
    lines = control.reference_edges(22e-9).splitlines()
    assert lines[:5] == ["0 0s", "2e-09 1s", "6e-09 0s", "1e-08 1s", "1.4e-08 0s"]
    assert len(lines) == 1 + 2 * 4
    times = [float(line.split()[0]) for line in lines]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert control.reference_edges(30e-9, first=1e-9, period=10e-9).splitlines()[3] == "1.1e-08 1s"
    for stop in (0.0, 2e-9, float("nan")):
        with pytest.raises(control.BenchError):
            control.reference_edges(stop)
