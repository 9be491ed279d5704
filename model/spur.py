# ------------------------------------------------------------------------------
# spur.py                  DTC residual, sign-sign LMS and fractional spurs
# ------------------------------------------------------------------------------

from functools import lru_cache

import numpy as np
from scipy.signal.windows import flattop

REFERENCE     = 125e6
FRACTION_BITS = 20
GAIN_BITS     = 12
CODE_BITS     = 10
PRESCALE      = 16
WINDOW_LEAST  = 32         # cycles an LMS window holds at least
RECORD        = 2 ** 16    # cycles in the spectrum
SETTLED       = 100        # windows judged for a settled gain
WANDER        = 8          # gain steps the settled gain may span


class SpurError(ValueError):
    """Inputs that give no meaningful residual or spectrum."""


class Unsettled(SpurError):
    """The LMS gain still spans more than WANDER steps after the last window.

    gains holds every gain word of its last SETTLED windows, where it
    wanders and where a spur is judged.
    """

    def __init__(self, message, gains):
        super().__init__(message)
        self.gains = gains


# ==============================================================================
# Modulator
# ==============================================================================

def fraction_word(n):
    """20-bit fraction of the division ratio."""
    if not (np.isfinite(n) and 29 <= n < 32):
        raise SpurError(f"N = {n} is outside the divider's reach")
    word = int(round((n - np.floor(n)) * 2 ** FRACTION_BITS))
    return word % 2 ** FRACTION_BITS


def residues(n, cycles):
    """Accumulator residue after each reference cycle, as 20-bit integers."""
    return residues_of_word(fraction_word(n), cycles)


def residues_of_word(word, cycles):
    k = np.arange(1, cycles + 1, dtype=np.int64)
    return (k * word) & (2 ** FRACTION_BITS - 1)


def codes(accumulator, gain):
    """DTC code of the modulator, residue x gain / 4."""
    return (accumulator * int(gain)) >> (FRACTION_BITS + GAIN_BITS - CODE_BITS)


# ==============================================================================
# Residual timing error
# ==============================================================================

def timing_error(delays, accumulator, gain, period):
    """Delay of each code less the residue's share of a period, in seconds.

    delays holds the DTC delay of every code. The constant part is left in;
    the loop removes it.
    """
    code = codes(accumulator, gain)
    if code.max() >= len(delays):
        raise SpurError(f"gain {gain} asks for code {code.max()}, past the DTC")
    return delays[code] - delays[0] - accumulator / 2 ** FRACTION_BITS * period


def windows(accumulator):
    """(start, stop) of LMS windows: at least WINDOW_LEAST cycles, residue balanced about one half."""
    side = np.where(np.asarray(accumulator) >= 2 ** (FRACTION_BITS - 1), 1, -1)
    balance = np.concatenate([[0], np.cumsum(side)])

    # each window ends at the first later index with the balance it started at
    order = np.argsort(balance, kind="stable")
    ordered = balance[order]
    bounds, start = [], 0
    while True:
        level = balance[start]
        first = np.searchsorted(ordered, level, side="left")
        last = np.searchsorted(ordered, level, side="right")
        k = first + np.searchsorted(order[first:last], start + WINDOW_LEAST)
        if k >= last:
            return bounds
        stop = int(order[k])
        bounds.append((start, stop))
        start = stop


@lru_cache(maxsize=64)
def _windows_of(word, cycles):
    return windows(residues_of_word(word, cycles))


def converge(delays, n, gain, offset, windows_most=6000):
    """Sign-sign LMS on the gain word, windowed as the logic does.

    offset is the arbiter threshold less the pump's zero (s). Each window
    takes its mean error as the loop's lock point, since the loop integrates
    the pump charge to zero. Returns the gain word and the residual of the
    last RECORD cycles. Raises Unsettled, with the gains it visited last, if
    the gain never settles, and SpurError if it rails.
    """
    period = 1.0 / (n * REFERENCE)
    span = RECORD * 8
    accumulator = residues(n, span)
    bounds = _windows_of(fraction_word(n), span)
    if not bounds:
        return int(gain), _record(delays, n, gain, period)

    gain = int(gain)
    history = []
    position = 0
    for count in range(windows_most):
        start, stop = bounds[position]
        part = accumulator[start:stop]
        error = timing_error(delays, part, gain, period)
        error = error - error.mean()
        late = np.where(error > offset, 1, -1)
        side = np.where(part >= 2 ** (FRACTION_BITS - 1), 1, -1)
        vote = int(np.sum(late * side))
        gain -= int(np.sign(vote))
        if not 0 < gain < 2 ** GAIN_BITS:
            raise SpurError(f"the LMS gain railed at {gain}")
        history.append(gain)
        if len(history) >= SETTLED:
            last = np.array(history[-SETTLED:])
            half = SETTLED // 2
            if np.ptp(last) <= WANDER and abs(last[half:].mean() - last[:half].mean()) <= 2:
                return gain, _record(delays, n, gain, period)
        position = (position + 1) % len(bounds)
    last = history[-SETTLED:]
    raise Unsettled(f"the LMS gain did not settle in {windows_most} windows, "
                    f"spanning {min(last)} to {max(last)} over the last {len(last)}",
                    sorted(set(last)))


def wander(delays, n, gains):
    """Residual of the last RECORD cycles at each gain an unsettled LMS visits."""
    period = 1.0 / (n * REFERENCE)
    return [(int(gain), _record(delays, n, gain, period)) for gain in gains]


def _record(delays, n, gain, period):
    accumulator = residues(n, RECORD)
    error = timing_error(delays, accumulator, gain, period)
    return error - error.mean()


# ==============================================================================
# Spectrum
# ==============================================================================

def tones(error, rate=REFERENCE, least=1e-16):
    """Frequencies (Hz) and peak amplitudes (s) of the lines of a sampled error.

    A flat-top window keeps the amplitude within 0.02 dB wherever the line
    falls between bins. Lines are local maxima above least.
    """
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 1024 or not np.all(np.isfinite(error)):
        raise SpurError("the error record must be 1024 or more finite samples")
    window = _flattop(error.size)
    spectrum = 2 * np.abs(np.fft.rfft((error - error.mean()) * window)) / window.sum()
    frequency = np.fft.rfftfreq(error.size, 1.0 / rate)
    inner = spectrum[1:-1]
    peak = (inner >= spectrum[:-2]) & (inner > spectrum[2:]) & (inner > least)
    index = np.nonzero(peak)[0] + 1
    index = index[frequency[index] > 0]
    return frequency[index], spectrum[index]


@lru_cache(maxsize=4)
def _flattop(size):
    window = flattop(size, sym=False)
    window.flags.writeable = False
    return window


def sideband_dbc(amplitude, carrier):
    """Sideband of a timing modulation of this peak amplitude (s), narrowband PM."""
    beta = 2 * np.pi * carrier * np.asarray(amplitude, dtype=float)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(beta / 2)


def worst_spur(error, carrier, transfer=None):
    """Worst line of the output spectrum (dBc) and its offset (Hz).

    transfer(f) is G of the loop; without it the lines are read before loop
    shaping.
    """
    if not (np.isfinite(carrier) and carrier > 0):
        raise SpurError("the carrier must be positive")
    frequency, amplitude = tones(error)
    if frequency.size == 0:
        return -np.inf, 0.0
    if transfer is not None:
        amplitude = amplitude * np.abs(transfer(frequency))
    level = sideband_dbc(amplitude, carrier)
    k = int(np.argmax(level))
    return float(level[k]), float(frequency[k])
