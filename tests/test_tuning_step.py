# ------------------------------------------------------------------------------
# test_tuning_step.py      tuning pin charge from the vtune source
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import oscillator                                     # noqa: E402
import tuning_step                                    # noqa: E402


def table(pin, step=0.02, points=2001):
    """wrdata columns of a run whose vtune ramps by step over 1 ns into Ctune and the pin."""
    t = np.linspace(0, 4e-9, points)
    v = 1.1 + step * np.clip(t - 1e-9, 0, 1e-9) / 1e-9
    # ngspice counts a source's current into its positive node, so a source
    # that charges its load reads negative
    current = -(oscillator.TUNE_CAP + pin) * np.gradient(v, t)
    return np.column_stack([t, np.zeros_like(t), t, v, t, current])


@pytest.mark.parametrize("pin, step", [(2.7e-12, 0.02), (0.9e-12, -0.05)])
def test_pin_charge_leaves_out_ctune(pin, step):
    time, charge = tuning_step.pin_charge(table(pin, step))
    assert charge[-1] == pytest.approx(pin * step, rel=2e-3)
    assert charge[0] == 0


def test_pin_charge_refuses_a_fixture_whose_ctune_differs(tmp_path, monkeypatch):
    fixture = tmp_path / tuning_step.FIXTURE.name
    fixture.write_text(tuning_step.FIXTURE.read_text().replace(
        "Ctune    vtune    0        2p", "Ctune    vtune    0        3p"))
    monkeypatch.setattr(tuning_step, "FIXTURE", fixture)
    with pytest.raises(tuning_step.spice.BenchError):
        tuning_step.pin_charge(table(2.7e-12))
