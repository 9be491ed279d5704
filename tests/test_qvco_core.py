# ------------------------------------------------------------------------------
# test_qvco_core.py        case files and plateau reading of the core bench
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import oscillator                                     # noqa: E402
import qvco                                           # noqa: E402
import qvco_core                                      # noqa: E402
import spice                                          # noqa: E402


def values(lines):
    found = {}
    for line in lines:
        assert line.startswith(".param ")
        for item in line.split()[1:]:
            name, value = item.split("=")
            found[name] = float(value)
    return found


def test_parameters_of_a_case():
    found = values(qvco_core.parameters(13, [1.3] * 3, sign=-1, target=3.7e9, step=2.5e-12))
    assert [found[f"bit{k}"] for k in range(5)] == [1, 0, 1, 1, 0]
    assert [found[f"vtune{k}"] for k in (1, 2, 3)] == [1.3, 1.3, 1.3]
    assert found["sense"] == -1
    assert found["quarter"] == pytest.approx(0.25 / 3.7e9, rel=1e-4)
    assert found["step"] == 2.5e-12


def test_probe_plateaus_step_where_the_windows_expect():
    found = values(qvco_core.parameters(4, qvco.LEVELS))
    _, windows = oscillator.plateau_wave(list(qvco.LEVELS), qvco.PROBE_START, qvco.PROBE_SETTLE,
                                         qvco.PROBE_WINDOW)
    assert found["step2"] == pytest.approx(windows[0][1])
    assert found["step3"] == pytest.approx(windows[1][1])
    assert found["step2"] + found["slew"] < windows[1][0]
    assert found["step3"] + found["slew"] < windows[2][0]


@pytest.mark.parametrize("band, levels, sign", [(32, [1.2] * 3, 1), (5, [1.2] * 2, 1),
                                                (5, [1.2] * 3, 0)])
def test_parameters_refuse_a_case_that_cannot_run(band, levels, sign):
    with pytest.raises(spice.BenchError):
        qvco_core.parameters(band, levels, sign=sign)


def corner(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return spice.Corner("tt", "tt", 2.5, 1.2, 27, "", header, netlist, tmp_path)


def test_stage_includes_the_core_and_every_level(tmp_path):
    folder = tmp_path / "case"
    qvco_core.stage(corner(tmp_path), folder, [".param sense=1"])
    included = [line.split(None, 1)[1] for line in (folder / "corner.spice").read_text().splitlines()]
    assert included[:2] == [str(tmp_path / "header.spice"), str(tmp_path / "cells.spice")]
    assert [Path(path).name for path in included[2:]] == list(qvco_core.LEVELS)
    assert (folder / "case.spice").read_text() == ".param sense=1\n"


def test_stage_fails_without_the_netlist(tmp_path):
    missing = corner(tmp_path)
    missing.netlist.unlink()
    with pytest.raises(spice.BenchError):
        qvco_core.stage(missing, tmp_path / "case", [])


def test_the_deck_uses_every_parameter_of_a_case():
    text = qvco_core.DECK.read_text()
    for name in values(qvco_core.parameters(7, [1.0, 1.2, 1.4])):
        assert re.search(rf"{{[^}}]*\b{name}\b[^{{]*}}", text), name


# ==============================================================================
# Plateau frequencies
# ==============================================================================

def plateaus(frequencies, step=5e-12, settle=0.5e-9, window=1.0e-9):
    edges = 3.0e-9 + np.arange(len(frequencies)) * (settle + window)
    time = np.arange(0.0, edges[-1], step)
    rate = np.asarray(frequencies)[np.searchsorted(edges[:-1], time, side="right")]
    tank = 0.8 * np.sin(2 * np.pi * np.cumsum(rate) * step)
    _, windows = oscillator.plateau_wave([0.0] * len(frequencies), 3.0e-9, settle, window)
    return time, tank, windows


def test_plateau_figures_of_three_steady_tones():
    time, tank, windows = plateaus([3.6e9, 3.8e9, 4.0e9])
    frequencies, amplitudes = oscillator.plateau_figures(time, tank, windows, "test")
    assert frequencies == pytest.approx([3.6e9, 3.8e9, 4.0e9], rel=2e-3)
    assert amplitudes == pytest.approx([0.4] * 3, rel=1e-2)


def test_plateau_figures_of_an_inverted_tank_are_the_same():
    time, tank, windows = plateaus([3.6e9, 3.8e9, 4.0e9])
    upright = oscillator.plateau_figures(time, tank, windows, "test")[0]
    assert oscillator.plateau_figures(time, -tank, windows, "test")[0] == pytest.approx(upright)


def test_a_window_past_the_record_fails():
    time, tank, windows = plateaus([3.6e9, 3.8e9])
    with pytest.raises(spice.BenchError):
        oscillator.plateau_figures(time, tank, windows + [(time[-1], time[-1] + 1e-9)], "test")


# ==============================================================================
# Case figures without device nodes
# ==============================================================================

def test_a_case_without_devices_has_no_stress_figures(tmp_path):
    stop, step = 9e-9, 5e-12
    time = np.arange(0.0, stop + 3 * step, step)
    angle = 2 * np.pi * 3.8e9 * time
    wave = {"tank_ip": 0.2 * np.sin(angle), "tank_qp": 0.2 * np.sin(angle + np.pi / 2),
            "sequence": np.zeros_like(time)}
    wave["tank_in"], wave["tank_qn"] = -wave["tank_ip"], -wave["tank_qp"]
    outputs = ()
    result = qvco.analyse(time, wave, corner(tmp_path), stop, devices=(), outputs=outputs)
    assert result["phase"] == pytest.approx(-90.0, abs=0.05)
    assert result["sequence"] == 0.0
    assert "vce" not in result and "vbc" not in result
    assert "lo_phase_rise" not in result
