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

## 2. Model against transistors

After both runs the bench runs behavioural.step_response from the settling
run's start. It takes the plan, the filter read from its netlist, a pump of
500 uA (code 4), the measured start error and the preset level, which it
reads on vtune at the enable of the settling run. The model's reference
starts two reference periods later than the settling run's (failure 8).
agreement_pct is behavioural.agreement_pct of the two phase-error
transients, counted from each one's first judged edge, as a percentage of
the transistor run's first error. The pump current is the nominal 500 uA,
not the current that the pump bench measures at the corner.

## 3. Steady start and CPU levers that were tried

A steady start of the ten cycles was tried for F4 of the design review and
is not in the bench. Two warm-up runs of the ten-cycle deck, 6.2 ns each,
read where the QVCO's slow nodes (varactor and coupling-slice gates, bias_a,
bias_b, bias_k, the common nodes, tail_gate, vtune, the filter's mid node
and vpreset) sit once the swing has built, and the ten-cycle deck started
each node lower by what the swing adds. The pump's preset fell 1 ns in, the
free-running part stopped at the first feedback edge, and the enable waited
12 ns plus ten reference periods. Loop bench runs of that version
(`signoff sim signoff/dryquadsynth.toml loop`, schematic, working tree on top
of commit 1b96bc6; ss with a 4 ns wait) read the figures below.

| Figure | ss | tt |
|---|---|---|
| band, vtune_lock_v, kv_mhz_per_v | 9, 1.413, 57.18 | 12, 1.274, 67.67 |
| start_error_ps, settle_error_ps, settle_mean_ps | 565.8, 18.65, -3.437 | 554.8, 23.22, -15.04 |
| count_error, counts_min, counts_max | 0, 30, 31 | 0, 30, 31 |
| correction_mv | -0.3925 | -1.865 |
| start_lag_ps, end_lag_ps, lag_drift_ps | 23.08, -1.387, -24.47 | -2.594, -4.175, -1.581 |
| osc_error_ppm, reference_offset_ppm | 143.6, -1870 | 23.57, -5101 |
| power_mw | 41.34 | 48.57 |
| agreement_pct | 17.25 | 7.423 |

At tt the first judged lag read -2.6 ps instead of the 20 ps that align()
aims at, and settle_error_ps read 23.22 ps, over the 20 ps of lock_corners,
with a band and lock voltage other than in the CI run (band 14 there). Neither
was looked into.

The correction has the wrong sign and lag_drift misses its row, because the
oscillator still ran 143.6 ppm fast against the grid (failure 10).

The correction then had the wrong sign at both corners, because the
oscillator ran fast against the grid (failures 9 and 10), while the start of
Section 1 gives the right sign, so the bench keeps that start and lag_drift
stays open. The tt run also read a settle_error_ps over 20 ps on band 12,
with a QVCO core whose varactor bias was being changed at the same time
(QVCO notes, Section 8), which is not in the design. The CPU of that bench
run is listed below.

| Run | Simulated | CPU, this run | CPU, CI run |
|---|---|---|---|
| settling | 2.0 us | 666.4 s | 724 s |
| warm-up, two passes | 2 x 6.2 ns | 93.5 s | |
| free-running part | 22.5 ns | 127.6 s | 180 s |
| ten cycles | 168.3 ns | 820.6 s | 898 s |
| model | 2.0 us | 3.5 s | |
| whole bench, with the preparation runs | | 1894 s | 1978 s |

At tt the same runs took 726.2, 101.0, 109.5, 860.8 and 3.4 s, and the whole
bench 1945 s (CI run 2188 s).

The levers below were timed on short runs at ff of the loop bench's own
decks (schematic, copied from a loop bench run of commit 1b96bc6), one
thread each, on a machine shared with other runs, so the times carry some
load.

| Lever | Run | Result |
|---|---|---|
| ten-cycle step 10 ps instead of 5 ps | first 12 ns | 89.5 s against 119.6 s, 1520 against 2467 points, 7.3 against 5.8 Newton iterations a point. The oscillator read 3784.53 against 3797.76 MHz, the 0.35% that trapezoidal integration takes off at 26 steps a cycle. Not adopted |
| settling run at trtol 7 instead of 1 | first 0.4 us | 102.3 s against 228.4 s, 9520 against 22079 points, but the edges jittered (failure 7). Not adopted |
| settling run at trtol 2 and 3 | first 0.2 us | 7887 and 6683 points against 7859 at trtol 1, errors moved by up to 12 and 17 ps. Not adopted |
| free-running part stopped at the first feedback edge instead of 26 ns | whole part | 13.75 ns at ff, 22.5 ns at ss |
| steady start, two warm-up runs of 6.2 ns | whole passes | 53 s a pass at ss, 78 s at ff |

A coarser ten-cycle step saves far less than its share of points, because the
Newton iterations a point rise, and the oscillator's numerical frequency then
depends more on where breakpoints cut a step, which differs between the free
part and the ten cycles. The settling run's time step is set by the
transistor blocks (PFD reset and pump after each reference edge, and the
code change and DTC after the falling edge) together with the behavioural
count window, at about 440 points a reference cycle during pull-in. It needs
2.0 us from the preset at ss (Section 1), and the ten cycles need ten
reference periods before the enable and ten after it, so neither run can
be shortened within what it proves. The preparation runs were not changed.

## 4. Refspur bench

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

