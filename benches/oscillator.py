# ------------------------------------------------------------------------------
# oscillator.py            QVCO deck with real loads, shared by benches
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

import spice
from model import measure

# cml_div23 and iq_buffer come in as cells through the corner's netlist
LEVELS  = ("coil.spice", "qvco.spice")
STEP    = 5e-12      # about 50 points a cycle
KICK    = 40e-12     # kick pulse width
GUESS   = 3.75e9     # timing of the Q kick only
START   = 3.6e-9     # from the operating point to a swing within 1%
SETTLE  = 0.75e-9    # a tuning step settles through the common node
MEASURE = 1.0e-9     # frequency window, three rising crossings down to 3.0 GHz
SLEW    = 50e-12     # edge of a tuning step

# settled levels, read once the bias nodes have settled from the start
SETTLED_START  = 6.0e-9
SETTLED_WINDOW = 1.0e-9

# Bias ports are fed like the bias block feeds them, by hv pmos mirrors from
# vdd. An ideal source with 200 kohm in parallel on the dummy divider's bias
# leaves the slow-corner operating point without a solution in ngspice.
BIAS = (("bias_tail", 200e-6), ("bias_var", 20e-6), ("bias_buf", 100e-6), ("bias_cml", 100e-6))

# The varactor bias string turns bias_var into voltages over rppd, so the feed
# follows the rppd corner as the bias block's does: 1.06 V over 53 kohm at tt.
GAP_LENGTH = "104.6u"

# vtune comes through 10 ohm onto 2 pF, about the loop filter's C2
TUNE_OHM = 10
TUNE_CAP = 2e-12

TANKS = "v(tank_ip,tank_in) v(tank_qp,tank_qn)"

# The tanks alone are kept, as every net costs memory and time. A reset
# clears the list, so it goes before every tran.
SAVE  = "save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn)"

# The same answer as SPARSE to rounding, in about 15% less time on this deck
KLU = ".option klu"


# ==============================================================================
# Deck
# ==============================================================================

def bits(band):
    if not 0 <= band <= 31:
        raise spice.BenchError(f"band code {band} is outside 0 to 31")
    return [(band >> k) & 1 for k in range(5)]


def nodesets(prefix):
    """Starting guesses for the QVCO tails inside a deck, e.g. prefix 'xsynth.xqvco.'."""
    return (f".nodeset v({prefix}xcore.tail_i)=1.0 v({prefix}xcore.tail_q)=1.0")


# Nets that a source holds need no guess, and KLU stops on a .nodeset of
# gap_sense, which has no diagonal element in its matrix.
HELD = re.compile(r"^(vdd|vdd_cmos|gap|gap_sense|set_\w+|kick_[iq])$")
NODESET_LINE = 8                 # nets a .nodeset line


def guesses(found):
    """.nodeset lines that give every free net its voltage in found."""
    nets = [f"v({net})={value:.6g}" for net, value in found.items()
            if "#" not in net and not HELD.match(net)]
    return [".nodeset " + " ".join(nets[k:k + NODESET_LINE])
            for k in range(0, len(nets), NODESET_LINE)]


def plateau_wave(levels, start=START, settle=SETTLE, window=MEASURE):
    """PWL points holding each tuning level, and the (begin, end) of each measuring window."""
    points = [(0.0, levels[0])]
    windows = [(start - window, start)]
    moment = start
    for level in levels[1:]:
        points += [(moment, points[-1][1]), (moment + SLEW, level)]
        moment += settle + window
        windows.append((moment - window, moment))
    points.append((moment, levels[-1]))
    return points, windows


