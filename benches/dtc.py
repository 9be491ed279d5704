# ------------------------------------------------------------------------------
# dtc.py                   DTC delay, range, linearity and power
# ------------------------------------------------------------------------------

import sys

import numpy as np

import spice
from model import measure

BITS = 10
CODES = 2 ** BITS
PERIOD = 8e-9
EDGE = 100e-12
SLEW = 30e-12

# periodic run: settle, swing the code, then hold mid code for power
SEQUENCE = [0, 0, 1023, 0, 1023, 511, 512, 512, 512, 512, 0, 1023]
POWER_PERIODS = (6, 9)

PINS = " ".join(f"code{k}" for k in range(BITS))
OPTIONS = ".option method=trap reltol=1e-4"
# a fixed step cap keeps the edge sampling alike from code to code and run to run
STEP = "7p"


def bits(code, vdd):
    return [vdd * ((code >> k) & 1) for k in range(BITS)]


def rest_state(vdd):
    """The rest state, held by .ic through the operating point.

    With enable high the latch of s, the ramp and the detector also balance
    at a midway point, which a .nodeset did not escape (out at 0.60 V at tt,
    and the first edge lost).
    """
    return (f".ic v(xdut.s)={vdd} v(xdut.x)={vdd} v(xdut.ramp)=0 v(xdut.trip)={vdd} "
            f"v(xdut.foot)={vdd / 2} v(out)=0 v(load)={vdd}")


# ==============================================================================
# Fixtures
# ==============================================================================

def fixture(vdd, enable):
    """DUT on its own supply, input from a kit buffer, PFD-like load."""
    return f"""
Vdtc     vdd_dtc  0        {vdd}
Vcells   vdd_cell 0        {vdd}
Ven      en_src   0        {vdd if enable else 0}
Xen      enable   en_src   vdd_cell 0 sg13g2_buf_1
Xin      in       in_src   vdd_cell 0 sg13g2_buf_2
Xdut     in out {PINS} enable vdd_dtc 0 dtc
Xload    load     out      vdd_cell 0 sg13g2_inv_1
Xwload   out      0        cparasitic c=10f
"""


def periodic_deck(corner, sequence, enable):
    """125 MHz input, codes through kit buffers, changing with the falling input edge."""
    vdd = corner.vdd_cmos
    lines = [fixture(vdd, enable)]
    lines.append(f"Vin      in_src   0        pulse(0 {vdd} {EDGE} {SLEW} {SLEW} "
                 f"{PERIOD / 2 - SLEW} {PERIOD})")
    for k in range(BITS):
        levels = [bits(code, vdd)[k] for code in sequence]
        points = [f"0 {levels[0]}"]
        for i in range(1, len(sequence)):
            change = EDGE + (i - 0.5) * PERIOD
            points.append(f"{change:.6e} {levels[i - 1]} {change + SLEW:.6e} {levels[i]}")
        lines.append(f"Vc{k}      c{k}_src   0        pwl({' '.join(points)})")
        lines.append(f"Xc{k}      code{k}    c{k}_src   vdd_cell 0 sg13g2_buf_1")
    stop = EDGE + len(sequence) * PERIOD
    lines += [OPTIONS, rest_state(vdd), ".control", "set numdgt=12",
              f"tran 5p {stop:.6e} 0 {STEP}",
              "wrdata periodic.txt v(in) v(out) i(vdtc)", ".endc"]
    return "\n".join(lines)


