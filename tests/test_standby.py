# ------------------------------------------------------------------------------
# test_standby.py          functions of the standby bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import standby  # noqa: E402
from model import behavioural  # noqa: E402


def test_longest_high_known_answer():
    changes = [(0.0, "0"), (1e-6, "1"), (1.2e-6, "0"), (2e-6, "1"), (2.5e-6, "x"), (3e-6, "1")]
    assert standby.longest_high(changes, 0.5e-6, 4e-6) == pytest.approx(1.0e-6)
    assert standby.longest_high(changes, 0.5e-6, 3.2e-6) == pytest.approx(0.5e-6)


def test_longest_high_at_the_start():
    changes = [(0.0, "1"), (2e-6, "0"), (3e-6, "1"), (3.1e-6, "0")]
    assert standby.longest_high(changes, 1e-6, 5e-6) == pytest.approx(1e-6)
    assert standby.longest_high([], 1e-6, 5e-6) == 0.0


def test_release_cycles_known_answer():
    values = dict(behavioural.DEFAULTS, div_latency=1e-9, div_delay=0.4e-9, dtc_offset=0.1e-9)
    # 1.6 ns with the logic's 100 ps is 6.0 periods at 3.75 GHz and 5.12 at 3.2 GHz
    assert standby.LOGIC == pytest.approx(100e-12)
    assert standby.release_cycles(values, 3.75e9) == 6
    assert standby.release_cycles(values, 3.2e9) == 5
    assert standby.release_cycles(values, 3.75e9, early=1) == 7
    assert standby.release_cycles(values, 3.75e9, early=10) == 16
    assert standby.release_cycles(dict(values, div_latency=2e-9), 3.75e9) == 10
    assert standby.release_cycles(dict(values, div_delay=0.7e-9), 3.75e9) == 7
    assert standby.release_cycles(dict(values, dtc_offset=0.7e-9), 3.75e9) == 8
    with pytest.raises(KeyError):
        standby.release_cycles({"div_latency": 1e-9}, 3.75e9)

    # 8.3 ns is 31.5 cycles at 3.7875 GHz, so one reference period (30.3) later
    late = dict(values, div_latency=7.1e-9, div_delay=0.45e-9, dtc_offset=0.65e-9)
    assert standby.release_cycles(late, 3.7875e9) == 1
    assert standby.release_cycles(late, 3.7875e9, early=2) == 3

    # past the reach either way: 17.8 cycles ask for -12, 48.1 for 18
    assert standby.release_cycles(dict(late, div_latency=3.5e-9), 3.7875e9) == -12
    assert standby.release_cycles(dict(late, div_latency=11.5e-9), 3.7875e9) == 18


def test_statuses_in_order():
    line = ("synth_ctrl cycle={} lock={} calibration_fail={} lock_lost={} word_refused=0 "
            "band=19 trim=7 swap=0 gain=2476 state={}")
    text = (line.format(1183, 1, 0, 0, 9) + " Reference value :  1.37e-05"
            + line.format(1740, 1, 0, 1, 10) + "\n" + line.format(14533, 1, 1, 0, 9))
    lines = standby.statuses(text)
    assert [entry["cycle"] for entry in lines] == [1183, 1740, 14533]
    assert [entry["lock_lost"] for entry in lines] == [0, 1, 0]
    assert [entry["calibration_fail"] for entry in lines] == [0, 0, 1]
    for garbled in ("", "synth_ctrl cycle=1 lock=x"):
        with pytest.raises(standby.spice.BenchError):
            standby.statuses(garbled)


def test_measured():
    text = "vtune_sleep         =  1.340041e+00\nvtune_wake          =  1.339890e+00\n"
    assert standby.measured(text, "vtune_sleep") == pytest.approx(1.340041)
    assert standby.measured(text, "vtune_wake") == pytest.approx(1.339890)
    for garbled in ("", "vtune_sleep = failed\n"):
        with pytest.raises(standby.spice.BenchError):
            standby.measured(garbled, "vtune_sleep")


def test_rise_after():
    assert standby.rise_after(standby.FIRST) == pytest.approx(standby.FIRST)
    assert standby.rise_after(3e-6) == pytest.approx(3.002e-6)


def test_wake_refuses_garbled(tmp_path):
    values = dict(behavioural.DEFAULTS, leak=float("nan"))
    with pytest.raises(behavioural.ModelError):
        standby.wake_run(values, 14, 1.25, tmp_path, standby=1e-6, after=1e-6)


def divider_table(first_rise, stop=40e-9, step=5e-12):
    """wrdata table of the divider signals with mod1 rising every 8 ns from first_rise."""
    time = np.arange(0.0, stop, step)
    mod1 = np.where((time >= first_rise) & ((time - first_rise) % 8e-9 < 2e-9), 1.2, 0.0)
    columns = []
    for name in standby.divider.SIGNALS:
        columns += [time, mod1 if name == "v(xdut.mod1)" else np.zeros_like(time)]
    return np.column_stack(columns)


def test_release_latency_known_answer():
    delay = 0.45e-9
    first = 15.5e-9
    latency, edge = standby.release_latency(divider_table(first), 0.6, delay)
    release = standby.divider.RELEASE + standby.ENABLE_EDGE / 2
    assert edge == pytest.approx(first - release, abs=10e-12)
    assert latency == pytest.approx(first - release - 30 / standby.TARGET - delay, abs=10e-12)


def test_divider_delay_refuses_a_run_without_two_edges():
    with pytest.raises(standby.spice.BenchError):
        standby.divider_delay(divider_table(15e-9), 0.6)


