# ------------------------------------------------------------------------------
# loop.py                  settling run and ten cycles on transistors
# ------------------------------------------------------------------------------

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

import closed_loop
import divider
import dtc
import logic
import loop_model
import oscillator
import spice
import tuning_step
from model import behavioural, measure

TARGET       = closed_loop.N * logic.REFERENCE
MIDDLE       = 1.25                     # middle of the tuning window
FIT_VOLTS    = (0.7, 1.25, 1.8)
ENDS         = (4, 24)                  # bands that set the first guess
START_ERROR  = 520e-12                  # first feedback edge behind the reference, at least 500 ps
SETTLE_STOP  = 2.4e-6                   # the ss run pulls in from 190 mV below its lock voltage
SETTLE_CHECK = tuple(k * 0.1e-6 for k in range(15, 24))   # pauses at which the run may end
SPREAD       = 0.5e-12                  # settled block means, largest less smallest
JUDGED       = 0.5e-6                   # the last 62 reference edges
LEAST_EDGES  = 60                       # fewer fails the run; six blocks of ten
STEP_FULL    = 5e-12                    # about 50 steps an oscillator cycle
FREE_RUNS    = 3                        # at most, the first from the settled lock voltage
RETRY_RELTOL = 2e-4                     # ten cycles again after a time step too small
REFERENCE    = logic.Reference("ref", first_rise=2e-9)
CPU_FIGURES  = ("settle_cpu_s", "free_cpu_s", "full_cpu_s", "model_cpu_s")
KLU          = ".option klu"            # SPARSE figures in less factor time
LEVELS       = ("coil.spice", "qvco.spice", "divider.spice", "synth.spice")


# ==============================================================================
# What the behavioural blocks and the start need
# ==============================================================================

def band_for(corner, folder, levels=FIT_VOLTS, klu=False):
    """Band nearest the target at the middle of the window, and its plateau frequencies at levels."""
    # Two bands well inside the bank, because the lowest band may not start at
    # the slow corner. The bank adds capacitance in equal steps, so 1 / f^2 is
    # close to linear in code.
    levels = tuple(levels)
    if MIDDLE not in levels:
        raise spice.BenchError(f"the levels {levels} leave out the middle, {MIDDLE} V")
    first, last = ENDS
    ends = oscillator.plateaus(corner, ENDS, [MIDDLE], folder / "ends", name="ends", klu=klu)
    low, high = 1.0 / ends[first][0][0] ** 2, 1.0 / ends[last][0][0] ** 2
    guess = first + (last - first) * (1 / TARGET ** 2 - low) / (high - low)
    guess = int(np.clip(round(guess), 0, 31))
    bands = [b for b in (guess - 1, guess, guess + 1) if 0 <= b <= 31]
    found = oscillator.plateaus(corner, bands, levels, folder / "fit", name="fit", klu=klu)
    middle = levels.index(MIDDLE)
    for tries in range(4):
        band = min(found, key=lambda b: abs(found[b][0][middle] - TARGET))
        beyond = band - 1 if band == min(found) else band + 1 if band == max(found) else None
        if beyond is None or not 0 <= beyond <= 31:
            break
        if tries == 3:
            raise spice.BenchError(f"no band settles as nearest to {TARGET / 1e6:.1f} MHz "
                                   f"near band {guess}")
        found.update(oscillator.plateaus(corner, [beyond], levels, folder / f"band{beyond}",
                                         name=f"band{beyond}", klu=klu))
    return band, list(found[band][0])


def fit(levels, frequencies):
    """Quadratic f(vtune) through the levels, constant term first."""
    return tuple(float(c) for c in np.polynomial.polynomial.polyfit(levels, frequencies, 2))


def tuning_curve(corner, folder):
    """Band, settled tuning curve and tuning response at the lock point."""
    band, _ = band_for(corner, folder, levels=(MIDDLE,), klu=True)
    frequencies = oscillator.settled(corner, band, FIT_VOLTS, folder / "settled", klu=True)
    curve = fit(FIT_VOLTS, frequencies)
    vtune_lock = closed_loop.lock_voltage(curve, TARGET)
    found = tuning_step.response(corner, band, vtune_lock, folder / "step")
    response = {name: found[name] for name in ("share", "tau", "kv", "pin_cap")}
    return band, curve, list(frequencies), response


