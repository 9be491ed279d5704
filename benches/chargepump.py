# ------------------------------------------------------------------------------
# chargepump.py            pump currents, leakage, window flags, preset
# ------------------------------------------------------------------------------

import sys

import numpy as np

import spice

WINDOW    = (0.5, 2.0)   # tuning window
ICP_CODE  = 4            # nominal code, 500 uA
PERIOD    = 8e-9         # reference period for the power run
PULSE     = 0.6e-9       # up and down pulse, as long as the PFD reset pulse
SETTLE_MV = 10.0         # preset settles to within this of its end value
START_V   = 0.5          # tuning voltage before preset


# ==============================================================================
# Deck parts
# ==============================================================================

def controls(icp, enable, preset, up, dn):
    """Static controls through kit drivers, as the logic would set them."""
    levels = {"enable": enable, "preset": preset, "up": up, "up_b": 1 - up,
              "dn": dn, "dn_b": 1 - dn}
    levels.update({f"icp{bit}": (icp >> bit) & 1 for bit in range(3)})
    lines = []
    for name, bit in levels.items():
        value = "{vdd_cmos}" if bit else "0"
        lines.append(f"V{name:<8} {name}_s 0 {value}")
        lines.append(f"X{name:<8} {name} {name}_s vdd_cmos 0 sg13g2_buf_2")
    return "\n".join(lines)


COMMON = """
* supplies and bias
Vvdd      vdd      0 {vdd}
Vcmos     vdd_cmos 0 {vdd_cmos}
Ibias     vdd bias_cp 50u
Rbias     vdd bias_cp 1Meg
Vsupply_pre preset_src 0 1.25
Rsupply_pre preset_src vpreset 5k

Xpump     up up_b dn dn_b out enable preset vpreset icp0 icp1 icp2 tune_low tune_high
+         bias_cp vdd vdd_cmos 0 chargepump

* starting guess for the bias loops; rshunt lets the operating point
* converge at the cold corner and adds about 0.1 nA at out
.option rshunt=1e10
.nodeset v(xpump.vbp)={vdd-1.0} v(xpump.vcp)={vdd-1.3} v(xpump.vbn)=0.95
+        v(xpump.vcn)=1.25 v(xpump.dump)=1.25 v(xpump.replica)=1.25
"""

HOLD = """
Rhold     out hold 20
Vhold     hold 0 1.25
"""


def plateaus(corner, name, icp, up, dn, levels, enable=1, dwell=300e-9):
    """Current into Vhold (pump sourcing) at the end of each output level.

    Each level lasts long enough for the replica loop and the dump follower
    to settle, so no displacement current is left in the reading.
    """
    points = []
    for k, level in enumerate(levels):
        points += [f"{k * dwell + 1e-9:.4e} {level:.4f}", f"{(k + 1) * dwell:.4e} {level:.4f}"]
    body = f"""
{controls(icp, enable, 0, up, dn)}
{COMMON}
Rhold     out hold 20
Vhold     hold 0 PWL(0 {levels[0]:.4f} {' '.join(points)})
.option method=trap
.tran 2n {len(levels) * dwell:.4e}
.control
run
wrdata plateaus.txt i(Vhold)
.endc
"""
    spice.run(name, spice.deck(f"* pump plateaus {name}", body, corner), corner.folder / name)
    table = spice.wrdata(corner.folder / name / "plateaus.txt", 1)
    t, current = table[:, 0], table[:, 1]
    values = []
    for k in range(len(levels)):
        inside = (t > (k + 0.8) * dwell) & (t < (k + 1) * dwell)
        if inside.sum() < 3:
            raise spice.BenchError(f"{name}: too few points on level {k}")
        values.append(np.mean(current[inside]))
    return np.array(values)


def flags(corner):
    """Window flags over a slow ramp of the output."""
    ramp = 4e-6
    body = f"""
{controls(ICP_CODE, 1, 0, 0, 0)}
{COMMON}
Rhold     out hold 20
Vhold     hold 0 PWL(0 0.3 {ramp:.4e} 2.3)
.option method=trap
.tran 2n {ramp:.4e}
.control
run
wrdata flags.txt v(out) v(tune_low) v(tune_high)
.endc
"""
    spice.run("flags", spice.deck("* pump window flags", body, corner), corner.folder / "flags")
    table = spice.wrdata(corner.folder / "flags" / "flags.txt", 3)
    return table[:, 1], table[:, 3], table[:, 5]


def steps(corner):
    """Up current at mid-window for every icp code."""
    body = f"""
{controls(0, 1, 0, 1, 0)}
{COMMON}
{HOLD}
.control
"""
    for code in range(8):
        for bit in range(3):
            value = corner.vdd_cmos if (code >> bit) & 1 else 0.0
            body += f"alter Vicp{bit} dc={value}\n"
        body += f"op\nlet icp_{code} = i(Vhold)\nprint icp_{code}\n"
    body += ".endc\n"
    result = spice.run("steps", spice.deck("* pump icp steps", body, corner),
                       corner.folder / "steps")
    return np.array([result[f"icp_{code}"] for code in range(8)])


