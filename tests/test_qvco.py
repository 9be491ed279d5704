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
    right = [dict(lo_phase_rise=88.0, sequence=1.0), dict(lo_phase_rise=-91.0, sequence=0.0)]
    wrong = [dict(lo_phase_rise=88.0, sequence=0.0), dict(lo_phase_rise=-91.0, sequence=1.0)]
    assert qvco.sense_errors(right) == 0
    assert qvco.sense_errors(wrong) == 2
    assert qvco.sense_errors(right[:1] + wrong[1:]) == 1
    assert qvco.sense_errors(wrong[1:] + right[:1]) == 1


def test_sense_errors_read_the_lo_phase_at_rising_crossings():
    # tank and falling LO phases of the other sign, which must not count
    results = [dict(phase=-88.0, lo_phase_rise=88.0, lo_phase_fall=-89.0, sequence=1.0),
               dict(phase=91.0, lo_phase_rise=-91.0, lo_phase_fall=92.0, sequence=0.0)]
    assert qvco.sense_errors(results) == 0
    assert qvco.sense_errors(results, key="phase") == 2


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


def square(time, frequency, rise, fall):
    """Smooth square wave between -1 and 1 that crosses 0 rising at rise and falling at fall (s)."""
    middle = (rise + fall) / 2
    high = (fall - rise) * frequency
    return np.tanh(2 * (np.cos(2 * np.pi * frequency * (time - middle)) - np.cos(np.pi * high)))


def quadrature(stop, frequency=3.7e9, lag=90.0, step=5e-12, lo_rise=86.5, lo_fall=93.0,
               delay=20e-12):
    """Tank pair at lag, and LO pair after delay whose Q rises at lo_rise and falls at lo_fall."""
    time = np.arange(0.0, stop + 3 * step, step)
    angle = 2 * np.pi * frequency * time
    period = 1 / frequency
    wave = {node: np.zeros_like(time) for node in qvco.NODES}
    wave["tank_ip"] = 0.2 * np.sin(angle)
    wave["tank_in"] = -wave["tank_ip"]
    wave["tank_qp"] = 0.2 * np.sin(angle - np.radians(lag))
    wave["tank_qn"] = -wave["tank_qp"]
    wave["sequence"] = np.full_like(time, 1.2)
    lo_i = square(time, frequency, delay, delay + period / 2)
    lo_q = square(time, frequency, delay + lo_rise / 360 * period,
                  delay + (0.5 + lo_fall / 360) * period)
    wave["lo_ip"], wave["lo_in"] = 0.6 + 0.6 * lo_i, 0.6 - 0.6 * lo_i
    wave["lo_qp"], wave["lo_qn"] = 0.6 + 0.6 * lo_q, 0.6 - 0.6 * lo_q
    return time, wave


def typical():
    return spice.Corner("tt", "tt", 2.5, 1.2, 27, "", Path("h"), Path("n"), Path("."))


def test_the_phase_of_a_paused_run_is_read_up_to_its_stop():
    time, wave = quadrature(9e-9)
    result = qvco.analyse(time, wave, typical(), 9e-9)
    assert result["phase"] == pytest.approx(90.0, abs=0.05)
    assert result["frequency"] == pytest.approx(3.7e9, rel=1e-3)
    assert result["unsettled"] < qvco.SETTLED
    assert result["sequence"] == 1.0
    assert result["lo_phase_rise"] == pytest.approx(86.5, abs=0.05)
    assert result["lo_phase_fall"] == pytest.approx(93.0, abs=0.05)


@pytest.mark.parametrize("lo_rise, lo_fall", [(-92.0, -88.5), (88.0, 84.0)])
def test_the_lo_phases_come_from_the_lo_outputs(lo_rise, lo_fall):
    time, wave = quadrature(9e-9, lag=-90.0, lo_rise=lo_rise, lo_fall=lo_fall)
    result = qvco.analyse(time, wave, typical(), 9e-9)
    assert result["phase"] == pytest.approx(-90.0, abs=0.05)
    assert result["lo_phase_rise"] == pytest.approx(lo_rise, abs=0.05)
    assert result["lo_phase_fall"] == pytest.approx(lo_fall, abs=0.05)


@pytest.mark.parametrize("node", qvco.OUTPUTS)
def test_a_missing_lo_output_fails(node):
    time, wave = quadrature(9e-9)
    del wave[node]
    with pytest.raises(spice.BenchError, match=node):
        qvco.analyse(time, wave, typical(), 9e-9)