## 5. Design failures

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
7. Restoring the default trtol in the settling run cut its time points by
   more than half, but the behavioural divided edge then jittered. Over the
   first 0.4 us at ff the phase error at the reference edges differed from
   the run at trtol 1 by up to 125 ps, and it no longer fell smoothly from
   one edge to the next. trtol 2 and 3 left up to 12 and 17 ps over 0.2 us.
   The settling run keeps trtol 1.
8. The model's step response moved with the time at which it started. At
   N = 30.3 from a 520 ps start, the same run started 8 ns later put the
   fifth feedback edge 61 ps off and then came back, and started 16 ns later
   it left single edges 28 and 8 ps off over 0.6 us. A 0.2 ns largest step
   in place of 1 ns made it worse (up to 175 ps). The cause is not found. The
   loop bench starts the model 16 ns later than the settling run, because at
   ss the model's first count does not fit before the second reference edge,
   and the test of the comparison allows 10% between a run and itself.
9. With the steady start of Section 3 and preset held until the modulator's
   release, a loop bench run at ss (schematic, working tree on top of commit
   1b96bc6) read count_error 0 but correction_mv -0.47, lag_drift_ps -25.3
   and osc_error_ppm +160.6. Under preset vtune sat 4 mV below the filter's
   mid node, and once preset fell at 28 ns it rose towards mid over about
   30 ns. The oscillator rose from 3780.49 MHz (20 to 28 ns, where align()
   read its period) to 3781.36 MHz (76 to 84 ns), so the feedback edges
   caught up with the grid during the ten cycles. Two faults lay behind it.
   The .ic of vtune had been written under the bias block's path, and
   ngspice passes over an .ic on a node that does not exist, so vtune
   started wherever the preset and the common nodes put it. And preset held
   vtune on vpreset, which the bias block was still restoring, while mid
   kept its own value. The .ic now names vtune in full, the second warm-up
   run fails when a node did not start where it was asked, and preset falls
   1 ns in, before the swing builds.
10. With both fixes of failure 9, the loop bench run of Section 3 still read
    correction_mv -0.39, lag_drift_ps -24.47 and osc_error_ppm +143.6. After
    the second warm-up run vtune read 4.7 mV above its target over 4 to 6 ns,
    but over 20 to 36 ns it sat 3.7 mV below mid, and from about 36 ns it rose
    towards mid. The oscillator went from 3780.55 MHz (20 to 36 ns, where
    align() read its period) to 3781.20 MHz (68 to 84 ns) and 3781.55 MHz
    after the enable. The single 4 to 6 ns window does not read where the
    tuning line settles, so this failure is open. A later or second window
    for the tuning line, or more passes, are the next things to try.

## 6. Ten cycles on the 125 MHz reference, not yet in the bench

A version of the loop bench with the ten cycles on the specification's
125 MHz reference was built and run, and is not in the bench yet because its
ten-cycle run stopped at tt on the present core (below). Its design is
recorded here.

The ten-cycle deck starts both filter nodes by .ic with preset low. A first
reference pulse at 0.5 ns clocks the modulator in reset in every run, since
its reset is synchronous and P otherwise reads 0 until a grid edge. Up to
three free runs of the deck (pump and PFD off) end on the second feedback
edge, which a two-flop XSPICE counter reads on fb, because the divider's
first count after its start is 0.08 oscillator cycles short. Each run gives
the frequency that the oscillator settles to (three equal counts of cycles
over the last 6 ns, with the rest of their geometric approach added) and
vtune and mid over the last 2 ns. The next level steps by the frequency error
over the settled Kv, or over the secant of two runs more than 10 mV apart.
The swing lifts vtune by 40 to 63 mV above mid at the start (180 to 190 fC
onto C2), so vtune starts below mid by an offset stepped by the end offset
over the share of a start offset that survives to the end. The runs stop
once the next step is under 2 mV. align() then sets only the grid phase, so
that the predicted feedback edges lag by 20 ps, releases the modulator as
early as leaves P at 14 until 1 ns past the second divided edge, and enables
the pump and PFD on the first settled edge, about 14 reference periods in all.
The settling run lasts 1.6 us and is judged over its last 62 edges, with the
settled curve and the tuning response (share, tau) in the behavioural
oscillator; the model takes the pump current of the corner's pump deck.

The figures of these runs at tt (schematic) are listed below.

| Run | Figures |
|---|---|
| core of commit 6c5825d (earlier core), tree of commit a899909 | start_lag 23.1 ps, lag_drift 51.4 ps, osc_error -88.8 ppm, count_error 0, correction +2.46 mV, settle_error 24.5 ps (mean -19.2 ps), start_error 553.1 ps |
| core still being changed, tt, earlier start rule | lag_drift 3.2 ps, osc_error -18.7 ppm, count_error 0, correction -1.69 mV (start lag 0.5 ps, before the second-edge stop), settle_error 21.8 ps, agreement 6.23% |
| core and filter of commit 1449fd7, tree on top of it | free runs -641.8, -396.0 and +6.8 ppm; the ten-cycle run then stopped with a time step too small at 43.84 ns, the enable of the pump and PFD |

On every core the settling run at tt settles towards a mean error of -14 to
-19 ps with about 6 ps of ripple, so settle_error reads 20 to 24.5 ps at
1.6 us with trim at its start code. The whole bench took 1492 to 1932 CPU-s
at tt (settling 541 to 559 s, free runs 150 to 206 s, ten cycles 487 to
656 s, tuning step 163 s), against a target of 960 s.
