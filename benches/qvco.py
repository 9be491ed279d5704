# ------------------------------------------------------------------------------
# qvco.py                  I/Q phase, sense and device stress of the QVCO
# ------------------------------------------------------------------------------

import sys

import numpy as np

import oscillator
import spice
from model import measure

TARGETS = (3.70e9, 3.85e9)     # channel ends
PRESET  = 1.25                 # vtune while the band search counts
PROBES  = (4, 24)              # bands that oscillate at every corner
STAND_INS = {4: (5, 3), 24: (23, 25)}
LEVELS  = (1.25, 0.95, 1.55)   # PRESET first; the others span half a band step at the lowest Kv
MISS    = 20e6                 # largest distance of a case from its target
WINDOW  = (0.6, 1.9)           # tune_low and tune_high thresholds of the pump

# Step-halving to 5 ps moved the settled phase by 0.04 degree (QVCO notes),
# so every run of this bench uses 10 ps. Frequencies are read through
# oscillator.unwarped, which removes the trapezoidal rule's low reading.
STEP = 10e-12

# Start values. The oscillation lifts each tail by about 0.1 V, and through the
# 2 pF coupling capacitors that pushes bias_k by some 50 mV, which takes about
# 100 ns to leak away and holds the frequency 10 to 16 MHz high meanwhile. An
# .ic puts the tails and base_bias at their values in steady oscillation, so
# the tails fall back at the start and the push cancels. A probe takes them
# from a short run of its own band from the operating point, a case
# from the probes and then from the case before it. What is left shows as
# bias_offset_mv, the distance of bias_k from its operating point at the end.
CORE   = "xqvco.xcore"
STEADY = tuple(f"{CORE}.{node}" for node in ("tail_i", "tail_q", "base_bias"))
BIAS_K = f"{CORE}.bias_k"
LEARN_STEP   = STEP
LEARN_STOP   = 3.0e-9
LEARN_WINDOW = 0.8e-9
KICK = 100e-12                 # a wider kick than the default starts the swing sooner

# Probe plateaus
PROBE_START  = 3.0e-9
PROBE_SETTLE = 0.4e-9
PROBE_WINDOW = 0.5e-9

# Each case is paused every PAUSE from FIRST on and ends once the phase of its
# last three windows of CYCLES periods leaves under SETTLED of an exponential
# decay to come. The core Q is kicked at the phase that the last case of the
# same sample settled at.
FIRST   = 3.6e-9
PAUSE   = 0.8e-9
CYCLES  = 3
STOP    = 24e-9
SETTLED = 0.1
STILL   = 0.01                 # degree a window, the scatter of a settled phase
LEAST_POINTS = 20              # a cycle, in the window
SENSES = ((1, "plus"), (-1, "minus"))

# The first Newton attempt at the operating point always fails on these decks
# and costs about 100 iterations, so the bench starts with it skipped. KLU
# takes a quarter less CPU time than the default solver on these decks, but
# once stopped a case at tt on a too small time step, so a run that stops so
# is run once more without it.
SPARSE = oscillator.RETRIES[1:] + oscillator.RETRIES[:1]
RETRIES = tuple(f".option klu {option.replace('.option', '').strip()}".strip() for option in SPARSE)
STUCK = "Timestep too small"

# (collector, base, emitter) of the four device groups of both cores
DEVICES = tuple((collector, f"{CORE}.{core}.{base}", f"{CORE}.{tail}")
                for core, tail, plus, minus in (("xi", "tail_i", "tank_ip", "tank_in"),
                                                ("xq", "tail_q", "tank_qp", "tank_qn"))
                for collector, base in ((plus, "base_n"), (minus, "base_p")))
NODES = ["tank_ip", "tank_in", "tank_qp", "tank_qn", "sequence"]
NODES += sorted({node for device in DEVICES for node in device[1:]} | set(STEADY) | {BIAS_K})


# ==============================================================================
# Band and vtune the band search leaves
# ==============================================================================

