# Standby bench

## 1. Design

The standby bench (bench standby, row relock at 125 C) runs the control logic of rtl/ through d_cosim around the behavioural synthesizer, through a lock, 100 us of standby and the wake. Every model parameter that the relock depends on is first measured on transistors at the bench's corner at 125 C, and the bench prints each one. No result comes from another bench or from a stored file.

The measurements, the runs that give them and the model parameters they set are listed in the following table.

| Figure | Run | Model parameter |
|---|---|---|
| filter R, C1, C2 | admittance of circuits/loop_filter.spice, fitted by the model bench's filter_values | r, c1, c2 |
| pump current at icp 4 | the model bench's pump deck with the bias block feeding the pump | icp_unit |
| pump and varactor leakage | standby_leak.cir, an operating point with the pump and QVCO off, the bias on and vtune held at the lock voltage | leak |
| divider delay | the divider deck at 3.7875 GHz with P = 14, ended at 48 ns, the edges after the first | div_delay |
| divider release latency | the same run, first edge after the release less 30 cycles and the delay | div_latency |
| DTC code-0 delay and step | the loop bench's dtc_step | dtc_offset, dtc_lsb, the gain word |
| lock band and its settled levels | oscillator.settled at 1.25 V on bands 4 and 24 for the guess, then the guess at 0.6, 1.25 and 1.9 V | tune_a0, tune_a1, tune_a2 |
| settled Kv, instant share, time constant and tuning pin | tuning_step.response, a 20 mV step at the lock voltage, read over 5 ns after the step | slope at the lock voltage, tune_share, tune_tau, pin_cap |
| QVCO start after enable | the QVCO benches' deck at the lock voltage, started from its operating point with enable low, kicked 2 ns after the enable, 34 ns | t_start, start_shift, start_tau |

The pump current at code 4 sets icp_unit as one eighth of it, since the model's Icp is icp_unit (4 + icp). The band is the one nearest 3.7875 GHz at 1.25 V. The bank adds capacitance in nearly equal steps, so 1/f^2 at 1.25 V is close to linear in code, and the step a code comes from bands 4 and 24. The guess moves by that step until it is the nearest code.

The three settled levels fix a curve of 1/f^2 in vtune, which is exact at those levels and gives the lock voltage. Between them its slope can be off by 15 to 25% (Section 4), so the curve is turned about the lock point until its slope there equals the settled Kv of the tuning step, with the frequency at the lock point and the curvature kept.

The logic is built in the run folder with the gain word of the measured DTC step as the LMS gain it starts from (vlnggen with -GGAIN). The bench's lock before standby lasts 10 us, far less than the sign-sign LMS needs to walk the gain from another corner's word, and a part that has been locked before its standby holds a converged gain.

The start run reads the tank's swing and frequency over 1 ns windows from the enable. The start (t_start) is the first window after which every swing reading stays within 1% of the last one. After it the frequency readings are fitted to f_end (1 + start_shift exp(-(t - t_start) / start_tau)), with start_tau taken from a grid and f_end and start_shift by least squares. A fit whose start_tau exceeds a third of the time judged is undecided and fails the bench. Readings of which the best exponential leaves more than half the variance count as no shift. start_end_ppm compares f_end with the target, at which the turned curve sits at the lock voltage, so it shows how far the start run's end lies from the settled levels.

Parameters that the bench does not measure keep the model's defaults: pump mismatch 0, pfd_reset 600 ps, trim_step 2.5 ps, trim_fixed 7, arb_offset 0, dtc_inl 0, r_preset 2 kohm.

## 2. Cases

The bench runs two cases on the same measured parameters, listed in the following table. Each starts on the lock band as from a wake (scenario 9), locks at N = 30.3, enters standby at 12 us and wakes 100 us later.

| Case | Prefix | Lock point | Leakage | Release | Sense at the wake |
|---|---|---|---|---|---|
| wake | none | measured | measured | release_cycles of the measured latency | the other one |
| window edge | g3_ | 0.61 V | a 30 mV droop over the standby | one oscillator period earlier than the best alignment | as before |

A case fails the bench if the logic raises calibration_fail, lock_lost or word_refused, if the band moves, if lock is not declared again, if sequence does not read 1 at the end of the run, or if any of its figures cannot be measured. A figure that has no finite value is not printed, and the bench names it and exits non-zero once the other figures are out. swap must change its level at the wake in the first case and keep it in the window-edge case, so the logic is shown to read the sense again at every wake. The sense does not move the model's frequency, and a case that woke in the same sense on the measured lock point relocked exactly as one in the other sense at tt and ff (1.562 and 2.034 us, standby bench with both cases on the three-slice core, working tree on top of commit 2a2f14f). relock_us runs from the wake to the end of the first 250 ns window of feedback edges after which the frequency stays within 10 ppm of the target for at least 1 us, and the row takes the worse of the two cases. The run goes on for 5 us after the release, so a relock up to 4 us can be decided.

