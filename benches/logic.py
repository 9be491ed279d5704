# ------------------------------------------------------------------------------
# logic.py                 co-simulated modulator and behavioural divider
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from spice import BUILD, ROOT, BenchError

FRACTION_BITS = 20
GAIN_BITS     = 12
CODE_BITS     = 10
PRESCALE      = 16                      # N = 16 + P
PIN           = 2.77e-12                # QVCO tuning pin at tt, see behavioural_divider
REFERENCE     = 125e6

SOURCES = [ROOT / "rtl" / "modulator.sv", Path(__file__).resolve().parent / "modulator_cosim.sv"]
IMAGE   = BUILD / "rtl" / "modulator_cosim.vvp"


# ==============================================================================
# Channel word and the modulator's expected output
# ==============================================================================

def channel_word(n):
    """Integer part and 20-bit fraction of P for a division ratio n."""
    p = n - PRESCALE
    p_int = int(np.floor(p))
    frac = int(round((p - p_int) * 2 ** FRACTION_BITS))
    if frac == 2 ** FRACTION_BITS:
        p_int, frac = p_int + 1, 0
    if not 13 <= p_int <= 14:
        raise BenchError(f"N = {n} is outside the divider's 29.6 to 30.8 use")
    return p_int, frac


def ratio(channel):
    p_int, frac = channel
    return PRESCALE + p_int + frac / 2 ** FRACTION_BITS


def expected(channel, gain, cycles):
    """P, residue and code of outputs 0 .. cycles - 1 after reset, in closed form."""
    p_int, frac = channel
    k = np.arange(cycles + 1, dtype=np.int64)
    total = k * frac
    carries = np.diff(total >> FRACTION_BITS)
    residue = total[1:] & (2 ** FRACTION_BITS - 1)
    code = (residue * gain) >> (FRACTION_BITS + GAIN_BITS - CODE_BITS)
    return p_int + carries, residue, code


def image():
    """The compiled co-simulation image, refused when missing or older than its sources."""
    if not IMAGE.is_file():
        raise BenchError(f"{IMAGE} is missing; build it with make rtl")
    built = IMAGE.stat().st_mtime
    stale = [str(path) for path in SOURCES if path.stat().st_mtime > built]
    if stale:
        raise BenchError(f"{IMAGE} is older than {', '.join(stale)}; rebuild it with make rtl")
    return IMAGE


# ==============================================================================
# Reference from a kit cell
# ==============================================================================

@dataclass(frozen=True)
class Reference:
    node: str
    first_rise: float
    period: float = 1 / REFERENCE

    def fall(self, cycle):
        """Time at which the source's falling edge of a cycle crosses half supply."""
        return self.first_rise + (cycle + 0.5) * self.period


def reference(ref, vss="vss", vdd_cmos="vdd_cmos"):
    """Ideal pulse source with 100 ps edges through a kit buffer onto ref.node."""
    width = ref.period / 2 - 100e-12
    return "\n".join([
        f"V{ref.node}_source {ref.node}_source {vss} PULSE(0 {{vdd_cmos}} "
        f"{ref.first_rise - 50e-12:.17g} 100p 100p {width:.17g} {ref.period:.17g})",
        f"X{ref.node}_driver {ref.node} {ref.node}_source {vdd_cmos} {vss} sg13g2_buf_2",
    ]) + "\n"


# ==============================================================================
# Co-simulated modulator with kit drivers
# ==============================================================================