def circuit(corner, band, vtune, sign=1, guess=GUESS, klu=False):
    """QVCO at one band with the divider cell and buffers as loads.

    vtune is a level, a list of (time, level) points or the name of a parameter
    that alterparam may change. The band bits are the
    parameters bit0 to bit4, so alterparam and reset change the band. A kit hv
    nmos on each tank node pulls a short current pulse: core I first
    (tank_ip for sign +1, tank_in for -1), core Q a quarter period later.
    klu selects ngspice's KLU solver in place of SPARSE.
    """
    quarter = 0.25 / guess
    kick_i = ("tank_ip", "tank_in") if sign > 0 else ("tank_in", "tank_ip")
    lines = [f"Vdd vdd 0 {corner.vdd}", f"Vcmos vdd_cmos 0 {corner.vdd_cmos}"]

    # bias feeds, bias_var as the bias block gives it, a voltage over an rppd
    lines += ["Vgap gap 0 1.06", f"XRgap gap gap_sense 0 rppd w=0.5u l={GAP_LENGTH}",
              "Vgap_sense gap_sense 0 0"]
    for port, current in BIAS:
        source = (f"F{port} {port}_ref 0 Vgap_sense 1" if port == "bias_var"
                  else f"I{port} {port}_ref 0 {current:g}")
        lines += [source,
                  f"XM{port}_ref {port}_ref {port}_ref vdd vdd sg13_hv_pmos w=10u l=2u ng=1"
                  " as=3.4p ad=3.4p ps=20.68u pd=20.68u",
                  f"XM{port}_out {port} {port}_ref vdd vdd sg13_hv_pmos w=10u l=2u ng=1"
                  " as=3.4p ad=3.4p ps=20.68u pd=20.68u"]

    # controls through kit buffers
    lines.append(".param " + " ".join(f"bit{k}={bit}" for k, bit in enumerate(bits(band))))
    for k in range(5):
        lines += [f"Vband{k} set_band{k} 0 {{vdd_cmos*bit{k}}}",
                  f"Xband{k} band{k} set_band{k} vdd_cmos 0 sg13g2_buf_2"]
    lines += [f"Venable set_enable 0 {corner.vdd_cmos:g}",
              "Xenable enable set_enable vdd_cmos 0 sg13g2_buf_2",
              "Xswap swap vdd_cmos 0 sg13g2_tielo"]

    # tuning voltage
    if isinstance(vtune, str):
        lines.append(f"Vtune set_vtune 0 {{{vtune}}}")
    elif np.ndim(vtune) == 0:
        lines.append(f"Vtune set_vtune 0 {float(vtune):g}")
    else:
        points = " ".join(f"{t:.6e} {v:.4f}" for t, v in vtune)
        lines.append(f"Vtune set_vtune 0 pwl({points})")
    lines += [f"Rtune set_vtune vtune {TUNE_OHM}", f"Ctune vtune 0 {TUNE_CAP:g}"]

    # oscillator
    lines += ["Xqvco tank_ip tank_in tank_qp tank_qn vtune band0 band1 band2 band3 band4 enable",
              "+ bias_tail bias_var bias_buf vdd vdd_cmos 0 qvco"]

    # first divider cell on the I tank, dividing by two
    lines += ["Xdiv tank_ip tank_in div_p div_mod div_out div_mod_out enable bias_cml vdd vdd_cmos 0"
              " cml_div23",
              "Xdiv_p div_p vdd_cmos 0 sg13g2_tielo",
              "Xdiv_mod div_mod vdd_cmos 0 sg13g2_tielo",
              "Xw_div div_out 0 cparasitic c=10f"]

    # I/Q buffers, each output loaded as in the synthesizer
    lines += ["Xbuffer tank_ip tank_in tank_qp tank_qn swap lo_ip lo_in lo_qp lo_qn sequence enable"
              " vdd_cmos 0 iq_buffer"]
    for out in ("lo_ip", "lo_in", "lo_qp", "lo_qn"):
        lines += [f"Xload_{out} next_{out} {out} vdd_cmos 0 sg13g2_inv_4",
                  f"Xw_{out} {out} 0 cparasitic c=40f"]

    # tank wiring to the divider and buffers, as in the synthesizer
    for node in ("tank_ip", "tank_in", "tank_qp", "tank_qn"):
        lines.append(f"Xw_{node} {node} 0 cparasitic c=15f")

    # start kicks
    for name, node, gate in (("i1", kick_i[0], "kick_i"), ("i2", kick_i[1], "0"),
                             ("q1", "tank_qp", "kick_q"), ("q2", "tank_qn", "0")):
        lines.append(f"XMkick_{name} {node} {gate} 0 0 sg13_hv_nmos w=4u l=0.45u ng=1"
                     " as=1.36p ad=1.36p ps=8.68u pd=8.68u")
    for gate, start in (("kick_i", 50e-12), ("kick_q", 50e-12 + quarter)):
        lines.append(f"V{gate} {gate} 0 pwl(0 0 {start:.4e} 0 {start + 10e-12:.4e} {corner.vdd:g}"
                     f" {start + KICK:.4e} {corner.vdd:g} {start + KICK + 10e-12:.4e} 0)")

    lines += [".option method=trap", nodesets("xqvco.")]
    if klu:
        lines.append(KLU)
    return lines


def deck(corner, title, lines, control):
    body = "\n".join(lines + [".control"] + control + [".endc"])
    return spice.deck(title, body, corner, levels=LEVELS)


