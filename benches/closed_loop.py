# ------------------------------------------------------------------------------
# closed_loop.py           decks and figures of the closed loop
# ------------------------------------------------------------------------------

import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import logic
import oscillator
import spice
from model import measure

N          = 30.3                      # 3.7875 GHz, fractional so the DTC acts
ICP        = 4                         # 500 uA
TRIM       = 8                         # arbiter trim at mid-code
P_NODES    = [f"p{i}" for i in range(4)]
CODE_NODES = [f"code{i}" for i in range(logic.CODE_BITS)]
LATE       = 20e-12                    # feedback lag at the start of the ten cycles
CYCLES     = 10
STATIC_OHM = 1000                      # source resistance of static control levels
DTC_ON     = 0.1e-9                    # DTC enabled after the operating point

# The DTC is held disabled through the operating point. Enabled there, gmin
# stepping may leave its x latch and trip detector at their metastable balance,
# which falls out some nanoseconds later as a stray pulse on fb.

# The behavioural divided edge rises over about a third of an oscillator cycle
# (90 ps). A sharper edge left up to 20 ps of step-placement noise on div at
# the default tolerances, because the time step near the edge is not
# controlled by anything in the behavioural part.
STEEPNESS  = 3.0

FILTER     = spice.CIRCUITS / "loop_filter.spice"

# kit unit values of cap_cmim and rppd, typical
CMIM_AREA  = 1.5e-15                   # F/um2
CMIM_EDGE  = 40e-18                    # F/um of perimeter
RPPD_SHEET = 260.0                     # ohm/sq


@dataclass
class Plan:
    """What the behavioural blocks and the start need, measured at the corner."""
    band: int
    tuning: tuple                      # f(vtune) in Hz, constant term first
    kv: float                          # Hz/V at the lock point
    vtune_lock: float
    divider_delay: float               # oscillator edge to the input of the div buffer
    dtc_lsb: float
    dtc_offset: float                  # delay at code 0
    gain: int                          # gain / 4 codes an oscillator period


def gain_word(lsb, n=N):
    """Gain register for one oscillator period of codes (gain / 4 codes a period)."""
    period = 1.0 / (n * logic.REFERENCE)
    gain = int(round(4.0 * period / lsb))
    if not 0 < gain < 2 ** logic.GAIN_BITS:
        raise spice.BenchError(f"a DTC step of {lsb * 1e12:.3f} ps needs gain {gain}, "
                               "outside the register")
    return gain


def lock_voltage(tuning, target, window=(0.5, 2.0)):
    """Tuning voltage at which the fitted curve gives target, inside the pump window."""
    poly = np.polynomial.Polynomial(tuning) - target
    roots = [r.real for r in poly.roots() if abs(r.imag) < 1e-9 and window[0] <= r.real <= window[1]]
    if not roots:
        raise spice.BenchError(f"the fitted band does not reach {target / 1e6:.1f} MHz "
                               f"between {window[0]} and {window[1]} V")
    return min(roots, key=lambda r: abs(r - 1.25))


# ==============================================================================
# Loop filter values from its netlist
# ==============================================================================

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER   = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


def spice_number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise spice.BenchError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def filter_values(path=FILTER):
    """C1 (mid to vss), C2 (vtune to vss) and R (vtune to mid) of the loop filter netlist."""
    path = Path(path)
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".subckt loop_filter"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)
    if not lines:
        raise spice.BenchError(f"no loop_filter subcircuit in {path}")

    values = {"C1": 0.0, "C2": 0.0, "R": 0.0}
    plate = {frozenset(("mid", "vss")): "C1", frozenset(("vtune", "vss")): "C2"}
    for line in lines:
        words = line.split()
        fixed = [w for w in words[1:] if "=" not in w]
        given = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        if not words[0].upper().startswith("X") or len(fixed) < 3:
            raise spice.BenchError(f"unexpected line in {path.name}: {line}")
        device, nodes = fixed[-1], fixed[:-1]
        try:
            if device == "cap_cmim" and frozenset(nodes) in plate:
                w, l = spice_number(given["w"]) * 1e6, spice_number(given["l"]) * 1e6
                values[plate[frozenset(nodes)]] += CMIM_AREA * w * l + CMIM_EDGE * 2 * (w + l)
            elif device == "cparasitic" and frozenset(nodes) in plate:
                values[plate[frozenset(nodes)]] += spice_number(given["c"])
            elif device == "rppd" and frozenset(nodes[:2]) == {"vtune", "mid"} and not values["R"]:
                values["R"] = RPPD_SHEET * spice_number(given["l"]) / spice_number(given["w"])
            else:
                raise spice.BenchError(f"unexpected part in {path.name}: {line}")
        except KeyError as missing:
            raise spice.BenchError(f"{words[0]} in {path.name} gives no {missing}") from None
    for name, value in values.items():
        if not value > 0:
            raise spice.BenchError(f"no {name} in {path.name}")
    return values


# ==============================================================================
# Static controls and supplies
# ==============================================================================

def bits(name, value, width):
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


