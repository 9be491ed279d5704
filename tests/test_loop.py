# ------------------------------------------------------------------------------
# test_loop.py             known answers for the loop equations
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import loop
from model.loop import LoopError

# plan's loop: crossover, margin, pump current, oscillator gain, division
PLAN = dict(fc=1.5e6, margin=62.0, icp=500e-6, kv=40e6, n=30.0)


def plan_loop(icp=PLAN["icp"]):
    design = loop.design(**PLAN)
    return loop.Loop(design, icp=icp, kv=PLAN["kv"], n=PLAN["n"])


# ==============================================================================
# Filter design
# ==============================================================================

def test_eta_at_45_degrees_is_three_plus_two_root_two():
    assert loop.eta(45.0) == pytest.approx(3 + 2 * math.sqrt(2), rel=1e-12)


def test_eta_gives_back_its_margin():
    for margin in (40.0, 55.0, 62.0, 75.0):
        assert loop.margin_deg(loop.eta(margin)) == pytest.approx(margin, abs=1e-9)


def test_plan_filter():
    design = loop.design(**PLAN)
    assert loop.eta(62.0) == pytest.approx(16.1, abs=0.05)
    assert design.c1 + design.c2 == pytest.approx(30e-12, rel=0.01)
    assert design.c2 == pytest.approx(1.87e-12, rel=0.01)
    assert design.c1 == pytest.approx(28.2e-12, rel=0.01)
    assert design.r == pytest.approx(15.1e3, rel=0.01)
    assert design.t2 / design.t1 == pytest.approx(loop.eta(62.0), rel=1e-12)


def test_filter_impedance_by_hand():
    # 10 kohm, 10 pF, 1 pF at 1 MHz, worked through the series-parallel network
    design = loop.Filter(r=10e3, c1=10e-12, c2=1e-12)
    w = 2 * math.pi * 1e6
    branch = 10e3 + 1 / (1j * w * 10e-12)
    shunt = 1 / (1j * w * 1e-12)
    assert design.impedance(1e6) == pytest.approx(branch * shunt / (branch + shunt), rel=1e-12)


# ==============================================================================
# Responses found numerically
# ==============================================================================

@pytest.mark.parametrize("fc", [1.05e6, 1.5e6, 1.95e6])
@pytest.mark.parametrize("margin", [55.0, 62.0, 70.0])
def test_designed_filter_gives_back_crossover_and_margin(fc, margin):
    design = loop.design(fc, margin, PLAN["icp"], PLAN["kv"], PLAN["n"])
    model = loop.Loop(design, icp=PLAN["icp"], kv=PLAN["kv"], n=PLAN["n"])
    assert model.crossover() == pytest.approx(fc, rel=1e-9)
    assert model.phase_margin() == pytest.approx(margin, abs=1e-6)


def test_minus_3db_point_is_1_53_times_the_crossover_at_62_degrees():
    model = plan_loop()
    assert model.bandwidth_3db() / model.crossover() == pytest.approx(1.53, abs=0.01)
    assert model.bandwidth_3db() == pytest.approx(2.3e6, rel=0.01)
    assert model.peaking_db() == pytest.approx(1.6, abs=0.1)


def test_closed_loop_tracks_n_in_band_and_falls_out_of_band():
    model = plan_loop()
    assert abs(model.closed_loop(1e3)) == pytest.approx(PLAN["n"], rel=1e-4)
    assert abs(model.closed_loop(30e6)) < 0.1 * PLAN["n"]
    assert abs(model.transfer(model.bandwidth_3db())) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_pump_current_moves_the_crossover_the_right_way():
    nominal = plan_loop().crossover()
    doubled = plan_loop(icp=2 * PLAN["icp"]).crossover()
    halved = plan_loop(icp=PLAN["icp"] / 2).crossover()
    assert 1.5 * nominal < doubled < 2.0 * nominal
    assert 0.5 * nominal < halved < 0.6 * nominal


