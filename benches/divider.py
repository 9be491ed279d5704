# ------------------------------------------------------------------------------
# divider.py               four-cell divider at 3.85 GHz, P stepping
# ------------------------------------------------------------------------------

import sys

import numpy as np

import spice
from model import measure

F_IN = 3.85e9                  # top of the band
AMPLITUDE = 0.35               # peak, each side
SOURCE_OHM = 150
RELEASE = 1e-9                 # enable rises here
START = 40e-9                  # allowance for the first div edge after release
P_DELAY = 4e-9                 # half an output period after each div edge
STEP = 5e-12                   # about 50 steps an input cycle

# Every ordered pair of 13, 14 and 15 appears once in the cycle below.
PATTERN = (13, 13, 14, 13, 15, 14, 14, 15, 15)
WARMUP = 2                     # counts after release, not judged
COUNTS = 2 * len(PATTERN)

SIGNALS = ("v(clk_p)", "v(clk_n)", "v(div)", "v(p0)", "v(p1)",
           "v(xdut.x0.clock_p)", "v(xdut.x0.clock_n)", "v(xdut.x0.q)", "v(xdut.x0.q_b)",
           "v(xdut.x0.master)", "v(xdut.x0.master_b)", "v(xdut.x0.mod_in_b)",
           "v(xdut.x0.reference)", "v(xdut.clk1)", "v(xdut.mod1)",
           "i(vsupply)", "i(vsupply_cmos)")


# ==============================================================================
# Deck
# ==============================================================================

def ring(name, bits):
    """Rotating register of XSPICE flip-flops clocked by the delayed div edge."""
    lines = []
    for i, bit in enumerate(bits):
        following = f"{name}{(i + 1) % len(bits)}"
        lines.append(f"A{name}{i} {following} div_late null null {name}{i} {name}{i}_b flop{bit}")
    return "\n".join(lines)


def body(corner, frequency=F_IN, pattern=PATTERN, counts=COUNTS):
    period = 1.0 / frequency
    stop = RELEASE + START + (WARMUP + counts + 1) * 31 * period
    p0 = [p & 1 for p in pattern]
    p1 = [(p >> 1) & 1 for p in pattern]
    return f"""
* ------------------------------------------------------------------------------
* Supplies, with separate ones for the bench cells and the bias feed
* ------------------------------------------------------------------------------

Vsupply      vdd      0 dc {{vdd}}
Vsupply_cmos vdd_cmos 0 dc {{vdd_cmos}}
Vbench       vbench   0 dc {{vdd_cmos}}
Vfeed        vfeed    0 dc {{vdd}}
Ifeed        vfeed bias_cml dc 100u
Rfeed        vfeed bias_cml 200k

* ------------------------------------------------------------------------------
* Tank-level clock through 150 ohm a side
* ------------------------------------------------------------------------------

Vclk_p  source_p 0 dc {{vdd}} sin({{vdd}} {AMPLITUDE} {frequency} 0 0 90)
Vclk_n  source_n 0 dc {{vdd}} sin({{vdd}} {AMPLITUDE} {frequency} 0 0 270)
Rclk_p  source_p clk_p {SOURCE_OHM}
Rclk_n  source_n clk_n {SOURCE_OHM}

* ------------------------------------------------------------------------------
* Enable, P and ties through kit cells
* ------------------------------------------------------------------------------

Venable enable_source 0 pwl(0 0 {RELEASE} 0 {RELEASE + 50e-12} {{vdd_cmos}})
Xenable enable enable_source vbench 0 sg13g2_buf_2
Xp0     p0 p0_source vbench 0 sg13g2_buf_2
Xp1     p1 p1_source vbench 0 sg13g2_buf_2
Xp2     p2 vbench 0 sg13g2_tiehi
Xp3     p3 vbench 0 sg13g2_tiehi

* P steps half an output period after each div rising edge, as the logic does.
Aedge   [div] [div_digital] edge
Alate   div_digital div_late late
{ring("bit0_", p0)}
{ring("bit1_", p1)}
Adac    [bit0_0 bit1_0] [p0_source p1_source] level
.model edge  adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1e-12 fall_delay=1e-12)
.model late  d_buffer(rise_delay={P_DELAY} fall_delay={P_DELAY} input_load=0)
.model flop0 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model flop1 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=1)
.model level dac_bridge(out_low=0 out_high={corner.vdd_cmos} out_undef=0 input_load=0
+                       t_rise=50e-12 t_fall=50e-12)

* ------------------------------------------------------------------------------
* Divider, loaded by the DTC input it drives
* ------------------------------------------------------------------------------

Xdut    clk_p clk_n p0 p1 p2 p3 div enable bias_cml vdd vdd_cmos 0 divider
Xload   div_b div vbench 0 sg13g2_inv_2
Cload   div 0 10f

.option method=trap
.tran {STEP} {stop:.6g} 0 {STEP}
.control
run
wrdata divider.txt {' '.join(SIGNALS)}
.endc
"""


# ==============================================================================
# Measurements
# ==============================================================================

def last_before(times, moments):
    """For each moment, the latest time strictly before it."""
    index = np.searchsorted(times, moments) - 1
    if np.any(index < 0):
        raise spice.BenchError("an edge has no cause before it")
    return times[index]


def nearest(times, moments):
    """For each moment, the closest time."""
    index = np.clip(np.searchsorted(times, moments), 1, times.size - 1)
    earlier = times[index - 1]
    later = times[index]
    return np.where(moments - earlier < later - moments, earlier, later)


