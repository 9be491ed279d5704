# ------------------------------------------------------------------------------
# varactor.py              small-signal C-V of one core's varactor
# ------------------------------------------------------------------------------

import sys

import numpy as np

import oscillator
import spice

FREQ    = 3.775e9
SWEEP   = np.round(np.arange(0.3, 2.2001, 0.02), 3)
WINDOW  = (0.6, 1.9)
SLICES  = 4                        # tuning slices, whose steps may merge at a corner
PEAK    = 0.2                      # least step slope, share of the steepest
BAND    = 0                        # bank open, so the varactor is the largest share


# ==============================================================================
# Deck
# ==============================================================================

def deck(corner):
    """qvco_core with its tails off and tank I driven differentially at FREQ."""
    bits = [(BAND >> k) & 1 for k in range(5)]
    lines = [f"Vdd vdd 0 {corner.vdd}", f"Vcmos vdd_cmos 0 {corner.vdd_cmos}"]
    lines += ["Vgap gap 0 1.06", f"XRgap gap gap_sense 0 rppd w=0.5u l={oscillator.GAP_LENGTH}",
              "Vgap_sense gap_sense 0 0"]
    for port, current in (("bias_tail", 200e-6), ("bias_var", 20e-6)):
        source = (f"F{port} {port}_ref 0 Vgap_sense 1" if port == "bias_var"
                  else f"I{port} {port}_ref 0 {current:g}")
        lines += [source,
                  f"XM{port}_ref {port}_ref {port}_ref vdd vdd sg13_hv_pmos w=10u l=2u ng=1"
                  " as=3.4p ad=3.4p ps=20.68u pd=20.68u",
                  f"XM{port}_out {port} {port}_ref vdd vdd sg13_hv_pmos w=10u l=2u ng=1"
                  " as=3.4p ad=3.4p ps=20.68u pd=20.68u"]
    for k, bit in enumerate(bits):
        lines += [f"Vband{k} band{k}_level 0 {corner.vdd_cmos * bit:g}",
                  f"Rband{k} band{k}_level band{k} 1k"]
    lines += ["Venable enable_level 0 0", "Renable enable_level enable 1k",
              f"Vtune vtune_level 0 {SWEEP[0]}", "Rtune vtune_level vtune 10",
              f"Vip tank_ip 0 dc {corner.vdd} ac 1",
              f"Vin tank_in 0 dc {corner.vdd} ac 1 180",
              f"Vqp tank_qp 0 {corner.vdd}",
              f"Vqn tank_qn 0 {corner.vdd}",
              "Xcore tank_ip tank_in tank_qp tank_qn vtune band0 band1 band2 band3 band4 enable",
              "+ bias_tail bias_var vdd vdd_cmos 0 qvco_core",
              ".control"]
    for k, level in enumerate(SWEEP):
        lines += [f"alter Vtune dc = {level}",
                  f"ac lin 1 {FREQ:g} {FREQ:g}",
                  f"print real(i(Vip)) imag(i(Vip)) > point{k}.txt",
                  "destroy all"]
    lines.append(".endc")
    return spice.deck("* qvco_core varactor C-V", "\n".join(lines), corner)


def admittance(folder, k):
    path = folder / f"point{k}.txt"
    if not path.is_file():
        raise spice.BenchError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        if "=" in line:
            name, value = line.split("=")
            values[name.strip().split("(")[0]] = float(value)
    if set(values) != {"real", "imag"}:
        raise spice.BenchError(f"{path} does not hold one admittance")
    # the source current flows into the tank, so the admittance is its negative
    return -values["real"], -values["imag"]


# ==============================================================================
# Figures
# ==============================================================================

def slice_midpoints(vtune, capacitance):
    """vtune at each separate peak of -dC/dvtune, highest first.

    A peak counts when it reaches PEAK of the steepest, so the coupling slice's
    flat C-V and ripple between steps add none. Two slices whose steps overlap
    give one peak.
    """
    slope = -np.gradient(capacitance, vtune)
    inner = np.arange(1, len(slope) - 1)
    peaks = inner[(slope[inner] > slope[inner - 1]) & (slope[inner] >= slope[inner + 1])
                  & (slope[inner] >= PEAK * slope.max()) & (slope[inner] > 0)]
    if len(peaks) == 0:
        raise spice.BenchError("the C-V shows no slice step")
    if len(peaks) > SLICES:
        raise spice.BenchError(f"the C-V shows {len(peaks)} slice steps, at most {SLICES} expected")
    midpoints = []
    for i in peaks:
        # vertex of the parabola through the peak and its neighbours
        y0, y1, y2 = slope[i - 1], slope[i], slope[i + 1]
        shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2) if y0 - 2 * y1 + y2 != 0 else 0.0
        midpoints.append(vtune[i] + shift * (vtune[1] - vtune[0]))
    return sorted(midpoints, reverse=True)


def main():
    corner = spice.corner()
    folder = corner.folder / "varactor"
    spice.run("varactor", deck(corner), folder)
    omega = 2 * np.pi * FREQ
    rows = [admittance(folder, k) for k in range(len(SWEEP))]
    # differential drive of +-1 V: the pin current is 2 V across the differential capacitance
    capacitance = np.array([imag / omega / 2 for _, imag in rows])
    quality = np.array([imag / real for real, imag in rows])
    if np.any(capacitance <= 0) or np.any(quality <= 0):
        raise spice.BenchError("the tank admittance is not a lossy capacitance at every point")

    low, high = (np.interp(v, SWEEP, capacitance) for v in WINDOW)
    print("vtune V | C diff fF | Q")
    for v, c, q in zip(SWEEP[::5], capacitance[::5], quality[::5]):
        print(f"{v:7.2f} | {c * 1e15:9.2f} | {q:5.1f}")
    spice.figure("delta_c_ff", (low - high) * 1e15)
    spice.figure("c_ratio", low / high)
    spice.figure("q_min", quality.min())
    midpoints = slice_midpoints(SWEEP, capacitance)
    spice.figure("steps", len(midpoints))
    for k, midpoint in enumerate(midpoints, 1):
        spice.figure(f"mid_v_{k}", midpoint)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as error:
        print(f"varactor: {error}", file=sys.stderr)
        sys.exit(1)
