# ------------------------------------------------------------------------------
# standby.py               standby and wake on the model with the logic
# ------------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

# project root first, for the model package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

import closed_loop
import divider
import loop
import loop_model
import oscillator
import spice
import tuning_step
from control import FIELDS, LIBRARY, RTL, STATUS, WRAPPER, reference_edges
from model import behavioural, measure

HERE        = Path(__file__).resolve().parent
VLNGGEN     = Path("/usr/local/share/ngspice/scripts/vlnggen")
PERIOD      = 1 / behavioural.REFERENCE
N           = 30.3                        # the channel of the loop bench's band choice
TARGET      = N * behavioural.REFERENCE
FIRST       = 2e-9                        # first reference rise
SLEEP       = 12e-6                       # standby asked for, at least HOLD after the first lock
STANDBY     = 100e-6
START       = 32                          # reference cycles from wake to the divider release
AFTER       = 5e-6                        # run after the release, past 4 us and the hold
SCENARIO    = 9                           # logic started on the given band, as from a wake
LOGIC       = 100e-12                     # clock-to-output time of the logic in d_cosim
PPM         = 10.0
HOLD        = 1e-6                        # the frequency must hold inside its window this long
WINDOW      = 0.6                         # tune_low threshold, V
INSIDE      = 0.010                       # G3 lock point above the window edge, V
DROOP       = 0.030                       # G3 droop over the standby, V
FIRST_COUNT = 30                          # cycles of the divider delay run's first count, P = 14
ENABLE_EDGE = 50e-12                      # ramp of that run's enable source
REACH       = 15                          # top of the release_cycles register
MIDDLE      = 1.25                        # preset level, where the band search counts
LEVELS      = (0.6, 1.25, 1.9)            # window ends and the preset
ENDS        = (4, 24)                     # bands that set the first guess
ENABLE_AT   = 20e-12                      # QVCO enable in the start run
KICK_AT     = 2e-9                        # start kicks, once the core's tails conduct
START_STOP  = 34e-9                       # three 6 ns time constants after a 12 ns start
START_SLICE = 1e-9                        # window of each frequency and swing reading
RECORDS     = (5e-9, 15e-9, 60e-9)        # tuning step records, ten of the 0.4 ns tau first
DIVIDER_END = 48e-9                       # three edges after the first at the slowest corner


# ==============================================================================
# Blocks on transistors at the corner
# ==============================================================================

def leakage(corner, vlock, folder):
    """Current out of vtune into the pump and into the varactor common node, in standby."""
    text = (HERE / "standby_leak.cir").read_text()
    title, body = text.split("\n", 1)
    levels = ("coil.spice", "qvco.spice", "divider.spice")
    body = f".param vdd={corner.vdd} vdd_cmos={corner.vdd_cmos} vlock={vlock:.6f}\n" + body
    result = spice.run("leak", spice.deck(title, body, corner, levels=levels), folder)
    return result["i(vprobe_pump)"], result["i(vprobe_var)"]


def divider_timing(corner, folder):
    """Divider delay, release latency and first edge after the release, from one run.

    The loop bench's divider delay deck at P = 14, ended three edges after the
    first one at the slowest corner.
    """
    body = divider.body(corner, frequency=TARGET, pattern=(14,), counts=0)
    body, found = re.subn(r"^\.tran .*$", f".tran {divider.STEP} {DIVIDER_END:.4e} 0 {divider.STEP}",
                          body, flags=re.MULTILINE)
    if found != 1:
        raise spice.BenchError("the divider deck holds no single .tran line")
    body, found = re.subn(r"^\.control$", ".control\nsave " + " ".join(divider.SIGNALS), body,
                          flags=re.MULTILINE)
    if found != 1:
        raise spice.BenchError("the divider deck holds no single .control line")
    text = spice.deck("* divider release and delay", body, corner, levels=("divider.spice",))
    spice.run("divider", text, folder)
    table = spice.wrdata(Path(folder) / "divider.txt", len(divider.SIGNALS))
    half = corner.vdd_cmos / 2
    delay = divider_delay(table, half)
    latency, first = release_latency(table, half, delay)
    return delay, latency, first


