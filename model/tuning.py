# ------------------------------------------------------------------------------
# tuning.py                settled tuning of every band, lock points and Kv
# ------------------------------------------------------------------------------

"""The bank and the varactor add capacitance to the tank, so 1/f^2 of band b
at vtune v is the curve c(v) of one band s read in full plus (b - s) p(v),
where p is the share of one bank code, taken as linear in v. The settled
gain is Kv = df/dv = -f^3 (c'(v) + (b - s) p'(v)) / 2.

c(v) is a cubic spline through the levels, not one cubic fitted to all of
them, because the varactor's slices give Kv a shape that a single cubic
bends away from at the window ends.
"""

from dataclasses import dataclass

import numpy as np
from numpy.polynomial import Polynomial
from scipy.interpolate import CubicSpline, PPoly


class TuningError(ValueError):
    """Band frequencies that cannot give a lock point."""


WINDOW = (0.6, 1.9)        # window rule of the band logic
PRESET = 1.25              # tuning voltage during the band search
CODES  = 32


@dataclass(frozen=True)
class LockPoint:
    target: float          # Hz
    band: int
    vtune: float
    kv: float              # settled, Hz/V


def _frequencies(levels, frequencies, least):
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.ndim != 1 or levels.shape != frequencies.shape or levels.size < least:
        raise TuningError(f"a band needs at least {least} levels with one frequency each")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(frequencies))
            and np.all(frequencies > 0)):
        raise TuningError("band frequencies must be positive and finite")
    order = np.argsort(levels)
    levels, frequencies = levels[order], frequencies[order]
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise TuningError("band frequency does not rise with vtune at every level")
    return levels, frequencies


# ==============================================================================
# Bank model
# ==============================================================================

@dataclass(frozen=True)
class Bank:
    band: int              # read in full
    curve: CubicSpline     # c(v), 1/f^2 of that band in 1/GHz^2
    per_code: Polynomial   # p(v), 1/f^2 of one code in 1/GHz^2, a straight line
    side: int = 0          # sign of the codes that per_code was read on
    other: Polynomial = None   # p(v) of the codes on the other side, where read

    def share(self, band):
        """p(v) of the codes between the band read in full and this one."""
        if self.other is not None and (band - self.band) * self.side < 0:
            return self.other
        return self.per_code

    def inverse(self, band, vtune):
        return self.curve(vtune) + (band - self.band) * self.share(band)(vtune)

    def frequency(self, band, vtune):
        """Settled frequency (Hz)."""
        inverse = self.inverse(band, vtune)
        if np.any(inverse <= 0):
            raise TuningError(f"band {band} lies outside the bank model")
        return 1e9 / np.sqrt(inverse)

    def kv(self, band, vtune):
        """Settled gain (Hz/V)."""
        slope = self.curve(vtune, 1) + (band - self.band) * self.share(band).deriv()(vtune)
        return -0.5 * self.frequency(band, vtune) ** 3 * slope / 1e18

    def holding(self, target, window=WINDOW):
        """Bands that hold the target inside the window."""
        return [b for b in range(CODES)
                if self.frequency(b, window[0]) <= target <= self.frequency(b, window[1])]

    def searched_band(self, target):
        """Band whose frequency at the preset voltage lies nearest the target."""
        return min(range(CODES), key=lambda b: abs(self.frequency(b, PRESET) - target))

    def lock_point(self, band, target, window=WINDOW):
        """Tuning voltage of the target on one band and the settled Kv there."""
        # the straight line added to each piece of the spline, in its local variable
        line = (band - self.band) * self.share(band) - (1e9 / target) ** 2
        offset, slope = (list(line.convert().coef) + [0.0, 0.0])[:2]
        pieces = self.curve.c.copy()
        pieces[-1] += offset + slope * self.curve.x[:-1]
        pieces[-2] += slope
        equation = PPoly(pieces, self.curve.x)
        roots = [float(r) for r in equation.roots(extrapolate=False)
                 if window[0] - 1e-9 <= r <= window[1] + 1e-9]
        if not roots:
            raise TuningError(f"band {band} does not reach {target / 1e6:.1f} MHz in the window")
        vtune = float(min(roots, key=lambda r: abs(r - PRESET)))
        kv = float(self.kv(band, vtune))
        if kv <= 0:
            raise TuningError(f"band {band} has Kv {kv:.3g} Hz/V at {vtune:.3f} V")
        return LockPoint(target=target, band=band, vtune=vtune, kv=kv)

    def lock_points(self, targets, window=WINDOW):
        """Every lock point that the band search and the window rule can leave."""
        points = []
        for target in targets:
            bands = self.holding(target, window)
            if not bands:
                raise TuningError(f"no band holds {target / 1e6:.1f} MHz")
            if self.searched_band(target) not in bands:
                raise TuningError(f"the band searched for {target / 1e6:.1f} MHz cannot hold it")
            if bands[0] == 0 or bands[-1] == CODES - 1:
                raise TuningError(f"{target / 1e6:.1f} MHz is held by an end band of the bank")
            points += [self.lock_point(b, target, window) for b in bands]
        return points


def fit_bank(band, levels, frequencies, second, second_levels, second_frequencies,
             third=None, third_levels=None, third_frequencies=None):
    """Bank from one band read at four or more levels and a second band at two or more.

    c(v) is a cubic spline through 1/f^2 of the first band, and p(v) the
    straight line through the second band's excess over it, per code. A third
    band on the other side of the first gives that side a p(v) of its own,
    because the drawn bank's bits are not exactly binary.
    """
    levels, frequencies = _frequencies(levels, frequencies, 4)
    curve = CubicSpline(levels, (1e9 / frequencies) ** 2)

    def share(other, other_levels, other_frequencies):
        other_levels, other_frequencies = _frequencies(other_levels, other_frequencies, 2)
        if other == band or not (0 <= band < CODES and 0 <= other < CODES):
            raise TuningError(f"bands {band} and {other} cannot give the share of a code")
        if other_levels[0] < levels[0] - 1e-9 or other_levels[-1] > levels[-1] + 1e-9:
            raise TuningError(f"band {other} is read outside the first band's levels")
        excess = ((1e9 / other_frequencies) ** 2 - curve(other_levels)) / (other - band)
        if np.any(excess <= 0):
            raise TuningError(f"band {other} does not run below band {band} by its code")
        return Polynomial.fit(other_levels, excess, 1).convert()

    per_code = share(second, second_levels, second_frequencies)
    side = int(np.sign(second - band))
    if third is None:
        return Bank(band=band, curve=curve, per_code=per_code, side=side)
    if (third - band) * side >= 0:
        raise TuningError(f"bands {second} and {third} lie on one side of band {band}")
    other = share(third, third_levels, third_frequencies)
    return Bank(band=band, curve=curve, per_code=per_code, side=side, other=other)


def misfit(bank, band, levels, frequencies):
    """Largest |model - reading| of a check band over its levels (Hz)."""
    levels, frequencies = _frequencies(levels, frequencies, 1)
    return float(np.max(np.abs(bank.frequency(band, levels) - frequencies)))
