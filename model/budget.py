# ------------------------------------------------------------------------------
# budget.py                phase noise by source on the designed filter
# ------------------------------------------------------------------------------

import numpy as np

from model import loop, noise

CROSSOVER = 1.5e6
MARGIN    = 62.0
REFERENCE = 125e6


def designed_loop(sources):
    """Loop with the filter set by wc = 1 / sqrt(T1 T2) and T2 / T1 from the margin."""
    n = sources["carrier"] / REFERENCE
    design = loop.design(CROSSOVER, MARGIN, sources["icp"], sources["kv"], n)
    return loop.Loop(design, icp=sources["icp"], kv=sources["kv"], n=n)


def spectra(sources, f):
    """Output S_phi of each random source (rad^2/Hz, one-sided) on the designed loop."""
    model = designed_loop(sources)
    return model, {
        "QVCO": noise.shaped(f, model, at_oscillator=noise.oscillator(
            f, sources["isf_rms"], sources["tank_noise"])),
        "Charge pump": noise.shaped(f, model, at_input=noise.pump(
            f, sources["pump_f"], sources["pump_density"], sources["reset_pulse"],
            1 / REFERENCE, sources["icp"])),
        "Reference": noise.shaped(f, model, at_input=noise.reference(f)),
        "Filter resistor": noise.shaped(f, model, at_oscillator=noise.resistor(
            f, model.filter, sources["kv"], sources["temperature"])),
    }


def residual_lines(sources, model):
    """Offsets (Hz) and output levels (dBc) of the DTC residual's lines after G."""
    f = np.asarray(sources["residual_f"], dtype=float)
    amplitude = np.asarray(sources["residual_amplitude"], dtype=float)
    shaped = amplitude * np.abs(model.transfer(f))
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(np.pi * sources["carrier"] * shaped)
    return f, level, shaped


def table(sources, f=None):
    """rms jitter (s) of each source over 10 kHz to 30 MHz, and the spectra."""
    f = noise.frequencies() if f is None else f
    model, parts = spectra(sources, f)
    sigma = {name: noise.jitter(f, s, sources["carrier"]) for name, s in parts.items()}
    lines, _, shaped = residual_lines(sources, model)
    inside = (lines >= 10e3) & (lines <= 30e6)
    sigma["DTC residual"] = float(np.sqrt(np.sum(shaped[inside] ** 2) / 2))
    sigma["DTC and divider (allowance)"] = sources["dtc_divider"]
    return model, f, parts, sigma