def divider_delay(table, half):
    """Mean time from the oscillator edge that ends a count to the div edge, after the first."""
    t = table[:, 0]
    wave = {name: table[:, 2 * i + 1] for i, name in enumerate(divider.SIGNALS)}
    div = measure.crossings(t, wave["v(div)"], half, 1)
    div = div[div > divider.RELEASE][1:]
    if div.size < 2:
        raise spice.BenchError(f"only {div.size} div edges after the first")
    counted = divider.trace(t, wave, div, half)
    mod1 = divider.last_before(measure.crossings(t, wave["v(xdut.mod1)"], half, 1), div)
    return float(np.mean(mod1 - counted))


def release_latency(table, half, delay):
    """Latency that puts the model's first divided edge where the transistors put theirs.

    table is the divider delay run's wrdata. The latency is the first edge
    after the release, less the first count and the delay, as the model adds
    them. Gives the latency and that first edge, both from the release.
    """
    column = 2 * divider.SIGNALS.index("v(xdut.mod1)") + 1
    if table.ndim != 2 or table.shape[1] <= column:
        raise spice.BenchError(f"the divider table has shape {table.shape}")
    try:
        edges = measure.crossings(table[:, 0], table[:, column], half, 1)
    except measure.MeasureError as error:
        raise spice.BenchError(f"divider table: {error}") from error
    edges = edges[edges > divider.RELEASE]
    if edges.size == 0:
        raise spice.BenchError("the divider gave no edge after its release")
    first = edges[0] - divider.RELEASE - ENABLE_EDGE / 2
    latency = first - FIRST_COUNT / TARGET - delay
    if not np.isfinite(latency) or latency <= 0:
        raise spice.BenchError(f"the first divider edge at {first * 1e9:.3f} ns comes before "
                               "its first count could end")
    return float(latency), float(first)


def lock_band(corner, folder):
    """Band nearest the target at the preset level, its settled levels and their tuning fit.

    The bank adds capacitance in nearly equal steps, so 1/f^2 at the preset
    is close to linear in code. The two end bands set a guess and the step a
    code, and the guess moves until it is the nearest code.
    """
    ends = [oscillator.settled(corner, band, [MIDDLE], folder / f"end{band}", name="end")[0]
            for band in ENDS]
    low, high = (1 / f ** 2 for f in ends)
    step = (high - low) / (ENDS[1] - ENDS[0])
    aim = 1 / TARGET ** 2
    band = int(np.clip(round(ENDS[0] + (aim - low) / step), 0, 31))
    tried = set()
    while band not in tried:
        tried.add(band)
        frequencies = oscillator.settled(corner, band, LEVELS, folder / f"band{band}",
                                         name="levels")
        move = int(round((aim - 1 / frequencies[LEVELS.index(MIDDLE)] ** 2) / step))
        if move == 0 or not 0 <= band + move <= 31:
            tune = behavioural.fit_tuning([(band, v, f) for v, f in zip(LEVELS, frequencies)])
            return band, tune, frequencies
        band += move
    raise spice.BenchError(f"no band settles as nearest to {TARGET / 1e6:.1f} MHz "
                           f"after {sorted(tried)}")