def test_a_flat_lo_output_fails():
    time, wave = quadrature(9e-9)
    wave["lo_qp"] = wave["lo_qn"] = np.full_like(time, 0.6)
    with pytest.raises(ValueError):
        qvco.analyse(time, wave, typical(), 9e-9)


def test_the_core_bench_reads_the_tanks_alone():
    time, wave = quadrature(9e-9)
    tanks = {node: wave[node] for node in qvco.TANKS}
    result = qvco.analyse(time, tanks, typical(), 9e-9, devices=(), outputs=())
    assert result["phase"] == pytest.approx(90.0, abs=0.05)
    assert not set(qvco.LO_PHASES) & set(result)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def case_result(phase, rise, fall, sequence=1.0):
    return dict(phase=phase, lo_phase_rise=rise, lo_phase_fall=fall, sequence=sequence,
                swing=0.3, unsettled=0.01, stop=9e-9, miss=5e6)


@pytest.mark.parametrize("rise, fall", [(91.0, 87.5), (87.5, 91.0)])
def test_summary_takes_the_worst_lo_crossing_in_both_orders(rise, fall, capsys):
    results = [case_result(89.8, rise, fall), case_result(-90.4, -89.0, -91.5, sequence=0.0)]
    qvco.summary(results, at_outputs=True)
    found = figures(capsys.readouterr().out)
    assert found["iq_error_deg"] == pytest.approx(2.5)
    assert found["tank_iq_error_deg"] == pytest.approx(0.4)
    assert found["sense_errors"] == 0


def test_summary_takes_the_worst_lo_case_in_both_orders(capsys):
    results = [case_result(90.0, 89.0, 90.5), case_result(-90.0, -93.0, -90.2)]
    qvco.summary(results)
    assert figures(capsys.readouterr().out)["iq_error_deg"] == pytest.approx(3.0)
    qvco.summary(results[::-1])
    assert figures(capsys.readouterr().out)["iq_error_deg"] == pytest.approx(3.0)


def test_summary_of_the_core_bench_reads_the_tanks(capsys):
    results = [case_result(89.0, 0, 0), case_result(-90.5, 0, 0, sequence=0.0)]
    for result in results:
        del result["lo_phase_rise"], result["lo_phase_fall"]
    qvco.summary(results, at_outputs=False)
    found = figures(capsys.readouterr().out)
    assert found["iq_error_deg"] == pytest.approx(1.0)
    assert "tank_iq_error_deg" not in found
    assert found["sense_errors"] == 0


def test_summary_fails_when_a_case_holds_no_lo_phase():
    results = [case_result(89.0, 88.0, 91.0), case_result(-90.5, -89.0, -91.0)]
    del results[1]["lo_phase_fall"]
    with pytest.raises(spice.BenchError):
        qvco.summary(results)
    del results[0]["lo_phase_rise"], results[0]["lo_phase_fall"]
    del results[1]["lo_phase_rise"]
    with pytest.raises(spice.BenchError):
        qvco.summary(results)


def test_channel_ends_print_the_tank_and_both_lo_phases(capsys):
    def case(corner, band, vtune, sign, target, name):
        return dict(phase=sign * 90.1, lo_phase_rise=sign * 88.0, lo_phase_fall=sign * 92.5,
                    sequence=float(sign > 0), frequency=target, unsettled=0.0)

    results = qvco.channel_ends(typical(), table(), case=case)
    found = figures(capsys.readouterr().out)
    assert len(results) == 2 * len(qvco.TARGETS)
    assert found["phase_3g70_plus_deg"] == pytest.approx(90.1)
    assert found["lo_phase_rise_3g70_plus_deg"] == pytest.approx(88.0)
    assert found["lo_phase_fall_3g70_plus_deg"] == pytest.approx(92.5)
    assert found["lo_phase_rise_3g85_minus_deg"] == pytest.approx(-88.0)
    assert found["lo_phase_fall_3g85_minus_deg"] == pytest.approx(-92.5)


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
    assert nodes[5:9] == ["lo_ip", "lo_in", "lo_qp", "lo_qn"]
    assert set(qvco.OUTPUTS) <= set(nodes) and set(qvco.OUTPUTS) <= set(qvco.NODES)
    assert qvco.core_nodes(".")[0] == qvco.DEVICES
