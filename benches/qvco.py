# ------------------------------------------------------------------------------
# qvco.py                  I/Q phase, sense and device stress of the QVCO
# ------------------------------------------------------------------------------

import sys

import numpy as np

import oscillator
import spice
from model import measure

BAND   = 15            # mid code, 3.76 GHz at tt
VTUNE  = 1.25
STOP   = 12e-9         # a mismatched pair at ss settles within 0.05 degree by 10 ns
WINDOW = 1.5e-9        # five to six cycles

# The whole run takes the 5 ps step of the frequency benches, about 50 points a
# cycle. Halving it, in the window alone or over the whole run, moved the
# phase of the worst sample at ss by under 0.01 degree.
LEAST_POINTS = 45      # a cycle, in the window
SENSES = ((1, "plus"), (-1, "minus"))

CORE   = "xqvco.xcore"
# (collector, base, emitter) of the four device groups of both cores
DEVICES = tuple((collector, f"{CORE}.{core}.{base}", f"{CORE}.{tail}")
                for core, tail, plus, minus in (("xi", "tail_i", "tank_ip", "tank_in"),
                                                ("xq", "tail_q", "tank_qp", "tank_qn"))
                for collector, base in ((plus, "base_n"), (minus, "base_p")))
NODES = ["tank_ip", "tank_in", "tank_qp", "tank_qn", "sequence"]
NODES += sorted({node for device in DEVICES for node in device[1:]})


# ==============================================================================
# Deck
# ==============================================================================

def run(corner, sign, name):
    folder = corner.folder / name
    lines = oscillator.circuit(corner, BAND, VTUNE, sign=sign)
    control = [f"tran {oscillator.STEP:.3e} {STOP:.4e} 0 {oscillator.STEP:.3e}",
               "wrdata waves.txt " + " ".join(f"v({node})" for node in NODES)]
    oscillator.run(name, oscillator.deck(corner, f"* QVCO quadrature, kick sense {sign:+d}",
                                         lines, control), folder)
    table = spice.wrdata(folder / "waves.txt", len(NODES))
    time = table[:, 0]
    late = time >= STOP - WINDOW
    points = np.count_nonzero(late)
    wave = {node: table[late, 2 * k + 1] for k, node in enumerate(NODES)}
    return time[late], wave, points


# ==============================================================================
# Figures
# ==============================================================================

def analyse(time, wave, corner):
    i = wave["tank_ip"] - wave["tank_in"]
    q = wave["tank_qp"] - wave["tank_qn"]
    frequency = measure.frequency(time, i)
    phase = measure.phase_deg(time, i, q)
    sequence = float(wave["sequence"][-1] > corner.vdd_cmos / 2)
    vce = max(np.max(wave[c] - wave[e]) for c, _, e in DEVICES)
    vbc = max(np.max(wave[b] - wave[c]) for c, b, _ in DEVICES)
    swing = min(np.ptp(i), np.ptp(q)) / 4
    return dict(frequency=frequency, phase=phase, sequence=sequence, vce=vce, vbc=vbc, swing=swing)


def main():
    corner = spice.corner()
    results = {}
    for sign, name in SENSES:
        time, wave, points = run(corner, sign, f"sense_{name}")
        result = analyse(time, wave, corner)
        cycles = (time[-1] - time[0]) * result["frequency"]
        if points < LEAST_POINTS * cycles:
            raise spice.BenchError(f"only {points / cycles:.0f} points a cycle in the window")
        results[name] = result

    phases = [r["phase"] for r in results.values()]
    spice.figure("iq_error_deg", measure.quadrature_error_deg(phases))
    for name, result in results.items():
        spice.figure(f"phase_{name}_deg", result["phase"])
        spice.figure(f"sequence_{name}", result["sequence"])
    # sequence reads 1 when Q lags I, which is a positive phase here
    misread = sum(int(r["sequence"] != float(r["phase"] > 0)) for r in results.values())
    spice.figure("senses", len({np.sign(p) for p in phases}))
    spice.figure("sequence_errors", misread)
    spice.figure("vce_peak_v", max(r["vce"] for r in results.values()))
    spice.figure("vbc_peak_v", max(r["vbc"] for r in results.values()))
    spice.figure("f_mhz", results["plus"]["frequency"] / 1e6)
    spice.figure("swing_v", min(r["swing"] for r in results.values()))


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as error:
        print(f"qvco: {error}", file=sys.stderr)
        sys.exit(1)
