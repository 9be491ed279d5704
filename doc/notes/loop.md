# Closed loop: the loop and refspur benches

## 1. Loop bench

The loop bench (benches/loop.py) runs at N = 30.3 (3.7875 GHz), where the
modulator steps P between 14 and 15 and the DTC acts every cycle. It first
measures what the behavioural blocks and the start need, at the corner and
through the corner's header and netlist, in two threads. The preparation runs
are listed below.

| Run | What it gives |
|---|---|
| QVCO plateaus at 1.25 V, bands 4 and 24, then the guessed band and its neighbours | the band nearest 3.7875 GHz at 1.25 V |
| QVCO at 0.7, 1.25 and 1.8 V on that band, each level from its own operating point (oscillator.settled) | the settled f(vtune), a quadratic fit, the lock voltage and Kv there |
| QVCO with a 20 mV vtune step at the lock voltage (tuning_step.response) | settled gain, the share that acts at once, the time constant tau of the rest and the tuning pin's capacitance |
| four-cell divider at 3.7875 GHz, P = 14, through 150 ohm | delay from the oscillator edge that ends a count to the div buffer input |
| DTC at 125 MHz, codes 0 and 1023 alternating | step and code-0 delay, and from the step the gain register (gain / 4 codes an oscillator period) |
| pump fed by the bias block, output held at 1.25 V (the model bench's pump deck) | mean of the up and down currents at icp code 4 |

It then starts two runs side by side.

### 1.1 Settling run

The settling run has the bias block, DTC, PFD, pump and loop filter on
transistors, the modulator in Icarus through d_cosim, and the behavioural
oscillator and divider of benches/logic.py. The oscillator follows the settled
curve, and sees the share of vtune that acts at once directly and the rest
through a lag of tau, as the behavioural model does, and it loads vtune with
the tuning pin's capacitance from the same step. The DTC is held disabled
through the operating point and enabled 0.1 ns in (failure 5). The pump holds
vtune at vpreset until the PFD and pump are enabled half a reference period
after the modulator leaves reset. The first divided edge is placed 520 ps
behind the reference, so that the first feedback edge lags by at least 500 ps
after the DTC's own delay. The run lasts at most 2.4 us, because at ss the
preset level lies about 190 mV below the lock voltage and the pull-in from it
decays with about 0.5 us (failure 17). It pauses every 0.1 us from 1.5 us to
2.3 us, and benches/settled.py, started from the deck, reads the edges so far.
The run ends at the first pause where the last 60 edges of the last 0.5 us,
taken as six blocks of ten, have block mean errors within 0.5 ps of each
other. A block of ten holds the whole pattern of the 0.3 fraction, so its mean
follows the pull-in alone. The pause and resume move single phase errors by up
to 0.16 ps against a run in one piece (tt, first 0.2 us). settle_stop_us gives
the end and settle_spread_ps the spread of the block means there.

start_error_ps is fb - ref at the first feedback edge after the first divided
edge, and a feedback edge before the first divided edge fails the run.
settle_error_ps is the largest |fb - ref| at the reference edges of the last
0.5 us, and the bench refuses fewer than 60 such edges. The bench reads C1, C2
and R from circuits/loop_filter.spice, with the kit's typical cap_cmim area
and edge capacitance and rppd sheet resistance.

### 1.2 Ten cycles

The ten cycles have every block on transistors in circuits/synth.spice, the
modulator in Icarus, and kit inverters on every output. They run on a
125 MHz reference through a kit buffer, so the oscillator must start on
N times 125 MHz. Every run of the ten-cycle deck starts the same way: the
filter's two nodes (vtune and mid) by .ic with preset low, the oscillator
kicked on both tanks, the pump and PFD off, the modulator in reset, and the
bias block's mirror and cascode gate lines held through the operating point
(failure 4). The DTC is enabled 0.1 ns in and the divider 0.2 ns in. A first
reference pulse at 0.5 ns clocks the modulator in reset in every run, so P
holds 14 from 1.7 ns on whatever the phase of the grid that follows
(failure 12).

Up to three free runs of this deck find the filter level. Each stops on the
second feedback edge (24 ns at tt), which a counter of XSPICE flip-flops
reads through an ideal bridge on fb (failure 14). The first starts both
filter nodes at the lock voltage of the settled curve. From each run the
bench reads the frequency that the oscillator settles to, from three equal
counts of cycles over the last 6 ns with the rest of their geometric
approach added, and vtune and mid over the last 2 ns. The next start steps
the level by the frequency error over Kv, or over the secant of the last two
runs once they lie more than 10 mV apart. The swing lifts vtune above mid at
the start (failure 11), so vtune starts below mid by an offset that should
leave both equal at the end of the run. The offset steps by the end offset
over the share of a start offset that survives to the end, taken from the
filter's time constant after one run and from the secant of two runs after
that. The free runs end once the next step of the level is under 2 mV.

From the last free run, align() (benches/closed_loop.py) takes the second
divided and feedback edges, scaled to the frequency of the ten-cycle start,
models the RTL and the divider cycle by cycle, and sets the phase of the grid
so that the predicted feedback edges lag it by 20 ps. The modulator is
released as early as leaves P at 14 until 1 ns past that divided edge, because its first two outputs hold code 0
and the lags settle only after them. The PFD and pump are enabled a quarter
period before the first reference edge whose predicted feedback edge sits on
the grid, and the run goes on for ten reference cycles, 114 ns in all at tt
(14 reference periods). Every reference fall of the ten cycles comes 1 ps
late, because with that delay the run has gone through at every corner
(failures 15, 18 and 19). After a time step too small the run is taken again
with the fall 3 ps late, then on time, then 1 ps late at a reltol of 2e-4.
The free runs keep the fall on time and move it by 1 ps and then 3 ps after a
time step too small.

The figures of the ten cycles are listed below.

| Figure | Definition |
|---|---|
| count_error | sum over ten counts of the I-tank cycles between div edges less 16 + P, P read at the opening edge |
| correction_mv | change of the settled tuning voltage (C1 and C2 charge over C1 + C2) from the enable to the end, signed positive where it speeds the oscillator |
| power_mw | mean power of vdd and vdd_cmos over the ten cycles; bench drivers and loads are on their own supply |
| start_lag_ps, end_lag_ps | fb - ref at the first and last judged reference edge |
| lag_drift_ps | end_lag_ps less start_lag_ps |
| osc_error_ppm | oscillator frequency over the reference period before the enable, with the pump off, against N times 125 MHz |

The bench checks that P at the divider edges equals the modulator's predicted
sequence, so a misaligned start fails rather than reads as a count error.

## 2. Model against transistors

After both runs the bench runs behavioural.step_response from the settling
run's start. It takes the plan, the filter read from its netlist, the pump
current measured at the corner, the tuning response, the measured start error
and the preset level, which it reads on vtune at the enable of the settling
run. The model's reference starts two reference periods later than the
settling run's (failure 8). agreement_pct is behavioural.agreement_pct of the
two phase-error transients, counted from each one's first judged edge, as a
percentage of the transistor run's first error.

## 3. Results

The figures of two loop bench runs at tt are listed below (schematic, `signoff sim
signoff/dryquadsynth.toml loop --corner tt`). The first ran on commit a899909,
with the QVCO core and loop filter before their change; it stopped on a
repeated time point in full.txt, and its figures were read afterwards from
its run folder by the bench's own functions (correction with the present
filter values). The second ran on commit 2bd3863, with the core whose bias
nodes settle within a few nanoseconds and the re-centred filter.