def divider_run(corner, folder, counts=3):
    """The divider deck at the loop frequency and P = 14: its table, half level and delay.

    The delay runs from the oscillator edge that ends a count to the input of
    the div buffer.
    """
    body = divider.body(corner, frequency=TARGET, pattern=(14,), counts=counts)
    text = spice.deck("* divider delay at the loop frequency", f"{body}\n{KLU}", corner,
                      levels=("divider.spice",))
    spice.run("divider", text, folder)
    table = spice.wrdata(Path(folder) / "divider.txt", len(divider.SIGNALS))
    t = table[:, 0]
    wave = {name: table[:, 2 * i + 1] for i, name in enumerate(divider.SIGNALS)}
    half = corner.vdd_cmos / 2
    div = measure.crossings(t, wave["v(div)"], half, 1)
    div = div[div > divider.RELEASE][1:]
    if div.size < 2:
        raise spice.BenchError(f"only {div.size} div edges after the first")
    counted = divider.trace(t, wave, div, half)
    mod1 = divider.last_before(measure.crossings(t, wave["v(xdut.mod1)"], half, 1), div)
    return table, half, float(np.mean(mod1 - counted))


def divider_delay(corner, folder):
    """Oscillator edge that ends a count to the input of the div buffer, at P = 14."""
    return divider_run(corner, folder)[2]


def dtc_step(corner, folder):
    """DTC step and code-0 delay from a short periodic run."""
    sequence = [0, 0, 1023, 0, 1023, 0]
    text = spice.deck("* dtc step", dtc.periodic_deck(corner, sequence, True), corner)
    spice.run("periodic", text, folder)
    table = spice.wrdata(folder / "periodic.txt", 3)
    delays = dtc.periodic_delays(table, corner.vdd_cmos, len(sequence))
    low = np.mean(delays[[1, 3, 5]])
    high = np.mean(delays[[2, 4]])
    return (high - low) / 1023, float(low)


def bias_lines(corner, folder):
    """Bias lines of the bias block alone, which the ten-cycle deck holds at its start."""
    results = []

    def run(options):
        body = closed_loop.bias_deck(corner, options)
        results.append(spice.run("bias", spice.deck("* bias block alone", body, corner), folder))

    closed_loop.first_converging(run)
    return {line: results[-1][f"v(xbias.{line})"] for line in closed_loop.HELD_LINES}


def pump_current(corner, folder):
    """Mean of the up and down currents at the loop's icp code, fed by the bias block."""
    currents, _ = loop_model.pump_currents(corner, folder)
    return float(currents[closed_loop.ICP])


def prepare(corner, folder):
    with ThreadPoolExecutor(max_workers=2) as pool:
        tuning_job = pool.submit(tuning_curve, corner, folder / "qvco")
        divider_job = pool.submit(divider_delay, corner, folder / "divider")
        dtc_job = pool.submit(dtc_step, corner, folder / "dtc")
        pump_job = pool.submit(pump_current, corner, folder / "pump")
        band, curve, frequencies, response = tuning_job.result()
        delay = divider_job.result()
        lsb, offset = dtc_job.result()
        pump = pump_job.result()
    vtune_lock = closed_loop.lock_voltage(curve, TARGET)
    kv = float(np.polynomial.polynomial.polyval(vtune_lock, np.polynomial.polynomial.polyder(curve)))
    plan = closed_loop.Plan(band=band, tuning=curve, kv=kv, vtune_lock=vtune_lock,
                            divider_delay=delay, dtc_lsb=lsb, dtc_offset=offset,
                            gain=closed_loop.gain_word(lsb))
    return plan, frequencies, response, pump


# ==============================================================================
# Runs
# ==============================================================================

SETTLE_SIGNALS = ("v(ref)", "v(fb)", "v(vtune)", "v(early)", "v(div)")


