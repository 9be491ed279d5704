# ------------------------------------------------------------------------------
# pfd.py                   arbiter threshold, trim reach and pump zero
# ------------------------------------------------------------------------------

import sys

import numpy as np

import spice

PERIOD    = 8e-9        # reference period
EDGE      = 50e-12      # source edge ahead of the kit drivers
FIRST     = 6e-9        # first reference edge, after enable has settled
SETTLE    = 2           # cycles before the first sweep segment, one before each other
MID       = 8           # trim code at start-up
CODES     = 16
COARSE    = {MID: np.arange(-18.0, 18.5, 3.0),     # read by the model bench
             0: np.arange(-40.0, 0.5, 5.0),
             15: np.arange(0.0, 35.5, 5.0)}
ENDS      = (0, 15)
FINE      = (0.75, 5)   # step and steps either side of a coarse end threshold
ZERO_SPAN = 6.0         # fit span either side of the smallest net charge
LEVEL     = 1.25        # out for the thresholds
WINDOW    = {"low": 0.6, "high": 1.9}              # window ends, where the zero moves most

# Zero-charge point of a 2% pump at each window end, from the tt runs. A
# sweep that finds no sign change moves on by its own span.
ZERO_GUESS = {("up", "low"): -20.0, ("dn", "low"): 4.0,
              ("up", "high"): -10.0, ("dn", "high"): 14.0}
SKEWED     = np.arange(-12.0, 12.5, 6.0)
MOVES      = 2

# A scaled copy of one pump half adds 2% to that half. It uses the pump's own
# bias and switch lines, so its current flows to out exactly while that half
# is on and to dump otherwise, like a pump whose halves differ by 2%.
MISMATCH = {
    "up": """
XMmis_src mis_s  xpump.vbp       vdd         vdd sg13_hv_pmos w=9u    l=1.0u  as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMmis_cas mis_c  xpump.vcp       mis_s       vdd sg13_hv_pmos w=4.5u  l=0.5u  as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMmis_on  mis_c  xpump.up_out_p  mis_o       vdd sg13_hv_pmos w=0.88u l=0.45u as=0.2992p ad=0.2992p ps=2.44u pd=2.44u
XMmis_du  mis_c  xpump.up_dump_p xpump.dump  vdd sg13_hv_pmos w=0.88u l=0.45u as=0.2992p ad=0.2992p ps=2.44u pd=2.44u
Vmis      mis_o  out 0
""",
    "dn": """
XMmis_src mis_s  xpump.vbn       0           0   sg13_hv_nmos w=1.8u  l=1.0u  as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMmis_cas mis_c  xpump.vcn       mis_s       0   sg13_hv_nmos w=0.9u  l=0.5u  as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMmis_on  mis_c  xpump.dn_out_n  mis_o       0   sg13_hv_nmos w=0.32u l=0.45u as=0.1088p ad=0.1088p ps=1.32u pd=1.32u
XMmis_du  mis_c  xpump.dn_dump_n xpump.dump  0   sg13_hv_nmos w=0.32u l=0.45u as=0.1088p ad=0.1088p ps=1.32u pd=1.32u
Vmis      out    mis_o 0
""",
}


# ==============================================================================
# Decks
# ==============================================================================

def pwl(times, level):
    """Clock with a rising edge at each time and a falling edge half a period later."""
    points = ["0 0"]
    for t in times:
        points += [f"{t:.6e} 0", f"{t + EDGE:.6e} {level}",
                   f"{t + PERIOD / 2:.6e} {level}", f"{t + PERIOD / 2 + EDGE:.6e} 0"]
    return " ".join(points)


def steps(changes, level):
    """Level source that takes each (time, bit) from the time given."""
    value = lambda bit: level if bit else "0"
    points = [f"0 {value(changes[0][1])}"]
    for (t, bit), (_, before) in zip(changes[1:], changes[:-1]):
        points += [f"{t:.6e} {value(before)}", f"{t + EDGE:.6e} {value(bit)}"]
    return " ".join(points)


def plan(segments):
    """Cycle list of (trim, skew or None); None marks a settling cycle."""
    cycles = [(segments[0][0], None)] * (SETTLE - 1)
    for trim, skews in segments:
        cycles += [(trim, None)]
        cycles += [(trim, float(s)) for s in skews]
    return cycles


COMMON = """
* supplies
Vvdd      vdd      0 {vdd}
Vcmos     vdd_cmos 0 {vdd_cmos}

* controls through kit drivers
Venable   enable_s 0 PWL(0 0 2n 0 2.05n {vdd_cmos})
Xenable   enable enable_s vdd_cmos 0 sg13g2_buf_1
Vlow      low_s 0 0
Vhigh     high_s 0 {vdd_cmos}
Xlow      low low_s vdd_cmos 0 sg13g2_buf_1
Xhigh     high high_s vdd_cmos 0 sg13g2_buf_1

* PFD and pump at icp 4, the code of the logic's reset table for every
* band, with out held at hold_level
Xpfd      ref fb enable trim0 trim1 trim2 trim3 up up_b dn dn_b early vdd_cmos 0 pfd
Xpump     up up_b dn dn_b out enable low vpreset low low high tune_low tune_high bias_cp
+         vdd vdd_cmos 0 chargepump
Ibias     vdd bias_cp 50u
Rbias     vdd bias_cp 1Meg
Vpreset   preset_s 0 {hold_level}
Rpreset   preset_s vpreset 5k
Rhold     out hold 20
Vhold     hold 0 {hold_level}
Cearly    early 0 5f
"""

