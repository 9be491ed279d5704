# Closed loop: the loop and refspur benches

## 1. Loop bench

The loop bench (benches/loop.py) runs at N = 30.3 (3.7875 GHz), where the
modulator steps P between 14 and 15 and the DTC acts every cycle. It first
measures what the behavioural blocks and the start need, at the corner and
through the corner's header and netlist, in three runs side by side.

| Run | What it gives |
|---|---|
| QVCO at vtune 1.25 V, bands 4 and 24, then the guessed band and its neighbours | the band nearest 3.7875 GHz at 1.25 V |
| QVCO at 0.7, 1.25 and 1.8 V on that band | f(vtune), a quadratic fit, the lock voltage and Kv there |
| four-cell divider at 3.7875 GHz, P = 14, through 150 ohm | delay from the oscillator edge that ends a count to the div buffer input |
| DTC at 125 MHz, codes 0 and 1023 alternating | step and code-0 delay, and from the step the gain register (gain / 4 codes an oscillator period) |

It then starts two runs side by side.

The settling run has the bias block, DTC, PFD, pump and loop filter on
transistors, the modulator in Icarus through d_cosim, and the behavioural
oscillator and divider of benches/logic.py fitted to the runs above. The DTC
is held disabled through the operating point and enabled 0.1 ns in (see
failure 5). The pump holds vtune at vpreset until the PFD and pump are
enabled half a reference period after the modulator leaves reset. The first
divided edge is placed 520 ps behind the reference, so that the first
feedback edge lags by at least 500 ps after the DTC's own delay. The run
lasts 2.0 us.

start_error_ps is fb - ref at the first feedback edge after the first divided
edge, and a feedback edge before the first divided edge fails the run.
settle_error_ps is the largest |fb - ref| at the reference edges of the last
microsecond, and the bench refuses fewer than 100 such edges. The bench reads
C1, C2 and R from circuits/loop_filter.spice, with the kit's typical cap_cmim
area and edge capacitance and rppd sheet resistance.

The preset lies 0.22 V below the lock voltage at ss, and the loop needs about
1.1 us there to pull in. In a loop bench run at ss (schematic, working tree on
top of commit 1bac7b4) the largest error in each 0.1 us fell from 566 ps to
20.4 ps over 1.0 to 1.1 us and stayed between 6.4 and 15.7 ps from 1.1 us on,
so settle_error_ps read 20.38 ps. At ff, in an earlier loop bench run with a
1.6 us settling run (schematic), the error stayed within 20 ps only from
0.91 us on. A settling run at ss that started with the
filter at the fitted lock voltage and preset low (schematic, same tree) did
worse: the error fell to 81 ps by 0.2 us but then decayed slowly, from 62 ps
over 0.6 to 0.7 us to 25 ps over 1.5 to 1.6 us. The run therefore still
starts from the preset.

The ten-cycle run has every block on transistors in circuits/synth.spice, the
modulator in Icarus, and kit inverters on every output. It starts with the
oscillator kicked by a 50 mV difference across the I tank, vtune and the
filter held at vpreset by the pump's preset, the pump and PFD off, and the
modulator in reset. The bias block's mirror and cascode gate lines are held
through the operating point at the values of a short run of the bias block
alone (see failure 4). The DTC is enabled 0.1 ns in and the divider 0.2 ns
in. At the first feedback edge the run stops, and benches/closed_loop.py
(align) reads that edge, the div edge before it and the oscillator period
over the last 4 ns. It models the RTL and the divider cycle by cycle to
predict the feedback edges once the modulator runs, and sets a new reference
grid of N times the measured period whose rising edges lead those edges by
20 ps. The reference thus runs off 125 MHz by the oscillator's error at
vpreset (reference_offset_ppm). The run resumes on that grid and releases the
modulator. It enables the PFD and pump once the predicted feedback edges sit
on the grid, but no earlier than ten reference periods and 2 ns after the
start, and runs ten reference cycles more.

The figures of the ten cycles are listed below.

| Figure | Definition |
|---|---|
| count_error | sum over ten counts of the I-tank cycles between div edges less 16 + P, P read at the opening edge |
| correction_mv | change of the settled tuning voltage (C1 and C2 charge over C1 + C2) from the enable to the end, signed positive where it speeds the oscillator |
| power_mw | mean power of vdd and vdd_cmos over the ten cycles; bench drivers and loads are on their own supply |
| start_lag_ps, end_lag_ps | fb - ref at the first and last judged reference edge |
| lag_drift_ps | end_lag_ps less start_lag_ps |
| osc_error_ppm | oscillator frequency over the ten reference periods before the enable, against N times the grid frequency |
| reference_offset_ppm | grid frequency against 125 MHz |

The bench checks that P at the divider edges equals the modulator's predicted
sequence, so a misaligned start fails rather than reads as a count error.

The CPU time of each run is listed below, from a loop bench run at ss
(schematic, working tree on top of commit 1bac7b4) with the ten cycles
enabled after ten reference periods. The ten-cycle runs take a fixed 5 ps
step, and in a run at ff of the same deck before that change 80% of the
926 s went into loading the devices (25,716 time points over 127 ns).

