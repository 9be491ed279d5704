# ------------------------------------------------------------------------------
# qvco.py                  I/Q phase, sense and device stress of the QVCO
# ------------------------------------------------------------------------------

import contextlib
import itertools
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import oscillator
import spice
from model import measure

TARGETS = (3.70e9, 3.85e9)     # channel ends
PRESET  = 1.25                 # vtune while the band search counts
PROBES  = (4, 24)              # bands that oscillate at every corner
STAND_INS = {4: (5, 3), 24: (23, 25)}
LEVELS  = (1.25, 0.95, 1.55)   # PRESET first; the others span half a band step at the lowest Kv
MISS    = 20e6                 # largest distance of a case from its target, with the drift below

# Probe plateaus are short, because they only pick the band and its vtune and
# each case then measures its own frequency. The probes read 5 to 12 MHz
# above the cases, because the bias still drifts after the probe windows.
PROBE_START  = 3.0e-9
PROBE_SETTLE = 0.5e-9
PROBE_WINDOW = 1.0e-9

# Each case ends once the phase has settled. The phase of three consecutive
# windows gives the rest of an exponential decay, which must be under SETTLED.
# At ss the phase decays with about 3.5 ns. The transient pauses at STOP and
# then after every further WINDOW until the phase has settled or LONG_STOP.
STOP      = 9e-9
LONG_STOP = 20e-9
WINDOW    = 1.5e-9
SETTLED   = 0.1
STILL     = 0.01               # degree a window, the scatter of a settled phase
LEAST_POINTS = 45              # a cycle, in the window
SENSES = ((1, "plus"), (-1, "minus"))
MARKS  = itertools.count()     # ends of the answers of ngspice in pipe mode

CORE   = "xqvco.xcore"
TANKS  = ["tank_ip", "tank_in", "tank_qp", "tank_qn", "sequence"]
OUTPUTS = ("lo_ip", "lo_in", "lo_qp", "lo_qn")
LO_PHASES = ("lo_phase_rise", "lo_phase_fall")


def core_nodes(separator="."):
    """(collector, base, emitter) of the four device groups of both cores, and the nodes to save.

    The schematic keeps each core's bases inside its subcircuit (xi.base_n);
    the extraction is flat, and its net names join the path with "_".
    """
    devices = tuple((collector, f"{CORE}.{core}{separator}{base}", f"{CORE}.{tail}")
                    for core, tail, plus, minus in (("xi", "tail_i", "tank_ip", "tank_in"),
                                                    ("xq", "tail_q", "tank_qp", "tank_qn"))
                    for collector, base in ((plus, "base_n"), (minus, "base_p")))
    inner = sorted({node for device in devices for node in device[1:]})
    return devices, TANKS + list(OUTPUTS) + inner


def separator_of(netlist):
    """"." where the netlist holds the core cell's subcircuit, "_" for the flat extraction."""
    text = Path(netlist).read_text()
    if re.search(r"^\.subckt\s+qvco_core_cell\b", text, re.MULTILINE | re.IGNORECASE):
        return "."
    if re.search(r"^\.subckt\s+qvco_core\b", text, re.MULTILINE | re.IGNORECASE):
        return "_"
    raise spice.BenchError(f"{netlist} holds no qvco_core")


DEVICES, NODES = core_nodes()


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
    band = int(np.argmin(np.abs(at_preset ** -0.5 - target)))

    tuning = np.mean([inverse[b] - inverse[b][preset] for b in bands], axis=0)
    shape = np.polynomial.polynomial.polyfit(LEVELS, tuning, 2)

    def reach(code):
        curve = shape.copy()
        curve[0] -= 1.0 / target ** 2 - at_preset[code]
        return [r.real for r in np.polynomial.polynomial.polyroots(curve)
                if abs(r.imag) < 1e-9 and 0.6 <= r.real <= 1.9]

    # a target the band cannot reach makes the window rule step the band
    roots = reach(band)
    if not roots:
        band += -1 if target > at_preset[band] ** -0.5 else 1
        roots = reach(band) if 0 <= band <= 31 else []
    if not roots:
        raise spice.BenchError(f"neither band {band} nor its neighbour reaches "
                               f"{target / 1e6:.1f} MHz in the window")
    vtune = min(roots, key=lambda r: abs(r - PRESET))
    return band, float(vtune), float(at_preset[band] ** -0.5)


