# ------------------------------------------------------------------------------
# test_measure.py          known answers for the waveform measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError

FREQUENCY = 3.7875e9


def quadrature(lag_deg, cycles=40, steps=200):
    t = np.arange(cycles * steps) / (steps * FREQUENCY)
    i = np.sin(2 * np.pi * FREQUENCY * t)
    q = np.sin(2 * np.pi * FREQUENCY * t - np.radians(lag_deg))
    return t, i, q


# ==============================================================================
# Crossings, frequency, phase
# ==============================================================================

def test_frequency_of_a_sine():
    t, i, _ = quadrature(90)
    assert measure.frequency(t, i) == pytest.approx(FREQUENCY, rel=1e-6)


def test_rising_and_falling_edges_differ_by_half_a_period():
    t, i, _ = quadrature(90)
    rising = measure.crossings(t, i, 0.0, 1) * FREQUENCY
    falling = measure.crossings(t, i, 0.0, -1) * FREQUENCY
    assert rising[:3] == pytest.approx([1.0, 2.0, 3.0], abs=1e-4)
    assert falling[:3] == pytest.approx([0.5, 1.5, 2.5], abs=1e-4)


@pytest.mark.parametrize("lag", [90.0, -90.0, 87.5, -93.0, 12.0])
def test_phase_of_a_set_lag(lag):
    t, i, q = quadrature(lag)
    assert measure.phase_deg(t, i, q) == pytest.approx(lag, abs=0.02)


def test_phase_reverses_with_the_order():
    t, i, q = quadrature(88.0)
    assert measure.phase_deg(t, q, i) == pytest.approx(-88.0, abs=0.02)


@pytest.mark.parametrize("lag", [90.0, -87.5, 12.0])
def test_phase_of_a_set_lag_at_falling_crossings(lag):
    t, i, q = quadrature(lag)
    assert measure.phase_deg(t, i, q, direction=-1) == pytest.approx(lag, abs=0.02)


def square(t, rise, fall, sharpness=4.0):
    """Smooth square wave at FREQUENCY that rises through 0 at rise and falls at fall (s)."""
    middle = (rise + fall) / 2
    high = (fall - rise) * FREQUENCY
    angle = 2 * np.pi * FREQUENCY * (t - middle)
    return np.tanh(sharpness * (np.cos(angle) - np.cos(np.pi * high)))


@pytest.mark.parametrize("shift", [0.02, -0.03])
def test_a_late_falling_edge_moves_only_the_falling_phase(shift):
    # Q rises a quarter period after I, and falls shift periods later than that
    t, _, _ = quadrature(0)
    period = 1 / FREQUENCY
    i = square(t, 0.0, 0.5 * period)
    q = square(t, 0.25 * period, (0.75 + shift) * period)
    assert measure.crossings(t, q, 0.0, -1)[0] == pytest.approx((0.75 + shift) * period,
                                                               abs=1e-4 * period)
    assert measure.phase_deg(t, i, q) == pytest.approx(90.0, abs=0.02)
    assert measure.phase_deg(t, i, q, direction=1) == pytest.approx(90.0, abs=0.02)
    assert measure.phase_deg(t, i, q, direction=-1) == pytest.approx(90.0 + 360 * shift, abs=0.02)
    assert measure.phase_deg(t, q, i, direction=-1) == pytest.approx(-90.0 - 360 * shift, abs=0.02)


@pytest.mark.parametrize("direction", [0, 2, -2])
def test_phase_refuses_a_direction_other_than_rising_or_falling(direction):
    t, i, q = quadrature(90)
    with pytest.raises(MeasureError):
        measure.phase_deg(t, i, q, direction=direction)


def test_quadrature_error_takes_the_worst_in_both_orders():
    assert measure.quadrature_error_deg([91.0, -87.0]) == pytest.approx(3.0)
    assert measure.quadrature_error_deg([-87.0, 91.0]) == pytest.approx(3.0)


def test_worst_in_both_orders():
    assert measure.worst([-50.0, -40.0]) == -40.0
    assert measure.worst([-40.0, -50.0]) == -40.0


def test_counts_of_a_known_pattern():
    clock = np.arange(200) * 1.0
    marks = np.array([0.5, 29.5, 60.5, 91.5])
    assert list(measure.counts(clock, marks)) == [29, 31, 31]


def test_counts_refuse_marks_out_of_order():
    with pytest.raises(MeasureError):
        measure.counts(np.arange(100.0), np.array([10.0, 5.0, 40.0]))