def settling(corner, plan, response, folder):
    """Figures of the settling run, and its phase-error transient from the first divided edge.

    The run ends at the first check where the last JUDGED seconds hold
    LEAST_EDGES edges whose blocks of ten have mean errors within SPREAD of
    each other, or else at SETTLE_STOP.
    """
    results = []
    judge = (f"{sys.executable} {Path(__file__).resolve().parent / 'settled.py'} check.txt "
             f"{corner.vdd_cmos / 2:g} {JUDGED:g} {LEAST_EDGES} {SPREAD:g}")

    def run(options):
        body = closed_loop.settling_deck(corner, plan, REFERENCE, START_ERROR, SETTLE_STOP,
                                         corner.vdd / 2, signals=" ".join(SETTLE_SIGNALS),
                                         options=f"{options} klu", response=response,
                                         checks=list(SETTLE_CHECK), judge=judge)
        results.append(spice.run("settling", spice.deck("* settling run", body, corner), folder))

    closed_loop.first_converging(run)
    table = closed_loop.distinct(spice.wrdata(folder / "settling.txt", len(SETTLE_SIGNALS)))
    t = table[:, 0]
    ref, fb, div = table[:, 1], table[:, 3], table[:, 9]
    half = corner.vdd_cmos / 2
    start, first_fb = closed_loop.start_error(t, ref, div, fb, half)
    if start < 500e-12:
        raise spice.BenchError(f"the run started only {start * 1e12:.0f} ps late")
    edges, errors = closed_loop.phase_errors(t, ref, fb, half)
    keep = edges > first_fb - REFERENCE.period / 2
    edges, errors = edges[keep], errors[keep]
    judged = edges > edges[-1] - JUDGED
    if np.count_nonzero(judged) < LEAST_EDGES:
        raise spice.BenchError(f"only {np.count_nonzero(judged)} edges in the last "
                               f"{JUDGED * 1e6:.1f} us")
    spread, _ = closed_loop.block_spread(edges, errors, JUDGED, LEAST_EDGES)
    figures = {"settle_error_ps": 1e12 * float(np.max(np.abs(errors[judged]))),
               "settle_stop_us": 1e6 * float(t[-1]),
               "settle_spread_ps": 1e12 * spread,
               "start_error_ps": 1e12 * start,
               "settle_mean_ps": 1e12 * float(np.mean(errors[judged])),
               "settle_cpu_s": results[-1].cpu_s}
    # the preset level that the pump held until the enable
    preset = float(np.interp(REFERENCE.first_rise + 0.5 * REFERENCE.period, t, table[:, 5]))
    transient = {"edges": edges, "errors": errors, "start": start, "preset": preset,
                 "stop": float(t[-1])}
    return figures, transient


def agreement(plan, transient, pump, response, folder):
    """The behavioural model from the settling run's start, against its phase-error transient."""
    parts = closed_loop.filter_values()

    # At ss the model's first count, from the release to the first feedback
    # edge, needs more than the two reference periods that the settling run
    # gives it, so the model's reference starts later. Two periods, because
    # with one the model put a single edge 61 ps off (closed-loop notes,
    # failure 8).
    later = 2 * REFERENCE.period
    model, cpu = behavioural.step_response(
        plan, (parts["R"], parts["C1"], parts["C2"]), pump, transient["start"],
        REFERENCE.first_rise + later, transient["stop"] + later, folder, n=closed_loop.N,
        vtune_start=transient["preset"], response=response)
    measured = behavioural.Transient(transient["edges"], transient["errors"])
    return {"agreement_pct": behavioural.agreement_pct(model, measured), "model_cpu_s": cpu}


# On the four-slice core the ten cycles stopped on a time step too small in a
# CML divider cell, at the breakpoint where a reference fall starts (tt and ss
# with SPARSE, tt with KLU). The retries first move that fall, because a
# tighter reltol also moves the oscillator, by about 250 ppm at ff against
# the free runs. The ten cycles start with the fall 1 ps late, on which every
# corner has gone through.
FREE_FALLS = (("", 0.0), ("", 1e-12), ("", 3e-12))
FULL_FALLS = (("", 1e-12), ("", 3e-12), ("", 0.0), (f" reltol={RETRY_RELTOL:g}", 1e-12))


# KLU found no operating point for the whole deck on the drawn core's
# extraction at tt and ff (bias block's npn13G2), where SPARSE does, so the
# first such failure turns KLU off for the rest of the bench.
SOLVER = {"klu": True}


def with_solver(attempt, extra, late, name):
    """attempt on KLU while it finds operating points, else on SPARSE."""
    if SOLVER["klu"]:
        try:
            return attempt(f" klu{extra}", late)
        except spice.BenchError as error:
            if not oscillator.op_failed(error):
                raise
        SOLVER["klu"] = False
        print(f"{name}: KLU found no operating point, SPARSE from here on")
    return attempt(extra, late)


def moving_fall(attempt, falls, name):
    """attempt(extra options, fall delay) through falls, until one ends without a time step too small."""
    for k, (extra, late) in enumerate(falls):
        try:
            return with_solver(attempt, extra, late, name)
        except spice.BenchError as error:
            if (oscillator.op_failed(error) or "Timestep too small" not in str(error)
                    or k == len(falls) - 1):
                raise
        extra, late = falls[k + 1]
        print(f"{name}: time step too small, run again with the reference fall "
              f"{late * 1e12:.0f} ps late{' and' + extra if extra else ''}")


