# ------------------------------------------------------------------------------
# tuning_step.py           QVCO response to a small step of vtune
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

import oscillator
import spice
from model import measure

HERE    = Path(__file__).resolve().parent
DECK    = HERE / "tuning_step.cir"
FIXTURE = HERE / "model_qvco.inc"
AT      = 4.0e-9       # swing within 1% by 3.6 ns
RECORDS = (15e-9, 60e-9)  # after the step, the longer for a tau over 3.75 ns
PIN     = 3.0e-9       # pin charge settles within 1.5 ns of a step
GUESS   = 3.775e9      # timing of the Q start kick only


def case(band, vtune, step, stop):
    bits = [f".param b{k}={bit}" for k, bit in enumerate(oscillator.bits(band))]
    levels = [f".include {spice.CIRCUITS / name}" for name in oscillator.LEVELS]
    return bits + [f".param vtune={vtune:.4f} tune_step={step:.4f} tune_at={AT:.4e}",
                   f".param quarter={0.25 / GUESS:.4e}", f".csparam stop={stop:.4e}"] + levels


def response(corner, band, vtune, folder, step=0.02, records=RECORDS):
    """Settled gain kv (Hz/V), share acting at once, tau (s), f0 (Hz) and pin_cap (F) at one lock point.

    One vtune step on transistors at band and vtune, read against the same
    run without the step. A record too short for the tau it shows is run
    again with the next, longer one.
    """
    for k, record in enumerate(records):
        try:
            return step_run(corner, band, vtune, folder, step, record)
        except measure.ShortRecord as error:
            message = f"tuning step at band {band}, {vtune:.3f} V: {error}"
            if k == len(records) - 1:
                raise spice.BenchError(message) from error
            print(f"{message}, run again longer", flush=True)
    raise spice.BenchError("no record length to run")


def simulate(corner, band, vtune, folder, step, record):
    """Tank voltage and pin current tables of the stepped and the still run."""
    if not (0.0 < vtune < corner.vdd and step != 0 and record > 0):
        raise spice.BenchError(f"no step of {step} V from {vtune} V over {record} s")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = np.ceil((AT + record) / 5e-12) * 5e-12
    (folder / "corner.spice").write_text(f".include {corner.header}\n.include {corner.netlist}\n")
    (folder / "case.spice").write_text("\n".join(case(band, vtune, step, stop)) + "\n")
    (folder / FIXTURE.name).write_text(FIXTURE.read_text())
    for name in ("stepped.txt", "still.txt"):
        (folder / name).unlink(missing_ok=True)
    oscillator.run("tuning_step", DECK.read_text(), folder)
    return {name: spice.wrdata(folder / f"{name}.txt", 3) for name in ("stepped", "still")}


def pin_charge(table):
    """Running charge into the QVCO's tuning pin: what the vtune source gave less Ctune's share.

    Ctune is taken as oscillator.TUNE_CAP, so a fixture whose Ctune differs fails.
    """
    line = re.search(r"^Ctune\s+vtune\s+0\s+(\S+)\s*$", FIXTURE.read_text(), re.M)
    if not line or line.group(1) != f"{oscillator.TUNE_CAP * 1e12:g}p":
        raise spice.BenchError(f"{FIXTURE.name} holds no Ctune of {oscillator.TUNE_CAP:g} F")
    time, given = measure.charge(table[:, 4], -table[:, 5])
    return time, given - oscillator.TUNE_CAP * (table[:, 3] - table[0, 3])


def pin_of(tables, band, vtune, step):
    try:
        return measure.pin_capacitance(pin_charge(tables["stepped"]), pin_charge(tables["still"]),
                                       AT, step)
    except measure.MeasureError as error:
        raise spice.BenchError(f"tuning pin at band {band}, {vtune:.3f} V: {error}") from error


def pin_capacitance(corner, band, vtune, folder, step=0.02, record=PIN):
    """Capacitance (F) of the QVCO's tuning pin at one lock point, the core oscillating."""
    return pin_of(simulate(corner, band, vtune, folder, step, record), band, vtune, step)


def step_run(corner, band, vtune, folder, step, record):
    tables = simulate(corner, band, vtune, folder, step, record)
    runs = {name: measure.edges(table[:, 0], table[:, 1]) for name, table in tables.items()}
    try:
        time, extra = measure.extra_phase(runs["stepped"], runs["still"], AT)
        kv, share, tau = measure.tuning_response(time, extra, AT, step)
        last = runs["still"][runs["still"] > AT + 0.75 * record]
        if last.size < 3:
            raise measure.MeasureError("too few edges at the end of the still run")
        f0 = (last.size - 1) / (2.0 * (last[-1] - last[0]))
    except measure.ShortRecord:
        raise
    except measure.MeasureError as error:
        raise spice.BenchError(f"tuning step at band {band}, {vtune:.3f} V: {error}") from error
    return dict(kv=kv, share=share, tau=tau, f0=float(f0),
                pin_cap=pin_of(tables, band, vtune, step))


# ==============================================================================
# Bench of one lock point
# ==============================================================================

def main(band, vtune):
    corner = spice.corner()
    found = response(corner, band, vtune, corner.folder / "step")
    spice.figure("kv_mhz_v", found["kv"] / 1e6)
    spice.figure("share", found["share"])
    spice.figure("tau_ns", found["tau"] * 1e9)
    spice.figure("f0_mhz", found["f0"] / 1e6, digits=7)
    spice.figure("pin_pf", found["pin_cap"] * 1e12)
    spice.cpu_figure()


if __name__ == "__main__":
    try:
        main(int(sys.argv[1]), float(sys.argv[2]))
    except (spice.BenchError, OSError, ValueError, IndexError) as error:
        print(f"tuning_step: {error}", file=sys.stderr)
        sys.exit(1)
