# ------------------------------------------------------------------------------
# test_model_noise.py      known answers for the noise estimate and lock points
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import loop, noise, tuning
from model.noise import NoiseError
from model.tuning import TuningError

F0 = 3.85e9


def sine_with_kicks(shifts, spacing_cycles=6, first_cycle=10.25, points=64):
    """A 3.85 GHz sine whose phase steps by each shift at its kick."""
    period = 1 / F0
    cycles = int(first_cycle + spacing_cycles * (len(shifts) + 1))
    t = np.arange(cycles * points) * period / points
    kicks = (first_cycle + spacing_cycles * np.arange(len(shifts))) * period
    phase = np.zeros_like(t)
    for moment, shift in zip(kicks, shifts):
        phase += np.where(t > moment, shift, 0.0)
    return t, np.sin(2 * np.pi * F0 * t + phase), kicks


# ==============================================================================
# Impulse sensitivity
# ==============================================================================

def test_kick_shifts_are_read_with_their_sign():
    shifts = np.array([0.01, -0.02, 0.005, 0.0, -0.01])
    t, v, kicks = sine_with_kicks(shifts)
    phases, read = noise.kick_response(t, v, kicks)
    assert read == pytest.approx(shifts, abs=2e-4)
    assert np.all((phases > 0) & (phases < 2 * np.pi))


def test_kick_phase_follows_the_kick_within_the_cycle():
    t, v, kicks = sine_with_kicks([0.01, 0.01], first_cycle=10.25)
    phases, _ = noise.kick_response(t, v, kicks)
    assert phases == pytest.approx([math.pi / 2] * 2, abs=0.05)


def test_isf_rms_of_a_sine_sensitivity():
    phases = np.linspace(0, 2 * np.pi, 20, endpoint=False)
    shifts = 1e-3 * np.sin(phases)
    rms, mean = noise.isf_rms(phases, shifts, 1e-15)
    assert rms == pytest.approx(1e12 / math.sqrt(2), rel=0.01)
    assert abs(mean) < 1e9
    rms2, _ = noise.isf_rms(phases, 2 * shifts, 1e-15)
    assert rms2 == pytest.approx(2 * rms, rel=1e-9)


def test_isf_refuses_few_kicks_or_gaps():
    with pytest.raises(NoiseError):
        noise.isf_rms(np.arange(4.0), np.ones(4), 1e-15)
    with pytest.raises(NoiseError):
        noise.isf_rms(np.linspace(0, 2, 10), np.ones(10), 1e-15)
    with pytest.raises(NoiseError):
        noise.isf_rms(np.linspace(0, 6, 10), np.full(10, np.nan), 1e-15)


# ==============================================================================
# Spectra and jitter
# ==============================================================================

def test_jitter_of_a_flat_spectrum_by_hand():
    f = noise.frequencies()
    s_phi = np.full_like(f, 1e-12)
    expected = math.sqrt(1e-12 * (30e6 - 10e3)) / (2 * math.pi * F0)
    assert noise.jitter(f, s_phi, F0) == pytest.approx(expected, rel=1e-3)
    assert noise.jitter(f, 4 * s_phi, F0) == pytest.approx(2 * expected, rel=1e-3)


def test_jitter_refuses_short_or_garbled_spectra():
    f = noise.frequencies()
    with pytest.raises(NoiseError):
        noise.jitter(f[10:], np.ones(f.size - 10), F0)
    with pytest.raises(NoiseError):
        noise.jitter(f, np.full(f.size, np.nan), F0)
    with pytest.raises(NoiseError):
        noise.jitter(f[::-1], np.ones(f.size), F0)


def test_oscillator_noise_falls_20_db_a_decade():
    s = noise.oscillator(np.array([1e5, 1e6]), 1e12, 1e-22)
    assert 10 * math.log10(s[0] / s[1]) == pytest.approx(20.0, abs=1e-9)


def test_reference_reaches_its_floor_at_10_khz():
    single = noise.reference(np.array([1e3, 1e4, 1e6])) / 2
    assert 10 * np.log10(single) == pytest.approx([-130.0, -150.0, -150.0], abs=1e-9)


