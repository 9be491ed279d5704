# ------------------------------------------------------------------------------
# test_qvco.py             band pick, sense count and band overlap
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import bands                                          # noqa: E402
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


def test_pick_refuses_a_target_out_of_reach():
    with pytest.raises(spice.BenchError):
        qvco.pick(table(), 5.0e9)


def bent(code, vtune):
    """A bank whose tuning flattens above the preset."""
    shift = vtune - qvco.PRESET
    return (1.0 / F0 ** 2 + code * PER_CODE - 1.0e-21 * shift + 0.7e-21 * shift ** 2) ** -0.5


def test_pick_steps_the_band_when_the_nearest_cannot_reach():
    probes = {b: [bent(b, v) for v in qvco.LEVELS] for b in qvco.PROBES}
    target = bent(9.6, qvco.PRESET)
    band, vtune, _ = qvco.pick(probes, target)
    assert band == 9
    assert 0.6 <= vtune < qvco.PRESET
    assert bent(band, vtune) == pytest.approx(target, rel=1e-6)


def test_tuning_slope_of_the_made_up_bank():
    band, vtune, _ = qvco.pick(table(), 3.85e9)
    target = bank(band, vtune)
    exact = (bank(band, vtune + 1e-4) - bank(band, vtune - 1e-4)) / 2e-4
    assert qvco.tuning_slope(table(), vtune, target) == pytest.approx(exact, rel=1e-3)
    assert qvco.tuning_slope(table(), vtune, 2 * target) == pytest.approx(8 * exact, rel=1e-3)


def test_tuning_slope_refuses_a_curve_that_falls():
    falling = {b: [bank(b, 2 * qvco.PRESET - v) for v in qvco.LEVELS] for b in qvco.PROBES}
    with pytest.raises(spice.BenchError):
        qvco.tuning_slope(falling, qvco.PRESET, 3.8e9)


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


def window_ends():
    return {b: [bank(b, v) for v in bands.LEVELS] for b in bands.BANDS}


def test_overlap_of_the_made_up_bank():
    result = bands.figures(window_ends())
    low, high = result["low"], result["high"]
    assert result["overlap"][0] == pytest.approx(100 * (high[1] - low[0]) / (low[0] - low[1]))
    assert result["reach"].min() > 1


def test_a_band_that_does_not_tune_up_fails():
    table = window_ends()
    table[7] = table[7][::-1]
    with pytest.raises(spice.BenchError):
        bands.figures(table)


def test_a_missing_band_fails():
    table = window_ends()
    del table[31]
    with pytest.raises(spice.BenchError):
        bands.figures(table)


def test_a_case_pauses_each_window_up_to_the_long_stop():
    stops = qvco.stops()
    assert stops[0] == qvco.STOP and stops[-1] == qvco.LONG_STOP
    assert np.all(np.diff(stops) > 0) and np.all(np.diff(stops) <= qvco.WINDOW + 1e-15)


def quadrature(stop, frequency=3.7e9, lag=90.0, step=5e-12):
    time = np.arange(0.0, stop + 3 * step, step)
    angle = 2 * np.pi * frequency * time
    wave = {node: np.zeros_like(time) for node in qvco.NODES}
    wave["tank_ip"] = 0.2 * np.sin(angle)
    wave["tank_in"] = -wave["tank_ip"]
    wave["tank_qp"] = 0.2 * np.sin(angle - np.radians(lag))
    wave["tank_qn"] = -wave["tank_qp"]
    wave["sequence"] = np.full_like(time, 1.2)
    return time, wave


def test_the_phase_of_a_paused_run_is_read_up_to_its_stop():
    corner = spice.Corner("tt", "tt", 2.5, 1.2, 27, "", Path("h"), Path("n"), Path("."))
    time, wave = quadrature(9e-9)
    result = qvco.analyse(time, wave, corner, 9e-9)
    assert result["phase"] == pytest.approx(90.0, abs=0.05)
    assert result["frequency"] == pytest.approx(3.7e9, rel=1e-3)
    assert result["unsettled"] < qvco.SETTLED
    assert result["sequence"] == 1.0


def test_core_nodes_follow_the_netlist(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt qvco_core_cell plus minus\n.ends\n.subckt qvco_core a b\n.ends\n")
    flat = tmp_path / "flat.spice"
    flat.write_text("* extracted\n.subckt qvco_core a b\nC1 a xi_base_n 1f\n.ends\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt divider a b\n.ends\n")
    assert qvco.separator_of(schematic) == "."
    assert qvco.separator_of(flat) == "_"
    with pytest.raises(spice.BenchError):
        qvco.separator_of(other)
    devices, nodes = qvco.core_nodes("_")
    assert ("tank_ip", "xqvco.xcore.xi_base_n", "xqvco.xcore.tail_i") in devices
    assert ("tank_qn", "xqvco.xcore.xq_base_p", "xqvco.xcore.tail_q") in devices
    assert nodes[:5] == ["tank_ip", "tank_in", "tank_qp", "tank_qn", "sequence"]
    assert qvco.core_nodes(".")[0] == qvco.DEVICES