def settling(corner):
    """Preset pulls the filter from the bottom of the window to vpreset."""
    body = f"""
{controls(ICP_CODE, 0, 1, 0, 0)}
{COMMON}
Xfilter   out 0 loop_filter
.ic v(out)={START_V} v(xfilter.mid)={START_V}
.option method=trap trtol=1
.tran 1n 3u
.control
run
wrdata settle.txt v(out)
.endc
"""
    spice.run("settle", spice.deck("* pump preset settling", body, corner, ),
              corner.folder / "settle")
    table = spice.wrdata(corner.folder / "settle" / "settle.txt", 1)
    t, v = table[:, 0], table[:, 1]
    final = v[-1]
    if abs(final - 1.25) > 0.1:
        raise spice.BenchError(f"preset ends at {final:.3f} V")
    outside = np.nonzero(np.abs(v - final) > SETTLE_MV * 1e-3)[0]
    if outside.size == 0 or outside[-1] + 1 >= t.size:
        raise spice.BenchError("preset settling not resolved")
    return t[outside[-1] + 1]


def power(corner):
    """Both supplies over two reference periods with pulses on up and dn."""
    first = 4e-9
    edges = [first + k * PERIOD for k in range(4)]
    wave = "0 0 " + " ".join(f"{t:.4e} 0 {t + 50e-12:.4e} {{vdd_cmos}} "
                             f"{t + PULSE:.4e} {{vdd_cmos}} {t + PULSE + 50e-12:.4e} 0"
                             for t in edges)
    invert = "0 {vdd_cmos} " + " ".join(f"{t:.4e} {{vdd_cmos}} {t + 50e-12:.4e} 0 "
                                        f"{t + PULSE:.4e} 0 {t + PULSE + 50e-12:.4e} {{vdd_cmos}}"
                                        for t in edges)
    lines = controls(ICP_CODE, 1, 0, 0, 0).splitlines()
    for name, source in (("up", wave), ("dn", wave), ("up_b", invert), ("dn_b", invert)):
        lines = [f"V{name:<8} {name}_s 0 PWL({source})" if line.startswith(f"V{name} ")
                 else line for line in lines]
    start, stop = edges[1] - 1e-9, edges[3] - 1e-9
    body = f"""
{chr(10).join(lines)}
{COMMON}
{HOLD}
.option method=trap trtol=1
.tran 20p {edges[-1]:.4e}
.control
run
meas tran vdd_avg avg i(Vvdd) from={start:.4e} to={stop:.4e}
meas tran cmos_avg avg i(Vcmos) from={start:.4e} to={stop:.4e}
.endc
"""
    result = spice.run("power", spice.deck("* pump power", body, corner), corner.folder / "power")
    return -(corner.vdd * result["vdd_avg"] + corner.vdd_cmos * result["cmos_avg"])


def crossing(v, flag, level, rising):
    """Tuning voltage at which a flag changes state during an upward sweep."""
    above = flag > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if change.size != 1 or above[change[0] + 1] != rising:
        raise spice.BenchError("flag does not switch exactly once")
    i = change[0]
    share = (level - flag[i]) / (flag[i + 1] - flag[i])
    return v[i] + share * (v[i + 1] - v[i])


# ==============================================================================
# Figures
# ==============================================================================

def main():
    corner = spice.corner()

    v = np.round(np.arange(WINDOW[0], WINDOW[1] + 0.05, 0.1), 3)
    source = plateaus(corner, "up", ICP_CODE, 1, 0, v)
    down = -plateaus(corner, "down", ICP_CODE, 0, 1, v)
    if np.min(source) <= 0 or np.min(down) <= 0:
        raise spice.BenchError("a pump half does not conduct across the window")
    mismatch = 100.0 * np.abs(source - down) / (0.5 * (source + down))

    codes = steps(corner)
    if np.any(np.diff(codes) <= 0):
        raise spice.BenchError("icp steps are not monotonic")

    leak = plateaus(corner, "standby", ICP_CODE, 0, 0, [WINDOW[0], 1.25, WINDOW[1]], enable=0,
                    dwell=1e-6)

    v_flag, low, high = flags(corner)
    half = corner.vdd_cmos / 2

    spice.figure("mismatch_pct", float(np.max(mismatch)))
    spice.figure("icp_ua", float(np.interp(1.25, v, 0.5 * (source + down))) * 1e6)
    spice.figure("icp_min_ua", codes[0] * 1e6)
    spice.figure("icp_max_ua", codes[-1] * 1e6)
    spice.figure("icp_step_ua", float(np.mean(np.diff(codes))) * 1e6)
    spice.figure("leakage_na", float(np.max(np.abs(leak))) * 1e9)
    spice.figure("tune_low_v", crossing(v_flag, low, half, False))
    spice.figure("tune_high_v", crossing(v_flag, high, half, True))
    spice.figure("preset_settle_ns", settling(corner) * 1e9)
    spice.figure("power_mw", power(corner) * 1e3)
    spice.cpu_figure()


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as error:
        print(f"chargepump: {error}", file=sys.stderr)
        sys.exit(1)
