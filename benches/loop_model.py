# ------------------------------------------------------------------------------
# loop_model.py            loop model fitted to the corner's block benches
# ------------------------------------------------------------------------------

import json
import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

import dtc
import oscillator
import pfd
import spice
import tuning_step
from model import loop, noise, registers, spur, tuning

HERE        = Path(__file__).resolve().parent
CHANNEL     = (3.70e9, 3.85e9)
LEVELS      = (0.6, 0.85, 1.1, 1.35, 1.6, 1.9)
ENDS        = (4, 24)                  # bands that set the first guess
ENDS_START  = 2.0e-9                   # a guess within a band step needs no more
ENDS_WINDOW = 0.5e-9
BANK_CHECK  = 0.10                     # of the check band's span, about 0.1 V of vtune
INNER       = 14                       # channels between the ends
NOISE_CODE  = 4                        # icp code of the pump deck's .noise
LIMITS      = (1.05e6, 1.95e6)         # the specification's bandwidth row
DTC_STOP    = 2.2e-9                   # code 1023 lands near 1.2 ns at tt
DTC_PULSE   = (2, 3)                   # oscillator periods div stays high, one clk1 period
DTC_EDGE    = 30e-12                   # the DTC deck's source edges
TRIM_GUESS = 2.8                          # ps a code, between the corners' 2.6 and 3.0
TRIM_SWEEP = np.arange(-2.0, 2.25, 0.5)   # ps about a code's guessed threshold
TRIM_WIDE  = np.arange(-8.0, 8.25, 0.5)   # the same when the guess misses by more

# channels for the fractional spur: offsets from an integer and from a half,
# putting the line and its second harmonic across the loop band
SPUR_OFFSETS = (0.0016, 0.0054, 0.0088, 0.012, 0.016, 0.024)
SPUR_CENTRES = (30.0, 30.5)
LMS_START    = (0.97, 1.03)            # gain word at the start, share of ideal

# noise estimate
KICKS        = 8                       # 45 degrees apart over the cycle
KICK_CYCLES  = 6                       # whole cycles between kicks
KICK_FIRST   = 5.0e-9                  # swing within 1% by 3.6 ns, frequency later
KICK_CHARGE  = 50e-15                  # about 5% of the tank's charge swing
KICK_RISE    = 5e-12
RESET_PULSE  = 0.6e-9                  # pump on-time in lock, the PFD reset pulse
DTC_DIVIDER  = 0.4e-12                 # allowance, not simulated


# ==============================================================================
# CPU of the bench's own process
# ==============================================================================

def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def stage(name):
    """CPU of the bench's own process and of the simulators it ran so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench cpu {own_cpu():.1f} s, simulators {usage.ru_utime + usage.ru_stime:.1f} s "
          f"after {name}", flush=True)


# ==============================================================================
# Plain decks
# ==============================================================================

def plain(corner, name, folder, case=()):
    """Run benches/model_NAME.cir in folder with the corner's models and cells.

    case holds the lines of case.spice, the deck's own parameters.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(f".include {corner.header}\n.include {corner.netlist}\n")
    (folder / "case.spice").write_text("\n".join(case) + "\n")
    for part in HERE.glob("model_*.inc"):
        (folder / part.name).write_text(part.read_text())
    source = HERE / f"model_{name}.cir"
    if not source.is_file():
        raise spice.BenchError(f"{source} is missing")
    return spice.run(name, source.read_text(), folder)


# ==============================================================================
# Block measurements at the corner
# ==============================================================================

def filter_values(corner, folder):
    """R, C1 and C2 fitted to the filter's admittance from 10 kHz to 100 MHz."""
    plain(corner, "filter", folder)
    table = spice.wrdata(folder / "filter.txt", 2)
    return loop.fit_filter(table[:, 0], table[:, 1] + 1j * table[:, 3])


def pump_currents(corner, folder):
    """Mean of the up and down currents (A) of every icp code, fed by the bias block."""
    result = plain(corner, "pump", folder)
    currents = []
    for code in range(8):
        up, down = result[f"up_{code}"], -result[f"dn_{code}"]
        if not (up > 0 and down > 0):
            raise spice.BenchError(f"icp {code}: up {up:.3g} A, down {down:.3g} A")
        currents.append((up + down) / 2)
    currents = np.array(currents)
    if np.any(np.diff(currents) <= 0):
        raise spice.BenchError("pump current does not grow with the icp code")
    table = spice.wrdata(Path(folder) / "pump_noise.txt", 1)
    return currents, (table[:, 0], table[:, 1] ** 2)