def sweep_deck(corner, stops):
    """One rising edge from rest for every code, with the code pins at DC through 2 kohm."""
    vdd = corner.vdd_cmos
    lines = [fixture(vdd, True)]
    lines.append(f"Vin      in_src   0        pulse(0 {vdd} {EDGE} {SLEW} {SLEW} 1 2)")
    for k in range(BITS):
        lines.append(f"Vc{k}      c{k}_src   0        0")
        lines.append(f"Rc{k}      c{k}_src   code{k}    2k")
    lines += [OPTIONS, rest_state(vdd), ".control", "set numdgt=12", "set appendwrite"]
    for code, stop in enumerate(stops):
        for k, level in enumerate(bits(code, vdd)):
            lines.append(f"alter vc{k} = {level}")
        lines += [f"tran 5p {stop:.6e} 0 {STEP}", "wrdata sweep.txt v(in) v(out)", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


# ==============================================================================
# Measurements
# ==============================================================================

def rising(t, v, level, count):
    edges = measure.crossings(t, v, level, 1)
    if edges.size != count:
        raise spice.BenchError(f"expected {count} rising edges, found {edges.size}")
    return edges


def periodic_delays(table, vdd, periods):
    t, vin, vout = table[:, 0], table[:, 1], table[:, 3]
    start = rising(t, vin, vdd / 2, periods)
    stop = rising(t, vout, vdd / 2, periods)
    return stop - start


def segments(table):
    t = table[:, 0]
    cuts = np.concatenate([[0], np.nonzero(np.diff(t) <= 0)[0] + 1, [t.size]])
    return [table[a:b] for a, b in zip(cuts[:-1], cuts[1:])]


def mean_power(table, vdd, first, last):
    t, current = table[:, 0], table[:, 5]
    start, stop = EDGE + first * PERIOD, EDGE + last * PERIOD
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise spice.BenchError("too few points in the power window")
    energy = np.trapezoid(-current[inside], t[inside]) * vdd
    return energy / (t[inside][-1] - t[inside][0])


# ==============================================================================
# Bench
# ==============================================================================

def main():
    corner = spice.corner()
    vdd = corner.vdd_cmos
    folder = corner.folder

    # periodic run at 125 MHz
    text = spice.deck("dtc periodic", periodic_deck(corner, SEQUENCE, True), corner)
    spice.run("periodic", text, folder / "periodic")
    table = spice.wrdata(folder / "periodic" / "periodic.txt", 3)
    periodic = periodic_delays(table, vdd, len(SEQUENCE))
    power = mean_power(table, vdd, *POWER_PERIODS)

    # every code from rest, each transient stopped 100 ps past its expected edge
    first, last = periodic[0], periodic[2]
    guess = first + (last - first) * np.arange(CODES) / (CODES - 1)
    stops = EDGE + SLEW + guess + 100e-12
    text = spice.deck("dtc sweep", sweep_deck(corner, stops), corner)
    (folder / "sweep" / "sweep.txt").unlink(missing_ok=True)
    spice.run("sweep", text, folder / "sweep")
    table = spice.wrdata(folder / "sweep" / "sweep.txt", 2)
    parts = segments(table)
    if len(parts) != CODES:
        raise spice.BenchError(f"sweep wrote {len(parts)} runs, expected {CODES}")
    delay = np.empty(CODES)
    for code, part in enumerate(parts):
        t, vin, vout = part[:, 0], part[:, 1], part[:, 3]
        delay[code] = rising(t, vout, vdd / 2, 1)[0] - rising(t, vin, vdd / 2, 1)[0]

    # linearity against the least-squares line
    codes = np.arange(CODES)
    slope, intercept = np.polyfit(codes, delay, 1)
    if slope <= 0:
        raise spice.BenchError("delay does not grow with code")
    inl = delay - (slope * codes + intercept)
    dnl = np.diff(delay) / slope - 1.0
    history = np.abs(periodic - delay[np.array(SEQUENCE)])

    # enable low
    text = spice.deck("dtc disabled", periodic_deck(corner, [512] * 4, False), corner)
    spice.run("disabled", text, folder / "disabled")
    table = spice.wrdata(folder / "disabled" / "periodic.txt", 3)
    power_off = mean_power(table, vdd, 1, 4)
    out_off = np.max(table[:, 3])

    spice.figure("range_ps", (delay[-1] - delay[0]) * 1e12)
    spice.figure("lsb_ps", slope * 1e12)
    spice.figure("inl_ps", np.max(np.abs(inl)) * 1e12)
    spice.figure("dnl_lsb", np.max(np.abs(dnl)))
    spice.figure("offset_ps", delay[0] * 1e12)
    spice.figure("power_uw", power * 1e6)
    spice.figure("history_ps", np.max(history) * 1e12)
    spice.figure("power_off_uw", power_off * 1e6)
    spice.figure("out_off_v", out_off)
    spice.cpu_figure()
    np.savetxt(folder / "delay.txt", np.column_stack([codes, delay * 1e12]), fmt="%d %.4f",
               header="code delay_ps")


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"dtc: {error}", file=sys.stderr)
        sys.exit(1)