| Run | Figures |
|---|---|
| core of commit 6c5825d (earlier core), tree of commit a899909 | start_lag 23.1 ps, lag_drift 51.4 ps, osc_error -88.8 ppm, count_error 0, correction +2.46 mV, settle_error 24.5 ps (mean -19.2 ps), start_error 553.1 ps |
| core still being changed, tt, earlier start rule | lag_drift 3.2 ps, osc_error -18.7 ppm, count_error 0, correction -1.69 mV (start lag 0.5 ps, before the second-edge stop), settle_error 21.8 ps, agreement 6.23% |
| core and filter of commit 1449fd7, tree on top of it | free runs -641.8, -396.0 and +6.8 ppm; the ten-cycle run then stopped with a time step too small at 43.84 ns, on a falling reference edge 14 ns after the enable, in a bipolar device of the CML cell's swallow latch |

On the earlier core the oscillator still moved by about 2500 ppm over the
first 100 ns at a constant vtune, while its bias nodes relaxed, so the free
runs could not find one level for the ten cycles (failure 6).

## 4. CPU time

The CPU time of each run at tt is listed below, from the run on commit
2bd3863 unless stated, one thread each. The preparation runs are the rest of
the bench's time, and the ones timed alone at tt on commit 6c5825d's core
took 21 s (plateaus of bands 4 and 24), 23 s (three bands at 1.25 V), 41 s
(three settled levels), 163 s (tuning step with a 40 ns record), 92 s
(divider), 9 s (DTC) and 13 s (pump).