def settled_bank(corner, folder):
    """Settled frequency of every band, from one band read over the window and three at its ends.

    The guess from bands 4 and 24 takes 1/f^2 as linear in the band code.
    The band between the codes that can hold the channel ends is read at
    every level, and the bands beyond each channel end give the share of a
    code on their side. A band between the middle and the band beyond 3.70 GHz
    checks the model.
    """
    ends = oscillator.plateaus(corner, ENDS, [tuning.PRESET], folder / "ends", name="ends",
                               start=ENDS_START, window=ENDS_WINDOW)
    low, high = (1.0 / ends[b][0][0] ** 2 for b in ENDS)

    def guess(target):
        code = ENDS[0] + (ENDS[1] - ENDS[0]) * (1 / target ** 2 - low) / (high - low)
        return int(np.clip(round(code), 1, 30))

    share, beyond = guess(max(CHANNEL)) - 1, guess(min(CHANNEL)) + 1
    full = (share + beyond) // 2
    check = (full + beyond) // 2
    if not share < full < check < beyond:
        raise spice.BenchError(f"bands {share} to {beyond} leave no band to check the model")
    read = {}
    for band, levels in ((full, LEVELS), (share, tuning.WINDOW), (beyond, tuning.WINDOW),
                         (check, tuning.WINDOW)):
        read[band] = oscillator.settled(corner, band, levels, folder / f"settled{band}",
                                        name="settled")
    try:
        bank = tuning.fit_bank(full, LEVELS, read[full], share, tuning.WINDOW, read[share],
                               beyond, tuning.WINDOW, read[beyond])
        miss = tuning.misfit(bank, check, tuning.WINDOW, read[check])
    except tuning.TuningError as error:
        raise spice.BenchError(str(error)) from error
    span = read[check][-1] - read[check][0]
    return bank, read, miss / span, check


def dtc_delays(corner, folder, carrier):
    """Delay of every code under div pulses two and three oscillator periods wide.

    Each curve is read from rest at every eighth code and the low bits, with
    the input high for that many periods of the carrier, as the divider's div
    is. Codes between those read are interpolated, so the INL holds the bit
    weights from bit 3 up and the smooth bow of the ramp. Returns, for each
    width in periods, the delay of all 1024 codes, the codes read and their
    delays.
    """
    curves = {}
    for periods in DTC_PULSE:
        high = periods / carrier - DTC_EDGE
        result = plain(corner, "dtc", Path(folder) / f"pulse{periods}",
                       [f".csparam half={corner.vdd_cmos / 2:.4f}",
                        f".csparam stop={DTC_STOP:.3e}", f".param high={high:.4e}"])
        read = {}
        for name, value in result.values.items():
            if name.startswith("delay_"):
                read[int(name[6:])] = value
        wanted = set(range(0, 1024, 8)) | {1, 2, 4, 1023}
        if set(read) != wanted:
            raise spice.BenchError(f"the DTC deck gave {len(read)} of {len(wanted)} delays "
                                   f"under a {periods}-period pulse")
        codes = np.array(sorted(read))
        delays = np.array([read[c] for c in codes])
        # A step back between codes is a DTC fault that the INL and the spur
        # must show, so only a delay that does not grow over the range is refused.
        if not (np.all(np.isfinite(delays)) and delays[-1] > delays[0]):
            raise spice.BenchError(f"DTC delay does not grow over the range under a "
                                   f"{periods}-period pulse")
        curves[periods] = (np.interp(np.arange(1024), codes, delays), codes, delays)
    return curves


