# ------------------------------------------------------------------------------
# noise.py                 ISF, source spectra and integrated jitter
# ------------------------------------------------------------------------------

"""Phase noise by source, an estimate from simulated sensitivities.

The oscillator follows the impulse sensitivity function: a charge dq across
the tank at phase x of the cycle shifts the phase by k(x) dq, so a white
noise current of one-sided density Si gives S_phi = k_rms^2 Si / (2 pi f)^2
(one-sided), and L(f) = S_phi / 2. Every S below is one-sided in rad^2/Hz.
"""

import numpy as np

from model import measure

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    """Inputs that give no meaningful noise figure."""


# ==============================================================================
# Impulse sensitivity from kicks
# ==============================================================================

def kick_response(t, v, kicks, skip=3, order=3):
    """Phase within the cycle (rad) and phase shift (rad) of each kick.

    Every rising crossing after the first kick, less the skip crossings that
    follow each kick while the swing recovers, is fitted at once with a
    polynomial drift in the cycle count and one step at each kick. A delayed
    waveform reads as a negative shift.
    """
    rising = measure.crossings(t, v, 0.0, 1)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 1 or rising.size < 8:
        raise NoiseError(f"{kicks.size} kicks and {rising.size} rising crossings")
    index = np.searchsorted(rising, kicks)
    if index[0] < skip + 1 or index[-1] + 2 * skip > rising.size or np.any(np.diff(index) <= skip + 1):
        raise NoiseError("the kicks have too few crossings between and around them")
    begin = index[0] - skip - 1
    cycles = np.arange(begin, rising.size)
    keep = np.ones(cycles.size, dtype=bool)
    for k in index:
        keep &= ~((cycles >= k) & (cycles < k + skip))
    x = (cycles - cycles.mean()) / max(np.ptp(cycles), 1)
    columns = [x ** p for p in range(order + 1)]
    columns += [(cycles >= k).astype(float) for k in index]
    design = np.column_stack(columns)[keep]
    solution, *_ = np.linalg.lstsq(design, rising[cycles[keep]], rcond=None)
    period = float(np.median(np.diff(rising[begin:])))
    if not period > 0:
        raise NoiseError("the crossings do not advance")
    shifts = -2 * np.pi * solution[order + 1:] / period
    phases = 2 * np.pi * ((kicks - rising[index - 1]) / period % 1.0)
    return phases, shifts


def isf_rms(phases, shifts, charge):
    """rms of the phase shift per unit charge over the cycle (rad/C), and its mean."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.size < 8 or phases.shape != shifts.shape:
        raise NoiseError("at least eight kicks, each with a phase and a shift, are needed")
    if not (np.all(np.isfinite(shifts)) and charge != 0 and np.isfinite(charge)):
        raise NoiseError("shifts must be finite and the charge nonzero")
    order = np.argsort(phases)
    x = np.concatenate([phases[order], [phases[order][0] + 2 * np.pi]])
    y = np.concatenate([shifts[order], [shifts[order][0]]]) / charge
    gaps = np.diff(x)
    if gaps.max() > np.pi / 2:
        raise NoiseError(f"the kicks leave a gap of {np.degrees(gaps.max()):.0f} degrees")
    # trapezoidal mean over one cycle
    mean_square = np.sum(gaps * (y[:-1] ** 2 + y[1:] ** 2) / 2) / (2 * np.pi)
    mean = np.sum(gaps * (y[:-1] + y[1:]) / 2) / (2 * np.pi)
    return float(np.sqrt(mean_square)), float(mean)


# ==============================================================================
# Open-loop source spectra
# ==============================================================================

def oscillator(f, k_rms, current_density, tanks=2):
    """S_phi of the free-running oscillator from white tank noise in each tank."""
    f = np.asarray(f, dtype=float)
    return tanks * k_rms ** 2 * current_density / (2 * np.pi * f) ** 2


def reference(f, floor_dbc=-150.0, at_1khz_dbc=-130.0):
    """S_phi of the crystal assumed at the reference input (flicker of phase to its floor)."""
    f = np.asarray(f, dtype=float)
    single = np.maximum(10 ** (at_1khz_dbc / 10) * (1e3 / f) ** 2, 10 ** (floor_dbc / 10))
    return 2 * single


def pump(f, measured_f, measured_density, on_time, period, icp):
    """S_phi at the detector input from pump noise (A^2/Hz, read at measured_f)
    flowing for on_time of each period."""
    measured_f = np.asarray(measured_f, dtype=float)
    measured_density = np.asarray(measured_density, dtype=float)
    if measured_f.size < 2 or np.any(measured_density <= 0) or not np.all(np.isfinite(measured_density)):
        raise NoiseError("the pump noise must be positive at two or more frequencies")
    if not (0 < on_time < period and icp > 0):
        raise NoiseError("the on-time must lie inside the period and the pump current be positive")
    density = np.exp(np.interp(np.log(f), np.log(measured_f), np.log(measured_density)))
    return density * (on_time / period) / (icp / (2 * np.pi)) ** 2


def resistor(f, filter_, kv, temperature):
    """Open-loop S_phi at the oscillator from the filter resistor's thermal noise."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z1 = 1 / (s * filter_.c1)
    z2 = 1 / (s * filter_.c2)
    share = np.abs(z2 / (filter_.r + z1 + z2)) ** 2
    return 4 * BOLTZMANN * temperature * filter_.r * share * (kv / np.asarray(f)) ** 2


# ==============================================================================
# Closed loop and jitter
# ==============================================================================

def shaped(f, model, at_input=None, at_oscillator=None):
    """Output S_phi: input sources through N G, oscillator sources through 1 - G."""
    g = model.transfer(f)
    out = np.zeros_like(np.asarray(f, dtype=float))
    if at_input is not None:
        out = out + at_input * np.abs(model.n * g) ** 2
    if at_oscillator is not None:
        out = out + at_oscillator * np.abs(1 - g) ** 2
    return out


def jitter(f, s_phi, carrier, band=(10e3, 30e6)):
    """rms jitter (s) of S_phi integrated over band."""
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.shape != s_phi.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies must rise and match the spectrum")
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0):
        raise NoiseError("the spectrum must be finite and non-negative")
    if f[0] > band[0] * 1.0001 or f[-1] < band[1] * 0.9999:
        raise NoiseError("the spectrum does not cover the band")
    inside = (f >= band[0] * 0.9999) & (f <= band[1] * 1.0001)
    power = np.trapezoid(s_phi[inside], f[inside])
    return float(np.sqrt(power) / (2 * np.pi * carrier))


def frequencies(points=400, band=(10e3, 30e6)):
    return np.geomspace(band[0], band[1], points)
