# ------------------------------------------------------------------------------
# iq_buffer.py             I/Q buffer phase, duty, sense and load
# ------------------------------------------------------------------------------

import sys

import numpy as np

import spice
from model import measure

FREQUENCIES = (3.70e9, 3.85e9)  # ends of the output range
SOURCE      = 150               # tank source impedance a side
TANK_DC     = 2.5
AMPLITUDES  = (0.3, 0.8)        # peak, single-ended
RISE        = 0.5e-9            # envelope time constant of the tank sources
STOP        = 8e-9
WINDOW      = 7                 # whole cycles measured at the end
POINTS      = 200               # time steps a carrier cycle
OFF_STOP    = 5e-9

# (name, Q delay in periods, swap); a delay of 1/4 makes Q lag I by 90 degrees
CASES = (("lag", 0.25, 0), ("lead", 0.75, 0), ("lag_swap", 0.25, 1), ("lead_swap", 0.75, 1))


# ==============================================================================
# Decks
# ==============================================================================

def sources(k, freq, amplitude, delay):
    """Differential tank sources through their source impedance; Q delayed.

    The amplitude grows with time constant RISE, because a sine switched on at
    full amplitude charges the coupling capacitors of the two sides unequally,
    and that difference outlasts a short run.
    """
    lines = []
    for pin, sign, td in (("i_p", 1, 0.0), ("i_n", -1, 0.0),
                          ("q_p", 1, delay / freq), ("q_n", -1, delay / freq)):
        lines.append(f"V{pin}{k} s_{pin}{k} e_{pin}{k} sin({TANK_DC} {sign * amplitude} {freq} {td:.6e} 0 0)")
        lines.append(f"V{pin}e{k} e_{pin}{k} 0 sin(0 {-sign * amplitude} {freq} {td:.6e} {1 / RISE:.4e} 0)")
        lines.append(f"R{pin}{k} s_{pin}{k} {pin}{k} {SOURCE}")
    return lines


def buffer(k, swap, enable):
    """One buffer with its own supply, loaded by inv_4 and 40 fF on each output."""
    lines = [f"Vsup{k} sup{k} 0 {{vdd_cmos}}",
             f"Vswap{k} set_swap{k} 0 {swap}",
             f"Ven{k} set_en{k} 0 {enable}",
             f"Xdrive_swap{k} swap{k} set_swap{k} load 0 sg13g2_buf_2",
             f"Xdrive_en{k} en{k} set_en{k} load 0 sg13g2_buf_2",
             f"Xbuf{k} i_p{k} i_n{k} q_p{k} q_n{k} swap{k} lo_ip{k} lo_in{k} lo_qp{k} lo_qn{k}"
             f" seq{k} en{k} sup{k} 0 iq_buffer"]
    for out in ("lo_ip", "lo_in", "lo_qp", "lo_qn"):
        lines.append(f"Xload_{out}{k} next_{out}{k} {out}{k} load 0 sg13g2_inv_4")
        lines.append(f"Xwire_{out}{k} {out}{k} 0 cparasitic c=40f")
        lines.append(f"Xnext_{out}{k} next_{out}{k} 0 cparasitic c=10f")
    return lines


def transient(corner, freq, amplitude):
    step = 1 / (POINTS * freq)
    body = ["Vload load 0 {vdd_cmos}"]
    saved = []
    for k, (_, delay, swap) in enumerate(CASES):
        body += sources(k, freq, amplitude, delay)
        body += buffer(k, f"{{vdd_cmos*{swap}}}", "{vdd_cmos}")
        saved += [f"v(lo_ip{k})", f"v(lo_in{k})", f"v(lo_qp{k})", f"v(lo_qn{k})",
                  f"v(seq{k})", f"i(Vsup{k})"]
    body += [".option method=trap",
             f".tran {step:.3e} {STOP:.3e} 0 {step:.3e}",
             ".control", "run", "wrdata buffer.txt " + " ".join(saved), ".endc"]
    return spice.deck("* iq_buffer at the carrier", "\n".join(body), corner)


def admittance(corner, freq):
    """One buffer per input pin, each excited on that pin alone."""
    body = ["Vload load 0 {vdd_cmos}"]
    pins = ("i_p", "i_n", "q_p", "q_n")
    for k, driven in enumerate(pins):
        for pin in pins:
            ac = " ac 1" if pin == driven else ""
            body.append(f"V{pin}{k} {pin}{k} 0 dc {TANK_DC}{ac}")
        body += buffer(k, "0", "{vdd_cmos}")
    body += [f".ac lin 1 {freq} {freq}", ".control", "run"]
    for k, pin in enumerate(pins):
        body.append(f"let cap{k} = imag(-i(V{pin}{k}))/(2*pi*{freq})*1e15")
        body.append(f"let conductance{k} = real(-i(V{pin}{k}))")
        body.append(f"print cap{k}")
        body.append(f"print conductance{k}")
    body.append(".endc")
    return spice.deck("* iq_buffer input admittance", "\n".join(body), corner)


def disabled(corner, freq):
    step = 1 / (POINTS * freq)
    body = ["Vload load 0 {vdd_cmos}"]
    body += sources(0, freq, max(AMPLITUDES), 0.25)
    body += buffer(0, "0", "0")
    body += [".option method=trap",
             f".tran {step:.3e} {OFF_STOP:.3e} 0 {step:.3e}",
             ".control", "run",
             "wrdata off.txt v(lo_ip0) v(lo_in0) v(lo_qp0) v(lo_qn0) v(seq0) i(Vsup0)",
             ".endc"]
    return spice.deck("* iq_buffer disabled", "\n".join(body), corner)


