# ------------------------------------------------------------------------------
# test_iq_buffer_mismatch.py   phase figures of the buffer mismatch deck
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import iq_buffer_mismatch as bench                     # noqa: E402
import spice                                           # noqa: E402

FREQ = 3.85e9


def square(t, delay, high=0.5):
    """Smooth 0 to 1.2 V square wave, rising at delay, high for share high of a period."""
    phase = np.mod((t - delay) * FREQ, 1.0)
    inside = np.where(phase <= high, np.minimum(phase, high - phase),
                      -np.minimum(phase - high, 1.0 - phase))
    return 1.2 / (1 + np.exp(-400 * inside))


def table(lags, fall_shifts):
    """Outputs of four buffers; Q lags by lags (deg), the fall of lo_qp moved by fall_shifts (deg)."""
    t = np.arange(0, 8e-9, 1e-13)
    columns = [t]
    for lag, shift in zip(lags, fall_shifts):
        delay = lag / 360 / FREQ
        columns += [square(t, 0), square(t, 0.5 / FREQ),
                    square(t, delay, 0.5 + shift / 360), square(t, delay + 0.5 / FREQ)]
    return np.column_stack(columns)


# ==============================================================================
# Known answers
# ==============================================================================

def test_errors_read_each_buffer_at_both_crossings():
    found = bench.errors(table([92.0, 87.0, 90.0, 90.5], [0.0, 0.0, 3.0, -2.0]))
    # the differential fall moves by half the shift of one side
    expected = [(2.0, 2.0), (-3.0, -3.0), (0.0, 1.5), (0.5, -0.5)]
    for (rise, fall), (want_rise, want_fall) in zip(found, expected):
        assert rise == pytest.approx(want_rise, abs=0.05)
        assert fall == pytest.approx(want_fall, abs=0.05)


def test_q_leading_reads_far_from_ninety():
    found = bench.errors(table([-90.0] * 4, [0.0] * 4))
    assert all(rise == pytest.approx(-180.0, abs=0.05) for rise, _ in found)


# ==============================================================================
# Bad inputs
# ==============================================================================

def test_wrong_column_count_fails():
    with pytest.raises(spice.BenchError):
        bench.errors(table([90.0] * 4, [0.0] * 4)[:, :-1])


def test_flat_output_fails():
    data = table([90.0] * 4, [0.0] * 4)
    data[:, 3] = 0.6
    data[:, 4] = 0.6
    with pytest.raises(Exception):
        bench.errors(data)


def test_missing_supply_current_fails():
    with pytest.raises(spice.BenchError):
        bench.supply_current("no figure here\n")
    assert bench.supply_current("supply_current = -2.5e-02\n") == pytest.approx(-0.025)