## 3. Release alignment

The logic shortens the first count after a release by release_cycles oscillator periods, and holds that count at 16 cycles when the shortening reaches past the held P (logic notes, Section 7.3). The bench asks for the latency of the logic's clock-to-output (100 ps), the divider's release latency and delay and the DTC's code-0 delay, in periods of the carrier. When that count exceeds the register's 15, it aims the first feedback edge one reference period later and takes N = 30.3 periods off. That edge is then the first one that the PFD sees after its enable, one cycle after the release. The register is programmed with the count held within 0 to 15, and both the asked-for and the programmed count are printed. first_edge_ps is the first feedback edge after the release and pfd_edge_ps the first one after the PFD is enabled, each against the nearest reference edge.

One first count spans 16 to 16 + P periods, so it aligns only a latency that lies within 0 to P periods past a whole number of reference periods. The latencies at tt, ss and ff (31.5, 46.0 and 22.5 periods) lie 1.2, 15.7 and 22.5 periods past one, so with P = 14 at N = 30.3 only tt can be aligned, whatever the width of the register. The logic notes (Section 7.3) give the spread of the shortening over two or three counts that would reach every corner, and what it still needs.

The window-edge case asks for one period more than the release that best aligns the wake case's first edge. Where that lies outside the register's reach, the case runs with the count held, and its first edge is no earlier than the wake case's.

## 4. Results

