# ------------------------------------------------------------------------------
# behavioural.py           parameters and runs of the behavioural synthesizer
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
ROOT = MODEL.parent
OSDI = ROOT / "build" / "model" / "qvco_phase.osdi"
SUBCIRCUIT = MODEL / "synth_model.cir"
STEP_DECK = MODEL / "step_response.cir"

REFERENCE = 125e6
PRESCALE = 16
FRACTION_BITS = 20
GAIN_BITS = 12
CODE_BITS = 10
ICP_CODE = 4                           # Icp = icp_unit (4 + code), so 8 units at code 4


class ModelError(ValueError):
    """Parameters or a run that the behavioural model cannot use."""


# ==============================================================================
# Parameters
# ==============================================================================

# name: (lowest, highest) accepted, in the unit of the subcircuit
LIMITS = {
    "tune_a0":         (1e-3, 1.0),
    "tune_ab":         (-1.0, 1.0),
    "tune_a1":         (-1.0, 1.0),
    "tune_abv":        (-1.0, 1.0),
    "tune_a2":         (-1.0, 1.0),
    "tune_share":      (-2.0, 4.0),
    "tune_tau":        (1e-12, 1e-5),
    "pin_cap":         (0.0, 1e-10),
    "t_start":         (1e-12, 1e-5),
    "start_shift":     (-0.1, 0.1),
    "start_tau":       (1e-12, 1e-3),
    "sense_first":     (0, 1),
    "sense_alternate": (0, 1),
    "div_latency":     (1e-12, 5e-8),
    "div_delay":       (0.0, 2e-9),
    "dtc_offset":      (0.0, 2e-9),
    "dtc_lsb":         (1e-14, 2e-12),
    "dtc_inl":         (0.0, 1e-11),
    "dtc_inl_periods": (0.0, 64.0),
    "icp_unit":        (1e-6, 1e-3),
    "pump_mismatch":   (-0.2, 0.2),
    "leak":            (-1e-6, 1e-6),
    "pfd_reset":       (1e-11, 2e-9),
    "trim_step":       (1e-13, 2e-11),
    "trim_fixed":      (0, 15),
    "arb_offset":      (-5e-11, 5e-11),
    "c1":              (1e-13, 1e-9),
    "c2":              (1e-14, 1e-9),
    "r":               (10.0, 1e6),
    "vpreset":         (0.0, 2.5),
    "r_preset":        (1.0, 1e6),
    "tune_low_v":      (0.0, 2.5),
    "tune_high_v":     (0.0, 2.5),
    "edge_step":       (1e-14, 1e-10),
}


def parameters(**values):
    """.param lines of the subcircuit; every parameter must be given, finite and in range."""
    missing = sorted(set(LIMITS) - set(values))
    unknown = sorted(set(values) - set(LIMITS))
    if missing or unknown:
        raise ModelError(f"missing {missing}, unknown {unknown}")
    lines = []
    for name in LIMITS:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ModelError(f"{name} must be a number, not {value!r}")
        low, high = LIMITS[name]
        if not np.isfinite(value) or not low <= value <= high:
            raise ModelError(f"{name} = {value!r} is outside {low:g} to {high:g}")
        lines.append(f".param {name:<16}= {float(value):.12g}")
    if values["tune_low_v"] >= values["tune_high_v"]:
        raise ModelError("tune_low_v must lie below tune_high_v")
    return "\n".join(lines) + "\n"