def pick(table, target):
    """Band whose frequency at PRESET is nearest target, and the vtune that gives target on it.

    table holds {probe band: frequencies at LEVELS} in Hz. The bank and the
    varactor add capacitance, so 1/f^2 is the sum of a part linear in the band
    code and a part that follows vtune alone, which the probes give.
    """
    bands = sorted(table)
    if len(bands) != 2 or bands[0] == bands[1]:
        raise spice.BenchError(f"two distinct probe bands expected, got {bands}")
    inverse = {}
    for band in bands:
        frequencies = np.asarray(table[band], dtype=float)
        if frequencies.shape != (len(LEVELS),) or not np.all(frequencies > 0):
            raise spice.BenchError(f"probe band {band} has frequencies {table[band]}")
        inverse[band] = 1.0 / frequencies ** 2
    low, high = bands
    preset = LEVELS.index(PRESET)
    per_code = (inverse[high][preset] - inverse[low][preset]) / (high - low)
    if per_code <= 0:
        raise spice.BenchError(f"probe band {high} is not below probe band {low}")

    codes = np.arange(32)
    at_preset = inverse[low][preset] + (codes - low) * per_code
    nearest = int(np.argmin(np.abs(at_preset ** -0.5 - target)))

    # A band that leaves vtune outside the window is stepped by one towards
    # the target, as the window rule of the logic does after lock.
    tuning = np.mean([inverse[b] - inverse[b][preset] for b in bands], axis=0)
    shape = np.polynomial.polynomial.polyfit(LEVELS, tuning, 2)
    towards = -1 if at_preset[nearest] ** -0.5 < target else 1
    for band in (nearest, nearest + towards):
        if not 0 <= band <= 31:
            continue
        curve = shape.copy()
        curve[0] -= 1.0 / target ** 2 - at_preset[band]
        roots = [r.real for r in np.polynomial.polynomial.polyroots(curve)
                 if abs(r.imag) < 1e-9 and WINDOW[0] <= r.real <= WINDOW[1]]
        if roots:
            vtune = min(roots, key=lambda r: abs(r - PRESET))
            return band, float(vtune), float(at_preset[band] ** -0.5)
    raise spice.BenchError(f"neither band {nearest} nor its neighbour reaches {target / 1e6:.1f} MHz "
                           "in the window")


