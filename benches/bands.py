# ------------------------------------------------------------------------------
# bands.py                 QVCO range and band overlap
# ------------------------------------------------------------------------------

import sys

import numpy as np

import oscillator
import spice

# The window ends are the chargepump's tune_low and tune_high thresholds. The
# settled Kv is read by the model bench, each level from its own operating point.
LOW, HIGH = 0.6, 1.9
LEVELS    = (LOW, HIGH)
BANDS     = range(32)

# Plateau timing. Against twice the window and settling time and a 3.6 ns
# start, the window ends moved by at most 1.4 MHz at ss, a small share of the
# overlap margin, and the levels inside the window by up to 6 MHz.
START  = 3.0e-9
SETTLE = 0.4e-9
WINDOW = 0.5e-9


# ==============================================================================
# Figures from the plateau frequencies
# ==============================================================================

def figures(table):
    """Range and overlap from {band: frequencies at LEVELS} in Hz."""
    bands = sorted(table)
    if bands != list(BANDS):
        raise spice.BenchError(f"bands {bands} measured, every code expected")
    at = {level: k for k, level in enumerate(LEVELS)}
    low = np.array([table[b][at[LOW]] for b in bands])
    high = np.array([table[b][at[HIGH]] for b in bands])
    if np.any(high <= low):
        worst = bands[int(np.argmin(high - low))]
        raise spice.BenchError(f"band {worst} does not rise from {LOW} V to {HIGH} V")

    # code 0 is the highest band, so each step is band k+1 below band k
    steps = low[:-1] - low[1:]
    if np.any(steps <= 0):
        raise spice.BenchError(f"band order breaks after code {int(np.argmin(steps))}")
    overlap = 100.0 * (high[1:] - low[:-1]) / steps

    return dict(low=low, high=high, steps=steps, overlap=overlap,
                reach=(high - low) / np.concatenate([steps, steps[-1:]]))


def report(result, amplitudes):
    print("band | f(0.6 V) MHz | f(1.9 V) MHz | step MHz | overlap % | swing V")
    for b in BANDS:
        step = f"{result['steps'][b] / 1e6:8.1f}" if b < 31 else "       -"
        overlap = f"{result['overlap'][b]:7.0f}" if b < 31 else "      -"
        print(f"{b:4d} | {result['low'][b] / 1e6:12.1f} | {result['high'][b] / 1e6:12.1f} | "
              f"{step} | {overlap} | {amplitudes[b]:.3f}")

    spice.figure("f_low_mhz", result["low"].min() / 1e6)
    spice.figure("f_high_mhz", result["high"].max() / 1e6)
    spice.figure("overlap_pct", result["overlap"].min())
    spice.figure("reach_steps", result["reach"].min())
    spice.figure("swing_min_v", min(amplitudes.values()))
    spice.figure("swing_max_v", max(amplitudes.values()))


# ==============================================================================
# Bench
# ==============================================================================

def main():
    corner = spice.corner()
    found = oscillator.plateaus(corner, BANDS, LEVELS, corner.folder / "plateaus",
                                start=START, settle=SETTLE, window=WINDOW)
    table = {band: frequencies for band, (frequencies, _) in found.items()}
    amplitudes = {band: float(np.min(swing)) for band, (_, swing) in found.items()}
    report(figures(table), amplitudes)
    spice.cpu_figure()


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as error:
        print(f"bands: {error}", file=sys.stderr)
        sys.exit(1)