def trace(t, wave, div, half):
    """The rising input crossing that each div edge traces back to.

    A div edge traces back through mod1, clk1, the CML master and the falling
    clock edge that opened it, to the rising input crossing counted last.
    """
    clock_in = measure.crossings(t, wave["v(clk_p)"] - wave["v(clk_n)"], 0.0, 1)
    clock_in_fall = measure.crossings(t, wave["v(clk_p)"] - wave["v(clk_n)"], 0.0, -1)
    clock_fall = measure.crossings(t, wave["v(xdut.x0.clock_p)"] - wave["v(xdut.x0.clock_n)"],
                                   0.0, -1)
    master = measure.crossings(t, wave["v(xdut.x0.master)"] - wave["v(xdut.x0.master_b)"], 0.0, 1)
    clk1 = measure.crossings(t, wave["v(xdut.clk1)"], half, 1)
    mod1_rise = measure.crossings(t, wave["v(xdut.mod1)"], half, 1)
    launch = last_before(master, last_before(clk1, last_before(mod1_rise, div)))
    return last_before(clock_in, last_before(clock_in_fall, last_before(clock_fall, launch)))


def analyse(table, corner):
    t = table[:, 0]
    wave = {name: table[:, 2 * i + 1] for i, name in enumerate(SIGNALS)}
    half = corner.vdd_cmos / 2

    clock_in = measure.crossings(t, wave["v(clk_p)"] - wave["v(clk_n)"], 0.0, 1)
    div = measure.crossings(t, wave["v(div)"], half, 1)
    div = div[div > RELEASE]
    if div.size < WARMUP + COUNTS + 1:
        raise spice.BenchError(f"only {div.size} div edges after release")
    div = div[WARMUP:WARMUP + COUNTS + 1]

    # Each count is matched to the P present at the div edge that opens it, which
    # the controller set half a period after the edge before; every cell reads its
    # p bit within a few input cycles of that opening edge.
    counts = measure.counts(clock_in, div)
    p0 = np.interp(div[:-1], t, wave["v(p0)"]) > half
    p1 = np.interp(div[:-1], t, wave["v(p1)"]) > half
    expected = 16 + 8 + 4 + 2 * p1 + p0           # p3 and p2 tied high
    count_error = float(np.sum(np.abs(counts - expected)))
    if set(expected) != {29, 30, 31}:
        raise spice.BenchError(f"the pattern did not reach 13, 14 and 15: {sorted(set(expected))}")

    counted = trace(t, wave, div, half)
    delays = div - counted

    # mod_in at the CML cell: the window launched by one master rise is sampled by
    # the rising clock edge that starts the cycle after the next master rise.
    clock_cml = wave["v(xdut.x0.clock_p)"] - wave["v(xdut.x0.clock_n)"]
    clock_rise = measure.crossings(t, clock_cml, 0.0, 1)
    master = measure.crossings(t, wave["v(xdut.x0.master)"] - wave["v(xdut.x0.master_b)"], 0.0, 1)
    q_rise = measure.crossings(t, wave["v(xdut.x0.q)"] - wave["v(xdut.x0.q_b)"], 0.0, 1)
    clk1 = measure.crossings(t, wave["v(xdut.clk1)"], half, 1)
    mod1_rise = measure.crossings(t, wave["v(xdut.mod1)"], half, 1)
    mod1 = np.sort(np.concatenate([mod1_rise, measure.crossings(t, wave["v(xdut.mod1)"], half, -1)]))
    mod_in = wave["v(xdut.x0.mod_in_b)"] - wave["v(xdut.x0.reference)"]
    opening = measure.crossings(t, mod_in, 0.0, -1)
    closing = measure.crossings(t, mod_in, 0.0, 1)
    opening = opening[(opening > div[0]) & (opening < div[-1])]
    closing = closing[(closing > div[0]) & (closing < div[-1])]
    if opening.size < COUNTS - 1 or closing.size < COUNTS - 1:
        raise spice.BenchError(f"mod_in opened {opening.size} and closed {closing.size} times")

    # The converter switches mod_in_b near the middle of the mod1 swing, which can
    # come before mod1 crosses half the supply, so each change takes its nearest
    # mod1 edge.
    def launched(change):
        return last_before(master, last_before(clk1, nearest(mod1, change)))

    def sample(after):
        return last_before(clock_rise, q_rise[np.searchsorted(q_rise, after)])

    following = master[np.searchsorted(master, launched(opening), side="right")]
    setup = sample(following) - opening
    hold = closing - sample(launched(closing))

    window = (t >= div[0]) & (t <= div[-1])
    power = -(corner.vdd * wave["i(vsupply)"] + corner.vdd_cmos * wave["i(vsupply_cmos)"])
    power_mw = 1e3 * np.trapezoid(power[window], t[window]) / (div[-1] - div[0])

    return {
        "count_error": count_error,
        "mod_setup_slack_ps": 1e12 * float(np.min(setup)),
        "mod_hold_slack_ps": 1e12 * float(np.min(hold)),
        "delay_ps": 1e12 * float(np.mean(delays)),
        "delay_spread_ps": 1e12 * float(np.ptp(delays)),
        "power_mw": float(power_mw),
    }


# ==============================================================================
# Main
# ==============================================================================

def main():
    corner = spice.corner()
    folder = corner.folder / "divider"
    text = spice.deck("divider bench", body(corner), corner, levels=("divider.spice",))
    spice.run("divider", text, folder)
    table = spice.wrdata(folder / "divider.txt", len(SIGNALS))
    try:
        figures = analyse(table, corner)
    except measure.MeasureError as error:
        raise spice.BenchError(str(error)) from error
    for name, value in figures.items():
        spice.figure(name, value)
    spice.cpu_figure()


if __name__ == "__main__":
    try:
        main()
    except spice.BenchError as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
