# ------------------------------------------------------------------------------
# test_behavioural.py      behavioural synthesizer and its measurements
# ------------------------------------------------------------------------------

import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import behavioural, measure  # noqa: E402
from model.behavioural import ModelError, Transient  # noqa: E402

CASES = ROOT / "tests" / "cases"


@dataclass
class Plan:
    band: int
    tuning: tuple
    kv: float
    vtune_lock: float
    divider_delay: float
    dtc_lsb: float
    dtc_offset: float
    gain: int


# ==============================================================================
# Parameters
# ==============================================================================

def test_parameters_complete():
    text = behavioural.parameters(**behavioural.DEFAULTS)
    for name in behavioural.LIMITS:
        assert f".param {name}" in text


@pytest.mark.parametrize("change", [
    {"leak": None}, {"c1": float("nan")}, {"r": "8.67k"}, {"icp_unit": 5e-3},
    {"tune_low_v": 2.0}, {"trim_fixed": True}])
def test_parameters_garbled(change):
    values = dict(behavioural.DEFAULTS, **change)
    if change == {"leak": None}:
        del values["leak"]
    with pytest.raises(ModelError):
        behavioural.parameters(**values)


def test_parameters_unknown():
    with pytest.raises(ModelError):
        behavioural.parameters(**behavioural.DEFAULTS, kv=70e6)


# ==============================================================================
# Tuning curve
# ==============================================================================

def test_fit_tuning_known_answer():
    truth = {"tune_a0": 0.060, "tune_ab": 0.0008, "tune_a1": -0.0030, "tune_abv": 0.00004,
             "tune_a2": 0.0004}
    points = [(b, v, behavioural.frequency(truth, b, v)) for b in (4, 14, 24) for v in (0.7, 1.25, 1.8)]
    fitted = behavioural.fit_tuning(points)
    for name, value in truth.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-12)


def test_fit_tuning_one_band():
    truth = {"tune_a0": 0.074, "tune_ab": 0.0, "tune_a1": -0.0027, "tune_abv": 0.0, "tune_a2": 0.0001}
    points = [(9, v, behavioural.frequency(truth, 9, v)) for v in (0.7, 1.25, 1.8)]
    fitted = behavioural.fit_tuning(points)
    assert fitted["tune_a1"] == pytest.approx(-0.0027, rel=1e-6)
    assert fitted["tune_ab"] == 0.0


@pytest.mark.parametrize("points", [
    [(9, 0.7, 3.7e9), (9, 1.25, 3.75e9)],
    [(9, 0.7, 3.7e9), (9, 0.7, 3.71e9), (9, 0.7, 3.72e9)],
    [(9, 0.7, -3.7e9), (9, 1.25, 3.75e9), (9, 1.8, 3.8e9)],
    [(9, 0.7, float("nan")), (9, 1.25, 3.75e9), (9, 1.8, 3.8e9)]])
def test_fit_tuning_refuses(points):
    with pytest.raises(ModelError):
        behavioural.fit_tuning(points)


def test_lock_voltage_known_answer():
    tune = behavioural.tuning_from_polynomial((3.7875e9 - 70e6 * 1.25, 70e6, 0.0), 14)
    assert behavioural.lock_voltage(tune, 14, 3.7875e9) == pytest.approx(1.25, abs=2e-3)
    assert behavioural.lock_voltage(tune, 14, 3.7875e9 + 35e6) == pytest.approx(1.75, abs=5e-3)
    with pytest.raises(ModelError):
        behavioural.lock_voltage(tune, 14, 4.2e9)


# ==============================================================================
# Edge pairing, agreement and relock
# ==============================================================================

def test_pair_edges_signs():
    ref = 2e-9 + 8e-9 * np.arange(10)
    lag = np.array([300, 200, 100, 0, -100, -200, -300, 50, -50, 10]) * 1e-12
    transient = behavioural.pair_edges(ref, ref + lag)
    assert np.allclose(transient.errors, lag, atol=1e-18)