def ten_cycles(corner, plan, pin, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("aligned.json", "full.txt"):
        (folder / stale).unlink(missing_ok=True)
    bias = bias_lines(corner, folder / "bias")
    data = closed_loop.setup(corner, plan, REFERENCE)
    start = {"vtune": plan.vtune_lock, "mid": plan.vtune_lock}
    readings, free_cpu = [], 0.0

    # free runs that find the filter level of N times 125 MHz, until one
    # needs a step under 2 mV of both mid and vtune
    for k in range(FREE_RUNS):
        results = []
        run_folder = folder / f"free{k}"
        (run_folder / "stage.txt").unlink(missing_ok=True)

        def free(options):
            def attempt(extra, late):
                body = closed_loop.full_deck(corner, plan, bias, start, STEP_FULL,
                                             {"fall_late": late}, options=options + extra)
                text = spice.deck("* ten cycles, free run", body, corner, levels=LEVELS)
                results.append(spice.run("free", text, run_folder))

            moving_fall(attempt, FREE_FALLS, f"free run {k}")

        closed_loop.first_converging(free)
        free_cpu += results[-1].cpu_s
        readings.append(closed_loop.free_reading(run_folder, data, start))
        print(f"free run {k}: vtune {start['vtune']:.5f} V, mid {start['mid']:.5f} V, "
              f"{1e6 * (readings[-1]['frequency'] / TARGET - 1):+.1f} ppm")
        before = start
        start = closed_loop.next_start(readings, TARGET, plan.kv, pin, stop=readings[-1]["stop"])
        if all(abs(start[node] - before[node]) < 2e-3 for node in ("mid", "vtune")):
            break

    # the ten cycles
    timing = closed_loop.align(folder, data, readings[-1], TARGET)
    results = []

    def full(options):
        def attempt(extra, late):
            body = closed_loop.full_deck(corner, plan, bias, start, STEP_FULL,
                                         dict(timing, fall_late=late), options=options + extra)
            text = spice.deck("* ten cycles on transistors", body, corner, levels=LEVELS)
            results.append(spice.run("full", text, folder))

        moving_fall(attempt, FULL_FALLS, "ten cycles")

    closed_loop.first_converging(full)
    figures = closed_loop.ten_cycles(folder, corner, plan, pin)
    figures.update(free_cpu_s=free_cpu, full_cpu_s=results[-1].cpu_s)
    return figures


def main():
    corner = spice.corner()
    folder = corner.folder
    plan, frequencies, response, pump = prepare(corner, folder)
    (folder / "plan.json").write_text(json.dumps(dict(asdict(plan), response=response, pump=pump),
                                                 indent=1))
    for volts, frequency in zip(FIT_VOLTS, frequencies):
        print(f"band {plan.band} at {volts} V, settled: {frequency / 1e6:.2f} MHz")

    with ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(settling, corner, plan, response, folder / "settling")
        full_job = pool.submit(ten_cycles, corner, plan, response["pin_cap"], folder / "full")
        figures, transient = settle_job.result()
        figures.update(full_job.result())
    figures.update(agreement(plan, transient, pump, response, folder / "model"))
    cpu = {name: figures.pop(name) for name in CPU_FIGURES}

    spice.figure("band", plan.band)
    spice.figure("vtune_lock_v", plan.vtune_lock)
    spice.figure("kv_mhz_per_v", plan.kv / 1e6)
    spice.figure("step_kv_mhz_per_v", response["kv"] / 1e6)
    spice.figure("share", response["share"])
    spice.figure("tau_ns", response["tau"] * 1e9)
    spice.figure("pin_pf", response["pin_cap"] * 1e12)
    spice.figure("pump_ua", pump * 1e6)
    spice.figure("divider_delay_ps", plan.divider_delay * 1e12)
    spice.figure("dtc_lsb_ps", plan.dtc_lsb * 1e12)
    spice.figure("gain", plan.gain)
    for name, value in figures.items():
        spice.figure(name, value)

    # each ngspice run on its own, then the whole bench
    for name, value in cpu.items():
        spice.figure(name, value)
    spice.cpu_figure()


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, measure.MeasureError, behavioural.ModelError, OSError,
            ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