The whole bench took 1492 to 1932 CPU-s at tt (settling 541 to 559 s, free
runs 150 to 206 s, ten cycles 487 to 656 s, tuning step 163 s), against the
960 s of its target.

The architecture's target is 16 CPU-minutes a corner. The levers below
were tried on the way.

| Lever | Result |
|---|---|
| ten-cycle step 10 ps instead of 5 ps (first 12 ns at ff) | 89.5 s against 119.6 s, but the oscillator read 3784.53 against 3797.76 MHz, the 0.35% that trapezoidal integration takes off at 26 steps a cycle. Not adopted |
| settling run at trtol 7, 2 or 3 instead of 1 | fewer points, but the behavioural edge jittered (failure 7). Not adopted |
| settling run of 1.6 us instead of 2.0 us | 519 s against about 666 s at ss |
| free runs ended by the feedback edge instead of at 26 ns | 75 to 100 s a run at tt instead of 152 s |
| modulator released before the first feedback edge | ten-cycle run of 106 to 114 ns instead of 122 to 130 ns at tt |
| a ten-period wait before the enable dropped, the grid fixed at 125 MHz | ten-cycle run of about 14 reference periods instead of 21 |

The divider run holds a fixed 40 ns allowance for its first edge, set in the
divider bench, and the settling run's time step is set by the transistor
blocks and trtol 1, so neither was changed further.

### 4.1 Levers on the bench with the 2.4 us settling run

The CPU time of the same work moves by about 20% with the load of the
machine (the first free run's device load time read 140 s in one tt run and
112 s in the next, for the same deck). The savings of the solver are
therefore given as its own factor and solve time, which ngspice's rusage
prints. The bench runs below are `signoff sim` runs of the loop bench, one
corner at a time with two threads, schematic.

| Run | Tree | Corner | cpu_s | settling | free runs | ten cycles |
|---|---|---|---|---|---|---|
| A | commit fea2450 | tt | 2987 | 1189 | 511 | 970 |
| B | working tree on top of commit fea2450, KLU in the settling, free, ten-cycle, QVCO and divider decks | tt | 2386 | 961 | 419 | 581 |
| C | commit dc54548 | ss | 2223 | 916 | 357 | 631 |
| D | commit dc54548 | ff | 3063 | 1265 | 549 | 885 |

The ten cycles went through on the first attempt at ss and ff, where the
SPARSE runs before had each stopped once on a time step too small. The
preparation runs took about 310 s of each (tuning step 88 s, divider
94 s, the QVCO plateaus and settled levels 104 s at tt in run A), and the
model run 5 to 6 s. In run B the ten cycles first stopped on a time step
too small at about 28 ns, and the CPU time of that attempt is in cpu_s but
not in the ten cycles' figure (failure 19).