def test_counts_refuse_marks_outside_the_record():
    with pytest.raises(MeasureError):
        measure.counts(np.arange(100.0), np.array([10.0, 50.0, 120.0]))


# ==============================================================================
# Spurs
# ==============================================================================

def sidebands(lower_dbc, upper_dbc, carrier=1.0e9, offset=20.0e6, cycles=8):
    t = np.arange(int(cycles / offset * carrier * 16)) / (16 * carrier)
    tone = np.cos(2 * np.pi * carrier * t)
    tone += 10 ** (lower_dbc / 20) * np.cos(2 * np.pi * (carrier - offset) * t)
    tone += 10 ** (upper_dbc / 20) * np.cos(2 * np.pi * (carrier + offset) * t)
    return t, tone, carrier, offset


def test_tone_at_a_set_level():
    t, v, carrier, offset = sidebands(-45.0, -45.0)
    assert measure.tone_dbc(t, v, carrier, offset) == pytest.approx(-45.0, abs=0.3)


def test_tone_picks_the_worse_sideband_in_both_orders():
    t, v, carrier, offset = sidebands(-40.0, -52.0)
    assert measure.tone_dbc(t, v, carrier, offset) == pytest.approx(-40.0, abs=0.3)
    t, v, carrier, offset = sidebands(-52.0, -40.0)
    assert measure.tone_dbc(t, v, carrier, offset) == pytest.approx(-40.0, abs=0.3)


def test_amplitude_of_a_ripple_beside_a_fractional_tone():
    # 2 mV at 125 MHz with 5 mV at 37.5 MHz and an offset, over 80 ns
    t = np.linspace(0, 80e-9, 4001)
    v = 1.2 + 2e-3 * np.sin(2 * np.pi * 125e6 * t + 0.3) + 5e-3 * np.cos(2 * np.pi * 37.5e6 * t)
    assert measure.amplitude(t, v, 125e6) == pytest.approx(2e-3, rel=1e-3)
    assert measure.amplitude(t, v, 37.5e6) == pytest.approx(5e-3, rel=1e-3)


def test_amplitude_needs_a_whole_period():
    t = np.linspace(0, 5e-9, 100)
    with pytest.raises(MeasureError):
        measure.amplitude(t, np.sin(2 * np.pi * 125e6 * t), 125e6)


def test_ripple_spur_of_a_known_ripple():
    # 1 mV at 125 MHz through 40 MHz/V: beta = 3.2e-4, sideband -75.9 dBc
    assert measure.ripple_spur_dbc(1e-3, 40e6, 125e6) == pytest.approx(-75.92, abs=0.01)


# ==============================================================================
# Tuning response
# ==============================================================================

CARRIER = 3.8e9
AT      = 5e-9


def tuning_runs(kv, share, tau, step, record=40e-9, drift=2e6):
    """Edges of a still and a stepped run that share a start-up drift."""
    t = np.linspace(0, AT + record, 400001)
    start = drift * 8e-9 * (1 - np.exp(-t / 8e-9))
    still = CARRIER * t - start
    u = np.clip(t - AT, 0, None)
    stepped = still + measure.step_phase(u, kv * step, share, tau)

    def edges(phase):
        return np.interp(np.arange(1, int(2 * phase[-1])) / 2, phase, t)
    return edges(stepped), edges(still)


@pytest.mark.parametrize("step", [0.02, -0.02])
@pytest.mark.parametrize("share, tau", [(0.5, 6e-9), (1.3, 3e-9)])
def test_tuning_response_of_a_known_step(step, share, tau):
    stepped, still = tuning_runs(70e6, share, tau, step)
    time, extra = measure.extra_phase(stepped, still, AT)
    kv, found_share, found_tau = measure.tuning_response(time, extra, AT, step)
    assert kv == pytest.approx(70e6, rel=2e-3)
    assert found_share == pytest.approx(share, abs=5e-3)
    assert found_tau == pytest.approx(tau, rel=1e-2)


def test_tuning_response_refuses_a_record_too_short_for_its_tau():
    stepped, still = tuning_runs(70e6, 0.5, 20e-9, 0.02)
    time, extra = measure.extra_phase(stepped, still, AT)
    with pytest.raises(measure.ShortRecord):
        measure.tuning_response(time, extra, AT, 0.02)


def test_tuning_response_refuses_too_few_edges_after_the_step():
    stepped, still = tuning_runs(70e6, 0.5, 5e-9, 0.02, record=1e-9)
    with pytest.raises(MeasureError):
        measure.extra_phase(stepped, still, AT)


