# ------------------------------------------------------------------------------
# measure.py               zero crossings, frequency, phase and spurs
# ------------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


class ShortRecord(MeasureError):
    """A record too short for the time constant it holds."""


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if t.size < 3:
        raise MeasureError("fewer than three points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


# ==============================================================================
# Crossings and frequency
# ==============================================================================

def crossings(t, v, level=0.0, direction=1):
    """Times at which v crosses level (direction +1 rising, -1 falling), interpolated."""
    t, v = _trace(t, v)
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    x = direction * (v - level)
    index = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    share = x[index] / (x[index] - x[index + 1])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level=0.0, cycles=None):
    """Mean frequency over whole cycles between rising crossings (the last cycles if given)."""
    edges = crossings(t, v, level, 1)
    if cycles is not None:
        edges = edges[-(cycles + 1):]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising crossings")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ==============================================================================
# Phase between two waveforms
# ==============================================================================

def phase_deg(t, first, second, level=0.0, cycles=None, direction=1):
    """Signed phase by which second lags first, per cycle of first, in (-180, 180].

    direction picks the crossings of both waveforms, +1 rising and -1 falling.
    """
    a = crossings(t, first, level, direction)
    b = crossings(t, second, level, direction)
    if a.size < 3 or b.size < 2:
        edge = "rising" if direction == 1 else "falling"
        raise MeasureError(f"too few {edge} crossings ({a.size} and {b.size})")
    phases = []
    for start, end in zip(a[:-1], a[1:]):
        inside = b[(b >= start) & (b < end)]
        if inside.size != 1:
            continue
        lag = 360.0 * (inside[0] - start) / (end - start)
        phases.append(lag - 360.0 if lag > 180.0 else lag)
    if len(phases) < 2:
        raise MeasureError("fewer than two cycles hold exactly one edge of the second waveform")
    phases = np.array(phases)
    if cycles is not None:
        phases = phases[-cycles:]
    spread = np.ptp(phases)
    if spread > 90.0:
        raise MeasureError(f"phase wraps or jumps by {spread:.1f} degrees within the window")
    return float(np.mean(phases))


def quadrature_error_deg(phases):
    """Worst deviation from 90 degrees over samples, either sense."""
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise MeasureError("no finite phase")
    return float(np.max(np.abs(np.abs(phases) - 90.0)))


# ==============================================================================
# Spectra and spurs
# ==============================================================================

def resample(t, v, points):
    """The waveform on a uniform grid over its own span."""
    t, v = _trace(t, v)
    grid = np.linspace(t[0], t[-1], points)
    return grid, np.interp(grid, t, v)


def tone_dbc(t, v, carrier, offset):
    """Worse of the two sidebands at carrier +- offset, in dB below the carrier.

    The window should hold a whole number of offset periods; a Blackman-Harris
    window and a peak search of three bins either side of each tone are used.
    """
    t, v = _trace(t, v)
    if carrier <= 0 or offset <= 0 or offset >= carrier:
        raise MeasureError("carrier and offset must be positive, offset below carrier")
    span = t[-1] - t[0]
    if span * offset < 2:
        raise MeasureError("the window holds fewer than two offset periods")
    points = int(2 ** np.ceil(np.log2(max(8 * carrier * span, 1024))))
    grid, uniform = resample(t, v, points)
    uniform = uniform - np.mean(uniform)
    window = _blackman_harris(points)
    spectrum = np.abs(np.fft.rfft(uniform * window))
    step = 1.0 / (grid[1] - grid[0]) / points

    def peak(f):
        centre = int(round(f / step))
        if centre < 4 or centre > spectrum.size - 4:
            raise MeasureError(f"{f:.4g} Hz lies outside the spectrum")
        return np.max(spectrum[centre - 3:centre + 4])

    reference = peak(carrier)
    if reference <= 0:
        raise MeasureError("no carrier")
    worst = max(peak(carrier - offset), peak(carrier + offset))
    return float(20.0 * np.log10(worst / reference))