def test_loop_passes_input_noise_in_band_and_oscillator_noise_out_of_band():
    design = loop.design(1.5e6, 62.0, 500e-6, 60e6, 30.0)
    model = loop.Loop(design, icp=500e-6, kv=60e6, n=30.0)
    flat = np.ones(2)
    f = np.array([10e3, 100e6])
    at_input = noise.shaped(f, model, at_input=flat)
    at_osc = noise.shaped(f, model, at_oscillator=flat)
    assert at_input[0] == pytest.approx(900.0, rel=1e-3)
    assert at_input[1] < 1.0
    assert at_osc[0] < 1e-3
    assert at_osc[1] == pytest.approx(1.0, rel=1e-2)


def test_pump_noise_by_hand():
    s = noise.pump(np.array([1e6]), [1e4, 1e7], [1e-22, 1e-22], 0.6e-9, 8e-9, 500e-6)
    assert s[0] == pytest.approx(1e-22 * 0.075 / (500e-6 / (2 * math.pi)) ** 2, rel=1e-9)
    with pytest.raises(NoiseError):
        noise.pump(np.array([1e6]), [1e4, 1e7], [1e-22, -1.0], 0.6e-9, 8e-9, 500e-6)


# ==============================================================================
# Bank model and lock points
# ==============================================================================

LEVELS = (0.6, 0.85, 1.1, 1.35, 1.6, 1.9)
ENDS   = (0.6, 1.9)


def true_inverse(b, v):
    """1/f^2 in 1/GHz^2: a cubic in v and a code share that grows with v."""
    x = np.asarray(v, dtype=float) - 1.25
    return (0.0700 - 0.0026 * x + 0.0004 * x ** 2 - 0.0003 * x ** 3
            + (b - 12) * (0.00095 + 0.00004 * x))


def true_frequency(b, v):
    return 1e9 / np.sqrt(true_inverse(b, v))


def fitted(first=12, second=8):
    return tuning.fit_bank(first, LEVELS, true_frequency(first, LEVELS),
                           second, ENDS, true_frequency(second, ENDS))


@pytest.mark.parametrize("first, second", [(12, 8), (12, 16), (8, 12)])
def test_bank_gives_back_a_third_band(first, second):
    bank = fitted(first, second)
    v = np.linspace(0.6, 1.9, 14)
    assert bank.frequency(15, v) == pytest.approx(true_frequency(15, v), rel=1e-9)
    assert tuning.misfit(bank, 15, ENDS, true_frequency(15, ENDS)) < 1.0


def kinked_inverse(b, v):
    """A bank whose codes above 12 weigh 10% more than those below."""
    weight = np.where(np.asarray(b) > 12, 1.1, 1.0)
    x = np.asarray(v, dtype=float) - 1.25
    return true_inverse(12, v) + (b - 12) * weight * (0.00095 + 0.00004 * x)


def kinked_frequency(b, v):
    return 1e9 / np.sqrt(kinked_inverse(b, v))


def test_bank_with_a_share_on_each_side():
    bank = tuning.fit_bank(12, LEVELS, kinked_frequency(12, LEVELS), 8, ENDS,
                           kinked_frequency(8, ENDS), 17, ENDS, kinked_frequency(17, ENDS))
    v = np.linspace(0.6, 1.9, 14)
    for band in (9, 15, 16):
        assert bank.frequency(band, v) == pytest.approx(kinked_frequency(band, v), rel=1e-9)
    # one share alone misses the far side by the 10%
    single = tuning.fit_bank(12, LEVELS, kinked_frequency(12, LEVELS), 8, ENDS,
                             kinked_frequency(8, ENDS))
    assert tuning.misfit(single, 16, ENDS, kinked_frequency(16, ENDS)) > 1e6
    assert tuning.misfit(bank, 16, ENDS, kinked_frequency(16, ENDS)) < 1.0
    with pytest.raises(TuningError):
        tuning.fit_bank(12, LEVELS, kinked_frequency(12, LEVELS), 8, ENDS,
                        kinked_frequency(8, ENDS), 10, ENDS, kinked_frequency(10, ENDS))


def test_settled_gain_by_hand():
    bank = fitted()
    step = 1e-5
    slope = (true_frequency(10, 1.3 + step) - true_frequency(10, 1.3 - step)) / (2 * step)
    assert bank.kv(10, 1.3) == pytest.approx(slope, rel=1e-6)
    # Kv = -f^3 c'(v) / 2 on the band read in full
    f = true_frequency(12, 1.25)
    assert bank.kv(12, 1.25) == pytest.approx(0.5 * f ** 3 * 0.0026 / 1e18, rel=1e-9)