# ==============================================================================
# Measurement
# ==============================================================================

def duty_pct(t, v, level):
    """Mean share of each whole cycle spent above level."""
    rising = measure.crossings(t, v, level, 1)
    falling = measure.crossings(t, v, level, -1)
    highs = []
    for start, end in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > start) & (falling < end)]
        if fall.size != 1:
            raise measure.MeasureError("a cycle without exactly one falling crossing")
        highs.append((fall[0] - start) / (end - start))
    if len(highs) < 2:
        raise measure.MeasureError("fewer than two whole cycles")
    return 100.0 * float(np.mean(highs))


def mean_over(t, v, start, end):
    """Mean of v over [start, end], interpolating at both ends."""
    inside = (t > start) & (t < end)
    tw = np.concatenate(([start], t[inside], [end]))
    return float(np.trapezoid(np.interp(tw, t, v), tw) / (end - start))


def logic_level(value, supply, what):
    if value > 0.8 * supply:
        return 1
    if value < 0.2 * supply:
        return 0
    raise spice.BenchError(f"{what} sits at {value:.2f} V")


def carrier(corner, freq, amplitude):
    name = f"carrier_{freq / 1e6:.0f}mhz_{amplitude * 1000:.0f}mv"
    spice.run(name, transient(corner, freq, amplitude), corner.folder / name)
    table = spice.wrdata(corner.folder / name / "buffer.txt", 6 * len(CASES))
    t = table[:, 0]
    period = 1 / freq
    start = STOP - WINDOW * period
    inside = t >= start - 0.5 * period
    level = corner.vdd_cmos / 2
    results = {}
    for k, (case, delay, swap) in enumerate(CASES):
        column = lambda j: table[inside, 2 * (6 * k + j) + 1]
        tw = t[inside]
        outputs = [column(j) for j in range(4)]
        # Q lags I by 360 * delay at the pins; swap adds half a period
        expected = 90.0 if delay < 0.5 else -90.0
        if swap:
            expected = -expected
        phases = (measure.phase_deg(tw, outputs[0], outputs[2], level),
                  measure.phase_deg(tw, outputs[1], outputs[3], level))
        current = -mean_over(t, table[:, 2 * (6 * k + 5) + 1], start, STOP)
        results[case] = {
            "phase": phases,
            "error": max(abs(p - expected) for p in phases),
            "duty": [duty_pct(tw, v, level) for v in outputs],
            "sequence": logic_level(table[-1, 2 * (6 * k + 4) + 1], corner.vdd_cmos,
                                    f"sequence in {case} at {freq / 1e6:.0f} MHz, {amplitude} V"),
            "power": 1e3 * current * corner.vdd_cmos,
        }
    return results


def input_load(corner, freq):
    """Worst pin capacitance (fF) and lowest parallel resistance (kohm)."""
    result = spice.run("admittance", admittance(corner, freq), corner.folder / "admittance")
    capacitance = [result[f"cap{k}"] for k in range(4)]
    conductance = [result[f"conductance{k}"] for k in range(4)]
    if min(conductance) <= 0:
        raise spice.BenchError("an input pin shows no loss, so its admittance is suspect")
    return max(capacitance), 1e-3 / max(conductance)


def switched_off(corner, freq):
    spice.run("disabled", disabled(corner, freq), corner.folder / "disabled")
    table = spice.wrdata(corner.folder / "disabled" / "off.txt", 6)
    t = table[:, 0]
    late = t >= OFF_STOP / 2
    highest = max(np.max(table[late, 2 * j + 1]) for j in range(5))
    current = abs(mean_over(t, table[:, 11], OFF_STOP / 2, OFF_STOP))
    return 1e6 * current, highest


def main():
    corner = spice.corner()

    runs = {(f, a): carrier(corner, f, a) for f in FREQUENCIES for a in AMPLITUDES}
    every = [r for by_case in runs.values() for r in by_case.values()]

    lag = [by_case["lag"]["sequence"] for by_case in runs.values()]
    lead = [by_case["lead"]["sequence"] for by_case in runs.values()]
    reversed_sense = all(
        np.sign(by_case[case]["phase"][0]) == -np.sign(by_case[case + "_swap"]["phase"][0])
        and by_case[case]["sequence"] != by_case[case + "_swap"]["sequence"]
        for by_case in runs.values() for case in ("lag", "lead"))

    capacitance, resistance = input_load(corner, max(FREQUENCIES))
    off_current, off_level = switched_off(corner, max(FREQUENCIES))

    spice.figure("added_phase_error_deg", measure.worst([r["error"] for r in every]))
    spice.figure("duty_error_pct", measure.worst([abs(d - 50.0) for r in every for d in r["duty"]]))
    spice.figure("sequence_lag", min(lag))
    spice.figure("sequence_lead", max(lead))
    spice.figure("swap_ok", 1 if reversed_sense else 0)
    spice.figure("input_ff", capacitance)
    spice.figure("input_kohm", resistance)
    spice.figure("power_mw", measure.worst([r["power"] for r in every]))
    spice.figure("off_current_ua", off_current)
    spice.figure("off_level_v", off_level)
    spice.cpu_figure()


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, measure.MeasureError, ValueError) as error:
        print(f"iq_buffer: {error}", file=sys.stderr)
        sys.exit(1)
