# ------------------------------------------------------------------------------
# loop.py                  charge-pump loop with second-order passive filter
# ------------------------------------------------------------------------------

"""Loop equations after "A New Closed-form Mathematical Approach to Achieve
Minimum Phase Noise in Frequency Synthesizers", Section 4.

The filter is R in series with C1, both across C2, so
Z(s) = (1 + s T2) / (s (C1 + C2) (1 + s T1)) with T2 = R C1 and
T1 = R C1 C2 / (C1 + C2). Eq. 1 of the paper prints T2 = 1/(R C1) where
T2 = R C1 is meant. The open-loop gain is A(s) = Icp Kv(s) Z(s) / (N s) with
Icp in A and Kv in Hz/V, because the 2 pi of the detector and of the
oscillator cancel. The oscillator's tuning response gives
Kv(s) = Kv (1 + s a tau) / (1 + s tau), with Kv the settled gain and a the
share that acts at once. The oscillator's tuning pin is a capacitance in
parallel with C2, so Z(s) takes C2 + Cpin in its place. G = A / (1 + A) is
the G of the noise budget, and N G the response of the output phase to the
reference phase.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar


class LoopError(ValueError):
    """Loop parameters that give no meaningful loop."""


SEARCH_ITERATIONS = 200


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float, np.floating)) and np.isfinite(value) and value > 0):
            raise LoopError(f"{name} must be a positive finite number, not {value!r}")


# ==============================================================================
# Filter design
# ==============================================================================

def eta(margin_deg):
    """T2 / T1 whose peak phase lead, at the crossover, is the margin."""
    _positive(margin_deg=margin_deg)
    if margin_deg >= 90:
        raise LoopError(f"a phase margin of {margin_deg} degrees is out of reach")
    b = 2.0 + 4.0 * np.tan(np.radians(margin_deg)) ** 2
    return (b + np.sqrt(b * b - 4.0)) / 2.0


def margin_deg(ratio):
    """Peak phase lead of a filter with T2 / T1 = ratio."""
    _positive(ratio=ratio)
    return float(np.degrees(np.arctan(np.sqrt(ratio)) - np.arctan(1.0 / np.sqrt(ratio))))


@dataclass(frozen=True)
class Filter:
    r: float
    c1: float
    c2: float

    def __post_init__(self):
        _positive(r=self.r, c1=self.c1, c2=self.c2)

    @property
    def t1(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    @property
    def t2(self):
        return self.r * self.c1

    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (1 + s * self.t2) / (s * (self.c1 + self.c2) * (1 + s * self.t1))


def design(fc, margin, icp, kv, n):
    """Filter whose open-loop gain crosses unity at fc with the given margin."""
    _positive(fc=fc, margin=margin, icp=icp, kv=kv, n=n)
    ratio = eta(margin)
    wc = 2 * np.pi * fc
    t1 = 1 / (wc * np.sqrt(ratio))
    t2 = np.sqrt(ratio) / wc
    total = icp * kv * np.sqrt(ratio) / (n * wc ** 2)

    # T1 / T2 = C2 / (C1 + C2)
    c2 = total * t1 / t2
    c1 = total - c2
    return Filter(r=t2 / c1, c1=c1, c2=c2)


# ==============================================================================
# Loop responses
# ==============================================================================

@dataclass(frozen=True)
class Loop:
    filter: Filter
    icp: float
    kv: float                          # settled gain, Hz/V
    n: float
    share: float = 1.0                 # of the gain that acts at once
    tau: float = 0.0                   # of the rest, s
    pin: float = 0.0                   # oscillator's tuning pin, F

    def __post_init__(self):
        _positive(icp=self.icp, kv=self.kv, n=self.n)
        for name, value in (("share", self.share), ("tau", self.tau), ("pin", self.pin)):
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                    or not np.isfinite(value):
                raise LoopError(f"{name} must be a finite number, not {value!r}")
        if self.tau < 0 or self.pin < 0:
            raise LoopError(f"tau and pin must not be negative, not {self.tau!r}, {self.pin!r}")

    @property
    def load(self):
        """The filter with the tuning pin across C2."""
        return Filter(r=self.filter.r, c1=self.filter.c1, c2=self.filter.c2 + self.pin)

    def tuning_gain(self, f):
        """Kv(f), the oscillator's gain with its tuning response."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.kv * (1 + s * self.share * self.tau) / (1 + s * self.tau)

    def open_loop(self, f):
        """A(f), the open-loop gain."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.tuning_gain(f) * self.load.impedance(f) / (self.n * s)

    def transfer(self, f):
        """G(f) = A / (1 + A)."""
        a = self.open_loop(f)
        return a / (1 + a)

    def closed_loop(self, f):
        """N G(f), output phase over reference phase."""
        return self.n * self.transfer(f)

    # --------------------------------------------------------------------------
    # Figures found numerically
    # --------------------------------------------------------------------------

    def crossover(self):
        """Frequency at which |A| is one."""
        def excess(log_f):
            return np.log(abs(self.open_loop(np.exp(log_f))))
        low, high = self._bracket(excess)
        return float(np.exp(brentq(excess, low, high, xtol=1e-12, maxiter=SEARCH_ITERATIONS)))

    def phase_margin(self):
        """180 degrees plus the phase of A at the crossover."""
        return float(180.0 + np.degrees(np.angle(self.open_loop(self.crossover()))))

    def peaking_db(self):
        """Largest gain of G over its low-frequency value."""
        frequency = self._peak_frequency()
        return float(20 * np.log10(abs(self.transfer(frequency))))

    def bandwidth_3db(self):
        """Frequency above the peak at which G has fallen 3 dB."""
        def excess(log_f):
            return abs(self.transfer(np.exp(log_f))) ** 2 - 0.5
        start = np.log(self._peak_frequency())
        low, high = self._bracket(excess, start)
        return float(np.exp(brentq(excess, low, high, xtol=1e-12, maxiter=SEARCH_ITERATIONS)))

    # --------------------------------------------------------------------------
    # Searches
    # --------------------------------------------------------------------------

    def _scale(self):
        return 1 / (2 * np.pi * np.sqrt(self.load.t1 * self.load.t2))

    def _bracket(self, excess, start=None):
        """Log frequencies either side of the first fall of excess through zero."""
        low = np.log(self._scale()) - 12.0 if start is None else start
        if excess(low) <= 0:
            raise LoopError("the loop has no gain at the low end of the search")
        for _ in range(SEARCH_ITERATIONS):
            high = low + 0.5
            if excess(high) < 0:
                return low, high
            low = high
        raise LoopError("no crossing found")

    def _peak_frequency(self):
        def loss(log_f):
            return -abs(self.transfer(np.exp(log_f)))
        centre = np.log(self.crossover())
        grid = centre + np.linspace(-3.0, 3.0, 601)
        best = grid[np.argmin([loss(x) for x in grid])]
        found = minimize_scalar(loss, bounds=(best - 0.01, best + 0.01), method="bounded",
                                options={"xatol": 1e-10, "maxiter": SEARCH_ITERATIONS})
        return float(np.exp(found.x))


# ==============================================================================
# Worst over lock points
# ==============================================================================

def distance_outside(value, low, high):
    """How far value lies outside [low, high] as a log ratio; negative inside."""
    _positive(value=value, low=low, high=high)
    return float(max(np.log(low / value), np.log(value / high)))


def farthest(values, low, high):
    """The value farthest outside [low, high], or nearest to an end when all lie inside."""
    values = list(values)
    if not values:
        raise LoopError("no value to pick from")
    return max(values, key=lambda value: distance_outside(value, low, high))


# ==============================================================================
# Filter read from its admittance
# ==============================================================================

def fit_filter(f, admittance, tolerance=0.02):
    """R, C1 and C2 whose admittance matches the measured one within tolerance."""
    from scipy.optimize import least_squares

    f = np.asarray(f, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if f.size < 6 or f.shape != admittance.shape or np.any(f <= 0):
        raise LoopError("the admittance needs six or more points at positive frequencies")
    if not np.all(np.isfinite(admittance)) or np.any(admittance == 0):
        raise LoopError("the admittance holds a zero or a value that is not finite")
    w = 2j * np.pi * f

    def model(x):
        r, c1, c2 = np.exp(x)
        return w * c2 + 1 / (r + 1 / (w * c1))

    def misfit(x):
        ratio = model(x) / admittance - 1
        return np.concatenate([ratio.real, ratio.imag])

    # starting point from the two ends of the sweep
    c_total = abs(admittance[0].imag / w[0].imag)
    c2 = abs(admittance[-1].imag / w[-1].imag)
    r = 1 / max(admittance[-1].real, 1e-12)
    guess = np.log([r, max(c_total - c2, c2), c2])
    found = least_squares(misfit, guess, xtol=1e-12, ftol=1e-12, max_nfev=400)
    worst = float(np.max(np.abs(model(found.x) / admittance - 1)))
    if not found.success or worst > tolerance:
        raise LoopError(f"the admittance does not fit R, C1, C2 (worst misfit {worst:.3f})")
    r, c1, c2 = np.exp(found.x)
    return Filter(r=float(r), c1=float(c1), c2=float(c2))
