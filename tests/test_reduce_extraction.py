# ------------------------------------------------------------------------------
# test_reduce_extraction.py  merging of the extracted core's netlist
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "layout"))

import reduce_extraction                              # noqa: E402

HEADER = ".subckt core a b g vss"


def netlist(*body):
    return [HEADER, *body, ".ends core"]


def lines_of(out, start):
    return [line for line in out if line.startswith(start)]


def caps(out):
    found = {}
    for line in lines_of(out, "Cw"):
        _, a, b, farads = line.split()
        found[tuple(sorted((a, b)))] = float(farads)
    return found


# ==============================================================================
# MOS fingers
# ==============================================================================

def test_fingers_merge_with_drain_and_source_swapped():
    out, counts = reduce_extraction.reduce(netlist(
        "X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.45u pre_layout=0",
        "X2 b g a vss sg13_hv_nmos ad=5p pd=10u as=7p ps=12u w=3u l=0.45u pre_layout=0"))
    (line,) = lines_of(out, "XM")
    fields = dict(item.split("=") for item in line.split()[6:])
    assert line.split()[1:6] == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    assert fields["w"] == "5u" and fields["ng"] == "2"
    # the second finger's source area lies on net a, the merged drain
    assert fields["ad"] == "8p" and fields["as"] == "8p"
    assert fields["pd"] == "16u" and fields["ps"] == "18u"
    assert counts["fingers"] == 2 and counts["mos"] == 1


def test_fingers_of_other_length_or_gate_stay_apart():
    out, counts = reduce_extraction.reduce(netlist(
        "X1 a g b vss sg13_hv_nmos w=2u l=0.45u",
        "X2 a g b vss sg13_hv_nmos w=2u l=0.5u",
        "X3 a b b vss sg13_hv_nmos w=2u l=0.45u"))
    assert counts["mos"] == 3


# ==============================================================================
# Resistor chains
# ==============================================================================

def test_chain_merges_and_splits_joint_capacitance_by_place():
    out, counts = reduce_extraction.reduce(netlist(
        "X1 a j1 vss rppd l=10u w=0.5u b=0",
        "X2 j1 j2 vss rppd l=30u w=0.5u b=0",
        "X3 j2 b vss rppd l=60u w=0.5u b=0",
        "Rfloat1 j1 0 1e15",
        "Cw1 j1 vss 10f",
        "Cw2 j2 vss 20f"))
    (line,) = [x for x in out if " rppd " in x]
    assert line.split()[1:4] == ["a", "b", "vss"] and "l=100u" in line
    found = caps(out)
    # j1 sits 10% along the chain and j2 40%
    assert found[("a", "vss")] == pytest.approx(10e-15 * 0.9 + 20e-15 * 0.6)
    assert found[("b", "vss")] == pytest.approx(10e-15 * 0.1 + 20e-15 * 0.4)
    assert not lines_of(out, "Rfloat")
    assert counts["segments"] == 3 and counts["rppd"] == 1


def test_joint_with_a_device_ends_the_chain():
    out, counts = reduce_extraction.reduce(netlist(
        "X1 a j1 vss rppd l=10u w=0.5u b=0",
        "X2 j1 b vss rppd l=10u w=0.5u b=0",
        "X3 j1 g vss vss sg13_hv_nmos w=1u l=0.45u"))
    assert counts["rppd"] == 2


def test_segments_of_other_width_stay_apart():
    out, counts = reduce_extraction.reduce(netlist(
        "X1 a j1 vss rppd l=10u w=0.5u b=0",
        "X2 j1 b vss rppd l=10u w=1u b=0"))
    assert counts["rppd"] == 2


# ==============================================================================
# Nets of capacitors alone
# ==============================================================================

def test_floating_net_becomes_its_star_mesh():
    out, counts = reduce_extraction.reduce(netlist(
        "Cw1 body a 2f",
        "Cw2 body b 6f",
        "Cw3 body vss 4f",
        "Rfloat1 body 0 1e15"))
    found = caps(out)
    assert found[("a", "b")] == pytest.approx(2e-15 * 6e-15 / 12e-15)
    assert found[("a", "vss")] == pytest.approx(2e-15 * 4e-15 / 12e-15)
    assert found[("b", "vss")] == pytest.approx(6e-15 * 4e-15 / 12e-15)
    assert counts["floating"] == 1 and not lines_of(out, "Rfloat")


# ==============================================================================
# Garbled input
# ==============================================================================

@pytest.mark.parametrize("lines", [
    [HEADER, "X1 a g b vss sg13_hv_nmos w=2u l=0.45u"],
    netlist("X1 a g vss sg13_hv_nmos w=2u l=0.45u"),
    netlist("X1 a g b vss sg13_hv_nmos w=2q l=0.45u"),
    netlist("+ w=2u"),
    netlist("X1 a j1 vss rppd l=10u w"),
])
def test_garbled_netlist_fails(lines):
    with pytest.raises(ValueError):
        reduce_extraction.reduce(lines)