The figures below are from the standby bench at 125 C (`signoff sim signoff/dryquadsynth.toml standby --corner tt`, likewise ss and ff, on commit 358fbb0 at tt and ss and on commit d35fdea at ff, which differs from it only in the QVCO bench's own decks). The block figures come from transistor runs on the schematic, relock and the case figures from the model with the logic co-simulated. Leakage is positive out of vtune, and a negative droop is a rise of vtune over the standby. The figures are given in the following table.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, lock voltage (V) | 13, 1.092 | 10, 1.388 | 18, 1.171 |
| settled frequency at 0.6, 1.25, 1.9 V (MHz) | 3755.70, 3798.69, 3849.65 | 3730.09, 3776.86, 3829.22 | 3754.28, 3792.44, 3836.91 |
| slope of the settled fit at the lock voltage (MHz/V) | 69.1 | 78.0 | 62.3 |
| settled Kv from the tuning step (MHz/V) | 67.4 | 79.9 | 55.4 |
| instant share, time constant (ns) | 0.270, 0.522 | 0.265, 0.420 | 0.198, 0.490 |
| pump current at icp 4 (uA) | 469.1 | 416.7 | 528.9 |
| pump, varactor node leakage (nA) | -0.294, 0.010 | -0.209, 0.011 | -0.336, 0.010 |
| filter R (kohm), C1, C2 (pF) | 9.08, 47.85, 3.18 | 9.98, 52.63, 3.49 | 8.17, 43.07, 2.86 |
| divider delay (ps) | 454.7 | 570.8 | 376.8 |
| first divider edge after the release (ns) | 15.48 | 19.06 | 13.29 |
| divider release latency (ns) | 7.11 | 10.57 | 4.99 |
| DTC code-0 delay (ps), step (ps) | 641, 0.417 | 898, 0.561 | 470, 0.302 |
| QVCO start (ns), shift (ppm), time constant (ns) | 10, -2143, 4.80 | 12, -3420, 5.91 | 7, -1059, 4.22 |
| start run's end against the target (ppm) | -1143 | -1448 | -975 |
| gain word | 2530 | 1883 | 3498 |
| release_cycles asked for, programmed | 1, 1 | 16, 15 | -8, 0 |
| first feedback edge after the wake, first one after the PFD enable (ps) | 199.2, 199.2 | 603.2, 603.2 | -1904, -1904 |
| vtune droop over the standby (mV) | -0.54 | -0.36 | -0.69 |
| longest tune_low after the wake (cycles) | 0 | 0 | 15.2 |
| lock declared again after the wake (us) | 2.37 | 2.37 | 2.53 |
| swap before, after the wake | 0, 1 | 0, 1 | 0, 1 |
| relock (us) | 1.666 | 2.058 | 1.922 |
| window edge: release_cycles asked for, programmed | 3, 3 | 18, 15 | -6, 0 |
| window edge: first feedback edge (ps) | -325.5 | 605.0 | -1901 |
| window edge: droop (mV) | 30.1 | 30.1 | 30.1 |
| window edge: longest tune_low after the wake (cycles) | 76.3 | 39.3 | 90.3 |
| window edge: swap before, after the wake | 0, 0 | 0, 0 | 0, 0 |
| window edge: relock (us) | 1.930 | 1.914 | 2.538 |
| relock_us (the worse) | 1.930 | 2.058 | 2.538 |

No case raised a status bit, moved the band or left sequence at 0, and swap changed at the wake and held in the window-edge case at every corner. At ss the register holds 15 of the 16 periods asked for and the first count is held at 16 cycles, so the first feedback edge lags by 603 ps. At ff the register holds 0 of the -8 periods asked for, so the first feedback edge leads by 1.9 ns and the window-edge case cannot lead by one period more. The window-edge case holds tune_low for 76 and 90 cycles after the wake at tt and ff, past the window rule's 64, and the band holds, as the rule is held from standby entry until lock is declared again.

The tuning step is read over 5 ns after the step. Cut to 5 ns, the 15 ns records of the earlier runs (commit 1331336 at tt, the runs of the earlier figures at ss and ff) gave a settled Kv 1.4, 1.9 and 1.9% higher at tt, ss and ff, an instant share of 0.27 against 0.16 at tt, and a longer time constant, because a slower part of the response, which still moves the Kv by about 1% from 8 to 15 ns, is left out. relock moved from 1.930, 2.842 and 2.570 us to 1.930, 2.058 and 2.538 us, at ss mostly by the 16-cycle first count.

With the loop filter of 10.1 kohm, 48 pF and 0.5 pF and the tuning pin in the model (2.72, 2.92 and 2.52 pF read at the lock voltage at tt, ss and ff), relock_us reads 2.042, 2.298 and 2.082 us, the window-edge case 2.714, 2.378 and 2.818 us to lock again, and its droop 30.12 to 30.17 mV, since its leak now drains C1, C2 and the pin (`signoff sim` at each corner, working tree on top of commit f4ff792, extraction of the QVCO core, 363, 455 and 413 CPU-s with nine runs at once on eight cores).

The start run ends 975 to 1448 ppm below the target, at which the curve through the settled levels sits at the lock voltage. The settled levels, read 6 to 7 ns after their operating point, therefore lie above the frequency that the QVCO holds 34 ns after its enable. The same runs cut at 32, 35 and 40 ns gave start time constants within 0.4 ns and shifts within 20 ppm of each other at every corner, and at 30 ns the ss fit was undecided. The shift that the model takes from the fit dies out long before the release, 256 ns after the wake.

## 5. Run times

The CPU time of each stage of the bench is given in the following table, in seconds (same runs, one thread, on a machine shared with other runs).

| Stage | tt | ss | ff |
|---|---|---|---|
| filter, pump, divider and DTC runs | 58.5 | 62.4 | 56.7 |
| settled levels (five runs) | 61.6 | 65.8 | 65.8 |
| tuning step | 31.3 | 30.9 | 33.8 |
| leakage and QVCO start | 53.1 | 55.1 | 52.3 |
| logic build | 7.5 | 7.6 | 7.6 |
| two model runs | 48.8 | 48.2 | 49.4 |
| bench (cpu_s) | 260.8 | 270.0 | 265.6 |
| user and system time of the signoff sim command | 262.2 | 271.8 | 266.9 |

The bench takes 4.4 to 4.5 CPU-minutes a corner, against about 4.5 that the plan gives it (2 for the bench and 2.5 for the measurements), and 5.8 to 6.7 before. The divider run ends at 48 ns in place of 65.6 ns, the tuning step reads 5 ns after the step in place of 15 ns, and the start run lasts 34 ns in place of 40 ns. On commit 1331336 the same bench took 304.9 CPU-seconds at tt (user and system time), with 53 s in the divider run, 57 s in the tuning step and 57 s in the start run.

### 5.1 Levers for the CI budget

The bench took 5.0, 5.2 and 5.1 CPU-minutes at tt, ss and ff in the CI run of commit 7108db4, against the 2 minutes of its share. The stages below were timed side by side at tt on a loaded machine, one core a run (`signoff sim` of the bench, schematic), with commit fea2450 against the working tree with each lever. The times are the bench's own cpu lines, in seconds.

| Stage | Commit fea2450 | Saved nets and KLU | Saved nets alone |
|---|---|---|---|
| filter, pump, divider and DTC runs | 76.8 | 75.6 | 74.3 |
| settled levels (five runs) | 82.8 | 67.6 | 83.7 |
| tuning step | 43.2 | 37.5 | 39.9 |
| leakage and QVCO start | 81.3 | 66.3 | 72.7 |
| logic build | 11.5 | 12.4 | 11.0 |
| two model runs | 60.7 | 60.0 | 58.6 |
| bench (cpu_s) | 356.2 | 319.4 | 340.2 |

The divider run, the settled levels, the tuning step and the start run now save only the nets that they write, which leaves the output of each run the same to the byte and every figure the same to the printed digit. KLU in the settled levels and the start run saved another 21 s, but it moved the window-edge relock from 1.930 to 1.922 us with every other figure the same to four digits, so it was not kept. The relock of that case turns on digits that no figure prints, and the CI figures of the relock row (1.930, 2.082 and 2.538 us) are held.

The bench with the saved nets gives relock_us of 1.930, 2.082 and 2.538 us at tt, ss and ff in 340.2, 363.9 and 371.6 CPU-s (signoff sim, schematic, working tree on top of commit 65df32b, one corner a run, two at once). It still takes about 2.5 times its share. The settled levels, the tuning step and the start run are transistor transients of 7 ns a level, 9 ns twice and 34 ns, which hold most of the time, and each is read as the model needs it, so they were left as they are.

## 6. Design failures

1. With the divider's release latency measured at the corner, the wake alignment needs more than one first count can give. The divider's first edge comes 13.3 to 19.1 ns after its release at 125 C, because the CML tails and the converter bias settle first (divider notes), which is 5.0 to 10.6 ns more than a count and the delay. At tt the count asked for is 31.5 periods, so the edge is aimed one reference period later with 1 period off. At ff it asks for 22.5 periods, which lies between the reaches of one and two reference periods, so the register holds 0 and the first feedback edge leads the reference by 1.9 ns. The loop still relocks within the row at ff. At ss the model first refused the latency of 10.57 ns, because its range of div_latency ended at 10 ns; the range now ends at 50 ns. A first count spans 16 to 16 + P periods, so no width of release_cycles and no choice of the releasing reference edge reaches ss and ff (Section 3). The alignment needs the shortening spread over the counts before the PFD enable, with a later enable as an option (logic notes, Section 7.3), or a divider that starts within a few nanoseconds.
2. At ff on the three-slice core, with the logic built for the tt gain word (2464 against the 3498 of a 0.302 ps DTC step), the DTC cancelled about 70% of the quantization, and after the wake the frequency wandered by up to 20 ppm over 250 ns windows with the phase error moving by 30 ps. relock was not reached within 4 us. The logic is now built with the gain word of the measured step, and ff relocks in 2.03 us.
3. The bench ran 4 us after the release, so a relock later than about 3.2 us could not be decided (the 1 us hold would not fit). It now runs 5 us.
4. On the three-slice core the slope of the three-level settled fit at the lock voltage read 75.4, 56.0 and 72.5 MHz/V at tt, ss and ff, against 85.9, 74.5 and 89.2 MHz/V from the tuning step there, because the varactor's curve is not a parabola in 1/f^2 over the whole window. The curve is turned about the lock point to the tuning step's Kv.
5. A QVCO started from its standby operating point by stepping its enable, with the kicks 50 ps or 2 ns later, did not start within 30 ns on the three-slice core at tt, because its tail current was still rising 30 ns after the enable (tail_i 1.87 V falling to 1.39 V). The start run waited for the four-slice core, whose bias settles after an enable, and is in the bench with that core.
6. At ss the register held 15 of the 16 periods asked for, and with the residue's extra period the logic's p wrapped below zero, so the first count ran 30 cycles and the first feedback edge led by 3.6 ns (relock 2.842 us, commit 2d99a17). The logic now holds that count at 16 cycles (logic notes, Section 8), and at ss the edge lags by 603 ps and relock reads 2.058 us.
7. Read 2 ns after the operating point over 0.5 ns, as the model bench reads them, the end bands put the guess at band 14 at tt, where band 13 is nearest, because the frequency read at 2 to 2.5 ns lies about 11 MHz, 0.4 of a band step, above the one read at 6 to 7 ns. The settled levels of band 14 were run for nothing, which cost 35 CPU-seconds against the 15 that the short reads saved (standby bench at tt, working tree on top of commit 1331336). The end bands are read settled again.
8. With the divider run's step raised from 5 to 10 ps, the run took 24 in place of 39 CPU-seconds at tt and the delay moved by 0.9 ps at tt and 6 ps at ss, but at ff ngspice stopped with a time step too small 7.3 ns into the run, at an npn of the first cell's clock buffer (commit 028891d). The run is back at the deck's 5 ps.