def controls(levels):
    """Static inputs, each a bench level through a resistor."""
    lines = []
    for node, high in levels.items():
        lines.append(f"V{node}_level {node}_level vss {{{'vdd_cmos' if high else 0}}}")
        lines.append(f"R{node}_source {node}_level {node} {STATIC_OHM}")
    return "\n".join(lines)


def stepped(node, moments, supply="vdd_bench"):
    """An input stepped through a kit buffer; moments are (time, high) pairs."""
    points = ["0 0"] if not moments[0][1] else ["0 {vdd_cmos}"]
    level = moments[0][1]
    for time, high in moments[1:]:
        points.append(f"{time:.12g} {{{'vdd_cmos' if level else 0}}}")
        points.append(f"{time + 50e-12:.12g} {{{'vdd_cmos' if high else 0}}}")
        level = high
    return (f"V{node}_level {node}_level vss PWL({' '.join(points)})\n"
            f"X{node}_driver {node} {node}_level {supply} vss sg13g2_buf_1")


def armed(node, high_first=False, supply="vdd_bench"):
    """An input through a kit buffer that holds its level until the control script sets TD."""
    first, second = ("{vdd_cmos}", "0") if high_first else ("0", "{vdd_cmos}")
    return (f"V{node}_level {node}_level vss PULSE({first} {second} 1 50p 50p 10 20)\n"
            f"X{node}_driver {node} {node}_level {supply} vss sg13g2_buf_1")


SUPPLIES = """
Vsupply      vdd       0 {vdd}
Vsupply_cmos vdd_cmos  0 {vdd_cmos}
Vbench       vdd_bench 0 {vdd_cmos}
Vground      vss       0 0
"""


def nodesets(prefix, corner, blocks=("xpump", "xbias", "xdtc")):
    """Starting guesses that the pump, bias and DTC operating points need."""
    vdd, cmos = corner.vdd, corner.vdd_cmos
    guesses = {"xpump": {"vbp": vdd - 1.0, "vcp": vdd - 1.3, "vbn": 0.95},
               "xbias": {"pg": vdd - 0.8, "v1": 1.05, "na": 0.7},
               "xdtc":  {"s": cmos, "x": cmos, "ramp": 0, "trip": cmos, "foot": cmos / 2}}
    return ".nodeset " + " ".join(f"v({prefix}{block}.{node})={value:.4g}"
                                  for block in blocks for node, value in guesses[block].items())


# bias outputs whose receivers are behavioural or absent, loaded near their working voltage
BIAS_LOADS = """
XRtail  bias_tail vss vss rppd w=1u l=8u
XRvar   bias_var  vss vss rppd w=0.5u l=38u
XRcml   bias_cml  vss vss rppd w=1u l=16u
XRbuf   bias_buf  vss vss rppd w=1u l=16u
"""


# ==============================================================================
# Settling run: behavioural oscillator and divider, other blocks on transistors
# ==============================================================================

def settling_deck(corner, plan, reference, start_error, stop, vtune_start, preset=True,
                  signals="v(ref) v(fb) v(vtune) v(early)", options="noopiter", response=None,
                  pin=logic.PIN, checks=(), judge=""):
    """The loop with the first feedback edge start_error late.

    With preset the pump holds vtune at vpreset until the start, which the
    bias block sets near vtune_start; otherwise the filter starts at
    vtune_start and preset stays low. With checks the run pauses at each of
    those times, and the shell command judge decides whether it goes on.
    The oscillator's tuning pin is the response's pin_cap, or pin without one.
    """
    channel = logic.channel_word(N)
    period = reference.period

    # The first divided edge comes in the second reference cycle; the DTC adds
    # its code-0 delay, so the divided edge is placed that much earlier.
    first_edge = reference.first_rise + period + start_error - plan.dtc_offset
    release = reference.first_rise + 0.25 * period
    enable = reference.first_rise + 0.5 * period

    levels = {"enable_bias": 1}
    levels.update(bits("trim", TRIM, 4))
    levels.update(bits("icp", ICP, 3))
    return f"""
* ==============================================================================
* Supplies, reference and controls
* ==============================================================================
{SUPPLIES}
{logic.reference(reference, vdd_cmos="vdd_bench")}
{controls(levels)}
{stepped("preset", [(0, True), (enable, False)]) if preset else controls({"preset": 0})}
{stepped("enable_dtc", [(0, False), (DTC_ON, True)])}
{stepped("enable_pfd", [(0, False), (enable, True)])}
{stepped("enable_pump", [(0, False), (enable, True)])}
Vreset reset vss PWL(0 {{vdd_cmos}} {release:.12g} {{vdd_cmos}} {release + 100e-12:.12g} 0)

* ==============================================================================
* Logic and the behavioural oscillator and divider
* ==============================================================================

{logic.modulator(reference, P_NODES, CODE_NODES, channel, plan.gain, reset="reset",
                 vdd_cmos="vdd_bench")}
{logic.behavioural_divider("vtune", P_NODES, reference, "div", plan.tuning, plan.divider_delay,
                           first_edge, vtune_start=vtune_start, steepness=STEEPNESS,
                           vtune_load=pin, response=response)}
* ==============================================================================
* Blocks on transistors
* ==============================================================================

Xbias   enable_bias bias_tail bias_var bias_cml bias_cp bias_buf vpreset vdd vdd_cmos vss bias
Xdtc    div fb {" ".join(CODE_NODES)} enable_dtc vdd_cmos vss dtc
Xpfd    ref fb enable_pfd trim0 trim1 trim2 trim3 up up_b dn dn_b early vdd_cmos vss pfd
Xpump   up up_b dn dn_b vtune enable_pump preset vpreset icp0 icp1 icp2 tune_low tune_high
+       bias_cp vdd vdd_cmos vss chargepump
Xfilter vtune vss loop_filter

{BIAS_LOADS}
* the logic's inputs
Xearly  early_b early     vdd_bench vss sg13g2_inv_1
Xlow    low_b   tune_low  vdd_bench vss sg13g2_inv_1
Xhigh   high_b  tune_high vdd_bench vss sg13g2_inv_1
Xw_ref  ref vss cparasitic c=10f
Xw_div  div vss cparasitic c=10f
Xw_fb   fb  vss cparasitic c=10f

{nodesets("", corner)}
{"" if preset else f".ic v(vtune)={vtune_start:.6f} v(xfilter.mid)={vtune_start:.6f}"}
.options method=trap {options}
.control
{chr(10).join(settling_control(stop, signals, checks, judge))}
.endc
"""