The figures of these runs are listed below. Against the runs of commit
cfb8db6 (Section 6, last table) they differ only in settle_error_ps and
agreement_pct, whose single edges move by up to 3.7 ps with the solver.

| Figure | A (tt) | B (tt) | C (ss) | D (ff) |
|---|---|---|---|---|
| settle_error_ps | 6.14 | 6.13 | 10.96 | 7.78 |
| settle_mean_ps | -1.30 | -1.30 | 5.25 | -2.33 |
| settle_stop_us | 2.4 | 2.4 | 2.4 | 2.4 |
| correction_mv | +2.578 | +2.578 | +1.626 | +2.664 |
| lag_drift_ps | -16.36 | -16.37 | -19.43 | -12.17 |
| osc_error_ppm | 9.7 | 9.6 | 56.5 | 1.9 |
| count_error | 0 | 0 | 0 | 0 |
| agreement_pct | 4.65 | 4.63 | 19.63 | 5.37 |
| power_mw | 49.96 | 49.96 | 42.40 | 62.33 |

The levers tried are listed below.

| Lever | Result |
|---|---|
| KLU in the settling run | first 0.2 us at tt: 89.2 against 102.9 CPU-s, factor and solve 5.8 against 11.6 s, phase errors the same to 0.03 ps. Over the whole 2.4 us single edges differ by up to 3.7 ps from the SPARSE run, which is the step-placement scatter of the behavioural edge (failure 1), and settle_error moved from 6.14 to 6.13 ps at tt and from 12.38 to 10.96 ps at ss. Kept |
| KLU in the free runs and the ten cycles | factor and solve of a free run 10 to 13 s against 23 to 31 s, and of the ten cycles 46 against 187 s at tt. The third free run of run A, run again with KLU, read the same frequency to 1e-5 ppm and the same edges. The ten cycles at tt then needed the reference fall 1 ps late (failure 19), and now start there. Kept |
| KLU in the QVCO plateaus, the settled levels and the divider run | the solver the qvco bench already uses on the same QVCO deck. Kept. The tuning step deck is shared with the model bench and was left as it is |
| settling run ended once settled (Section 1.1) | on the record of run A the rule ends the tt run at 2.1 us with the same settle_error (6.14 ps), and on that of run B at 2.2 us (6.13 ps). A spread of 1 ps would end it at 2.0 us but leave out the 6.1 ps edge at 2.09 us (4.88 ps), so 0.5 ps was taken. At ss and ff the block means stood 2.9 to 17 ps and 1.1 to 4.5 ps apart at the pauses (runs C and D), and both runs went to 2.4 us. A check costs under 1 CPU-s. The settling deck of run B with the pauses of commit dc54548, run alone at tt, ended at 2.1 us with settle_error 6.14 ps (mean -1.80 ps, block means 0.37 ps apart) in 937 CPU-s, against 961 CPU-s for 2.4 us in run B. The whole bench at tt has not been run on that commit. Kept |
| a larger largest step in the settling run | in run A only 4465 of 87210 steps were over 100 ps. The steps are short through most of each reference period because of trtol 1, so the 200 ps limit sets under 5% of the points. Not tried |
| a better first step of the free runs | at tt the end offset of vtune over mid kept 0.61 to 0.62 of a change of its start (runs A and B), where next_start takes 0.43 from the filter's own time constant, which leaves out the load of the QVCO's tuning pin on C2. The end frequency against the end level of vtune gave 69 to 70 MHz/V against the settled 78.9 MHz/V. With both right the first step would still land 50 to 80 ppm off, so tt keeps three runs. Not changed |
| shorter free runs | the free runs end on the second feedback edge, which align() needs, and the frequency they read drifts over their last 10 ns while vtune relaxes towards mid, so a shorter search run would aim at another figure. Not tried |

With these levers the bench still takes 2200 to 3100 CPU-s a corner, against
the 960 s of its target. The settling run, which must reach 2.4 us at ss and
ff, and the device load of the ten cycles and free runs at 5 ps a step are
most of it, and neither of them depends on the solver.

## 5. Refspur bench