def test_runs_that_differ_before_the_step_fail():
    stepped, still = tuning_runs(70e6, 0.5, 5e-9, 0.02)
    stepped[3] += 1e-12
    with pytest.raises(MeasureError):
        measure.extra_phase(stepped, still, AT)


def test_a_garbled_extra_phase_fails():
    stepped, still = tuning_runs(70e6, 0.5, 5e-9, 0.02)
    time, extra = measure.extra_phase(stepped, still, AT)
    noisy = extra + np.random.default_rng(7).normal(0, 0.2 * abs(extra[-1]), extra.size)
    with pytest.raises(MeasureError):
        measure.tuning_response(time, noisy, AT, 0.02)
    extra[10] = np.nan
    with pytest.raises(MeasureError):
        measure.tuning_response(time, extra, AT, 0.02)


def test_a_step_that_moves_nothing_fails():
    stepped, still = tuning_runs(70e6, 0.5, 5e-9, 0.02)
    time, extra = measure.extra_phase(still, still, AT)
    with pytest.raises(MeasureError):
        measure.tuning_response(time, extra, AT, 0.02)


# ==============================================================================
# Garbled input
# ==============================================================================

def test_shapes_that_differ_fail():
    with pytest.raises(MeasureError):
        measure.crossings(np.arange(10.0), np.arange(9.0))


def test_a_value_that_is_not_finite_fails():
    t, i, q = quadrature(90)
    q[5] = np.nan
    with pytest.raises(MeasureError):
        measure.phase_deg(t, i, q)


def test_time_that_goes_back_fails():
    t, i, _ = quadrature(90)
    t[10] = t[9]
    with pytest.raises(MeasureError):
        measure.frequency(t, i)


def test_a_flat_waveform_has_no_frequency():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.zeros_like(t))


def test_no_phase_is_empty():
    with pytest.raises(MeasureError):
        measure.quadrature_error_deg([])


# ==============================================================================
# Tuning pin
# ==============================================================================

def pin_runs(capacitance, step, tau=0.3e-9, record=6e-9, points=(3001, 2203)):
    """Pin charges of a stepped and a still run on different time grids, with a start-up drift."""
    runs = []
    for size, stepped in zip(points, (True, False)):
        t = np.linspace(0, AT + record, size)
        i = -80e-6 * np.exp(-t / 2e-9)
        if stepped:
            u = np.clip(t - AT, 0, None)
            i = i + (t > AT) * capacitance * step / tau * np.exp(-u / tau)
        runs.append(measure.charge(t, i))
    return runs


@pytest.mark.parametrize("step", [0.02, -0.05])
@pytest.mark.parametrize("capacitance", [2.7e-12, 0.8e-12])
def test_pin_capacitance_of_a_known_step(step, capacitance):
    stepped, still = pin_runs(capacitance, step)
    assert measure.pin_capacitance(stepped, still, AT, step) \
        == pytest.approx(capacitance, rel=0.01)


def test_pin_capacitance_takes_the_still_run_out():
    stepped, still = pin_runs(2.7e-12, 0.02)
    quiet = (still[0], np.zeros_like(still[1]))
    assert measure.pin_capacitance(stepped, quiet, AT, 0.02) < 0.9 * 2.7e-12


def test_pin_capacitance_refuses_a_charge_still_moving():
    stepped, still = pin_runs(2.7e-12, 0.02, tau=3e-9)
    with pytest.raises(MeasureError):
        measure.pin_capacitance(stepped, still, AT, 0.02)


def test_pin_capacitance_refuses_garbled_runs():
    stepped, still = pin_runs(2.7e-12, 0.02)
    with pytest.raises(MeasureError):
        measure.pin_capacitance(stepped, still, AT, -0.02)
    with pytest.raises(MeasureError):
        measure.pin_capacitance(stepped, still, AT + 10e-9, 0.02)
    broken = (stepped[0], stepped[1].copy())
    broken[1][100] = np.nan
    with pytest.raises(MeasureError):
        measure.pin_capacitance(broken, still, AT, 0.02)


def test_charge_of_a_known_current():
    t = np.linspace(0, 4e-9, 41)
    # 2 mA falling 0.5 mA a nanosecond: 8 pC less 4 pC over 4 ns
    time, q = measure.charge(t, 2e-3 - 0.5e6 * t)
    assert q[-1] == pytest.approx(4e-12, rel=1e-9)
    assert q[20] == pytest.approx(4e-12 - 1e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.charge(t[::-1], np.ones_like(t))