def settling_control(stop, signals, checks=(), judge=""):
    """Control lines of the settling run, paused at each check until judge finds it settled.

    judge runs in the run folder, reads check.txt and writes settled.raw, a
    raw file that holds the vector settled (1 or 0).
    """
    lines = ["set numdgt=12"]
    if not checks:
        return lines + [f"tran 5p {stop:.12g} 0 200p", f"wrdata settling.txt {signals}"]
    # ngspice reads a semicolon as the start of a comment
    if not (judge and ";" not in judge and all(0 < a < b <= stop for a, b in zip(checks, list(checks[1:]) + [stop]))):
        raise spice.BenchError(f"checks {checks} must rise inside the run, with a judge")

    # The pause and resume move the phase errors by up to 0.16 ps against a
    # run in one piece (tt, first 0.2 us). A missing settled.raw stops the
    # run on the load error.
    lines += ["set settled = 0", f"stop when time > {checks[0]:.12g}",
              f"tran 5p {stop:.12g} 0 200p", "set settling = $curplot"]
    for k, moment in enumerate(checks):
        following = [f"    stop when time > {checks[k + 1]:.12g}"] if k + 1 < len(checks) else []
        lines += ["if $settled < 0.5",
                  "  wrdata check.txt v(ref) v(fb)",
                  "  shell rm -f settled.raw",
                  f"  shell {judge}",
                  "  load settled.raw",
                  '  set settled = "$&settled"',
                  "  setplot $settling",
                  "  if $settled < 0.5",
                  "    delete all",
                  *following,
                  "    resume",
                  "  end",
                  "end"]
    return lines + [f"wrdata settling.txt {signals}"]


# The npn13G2 self-heating node sometimes meets a NaN in the first Newton
# step of the operating point. The same deck converges with another start, so
# a failed operating point is retried with these options in turn.
OP_OPTIONS = ("noopiter", "noopiter gmin=1e-10", "gmin=1e-10", "")


def first_converging(run):
    """run(options) with each of OP_OPTIONS until the operating point is found; gives the options."""
    for k, options in enumerate(OP_OPTIONS):
        try:
            run(options)
            return options
        except spice.BenchError as error:
            if not oscillator.op_failed(error) or k == len(OP_OPTIONS) - 1:
                raise


def phase_errors(t, ref, fb, level):
    """fb minus ref at every reference rising edge that has an fb edge within half a period."""
    ref_edges = measure.crossings(t, ref, level, 1)
    fb_edges = measure.crossings(t, fb, level, 1)
    if ref_edges.size < 3 or fb_edges.size < 3:
        raise spice.BenchError(f"too few edges: {ref_edges.size} ref and {fb_edges.size} fb")
    period = np.median(np.diff(ref_edges))
    nearest = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before, after = fb_edges[nearest - 1], fb_edges[nearest]
    closest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    error = closest - ref_edges
    keep = np.abs(error) < period / 2
    return ref_edges[keep], error[keep]


def block_spread(edges, errors, judged, least, block=10):
    """Spread of the mean error over blocks of edges in the last judged seconds.

    The fraction of N = 30.3 repeats every ten reference cycles, so a block
    of ten edges holds the whole pattern and its mean follows the pull-in
    alone. Gives the spread (largest less smallest block mean) and the
    number of edges judged; the blocks are the last least edges, and least
    must be a whole number of blocks.
    """
    if least % block:
        raise spice.BenchError(f"{least} edges are not whole blocks of {block}")
    inside = edges > edges[-1] - judged
    count = int(np.count_nonzero(inside))
    if count < least:
        return np.inf, count
    means = errors[inside][-least:].reshape(-1, block).mean(axis=1)
    return float(np.ptp(means)), count