def qvco_start(corner, band, vlock, folder):
    """QVCO from its standby operating point to a settled swing after enable, at vlock.

    The QVCO benches' deck with the enable stepped and the kicks moved after
    it. Gives the start time, frequency shift and its time constant.
    """
    lines = oscillator.circuit(corner, band, vlock)
    found = {name: [k for k, line in enumerate(lines) if line.startswith(f"V{name} ")]
             for name in ("enable", "kick_i", "kick_q")}
    if any(len(places) != 1 for places in found.values()):
        raise spice.BenchError("the QVCO deck's enable or kick sources were not found")
    lines[found["enable"][0]] = (f"Venable set_enable 0 pwl(0 0 {ENABLE_AT:.4e} 0 "
                                 f"{ENABLE_AT + 20e-12:.4e} {corner.vdd_cmos:g})")
    quarter = 0.25 / oscillator.GUESS
    for gate, at in (("kick_i", KICK_AT), ("kick_q", KICK_AT + quarter)):
        lines[found[gate][0]] = (f"V{gate} {gate} 0 pwl(0 0 {at:.4e} 0 {at + 10e-12:.4e} "
                                 f"{corner.vdd:g} {at + oscillator.KICK:.4e} {corner.vdd:g} "
                                 f"{at + oscillator.KICK + 10e-12:.4e} 0)")
    control = [oscillator.SAVE,
               f"tran {oscillator.STEP:.3e} {START_STOP:.4e} 0 {oscillator.STEP:.3e}",
               f"wrdata start.txt {oscillator.TANKS}"]
    oscillator.run("start", oscillator.deck(corner, f"* QVCO start, band {band}", lines, control),
                   folder)
    table = spice.wrdata(Path(folder) / "start.txt", 2)
    return start_figures(table[:, 0], table[:, 1], ENABLE_AT)


def start_figures(time, tank, enable):
    """Start time, shift and time constant of f = f_end (1 + shift exp(-(t - t_start) / tau)).

    The start is the first window after which every swing reading stays
    within 1% of the last. Gives a dict with t_start from enable, shift, tau
    and f_end.
    """
    edges = np.arange(enable, time[-1] - START_SLICE / 2, START_SLICE)
    swings, frequencies = [], []
    for begin in edges:
        inside = (time >= begin) & (time <= begin + START_SLICE)
        swings.append(np.ptp(tank[inside]) / 2 if np.any(inside) else 0.0)
        try:
            frequencies.append(oscillator.half_cycle_frequency(time[inside], tank[inside]))
        except measure.MeasureError:
            frequencies.append(np.nan)
    swings, frequencies = np.array(swings), np.array(frequencies)
    if swings.size < 8 or not np.all(np.isfinite(swings)) or swings[-1] <= 0:
        raise spice.BenchError("the start run is too short or holds no swing")
    outside = np.nonzero(np.abs(swings / swings[-1] - 1) > 0.01)[0]
    first = outside[-1] + 1 if outside.size else 0
    if swings.size - first < 6:
        raise spice.BenchError(f"the QVCO swing is not within 1% by "
                               f"{1e9 * edges[first - 1]:.1f} ns and stays there too briefly")
    if not np.all(np.isfinite(frequencies[first:])):
        raise spice.BenchError("a frequency reading after the start failed")

    # A grid of time constants, each with its linear fit of f_end and shift
    moments = edges[first:] + START_SLICE / 2 - edges[first]
    readings = frequencies[first:]
    flat = np.sum((readings - readings.mean()) ** 2)
    best = None
    for tau in np.geomspace(0.1e-9, moments[-1], 80):
        matrix = np.column_stack([np.ones_like(moments), np.exp(-moments / tau)])
        coefficients, *_ = np.linalg.lstsq(matrix, readings, rcond=None)
        misfit = np.sum((matrix @ coefficients - readings) ** 2)
        if best is None or misfit < best[0]:
            best = (misfit, tau, coefficients)
    misfit, tau, (f_end, extra) = best

    # A drift that no exponential explains better than a constant is no shift
    # at all, and one still running at the end is undecided.
    if misfit > 0.5 * flat:
        f_end, extra, tau = readings.mean(), 0.0, START_SLICE
    elif tau > moments[-1] / 3:
        raise spice.BenchError(f"the QVCO frequency still moves {1e9 * tau:.1f} ns after the "
                               f"start, beyond a third of the {1e9 * moments[-1]:.1f} ns judged")
    return {"t_start": float(edges[first] - enable), "shift": float(extra / f_end),
            "tau": float(tau), "f_end": float(f_end)}


