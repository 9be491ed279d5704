# ------------------------------------------------------------------------------
# modulator.py             co-simulated modulator against behavioural divider
# ------------------------------------------------------------------------------

import resource
import sys

import numpy as np

import spice
import logic
from model import measure

N        = 30.3                        # 3.7875 GHz
GAIN     = 3520                        # made up, about 880 codes a period
PERIOD   = 1 / logic.REFERENCE
REF      = logic.Reference("ref", first_rise=2e-9, period=PERIOD)
RESET    = 3                           # reference cycles held in reset
CYCLES   = 64
VTUNE    = 1.25
KV       = 40e6                        # made up, Hz/V
DELAY    = 150e-12                     # made up divider delay
WINDOW   = (2.0e-9, 2.6e-9)

P_NODES    = [f"p{i}" for i in range(4)]
CODE_NODES = [f"code{i}" for i in range(logic.CODE_BITS)]

# P of count k leaves on the falling edge after rising edge RESET + 1 + k and
# is counted in the window after rising edge RESET + 2 + k; the code of count k
# leaves one falling edge later and times divided edge RESET + 3 + k.
FIRST_OUTPUT = RESET + 1


# ==============================================================================
# Deck
# ==============================================================================

def deck(corner, channel):
    # made-up linear tuning, exactly N times the reference at VTUNE
    frequency = logic.ratio(channel) * logic.REFERENCE
    tuning = (frequency - KV * VTUNE, KV)
    release = REF.first_rise + (RESET - 0.5) * PERIOD
    stop = REF.fall(FIRST_OUTPUT + CYCLES + 1)

    loads = []
    for node in P_NODES + CODE_NODES + ["div"]:
        loads.append(f"Xload_{node} load_{node} {node} vdd_cmos vss sg13g2_inv_1")
        loads.append(f"Xwire_{node} {node} vss cparasitic c=10f")
    saved = " ".join(f"v({node})" for node in ["div"] + P_NODES + CODE_NODES)

    body = f"""
* ==============================================================================
* Supplies, reference, reset
* ==============================================================================

Vcmos vdd_cmos 0 {{vdd_cmos}}
Vss   vss      0 0
Vtune vtune  vss {VTUNE}
Vreset reset vss PWL(0 {{vdd_cmos}} {release:.12g} {{vdd_cmos}} {release + 100e-12:.12g} 0)
{logic.reference(REF)}
* ==============================================================================
* Modulator and divider
* ==============================================================================

{logic.modulator(REF, P_NODES, CODE_NODES, channel, GAIN, reset="reset")}
{logic.behavioural_divider("vtune", P_NODES, REF, "div", tuning, DELAY, REF.first_rise + PERIOD,
                           vtune_start=VTUNE, window=WINDOW)}
* ==============================================================================
* Loads
* ==============================================================================

* a kit inverter and 10 fF of wire stand in for each receiving pin
{chr(10).join(loads)}

* The default tolerance leaves 2 ps of step-placement noise on the divided edge.
.options method=trap reltol=1e-4
.control
tran 5p {stop:.12g} 0 50p
wrdata modulator.txt {saved}
.endc
"""
    return spice.deck("modulator bench", body, corner)


# ==============================================================================
# Measurement
# ==============================================================================

def levels(table, column, times, vdd_cmos):
    """Logic levels of one saved net, refused between the rails."""
    v = np.interp(times, table[:, 2 * column], table[:, 2 * column + 1])
    if np.any((v > 0.05 * vdd_cmos) & (v < 0.95 * vdd_cmos)):
        raise spice.BenchError(f"column {column} is between the rails in a count window")
    return (v > 0.5 * vdd_cmos).astype(np.int64)


def word(table, first_column, width, times, vdd_cmos):
    return sum(levels(table, first_column + i, times, vdd_cmos) << i for i in range(width))


def settle(table, vdd_cmos):
    """Longest time from a falling reference edge to a p or code transition."""
    worst = 0.0
    for column in range(1, 1 + len(P_NODES) + len(CODE_NODES)):
        t, v = table[:, 2 * column], table[:, 2 * column + 1]
        for direction in (1, -1):
            # outputs are unknown until the first falling edge
            for moment in measure.crossings(t, v, 0.5 * vdd_cmos, direction):
                if moment < REF.fall(0):
                    continue
                cycle = np.floor((moment - REF.fall(0)) / PERIOD)
                worst = max(worst, moment - REF.fall(cycle))
    return worst


def main():
    corner = spice.corner()
    channel = logic.channel_word(N)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run("modulator", deck(corner, channel), corner.folder / "modulator")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    table = spice.wrdata(corner.folder / "modulator" / "modulator.txt",
                         1 + len(P_NODES) + len(CODE_NODES))
    p_wanted, residue, code_wanted = logic.expected(channel, GAIN, CYCLES)

    # P at both ends of its count window, the code at both ends of the next
    rises = REF.first_rise + (FIRST_OUTPUT + 1 + np.arange(CYCLES)) * PERIOD
    seen = []
    for offset in (WINDOW[0], WINDOW[1] + 150e-12):
        seen.append((word(table, 1, len(P_NODES), rises + offset, corner.vdd_cmos),
                     word(table, 1 + len(P_NODES), len(CODE_NODES), rises + PERIOD + offset,
                          corner.vdd_cmos)))
    (p_seen, code_seen), (p_late, code_late) = seen
    if not (np.array_equal(p_seen, p_late) and np.array_equal(code_seen, code_late)):
        raise spice.BenchError("P or the code moved inside a count window")
    if not set(p_seen.tolist()) <= {14, 15}:
        raise spice.BenchError(f"P took {sorted(set(p_seen.tolist()))}, not only 14 and 15")
    wrong = np.count_nonzero(p_seen != p_wanted) + np.count_nonzero(code_seen != code_wanted)
    if wrong:
        raise spice.BenchError(f"{wrong} words of P and code differ from the accumulator")

    # divided edges, lined up as the DTC would line them up
    edges = measure.crossings(table[:, 0], table[:, 1], 0.5 * corner.vdd_cmos, 1)
    # the first divided edge comes at rising edge 1
    if edges.size != FIRST_OUTPUT + CYCLES + 1:
        raise spice.BenchError(f"{edges.size} divided edges, expected {FIRST_OUTPUT + CYCLES + 1}")
    cycle = FIRST_OUTPUT + 2 + np.arange(CYCLES)
    period = PERIOD / logic.ratio(channel)
    aligned = edges[cycle - 1] + residue / 2 ** logic.FRACTION_BITS * period - cycle * PERIOD

    spice.figure("alignment_error_ps", measure.worst(np.abs(aligned - np.mean(aligned))) * 1e12)
    spice.figure("p_mean", float(np.mean(p_seen)), digits=8)
    spice.figure("settle_ps", settle(table, corner.vdd_cmos) * 1e12)
    spice.figure("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, measure.MeasureError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        sys.exit(1)