def start_error(t, ref, div, fb, level):
    """fb minus ref at the first feedback edge made by a divided edge, and that edge.

    A feedback edge before the first divided edge cannot come from the
    divider, so it is refused rather than skipped.
    """
    div_edges = measure.crossings(t, div, level, 1)
    fb_edges = measure.crossings(t, fb, level, 1)
    ref_edges = measure.crossings(t, ref, level, 1)
    if div_edges.size < 1 or ref_edges.size < 2:
        raise spice.BenchError(f"{div_edges.size} div and {ref_edges.size} ref edges")
    stray = fb_edges[fb_edges < div_edges[0]]
    if stray.size:
        raise spice.BenchError(f"fb rose at {stray[0] * 1e9:.3f} ns, before the first divided "
                               f"edge at {div_edges[0] * 1e9:.3f} ns")
    period = np.median(np.diff(ref_edges))
    after = fb_edges[fb_edges > div_edges[0]]
    if after.size < 1 or after[0] - div_edges[0] > period / 2:
        raise spice.BenchError(f"no fb edge within half a period of the divided edge at "
                               f"{div_edges[0] * 1e9:.3f} ns")
    first = after[0]
    nearest = ref_edges[np.argmin(np.abs(ref_edges - first))]
    if abs(first - nearest) > period / 2:
        raise spice.BenchError(f"no reference edge within half a period of fb at {first * 1e9:.3f} ns")
    return float(first - nearest), float(first)


def frequency(t, wave, start, stop):
    """Frequency of wave's rising zero crossings from start to stop."""
    crossings = measure.crossings(t, wave, 0.0, 1)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if start < t[0] or stop > t[-1] or crossings.size < 3:
        raise spice.BenchError(f"{crossings.size} crossings from {start * 1e9:.2f} to "
                               f"{stop * 1e9:.2f} ns")
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


def frequency_error(t, wave, start, stop, target):
    """Relative error of the frequency of wave from start to stop."""
    return frequency(t, wave, start, stop) / target - 1.0


# ==============================================================================
# Bias lines held through the ten-cycle operating point
# ==============================================================================

# The ten-cycle deck reaches its operating point only by gmin stepping, which
# puts a conductance from every node to ground. On pg that conductance draws a
# current that XM2, a sink, cannot return, so every bias mirror runs at several
# times its unit current and the dummy divider cell on the Q tank, the only CML
# cell enabled at the start, saturates. At ff no retry came back from there.
# pg and pc are therefore held by .ic at the operating point of the bias block
# alone, so the mirrors keep their currents while gmin steps.
HELD_LINES = ("pg", "pc")


def bias_deck(corner, options=""):
    """The bias block alone, printing the lines that the ten-cycle deck holds."""
    lines = " ".join(f"v(xbias.{line})" for line in HELD_LINES)
    return f"""
{SUPPLIES}
{controls({"enable_bias": 1})}
Xbias   enable_bias bias_tail bias_var bias_cml bias_cp bias_buf vpreset vdd vdd_cmos vss bias
{BIAS_LOADS}
XRcp    bias_cp   vss vss rppd w=1u l=16u

{nodesets("", corner, blocks=("xbias",))}
.options method=trap {options}
.control
op
print {lines}
.endc
"""


def held(bias):
    """.ic line that holds the synthesizer's bias lines at the given values."""
    return ".ic " + " ".join(f"v(xsynth.xbias.{line})={value:.6f}" for line, value in bias.items())


# ==============================================================================
# Ten cycles with every block on transistors
# ==============================================================================

# The ten cycles run on the 125 MHz reference, so the oscillator must start
# on N times 125 MHz. Free runs of the same deck, with the PFD and pump off
# and the modulator in reset, find the filter level that gives that
# frequency (tuning_start). The last of them also gives the divider's first
# edges, from which align() models the RTL and the divider cycle by cycle
# and sets the phase of the reference grid so that the feedback edges lag it
# by LATE. The ten-cycle run then starts the filter at the level found,
# releases the modulator after the first feedback edge, and enables the PFD
# and pump once the predicted feedback edges sit on the grid. A stop and
# resume in one run would save the repeat of the free part, but ngspice 45
# crashed on resume with the co-simulated modulator in this deck.

FULL_SIGNALS = ("v(ref)", "v(div)", "v(fb)", "v(vtune)", "v(xsynth.xfilter.mid)",
                "v(xsynth.tank_ip)", "v(xsynth.tank_in)", "v(p0)", "v(p1)", "v(p2)", "v(p3)",
                "v(early)", "i(vsupply)", "i(vsupply_cmos)")
STAGE_SIGNALS = ("v(ref)", "v(div)", "v(fb)", "v(xsynth.tank_ip)", "v(xsynth.tank_in)",
                 "v(vtune)", "v(xsynth.xfilter.mid)")
FREE_RUN   = 40e-9                    # second feedback edge by 30.5 ns at ss
SETTLED    = 6e-9                     # swing built and the QVCO's bias nodes settled
GRID_FROM  = 2.5e-9                   # earliest grid edge, after the first pulse
FREE_PHASE = 4e-9                     # grid phase of the free runs

