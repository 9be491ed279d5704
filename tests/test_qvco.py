# ------------------------------------------------------------------------------
# test_qvco.py             band pick, start values and phase reading
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import oscillator                                      # noqa: E402
import qvco                                           # noqa: E402
import spice                                          # noqa: E402

# A made-up bank: 1/f^2 rises by a fixed amount a code and falls linearly
# with vtune, 1/f0^2 at code 0 and PRESET.
F0       = 4.10e9
PER_CODE = 1.2e-21
PER_VOLT = -2.0e-21


def bank(code, vtune):
    return (1.0 / F0 ** 2 + code * PER_CODE + (vtune - qvco.PRESET) * PER_VOLT) ** -0.5


def table():
    return {b: [bank(b, v) for v in qvco.LEVELS] for b in qvco.PROBES}


def test_pick_finds_the_nearest_band_and_its_vtune():
    band, vtune, preset = qvco.pick(table(), 3.70e9)
    codes = np.arange(32)
    assert band == int(np.argmin(np.abs(bank(codes, qvco.PRESET) - 3.70e9)))
    assert preset == pytest.approx(bank(band, qvco.PRESET), rel=1e-9)
    assert bank(band, vtune) == pytest.approx(3.70e9, rel=1e-6)


def test_pick_moves_up_a_band_for_a_target_half_a_step_higher():
    band, _, _ = qvco.pick(table(), 3.70e9)
    middle = (bank(band, qvco.PRESET) + bank(band - 1, qvco.PRESET)) / 2
    assert qvco.pick(table(), middle + 1e6)[0] == band - 1
    assert qvco.pick(table(), middle - 1e6)[0] == band


def test_pick_tunes_up_and_down_about_the_preset():
    band, _, _ = qvco.pick(table(), 3.70e9)
    above = bank(band, qvco.PRESET) + 5e6
    below = bank(band, qvco.PRESET) - 5e6
    assert qvco.pick(table(), above)[1] > qvco.PRESET
    assert qvco.pick(table(), below)[1] < qvco.PRESET


def test_pick_refuses_a_missing_probe():
    with pytest.raises(spice.BenchError):
        qvco.pick({qvco.PROBES[0]: table()[qvco.PROBES[0]]}, 3.70e9)


def test_pick_refuses_a_garbled_probe():
    garbled = table()
    garbled[qvco.PROBES[1]] = garbled[qvco.PROBES[1]][:2]
    with pytest.raises(spice.BenchError):
        qvco.pick(garbled, 3.70e9)


@pytest.mark.parametrize("sense", [1, -1])
def test_pick_steps_a_band_whose_window_misses_the_target(sense):
    # The tuning flattens at one end of the window (1.9 V for sense +1, 0.6 V
    # for -1), so a target just past that end is nearest band 12 at the preset
    # but only its neighbour reaches it.
    slope = -1.5e-21
    bend = -sense * slope / (2 * 0.65)

    def bent(code, vtune):
        x = vtune - qvco.PRESET
        return (1.0 / F0 ** 2 + code * PER_CODE + slope * x + bend * x ** 2) ** -0.5

    table = {b: [bent(b, v) for v in qvco.LEVELS] for b in qvco.PROBES}
    target = (1.0 / F0 ** 2 + 12 * PER_CODE - sense * 0.55e-21) ** -0.5
    codes = np.arange(32)
    assert int(np.argmin(np.abs(bent(codes, qvco.PRESET) - target))) == 12
    band, vtune, _ = qvco.pick(table, target)
    assert band == 12 - sense
    assert qvco.WINDOW[0] <= vtune <= qvco.WINDOW[1]
    assert bent(band, vtune) == pytest.approx(target, rel=1e-9)


def test_pick_refuses_a_target_out_of_reach():
    with pytest.raises(spice.BenchError):
        qvco.pick(table(), 5.0e9)


def test_sense_errors_count_each_disagreement():
    right = [dict(phase=88.0, sequence=1.0), dict(phase=-91.0, sequence=0.0)]
    wrong = [dict(phase=88.0, sequence=0.0), dict(phase=-91.0, sequence=1.0)]
    assert qvco.sense_errors(right) == 0
    assert qvco.sense_errors(wrong) == 2
    assert qvco.sense_errors(right[:1] + wrong[1:]) == 1
    assert qvco.sense_errors(wrong[1:] + right[:1]) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_rest_of_a_decay_halving_each_window(sign):
    phases = 87.0 + sign * np.array([0.4, 0.2, 0.1])
    assert qvco.rest(phases) == pytest.approx(0.1)


def test_rest_of_a_slow_decay_is_larger():
    assert qvco.rest([87.0, 86.9, 86.825]) == pytest.approx(0.225)


def test_a_growing_or_swinging_phase_is_not_settled():
    assert qvco.rest([87.0, 87.05, 87.15]) == np.inf
    assert qvco.rest([87.0, 87.05, 87.0]) == np.inf


def test_a_still_phase_is_settled():
    assert qvco.rest([87.0, 87.004, 86.998]) == pytest.approx(0.006)


def test_rest_refuses_a_garbled_phase():
    with pytest.raises(spice.BenchError):
        qvco.rest([87.0, np.nan, 87.1])
    with pytest.raises(spice.BenchError):
        qvco.rest([87.0, 87.1])


# ==============================================================================
# Start values and kicks
# ==============================================================================

TAIL = "xqvco.xcore.tail_i"


def starts(low, high):
    return {4: {TAIL: low}, 24: {TAIL: high}}