def test_margin_falls_either_side_of_the_design_point():
    assert plan_loop(icp=2 * PLAN["icp"]).phase_margin() < 62.0
    assert plan_loop(icp=PLAN["icp"] / 2).phase_margin() < 62.0


# ==============================================================================
# Tuning pin
# ==============================================================================

def test_pin_adds_to_c2():
    design = loop.Filter(r=10e3, c1=40e-12, c2=1e-12)
    loaded = loop.Loop(design, icp=500e-6, kv=60e6, n=30.0, pin=2e-12)
    wider = loop.Loop(loop.Filter(r=10e3, c1=40e-12, c2=3e-12), icp=500e-6, kv=60e6, n=30.0)
    for f in (1e5, 1.5e6, 2e7):
        assert loaded.open_loop(f) == pytest.approx(wider.open_loop(f), rel=1e-12)


@pytest.mark.parametrize("kv, bare, pinned", [(47.5e6, 61.20, 52.55), (82.2e6, 61.40, 50.26)])
def test_pin_of_the_size_of_c2_costs_ten_degrees(kv, bare, pinned):
    # 9.79 kohm, 43.5 pF and 2.88 pF at 488 uA and N = 30.3, with a 2.76 pF pin
    design = loop.Filter(r=9.79e3, c1=43.5e-12, c2=2.88e-12)
    plain = loop.Loop(design, icp=488e-6, kv=kv, n=30.3)
    loaded = loop.Loop(design, icp=488e-6, kv=kv, n=30.3, pin=2.76e-12)
    assert plain.phase_margin() == pytest.approx(bare, abs=0.01)
    assert loaded.phase_margin() == pytest.approx(pinned, abs=0.01)
    assert loaded.crossover() < plain.crossover()


@pytest.mark.parametrize("pin", [-1e-12, float("nan"), "2p", True])
def test_loop_refuses_a_garbled_pin(pin):
    with pytest.raises(LoopError):
        loop.Loop(loop.design(**PLAN), icp=PLAN["icp"], kv=PLAN["kv"], n=PLAN["n"], pin=pin)


# ==============================================================================
# Tuning response
# ==============================================================================

def tuned_loop(share, tau):
    return loop.Loop(loop.design(**PLAN), icp=PLAN["icp"], kv=PLAN["kv"], n=PLAN["n"],
                     share=share, tau=tau)


def test_tuning_gain_at_its_corner_and_ends():
    model = tuned_loop(0.5, 24e-9)
    corner = 1 / (2 * math.pi * 24e-9)
    assert model.tuning_gain(1.0) == pytest.approx(PLAN["kv"], rel=1e-6)
    assert model.tuning_gain(1e6 * corner) == pytest.approx(0.5 * PLAN["kv"], rel=1e-5)
    assert model.tuning_gain(corner) == pytest.approx(PLAN["kv"] * (1 + 0.5j) / (1 + 1j), rel=1e-12)


def test_tuning_response_costs_the_phase_of_its_pole_and_zero():
    # a = 0.5 and tau = 24 ns near 1.5 MHz: atan(w tau) - atan(w a tau) = 6.3 degrees
    model = tuned_loop(0.5, 24e-9)
    plain = plan_loop()
    fc = model.crossover()
    w = 2 * math.pi * fc
    lost = math.degrees(math.atan(w * 24e-9) - math.atan(w * 0.5 * 24e-9))
    expected = 180 + math.degrees(np.angle(plain.open_loop(fc))) - lost
    assert model.phase_margin() == pytest.approx(expected, abs=1e-6)
    assert 6.0 < plain.phase_margin() - model.phase_margin() < 6.6
    assert 0.97 * plain.crossover() < fc < plain.crossover()