def fit_tuning(points):
    """tune_* of 1/f^2 = a0 + ab b + (a1 + abv b) v + a2 v^2 (GHz) from (band, vtune, f_hz) points."""
    table = np.asarray(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 3:
        raise ModelError("give at least three (band, vtune, frequency) points")
    if not np.all(np.isfinite(table)) or np.any(table[:, 2] <= 0):
        raise ModelError("a tuning point is not a finite positive frequency")
    band, volts, ghz = table[:, 0], table[:, 1], table[:, 2] / 1e9
    inverse = 1.0 / ghz ** 2
    several = np.unique(band).size > 1
    columns = [np.ones_like(band), volts, volts ** 2]
    if several:
        columns += [band, band * volts]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ModelError("the points do not fix the tuning curve (too few vtune levels)")
    coefficients, *_ = np.linalg.lstsq(matrix, inverse, rcond=None)
    fitted = {"tune_a0": coefficients[0], "tune_a1": coefficients[1], "tune_a2": coefficients[2],
              "tune_ab": coefficients[3] if several else 0.0,
              "tune_abv": coefficients[4] if several else 0.0}
    return {name: float(value) for name, value in fitted.items()}


def frequency(tune, band, vtune):
    """Frequency in Hz of the fitted curve, as the oscillator computes it."""
    inverse = (tune["tune_a0"] + tune["tune_ab"] * band
               + (tune["tune_a1"] + tune["tune_abv"] * band) * vtune + tune["tune_a2"] * vtune ** 2)
    return 1e9 / np.sqrt(inverse)


def tuning_from_polynomial(tuning, band, window=(0.5, 2.0), points=31):
    """tune_* at one band from a polynomial f(vtune) in Hz, constant term first."""
    volts = np.linspace(window[0], window[1], points)
    f = np.polynomial.polynomial.polyval(volts, tuning)
    return fit_tuning([(band, v, x) for v, x in zip(volts, f)])


def lock_voltage(tune, band, target, window=(0.5, 2.0)):
    """vtune at which the fitted curve gives target; fails outside the window."""
    a = tune["tune_a2"]
    b = tune["tune_a1"] + tune["tune_abv"] * band
    c = tune["tune_a0"] + tune["tune_ab"] * band - 1.0 / (target / 1e9) ** 2
    roots = np.roots([a, b, c]) if abs(a) > 1e-15 else np.array([-c / b])
    roots = [r.real for r in np.atleast_1d(roots)
             if abs(r.imag) < 1e-12 and window[0] <= r.real <= window[1]]
    if not roots:
        raise ModelError(f"band {band} does not reach {target / 1e6:.2f} MHz inside {window} V")
    return min(roots, key=lambda r: abs(r - 1.25))


def tuning_dynamics(response):
    """tune_share, tune_tau and pin_cap of a tuning response dict (share, tau, pin_cap).

    None gives none of them.
    """
    if response is None:
        return {}
    try:
        return {"tune_share": float(response["share"]), "tune_tau": float(response["tau"]),
                "pin_cap": float(response["pin_cap"])}
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the tuning response {response!r} holds no share, tau and "
                         f"pin_cap") from error


# ==============================================================================
# Runs
# ==============================================================================

def spiceinit():
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing; build it with make all")
    return f"set num_threads=1\nosdi {OSDI}\n"


def run(deck, folder, files):
    """ngspice in batch on deck inside folder, beside files (name: text); gives CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    shutil.copyfile(SUBCIRCUIT, folder / SUBCIRCUIT.name)
    shutil.copyfile(deck, folder / Path(deck).name)
    for name, text in files.items():
        (folder / name).write_text(text)
    log_path = folder / (Path(deck).stem + ".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", Path(deck).name], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log_path.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines()
                if line.lstrip().startswith(("Error", "ERROR")) or "aborted" in line
                or "Timestep too small" in line or "failed!" in line]
    if os.waitstatus_to_exitcode(status) != 0 or problems:
        raise ModelError(f"{folder / Path(deck).name}: exit {os.waitstatus_to_exitcode(status)}; "
                         + "; ".join(problems[:4]))
    return usage.ru_utime + usage.ru_stime


def read_vcd(path):
    """Rising and falling times of every signal in an eprvcd file: name -> [(time, level)]."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} was not written")
    names, scale, now, changes = {}, None, None, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            units = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}
            if len(words) < 3 or words[2] not in units:
                raise ModelError(f"{path}: timescale {line!r} not read")
            scale = float(words[1]) * units[words[2]]
        elif words[0] == "$var":
            names[words[3]] = words[4]
        elif words[0].startswith("#"):
            now = int(words[0][1:])
        elif words[0][0] in "01xzXZ" and words[0][1:] in names and now is not None:
            changes.setdefault(names[words[0][1:]], []).append((now, words[0][0]))
    if scale is None or not names:
        raise ModelError(f"{path} holds no timescale or no signals")
    return {name: [(now * scale, level) for now, level in changes.get(name, [])]
            for name in names.values()}