The refspur bench (benches/refspur.py) fits the band from plateaus at 0.7,
1.25 and 1.8 V, measures the DTC step, and reads the tuning pin at the lock
voltage with a 3 ns stepped and still pair (model notes, Section 3), one run
after the other. The pin loads vtune in the settling deck. Its
Kv is the plateau slope, read 0.75 ns after each step, which holds the share
that acts at once and so stands for the gain at 125 MHz. It takes the divider
delay as a fixed 0.5 ns (it moves the edges near lock by well under 0.1 ps),
and then runs the settling deck near lock: the filter starts at the fitted
lock voltage, preset stays low, and the first divided edge is placed late by
the 0.6 oscillator periods that the modulator's first two counts at P = 14
take back. The DTC's own delay differs by some tens of ps between its bench
and the PFD load, so the loop still pulls in by that much during the run, and
the ripple read holds part of that pull-in. The figure is therefore an upper
bound of the spur in lock. After 30 reference cycles it takes the last ten
whole cycles of vtune, which hold three whole periods of the 0.3 fraction as
well, removes a straight line for the slow loop drift and reads the 125 MHz
component. The spur is that ripple through the fitted Kv as narrowband FM.
The pole of the 100 ohm and the varactor behind the oscillator's tuning pin,
which would lower it, is left out.

In refspur bench runs at tt (schematic) the spur read -74.24 dBc on commit
6b557e9 and -73.63 dBc on commit a899909 (plateau Kv 69.78 MHz/V, ripple 695
and 746 uV, 156 and 177 CPU-s), both with the loop filter before its
re-centring.

## 6. Design failures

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
   sets in closed_loop.OP_OPTIONS. The first Newton pass of this deck does not
   converge at any corner, so the operating point comes from gmin stepping,
   which puts a conductance from every node to ground. On pg the bias
   amplifier can only pull down, so that conductance drove every bias mirror
   to several times its unit current. At 10 uS a node bias_buf stood at 1.2 V
   instead of 0.52 V, and the dummy divider cell on the Q tank, the only CML
   cell enabled at the start, saturated. The same deck converged with the
   dummy cell fed from an ideal source, or with hbt_typ in place of hbt_bcs.
   The deck now holds pg and pc by .ic at the operating point of the bias
   block alone, read from a short run at the corner.
5. The settling run's first feedback pulse came before the first divided edge,
   at about 4.15 ns at tt and 3.78 ns at ff, while the PFD was still disabled,
   and the bench paired it with the reference edge at 2.09 ns. The operating
   point, found by gmin stepping with the DTC enabled, left the DTC's x latch
   and trip detector at their metastable balance (x 0.60 V, x_b 0.78 V, ramp
   0.67 V, trip 0.69 V and fb 0.17 V at ff), which fell out after 3.6 ns with
   one pulse on fb. The DTC is now held disabled through the operating point,
   where x is held high, and enabled 0.1 ns in. The start is judged on the
   first feedback edge after the first divided edge, and any feedback edge
   before that edge fails the run.
6. The ten cycles did not start in lock while the reference followed the
   oscillator. A free-running part of 26 ns under the preset set a grid of
   N times the oscillator period measured there, which put the reference
   1317 ppm below, 2039 ppm above and 723 ppm above 125 MHz at tt, ss and ff.
   The oscillator then kept moving while the QVCO's bias nodes relaxed (the
   varactor gates through 40 kohm, the tail gate through 20 kohm and 600 fF),
   so osc_error_ppm read -575, -264 and -509, and lag_drift_ps 97.3, 52.9 and
   106.4 ps (loop bench runs, schematic, working tree on top of commit
   1bac7b4). The ten cycles now run on 125 MHz from a filter level found by
   free runs (Section 1.2), and need a core whose bias nodes settle within a
   few nanoseconds.
7. Restoring the default trtol in the settling run cut its time points by
   more than half, but the behavioural divided edge then jittered. Over the
   first 0.4 us at ff the phase error at the reference edges differed from
   the run at trtol 1 by up to 125 ps. trtol 2 and 3 left up to 12 and 17 ps
   over 0.2 us. The settling run keeps trtol 1.