def dtc_figures(curves):
    """Range, step, INL and least step of the DTC, the worst of its pulse widths.

    dtc_width_ps is the largest change of a delay between the two widths,
    less the mean change: how far the curve bends with the width of div.
    """
    for periods, (delays, codes, read) in curves.items():
        slope, intercept = np.polyfit(codes, read, 1)
        inl = np.max(np.abs(read - (slope * codes + intercept)))
        print(f"DTC under a {periods}-period pulse: range {(delays[-1] - delays[0]) * 1e12:.1f} ps, "
              f"step {slope * 1e12:.4f} ps, INL {inl * 1e12:.3f} ps")
    ranges = {p: delays[-1] - delays[0] for p, (delays, _, _) in curves.items()}
    shortest = min(ranges, key=ranges.get)
    _, codes, read = curves[shortest]
    spice.figure("dtc_range_ps", ranges[shortest] * 1e12)
    spice.figure("dtc_lsb_ps", np.polyfit(codes, read, 1)[0] * 1e12)
    spice.figure("dtc_inl_ps", max(np.max(np.abs(r - np.polyval(np.polyfit(c, r, 1), c)))
                                   for _, c, r in curves.values()) * 1e12)
    spice.figure("dtc_least_step_ps", min(np.min(np.diff(r) / np.diff(c))
                                          for _, c, r in curves.values()) * 1e12)
    change = curves[max(curves)][2] - curves[min(curves)][2]
    spice.figure("dtc_width_ps", np.max(np.abs(change - change.mean())) * 1e12)


def trim_offset(corner, folder):
    """Local trim step and the arbiter's offset from the pump's zero at the code nearest it (s).

    The coarse sweep at the start code gives the pump's zero and that code's
    threshold. The codes beside it are placed a typical step away and swept
    in 0.5 ps steps, and further codes are swept until the code nearest the
    zero has a measured neighbour on either side.
    """
    corner = replace(corner, folder=Path(folder))
    coarse = pfd.run(corner, "coarse", pfd.plan([(pfd.MID, pfd.COARSE[pfd.MID])]))
    zero = pfd.pump_zero(coarse)
    middle = pfd.threshold(coarse, pfd.MID)

    def sweep(name, codes, centres, skews):
        found = pfd.run(corner, name, pfd.plan([(c, np.round(centres[c] + skews, 2))
                                                for c in codes]))
        points = {}
        for c in codes:
            try:
                points[c] = pfd.threshold(found, c)
            except spice.BenchError:
                # the guess missed this code by more than the sweep; sweep it wider on its own
                wide = np.round(centres[c] + TRIM_WIDE, 2)
                points[c] = pfd.threshold(pfd.run(corner, f"{name}_wide{c}",
                                                  pfd.plan([(c, wide)])), c)
        return points

    codes = (pfd.MID - 1, pfd.MID, pfd.MID + 1)
    points = sweep("fine", codes, {c: middle + (c - pfd.MID) * TRIM_GUESS for c in codes},
                   TRIM_SWEEP)
    for extra in range(pfd.CODES):
        known = sorted(points)
        line = [points[c] for c in known]
        if np.any(np.diff(line) <= 0):
            raise spice.BenchError("the arbiter threshold does not rise with the trim code")
        code = min(points, key=lambda c: abs(points[c] - zero))
        if code in (0, pfd.CODES - 1):
            raise spice.BenchError(f"the pump's zero at {zero:.2f} ps lies at the end of the trim")
        missing = [c for c in (code - 1, code + 1) if c not in points]
        if not missing:
            break
        c = missing[0]
        side = known[-1] if c > known[-1] else known[0]
        step = (line[-1] - line[0]) / (known[-1] - known[0])
        points.update(sweep(f"near{extra}", [c], {c: points[side] + (c - side) * step},
                            TRIM_SWEEP))
    else:
        raise spice.BenchError("no trim code with a measured neighbour either side of the zero")
    step = (points[code + 1] - points[code - 1]) / 2
    if step <= 0:
        raise spice.BenchError(f"the trim moves the threshold by {step:.3g} ps a code")
    return step * 1e-12, (points[code] - zero) * 1e-12, code


def band_case(point, extra=()):
    bits = [f".param b{k}={(point.band >> k) & 1}" for k in range(5)]
    levels = [f".include {spice.CIRCUITS / name}" for name in oscillator.LEVELS]
    return bits + [f".param vtune={point.vtune:.4f} tune_step=0 tune_at=1"] + levels + list(extra)