def estimate(table, band):
    """Start values at band, straight through those of the two probe bands in tail current.

    table holds {probe band: {node: volts}}. The tail current steps with the
    two top bits of the band code, and the tail and base_bias follow it.
    """
    bands = sorted(table)
    if len(bands) != 2 or bands[0] == bands[1]:
        raise spice.BenchError(f"start values of two probe bands expected, got {bands}")
    low, high = bands
    if set(table[low]) != set(table[high]):
        raise spice.BenchError("the probe bands hold start values of different nodes")
    if low // 8 == high // 8:
        raise spice.BenchError(f"probe bands {low} and {high} have the same tail current")
    share = (band // 8 - low // 8) / (high // 8 - low // 8)
    values = {}
    for node in table[low]:
        values[node] = float(table[low][node] + share * (table[high][node] - table[low][node]))
        if not np.isfinite(values[node]):
            raise spice.BenchError(f"no start value for {node}")
    return values


def kick_delay(phase, frequency):
    """Delay of the Q kick after the I kick that starts the plus sense at phase (degrees).

    A minus-sense phase counts as its plus-sense twin, 180 degrees on.
    """
    plus = phase if phase > 0 else phase + 180.0
    if not 0 < plus < 180 or frequency <= 0:
        raise spice.BenchError(f"no kick for a phase of {phase} degree at {frequency} Hz")
    return plus / 360.0 / frequency


# ==============================================================================
# Start values and probes
# ==============================================================================

def averages(time, wave, begin, end, nodes):
    """Mean of each node over the whole cycles of the I tank between begin and end."""
    inside = (time >= begin) & (time <= end)
    tank = wave["tank_ip"] - wave["tank_in"]
    edges = measure.crossings(time[inside], tank[inside], 0.0, 1)
    if edges.size < 2:
        raise spice.BenchError(f"no whole cycle from {begin:.3g} s to {end:.3g} s")
    grid = np.linspace(edges[0], edges[-1], 40 * (edges.size - 1) + 1)
    return {node: float(np.mean(np.interp(grid[:-1], time, wave[node]))) for node in nodes}


def learn(corner, band):
    """Tail and base_bias averages of band at PRESET shortly after a start from its operating point."""
    folder = corner.folder / f"learn{band}"
    lines = oscillator.circuit(corner, band, PRESET, kick=KICK)
    nodes = ["tank_ip", "tank_in"] + list(STEADY)
    control = [f"tran {LEARN_STEP:.3e} {LEARN_STOP:.4e} 0 {LEARN_STEP:.3e}",
               "wrdata waves.txt " + " ".join(f"v({node})" for node in nodes)]
    text = oscillator.deck(corner, f"* QVCO start values, band {band}", lines, control)
    solved(lambda retries: oscillator.run(f"learn{band}", text, folder, retries=retries), f"learn{band}")
    table = spice.wrdata(folder / "waves.txt", len(nodes))
    wave = {node: table[:, 2 * k + 1] for k, node in enumerate(nodes)}
    return averages(table[:, 0], wave, LEARN_STOP - LEARN_WINDOW, LEARN_STOP, STEADY)


def probe_band(corner, band):
    """Frequencies at LEVELS and start values of one probe band."""
    initial = learn(corner, band)
    folder = corner.folder / f"probe{band}"
    wave, windows = oscillator.plateau_wave(list(LEVELS), PROBE_START, PROBE_SETTLE, PROBE_WINDOW)
    nodes = ["tank_ip", "tank_in"] + list(STEADY)
    lines = oscillator.circuit(corner, band, wave, initial=initial, kick=KICK)
    control = [f"tran {STEP:.3e} {windows[-1][1]:.4e} 0 {STEP:.3e}",
               "wrdata waves.txt " + " ".join(f"v({node})" for node in nodes)]
    text = oscillator.deck(corner, f"* QVCO probe, band {band}", lines, control)
    solved(lambda retries: oscillator.run(f"probe{band}", text, folder, retries=retries), f"probe{band}")
    table = spice.wrdata(folder / "waves.txt", len(nodes))
    time = table[:, 0]
    trace = {node: table[:, 2 * k + 1] for k, node in enumerate(nodes)}
    tank = trace["tank_ip"] - trace["tank_in"]
    frequencies = []
    for begin, end in windows:
        inside = (time >= begin) & (time <= end)
        try:
            frequencies.append(oscillator.half_cycle_frequency(time[inside], tank[inside]))
        except measure.MeasureError as error:
            raise spice.BenchError(f"probe band {band}, window {begin:.3g} s: {error}") from error
    return (oscillator.unwarped(frequencies, STEP),
            averages(time, trace, windows[1][0], windows[-1][1], STEADY))


def probe(corner):
    """Frequencies at LEVELS and start values of two probe bands.

    Sample 9 at ss found no operating point for band 4 until the shunt
    retry of the oscillator deck was added. A probe whose operating point
    still fails gives way to a neighbour, a path that no run has taken yet.
    """
    table, starts = {}, {}
    for first in PROBES:
        for band in (first,) + STAND_INS[first]:
            try:
                table[band], starts[band] = probe_band(corner, band)
            except spice.BenchError as error:
                if not oscillator.op_failed(error):
                    raise
                print(f"probe band {band}: no operating point", file=sys.stderr)
                continue
            break
        else:
            raise spice.BenchError(f"no operating point for probe band {first} or its stand-ins")
    return table, starts


# ==============================================================================
# One case
# ==============================================================================

def rest(phases):
    """What is left of a settling phase after the last of three consecutive windows, in degrees.

    A decay that slows by the same ratio each window is summed to its end. A
    phase that still grows, or swings, counts as settled only when it moves
    by less than STILL.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (3,) or not np.all(np.isfinite(phases)):
        raise spice.BenchError(f"three window phases expected, got {phases}")
    first, last = np.diff(phases)
    if abs(last) <= STILL:
        return abs(last)
    ratio = last / first if first != 0 else np.inf
    if not 0 < ratio < 1:
        return np.inf
    return abs(last) * ratio / (1 - ratio)


def analyse(time, wave, corner, step=STEP):
    i = wave["tank_ip"] - wave["tank_in"]
    q = wave["tank_qp"] - wave["tank_qn"]
    edges = measure.crossings(time, i, 0.0, 1)
    if edges.size < 3 * CYCLES + 1:
        raise spice.BenchError(f"only {edges.size} rising edges of the I tank")
    bounds = edges[-3 * CYCLES - 1::CYCLES]
    windows = [(time >= begin - 2 * step) & (time <= end + 2 * step)
               for begin, end in zip(bounds[:-1], bounds[1:])]
    late = windows[-1]
    frequency = CYCLES / (bounds[-1] - bounds[-2])
    if np.count_nonzero(late) < LEAST_POINTS * CYCLES:
        raise spice.BenchError(f"only {np.count_nonzero(late) / CYCLES:.0f} points a cycle in the window")
    phases = [measure.phase_deg(time[w], i[w], q[w]) for w in windows]
    steady = averages(time, wave, bounds[-2], bounds[-1], STEADY + (BIAS_K,))
    return dict(frequency=float(oscillator.unwarped(frequency, step)), phase=phases[-1],
                unsettled=rest(phases), stop=time[-1],
                sequence=float(wave["sequence"][-1] > corner.vdd_cmos / 2),
                vce=max(np.max((wave[c] - wave[e])[late]) for c, _, e in DEVICES),
                vbc=max(np.max((wave[b] - wave[c])[late]) for c, b, _ in DEVICES),
                swing=min(np.ptp(i[late]), np.ptp(q[late])) / 4,
                steady={node: steady[node] for node in STEADY},
                bias_offset=steady[BIAS_K] - wave[BIAS_K][0])


def solved(action, name):
    """action(retries), run once more with the default solver if KLU stopped on the time step."""
    try:
        return action(RETRIES)
    except spice.BenchError as error:
        if STUCK not in str(error):
            raise
        print(f"{name}: {STUCK.lower()} with KLU, run again without it", file=sys.stderr)
        return action(SPARSE)


def case(corner, band, vtune, sign, target, name, initial, delay):
    """One kick sense at one band and vtune, run until its phase has settled."""
    return solved(lambda retries: settle(corner, band, vtune, sign, name, initial, delay, retries),
                  name)


def settle(corner, band, vtune, sign, name, initial, delay, retries, step=STEP):
    folder = corner.folder / name
    lines = oscillator.circuit(corner, band, vtune, sign=sign, delay=delay, initial=initial,
                               kick=KICK)
    text = oscillator.deck(corner, f"* QVCO quadrature, band {band}, kick sense {sign:+d}", lines)
    write = "wrdata waves.txt " + " ".join(f"v({node})" for node in NODES)
    run = oscillator.session(name, text, folder,
                             [f"stop when time > {FIRST:.4e}", f"tran {step:.3e} {STOP:.4e} 0 {step:.3e}"],
                             retries=retries)
    try:
        while True:
            run.send(write)
            table = spice.wrdata(folder / "waves.txt", len(NODES))
            wave = {node: table[:, 2 * k + 1] for k, node in enumerate(NODES)}
            result = analyse(table[:, 0], wave, corner, step)
            if result["unsettled"] <= SETTLED:
                return result
            if result["stop"] + PAUSE > STOP:
                raise spice.BenchError(f"{name}: {result['unsettled']:.3f} degree of phase still "
                                       f"to settle at {STOP * 1e9:.0f} ns")
            run.send("delete all", f"stop when time > {result['stop'] + PAUSE:.4e}", "resume")
    finally:
        run.close()


def sense_errors(results):
    """Cases whose sequence disagrees with the sign of the phase (1 when Q lags I)."""
    return sum(int(r["sequence"] != float(r["phase"] > 0)) for r in results)


# ==============================================================================
# Bench
# ==============================================================================

def main():
    corner = spice.corner()
    table, starts = probe(corner)
    results = []
    offset, phase = None, 90.0
    for target in TARGETS:
        band, vtune, preset = pick(table, target)
        label = f"{target / 1e9:.2f}".replace(".", "g")
        spice.figure(f"band_{label}", band)
        spice.figure(f"vtune_{label}_v", vtune)
        spice.figure(f"f_preset_{label}_mhz", preset / 1e6)

        # the probes' values, moved by what the last case found against them
        guess = estimate(starts, band)
        initial = {node: value + (offset or {}).get(node, 0.0) for node, value in guess.items()}
        found = {}
        for sign, name in SENSES:
            found[name] = case(corner, band, vtune, sign, target, f"{label}_{name}", initial,
                               kick_delay(phase, target))
            phase, initial = found[name]["phase"], found[name]["steady"]
        offset = {node: value - guess[node] for node, value in found["minus"]["steady"].items()}

        for sign, name in SENSES:
            result = found[name]
            spice.figure(f"phase_{label}_{name}_deg", result["phase"])
            spice.figure(f"sequence_{label}_{name}", result["sequence"])
            spice.figure(f"f_{label}_{name}_mhz", result["frequency"] / 1e6)
            spice.figure(f"stop_{label}_{name}_ns", result["stop"] * 1e9)
            spice.figure(f"bias_offset_{label}_{name}_mv", result["bias_offset"] * 1e3)
            result["miss"] = abs(result["frequency"] - target)
            results.append(result)

    spice.figure("iq_error_deg", measure.quadrature_error_deg([r["phase"] for r in results]))
    spice.figure("sense_errors", sense_errors(results))
    spice.figure("vce_peak_v", max(r["vce"] for r in results))
    spice.figure("vbc_peak_v", max(r["vbc"] for r in results))
    spice.figure("swing_v", min(r["swing"] for r in results))
    spice.figure("unsettled_deg", max(r["unsettled"] for r in results))
    spice.figure("bias_offset_mv", 1e3 * max(abs(r["bias_offset"]) for r in results))
    miss = max(r["miss"] for r in results)
    spice.figure("f_miss_mhz", miss / 1e6)
    spice.cpu_figure()
    if miss > MISS:
        raise spice.BenchError(f"a case runs {miss / 1e6:.1f} MHz from its target")


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as error:
        print(f"qvco: {error}", file=sys.stderr)
        sys.exit(1)