def test_pair_edges_too_few():
    with pytest.raises(ModelError):
        behavioural.pair_edges([1e-9, 9e-9], [1.1e-9, 9.1e-9])


def response(step, edges=100, decay=20.0):
    t = 2e-9 + 8e-9 * np.arange(edges)
    return Transient(t, step * np.exp(-np.arange(edges) / decay))


def test_agreement_known_answer():
    transistor = response(500e-12)
    assert behavioural.agreement_pct(response(500e-12), transistor) == pytest.approx(0.0, abs=1e-9)
    model = response(500e-12)
    model.errors[30] += 50e-12
    assert behavioural.agreement_pct(model, transistor) == pytest.approx(10.0, rel=1e-9)


def test_agreement_both_orders():
    first, second = response(500e-12), response(500e-12)
    first.errors[10] += 40e-12
    second.errors[50] -= 75e-12
    assert behavioural.agreement_pct(first, second) == pytest.approx(15.0, rel=1e-9)
    assert behavioural.agreement_pct(second, first) == pytest.approx(15.0, rel=1e-9)


def test_agreement_aligns_on_cycles():
    transistor = response(500e-12)
    shifted = Transient(transistor.edges + 24e-9, transistor.errors.copy())
    assert behavioural.agreement_pct(shifted, transistor) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("model, transistor", [
    (response(500e-12), response(50e-12)),
    (response(500e-12, edges=10), response(500e-12)),
    (Transient(np.array([]), np.array([])), response(500e-12)),
    (Transient(response(500e-12).edges, np.full(100, np.nan)), response(500e-12))])
def test_agreement_refuses(model, transistor):
    with pytest.raises(ModelError):
        behavioural.agreement_pct(model, transistor)


def test_window_frequencies_sign():
    edges = 2e-9 + 8e-9 * np.arange(200)
    later = behavioural.window_frequencies(edges, 1e-5 * (edges - edges[0]), 3.75e9)[1]
    earlier = behavioural.window_frequencies(edges, -1e-5 * (edges - edges[0]), 3.75e9)[1]
    assert later == pytest.approx(np.full(later.size, 3.75e9 / (1 + 1e-5)), rel=1e-9)
    assert earlier == pytest.approx(np.full(earlier.size, 3.75e9 / (1 - 1e-5)), rel=1e-9)


def test_relock_known_answer():
    starts = np.arange(0, 5e-6, 8e-9)
    target = 3.75e9

    # 1000 ppm decaying with 0.5 us reaches 10 ppm at 0.5 us ln(100) after 0.2 us
    frequencies = target * (1 + 1e-3 * np.exp(-np.clip(starts - 0.2e-6, 0, None) / 0.5e-6))
    found = behavioural.relock_time(starts, frequencies, 0.0, target, ppm=10.0, hold=1e-6)
    assert found == pytest.approx(0.2e-6 + 0.5e-6 * np.log(100), abs=8e-9)

    below = target * (1 - 1e-3 * np.exp(-np.clip(starts - 0.2e-6, 0, None) / 0.5e-6))
    assert behavioural.relock_time(starts, below, 0.0, target) == pytest.approx(found, abs=8e-9)


def test_relock_undecided():
    starts = np.arange(0, 2e-6, 8e-9)
    with pytest.raises(ModelError):
        behavioural.relock_time(starts, np.full(starts.size, 3.75e9 * 1.001), 0.0, 3.75e9)
    late = 3.75e9 * (1 + 1e-3 * (starts < 1.5e-6))
    with pytest.raises(ModelError):
        behavioural.relock_time(starts, late, 0.0, 3.75e9, hold=1e-6)


