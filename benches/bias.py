# ------------------------------------------------------------------------------
# bias.py                  bias start-up, currents, preset and compliance
# ------------------------------------------------------------------------------

import sys

import numpy as np

import spice

# port, figure name, unit legs, nominal current
OUTPUTS = [("bias_tail", "tail", 20, 200e-6),
           ("bias_var", "var", 2, 20e-6),
           ("bias_cml", "cml", 10, 100e-6),
           ("bias_buf", "buf", 10, 100e-6),
           ("bias_cp", "cp", 5, 50e-6)]
PORTS = "bias_tail bias_var bias_cml bias_cp bias_buf"

# The cp output is five unit legs, each carrying the bandgap voltage over one
# 0.5 um by 208 um rppd (XR2a in the cell), so Icp times that resistance over
# five is the voltage that Icp R tracks.
REFERENCE = "w=0.5u l=208u"
CP_LEGS = 5

RAMP = 1e-6
STOP = 8e-6
SETTLE = 0.01
PROBES = [f"i(v{name})" for _, name, *_ in OUTPUTS] + ["v(vpreset)", "i(vdd)", "i(vcmos)"]


# ==============================================================================
# Fixtures
# ==============================================================================

def loads():
    """Diode-connected hv nmos receivers, one sense source in each port."""
    lines = []
    for port, name, legs, _ in OUTPUTS:
        width = 2.0 * legs
        area = width * 0.34
        lines.append(f"V{name:<7} {port:<9} d{name:<7} 0")
        lines.append(f"XL{name:<6} d{name:<8} d{name:<8} 0 0 sg13_hv_nmos w={width:g}u l=1u "
                     f"ng=1 ad={area:.4g}p as={area:.4g}p pd={2 * (width + 0.34):.4g}u "
                     f"ps={2 * (width + 0.34):.4g}u")
    return "\n".join(lines)


def supplies(corner, case):
    vdd, vcmos = corner.vdd, corner.vdd_cmos
    if case == "together":
        analog = f"pwl(0 0 {RAMP} {vdd})"
        cmos = f"pwl(0 0 {RAMP} {vcmos})"
    elif case == "cmos_first":
        analog = f"pwl(0 0 {RAMP} 0 {2 * RAMP} {vdd})"
        cmos = f"pwl(0 0 {RAMP} {vcmos})"
    else:
        analog, cmos = f"{vdd}", f"{vcmos}"
    return f"""
Vdd      vdd      0        {analog}
Vcmos    vdd_cmos 0        {cmos}
Vcell    vdd_cell 0        {cmos}
"""


def fixture(corner, case, enable=True):
    # enable comes from a kit buffer whose input follows its own supply
    source = "vdd_cell" if enable else "0"
    return supplies(corner, case) + f"""
Xen      enable   {source}  vdd_cell 0 sg13g2_buf_1
Xdut     enable {PORTS} vpreset vdd vdd_cmos 0 bias
""" + loads()


def nodeset(corner):
    return (f".nodeset v(xdut.pg)={corner.vdd - 0.8:.3f} v(xdut.v1)=1.05 v(xdut.na)=0.7 "
            f"v(xdut.nb)=0.7 v(xdut.st)={corner.vdd:.3f} v(xdut.stb)=0")


def startup_deck(corner, case, enable=True):
    return fixture(corner, case, enable) + f"""
.option method=trap
.control
set numdgt=10
tran 2n {STOP} 0 5n uic
wrdata startup.txt {' '.join(PROBES)}
.endc
"""


def dc_deck(corner):
    """Operating point, temperature sweep, preset impedance, all with the receivers."""
    return fixture(corner, "dc") + f"""
XRref    rref     0        0 rppd {REFERENCE}
Vref     rref     0        1
Ipre     0        vpreset  0
{nodeset(corner)}
.control
set numdgt=10
op
print i(vcp) i(vref) v(xdut.st)
dc temp -40 125 5
wrdata temperature.txt i(vcp) i(vref) v(xdut.st)
reset
dc ipre -10u 10u 1u
wrdata preset.txt v(vpreset)
.endc
"""


def compliance_deck(corner):
    """Every port held by one swept source from 0.4 V to vdd - 0.5 V."""
    lines = [supplies(corner, "dc"),
             "Xen      enable   vdd_cell vdd_cell 0 sg13g2_buf_1",
             f"Xdut     enable {PORTS} vpreset vdd vdd_cmos 0 bias",
             "Vport    port     0        1"]
    for port, name, *_ in OUTPUTS:
        lines.append(f"V{name:<7} {port:<9} port     0")
    lines += [nodeset(corner), ".control", "set numdgt=10",
              f"dc vport 0.4 {corner.vdd - 0.5:.4f} 0.01",
              "wrdata compliance.txt " + " ".join(f"i(v{name})" for _, name, *_ in OUTPUTS),
              ".endc"]
    return "\n".join(lines)


