# ------------------------------------------------------------------------------
# test_oscillator.py       frequency read from a short plateau window
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import oscillator                                     # noqa: E402
from model.measure import MeasureError                # noqa: E402

FREQUENCY = 3.2e9


def window(cycles, offset=0.0, phase=0.3, steps=60):
    t = np.arange(int(cycles * steps) + 1) / (steps * FREQUENCY)
    return t, np.sin(2 * np.pi * FREQUENCY * t + phase) + offset


def test_frequency_of_a_sine_in_a_short_window():
    t, v = window(1.6)
    assert oscillator.half_cycle_frequency(t, v) == pytest.approx(FREQUENCY, rel=1e-4)


def test_frequency_of_a_sine_at_twice_the_rate():
    t, v = window(1.6)
    doubled = np.sin(2 * np.pi * 2 * FREQUENCY * t)
    assert oscillator.half_cycle_frequency(t, doubled) == pytest.approx(2 * FREQUENCY, rel=1e-4)


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_an_offset_cancels_over_whole_cycles(offset):
    t, v = window(2.2, offset=offset)
    assert oscillator.half_cycle_frequency(t, v) == pytest.approx(FREQUENCY, rel=1e-4)


def test_the_sign_of_the_wave_does_not_matter():
    t, v = window(1.6)
    assert oscillator.half_cycle_frequency(t, -v) == pytest.approx(FREQUENCY, rel=1e-4)


def test_too_short_a_window_fails():
    t, v = window(0.7)
    with pytest.raises(MeasureError):
        oscillator.half_cycle_frequency(t, v)


def test_a_flat_wave_fails():
    t, _ = window(2.0)
    with pytest.raises(MeasureError):
        oscillator.half_cycle_frequency(t, np.full_like(t, 0.4))


def test_a_garbled_wave_fails():
    t, v = window(2.0)
    v[10] = np.nan
    with pytest.raises(MeasureError):
        oscillator.half_cycle_frequency(t, v)


# ==============================================================================
# Trapezoidal frequency error
# ==============================================================================

def trapezoidal_frequency(frequency, step):
    """Frequency at which a trapezoidal LC recurrence at step rings, from its eigenvalues."""
    omega = 2 * np.pi * frequency
    system = np.array([[0.0, 1.0], [-omega ** 2, 0.0]])
    identity = np.eye(2)
    update = np.linalg.solve(identity - step / 2 * system, identity + step / 2 * system)
    return np.max(np.angle(np.linalg.eigvals(update))) / (2 * np.pi * step)


@pytest.mark.parametrize("frequency, step", [(3.85e9, 10e-12), (3.70e9, 5e-12), (3.2e9, 12.5e-12)])
def test_unwarped_recovers_the_lc_frequency(frequency, step):
    read = trapezoidal_frequency(frequency, step)
    assert read < frequency
    assert oscillator.unwarped(read, step) == pytest.approx(frequency, rel=1e-9)


def test_unwarped_correction_at_ten_picoseconds():
    # (pi f step)^2 / 3 is 0.49% at 3.85 GHz; twice the angle would give four times that
    assert oscillator.unwarped(3.85e9, 10e-12) / 3.85e9 - 1 == pytest.approx(0.0049, abs=0.0003)


def test_unwarped_keeps_the_order_of_frequencies():
    low, high = oscillator.unwarped([3.70e9, 3.85e9], 10e-12)
    assert low < high


@pytest.mark.parametrize("frequency, step", [(np.nan, 10e-12), (-3.8e9, 10e-12), (3.8e9, 0.0),
                                             (3.8e9, 200e-12)])
def test_unwarped_refuses_a_garbled_input(frequency, step):
    with pytest.raises(oscillator.spice.BenchError):
        oscillator.unwarped(frequency, step)


# ==============================================================================
# Paused runs, on ngspice itself
# ==============================================================================

RC = """* RC step
V1 in 0 pwl(0 0 1p 1)
R1 in out 1k
C1 out 0 1p
"""


@pytest.fixture
def rc(tmp_path, monkeypatch):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    monkeypatch.setattr(oscillator.spice, "spiceinit", lambda: "set num_threads=1\n")
    return tmp_path


def value(lines, name):
    for line in lines:
        if line.strip().startswith(f"{name} ="):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed in {lines}")


def test_session_pauses_and_resumes_a_transient(rc):
    run = oscillator.Session("rc", RC + ".end\n", rc)
    run.send("stop when time > 1n", "tran 10p 3n")
    first = value(run.send("print v(out)[length(time)-1]"), "v(out)[length(time)-1]")
    assert first == pytest.approx(1 - np.exp(-1), abs=0.02)
    run.send("delete all", "stop when time > 2n", "resume")
    second = value(run.send("print v(out)[length(time)-1]"), "v(out)[length(time)-1]")
    assert second == pytest.approx(1 - np.exp(-2), abs=0.02)
    assert run.close() >= 0
    assert "condition met" in (rc / "rc.log").read_text()


def test_session_raises_on_an_unknown_command(rc):
    run = oscillator.Session("rc", RC + ".end\n", rc)
    with pytest.raises(oscillator.spice.BenchError, match="no such command"):
        run.send("tarn 10p 3n")
    assert run.cpu_s is not None


def test_session_raises_on_a_missing_vector(rc):
    run = oscillator.Session("rc", RC + ".end\n", rc)
    run.send("tran 10p 3n")
    with pytest.raises(oscillator.spice.BenchError, match="no such vector"):
        run.send("wrdata waves.txt v(nowhere)")


def test_session_raises_when_ngspice_stops(rc):
    run = oscillator.Session("rc", RC + ".end\n", rc)
    with pytest.raises(oscillator.spice.BenchError, match="stopped"):
        run.send("quit")