def modulator(ref, p_nodes, code_nodes, channel, gain, *, reset, enable=None,
              name="modulator", vdd_cmos="vdd_cmos", vss="vss", output_delay=100e-12):
    """The modulator in Icarus through d_cosim, clocked by the Reference ref, driving kit buffers.

    reset and enable are analog nets read at vdd_cmos / 2 (enable held high if
    None). output_delay stands for the clock-to-output time of the logic.
    """
    p_int, frac = channel
    if len(p_nodes) != 4 or len(code_nodes) != CODE_BITS:
        raise BenchError("the modulator drives four p nets and ten code nets")
    if not (0 <= frac < 2 ** FRACTION_BITS and 0 <= gain < 2 ** GAIN_BITS and 0 <= p_int < 16):
        raise BenchError(f"channel {channel} or gain {gain} does not fit its register")

    # word is {p3 .. p0, code9 .. code0}, most significant bit first
    outputs = list(reversed(p_nodes)) + list(reversed(code_nodes))
    digital = [f"{name}_d{i}" for i in range(len(outputs))]
    ramps = [f"{name}_a{i}" for i in range(len(outputs))]
    arguments = " ".join(f'"{word}"' for word in
                         (str(image()), f"+p_int={p_int}", f"+frac={frac}", f"+gain={gain}"))

    lines = [
        f"* {name}: co-simulated modulator, its bridges are ideal and its drivers kit cells",
        f"X{name}_clock {name}_clock {ref.node} {vdd_cmos} {vss} sg13g2_buf_1",
    ]
    if enable is None:
        lines.append(f"a{name}_on {name}_enable {name}_pullup")
        lines.append(f".model {name}_pullup d_pullup load=0")
        lines.append(f"a{name}_sense [{name}_clock {reset}] [{name}_ref {name}_reset] {name}_adc")
    else:
        lines.append(f"a{name}_sense [{name}_clock {reset} {enable}] "
                     f"[{name}_ref {name}_reset {name}_enable] {name}_adc")
    lines += [
        f".model {name}_adc adc_bridge in_low={{vdd_cmos/2}} in_high={{vdd_cmos/2}}"
        f" rise_delay=1e-12 fall_delay=1e-12",
        f"a{name}_core [{name}_enable {name}_reset {name}_ref] [{' '.join(digital)}] {name}_core",
        f".model {name}_core d_cosim simulation=\"ivlng\" sim_args=[{arguments}]"
        f" delay={output_delay:g}",
        f"a{name}_drive [{' '.join(digital)}] [{' '.join(ramps)}] {name}_dac",
        f".model {name}_dac dac_bridge out_low=0 out_high={{vdd_cmos}} t_rise=50e-12 t_fall=50e-12",
    ]
    for node, ramp in zip(outputs, ramps):
        lines.append(f"X{name}_{node} {node} {ramp} {vdd_cmos} {vss} sg13g2_buf_2")
    return "\n".join(lines) + "\n"


# ==============================================================================
# Behavioural oscillator and divider of the settling run
# ==============================================================================

def frequency(tuning, vtune):
    """Fitted oscillator frequency; tuning holds coefficients, constant term first."""
    return float(np.polynomial.polynomial.polyval(vtune, tuning))


def horner(coefficients, variable):
    """Polynomial of a SPICE expression, constant term first."""
    text = f"({coefficients[-1]:.17g})"
    for c in reversed(coefficients[:-1]):
        text = f"({c:.17g} + {variable}*{text})"
    return text