def test_a_share_of_one_is_the_plain_loop():
    model = tuned_loop(1.0, 40e-9)
    assert model.crossover() == pytest.approx(plan_loop().crossover(), rel=1e-12)
    assert model.phase_margin() == pytest.approx(plan_loop().phase_margin(), abs=1e-9)


def test_a_share_above_one_adds_phase():
    assert tuned_loop(1.3, 10e-9).phase_margin() > plan_loop().phase_margin()


@pytest.mark.parametrize("share, tau", [(float("nan"), 1e-9), (0.5, -1e-9), (0.5, float("inf")),
                                        ("0.5", 1e-9), (True, 1e-9)])
def test_loop_refuses_a_garbled_tuning_response(share, tau):
    with pytest.raises(LoopError):
        tuned_loop(share, tau)


# ==============================================================================
# Garbled input
# ==============================================================================

@pytest.mark.parametrize("name", ["fc", "margin", "icp", "kv", "n"])
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf"), "1.5e6", None])
def test_design_refuses_garbled_input(name, value):
    with pytest.raises(LoopError):
        loop.design(**{**PLAN, name: value})


def test_margin_of_90_degrees_or_more_is_refused():
    with pytest.raises(LoopError):
        loop.eta(90.0)
    with pytest.raises(LoopError):
        loop.design(**{**PLAN, "margin": 95.0})


@pytest.mark.parametrize("field", ["r", "c1", "c2"])
def test_filter_refuses_garbled_values(field):
    values = dict(r=15e3, c1=28e-12, c2=1.9e-12)
    for bad in (0.0, -1e-12, float("nan")):
        with pytest.raises(LoopError):
            loop.Filter(**{**values, field: bad})


@pytest.mark.parametrize("field", ["icp", "kv", "n"])
def test_loop_refuses_garbled_values(field):
    values = dict(icp=PLAN["icp"], kv=PLAN["kv"], n=PLAN["n"])
    for bad in (0.0, -5.0, float("nan")):
        with pytest.raises(LoopError):
            loop.Loop(loop.design(**PLAN), **{**values, field: bad})


# ==============================================================================
# Worst crossover over lock points
# ==============================================================================

def test_farthest_picks_the_value_outside_in_either_order():
    for values in ([1.0e6, 1.5e6, 2.2e6], [2.2e6, 1.5e6, 1.0e6]):
        assert loop.farthest(values, 1.05e6, 1.95e6) == 2.2e6
    for values in ([0.8e6, 1.5e6, 2.0e6], [2.0e6, 1.5e6, 0.8e6]):
        assert loop.farthest(values, 1.05e6, 1.95e6) == 0.8e6


def test_farthest_inside_picks_the_one_nearest_an_end():
    for values in ([1.1e6, 1.5e6, 1.8e6], [1.8e6, 1.5e6, 1.1e6]):
        assert loop.farthest(values, 1.05e6, 1.95e6) == 1.1e6
    assert loop.distance_outside(1.5e6, 1.05e6, 1.95e6) < 0
    assert loop.distance_outside(2.1e6, 1.05e6, 1.95e6) == pytest.approx(math.log(2.1 / 1.95))


def test_farthest_refuses_empty_or_garbled_values():
    with pytest.raises(LoopError):
        loop.farthest([], 1.05e6, 1.95e6)
    for bad in (float("nan"), -1.0, 0.0):
        with pytest.raises(LoopError):
            loop.farthest([1.5e6, bad], 1.05e6, 1.95e6)


# ==============================================================================
# Filter read from its admittance
# ==============================================================================

def admittance(f, r, c1, c2):
    w = 2j * np.pi * f
    return w * c2 + 1 / (r + 1 / (w * c1))


def test_fit_gives_back_the_filter():
    f = np.geomspace(1e4, 1e8, 81)
    found = loop.fit_filter(f, admittance(f, 8.67e3, 49.1e-12, 3.26e-12))
    assert found.r == pytest.approx(8.67e3, rel=1e-4)
    assert found.c1 == pytest.approx(49.1e-12, rel=1e-4)
    assert found.c2 == pytest.approx(3.26e-12, rel=1e-4)


