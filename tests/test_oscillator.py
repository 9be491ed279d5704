# ------------------------------------------------------------------------------
# test_oscillator.py       frequency read from a short plateau window
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import oscillator                                     # noqa: E402
from model.measure import MeasureError                # noqa: E402

FREQUENCY = 3.2e9


def window(cycles, offset=0.0, phase=0.3, steps=60):
    t = np.arange(int(cycles * steps) + 1) / (steps * FREQUENCY)
    return t, np.sin(2 * np.pi * FREQUENCY * t + phase) + offset


def test_frequency_of_a_sine_in_a_short_window():
    t, v = window(1.6)
    assert oscillator.half_cycle_frequency(t, v) == pytest.approx(FREQUENCY, rel=1e-4)


def test_frequency_of_a_sine_at_twice_the_rate():
    t, v = window(1.6)
    doubled = np.sin(2 * np.pi * 2 * FREQUENCY * t)
    assert oscillator.half_cycle_frequency(t, doubled) == pytest.approx(2 * FREQUENCY, rel=1e-4)


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_an_offset_cancels_over_whole_cycles(offset):
    t, v = window(2.2, offset=offset)
    assert oscillator.half_cycle_frequency(t, v) == pytest.approx(FREQUENCY, rel=1e-4)


def test_the_sign_of_the_wave_does_not_matter():
    t, v = window(1.6)
    assert oscillator.half_cycle_frequency(t, -v) == pytest.approx(FREQUENCY, rel=1e-4)


def test_too_short_a_window_fails():
    t, v = window(0.7)
    with pytest.raises(MeasureError):
        oscillator.half_cycle_frequency(t, v)


def test_a_flat_wave_fails():
    t, _ = window(2.0)
    with pytest.raises(MeasureError):
        oscillator.half_cycle_frequency(t, np.full_like(t, 0.4))


def test_a_garbled_wave_fails():
    t, v = window(2.0)
    v[10] = np.nan
    with pytest.raises(MeasureError):
        oscillator.half_cycle_frequency(t, v)


def test_settled_refuses_an_empty_level_list(tmp_path):
    with pytest.raises(oscillator.spice.BenchError):
        oscillator.settled(None, 14, [], tmp_path)


def test_a_named_tuning_level_becomes_a_parameter():
    corner = oscillator.spice.Corner("tt", "tt", 2.5, 1.2, 27, "", Path("h"), Path("n"), Path("."))
    lines = oscillator.circuit(corner, 14, "vtune_level")
    assert "Vtune set_vtune 0 {vtune_level}" in lines


def test_the_retry_that_converged_goes_first_next_time(monkeypatch, tmp_path):
    tried = []

    def fake_run(name, text, folder):
        option = text.split(".option method=trap\n")[1].splitlines()[0]
        tried.append(option)
        if option != ".option gmin=1e-10":
            raise oscillator.spice.BenchError("Transient op failed")
        return "done"

    monkeypatch.setattr(oscillator.spice, "run", fake_run)
    monkeypatch.setattr(oscillator, "first_retry", 0)
    monkeypatch.setattr(oscillator, "nominal_nodesets", lambda name, text, folder: None)
    deck = ".include header\n.option method=trap\nend\n"
    assert oscillator.run("case", deck, tmp_path) == "done"
    assert tried == ["", ".option rshunt=1e12", ".option noopiter", ".option gmin=1e-10"]
    tried.clear()
    assert oscillator.run("case", deck, tmp_path) == "done"
    assert tried == [".option gmin=1e-10"]


def test_a_deck_that_never_converges_fails(monkeypatch, tmp_path):
    def fake_run(name, text, folder):
        raise oscillator.spice.BenchError("Transient op failed")

    monkeypatch.setattr(oscillator.spice, "run", fake_run)
    monkeypatch.setattr(oscillator, "first_retry", 0)
    monkeypatch.setattr(oscillator, "nominal_nodesets", lambda name, text, folder: None)
    with pytest.raises(oscillator.spice.BenchError):
        oscillator.run("case", ".include header\n.option method=trap\nend\n", tmp_path)


def test_the_nominal_retry_keeps_klu_and_takes_spice3_gmin_steps(monkeypatch, tmp_path):
    decks = []

    def fake_run(name, text, folder):
        decks.append(text)
        if ".nodeset v(a)=1" not in text:
            raise oscillator.spice.BenchError("Transient op failed")
        return "done"

    monkeypatch.setattr(oscillator, "first_retry", 0)
    monkeypatch.setattr(oscillator, "nominal_nodesets", lambda name, text, folder: ".nodeset v(a)=1")
    deck = f".include header\n.option method=trap\n{oscillator.KLU}\n.nodeset v(b)=1\nend\n"
    assert oscillator.run("case", deck, tmp_path, runner=fake_run) == "done"
    assert all(oscillator.KLU in text.splitlines() for text in decks)
    assert ".option gminsteps=10" in decks[-1].splitlines()
    assert ".nodeset v(b)=1" not in decks[-1]


def test_a_shunted_deck_is_named(monkeypatch, tmp_path, capsys):
    def fake_run(name, text, folder):
        if ".option rshunt=1e12" not in text:
            raise oscillator.spice.BenchError("Transient op failed")
        return "done"

    monkeypatch.setattr(oscillator, "first_retry", 0)
    monkeypatch.setattr(oscillator, "shunted", [])
    deck = ".include header\n.option method=trap\nend\n"
    assert oscillator.run("probe4", deck, tmp_path, runner=fake_run) == "done"
    assert oscillator.shunted == ["probe4"]
    assert "probe4: operating point found with a 1 Tohm shunt" in capsys.readouterr().out


def test_guesses_leave_out_held_and_internal_nets():
    found = {"vdd": 2.5, "gap_sense": 0.0, "set_band0": 1.2, "kick_i": 0.0, "tank_ip": 2.4,
             "q.x1#emitter": 0.8, "xqvco.xcore.tail_i": 1.0}
    lines = oscillator.guesses(found)
    assert lines == [".nodeset v(tank_ip)=2.4 v(xqvco.xcore.tail_i)=1"]


def test_a_retry_already_tried_is_left_out(monkeypatch, tmp_path):
    tried = []

    def fake_run(name, text, folder):
        tried.append(text.split(".option method=trap\n")[1].splitlines()[0])
        return "done"

    monkeypatch.setattr(oscillator, "first_retry", 0)
    monkeypatch.setattr(oscillator, "nominal_nodesets", lambda name, text, folder: None)
    deck = ".include header\n.option method=trap\nend\n"
    assert oscillator.run("case", deck, tmp_path, runner=fake_run, tried=("",)) == "done"
    assert tried == [".option rshunt=1e12"]


def test_klu_is_an_option_line():
    corner = oscillator.spice.Corner("tt", "tt", 2.5, 1.2, 27, "", Path("h"), Path("n"), Path("."))
    assert oscillator.KLU in oscillator.circuit(corner, 14, 1.25, klu=True)
    assert oscillator.KLU not in oscillator.circuit(corner, 14, 1.25)