def test_read_vcd(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text("$timescale 1 fs $end\n$var wire 1 ! fb $end\n$enddefinitions $end\n"
                    "#0\n0!\n#2000000\n1!\n#4000000\n0!\n#10000000\n1!\n")
    changes = behavioural.read_vcd(path)
    assert np.allclose(behavioural.rising(changes, "fb"), [2e-9, 10e-9])
    with pytest.raises(ModelError):
        behavioural.rising(changes, "ref")
    path.write_text("$timescale 1 furlong $end\n$var wire 1 ! fb $end\n")
    with pytest.raises(ModelError):
        behavioural.read_vcd(path)
    with pytest.raises(ModelError):
        behavioural.read_vcd(tmp_path / "missing.vcd")


# ==============================================================================
# Model runs
# ==============================================================================

def test_missing_osdi(tmp_path, monkeypatch):
    monkeypatch.setattr(behavioural, "OSDI", tmp_path / "nothing.osdi")
    with pytest.raises(ModelError):
        behavioural.spiceinit()


def test_divided_rate(tmp_path):
    """At a held vtune, divided edges come at f(vtune) / (16 + P)."""
    values = dict(behavioural.DEFAULTS, tune_a0=0.0701, tune_a1=-0.0026, tune_a2=0.0001)
    shutil.copyfile(behavioural.SUBCIRCUIT, tmp_path / behavioural.SUBCIRCUIT.name)
    behavioural.run(CASES / "behavioural_rate.cir", tmp_path,
                    {"params.cir": behavioural.parameters(**values)})
    fb = behavioural.rising(behavioural.read_vcd(tmp_path / "rate.vcd"), "fb")
    expected = behavioural.frequency(values, 8, 1.1) / 30
    measured = (fb.size - 11) / (fb[-1] - fb[10])
    assert measured == pytest.approx(expected, rel=20e-6)


@pytest.mark.parametrize("share, tau", [(0.5, 20e-9), (1.3, 8e-9)])
def test_oscillator_follows_its_tuning_response(tmp_path, share, tau):
    """After a vtune step the curve sees v + (1 - a)(v_slow - v), with v_slow lagging by tau."""
    values = dict(behavioural.DEFAULTS, tune_a0=0.0701, tune_a1=-0.0026, tune_a2=0.0001,
                  tune_share=share, tune_tau=tau, t_start=1e-9)
    shutil.copyfile(behavioural.SUBCIRCUIT, tmp_path / behavioural.SUBCIRCUIT.name)
    behavioural.run(CASES / "behavioural_tuning.cir", tmp_path,
                    {"params.cir": behavioural.parameters(**values)})
    table = np.loadtxt(tmp_path / "tuning.txt")
    time, ghz = table[:, 0], table[:, 1]
    after = time > 20.05e-9
    seen = 1.1 + 0.02 * (share + (1 - share) * (1 - np.exp(-(time[after] - 20e-9) / tau)))
    expected = behavioural.frequency(values, 8, seen) / 1e9
    step = (behavioural.frequency(values, 8, 1.12) - behavioural.frequency(values, 8, 1.1)) / 1e9
    assert np.max(np.abs(ghz[after] - expected)) < 0.01 * step
    before = (time > 5e-9) & (time < 19.9e-9)
    assert ghz[before] == pytest.approx(behavioural.frequency(values, 8, 1.1) / 1e9, rel=1e-9)


def test_tuning_dynamics_of_a_response():
    assert behavioural.tuning_dynamics(None) == {}
    assert behavioural.tuning_dynamics({"kv": 70e6, "share": 0.6, "tau": 5e-9, "f0": 3.8e9,
                                        "pin_cap": 2.7e-12}) \
        == {"tune_share": 0.6, "tune_tau": 5e-9, "pin_cap": 2.7e-12}
    with pytest.raises(ModelError):
        behavioural.tuning_dynamics({"kv": 70e6})
    with pytest.raises(ModelError):
        behavioural.tuning_dynamics({"kv": 70e6, "share": 0.6, "tau": 5e-9})


def test_oscillator_draws_the_charge_of_its_pin(tmp_path):
    """The 20 mV step at 20 ns draws pin_cap times 20 mV more from the vtune source."""
    drawn = {}
    for pin in (0.0, 2.7e-12):
        folder = tmp_path / f"pin{pin:g}"
        folder.mkdir()
        values = dict(behavioural.DEFAULTS, tune_a0=0.0701, tune_a1=-0.0026, tune_a2=0.0001,
                      t_start=1e-9, pin_cap=pin)
        shutil.copyfile(behavioural.SUBCIRCUIT, folder / behavioural.SUBCIRCUIT.name)
        behavioural.run(CASES / "behavioural_tuning.cir", folder,
                        {"params.cir": behavioural.parameters(**values)})
        table = np.loadtxt(folder / "pin.txt")
        time, charge = measure.charge(table[:, 0], table[:, 1])
        drawn[pin] = np.interp(20.5e-9, time, charge) - np.interp(19.9e-9, time, charge)
    # the source's current counts into its positive node, so a rising vtune draws a negative one
    assert drawn[0.0] - drawn[2.7e-12] == pytest.approx(2.7e-12 * 0.02, rel=0.01)


def linear_response(plan, filter_rc, icp, start_error, edges, n):
    """Phase error of the continuous linear loop, A = Icp Kv Z / (N s), at edges."""
    r, c1, c2 = filter_rc
    period = 1 / behavioural.REFERENCE
    dt = period / 8
    error, v2, v1 = start_error, 0.0, 0.0
    times, errors = [], []
    for k in range(int(np.ceil((edges[-1] - edges[0]) / dt)) + 2):
        times.append(edges[0] + k * dt)
        errors.append(error)
        current = icp * error / period
        through = (v2 - v1) / r
        v2 += dt * (current - through) / c2
        v1 += dt * through / c1
        error -= dt * plan.kv * v2 / (n * behavioural.REFERENCE)
    return np.interp(edges, times, errors)


def test_phase_step_follows_linear_loop(tmp_path):
    kv, n = 70e6, 30
    target = n * behavioural.REFERENCE
    plan = Plan(band=14, tuning=(target - kv * 1.25, kv, 0.0), kv=kv, vtune_lock=1.25,
                divider_delay=450e-12, dtc_lsb=0.43e-12, dtc_offset=120e-12, gain=2456)
    filter_rc = (8.67e3, 49.1e-12, 3.26e-12)
    transient, _ = behavioural.step_response(plan, filter_rc, 500e-6, 300e-12, 2e-9, 1.5e-6,
                                             tmp_path, n=n)
    assert transient.errors[0] == pytest.approx(300e-12, abs=2e-12)
    # the oscillator's pin lies across C2
    loaded = (filter_rc[0], filter_rc[1], filter_rc[2] + behavioural.DEFAULTS["pin_cap"])
    linear = Transient(transient.edges,
                       linear_response(plan, loaded, 500e-6, transient.errors[0],
                                       transient.edges, n))
    assert behavioural.agreement_pct(transient, linear) < 10.0


def test_standby_keeps_lock_and_wakes_aligned(tmp_path):
    """Standby raises no up pulse, and the first edge after wake lands within one period."""
    sys.path.insert(1, str(ROOT / "benches"))
    import standby
    tune = behavioural.tuning_from_polynomial((standby.TARGET - 70e6 * 1.25, 70e6, 0.0), 14)
    values = dict(behavioural.DEFAULTS, **tune, leak=500e-9, t_start=3.6e-9)
    case = standby.wake_run(values, 14, 1.25, tmp_path, standby=2e-6, after=3e-6)
    assert case["up_in_standby"] == 0
    assert abs(case["first_edge_ps"]) < 1e12 / standby.TARGET

    # The leak drains both capacitors and the pin, and the share from C1 drops across R.
    c1, r = 49.1e-12, 8.67e3
    c2 = 3.26e-12 + behavioural.DEFAULTS["pin_cap"]
    droop = 1e3 * 500e-9 * (2e-6 / (c1 + c2) + r * (c1 / (c1 + c2)) ** 2)
    assert case["droop_mv"] == pytest.approx(droop, rel=0.05)
