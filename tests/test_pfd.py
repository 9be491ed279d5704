# ------------------------------------------------------------------------------
# test_pfd.py              arbiter threshold, pump zero and trim landing
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

# appended, so the model package at the root is not shadowed by a bench module
sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import pfd                                            # noqa: E402
import spice                                          # noqa: E402


def sweep(trim, skews, threshold=None, zero=None, slope=0.5e-15):
    """Rows as pfd.run gives them: early high below threshold, charge zero at zero."""
    rows = []
    for skew in skews:
        early = threshold is not None and skew < threshold
        charge = slope * (skew - zero) if zero is not None else 0.0
        rows.append((trim, float(skew), early, charge))
    return rows


# ==============================================================================
# Threshold
# ==============================================================================

def test_threshold_midway_between_last_high_and_first_low():
    rows = sweep(8, np.arange(-3.0, 3.01, 0.5), threshold=1.2)
    assert pfd.threshold(rows, 8) == pytest.approx(1.25)


def test_threshold_reads_each_trim_on_its_own():
    rows = sweep(0, np.arange(-30.0, 0.1, 5.0), threshold=-17.0)
    rows += sweep(15, np.arange(0.0, 30.1, 5.0), threshold=21.0)
    assert pfd.threshold(rows, 0) == pytest.approx(-17.5)
    assert pfd.threshold(rows, 15) == pytest.approx(22.5)


def test_threshold_ignores_the_order_of_cycles():
    rows = sweep(8, np.arange(-3.0, 3.01, 0.5), threshold=-0.7)
    assert pfd.threshold(rows[::-1], 8) == pytest.approx(pfd.threshold(rows, 8))
    assert pfd.threshold(rows, 8) == pytest.approx(-0.75)


def test_threshold_refuses_a_swapped_edge():
    rows = [(8, s, not e, q) for _, s, e, q in sweep(8, np.arange(-3.0, 3.01, 0.5), threshold=0.2)]
    with pytest.raises(spice.BenchError):
        pfd.threshold(rows, 8)


def test_threshold_refuses_a_sweep_that_misses_it():
    with pytest.raises(spice.BenchError):
        pfd.threshold(sweep(8, np.arange(-3.0, 3.01, 0.5), threshold=5.0), 8)


def test_threshold_refuses_a_missing_trim():
    with pytest.raises(spice.BenchError):
        pfd.threshold(sweep(8, np.arange(-3.0, 3.01, 0.5), threshold=0.2), 7)


# ==============================================================================
# Pump zero
# ==============================================================================

def test_pump_zero_known_answer():
    rows = sweep(8, np.arange(-15.0, 15.1, 3.0), zero=3.7)
    assert pfd.pump_zero(rows) == pytest.approx(3.7, abs=1e-9)


def test_pump_zero_does_not_follow_the_pump_current():
    rows = sweep(8, np.arange(-15.0, 15.1, 3.0), zero=-7.4, slope=1.0e-15)
    assert pfd.pump_zero(rows) == pytest.approx(-7.4, abs=1e-9)


def test_pump_zero_refuses_charge_falling_with_lag():
    rows = sweep(8, np.arange(-15.0, 15.1, 3.0), zero=3.7, slope=-0.5e-15)
    with pytest.raises(spice.BenchError):
        pfd.pump_zero(rows)


def test_pump_zero_refuses_a_sweep_without_a_sign_change():
    with pytest.raises(spice.BenchError):
        pfd.pump_zero(sweep(8, np.arange(-15.0, 15.1, 3.0), zero=30.0))


def test_pump_zero_refuses_too_few_cycles():
    with pytest.raises(spice.BenchError):
        pfd.pump_zero(sweep(8, [-3.0, 3.0], zero=0.5))


# ==============================================================================
# Zero-charge point at a window end
# ==============================================================================

def fake_runs(monkeypatch, zero, slope=0.5e-15):
    """pfd.run replaced by rows with the charge zero at zero; gives the runs made."""
    made = []

    def fake(corner, name, cycles, mismatch=None, level=pfd.LEVEL):
        made.append((name, mismatch, level, [s for _, s in cycles if s is not None]))
        return sweep(pfd.MID, [s for _, s in cycles if s is not None], zero=zero, slope=slope)

    monkeypatch.setattr(pfd, "run", fake)
    return made


def test_mismatch_zero_known_answer_at_the_end(monkeypatch):
    made = fake_runs(monkeypatch, zero=-15.3)
    assert pfd.mismatch_zero(None, "up", "low") == pytest.approx(-15.3, abs=1e-9)
    assert [(m, level) for _, m, level, _ in made] == [("up", 0.6)]


def test_mismatch_zero_moves_the_sweep_either_way(monkeypatch):
    later = fake_runs(monkeypatch, zero=pfd.ZERO_GUESS[("dn", "high")] + 20.0)
    assert pfd.mismatch_zero(None, "dn", "high") == pytest.approx(
        pfd.ZERO_GUESS[("dn", "high")] + 20.0, abs=1e-9)
    assert len(later) == 2 and later[1][3][0] > later[0][3][0] and later[1][2] == 1.9
    earlier = fake_runs(monkeypatch, zero=pfd.ZERO_GUESS[("up", "high")] - 20.0)
    pfd.mismatch_zero(None, "up", "high")
    assert len(earlier) == 2 and earlier[1][3][0] < earlier[0][3][0]


def test_mismatch_zero_between_two_sweeps(monkeypatch):
    # the second sweep reads 0.5 fC high, so the zero on the shared skew
    # shows in neither sweep alone
    guess = pfd.ZERO_GUESS[("dn", "low")]
    made = []

    def fake(corner, name, cycles, mismatch=None, level=pfd.LEVEL):
        skews = [s for _, s in cycles if s is not None]
        made.append(skews)
        rows = sweep(pfd.MID, skews, zero=guess + 12.5)
        return [(t, s, e, q + 0.5e-15 * (len(made) - 1)) for t, s, e, q in rows]

    monkeypatch.setattr(pfd, "run", fake)
    assert pfd.mismatch_zero(None, "dn", "low") == pytest.approx(guess + 12.5, abs=1.0)
    assert len(made) == 2 and made[1][0] == made[0][-1]


def test_mismatch_zero_refuses_a_falling_charge(monkeypatch):
    fake_runs(monkeypatch, zero=pfd.ZERO_GUESS[("up", "low")], slope=-0.5e-15)
    with pytest.raises(spice.BenchError):
        pfd.mismatch_zero(None, "up", "low")


def test_mismatch_zero_gives_up_after_its_moves(monkeypatch):
    made = fake_runs(monkeypatch, zero=200.0)
    with pytest.raises(spice.BenchError):
        pfd.mismatch_zero(None, "dn", "low")
    assert len(made) == pfd.MOVES + 1


def test_margins_take_the_outermost_zeros_in_either_order():
    zeros = [-10.0, 12.0, -3.0, 5.0]
    assert pfd.margins(-17.0, 20.0, zeros) == (pytest.approx(7.0), pytest.approx(8.0))
    assert pfd.margins(-17.0, 20.0, zeros[::-1]) == (pytest.approx(7.0), pytest.approx(8.0))
    assert pfd.margins(-17.0, 20.0, [-18.5, 21.0]) == (pytest.approx(-1.5), pytest.approx(-1.0))


def test_margins_refuse_a_missing_reach():
    with pytest.raises(spice.BenchError):
        pfd.margins(-17.0, 20.0, [])
    with pytest.raises(spice.BenchError):
        pfd.margins(20.0, -17.0, [1.0])