NODESET = """
* starting guess for the pump bias loops
.nodeset v(xpump.vbp)={vdd-1.0} v(xpump.vcp)={vdd-1.3} v(xpump.vbn)=0.95
+        v(xpump.vcn)=1.25 v(xpump.dump)={hold_level} v(xpump.replica)={hold_level}
"""


def deck(corner, cycles, mismatch=None, level=LEVEL):
    ref = [FIRST + k * PERIOD for k in range(len(cycles))]
    fb = [t + 1e-12 * (skew or 0.0) for t, (_, skew) in zip(ref, cycles)]
    changes = {bit: [(0.0, (cycles[0][0] >> bit) & 1)] for bit in range(4)}
    for k in range(1, len(cycles)):
        if cycles[k][0] != cycles[k - 1][0]:
            for bit in range(4):
                changes[bit].append((ref[k] - PERIOD / 2, (cycles[k][0] >> bit) & 1))
    trims = "\n".join(
        f"Vtrim{bit} trim{bit}_s 0 PWL({steps(changes[bit], '{vdd_cmos}')})\n"
        f"Xtrim{bit} trim{bit} trim{bit}_s vdd_cmos 0 sg13g2_buf_1" for bit in range(4))
    stop = ref[-1] + PERIOD
    body = f"""
.param hold_level={level}

* reference and feedback through kit drivers
Vref      ref_s 0 PWL({pwl(ref, '{vdd_cmos}')})
Vfb       fb_s  0 PWL({pwl(fb, '{vdd_cmos}')})
Xref      ref ref_s vdd_cmos 0 sg13g2_buf_2
Xfb       fb  fb_s  vdd_cmos 0 sg13g2_buf_2
{trims}
{COMMON}
{MISMATCH[mismatch] if mismatch else ""}
{NODESET}
* the default trtol lets edge times wander by 2 ps from cycle to cycle;
* rshunt lets the operating point converge at the cold corner
.option method=trap trtol=1 rshunt=1e10
.tran 20p {stop:.6e}
.control
run
wrdata pfd.txt v(early) i(Vhold)
.endc
"""
    return spice.deck("* pfd arbiter and pump zero", body, corner), ref


def applied(corner, level):
    """Extra current of each mismatch copy against its pump half, both held on."""
    body = f"""
.param hold_level={level}
{COMMON.replace("Xpfd ", "*Xpfd").replace("PWL(0 0 2n 0 2.05n {vdd_cmos})", "{vdd_cmos}")}

* up and dn held as levels, each half in turn
Vup       up   0 {{vdd_cmos}}
Vup_b     up_b 0 0
Vdn       dn   0 0
Vdn_b     dn_b 0 {{vdd_cmos}}
{MISMATCH["up"]}
{MISMATCH["dn"].replace("mis_", "misd_").replace("Vmis ", "Vmisd ")}
{NODESET}
.option rshunt=1e10
.control
op
let pump_up = i(Vhold) - i(Vmis)
let extra_up = i(Vmis)
print pump_up extra_up
alter Vup dc=0
alter Vup_b dc={corner.vdd_cmos}
alter Vdn dc={corner.vdd_cmos}
alter Vdn_b dc=0
op
let pump_dn = -i(Vhold) - i(Vmisd)
let extra_dn = i(Vmisd)
print pump_dn extra_dn
.endc
"""
    name = f"applied_{level:g}"
    result = spice.run(name, spice.deck("* pfd mismatch copies", body, corner),
                       corner.folder / name)
    return (100.0 * result["extra_up"] / result["pump_up"],
            100.0 * result["extra_dn"] / result["pump_dn"])


# ==============================================================================
# Measurement
# ==============================================================================

def run(corner, name, cycles, mismatch=None, level=LEVEL):
    text, ref = deck(corner, cycles, mismatch, level)
    spice.run(name, text, corner.folder / name)
    table = spice.wrdata(corner.folder / name / "pfd.txt", 2)
    t, early, current = table[:, 0], table[:, 1], table[:, 3]
    rows = []
    for k, (trim, skew) in enumerate(cycles):
        if skew is None:
            continue
        start, end = ref[k] - PERIOD / 4, ref[k] + 3 * PERIOD / 4
        inside = (t >= start) & (t <= end)
        tw = np.concatenate(([start], t[inside], [end]))
        iw = np.interp(tw, t, current)
        # Vhold sinks what the pump sources, so its current is the pump charge
        charge = np.trapezoid(iw, tw)
        level = np.interp(ref[k] + PERIOD / 2, t, early)
        if 0.2 * corner.vdd_cmos < level < 0.8 * corner.vdd_cmos:
            raise spice.BenchError(f"{name}: early is {level:.2f} V at trim {trim}, "
                                   f"skew {skew} ps")
        rows.append((trim, skew, level > corner.vdd_cmos / 2, charge))
    return rows