def rising(changes, name):
    if name not in changes:
        raise ModelError(f"{name} is not in the recorded signals")
    return np.array([time for time, level in changes[name] if level == "1" and time > 0])


# ==============================================================================
# Measurements
# ==============================================================================

@dataclass
class Transient:
    edges: np.ndarray                  # reference rising edges judged
    errors: np.ndarray                 # feedback edge minus reference edge, s


def pair_edges(ref, fb, period=1 / REFERENCE):
    """fb minus ref at each ref edge that has an fb edge within half a period."""
    ref, fb = np.asarray(ref, dtype=float), np.asarray(fb, dtype=float)
    if ref.size < 3 or fb.size < 3:
        raise ModelError(f"too few edges: {ref.size} ref and {fb.size} fb")
    nearest = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    before, after = fb[nearest - 1], fb[nearest]
    closest = np.where(np.abs(after - ref) < np.abs(before - ref), after, before)
    error = closest - ref
    keep = np.abs(error) < period / 2
    return Transient(edges=ref[keep], errors=error[keep])


def agreement_pct(model, transistor, period=1 / REFERENCE, least=20):
    """Largest |model - transistor| error over the common response, in % of the initial step.

    Both transients are judged at the same reference edges counted from their
    own first judged edge, and the step is the transistor run's first error.
    """
    for name, transient in (("model", model), ("transistor", transistor)):
        if transient.edges.size != transient.errors.size or transient.edges.size == 0:
            raise ModelError(f"the {name} transient is empty or garbled")
        if not np.all(np.isfinite(transient.errors)):
            raise ModelError(f"the {name} transient holds an error that is not finite")
    step = transistor.errors[0]
    if abs(step) < 100e-12:
        raise ModelError(f"an initial step of {step * 1e12:.1f} ps is too small to judge")
    cycles_model = np.round((model.edges - model.edges[0]) / period).astype(int)
    cycles_transistor = np.round((transistor.edges - transistor.edges[0]) / period).astype(int)
    common, in_model, in_transistor = np.intersect1d(cycles_model, cycles_transistor,
                                                     return_indices=True)
    if common.size < least:
        raise ModelError(f"only {common.size} common cycles, at least {least} needed")
    difference = model.errors[in_model] - transistor.errors[in_transistor]
    return float(100.0 * np.max(np.abs(difference)) / abs(step))


def window_frequencies(edges, errors, target, window=250e-9):
    """Frequency over each window of edges, from the least-squares slope of the error.

    A feedback edge that falls later each cycle is a frequency below the
    target, so f = target / (1 + slope). Gives the window ends and frequencies.
    """
    edges, errors = np.asarray(edges, dtype=float), np.asarray(errors, dtype=float)
    if edges.size != errors.size or edges.size < 4 or target <= 0:
        raise ModelError("edges and errors are garbled or too few")
    if not (np.all(np.isfinite(errors)) and np.all(np.diff(edges) > 0)):
        raise ModelError("the errors are not finite or the edges do not increase")
    ends, frequencies = [], []
    for k in range(edges.size):
        inside = (edges > edges[k] - window) & (edges <= edges[k])
        if edges[k] - edges[0] < window or np.count_nonzero(inside) < 4:
            continue
        slope = np.polyfit(edges[inside], errors[inside], 1)[0]
        ends.append(edges[k])
        frequencies.append(target / (1 + slope))
    if not ends:
        raise ModelError(f"the edges span less than one window of {window * 1e9:.0f} ns")
    return np.array(ends), np.array(frequencies)