def behavioural_divider(vtune, p_nodes, ref, div, tuning, delay, start_phase, *, vtune_start,
                        name="divider", vdd_cmos="vdd_cmos", vss="vss",
                        window=(2.0e-9, 2.6e-9), steepness=30.0, vtune_load=PIN,
                        response=None):
    """Oscillator and divider that emit only the divided edge.

    The node NAME_cycles counts oscillator cycles (1 V a cycle): a current
    f(vtune) C charges C, and once a reference period, in window after the
    rising edge of the Reference ref, a pulse of exactly (16 + P) C is taken
    off. The window lies before the falling edge, so it reads the P that the
    logic left on the falling edge before, as the divider reads P at the
    edge that opens a count. The divided edge is NAME_cycles crossing f(vtune) delay, so delay is
    the time from the oscillator edge that ends a count to the edge at the
    input of the kit buffer that drives div. Windows start in the second
    reference cycle, after the logic's first falling edge has set P. The
    first divided edge lands at start_phase (seconds) when vtune starts at
    vtune_start, inside the second cycle before its window.

    tuning is the settled curve. With a response (share, tau and pin_cap),
    the curve sees share of vtune at once and the rest through a lag of tau,
    as the QVCO follows a step through its AC-coupled bias nodes, and vtune
    is loaded by pin_cap. Without one, vtune is loaded by vtune_load.
    """
    if len(p_nodes) != 4:
        raise BenchError("the divider reads four p nets")
    opens, closes = window
    if not 0 < opens < closes < ref.period / 2:
        raise BenchError(f"window {window} does not fit in the high half of the reference")
    first = ref.first_rise + ref.period + opens
    if not first - ref.period < start_phase < first:
        raise BenchError("the first divided edge must come in the second reference cycle, "
                         "before its count window")
    start = frequency(tuning, vtune_start)
    if start <= 0:
        raise BenchError(f"tuning gives {start:g} Hz at {vtune_start} V")

    capacitance = 1e-12
    cycles = f"{name}_cycles"
    lag = []
    if response is None:
        rate = horner(tuning, f"v({vtune})")
    else:
        share, tau = float(response["share"]), float(response["tau"])
        vtune_load = float(response["pin_cap"])
        if not (np.isfinite(share) and tau > 0 and 0 <= vtune_load < 1e-10):
            raise BenchError(f"tuning response share {share}, tau {tau} and pin {vtune_load} "
                             f"are not usable")
        rate = horner(tuning, f"({share:.6g}*v({vtune}) + {1 - share:.6g}*v({name}_lagged))")
        lag = ["* tuning response, vtune through a lag of tau",
               f"B{name}_follow {name}_follow 0 V = v({vtune})",
               f"R{name}_lag {name}_follow {name}_lagged {tau / 1e-12:.6g}",
               f"C{name}_lag {name}_lagged 0 1p", ""]
    bits = " + ".join(f"{2 ** i}*u(v({node}) - 0.5*v({vdd_cmos}))" for i, node in enumerate(p_nodes))
    span = closes - opens
    ramp = 50e-12
    hold = span + ref.period / 8
    gate = f"u(v({name}_opens) - 1e-6)*(1 - u(v({name}_closes) - 1e-6))"

    def pulse(node, start, width):
        return (f"V{node} {node} 0 PULSE(0 1 {start:.17g} {ramp:g} {ramp:g} {width:.17g} "
                f"{ref.period:.17g})")

    return "\n".join([
        f"* {name}: behavioural oscillator and divider, ideal elements in a bench stand-in",
        f"C{name}_tune {vtune} {vss} {vtune_load:g}",
        "",
        *lag,
        "* cycle count",
        f"C{name}_cycles {cycles} 0 {capacitance:g}",
        f"B{name}_oscillator 0 {cycles} I = {capacitance:g}*{rate}",
        f"B{name}_count {cycles} 0 I = {capacitance:g}*({PRESCALE} + {bits})*{gate}/{span:.17g}",
        f".ic v({cycles})={start * (delay - start_phase):.17g}",
        "",
        "* count window after each rising reference edge",
        "* The count current switches only where a pulse source starts a ramp,",
        "* because ngspice meets those breakpoints exactly and takes a backward",
        "* Euler step after each, which is exact for a current that is constant",
        "* over the step. A ramping current there would leave 1e-3 cycles.",
        pulse(f"{name}_opens", first, hold),
        pulse(f"{name}_closes", first - opens + closes, ref.period / 4),
        "",
        "* divided edge",
        f"B{name}_edge {name}_edge {vss} V = 0.5*v({vdd_cmos})*(1 + tanh({steepness:g}*"
        f"(v({cycles}) - {rate}*{delay:.17g})))",
        f"X{name}_buffer {div} {name}_edge {vdd_cmos} {vss} sg13g2_buf_2",
    ]) + "\n"
