# ------------------------------------------------------------------------------
# test_closed_loop.py      filter values, edges and the ten-cycle start
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

# project root and benches on the path
ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import closed_loop                                    # noqa: E402
import spice                                          # noqa: E402

STEP = 1e-12
PERIOD = 8e-9


# ==============================================================================
# Loop filter values
# ==============================================================================

FILTER = """
.subckt loop_filter vtune vss
XC2      vtune vss   cap_cmim w=10u l=20u
XR       vtune mid   vss rppd w=2u l=50u              ; 6.5 kohm
XC1a     mid   vss   cap_cmim w=30u l=30u
XC1b     mid   vss   cap_cmim w=30u l=30u
Xw_mid   mid   vss   cparasitic c=25f
.ends loop_filter
"""


def cmim(w, l):
    return 1.5e-15 * w * l + 40e-18 * 2 * (w + l)


def write(tmp_path, text):
    path = tmp_path / "loop_filter.spice"
    path.write_text(text)
    return path


def test_filter_values_of_a_known_netlist(tmp_path):
    values = closed_loop.filter_values(write(tmp_path, FILTER))
    assert values["C1"] == pytest.approx(2 * cmim(30, 30) + 25e-15, rel=1e-9)
    assert values["C2"] == pytest.approx(cmim(10, 20), rel=1e-9)
    assert values["R"] == pytest.approx(6500, rel=1e-9)


def test_filter_values_of_the_design_match_its_netlist():
    values = closed_loop.filter_values()
    assert values["C1"] == pytest.approx(6 * cmim(73.0, 73.0) + 25e-15, rel=1e-9)
    assert values["C2"] == pytest.approx(cmim(18.3, 18.3), rel=1e-9)
    assert values["R"] == pytest.approx(260 * 77.9 / 2, rel=1e-9)


@pytest.mark.parametrize("garbled", [
    FILTER.replace("w=10u", "w=1Ou"),
    FILTER.replace(" l=20u", ""),
    FILTER.replace("XC2      vtune vss   cap_cmim w=10u l=20u", ""),
    FILTER.replace("rppd", "rhigh"),
    FILTER.replace(".subckt loop_filter", ".subckt other_filter"),
])
def test_filter_values_refuse_a_garbled_netlist(tmp_path, garbled):
    with pytest.raises(spice.BenchError):
        closed_loop.filter_values(write(tmp_path, garbled))


def test_filter_values_refuse_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        closed_loop.filter_values(tmp_path / "missing.spice")


# ==============================================================================
# Start error
# ==============================================================================

def pulses(t, rises, width=2e-9):
    wave = np.zeros_like(t)
    for rise in rises:
        wave[(t >= rise) & (t < rise + width)] = 1.2
    return wave


def waves(fb_rises, div_rises=(10.1e-9, 18.1e-9)):
    t = np.arange(0, 30e-9, STEP)
    ref = pulses(t, 2e-9 + PERIOD * np.arange(4), PERIOD / 2)
    return t, ref, pulses(t, div_rises), pulses(t, fb_rises)


def test_start_error_reads_the_first_edge_after_the_divider():
    t, ref, div, fb = waves([10.6e-9, 18.45e-9])
    error, edge = closed_loop.start_error(t, ref, div, fb, 0.6)
    assert error == pytest.approx(0.6e-9, abs=2 * STEP)
    assert edge == pytest.approx(10.6e-9, abs=2 * STEP)


def test_start_error_keeps_its_sign_when_fb_leads():
    t, ref, div, fb = waves([9.7e-9, 17.8e-9], div_rises=(9.2e-9, 17.3e-9))
    error, _ = closed_loop.start_error(t, ref, div, fb, 0.6)
    assert error == pytest.approx(-0.3e-9, abs=2 * STEP)


def test_start_error_refuses_a_stray_pulse():
    t, ref, div, fb = waves([4.15e-9, 10.6e-9, 18.45e-9])
    with pytest.raises(spice.BenchError):
        closed_loop.start_error(t, ref, div, fb, 0.6)


def test_start_error_refuses_a_run_without_divided_edges():
    t, ref, div, fb = waves([10.6e-9], div_rises=())
    with pytest.raises(spice.BenchError):
        closed_loop.start_error(t, ref, div, fb, 0.6)


# ==============================================================================
# Frequency error
# ==============================================================================