# ngspice lowers trtol to 1 for the whole circuit when an XSPICE device is
# present. The ten-cycle runs restore the default; the settling run keeps 1,
# because its behavioural divided edge needs it.
XTRTOL = 7


def full_deck(corner, plan, bias, start, step, timing=None, options="noopiter", stop=FREE_RUN):
    """Deck of the ten cycles: a free run up to the second feedback edge, or the ten cycles.

    A free run ends where fb has risen for the second time, or at stop; the
    ten cycles take their timing from align(). timing without a stop, for
    example with only fall_late (the delay of every reference fall), gives a
    free run.

    start gives the filter's starting levels (vtune and mid), bias the values
    at which HELD_LINES are held through the operating point.
    """
    channel = logic.channel_word(N)
    levels = {"enable_bias": 1, "enable_qvco": 1, "enable_buf": 1, "swap": 0, "preset": 0}
    levels.update(bits("band", plan.band, 5))
    levels.update(bits("trim", TRIM, 4))
    levels.update(bits("icp", ICP, 3))
    loads = []
    for node in ("lo_ip", "lo_in", "lo_qp", "lo_qn"):
        loads += [f"Xload_{node} next_{node} {node} vdd_bench vss sg13g2_inv_4",
                  f"Xw_{node} {node} vss cparasitic c=40f"]
    for node in ("early", "tune_low", "tune_high", "sequence"):
        loads.append(f"Xload_{node} next_{node} {node} vdd_bench vss sg13g2_inv_1")
    cmos = corner.vdd_cmos
    quarter = 0.25 / (N * logic.REFERENCE)

    # sources that wait for align(), parked 1 s out in a free run
    when = {"phase": FREE_PHASE, "release": 1.0, "enable": 1.0, **(timing or {})}
    reference = logic.Reference("ref", first_rise=when["phase"])
    period = reference.period
    if "stop" not in when:
        run = ["stop when v(fb_count) > 0.5",
               f"tran {step:.3g} {stop:.4g} 0 {step:.3g}", "rusage all",
               f"wrdata stage.txt {' '.join(STAGE_SIGNALS)}"]
    else:
        run = [f"tran {step:.3g} {timing['stop']:.12g} 0 {step:.3g}", "rusage all",
               f"wrdata full.txt {' '.join(FULL_SIGNALS)}"]

    def waiting(node, td, high_first=False):
        first, second = (cmos, 0) if high_first else (0, cmos)
        return (f"V{node}_level {node}_level vss PULSE({first} {second} {td:.12g} 50p 50p 10 20)\n"
                f"X{node}_driver {node} {node}_level vdd_bench vss sg13g2_buf_1")

    newline = chr(10)
    return f"""
* ==============================================================================
* Supplies, reference and controls
* ==============================================================================
{SUPPLIES}
* The first pulse clocks the modulator in reset at the same moment in every
* run, so P holds p_int from 1.7 ns on, whatever the phase of the grid. The
* divider's first counts would otherwise read P from a moment that differs
* between the free runs and the ten cycles.
Vref_first  ref_mid    vss PWL(0 0 0.45n 0 0.55n {cmos} 1.45n {cmos} 1.55n 0)
Vref_grid   ref_source ref_mid PULSE(0 {cmos} {when["phase"] - 50e-12:.12g} 100p 100p
+                                {period / 2 - 100e-12 + when.get('fall_late', 0.0):.12g} {period:.12g})
Xref_driver ref ref_source vdd_bench vss sg13g2_buf_2
{controls(levels)}
{stepped("enable_dtc", [(0, False), (DTC_ON, True)])}
{stepped("enable_div", [(0, False), (0.2e-9, True)])}
{waiting("enable_pfd", when["enable"])}
{waiting("enable_pump", when["enable"])}
{waiting("reset", when["release"], high_first=True)}

* ==============================================================================
* Logic and the synthesizer
* ==============================================================================

{logic.modulator(reference, P_NODES, CODE_NODES, channel, plan.gain, reset="reset",
                 vdd_cmos="vdd_bench")}
Xsynth ref lo_ip lo_in lo_qp lo_qn vtune div fb early tune_low tune_high sequence
+ {" ".join(f"band{k}" for k in range(5))} {" ".join(P_NODES)}
+ {" ".join(CODE_NODES)}
+ trim0 trim1 trim2 trim3 icp0 icp1 icp2 swap preset
+ enable_bias enable_qvco enable_div enable_pfd enable_pump enable_dtc enable_buf
+ vdd vdd_cmos vss synth

* next stages of the outputs
{newline.join(loads)}

* Counter of feedback edges that ends a free run on the second one, because
* the divider's first count after its start comes out about 0.08 cycles
* short. It reads fb through an ideal bridge and loads nothing.
afb_sense [fb] [fb_digital] fb_adc
.model fb_adc adc_bridge in_low={cmos / 2:.4g} in_high={cmos / 2:.4g} rise_delay=1e-12 fall_delay=1e-12
afb_first fb_first_b fb_digital null null fb_first fb_first_b fb_flop
afb_second fb_second_b fb_first_b null null fb_second fb_second_b fb_flop
.model fb_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12
afb_count [fb_second] [fb_count] fb_dac
.model fb_dac dac_bridge out_low=0 out_high=1 t_rise=100e-12 t_fall=100e-12

* Start kicks: a kit nmos on one side of each tank draws a 40 ps pulse, core Q a
* quarter period after core I. The operating point was not found with the
* tanks set apart by .ic instead.
XMkick_i xsynth.tank_ip kick_i vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkick_q xsynth.tank_qp kick_q vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vkick_i kick_i vss PWL(0 0 50p 0 60p {corner.vdd} 100p {corner.vdd} 110p 0)
Vkick_q kick_q vss PWL(0 0 {50e-12 + quarter:.4e} 0 {60e-12 + quarter:.4e} {corner.vdd} {100e-12 + quarter:.4e} {corner.vdd} {110e-12 + quarter:.4e} 0)

{nodesets("xsynth.", corner)}
{oscillator.nodesets("xsynth.xqvco.")}
{held(bias)}
.ic v(vtune)={start["vtune"]:.6f} v(xsynth.xfilter.mid)={start["mid"]:.6f}
.options method=trap {options}
.control
set numdgt=12
set xtrtol={XTRTOL}
{newline.join(run)}
.endc
"""