def _blackman_harris(points):
    n = np.arange(points)
    x = 2.0 * np.pi * n / (points - 1)
    return (0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x)
            - 0.01168 * np.cos(3 * x))


def amplitude(t, v, frequency):
    """Peak amplitude of the component of v at frequency, over whole periods of it.

    The window runs from the first sample over the largest whole number of
    periods; other tones that complete whole periods in it do not leak in.
    """
    t, v = _trace(t, v)
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    periods = int(np.floor((t[-1] - t[0]) * frequency + 1e-9))
    if periods < 1:
        raise MeasureError("the waveform holds less than one period")
    end = t[0] + periods / frequency
    points = max(64 * periods, 1024)
    grid = np.linspace(t[0], end, points, endpoint=False)
    uniform = np.interp(grid, t, v)
    phasor = np.mean(uniform * np.exp(-2j * np.pi * frequency * (grid - t[0])))
    return float(2.0 * np.abs(phasor))


def ripple_spur_dbc(amplitude, kv, offset):
    """Sideband of a tuning ripple (peak volts at offset) through Kv, narrowband FM."""
    if amplitude < 0 or kv <= 0 or offset <= 0:
        raise MeasureError("ripple, Kv and offset must be positive")
    beta = kv * amplitude / offset
    if beta == 0:
        return -np.inf
    return float(20.0 * np.log10(beta / 2.0))


def worst(values):
    """Largest of several figures, refusing an empty or non-finite set."""
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite value to pick from")
    return float(np.max(values))


# ==============================================================================
# Cycle counts
# ==============================================================================

def counts(clock, marks):
    """Rising clock edges in each interval [marks[i], marks[i + 1])."""
    clock = np.asarray(clock, dtype=float)
    marks = np.asarray(marks, dtype=float)
    for name, edges in (("clock", clock), ("marks", marks)):
        if edges.ndim != 1 or edges.size < 2:
            raise MeasureError(f"{name} needs at least two edges")
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasureError(f"{name} edges are not finite and increasing")
    if marks[0] < clock[0] or marks[-1] > clock[-1]:
        raise MeasureError("the marks reach outside the clock record")
    return np.diff(np.searchsorted(clock, marks))


# ==============================================================================
# Tuning response
# ==============================================================================

def edges(t, v, level=0.0):
    """Rising and falling crossings in time order, one every half cycle."""
    return np.sort(np.concatenate([crossings(t, v, level, 1), crossings(t, v, level, -1)]))


def extra_phase(stepped, still, at, tolerance=1e-13):
    """Cycles by which the stepped run leads the still one, at each edge of still after at.

    Both are edge lists from edges(). The two runs must be the same run up
    to at, so the edges before it must agree within tolerance (s).
    """
    stepped, still = np.asarray(stepped, dtype=float), np.asarray(still, dtype=float)
    for name, times in (("stepped", stepped), ("still", still)):
        if times.ndim != 1 or times.size < 8 or not np.all(np.isfinite(times)) \
                or np.any(np.diff(times) <= 0):
            raise MeasureError(f"the {name} edges are too few, not finite or not increasing")
    before = np.count_nonzero(still < at)
    if before < 4 or np.count_nonzero(stepped < at) != before:
        raise MeasureError("the runs do not hold the same edges before the step")
    if np.max(np.abs(stepped[:before] - still[:before])) > tolerance:
        raise MeasureError("the runs differ before the step")
    after = (still > at) & (still < stepped[-1])
    if np.count_nonzero(after) < 8:
        raise MeasureError("fewer than eight edges after the step")
    index = np.interp(still[after], stepped, np.arange(stepped.size))
    return still[after], (index - np.nonzero(after)[0]) / 2.0


def step_phase(u, gain, share, tau):
    """Extra cycles u seconds after a frequency step gain (Hz) of which share acts at once."""
    return gain * (u - (1.0 - share) * tau * (1.0 - np.exp(-u / tau)))