def through_lock(tune, band, vlock, kv):
    """tune_* turned about the lock point so that its slope there is kv (Hz/V).

    The frequency at vlock and the curvature stay as fitted.
    """
    ghz = behavioural.frequency(tune, band, vlock) / 1e9
    slope = tune["tune_a1"] + tune["tune_abv"] * band + 2 * tune["tune_a2"] * vlock
    wanted = -2 * (kv / 1e9) / ghz ** 3
    if not (np.isfinite(wanted) and wanted < 0):
        raise spice.BenchError(f"a settled Kv of {kv / 1e6:.2f} MHz/V cannot set the tuning curve")
    turned = dict(tune)
    turned["tune_a1"] += wanted - slope
    turned["tune_a0"] -= (wanted - slope) * vlock
    return turned


def blocks(corner, folder):
    """Model parameters of the filter, pump, divider and DTC, from their runs at the corner."""
    filter_ = loop_model.filter_values(corner, folder / "filter")
    currents, _ = loop_model.pump_currents(corner, folder / "pump")
    delay, latency, first = divider_timing(corner, folder / "divider")
    lsb, offset = loop.dtc_step(corner, folder / "dtc")
    values = {"r": filter_.r, "c1": filter_.c1, "c2": filter_.c2,
              "icp_unit": currents[behavioural.ICP_CODE] / (4 + behavioural.ICP_CODE),
              "div_delay": delay, "div_latency": latency, "dtc_lsb": lsb, "dtc_offset": offset}
    return values, first


# ==============================================================================
# Model runs
# ==============================================================================

def rise_after(moment):
    """First reference rise at or after moment."""
    return FIRST + PERIOD * np.ceil((moment - FIRST) / PERIOD)


def release_cycles(values, f, early=0):
    """release_cycles asked for by the release latency of the logic, divider and DTC at code 0.

    The logic takes one more period off when the held residue is at least one
    half, so the count itself needs no allowance here. The value may lie
    outside the register's reach.
    """
    latency = LOGIC + values["div_latency"] + values["div_delay"] + values["dtc_offset"]
    cycles = latency * f

    # A latency past the register's reach aims the first feedback edge one
    # reference period later, at the first reference edge that the PFD sees
    # after its enable. Two periods would leave that edge unpaired.
    if round(cycles) > REACH:
        cycles -= N
    return int(round(cycles)) + early


def statuses(text):
    """Every status line that the logic printed, as dictionaries, in order."""
    found = STATUS.findall(text)
    if not found:
        raise spice.BenchError("the run printed no status of the logic")
    return [dict(zip(FIELDS, map(int, line))) for line in found]