def setup(corner, plan, reference):
    """What align() needs, written beside the deck."""
    p_int, frac = logic.channel_word(N)
    return {"vdd_cmos": corner.vdd_cmos, "p_int": p_int, "frac": frac, "gain": plan.gain,
            "lsb": plan.dtc_lsb, "first_rise": reference.first_rise, "period": reference.period}


def modulator_outputs(setup, rises, period, latency=0.3e-9):
    """(time, P, code) the RTL presents after each falling edge, posedges at rises.

    The modulator leaves reset just before rises[0]; before its first falling
    edge it presents p_int and code 0.
    """
    mask = 2 ** logic.FRACTION_BITS - 1
    shift = logic.FRACTION_BITS + logic.GAIN_BITS - logic.CODE_BITS
    p_int, frac, gain = setup["p_int"], setup["frac"], setup["gain"]
    accumulator, carry, p_next, code_next, code_late = 0, 0, p_int, 0, 0
    outputs = [(-np.inf, p_int, 0)]
    for rise in rises:
        total = accumulator + frac
        accumulator, carry, p_next, code_next, code_late = (
            total & mask, total >> logic.FRACTION_BITS, p_int + carry,
            ((accumulator * gain) >> shift) & (2 ** logic.CODE_BITS - 1), code_next)
        outputs.append((rise + period / 2 + latency, p_next, code_late))
    return outputs


def predict(setup, outputs, first_div, delay0, osc_period, count, margin=1e-9):
    """Feedback edges after first_div, the P each count opened with, and doubtful edges.

    An edge is doubtful where the P or code that it reads changes within
    margin of it, so the transistors may read either value.
    """
    times = np.array([o[0] for o in outputs])
    div, fb, opened, doubtful = first_div, [], [], []

    def reading(moment, field):
        present = np.searchsorted(times, moment) - 1
        near = np.nonzero(np.abs(times - moment) < margin)[0]
        values = {outputs[k][field] for k in near} | {outputs[max(k - 1, 0)][field] for k in near}
        return outputs[present][field], len(values | {outputs[present][field]}) > 1

    for _ in range(count):
        p, unsure_p = reading(div, 1)
        opened.append(p)
        div = div + (logic.PRESCALE + p) * osc_period
        code, unsure_code = reading(div, 2)
        fb.append(div + delay0 + code * setup["lsb"])
        doubtful.append(unsure_p or unsure_code)
    return np.array(fb), opened, np.array(doubtful)


def settled_frequency(t, wave, stop, span=6e-9):
    """Frequency that wave settles to, from three equal counts of cycles over span before stop.

    Where the three readings fall geometrically, the rest of the geometric
    series is added to the last; otherwise the last reading stands.
    """
    crossings = measure.crossings(t, wave, 0.0, 1)
    crossings = crossings[(crossings >= stop - span) & (crossings <= stop)]
    count = (crossings.size - 1) // 3
    if count < 3:
        raise spice.BenchError(f"{crossings.size} crossings in the last {span * 1e9:.1f} ns")
    marks = crossings[crossings.size - 1 - 3 * count::count]
    readings = count / np.diff(marks)
    first_step, second_step = readings[1] - readings[0], readings[2] - readings[1]
    if first_step != 0 and 0 < second_step / first_step < 0.8:
        ratio = second_step / first_step
        return float(readings[2] + second_step * ratio / (1 - ratio))
    return float(readings[2])


def distinct(table):
    """Rows of a wrdata table with each time point once.

    ngspice can take steps at a breakpoint that print as one time point at
    12 digits, and the crossings refuse a time that does not increase.
    """
    keep = np.concatenate([np.diff(table[:, 0]) > 0, [True]])
    return table[keep]