def threshold(rows, trim):
    """Skew at which early is high in half the cycles of a sweep."""
    picked = sorted((s, e) for t, s, e, _ in rows if t == trim)
    if len(picked) < 2:
        raise spice.BenchError(f"trim {trim}: {len(picked)} cycles swept")
    skews = np.array([s for s, _ in picked])
    highs = np.array([e for _, e in picked])
    if not highs[0] or highs[-1]:
        raise spice.BenchError(f"trim {trim}: early does not go from high to low over "
                               f"{skews[0]:.1f} to {skews[-1]:.1f} ps")
    step = skews[1] - skews[0]
    return skews[0] + (highs.sum() - 0.5) * step


def pump_zero(rows, trim=MID):
    """Skew of zero net charge, from a line through the points nearest it."""
    picked = sorted((s, q) for t, s, _, q in rows if t == trim)
    if len(picked) < 3:
        raise spice.BenchError(f"trim {trim}: {len(picked)} cycles for the pump charge")
    skews = np.array([s for s, _ in picked])
    charge = np.array([q for _, q in picked])
    if not (charge[0] < 0 < charge[-1]):
        raise spice.BenchError("net pump charge does not change sign over the sweep")
    near = np.abs(skews - skews[np.argmin(np.abs(charge))]) <= ZERO_SPAN
    slope, offset = np.polyfit(skews[near], charge[near], 1)
    if slope <= 0:
        raise spice.BenchError(f"pump charge falls as fb lags ({slope:.3g} C/ps)")
    return -offset / slope


def mismatch_zero(corner, sign, end):
    """Zero-charge point of the pump with one half 2% strong, out held at a window end."""
    centre = ZERO_GUESS[(sign, end)]
    span = SKEWED[-1] - SKEWED[0]
    before, direction = [], 0
    for move in range(MOVES + 1):
        name = f"mismatch_{sign}_{end}" + (f"_moved{move}" if move else "")
        rows = run(corner, name, plan([(MID, np.round(centre + SKEWED, 1))]), sign, WINDOW[end])
        charge = [q for _, _, _, q in rows]
        if charge[0] > 0 > charge[-1]:
            raise spice.BenchError(f"{name}: pump charge falls as fb lags")
        if charge[0] < 0 < charge[-1]:
            return pump_zero(rows)

        # A sweep starts on the skew where the one before ended, but the
        # first cycle after a settling cycle reads a little off, so a zero
        # on that shared skew can show as a change of direction.
        later = 1 if charge[-1] < 0 else -1
        if direction and later != direction:
            return pump_zero(before + rows)
        before, direction = rows, later
        centre += later * span
    raise spice.BenchError(f"mismatch_{sign}_{end}: no zero-charge point within "
                           f"{MOVES} moves of {ZERO_GUESS[(sign, end)]} ps")


def margins(low, high, zeros):
    """Distance of the earliest zero above the low end and of the latest below the high end."""
    if not zeros or not high > low:
        raise spice.BenchError(f"no trim reach from {low} to {high} ps or no zero to hold")
    return min(zeros) - low, high - max(zeros)


def main():
    corner = spice.corner()

    # both ends of the trim, coarse then fine
    coarse = run(corner, "coarse", plan([(trim, COARSE[trim]) for trim in ENDS]))
    step, count = FINE
    segments = [(trim, np.round(threshold(coarse, trim) + step * np.arange(-count, count + 1), 2))
                for trim in ENDS]
    fine = run(corner, "fine", plan(segments))
    low, high = (threshold(fine, trim) for trim in ENDS)

    # up 2% strong moves the zero to earlier fb edges, dn 2% strong to later
    zeros = {(sign, end): mismatch_zero(corner, sign, end)
             for end in WINDOW for sign in ("up", "dn")}
    applied_pct = {end: applied(corner, level) for end, level in WINDOW.items()}

    spice.figure("trim_low_ps", low)
    spice.figure("trim_high_ps", high)
    spice.figure("trim_span_ps", high - low)
    for (sign, end), zero in zeros.items():
        spice.figure(f"pump_zero_{sign}_{end}_ps", zero)
    for end, (up_pct, dn_pct) in applied_pct.items():
        spice.figure(f"mismatch_up_{end}_pct", up_pct)
        spice.figure(f"mismatch_dn_{end}_pct", dn_pct)
    below, above = margins(low, high, list(zeros.values()))
    spice.figure("trim_margin_low_ps", below)
    spice.figure("trim_margin_high_ps", above)
    spice.figure("trim_margin_ps", min(below, above))
    spice.cpu_figure()


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
