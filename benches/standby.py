# ------------------------------------------------------------------------------
# standby.py               standby and wake on the behavioural model
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

# project root first, for the model package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

import loop
import oscillator
import spice
from model import behavioural, measure

HERE     = Path(__file__).resolve().parent
PERIOD   = 1 / behavioural.REFERENCE
N        = 30.3                        # the channel of the loop bench's band choice
P_INT    = int(N - behavioural.PRESCALE)
TARGET   = N * behavioural.REFERENCE
FIRST    = 2e-9                        # first reference rise
LOCKED   = 3e-6                        # time in lock before standby
STANDBY  = 100e-6
START    = 32                          # reference cycles from wake to the divider release
AFTER    = 5e-6                        # run after the release
PPM      = 10.0
HOLD     = 1e-6                        # the frequency must hold inside its window this long
WINDOW   = 0.6                         # tune_low threshold, V
INSIDE   = 0.010                       # G3 lock point above the window edge, V
DROOP    = 0.030                       # G3 droop over the standby, V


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


# ==============================================================================
# Model runs
# ==============================================================================

def rise_after(moment):
    """First reference rise at or after moment."""
    return FIRST + PERIOD * np.ceil((moment - FIRST) / PERIOD)


def first_count(values, f, code=0):
    """Cycles of the count opened on a release so the fb edge meets the next reference edge."""
    budget = (PERIOD - values["div_latency"] - values["div_delay"] - values["dtc_offset"]
              - code * values["dtc_lsb"])
    return int(round(budget * f))


