# ------------------------------------------------------------------------------
# qvco_core.py             I/Q phase of the drawn QVCO core
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import oscillator
import qvco
import spice

DECK   = Path(__file__).resolve().parent / "qvco_core.cir"
LEVELS = oscillator.LEVELS + ("cml_div23.spice", "iq_buffer.spice")
NODES  = ["tank_ip", "tank_in", "tank_qp", "tank_qn", "sequence"]


# ==============================================================================
# Case files of the deck
# ==============================================================================

def parameters(band, levels, sign=1, target=oscillator.GUESS, step=oscillator.STEP):
    """.param lines of case.spice: band bits, three vtune plateaus, kick sense and time step.

    levels holds the vtune of the three plateaus, which a case sets equal.
    target times the kick on core Q only.
    """
    levels = [float(level) for level in levels]
    if len(levels) != 3:
        raise spice.BenchError(f"three vtune levels expected, got {levels}")
    if sign not in (1, -1) or not target > 0 or not step > 0:
        raise spice.BenchError(f"no case with sense {sign}, target {target} Hz and step {step} s")
    points, _ = oscillator.plateau_wave(levels, qvco.PROBE_START, qvco.PROBE_SETTLE,
                                        qvco.PROBE_WINDOW)
    bits = " ".join(f"bit{k}={bit}" for k, bit in enumerate(oscillator.bits(band)))
    tune = " ".join(f"vtune{k + 1}={level:.4f}" for k, level in enumerate(levels))
    return [f".param {bits}",
            f".param {tune} step2={points[1][0]:.4e} step3={points[3][0]:.4e} "
            f"slew={oscillator.SLEW:.3e}",
            f".param sense={sign} quarter={0.25 / target:.4e} step={step:.3e}"]


def stage(corner, folder, lines):
    """corner.spice with the models, the core and the levels above it, and case.spice with lines."""
    paths = [corner.header, corner.netlist] + [spice.CIRCUITS / level for level in LEVELS]
    missing = [str(path) for path in paths if not Path(path).is_file()]
    if missing:
        raise spice.BenchError("missing: " + ", ".join(missing))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text("".join(f".include {path}\n" for path in paths))
    (folder / "case.spice").write_text("\n".join(lines) + "\n")


# ==============================================================================
# Probe plateaus and cases
# ==============================================================================

def plateau(corner, band, step=oscillator.STEP):
    """Frequencies (Hz) of one band at the probe levels of the qvco bench."""
    name = f"probe{band}"
    folder = corner.folder / name
    _, windows = oscillator.plateau_wave(list(qvco.LEVELS), qvco.PROBE_START, qvco.PROBE_SETTLE,
                                         qvco.PROBE_WINDOW)
    stage(corner, folder, parameters(band, qvco.LEVELS, step=step))

    def sweep(name, text, folder):
        (folder / "tank.txt").unlink(missing_ok=True)
        with qvco.pipe(name, text, folder) as send:
            send([f"stop when time > {windows[-1][1]:.4e}", "run",
                  "wrdata tank.txt v(tank_ip,tank_in)"])
        return spice.wrdata(folder / "tank.txt", 1)

    table = oscillator.run(name, DECK.read_text(), folder, runner=sweep)
    return oscillator.plateau_figures(table[:, 0], table[:, 1], windows, f"probe band {band}")[0]


def case(corner, band, vtune, sign, target, name, step=oscillator.STEP):
    """One start sense at one band and vtune, run until its phase has settled."""
    folder = corner.folder / name
    stage(corner, folder, parameters(band, [vtune] * 3, sign, target, step))

    def follow(name, text, folder):
        return qvco.follow(name, text, folder, corner, nodes=NODES, devices=(), launch="run",
                           outputs=())

    return oscillator.run(name, DECK.read_text(), folder, runner=follow)


# ==============================================================================
# Bench
# ==============================================================================

def main(step):
    corner = spice.corner()
    table = qvco.probe(corner, plateau=lambda corner, band: plateau(corner, band, step))
    oscillator.first_retry = 0
    results = qvco.channel_ends(corner, table, case=lambda *args: case(*args, step=step))
    spice.figure("step_ps", step * 1e12)
    qvco.summary(results, at_outputs=False)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="I/Q phase of the drawn QVCO core")
    parser.add_argument("--step", type=float, default=oscillator.STEP,
                        help="time step in seconds, halved for the step check")
    try:
        main(parser.parse_args().step)
    except (spice.BenchError, ValueError) as error:
        print(f"qvco_core: {error}", file=sys.stderr)
        sys.exit(1)