8. The model's step response moved with the time at which it started. At
   N = 30.3 from a 520 ps start, the same run started 8 ns later put the
   fifth feedback edge 61 ps off and then came back, and started 16 ns later
   it left single edges 28 and 8 ps off over 0.6 us. A 0.2 ns largest step
   in place of 1 ns made it worse (up to 175 ps). The cause is not found. The
   loop bench starts the model 16 ns later than the settling run, because at
   ss the model's first count does not fit before the second reference edge,
   and the test of the comparison allows 10% between a run and itself.
9. A start of the QVCO's slow nodes at their values in steady oscillation,
   read from two warm-up runs of 6.2 ns, read lag_drift_ps -25.3 at ss with
   the correction of the wrong sign (loop bench run, schematic, working tree
   on top of commit 1b96bc6). The .ic of vtune had been written under the
   bias block's path, and ngspice passes over an .ic on a node that does not
   exist, so vtune started wherever the preset put it. Preset also held vtune
   on vpreset, which the bias block was still restoring, while mid kept its
   own value.
10. With the .ic fixed, the same start still read lag_drift_ps -24.47 and
    osc_error_ppm +143.6 at ss. The single window of the warm-up runs did not
    read where the tuning line settles. That start was dropped for the free
    runs of Section 1.2.
11. The swing lifts vtune at the start. In a free run at tt from vtune = mid
    = 1.3344 V (schematic, working tree on top of commit 6c5825d, core of that
    commit) vtune stood at 1.397 V over 2 to 6 ns, 63 mV above its start, and
    fell back towards mid with about the time constant of R and C2. The swing
    moves the DC level of the tails, which reaches the common nodes through
    the coupling capacitors, and 180 to 190 fC leave through the 100 ohm
    onto vtune. The free runs now read that charge and start vtune below mid
    by it.
12. A ten-cycle run released 6 ns in read P = 0 at every divider edge, and
    the bench stopped on the P check. The modulator's reset is synchronous,
    and no reference edge had come while reset was high, so its outputs stayed
    unknown, which the bridge gives as 0. In the free runs and the earlier
    ten-cycle runs P read 0 until the first falling reference edge, which came
    at a moment set by the grid's phase. The deck now starts with a reference
    pulse at 0.5 ns that clocks the modulator in reset.
13. The ten-cycle run's operating point failed with the option set on which
    the last free run had converged (xsynth.xbias.xq1 at the initial time
    point, tt), since the ten cycles start from another filter level. The
    ten-cycle run now takes the option sets in turn as the free runs do.
14. In a ten-cycle run at tt on a QVCO core whose bias nodes settle within a
    few nanoseconds, the first judged lag read 0.5 ps where align() aimed at
    20 ps. The divider's first count after its start came out 7.899 ns long
    against 7.921 ns for the counts after it, 0.08 oscillator cycles short,
    and align() had taken its first divided edge as the start of steady
    counting. The free runs now go on to the second feedback edge, and
    align() starts from the divided edge before it.
15. On the four-slice core the ten-cycle run stopped on a time step too small
    (6.25e-24 s) in a bipolar device of a CML divider cell, exactly at the
    breakpoint where a fall of the reference source starts: 43.84 ns at tt
    and 34.15 ns at ss (loop bench runs, schematic, commit 16623da). rshunt
    and xmu = 0.45 did not help at tt, minbreak = 1e-13 did not help at ss,
    a reltol of 2e-4 went through at tt and ff, and at ss the same deck went
    past the failure to 40 ns only with the fall 1 ps later (with and without
    the tighter reltol). The bench now runs the ten cycles again after a time
    step too small, first at reltol 2e-4 and then with the fall 1 ps later as
    well. The whole bench with the first retry read, at tt and ff (commit
    afb7763): settle_error_ps 27.74 and 21.53 (mean -21.16 and -12.58),
    start_error_ps 548.5 and 546.8, count_error 0 and 0, correction_mv
    +0.290 and -1.263, lag_drift_ps -7.97 and -17.74, osc_error_ppm 9.9 and
    257.5, agreement_pct 7.04 and 5.23, power_mw 49.95 at tt, in 1941 and
    2382 CPU-s (settling 561 and 601 s, free runs 384 and 424 s, ten cycles
    547 and 926 s). The second retry has not yet been run through a whole
    bench at ss.