# ==============================================================================
# Measurements
# ==============================================================================

def columns(table):
    return [table[:, 2 * k + 1] for k in range(table.shape[1] // 2)]


def settling(t, trace, start):
    """Time after start from which trace stays within SETTLE of its last value."""
    final = trace[-1]
    if final == 0:
        raise spice.BenchError("a trace ends at zero")
    outside = np.nonzero(np.abs(trace / final - 1.0) > SETTLE)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= t.size:
        raise spice.BenchError("a trace has not settled by the end of the run")
    return t[outside[-1] + 1] - start


def startup(corner, case, folder):
    text = spice.deck(f"bias start-up {case}", startup_deck(corner, case), corner)
    spice.run("startup", text, folder / case)
    table = spice.wrdata(folder / case / "startup.txt", len(PROBES))
    t = table[:, 0]
    if t[-1] < STOP * 0.999:
        raise spice.BenchError(f"{case} start-up stopped at {t[-1]:.3g} s")
    traces = columns(table)
    start = 0.0 if case == "together" else RAMP
    time = max(settling(t, trace, start) for trace in traces[:len(OUTPUTS) + 1])
    return time, [trace[-1] for trace in traces]


def main():
    corner = spice.corner()
    folder = corner.folder

    # start-up from both supply orders
    together, final = startup(corner, "together", folder)
    cmos_first, other = startup(corner, "cmos_first", folder)
    currents = np.array(final[:len(OUTPUTS)])
    if np.max(np.abs(np.array(other[:len(OUTPUTS)]) / currents - 1.0)) > 0.005:
        raise spice.BenchError("the two supply orders settle to different currents")
    vpreset = final[len(OUTPUTS)]
    power = -final[-2] * corner.vdd - final[-1] * corner.vdd_cmos

    # operating point, temperature and preset impedance
    text = spice.deck("bias dc", dc_deck(corner), corner)
    result = spice.run("dc", text, folder / "dc")
    if abs(result["i(vcp)"] / currents[-1] - 1.0) > 0.005:
        raise spice.BenchError("the operating point is not the state the start-up reaches")
    reference = 1.0 / -result["i(vref)"]
    icp_r = result["i(vcp)"] * reference / CP_LEGS
    table = spice.wrdata(folder / "dc" / "temperature.txt", 3)
    icp, iref, started = columns(table)
    if np.any(started < corner.vdd / 2):
        raise spice.BenchError("the temperature sweep left the started state")
    swing = icp / -iref / CP_LEGS
    spread = (swing.max() - swing.min()) / (swing.max() + swing.min())
    table = spice.wrdata(folder / "dc" / "preset.txt", 1)
    source = np.polyfit(table[:, 0], table[:, 1], 1)[0]

    # output compliance
    text = spice.deck("bias compliance", compliance_deck(corner), corner)
    spice.run("compliance", text, folder / "compliance")
    table = spice.wrdata(folder / "compliance" / "compliance.txt", len(OUTPUTS))
    port = table[:, 0]
    drift = 0.0
    for trace in columns(table):
        middle = np.interp(1.0, port, trace)
        drift = max(drift, np.max(np.abs(trace / middle - 1.0)))

    # enable low from power-up
    text = spice.deck("bias disabled", startup_deck(corner, "together", enable=False), corner)
    spice.run("startup", text, folder / "disabled")
    table = spice.wrdata(folder / "disabled" / "startup.txt", len(PROBES))
    off = [trace[-1] for trace in columns(table)]
    leak = np.max(np.abs(off[:len(OUTPUTS)]))
    power_off = abs(off[-2] * corner.vdd) + abs(off[-1] * corner.vdd_cmos)

    spice.figure("startup_us", max(together, cmos_first) * 1e6)
    for (_, name, _, _), current in zip(OUTPUTS, currents):
        spice.figure(f"i_{name}_ua", current * 1e6)
    spice.figure("vpreset_v", vpreset)
    spice.figure("vpreset_kohm", source * 1e-3)
    spice.figure("icp_r_v", icp_r)
    spice.figure("icp_r_spread_pct", spread * 100)
    spice.figure("compliance_pct", drift * 100)
    spice.figure("power_mw", power * 1e3)
    spice.figure("i_off_ua", leak * 1e6)
    spice.figure("power_off_uw", power_off * 1e6)
    spice.cpu_figure()


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, OSError, ValueError) as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