def test_fit_tells_c1_from_c2_when_they_swap():
    f = np.geomspace(1e4, 1e8, 81)
    found = loop.fit_filter(f, admittance(f, 8.67e3, 3.26e-12, 49.1e-12))
    assert found.c1 == pytest.approx(3.26e-12, rel=1e-3)
    assert found.c2 == pytest.approx(49.1e-12, rel=1e-3)


def test_fit_refuses_another_network_or_garbled_data():
    f = np.geomspace(1e4, 1e8, 81)
    with pytest.raises(LoopError):
        loop.fit_filter(f, 1 / (1e3 + 1 / (2j * np.pi * f * 10e-12)) + 1 / 5e3)
    with pytest.raises(LoopError):
        loop.fit_filter(f[:3], admittance(f[:3], 8.67e3, 49.1e-12, 3.26e-12))
    bad = admittance(f, 8.67e3, 49.1e-12, 3.26e-12)
    bad[10] = np.nan
    with pytest.raises(LoopError):
        loop.fit_filter(f, bad)


# ==============================================================================
# Pump code from the RTL's reset
# ==============================================================================

from model import registers  # noqa: E402
from model.registers import RegisterError  # noqa: E402

TOP = "    assign icp = icp_by_band ? icp_table[3 * band[4:2] +: 3] : icp_fixed;\n"
FIELDS = "    assign icp_by_band = control[2];\n    assign icp_fixed = control[5:3];\n"


def source(control, table):
    return (FIELDS + "    always_ff @(posedge clk) begin\n        if (reset) begin\n"
            f"            control <= {control};\n            icp_table <= {table};\n"
            "        end else begin\n            control <= write_data;\n        end\n    end\n")


def test_project_reset_gives_code_4_to_every_band():
    codes, word = registers.read()
    assert codes == [4] * 32
    assert word == 0o44444444


def test_fixed_code_wins_while_icp_by_band_is_clear():
    text = source("{1'b0, 1'b1, 4'd4, 3'd6, 1'b0, 1'b0, 1'b0}", "{8{3'd4}}")
    codes, word = registers.reset_codes(text, TOP)
    assert codes == [6] * 32
    assert word == 0o66666666


def test_table_is_indexed_by_the_top_three_band_bits():
    # entry k for bands 4k to 4k + 3, entry 0 in the low bits
    table = "{3'd7, 3'd6, 3'd5, 3'd4, 3'd3, 3'd2, 3'd1, 3'd0}"
    codes, word = registers.reset_codes(source("{1'b0, 1'b1, 4'd4, 3'd4, 1'b1, 1'b0, 1'b0}",
                                               table), TOP)
    assert codes[0:4] == [0] * 4 and codes[4] == 1 and codes[31] == 7
    assert codes[9] == 2 and codes[15] == 3 and codes[16] == 4
    assert word == 0o76543210


@pytest.mark.parametrize("text, top", [
    (source("{1'b0, 1'b1, 4'd4, 3'd4, 1'b0, 1'b0, 1'b0}", "{7{3'd4}}"), TOP),
    (source("{1'b0, 1'b1, 4'd4, 3'd9, 1'b0, 1'b0, 1'b0}", "{8{3'd4}}"), TOP),
    (source("{1'b0, 1'b1, 4'd4, 3'd4, 1'b0, 1'b0, 1'b0", "{8{3'd4}}"), TOP),
    (source("{1'b0, 1'b1, 4'd4, 3'd4, 1'b0, 1'b0, 1'b0}", "{8{3'd4}}"), "assign icp = 3'd4;"),
    (FIELDS, TOP)])
def test_garbled_register_source_fails(text, top):
    with pytest.raises(RegisterError):
        registers.reset_codes(text, top)


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(RegisterError):
        registers.read(tmp_path)