def test_frequency_error_of_a_known_sine():
    t = np.arange(0, 100e-9, 2e-12)
    target = 3.7875e9
    wave = np.sin(2 * np.pi * target * (1 + 100e-6) * t)
    error = closed_loop.frequency_error(t, wave, 10e-9, 90e-9, target)
    assert error == pytest.approx(100e-6, abs=2e-6)
    slow = closed_loop.frequency_error(t, wave, 10e-9, 90e-9, 2 * target)
    assert slow == pytest.approx(-0.5, abs=1e-3)


def test_frequency_error_refuses_a_window_outside_the_run():
    t = np.arange(0, 50e-9, 2e-12)
    wave = np.sin(2 * np.pi * 3.7875e9 * t)
    with pytest.raises(spice.BenchError):
        closed_loop.frequency_error(t, wave, -30e-9, 40e-9, 3.7875e9)


def test_frequency_error_refuses_a_flat_wave():
    t = np.arange(0, 50e-9, 2e-12)
    with pytest.raises(spice.BenchError):
        closed_loop.frequency_error(t, np.zeros_like(t), 10e-9, 40e-9, 3.7875e9)


# ==============================================================================
# Filter start of the ten cycles
# ==============================================================================

PIN = 2.8e-12


def reading(level, kv=70e6, lock=1.30, offset=0.0, started=0.0):
    return {"vtune": level, "frequency": 3.7875e9 + kv * (level - lock), "offset": offset,
            "mid_drift": 0.0, "start": {"vtune": level + started, "mid": level}}


def test_next_start_lands_on_a_linear_curve_with_its_own_slope():
    readings = [reading(1.40), reading(1.35)]
    start = closed_loop.next_start(readings, 3.7875e9, kv=35e6, pin=PIN)
    assert start["mid"] == pytest.approx(1.30, abs=1e-9)
    assert start["vtune"] == pytest.approx(1.30, abs=1e-9)


def test_next_start_steps_by_kv_from_one_run():
    start = closed_loop.next_start([reading(1.35)], 3.7875e9, kv=35e6, pin=PIN)
    assert start["mid"] == pytest.approx(1.35 - 0.05 * 70 / 35, abs=1e-9)
    below = closed_loop.next_start([reading(1.25)], 3.7875e9, kv=35e6, pin=PIN)
    assert below["mid"] == pytest.approx(1.25 + 0.05 * 70 / 35, abs=1e-9)


def test_next_start_takes_kv_for_runs_too_close_for_a_secant():
    readings = [reading(1.305, kv=90e6), reading(1.3005, kv=90e6)]
    start = closed_loop.next_start(readings, 3.7875e9, kv=60e6, pin=PIN)
    assert start["mid"] == pytest.approx(1.3005 - 0.0005 * 90 / 60, abs=1e-9)


def test_next_start_cancels_the_end_offset_through_the_secant():
    # the end offset is 0.6 of the start offset plus a 40 mV lift
    readings = [reading(1.30, offset=0.040, started=0.0),
                reading(1.30, offset=0.040 - 0.6 * 0.050, started=-0.050)]
    start = closed_loop.next_start(readings, 3.7875e9, kv=70e6, pin=PIN)
    assert start["vtune"] - start["mid"] == pytest.approx(-0.040 / 0.6, abs=1e-9)


def test_next_start_takes_the_first_offset_through_the_filter_with_the_pin():
    # 16 ns runs lifted for 2 ns: the end offset is what survives of the start offset
    parts = closed_loop.filter_values()
    shunt = parts["C2"] + PIN
    kept = math.exp(-14e-9 / (parts["R"] * parts["C1"] * shunt / (parts["C1"] + shunt)))
    start = closed_loop.next_start([reading(1.30, offset=0.040)], 3.7875e9, kv=70e6, pin=PIN)
    assert start["vtune"] - start["mid"] == pytest.approx(-0.040 / kept, rel=1e-9)
    bare = closed_loop.next_start([reading(1.30, offset=0.040)], 3.7875e9, kv=70e6, pin=0.0)
    assert bare["vtune"] - bare["mid"] < 3 * (start["vtune"] - start["mid"])


def test_next_start_moves_vtune_below_mid_after_a_lift():
    start = closed_loop.next_start([reading(1.30, offset=0.040)], 3.7875e9, kv=70e6, pin=PIN)
    assert start["vtune"] < start["mid"] - 0.040
    lowered = closed_loop.next_start([reading(1.30, offset=-0.010)], 3.7875e9, kv=70e6, pin=PIN)
    assert lowered["vtune"] > lowered["mid"]