def test_release_latency_refuses_garbled():
    with pytest.raises(standby.spice.BenchError):
        standby.release_latency(divider_table(60e-9), 0.6, 0.45e-9)
    with pytest.raises(standby.spice.BenchError):
        standby.release_latency(divider_table(3e-9), 0.6, 0.45e-9)
    with pytest.raises(standby.spice.BenchError):
        standby.release_latency(divider_table(15e-9)[:, :5], 0.6, 0.45e-9)
    garbled = divider_table(15e-9)
    garbled[100, 0] = np.nan
    with pytest.raises(standby.spice.BenchError):
        standby.release_latency(garbled, 0.6, 0.45e-9)


def test_level_at():
    changes = [(1e-6, "1"), (2e-6, "0"), (3e-6, "1")]
    assert standby.level_at(changes, 0.5e-6) == "0"
    assert standby.level_at(changes, 1e-6) == "1"
    assert standby.level_at(changes, 2.5e-6) == "0"
    assert standby.level_at(changes, 9e-6) == "1"
    assert standby.level_at([], 1e-6) == "0"


def test_kv_at_known_answer():
    # 1/f^2 = 0.07 - 0.004 v in 1/GHz^2 gives df/dv = 0.002 f^3 GHz/V
    tune = dict(tune_a0=0.07, tune_ab=0.0, tune_a1=-0.004, tune_abv=0.0, tune_a2=0.0)
    f = behavioural.frequency(tune, 0, 1.2)
    assert standby.kv_at(tune, 0, 1.2) == pytest.approx(0.002 * (f / 1e9) ** 3 * 1e9, rel=1e-6)


def start_record(stop=30e-9, grow=0.5e-9, shift=2e-3, tau=3e-9, f_end=3.78e9, step=2e-12):
    """Tank of a start: swing from 2 ns rising over grow, frequency settling over tau."""
    time = np.arange(0.0, stop, step)
    since = np.clip(time - standby.ENABLE_AT, 0, None)
    swing = np.where(time > 2e-9, 1 - np.exp(-np.clip(time - 2e-9, 0, None) / grow), 0.0)
    frequency = f_end * (1 + shift * np.exp(-since / tau))
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    return time, 0.8 * swing * np.sin(phase)


def test_start_figures_known_answer():
    time, tank = start_record()
    found = standby.start_figures(time, tank, standby.ENABLE_AT)
    # within 1% once exp(-t / 0.5 ns) < 0.01, 2.3 ns after the 2 ns onset
    assert 4.3e-9 - 1e-9 <= found["t_start"] <= 4.3e-9 + 1e-9
    assert found["f_end"] == pytest.approx(3.78e9, rel=5e-6)
    assert found["tau"] == pytest.approx(3e-9, rel=0.15)
    assert found["shift"] == pytest.approx(2e-3 * np.exp(-found["t_start"] / 3e-9), rel=0.15)

    time, tank = start_record(shift=-1e-3, tau=1.5e-9)
    found = standby.start_figures(time, tank, standby.ENABLE_AT)
    assert found["shift"] == pytest.approx(-1e-3 * np.exp(-found["t_start"] / 1.5e-9), rel=0.2)

    time, tank = start_record(shift=0.0)
    found = standby.start_figures(time, tank, standby.ENABLE_AT)
    assert abs(found["shift"]) < 1e-6


def test_start_figures_refuses_unsettled():
    for record in (start_record(stop=8e-9), start_record(grow=8e-9), start_record(tau=20e-9)):
        with pytest.raises(standby.spice.BenchError):
            standby.start_figures(*record, standby.ENABLE_AT)
    time, tank = start_record()
    with pytest.raises(standby.spice.BenchError):
        standby.start_figures(time, np.zeros_like(tank), standby.ENABLE_AT)


def test_through_lock_known_answer():
    tune = dict(tune_a0=0.07, tune_ab=0.0, tune_a1=-0.004, tune_abv=0.0, tune_a2=0.0005)
    f = behavioural.frequency(tune, 3, 1.1)
    turned = standby.through_lock(tune, 3, 1.1, 85e6)
    assert behavioural.frequency(turned, 3, 1.1) == pytest.approx(f, rel=1e-12)
    assert standby.kv_at(turned, 3, 1.1) == pytest.approx(85e6, rel=1e-5)
    assert turned["tune_a2"] == tune["tune_a2"]
    for kv in (0.0, -5e6, float("nan")):
        with pytest.raises(standby.spice.BenchError):
            standby.through_lock(tune, 3, 1.1, kv)


def test_wake_refuses_a_missing_library(tmp_path):
    values = dict(behavioural.DEFAULTS)
    with pytest.raises(standby.spice.BenchError):
        standby.wake_run(values, 14, 1.25, tmp_path, standby=1e-6, after=1e-6,
                         library=tmp_path / "none.so")


def test_logic_library_refuses_a_missing_tool(tmp_path, monkeypatch):
    monkeypatch.setattr(standby, "VLNGGEN", tmp_path / "vlnggen")
    with pytest.raises(standby.spice.BenchError):
        standby.logic_library(2530, tmp_path / "rtl")


def test_qvco_start_refuses_a_deck_without_its_sources(tmp_path, monkeypatch):
    corner = standby.spice.Corner(name="tt", process="", vdd=2.5, vdd_cmos=1.2, temp=125.0, seed="",
                                  header=tmp_path / "h", netlist=tmp_path / "n", folder=tmp_path)
    lines = standby.oscillator.circuit(corner, 13, 1.1)
    for dropped in ("Venable ", "Vkick_q "):
        kept = [line for line in lines if not line.startswith(dropped)]
        monkeypatch.setattr(standby.oscillator, "circuit", lambda *args, kept=kept, **kw: kept)
        with pytest.raises(standby.spice.BenchError):
            standby.qvco_start(corner, 13, 1.1, tmp_path / "start")