# ngspice sometimes meets a NaN in the first Newton step of the operating point
# (the npn13G2 self-heating node) and then fails it. Which mismatch samples
# fail moves with every change of the netlist, since each instance draws from
# the same stream. A 1 Tohm shunt on every net mostly converges in the time of
# a plain operating point, so it is the first retry. The same deck without
# mismatch always has, and its solution, given to every net by .nodeset,
# starts Newton close enough to converge. From that guess the dynamic gmin
# stepping fails slowly, so the spice3 gmin steps go first, then the source
# steps (8 s in place of 20 s for the operating point, and the same solution
# to 0.1 mV). The other options follow. A shunt or a larger gmin changes the
# circuit, so every retry that converges is named in the bench's output.
RETRIES = ("", ".option rshunt=1e12", "nominal\n.option gminsteps=10", "nominal",
           ".option noopiter", ".option gmin=1e-10")
RETRY_NAMES = ("", "a 1 Tohm shunt on every net",
               "the nominal operating point as .nodeset and spice3 gmin steps",
               "the nominal operating point as .nodeset", "noopiter", "gmin at 1e-10")
OP_FAILED = ("operating point could not be simulated", "Transient op failed", "initial timepoint")


def op_failed(error):
    return any(text in str(error) for text in OP_FAILED)


def nominal_nodesets(name, text, folder):
    """.nodeset lines of every net, from the operating point of the deck with mismatch off.

    Returns None when the deck draws no mismatch.
    """
    folder = Path(folder)
    header = next((line.split(None, 1)[1] for line in text.splitlines()
                   if line.startswith(".include")), None)
    if header is None or not Path(header).is_file() or "_mismatch" not in Path(header).read_text():
        return None
    folder.mkdir(parents=True, exist_ok=True)
    nominal = folder / f"{name}_nominal_header.spice"
    nominal.write_text(Path(header).read_text().replace("_mismatch", ""))
    body = text.split(".control")[0].replace(f".include {header}", f".include {nominal}")
    op_deck = body + f".control\nop\nprint all > {name}_nominal_op.txt\n.endc\n.end\n"
    spice.run(f"{name}_nominal", op_deck, folder)

    found = {}
    for line in (folder / f"{name}_nominal_op.txt").read_text().splitlines():
        if "=" not in line:
            continue
        net, value = (part.strip() for part in line.split("=", 1))
        if "(" not in net:
            found[net] = float(value)
    return "\n".join(guesses(found))


# A sample whose operating point fails once tends to fail in every deck of the
# bench, and a failed attempt costs a minute, so the retry that last converged
# goes first in the later decks of the same process.
first_retry = 0

# decks whose operating point needed the shunt
shunted = []


def run(name, text, folder, runner=None, tried=()):
    """spice.run, retried as RETRIES lists when only the operating point failed.

    runner takes the place of spice.run with the same arguments. The retries
    in tried have already failed on this deck and are left out.
    """
    global first_retry
    runner = runner or spice.run
    order = [first_retry] + [k for k in range(len(RETRIES)) if k != first_retry]
    order = [k for k in order if RETRIES[k] not in tried] or order
    guessed = None
    for attempt, option in ((k, RETRIES[k]) for k in order):
        deck_text = text
        if option.startswith("nominal"):
            if guessed is None:
                try:
                    guessed = nominal_nodesets(name, text, folder) or ""
                except spice.BenchError:
                    guessed = ""
            if not guessed:
                continue
            option = guessed + option[len("nominal"):]
            deck_text = "\n".join(line for line in text.splitlines()
                                  if not line.startswith(".nodeset"))
        try:
            result = runner(name, deck_text.replace(".option method=trap",
                                                    f".option method=trap\n{option}"), folder)
        except spice.BenchError as error:
            if not op_failed(error) or attempt == order[-1]:
                raise
            continue
        first_retry = attempt
        if attempt:
            print(f"{name}: operating point found with {RETRY_NAMES[attempt]}", flush=True)
        if RETRIES[attempt] == ".option rshunt=1e12":
            shunted.append(name)
        return result
    raise spice.BenchError(f"{name}: no operating point with any retry")


# ==============================================================================
# Frequency against band and tuning voltage
# ==============================================================================