def test_next_start_refuses_a_falling_curve_and_a_level_outside_the_window():
    falling = [reading(1.40, kv=-70e6), reading(1.35, kv=-70e6)]
    with pytest.raises(spice.BenchError):
        closed_loop.next_start(falling, 3.7875e9, kv=70e6, pin=PIN)
    with pytest.raises(spice.BenchError):
        closed_loop.next_start([reading(1.30, lock=2.2)], 3.7875e9, kv=70e6, pin=PIN)


def test_settled_frequency_adds_the_rest_of_a_geometric_approach():
    t = np.arange(0, 16e-9, 1e-12)
    settled, tau = 3.7875e9, 4e-9
    phase = settled * t + 4000e-6 * settled * tau * (1 - np.exp(-t / tau))
    wave = np.sin(2 * np.pi * phase)
    found = closed_loop.settled_frequency(t, wave, t[-1])
    assert found / settled - 1 == pytest.approx(0.0, abs=5e-6)
    last = closed_loop.frequency(t, wave, t[-1] - 2e-9, t[-1])
    assert last / settled - 1 > 50e-6


def test_settled_frequency_keeps_the_last_reading_of_a_steady_wave():
    t = np.arange(0, 16e-9, 1e-12)
    wave = np.sin(2 * np.pi * 3.7875e9 * (1 - 100e-6) * t)
    found = closed_loop.settled_frequency(t, wave, t[-1])
    assert found / 3.7875e9 - 1 == pytest.approx(-100e-6, abs=3e-6)


# ==============================================================================
# Model against the settling run
# ==============================================================================

def test_agreement_reads_the_model_against_a_transient(tmp_path):
    import loop
    from model import behavioural

    kv = 70e6
    plan = closed_loop.Plan(band=14, tuning=(loop.TARGET - kv * 1.25, kv, 0.0), kv=kv,
                            vtune_lock=1.25, divider_delay=450e-12, dtc_lsb=0.43e-12,
                            dtc_offset=120e-12, gain=2456)
    parts = closed_loop.filter_values()
    pump, response = 480e-6, {"share": 0.6, "tau": 5e-9, "pin_cap": 2.8e-12}
    model, _ = behavioural.step_response(plan, (parts["R"], parts["C1"], parts["C2"]), pump,
                                         520e-12, loop.REFERENCE.first_rise, 0.6e-6,
                                         tmp_path / "first", n=closed_loop.N, vtune_start=1.2,
                                         response=response)
    transient = {"edges": model.edges, "errors": model.errors, "start": 520e-12, "preset": 1.2,
                 "stop": 0.6e-6}
    same = loop.agreement(plan, transient, pump, response, tmp_path / "same")["agreement_pct"]
    doubled = loop.agreement(plan, dict(transient, errors=2 * model.errors), pump, response,
                             tmp_path / "doubled")["agreement_pct"]
    with pytest.raises(behavioural.ModelError):
        loop.agreement(plan, dict(transient, errors=np.full(model.errors.size, np.nan)), pump,
                       response, tmp_path / "garbled")
    # the model places a single edge up to about 30 ps off now and then (closed-loop notes, failure 8)
    assert same < 10.0
    assert doubled > 40.0



def test_distinct_drops_a_repeated_time_point():
    table = np.array([[0.0, 1.0], [1e-9, 2.0], [1e-9, 3.0], [2e-9, 4.0]])
    kept = closed_loop.distinct(table)
    assert list(kept[:, 0]) == [0.0, 1e-9, 2e-9]
    assert list(kept[:, 1]) == [1.0, 3.0, 4.0]


def test_klu_gives_way_to_sparse_on_a_failed_operating_point(monkeypatch):
    import loop

    monkeypatch.setitem(loop.SOLVER, "klu", True)
    calls = []

    def attempt(options, late):
        calls.append(options)
        if "klu" in options:
            raise spice.BenchError("Error: The operating point could not be simulated successfully.")
        return options

    assert loop.with_solver(attempt, " reltol=2e-4", 1e-12, "test") == " reltol=2e-4"
    assert calls == [" klu reltol=2e-4", " reltol=2e-4"]
    assert loop.with_solver(attempt, "", 0.0, "test") == ""
    assert calls[-1] == ""

    # any other failure is the bench's own and stops it
    monkeypatch.setitem(loop.SOLVER, "klu", True)

    def broken(options, late):
        raise spice.BenchError("Timestep too small")

    with pytest.raises(spice.BenchError):
        loop.with_solver(broken, "", 0.0, "test")
    assert loop.SOLVER["klu"]