def kicks(corner, folder, point, carrier):
    """Phase shift per coulomb at each kick's phase, from one transient.

    A lead kick comes first and its shift is dropped, because its step in
    the fit also takes up the start-up drift before it.
    """
    period = 1 / carrier
    spacing = (KICK_CYCLES + 1 / KICKS) * period
    count = KICKS + 1
    stop = np.ceil((KICK_FIRST + count * spacing + 2 * period) / 5e-12) * 5e-12
    case = band_case(point, [f".param quarter={period / 4:.4e} kick={KICK_CHARGE / KICK_RISE:.4e}",
                             f".param first={KICK_FIRST:.4e} spacing={spacing:.6e}",
                             f".csparam stop={stop:.4e}"])
    plain(corner, "kicks", folder, case)
    table = spice.wrdata(Path(folder) / "kicks.txt", 1)
    moments = KICK_FIRST + KICK_RISE + spacing * np.arange(count)
    phases, shifts = noise.kick_response(table[:, 0], table[:, 1], moments)
    return noise.isf_rms(phases[1:], shifts[1:], KICK_CHARGE)


def tank_noise(corner, folder, point, carrier):
    """Noise current density across the I tank (A^2/Hz) at the balanced point."""
    result = plain(corner, "tank_noise", folder,
                   band_case(point, [f".csparam carrier={carrier:.6e}"]))
    return result["tank_noise"] ** 2


# ==============================================================================
# Loop figures
# ==============================================================================

def loop_cases(points, filter_, currents, codes, response, pins):
    """Loop at every lock point with the pump code of its band, the tuning response and each pin."""
    return [(p, loop.Loop(filter_, icp=currents[codes[p.band]], kv=p.kv,
                          n=p.target / spur.REFERENCE, share=response["share"],
                          tau=response["tau"], pin=pin))
            for p in points for pin in sorted({min(pins), max(pins)})]


def pin_loads(corner, folder, ends, bank):
    """QVCO tuning pin (F) at the lock point of each channel end on its searched band."""
    pins = []
    for target in CHANNEL:
        point = next(p for p in ends if p.target == target and p.band == bank.searched_band(target))
        pins.append(tuning_step.pin_capacitance(corner, point.band, point.vtune,
                                                folder / f"pin{point.band}"))
        print(f"tuning pin at band {point.band}, {point.vtune:.3f} V: {pins[-1] * 1e12:.3f} pF")
    return pins


def worst_crossover(cases):
    """Crossover farthest outside the limits or nearest to them."""
    return loop.farthest([case.crossover() for _, case in cases], *LIMITS)


def channel_points(bank):
    """Lock points of the channel ends, and of every channel between them."""
    ends = bank.lock_points(CHANNEL)
    inner = bank.lock_points(np.linspace(min(CHANNEL), max(CHANNEL), INNER + 2)[1:-1])
    return ends, ends + inner


# ==============================================================================
# Fractional spur
# ==============================================================================

def spur_channels():
    channels = []
    for centre in SPUR_CENTRES:
        for offset in SPUR_OFFSETS:
            channels += [centre + offset, centre - offset] if centre != 30.0 else [centre + offset]
    return [n for n in channels if 29.6 <= n <= 30.8]


def spur_carrier():
    """Carrier at the mean of the spur's channels (Hz), which sets the DTC's pulse."""
    return float(np.mean(spur_channels())) * spur.REFERENCE


def fractional_spur(curves, offsets, cases):
    """Worst spur over the DTC's pulse widths, channels, LMS starts and every loop case,
    for each arbiter offset (dBc), and the number of runs whose LMS did not settle.

    Where the LMS still wanders after its last window, every gain of its last
    windows is judged, so the spur is the worst that the wander reaches.
    """
    worst = {offset: (-np.inf, None) for offset in offsets}
    unsettled = 0
    for periods, (delays, _, _) in curves.items():
        slope = np.polyfit(np.arange(delays.size), delays, 1)[0]
        for n in spur_channels():
            period = 1.0 / (n * spur.REFERENCE)
            ideal = 4 * period / slope
            for offset in offsets:
                for start in LMS_START:
                    try:
                        found = [spur.converge(delays, n, int(round(ideal * start)), offset)]
                    except spur.Unsettled as wandering:
                        print(f"N {n:.4f}, arbiter offset {offset * 1e12:+.2f} ps, start "
                              f"{start}, {periods}-period pulse: {wandering}")
                        unsettled += 1
                        found = spur.wander(delays, n, wandering.gains)
                    for gain, error in found:
                        for point, case in cases:
                            level, at = spur.worst_spur(error, n * spur.REFERENCE, case.transfer)
                            if level > worst[offset][0]:
                                worst[offset] = (level, dict(n=n, offset=offset, start=start,
                                                             gain=gain, ideal=ideal, at=at,
                                                             band=point.band, vtune=point.vtune,
                                                             error=error, periods=periods))
    return worst, unsettled