def wake_run(values, band, vlock, folder, early=0, standby=STANDBY, after=AFTER):
    """Lock, standby, wake; early shortens the first count after wake by that many cycles."""
    tune = {k: values[k] for k in values if k.startswith("tune_")}
    f = behavioural.frequency(tune, band, vlock)
    gain = int(round(4 / (TARGET * values["dtc_lsb"])))

    release = FIRST + PERIOD - (behavioural.PRESCALE + P_INT) / f - values["div_latency"] \
        - values["div_delay"] - values["dtc_offset"]
    enable = FIRST + 0.5 * PERIOD
    sleep = rise_after(LOCKED) + 1e-9
    wake = sleep + standby
    rerelease = rise_after(wake + START * PERIOD)
    stop = rerelease + after

    # The loop is enabled on the falling edge after the release, half a cycle
    # before the reference edge that the first feedback edge meets. Enabled on
    # that rising edge itself, the PFD missed the reference edge and gave the
    # first feedback edge a whole period of dn, which pulled vtune below the
    # window for 20 ns.
    #
    # The scripted control runs the modulator on every falling edge until
    # standby and holds it there. On wake it presents P_first on the falling
    # edge before the release and goes on from the held output after it.
    before = FIRST + 1.5 * PERIOD + PERIOD * np.arange(int((sleep - FIRST) / PERIOD) - 1)
    later = rerelease + PERIOD / 2 + PERIOD * np.arange(int((stop - rerelease) / PERIOD) + 1)
    p_out, code_out = behavioural.modulator_outputs(N, gain, before.size + later.size)
    held = before.size
    cycles = first_count(values, f, code_out[held])
    p_first = cycles - behavioural.PRESCALE - early
    if not 0 <= p_first <= 15:
        raise spice.BenchError(f"a first count of {cycles - early} cycles is out of the divider's reach")
    times = np.concatenate([[0.0], before, [rerelease - PERIOD / 2], later])
    p_values = np.concatenate([[P_INT], p_out[:held], [p_first], p_out[held:]])
    codes = np.concatenate([[0], code_out[:held], [code_out[held - 1]], code_out[held:]])
    controls = (behavioural.pwl_bits("p", 4, times, p_values)
                + behavioural.pwl_bits("code", behavioural.CODE_BITS, times, codes))
    timing = "".join(f".param {name} = {value:.12g}\n" for name, value in (
        ("t_first_rise", FIRST), ("t_release", release), ("t_enable", enable),
        ("t_sleep", sleep), ("t_wake", wake), ("t_rerelease", rerelease),
        ("t_reenable", rerelease + PERIOD / 2), ("t_stop", stop), ("vtune_start", vlock),
        ("band_code", band)))
    cpu = behavioural.run(HERE / "standby_wake.cir", folder,
                          {"params.cir": behavioural.parameters(**values) + timing,
                           "controls.cir": controls})

    changes = behavioural.read_vcd(Path(folder) / "wake.vcd")
    ref = behavioural.rising(changes, "ref")
    fb = behavioural.rising(changes, "fb")
    up = behavioural.rising(changes, "xsynth.up")
    table = np.loadtxt(Path(folder) / "wake.txt", ndmin=2)
    if table.shape[1] != 4 or table[-1, 0] < stop * 0.999:
        raise spice.BenchError(f"{folder}/wake.txt is short or garbled")
    t, vtune = table[:, 0], table[:, 1]

    # Relock is read from the edges, because the divider's count is what the
    # loop holds. The oscillator's own frequency output reads about 20 ppm
    # from its count after a wake (numerical, at reltol 1e-6).
    judged = behavioural.pair_edges(ref[ref > rerelease], fb[fb > rerelease], PERIOD)
    ends, frequencies = behavioural.window_frequencies(judged.edges, judged.errors, TARGET)
    relock = behavioural.relock_time(ends, frequencies, wake, TARGET, PPM, HOLD)

    after = fb[fb > rerelease]
    if after.size == 0:
        raise spice.BenchError("no feedback edge after the wake")
    first_error = after[0] - ref[np.argmin(np.abs(ref - after[0]))]
    asleep = np.count_nonzero((up > sleep) & (up < rerelease + PERIOD))
    droop = np.interp(sleep, t, vtune) - np.interp(wake, t, vtune)
    return {"relock_us": 1e6 * relock, "first_edge_ps": 1e12 * first_error,
            "up_in_standby": asleep, "droop_mv": 1e3 * droop,
            "tune_low_cycles": longest_high(changes.get("tune_low", []), wake, t[-1]) / PERIOD,
            "cpu_s": cpu}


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

    # tuning of the band nearest the target, on transistors at the corner
    band, tuning, frequencies = loop.band_for(corner, folder / "qvco")
    points = [(band, v, f) for v, f in zip(loop.FIT_VOLTS, frequencies)]
    tune = behavioural.fit_tuning(points)
    vlock = behavioural.lock_voltage(tune, band, TARGET)
    pump, varactor = leakage(corner, vlock, folder / "leak")
    leak = pump + varactor

    values = dict(behavioural.DEFAULTS, **tune, leak=leak, t_start=oscillator.START)
    normal = wake_run(values, band, vlock, folder / "wake")

    # G3: lock 10 mV inside the low window edge, 30 mV of droop, first edge one period early
    shifted = dict(tune)
    inverse = 1 / (TARGET / 1e9) ** 2
    shifted["tune_a0"] += inverse - (shifted["tune_a0"] + shifted["tune_ab"] * band
                                     + (shifted["tune_a1"] + shifted["tune_abv"] * band)
                                     * (WINDOW + INSIDE) + shifted["tune_a2"] * (WINDOW + INSIDE) ** 2)
    capacitance = values["c1"] + values["c2"]
    values_g3 = dict(values, **shifted, leak=max(leak, DROOP * capacitance / STANDBY))
    edge_case = wake_run(values_g3, band, WINDOW + INSIDE, folder / "wake_g3", early=1)

    print("control: scripted sequence standing in for the logic, N = 30.3")
    spice.figure("band", band)
    spice.figure("vtune_lock_v", vlock)
    spice.figure("leak_pump_na", 1e9 * pump)
    spice.figure("leak_varactor_na", 1e9 * varactor)
    for name, case in (("", normal), ("g3_", edge_case)):
        for key in ("first_edge_ps", "up_in_standby", "droop_mv", "tune_low_cycles"):
            spice.figure(name + key, case[key])
        spice.figure(name + "relock_case_us", case["relock_us"])
        spice.figure(name + "model_cpu_s", case["cpu_s"])
    spice.figure("relock_us", max(normal["relock_us"], edge_case["relock_us"]))
    spice.cpu_figure()


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, measure.MeasureError, behavioural.ModelError, OSError,
            ValueError) as error:
        print(f"standby: {error}", file=sys.stderr)
        sys.exit(1)