def measured(text, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise spice.BenchError(f"{name} was not measured")
    return float(match.group(1))


def logic_library(gain, folder):
    """The co-simulated logic built with gain as its initial LMS gain word, inside folder.

    The bench's lock lasts far less than the LMS needs to walk the gain to
    the corner's DTC step, so the logic starts from the gain word of that
    step, as a part locked long before its standby would hold.
    """
    for source in RTL + [WRAPPER, VLNGGEN]:
        if not source.is_file():
            raise spice.BenchError(f"{source} is missing")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = ["ngspice", "-b", str(VLNGGEN), "--", "--build-jobs", "1", "--top-module",
               "synth_ctrl_cosim", f"-GGAIN={gain}"] + [str(path) for path in RTL + [WRAPPER]]
    with open(folder / "vlnggen.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    status, cpu = os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime
    built = folder / ".so"
    if status != 0 or not built.is_file():
        raise spice.BenchError(f"the logic did not build with gain {gain}, "
                               f"see {folder / 'vlnggen.log'}")
    library = folder / LIBRARY.name
    built.rename(library)
    return library, cpu


def wake_run(values, band, vlock, folder, early=0, sleep=SLEEP, standby=STANDBY, after=AFTER,
             library=LIBRARY):
    """Start on band, lock, standby, wake, with the logic of library co-simulated.

    early takes that many more oscillator periods off the first count after a
    release. sleep is when standby is asked for, after the first lock.
    """
    tune = {k: values[k] for k in values if k.startswith("tune_")}
    f = behavioural.frequency(tune, band, vlock)
    library = Path(library)
    if not library.is_file():
        raise spice.BenchError(f"{library} is missing")
    if library == LIBRARY:
        for source in RTL + [WRAPPER]:
            if not source.is_file():
                raise spice.BenchError(f"{source} is missing")
            if source.stat().st_mtime > LIBRARY.stat().st_mtime:
                raise spice.BenchError(f"{LIBRARY} is older than {source.name}; run make rtl")

    wake = sleep + standby
    stop = rise_after(wake + START * PERIOD) + after

    # The register holds what it can reach, as a part would be programmed, and
    # the first feedback edge shows what the rest costs.
    wanted = release_cycles(values, f, early)
    used = int(np.clip(wanted, 0, REACH))
    timing = "".join(f".param {name} = {value:.12g}\n" for name, value in (
        ("t_sleep", sleep), ("t_wake", wake), ("t_stop", stop),
        ("band_code", band), ("scenario", SCENARIO), ("logic_delay", LOGIC),
        ("release_cycles", used)))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(library, folder / LIBRARY.name)
    cpu = behavioural.run(HERE / "standby_wake.cir", folder,
                          {"params.cir": behavioural.parameters(**values) + timing,
                           "reference.txt": reference_edges(stop, FIRST, PERIOD)})

    text = (folder / "standby_wake.log").read_text(errors="replace")
    lines = statuses(text)
    changes = behavioural.read_vcd(folder / "wake.vcd")
    ref = behavioural.rising(changes, "ref")
    fb = behavioural.rising(changes, "fb")
    up = behavioural.rising(changes, "xsynth.up")
    lock = behavioural.rising(changes, "lock")
    released = behavioural.rising(changes, "divider_enable")

    locked = lock[lock < sleep]
    if locked.size == 0 or locked[0] > sleep - HOLD:
        raise spice.BenchError(f"lock was not declared {HOLD * 1e6:g} us before standby")
    rereleased = released[released > wake]
    if rereleased.size == 0:
        raise spice.BenchError("the divider was not released after the wake")
    rerelease = rereleased[0]
    relocked = lock[lock > wake]

    # Relock is read from the edges, because the divider's count is what the
    # loop holds.
    judged = behavioural.pair_edges(ref[ref > rerelease], fb[fb > rerelease], PERIOD)
    ends, frequencies = behavioural.window_frequencies(judged.edges, judged.errors, TARGET)
    relock = behavioural.relock_time(ends, frequencies, wake, TARGET, PPM, HOLD)

    later = fb[fb > rerelease]
    if later.size == 0:
        raise spice.BenchError("no feedback edge after the wake")
    first_error = later[0] - ref[np.argmin(np.abs(ref - later[0]))]

    # up pulses while the loop is held off, from standby entry to its enable after the wake
    enable = changes.get("loop_enable", [])
    held = [time for time, level in enable if level == "0" and time > sleep]
    freed = [time for time, level in enable if level == "1" and time > wake]
    if not held or not freed:
        raise spice.BenchError("loop_enable did not fall at standby and rise after the wake")
    asleep = np.count_nonzero((up > held[0]) & (up < freed[0]))

    # the first feedback edge that the PFD sees after its enable
    seen = fb[fb > freed[0]]
    if seen.size == 0:
        raise spice.BenchError("no feedback edge after the PFD enable")
    seen_error = seen[0] - ref[np.argmin(np.abs(ref - seen[0]))]
    droop = measured(text, "vtune_sleep") - measured(text, "vtune_wake")
    for name in ("swap", "sequence"):
        if name not in changes:
            raise spice.BenchError(f"{name} was not recorded")
    return {"relock_us": 1e6 * relock, "first_edge_ps": 1e12 * first_error,
            "pfd_edge_ps": 1e12 * seen_error,
            "up_in_standby": asleep, "droop_mv": 1e3 * droop,
            "tune_low_cycles": longest_high(changes.get("tune_low", []), wake, stop) / PERIOD,
            "lock_before_standby_us": 1e6 * locked[0],
            "lock_again_us": 1e6 * (relocked[0] - wake) if relocked.size else float("nan"),
            "calibration_fail": max(line["calibration_fail"] for line in lines),
            "lock_lost": max(line["lock_lost"] for line in lines),
            "word_refused": max(line["word_refused"] for line in lines),
            "band_after_wake": lines[-1]["band"], "release_wanted": wanted, "release_used": used,
            "swap_before": int(level_at(changes["swap"], sleep) == "1"),
            "swap_after": int(level_at(changes["swap"], stop) == "1"),
            "sequence_after": int(level_at(changes["sequence"], stop) == "1"), "cpu_s": cpu}


def level_at(changes, moment):
    """Level of a recorded signal at moment, 0 before its first change."""
    before = [level for time, level in changes if time <= moment]
    return before[-1] if before else "0"


def longest_high(changes, start, stop):
    """Longest time a recorded signal stays at 1 between start and stop."""
    before = [level for time, level in changes if time <= start]
    since = start if before and before[-1] == "1" else None
    longest = 0.0
    for time, level in changes:
        if time <= start or time >= stop:
            continue
        if level == "1" and since is None:
            since = time
        elif level != "1" and since is not None:
            longest, since = max(longest, time - since), None
    if since is not None:
        longest = max(longest, stop - since)
    return longest


# ==============================================================================
# Bench
# ==============================================================================

def main():
    corner = spice.corner()
    folder = corner.folder

    # Each figure is printed once measured, so a later stage that fails
    # leaves the ones before it in the log.
    print("control: logic co-simulated, started on the band as from a wake, N = 30.3")

    # filter, pump, divider and DTC
    measured_values, first_divided = blocks(corner, folder)
    spice.figure("filter_r_kohm", 1e-3 * measured_values["r"])
    spice.figure("filter_c1_pf", 1e12 * measured_values["c1"])
    spice.figure("filter_c2_pf", 1e12 * measured_values["c2"])
    spice.figure("icp_ua", 1e6 * measured_values["icp_unit"] * (4 + behavioural.ICP_CODE))
    spice.figure("div_delay_ps", 1e12 * measured_values["div_delay"])
    spice.figure("div_first_edge_ns", 1e9 * first_divided)
    spice.figure("div_latency_ns", 1e9 * measured_values["div_latency"])
    spice.figure("dtc_offset_ps", 1e12 * measured_values["dtc_offset"])
    spice.figure("dtc_lsb_ps", 1e12 * measured_values["dtc_lsb"])
    print(f"cpu {own_cpu():.1f} s after the blocks")

    # lock band, settled levels and tuning step
    band, fitted, frequencies = lock_band(corner, folder / "qvco")
    vlock = behavioural.lock_voltage(fitted, band, TARGET)
    spice.figure("band", band)
    spice.figure("vtune_lock_v", vlock)
    for level, f in zip(LEVELS, frequencies):
        spice.figure(f"f_settled_{round(1e3 * level)}mv_mhz", 1e-6 * f, digits=7)
    spice.figure("kv_settled_fit_mhz_v", 1e-6 * kv_at(fitted, band, vlock))
    print(f"cpu {own_cpu():.1f} s after the settled levels")
    response = tuning_step.response(corner, band, vlock, folder / "step", records=RECORDS)
    tune = through_lock(fitted, band, vlock, response["kv"])
    spice.figure("kv_settled_mhz_v", 1e-6 * response["kv"])
    spice.figure("tune_share", response["share"])
    spice.figure("tune_tau_ns", 1e9 * response["tau"])
    spice.figure("pin_pf", 1e12 * response["pin_cap"])
    print(f"cpu {own_cpu():.1f} s after the tuning step")

    # leakage in standby and the start at the wake
    pump, varactor = leakage(corner, vlock, folder / "leak")
    leak = pump + varactor
    spice.figure("leak_pump_na", 1e9 * pump)
    spice.figure("leak_varactor_na", 1e9 * varactor)
    start = qvco_start(corner, band, vlock, folder / "start")
    spice.figure("start_ns", 1e9 * start["t_start"])
    spice.figure("start_shift_ppm", 1e6 * start["shift"])
    spice.figure("start_tau_ns", 1e9 * start["tau"])
    spice.figure("start_end_ppm", 1e6 * (start["f_end"] / TARGET - 1))
    print(f"cpu {own_cpu():.1f} s after the leakage and the start")

    values = dict(behavioural.DEFAULTS, **measured_values, **tune,
                  **behavioural.tuning_dynamics(response), leak=leak, t_start=start["t_start"],
                  start_shift=start["shift"], start_tau=start["tau"])
    gain = closed_loop.gain_word(measured_values["dtc_lsb"])
    spice.figure("gain_word", gain)
    library, build_cpu = logic_library(gain, folder / "rtl")
    print(f"cpu {own_cpu():.1f} s after the logic build ({build_cpu:.1f} s)")
    # The QVCO restarts in the other sense at this wake, and in the same sense
    # in the window-edge case. The sense does not move the model's frequency.
    normal = wake_run(dict(values, sense_alternate=1), band, vlock, folder / "wake",
                      library=library)

    # G3: lock 10 mV inside the low window edge, 30 mV of droop, first edge one period early
    shifted = dict(tune)
    inverse = 1 / (TARGET / 1e9) ** 2
    shifted["tune_a0"] += inverse - (shifted["tune_a0"] + shifted["tune_ab"] * band
                                     + (shifted["tune_a1"] + shifted["tune_abv"] * band)
                                     * (WINDOW + INSIDE) + shifted["tune_a2"] * (WINDOW + INSIDE) ** 2)
    capacitance = values["c1"] + values["c2"] + values["pin_cap"]
    values_g3 = dict(values, **shifted, leak=max(leak, DROOP * capacitance / STANDBY))
    # one period earlier than the release that best aligns the normal case's first edge
    early = (normal["release_used"] - normal["release_wanted"]
             + int(round(normal["first_edge_ps"] * 1e-12 * TARGET)) + 1)
    edge_case = wake_run(values_g3, band, WINDOW + INSIDE, folder / "wake_g3", early=early,
                         library=library)

    raised = []
    cases = (("", normal), ("g3_", edge_case))
    for name, case in cases:
        for key in ("lock_before_standby_us", "first_edge_ps", "pfd_edge_ps", "up_in_standby",
                    "droop_mv", "tune_low_cycles", "lock_again_us", "calibration_fail",
                    "lock_lost", "word_refused", "band_after_wake", "swap_before", "swap_after",
                    "sequence_after", "release_wanted", "release_used"):
            # a figure that cannot be measured fails the run
            if np.isfinite(case[key]):
                spice.figure(name + key, case[key])
            elif key != "lock_again_us":
                raised.append(f"{name}{key} could not be measured")
        spice.figure(name + "relock_case_us", case["relock_us"])
        spice.figure(name + "model_cpu_s", case["cpu_s"])
        raised += [name + key for key in ("calibration_fail", "lock_lost", "word_refused")
                   if case[key]]
        if case["band_after_wake"] != band:
            raised.append(f"{name}band moved to {case['band_after_wake']}")
        if not np.isfinite(case["lock_again_us"]):
            raised.append(f"{name}lock not declared after the wake")
        if not case["sequence_after"]:
            raised.append(f"{name}sequence reads the wrong sense after the wake")
    for name, case, flipped in (("", normal, 1), ("g3_", edge_case, 0)):
        if case["swap_after"] != case["swap_before"] ^ flipped:
            raised.append(f"{name}swap {case['swap_before']} before and {case['swap_after']} "
                          "after the wake")
    spice.figure("relock_us", max(case["relock_us"] for _, case in cases))
    spice.cpu_figure()
    if raised:
        raise spice.BenchError("after the wake: " + ", ".join(raised))


def own_cpu():
    """CPU seconds of this bench and the runs it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def kv_at(tune, band, vtune, step=1e-3):
    """Slope of the fitted tuning curve (Hz/V)."""
    return (behavioural.frequency(tune, band, vtune + step)
            - behavioural.frequency(tune, band, vtune - step)) / (2 * step)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, measure.MeasureError, behavioural.ModelError, OSError,
            ValueError) as error:
        print(f"standby: {error}", file=sys.stderr)
        sys.exit(1)
