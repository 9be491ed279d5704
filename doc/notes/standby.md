# Standby bench

## 1. Design

The standby bench (bench standby, row relock at 125 C) runs the control logic of rtl/ through d_cosim around the behavioural synthesizer, through a lock, 100 us of standby and the wake. Every model parameter that the relock depends on is first measured on transistors at the bench's corner at 125 C, and the bench prints each one. No result comes from another bench or from a stored file.

The measurements, the runs that give them and the model parameters they set are listed in the following table.

| Figure | Run | Model parameter |
|---|---|---|
| filter R, C1, C2 | admittance of circuits/loop_filter.spice, fitted by the model bench's filter_values | r, c1, c2 |
| pump current at icp 4 | the model bench's pump deck with the bias block feeding the pump | icp_unit |
| pump and varactor leakage | standby_leak.cir, an operating point with the pump and QVCO off, the bias on and vtune held at the lock voltage | leak |
| divider delay | the divider deck at 3.7875 GHz with P = 14 and no judged counts, edges after the first | div_delay |
| divider release latency | the same run, first edge after the release less 30 cycles and the delay | div_latency |
| DTC code-0 delay and step | the loop bench's dtc_step | dtc_offset, dtc_lsb, the gain word |
| lock band and its settled levels | oscillator.settled at 1.25 V on bands 4 and 24 for the guess, then the guess at 0.6, 1.25 and 1.9 V | tune_a0, tune_a1, tune_a2 |
| settled Kv, instant share and time constant | tuning_step.response, a 20 mV step at the lock voltage | slope at the lock voltage, tune_share, tune_tau |

The pump current at code 4 sets icp_unit as one eighth of it, since the model's Icp is icp_unit (4 + icp). The band is the one nearest 3.7875 GHz at 1.25 V. The bank adds capacitance in nearly equal steps, so 1/f^2 at 1.25 V is close to linear in code, and the step a code comes from bands 4 and 24. The guess moves by that step until it is the nearest code.

The three settled levels fix a curve of 1/f^2 in vtune, which is exact at those levels and gives the lock voltage. Between them its slope can be off by 15 to 25% (Section 4), so the curve is turned about the lock point until its slope there equals the settled Kv of the tuning step, with the frequency at the lock point and the curvature kept.

The logic is built in the run folder with the gain word of the measured DTC step as the LMS gain it starts from (vlnggen with -GGAIN). The bench's lock before standby lasts 10 us, far less than the sign-sign LMS needs to walk the gain from another corner's word, and a part that has been locked before its standby holds a converged gain.

Parameters that the bench does not measure keep the model's defaults: pump mismatch 0, pfd_reset 600 ps, trim_step 2.5 ps, trim_fixed 7, arb_offset 0, dtc_inl 0, r_preset 2 kohm. t_start is the QVCO benches' start window of 3.6 ns, with no frequency shift after the start.

## 2. Cases

The bench runs three cases on the same measured parameters, listed in the following table. Each starts on the lock band as from a wake (scenario 9), locks at N = 30.3, enters standby at 12 us and wakes 100 us later.

| Case | Prefix | Lock point | Leakage | Release | Sense at the wake |
|---|---|---|---|---|---|
| wake | none | measured | measured | release_cycles of the measured latency | as before |
| other sense | sense_ | measured | measured | as the wake | the other one |
| window edge | g3_ | 0.61 V | a 30 mV droop over the standby | one oscillator period earlier than the best alignment | as before |

A case fails the bench if the logic raises calibration_fail, lock_lost or word_refused, if the band moves, if lock is not declared again, or if sequence does not read 1 at the end of the run. swap must keep its level in the wake and the window-edge cases and change it in the other-sense case. relock_us runs from the wake to the end of the first 250 ns window of feedback edges after which the frequency stays within 10 ppm of the target for at least 1 us, and the row takes the worst of the three cases. The run goes on for 5 us after the release, so a relock up to 4 us can be decided.

## 3. Release alignment

The logic shortens the first count after a release by release_cycles oscillator periods. The bench asks for the latency of the logic's clock-to-output (100 ps), the divider's release latency and delay and the DTC's code-0 delay, in periods of the carrier. When that count exceeds the register's 15, it aims the first feedback edge one reference period later and takes N = 30.3 periods off. That edge is then the first one that the PFD sees after its enable, one cycle after the release. The register is programmed with the count held within 0 to 15, and both the asked-for and the programmed count are printed. A count outside the register's reach leaves the first feedback edge off the reference by the rest, which first_edge_ps shows.

The window-edge case asks for one period more than the release that best aligns the wake case's first edge. Where that lies outside the register's reach, the case runs with the count held, and its first edge is no earlier than the wake case's.

## 4. Results

The figures below are from the standby bench at 125 C (`signoff sim signoff/dryquadsynth.toml standby --corner ff`, likewise tt, working tree on top of commit 2a2f14f, the content of commit 0a1c889). The block figures come from transistor runs on the schematic, relock and the case figures from the model with the logic co-simulated.

