# ------------------------------------------------------------------------------
# test_model_spur.py       known answers for the fractional spur model
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import loop, spur
from model.spur import SpurError

N     = 30.0054                 # line at 675 kHz
LSB   = 0.43e-12
CODES = np.arange(1024)


def sine_error(peak, n=N):
    accumulator = spur.residues(n, spur.RECORD)
    return peak * np.sin(2 * np.pi * accumulator / 2 ** spur.FRACTION_BITS)


def ideal_gain(n=N, lsb=LSB):
    return 4 / (n * spur.REFERENCE) / lsb


# ==============================================================================
# Known answers
# ==============================================================================

def test_one_picosecond_sine_reads_minus_38_3_dbc_before_the_loop():
    level, at = spur.worst_spur(sine_error(1e-12), 3.85e9)
    assert level == pytest.approx(-38.3, abs=0.1)
    assert at == pytest.approx((N - 30) * spur.REFERENCE, rel=0.01)


def test_two_picoseconds_read_6_db_higher():
    one, _ = spur.worst_spur(sine_error(1e-12), 3.85e9)
    two, _ = spur.worst_spur(sine_error(2e-12), 3.85e9)
    assert two - one == pytest.approx(20 * math.log10(2), abs=0.05)


def test_sideband_by_hand():
    assert spur.sideband_dbc(1e-12, 3.85e9) == pytest.approx(
        20 * math.log10(math.pi * 3.85e9 * 1e-12), abs=1e-9)


def test_loop_peaking_lifts_the_line_and_a_far_line_falls():
    design = loop.design(1.5e6, 62.0, 500e-6, 60e6, 30.0)
    model = loop.Loop(design, icp=500e-6, kv=60e6, n=30.0)
    peak = model._peak_frequency()
    n = 30 + peak / spur.REFERENCE
    bare, _ = spur.worst_spur(sine_error(1e-12, n), 3.85e9)
    shaped, _ = spur.worst_spur(sine_error(1e-12, n), 3.85e9, model.transfer)
    assert shaped - bare == pytest.approx(model.peaking_db(), abs=0.05)
    assert shaped > bare + 1
    far, _ = spur.worst_spur(sine_error(1e-12, 30.2), 3.85e9, model.transfer)
    assert far < bare - 10


def test_linear_dtc_at_the_ideal_gain_leaves_only_the_step():
    gain = int(round(ideal_gain()))
    accumulator = spur.residues(N, spur.RECORD)
    error = spur.timing_error(CODES * LSB, accumulator, gain, 1 / (N * spur.REFERENCE))
    assert np.ptp(error) < 1.2 * LSB


def test_offset_stalls_the_lms_with_a_sawtooth_of_the_offset():
    # R3 of the plan review: the sign-sign LMS stalls within 2 x offset / Tvco
    period = 1 / (N * spur.REFERENCE)
    for offset in (1.3e-12, -1.3e-12):
        for start in (0.97, 1.03):
            gain, error = spur.converge(CODES * LSB, N, int(round(ideal_gain() * start)), offset)
            # the ramp's own steps add one LSB to the gain error's sawtooth
            stall = abs(gain / ideal_gain() - 1) * period + LSB
            assert stall == pytest.approx(2 * 1.3e-12, rel=0.1)
            assert np.ptp(error) == pytest.approx(2 * 1.3e-12, rel=0.1)
            assert (gain > ideal_gain()) == (start > 1)


def test_lms_without_offset_settles_near_the_ideal_gain_from_either_side():
    for start in (0.97, 1.03):
        gain, _ = spur.converge(CODES * LSB, N, int(round(ideal_gain() * start)), 0.0)
        assert gain == pytest.approx(ideal_gain(), abs=2)


def test_gain_that_is_wrong_the_other_way_is_pulled_back():
    gain, _ = spur.converge(CODES * LSB * 1.02, N, int(round(ideal_gain())), 0.0)
    assert gain == pytest.approx(ideal_gain() / 1.02, abs=2)


def test_an_lms_cut_short_reports_every_gain_it_visited():
    # 3% low is about 73 steps away, so 50 windows each step up by one
    start = int(round(ideal_gain() * 0.97))
    with pytest.raises(spur.Unsettled) as cut:
        spur.converge(CODES * LSB, N, start, 0.0, windows_most=50)
    assert cut.value.gains == list(range(start + 1, start + 51))
    records = spur.wander(CODES * LSB, N, cut.value.gains[::10])
    assert [gain for gain, _ in records] == cut.value.gains[::10]
    assert all(error.size == spur.RECORD for _, error in records)
    # the farther from the ideal gain, the larger the sawtooth
    spans = [np.ptp(error) for _, error in records]
    assert spans == sorted(spans, reverse=True)


# ==============================================================================
# Garbled input
# ==============================================================================

@pytest.mark.parametrize("n", [28.0, 33.0, float("nan")])
def test_division_outside_the_divider_is_refused(n):
    with pytest.raises(SpurError):
        spur.residues(n, 100)


def test_gain_past_the_dtc_is_refused():
    accumulator = spur.residues(N, 1000)
    with pytest.raises(SpurError):
        spur.timing_error(CODES[:512] * LSB, accumulator, int(round(ideal_gain())),
                          1 / (N * spur.REFERENCE))


@pytest.mark.parametrize("record", [np.zeros(10), np.full(4096, np.nan), np.zeros((64, 64))])
def test_short_or_garbled_record_is_refused(record):
    with pytest.raises(SpurError):
        spur.tones(record)


def test_carrier_must_be_positive():
    with pytest.raises(SpurError):
        spur.worst_spur(sine_error(1e-12), 0.0)
