# ------------------------------------------------------------------------------
# tuning.py                bands in use, lock voltages and Kv
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


class TuningError(ValueError):
    """Band frequencies that cannot give a lock point."""


WINDOW = (0.6, 1.9)        # window rule of the band logic
PRESET = 1.25              # tuning voltage during the band search

# A band beside those in use is read once, from its start, while the frequency
# still runs up to about 1 MHz high, so it must miss the target by this much.
EDGE_MARGIN = 1.5e6


@dataclass(frozen=True)
class LockPoint:
    target: float          # Hz
    band: int
    vtune: float
    kv: float              # Hz/V


def curve(levels, frequencies):
    """Cubic fit f(v) of one band, as a numpy Polynomial."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.shape != frequencies.shape or levels.size < 4:
        raise TuningError("a band needs at least four levels with one frequency each")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise TuningError("band frequencies must be positive and finite")
    if np.any(np.diff(frequencies) <= 0):
        raise TuningError("band frequency does not rise with vtune at every level")
    return np.polynomial.Polynomial.fit(levels, frequencies, 3)


def searched_band(table, levels, target):
    """Band whose frequency at the preset voltage lies nearest the target."""
    at = {band: curve(levels, f)(PRESET) for band, f in table.items()}
    return min(at, key=lambda band: abs(at[band] - target))


def misses(edges, band, target, below, window=WINDOW, margin=EDGE_MARGIN):
    """Whether a band read only at one window end misses the target by more than margin.

    edges holds {band: {level: frequency}}. The band next below the holding
    set in code runs higher, so it must start above the target at the low
    window end. The band next above must end below it at the high end.
    """
    readings = edges.get(band, {})
    if below:
        return window[0] in readings and readings[window[0]] > target + margin
    return window[1] in readings and readings[window[1]] < target - margin


def covering(table, levels, target, window=WINDOW, edges=None):
    """Bands that hold the target inside the window, and whether the set is closed.

    The set is closed when the bands on either side of it miss the target,
    measured in full or at the window end that decides (edges), or it ends
    at code 0 or 31.
    """
    edges = edges or {}
    holding = []
    for band, frequencies in table.items():
        fit = curve(levels, frequencies)
        if fit(window[0]) <= target <= fit(window[1]):
            holding.append(band)
    holding.sort()
    if not holding:
        return [], False
    closed = all(edge in (0, 31) or neighbour in table
                 or misses(edges, neighbour, target, below, window)
                 for edge, neighbour, below in ((holding[0], holding[0] - 1, True),
                                                (holding[-1], holding[-1] + 1, False)))
    return holding, closed


def lock_point(levels, frequencies, band, target, window=WINDOW):
    """Tuning voltage of the target on one band and Kv there."""
    fit = curve(levels, frequencies)
    roots = [r.real for r in (fit - target).roots()
             if abs(r.imag) < 1e-9 and window[0] - 1e-9 <= r.real <= window[1] + 1e-9]
    if not roots:
        raise TuningError(f"band {band} does not reach {target / 1e6:.1f} MHz in the window")
    vtune = min(roots, key=lambda r: abs(r - PRESET))
    kv = float(fit.deriv()(vtune))
    if kv <= 0:
        raise TuningError(f"band {band} has Kv {kv:.3g} Hz/V at {vtune:.3f} V")
    return LockPoint(target=target, band=band, vtune=float(vtune), kv=kv)


def lock_points(table, levels, targets, edges=None):
    """Every lock point that the band search and the window rule can leave."""
    points = []
    for target in targets:
        bands, closed = covering(table, levels, target, edges=edges)
        if not closed:
            raise TuningError(f"the bands holding {target / 1e6:.1f} MHz reach past those measured")
        if searched_band(table, levels, target) not in bands:
            raise TuningError(f"the band searched for {target / 1e6:.1f} MHz cannot hold it")
        points += [lock_point(levels, table[band], band, target) for band in bands]
    return points