The measured block figures and the case figures are given in the following table. Leakage is positive out of vtune, and a negative droop is a rise of vtune over the standby.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, lock voltage (V) | 13, 1.094 | 9, 1.342 | 19, 1.291 |
| settled frequency at 0.6, 1.25, 1.9 V (MHz) | 3748.27, 3799.02, 3842.50 | 3734.27, 3782.15, 3811.74 | 3744.08, 3784.56, 3837.19 |
| slope of the settled fit at the lock voltage (MHz/V) | 75.4 | 56.0 | 72.5 |
| settled Kv from the tuning step (MHz/V) | 85.9 | 74.5 | 89.2 |
| instant share, time constant (ns) | 0.808, 7.87 | 0.834, 5.18 | 0.820, 8.62 |
| pump current at icp 4 (uA) | 469.3 | 416.9 | 529.0 |
| pump, varactor node leakage (nA) | -0.293, 0.017 | -0.216, 0.018 | -0.310, 0.018 |
| filter R (kohm), C1, C2 (pF) | 8.83, 49.25, 3.27 | 3734.27, 3782.15, 3811.74ILTER | 7.95, 44.33, 2.95 |
| divider delay (ps) | 454.7 | 571.2 | 376.8 |
| first divider edge after the release (ns) | 15.48 | 3734.27, 3782.15, 3811.74IRST | 13.29 |
| divider release latency (ns) | 7.11 | 10.57 | 4.99 |
| DTC code-0 delay (ps), step (ps) | 641, 0.417 | 898, 0.561 | 470, 0.302 |
| gain word | 2530 | 1883 | 3498 |
| release_cycles asked for, programmed | 1, 1 | 16 by the rule of Section 3, not run | -8, 0 |
| first feedback edge after the wake (ps) | 199.6 | not run | -1904 |
| vtune droop over the standby (mV) | -0.49 | not run | -0.60 |
| longest tune_low after the wake (cycles) | 0 | not run | 1.0 |
| lock declared again after the wake (us) | 2.37 | not run | 2.47 |
| relock (us) | 1.562 | not run | 2.034 |
| other sense: swap before, after the wake | 0, 1 | not run | 0, 1 |
| other sense: relock (us) | 1.562 | not run | 2.034 |
| window edge: release_cycles asked for, programmed | 3, 3 | not run | -6, 0 |
| window edge: first feedback edge (ps) | -323.4 | not run | -1900 |
| window edge: droop (mV) | 30.1 | not run | 30.1 |
| window edge: longest tune_low after the wake (cycles) | 62.3 | not run | 78.3 |
| window edge: relock (us) | 1.850 | not run | 2.010 |
| relock_us (the worst) | 1.850 | fails | 2.034 |

No case raised a status bit, moved the band or left sequence at 0, and swap changed only in the other-sense case. At ss the bench stops at the model, which refuses a div_latency of 10.57 ns (Section 6, item 1). At ff the register holds 0 of the -8 periods asked for, so the first feedback edge leads by 1.9 ns and the window-edge case cannot lead by one period more. The longest tune_low run after the wake exceeds the window rule's 64 cycles in the window-edge case at ff, and the band holds, as the rule is held from standby entry until lock is declared again.

## 5. Run times

The CPU time of each stage of the bench is given in the following table (same runs, one thread, on a machine shared with other runs).

| Stage | tt | ss | ff |
|---|---|---|---|
| filter, pump, divider and DTC runs | 74.6 | 76.2 | 73.0 |
| settled levels (five runs) | 61.5 | 64.3 | 67.8 |
| tuning step (two 45 ns runs) | 133.9 | 143.9 | 146.5 |
| leakage operating point | 2.5 | 2.7 | 2.2 |
| logic build | 7.5 | 8.0 | 7.7 |
| three model runs | 74.3 | not run | 72.7 |
| bench (cpu_s) | 354.6 | 296.3 up to the model's refusal | 370.2 |

The bench takes 5.9 to 6.2 CPU-minutes a corner, against about 4.5 that the plan gives it (2 for the bench and 2.5 for the measurements). The tuning step takes the most, because its record must span four time constants and the present core's settles over 8 ns.

## 6. Design failures

1. With the divider's release latency measured at the corner, the wake alignment needs more than the 4-bit release_cycles register can hold. The divider's first edge comes 13.3 to 19.1 ns after its release at 125 C, because the CML tails and the converter bias settle first (divider notes), which is 5.0 to 10.6 ns more than a count and the delay. At tt the count asked for is 31.5 periods, so the edge is aimed one reference period later with 1 period off. At ff it asks for 22.5 periods, which lies between the reaches of one and two reference periods, so the register holds 0 and the first feedback edge leads the reference by 1.9 ns. The loop still relocks within the row at ff. At ss the model refuses the latency of 10.57 ns, because its range of div_latency ends at 10 ns, so the bench fails there. The alignment needs a wider release register, a release that starts the divider a fixed number of cycles early, or a divider that starts within a few nanoseconds.
2. At ff with the logic built for the tt gain word (2464 against the 3498 of a 0.302 ps DTC step), the DTC cancelled about 70% of the quantization, and after the wake the frequency wandered by up to 20 ppm over 250 ns windows with the phase error moving by 30 ps. relock was not reached within 4 us. The logic is now built with the gain word of the measured step, and ff relocks in 2.03 us.
3. The bench ran 4 us after the release, so a relock later than about 3.2 us could not be decided (the 1 us hold would not fit). It now runs 5 us.
4. The slope of the three-level settled fit at the lock voltage read 75.4, 56.0 and 72.5 MHz/V at tt, ss and ff, against 85.9, 74.5 and 89.2 MHz/V from the tuning step there, because the varactor's curve is not a parabola in 1/f^2 over the whole window. The curve is turned about the lock point to the tuning step's Kv.
5. A QVCO started from its standby operating point by stepping its enable, with the kicks 50 ps or 2 ns later, did not start within 30 ns on the present core at tt, because its tail current was still rising 30 ns after the enable (tail_i 1.87 V falling to 1.39 V). Its frequency after enable is therefore still taken as settled from the start window.