def half_cycle_frequency(time, wave):
    """Mean frequency over the largest even number of half cycles between zero crossings.

    Rising and falling crossings both count, so a window of 1.5 cycles is
    enough. An even count of half cycles makes an offset or an unequal duty
    cycle cancel.
    """
    rising = measure.crossings(time, wave, 0.0, 1)
    falling = measure.crossings(time, wave, 0.0, -1)
    edges = np.sort(np.concatenate([rising, falling]))
    if edges.size < 3:
        raise measure.MeasureError(f"only {edges.size} zero crossings")
    halves = 2 * ((edges.size - 1) // 2)
    return halves / (2.0 * (edges[halves] - edges[0]))


def plateaus(corner, bands, levels, folder, name="plateaus", start=START, settle=SETTLE,
             window=MEASURE, klu=False):
    """Frequency (Hz) and tank amplitude (V, single-ended peak) at each level of each band.

    One transient a band, with vtune stepped through the levels. The band
    changes by alterparam and reset, so every band starts from its own
    operating point. Returns {band: (frequencies, amplitudes)}.
    """
    bands = list(bands)
    if not bands or not levels:
        raise spice.BenchError("no band or tuning level to simulate")
    wave, windows = plateau_wave(list(levels), start, settle, window)
    stop = windows[-1][1]
    folder = Path(folder)
    for band in bands:
        (folder / f"band{band}.txt").unlink(missing_ok=True)

    # one process for all bands; a band whose operating point fails is run
    # again in a process of its own, and the bands after it go on together
    def steps(band):
        return [SAVE, f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
                f"wrdata band{band}.txt {TANKS}", "destroy all"]

    waiting = list(bands)
    while waiting:
        control = steps(waiting[0])
        for band in waiting[1:]:
            control += [f"alterparam bit{b}={x}" for b, x in enumerate(bits(band))] + ["reset"]
            control += steps(band)
        text = deck(corner, f"* QVCO tuning plateaus, {len(waiting)} bands",
                    circuit(corner, waiting[0], wave, klu=klu), control)
        try:
            spice.run(name, text, folder)
            break
        except spice.BenchError as error:
            if not op_failed(error):
                raise
        waiting = [band for band in waiting if not (folder / f"band{band}.txt").is_file()]
        alone = deck(corner, f"* QVCO tuning plateaus, band {waiting[0]}",
                     circuit(corner, waiting[0], wave, klu=klu), steps(waiting[0]))
        run(f"{name}_band{waiting[0]}", alone, folder, tried=("",))
        waiting = waiting[1:]

    found = {}
    for band in bands:
        table = spice.wrdata(folder / f"band{band}.txt", 2)
        found[band] = plateau_figures(table[:, 0], table[:, 1], windows, f"band {band}")
    return found


def plateau_figures(time, tank, windows, label):
    """Frequencies (Hz) and amplitudes (V, single-ended peak) of a differential tank in each window."""
    frequencies, amplitudes = [], []
    for begin, end in windows:
        inside = (time >= begin) & (time <= end)
        try:
            frequencies.append(half_cycle_frequency(time[inside], tank[inside]))
        except measure.MeasureError as error:
            raise spice.BenchError(f"{label}, window {begin:.3g} s: {error}") from error
        amplitudes.append(np.ptp(tank[inside]) / 4)
    return np.array(frequencies), np.array(amplitudes)


def settled(corner, band, levels, folder, name="settled", start=SETTLED_START,
            window=SETTLED_WINDOW, klu=False):
    """Frequency (Hz) of one band at each vtune level, each level from its own operating point.

    One process steps the level by alterparam and reset. A level whose
    operating point fails is run again alone with the retry options. The
    frequency is read from start to start + window. klu selects KLU as in
    circuit().
    """
    levels = [float(level) for level in levels]
    if not levels:
        raise spice.BenchError("no tuning level to simulate")
    folder = Path(folder)
    for k in range(len(levels)):
        (folder / f"level{k}.txt").unlink(missing_ok=True)
    stop = start + window

    def steps(k):
        return [SAVE, f"tran {STEP:.3e} {stop:.4e} {start:.4e} {STEP:.3e}",
                f"wrdata level{k}.txt {TANKS}", "destroy all"]

    def text(first, control):
        return deck(corner, f"* QVCO settled tuning, band {band}, {len(levels) - first} levels",
                    circuit(corner, band, "vtune_level", guess=GUESS, klu=klu)
                    + [f".param vtune_level={levels[first]:.4f}"], control)

    waiting = list(range(len(levels)))
    while waiting:
        control = steps(waiting[0])
        for k in waiting[1:]:
            control += [f"alterparam vtune_level={levels[k]:.4f}", "reset"] + steps(k)
        try:
            spice.run(name, text(waiting[0], control), folder)
            break
        except spice.BenchError as error:
            if not op_failed(error):
                raise
        waiting = [k for k in waiting if not (folder / f"level{k}.txt").is_file()]
        run(f"{name}_level{waiting[0]}", text(waiting[0], steps(waiting[0])), folder, tried=("",))
        waiting = waiting[1:]

    found = []
    for k, level in enumerate(levels):
        table = spice.wrdata(folder / f"level{k}.txt", 2)
        try:
            found.append(half_cycle_frequency(table[:, 0], table[:, 1]))
        except measure.MeasureError as error:
            raise spice.BenchError(f"band {band} at {level:.3f} V: {error}") from error
    return np.array(found)


def frequencies(corner, band, vtunes, folder):
    """Oscillation frequency in Hz at each tuning voltage of one band, on transistors."""
    return list(plateaus(corner, [band], list(vtunes), folder, name=f"band{band}")[band][0])