def relock_time(starts, frequencies, wake, target, ppm=10.0, hold=1e-6):
    """Time from wake to the start of the first cycle after which every cycle stays within ppm.

    starts and frequencies are cycle starts and cycle-mean frequencies; the
    run must go on for hold after that cycle, or the result is undecided.
    """
    starts, frequencies = np.asarray(starts, dtype=float), np.asarray(frequencies, dtype=float)
    if starts.size != frequencies.size or starts.size < 2 or target <= 0:
        raise ModelError("cycle starts and frequencies are garbled")
    after = starts >= wake
    starts, frequencies = starts[after], frequencies[after]
    if starts.size == 0:
        raise ModelError("no cycle after the wake")
    outside = np.abs(frequencies / target - 1.0) > ppm * 1e-6
    if outside[-1]:
        raise ModelError(f"the last cycle is still {1e6 * (frequencies[-1] / target - 1):.1f} ppm off")
    last = np.nonzero(outside)[0]
    first_inside = last[-1] + 1 if last.size else 0
    if starts[-1] - starts[first_inside] < hold:
        raise ModelError("the run ends before the frequency has held inside its window")
    return float(starts[first_inside] - wake)


# ==============================================================================
# Phase-step response for the comparison with the transistors
# ==============================================================================

def modulator_outputs(n, gain, count):
    """P and code of the first count outputs of the first-order modulator after reset.

    Output j carries the carry of add j - 1 and the code of add j - 2, because
    a count opened with one P ends on the code of the same residue a cycle
    later. Both are zero-based, with p_int and code 0 before the first add.
    """
    p = n - PRESCALE
    p_int = int(np.floor(p))
    frac = int(round((p - p_int) * 2 ** FRACTION_BITS))
    k = np.arange(count + 1, dtype=np.int64)
    total = k * frac
    carries = np.diff(total >> FRACTION_BITS)
    residue = total[1:] & (2 ** FRACTION_BITS - 1)
    code = (residue * gain) >> (FRACTION_BITS + GAIN_BITS - CODE_BITS)
    p_out = np.concatenate([[p_int], p_int + carries[:count - 1]])
    code_out = np.concatenate([[0, 0], code[:count - 2]])
    return p_out.astype(int), code_out.astype(int)


def pwl_bits(name, width, times, values, high=1.0, edge=50e-12):
    """PWL sources of a bus that takes values[k] from times[k] on."""
    lines = []
    for bit in range(width):
        levels = [(int(v) >> bit) & 1 for v in values]
        points = [f"0 {levels[0] * high:g}"]
        for time, previous, level in zip(times[1:], levels[:-1], levels[1:]):
            if level != previous:
                points += [f"{time:.12g} {previous * high:g}", f"{time + edge:.12g} {level * high:g}"]
        lines.append(f"V{name}{bit} {name}{bit}_level 0 PWL({' '.join(points)})")
    return "\n".join(lines) + "\n"