def tuning_slope(table, vtune, target):
    """df/dvtune in Hz/V at vtune on the probes' shared curve of 1/f^2, near target."""
    preset = LEVELS.index(PRESET)
    inverse = [1.0 / np.asarray(table[band], dtype=float) ** 2 for band in sorted(table)]
    tuning = np.mean([x - x[preset] for x in inverse], axis=0)
    shape = np.polynomial.polynomial.polyfit(LEVELS, tuning, 2)
    slope = np.polynomial.polynomial.polyval(vtune, np.polynomial.polynomial.polyder(shape))
    kv = -0.5 * target ** 3 * slope
    if not kv > 0:
        raise spice.BenchError(f"the probes give a tuning slope of {kv / 1e6:.1f} MHz/V at {vtune:.3f} V")
    return float(kv)


def plateaus(corner, band):
    """Frequencies of one probe band at LEVELS, on the deck that oscillator builds."""
    found = oscillator.plateaus(corner, [band], LEVELS, corner.folder / f"probe{band}",
                                name=f"probe{band}", start=PROBE_START, settle=PROBE_SETTLE,
                                window=PROBE_WINDOW, klu=True)
    return found[band][0]


def probe(corner, plateau=plateaus):
    """Frequencies at LEVELS of two probe bands, each from plateau(corner, band).

    Sample 9 at ss found no operating point for band 4 until the shunt
    retry of the oscillator deck was added. A probe whose operating point
    still fails gives way to a neighbour, a path that no run has taken yet.
    """
    table = {}
    for first in PROBES:
        for band in (first,) + STAND_INS[first]:
            try:
                table[band] = plateau(corner, band)
            except spice.BenchError as error:
                if not oscillator.op_failed(error):
                    raise
                print(f"probe band {band}: no operating point", file=sys.stderr)
                continue
            break
        else:
            raise spice.BenchError(f"no operating point for probe band {first} or its stand-ins")
    return table


# ==============================================================================
# One case
# ==============================================================================

def stops():
    """Times at which a case pauses to check its phase, the last one LONG_STOP."""
    count = int(np.ceil((LONG_STOP - STOP) / WINDOW - 1e-9))
    return [min(STOP + k * WINDOW, LONG_STOP) for k in range(count + 1)]


def converse(process, log, commands):
    """Send commands to ngspice in pipe mode; the lines it answers, once it has done them all."""
    mark = f"@@done{next(MARKS)}"
    process.stdin.write("".join(f"{command}\n" for command in commands + [f"echo {mark}"]))
    process.stdin.flush()
    lines = []
    for line in process.stdout:
        log.write(line)
        if line.strip() == mark:
            return lines
        lines.append(line)
    raise spice.BenchError(f"ngspice stopped during: {'; '.join(commands)}")


