# ------------------------------------------------------------------------------
# refspur.py               reference spur from the tuning ripple in lock
# ------------------------------------------------------------------------------

import json
import sys
from dataclasses import asdict

import numpy as np

import closed_loop
import logic
import loop
import spice
import tuning_step
from model import measure

RUN      = 240e-9                      # 30 reference cycles
WINDOW   = 10                          # cycles judged, whole periods of the 0.3 fraction too

# The divided edge sits where the cycle count crosses f(vtune) times this
# delay, and the first edge is placed by time, so the delay moves the edges
# only by Kv times the change of vtune times the delay, well under 0.1 ps near
# lock. The bench therefore takes a fixed value near the divider's and skips
# the divider run.
DIVIDER_DELAY = 0.5e-9


def prepare(corner, folder):
    """Band, tuning curve, tuning pin and DTC step at the corner, one run at a time."""
    band, frequencies = loop.band_for(corner, folder / "qvco")
    tuning = loop.fit(loop.FIT_VOLTS, frequencies)
    lsb, offset = loop.dtc_step(corner, folder / "dtc")
    vtune_lock = closed_loop.lock_voltage(tuning, loop.TARGET)
    slope = np.polynomial.polynomial.polyder(tuning)
    kv = float(np.polynomial.polynomial.polyval(vtune_lock, slope))
    pin = tuning_step.pin_capacitance(corner, band, vtune_lock, folder / "pin")
    return closed_loop.Plan(band=band, tuning=tuning, kv=kv, vtune_lock=vtune_lock,
                            divider_delay=DIVIDER_DELAY, dtc_lsb=lsb, dtc_offset=offset,
                            gain=closed_loop.gain_word(lsb)), pin


def main():
    corner = spice.corner()
    folder = corner.folder
    plan, pin = prepare(corner, folder)
    (folder / "plan.json").write_text(json.dumps(dict(asdict(plan), pin=pin), indent=1))

    # Near lock from the start: the filter at the lock voltage, and the first
    # edge late by what the modulator's first two counts at p_int take back.
    _, frac = logic.channel_word(closed_loop.N)
    late = 2 * frac / 2 ** logic.FRACTION_BITS / (closed_loop.N * logic.REFERENCE)

    def run(options):
        body = closed_loop.settling_deck(corner, plan, loop.REFERENCE, late, RUN, plan.vtune_lock,
                                         preset=False, signals="v(ref) v(fb) v(vtune)",
                                         options=options, pin=pin)
        spice.run("refspur", spice.deck("* reference spur in lock", body, corner), folder / "lock")

    closed_loop.first_converging(run)
    table = spice.wrdata(folder / "lock" / "settling.txt", 3)
    t, vtune = table[:, 0], table[:, 5]

    # the last whole cycles, from a reference edge, with the slow loop drift removed
    edges = measure.crossings(t, table[:, 1], corner.vdd_cmos / 2, 1)
    if edges.size < WINDOW + 1:
        raise spice.BenchError(f"only {edges.size} reference edges")
    start, stop = edges[-WINDOW - 1], edges[-WINDOW - 1] + WINDOW / logic.REFERENCE
    inside = (t >= start) & (t <= stop)
    drift = np.polyval(np.polyfit(t[inside], vtune[inside], 1), t[inside])
    ripple = measure.amplitude(t[inside], vtune[inside] - drift, logic.REFERENCE)

    _, errors = closed_loop.phase_errors(t, table[:, 1], table[:, 3], corner.vdd_cmos / 2)
    spice.figure("kv_mhz_per_v", plan.kv / 1e6)
    spice.figure("pin_pf", pin * 1e12)
    spice.figure("ripple_uv", ripple * 1e6)
    spice.figure("lock_error_ps", 1e12 * float(np.mean(errors[-WINDOW:])))
    spice.figure("spur_dbc", measure.ripple_spur_dbc(ripple, abs(plan.kv), logic.REFERENCE))
    spice.cpu_figure()


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"refspur: {error}", file=sys.stderr)
        sys.exit(1)