def step_response(plan, filter_rc, icp, start_error, first_rise, stop, folder, n=30.3,
                  vtune_start=None, extra=None, response=None):
    """Model run from the settling run's start; gives its Transient and CPU seconds.

    plan holds band, tuning (f(vtune) in Hz, constant term first),
    divider_delay, dtc_lsb, dtc_offset and gain, as the loop bench's Plan.
    response is the tuning response of benches/tuning_step.py (share and
    tau are used); without it the oscillator follows vtune at once.
    The first feedback edge lands start_error after the second reference
    edge, with vtune at vtune_start (the lock voltage when None) and the
    pump enabled half a period after the first reference edge.
    """
    period = 1 / REFERENCE
    if hasattr(filter_rc, "r"):
        r, c1, c2 = filter_rc.r, filter_rc.c1, filter_rc.c2
    else:
        r, c1, c2 = filter_rc
    tune = tuning_from_polynomial(plan.tuning, plan.band)
    target = n * REFERENCE
    vtune_lock = lock_voltage(tune, plan.band, target)
    vtune_start = vtune_lock if vtune_start is None else vtune_start
    values = dict(DEFAULTS, **tune, div_delay=plan.divider_delay, dtc_lsb=plan.dtc_lsb,
                  dtc_offset=plan.dtc_offset, icp_unit=icp / (4 + ICP_CODE), c1=c1, c2=c2, r=r,
                  vpreset=vtune_start)
    values.update(tuning_dynamics(response))
    values.update(extra or {})

    # release so that the first count, 16 + p_int cycles at vtune_start, ends start_error late
    cycles = int(np.ceil(stop / period)) + 2
    f_start = frequency(tune, plan.band, vtune_start)
    first_fb = first_rise + period + start_error
    release = (first_fb - (PRESCALE + np.floor(n - PRESCALE)) / f_start - values["div_latency"]
               - plan.divider_delay - plan.dtc_offset)
    if release < 0.2e-9:
        raise ModelError(f"the start error {start_error * 1e12:.0f} ps needs a release before t = 0")
    enable = first_rise + 0.5 * period

    # The modulator leaves reset a quarter period after the first reference
    # edge and presents its first output on the falling edge after the next
    # rise, as in the settling run.
    falls = first_rise + period / 2 + period * np.arange(1, cycles + 1)
    times = np.concatenate([[0.0], falls])
    p_out, code_out = modulator_outputs(n, plan.gain, cycles)
    p_int = int(np.floor(n - PRESCALE))
    controls = (pwl_bits("p", 4, times, np.concatenate([[p_int], p_out]))
                + pwl_bits("code", CODE_BITS, times, np.concatenate([[0], code_out])))

    def simulate(release, until):
        timing = (f".param t_first_rise = {first_rise:.12g}\n.param t_release = {release:.12g}\n"
                  f".param t_enable = {enable:.12g}\n.param t_stop = {until:.12g}\n"
                  f".param vtune_start = {vtune_start:.12g}\n.param band_code = {plan.band}\n")
        cpu = run(STEP_DECK, folder, {"params.cir": parameters(**values) + timing,
                                      "controls.cir": controls})
        changes = read_vcd(Path(folder) / "step.vcd")
        return rising(changes, "ref"), rising(changes, "fb"), cpu

    # A short run finds how late the first edge lands against the estimate
    # above (the count starts on the ramp of the release), and the release
    # is moved by that much.
    ref, fb, cpu_short = simulate(release, first_fb + period / 2)
    if fb.size < 1 or ref.size < 2:
        raise ModelError("the short run gave no first feedback edge")
    release -= fb[0] - ref[ref < fb[0] + period / 2][-1] - start_error
    ref, fb, cpu = simulate(release, stop)
    cpu += cpu_short
    transient = pair_edges(ref, fb, period)
    transient = Transient(transient.edges[transient.edges > first_rise + 0.5 * period],
                          transient.errors[transient.edges > first_rise + 0.5 * period])
    return transient, cpu


# Typical values of the parameters that a run does not measure (see the notes)
DEFAULTS = {
    "tune_a0": 0.07, "tune_ab": 0.0, "tune_a1": 0.0, "tune_abv": 0.0, "tune_a2": 0.0,
    "tune_share": 1.0, "tune_tau": 1e-9, "pin_cap": 2.77e-12,
    "t_start": 100e-9, "start_shift": 0.0, "start_tau": 100e-9,
    "sense_first": 1, "sense_alternate": 0,
    "div_latency": 1e-9, "div_delay": 400e-12, "dtc_offset": 100e-12, "dtc_lsb": 0.4e-12,
    "dtc_inl": 0.0, "dtc_inl_periods": 1.0,
    "icp_unit": 62.5e-6, "pump_mismatch": 0.0, "leak": 0.0, "pfd_reset": 600e-12,
    "trim_step": 2.5e-12, "trim_fixed": 7, "arb_offset": 0.0,
    "c1": 49.1e-12, "c2": 3.26e-12, "r": 8.67e3,
    "vpreset": 1.25, "r_preset": 2e3, "tune_low_v": 0.6, "tune_high_v": 1.9,
    "edge_step": 0.2e-12,
}
