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
# Trim landing
# ==============================================================================

def test_settled_on_the_nearer_code_above():
    code, offset, step = pfd.settled({7: 1.0, 8: 3.5, 0: -20.0, 15: 22.0}, 3.0)
    assert (code, offset, step) == (8, pytest.approx(0.5), pytest.approx(2.5))


def test_settled_on_either_neighbour():
    code, offset, step = pfd.settled({15: 22.0, 9: 6.0, 8: 3.5, 0: -20.0}, 4.2)
    assert (code, offset, step) == (8, pytest.approx(-0.7), pytest.approx(2.5))
    code, offset, step = pfd.settled({15: 22.0, 9: 6.0, 8: 3.5, 0: -20.0}, 5.3)
    assert (code, offset, step) == (9, pytest.approx(0.7), pytest.approx(2.5))


def test_settled_offset_sign_follows_the_threshold():
    assert pfd.settled({7: 1.0, 8: 3.5}, 1.6)[1] == pytest.approx(-0.6)
    assert pfd.settled({7: 1.0, 8: 3.5}, 3.1)[1] == pytest.approx(0.4)


def test_settled_refuses_a_gap_around_the_zero():
    with pytest.raises(spice.BenchError):
        pfd.settled({7: 1.0, 9: 6.0}, 3.0)


def test_settled_refuses_a_zero_outside_the_reach():
    with pytest.raises(spice.BenchError):
        pfd.settled({0: -20.0, 1: -17.5, 14: 19.5, 15: 22.0}, 25.0)


def test_settled_refuses_a_falling_threshold():
    with pytest.raises(spice.BenchError):
        pfd.settled({7: 3.5, 8: 1.0}, 2.0)



def test_beside_closes_the_gap_from_either_side():
    assert pfd.beside({0: -20.0, 7: 1.0, 8: 3.5, 15: 22.0}, 3.0) is None
    assert pfd.beside({0: -20.0, 11: 12.0, 12: 14.0, 15: 22.0}, 17.0) == 13
    assert pfd.beside({0: -20.0, 8: 3.5, 13: 16.0, 15: 22.0}, 1.0) == 7


def test_beside_refuses_a_zero_beyond_the_reach_or_a_falling_threshold():
    with pytest.raises(spice.BenchError):
        pfd.beside({0: -20.0, 15: 22.0}, 25.0)
    with pytest.raises(spice.BenchError):
        pfd.beside({0: -20.0, 15: 22.0}, -21.0)
    with pytest.raises(spice.BenchError):
        pfd.beside({0: -20.0, 7: 5.0, 9: 2.0, 15: 22.0}, 3.0)