def free_reading(folder, data, start):
    """Settled frequency, filter levels and the first divider edges of a free run."""
    table = distinct(spice.wrdata(Path(folder) / "stage.txt", len(STAGE_SIGNALS)))
    t = table[:, 0]
    ref, div, fb, tank_p, tank_n, vtune, mid = (table[:, 2 * k + 1]
                                                for k in range(len(STAGE_SIGNALS)))
    half = data["vdd_cmos"] / 2
    stop = t[-1]

    fb_edges = measure.crossings(t, fb, half, 1)
    div_edges = measure.crossings(t, div, half, 1)
    if fb_edges.size < 2 or div_edges.size < 1 or div_edges[0] >= fb_edges[-1]:
        raise spice.BenchError(f"the free run holds {div_edges.size} div and "
                               f"{fb_edges.size} fb edges")
    first_div = div_edges[div_edges < fb_edges[-1]][-1]
    if stop < SETTLED + 6e-9:
        raise spice.BenchError(f"the free run stopped at {stop * 1e9:.2f} ns")
    oscillator = settled_frequency(t, tank_p - tank_n, stop)

    # filter levels over the last 2 ns
    last = t >= stop - 2e-9
    level = float(np.mean(vtune[last]))
    offset = level - float(np.mean(mid[last]))

    # kit driver delay of the reference, source crossing to ref
    ref_edges = measure.crossings(t, ref, half, 1)
    ref_edges = ref_edges[ref_edges > GRID_FROM]
    programmed = FREE_PHASE + data["period"] * np.round((ref_edges - FREE_PHASE) / data["period"])
    return {"stop": float(stop), "first_div": float(first_div), "last_fb": float(fb_edges[-1]),
            "delay0": float(fb_edges[-1] - first_div), "frequency": float(oscillator),
            "vtune": level, "offset": offset, "mid_drift": float(np.mean(mid[last]) - start["mid"]),
            "start": dict(start), "driver": float(np.mean(ref_edges - programmed))}


def next_start(readings, target, kv, pin, stop=16e-9, lift=2e-9):
    """Filter levels for the next run, from the free runs so far.

    The level steps by the frequency error over kv, or over the secant of
    the last two runs once they lie more than 10 mV apart. The swing lifts
    vtune above mid at the start, so vtune starts below mid by an offset that
    should leave both equal at the end of the run. That offset steps by the
    end offset over the share of it that survives to the end, from the time
    constant of the filter with the oscillator's tuning pin (pin, F) at
    first and from the secant of two runs after.
    """
    last = readings[-1]
    slope = kv
    if len(readings) > 1 and abs(last["vtune"] - readings[-2]["vtune"]) > 10e-3:
        slope = ((last["frequency"] - readings[-2]["frequency"])
                 / (last["vtune"] - readings[-2]["vtune"]))
    if not slope > 0:
        raise spice.BenchError(f"free runs give a tuning slope of {slope / 1e6:.2f} MHz/V")
    level = last["vtune"] + (target - last["frequency"]) / slope
    if not 0.5 < level < 2.0:
        raise spice.BenchError(f"free runs put the lock level at {level:.4f} V")

    parts = filter_values()
    shunt = parts["C2"] + pin
    tau = parts["R"] * parts["C1"] * shunt / (parts["C1"] + shunt)
    kept = np.exp(-(stop - lift) / tau)
    started = last["start"]["vtune"] - last["start"]["mid"]
    if len(readings) > 1:
        before = readings[-2]["start"]["vtune"] - readings[-2]["start"]["mid"]
        if abs(started - before) > 2e-3:
            kept = float(np.clip((last["offset"] - readings[-2]["offset"]) / (started - before),
                                 0.2, 1.0))
    mid = level - last["mid_drift"]
    return {"vtune": mid + started - last["offset"] / kept, "mid": mid}


def align(folder, data, reading, frequency):
    """Grid phase, release and enable of the ten cycles, from the last free run.

    The free run's edges are scaled to frequency, at which the ten-cycle run
    starts, and the grid phase is iterated until the predicted feedback edges
    sit LATE behind it.
    """
    period = data["period"]
    scale = reading["frequency"] / frequency
    first_div = reading["first_div"] * scale
    osc_period = 1.0 / frequency
    cycles = 8 + CYCLES

    def release_edge(phase):
        """First grid edge whose release leaves P at p_int until 1 ns past first_div."""
        first = phase + period * np.ceil((SETTLED + period / 4 - phase) / period)
        while True:
            rises = first + reading["driver"] + period * np.arange(cycles + 4)
            outputs = modulator_outputs(data, rises, period)
            early = [p for moment, p, _ in outputs if moment < first_div + 1e-9]
            if all(p == data["p_int"] for p in early):
                return first, rises, outputs
            first += period

    # The modulator is released a quarter period before the grid edge found,
    # before the free run's first feedback edge where its first carry allows,
    # because its first two outputs hold code 0 and the lags settle only after
    # them. The first free count and its feedback edge are then unchanged.
    phase = FREE_PHASE
    for _ in range(8):
        first, rises, outputs = release_edge(phase)
        edges, opened, doubtful = predict(data, outputs, first_div, reading["delay0"], osc_period,
                                          cycles)
        nearest = rises[np.clip(np.searchsorted(rises, edges - period / 2), 0, rises.size - 1)]
        lag = edges - nearest
        shift = float(np.mean(lag[-CYCLES:])) - LATE
        if abs(shift) < 0.01e-12:
            break
        phase = (phase + shift - GRID_FROM) % period + GRID_FROM
    else:
        raise spice.BenchError("the reference grid did not settle")
    unsettled = np.nonzero(np.abs(lag - LATE) > 3e-12)[0]
    start = (unsettled[-1] + 1) if unsettled.size else 0
    if cycles - start < CYCLES or np.ptp(lag[start:]) > 5e-12:
        raise spice.BenchError(f"predicted feedback lags {np.round(lag * 1e12, 2)} ps")
    if np.any(doubtful):
        raise spice.BenchError("a divider edge reads a P or code that changes within 1 ns of it")
    enable = nearest[start] - reading["driver"] - 0.25 * period
    values = {
        "phase": float(phase),
        "release": float(first - period / 4),
        "enable": float(enable),
        "stop": float(enable + CYCLES * period + 0.5 * period),
    }
    data = dict(data, **values, frequency=frequency, reading=reading,
                predicted=list(edges[start:]), opened=opened[start + 1:])
    (Path(folder) / "aligned.json").write_text(json.dumps(data, indent=1))
    return values