def worst_of(spurs, offsets):
    return max((spurs[offset] for offset in offsets), key=lambda found: found[0])


# ==============================================================================
# Bench
# ==============================================================================

def main():
    corner = spice.corner()
    folder = corner.folder

    filter_ = filter_values(corner, folder / "filter")
    currents, pump_noise = pump_currents(corner, folder / "pump")
    curves = dtc_delays(corner, folder / "dtc", spur_carrier())
    trim_step, residual, trim_code = trim_offset(corner, folder / "pfd")
    stage("the block runs")
    bank, read, miss, check = settled_bank(corner, folder / "qvco")
    stage("the settled levels")
    dtc_figures(curves)

    # blocks
    print(f"filter R {filter_.r / 1e3:.3f} kohm, C1 {filter_.c1 * 1e12:.2f} pF, "
          f"C2 {filter_.c2 * 1e12:.3f} pF")
    print("icp uA by code: " + " ".join(f"{i * 1e6:.1f}" for i in currents))
    spice.figure("trim_step_ps", trim_step * 1e12)
    spice.figure("residual_offset_ps", residual * 1e12)

    # pump code of every band, as the logic leaves it after reset
    try:
        codes, word = registers.read()
    except registers.RegisterError as error:
        raise spice.BenchError(f"pump codes: {error}") from error
    spice.figure("icp_table_word", word, digits=8)
    print("icp code by band group: " + " ".join(str(codes[4 * k]) for k in range(8)))

    # settled tuning
    for band, frequencies in read.items():
        levels = LEVELS if band == bank.band else tuning.WINDOW
        print(f"band {band} settled: " + " ".join(f"{f / 1e6:.1f} MHz at {v} V"
                                                  for v, f in zip(levels, frequencies)))
    spice.figure("bank_check_pct", 100 * miss)
    if miss > BANK_CHECK:
        raise spice.BenchError(f"the bank model misses band {check} by {100 * miss:.1f}% "
                               f"of its span")
    ends, every = channel_points(bank)
    for p in ends:
        print(f"{p.target / 1e6:.0f} MHz: band {p.band} at {p.vtune:.3f} V, "
              f"Kv {p.kv / 1e6:.1f} MHz/V")
    spice.figure("kv_settled_min_mhz_v", min(p.kv for p in every) / 1e6)
    spice.figure("kv_settled_max_mhz_v", max(p.kv for p in every) / 1e6)
    spice.figure("icp_ua", currents[codes[ends[0].band]] * 1e6)

    # tuning pin, then the tuning response at the lock point of lowest margin without it
    pins = pin_loads(corner, folder / "pin", ends, bank)
    still = loop_cases(every, filter_, currents, codes, dict(share=1.0, tau=0.0), [max(pins)])
    step_point = min(still, key=lambda case: case[1].phase_margin())[0]
    response = tuning_step.response(corner, step_point.band, step_point.vtune, folder / "step")
    pins.append(response["pin_cap"])
    print(f"tuning step at band {step_point.band}, {step_point.vtune:.3f} V: Kv "
          f"{response['kv'] / 1e6:.1f} MHz/V against {step_point.kv / 1e6:.1f} settled, "
          f"f0 {response['f0'] / 1e6:.1f} MHz, pin {response['pin_cap'] * 1e12:.3f} pF")
    spice.figure("tune_share", response["share"])
    spice.figure("tune_tau_ns", response["tau"] * 1e9)
    spice.figure("tune_kv_mhz_v", response["kv"] / 1e6)
    spice.figure("pin_low_pf", min(pins) * 1e12)
    spice.figure("pin_high_pf", max(pins) * 1e12)
    stage("the tuning step")

    # the rows take the worst over the channel's ends and every lock point
    # between, each with the lowest and the highest pin measured
    still = loop_cases(every, filter_, currents, codes, dict(share=1.0, tau=0.0), pins)
    judged = loop_cases(every, filter_, currents, codes, response, pins)
    cases = loop_cases(ends, filter_, currents, codes, response, pins)
    write_cases(folder / "loop_cases.json", corner, filter_, judged, response)
    crossovers = [case.crossover() for _, case in judged]
    at_ends = [case.crossover() for _, case in cases]
    spice.figure("bandwidth_ends_low_mhz", min(at_ends) / 1e6)
    spice.figure("bandwidth_ends_high_mhz", max(at_ends) / 1e6)
    spice.figure("bandwidth_mhz", worst_crossover(judged) / 1e6)
    spice.figure("bandwidth_low_mhz", min(crossovers) / 1e6)
    spice.figure("bandwidth_high_mhz", max(crossovers) / 1e6)
    spice.figure("phase_margin_deg", min(case.phase_margin() for _, case in judged))
    spice.figure("phase_margin_no_response_deg", min(case.phase_margin() for _, case in still))
    spice.figure("bandwidth_3db_low_mhz", min(case.bandwidth_3db() for _, case in judged) / 1e6)
    spice.figure("bandwidth_3db_high_mhz", max(case.bandwidth_3db() for _, case in judged) / 1e6)
    spice.figure("peaking_db", max(case.peaking_db() for _, case in judged))

    # fractional spur, at the measured offset and half a trim step, both signs
    offsets = sorted({residual, -residual, trim_step / 2, -trim_step / 2})
    spurs, unsettled = fractional_spur(curves, sorted(set(offsets) | {0.0}), cases)
    level, where = worst_of(spurs, offsets)
    print(f"worst spur at N {where['n']:.4f}, {where['at'] / 1e6:.3f} MHz offset, arbiter offset "
          f"{where['offset'] * 1e12:+.2f} ps, gain {where['gain']} for {where['ideal']:.1f}, "
          f"band {where['band']} at {where['vtune']:.3f} V, "
          f"{where['periods']}-period pulse")
    spice.figure("frac_spur_dbc", level)
    spice.figure("lms_unsettled", unsettled)
    spice.figure("frac_spur_measured_dbc", worst_of(spurs, [residual, -residual])[0])
    spice.figure("frac_spur_no_offset_dbc", worst_of(spurs, [0.0])[0])
    stage("every spur")

    # noise at the searched band of the top channel end, where the carrier is highest
    top = max(CHANNEL)
    point = next(p for p in ends if p.target == top and p.band == bank.searched_band(top))
    k_rms, k_mean = kicks(corner, folder / "kicks", point, top)
    tank = tank_noise(corner, folder / "tank", point, top)
    spice.figure("isf_rms_rad_per_fc", k_rms * 1e-15)
    spice.figure("isf_mean_rad_per_fc", k_mean * 1e-15)
    spice.figure("tank_noise_pa_rthz", np.sqrt(tank) * 1e12)
    spice.figure("pump_noise_pa_rthz", np.sqrt(np.interp(1e6, *pump_noise)) * 1e12)

    f = noise.frequencies()
    kelvin = corner.temp + 273.15
    residual_rms = residual_jitter(where["error"], cases)
    worst_jitter, parts_at_worst = -1.0, None
    for (p, case), residual_at in zip(cases, residual_rms):
        carrier = p.target
        parts = {
            "qvco": noise.shaped(f, case, at_oscillator=noise.oscillator(f, k_rms, tank)),
            "pump": noise.shaped(f, case, at_input=noise.pump(
                f, pump_noise[0], pump_noise[1] * case.icp / currents[NOISE_CODE], RESET_PULSE,
                1 / spur.REFERENCE, case.icp)),
            "reference": noise.shaped(f, case, at_input=noise.reference(f)),
            "resistor": noise.shaped(f, case, at_oscillator=noise.resistor(f, case.load, case.kv,
                                                                             kelvin)),
        }
        sigma = {name: noise.jitter(f, s_phi, carrier) for name, s_phi in parts.items()}
        sigma["dtc_divider"] = DTC_DIVIDER
        sigma["dtc_residual"] = residual_at
        total = float(np.sqrt(sum(v ** 2 for v in sigma.values())))
        if total > worst_jitter:
            worst_jitter, parts_at_worst = total, sigma
    for name, value in parts_at_worst.items():
        spice.figure(f"jitter_{name}_ps", value * 1e12)

    # sources for make budget, in this run's own folder
    lines, amplitudes = spur.tones(where["error"])
    sources = dict(corner=corner.name, carrier=point.target, kv=point.kv, band=point.band,
                   vtune=point.vtune, icp=float(currents[codes[point.band]]), temperature=kelvin,
                   isf_rms=k_rms, tank_noise=tank, pump_f=list(pump_noise[0]),
                   pump_density=list(pump_noise[1]), reset_pulse=RESET_PULSE,
                   dtc_divider=DTC_DIVIDER, residual_f=list(lines),
                   residual_amplitude=list(amplitudes), residual_n=where["n"],
                   residual_offset=where["offset"])
    (folder / "noise_sources.json").write_text(json.dumps(sources, indent=1))
    spice.figure("jitter_ps", worst_jitter * 1e12)
    stage("the noise runs")
    spice.cpu_figure()