@pytest.mark.parametrize("low, high", [(1.26, 1.17), (1.17, 1.26)])
def test_estimate_follows_the_tail_current_step(low, high):
    table = starts(low, high)
    assert qvco.estimate(table, 4)[TAIL] == pytest.approx(low)
    assert qvco.estimate(table, 7)[TAIL] == pytest.approx(low)
    assert qvco.estimate(table, 11)[TAIL] == pytest.approx(low + (high - low) / 3)
    assert qvco.estimate(table, 17)[TAIL] == pytest.approx(low + 2 * (high - low) / 3)
    assert qvco.estimate(table, 31)[TAIL] == pytest.approx(high)


def test_estimate_refuses_a_missing_or_garbled_probe():
    with pytest.raises(spice.BenchError):
        qvco.estimate({4: {TAIL: 1.2}}, 11)
    with pytest.raises(spice.BenchError):
        qvco.estimate({4: {TAIL: 1.2}, 24: {}}, 11)
    with pytest.raises(spice.BenchError):
        qvco.estimate({4: {TAIL: 1.2}, 24: {TAIL: np.nan}}, 11)
    with pytest.raises(spice.BenchError):
        qvco.estimate({4: {TAIL: 1.2}, 6: {TAIL: 1.1}}, 11)


def test_kick_delay_of_a_quarter_and_of_a_lagging_phase():
    assert qvco.kick_delay(90.0, 4e9) == pytest.approx(62.5e-12)
    assert qvco.kick_delay(87.0, 4e9) == pytest.approx(87.0 / 360 / 4e9)


def test_kick_delay_takes_a_minus_sense_phase_as_its_plus_twin():
    assert qvco.kick_delay(-93.0, 4e9) == pytest.approx(qvco.kick_delay(87.0, 4e9))
    assert qvco.kick_delay(-87.0, 4e9) == pytest.approx(qvco.kick_delay(93.0, 4e9))


def test_kick_delay_refuses_a_garbled_phase():
    for phase in (0.0, 180.0, np.nan):
        with pytest.raises(spice.BenchError):
            qvco.kick_delay(phase, 4e9)


# ==============================================================================
# Case measurement on a synthetic I/Q pair
# ==============================================================================

class Corner:
    vdd_cmos = 1.2


def synthetic(phase=87.0, frequency=3.8e9, stop=6e-9, sequence=1.0, step=qvco.STEP, drift=0.0):
    """Tanks at a set lag of Q behind I, device nodes and bias nodes with known values."""
    time = np.arange(0.0, stop + step / 2, step)
    lag = np.radians(phase + drift * time / stop)
    angle = 2 * np.pi * frequency * time
    wave = {"tank_ip": 2.4 + 0.2 * np.sin(angle), "tank_in": 2.4 - 0.2 * np.sin(angle),
            "tank_qp": 2.4 + 0.2 * np.sin(angle - lag), "tank_qn": 2.4 - 0.2 * np.sin(angle - lag),
            "sequence": np.full_like(time, sequence * Corner.vdd_cmos)}
    for collector, base, emitter in qvco.DEVICES:
        wave[base] = np.full_like(time, 1.9)
        wave[emitter] = 1.2 + 0.05 * np.sin(2 * angle)
    for node in qvco.STEADY:
        wave.setdefault(node, np.full_like(time, 1.9))
    wave[qvco.BIAS_K] = np.full_like(time, 1.28)
    wave[qvco.BIAS_K][time > 1e-9] = 1.283
    return time, wave


@pytest.mark.parametrize("phase", [87.0, -93.0])
def test_analyse_reads_a_set_phase(phase):
    result = qvco.analyse(*synthetic(phase=phase), Corner())
    assert result["phase"] == pytest.approx(phase, abs=0.05)
    assert result["unsettled"] <= qvco.STILL
    assert result["frequency"] == pytest.approx(oscillator.unwarped(3.8e9, qvco.STEP), rel=1e-4)
    assert result["swing"] == pytest.approx(0.2, rel=0.02)
    assert result["bias_offset"] == pytest.approx(3e-3, abs=1e-5)
    angle = np.linspace(0, 2 * np.pi, 3601)
    assert result["vce"] == pytest.approx(1.2 + np.max(0.2 * np.sin(angle) - 0.05 * np.sin(2 * angle)),
                                          abs=0.005)


def test_analyse_sees_a_phase_that_still_drifts():
    result = qvco.analyse(*synthetic(drift=-3.0), Corner())
    assert result["unsettled"] > qvco.SETTLED


def test_analyse_reads_the_sequence_output():
    assert qvco.analyse(*synthetic(sequence=1.0), Corner())["sequence"] == 1.0
    assert qvco.analyse(*synthetic(sequence=0.0), Corner())["sequence"] == 0.0


def test_analyse_refuses_a_short_or_coarse_record():
    with pytest.raises(spice.BenchError):
        qvco.analyse(*synthetic(stop=1.5e-9), Corner())
    with pytest.raises(spice.BenchError):
        qvco.analyse(*synthetic(step=30e-12), Corner(), step=30e-12)


def test_averages_over_whole_cycles():
    time, wave = synthetic()
    values = qvco.averages(time, wave, 2.03e-9, 4.11e-9, [qvco.DEVICES[0][2]])
    assert values[qvco.DEVICES[0][2]] == pytest.approx(1.2, abs=1e-4)


def test_averages_refuse_less_than_a_cycle():
    time, wave = synthetic()
    with pytest.raises(spice.BenchError):
        qvco.averages(time, wave, 2.0e-9, 2.2e-9, qvco.STEADY)