| Run | Simulated | CPU |
|---|---|---|
| settling | 2.0 us | 684 s |
| free-running part | 26 ns | 142 s |
| ten cycles | 168 ns | 885 s |
| whole bench, with the preparation runs | | 1879 s |

## 2. Refspur bench

The refspur bench (benches/refspur.py) fits the band and measures the DTC step
in two runs one after the other, takes the divider delay as a fixed 0.5 ns
(it moves the edges near lock by well under 0.1 ps), and then runs the settling
deck near lock: the filter starts at the fitted
lock voltage, preset stays low, and the first divided edge is placed late by
the 0.6 oscillator periods that the modulator's first two counts at P = 14
take back. The DTC's own delay differs by some tens of ps between its bench
and the PFD load, so the loop still pulls in by that much during the run, and
the ripple read holds part of that pull-in. The figure is therefore an upper
bound of the spur in lock. After 30 reference
cycles it takes the last ten whole cycles of vtune, which hold three whole
periods of the 0.3 fraction as well, removes a straight line for the slow loop
drift and reads the 125 MHz component. The spur is that ripple through the
fitted Kv as narrowband FM. The 1 kohm and varactor pole at the oscillator's
tuning pin, which would lower it, is left out.

## 3. Design failures

The following failures were met on the way, each with its cause and fix.

1. With the default tolerances the behavioural divided edge moved by up to
   20 ps from cycle to cycle. The cycle count itself was exact to 1e-5 cycles,
   but the tanh edge rose in about 9 ps, and nothing in the behavioural part
   held the time step there, so the edge into the kit buffer fell wherever a
   step happened to land. The edge now rises over a third of an oscillator
   cycle (about 90 ps), which leaves about 3 ps of scatter at the default
   tolerance. reltol = 1e-4 removed it as well, but doubled the run time.
2. Static controls through kit buffers cost 13% of the settling run's time.
   Static levels now come from a source through 1 kohm.
3. The first settling runs went into a limit cycle of about 300 ps at 5 MHz.
   The pump's replica loop moved vbn by 60 mV while vtune slewed by 100 mV a
   cycle during acquisition, which gave up to 80 fC a cycle of net down charge
   at small phase errors.
4. The ten-cycle run at ff found no operating point with any of the four option
   sets in closed_loop.OP_OPTIONS, in the CI run that README.md reports and
   again in a loop bench run at ff on the schematic. The first Newton pass of
   this deck does not converge at any corner, so the operating point comes from
   gmin stepping, which puts a conductance from every node to ground. On pg the
   bias amplifier can only pull down, so that conductance drove every bias
   mirror to several times its unit current. At 10 uS a node bias_buf stood at
   1.2 V instead of 0.52 V, and the dummy divider cell on the Q tank, the only
   CML cell enabled at the start, saturated. No step came back from there. The
   same deck converged with the dummy cell fed from an ideal source, or with
   hbt_typ in place of hbt_bcs. The deck now holds pg and pc by .ic at the
   operating point of the bias block alone, read from a short run at the
   corner, so nothing moves at the release. In operating-point checks of the
   free-running deck it then converged with each of the four option sets at tt,
   ss and ff (schematic).
5. The settling run's first feedback pulse came before the first divided edge,
   at about 4.15 ns at tt and 3.78 ns at ff, while the PFD was still disabled,
   and the bench paired it with the reference edge at 2.09 ns. The operating
   point, found by gmin stepping with the DTC enabled, left the DTC's x latch
   and trip detector at their metastable balance (x 0.60 V, x_b 0.78 V, ramp
   0.67 V, trip 0.69 V and fb 0.17 V at ff). That balance is a true DC
   solution, so the solver accepted it, and it fell out after 3.6 ns with one
   pulse on fb. The DTC is now held disabled through the operating point,
   where x is held high, and enabled 0.1 ns in. The start is judged on the
   first feedback edge after the first divided edge, and any feedback edge
   before that edge fails the run. The first lag then read 555.1 ps at tt,
   565.8 ps at ss and 546.7 ps at ff.
6. The ten cycles still do not start in lock. In a loop bench run at ss
   (schematic, working tree on top of commit 1bac7b4) the oscillator was
   within 5 ppm of the grid's target over 20 to 28 ns, where align() measured
   its period, but ran 910 ppm slow by 76 to 84 ns, so osc_error_ppm read -264
   and lag_drift_ps 52.9 ps. At tt they read -575 and 97.3 ps, at ff -509 and
   106.4 ps. Over 28 to 84 ns at ss vtune moved by only 4 mV, about 60 ppm at
   the fitted Kv, so most of the drift comes from inside the oscillator, most
   likely from its bias nodes, which relax after the start over several tens
   of nanoseconds (the varactor gates through 40 kohm, the tail gate through
   20 kohm and 600 fF). In a 70 ns free-running run at ff of the free-running
   deck that an earlier loop bench run wrote (schematic), vtune fell from
   1.374 to 1.311 V under the preset with a time constant of about 17 ns, the
   tail gate fell by 11 mV, and the oscillator fell from 3800.7 to 3783.8 MHz
   and still moved by 70 ppm in 4 ns at 66 ns. Waiting that out would take
   well over 100 ns more of every block on transistors in both runs. The fix
   left open is to start those nodes at their values in steady oscillation.