16. The settling run locked with fb 11 to 21 ps ahead of ref (-17.6 ps at tt
    from the trend of the mean, -11 ps at ff), while the ten cycles, whose
    pump current was read through a zero-volt source in a copy of the deck at
    ff, gave zero net charge with fb about 20 ps behind ref. Neither was the
    pump's zero-charge point, which lies within 3 ps of zero at the middle of
    the window. Two things in the feedback path moved it. The DTC's output
    inverter had the size of an sg13g2_inv_1 and gave fb a slower edge than
    the reference's kit buffer, which delayed the PFD's fb side by 8.5 to
    22 ps (DTC and bias notes, failure 13). And the real divider's pulse ends
    inside the PFD's reset, while the behavioural divided edge stays high
    for about 2 ns, and the PFD's flip-flop fired 16 to 26 ps sooner on a
    clock that fell inside reset (PFD and pump notes, failure 25). The
    settling run saw only the first, the ten cycles both. The DTC output
    stage is now that of an sg13g2_buf_4 and the flip-flop has a keeper on
    qb. The loop bench at tt then read settle_error_ps 9.49 (mean -4.01),
    correction_mv +2.578, lag_drift_ps -16.36, count_error 0, osc_error_ppm
    9.7, agreement_pct 4.65 and power_mw 49.96, in 1738 CPU-s (settling 579
    s, free runs 382 s, ten cycles 534 s) (`signoff sim`, working tree on top
    of commit 1331336, schematic). The lag now falls over the ten cycles
    because the pump pulls the 21 ps start lag in, which it did not before.
17. With the offset of failure 16 gone, the settling run at ss read
    settle_error_ps 34.98 (mean +21.77) over its last 0.5 us, in a run of
    1.6 us (loop bench, working tree on top of commit 1331336, schematic).
    The bias block's preset level lies 194 mV below the lock voltage at ss
    (3 mV at tt), and the pull-in from it decayed by about a factor 0.83 every
    100 ns, from a mean of 35.9 ps at 1.0 us to 15.4 ps at 1.5 us. The -22 ps
    offset of failure 16 had hidden part of that tail before. The run now
    lasts 2.4 us at every corner. In the CI run of commit 7108db4 the
    settling run took 968, 811 and 1026 CPU-s at tt, ss and ff, against 579,
    536 and 601 s for 1.6 us in the single-bench runs before it. In
    the same run the ten cycles read correction_mv +1.63, lag_drift_ps -19.46
    and osc_error_ppm 56.5, and at ff the settling run read at most 9.6 ps
    over its last 0.5 us.
18. The ten cycles at ff started 257.5 ppm off (commit afb7763) where the last
    free run had read +28 ppm. Over 12 to 56 ns that free run and the ten-cycle
    run held +227 to +298 ppm apart with the same start, because the ten
    cycles had been run again at reltol 2e-4 after a time step too small, and
    the tighter reltol moves the oscillator's frequency as the time step does
    (Section 4). The retries now first move the reference fall by 1 ps and
    then 3 ps at the default reltol, and only then tighten reltol.
19. With KLU in the ten-cycle deck, the tt run stopped on a time step too
    small at about 28 ns, where a reference fall starts (run B of Section
    4.1, first attempt). With the fall 1 ps late it went through and read the
    figures of the SPARSE run within 0.2 ppm and 0.03 ps. SPARSE had needed
    the same delay at ss and ff, so the ten cycles now start with every fall
    1 ps late, and the free runs, which went through with KLU at tt and ss,
    move their fall only after a time step too small.