def spur_bench():
    """DTC, arbiter offset and the fractional spur on loops at the ends and middle of the row.

    The loop takes the filter as measured, without the QVCO's tuning pin,
    which this bench does not run, with Icp Kv set so that the crossover
    lands at 1.05, 1.5 and 1.95 MHz.
    """
    corner = spice.corner()
    folder = corner.folder
    filter_ = filter_values(corner, folder / "filter")
    currents, _ = pump_currents(corner, folder / "pump")
    curves = dtc_delays(corner, folder / "dtc", spur_carrier())
    trim_step, residual, _ = trim_offset(corner, folder / "pfd")
    dtc_figures(curves)
    spice.figure("trim_step_ps", trim_step * 1e12)
    spice.figure("residual_offset_ps", residual * 1e12)

    n = spur_carrier() / spur.REFERENCE
    cases = []
    for fc in (LIMITS[0], np.sqrt(LIMITS[0] * LIMITS[1]), LIMITS[1]):
        unit = loop.Loop(filter_, icp=currents[NOISE_CODE], kv=1e6, n=n)
        kv = float(brentq(lambda kv: replace(unit, kv=kv).crossover() - fc, 1e6, 1e9))
        point = tuning.LockPoint(target=n * spur.REFERENCE, band=-1, vtune=0.0, kv=kv)
        cases.append((point, replace(unit, kv=kv)))
    offsets = sorted({residual, -residual, trim_step / 2, -trim_step / 2})
    spurs, unsettled = fractional_spur(curves, offsets, cases)
    level, where = worst_of(spurs, offsets)
    print(f"worst spur at N {where['n']:.4f}, {where['at'] / 1e6:.3f} MHz offset, arbiter offset "
          f"{where['offset'] * 1e12:+.2f} ps, gain {where['gain']} for {where['ideal']:.1f}, "
          f"{where['periods']}-period pulse")
    spice.figure("frac_spur_dbc", level)
    spice.figure("lms_unsettled", unsettled)
    spice.cpu_figure()


def residual_jitter(error, cases):
    """rms timing of the DTC residual's lines in 10 kHz to 30 MHz after G, for each case."""
    frequency, amplitude = spur.tones(error)
    inside = (frequency >= 10e3) & (frequency <= 30e6)
    return [float(np.sqrt(np.sum((amplitude[inside] * np.abs(case.transfer(frequency[inside])))
                                 ** 2) / 2))
            for _, case in cases]


def write_cases(path, corner, filter_, cases, response):
    """Every judged loop as measured at the corner, for the filter's design."""
    rows = [dict(band=p.band, target=p.target, vtune=p.vtune, kv=p.kv, icp=case.icp, n=case.n,
                 pin=case.pin) for p, case in cases]
    path.write_text(json.dumps(dict(corner=corner.name, r=filter_.r, c1=filter_.c1, c2=filter_.c2,
                                    share=response["share"], tau=response["tau"], cases=rows),
                               indent=1))


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["spur"]:
            spur_bench()
        elif sys.argv[1:]:
            raise ValueError(f"unknown arguments {sys.argv[1:]}; give none or spur")
        else:
            main()
    except (spice.BenchError, loop.LoopError, noise.NoiseError, spur.SpurError, tuning.TuningError,
            OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