def test_lock_points_of_the_bank():
    bank = fitted()
    target = 3.78e9
    bands = bank.holding(target)
    assert bands == [b for b in range(32)
                     if true_frequency(b, 0.6) <= target <= true_frequency(b, 1.9)]
    assert len(bands) >= 2
    at_preset = [abs(true_frequency(b, 1.25) - target) for b in range(32)]
    assert bank.searched_band(target) == int(np.argmin(at_preset))
    for point in bank.lock_points([target]):
        assert true_frequency(point.band, point.vtune) == pytest.approx(target, rel=1e-12)
        assert 0.6 <= point.vtune <= 1.9
        assert point.kv == pytest.approx(bank.kv(point.band, point.vtune), rel=1e-12)


def test_a_reading_off_by_two_megahertz_is_its_misfit():
    bank = fitted()
    read = true_frequency(15, ENDS) + np.array([0.0, 2e6])
    assert tuning.misfit(bank, 15, ENDS, read) == pytest.approx(2e6, rel=1e-6)


def test_garbled_bands_are_refused():
    good = true_frequency(12, LEVELS)
    with pytest.raises(TuningError):
        tuning.fit_bank(12, LEVELS, good[::-1], 8, ENDS, true_frequency(8, ENDS))
    with pytest.raises(TuningError):
        tuning.fit_bank(12, LEVELS[:3], good[:3], 8, ENDS, true_frequency(8, ENDS))
    with pytest.raises(TuningError):
        tuning.fit_bank(12, LEVELS, good, 12, ENDS, true_frequency(12, ENDS))
    broken = good.copy()
    broken[2] = np.nan
    with pytest.raises(TuningError):
        tuning.fit_bank(12, LEVELS, broken, 8, ENDS, true_frequency(8, ENDS))
    # the second band must run below the first by its code
    with pytest.raises(TuningError):
        tuning.fit_bank(12, LEVELS, good, 8, ENDS, true_frequency(16, ENDS))
    with pytest.raises(TuningError):
        fitted().lock_point(12, 4.5e9)


def test_kick_shifts_survive_a_drifting_frequency():
    shifts = np.array([0.01, -0.02, 0.005, 0.015, -0.01])
    t, _, kicks = sine_with_kicks(shifts)
    phase = np.zeros_like(t)
    for moment, shift in zip(kicks, shifts):
        phase += np.where(t > moment, shift, 0.0)
    drift = 2 * np.pi * 2e-3 * F0 * t ** 2 / (2 * t[-1])      # 0.2% over the record
    v = np.sin(2 * np.pi * F0 * t + phase + drift)
    _, read = noise.kick_response(t, v, kicks)
    assert read == pytest.approx(shifts, abs=5e-4)


def test_too_few_crossings_around_the_kicks_are_refused():
    t, v, kicks = sine_with_kicks([0.01, 0.01])
    with pytest.raises(NoiseError):
        noise.kick_response(t, v, [t[5]])
    with pytest.raises(NoiseError):
        noise.kick_response(t, v, [kicks[0], kicks[0] + 1e-12])


# ==============================================================================
# Budget on the designed filter
# ==============================================================================

SOURCES = dict(corner="tt", carrier=3.85e9, kv=60e6, band=12, vtune=1.25, icp=500e-6,
               temperature=300.0, isf_rms=1.2e12, tank_noise=9e-22, pump_f=[1e4, 3e7],
               pump_density=[1e-21, 1e-21], reset_pulse=0.6e-9, dtc_divider=0.4e-12,
               residual_f=[675e3, 50e6], residual_amplitude=[1e-12, 1e-12])


def test_budget_filter_crosses_at_1_5_mhz_with_62_degrees():
    from model import budget
    model = budget.designed_loop(SOURCES)
    assert model.crossover() == pytest.approx(1.5e6, rel=1e-6)
    assert model.phase_margin() == pytest.approx(62.0, abs=1e-4)


def test_budget_residual_counts_only_lines_inside_the_band():
    from model import budget
    model, _, _, sigma = budget.table(SOURCES)
    g = abs(model.transfer(675e3))
    assert sigma["DTC residual"] == pytest.approx(1e-12 * g / math.sqrt(2), rel=1e-9)
    assert sigma["DTC and divider (allowance)"] == 0.4e-12
    doubled = dict(SOURCES, tank_noise=4 * SOURCES["tank_noise"])
    _, _, _, twice = budget.table(doubled)
    assert twice["QVCO"] == pytest.approx(2 * sigma["QVCO"], rel=1e-9)