@contextlib.contextmanager
def pipe(name, text, folder):
    """ngspice in pipe mode on a deck in its own folder; gives a function that sends commands.

    The function returns the lines that ngspice answers and raises as
    spice.run does when one of them reports an error, so that the operating
    point retries of the oscillator deck apply.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / f"{name}.cir").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-p", f"{name}.cir"], cwd=folder, text=True,
                                   stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT)

        def send(commands):
            lines = converse(process, log, commands)
            problems = [line.strip() for line in lines if spice.ERROR.search(line)]
            if problems:
                raise spice.BenchError(f"{folder / name}.cir: " + "; ".join(problems[:5]))
            return lines

        try:
            yield send
            process.stdin.write("quit\n")
        finally:
            process.stdin.close()
            process.wait()


def follow(name, text, folder, corner, nodes=NODES, devices=DEVICES, launch=None, outputs=OUTPUTS):
    """One transient in ngspice's pipe mode, paused at each of stops() until the phase has settled.

    launch starts the transient, by default a tran command of oscillator.STEP
    up to LONG_STOP. The stress figures come from devices and the LO phases
    from outputs, whose nodes must be among nodes. The core bench passes no
    outputs, because its deck holds no buffer outputs to read.
    """
    (folder / "waves.txt").unlink(missing_ok=True)
    write = "wrdata waves.txt " + " ".join(f"v({node})" for node in nodes)
    plan = stops()
    launch = launch or f"tran {oscillator.STEP:.3e} {LONG_STOP:.4e} 0 {oscillator.STEP:.3e}"

    with pipe(name, text, folder) as send:
        commands = [f"stop when time > {plan[0]:.4e}", launch]
        for k, stop in enumerate(plan):
            send(commands + [write])
            table = spice.wrdata(folder / "waves.txt", len(nodes))
            time = table[:, 0]
            if time[-1] < stop:
                raise spice.BenchError(f"{name}: the transient ended at {time[-1]:.4e} s, "
                                       f"before {stop:.4e} s")
            result = analyse(time, {node: table[:, 2 * j + 1] for j, node in enumerate(nodes)},
                             corner, stop, devices, outputs)
            result["stop"] = stop
            if result["unsettled"] <= SETTLED or k == len(plan) - 1:
                break
            commands = ["delete all"]
            commands += [f"stop when time > {plan[k + 1]:.4e}"] if k + 2 < len(plan) else []
            commands += ["resume"]
    return result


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


def analyse(time, wave, corner, stop, devices=DEVICES, outputs=OUTPUTS):
    """Figures of the last WINDOW before stop; the transient may have run a step past stop.

    Peak Vce and Vbc are taken over devices, and the LO phases at rising and
    falling crossings over outputs (I plus, I minus, Q plus, Q minus). Each is
    left out when there are none. The settling test reads the tank phase.
    """
    if len(outputs) not in (0, 4):
        raise spice.BenchError(f"four LO nodes or none expected, got {outputs}")
    needed = TANKS + list(outputs) + [node for device in devices for node in device]
    missing = sorted({node for node in needed if node not in wave})
    if missing:
        raise spice.BenchError("the waves hold no " + ", ".join(missing))
    inside = time <= stop + oscillator.STEP
    time = time[inside]
    wave = {node: values[inside] for node, values in wave.items()}
    windows = [(time >= stop - (k + 1) * WINDOW) & (time < stop - k * WINDOW) for k in (2, 1)]
    late = time >= stop - WINDOW
    i = wave["tank_ip"] - wave["tank_in"]
    q = wave["tank_qp"] - wave["tank_qn"]
    frequency = measure.frequency(time[late], i[late])
    cycles = WINDOW * frequency
    if np.count_nonzero(late) < LEAST_POINTS * cycles:
        raise spice.BenchError(f"only {np.count_nonzero(late) / cycles:.0f} points a cycle in the window")
    phase = measure.phase_deg(time[late], i[late], q[late])
    earlier = [measure.phase_deg(time[w], i[w], q[w]) for w in windows]
    result = dict(frequency=frequency, phase=phase, unsettled=rest(earlier + [phase]),
                  sequence=float(wave["sequence"][-1] > corner.vdd_cmos / 2),
                  swing=min(np.ptp(i[late]), np.ptp(q[late])) / 4)
    if outputs:
        plus_i, minus_i, plus_q, minus_q = outputs
        lo_i = (wave[plus_i] - wave[minus_i])[late]
        lo_q = (wave[plus_q] - wave[minus_q])[late]
        for key, direction in zip(LO_PHASES, (1, -1)):
            result[key] = measure.phase_deg(time[late], lo_i, lo_q, direction=direction)
    if devices:
        result["vce"] = max(np.max((wave[c] - wave[e])[late]) for c, _, e in devices)
        result["vbc"] = max(np.max((wave[b] - wave[c])[late]) for c, b, _ in devices)
    return result


def case(corner, band, vtune, sign, target, name):
    devices, nodes = core_nodes(separator_of(corner.netlist))
    lines = oscillator.circuit(corner, band, vtune, sign=sign, guess=target, klu=True)
    text = oscillator.deck(corner, f"* QVCO quadrature, band {band}, kick sense {sign:+d}", lines,
                           ["save " + " ".join(f"v({node})" for node in nodes)])
    return oscillator.run(name, text, corner.folder / name,
                          runner=lambda name, text, folder: follow(name, text, folder, corner,
                                                                   nodes=nodes, devices=devices,
                                                                   outputs=OUTPUTS))


def settled(result, name):
    if result["unsettled"] > SETTLED:
        raise spice.BenchError(f"{name}: {result['unsettled']:.3f} degree of phase still to settle "
                               f"at {LONG_STOP * 1e9:.0f} ns")
    return result


def sense_errors(results, key="lo_phase_rise"):
    """Cases whose sequence disagrees with the sign of the phase key (1 when Q lags I).

    The sense detector samples the LO outputs, so by default the LO phase at
    rising crossings is compared.
    """
    return sum(int(r["sequence"] != float(r[key] > 0)) for r in results)


# ==============================================================================
# Channel ends
# ==============================================================================

def channel_ends(corner, table, case=case):
    """Both senses at each of TARGETS, on the band and vtune that the probes in table give.

    case(corner, band, vtune, sign, target, name) runs one case and returns
    the figures of analyse. The band, vtune and the figures of every case
    are printed as they come.
    """
    results = []
    for target in TARGETS:
        band, vtune, preset = pick(table, target)
        label = f"{target / 1e9:.2f}".replace(".", "g")
        spice.figure(f"band_{label}", band)
        spice.figure(f"f_preset_{label}_mhz", preset / 1e6)
        retuned = False
        for sign, sense in SENSES:
            name = f"{label}_{sense}"
            result = settled(case(corner, band, vtune, sign, target, name), name)

            # The probes are read early and can leave the first case over
            # MISS off, as at ff, where the loop would still lock on target,
            # so vtune moves once by the miss over the probes' slope.
            if abs(result["frequency"] - target) > MISS and not retuned:
                kv = tuning_slope(table, vtune, target)
                vtune = float(np.clip(vtune + (target - result["frequency"]) / kv, 0.6, 1.9))
                retuned = True
                result = settled(case(corner, band, vtune, sign, target, name), name)
            spice.figure(f"phase_{name}_deg", result["phase"], digits=6)
            for key in LO_PHASES:
                if key in result:
                    spice.figure(f"{key}_{name}_deg", result[key], digits=6)
            spice.figure(f"sequence_{name}", result["sequence"])
            spice.figure(f"f_{name}_mhz", result["frequency"] / 1e6)
            result["miss"] = abs(result["frequency"] - target)
            results.append(result)
        spice.figure(f"vtune_{label}_v", vtune)
        spice.figure(f"retuned_{label}", int(retuned))
    return results


def summary(results, at_outputs=True):
    """Figures over every case, then the CPU time; fails when a case ran over MISS from its target.

    With at_outputs, iq_error_deg is the worst over both LO crossing
    directions of every case, which must all hold them, and tank_iq_error_deg
    that of the tank phase. The core bench reads the tanks alone.
    """
    tank = measure.quadrature_error_deg([r["phase"] for r in results])
    if at_outputs:
        lacking = sum(not all(key in r for key in LO_PHASES) for r in results)
        if lacking:
            raise spice.BenchError(f"{lacking} of {len(results)} cases hold no LO phase")
        spice.figure("iq_error_deg",
                     measure.quadrature_error_deg([r[key] for r in results for key in LO_PHASES]))
        spice.figure("tank_iq_error_deg", tank)
        spice.figure("sense_errors", sense_errors(results))
    else:
        spice.figure("iq_error_deg", tank)
        spice.figure("sense_errors", sense_errors(results, key="phase"))
    spice.figure("swing_v", min(r["swing"] for r in results))
    spice.figure("unsettled_deg", max(r["unsettled"] for r in results))
    spice.figure("stop_ns", max(r["stop"] for r in results) * 1e9)
    miss = max(r["miss"] for r in results)
    spice.figure("f_miss_mhz", miss / 1e6)
    spice.figure("rshunt_decks", len(oscillator.shunted))
    spice.cpu_figure()
    if miss > MISS:
        raise spice.BenchError(f"a case runs {miss / 1e6:.1f} MHz from its target")


# ==============================================================================
# Bench
# ==============================================================================

def main():
    corner = spice.corner()
    table = probe(corner)

    # The probes' operating point fails on some samples where the cases' does
    # not, so the cases start again from the plain deck.
    oscillator.first_retry = 0
    results = channel_ends(corner, table)
    spice.figure("vce_peak_v", max(r["vce"] for r in results))
    spice.figure("vbc_peak_v", max(r["vbc"] for r in results))
    summary(results)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as error:
        print(f"qvco: {error}", file=sys.stderr)
        sys.exit(1)