def ten_cycles(folder, corner, plan, pin):
    """Count error, correction and power of the ten enabled reference cycles.

    pin (F) is the oscillator's tuning pin, which holds charge beside C2.
    """
    folder = Path(folder)
    data = json.loads((folder / "aligned.json").read_text())
    table = distinct(spice.wrdata(folder / "full.txt", len(FULL_SIGNALS)))
    t = table[:, 0]
    wave = {name: table[:, 2 * k + 1] for k, name in enumerate(FULL_SIGNALS)}
    half = corner.vdd_cmos / 2
    enable, period = data["enable"], data["period"]
    end = enable + CYCLES * period
    if t[-1] < end:
        raise spice.BenchError(f"the run stopped at {t[-1] * 1e9:.2f} ns, before {end * 1e9:.2f} ns")

    # reference edges judged and the feedback edge paired with each
    ref = measure.crossings(t, wave["v(ref)"], half, 1)
    ref = ref[(ref > enable) & (ref < end)]
    if ref.size != CYCLES:
        raise spice.BenchError(f"{ref.size} reference edges in the ten cycles")
    edges, lags = phase_errors(t, wave["v(ref)"], wave["v(fb)"], half)
    inside = (edges > enable) & (edges < end)
    if np.count_nonzero(inside) != CYCLES:
        raise spice.BenchError("a reference edge of the ten cycles has no feedback edge near it")
    lags = lags[inside]
    before = frequency_error(t, wave["v(xsynth.tank_ip)"] - wave["v(xsynth.tank_in)"],
                             enable - period, enable, N / period)

    # oscillator cycles between divider edges against 16 + P at the opening edge
    div = measure.crossings(t, wave["v(div)"], half, 1)
    div = div[div > enable - period / 2][:CYCLES + 1]
    if div.size != CYCLES + 1:
        raise spice.BenchError(f"{div.size} divider edges, expected {CYCLES + 1}")
    tank = measure.crossings(t, wave["v(xsynth.tank_ip)"] - wave["v(xsynth.tank_in)"], 0.0, 1)
    counted = measure.counts(tank, div)
    p = sum((np.interp(div[:-1], t, wave[f"v(p{k})"]) > half).astype(int) << k for k in range(4))
    modulus = logic.PRESCALE + p
    count_error = float(np.sum(np.abs(counted - modulus)))
    if list(p) != list(data["opened"][:CYCLES]):
        raise spice.BenchError(f"P at the divider edges {list(p)} is not the modulator's "
                               f"{data['opened'][:CYCLES]}")

    # settled tuning voltage, the charge on C1, C2 and the pin spread over them
    parts = filter_values()
    shunt = parts["C2"] + pin

    def settled(moment):
        mid = np.interp(moment, t, wave["v(xsynth.xfilter.mid)"])
        tune = np.interp(moment, t, wave["v(vtune)"])
        return (parts["C1"] * mid + shunt * tune) / (parts["C1"] + shunt)

    moved = settled(t[-1]) - settled(enable)
    correction = np.sign(plan.kv) * moved

    # both supplies over the ten cycles
    window = (t >= enable) & (t <= end)
    power = -(corner.vdd * wave["i(vsupply)"] + corner.vdd_cmos * wave["i(vsupply_cmos)"])
    power = np.trapezoid(power[window], t[window]) / (t[window][-1] - t[window][0])

    return {
        "count_error": count_error,
        "correction_mv": 1e3 * float(correction),
        "power_mw": 1e3 * float(power),
        "start_lag_ps": 1e12 * float(lags[0]),
        "end_lag_ps": 1e12 * float(lags[-1]),
        "lag_drift_ps": 1e12 * float(lags[-1] - lags[0]),
        "osc_error_ppm": 1e6 * before,
        "counts_min": float(np.min(counted)),
        "counts_max": float(np.max(counted)),
    }