def tuning_response(time, extra, at, step, spans=4.0, misfit=0.02):
    """Kv (Hz/V), the share that acts at once and tau (s) from the extra phase of a step.

    The frequency follows f0 + Kv step (a + (1 - a)(1 - exp(-u / tau))), so
    the extra phase is step_phase(). The record after the step must span
    spans times tau, and the fit must leave an rms misfit under misfit of
    the last extra phase.
    """
    time, extra = np.asarray(time, dtype=float), np.asarray(extra, dtype=float)
    if time.ndim != 1 or time.shape != extra.shape or time.size < 8:
        raise MeasureError("the extra phase is garbled or holds fewer than eight points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(extra))) or np.any(np.diff(time) <= 0):
        raise MeasureError("the extra phase is not finite or its times do not increase")
    if not (np.isfinite(step) and step != 0):
        raise MeasureError("the step must be a finite voltage other than zero")
    u = time - at
    if u[0] <= 0:
        raise MeasureError("the extra phase starts before the step")
    span = u[-1]
    if abs(extra[-1]) < 1e-3:
        raise MeasureError(f"the step moved the phase by only {extra[-1]:.2g} cycles")

    # start from the end slope and the slope over the first tenth
    from scipy.optimize import least_squares
    tail = u > 0.7 * span
    head = u < 0.1 * span
    gain = np.polyfit(u[tail], extra[tail], 1)[0]
    share = np.clip(np.polyfit(u[head], extra[head], 1)[0] / gain, -1.0, 3.0) if gain else 1.0

    def residual(x):
        return step_phase(u, x[0], x[1], np.exp(x[2])) - extra

    scale = abs(extra[-1])
    found = least_squares(residual, [gain, share, np.log(span / 8)],
                          bounds=([-np.inf, -2.0, np.log(1e-12)], [np.inf, 4.0, np.log(10 * span)]),
                          x_scale=[abs(gain), 1.0, 1.0], xtol=1e-12, ftol=1e-12, max_nfev=400)
    gain, share, tau = found.x[0], found.x[1], float(np.exp(found.x[2]))
    rms = float(np.sqrt(np.mean(found.fun ** 2)))
    if not found.success or rms > misfit * scale:
        raise MeasureError(f"the extra phase does not follow one time constant "
                           f"(rms misfit {rms / scale:.3f} of its end)")
    if span < spans * tau:
        raise ShortRecord(f"a record of {span * 1e9:.1f} ns is too short for tau "
                           f"{tau * 1e9:.1f} ns")
    kv = gain / step
    if kv <= 0:
        raise MeasureError(f"the settled gain {kv:.3g} Hz/V is not positive")
    return float(kv), float(share), tau


# ==============================================================================
# Tuning pin
# ==============================================================================

def charge(t, i):
    """Running integral of a current (C), from the first point."""
    t, i = _trace(t, i)
    return t, np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])


def pin_capacitance(stepped, still, at, step, settle=0.5, spread=0.05):
    """Capacitance (F) of a pin from its charge with and without a voltage step at at.

    stepped and still are (time, running charge) pairs. The step's charge is
    their difference after at, which leaves out what the pin draws while the
    circuit drifts from its start. It is read as the mean over the last
    settle of the record, over which it must stay within spread of that mean.
    """
    if not (np.isfinite(step) and step != 0):
        raise MeasureError("the step must be a finite voltage other than zero")
    runs = [_trace(*run) for run in (stepped, still)]
    end = min(run[0][-1] for run in runs)
    if not all(run[0][0] < at for run in runs) or end <= at:
        raise MeasureError("the pin charges do not span the step")
    grid = np.linspace(at, end, 400)
    extra = np.interp(grid, *runs[0]) - np.interp(grid, *runs[1])
    extra -= extra[0]
    tail = extra[grid >= end - settle * (end - at)]
    mean = float(np.mean(tail))
    if mean / step <= 0:
        raise MeasureError(f"the step drew {mean:.3g} C, not a charge of its own sign")
    if np.max(np.abs(tail - mean)) > spread * abs(mean):
        raise MeasureError(f"the pin charge moves by {np.ptp(tail) / abs(mean):.1%} "
                           f"over the end of the record")
    return mean / step