20. On the drawn core's extraction, the clean-clone CI run of commit cb924b3
    stopped the loop bench at tt and ff in its first free run: with KLU, no
    option set of the operating point converged ("Transient op failed",
    trouble in the bias block's npn13G2 xq1), while the same deck on SPARSE
    found its operating point at once (free run 0 at tt, 0.2 ns, 19.0 s of
    analysis against 44.8 s for the failed KLU attempt). The ss run went
    through on KLU. The whole-deck runs now fall back to SPARSE after the
    first operating point that KLU does not find, for the rest of the bench.
    With it the bench went through at tt and ff (`signoff sim` of commit
    f3b7cd3, extraction): settle_error 4.86 and 7.49 ps, correction +2.388
    and +2.904 mV, lag_drift -17.05 and -13.20 ps, agreement 12.78 and
    11.87%, in 2230 and 2838 CPU-s. The whole of .ci/run has not been run
    on that commit.
21. With C2 of 0.5 pF, the first free run took the filter's own time
    constant of 5 ns for the share of the start offset that survives to the
    end, where the tuning pin makes it about 30 ns, and the search stopped
    after one run at ff: that run read +993 ppm, yet the next start moved
    mid by under 2 mV and vtune by 122 mV. The ten cycles started from that
    untried level and read osc_error -87.7 ppm (working tree on top of
    commit f4ff792). The time constant now counts the pin, the search stops
    only once both mid and vtune need under 2 mV, and the correction counts
    the pin's charge.

The loop bench with the 2.4 us settling run and the retries of failure 18
read as follows (`signoff sim`, one corner at a time with two threads,
working tree on top of commit cfb8db6, schematic). The ten cycles went
through at tt on the first try and at ss and ff with the reference fall 1 ps
later.

| Figure | tt | ss | ff |
|---|---|---|---|
| settle_error_ps | 6.14 | 12.38 | 7.51 |
| settle_mean_ps | -1.30 | 5.63 | -2.28 |
| correction_mv | +2.578 | +1.626 | +2.664 |
| start_lag_ps | 21.31 | 12.68 | 19.73 |
| lag_drift_ps | -16.36 | -19.43 | -12.17 |
| osc_error_ppm | 9.7 | 56.5 | 1.9 |
| count_error | 0 | 0 | 0 |
| agreement_pct | 4.65 | 19.63 | 5.40 |
| cpu_s | 2061 | 2052 | 2500 |

At ss the two free runs left the ten cycles 56.5 ppm off, over the 20 ppm
aimed at, and lag_drift_ps has 0.6 ps of margin there. The second free run
at ss read -320.3 ppm, with vtune 14.8 mV below mid at its end (run C of
Section 4.1). The next start moved mid by only 0.3 mV but vtune by 24 mV,
and the search then ended on the step of mid alone, so the ten cycles started
from a level that no free run had tried. The search now also waits for the
step of vtune to fall under 2 mV (failure 21).

With the loop filter of 10.1 kohm, 48 pF and 0.5 pF and the QVCO's tuning pin
on vtune in the settling run, the bench reads as follows (`signoff sim`, one
corner a run, working tree on top of commit f4ff792, extraction of the QVCO
core). Every free-run search took its three runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| pin_pf (tuning step at the lock voltage) | 2.656 | 2.923 | 2.509 |
| settle_error_ps | 4.89 | 9.04 | 8.30 |
| settle_mean_ps | 0.31 | -1.87 | -2.60 |
| correction_mv | +2.850 | +3.183 | +2.798 |
| start_lag_ps | 21.35 | 16.46 | 19.85 |
| lag_drift_ps | -18.81 | -17.72 | -15.08 |
| osc_error_ppm | 5.5 | 6.6 | 2.4 |
| count_error | 0 | 0 | 0 |
| agreement_pct | 12.38 | 7.45 | 12.14 |
| power_mw | 49.88 | 39.13 | 62.25 |
| cpu_s | 3066 | 2701 | 3261 |

